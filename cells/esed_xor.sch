v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode inverter, static} 290 -260 0 0 0.2 0.2 {}
T {mode inverter, static} 290 -120 0 0 0.2 0.2 {}
T {mode buffer, full levels for the gates} 290 20 0 0 0.2 0.2 {}
T {mode buffer} 290 160 0 0 0.2 0.2 {}
T {input, about 5 fF on the ring node} 290 300 0 0 0.2 0.2 {}
T {input, Wp/Wn 2 for a mid-supply threshold} 290 440 0 0 0.2 0.2 {}
T {inverting branch} 630 -260 0 0 0.2 0.2 {}
T {inverting branch} 630 -120 0 0 0.2 0.2 {}
T {always-on pass gate, matches the M3/M4 delay} 630 20 0 0 0.2 0.2 {}
T {always-on pass gate} 630 160 0 0 0.2 0.2 {}
T {select a when EN_DIST high} 630 300 0 0 0.2 0.2 {}
T {select a} 630 440 0 0 0.2 0.2 {}
T {select b when EN_DIST low} 970 -260 0 0 0.2 0.2 {}
T {select b} 970 -120 0 0 0.2 0.2 {}
T {output, drives two flop clocks (about 15 fF)} 970 20 0 0 0.2 0.2 {}
T {output; strong, so flop state barely moves the CLKX edge} 970 160 0 0 0.2 0.2 {}
T {wire estimate, n1 to both branches} 1310 -260 0 0 0.2 0.2 {}
T {wire estimate, mux node} 1310 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=ME3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 460 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -240 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 180 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 1200 -240 0 0 {name=Cw1 m=1 value=1f}
C {capa.sym} 1200 -100 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 160 -240 0 0 {name=l1 lab=EN_DIST}
C {lab_pin.sym} 200 -270 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 200 -240 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -210 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 160 -100 0 0 {name=l5 lab=EN_DIST}
C {lab_pin.sym} 200 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 200 -100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -70 0 1 {name=l8 lab=enb}
C {lab_pin.sym} 160 40 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 200 10 0 1 {name=l10 lab=en}
C {lab_pin.sym} 200 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 70 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 160 180 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 200 150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 200 180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 210 0 1 {name=l16 lab=en}
C {lab_pin.sym} 160 320 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 200 290 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 200 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 200 350 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 160 460 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 200 460 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 200 490 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 500 -240 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 540 -270 0 1 {name=l26 lab=a}
C {lab_pin.sym} 540 -240 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 540 -210 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 540 -130 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 540 -100 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 540 -70 0 1 {name=l32 lab=a}
C {lab_pin.sym} 500 40 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 540 10 0 1 {name=l34 lab=b}
C {lab_pin.sym} 540 40 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 70 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 500 180 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 540 150 0 1 {name=l38 lab=n1}
C {lab_pin.sym} 540 180 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 540 210 0 1 {name=l40 lab=b}
C {lab_pin.sym} 500 320 0 0 {name=l41 lab=en}
C {lab_pin.sym} 540 290 0 1 {name=l42 lab=m}
C {lab_pin.sym} 540 320 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 540 350 0 1 {name=l44 lab=a}
C {lab_pin.sym} 500 460 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 540 430 0 1 {name=l46 lab=a}
C {lab_pin.sym} 540 460 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 540 490 0 1 {name=l48 lab=m}
C {lab_pin.sym} 840 -240 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 880 -270 0 1 {name=l50 lab=m}
C {lab_pin.sym} 880 -240 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 880 -210 0 1 {name=l52 lab=b}
C {lab_pin.sym} 840 -100 0 0 {name=l53 lab=en}
C {lab_pin.sym} 880 -130 0 1 {name=l54 lab=b}
C {lab_pin.sym} 880 -100 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 880 -70 0 1 {name=l56 lab=m}
C {lab_pin.sym} 840 40 0 0 {name=l57 lab=m}
C {lab_pin.sym} 880 10 0 1 {name=l58 lab=CLKX}
C {lab_pin.sym} 880 40 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 880 70 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 840 180 0 0 {name=l61 lab=m}
C {lab_pin.sym} 880 150 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 880 180 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 880 210 0 1 {name=l64 lab=CLKX}
C {lab_pin.sym} 1200 -270 0 1 {name=l65 lab=n1}
C {lab_pin.sym} 1200 -210 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1200 -130 0 1 {name=l67 lab=m}
C {lab_pin.sym} 1200 -70 0 1 {name=l68 lab=VSS}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -390 0 0 {name=p2 lab=EN_DIST}
C {opin.sym} 120 -360 0 0 {name=p3 lab=CLKX}
C {iopin.sym} 40 -330 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=VSS}
