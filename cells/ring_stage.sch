v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starve, L 0.5u for low flicker noise.
W 32u: with 16u the whole core at slow
stopped at 608 MHz in band 31, 661 MHz now} 260 -160 0 0 0.2 0.2 {}
T {switch, minimum L: at 0.26u the slow
ring topped out near 590 MHz} 260 -60 0 0 0.2 0.2 {}
T {Wp/Wn 2 for equal rise and fall
at the same starve current} 260 40 0 0 0.2 0.2 {}
T {starve, half the PMOS width for the
same current at higher mobility} 260 130 0 0 0.2 0.2 {}
T {wire estimate, 15 um of Metal2
to the next stage} 500 60 0 0 0.2 0.2 {}
N 100 -200 500 -200 {lab=VDD}
N 220 -200 220 -150 {lab=VDD}
N 220 -90 220 -80 {lab=sp}
N 220 -80 220 -70 {lab=sp}
N 220 -10 220 10 {lab=OUT}
N 220 10 220 30 {lab=OUT}
N 220 90 220 100 {lab=sn}
N 220 100 220 110 {lab=sn}
N 220 170 220 210 {lab=VSS}
N 100 210 500 210 {lab=VSS}
N 60 -120 180 -120 {lab=VBP}
N 60 140 180 140 {lab=VBN}
N 60 10 140 10 {lab=IN}
N 140 -40 140 10 {lab=IN}
N 140 10 140 60 {lab=IN}
N 140 -40 180 -40 {lab=IN}
N 140 60 180 60 {lab=IN}
N 220 10 460 10 {lab=OUT}
N 460 10 620 10 {lab=OUT}
N 460 10 460 50 {lab=OUT}
N 460 110 460 210 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 460 80 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l4 lab=VSS}
C {ipin.sym} 60 10 0 0 {name=p1 lab=IN}
C {opin.sym} 620 10 0 0 {name=p2 lab=OUT}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=VBP}
C {ipin.sym} 60 140 0 0 {name=p4 lab=VBN}
C {iopin.sym} 100 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} 100 210 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 220 100 0 1 {name=l6 lab=sn}
