v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current starve, twice the VBP diode; L 0.5u for matching and low flicker} 230 -265 0 0 0.2 0.2 {}
T {switch, min L: at 2x L the slow corner tops out near 600 MHz} 230 -115 0 0 0.2 0.2 {}
T {switch, Wp/Wn 2 balances edges} 230 35 0 0 0.2 0.2 {}
T {current starve, twice the VBN diode} 230 185 0 0 0.2 0.2 {}
T {wire estimate, 15 um of Metal2 to next stage} 230 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -210 0 0 {name=l2 lab=sp}
C {lab_pin.sym} 160 -240 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -90 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 200 -60 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 160 -90 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 160 60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 160 210 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 200 240 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {capa.sym} 180 360 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 180 330 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 180 390 0 0 {name=l18 lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=VBN}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=VSS}
