v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P 0.6u N 0.3u: 0.9 um of
gate on CLK_OUT, under
1 fF of its 15 fF} -60 -140 0 0 0.15 0.15 {}
T {clear: CLK high with WIN low,
which first happens at E2 because
WIN falls 0.1 T after the injected
CLK_OUT edge. Series P 1.2u, N 0.3u} 140 -140 0 0 0.15 0.15 {}
T {SR latch set by INJ. Series P 1.2u,
N 0.6u: two gates from INJ to PULSE,
three from the clear} 390 -140 0 0 0.15 0.15 {}
T {PULSE: AOI of qb and CLK with WIN low, so E2 ends
it in one gate. N 2u, P 2u on qb and winb: dac_dist
inputs and wire, about 8 fF. CLK P 0.3u, only a
parallel pull-up: CLK_OUT sees 2.9 um in all} 890 -160 0 0 0.15 0.15 {}
T {P 0.6u N 0.3u: winb
drives two gates} 1290 -140 0 0 0.15 0.15 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=INJ}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=WIN}
C {opin.sym} -340 -10 0 0 {name=p4 lab=PULSE}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -20 50 {lab=CLK}
N -20 50 -20 100 {lab=CLK}
N 20 30 20 50 {lab=ckb}
N 20 50 20 70 {lab=ckb}
C {lab_pin.sym} -20 50 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 190 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 190 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 90 220 160 {lab=clr}
N 220 160 300 160 {lab=clr}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=WIN}
C {lab_pin.sym} 180 190 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 260 190 0 0 {name=l10 lab=WIN}
C {lab_pin.sym} 300 160 0 1 {name=l11 lab=clr}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=cp}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 190 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 300 190 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 300 220 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 60 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 190 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 190 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 90 470 160 {lab=q}
N 470 160 550 160 {lab=q}
C {lab_pin.sym} 430 0 0 0 {name=l20 lab=clr}
C {lab_pin.sym} 430 60 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 430 190 0 0 {name=l22 lab=clr}
C {lab_pin.sym} 510 190 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 550 160 0 1 {name=l24 lab=q}
C {lab_pin.sym} 470 30 0 1 {name=l25 lab=qp}
C {lab_pin.sym} 470 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 470 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 470 60 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 470 190 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 470 220 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 550 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 550 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 190 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 190 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 90 720 160 {lab=qb}
N 720 160 800 160 {lab=qb}
C {lab_pin.sym} 680 0 0 0 {name=l33 lab=q}
C {lab_pin.sym} 680 60 0 0 {name=l34 lab=INJ}
C {lab_pin.sym} 680 190 0 0 {name=l35 lab=q}
C {lab_pin.sym} 760 190 0 0 {name=l36 lab=INJ}
C {lab_pin.sym} 800 160 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 720 30 0 1 {name=l38 lab=sp}
C {lab_pin.sym} 720 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 720 60 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 720 190 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 800 190 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 60 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 60 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 160 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 220 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 160 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 30 1050 30 {lab=pp}
N 970 90 1050 90 {lab=PULSE}
N 970 90 970 130 {lab=PULSE}
N 970 130 1050 130 {lab=PULSE}
C {lab_pin.sym} 930 0 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 930 60 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} 1010 60 0 0 {name=l54 lab=winb}
C {lab_pin.sym} 930 160 0 0 {name=l55 lab=CLK}
C {lab_pin.sym} 930 220 0 0 {name=l56 lab=winb}
C {lab_pin.sym} 1010 160 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1050 90 0 1 {name=l58 lab=PULSE}
C {lab_pin.sym} 1050 30 0 1 {name=l59 lab=pp}
C {lab_pin.sym} 970 190 0 1 {name=l60 lab=pn}
C {lab_pin.sym} 970 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 970 0 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 970 60 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1050 60 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 970 160 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 970 220 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 970 250 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1050 160 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1050 190 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 0 1280 50 {lab=WIN}
N 1280 50 1280 100 {lab=WIN}
N 1320 30 1320 50 {lab=winb}
N 1320 50 1320 70 {lab=winb}
C {lab_pin.sym} 1280 50 0 0 {name=l70 lab=WIN}
C {lab_pin.sym} 1320 50 0 1 {name=l71 lab=winb}
C {lab_pin.sym} 1320 -30 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1320 100 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1320 130 0 1 {name=l75 lab=VSS}
