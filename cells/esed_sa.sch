v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer, low threshold: CK is a slow starved edge} 290 -260 0 0 0.2 0.2 {}
T {clock buffer, weak side (reset only)} 290 -120 0 0 0.2 0.2 {}
T {clock buffer, weak side (reset only)} 290 20 0 0 0.2 0.2 {}
T {clock buffer, sharp rising cki for the tail} 290 160 0 0 0.2 0.2 {}
T {reference, weak and long: sets vref near 0.7 V (8 uA)} 290 300 0 0 0.2 0.2 {}
T {reference, strong side of the self-biased inverter} 290 440 0 0 0.2 0.2 {}
T {tail} 290 580 0 0 0.2 0.2 {}
T {input, D side} 630 -260 0 0 0.2 0.2 {}
T {input, reference side; always conducts, so the latch always resolves} 630 -120 0 0 0.2 0.2 {}
T {latch} 630 20 0 0 0.2 0.2 {}
T {latch} 630 160 0 0 0.2 0.2 {}
T {latch} 630 300 0 0 0.2 0.2 {}
T {latch} 630 440 0 0 0.2 0.2 {}
T {reset} 630 580 0 0 0.2 0.2 {}
T {reset} 970 -260 0 0 0.2 0.2 {}
T {reset of the inner node} 970 -120 0 0 0.2 0.2 {}
T {reset of the inner node} 970 20 0 0 0.2 0.2 {}
T {set: outa low (D high) gives DEC high} 970 160 0 0 0.2 0.2 {}
T {nand latch} 970 300 0 0 0.2 0.2 {}
T {nand latch} 970 440 0 0 0.2 0.2 {}
T {nand latch} 970 580 0 0 0.2 0.2 {}
T {reset side; same load on outa and outb} 1310 -260 0 0 0.2 0.2 {}
T {nand latch} 1310 -120 0 0 0.2 0.2 {}
T {nand latch} 1310 20 0 0 0.2 0.2 {}
T {nand latch} 1310 160 0 0 0.2 0.2 {}
T {about 100 fF, holds vref against the kick of each decision} 1650 -260 0 0 0.2 0.2 {}
T {wire estimate, latch node to nand} 1650 -120 0 0 0.2 0.2 {}
T {wire estimate, matches Cw1} 1650 20 0 0 0.2 0.2 {}
T {wire estimate, tail and reset gates} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=MB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 0 {name=MB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=MR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 460 0 0 {name=MR2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 600 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -240 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 40 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 180 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 460 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1540 -240 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 1540 -100 0 0 {name=Cw1 m=1 value=1f}
C {capa.sym} 1540 40 0 0 {name=Cw2 m=1 value=1f}
C {capa.sym} 1540 180 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 160 -240 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 200 -270 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 200 -240 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -210 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 160 -100 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 200 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 200 -100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -70 0 1 {name=l8 lab=ckb}
C {lab_pin.sym} 160 40 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 200 10 0 1 {name=l10 lab=cki}
C {lab_pin.sym} 200 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 200 70 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 160 180 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 200 150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 200 180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 200 210 0 1 {name=l16 lab=cki}
C {lab_pin.sym} 160 320 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 200 290 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 200 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 200 350 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 160 460 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 200 460 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 200 490 0 1 {name=l24 lab=vref}
C {lab_pin.sym} 160 600 0 0 {name=l25 lab=cki}
C {lab_pin.sym} 200 570 0 1 {name=l26 lab=t}
C {lab_pin.sym} 200 600 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 200 630 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 500 -240 0 0 {name=l29 lab=D}
C {lab_pin.sym} 540 -270 0 1 {name=l30 lab=p}
C {lab_pin.sym} 540 -240 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 -210 0 1 {name=l32 lab=t}
C {lab_pin.sym} 500 -100 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 540 -130 0 1 {name=l34 lab=n}
C {lab_pin.sym} 540 -100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 -70 0 1 {name=l36 lab=t}
C {lab_pin.sym} 500 40 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 540 10 0 1 {name=l38 lab=outa}
C {lab_pin.sym} 540 40 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 70 0 1 {name=l40 lab=p}
C {lab_pin.sym} 500 180 0 0 {name=l41 lab=outa}
C {lab_pin.sym} 540 150 0 1 {name=l42 lab=outb}
C {lab_pin.sym} 540 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 540 210 0 1 {name=l44 lab=n}
C {lab_pin.sym} 500 320 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 540 290 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 540 320 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 540 350 0 1 {name=l48 lab=outa}
C {lab_pin.sym} 500 460 0 0 {name=l49 lab=outa}
C {lab_pin.sym} 540 430 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 540 460 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 540 490 0 1 {name=l52 lab=outb}
C {lab_pin.sym} 500 600 0 0 {name=l53 lab=cki}
C {lab_pin.sym} 540 570 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 540 630 0 1 {name=l56 lab=outa}
C {lab_pin.sym} 840 -240 0 0 {name=l57 lab=cki}
C {lab_pin.sym} 880 -270 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 880 -240 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 880 -210 0 1 {name=l60 lab=outb}
C {lab_pin.sym} 840 -100 0 0 {name=l61 lab=cki}
C {lab_pin.sym} 880 -130 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 880 -100 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 880 -70 0 1 {name=l64 lab=p}
C {lab_pin.sym} 840 40 0 0 {name=l65 lab=cki}
C {lab_pin.sym} 880 10 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 880 40 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 880 70 0 1 {name=l68 lab=n}
C {lab_pin.sym} 840 180 0 0 {name=l69 lab=outa}
C {lab_pin.sym} 880 150 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 880 180 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 880 210 0 1 {name=l72 lab=DEC}
C {lab_pin.sym} 840 320 0 0 {name=l73 lab=decb}
C {lab_pin.sym} 880 290 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 880 320 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 880 350 0 1 {name=l76 lab=DEC}
C {lab_pin.sym} 840 460 0 0 {name=l77 lab=outa}
C {lab_pin.sym} 880 430 0 1 {name=l78 lab=DEC}
C {lab_pin.sym} 880 460 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 880 490 0 1 {name=l80 lab=s1}
C {lab_pin.sym} 840 600 0 0 {name=l81 lab=decb}
C {lab_pin.sym} 880 570 0 1 {name=l82 lab=s1}
C {lab_pin.sym} 880 600 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 880 630 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1180 -240 0 0 {name=l85 lab=outb}
C {lab_pin.sym} 1220 -270 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1220 -240 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1220 -210 0 1 {name=l88 lab=decb}
C {lab_pin.sym} 1180 -100 0 0 {name=l89 lab=DEC}
C {lab_pin.sym} 1220 -130 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l92 lab=decb}
C {lab_pin.sym} 1180 40 0 0 {name=l93 lab=outb}
C {lab_pin.sym} 1220 10 0 1 {name=l94 lab=decb}
C {lab_pin.sym} 1220 40 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 70 0 1 {name=l96 lab=s2}
C {lab_pin.sym} 1180 180 0 0 {name=l97 lab=DEC}
C {lab_pin.sym} 1220 150 0 1 {name=l98 lab=s2}
C {lab_pin.sym} 1220 180 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 210 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1540 -270 0 1 {name=l101 lab=vref}
C {lab_pin.sym} 1540 -210 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1540 -130 0 1 {name=l103 lab=outa}
C {lab_pin.sym} 1540 -70 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1540 10 0 1 {name=l105 lab=outb}
C {lab_pin.sym} 1540 70 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1540 150 0 1 {name=l107 lab=cki}
C {lab_pin.sym} 1540 210 0 1 {name=l108 lab=VSS}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=CK}
C {ipin.sym} 40 -390 0 0 {name=p2 lab=D}
C {opin.sym} 120 -360 0 0 {name=p3 lab=DEC}
C {iopin.sym} 40 -330 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=VSS}
