v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULSE input, drives the fixed units, Wp 2x Wn} 270 -260 0 0 0.2 0.2 {}
T {PULSE input, drives the fixed units} 690 -260 0 0 0.2 0.2 {}
T {bit 0 switch pull-up} 1110 -260 0 0 0.2 0.2 {}
T {bit 0 switch pull-up} 1530 -260 0 0 0.2 0.2 {}
T {bit 0 switch, 2 in series} 1950 -260 0 0 0.2 0.2 {}
T {bit 0 switch, 2 in series} 2370 -260 0 0 0.2 0.2 {}
T {bit 0 switch driver, Wp 2x Wn} 270 -120 0 0 0.2 0.2 {}
T {bit 0 switch driver} 690 -120 0 0 0.2 0.2 {}
T {bit 0, 1 unit MOS caps, minimum size sets the step} 1110 -120 0 0 0.2 0.2 {}
T {bit 1 switch pull-up} 1530 -120 0 0 0.2 0.2 {}
T {bit 1 switch pull-up} 1950 -120 0 0 0.2 0.2 {}
T {bit 1 switch, 2 in series} 2370 -120 0 0 0.2 0.2 {}
T {bit 1 switch, 2 in series} 270 20 0 0 0.2 0.2 {}
T {bit 1 switch driver, Wp 2x Wn} 690 20 0 0 0.2 0.2 {}
T {bit 1 switch driver} 1110 20 0 0 0.2 0.2 {}
T {bit 1, 2 unit MOS caps, minimum size sets the step} 1530 20 0 0 0.2 0.2 {}
T {bit 2 switch pull-up} 1950 20 0 0 0.2 0.2 {}
T {bit 2 switch pull-up} 2370 20 0 0 0.2 0.2 {}
T {bit 2 switch, 2 in series} 270 160 0 0 0.2 0.2 {}
T {bit 2 switch, 2 in series} 690 160 0 0 0.2 0.2 {}
T {bit 2 switch driver, Wp 2x Wn} 1110 160 0 0 0.2 0.2 {}
T {bit 2 switch driver} 1530 160 0 0 0.2 0.2 {}
T {bit 2, 4 unit MOS caps, minimum size sets the step} 1950 160 0 0 0.2 0.2 {}
T {bit 3 switch pull-up} 2370 160 0 0 0.2 0.2 {}
T {bit 3 switch pull-up} 270 300 0 0 0.2 0.2 {}
T {bit 3 switch, 2 in series} 690 300 0 0 0.2 0.2 {}
T {bit 3 switch, 2 in series} 1110 300 0 0 0.2 0.2 {}
T {bit 3 switch driver, Wp 2x Wn} 1530 300 0 0 0.2 0.2 {}
T {bit 3 switch driver} 1950 300 0 0 0.2 0.2 {}
T {bit 3, 8 unit MOS caps, minimum size sets the step} 2370 300 0 0 0.2 0.2 {}
T {bit 4 switch pull-up} 270 440 0 0 0.2 0.2 {}
T {bit 4 switch pull-up} 690 440 0 0 0.2 0.2 {}
T {bit 4 switch, 2 in series} 1110 440 0 0 0.2 0.2 {}
T {bit 4 switch, 2 in series} 1530 440 0 0 0.2 0.2 {}
T {bit 4 switch driver, Wp 2x Wn} 1950 440 0 0 0.2 0.2 {}
T {bit 4 switch driver} 2370 440 0 0 0.2 0.2 {}
T {bit 4, 16 unit MOS caps, minimum size sets the step} 270 580 0 0 0.2 0.2 {}
T {12 units held outside PULSE, so DIST 12 is neutral} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 160 -240 0 0 {name=l2 lab=PULSE}
C {lab_pin.sym} 200 -210 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 580 -240 0 0 {name=l6 lab=PULSE}
C {lab_pin.sym} 620 -210 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -240 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -240 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -270 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1000 -240 0 0 {name=l10 lab=PULSE}
C {lab_pin.sym} 1040 -210 0 0 {name=l11 lab=ctl0_b}
C {lab_pin.sym} 1040 -240 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1420 -240 0 0 {name=l14 lab=DIST[0]}
C {lab_pin.sym} 1460 -210 0 0 {name=l15 lab=ctl0_b}
C {lab_pin.sym} 1460 -240 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -240 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -270 0 0 {name=l17 lab=ctl0_b}
C {lab_pin.sym} 1840 -240 0 0 {name=l18 lab=PULSE}
C {lab_pin.sym} 1880 -210 0 0 {name=l19 lab=ns1}
C {lab_pin.sym} 1880 -240 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -240 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 0 {name=l21 lab=ns1}
C {lab_pin.sym} 2260 -240 0 0 {name=l22 lab=DIST[0]}
C {lab_pin.sym} 2300 -210 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2300 -240 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 160 -100 0 0 {name=l26 lab=ctl0_b}
C {lab_pin.sym} 200 -70 0 0 {name=l27 lab=ctl0}
C {lab_pin.sym} 200 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 lab=ctl0}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=ctl0_b}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l33 lab=ctl0}
C {lab_pin.sym} 1000 -100 0 0 {name=l34 lab=NODE}
C {lab_pin.sym} 1040 -70 0 0 {name=l35 lab=ctl0}
C {lab_pin.sym} 1040 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -100 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1420 -100 0 0 {name=l38 lab=PULSE}
C {lab_pin.sym} 1460 -70 0 0 {name=l39 lab=ctl1_b}
C {lab_pin.sym} 1460 -100 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -100 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1840 -100 0 0 {name=l42 lab=DIST[1]}
C {lab_pin.sym} 1880 -70 0 0 {name=l43 lab=ctl1_b}
C {lab_pin.sym} 1880 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -100 0 0 {name=M12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l45 lab=ctl1_b}
C {lab_pin.sym} 2260 -100 0 0 {name=l46 lab=PULSE}
C {lab_pin.sym} 2300 -70 0 0 {name=l47 lab=ns2}
C {lab_pin.sym} 2300 -100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 10 0 0 {name=l49 lab=ns2}
C {lab_pin.sym} 160 40 0 0 {name=l50 lab=DIST[1]}
C {lab_pin.sym} 200 70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 200 40 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M14 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 580 40 0 0 {name=l54 lab=ctl1_b}
C {lab_pin.sym} 620 70 0 0 {name=l55 lab=ctl1}
C {lab_pin.sym} 620 40 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 40 0 0 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 10 0 0 {name=l57 lab=ctl1}
C {lab_pin.sym} 1000 40 0 0 {name=l58 lab=ctl1_b}
C {lab_pin.sym} 1040 70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1040 40 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 40 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 0 {name=l61 lab=ctl1}
C {lab_pin.sym} 1420 40 0 0 {name=l62 lab=NODE}
C {lab_pin.sym} 1460 70 0 0 {name=l63 lab=ctl1}
C {lab_pin.sym} 1460 40 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 40 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 10 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1840 40 0 0 {name=l66 lab=PULSE}
C {lab_pin.sym} 1880 70 0 0 {name=l67 lab=ctl2_b}
C {lab_pin.sym} 1880 40 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 40 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 10 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2260 40 0 0 {name=l70 lab=DIST[2]}
C {lab_pin.sym} 2300 70 0 0 {name=l71 lab=ctl2_b}
C {lab_pin.sym} 2300 40 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 180 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 150 0 0 {name=l73 lab=ctl2_b}
C {lab_pin.sym} 160 180 0 0 {name=l74 lab=PULSE}
C {lab_pin.sym} 200 210 0 0 {name=l75 lab=ns3}
C {lab_pin.sym} 200 180 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=M20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l77 lab=ns3}
C {lab_pin.sym} 580 180 0 0 {name=l78 lab=DIST[2]}
C {lab_pin.sym} 620 210 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 180 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 180 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1000 180 0 0 {name=l82 lab=ctl2_b}
C {lab_pin.sym} 1040 210 0 0 {name=l83 lab=ctl2}
C {lab_pin.sym} 1040 180 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 150 0 0 {name=l85 lab=ctl2}
C {lab_pin.sym} 1420 180 0 0 {name=l86 lab=ctl2_b}
C {lab_pin.sym} 1460 210 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1460 180 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 180 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 150 0 0 {name=l89 lab=ctl2}
C {lab_pin.sym} 1840 180 0 0 {name=l90 lab=NODE}
C {lab_pin.sym} 1880 210 0 0 {name=l91 lab=ctl2}
C {lab_pin.sym} 1880 180 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 180 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 150 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2260 180 0 0 {name=l94 lab=PULSE}
C {lab_pin.sym} 2300 210 0 0 {name=l95 lab=ctl3_b}
C {lab_pin.sym} 2300 180 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 320 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 160 320 0 0 {name=l98 lab=DIST[3]}
C {lab_pin.sym} 200 350 0 0 {name=l99 lab=ctl3_b}
C {lab_pin.sym} 200 320 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l101 lab=ctl3_b}
C {lab_pin.sym} 580 320 0 0 {name=l102 lab=PULSE}
C {lab_pin.sym} 620 350 0 0 {name=l103 lab=ns4}
C {lab_pin.sym} 620 320 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 320 0 0 {name=M27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l105 lab=ns4}
C {lab_pin.sym} 1000 320 0 0 {name=l106 lab=DIST[3]}
C {lab_pin.sym} 1040 350 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1040 320 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l110 lab=ctl3_b}
C {lab_pin.sym} 1460 350 0 0 {name=l111 lab=ctl3}
C {lab_pin.sym} 1460 320 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 320 0 0 {name=M29 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 290 0 0 {name=l113 lab=ctl3}
C {lab_pin.sym} 1840 320 0 0 {name=l114 lab=ctl3_b}
C {lab_pin.sym} 1880 350 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1880 320 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 320 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 290 0 0 {name=l117 lab=ctl3}
C {lab_pin.sym} 2260 320 0 0 {name=l118 lab=NODE}
C {lab_pin.sym} 2300 350 0 0 {name=l119 lab=ctl3}
C {lab_pin.sym} 2300 320 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 460 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 160 460 0 0 {name=l122 lab=PULSE}
C {lab_pin.sym} 200 490 0 0 {name=l123 lab=ctl4_b}
C {lab_pin.sym} 200 460 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 580 460 0 0 {name=l126 lab=DIST[4]}
C {lab_pin.sym} 620 490 0 0 {name=l127 lab=ctl4_b}
C {lab_pin.sym} 620 460 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 460 0 0 {name=M33 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l129 lab=ctl4_b}
C {lab_pin.sym} 1000 460 0 0 {name=l130 lab=PULSE}
C {lab_pin.sym} 1040 490 0 0 {name=l131 lab=ns5}
C {lab_pin.sym} 1040 460 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 460 0 0 {name=M34 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l133 lab=ns5}
C {lab_pin.sym} 1420 460 0 0 {name=l134 lab=DIST[4]}
C {lab_pin.sym} 1460 490 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1460 460 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 460 0 0 {name=M35 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1840 460 0 0 {name=l138 lab=ctl4_b}
C {lab_pin.sym} 1880 490 0 0 {name=l139 lab=ctl4}
C {lab_pin.sym} 1880 460 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 460 0 0 {name=M36 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 430 0 0 {name=l141 lab=ctl4}
C {lab_pin.sym} 2260 460 0 0 {name=l142 lab=ctl4_b}
C {lab_pin.sym} 2300 490 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2300 460 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 600 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l145 lab=ctl4}
C {lab_pin.sym} 160 600 0 0 {name=l146 lab=NODE}
C {lab_pin.sym} 200 630 0 0 {name=l147 lab=ctl4}
C {lab_pin.sym} 200 600 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l149 lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=l150 lab=NODE}
C {lab_pin.sym} 620 630 0 0 {name=l151 lab=pb}
C {lab_pin.sym} 620 600 0 0 {name=l152 lab=VDD}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=DIST[4:0]}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=PULSE}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=NODE}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
