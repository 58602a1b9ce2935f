v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING LEG} -60 -260 0 0 0.4 0.4 {}
T {starve P 72u/0.5u and N 36u/0.5u, 2.25x
ring_stage: the three-high stack then
matches a loaded ring stage within 15%} 60 -200 0 0 0.15 0.15 {}
T {switches 6u and 3u as ring_stage, so
CLK_OUT sees one stage's input load} 60 -100 0 0 0.15 0.15 {}
T {enables P 8u N 4u next to OUT,
so an idle input never shares
charge with OUT} 60 -20 0 0 0.15 0.15 {}
T {REFG LEG} 240 -260 0 0 0.4 0.4 {}
T {starved pull-up P 32u/0.5u with
switch and enable 4u: only holds MX
high while the ring waits for REF} 360 -200 0 0 0.15 0.15 {}
T {unstarved pull-down, enable and
switch 4u: REF to MX latency sets
how far an early REF is corrected} 360 80 0 0 0.15 0.15 {}
T {wire estimate,
15 um of Metal2
to stage 1} 460 20 0 0 0.15 0.15 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=RING}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=REFG}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=SELB}
C {opin.sym} -340 -80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=VBP}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M6 l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 20 15 {lab=OUT}
N 20 15 20 30 {lab=OUT}
N 20 15 320 15 {lab=OUT}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -20 -90 0 0 {name=l2 lab=RING}
C {lab_pin.sym} -20 -30 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=SELB}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=RING}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=rp1}
C {lab_pin.sym} 20 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l11 lab=rp2}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=rn2}
C {lab_pin.sym} 20 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=rn1}
C {lab_pin.sym} 20 180 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M7 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -90 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -30 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 0 320 15 {lab=OUT}
N 320 15 320 30 {lab=OUT}
N 320 15 420 15 {lab=OUT}
C {capa.sym} 420 45 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 420 75 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 15 0 1 {name=l20 lab=OUT}
C {lab_pin.sym} 280 -150 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 280 -90 0 0 {name=l22 lab=REFG}
C {lab_pin.sym} 280 -30 0 0 {name=l23 lab=SELB}
C {lab_pin.sym} 280 60 0 0 {name=l24 lab=SEL}
C {lab_pin.sym} 280 120 0 0 {name=l25 lab=REFG}
C {lab_pin.sym} 320 -180 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 320 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -120 0 1 {name=l28 lab=gp1}
C {lab_pin.sym} 320 -90 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l30 lab=gp2}
C {lab_pin.sym} 320 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 60 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l33 lab=gn2}
C {lab_pin.sym} 320 120 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l35 lab=VSS}
