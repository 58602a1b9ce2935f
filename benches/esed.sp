ESED rising against falling path mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/esed.spice
.include ../build/netlist/esed_xor.spice
.include ../build/netlist/esed_dff.spice
.include ../build/netlist/esed_sa.spice
.include ../build/netlist/dcdl.spice
.include ../build/netlist/ring_stage.spice

.param vdd=1.2
.param tclk={1/600e6} tref=20n twin=3n
.param ibias=105u $ ring_stage near 600 MHz at typ, kept at every corner

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
IBR VDD vbn {ibias}
XMB1 vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMB2 vbp vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
IBD VDD vbnd {ibias}
XMB4 vbnd vbnd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMB5 vbpd vbnd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMB6 vbpd vbpd VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1

* RING CLOCK
* A starved ring_stage gives CLK the ring's slow edges. The source is high for less than half a period
* because that stage rises more slowly than it falls, and CLK then runs at about 50% duty.
VCK clock_in 0 pulse(0 {vdd} {twin+0.7*tclk-0.25n-tclk} 40p 40p {tclk/2-95p} {tclk})
XDRIVE clock_in CLK vbp vbn VDD 0 ring_stage
XNEXT CLK ring_next vbp vbn VDD 0 ring_stage
CwCLK CLK 0 5f $ wire estimate, CLK_OUT to the mux, outbuf, eil and pulse_gen

* WINDOW AND MODE
* WIN rises one divider clock-to-Q (about 0.07 T) after R2, so 0.14 T before a rising CLK edge and
* 0.63 T before the injected falling edge. EN_DIST goes high half a reference period after the first
* window, as on a REF falling edge.
VWIN window_in 0 pulse({vdd} 0 {twin-0.02n} 40p 40p {tclk-40p} {tref})
XWN WIN window_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XWP WIN window_in VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
VMODE mode_in 0 pwl(0 {vdd} {twin+tref/2} {vdd} {twin+tref/2+40p} 0)
XEN EN_DIST mode_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XEP EN_DIST mode_in VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* DETECTOR
XDUT CLK EN_DIST WIN VDD 0 0 0 0 0 0 vbpd vbnd E1 E1D E2 DEC VDD 0 esed

* SYNCHRONISER INPUT
XSN sync_in DEC 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XSP sync_in DEC VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
CwDEC DEC 0 5f $ wire estimate, 25 um to the logic

.option method=trap
.control
set num_threads=1
tran 5p 26.6n

* FREQUENCY MODE, RISING CLK EDGES
meas tran win_first when v(WIN)=0.6 rise=1
meas tran clk_rise1 when v(CLK)=0.6 rise=1 td=win_first
meas tran clk_rise2 when v(CLK)=0.6 rise=2 td=win_first
meas tran e1_rise_freq when v(E1)=0.6 rise=1 td=win_first
meas tran e2_rise_freq when v(E2)=0.6 rise=1 td=win_first

* DISTORTION MODE, FALLING CLK EDGES
meas tran win_second when v(WIN)=0.6 rise=2
meas tran clk_fall1 when v(CLK)=0.6 fall=1 td=win_second
meas tran clk_fall2 when v(CLK)=0.6 fall=2 td=win_second
meas tran e1_rise_dist when v(E1)=0.6 rise=1 td=win_second
meas tran e2_rise_dist when v(E2)=0.6 rise=1 td=win_second

* OFFSETS
* Each offset is E2 - E1 less the true interval of the two CLK edges, so it holds the XOR and both
* flops. The dcdl and the sense amplifier see the same E1 and E2 edges in both modes, so their
* offsets are common and drop out of the difference.
let offset_rise_ps = ((e2_rise_freq - e1_rise_freq) - (clk_rise2 - clk_rise1))*1e12
let offset_fall_ps = ((e2_rise_dist - e1_rise_dist) - (clk_fall2 - clk_fall1))*1e12
let mismatch_ps = abs(offset_rise_ps - offset_fall_ps)
print offset_rise_ps offset_fall_ps mismatch_ps
.endc
.end
