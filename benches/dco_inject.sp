reatick injection bench: EIL, divider, pulse and distortion DAC around the DCO
.include ../spice/dco.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dac_starve.spice
.include ../build/netlist/inj_mux.spice
.include ../build/netlist/ring_stage.spice
.include ../build/netlist/outbuf.spice
.include ../build/netlist/eil.spice
.include ../build/netlist/tspc_div.spice
.include ../build/netlist/pulse_gen.spice
.include ../build/netlist/dac_dist.spice

* Codes are meant to leave the free ring 2 % to 5 % fast at the typical corner, so every window catches
* its REF edge. They need setting again whenever dac_starve changes.
.param nmul=12 band=26 fine=700
.param tring={20n/nmul}
.param nsel={nmul-1}
* GATE is toggled in the 600 MHz run and LOR in the 300 MHz run.
.param gate_at={nmul==12 ? 0 : 1u}
.param lor_at={nmul==12 ? 1u : 0}

* SUPPLY
vdd vdd 0 {vdd}

* CODES
vb4 nb4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 nb3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 nb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 nb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 nb0 0 {vdd*(floor(band/1)-2*floor(band/2))}
rb4 nb4 b4 1k
rb3 nb3 b3 1k
rb2 nb2 b2 1k
rb1 nb1 b1 1k
rb0 nb0 b0 1k
vf9 nf9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
vf8 nf8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf7 nf7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf6 nf6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf5 nf5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 nf4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 nf3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 nf2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 nf1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 nf0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
rf9 nf9 f9 1k
rf8 nf8 f8 1k
rf7 nf7 f7 1k
rf6 nf6 f6 1k
rf5 nf5 f5 1k
rf4 nf4 f4 1k
rf3 nf3 f3 1k
rf2 nf2 f2 1k
rf1 nf1 f1 1k
rf0 nf0 f0 1k
vn3 nn3 0 {vdd*(floor(nsel/8)-2*floor(nsel/16))}
vn2 nn2 0 {vdd*(floor(nsel/4)-2*floor(nsel/8))}
vn1 nn1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
vn0 nn0 0 {vdd*(floor(nsel/1)-2*floor(nsel/2))}
rn3 nn3 ns3 1k
rn2 nn2 ns2 1k
rn1 nn1 ns1 1k
rn0 nn0 ns0 1k

* DIST 12, then 0 from 60 ns and 23 from 80 ns, back to 12 at 100 ns
vd4 nd4 0 PWL(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
vd3 nd3 0 PWL(0 {vdd} 60n {vdd} 60.05n 0 100n 0 100.05n {vdd})
vd2 nd2 0 PWL(0 {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd})
vd1 nd1 0 PWL(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
vd0 nd0 0 PWL(0 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
rd4 nd4 ds4 1k
rd3 nd3 ds3 1k
rd2 nd2 ds2 1k
rd1 nd1 ds1 1k
rd0 nd0 ds0 1k

* REFERENCE
* Edges every 20 ns from 10 ns. REF stops high at 110 ns, 0.09 T before its edge and inside the
* window, and falls at 140 ns. It stops low at 190 ns + 0.48 T, inside the window, and rises at 230 ns.
vref nref 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0
+ 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0
+ 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0
+ {110n-0.09*tring} 0 {110.05n-0.09*tring} {vdd} 140n {vdd} 140.05n 0
+ 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd} 180n {vdd} 180.05n 0
+ 190n 0 190.05n {vdd} {190n+0.48*tring} {vdd} {190.05n+0.48*tring} 0
+ 230n 0 230.05n {vdd} 240n {vdd} 240.05n 0 250n 0 250.05n {vdd} 260n {vdd} 260.05n 0
+ 270n 0 270.05n {vdd} 280n {vdd} 280.05n 0 290n 0 290.05n {vdd} 300n {vdd} 300.05n 0)
rref nref ref 1k

* ALIGN at start and after each stop, as the sequencer does after a loss of reference.
* GATE or LOR rises inside the window at 250 ns and falls as the window at 290 ns opens.
valign nalign 0 PWL(0 {vdd} 40n {vdd} 40.05n 0 140n 0 140.05n {vdd} 180n {vdd} 180.05n 0
+ 220n 0 220.05n {vdd} 260n {vdd} 260.05n 0)
vgate ngate 0 PWL(0 0 {gate_at+250n+0.3*tring} 0 {gate_at+250.05n+0.3*tring} {vdd}
+ {gate_at+290n-0.24*tring} {vdd} {gate_at+290.05n-0.24*tring} 0)
vlor nlor 0 PWL(0 0 {lor_at+250n+0.18*tring} 0 {lor_at+250.05n+0.18*tring} {vdd}
+ {lor_at+290n-0.09*tring} {vdd} {lor_at+290.05n-0.09*tring} 0)
ralign nalign align 1k
rgate ngate gate 1k
rlor nlor lor 1k

* DUT
xdco b4 b3 b2 b1 b0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 refg sel selb clk_out mx tap clko vbp vbn vbpd vbnd vdd 0 dco
xeil ref win align gate lor clk_out vbp vbn refg sel selb miss vdd 0 eil
xdiv mx align refg ns3 ns2 ns1 ns0 win vdd 0 tspc_div
xpulse refg clk_out pulse vdd 0 pulse_gen
xdist ds4 ds3 ds2 ds1 ds0 pulse tap vdd 0 dac_dist

* LOADS
* inputs of esed_xor on CLK_OUT and of the first esed_dff on WIN, kit inverter size
.subckt load_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
xl1 clk_out l1 vdd 0 load_inv
xl2 win l2 vdd 0 load_inv
cclko clko 0 200f

.ic v(mx)=0 v(xdco.r1)=1.1 v(tap)=0 v(xdco.r3)=1.1
* gmin stepping fails on the DC states of the divider and latches, so the operating point goes straight
* to source stepping.
.option gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 600 MHz
tran 33p 300n
let r2 = v(tap)
let r4 = v(clk_out)
wrdata inject_n12.txt v(ref) v(refg) v(mx) v(xdco.r1) r2 v(xdco.r3) r4 v(clko) v(vdd) v(ds4) v(ds3) v(ds2) v(ds1) v(ds0) v(win) v(sel) v(selb) v(pulse) v(miss)

* 300 MHz
alterparam nmul=6
alterparam band=11
alterparam fine=300
reset
tran 66p 300n
let r2 = v(tap)
let r4 = v(clk_out)
wrdata inject_n6.txt v(ref) v(refg) v(mx) v(xdco.r1) r2 v(xdco.r3) r4 v(clko) v(vdd) v(ds4) v(ds3) v(ds2) v(ds1) v(ds0) v(win) v(sel) v(selb) v(pulse) v(miss)
.endc
.end
