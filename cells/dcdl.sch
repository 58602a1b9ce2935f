v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage starve plus 9%, so TRIM 0 sits below T less the decision offset} 230 -265 0 0 0.2 0.2 {}
T {ring_stage switch} 230 -115 0 0 0.2 0.2 {}
T {ring_stage switch} 230 35 0 0 0.2 0.2 {}
T {ring_stage starve plus 9%} 230 185 0 0 0.2 0.2 {}
T {wire estimate, as in ring_stage} 230 335 0 0 0.2 0.2 {}
T {as stage 1} 690 -265 0 0 0.2 0.2 {}
T {as stage 1} 690 -115 0 0 0.2 0.2 {}
T {as stage 1} 690 35 0 0 0.2 0.2 {}
T {as stage 1} 690 185 0 0 0.2 0.2 {}
T {as stage 1} 690 335 0 0 0.2 0.2 {}
T {as stage 1} 1150 -265 0 0 0.2 0.2 {}
T {as stage 1} 1150 -115 0 0 0.2 0.2 {}
T {as stage 1} 1150 35 0 0 0.2 0.2 {}
T {as stage 1} 1150 185 0 0 0.2 0.2 {}
T {as stage 1} 1150 335 0 0 0.2 0.2 {}
T {as stage 1} 1610 -265 0 0 0.2 0.2 {}
T {as stage 1} 1610 -115 0 0 0.2 0.2 {}
T {as stage 1} 1610 35 0 0 0.2 0.2 {}
T {as stage 1} 1610 185 0 0 0.2 0.2 {}
T {as stage 1} 1610 335 0 0 0.2 0.2 {}
T {as stage 1} 2070 -265 0 0 0.2 0.2 {}
T {as stage 1} 2070 -115 0 0 0.2 0.2 {}
T {as stage 1} 2070 35 0 0 0.2 0.2 {}
T {as stage 1} 2070 185 0 0 0.2 0.2 {}
T {as stage 1} 2070 335 0 0 0.2 0.2 {}
T {as stage 1} 2530 -265 0 0 0.2 0.2 {}
T {as stage 1} 2530 -115 0 0 0.2 0.2 {}
T {as stage 1} 2530 35 0 0 0.2 0.2 {}
T {as stage 1} 2530 185 0 0 0.2 0.2 {}
T {as stage 1} 2530 335 0 0 0.2 0.2 {}
T {as stage 1} 2990 -265 0 0 0.2 0.2 {}
T {as stage 1} 2990 -115 0 0 0.2 0.2 {}
T {as stage 1} 2990 35 0 0 0.2 0.2 {}
T {as stage 1} 2990 185 0 0 0.2 0.2 {}
T {as stage 1} 2990 335 0 0 0.2 0.2 {}
T {as stage 1} 3450 -265 0 0 0.2 0.2 {}
T {as stage 1} 3450 -115 0 0 0.2 0.2 {}
T {as stage 1} 3450 35 0 0 0.2 0.2 {}
T {as stage 1} 3450 185 0 0 0.2 0.2 {}
T {as stage 1} 3450 335 0 0 0.2 0.2 {}
T {as stage 1} 3910 -265 0 0 0.2 0.2 {}
T {as stage 1} 3910 -115 0 0 0.2 0.2 {}
T {as stage 1} 3910 35 0 0 0.2 0.2 {}
T {as stage 1} 3910 185 0 0 0.2 0.2 {}
T {as stage 1} 3910 335 0 0 0.2 0.2 {}
T {as stage 1} 4370 -265 0 0 0.2 0.2 {}
T {as stage 1} 4370 -115 0 0 0.2 0.2 {}
T {as stage 1} 4370 35 0 0 0.2 0.2 {}
T {as stage 1} 4370 185 0 0 0.2 0.2 {}
T {as stage 1} 4370 335 0 0 0.2 0.2 {}
T {as stage 1} 4830 -265 0 0 0.2 0.2 {}
T {as stage 1} 4830 -115 0 0 0.2 0.2 {}
T {as stage 1} 4830 35 0 0 0.2 0.2 {}
T {as stage 1} 4830 185 0 0 0.2 0.2 {}
T {as stage 1} 4830 335 0 0 0.2 0.2 {}
T {as stage 1} 5290 -265 0 0 0.2 0.2 {}
T {as stage 1} 5290 -115 0 0 0.2 0.2 {}
T {as stage 1} 5290 35 0 0 0.2 0.2 {}
T {as stage 1} 5290 185 0 0 0.2 0.2 {}
T {as stage 1} 5290 335 0 0 0.2 0.2 {}
T {half the gate load on CLK_OUT, like a ring node} 5750 -265 0 0 0.2 0.2 {}
T {replica load, NMOS half} 5750 -115 0 0 0.2 0.2 {}
T {gate cap unit, about 1 ps at 600 MHz} 5750 35 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 5750 185 0 0 0.2 0.2 {}
T {2 units} 5750 335 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 6210 -265 0 0 0.2 0.2 {}
T {4 units} 6210 -115 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 6210 35 0 0 0.2 0.2 {}
T {8 units} 6210 185 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 6210 335 0 0 0.2 0.2 {}
T {16 units} 6670 -265 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 6670 -115 0 0 0.2 0.2 {}
T {32 units} 6670 35 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 6670 185 0 0 0.2 0.2 {}
T {64 units} 6670 335 0 0 0.2 0.2 {}
T {switch, scaled with its cap} 7130 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -210 0 0 {name=l2 lab=p0}
C {lab_pin.sym} 160 -240 0 0 {name=l3 lab=VBPD}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -90 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=p0}
C {lab_pin.sym} 200 -60 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 160 -90 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 160 60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M4 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l13 lab=n0}
C {lab_pin.sym} 160 210 0 0 {name=l14 lab=VBND}
C {lab_pin.sym} 200 240 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {capa.sym} 180 360 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 180 330 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 180 390 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M5 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 660 -210 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 620 -240 0 0 {name=l21 lab=VBPD}
C {lab_pin.sym} 660 -240 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -90 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 660 -60 0 0 {name=l24 lab=s2}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 660 -90 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=s1}
C {lab_pin.sym} 660 90 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 660 60 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 210 0 0 {name=M8 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 180 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 620 210 0 0 {name=l32 lab=VBND}
C {lab_pin.sym} 660 240 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 660 210 0 0 {name=l34 lab=VSS}
C {capa.sym} 640 360 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 640 330 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 640 390 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M9 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1120 -210 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 1080 -240 0 0 {name=l39 lab=VBPD}
C {lab_pin.sym} 1120 -240 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -90 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 0 {name=l41 lab=p2}
C {lab_pin.sym} 1120 -60 0 0 {name=l42 lab=s3}
C {lab_pin.sym} 1080 -90 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1120 -90 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 1080 60 0 0 {name=l46 lab=s2}
C {lab_pin.sym} 1120 90 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 1120 60 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 210 0 0 {name=M12 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 180 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 1080 210 0 0 {name=l50 lab=VBND}
C {lab_pin.sym} 1120 240 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 210 0 0 {name=l52 lab=VSS}
C {capa.sym} 1100 360 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 1100 330 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 1100 390 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -240 0 0 {name=M13 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 -210 0 0 {name=l56 lab=p3}
C {lab_pin.sym} 1540 -240 0 0 {name=l57 lab=VBPD}
C {lab_pin.sym} 1580 -240 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -90 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l59 lab=p3}
C {lab_pin.sym} 1580 -60 0 0 {name=l60 lab=s4}
C {lab_pin.sym} 1540 -90 0 0 {name=l61 lab=s3}
C {lab_pin.sym} 1580 -90 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l63 lab=s4}
C {lab_pin.sym} 1540 60 0 0 {name=l64 lab=s3}
C {lab_pin.sym} 1580 90 0 0 {name=l65 lab=n3}
C {lab_pin.sym} 1580 60 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 210 0 0 {name=M16 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 0 {name=l67 lab=n3}
C {lab_pin.sym} 1540 210 0 0 {name=l68 lab=VBND}
C {lab_pin.sym} 1580 240 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1580 210 0 0 {name=l70 lab=VSS}
C {capa.sym} 1560 360 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 1560 330 0 0 {name=l71 lab=s4}
C {lab_pin.sym} 1560 390 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -240 0 0 {name=M17 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2040 -210 0 0 {name=l74 lab=p4}
C {lab_pin.sym} 2000 -240 0 0 {name=l75 lab=VBPD}
C {lab_pin.sym} 2040 -240 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -90 0 0 {name=M18 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -120 0 0 {name=l77 lab=p4}
C {lab_pin.sym} 2040 -60 0 0 {name=l78 lab=s5}
C {lab_pin.sym} 2000 -90 0 0 {name=l79 lab=s4}
C {lab_pin.sym} 2040 -90 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 60 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l81 lab=s5}
C {lab_pin.sym} 2000 60 0 0 {name=l82 lab=s4}
C {lab_pin.sym} 2040 90 0 0 {name=l83 lab=n4}
C {lab_pin.sym} 2040 60 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 210 0 0 {name=M20 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 180 0 0 {name=l85 lab=n4}
C {lab_pin.sym} 2000 210 0 0 {name=l86 lab=VBND}
C {lab_pin.sym} 2040 240 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2040 210 0 0 {name=l88 lab=VSS}
C {capa.sym} 2020 360 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 2020 330 0 0 {name=l89 lab=s5}
C {lab_pin.sym} 2020 390 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -240 0 0 {name=M21 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2500 -210 0 0 {name=l92 lab=p5}
C {lab_pin.sym} 2460 -240 0 0 {name=l93 lab=VBPD}
C {lab_pin.sym} 2500 -240 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -90 0 0 {name=M22 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -120 0 0 {name=l95 lab=p5}
C {lab_pin.sym} 2500 -60 0 0 {name=l96 lab=s6}
C {lab_pin.sym} 2460 -90 0 0 {name=l97 lab=s5}
C {lab_pin.sym} 2500 -90 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 60 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 30 0 0 {name=l99 lab=s6}
C {lab_pin.sym} 2460 60 0 0 {name=l100 lab=s5}
C {lab_pin.sym} 2500 90 0 0 {name=l101 lab=n5}
C {lab_pin.sym} 2500 60 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 210 0 0 {name=M24 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 180 0 0 {name=l103 lab=n5}
C {lab_pin.sym} 2460 210 0 0 {name=l104 lab=VBND}
C {lab_pin.sym} 2500 240 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2500 210 0 0 {name=l106 lab=VSS}
C {capa.sym} 2480 360 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 2480 330 0 0 {name=l107 lab=s6}
C {lab_pin.sym} 2480 390 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -240 0 0 {name=M25 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -270 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2960 -210 0 0 {name=l110 lab=p6}
C {lab_pin.sym} 2920 -240 0 0 {name=l111 lab=VBPD}
C {lab_pin.sym} 2960 -240 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -90 0 0 {name=M26 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -120 0 0 {name=l113 lab=p6}
C {lab_pin.sym} 2960 -60 0 0 {name=l114 lab=s7}
C {lab_pin.sym} 2920 -90 0 0 {name=l115 lab=s6}
C {lab_pin.sym} 2960 -90 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 60 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 0 {name=l117 lab=s7}
C {lab_pin.sym} 2920 60 0 0 {name=l118 lab=s6}
C {lab_pin.sym} 2960 90 0 0 {name=l119 lab=n6}
C {lab_pin.sym} 2960 60 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 210 0 0 {name=M28 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 180 0 0 {name=l121 lab=n6}
C {lab_pin.sym} 2920 210 0 0 {name=l122 lab=VBND}
C {lab_pin.sym} 2960 240 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2960 210 0 0 {name=l124 lab=VSS}
C {capa.sym} 2940 360 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 2940 330 0 0 {name=l125 lab=s7}
C {lab_pin.sym} 2940 390 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -240 0 0 {name=M29 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -270 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 3420 -210 0 0 {name=l128 lab=p7}
C {lab_pin.sym} 3380 -240 0 0 {name=l129 lab=VBPD}
C {lab_pin.sym} 3420 -240 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -90 0 0 {name=M30 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -120 0 0 {name=l131 lab=p7}
C {lab_pin.sym} 3420 -60 0 0 {name=l132 lab=s8}
C {lab_pin.sym} 3380 -90 0 0 {name=l133 lab=s7}
C {lab_pin.sym} 3420 -90 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l135 lab=s8}
C {lab_pin.sym} 3380 60 0 0 {name=l136 lab=s7}
C {lab_pin.sym} 3420 90 0 0 {name=l137 lab=n7}
C {lab_pin.sym} 3420 60 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 210 0 0 {name=M32 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 180 0 0 {name=l139 lab=n7}
C {lab_pin.sym} 3380 210 0 0 {name=l140 lab=VBND}
C {lab_pin.sym} 3420 240 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 3420 210 0 0 {name=l142 lab=VSS}
C {capa.sym} 3400 360 0 0 {name=Cw8 m=1 value=3f}
C {lab_pin.sym} 3400 330 0 0 {name=l143 lab=s8}
C {lab_pin.sym} 3400 390 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -240 0 0 {name=M33 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 3880 -210 0 0 {name=l146 lab=p8}
C {lab_pin.sym} 3840 -240 0 0 {name=l147 lab=VBPD}
C {lab_pin.sym} 3880 -240 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -90 0 0 {name=M34 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -120 0 0 {name=l149 lab=p8}
C {lab_pin.sym} 3880 -60 0 0 {name=l150 lab=s9}
C {lab_pin.sym} 3840 -90 0 0 {name=l151 lab=s8}
C {lab_pin.sym} 3880 -90 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 60 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 30 0 0 {name=l153 lab=s9}
C {lab_pin.sym} 3840 60 0 0 {name=l154 lab=s8}
C {lab_pin.sym} 3880 90 0 0 {name=l155 lab=n8}
C {lab_pin.sym} 3880 60 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 210 0 0 {name=M36 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 180 0 0 {name=l157 lab=n8}
C {lab_pin.sym} 3840 210 0 0 {name=l158 lab=VBND}
C {lab_pin.sym} 3880 240 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3880 210 0 0 {name=l160 lab=VSS}
C {capa.sym} 3860 360 0 0 {name=Cw9 m=1 value=3f}
C {lab_pin.sym} 3860 330 0 0 {name=l161 lab=s9}
C {lab_pin.sym} 3860 390 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -240 0 0 {name=M37 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -270 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 4340 -210 0 0 {name=l164 lab=p9}
C {lab_pin.sym} 4300 -240 0 0 {name=l165 lab=VBPD}
C {lab_pin.sym} 4340 -240 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -90 0 0 {name=M38 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -120 0 0 {name=l167 lab=p9}
C {lab_pin.sym} 4340 -60 0 0 {name=l168 lab=s10}
C {lab_pin.sym} 4300 -90 0 0 {name=l169 lab=s9}
C {lab_pin.sym} 4340 -90 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 60 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 30 0 0 {name=l171 lab=s10}
C {lab_pin.sym} 4300 60 0 0 {name=l172 lab=s9}
C {lab_pin.sym} 4340 90 0 0 {name=l173 lab=n9}
C {lab_pin.sym} 4340 60 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 210 0 0 {name=M40 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 180 0 0 {name=l175 lab=n9}
C {lab_pin.sym} 4300 210 0 0 {name=l176 lab=VBND}
C {lab_pin.sym} 4340 240 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 4340 210 0 0 {name=l178 lab=VSS}
C {capa.sym} 4320 360 0 0 {name=Cw10 m=1 value=3f}
C {lab_pin.sym} 4320 330 0 0 {name=l179 lab=s10}
C {lab_pin.sym} 4320 390 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 -240 0 0 {name=M41 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 -270 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 4800 -210 0 0 {name=l182 lab=p10}
C {lab_pin.sym} 4760 -240 0 0 {name=l183 lab=VBPD}
C {lab_pin.sym} 4800 -240 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 -90 0 0 {name=M42 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 -120 0 0 {name=l185 lab=p10}
C {lab_pin.sym} 4800 -60 0 0 {name=l186 lab=s11}
C {lab_pin.sym} 4760 -90 0 0 {name=l187 lab=s10}
C {lab_pin.sym} 4800 -90 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 60 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 30 0 0 {name=l189 lab=s11}
C {lab_pin.sym} 4760 60 0 0 {name=l190 lab=s10}
C {lab_pin.sym} 4800 90 0 0 {name=l191 lab=n10}
C {lab_pin.sym} 4800 60 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 210 0 0 {name=M44 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 180 0 0 {name=l193 lab=n10}
C {lab_pin.sym} 4760 210 0 0 {name=l194 lab=VBND}
C {lab_pin.sym} 4800 240 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 4800 210 0 0 {name=l196 lab=VSS}
C {capa.sym} 4780 360 0 0 {name=Cw11 m=1 value=3f}
C {lab_pin.sym} 4780 330 0 0 {name=l197 lab=s11}
C {lab_pin.sym} 4780 390 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -240 0 0 {name=M45 l=0.5u w=17.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -270 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 5260 -210 0 0 {name=l200 lab=p11}
C {lab_pin.sym} 5220 -240 0 0 {name=l201 lab=VBPD}
C {lab_pin.sym} 5260 -240 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -90 0 0 {name=M46 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -120 0 0 {name=l203 lab=p11}
C {lab_pin.sym} 5260 -60 0 0 {name=l204 lab=OUT}
C {lab_pin.sym} 5220 -90 0 0 {name=l205 lab=s11}
C {lab_pin.sym} 5260 -90 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 60 0 0 {name=M47 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 30 0 0 {name=l207 lab=OUT}
C {lab_pin.sym} 5220 60 0 0 {name=l208 lab=s11}
C {lab_pin.sym} 5260 90 0 0 {name=l209 lab=n11}
C {lab_pin.sym} 5260 60 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 210 0 0 {name=M48 l=0.5u w=8.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 180 0 0 {name=l211 lab=n11}
C {lab_pin.sym} 5220 210 0 0 {name=l212 lab=VBND}
C {lab_pin.sym} 5260 240 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 5260 210 0 0 {name=l214 lab=VSS}
C {capa.sym} 5240 360 0 0 {name=Cw12 m=1 value=3f}
C {lab_pin.sym} 5240 330 0 0 {name=l215 lab=OUT}
C {lab_pin.sym} 5240 390 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -240 0 0 {name=M49 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -270 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 5720 -210 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 5680 -240 0 0 {name=l219 lab=s3}
C {lab_pin.sym} 5720 -240 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -90 0 0 {name=M50 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -120 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 5680 -90 0 0 {name=l222 lab=s3}
C {lab_pin.sym} 5720 -60 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 5720 -90 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 60 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 30 0 0 {name=l225 lab=t0}
C {lab_pin.sym} 5680 60 0 0 {name=l226 lab=s6}
C {lab_pin.sym} 5720 90 0 0 {name=l227 lab=t0}
C {lab_pin.sym} 5720 60 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 210 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 180 0 0 {name=l229 lab=t0}
C {lab_pin.sym} 5680 210 0 0 {name=l230 lab=TRIM[0]}
C {lab_pin.sym} 5720 240 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 5720 210 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 360 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 330 0 0 {name=l233 lab=t1}
C {lab_pin.sym} 5680 360 0 0 {name=l234 lab=s6}
C {lab_pin.sym} 5720 390 0 0 {name=l235 lab=t1}
C {lab_pin.sym} 5720 360 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -240 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -270 0 0 {name=l237 lab=t1}
C {lab_pin.sym} 6140 -240 0 0 {name=l238 lab=TRIM[1]}
C {lab_pin.sym} 6180 -210 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 6180 -240 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -90 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -120 0 0 {name=l241 lab=t2}
C {lab_pin.sym} 6140 -90 0 0 {name=l242 lab=s6}
C {lab_pin.sym} 6180 -60 0 0 {name=l243 lab=t2}
C {lab_pin.sym} 6180 -90 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 60 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 30 0 0 {name=l245 lab=t2}
C {lab_pin.sym} 6140 60 0 0 {name=l246 lab=TRIM[2]}
C {lab_pin.sym} 6180 90 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 6180 60 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 210 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 180 0 0 {name=l249 lab=t3}
C {lab_pin.sym} 6140 210 0 0 {name=l250 lab=s6}
C {lab_pin.sym} 6180 240 0 0 {name=l251 lab=t3}
C {lab_pin.sym} 6180 210 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 360 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 330 0 0 {name=l253 lab=t3}
C {lab_pin.sym} 6140 360 0 0 {name=l254 lab=TRIM[3]}
C {lab_pin.sym} 6180 390 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 6180 360 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 -240 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 -270 0 0 {name=l257 lab=t4}
C {lab_pin.sym} 6600 -240 0 0 {name=l258 lab=s6}
C {lab_pin.sym} 6640 -210 0 0 {name=l259 lab=t4}
C {lab_pin.sym} 6640 -240 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 -90 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 -120 0 0 {name=l261 lab=t4}
C {lab_pin.sym} 6600 -90 0 0 {name=l262 lab=TRIM[4]}
C {lab_pin.sym} 6640 -60 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 6640 -90 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 60 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 30 0 0 {name=l265 lab=t5}
C {lab_pin.sym} 6600 60 0 0 {name=l266 lab=s6}
C {lab_pin.sym} 6640 90 0 0 {name=l267 lab=t5}
C {lab_pin.sym} 6640 60 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 210 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 180 0 0 {name=l269 lab=t5}
C {lab_pin.sym} 6600 210 0 0 {name=l270 lab=TRIM[5]}
C {lab_pin.sym} 6640 240 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 6640 210 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 360 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6640 330 0 0 {name=l273 lab=t6}
C {lab_pin.sym} 6600 360 0 0 {name=l274 lab=s6}
C {lab_pin.sym} 6640 390 0 0 {name=l275 lab=t6}
C {lab_pin.sym} 6640 360 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 -240 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7100 -270 0 0 {name=l277 lab=t6}
C {lab_pin.sym} 7060 -240 0 0 {name=l278 lab=TRIM[6]}
C {lab_pin.sym} 7100 -210 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 7100 -240 0 0 {name=l280 lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=TRIM[6:0]}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=VBPD}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=VBND}
C {opin.sym} -200 -80 0 0 {name=p5 lab=OUT}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=VSS}
