v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up pull-up, 0.15/40 um:
about 20 nA into st} 150 -300 0 0 0.2 0.2 {}
T {start-up release, 10/1 um:
same density as M1, so st falls
below 5 mV with nb at 0.27 V} 150 200 0 0 0.2 0.2 {}
T {kick into the PMOS diode
while st is high, 0.3/0.5 um} 310 -60 0 0 0.2 0.2 {}
T {diode, 20/1 um:
weak inversion at 5 uA} 450 200 0 0 0.2 0.2 {}
T {8 units of M1: I = n Vt ln(8) / R} 650 60 0 0 0.2 0.2 {}
T {rsil, about 15 kOhm for 5 uA at typ;
its TC offsets the PTAT term} 650 190 0 0 0.2 0.2 {}
T {mirror, 4/2 um: long L
for a 1:1 copy at 0.3 V drop} 450 -330 0 0 0.2 0.2 {}
T {diode of the mirror} 650 -330 0 0 0.2 0.2 {}
T {150 fF from VDD keeps nx
quiet against supply steps} 730 -140 0 0 0.2 0.2 {}
T {IREF leg, 4:1 of the core, into the dac_starve
diode: its chain runs at four times the current for noise} 850 -330 0 0 0.2 0.2 {}
T {IFIX leg, 1:1: own output, so
IREF is the same as without it} 1050 -330 0 0 0.2 0.2 {}
T {wire estimate, about 60 um
of Metal2 to the dcdl} 1080 0 0 0 0.2 0.2 {}
N 20 -340 120 -340 {lab=VDD}
N 120 -340 140 -340 {lab=VDD}
N 140 -340 420 -340 {lab=VDD}
N 420 -340 440 -340 {lab=VDD}
N 440 -340 620 -340 {lab=VDD}
N 620 -340 640 -340 {lab=VDD}
N 640 -340 720 -340 {lab=VDD}
N 720 -340 820 -340 {lab=VDD}
N 820 -340 840 -340 {lab=VDD}
N 840 -340 1020 -340 {lab=VDD}
N 1020 -340 1040 -340 {lab=VDD}
N 20 340 120 340 {lab=VSS}
N 120 340 140 340 {lab=VSS}
N 140 340 280 340 {lab=VSS}
N 280 340 300 340 {lab=VSS}
N 300 340 420 340 {lab=VSS}
N 420 340 440 340 {lab=VSS}
N 440 340 620 340 {lab=VSS}
N 620 340 640 340 {lab=VSS}
N 640 340 1060 340 {lab=VSS}
N 120 -290 120 -340 {lab=VDD}
N 120 -260 140 -260 {lab=VDD}
N 140 -260 140 -340 {lab=VDD}
N 60 -260 80 -260 {lab=VSS}
N 120 -230 120 0 {lab=st}
N 120 0 120 230 {lab=st}
N 120 0 240 0 {lab=st}
N 120 290 120 340 {lab=VSS}
N 120 260 140 260 {lab=VSS}
N 140 260 140 340 {lab=VSS}
N 80 260 80 150 {lab=nb}
N 80 150 420 150 {lab=nb}
N 280 -30 280 -180 {lab=nx}
N 280 30 280 340 {lab=VSS}
N 280 0 300 0 {lab=VSS}
N 300 0 300 340 {lab=VSS}
N 420 -290 420 -340 {lab=VDD}
N 420 -260 440 -260 {lab=VDD}
N 440 -260 440 -340 {lab=VDD}
N 380 -260 380 -180 {lab=nx}
N 420 -230 420 100 {lab=nb}
N 420 100 420 150 {lab=nb}
N 420 150 420 200 {lab=nb}
N 420 200 420 230 {lab=nb}
N 380 260 380 200 {lab=nb}
N 380 200 420 200 {lab=nb}
N 420 290 420 340 {lab=VSS}
N 420 260 440 260 {lab=VSS}
N 440 260 440 340 {lab=VSS}
N 420 100 580 100 {lab=nb}
N 280 -180 380 -180 {lab=nx}
N 380 -180 580 -180 {lab=nx}
N 580 -180 620 -180 {lab=nx}
N 620 -180 720 -180 {lab=nx}
N 720 -180 780 -180 {lab=nx}
N 780 -180 980 -180 {lab=nx}
N 620 -290 620 -340 {lab=VDD}
N 620 -260 640 -260 {lab=VDD}
N 640 -260 640 -340 {lab=VDD}
N 580 -260 580 -180 {lab=nx}
N 620 -230 620 -180 {lab=nx}
N 620 -180 620 70 {lab=nx}
N 620 130 620 170 {lab=ns}
N 620 230 620 340 {lab=VSS}
N 620 100 640 100 {lab=VSS}
N 640 100 640 340 {lab=VSS}
N 720 -260 720 -340 {lab=VDD}
N 720 -200 720 -180 {lab=nx}
N 820 -290 820 -340 {lab=VDD}
N 820 -260 840 -260 {lab=VDD}
N 840 -260 840 -340 {lab=VDD}
N 780 -260 780 -180 {lab=nx}
N 820 -230 820 -100 {lab=IREF}
N 820 -100 900 -100 {lab=IREF}
N 1020 -290 1020 -340 {lab=VDD}
N 1020 -260 1040 -260 {lab=VDD}
N 1040 -260 1040 -340 {lab=VDD}
N 980 -260 980 -180 {lab=nx}
N 1020 -230 1020 -60 {lab=IFIX}
N 1020 -60 1060 -60 {lab=IFIX}
N 1060 -60 1100 -60 {lab=IFIX}
N 1060 0 1060 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=M6 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -260 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 l=1u w=20u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 620 200 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rsil body=VSS spiceprefix=X b=20 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 -230 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=M5 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 900 -100 0 0 {name=p1 lab=IREF}
C {opin.sym} 1100 -60 0 0 {name=p2 lab=IFIX}
C {capa.sym} 1060 -30 0 0 {name=Cw1 m=1 value=10f}
C {iopin.sym} 20 -340 0 1 {name=p3 lab=VDD}
C {iopin.sym} 20 340 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=st}
C {lab_pin.sym} 420 100 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 720 -180 0 0 {name=l4 lab=nx}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=ns}
