v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input, 1/2 um: about 5 fF on CLK_OUT, strong
enough that CLKX rises before WIN falls
in the distortion mode} 20 100 0 0 0.2 0.2 {}
T {inverting branch, 1/2 um} 340 -290 0 0 0.2 0.2 {}
T {always-on pass gate, 1/2 um:
same widths as M3 and M4, so a
and b reach the mux together} 340 260 0 0 0.2 0.2 {}
T {mux, 1/2 um in both branches:
either edge sees the same gate} 430 -330 0 0 0.2 0.2 {}
T {wire estimate} 650 70 0 0 0.2 0.2 {}
T {wire estimate} 170 70 0 0 0.2 0.2 {}
T {output, 2/4 um: strong, so the
flops' state barely moves the CLKX edge} 720 100 0 0 0.2 0.2 {}
T {mode inverters, 0.5/1 um: static,
they settle between windows; en is
EN_DIST inverted, because the buffer
turns CLK over once more} 160 530 0 0 0.2 0.2 {}
T {buffer, 4/8 um. The branches load n1 unequally in the
two modes, and through the input inverter's gate-drain
charge that ran the ring 0.19% slower with EN_DIST high
(slow, 1664.4 against 1667.5 ps). Behind the buffer both
modes agree within 0.15 ps, and a load this heavy on n0
keeps the ring within 0.06% of its speed in the old
frequency mode, where the code table was taken} 20 620 0 0 0.2 0.2 {}
N 20 0 80 0 {lab=CLK}
N 80 -60 80 0 {lab=CLK}
N 80 0 80 60 {lab=CLK}
N 120 -30 120 0 {lab=n0}
N 120 0 120 30 {lab=n0}
N 120 0 200 0 {lab=n0}
N 40 220 80 220 {lab=n0}
N 80 170 80 220 {lab=n0}
N 80 220 80 270 {lab=n0}
N 120 200 120 220 {lab=n1}
N 120 220 120 240 {lab=n1}
N 120 220 200 220 {lab=n1}
N 120 170 140 170 {lab=VDD}
N 120 270 140 270 {lab=VSS}
N 120 -60 140 -60 {lab=VDD}
N 120 60 140 60 {lab=VSS}
N 240 0 240 -160 {lab=n1}
N 240 0 240 160 {lab=n1}
N 240 -160 280 -160 {lab=n1}
N 280 -210 280 -160 {lab=n1}
N 280 -160 280 -110 {lab=n1}
N 320 -180 320 -160 {lab=a}
N 320 -160 320 -140 {lab=a}
N 320 -160 440 -160 {lab=a}
N 320 -210 340 -210 {lab=VDD}
N 320 -110 340 -110 {lab=VSS}
N 240 160 320 160 {lab=n1}
N 320 140 320 160 {lab=n1}
N 320 160 320 180 {lab=n1}
N 320 80 380 80 {lab=b}
N 320 240 380 240 {lab=b}
N 380 80 380 160 {lab=b}
N 380 160 380 240 {lab=b}
N 380 160 440 160 {lab=b}
N 260 110 280 110 {lab=VDD}
N 260 210 280 210 {lab=VSS}
N 320 110 340 110 {lab=VSS}
N 320 210 340 210 {lab=VDD}
N 440 -160 520 -160 {lab=a}
N 520 -170 520 -160 {lab=a}
N 520 -160 520 -150 {lab=a}
N 520 -230 600 -230 {lab=m}
N 520 -90 600 -90 {lab=m}
N 600 -230 600 -90 {lab=m}
N 600 -90 600 0 {lab=m}
N 600 0 600 90 {lab=m}
N 600 90 600 230 {lab=m}
N 440 160 520 160 {lab=b}
N 520 150 520 160 {lab=b}
N 520 160 520 170 {lab=b}
N 520 90 600 90 {lab=m}
N 520 230 600 230 {lab=m}
N 460 -200 480 -200 {lab=en}
N 460 -120 480 -120 {lab=enb}
N 460 120 480 120 {lab=enb}
N 460 200 480 200 {lab=en}
N 520 -200 540 -200 {lab=VSS}
N 520 -120 540 -120 {lab=VDD}
N 520 120 540 120 {lab=VSS}
N 520 200 540 200 {lab=VDD}
N 600 0 640 0 {lab=m}
N 640 0 700 0 {lab=m}
N 700 0 740 0 {lab=m}
N 740 -60 740 0 {lab=m}
N 740 0 740 60 {lab=m}
N 780 -30 780 0 {lab=CLKX}
N 780 0 780 30 {lab=CLKX}
N 780 0 860 0 {lab=CLKX}
N 780 -60 800 -60 {lab=VDD}
N 780 60 800 60 {lab=VSS}
N 20 430 80 430 {lab=EN_DIST}
N 80 380 80 430 {lab=EN_DIST}
N 80 430 80 480 {lab=EN_DIST}
N 120 410 120 430 {lab=en}
N 120 430 120 450 {lab=en}
N 120 430 200 430 {lab=en}
N 200 430 240 430 {lab=en}
N 240 380 240 430 {lab=en}
N 240 430 240 480 {lab=en}
N 280 410 280 430 {lab=enb}
N 280 430 280 450 {lab=enb}
N 280 430 340 430 {lab=enb}
N 120 380 140 380 {lab=VDD}
N 120 480 140 480 {lab=VSS}
N 280 380 300 380 {lab=VDD}
N 280 480 300 480 {lab=VSS}
C {ipin.sym} 20 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 20 430 0 0 {name=p2 lab=EN_DIST}
C {opin.sym} 860 0 0 0 {name=p3 lab=CLKX}
C {iopin.sym} 20 -380 0 1 {name=p4 lab=VDD}
C {iopin.sym} 20 -350 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 140 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l4 lab=VSS}
C {capa.sym} 200 30 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 200 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=n0}
C {lab_pin.sym} 240 0 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 40 220 0 0 {name=l42 lab=n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 170 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 270 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 140 170 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 140 270 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 200 220 0 1 {name=l47 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -210 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -110 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -240 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 -210 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 320 -80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 340 -110 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 440 -160 0 1 {name=l11 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 210 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 110 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 260 210 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 340 110 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 340 210 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 440 160 0 1 {name=l16 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l17 lab=en}
C {lab_pin.sym} 460 -120 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 460 120 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 460 200 0 0 {name=l20 lab=en}
C {lab_pin.sym} 540 -200 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 540 -120 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=VDD}
C {capa.sym} 640 30 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 640 60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l26 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -90 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 800 -60 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 780 90 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 380 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=ME3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 140 380 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 120 510 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 140 480 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 280 350 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 300 380 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 280 510 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 300 480 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 200 430 0 1 {name=l39 lab=en}
C {lab_pin.sym} 340 430 0 1 {name=l40 lab=enb}
