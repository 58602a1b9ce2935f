v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small input, light load on CLK_OUT} 230 -265 0 0 0.2 0.2 {}
T {Wp/Wn 2} 230 -115 0 0 0.2 0.2 {}
T {taper 3} 230 35 0 0 0.2 0.2 {}
T {Wp/Wn 2} 230 185 0 0 0.2 0.2 {}
T {taper 3} 690 -265 0 0 0.2 0.2 {}
T {Wp/Wn 2} 690 -115 0 0 0.2 0.2 {}
T {taper 3 into 200 fF of tile load} 690 35 0 0 0.2 0.2 {}
T {Wp/Wn 2} 690 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -210 0 0 {name=l2 lab=o1}
C {lab_pin.sym} 160 -240 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -90 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 160 -90 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 200 -60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 200 90 0 0 {name=l10 lab=o2}
C {lab_pin.sym} 160 60 0 0 {name=l11 lab=o1}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 160 210 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 200 240 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M5 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 660 -210 0 0 {name=l18 lab=o3}
C {lab_pin.sym} 620 -240 0 0 {name=l19 lab=o2}
C {lab_pin.sym} 660 -240 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -90 0 0 {name=M6 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l21 lab=o3}
C {lab_pin.sym} 620 -90 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 660 -60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 660 -90 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=M7 l=0.13u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 660 90 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 620 60 0 0 {name=l27 lab=o3}
C {lab_pin.sym} 660 60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 210 0 0 {name=M8 l=0.13u w=13.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 180 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 620 210 0 0 {name=l30 lab=o3}
C {lab_pin.sym} 660 240 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 660 210 0 0 {name=l32 lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -160 -110 0 0 {name=p4 lab=VSS}
