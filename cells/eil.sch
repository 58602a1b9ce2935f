v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUTS} -40 -860 0 0 0.4 0.4 {}
T {P 0.6u N 0.3u: 0.9 um of gate
on CLK_OUT, under 1 fF of
its 15 fF} -60 -820 0 0 0.15 0.15 {}
T {P 1.2u N 0.6u: ck drives
six gates, about 5 fF} 140 -820 0 0 0.15 0.15 {}
T {P 0.6u N 0.3u: REF-low
sense only, off the
fire path} 340 -820 0 0 0.15 0.15 {}
T {0.6u/0.3u: WIN
changes once a
window} 740 -820 0 0 0.15 0.15 {}
T {GATE and LOR settle between
windows: series P 1.2u, N 0.3u} 940 -820 0 0 0.15 0.15 {}
T {GATE/LOR SAMPLE, transparent while WIN is low
pass gate N 0.3u P 0.6u, keeper L 0.8u
so the pass gate overwrites it} 1240 -820 0 0 0.15 0.15 {}
T {WINDOW AND CLOSE} -40 -360 0 0 0.4 0.4 {}
T {NAND 0.6u, then P 2u N 1u:
winen drives six gates, 8 fF} -40 -320 0 0 0.15 0.15 {}
T {close latch, cleared as winen falls:
set by REFG with CLK high (both mux
inputs high), by the timer or by the
time-out. Set stack N 1.5u: SEL falls
300 ps after REFG at slow, 0.2 T before
CLK_OUT falls. With 0.6u it fell 0.08 T
before, and the mux's RING stack node,
still at VDD, lifted MX and cut the
period after injection by 25 ps.
Other N 0.6u, four-high P 1.2u} 460 -500 0 0 0.15 0.15 {}
T {TIMER, runs from CLK rising in an open window
NAND2 N 0.9u. Starve P 8u N 4u at L 0.5u is a
quarter of ring_stage, switches 3u and 1.5u half of it: each
stage is about three ring stages: t1 rises about 0.3 T and
SEL falls 0.6 to 0.75 T after CLK, past a REF 0.4 T late} 1080 -320 0 0 0.15 0.15 {}
T {FIRE PATH} -40 120 0 0 0.4 0.4 {}
T {REF seen low once WIN rises with enr set,
cleared by the close so a REF after the timer
fires nothing. Taken from WIN, not winen, to
open the window two gates earlier. Four-high
N 1.5u with WIN next to the latched pair,
series P 1.2u. Inverter P 2u: rl drives 4.4 um} -40 170 0 0 0.15 0.15 {}
T {x: REF fires through REF, rl and arm, 2u each in series
(REF next to x), held by REFG until winen falls. An early
REF waits for arm, so the injected edge is at most about
0.1 T early and MX stays high for 40% of T or more.
P and hold N small: x only rises at window close} 440 250 0 0 0.15 0.15 {}
T {REFG P 4u N 2u: 8 um of
mux gates, pulse, divider
and wire, about 20 fF} 790 280 0 0 0.15 0.15 {}
T {SEL P 4u N 2u, SELB the same:
8u P and 4u N of mux enables,
about 14 fF each. sel_b is a NAND3
of WIN, en and c_b (N 1.5u, WIN
next to sel_b), two gates from WIN.
c_b pull-up P 4u: 1u took 187 ps
to raise sel_b at slow, 4u 73 ps.
WIN and en pull-ups stay 1u: the
window opens 17 ps later at slow} 1040 280 0 0 0.15 0.15 {}
T {MISS: en and no REFG, held from WIN falling.
NAND 0.3u keeps x lightly loaded, pass gate
N 0.3u P 0.6u, keeper L 0.8u} 1640 280 0 0 0.15 0.15 {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=WIN}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=ALIGN}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=GATE}
C {ipin.sym} -300 -580 0 0 {name=p5 lab=LOR}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=CLK}
C {ipin.sym} -240 -535 0 0 {name=p15 lab=TAP}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=VBN}
C {ipin.sym} -240 -475 0 0 {name=p16 lab=IFIX}
C {opin.sym} -340 -460 0 0 {name=p9 lab=REFG}
C {opin.sym} -340 -430 0 0 {name=p10 lab=SEL}
C {opin.sym} -340 -400 0 0 {name=p11 lab=SELB}
C {opin.sym} -340 -370 0 0 {name=p12 lab=MISS}
C {opin.sym} -280 -355 0 0 {name=p17 lab=TIMEOUT}
C {iopin.sym} -300 -340 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -700 -20 -650 {lab=CLK}
N -20 -650 -20 -600 {lab=CLK}
N 20 -670 20 -650 {lab=ckb}
N 20 -650 20 -630 {lab=ckb}
C {lab_pin.sym} -20 -650 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -570 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -700 180 -650 {lab=ckb}
N 180 -650 180 -600 {lab=ckb}
N 220 -670 220 -650 {lab=ck}
N 220 -650 220 -630 {lab=ck}
C {lab_pin.sym} 180 -650 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 220 -650 0 1 {name=l8 lab=ck}
C {lab_pin.sym} 220 -730 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -700 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -570 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -700 380 -650 {lab=REF}
N 380 -650 380 -600 {lab=REF}
N 420 -670 420 -650 {lab=refb}
N 420 -650 420 -630 {lab=refb}
C {lab_pin.sym} 380 -650 0 0 {name=l13 lab=REF}
C {lab_pin.sym} 420 -650 0 1 {name=l14 lab=refb}
C {lab_pin.sym} 420 -730 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -700 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 -570 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -700 780 -650 {lab=WIN}
N 780 -650 780 -600 {lab=WIN}
N 820 -670 820 -650 {lab=winb}
N 820 -650 820 -630 {lab=winb}
C {lab_pin.sym} 780 -650 0 0 {name=l25 lab=WIN}
C {lab_pin.sym} 820 -650 0 1 {name=l26 lab=winb}
C {lab_pin.sym} 820 -730 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -700 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 -570 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -540 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -540 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -610 1020 -570 {lab=u}
N 1020 -570 1100 -570 {lab=u}
C {lab_pin.sym} 980 -700 0 0 {name=l31 lab=GATE}
C {lab_pin.sym} 980 -640 0 0 {name=l32 lab=LOR}
C {lab_pin.sym} 980 -540 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} 1060 -540 0 0 {name=l34 lab=LOR}
C {lab_pin.sym} 1020 -670 0 1 {name=l35 lab=un}
C {lab_pin.sym} 1100 -570 0 1 {name=l36 lab=u}
C {lab_pin.sym} 1020 -730 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 -700 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1020 -640 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 -540 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1020 -510 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1100 -540 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1100 -510 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -650 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -650 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -680 1400 -680 {lab=u}
N 1320 -620 1400 -620 {lab=en}
C {lab_pin.sym} 1280 -650 0 0 {name=l44 lab=winb}
C {lab_pin.sym} 1360 -650 0 0 {name=l45 lab=WIN}
C {lab_pin.sym} 1320 -680 0 0 {name=l46 lab=u}
C {lab_pin.sym} 1400 -620 0 1 {name=l47 lab=en}
C {lab_pin.sym} 1320 -650 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1400 -650 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -700 1480 -650 {lab=en}
N 1480 -650 1480 -600 {lab=en}
N 1520 -670 1520 -650 {lab=enb}
N 1520 -650 1520 -630 {lab=enb}
C {lab_pin.sym} 1480 -650 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1520 -650 0 1 {name=l51 lab=enb}
C {lab_pin.sym} 1520 -730 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1520 -700 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 -600 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 -570 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -700 0 0 {name=M19 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=M20 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 -700 1680 -650 {lab=enb}
N 1680 -650 1680 -600 {lab=enb}
N 1720 -670 1720 -650 {lab=en}
N 1720 -650 1720 -630 {lab=en}
C {lab_pin.sym} 1680 -650 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1720 -650 0 1 {name=l57 lab=en}
C {lab_pin.sym} 1720 -730 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1720 -700 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1720 -600 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1720 -570 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -170 100 -170 {lab=wnb}
N 20 -170 20 -130 {lab=wnb}
C {lab_pin.sym} -20 -200 0 0 {name=l62 lab=WIN}
C {lab_pin.sym} 60 -200 0 0 {name=l63 lab=en}
C {lab_pin.sym} -20 -100 0 0 {name=l64 lab=WIN}
C {lab_pin.sym} -20 -40 0 0 {name=l65 lab=en}
C {lab_pin.sym} 100 -170 0 1 {name=l66 lab=wnb}
C {lab_pin.sym} 20 -70 0 1 {name=l67 lab=wn1}
C {lab_pin.sym} 20 -230 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 100 -230 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 100 -200 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 230 -200 230 -150 {lab=wnb}
N 230 -150 230 -100 {lab=wnb}
N 270 -170 270 -150 {lab=winen}
N 270 -150 270 -130 {lab=winen}
C {lab_pin.sym} 230 -150 0 0 {name=l75 lab=wnb}
C {lab_pin.sym} 270 -150 0 1 {name=l76 lab=winen}
C {lab_pin.sym} 270 -230 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 270 -200 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 270 -100 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 270 -70 0 1 {name=l80 lab=VSS}
C {capa.sym} 350 -100 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 350 -130 0 1 {name=l81 lab=winen}
C {lab_pin.sym} 350 -70 0 1 {name=l82 lab=VSS}
T {wire estimate,
winen 10 um} 370 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -80 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 30 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 90 0 0 {name=M33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -110 700 -110 {lab=cp2}
N 620 -50 700 -50 {lab=c_b}
N 520 -170 520 -50 {lab=c_b}
N 520 -50 620 -50 {lab=c_b}
N 620 -50 620 0 {lab=c_b}
N 620 0 720 0 {lab=c_b}
N 720 0 800 0 {lab=c_b}
N 720 0 720 30 {lab=c_b}
N 800 0 800 30 {lab=c_b}
N 620 120 720 120 {lab=cn0}
N 720 90 720 120 {lab=cn0}
N 720 120 800 120 {lab=cn0}
N 800 90 800 120 {lab=cn0}
N 800 0 880 0 {lab=c_b}
N 880 0 880 30 {lab=c_b}
N 800 120 880 120 {lab=cn0}
N 880 90 880 120 {lab=cn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=M109 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 60 0 0 {name=l334 lab=ti}
C {lab_pin.sym} 880 60 0 1 {name=l335 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M110 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l336 lab=ti}
C {lab_pin.sym} 620 -290 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l338 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l83 lab=winen}
C {lab_pin.sym} 580 -200 0 0 {name=l84 lab=tmo}
C {lab_pin.sym} 580 -140 0 0 {name=l85 lab=closed}
C {lab_pin.sym} 580 -80 0 0 {name=l86 lab=REFG}
C {lab_pin.sym} 660 -80 0 0 {name=l87 lab=ck}
C {lab_pin.sym} 580 30 0 0 {name=l88 lab=REFG}
C {lab_pin.sym} 580 90 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 680 60 0 0 {name=l90 lab=tmo}
C {lab_pin.sym} 760 60 0 0 {name=l91 lab=closed}
C {lab_pin.sym} 580 150 0 0 {name=l92 lab=winen}
C {lab_pin.sym} 520 -50 0 0 {name=l93 lab=c_b}
C {lab_pin.sym} 620 -170 0 1 {name=l94 lab=cp1}
C {lab_pin.sym} 620 60 0 1 {name=l95 lab=cn1}
C {lab_pin.sym} 520 -230 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l98 lab=cp0}
C {lab_pin.sym} 620 -200 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 620 -140 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 620 -80 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 700 -80 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -200 880 -150 {lab=c_b}
N 880 -150 880 -100 {lab=c_b}
N 920 -170 920 -150 {lab=closed}
N 920 -150 920 -130 {lab=closed}
C {lab_pin.sym} 880 -150 0 0 {name=l109 lab=c_b}
C {lab_pin.sym} 920 -150 0 1 {name=l110 lab=closed}
C {lab_pin.sym} 920 -230 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 920 -70 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=M42 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=M43 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -170 1200 -170 {lab=tin_b}
N 1120 -170 1120 -130 {lab=tin_b}
C {lab_pin.sym} 1080 -200 0 0 {name=l115 lab=ck}
C {lab_pin.sym} 1160 -200 0 0 {name=l116 lab=winen}
C {lab_pin.sym} 1080 -100 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1080 -40 0 0 {name=l119 lab=winen}
C {lab_pin.sym} 1200 -170 0 1 {name=l121 lab=tin_b}
C {lab_pin.sym} 1120 -70 0 1 {name=l122 lab=tn1}
C {lab_pin.sym} 1120 -10 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1120 -230 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1200 -230 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1200 -200 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1120 -100 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1120 -40 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -200 0 0 {name=M45 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -140 0 0 {name=M46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -50 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 10 0 0 {name=M48 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -110 1470 -80 {lab=t1}
N 1470 -80 1550 -80 {lab=t1}
C {capa.sym} 1550 -50 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 1430 -200 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 1430 -140 0 0 {name=l135 lab=tin_b}
C {lab_pin.sym} 1430 -50 0 0 {name=l136 lab=tin_b}
C {lab_pin.sym} 1430 10 0 0 {name=l137 lab=VBN}
C {lab_pin.sym} 1470 -110 0 0 {name=l138 lab=t1}
C {lab_pin.sym} 1470 -170 0 1 {name=l139 lab=tp1}
C {lab_pin.sym} 1470 -20 0 1 {name=l140 lab=tq1}
C {lab_pin.sym} 1470 -230 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1470 -200 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1470 -140 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1470 -50 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1470 10 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1470 40 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1550 -20 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -200 0 0 {name=M49 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -140 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -50 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 10 0 0 {name=M52 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1670 -110 1670 -80 {lab=t2}
N 1670 -80 1750 -80 {lab=t2}
C {capa.sym} 1750 -50 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1630 -200 0 0 {name=l148 lab=VBP}
C {lab_pin.sym} 1630 -140 0 0 {name=l149 lab=t1}
C {lab_pin.sym} 1630 -50 0 0 {name=l150 lab=t1}
C {lab_pin.sym} 1630 10 0 0 {name=l151 lab=VBN}
C {lab_pin.sym} 1670 -110 0 0 {name=l152 lab=t2}
C {lab_pin.sym} 1670 -170 0 1 {name=l153 lab=tp2}
C {lab_pin.sym} 1670 -20 0 1 {name=l154 lab=tq2}
C {lab_pin.sym} 1670 -230 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1670 -200 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1670 -140 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1670 -50 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1670 10 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1670 40 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1750 -20 0 1 {name=l161 lab=VSS}
T {wire estimates,
t1 and t2 as a
ring node} 1770 -60 0 0 0.15 0.15 {}
T {tmo: NOR3 of t2, ALIGN and lost,
so the timer never closes a
realigning window. Three-high
P 1.2u, N 0.3u: the close
has 0.4 T of slack} 1960 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -260 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M128 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -140 0 0 {name=M129 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -40 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=M130 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=M131 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 -110 1920 -90 {lab=tmo}
N 1920 -90 1920 -70 {lab=tmo}
C {lab_pin.sym} 1880 -260 0 0 {name=l162 lab=t2}
C {lab_pin.sym} 1880 -200 0 0 {name=l394 lab=ALIGN}
C {lab_pin.sym} 1880 -140 0 0 {name=l395 lab=lost}
C {lab_pin.sym} 1880 -40 0 0 {name=l396 lab=t2}
C {lab_pin.sym} 1880 40 0 0 {name=l397 lab=ALIGN}
C {lab_pin.sym} 1880 120 0 0 {name=l398 lab=lost}
C {lab_pin.sym} 1920 -290 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1920 -260 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1920 -230 0 1 {name=l399 lab=tpa}
C {lab_pin.sym} 1920 -200 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 1920 -170 0 1 {name=l401 lab=tpb}
C {lab_pin.sym} 1920 -140 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 1920 -90 0 1 {name=l163 lab=tmo}
C {lab_pin.sym} 1920 -40 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1920 -10 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 10 0 1 {name=l403 lab=tmo}
C {lab_pin.sym} 1920 40 0 1 {name=l404 lab=VSS}
C {lab_pin.sym} 1920 70 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 1920 90 0 1 {name=l406 lab=tmo}
C {lab_pin.sym} 1920 120 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 400 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 460 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 560 0 0 {name=M59 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 560 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 620 0 0 {name=M61 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 680 0 0 {name=M62 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 100 430 {lab=rl_b}
N 100 430 100 490 {lab=rl_b}
N 100 490 180 490 {lab=rl_b}
N 100 490 100 530 {lab=rl_b}
N 100 530 180 530 {lab=rl_b}
N 100 590 180 590 {lab=rn1}
C {lab_pin.sym} -20 400 0 0 {name=l168 lab=WIN}
C {lab_pin.sym} 60 400 0 0 {name=l169 lab=c_b}
C {lab_pin.sym} 140 400 0 0 {name=l170 lab=refb}
C {lab_pin.sym} 140 460 0 0 {name=l171 lab=rl}
C {lab_pin.sym} 60 560 0 0 {name=l172 lab=refb}
C {lab_pin.sym} 140 560 0 0 {name=l173 lab=rl}
C {lab_pin.sym} 60 620 0 0 {name=l174 lab=WIN}
C {lab_pin.sym} 60 680 0 0 {name=l175 lab=c_b}
C {lab_pin.sym} 180 490 0 1 {name=l176 lab=rl_b}
C {lab_pin.sym} 180 430 0 1 {name=l177 lab=rp1}
C {lab_pin.sym} 100 650 0 1 {name=l178 lab=rn2}
C {lab_pin.sym} 20 370 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 100 370 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 100 400 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 180 370 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 180 400 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 180 460 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 100 560 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 180 560 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 100 620 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 100 680 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 100 710 0 1 {name=l190 lab=rn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 400 280 450 {lab=rl_b}
N 280 450 280 500 {lab=rl_b}
N 320 430 320 450 {lab=rl}
N 320 450 320 470 {lab=rl}
C {lab_pin.sym} 280 450 0 0 {name=l191 lab=rl_b}
C {lab_pin.sym} 320 450 0 1 {name=l192 lab=rl}
C {lab_pin.sym} 320 370 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 320 530 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 400 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 460 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 520 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 520 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 610 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 670 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 730 0 0 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 610 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 670 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 430 650 430 {lab=xp1}
N 650 430 650 490 {lab=xp1}
N 650 490 730 490 {lab=xp1}
N 570 490 650 490 {lab=xp1}
N 490 490 570 490 {lab=xp1}
N 490 550 570 550 {lab=x}
N 570 550 570 580 {lab=x}
N 490 550 490 580 {lab=x}
N 570 700 650 700 {lab=xn2}
C {lab_pin.sym} 530 400 0 0 {name=l197 lab=REF}
C {lab_pin.sym} 610 400 0 0 {name=l198 lab=rl}
C {lab_pin.sym} 690 460 0 0 {name=l200 lab=arm}
C {lab_pin.sym} 530 520 0 0 {name=l201 lab=REFG}
C {lab_pin.sym} 450 520 0 0 {name=l202 lab=winen}
C {lab_pin.sym} 530 610 0 0 {name=l203 lab=REF}
C {lab_pin.sym} 530 670 0 0 {name=l204 lab=rl}
C {lab_pin.sym} 610 730 0 0 {name=l206 lab=arm}
C {lab_pin.sym} 450 610 0 0 {name=l207 lab=REFG}
C {lab_pin.sym} 450 670 0 0 {name=l208 lab=winen}
C {lab_pin.sym} 570 550 0 1 {name=l209 lab=x}
C {lab_pin.sym} 730 430 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 570 640 0 1 {name=l211 lab=xn1}
C {lab_pin.sym} 490 640 0 1 {name=l212 lab=xn3}
C {lab_pin.sym} 570 370 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 570 400 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 650 370 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 650 400 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 730 460 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 570 520 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 490 520 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 570 610 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 570 670 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 650 730 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 650 760 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 490 610 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 490 670 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 490 700 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 400 0 0 {name=M77 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 500 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 830 400 830 450 {lab=x}
N 830 450 830 500 {lab=x}
N 870 430 870 450 {lab=REFG}
N 870 450 870 470 {lab=REFG}
C {lab_pin.sym} 830 450 0 0 {name=l231 lab=x}
C {lab_pin.sym} 870 450 0 1 {name=l232 lab=REFG}
C {lab_pin.sym} 870 370 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 870 400 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 870 500 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 870 530 0 1 {name=l236 lab=VSS}
C {capa.sym} 950 500 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 950 470 0 1 {name=l237 lab=x}
C {lab_pin.sym} 950 530 0 1 {name=l238 lab=VSS}
T {wire estimate,
x 5 um} 970 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 400 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M81 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 560 0 0 {name=M82 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 430 1200 430 {lab=sel_b}
N 1120 430 1120 470 {lab=sel_b}
C {lab_pin.sym} 1080 400 0 0 {name=l239 lab=WIN}
C {lab_pin.sym} 1160 400 0 0 {name=l240 lab=c_b}
C {lab_pin.sym} 1080 500 0 0 {name=l241 lab=WIN}
C {lab_pin.sym} 1080 560 0 0 {name=l242 lab=c_b}
C {lab_pin.sym} 1200 430 0 1 {name=l243 lab=sel_b}
C {lab_pin.sym} 1120 530 0 1 {name=l244 lab=sn1}
C {lab_pin.sym} 1120 370 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 1200 370 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 1200 400 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 1120 500 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1120 560 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1120 590 0 1 {name=l251 lab=sn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M83 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 400 1280 450 {lab=sel_b}
N 1280 450 1280 500 {lab=sel_b}
N 1320 430 1320 450 {lab=SEL}
N 1320 450 1320 470 {lab=SEL}
C {lab_pin.sym} 1280 450 0 0 {name=l252 lab=sel_b}
C {lab_pin.sym} 1320 450 0 1 {name=l253 lab=SEL}
C {lab_pin.sym} 1320 370 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1320 400 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1320 500 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 1320 530 0 1 {name=l257 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M85 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 400 1480 450 {lab=SEL}
N 1480 450 1480 500 {lab=SEL}
N 1520 430 1520 450 {lab=SELB}
N 1520 450 1520 470 {lab=SELB}
C {lab_pin.sym} 1480 450 0 0 {name=l258 lab=SEL}
C {lab_pin.sym} 1520 450 0 1 {name=l259 lab=SELB}
C {lab_pin.sym} 1520 370 0 1 {name=l260 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 1520 530 0 1 {name=l263 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 400 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 560 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 430 1800 430 {lab=md_b}
N 1720 430 1720 470 {lab=md_b}
C {lab_pin.sym} 1680 400 0 0 {name=l264 lab=en}
C {lab_pin.sym} 1760 400 0 0 {name=l265 lab=x}
C {lab_pin.sym} 1680 500 0 0 {name=l266 lab=en}
C {lab_pin.sym} 1680 560 0 0 {name=l267 lab=x}
C {lab_pin.sym} 1800 430 0 1 {name=l268 lab=md_b}
C {lab_pin.sym} 1720 530 0 1 {name=l269 lab=mn1}
C {lab_pin.sym} 1720 370 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1720 400 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1800 370 0 1 {name=l272 lab=VDD}
C {lab_pin.sym} 1800 400 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1720 500 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 1720 560 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1720 590 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 450 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 450 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 420 2050 420 {lab=md_b}
N 1970 480 2050 480 {lab=mq}
C {lab_pin.sym} 1930 450 0 0 {name=l277 lab=WIN}
C {lab_pin.sym} 2010 450 0 0 {name=l278 lab=winb}
C {lab_pin.sym} 1970 420 0 0 {name=l279 lab=md_b}
C {lab_pin.sym} 2050 480 0 1 {name=l280 lab=mq}
C {lab_pin.sym} 1970 450 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 2050 450 0 1 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M93 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 400 2180 450 {lab=mq}
N 2180 450 2180 500 {lab=mq}
N 2220 430 2220 450 {lab=MISS}
N 2220 450 2220 470 {lab=MISS}
C {lab_pin.sym} 2180 450 0 0 {name=l283 lab=mq}
C {lab_pin.sym} 2220 450 0 1 {name=l284 lab=MISS}
C {lab_pin.sym} 2220 370 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 2220 400 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 2220 500 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2220 530 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M95 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M96 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 400 2380 450 {lab=MISS}
N 2380 450 2380 500 {lab=MISS}
N 2420 430 2420 450 {lab=mq}
N 2420 450 2420 470 {lab=mq}
C {lab_pin.sym} 2380 450 0 0 {name=l289 lab=MISS}
C {lab_pin.sym} 2420 450 0 1 {name=l290 lab=mq}
C {lab_pin.sym} 2420 370 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 2420 400 0 1 {name=l292 lab=VDD}
C {lab_pin.sym} 2420 500 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 2420 530 0 1 {name=l294 lab=VSS}
T {ARM, from TAP through one starved stage
Starve P 8u N 4u at L 0.5u and switches P 1.5u N 0.75u,
a quarter of ring_stage: about 1.5 ring stages, so arm
rises about 0.15 T before the ring's own edge. At one
stage (P 6u N 3u) REF held high inside the window left
a 31% half-period at N = 6. TAP sees 2.25 um of gate.
Inverter P 2u N 1u drives the fire gate} 2060 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M97 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -140 0 0 {name=M98 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -50 0 0 {name=M99 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 10 0 0 {name=M100 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -110 2120 -80 {lab=ar}
N 2120 -80 2200 -80 {lab=ar}
C {capa.sym} 2200 -50 0 0 {name=C6 m=1 value=1f}
C {lab_pin.sym} 2080 -200 0 0 {name=l302 lab=VBP}
C {lab_pin.sym} 2080 -140 0 0 {name=l303 lab=TAP}
C {lab_pin.sym} 2080 -50 0 0 {name=l304 lab=TAP}
C {lab_pin.sym} 2080 10 0 0 {name=l305 lab=VBN}
C {lab_pin.sym} 2120 -110 0 0 {name=l306 lab=ar}
C {lab_pin.sym} 2120 -170 0 1 {name=l307 lab=ap}
C {lab_pin.sym} 2120 -20 0 1 {name=l308 lab=an}
C {lab_pin.sym} 2120 -230 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2120 -200 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 2120 -140 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 2120 -50 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 2120 10 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 2120 40 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 2200 -20 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -200 0 0 {name=M101 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -100 0 0 {name=M102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2330 -200 2330 -150 {lab=ar}
N 2330 -150 2330 -100 {lab=ar}
N 2370 -170 2370 -150 {lab=arm}
N 2370 -150 2370 -130 {lab=arm}
C {lab_pin.sym} 2330 -150 0 0 {name=l316 lab=ar}
C {lab_pin.sym} 2370 -150 0 1 {name=l317 lab=arm}
C {lab_pin.sym} 2370 -230 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 2370 -200 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2370 -100 0 1 {name=l320 lab=VSS}
C {lab_pin.sym} 2370 -70 0 1 {name=l321 lab=VSS}
C {capa.sym} 350 -650 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 350 -680 0 1 {name=l295 lab=ck}
C {lab_pin.sym} 350 -620 0 1 {name=l296 lab=VSS}
T {wire estimate,
ck 10 um} 270 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -110 0 1 {name=l297 lab=cp2}
C {lab_pin.sym} 800 120 0 1 {name=l298 lab=cn0}
C {lab_pin.sym} 180 590 0 1 {name=l299 lab=rn1}
C {lab_pin.sym} 730 490 0 1 {name=l300 lab=xp1}
C {lab_pin.sym} 650 700 0 1 {name=l301 lab=xn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=M105 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 430 1120 430 {lab=sel_b}
C {lab_pin.sym} 1000 400 0 0 {name=l322 lab=en}
C {lab_pin.sym} 1040 370 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 1040 400 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=M106 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 620 0 0 {name=l325 lab=en}
C {lab_pin.sym} 1120 620 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 1120 650 0 1 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 400 0 0 {name=M108 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -60 430 20 430 {lab=rl_b}
C {lab_pin.sym} -100 400 0 0 {name=l328 lab=enr}
C {lab_pin.sym} -60 370 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} -60 400 0 1 {name=l330 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 740 0 0 {name=M107 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 740 0 0 {name=l331 lab=enr}
C {lab_pin.sym} 100 740 0 1 {name=l332 lab=VSS}
C {lab_pin.sym} 100 770 0 1 {name=l333 lab=VSS}
T {TIME-OUT} 2600 -400 0 0 0.4 0.4 {}
T {tc is precharged while SEL is low and drained by
half the DCDL's IFIX leg (1u/1u, 3.5 uA) while SEL
is high. Otherwise the leg is steered to VDD, so
IFIX sees no switching. M127 gate oxide 3.3u x 3.3u
puts the time-out near 30 ns: 26 to 33 ns over
the corners, where a MIM cap gave 24 to 42 ns} 2560 -380 0 0 0.15 0.15 {}
T {threshold P 0.6u N 0.3u:
tc falls slowly, so
small devices} 2860 -300 0 0 0.15 0.15 {}
T {TIMEOUT latch: set by the time-out,
cleared by the next REFG. NOR P 0.6u
N 0.3u, output P 1u N 0.5u to the logic} 3080 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M112 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M113 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -40 0 0 {name=M111 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -100 0 0 {name=M126 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 -70 2720 -70 {lab=tm}
C {lab_pin.sym} 2600 -100 0 0 {name=l389 lab=SELB}
C {lab_pin.sym} 2640 -130 0 1 {name=l390 lab=VDD}
C {lab_pin.sym} 2640 -100 0 1 {name=l391 lab=VSS}
N 2720 -170 2720 -150 {lab=tc}
N 2720 -150 2720 -130 {lab=tc}
C {lab_pin.sym} 2720 -150 0 1 {name=l388 lab=tc}
C {lab_pin.sym} 2680 -200 0 0 {name=l339 lab=SEL}
C {lab_pin.sym} 2680 -100 0 0 {name=l340 lab=SEL}
C {lab_pin.sym} 2680 -40 0 0 {name=l341 lab=IFIX}
C {lab_pin.sym} 2720 -230 0 1 {name=l342 lab=VDD}
C {lab_pin.sym} 2720 -200 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 2720 -100 0 1 {name=l344 lab=VSS}
C {lab_pin.sym} 2720 -70 0 1 {name=l345 lab=tm}
C {lab_pin.sym} 2720 -40 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 2720 -10 0 1 {name=l347 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -100 0 0 {name=M127 l=3.3u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -100 0 0 {name=l348 lab=tc}
C {lab_pin.sym} 2800 -130 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 2800 -100 0 1 {name=l392 lab=VSS}
C {lab_pin.sym} 2800 -70 0 1 {name=l393 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=M114 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=M115 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 -200 2880 -150 {lab=tc}
N 2880 -150 2880 -100 {lab=tc}
N 2920 -170 2920 -150 {lab=ti}
N 2920 -150 2920 -130 {lab=ti}
C {lab_pin.sym} 2880 -150 0 0 {name=l350 lab=tc}
C {lab_pin.sym} 2920 -150 0 1 {name=l351 lab=ti}
C {lab_pin.sym} 2920 -230 0 1 {name=l352 lab=VDD}
C {lab_pin.sym} 2920 -200 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2920 -100 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 2920 -70 0 1 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -200 0 0 {name=M116 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -140 0 0 {name=M117 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -50 0 0 {name=M118 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -50 0 0 {name=M119 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 -110 3120 -80 {lab=q}
N 3120 -80 3200 -80 {lab=q}
C {lab_pin.sym} 3080 -200 0 0 {name=l356 lab=REFG}
C {lab_pin.sym} 3080 -140 0 0 {name=l357 lab=qb}
C {lab_pin.sym} 3080 -50 0 0 {name=l358 lab=REFG}
C {lab_pin.sym} 3160 -50 0 0 {name=l359 lab=qb}
C {lab_pin.sym} 3120 -170 0 1 {name=l360 lab=qp}
C {lab_pin.sym} 3200 -80 0 1 {name=l361 lab=q}
C {lab_pin.sym} 3120 -230 0 1 {name=l362 lab=VDD}
C {lab_pin.sym} 3120 -200 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 3120 -140 0 1 {name=l364 lab=VDD}
C {lab_pin.sym} 3120 -50 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 3120 -20 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 3200 -50 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 3200 -20 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -200 0 0 {name=M120 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -140 0 0 {name=M121 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 -50 0 0 {name=M122 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 -50 0 0 {name=M123 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3370 -110 3370 -80 {lab=qb}
N 3370 -80 3450 -80 {lab=qb}
C {lab_pin.sym} 3330 -200 0 0 {name=l369 lab=ti}
C {lab_pin.sym} 3330 -140 0 0 {name=l370 lab=q}
C {lab_pin.sym} 3330 -50 0 0 {name=l371 lab=ti}
C {lab_pin.sym} 3410 -50 0 0 {name=l372 lab=q}
C {lab_pin.sym} 3370 -170 0 1 {name=l373 lab=qbp}
C {lab_pin.sym} 3450 -80 0 1 {name=l374 lab=qb}
C {lab_pin.sym} 3370 -230 0 1 {name=l375 lab=VDD}
C {lab_pin.sym} 3370 -200 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 3370 -140 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 3370 -50 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 3370 -20 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 3450 -50 0 1 {name=l380 lab=VSS}
C {lab_pin.sym} 3450 -20 0 1 {name=l381 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=M124 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=M125 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3580 -200 3580 -150 {lab=qb}
N 3580 -150 3580 -100 {lab=qb}
N 3620 -170 3620 -150 {lab=TIMEOUT}
N 3620 -150 3620 -130 {lab=TIMEOUT}
C {lab_pin.sym} 3580 -150 0 0 {name=l382 lab=qb}
C {lab_pin.sym} 3620 -150 0 1 {name=l383 lab=TIMEOUT}
C {lab_pin.sym} 3620 -230 0 1 {name=l384 lab=VDD}
C {lab_pin.sym} 3620 -200 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 3620 -100 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 3620 -70 0 1 {name=l387 lab=VSS}
T {REALIGN AFTER A MISS} 2600 160 0 0 0.4 0.4 {}
T {lost: set when the window closes without REFG (timer
or time-out), cleared by the next REFG. Set stack N 0.6u
with x at 0.3u to keep the fire node light, reset P 0.3u,
keeper L 0.8u so both overwrite it} 2600 220 0 0 0.15 0.15 {}
T {enr is en, and while lost also t1. A missed window holds
the ring, so the next REF can come well ahead of the ring's
own edge. It now counts only if it rises after t1, past that
edge, and otherwise the ring waits for the following REF.
OAI 0.6u, t1 inputs N 0.3u P 0.6u to keep t1 light,
inverter P 1.2u N 0.6u for 2.1 um of the REF-low latch} 3260 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=M135 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=M132 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 560 0 0 {name=M133 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 620 0 0 {name=M134 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 430 2720 450 {lab=lost_b}
N 2720 450 2720 470 {lab=lost_b}
C {lab_pin.sym} 2680 400 0 0 {name=l409 lab=x}
C {lab_pin.sym} 2680 500 0 0 {name=l410 lab=winen}
C {lab_pin.sym} 2680 560 0 0 {name=l411 lab=closed}
C {lab_pin.sym} 2680 620 0 0 {name=l412 lab=x}
C {lab_pin.sym} 2720 370 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 2720 400 0 1 {name=l414 lab=VDD}
C {lab_pin.sym} 2720 450 0 1 {name=l415 lab=lost_b}
C {lab_pin.sym} 2720 500 0 1 {name=l416 lab=VSS}
C {lab_pin.sym} 2720 530 0 1 {name=l417 lab=ln1}
C {lab_pin.sym} 2720 560 0 1 {name=l418 lab=VSS}
C {lab_pin.sym} 2720 590 0 1 {name=l419 lab=ln2}
C {lab_pin.sym} 2720 620 0 1 {name=l420 lab=VSS}
C {lab_pin.sym} 2720 650 0 1 {name=l421 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 400 0 0 {name=M136 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 500 0 0 {name=M137 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 400 2880 450 {lab=lost_b}
N 2880 450 2880 500 {lab=lost_b}
N 2920 430 2920 450 {lab=lost}
N 2920 450 2920 470 {lab=lost}
C {lab_pin.sym} 2880 450 0 0 {name=l422 lab=lost_b}
C {lab_pin.sym} 2920 450 0 1 {name=l423 lab=lost}
C {lab_pin.sym} 2920 370 0 1 {name=l424 lab=VDD}
C {lab_pin.sym} 2920 400 0 1 {name=l425 lab=VDD}
C {lab_pin.sym} 2920 500 0 1 {name=l426 lab=VSS}
C {lab_pin.sym} 2920 530 0 1 {name=l427 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=M138 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=M139 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3080 400 3080 450 {lab=lost}
N 3080 450 3080 500 {lab=lost}
N 3120 430 3120 450 {lab=lost_b}
N 3120 450 3120 470 {lab=lost_b}
C {lab_pin.sym} 3080 450 0 0 {name=l428 lab=lost}
C {lab_pin.sym} 3120 450 0 1 {name=l429 lab=lost_b}
C {lab_pin.sym} 3120 370 0 1 {name=l430 lab=VDD}
C {lab_pin.sym} 3120 400 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 3120 500 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 3120 530 0 1 {name=l433 lab=VSS}
C {capa.sym} 3000 620 0 0 {name=C8 m=1 value=1f}
C {lab_pin.sym} 3000 590 0 1 {name=l434 lab=lost}
C {lab_pin.sym} 3000 650 0 1 {name=l435 lab=VSS}
T {wire estimate,
lost 5 um} 3020 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=M147 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 400 0 0 {name=M148 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 460 0 0 {name=M149 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 560 0 0 {name=M144 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 620 0 0 {name=M145 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 620 0 0 {name=M146 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 430 3320 490 {lab=enr_b}
N 3320 490 3420 490 {lab=enr_b}
N 3420 490 3420 530 {lab=enr_b}
N 3420 590 3500 590 {lab=en1}
C {lab_pin.sym} 3280 400 0 0 {name=l436 lab=en}
C {lab_pin.sym} 3380 400 0 0 {name=l437 lab=t1}
C {lab_pin.sym} 3380 460 0 0 {name=l438 lab=lost_b}
C {lab_pin.sym} 3380 560 0 0 {name=l439 lab=en}
C {lab_pin.sym} 3380 620 0 0 {name=l440 lab=t1}
C {lab_pin.sym} 3460 620 0 0 {name=l441 lab=lost_b}
C {lab_pin.sym} 3320 370 0 1 {name=l442 lab=VDD}
C {lab_pin.sym} 3320 400 0 1 {name=l443 lab=VDD}
C {lab_pin.sym} 3420 370 0 1 {name=l444 lab=VDD}
C {lab_pin.sym} 3420 400 0 1 {name=l445 lab=VDD}
C {lab_pin.sym} 3420 430 0 1 {name=l446 lab=ep}
C {lab_pin.sym} 3420 460 0 1 {name=l447 lab=VDD}
C {lab_pin.sym} 3320 490 0 0 {name=l448 lab=enr_b}
C {lab_pin.sym} 3420 560 0 1 {name=l449 lab=VSS}
C {lab_pin.sym} 3500 590 0 1 {name=l450 lab=en1}
C {lab_pin.sym} 3420 620 0 1 {name=l451 lab=VSS}
C {lab_pin.sym} 3420 650 0 1 {name=l452 lab=VSS}
C {lab_pin.sym} 3500 620 0 1 {name=l453 lab=VSS}
C {lab_pin.sym} 3500 650 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 400 0 0 {name=M150 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 500 0 0 {name=M151 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3630 400 3630 450 {lab=enr_b}
N 3630 450 3630 500 {lab=enr_b}
N 3670 430 3670 450 {lab=enr}
N 3670 450 3670 470 {lab=enr}
C {lab_pin.sym} 3630 450 0 0 {name=l455 lab=enr_b}
C {lab_pin.sym} 3670 450 0 1 {name=l456 lab=enr}
C {lab_pin.sym} 3670 370 0 1 {name=l457 lab=VDD}
C {lab_pin.sym} 3670 400 0 1 {name=l458 lab=VDD}
C {lab_pin.sym} 3670 500 0 1 {name=l459 lab=VSS}
C {lab_pin.sym} 3670 530 0 1 {name=l460 lab=VSS}
C {capa.sym} 3780 500 0 0 {name=C7 m=1 value=1f}
C {lab_pin.sym} 3780 470 0 1 {name=l461 lab=enr}
C {lab_pin.sym} 3780 530 0 1 {name=l462 lab=VSS}
T {wire estimate,
enr 5 um} 3800 490 0 0 0.15 0.15 {}
