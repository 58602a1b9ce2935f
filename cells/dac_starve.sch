v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAND[1:0]: (14 + j)/14, steps near 5% in current} 40 460 0 0 0.25 0.25 {}
T {NMOS units 1/8 um: at 2/2 um a copy gained 1.2 at 0.9 V drain} 40 500 0 0 0.2 0.2 {}
T {switches sit in the drain, where their drop only moves the VDS of an 8 um long unit} 40 530 0 0 0.2 0.2 {}
T {BAND[2]: 18/14, one segment of BAND[1:0]} 640 -520 0 0 0.25 0.25 {}
T {PMOS units 4/2 um: a 2/2 um PMOS copy moved under 2% from 0.3 to 0.9 V drain} 640 -480 0 0 0.2 0.2 {}
T {BAND[3]: 49/30, finer units for a step a little under the square of BAND[2]} 1340 460 0 0 0.25 0.25 {}
T {BAND[4]: 38/14. The chain below reaches only 2.25 of band 0 (typ, DC),
so the carry into band 16 is 11% in current. 36/14 closes it to 6%
but takes about 5% off the top of the slow range} 1790 -540 0 0 0.2 0.2 {}
T {SPLIT: band share 34/36 to the sum, 6/36 to the fine ladder} 2490 -520 0 0 0.25 0.25 {}
T {M30 wide and weak: ladder nodes sit about 0.35 V below VDD} 3200 -480 0 0 0.2 0.2 {}
T {M31 replicates the MSB leg} 3200 -450 0 0 0.2 0.2 {}
T {SUM: 40/1 um ng=4, weak inversion, 0.26 V at band 31 slow, far below the ladder nodes} 3440 460 0 0 0.25 0.25 {}
T {M32 stacked on the sum diode gives the cascode gate} 3440 500 0 0 0.2 0.2 {}
T {FINE LADDER: MOS R-2R, legs one unit, series two units} 3800 -520 0 0 0.25 0.25 {}
T {units 1/4 um: at 2/4 and 4/4 um the MSB carry at band 0 (typ) grew to 2.9 and 5 mean steps} 3800 -480 0 0 0.2 0.2 {}
T {RING LEG: copy of the sum, cascoded so its drain sits at the sum voltage} 4600 -520 0 0 0.25 0.25 {}
T {M47, M48 16/0.5 um ng=4, half the ring's 32 um starve:
the first cut's 8 um diode left 0.14 V across the cascode
at band 31, slow; 16 um leaves 0.26 V} 4600 -480 0 0 0.2 0.2 {}
T {M49 half the ring's 16 um NMOS starve} 4600 340 0 0 0.2 0.2 {}
T {decoupling, 0.6 pF} 5000 180 0 0 0.2 0.2 {}
T {DCDL LEG: its own copy, 16 um and 8 um diodes as on the ring leg, so the dcdl starve devices scale as the ring's} 5400 -520 0 0 0.25 0.25 {}
T {wire estimate, 50 um of Metal2
from the ten sum switches} 3620 280 0 0 0.2 0.2 {}
N 40 400 640 400 {lab=VSS}
N 120 330 120 400 {lab=VSS}
N 270 330 270 400 {lab=VSS}
N 420 330 420 400 {lab=VSS}
N 570 330 570 400 {lab=VSS}
N 60 360 530 360 {lab=IREF}
N 80 300 80 360 {lab=IREF}
N 230 300 230 360 {lab=IREF}
N 380 300 380 360 {lab=IREF}
N 530 300 530 360 {lab=IREF}
N 120 270 120 240 {lab=IREF}
N 120 240 60 240 {lab=IREF}
N 60 240 60 360 {lab=IREF}
N 0 240 60 240 {lab=IREF}
N 420 230 420 270 {lab=a0}
N 570 230 570 270 {lab=a1}
N 270 270 270 120 {lab=p1}
N 420 170 420 120 {lab=p1}
N 570 170 570 120 {lab=p1}
N 270 120 570 120 {lab=p1}
N 570 120 720 120 {lab=p1}
N 720 120 720 -240 {lab=p1}
N 640 -400 1200 -400 {lab=VDD}
N 720 -330 720 -400 {lab=VDD}
N 870 -330 870 -400 {lab=VDD}
N 1020 -330 1020 -400 {lab=VDD}
N 660 -360 980 -360 {lab=p1}
N 680 -300 680 -360 {lab=p1}
N 830 -300 830 -360 {lab=p1}
N 980 -300 980 -360 {lab=p1}
N 720 -270 720 -240 {lab=p1}
N 720 -240 660 -240 {lab=p1}
N 660 -240 660 -360 {lab=p1}
N 1020 -270 1020 -230 {lab=a2}
N 870 -270 870 -140 {lab=n2}
N 1020 -170 1020 -140 {lab=n2}
N 870 -140 1020 -140 {lab=n2}
N 1130 -200 1130 -150 {lab=BAND[2]}
N 1130 -150 1130 -100 {lab=BAND[2]}
N 1170 -170 1170 -150 {lab=b2n}
N 1170 -150 1170 -130 {lab=b2n}
N 1020 -140 1020 -20 {lab=n2}
N 1020 -20 1420 -20 {lab=n2}
N 1420 -20 1420 240 {lab=n2}
N 1420 270 1420 240 {lab=n2}
N 1420 240 1360 240 {lab=n2}
N 1360 240 1360 360 {lab=n2}
N 1360 360 1680 360 {lab=n2}
N 1380 300 1380 360 {lab=n2}
N 1530 300 1530 360 {lab=n2}
N 1680 300 1680 360 {lab=n2}
N 1340 400 1800 400 {lab=VSS}
N 1420 330 1420 400 {lab=VSS}
N 1570 330 1570 400 {lab=VSS}
N 1720 330 1720 400 {lab=VSS}
N 1720 230 1720 270 {lab=a3}
N 1570 270 1570 120 {lab=p3}
N 1720 170 1720 120 {lab=p3}
N 1570 120 1720 120 {lab=p3}
N 1720 120 1870 120 {lab=p3}
N 1870 120 1870 -240 {lab=p3}
N 1790 -400 2350 -400 {lab=VDD}
N 1870 -330 1870 -400 {lab=VDD}
N 2020 -330 2020 -400 {lab=VDD}
N 2170 -330 2170 -400 {lab=VDD}
N 1810 -360 2130 -360 {lab=p3}
N 1830 -300 1830 -360 {lab=p3}
N 1980 -300 1980 -360 {lab=p3}
N 2130 -300 2130 -360 {lab=p3}
N 1870 -270 1870 -240 {lab=p3}
N 1870 -240 1810 -240 {lab=p3}
N 1810 -240 1810 -360 {lab=p3}
N 2170 -270 2170 -230 {lab=a4}
N 2020 -270 2020 -140 {lab=n4}
N 2170 -170 2170 -140 {lab=n4}
N 2020 -140 2170 -140 {lab=n4}
N 2280 -200 2280 -150 {lab=BAND[4]}
N 2280 -150 2280 -100 {lab=BAND[4]}
N 2320 -170 2320 -150 {lab=b4n}
N 2320 -150 2320 -130 {lab=b4n}
N 2170 -140 2170 -20 {lab=n4}
N 2170 -20 2570 -20 {lab=n4}
N 2570 -20 2570 240 {lab=n4}
N 2570 270 2570 240 {lab=n4}
N 2570 240 2510 240 {lab=n4}
N 2510 240 2510 360 {lab=n4}
N 2510 360 2680 360 {lab=n4}
N 2530 300 2530 360 {lab=n4}
N 2680 300 2680 360 {lab=n4}
N 2490 400 3700 400 {lab=VSS}
N 2570 330 2570 400 {lab=VSS}
N 2720 330 2720 400 {lab=VSS}
N 3320 330 3320 400 {lab=VSS}
N 2720 270 2720 -200 {lab=p5}
N 2720 -200 2870 -200 {lab=p5}
N 2870 -200 2870 -240 {lab=p5}
N 2870 -270 2870 -240 {lab=p5}
N 2870 -240 2810 -240 {lab=p5}
N 2810 -240 2810 -360 {lab=p5}
N 2810 -360 3130 -360 {lab=p5}
N 2830 -300 2830 -360 {lab=p5}
N 2980 -300 2980 -360 {lab=p5}
N 3130 -300 3130 -360 {lab=p5}
N 2790 -400 3400 -400 {lab=VDD}
N 2870 -330 2870 -400 {lab=VDD}
N 3020 -330 3020 -400 {lab=VDD}
N 3170 -330 3170 -400 {lab=VDD}
N 3320 -330 3320 -400 {lab=VDD}
N 3020 -270 3020 -240 {lab=nc}
N 3170 -270 3170 -240 {lab=f[0]}
N 3320 -270 3320 -250 {lab=vg0}
N 3320 -250 3320 -230 {lab=vg0}
N 3280 -300 3260 -300 {lab=vg0}
N 3260 -300 3260 -250 {lab=vg0}
N 3260 -250 3320 -250 {lab=vg0}
N 3320 -170 3320 -150 {lab=vg1}
N 3320 -150 3260 -150 {lab=vg1}
N 3260 -150 3260 -200 {lab=vg1}
N 3260 -200 3280 -200 {lab=vg1}
N 3320 -150 3320 270 {lab=vg1}
N 3570 170 3570 140 {lab=nc}
N 3570 140 3510 140 {lab=nc}
N 3510 140 3510 200 {lab=nc}
N 3510 200 3530 200 {lab=nc}
N 3570 230 3570 250 {lab=ns}
N 3570 250 3570 270 {lab=ns}
N 3530 300 3510 300 {lab=ns}
N 3510 300 3510 250 {lab=ns}
N 3510 250 3570 250 {lab=ns}
N 3570 330 3570 400 {lab=VSS}
N 3570 250 3700 250 {lab=ns}
N 3700 250 3700 270 {lab=ns}
N 3700 330 3700 400 {lab=VSS}
N 3920 -70 3920 0 {lab=d[9:0]}
N 3920 0 3920 70 {lab=d[9:0]}
N 3920 0 4120 0 {lab=d[9:0]}
N 4120 0 4120 70 {lab=d[9:0]}
N 3880 -250 3860 -250 {lab=vg1}
N 3860 -250 3860 -175 {lab=vg1}
N 3860 -175 3860 -100 {lab=vg1}
N 3860 -100 3880 -100 {lab=vg1}
N 4080 -250 4060 -250 {lab=vg1}
N 4060 -250 4060 -175 {lab=vg1}
N 3860 -175 4060 -175 {lab=vg1}
N 4320 10 4320 30 {lab=fb[9:0]}
N 4320 30 4320 50 {lab=fb[9:0]}
N 4280 -20 4260 -20 {lab=FINE[9:0]}
N 4260 -20 4260 30 {lab=FINE[9:0]}
N 4260 30 4260 80 {lab=FINE[9:0]}
N 4260 80 4280 80 {lab=FINE[9:0]}
N 4650 -280 5150 -280 {lab=VDD}
N 4720 -230 4720 -280 {lab=VDD}
N 4920 -230 4920 -280 {lab=VDD}
N 5050 -230 5050 -280 {lab=VDD}
N 4720 -170 4720 -140 {lab=VBP}
N 4720 -140 4660 -140 {lab=VBP}
N 4660 -140 4660 -200 {lab=VBP}
N 4660 -200 4680 -200 {lab=VBP}
N 4720 -140 4720 70 {lab=VBP}
N 4720 -140 4860 -140 {lab=VBP}
N 4860 -140 4860 -200 {lab=VBP}
N 4860 -200 4880 -200 {lab=VBP}
N 4860 -140 5050 -140 {lab=VBP}
N 5050 -170 5050 -140 {lab=VBP}
N 5050 -140 5150 -140 {lab=VBP}
N 4720 130 4720 150 {lab=cr}
N 4720 150 4720 170 {lab=cr}
N 4920 -170 4920 40 {lab=VBN}
N 4920 40 4920 70 {lab=VBN}
N 4920 40 4860 40 {lab=VBN}
N 4860 40 4860 100 {lab=VBN}
N 4860 100 4880 100 {lab=VBN}
N 4920 40 5050 40 {lab=VBN}
N 5050 40 5050 70 {lab=VBN}
N 5050 40 5150 40 {lab=VBN}
N 4650 300 5150 300 {lab=VSS}
N 4720 230 4720 300 {lab=VSS}
N 4920 130 4920 300 {lab=VSS}
N 5050 130 5050 300 {lab=VSS}
N 5450 -280 5950 -280 {lab=VDD}
N 5520 -230 5520 -280 {lab=VDD}
N 5720 -230 5720 -280 {lab=VDD}
N 5850 -230 5850 -280 {lab=VDD}
N 5520 -170 5520 -140 {lab=VBPD}
N 5520 -140 5460 -140 {lab=VBPD}
N 5460 -140 5460 -200 {lab=VBPD}
N 5460 -200 5480 -200 {lab=VBPD}
N 5520 -140 5520 70 {lab=VBPD}
N 5520 -140 5660 -140 {lab=VBPD}
N 5660 -140 5660 -200 {lab=VBPD}
N 5660 -200 5680 -200 {lab=VBPD}
N 5660 -140 5850 -140 {lab=VBPD}
N 5850 -170 5850 -140 {lab=VBPD}
N 5850 -140 5950 -140 {lab=VBPD}
N 5520 130 5520 150 {lab=cd}
N 5520 150 5520 170 {lab=cd}
N 5720 -170 5720 40 {lab=VBND}
N 5720 40 5720 70 {lab=VBND}
N 5720 40 5660 40 {lab=VBND}
N 5660 40 5660 100 {lab=VBND}
N 5660 100 5680 100 {lab=VBND}
N 5720 40 5850 40 {lab=VBND}
N 5850 40 5850 70 {lab=VBND}
N 5850 40 5950 40 {lab=VBND}
N 5450 300 5950 300 {lab=VSS}
N 5520 230 5520 300 {lab=VSS}
N 5720 130 5720 300 {lab=VSS}
N 5850 130 5850 300 {lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=BAND[4:0]}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=FINE[9:0]}
C {ipin.sym} 0 240 0 0 {name=p3 lab=IREF}
C {opin.sym} 5150 -140 0 0 {name=p4 lab=VBP}
C {opin.sym} 5150 40 0 0 {name=p5 lab=VBN}
C {opin.sym} 5950 -140 0 0 {name=p6 lab=VBPD}
C {opin.sym} 5950 40 0 0 {name=p7 lab=VBND}
C {iopin.sym} -200 -540 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -510 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 40 400 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 640 -400 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 1340 400 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1790 -400 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 2490 400 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 2790 -400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 4650 -280 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 4650 300 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 5450 -280 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 5450 300 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M2 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=M4 l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 570 300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 570 200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=BAND[0]}
C {lab_pin.sym} 530 200 0 0 {name=l18 lab=BAND[1]}
C {lab_pin.sym} 570 120 0 1 {name=l19 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M7 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=M8 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M9 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 870 -300 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1170 -200 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1170 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1170 -100 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1170 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1130 -150 0 0 {name=l28 lab=BAND[2]}
C {lab_pin.sym} 1170 -150 0 1 {name=l29 lab=b2n}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=b2n}
C {lab_pin.sym} 1020 -140 0 1 {name=l31 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M13 l=8u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=M14 l=8u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M15 l=8u w=1u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1720 300 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l36 lab=BAND[3]}
C {lab_pin.sym} 1720 120 0 1 {name=l37 lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -300 0 0 {name=M17 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M18 l=2u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -300 0 0 {name=M19 l=2u w=4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -300 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2020 -300 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2170 -300 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2170 -200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2320 -200 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2320 -230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2320 -100 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2320 -70 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2280 -150 0 0 {name=l46 lab=BAND[4]}
C {lab_pin.sym} 2320 -150 0 1 {name=l47 lab=b4n}
C {lab_pin.sym} 2130 -200 0 0 {name=l48 lab=b4n}
C {lab_pin.sym} 2170 -140 0 1 {name=l49 lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 300 0 0 {name=M23 l=8u w=1u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=M24 l=8u w=1u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=M25 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -300 0 0 {name=M26 l=2u w=4u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M27 l=2u w=4u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -300 0 0 {name=M28 l=2u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=M30 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M31 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3320 300 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 3280 300 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 2570 240 0 1 {name=l54 lab=n4}
C {lab_pin.sym} 2870 -300 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 3020 -300 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 3170 -300 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3320 -300 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 3320 -200 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2720 -200 0 0 {name=l60 lab=p5}
C {lab_pin.sym} 3020 -240 0 1 {name=l61 lab=nc}
C {lab_pin.sym} 3170 -240 0 1 {name=l62 lab=f[0]}
C {lab_pin.sym} 3320 -250 0 1 {name=l63 lab=vg0}
C {lab_pin.sym} 3320 -150 0 1 {name=l64 lab=vg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 200 0 0 {name=M32 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 300 0 0 {name=M33 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 3700 300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 3570 200 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3570 300 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3570 140 0 1 {name=l67 lab=nc}
C {lab_pin.sym} 3570 250 0 1 {name=l68 lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -250 0 0 {name=M34[8:0] l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -250 0 0 {name=M35 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=M36[9:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=M37[9:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=M38[9:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -20 0 0 {name=M39[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=M40[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -280 0 1 {name=l69 lab=f[0:8]}
C {lab_pin.sym} 3920 -220 0 1 {name=l70 lab=f[1:9]}
C {lab_pin.sym} 3920 -250 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 4120 -280 0 1 {name=l72 lab=f[9]}
C {lab_pin.sym} 4120 -220 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 4120 -250 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3920 -130 0 1 {name=l75 lab=f[0:9]}
C {lab_pin.sym} 3920 -100 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 3860 -175 0 0 {name=l77 lab=vg1}
C {lab_pin.sym} 4120 0 0 1 {name=l78 lab=d[9:0]}
C {lab_pin.sym} 3880 100 0 0 {name=l79 lab=FINE[9:0]}
C {lab_pin.sym} 3920 130 0 1 {name=l80 lab=ns}
C {lab_pin.sym} 3920 100 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 4080 100 0 0 {name=l82 lab=fb[9:0]}
C {lab_pin.sym} 4120 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4120 100 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 4320 -50 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 4320 -20 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 4320 110 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4320 80 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 4320 30 0 1 {name=l89 lab=fb[9:0]}
C {lab_pin.sym} 4260 30 0 0 {name=l90 lab=FINE[9:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -200 0 0 {name=M47 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -200 0 0 {name=M48 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 100 0 0 {name=M45 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 200 0 0 {name=M46 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=M49 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5050 100 0 0 {name=C1 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5050 -200 0 0 {name=C2 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4720 -200 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 4920 -200 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 4720 100 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 4720 200 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4920 100 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 4680 100 0 0 {name=l96 lab=nc}
C {lab_pin.sym} 4680 200 0 0 {name=l97 lab=ns}
C {lab_pin.sym} 4720 150 0 1 {name=l98 lab=cr}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -200 0 0 {name=M52 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -200 0 0 {name=M53 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 100 0 0 {name=M50 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 200 0 0 {name=M51 l=1u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 100 0 0 {name=M54 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5850 100 0 0 {name=C3 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5850 -200 0 0 {name=C4 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 -200 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 5720 -200 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 5520 100 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 5520 200 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 5720 100 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 5480 100 0 0 {name=l104 lab=nc}
C {lab_pin.sym} 5480 200 0 0 {name=l105 lab=ns}
C {lab_pin.sym} 5520 150 0 1 {name=l106 lab=cd}
C {lab_pin.sym} 420 230 0 1 {name=l107 lab=a0}
C {lab_pin.sym} 570 230 0 1 {name=l108 lab=a1}
C {lab_pin.sym} 1020 -230 0 1 {name=l109 lab=a2}
C {lab_pin.sym} 1720 230 0 1 {name=l110 lab=a3}
C {lab_pin.sym} 2170 -230 0 1 {name=l111 lab=a4}
