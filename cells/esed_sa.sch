v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer, 1.5/0.5 um: low threshold,
because CK is a slow starved edge} 20 100 0 0 0.2 0.2 {}
T {0.5/3 um: sharp rising
cki for the tail} 200 100 0 0 0.2 0.2 {}
T {wire estimate, tail
and reset gates} 330 60 0 0 0.2 0.2 {}
T {reference, PMOS 4/0.3 um against
NMOS 0.5/2 um: vref near 0.7 V at 8 uA} 20 400 0 0 0.2 0.2 {}
T {about 100 fF, holds vref
against the kick of each decision} 220 370 0 0 0.2 0.2 {}
T {reset, 0.5 um} 330 -120 0 0 0.2 0.2 {}
T {latch, 1 um on both sides} 560 -120 0 0 0.2 0.2 {}
T {inputs, 1 um: the reference side always
conducts, so the latch always resolves} 540 180 0 0 0.2 0.2 {}
T {tail, 2 um: two inputs' worth} 640 330 0 0 0.2 0.2 {}
T {wire estimate, buffer to the NAND latch,
the same on ba and bb} 860 280 0 0 0.2 0.2 {}
T {wire estimates, latch
node to its buffer} 760 540 0 0 0.2 0.2 {}
T {buffers, 0.5/0.3 um then 1/0.5 um. Driven straight from outa and outb,
the NAND latch loaded the losing side with the Miller charge of its own
flip, so a decision repeated more easily than it changed: 8 ps of
hysteresis at typ. Every decision now sees the same small load.} 860 570 0 0 0.2 0.2 {}
T {NAND latch, 0.5 um: outa low (E2 first) sets DEC} 960 -120 0 0 0.2 0.2 {}
N 20 0 80 0 {lab=CK}
N 80 -60 80 0 {lab=CK}
N 80 0 80 60 {lab=CK}
N 120 -30 120 0 {lab=ckb}
N 120 0 120 30 {lab=ckb}
N 120 0 200 0 {lab=ckb}
N 200 0 220 0 {lab=ckb}
N 220 -60 220 0 {lab=ckb}
N 220 0 220 60 {lab=ckb}
N 260 -30 260 0 {lab=cki}
N 260 0 260 30 {lab=cki}
N 260 0 320 0 {lab=cki}
N 120 -60 140 -60 {lab=VDD}
N 120 60 140 60 {lab=VSS}
N 260 -60 280 -60 {lab=VDD}
N 260 60 280 60 {lab=VSS}
N 80 250 80 300 {lab=vref}
N 80 300 80 350 {lab=vref}
N 80 300 120 300 {lab=vref}
N 120 280 120 300 {lab=vref}
N 120 300 120 320 {lab=vref}
N 120 300 200 300 {lab=vref}
N 200 300 260 300 {lab=vref}
N 120 250 140 250 {lab=VDD}
N 120 350 140 350 {lab=VSS}
N 360 -20 380 -20 {lab=cki}
N 360 120 380 120 {lab=cki}
N 420 10 520 10 {lab=outa}
N 420 150 520 150 {lab=p}
N 420 -20 440 -20 {lab=VDD}
N 420 120 440 120 {lab=VDD}
N 460 -20 480 -20 {lab=outb}
N 460 100 480 100 {lab=outb}
N 520 10 520 40 {lab=outa}
N 520 40 520 70 {lab=outa}
N 520 130 520 150 {lab=p}
N 520 150 520 170 {lab=p}
N 520 230 520 250 {lab=t}
N 520 250 620 250 {lab=t}
N 620 250 760 250 {lab=t}
N 620 250 620 270 {lab=t}
N 760 230 760 250 {lab=t}
N 340 200 480 200 {lab=D}
N 520 -20 540 -20 {lab=VDD}
N 520 100 540 100 {lab=VSS}
N 520 200 540 200 {lab=VSS}
N 560 300 580 300 {lab=cki}
N 620 300 640 300 {lab=VSS}
N 700 -20 720 -20 {lab=outa}
N 700 100 720 100 {lab=outa}
N 700 200 720 200 {lab=vref}
N 760 10 760 40 {lab=outb}
N 760 40 760 70 {lab=outb}
N 760 130 760 150 {lab=n}
N 760 150 760 170 {lab=n}
N 760 10 860 10 {lab=outb}
N 760 150 860 150 {lab=n}
N 760 -20 780 -20 {lab=VDD}
N 760 100 780 100 {lab=VSS}
N 760 200 780 200 {lab=VSS}
N 820 -20 840 -20 {lab=cki}
N 820 120 840 120 {lab=cki}
N 860 -20 880 -20 {lab=VDD}
N 860 120 880 120 {lab=VDD}
N 900 40 960 40 {lab=ba}
N 960 -20 960 40 {lab=ba}
N 960 40 960 100 {lab=ba}
N 960 -20 980 -20 {lab=ba}
N 960 100 980 100 {lab=ba}
N 1020 10 1020 40 {lab=DEC}
N 1020 40 1020 70 {lab=DEC}
N 1020 40 1120 40 {lab=DEC}
N 1120 10 1120 40 {lab=DEC}
N 1120 40 1150 40 {lab=DEC}
N 1020 130 1020 150 {lab=s1}
N 1020 150 1020 170 {lab=s1}
N 960 200 980 200 {lab=decb}
N 1060 -20 1080 -20 {lab=decb}
N 1020 -20 1040 -20 {lab=VDD}
N 1120 -20 1140 -20 {lab=VDD}
N 1020 100 1040 100 {lab=VSS}
N 1020 200 1040 200 {lab=VSS}
N 1190 40 1210 40 {lab=bb}
N 1210 -20 1210 40 {lab=bb}
N 1210 40 1210 100 {lab=bb}
N 1210 -20 1230 -20 {lab=bb}
N 1210 100 1230 100 {lab=bb}
N 800 460 820 460 {lab=outa}
N 820 460 860 460 {lab=outa}
N 860 420 860 460 {lab=outa}
N 860 460 860 500 {lab=outa}
N 860 420 880 420 {lab=outa}
N 860 500 880 500 {lab=outa}
N 920 450 920 460 {lab=ia}
N 920 460 920 470 {lab=ia}
N 920 460 980 460 {lab=ia}
N 920 420 940 420 {lab=VDD}
N 920 500 940 500 {lab=VSS}
N 980 420 980 460 {lab=ia}
N 980 460 980 500 {lab=ia}
N 980 420 1000 420 {lab=ia}
N 980 500 1000 500 {lab=ia}
N 1040 450 1040 460 {lab=ba}
N 1040 460 1040 470 {lab=ba}
N 1040 420 1060 420 {lab=VDD}
N 1040 500 1060 500 {lab=VSS}
N 1140 460 1160 460 {lab=outb}
N 1160 460 1200 460 {lab=outb}
N 1200 420 1200 460 {lab=outb}
N 1200 460 1200 500 {lab=outb}
N 1200 420 1220 420 {lab=outb}
N 1200 500 1220 500 {lab=outb}
N 1260 450 1260 460 {lab=ib}
N 1260 460 1260 470 {lab=ib}
N 1260 460 1320 460 {lab=ib}
N 1260 420 1280 420 {lab=VDD}
N 1260 500 1280 500 {lab=VSS}
N 1320 420 1320 460 {lab=ib}
N 1320 460 1320 500 {lab=ib}
N 1320 420 1340 420 {lab=ib}
N 1320 500 1340 500 {lab=ib}
N 1380 450 1380 460 {lab=bb}
N 1380 460 1380 470 {lab=bb}
N 1380 420 1400 420 {lab=VDD}
N 1380 500 1400 500 {lab=VSS}
N 1270 10 1270 40 {lab=decb}
N 1270 40 1270 70 {lab=decb}
N 1270 40 1370 40 {lab=decb}
N 1370 10 1370 40 {lab=decb}
N 1370 40 1420 40 {lab=decb}
N 1270 130 1270 150 {lab=s2}
N 1270 150 1270 170 {lab=s2}
N 1210 200 1230 200 {lab=DEC}
N 1310 -20 1330 -20 {lab=DEC}
N 1270 -20 1290 -20 {lab=VDD}
N 1370 -20 1390 -20 {lab=VDD}
N 1270 100 1290 100 {lab=VSS}
N 1270 200 1290 200 {lab=VSS}
C {ipin.sym} 20 0 0 0 {name=p1 lab=CK}
C {ipin.sym} 340 200 0 0 {name=p2 lab=D}
C {opin.sym} 1150 40 0 0 {name=p3 lab=DEC}
C {iopin.sym} 20 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} 20 -190 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 140 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 260 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 260 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 280 60 0 1 {name=l9 lab=VSS}
C {capa.sym} 320 30 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 320 60 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=cki}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MR2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 120 380 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 140 350 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 330 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 360 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l17 lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -20 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -20 0 0 {name=l18 lab=cki}
C {lab_pin.sym} 360 120 0 0 {name=l19 lab=cki}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 420 90 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 -20 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 120 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -20 0 0 {name=l24 lab=outb}
C {lab_pin.sym} 460 100 0 0 {name=l25 lab=outb}
C {lab_pin.sym} 520 -50 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 540 -20 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 540 100 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 520 40 0 1 {name=l30 lab=outa}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l32 lab=cki}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 640 300 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -20 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -20 0 0 {name=l36 lab=outa}
C {lab_pin.sym} 700 100 0 0 {name=l37 lab=outa}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 760 -50 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 780 -20 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 780 100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 760 40 0 1 {name=l43 lab=outb}
C {lab_pin.sym} 760 150 0 1 {name=l44 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -20 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -20 0 0 {name=l45 lab=cki}
C {lab_pin.sym} 820 120 0 0 {name=l46 lab=cki}
C {lab_pin.sym} 860 -50 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 860 90 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 880 -20 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 880 120 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 900 40 0 0 {name=l51 lab=ba}
C {capa.sym} 900 70 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 900 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -20 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -20 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1120 -50 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1040 -20 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1140 -20 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1040 100 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1040 200 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 -20 0 0 {name=l60 lab=decb}
C {lab_pin.sym} 960 200 0 0 {name=l61 lab=decb}
C {lab_pin.sym} 1020 150 0 1 {name=l62 lab=s1}
C {lab_pin.sym} 1190 40 0 0 {name=l63 lab=bb}
C {capa.sym} 1190 70 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1190 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -20 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -20 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -50 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1370 -50 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1290 -20 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1390 -20 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1290 100 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1290 200 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1270 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1310 -20 0 0 {name=l72 lab=DEC}
C {lab_pin.sym} 1210 200 0 0 {name=l73 lab=DEC}
C {lab_pin.sym} 1270 150 0 1 {name=l74 lab=s2}
C {lab_pin.sym} 1420 40 0 1 {name=l75 lab=decb}
C {lab_pin.sym} 800 460 0 0 {name=l76 lab=outa}
C {capa.sym} 820 490 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 820 520 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 940 420 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 940 500 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 920 530 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 920 460 0 1 {name=l82 lab=ia}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 420 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1060 420 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 500 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1040 530 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1040 460 0 1 {name=l87 lab=ba}
C {lab_pin.sym} 1140 460 0 0 {name=l88 lab=outb}
C {capa.sym} 1160 490 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1160 520 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 420 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 500 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1280 420 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1280 500 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1260 530 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1260 460 0 1 {name=l94 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 420 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 390 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1400 420 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1400 500 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1380 530 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1380 460 0 1 {name=l99 lab=bb}
