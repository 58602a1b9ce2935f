v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.5 um of gate, about 3 fF
on CLK_OUT} 160 -230 0 0 0.2 0.2 {}
T {taper 3} 380 -230 0 0 0.2 0.2 {}
T {taper 3} 580 -230 0 0 0.2 0.2 {}
T {40 um of gate, about 80 fF: fan-out 2.5
into 200 fF of tile clock load} 780 -230 0 0 0.2 0.2 {}
T {wire estimate, 20 um of Metal2
to the three fingers of the last stage} 720 160 0 0 0.2 0.2 {}
T {Wp/Wn 2 in every stage
for equal rise and fall} 160 180 0 0 0.2 0.2 {}
N 100 -130 860 -130 {lab=VDD}
N 100 130 860 130 {lab=VSS}
N 220 -130 220 -90 {lab=VDD}
N 420 -130 420 -90 {lab=VDD}
N 620 -130 620 -90 {lab=VDD}
N 820 -130 820 -90 {lab=VDD}
N 220 90 220 130 {lab=VSS}
N 420 90 420 130 {lab=VSS}
N 620 90 620 130 {lab=VSS}
N 820 90 820 130 {lab=VSS}
N 60 0 160 0 {lab=IN}
N 160 -60 160 0 {lab=IN}
N 160 0 160 60 {lab=IN}
N 160 -60 180 -60 {lab=IN}
N 160 60 180 60 {lab=IN}
N 220 -30 220 0 {lab=o1}
N 220 0 220 30 {lab=o1}
N 220 0 360 0 {lab=o1}
N 360 -60 360 0 {lab=o1}
N 360 0 360 60 {lab=o1}
N 360 -60 380 -60 {lab=o1}
N 360 60 380 60 {lab=o1}
N 420 -30 420 0 {lab=o2}
N 420 0 420 30 {lab=o2}
N 420 0 560 0 {lab=o2}
N 560 -60 560 0 {lab=o2}
N 560 0 560 60 {lab=o2}
N 560 -60 580 -60 {lab=o2}
N 560 60 580 60 {lab=o2}
N 620 -30 620 0 {lab=o3}
N 620 0 620 30 {lab=o3}
N 620 0 760 0 {lab=o3}
N 700 0 700 20 {lab=o3}
N 700 80 700 130 {lab=VSS}
N 760 -60 760 0 {lab=o3}
N 760 0 760 60 {lab=o3}
N 760 -60 780 -60 {lab=o3}
N 760 60 780 60 {lab=o3}
N 820 -30 820 0 {lab=OUT}
N 820 0 820 30 {lab=OUT}
N 820 0 940 0 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M5 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M6 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M7 l=0.13u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M8 l=0.13u w=13.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=o2}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=o3}
C {capa.sym} 700 50 0 0 {name=Cw1 m=1 value=4f}
C {ipin.sym} 60 0 0 0 {name=p1 lab=IN}
C {opin.sym} 940 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} 100 -130 0 1 {name=p3 lab=VDD}
C {iopin.sym} 100 130 0 1 {name=p4 lab=VSS}
