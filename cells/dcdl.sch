v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twelve starved stages, element 0 first} 60 -350 0 0 0.3 0.3 {}
T {starve, 31.7/15.85 um at L 0.5 um: 1% under
ring_stage's. 32.1 um put the balance codes
at 77 to 119 (N = 6 and 12, three corners)
and 31.6 um the N = 12 codes at 45 to 74;
31.7 um gives 47 to 76} 250 -270 0 0 0.2 0.2 {}
T {switch, 6/0.13 um as in ring_stage} 250 -150 0 0 0.2 0.2 {}
T {switch, 3/0.13 um: Wp/Wn 2} 250 -50 0 0 0.2 0.2 {}
T {3 fF each, wire estimate
of 15 um between stages} 320 -10 0 0 0.2 0.2 {}
T {replica of the extra gate load on CLK_OUT
(EIL, pulse_gen, ESED, buffer), on s3} 440 -260 0 0 0.2 0.2 {}
T {binary trim on s6: 0.24/0.13 um MOS cap
per unit, 1.4 ps at 600 MHz and fast, under
the 1.5 ps that the injected edge allows;
switch 0.15/0.13 um per unit} 700 -250 0 0 0.2 0.2 {}
T {fixed-time section on E2, biased from IFIX of the constant-gm bias} 1700 -350 0 0 0.3 0.3 {}
T {diode, 2/1 um, 5 uA} 1700 100 0 0 0.2 0.2 {}
T {150 fF: E2 edges kick
only this line} 1860 100 0 0 0.2 0.2 {}
T {starve, 60/1 um: 30x IFIX; twice the
width takes under 2 ps off, so the
switch and f1's load set the delay} 2020 100 0 0 0.2 0.2 {}
T {switch, 2/0.13 um: 53 ps for the section
at typ against 63 ps at 1 um, which lowers
the N = 12 balance more than N = 6's} 1700 -170 0 0 0.2 0.2 {}
T {only the falling f1 is timed,
so the pull-up is unstarved} 1900 -250 0 0 0.2 0.2 {}
T {smallest cap_cmim (1.14 um),
with the gates about 6 fF} 2080 -20 0 0 0.2 0.2 {}
T {sharp E2D edge for
the sense amplifier} 2180 -250 0 0 0.2 0.2 {}
T {wire estimate, 10 um} 2320 -10 0 0 0.2 0.2 {}
N 20 -280 220 -280 {lab=VDD}
N 220 -280 240 -280 {lab=VDD}
N 240 -280 520 -280 {lab=VDD}
N 520 -280 540 -280 {lab=VDD}
N 540 -280 2020 -280 {lab=VDD}
N 2020 -280 2040 -280 {lab=VDD}
N 2040 -280 2220 -280 {lab=VDD}
N 2220 -280 2240 -280 {lab=VDD}
N 20 120 220 120 {lab=VSS}
N 220 120 240 120 {lab=VSS}
N 240 120 300 120 {lab=VSS}
N 300 120 520 120 {lab=VSS}
N 520 120 540 120 {lab=VSS}
N 540 120 720 120 {lab=VSS}
N 720 120 740 120 {lab=VSS}
N 740 120 860 120 {lab=VSS}
N 860 120 880 120 {lab=VSS}
N 880 120 1000 120 {lab=VSS}
N 1000 120 1020 120 {lab=VSS}
N 1020 120 1140 120 {lab=VSS}
N 1140 120 1160 120 {lab=VSS}
N 1160 120 1280 120 {lab=VSS}
N 1280 120 1300 120 {lab=VSS}
N 1300 120 1420 120 {lab=VSS}
N 1420 120 1440 120 {lab=VSS}
N 1440 120 1560 120 {lab=VSS}
N 1560 120 1580 120 {lab=VSS}
N 1580 120 1820 120 {lab=VSS}
N 1820 120 1840 120 {lab=VSS}
N 1840 120 1880 120 {lab=VSS}
N 1880 120 2020 120 {lab=VSS}
N 2020 120 2040 120 {lab=VSS}
N 2040 120 2100 120 {lab=VSS}
N 2100 120 2220 120 {lab=VSS}
N 2220 120 2240 120 {lab=VSS}
N 2240 120 2300 120 {lab=VSS}
N 220 -240 220 -280 {lab=VDD}
N 220 -210 240 -210 {lab=VDD}
N 240 -130 240 -210 {lab=VDD}
N 240 -210 240 -280 {lab=VDD}
N 220 -130 240 -130 {lab=VDD}
N 120 -210 180 -210 {lab=VBPD}
N 220 -180 220 -170 {lab=p[11:0]}
N 220 -170 220 -160 {lab=p[11:0]}
N 120 -80 180 -80 {lab=s[11:1],IN}
N 180 -130 180 -80 {lab=s[11:1],IN}
N 180 -80 180 -30 {lab=s[11:1],IN}
N 220 -100 220 -80 {lab=OUT,s[11:1]}
N 220 -80 220 -60 {lab=OUT,s[11:1]}
N 220 -80 300 -80 {lab=OUT,s[11:1]}
N 300 -80 360 -80 {lab=OUT,s[11:1]}
N 300 -20 300 120 {lab=VSS}
N 220 0 220 10 {lab=n[11:0]}
N 220 10 220 20 {lab=n[11:0]}
N 220 -30 240 -30 {lab=VSS}
N 240 -30 240 50 {lab=VSS}
N 240 50 240 120 {lab=VSS}
N 220 50 240 50 {lab=VSS}
N 120 50 180 50 {lab=VBND}
N 220 80 220 120 {lab=VSS}
N 460 -200 480 -200 {lab=s[3]}
N 520 -230 520 -280 {lab=VDD}
N 520 -200 540 -200 {lab=VDD}
N 520 -170 540 -170 {lab=VDD}
N 540 -170 540 -200 {lab=VDD}
N 540 -200 540 -280 {lab=VDD}
N 460 40 480 40 {lab=s[3]}
N 520 70 520 120 {lab=VSS}
N 520 10 540 10 {lab=VSS}
N 540 10 540 40 {lab=VSS}
N 540 40 540 120 {lab=VSS}
N 520 40 540 40 {lab=VSS}
N 600 -130 680 -130 {lab=s[6]}
N 680 -130 820 -130 {lab=s[6]}
N 820 -130 960 -130 {lab=s[6]}
N 960 -130 1100 -130 {lab=s[6]}
N 1100 -130 1240 -130 {lab=s[6]}
N 1240 -130 1380 -130 {lab=s[6]}
N 1380 -130 1520 -130 {lab=s[6]}
N 680 -60 680 -130 {lab=s[6]}
N 720 -90 760 -90 {lab=t0}
N 760 -90 760 -30 {lab=t0}
N 720 -30 760 -30 {lab=t0}
N 720 -30 720 20 {lab=t0}
N 720 -60 740 -60 {lab=VSS}
N 660 50 680 50 {lab=TRIM[0]}
N 720 80 720 120 {lab=VSS}
N 720 50 740 50 {lab=VSS}
N 740 50 740 120 {lab=VSS}
N 820 -60 820 -130 {lab=s[6]}
N 860 -90 900 -90 {lab=t1}
N 900 -90 900 -30 {lab=t1}
N 860 -30 900 -30 {lab=t1}
N 860 -30 860 20 {lab=t1}
N 860 -60 880 -60 {lab=VSS}
N 800 50 820 50 {lab=TRIM[1]}
N 860 80 860 120 {lab=VSS}
N 860 50 880 50 {lab=VSS}
N 880 50 880 120 {lab=VSS}
N 960 -60 960 -130 {lab=s[6]}
N 1000 -90 1040 -90 {lab=t2}
N 1040 -90 1040 -30 {lab=t2}
N 1000 -30 1040 -30 {lab=t2}
N 1000 -30 1000 20 {lab=t2}
N 1000 -60 1020 -60 {lab=VSS}
N 940 50 960 50 {lab=TRIM[2]}
N 1000 80 1000 120 {lab=VSS}
N 1000 50 1020 50 {lab=VSS}
N 1020 50 1020 120 {lab=VSS}
N 1100 -60 1100 -130 {lab=s[6]}
N 1140 -90 1180 -90 {lab=t3}
N 1180 -90 1180 -30 {lab=t3}
N 1140 -30 1180 -30 {lab=t3}
N 1140 -30 1140 20 {lab=t3}
N 1140 -60 1160 -60 {lab=VSS}
N 1080 50 1100 50 {lab=TRIM[3]}
N 1140 80 1140 120 {lab=VSS}
N 1140 50 1160 50 {lab=VSS}
N 1160 50 1160 120 {lab=VSS}
N 1240 -60 1240 -130 {lab=s[6]}
N 1280 -90 1320 -90 {lab=t4}
N 1320 -90 1320 -30 {lab=t4}
N 1280 -30 1320 -30 {lab=t4}
N 1280 -30 1280 20 {lab=t4}
N 1280 -60 1300 -60 {lab=VSS}
N 1220 50 1240 50 {lab=TRIM[4]}
N 1280 80 1280 120 {lab=VSS}
N 1280 50 1300 50 {lab=VSS}
N 1300 50 1300 120 {lab=VSS}
N 1380 -60 1380 -130 {lab=s[6]}
N 1420 -90 1460 -90 {lab=t5}
N 1460 -90 1460 -30 {lab=t5}
N 1420 -30 1460 -30 {lab=t5}
N 1420 -30 1420 20 {lab=t5}
N 1420 -60 1440 -60 {lab=VSS}
N 1360 50 1380 50 {lab=TRIM[5]}
N 1420 80 1420 120 {lab=VSS}
N 1420 50 1440 50 {lab=VSS}
N 1440 50 1440 120 {lab=VSS}
N 1520 -60 1520 -130 {lab=s[6]}
N 1560 -90 1600 -90 {lab=t6}
N 1600 -90 1600 -30 {lab=t6}
N 1560 -30 1600 -30 {lab=t6}
N 1560 -30 1560 20 {lab=t6}
N 1560 -60 1580 -60 {lab=VSS}
N 1500 50 1520 50 {lab=TRIM[6]}
N 1560 80 1560 120 {lab=VSS}
N 1560 50 1580 50 {lab=VSS}
N 1580 50 1580 120 {lab=VSS}
N 1700 -10 1780 -10 {lab=IFIX}
N 1780 -10 1820 -10 {lab=IFIX}
N 1820 -10 1880 -10 {lab=IFIX}
N 1880 -10 1960 -10 {lab=IFIX}
N 1820 -10 1820 20 {lab=IFIX}
N 1780 50 1780 -10 {lab=IFIX}
N 1820 80 1820 120 {lab=VSS}
N 1820 50 1840 50 {lab=VSS}
N 1840 50 1840 120 {lab=VSS}
N 1880 -10 1880 20 {lab=IFIX}
N 1880 80 1880 120 {lab=VSS}
N 1960 -10 1960 50 {lab=IFIX}
N 1960 50 1980 50 {lab=IFIX}
N 2020 80 2020 120 {lab=VSS}
N 2020 0 2020 10 {lab=fs}
N 2020 10 2020 20 {lab=fs}
N 1900 -80 1980 -80 {lab=IN_FIXED}
N 1980 -130 1980 -80 {lab=IN_FIXED}
N 1980 -80 1980 -30 {lab=IN_FIXED}
N 2020 -160 2020 -280 {lab=VDD}
N 2020 -130 2040 -130 {lab=VDD}
N 2040 -130 2040 -280 {lab=VDD}
N 2020 -100 2020 -80 {lab=f1}
N 2020 -80 2020 -60 {lab=f1}
N 2020 -30 2040 -30 {lab=VSS}
N 2040 -30 2040 50 {lab=VSS}
N 2040 50 2040 120 {lab=VSS}
N 2020 50 2040 50 {lab=VSS}
N 2020 -80 2100 -80 {lab=f1}
N 2100 -80 2180 -80 {lab=f1}
N 2100 -20 2100 120 {lab=VSS}
N 2180 -130 2180 -80 {lab=f1}
N 2180 -80 2180 -30 {lab=f1}
N 2220 -160 2220 -280 {lab=VDD}
N 2220 -130 2240 -130 {lab=VDD}
N 2240 -130 2240 -280 {lab=VDD}
N 2220 -100 2220 -80 {lab=OUT_FIXED}
N 2220 -80 2220 -60 {lab=OUT_FIXED}
N 2220 0 2220 120 {lab=VSS}
N 2220 -30 2240 -30 {lab=VSS}
N 2240 -30 2240 120 {lab=VSS}
N 2220 -80 2300 -80 {lab=OUT_FIXED}
N 2300 -80 2360 -80 {lab=OUT_FIXED}
N 2300 -20 2300 120 {lab=VSS}
C {ipin.sym} 60 -400 0 0 {name=p5 lab=IN}
C {ipin.sym} 1900 -80 0 0 {name=p9 lab=IN_FIXED}
C {ipin.sym} 60 -430 0 0 {name=p7 lab=TRIM[6:0]}
C {ipin.sym} 120 -210 0 0 {name=p3 lab=VBPD}
C {ipin.sym} 120 50 0 0 {name=p4 lab=VBND}
C {ipin.sym} 1700 -10 0 0 {name=p8 lab=IFIX}
C {opin.sym} 140 -400 0 0 {name=p6 lab=OUT}
C {opin.sym} 2360 -80 0 0 {name=p10 lab=OUT_FIXED}
C {iopin.sym} 20 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 120 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -210 0 0 {name=MP1[11:0] l=0.5u w=31.7u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -130 0 0 {name=MP2[11:0] l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -30 0 0 {name=MN2[11:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN1[11:0] l=0.5u w=15.85u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=p[11:0]}
C {lab_pin.sym} 220 10 0 1 {name=l2 lab=n[11:0]}
C {lab_pin.sym} 120 -80 0 0 {name=l3 lab=s[11:1],IN}
C {lab_pin.sym} 360 -80 0 1 {name=l4 lab=OUT,s[11:1]}
C {capa.sym} 300 -50 0 0 {name=Cw[11:0] m=1 value=3f}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=ML1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=ML2 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l5 lab=s[3]}
C {lab_pin.sym} 460 40 0 0 {name=l6 lab=s[3]}
C {lab_pin.sym} 600 -130 0 0 {name=l7 lab=s[6]}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MC0 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l8 lab=t0}
C {lab_pin.sym} 740 -60 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 660 50 0 0 {name=l10 lab=TRIM[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MC1 l=0.13u w=0.24u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 50 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=t1}
C {lab_pin.sym} 880 -60 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 800 50 0 0 {name=l13 lab=TRIM[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=MC2 l=0.13u w=0.24u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 50 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l14 lab=t2}
C {lab_pin.sym} 1020 -60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 940 50 0 0 {name=l16 lab=TRIM[2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -60 0 0 {name=MC3 l=0.13u w=0.24u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 50 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l17 lab=t3}
C {lab_pin.sym} 1160 -60 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1080 50 0 0 {name=l19 lab=TRIM[3]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MC4 l=0.13u w=0.24u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 50 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l20 lab=t4}
C {lab_pin.sym} 1300 -60 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 50 0 0 {name=l22 lab=TRIM[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=MC5 l=0.13u w=0.24u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=MS5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=t5}
C {lab_pin.sym} 1440 -60 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1360 50 0 0 {name=l25 lab=TRIM[5]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -60 0 0 {name=MC6 l=0.13u w=0.24u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 50 0 0 {name=MS6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l26 lab=t6}
C {lab_pin.sym} 1580 -60 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1500 50 0 0 {name=l28 lab=TRIM[6]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 50 0 0 {name=MF1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 50 0 0 {name=CF1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 50 0 0 {name=MF2 l=1u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l29 lab=fs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -30 0 0 {name=MF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -130 0 0 {name=MF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 1 {name=l30 lab=f1}
C {sg13g2_pr/cap_cmim.sym} 2100 -50 0 0 {name=CF2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -130 0 0 {name=MF6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -30 0 0 {name=MF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2300 -50 0 0 {name=Cwf m=1 value=2f}
