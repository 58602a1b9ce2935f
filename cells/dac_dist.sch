v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIT SWITCHES, one NAND per bit
P 0.6u, series N 0.45u: PULSE
reaches every bit within one gate
delay, 0.2 T before TAP falls} -60 -200 0 0 0.15 0.15 {}
T {DRIVERS, P 0.6u to 1.8u with N
half of P: each drives its own
MOS caps plus wire, 1 to 4 fF,
in about the same time} 340 -200 0 0 0.15 0.15 {}
T {MOS CAPS on NODE (TAP), W 0.15u: L 0.25u,
0.36u, 0.58u, then 2 and 4 of 0.58u. Channel
at VDD while the bit is on, so TAP low inverts
it and loads the rising edge before E2. Length
sets the step and W stays at the minimum,
because the overlap on W loads the ring in
every cycle. A code unit is 0.11 um of length
over the dummy's share, 0.9 ps at typ} 1040 -260 0 0 0.15 0.15 {}
T {DUMMIES, N 0.15u/0.13u, one per cap: their
overlap on ctlb cancels the caps' overlap on ctl,
so the end of PULSE moves no edge after E2.
Each inverts while its bit is off and TAP is
low, which takes about 0.14 um off each cap's
length, so the cap lengths are 0.14 um plus a
binary 0.11, 0.22 and 0.44 um} 1040 230 0 0 0.15 0.15 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=DIST[4:0]}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=PULSE}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=NODE}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M2[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3[4:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4[4:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 30 100 30 {lab=ctlb[4:0]}
N 20 30 20 70 {lab=ctlb[4:0]}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PULSE}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=DIST[4:0]}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=PULSE}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=DIST[4:0]}
C {lab_pin.sym} 100 30 0 1 {name=l5 lab=ctlb[4:0]}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=ns[4:0]}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 100 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 100 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 0 380 50 {lab=ctlb[0]}
N 380 50 380 100 {lab=ctlb[0]}
N 420 30 420 50 {lab=ctl0}
N 420 50 420 70 {lab=ctl0}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=ctlb[0]}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=ctl0}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 0 500 50 {lab=ctlb[1]}
N 500 50 500 100 {lab=ctlb[1]}
N 540 30 540 50 {lab=ctl1}
N 540 50 540 70 {lab=ctl1}
C {lab_pin.sym} 500 50 0 0 {name=l20 lab=ctlb[1]}
C {lab_pin.sym} 540 50 0 1 {name=l21 lab=ctl1}
C {lab_pin.sym} 540 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 540 100 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 540 130 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 0 620 50 {lab=ctlb[2]}
N 620 50 620 100 {lab=ctlb[2]}
N 660 30 660 50 {lab=ctl2}
N 660 50 660 70 {lab=ctl2}
C {lab_pin.sym} 620 50 0 0 {name=l26 lab=ctlb[2]}
C {lab_pin.sym} 660 50 0 1 {name=l27 lab=ctl2}
C {lab_pin.sym} 660 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 660 130 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 0 740 50 {lab=ctlb[3]}
N 740 50 740 100 {lab=ctlb[3]}
N 780 30 780 50 {lab=ctl3}
N 780 50 780 70 {lab=ctl3}
C {lab_pin.sym} 740 50 0 0 {name=l32 lab=ctlb[3]}
C {lab_pin.sym} 780 50 0 1 {name=l33 lab=ctl3}
C {lab_pin.sym} 780 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 780 100 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 780 130 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M13 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M14 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 0 860 50 {lab=ctlb[4]}
N 860 50 860 100 {lab=ctlb[4]}
N 900 30 900 50 {lab=ctl4}
N 900 50 900 70 {lab=ctl4}
C {lab_pin.sym} 860 50 0 0 {name=l38 lab=ctlb[4]}
C {lab_pin.sym} 900 50 0 1 {name=l39 lab=ctl4}
C {lab_pin.sym} 900 -30 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 900 100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 900 130 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M15 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=M16 l=0.36u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=M17 l=0.58u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M18 l=0.58u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 0 0 0 {name=M19 l=0.58u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1080 0 1080 -60 {lab=NODE}
N 1080 -60 1200 -60 {lab=NODE}
N 1200 -60 1200 0 {lab=NODE}
N 1200 -60 1320 -60 {lab=NODE}
N 1320 -60 1320 0 {lab=NODE}
N 1320 -60 1440 -60 {lab=NODE}
N 1440 -60 1440 0 {lab=NODE}
N 1440 -60 1560 -60 {lab=NODE}
N 1560 -60 1560 0 {lab=NODE}
N 1120 -30 1150 -30 {lab=ctl0}
N 1150 -30 1150 30 {lab=ctl0}
N 1120 30 1150 30 {lab=ctl0}
N 1240 -30 1270 -30 {lab=ctl1}
N 1270 -30 1270 30 {lab=ctl1}
N 1240 30 1270 30 {lab=ctl1}
N 1360 -30 1390 -30 {lab=ctl2}
N 1390 -30 1390 30 {lab=ctl2}
N 1360 30 1390 30 {lab=ctl2}
N 1480 -30 1510 -30 {lab=ctl3}
N 1510 -30 1510 30 {lab=ctl3}
N 1480 30 1510 30 {lab=ctl3}
N 1600 -30 1630 -30 {lab=ctl4}
N 1630 -30 1630 30 {lab=ctl4}
N 1600 30 1630 30 {lab=ctl4}
C {lab_pin.sym} 1080 -60 0 0 {name=l44 lab=NODE}
C {lab_pin.sym} 1150 30 0 1 {name=l45 lab=ctl0}
C {lab_pin.sym} 1270 30 0 1 {name=l46 lab=ctl1}
C {lab_pin.sym} 1390 30 0 1 {name=l47 lab=ctl2}
C {lab_pin.sym} 1510 30 0 1 {name=l48 lab=ctl3}
C {lab_pin.sym} 1630 30 0 1 {name=l49 lab=ctl4}
C {lab_pin.sym} 1120 0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1240 0 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1360 0 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1600 0 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 160 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 160 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 160 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 160 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1120 130 1150 130 {lab=NODE}
N 1150 130 1150 190 {lab=NODE}
N 1120 190 1150 190 {lab=NODE}
N 1240 130 1270 130 {lab=NODE}
N 1270 130 1270 190 {lab=NODE}
N 1240 190 1270 190 {lab=NODE}
N 1360 130 1390 130 {lab=NODE}
N 1390 130 1390 190 {lab=NODE}
N 1360 190 1390 190 {lab=NODE}
N 1480 130 1510 130 {lab=NODE}
N 1510 130 1510 190 {lab=NODE}
N 1480 190 1510 190 {lab=NODE}
N 1600 130 1630 130 {lab=NODE}
N 1630 130 1630 190 {lab=NODE}
N 1600 190 1630 190 {lab=NODE}
C {lab_pin.sym} 1080 160 0 0 {name=l57 lab=ctlb[0]}
C {lab_pin.sym} 1200 160 0 0 {name=l58 lab=ctlb[1]}
C {lab_pin.sym} 1320 160 0 0 {name=l59 lab=ctlb[2]}
C {lab_pin.sym} 1440 160 0 0 {name=l60 lab=ctlb[3]}
C {lab_pin.sym} 1560 160 0 0 {name=l61 lab=ctlb[4]}
C {lab_pin.sym} 1150 190 0 1 {name=l62 lab=NODE}
C {lab_pin.sym} 1270 190 0 1 {name=l63 lab=NODE}
C {lab_pin.sym} 1390 190 0 1 {name=l64 lab=NODE}
C {lab_pin.sym} 1510 190 0 1 {name=l65 lab=NODE}
C {lab_pin.sym} 1630 190 0 1 {name=l66 lab=NODE}
C {lab_pin.sym} 1120 160 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1240 160 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1360 160 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1480 160 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1600 160 0 1 {name=l71 lab=VSS}
