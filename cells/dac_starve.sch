v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHAIN CURRENT: the sum carries twice the ring leg's current, and IREF and every unit up to it are sized for that
at one density. Every node settles as in a chain at a quarter of the current, and the chain's relative noise, which all five
ring stages share on VBP and VBN, falls as its current rises: a quarter in power against a sum of half the ring leg's} 40 570 0 0 0.2 0.2 {}
T {BAND[1:0]: (13 + j)/14. A switched unit gives about 0.8 of its share,
so the steps are 6.3, 5.8 and 5.5% in current (DC, every corner)} 40 440 0 0 0.25 0.25 {}
T {NMOS units 1/8 um: at 2/2 um a copy gained 1.2 at 0.9 V drain} 40 500 0 0 0.2 0.2 {}
T {switches sit in the drain, where their drop only moves the VDS of an 8 um long unit} 40 530 0 0 0.2 0.2 {}
T {BAND[2]: 17/13, band 4 at 1.25 of band 0, the fourth power of the mean step} 640 -520 0 0 0.25 0.25 {}
T {PMOS units 4/2 um: a 2/2 um PMOS copy moved under 2% from 0.3 to 0.9 V drain} 640 -480 0 0 0.2 0.2 {}
T {BAND[3]: 50/30, band 8 at 1.57 of band 0, the eighth power of the mean step} 1340 460 0 0 0.25 0.25 {}
T {BAND[4]: 38/14. The chain below ends at 2.34 of band 0 and band 16
sits at 2.50, a carry of 7% in current (DC, every corner).
M2 and M8 at 13 of 14 units put band 0 at fast near 205 MHz on the core,
and this ratio holds the top of the slow range above 640 MHz} 1790 -560 0 0 0.2 0.2 {}
T {SPLIT: band share 34/36 to the sum} 2490 -520 0 0 0.25 0.25 {}
T {FINE REFERENCE: M25 takes 16/68 of the band current into
6000 units of the array's size, so full scale is 16% of the sum at every band.
Four times the current on a tenth of the gate area a unit cut the vf line's
tail after a band step from 410 ns to under 40 ns (typ)} 3200 -560 0 0 0.2 0.2 {}
T {M28 as M27, so nd carries the sum's band current} 3060 -180 0 0 0.2 0.2 {}
T {SUM: 40/1 um ng=4, weak inversion, 0.26 V at band 31 slow, so the fine units stay saturated} 3440 460 0 0 0.25 0.25 {}
T {M32 stacked on the sum diode gives the cascode gate} 3440 500 0 0 0.2 0.2 {}
T {FINE inverters} 4240 -100 0 0 0.25 0.25 {}
T {FINE ARRAY: binary, 0.3/1.2 um PMOS units with m = 4 x 2^k, the W/L of the first 1/4 um unit on a tenth of its area.
Each bit has one pair of 0.15/0.13 um switches, the smallest, and bits 7, 8 and 9 have 2, 4 and 8:
the charge a switch dumps into ns at a code change grows with its area, and 512 switches at the
MSB carry dropped the ring current by 17% for 40 ns. A bit's current then crosses fewer switches, but
the 1.2 um units hardly see the drop: the MSB carry step is 0.99 to 1.00 mean steps (DCO bench's DC table, every corner).
Dumped units go to nd, held at the sum voltage, so a unit's drain stays put when it is switched. 3840 430 0 0 0.2 0.2 {}
T {DUMP: M34 as M33, so nd sits at the sum voltage at every code} 3780 170 0 0 0.2 0.2 {}
T {wire estimate, 100 um of Metal2
from the ten dump switches} 3990 280 0 0 0.2 0.2 {}
T {RING LEG: half the sum, cascoded so its drain sits at the sum voltage} 4600 -520 0 0 0.25 0.25 {}
T {M47, M48 16/0.5 um ng=4, half the ring's 32 um starve:
the first cut's 8 um diode left 0.14 V across the cascode
at band 31, slow; 16 um leaves 0.26 V} 4600 -480 0 0 0.2 0.2 {}
T {M49 half the ring's 16 um NMOS starve} 4600 340 0 0 0.2 0.2 {}
T {decoupling, 0.6 pF} 5000 180 0 0 0.2 0.2 {}
T {DCDL LEG: its own copy, 16 um and 8 um diodes as on the ring leg, so the dcdl starve devices scale as the ring's} 5400 -520 0 0 0.25 0.25 {}
T {wire estimate, 100 um of Metal2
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
N 2810 -360 2980 -360 {lab=p5}
N 2830 -300 2830 -360 {lab=p5}
N 2980 -300 2980 -360 {lab=p5}
N 2790 -400 3400 -400 {lab=VDD}
N 2870 -330 2870 -400 {lab=VDD}
N 3020 -330 3020 -400 {lab=VDD}
N 3320 -330 3320 -400 {lab=VDD}
N 3020 -270 3020 -240 {lab=nc}
N 3320 -270 3320 -250 {lab=vf}
N 3280 -300 3260 -300 {lab=vf}
N 3260 -300 3260 -250 {lab=vf}
N 3260 -250 3320 -250 {lab=vf}
N 3320 -250 3320 270 {lab=vf}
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
N 3170 -330 3170 -400 {lab=VDD}
N 3170 -270 3170 -240 {lab=nd}
N 3870 270 3870 250 {lab=nd}
N 3830 300 3810 300 {lab=nd}
N 3810 300 3810 250 {lab=nd}
N 3810 250 3870 250 {lab=nd}
N 3870 250 3960 250 {lab=nd}
N 3960 250 3960 270 {lab=nd}
N 3870 330 3870 400 {lab=VSS}
N 3960 330 3960 400 {lab=VSS}
N 3700 400 3960 400 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=8u w=1u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M2 l=8u w=1u ng=1 m=52 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3 l=8u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 300 0 0 {name=M4 l=8u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 570 300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 570 200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=BAND[0]}
C {lab_pin.sym} 530 200 0 0 {name=l18 lab=BAND[1]}
C {lab_pin.sym} 570 120 0 1 {name=l19 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M7 l=2u w=4u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=M8 l=2u w=4u ng=1 m=52 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M9 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M13 l=8u w=1u ng=1 m=120 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=M14 l=8u w=1u ng=1 m=120 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M15 l=8u w=1u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1720 300 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l36 lab=BAND[3]}
C {lab_pin.sym} 1720 120 0 1 {name=l37 lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -300 0 0 {name=M17 l=2u w=4u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M18 l=2u w=4u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -300 0 0 {name=M19 l=2u w=4u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=M20 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 300 0 0 {name=M23 l=8u w=1u ng=1 m=68 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=M24 l=8u w=1u ng=1 m=68 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=M25 l=8u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -300 0 0 {name=M26 l=2u w=4u ng=1 m=144 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M27 l=2u w=4u ng=1 m=136 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=M31 l=1.2u w=0.3u ng=1 m=6000 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3320 300 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 3280 300 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 2570 240 0 1 {name=l54 lab=n4}
C {lab_pin.sym} 2870 -300 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 3020 -300 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 3320 -300 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2720 -200 0 0 {name=l60 lab=p5}
C {lab_pin.sym} 3020 -240 0 1 {name=l61 lab=nc}
C {lab_pin.sym} 3320 -250 0 1 {name=l63 lab=vf}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 200 0 0 {name=M32 l=1u w=40u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 300 0 0 {name=M33 l=1u w=40u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 3700 300 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 3570 200 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3570 300 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3570 140 0 1 {name=l67 lab=nc}
C {lab_pin.sym} 3570 250 0 1 {name=l68 lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -300 0 0 {name=M28 l=2u w=4u ng=1 m=136 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 -300 0 0 {name=l114 lab=p5}
C {lab_pin.sym} 3170 -300 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3170 -240 0 1 {name=l116 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 300 0 0 {name=M34 l=1u w=40u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 300 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3870 250 0 1 {name=l118 lab=nd}
C {capa.sym} 3960 300 0 0 {name=Cw2 m=1 value=10f}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -20 0 0 {name=M39[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=M40[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 560 6600 560 {lab=VDD}
N 3860 840 6600 840 {lab=ns}
C {lab_pin.sym} 3860 560 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 3860 840 0 0 {name=l113 lab=ns}
N 3880 610 3880 560 {lab=VDD}
N 3880 670 3880 700 {lab=d[9]}
N 3880 700 3880 730 {lab=d[9]}
N 3880 700 4020 700 {lab=d[9]}
N 4020 700 4020 730 {lab=d[9]}
N 3880 790 3880 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 640 0 0 {name=MU9 l=1.2u w=0.3u ng=1 m=2048 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 760 0 0 {name=MS9 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 760 0 0 {name=MD9 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3840 640 0 0 {name=lu9 lab=vf}
C {lab_pin.sym} 3880 640 0 1 {name=lub9 lab=VDD}
C {lab_pin.sym} 4020 700 0 1 {name=ld9 lab=d[9]}
C {lab_pin.sym} 3840 760 0 0 {name=ls9 lab=FINE[9]}
C {lab_pin.sym} 3880 760 0 1 {name=lsb9 lab=VSS}
C {lab_pin.sym} 3980 760 0 0 {name=lg9 lab=fb[9]}
C {lab_pin.sym} 4020 760 0 1 {name=ldb9 lab=VSS}
C {lab_pin.sym} 4020 790 0 1 {name=lds9 lab=nd}
N 4180 610 4180 560 {lab=VDD}
N 4180 670 4180 700 {lab=d[8]}
N 4180 700 4180 730 {lab=d[8]}
N 4180 700 4320 700 {lab=d[8]}
N 4320 700 4320 730 {lab=d[8]}
N 4180 790 4180 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 640 0 0 {name=MU8 l=1.2u w=0.3u ng=1 m=1024 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 760 0 0 {name=MS8 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 760 0 0 {name=MD8 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 640 0 0 {name=lu8 lab=vf}
C {lab_pin.sym} 4180 640 0 1 {name=lub8 lab=VDD}
C {lab_pin.sym} 4320 700 0 1 {name=ld8 lab=d[8]}
C {lab_pin.sym} 4140 760 0 0 {name=ls8 lab=FINE[8]}
C {lab_pin.sym} 4180 760 0 1 {name=lsb8 lab=VSS}
C {lab_pin.sym} 4280 760 0 0 {name=lg8 lab=fb[8]}
C {lab_pin.sym} 4320 760 0 1 {name=ldb8 lab=VSS}
C {lab_pin.sym} 4320 790 0 1 {name=lds8 lab=nd}
N 4480 610 4480 560 {lab=VDD}
N 4480 670 4480 700 {lab=d[7]}
N 4480 700 4480 730 {lab=d[7]}
N 4480 700 4620 700 {lab=d[7]}
N 4620 700 4620 730 {lab=d[7]}
N 4480 790 4480 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 640 0 0 {name=MU7 l=1.2u w=0.3u ng=1 m=512 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 760 0 0 {name=MS7 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 760 0 0 {name=MD7 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 640 0 0 {name=lu7 lab=vf}
C {lab_pin.sym} 4480 640 0 1 {name=lub7 lab=VDD}
C {lab_pin.sym} 4620 700 0 1 {name=ld7 lab=d[7]}
C {lab_pin.sym} 4440 760 0 0 {name=ls7 lab=FINE[7]}
C {lab_pin.sym} 4480 760 0 1 {name=lsb7 lab=VSS}
C {lab_pin.sym} 4580 760 0 0 {name=lg7 lab=fb[7]}
C {lab_pin.sym} 4620 760 0 1 {name=ldb7 lab=VSS}
C {lab_pin.sym} 4620 790 0 1 {name=lds7 lab=nd}
N 4780 610 4780 560 {lab=VDD}
N 4780 670 4780 700 {lab=d[6]}
N 4780 700 4780 730 {lab=d[6]}
N 4780 700 4920 700 {lab=d[6]}
N 4920 700 4920 730 {lab=d[6]}
N 4780 790 4780 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 640 0 0 {name=MU6 l=1.2u w=0.3u ng=1 m=256 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 760 0 0 {name=MS6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 760 0 0 {name=MD6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4740 640 0 0 {name=lu6 lab=vf}
C {lab_pin.sym} 4780 640 0 1 {name=lub6 lab=VDD}
C {lab_pin.sym} 4920 700 0 1 {name=ld6 lab=d[6]}
C {lab_pin.sym} 4740 760 0 0 {name=ls6 lab=FINE[6]}
C {lab_pin.sym} 4780 760 0 1 {name=lsb6 lab=VSS}
C {lab_pin.sym} 4880 760 0 0 {name=lg6 lab=fb[6]}
C {lab_pin.sym} 4920 760 0 1 {name=ldb6 lab=VSS}
C {lab_pin.sym} 4920 790 0 1 {name=lds6 lab=nd}
N 5080 610 5080 560 {lab=VDD}
N 5080 670 5080 700 {lab=d[5]}
N 5080 700 5080 730 {lab=d[5]}
N 5080 700 5220 700 {lab=d[5]}
N 5220 700 5220 730 {lab=d[5]}
N 5080 790 5080 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 640 0 0 {name=MU5 l=1.2u w=0.3u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 760 0 0 {name=MS5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 760 0 0 {name=MD5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 640 0 0 {name=lu5 lab=vf}
C {lab_pin.sym} 5080 640 0 1 {name=lub5 lab=VDD}
C {lab_pin.sym} 5220 700 0 1 {name=ld5 lab=d[5]}
C {lab_pin.sym} 5040 760 0 0 {name=ls5 lab=FINE[5]}
C {lab_pin.sym} 5080 760 0 1 {name=lsb5 lab=VSS}
C {lab_pin.sym} 5180 760 0 0 {name=lg5 lab=fb[5]}
C {lab_pin.sym} 5220 760 0 1 {name=ldb5 lab=VSS}
C {lab_pin.sym} 5220 790 0 1 {name=lds5 lab=nd}
N 5380 610 5380 560 {lab=VDD}
N 5380 670 5380 700 {lab=d[4]}
N 5380 700 5380 730 {lab=d[4]}
N 5380 700 5520 700 {lab=d[4]}
N 5520 700 5520 730 {lab=d[4]}
N 5380 790 5380 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 640 0 0 {name=MU4 l=1.2u w=0.3u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 760 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 760 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5340 640 0 0 {name=lu4 lab=vf}
C {lab_pin.sym} 5380 640 0 1 {name=lub4 lab=VDD}
C {lab_pin.sym} 5520 700 0 1 {name=ld4 lab=d[4]}
C {lab_pin.sym} 5340 760 0 0 {name=ls4 lab=FINE[4]}
C {lab_pin.sym} 5380 760 0 1 {name=lsb4 lab=VSS}
C {lab_pin.sym} 5480 760 0 0 {name=lg4 lab=fb[4]}
C {lab_pin.sym} 5520 760 0 1 {name=ldb4 lab=VSS}
C {lab_pin.sym} 5520 790 0 1 {name=lds4 lab=nd}
N 5680 610 5680 560 {lab=VDD}
N 5680 670 5680 700 {lab=d[3]}
N 5680 700 5680 730 {lab=d[3]}
N 5680 700 5820 700 {lab=d[3]}
N 5820 700 5820 730 {lab=d[3]}
N 5680 790 5680 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 5660 640 0 0 {name=MU3 l=1.2u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 760 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 760 0 0 {name=MD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5640 640 0 0 {name=lu3 lab=vf}
C {lab_pin.sym} 5680 640 0 1 {name=lub3 lab=VDD}
C {lab_pin.sym} 5820 700 0 1 {name=ld3 lab=d[3]}
C {lab_pin.sym} 5640 760 0 0 {name=ls3 lab=FINE[3]}
C {lab_pin.sym} 5680 760 0 1 {name=lsb3 lab=VSS}
C {lab_pin.sym} 5780 760 0 0 {name=lg3 lab=fb[3]}
C {lab_pin.sym} 5820 760 0 1 {name=ldb3 lab=VSS}
C {lab_pin.sym} 5820 790 0 1 {name=lds3 lab=nd}
N 5980 610 5980 560 {lab=VDD}
N 5980 670 5980 700 {lab=d[2]}
N 5980 700 5980 730 {lab=d[2]}
N 5980 700 6120 700 {lab=d[2]}
N 6120 700 6120 730 {lab=d[2]}
N 5980 790 5980 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 5960 640 0 0 {name=MU2 l=1.2u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 760 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 760 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 640 0 0 {name=lu2 lab=vf}
C {lab_pin.sym} 5980 640 0 1 {name=lub2 lab=VDD}
C {lab_pin.sym} 6120 700 0 1 {name=ld2 lab=d[2]}
C {lab_pin.sym} 5940 760 0 0 {name=ls2 lab=FINE[2]}
C {lab_pin.sym} 5980 760 0 1 {name=lsb2 lab=VSS}
C {lab_pin.sym} 6080 760 0 0 {name=lg2 lab=fb[2]}
C {lab_pin.sym} 6120 760 0 1 {name=ldb2 lab=VSS}
C {lab_pin.sym} 6120 790 0 1 {name=lds2 lab=nd}
N 6280 610 6280 560 {lab=VDD}
N 6280 670 6280 700 {lab=d[1]}
N 6280 700 6280 730 {lab=d[1]}
N 6280 700 6420 700 {lab=d[1]}
N 6420 700 6420 730 {lab=d[1]}
N 6280 790 6280 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 6260 640 0 0 {name=MU1 l=1.2u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6260 760 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 760 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6240 640 0 0 {name=lu1 lab=vf}
C {lab_pin.sym} 6280 640 0 1 {name=lub1 lab=VDD}
C {lab_pin.sym} 6420 700 0 1 {name=ld1 lab=d[1]}
C {lab_pin.sym} 6240 760 0 0 {name=ls1 lab=FINE[1]}
C {lab_pin.sym} 6280 760 0 1 {name=lsb1 lab=VSS}
C {lab_pin.sym} 6380 760 0 0 {name=lg1 lab=fb[1]}
C {lab_pin.sym} 6420 760 0 1 {name=ldb1 lab=VSS}
C {lab_pin.sym} 6420 790 0 1 {name=lds1 lab=nd}
N 6580 610 6580 560 {lab=VDD}
N 6580 670 6580 700 {lab=d[0]}
N 6580 700 6580 730 {lab=d[0]}
N 6580 700 6720 700 {lab=d[0]}
N 6720 700 6720 730 {lab=d[0]}
N 6580 790 6580 840 {lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 640 0 0 {name=MU0 l=1.2u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 760 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 760 0 0 {name=MD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6540 640 0 0 {name=lu0 lab=vf}
C {lab_pin.sym} 6580 640 0 1 {name=lub0 lab=VDD}
C {lab_pin.sym} 6720 700 0 1 {name=ld0 lab=d[0]}
C {lab_pin.sym} 6540 760 0 0 {name=ls0 lab=FINE[0]}
C {lab_pin.sym} 6580 760 0 1 {name=lsb0 lab=VSS}
C {lab_pin.sym} 6680 760 0 0 {name=lg0 lab=fb[0]}
C {lab_pin.sym} 6720 760 0 1 {name=ldb0 lab=VSS}
C {lab_pin.sym} 6720 790 0 1 {name=lds0 lab=nd}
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
