v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage, transparent while CLK
is low: 1 um PMOS in a stack of
two against one 0.5 um NMOS} 20 130 0 0 0.2 0.2 {}
T {precharge of n2, 1 um} 340 -230 0 0 0.2 0.2 {}
T {evaluate, 2 um: n2 must fall
before qb dips with D low} 250 130 0 0 0.2 0.2 {}
T {y precharge, 0.5 um: y is charged
with n2 while CLK is low, so the
charge it takes from n2 at the edge
does not follow the phase in which
D last changed} 830 100 0 0 0.2 0.2 {}
T {qb keeper, 0.3/0.3 um: holds a
high qb at VDD while CLK is low, for
the same reason} 830 -250 0 0 0.2 0.2 {}
T {output stage, 3/1.5 um, n2 above
the clocked device so z stays charged
and the qb glitch halves} 470 130 0 0 0.2 0.2 {}
T {wire estimate} 410 -30 0 0 0.2 0.2 {}
T {wire estimate} 610 -30 0 0 0.2 0.2 {}
T {output inverter, 2/4 um: clock-to-Q
must not follow the load (dcdl or
sense amplifier)} 690 -20 0 0 0.2 0.2 {}
N 20 -150 40 -150 {lab=D}
N 40 -150 80 -150 {lab=D}
N 40 -150 40 60 {lab=D}
N 40 60 80 60 {lab=D}
N 60 -60 80 -60 {lab=CLK}
N 120 -120 120 -105 {lab=x}
N 120 -105 120 -90 {lab=x}
N 120 -30 120 0 {lab=n1}
N 120 0 120 30 {lab=n1}
N 120 0 240 0 {lab=n1}
N 120 -150 140 -150 {lab=VDD}
N 120 -60 140 -60 {lab=VDD}
N 120 60 140 60 {lab=VSS}
N 240 0 240 -40 {lab=n1}
N 240 -40 280 -40 {lab=n1}
N 260 -150 280 -150 {lab=CLK}
N 260 60 280 60 {lab=CLK}
N 320 -120 320 -95 {lab=n2}
N 320 -95 320 -70 {lab=n2}
N 320 -10 320 10 {lab=y}
N 320 10 320 30 {lab=y}
N 320 -95 400 -95 {lab=n2}
N 400 -95 440 -95 {lab=n2}
N 440 -95 460 -95 {lab=n2}
N 320 -150 340 -150 {lab=VDD}
N 320 -40 340 -40 {lab=VSS}
N 320 60 340 60 {lab=VSS}
N 460 -150 460 -95 {lab=n2}
N 460 -95 460 -40 {lab=n2}
N 460 -150 480 -150 {lab=n2}
N 460 -40 480 -40 {lab=n2}
N 460 60 480 60 {lab=CLK}
N 520 -120 520 -95 {lab=qb}
N 520 -95 520 -70 {lab=qb}
N 520 -10 520 10 {lab=z}
N 520 10 520 30 {lab=z}
N 520 -95 600 -95 {lab=qb}
N 600 -95 640 -95 {lab=qb}
N 640 -95 680 -95 {lab=qb}
N 520 -150 540 -150 {lab=VDD}
N 520 -40 540 -40 {lab=VSS}
N 520 60 540 60 {lab=VSS}
N 680 -125 680 -95 {lab=qb}
N 680 -95 680 -65 {lab=qb}
N 720 -95 800 -95 {lab=Q}
N 720 -125 740 -125 {lab=VDD}
N 720 -65 740 -65 {lab=VSS}
N 900 20 920 20 {lab=VDD}
N 900 -150 920 -150 {lab=VDD}
C {ipin.sym} 20 -150 0 0 {name=p1 lab=D}
C {ipin.sym} 20 -260 0 0 {name=p2 lab=CLK}
C {opin.sym} 800 -95 0 0 {name=p3 lab=Q}
C {iopin.sym} 20 -320 0 1 {name=p4 lab=VDD}
C {iopin.sym} 20 -290 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 140 -150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 140 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 60 -60 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 120 -105 0 1 {name=l7 lab=x}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -150 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 260 60 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -150 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 340 -40 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 340 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 10 0 1 {name=l16 lab=y}
C {capa.sym} 400 -65 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 400 -35 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 440 -95 0 1 {name=l18 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 520 -180 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 540 -150 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 540 -40 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 540 60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 10 0 1 {name=l25 lab=z}
C {capa.sym} 600 -65 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 600 -35 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 640 -95 0 1 {name=l27 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -125 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -65 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -155 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 740 -125 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 720 -35 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 740 -65 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 20 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 20 0 0 {name=l32 lab=CLK}
C {lab_pin.sym} 900 -10 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 900 50 0 1 {name=l34 lab=y}
C {lab_pin.sym} 920 20 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -150 0 0 {name=l36 lab=Q}
C {lab_pin.sym} 900 -180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 900 -120 0 1 {name=l38 lab=qb}
C {lab_pin.sym} 920 -150 0 1 {name=l39 lab=VDD}
