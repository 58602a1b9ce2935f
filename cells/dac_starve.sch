v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 14 units; every stage copies 1:1 at code 0} 230 -265 0 0 0.2 0.2 {}
T {BAND[1:0] base, (14 + j)/14: frequency steps near 5%} 230 -115 0 0 0.2 0.2 {}
T {BAND[0] unit} 230 35 0 0 0.2 0.2 {}
T {switch, drop small against the unit} 230 185 0 0 0.2 0.2 {}
T {BAND[1] two units} 230 335 0 0 0.2 0.2 {}
T {switch} 230 485 0 0 0.2 0.2 {}
T {diode} 230 635 0 0 0.2 0.2 {}
T {BAND[2] base} 230 785 0 0 0.2 0.2 {}
T {BAND[2] step 18/14, one segment of BAND[1:0]} 690 -265 0 0 0.2 0.2 {}
T {switch} 690 -115 0 0 0.2 0.2 {}
T {inverter for the PMOS switch} 690 35 0 0 0.2 0.2 {}
T {inverter} 690 185 0 0 0.2 0.2 {}
T {diode, finer units for the BAND[3] step} 690 335 0 0 0.2 0.2 {}
T {BAND[3] base} 690 485 0 0 0.2 0.2 {}
T {BAND[3] step 49/30, a little under the square of the BAND[2] step} 690 635 0 0 0.2 0.2 {}
T {switch} 690 785 0 0 0.2 0.2 {}
T {diode} 1150 -265 0 0 0.2 0.2 {}
T {BAND[4] base} 1150 -115 0 0 0.2 0.2 {}
T {BAND[4] step 38/14, fourth power of the BAND[2] step} 1150 35 0 0 0.2 0.2 {}
T {switch} 1150 185 0 0 0.2 0.2 {}
T {inverter} 1150 335 0 0 0.2 0.2 {}
T {inverter} 1150 485 0 0 0.2 0.2 {}
T {band current diode} 1150 635 0 0 0.2 0.2 {}
T {copy of the band current} 1150 785 0 0 0.2 0.2 {}
T {diode for the PMOS split, PMOS output barely sees VDS} 1610 -265 0 0 0.2 0.2 {}
T {band share of the sum} 1610 -115 0 0 0.2 0.2 {}
T {cascode bias, stacked on the sum diode} 1610 35 0 0 0.2 0.2 {}
T {fine ladder input} 1610 185 0 0 0.2 0.2 {}
T {ladder gate stack current, near the MSB leg} 1610 335 0 0 0.2 0.2 {}
T {wide, weak inversion: ladder nodes sit about 0.35 V below VDD} 1610 485 0 0 0.2 0.2 {}
T {replica of the MSB leg} 1610 635 0 0 0.2 0.2 {}
T {sum diode, wide so ns stays low under the ladder} 1610 785 0 0 0.2 0.2 {}
T {FINE[9] leg, one unit, saturated toward ns and VSS} 2070 -265 0 0 0.2 0.2 {}
T {to the sum} 2070 -115 0 0 0.2 0.2 {}
T {to the dump} 2070 35 0 0 0.2 0.2 {}
T {inverter for the dump switch} 2070 185 0 0 0.2 0.2 {}
T {inverter} 2070 335 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 2070 485 0 0 0.2 0.2 {}
T {leg, one unit} 2070 635 0 0 0.2 0.2 {}
T {to the sum} 2070 785 0 0 0.2 0.2 {}
T {to the dump} 2530 -265 0 0 0.2 0.2 {}
T {inverter for the dump switch} 2530 -115 0 0 0.2 0.2 {}
T {inverter} 2530 35 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 2530 185 0 0 0.2 0.2 {}
T {leg, one unit} 2530 335 0 0 0.2 0.2 {}
T {to the sum} 2530 485 0 0 0.2 0.2 {}
T {to the dump} 2530 635 0 0 0.2 0.2 {}
T {inverter for the dump switch} 2530 785 0 0 0.2 0.2 {}
T {inverter} 2990 -265 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 2990 -115 0 0 0.2 0.2 {}
T {leg, one unit} 2990 35 0 0 0.2 0.2 {}
T {to the sum} 2990 185 0 0 0.2 0.2 {}
T {to the dump} 2990 335 0 0 0.2 0.2 {}
T {inverter for the dump switch} 2990 485 0 0 0.2 0.2 {}
T {inverter} 2990 635 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 2990 785 0 0 0.2 0.2 {}
T {leg, one unit} 3450 -265 0 0 0.2 0.2 {}
T {to the sum} 3450 -115 0 0 0.2 0.2 {}
T {to the dump} 3450 35 0 0 0.2 0.2 {}
T {inverter for the dump switch} 3450 185 0 0 0.2 0.2 {}
T {inverter} 3450 335 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 3450 485 0 0 0.2 0.2 {}
T {leg, one unit} 3450 635 0 0 0.2 0.2 {}
T {to the sum} 3450 785 0 0 0.2 0.2 {}
T {to the dump} 3910 -265 0 0 0.2 0.2 {}
T {inverter for the dump switch} 3910 -115 0 0 0.2 0.2 {}
T {inverter} 3910 35 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 3910 185 0 0 0.2 0.2 {}
T {leg, one unit} 3910 335 0 0 0.2 0.2 {}
T {to the sum} 3910 485 0 0 0.2 0.2 {}
T {to the dump} 3910 635 0 0 0.2 0.2 {}
T {inverter for the dump switch} 3910 785 0 0 0.2 0.2 {}
T {inverter} 4370 -265 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 4370 -115 0 0 0.2 0.2 {}
T {leg, one unit} 4370 35 0 0 0.2 0.2 {}
T {to the sum} 4370 185 0 0 0.2 0.2 {}
T {to the dump} 4370 335 0 0 0.2 0.2 {}
T {inverter for the dump switch} 4370 485 0 0 0.2 0.2 {}
T {inverter} 4370 635 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 4370 785 0 0 0.2 0.2 {}
T {leg, one unit} 4830 -265 0 0 0.2 0.2 {}
T {to the sum} 4830 -115 0 0 0.2 0.2 {}
T {to the dump} 4830 35 0 0 0.2 0.2 {}
T {inverter for the dump switch} 4830 185 0 0 0.2 0.2 {}
T {inverter} 4830 335 0 0 0.2 0.2 {}
T {series, 2 units; the split holds while the legs stay saturated} 4830 485 0 0 0.2 0.2 {}
T {leg, one unit} 4830 635 0 0 0.2 0.2 {}
T {to the sum} 4830 785 0 0 0.2 0.2 {}
T {to the dump} 5290 -265 0 0 0.2 0.2 {}
T {inverter for the dump switch} 5290 -115 0 0 0.2 0.2 {}
T {inverter} 5290 35 0 0 0.2 0.2 {}
T {termination, one unit} 5290 185 0 0 0.2 0.2 {}
T {cascode, holds the copy's drain at ns} 5290 335 0 0 0.2 0.2 {}
T {copy of the sum for the ring} 5290 485 0 0 0.2 0.2 {}
T {diode, half the ring's PMOS starve} 5290 635 0 0 0.2 0.2 {}
T {copy for the NMOS line} 5290 785 0 0 0.2 0.2 {}
T {diode, half the ring's NMOS starve} 5750 -265 0 0 0.2 0.2 {}
T {decoupling, 0.6 pF} 5750 -115 0 0 0.2 0.2 {}
T {decoupling to VDD, so supply steps keep Vsg} 5750 35 0 0 0.2 0.2 {}
T {cascode, holds the copy's drain at ns} 5750 185 0 0 0.2 0.2 {}
T {copy of the sum for the DCDL} 5750 335 0 0 0.2 0.2 {}
T {diode, half the ring's PMOS starve} 5750 485 0 0 0.2 0.2 {}
T {copy for the NMOS line} 5750 635 0 0 0.2 0.2 {}
T {diode, half the ring's NMOS starve} 5750 785 0 0 0.2 0.2 {}
T {decoupling, 0.6 pF} 6210 -265 0 0 0.2 0.2 {}
T {decoupling to VDD, so supply steps keep Vsg} 6210 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=M1 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 160 -240 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 200 -210 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -90 0 0 {name=M2 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 160 -90 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 200 -60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 160 60 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 160 210 0 0 {name=l14 lab=BAND[0]}
C {lab_pin.sym} 200 240 0 0 {name=l15 lab=a0}
C {lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 360 0 0 {name=M5 l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 160 360 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 200 390 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 200 360 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 510 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 160 510 0 0 {name=l22 lab=BAND[1]}
C {lab_pin.sym} 200 540 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 200 510 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 660 0 0 {name=M7 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 200 690 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 160 660 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 200 660 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 810 0 0 {name=M8 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 780 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 200 840 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 160 810 0 0 {name=l31 lab=p1}
C {lab_pin.sym} 200 810 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M9 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 660 -210 0 0 {name=l34 lab=a2}
C {lab_pin.sym} 620 -240 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 660 -240 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -90 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 660 -60 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 620 -90 0 0 {name=l39 lab=b2n}
C {lab_pin.sym} 660 -90 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 660 90 0 0 {name=l42 lab=b2n}
C {lab_pin.sym} 620 60 0 0 {name=l43 lab=BAND[2]}
C {lab_pin.sym} 660 60 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 210 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 180 0 0 {name=l45 lab=b2n}
C {lab_pin.sym} 620 210 0 0 {name=l46 lab=BAND[2]}
C {lab_pin.sym} 660 240 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 660 210 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=M13 l=8u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 620 360 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 660 390 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 660 360 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 510 0 0 {name=M14 l=8u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 480 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 620 510 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 660 540 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 660 510 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M15 l=8u w=1u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l57 lab=a3}
C {lab_pin.sym} 620 660 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 660 690 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 660 660 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 810 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 780 0 0 {name=l61 lab=p3}
C {lab_pin.sym} 620 810 0 0 {name=l62 lab=BAND[3]}
C {lab_pin.sym} 660 840 0 0 {name=l63 lab=a3}
C {lab_pin.sym} 660 810 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M17 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -210 0 0 {name=l66 lab=p3}
C {lab_pin.sym} 1080 -240 0 0 {name=l67 lab=p3}
C {lab_pin.sym} 1120 -240 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -90 0 0 {name=M18 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1120 -60 0 0 {name=l70 lab=n4}
C {lab_pin.sym} 1080 -90 0 0 {name=l71 lab=p3}
C {lab_pin.sym} 1120 -90 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M19 l=2u w=4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1120 90 0 0 {name=l74 lab=a4}
C {lab_pin.sym} 1080 60 0 0 {name=l75 lab=p3}
C {lab_pin.sym} 1120 60 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 210 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 180 0 0 {name=l77 lab=a4}
C {lab_pin.sym} 1120 240 0 0 {name=l78 lab=n4}
C {lab_pin.sym} 1080 210 0 0 {name=l79 lab=b4n}
C {lab_pin.sym} 1120 210 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 360 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1120 390 0 0 {name=l82 lab=b4n}
C {lab_pin.sym} 1080 360 0 0 {name=l83 lab=BAND[4]}
C {lab_pin.sym} 1120 360 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 510 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 480 0 0 {name=l85 lab=b4n}
C {lab_pin.sym} 1080 510 0 0 {name=l86 lab=BAND[4]}
C {lab_pin.sym} 1120 540 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 510 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=M23 l=8u w=1u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l89 lab=n4}
C {lab_pin.sym} 1080 660 0 0 {name=l90 lab=n4}
C {lab_pin.sym} 1120 690 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 660 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 810 0 0 {name=M24 l=8u w=1u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 780 0 0 {name=l93 lab=p5}
C {lab_pin.sym} 1080 810 0 0 {name=l94 lab=n4}
C {lab_pin.sym} 1120 840 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 810 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -240 0 0 {name=M25 l=2u w=4u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1580 -210 0 0 {name=l98 lab=p5}
C {lab_pin.sym} 1540 -240 0 0 {name=l99 lab=p5}
C {lab_pin.sym} 1580 -240 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -90 0 0 {name=M26 l=2u w=4u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1580 -60 0 0 {name=l102 lab=nc}
C {lab_pin.sym} 1540 -90 0 0 {name=l103 lab=p5}
C {lab_pin.sym} 1580 -90 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=M27 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l105 lab=nc}
C {lab_pin.sym} 1540 60 0 0 {name=l106 lab=nc}
C {lab_pin.sym} 1580 90 0 0 {name=l107 lab=ns}
C {lab_pin.sym} 1580 60 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 210 0 0 {name=M28 l=2u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l110 lab=f0}
C {lab_pin.sym} 1540 210 0 0 {name=l111 lab=p5}
C {lab_pin.sym} 1580 210 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M29 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l113 lab=vg1}
C {lab_pin.sym} 1540 360 0 0 {name=l114 lab=n4}
C {lab_pin.sym} 1580 390 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1580 360 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 510 0 0 {name=M30 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1580 540 0 0 {name=l118 lab=vg0}
C {lab_pin.sym} 1540 510 0 0 {name=l119 lab=vg0}
C {lab_pin.sym} 1580 510 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=M31 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l121 lab=vg0}
C {lab_pin.sym} 1580 690 0 0 {name=l122 lab=vg1}
C {lab_pin.sym} 1540 660 0 0 {name=l123 lab=vg1}
C {lab_pin.sym} 1580 660 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 810 0 0 {name=M32 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 780 0 0 {name=l125 lab=ns}
C {lab_pin.sym} 1540 810 0 0 {name=l126 lab=ns}
C {lab_pin.sym} 1580 840 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1580 810 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -240 0 0 {name=M33 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -270 0 0 {name=l129 lab=f0}
C {lab_pin.sym} 2040 -210 0 0 {name=l130 lab=d9}
C {lab_pin.sym} 2000 -240 0 0 {name=l131 lab=vg1}
C {lab_pin.sym} 2040 -240 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -90 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -120 0 0 {name=l133 lab=d9}
C {lab_pin.sym} 2000 -90 0 0 {name=l134 lab=FINE[9]}
C {lab_pin.sym} 2040 -60 0 0 {name=l135 lab=ns}
C {lab_pin.sym} 2040 -90 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 60 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l137 lab=d9}
C {lab_pin.sym} 2000 60 0 0 {name=l138 lab=fb9}
C {lab_pin.sym} 2040 90 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2040 60 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 210 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 180 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2040 240 0 0 {name=l142 lab=fb9}
C {lab_pin.sym} 2000 210 0 0 {name=l143 lab=FINE[9]}
C {lab_pin.sym} 2040 210 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 360 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l145 lab=fb9}
C {lab_pin.sym} 2000 360 0 0 {name=l146 lab=FINE[9]}
C {lab_pin.sym} 2040 390 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2040 360 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 510 0 0 {name=M38 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 480 0 0 {name=l149 lab=f0}
C {lab_pin.sym} 2040 540 0 0 {name=l150 lab=f1}
C {lab_pin.sym} 2000 510 0 0 {name=l151 lab=vg1}
C {lab_pin.sym} 2040 510 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 660 0 0 {name=M39 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 630 0 0 {name=l153 lab=f1}
C {lab_pin.sym} 2040 690 0 0 {name=l154 lab=d8}
C {lab_pin.sym} 2000 660 0 0 {name=l155 lab=vg1}
C {lab_pin.sym} 2040 660 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 810 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 780 0 0 {name=l157 lab=d8}
C {lab_pin.sym} 2000 810 0 0 {name=l158 lab=FINE[8]}
C {lab_pin.sym} 2040 840 0 0 {name=l159 lab=ns}
C {lab_pin.sym} 2040 810 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -240 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 0 {name=l161 lab=d8}
C {lab_pin.sym} 2460 -240 0 0 {name=l162 lab=fb8}
C {lab_pin.sym} 2500 -210 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2500 -240 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -90 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -120 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2500 -60 0 0 {name=l166 lab=fb8}
C {lab_pin.sym} 2460 -90 0 0 {name=l167 lab=FINE[8]}
C {lab_pin.sym} 2500 -90 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 60 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 30 0 0 {name=l169 lab=fb8}
C {lab_pin.sym} 2460 60 0 0 {name=l170 lab=FINE[8]}
C {lab_pin.sym} 2500 90 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2500 60 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 210 0 0 {name=M44 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 180 0 0 {name=l173 lab=f1}
C {lab_pin.sym} 2500 240 0 0 {name=l174 lab=f2}
C {lab_pin.sym} 2460 210 0 0 {name=l175 lab=vg1}
C {lab_pin.sym} 2500 210 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 360 0 0 {name=M45 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 330 0 0 {name=l177 lab=f2}
C {lab_pin.sym} 2500 390 0 0 {name=l178 lab=d7}
C {lab_pin.sym} 2460 360 0 0 {name=l179 lab=vg1}
C {lab_pin.sym} 2500 360 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 510 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 480 0 0 {name=l181 lab=d7}
C {lab_pin.sym} 2460 510 0 0 {name=l182 lab=FINE[7]}
C {lab_pin.sym} 2500 540 0 0 {name=l183 lab=ns}
C {lab_pin.sym} 2500 510 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 660 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 630 0 0 {name=l185 lab=d7}
C {lab_pin.sym} 2460 660 0 0 {name=l186 lab=fb7}
C {lab_pin.sym} 2500 690 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2500 660 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 810 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 780 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2500 840 0 0 {name=l190 lab=fb7}
C {lab_pin.sym} 2460 810 0 0 {name=l191 lab=FINE[7]}
C {lab_pin.sym} 2500 810 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -240 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -270 0 0 {name=l193 lab=fb7}
C {lab_pin.sym} 2920 -240 0 0 {name=l194 lab=FINE[7]}
C {lab_pin.sym} 2960 -210 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2960 -240 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -90 0 0 {name=M50 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -120 0 0 {name=l197 lab=f2}
C {lab_pin.sym} 2960 -60 0 0 {name=l198 lab=f3}
C {lab_pin.sym} 2920 -90 0 0 {name=l199 lab=vg1}
C {lab_pin.sym} 2960 -90 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 60 0 0 {name=M51 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 0 {name=l201 lab=f3}
C {lab_pin.sym} 2960 90 0 0 {name=l202 lab=d6}
C {lab_pin.sym} 2920 60 0 0 {name=l203 lab=vg1}
C {lab_pin.sym} 2960 60 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 210 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 180 0 0 {name=l205 lab=d6}
C {lab_pin.sym} 2920 210 0 0 {name=l206 lab=FINE[6]}
C {lab_pin.sym} 2960 240 0 0 {name=l207 lab=ns}
C {lab_pin.sym} 2960 210 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 360 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 330 0 0 {name=l209 lab=d6}
C {lab_pin.sym} 2920 360 0 0 {name=l210 lab=fb6}
C {lab_pin.sym} 2960 390 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 2960 360 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 510 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 480 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 2960 540 0 0 {name=l214 lab=fb6}
C {lab_pin.sym} 2920 510 0 0 {name=l215 lab=FINE[6]}
C {lab_pin.sym} 2960 510 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 660 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 630 0 0 {name=l217 lab=fb6}
C {lab_pin.sym} 2920 660 0 0 {name=l218 lab=FINE[6]}
C {lab_pin.sym} 2960 690 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2960 660 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 810 0 0 {name=M56 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 780 0 0 {name=l221 lab=f3}
C {lab_pin.sym} 2960 840 0 0 {name=l222 lab=f4}
C {lab_pin.sym} 2920 810 0 0 {name=l223 lab=vg1}
C {lab_pin.sym} 2960 810 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -240 0 0 {name=M57 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -270 0 0 {name=l225 lab=f4}
C {lab_pin.sym} 3420 -210 0 0 {name=l226 lab=d5}
C {lab_pin.sym} 3380 -240 0 0 {name=l227 lab=vg1}
C {lab_pin.sym} 3420 -240 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -90 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -120 0 0 {name=l229 lab=d5}
C {lab_pin.sym} 3380 -90 0 0 {name=l230 lab=FINE[5]}
C {lab_pin.sym} 3420 -60 0 0 {name=l231 lab=ns}
C {lab_pin.sym} 3420 -90 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l233 lab=d5}
C {lab_pin.sym} 3380 60 0 0 {name=l234 lab=fb5}
C {lab_pin.sym} 3420 90 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 3420 60 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 210 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 180 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 3420 240 0 0 {name=l238 lab=fb5}
C {lab_pin.sym} 3380 210 0 0 {name=l239 lab=FINE[5]}
C {lab_pin.sym} 3420 210 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 360 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 330 0 0 {name=l241 lab=fb5}
C {lab_pin.sym} 3380 360 0 0 {name=l242 lab=FINE[5]}
C {lab_pin.sym} 3420 390 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 3420 360 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 510 0 0 {name=M62 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 480 0 0 {name=l245 lab=f4}
C {lab_pin.sym} 3420 540 0 0 {name=l246 lab=f5}
C {lab_pin.sym} 3380 510 0 0 {name=l247 lab=vg1}
C {lab_pin.sym} 3420 510 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 660 0 0 {name=M63 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 0 {name=l249 lab=f5}
C {lab_pin.sym} 3420 690 0 0 {name=l250 lab=d4}
C {lab_pin.sym} 3380 660 0 0 {name=l251 lab=vg1}
C {lab_pin.sym} 3420 660 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 810 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 780 0 0 {name=l253 lab=d4}
C {lab_pin.sym} 3380 810 0 0 {name=l254 lab=FINE[4]}
C {lab_pin.sym} 3420 840 0 0 {name=l255 lab=ns}
C {lab_pin.sym} 3420 810 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 -240 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -270 0 0 {name=l257 lab=d4}
C {lab_pin.sym} 3840 -240 0 0 {name=l258 lab=fb4}
C {lab_pin.sym} 3880 -210 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 3880 -240 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -90 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -120 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 3880 -60 0 0 {name=l262 lab=fb4}
C {lab_pin.sym} 3840 -90 0 0 {name=l263 lab=FINE[4]}
C {lab_pin.sym} 3880 -90 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 60 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 30 0 0 {name=l265 lab=fb4}
C {lab_pin.sym} 3840 60 0 0 {name=l266 lab=FINE[4]}
C {lab_pin.sym} 3880 90 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 3880 60 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 210 0 0 {name=M68 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 180 0 0 {name=l269 lab=f5}
C {lab_pin.sym} 3880 240 0 0 {name=l270 lab=f6}
C {lab_pin.sym} 3840 210 0 0 {name=l271 lab=vg1}
C {lab_pin.sym} 3880 210 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 360 0 0 {name=M69 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 330 0 0 {name=l273 lab=f6}
C {lab_pin.sym} 3880 390 0 0 {name=l274 lab=d3}
C {lab_pin.sym} 3840 360 0 0 {name=l275 lab=vg1}
C {lab_pin.sym} 3880 360 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 510 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 480 0 0 {name=l277 lab=d3}
C {lab_pin.sym} 3840 510 0 0 {name=l278 lab=FINE[3]}
C {lab_pin.sym} 3880 540 0 0 {name=l279 lab=ns}
C {lab_pin.sym} 3880 510 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 660 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 630 0 0 {name=l281 lab=d3}
C {lab_pin.sym} 3840 660 0 0 {name=l282 lab=fb3}
C {lab_pin.sym} 3880 690 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 3880 660 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 810 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 780 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 3880 840 0 0 {name=l286 lab=fb3}
C {lab_pin.sym} 3840 810 0 0 {name=l287 lab=FINE[3]}
C {lab_pin.sym} 3880 810 0 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -240 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 -270 0 0 {name=l289 lab=fb3}
C {lab_pin.sym} 4300 -240 0 0 {name=l290 lab=FINE[3]}
C {lab_pin.sym} 4340 -210 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 4340 -240 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -90 0 0 {name=M74 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -120 0 0 {name=l293 lab=f6}
C {lab_pin.sym} 4340 -60 0 0 {name=l294 lab=f7}
C {lab_pin.sym} 4300 -90 0 0 {name=l295 lab=vg1}
C {lab_pin.sym} 4340 -90 0 0 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 60 0 0 {name=M75 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 30 0 0 {name=l297 lab=f7}
C {lab_pin.sym} 4340 90 0 0 {name=l298 lab=d2}
C {lab_pin.sym} 4300 60 0 0 {name=l299 lab=vg1}
C {lab_pin.sym} 4340 60 0 0 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 210 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 180 0 0 {name=l301 lab=d2}
C {lab_pin.sym} 4300 210 0 0 {name=l302 lab=FINE[2]}
C {lab_pin.sym} 4340 240 0 0 {name=l303 lab=ns}
C {lab_pin.sym} 4340 210 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 360 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 330 0 0 {name=l305 lab=d2}
C {lab_pin.sym} 4300 360 0 0 {name=l306 lab=fb2}
C {lab_pin.sym} 4340 390 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 4340 360 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 510 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 480 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 4340 540 0 0 {name=l310 lab=fb2}
C {lab_pin.sym} 4300 510 0 0 {name=l311 lab=FINE[2]}
C {lab_pin.sym} 4340 510 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 660 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 630 0 0 {name=l313 lab=fb2}
C {lab_pin.sym} 4300 660 0 0 {name=l314 lab=FINE[2]}
C {lab_pin.sym} 4340 690 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 4340 660 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 810 0 0 {name=M80 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 780 0 0 {name=l317 lab=f7}
C {lab_pin.sym} 4340 840 0 0 {name=l318 lab=f8}
C {lab_pin.sym} 4300 810 0 0 {name=l319 lab=vg1}
C {lab_pin.sym} 4340 810 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 -240 0 0 {name=M81 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 -270 0 0 {name=l321 lab=f8}
C {lab_pin.sym} 4800 -210 0 0 {name=l322 lab=d1}
C {lab_pin.sym} 4760 -240 0 0 {name=l323 lab=vg1}
C {lab_pin.sym} 4800 -240 0 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -90 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 -120 0 0 {name=l325 lab=d1}
C {lab_pin.sym} 4760 -90 0 0 {name=l326 lab=FINE[1]}
C {lab_pin.sym} 4800 -60 0 0 {name=l327 lab=ns}
C {lab_pin.sym} 4800 -90 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 60 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 30 0 0 {name=l329 lab=d1}
C {lab_pin.sym} 4760 60 0 0 {name=l330 lab=fb1}
C {lab_pin.sym} 4800 90 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 4800 60 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 210 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 180 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 4800 240 0 0 {name=l334 lab=fb1}
C {lab_pin.sym} 4760 210 0 0 {name=l335 lab=FINE[1]}
C {lab_pin.sym} 4800 210 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 360 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 330 0 0 {name=l337 lab=fb1}
C {lab_pin.sym} 4760 360 0 0 {name=l338 lab=FINE[1]}
C {lab_pin.sym} 4800 390 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 4800 360 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 510 0 0 {name=M86 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 480 0 0 {name=l341 lab=f8}
C {lab_pin.sym} 4800 540 0 0 {name=l342 lab=f9}
C {lab_pin.sym} 4760 510 0 0 {name=l343 lab=vg1}
C {lab_pin.sym} 4800 510 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 660 0 0 {name=M87 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 630 0 0 {name=l345 lab=f9}
C {lab_pin.sym} 4800 690 0 0 {name=l346 lab=d0}
C {lab_pin.sym} 4760 660 0 0 {name=l347 lab=vg1}
C {lab_pin.sym} 4800 660 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 810 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 780 0 0 {name=l349 lab=d0}
C {lab_pin.sym} 4760 810 0 0 {name=l350 lab=FINE[0]}
C {lab_pin.sym} 4800 840 0 0 {name=l351 lab=ns}
C {lab_pin.sym} 4800 810 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -240 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 -270 0 0 {name=l353 lab=d0}
C {lab_pin.sym} 5220 -240 0 0 {name=l354 lab=fb0}
C {lab_pin.sym} 5260 -210 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 5260 -240 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -90 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -120 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 5260 -60 0 0 {name=l358 lab=fb0}
C {lab_pin.sym} 5220 -90 0 0 {name=l359 lab=FINE[0]}
C {lab_pin.sym} 5260 -90 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 60 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 30 0 0 {name=l361 lab=fb0}
C {lab_pin.sym} 5220 60 0 0 {name=l362 lab=FINE[0]}
C {lab_pin.sym} 5260 90 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 5260 60 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 210 0 0 {name=M92 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 180 0 0 {name=l365 lab=f9}
C {lab_pin.sym} 5260 240 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 5220 210 0 0 {name=l367 lab=vg1}
C {lab_pin.sym} 5260 210 0 0 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 360 0 0 {name=M93 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 330 0 0 {name=l369 lab=VBP}
C {lab_pin.sym} 5220 360 0 0 {name=l370 lab=nc}
C {lab_pin.sym} 5260 390 0 0 {name=l371 lab=cr}
C {lab_pin.sym} 5260 360 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 510 0 0 {name=M94 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 480 0 0 {name=l373 lab=cr}
C {lab_pin.sym} 5220 510 0 0 {name=l374 lab=ns}
C {lab_pin.sym} 5260 540 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 5260 510 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 660 0 0 {name=M95 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 630 0 0 {name=l377 lab=VDD}
C {lab_pin.sym} 5260 690 0 0 {name=l378 lab=VBP}
C {lab_pin.sym} 5220 660 0 0 {name=l379 lab=VBP}
C {lab_pin.sym} 5260 660 0 0 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 810 0 0 {name=M96 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 780 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 5260 840 0 0 {name=l382 lab=VBN}
C {lab_pin.sym} 5220 810 0 0 {name=l383 lab=VBP}
C {lab_pin.sym} 5260 810 0 0 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -240 0 0 {name=M97 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -270 0 0 {name=l385 lab=VBN}
C {lab_pin.sym} 5680 -240 0 0 {name=l386 lab=VBN}
C {lab_pin.sym} 5720 -210 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 5720 -240 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5700 -90 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 -120 0 0 {name=l389 lab=VBN}
C {lab_pin.sym} 5700 -60 0 0 {name=l390 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5700 60 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 30 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 5700 90 0 0 {name=l392 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 210 0 0 {name=M98 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 180 0 0 {name=l393 lab=VBPD}
C {lab_pin.sym} 5680 210 0 0 {name=l394 lab=nc}
C {lab_pin.sym} 5720 240 0 0 {name=l395 lab=cd}
C {lab_pin.sym} 5720 210 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 360 0 0 {name=M99 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 330 0 0 {name=l397 lab=cd}
C {lab_pin.sym} 5680 360 0 0 {name=l398 lab=ns}
C {lab_pin.sym} 5720 390 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 5720 360 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 510 0 0 {name=M100 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 480 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 5720 540 0 0 {name=l402 lab=VBPD}
C {lab_pin.sym} 5680 510 0 0 {name=l403 lab=VBPD}
C {lab_pin.sym} 5720 510 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 660 0 0 {name=M101 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 630 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 5720 690 0 0 {name=l406 lab=VBND}
C {lab_pin.sym} 5680 660 0 0 {name=l407 lab=VBPD}
C {lab_pin.sym} 5720 660 0 0 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 810 0 0 {name=M102 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 780 0 0 {name=l409 lab=VBND}
C {lab_pin.sym} 5680 810 0 0 {name=l410 lab=VBND}
C {lab_pin.sym} 5720 840 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 5720 810 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6160 -240 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 6160 -270 0 0 {name=l413 lab=VBND}
C {lab_pin.sym} 6160 -210 0 0 {name=l414 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6160 -90 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 6160 -120 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 6160 -60 0 0 {name=l416 lab=VBPD}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=BAND[4:0]}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=FINE[9:0]}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 -110 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 -80 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 -50 0 0 {name=p6 lab=VBPD}
C {opin.sym} -200 -20 0 0 {name=p7 lab=VBND}
C {iopin.sym} -160 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -160 40 0 0 {name=p9 lab=VSS}
