v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak inversion, so I = n Vt ln(8) / R and the rsil TC cancels PTAT} 230 -265 0 0 0.2 0.2 {}
T {8 units of M1} 230 -115 0 0 0.2 0.2 {}
T {about 15 kOhm for 5 uA at typ} 230 35 0 0 0.2 0.2 {}
T {long L for a 1:1 mirror} 230 185 0 0 0.2 0.2 {}
T {mirror} 230 335 0 0 0.2 0.2 {}
T {output copy into the DAC reference diode} 230 485 0 0 0.2 0.2 {}
T {start-up pull-up, about 20 nA} 690 -265 0 0 0.2 0.2 {}
T {turns the start-up off once nb is up, strong even at ss cold} 690 -115 0 0 0.2 0.2 {}
T {start-up kick into the PMOS diode} 690 35 0 0 0.2 0.2 {}
T {decoupling, keeps the mirror gate quiet} 690 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l1 lab=nb}
C {lab_pin.sym} 160 -240 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 200 -210 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -240 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -90 0 0 {name=M2 l=1u w=20u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -120 0 0 {name=l5 lab=nx}
C {lab_pin.sym} 160 -90 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 200 -60 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 200 -90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rsil.sym} 180 60 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rsil body=VSS spiceprefix=X b=20 m=1}
C {lab_pin.sym} 180 30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 180 90 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 210 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 180 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 200 240 0 0 {name=l12 lab=nx}
C {lab_pin.sym} 160 210 0 0 {name=l13 lab=nx}
C {lab_pin.sym} 200 210 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 360 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 200 390 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 160 360 0 0 {name=l17 lab=nx}
C {lab_pin.sym} 200 360 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 510 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 200 540 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} 160 510 0 0 {name=l21 lab=nx}
C {lab_pin.sym} 200 510 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=M6 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 660 -210 0 0 {name=l24 lab=st}
C {lab_pin.sym} 620 -240 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 660 -240 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -90 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l27 lab=st}
C {lab_pin.sym} 620 -90 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 660 -60 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 660 -90 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l31 lab=nx}
C {lab_pin.sym} 620 60 0 0 {name=l32 lab=st}
C {lab_pin.sym} 660 90 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 660 60 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 210 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 640 180 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 640 240 0 0 {name=l36 lab=nx}
C {opin.sym} -200 -200 0 0 {name=p1 lab=IREF}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=VDD}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=VSS}
