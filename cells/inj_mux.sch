v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current starve, same L as ring_stage} 230 -265 0 0 0.2 0.2 {}
T {input switch, away from OUT} 230 -115 0 0 0.2 0.2 {}
T {enable next to OUT, so an idle input never shares charge with OUT} 230 35 0 0 0.2 0.2 {}
T {enable next to OUT} 230 185 0 0 0.2 0.2 {}
T {input switch} 230 335 0 0 0.2 0.2 {}
T {current starve, mirrors the VBN diode} 230 485 0 0 0.2 0.2 {}
T {starved hold-high while the ring waits for REF, own pair so REFG never loads RING} 690 -265 0 0 0.2 0.2 {}
T {input switch, away from OUT} 690 -115 0 0 0.2 0.2 {}
T {enable next to OUT} 690 35 0 0 0.2 0.2 {}
T {enable next to OUT, wide for a fast injected edge} 690 185 0 0 0.2 0.2 {}
T {unstarved pull-down: REF to MX latency sets how early REF leads the ring edge in lock} 690 335 0 0 0.2 0.2 {}
T {wire estimate, 15 um of Metal2 to stage 1} 690 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M1 l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -210 0 0 {name=l2 lab=rp1}
C {lab_pin.sym} 160 -240 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -90 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=rp1}
C {lab_pin.sym} 200 -60 0 0 {name=l6 lab=rp2}
C {lab_pin.sym} 160 -90 0 0 {name=l7 lab=RING}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=rp2}
C {lab_pin.sym} 200 90 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 160 60 0 0 {name=l11 lab=SEL}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 160 210 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 200 240 0 0 {name=l15 lab=rn2}
C {lab_pin.sym} 200 210 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 360 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l17 lab=rn2}
C {lab_pin.sym} 160 360 0 0 {name=l18 lab=RING}
C {lab_pin.sym} 200 390 0 0 {name=l19 lab=rn1}
C {lab_pin.sym} 200 360 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 510 0 0 {name=M6 l=0.5u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l21 lab=rn1}
C {lab_pin.sym} 160 510 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 200 540 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 200 510 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 660 -210 0 0 {name=l26 lab=gp1}
C {lab_pin.sym} 620 -240 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 660 -240 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -90 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l29 lab=gp1}
C {lab_pin.sym} 660 -60 0 0 {name=l30 lab=gp2}
C {lab_pin.sym} 620 -90 0 0 {name=l31 lab=REFG}
C {lab_pin.sym} 660 -90 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l33 lab=gp2}
C {lab_pin.sym} 660 90 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 620 60 0 0 {name=l35 lab=SELB}
C {lab_pin.sym} 660 60 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 210 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 180 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 620 210 0 0 {name=l38 lab=SEL}
C {lab_pin.sym} 660 240 0 0 {name=l39 lab=gn2}
C {lab_pin.sym} 660 210 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=gn2}
C {lab_pin.sym} 620 360 0 0 {name=l42 lab=REFG}
C {lab_pin.sym} 660 390 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 660 360 0 0 {name=l44 lab=VSS}
C {capa.sym} 640 510 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 640 480 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 640 540 0 0 {name=l46 lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=RING}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=REFG}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=SEL}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=SELB}
C {opin.sym} -200 -80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 -50 0 0 {name=p6 lab=VBP}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=VBN}
C {iopin.sym} -160 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -160 40 0 0 {name=p9 lab=VSS}
