.subckt dco BAND[4] BAND[3] BAND[2] BAND[1] BAND[0]
+ FINE[9] FINE[8] FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0]
+ REFG SEL SELB CLK_OUT MX TAP CLKO VBP VBN VBPD VBND IFIX VDD VSS

* BIAS AND DAC
xbias IREF IFIX VDD VSS bias
xdac BAND[4] BAND[3] BAND[2] BAND[1] BAND[0]
+ FINE[9] FINE[8] FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0]
+ IREF VBP VBN VBPD VBND VDD VSS dac_starve

* RING
xmux CLK_OUT REFG SEL SELB MX VBP VBN VDD VSS inj_mux
xs1 MX R1 VBP VBN VDD VSS ring_stage
xs2 R1 TAP VBP VBN VDD VSS ring_stage
xs3 TAP R3 VBP VBN VDD VSS ring_stage
xs4 R3 CLK_OUT VBP VBN VDD VSS ring_stage

* OUTPUT
xbuf CLK_OUT CLKO VDD VSS outbuf

* WIRE ESTIMATES
Cw1 CLK_OUT VSS 6f $ wire estimate, CLK_OUT to mux, buffer, EIL and ESED
Cw2 TAP VSS 3f $ wire estimate, TAP to divider and dac_dist
Cw3 IREF VSS 2f $ wire estimate, bias to DAC
.ends dco
