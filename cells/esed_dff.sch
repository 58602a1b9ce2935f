v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage, transparent while CLK low} 290 -260 0 0 0.2 0.2 {}
T {input stage clock} 290 -120 0 0 0.2 0.2 {}
T {input stage pull-down} 290 20 0 0 0.2 0.2 {}
T {precharge of n2 while CLK low} 290 160 0 0 0.2 0.2 {}
T {2u: n2 must fall before qb dips (D low)} 290 300 0 0 0.2 0.2 {}
T {evaluate, 2u as M5} 290 440 0 0 0.2 0.2 {}
T {output stage pull-up} 630 -260 0 0 0.2 0.2 {}
T {n2 on top keeps z charged and halves the qb glitch} 630 -120 0 0 0.2 0.2 {}
T {output stage clock} 630 20 0 0 0.2 0.2 {}
T {output inverter} 630 160 0 0 0.2 0.2 {}
T {output inverter, strong: tcq must not follow the load (dcdl or sa)} 630 300 0 0 0.2 0.2 {}
T {wire estimate, n2} 970 -260 0 0 0.2 0.2 {}
T {wire estimate, qb} 970 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 460 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 860 -240 0 0 {name=Cw1 m=1 value=0.5f}
C {capa.sym} 860 -100 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 160 -240 0 0 {name=l1 lab=D}
C {lab_pin.sym} 200 -270 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 200 -240 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 200 -210 0 1 {name=l4 lab=x}
C {lab_pin.sym} 160 -100 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 200 -130 0 1 {name=l6 lab=x}
C {lab_pin.sym} 200 -100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -70 0 1 {name=l8 lab=n1}
C {lab_pin.sym} 160 40 0 0 {name=l9 lab=D}
C {lab_pin.sym} 200 10 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 200 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 70 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 160 180 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 200 150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 200 180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 210 0 1 {name=l16 lab=n2}
C {lab_pin.sym} 160 320 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 200 290 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 200 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 200 350 0 1 {name=l20 lab=y}
C {lab_pin.sym} 160 460 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=y}
C {lab_pin.sym} 200 460 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 200 490 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 500 -240 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 540 -270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 540 -240 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 540 -210 0 1 {name=l28 lab=qb}
C {lab_pin.sym} 500 -100 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 540 -130 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 540 -100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 -70 0 1 {name=l32 lab=z}
C {lab_pin.sym} 500 40 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 540 10 0 1 {name=l34 lab=z}
C {lab_pin.sym} 540 40 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 70 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 180 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 540 150 0 1 {name=l38 lab=Q}
C {lab_pin.sym} 540 180 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 210 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 540 290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 540 320 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 540 350 0 1 {name=l44 lab=Q}
C {lab_pin.sym} 860 -270 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 860 -210 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 860 -130 0 1 {name=l47 lab=qb}
C {lab_pin.sym} 860 -70 0 1 {name=l48 lab=VSS}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=D}
C {ipin.sym} 40 -390 0 0 {name=p2 lab=CLK}
C {opin.sym} 120 -360 0 0 {name=p3 lab=Q}
C {iopin.sym} 40 -330 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=VSS}
