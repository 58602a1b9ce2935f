v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current starve, L 0.5u for mirror accuracy and low flicker} 220 -260 0 0 0.2 0.2 {}
T {switch, 2x min L; Wp/Wn 2 balances edges} 220 -160 0 0 0.2 0.2 {}
T {switch, 2x min L} 220 -40 0 0 0.2 0.2 {}
T {current starve, mirrors VBN leg} 220 60 0 0 0.2 0.2 {}
T {wire estimate, 12 um of Metal2 to next stage} 320 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -140 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -40 0 0 {name=M3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 300 -70 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 160 -240 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 200 -240 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -210 0 0 {name=l4 lab=sp}
C {lab_pin.sym} 200 -170 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 160 -140 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 200 -140 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -110 0 0 {name=l8 lab=OUT}
C {lab_pin.sym} 200 -70 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 160 -40 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 200 -40 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 -10 0 0 {name=l12 lab=sn}
C {lab_pin.sym} 200 30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 160 60 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 200 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 90 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 300 -100 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 300 -40 0 0 {name=l18 lab=VSS}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 440 -200 0 0 {name=p2 lab=OUT}
C {ipin.sym} 40 -170 0 0 {name=p3 lab=VBP}
C {ipin.sym} 40 -140 0 0 {name=p4 lab=VBN}
C {iopin.sym} 40 -110 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -80 0 0 {name=p6 lab=VSS}
