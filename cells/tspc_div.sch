v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK AND INPUTS} 40 -560 0 0 0.3 0.3 {}
T {0.3/0.15 um, the only count-path
gate on TAP. At 0.6/0.3 um the clock
source moved 2 % more charge than
with the previous cell} 60 -250 0 0 0.2 0.2 {}
T {0.6/0.3 um} 280 -250 0 0 0.2 0.2 {}
T {1.2/0.6 um: drives 9.6 um
of flop clock gates; TAP
falling to ck rising is
220 ps at slow} 480 -250 0 0 0.2 0.2 {}
T {0.6/0.3 um, each drives
one 0.6/0.6 um gate pair} 680 -250 0 0 0.2 0.2 {}
T {wire estimate} 1040 -230 0 0 0.2 0.2 {}
T {0.3/0.15 um: the one gate
the cell adds on WIN} 880 -180 0 0 0.2 0.2 {}
T {0.6/0.3 um: drives 5 um of
load mux and hold gates} 1080 -180 0 0 0.2 0.2 {}
T {LOAD MUX AND COUNT FLOPS} 40 -60 0 0 0.3 0.3 {}
T {load NSEL while WIN is high,
else count; 0.3/0.6 um, D has
half a period to settle} 60 340 0 0 0.2 0.2 {}
T {count flops store the complement of the
count and advance on TAP falling, half a
period away from WIN, so neither side
samples a signal that is still moving.
Sizes of the cell they replace: 0.6 um
input, 0.6 um evaluate, 0.8 um output} 400 260 0 0 0.2 0.2 {}
T {wire estimate} 900 170 0 0 0.2 0.2 {}
T {NEXT STATE} 40 420 0 0 0.3 0.3 {}
T {carry out of bits 1 and 0,
NAND 0.6/0.6 um} 60 720 0 0 0.2 0.2 {}
T {bit 1: XNOR(c1, c0)
as OAI21, 0.6 um} 480 800 0 0 0.2 0.2 {}
T {bit 2: XNOR(c2, a)
as a pass mux, 0.3/0.6 um} 860 780 0 0 0.2 0.2 {}
T {bit 3: NOR(c3, a), valid
because the count stays
within 4 to 15} 1140 720 0 0 0.2 0.2 {}
T {WIN next: count at 15, or held under
ALIGN until INJ. The count term takes the
flops directly, not the carry gate, and
its 0.9 um stack falls 250 ps before TAP
rises at slow and 600 MHz; the hold term
is not timed, 0.6 um} 1560 940 0 0 0.2 0.2 {}
T {WIN FLOP} 1840 420 0 0 0.3 0.3 {}
T {clock devices of the cell it replaces,
so TAP sees the same gates: input
0.6/0.3 um, evaluate 1.2 um, output
NMOS 1.8 um for the 6 fF WIN wire and
the EIL, ESED and pulse loads. Output
PMOS 2.0 um, not 2.4: with 2.4 um WIN
rose 22 ps ahead of the previous cell
on the whole core at slow} 1840 740 0 0 0.2 0.2 {}
N 0 -350 60 -350 {lab=TAP}
N 0 -200 60 -200 {lab=ALIGN}
N 620 -350 660 -350 {lab=INJ}
N 80 -400 80 -350 {lab=TAP}
N 80 -350 80 -300 {lab=TAP}
N 60 -350 80 -350 {lab=TAP}
N 120 -370 120 -350 {lab=tapb}
N 120 -350 120 -330 {lab=tapb}
N 120 -350 260 -350 {lab=tapb}
N 280 -400 280 -350 {lab=tapb}
N 280 -350 280 -300 {lab=tapb}
N 260 -350 280 -350 {lab=tapb}
N 320 -370 320 -350 {lab=ckb}
N 320 -350 320 -330 {lab=ckb}
N 320 -350 460 -350 {lab=ckb}
N 480 -400 480 -350 {lab=ckb}
N 480 -350 480 -300 {lab=ckb}
N 460 -350 480 -350 {lab=ckb}
N 520 -370 520 -350 {lab=ck}
N 520 -350 520 -330 {lab=ck}
N 520 -350 580 -350 {lab=ck}
N 680 -400 680 -350 {lab=INJ}
N 680 -350 680 -300 {lab=INJ}
N 660 -350 680 -350 {lab=INJ}
N 720 -370 720 -350 {lab=injb}
N 720 -350 720 -330 {lab=injb}
N 720 -350 760 -350 {lab=injb}
N 880 -400 880 -350 {lab=WIN}
N 880 -350 880 -300 {lab=WIN}
N 860 -350 880 -350 {lab=WIN}
N 920 -370 920 -350 {lab=winb}
N 920 -350 920 -330 {lab=winb}
N 920 -350 960 -350 {lab=winb}
N 960 -350 1060 -350 {lab=winb}
N 1080 -400 1080 -350 {lab=winb}
N 1080 -350 1080 -300 {lab=winb}
N 1060 -350 1080 -350 {lab=winb}
N 1120 -370 1120 -350 {lab=wind}
N 1120 -350 1120 -330 {lab=wind}
N 1120 -350 1160 -350 {lab=wind}
N 40 50 120 50 {lab=NSEL[3:0]}
N 120 50 120 70 {lab=NSEL[3:0]}
N 120 50 220 50 {lab=NSEL[3:0]}
N 220 50 220 70 {lab=NSEL[3:0]}
N 120 130 120 150 {lab=d[3:0]}
N 220 130 220 150 {lab=d[3:0]}
N 120 150 220 150 {lab=d[3:0]}
N 120 150 120 220 {lab=d[3:0]}
N 220 150 220 220 {lab=d[3:0]}
N 220 150 360 150 {lab=d[3:0]}
N 120 280 120 300 {lab=m[3:1],c[0]}
N 220 280 220 300 {lab=m[3:1],c[0]}
N 120 300 220 300 {lab=m[3:1],c[0]}
N 40 300 120 300 {lab=m[3:1],c[0]}
N 360 50 380 50 {lab=d[3:0]}
N 360 50 360 150 {lab=d[3:0]}
N 360 150 360 200 {lab=d[3:0]}
N 360 200 380 200 {lab=d[3:0]}
N 420 140 420 155 {lab=x[3:0]}
N 420 155 420 170 {lab=x[3:0]}
N 420 155 480 155 {lab=x[3:0]}
N 480 155 480 140 {lab=x[3:0]}
N 480 140 540 140 {lab=x[3:0]}
N 580 80 580 95 {lab=y[3:0]}
N 580 95 580 110 {lab=y[3:0]}
N 580 95 660 95 {lab=y[3:0]}
N 660 50 660 95 {lab=y[3:0]}
N 660 95 660 200 {lab=y[3:0]}
N 660 50 700 50 {lab=y[3:0]}
N 660 200 700 200 {lab=y[3:0]}
N 740 80 740 95 {lab=c[3:0]}
N 740 95 740 110 {lab=c[3:0]}
N 740 95 860 95 {lab=c[3:0]}
N 860 95 860 130 {lab=c[3:0]}
N 120 530 120 550 {lab=ab}
N 120 550 120 570 {lab=ab}
N 220 530 220 550 {lab=ab}
N 120 550 220 550 {lab=ab}
N 220 550 300 550 {lab=ab}
N 320 500 320 550 {lab=ab}
N 320 550 320 600 {lab=ab}
N 300 550 320 550 {lab=ab}
N 360 530 360 550 {lab=a}
N 360 550 360 570 {lab=a}
N 360 550 400 550 {lab=a}
N 520 530 520 600 {lab=m[1]}
N 520 600 520 620 {lab=m[1]}
N 620 590 620 600 {lab=m[1]}
N 520 600 620 600 {lab=m[1]}
N 620 600 680 600 {lab=m[1]}
N 520 680 520 695 {lab=sm1}
N 520 695 520 710 {lab=sm1}
N 520 695 620 695 {lab=sm1}
N 620 695 620 710 {lab=sm1}
N 780 500 780 550 {lab=c[2]}
N 780 550 780 600 {lab=c[2]}
N 760 550 780 550 {lab=c[2]}
N 820 530 820 550 {lab=c2b}
N 820 550 820 570 {lab=c2b}
N 820 550 860 550 {lab=c2b}
N 920 490 920 510 {lab=c[2]}
N 920 490 1020 490 {lab=c[2]}
N 1020 490 1020 510 {lab=c[2]}
N 920 570 920 615 {lab=m[2]}
N 920 615 920 660 {lab=m[2]}
N 1020 570 1020 615 {lab=m[2]}
N 1020 615 1020 660 {lab=m[2]}
N 920 615 1020 615 {lab=m[2]}
N 1020 615 1080 615 {lab=m[2]}
N 920 720 920 740 {lab=c2b}
N 920 740 1020 740 {lab=c2b}
N 1020 740 1020 720 {lab=c2b}
N 1180 590 1180 605 {lab=m[3]}
N 1180 605 1180 620 {lab=m[3]}
N 1180 605 1280 605 {lab=m[3]}
N 1280 605 1280 620 {lab=m[3]}
N 1280 605 1340 605 {lab=m[3]}
N 1470 530 1470 545 {lab=pw}
N 1470 545 1470 570 {lab=pw}
N 1570 530 1570 545 {lab=pw}
N 1570 545 1570 570 {lab=pw}
N 1670 530 1670 545 {lab=pw}
N 1670 545 1670 570 {lab=pw}
N 1470 545 1570 545 {lab=pw}
N 1570 545 1670 545 {lab=pw}
N 1670 545 1770 545 {lab=pw}
N 1770 530 1770 545 {lab=pw}
N 1470 630 1470 650 {lab=dwin}
N 1570 630 1570 650 {lab=dwin}
N 1670 630 1670 650 {lab=dwin}
N 1470 650 1570 650 {lab=dwin}
N 1570 650 1670 650 {lab=dwin}
N 1470 650 1470 680 {lab=dwin}
N 1570 650 1570 680 {lab=dwin}
N 1670 650 1790 650 {lab=dwin}
N 1790 650 1830 650 {lab=dwin}
N 1790 500 1790 650 {lab=dwin}
N 1790 500 1830 500 {lab=dwin}
N 1870 590 1870 605 {lab=wx}
N 1870 605 1870 620 {lab=wx}
N 1870 605 1950 605 {lab=wx}
N 1950 605 1950 590 {lab=wx}
N 1950 590 1990 590 {lab=wx}
N 2030 530 2030 545 {lab=wy}
N 2030 545 2030 560 {lab=wy}
N 2030 545 2110 545 {lab=wy}
N 2110 500 2110 545 {lab=wy}
N 2110 545 2110 650 {lab=wy}
N 2110 500 2150 500 {lab=wy}
N 2110 650 2150 650 {lab=wy}
N 2190 530 2190 545 {lab=WIN}
N 2190 545 2190 560 {lab=WIN}
N 2190 545 2290 545 {lab=WIN}
C {ipin.sym} 0 -350 0 0 {name=p1 lab=TAP}
C {ipin.sym} 0 -200 0 0 {name=p2 lab=ALIGN}
C {ipin.sym} 620 -350 0 0 {name=p3 lab=INJ}
C {ipin.sym} 40 50 0 0 {name=p4 lab=NSEL[3:0]}
C {opin.sym} 2290 545 0 0 {name=p5 lab=WIN}
C {iopin.sym} 0 -520 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 -490 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l1 lab=ALIGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 520 -270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 580 -350 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 260 -350 0 0 {name=l188 lab=tapb}
C {lab_pin.sym} 460 -350 0 0 {name=l189 lab=ckb}
C {lab_pin.sym} 300 550 0 1 {name=l190 lab=ab}
C {lab_pin.sym} 620 695 0 1 {name=l191 lab=sm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 720 -270 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 760 -350 0 1 {name=l19 lab=injb}
C {lab_pin.sym} 860 -350 0 0 {name=l20 lab=WIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1120 -400 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1120 -270 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1160 -350 0 1 {name=l196 lab=wind}
C {lab_pin.sym} 920 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -270 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 960 -350 0 1 {name=l25 lab=winb}
C {capa.sym} 1040 -260 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 1040 -290 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1040 -230 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M11[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M12[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l28 lab=wind}
C {lab_pin.sym} 180 100 0 0 {name=l29 lab=winb}
C {lab_pin.sym} 120 100 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M13[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=M14[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l32 lab=winb}
C {lab_pin.sym} 180 250 0 0 {name=l33 lab=wind}
C {lab_pin.sym} 120 250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 40 300 0 0 {name=l36 lab=m[3:1],c[0]}
C {lab_pin.sym} 360 150 0 0 {name=l37 lab=d[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=M15[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 110 0 0 {name=M16[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M17[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 80 0 1 {name=l40 lab=s1[3:0]}
C {lab_pin.sym} 420 110 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 110 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 420 200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 480 155 0 1 {name=l45 lab=x[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 50 0 0 {name=M18[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=M19[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M20[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 540 200 0 0 {name=l47 lab=ck}
C {lab_pin.sym} 580 20 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 580 50 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 140 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 580 170 0 1 {name=l51 lab=s2[3:0]}
C {lab_pin.sym} 580 200 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 580 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 660 95 0 1 {name=l54 lab=y[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 50 0 0 {name=M21[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=M22[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M23[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 740 20 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 740 50 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 740 140 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 740 170 0 1 {name=l59 lab=s3[3:0]}
C {lab_pin.sym} 740 200 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 740 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 860 95 0 1 {name=l62 lab=c[3:0]}
C {capa.sym} 860 160 0 0 {name=C2[3:0] m=1 value=1f}
C {lab_pin.sym} 860 190 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 500 0 0 {name=l64 lab=c[1]}
C {lab_pin.sym} 180 500 0 0 {name=l65 lab=c[0]}
C {lab_pin.sym} 80 600 0 0 {name=l66 lab=c[1]}
C {lab_pin.sym} 80 660 0 0 {name=l67 lab=c[0]}
C {lab_pin.sym} 120 470 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 120 500 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 220 470 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 120 630 0 1 {name=l73 lab=sab}
C {lab_pin.sym} 120 660 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 120 690 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 360 500 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 360 600 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 360 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 400 550 0 1 {name=l80 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l81 lab=ab}
C {lab_pin.sym} 580 500 0 0 {name=l82 lab=c[1]}
C {lab_pin.sym} 580 560 0 0 {name=l83 lab=c[0]}
C {lab_pin.sym} 480 650 0 0 {name=l84 lab=ab}
C {lab_pin.sym} 480 740 0 0 {name=l85 lab=c[1]}
C {lab_pin.sym} 580 740 0 0 {name=l86 lab=c[0]}
C {lab_pin.sym} 520 470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 520 500 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 620 470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l91 lab=pm1}
C {lab_pin.sym} 620 560 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 520 650 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 520 740 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 620 740 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 520 770 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 620 770 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 680 600 0 1 {name=l98 lab=m[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 550 0 0 {name=l99 lab=c[2]}
C {lab_pin.sym} 820 470 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 860 550 0 1 {name=l104 lab=c2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 690 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 690 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l105 lab=c[2]}
C {lab_pin.sym} 880 540 0 0 {name=l106 lab=a}
C {lab_pin.sym} 980 540 0 0 {name=l107 lab=ab}
C {lab_pin.sym} 880 690 0 0 {name=l108 lab=ab}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=a}
C {lab_pin.sym} 920 540 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 920 690 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1020 690 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 920 740 0 0 {name=l114 lab=c2b}
C {lab_pin.sym} 1080 615 0 1 {name=l115 lab=m[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 500 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 560 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 650 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 650 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 500 0 0 {name=l116 lab=c[3]}
C {lab_pin.sym} 1140 560 0 0 {name=l117 lab=a}
C {lab_pin.sym} 1140 650 0 0 {name=l118 lab=c[3]}
C {lab_pin.sym} 1240 650 0 0 {name=l119 lab=a}
C {lab_pin.sym} 1180 470 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1180 500 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 530 0 1 {name=l122 lab=pm3}
C {lab_pin.sym} 1180 560 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1180 650 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1280 650 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1180 680 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1280 680 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1340 605 0 1 {name=l128 lab=m[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 500 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 600 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 600 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 500 0 0 {name=l129 lab=c[3]}
C {lab_pin.sym} 1530 500 0 0 {name=l130 lab=c[2]}
C {lab_pin.sym} 1630 500 0 0 {name=l131 lab=c[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 500 0 0 {name=l197 lab=c[0]}
C {lab_pin.sym} 1770 470 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 1770 500 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1430 600 0 0 {name=l132 lab=wind}
C {lab_pin.sym} 1530 600 0 0 {name=l133 lab=ALIGN}
C {lab_pin.sym} 1630 600 0 0 {name=l134 lab=injb}
C {lab_pin.sym} 1470 470 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1570 470 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1670 470 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1470 500 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1570 500 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1670 500 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1470 600 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1570 600 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1670 600 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1670 545 0 1 {name=l144 lab=pw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 710 0 0 {name=M52 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 770 0 0 {name=M53 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 830 0 0 {name=M54 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 890 0 0 {name=M69 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 890 0 0 {name=l200 lab=c[0]}
C {lab_pin.sym} 1470 890 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1470 920 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 710 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 770 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 830 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 710 0 0 {name=l145 lab=c[3]}
C {lab_pin.sym} 1430 770 0 0 {name=l146 lab=c[2]}
C {lab_pin.sym} 1430 830 0 0 {name=l147 lab=c[1]}
C {lab_pin.sym} 1530 710 0 0 {name=l148 lab=wind}
C {lab_pin.sym} 1530 770 0 0 {name=l149 lab=ALIGN}
C {lab_pin.sym} 1530 830 0 0 {name=l150 lab=injb}
C {lab_pin.sym} 1470 710 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1470 740 0 1 {name=l152 lab=sw1}
C {lab_pin.sym} 1470 770 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1470 800 0 1 {name=l154 lab=sw2}
C {lab_pin.sym} 1470 830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1470 860 0 1 {name=l156 lab=sw3}
C {lab_pin.sym} 1570 710 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1570 740 0 1 {name=l158 lab=sh1}
C {lab_pin.sym} 1570 770 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1570 800 0 1 {name=l160 lab=sh2}
C {lab_pin.sym} 1570 830 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1570 860 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1740 650 0 1 {name=l163 lab=dwin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 500 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 560 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 650 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 560 0 0 {name=l164 lab=TAP}
C {lab_pin.sym} 1870 470 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1870 500 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1870 530 0 1 {name=l167 lab=ws1}
C {lab_pin.sym} 1870 560 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1870 650 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1870 680 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1950 605 0 1 {name=l171 lab=wx}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 500 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 590 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 650 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1990 500 0 0 {name=l172 lab=TAP}
C {lab_pin.sym} 1990 650 0 0 {name=l173 lab=TAP}
C {lab_pin.sym} 2030 470 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 2030 500 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2030 590 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2030 620 0 1 {name=l177 lab=ws2}
C {lab_pin.sym} 2030 650 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2030 680 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2110 545 0 1 {name=l180 lab=wy}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 500 0 0 {name=M64 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 590 0 0 {name=M65 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 650 0 0 {name=M66 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 590 0 0 {name=l181 lab=TAP}
C {lab_pin.sym} 2190 470 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2190 500 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 2190 590 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 2190 620 0 1 {name=l185 lab=ws3}
C {lab_pin.sym} 2190 650 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2190 680 0 1 {name=l187 lab=VSS}
