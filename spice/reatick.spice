.subckt reatick_core REF
+ BAND[4] BAND[3] BAND[2] BAND[1] BAND[0]
+ FINE[9] FINE[8] FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0]
+ DIST[4] DIST[3] DIST[2] DIST[1] DIST[0]
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ EN_DIST GATE ALIGN LOR NSEL[3] NSEL[2] NSEL[1] NSEL[0]
+ CLKO DEC MISS WIN VDD VSS

* OSCILLATOR
xdco BAND[4] BAND[3] BAND[2] BAND[1] BAND[0]
+ FINE[9] FINE[8] FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0]
+ REFG SEL SELB CLK_OUT MX TAP CLKO VBP VBN VBPD VBND IFIX VDD VSS dco

* INJECTION
xeil REF WIN ALIGN GATE LOR CLK_OUT TAP VBP VBN IFIX REFG SEL SELB MISS TIMEOUT VDD VSS eil
* The divider is clocked on MX rising, half a period before the injected edge, so the
* window is armed well ahead of REF; WIN still changes between CLK_OUT edges for the ESED.
xdiv MX ALIGN REFG NSEL[3] NSEL[2] NSEL[1] NSEL[0] WIN VDD VSS tspc_div
xpulse REFG CLK_OUT WIN PULSE VDD VSS pulse_gen
xdist DIST[4] DIST[3] DIST[2] DIST[1] DIST[0] PULSE TAP VDD VSS dac_dist

* DETECTOR
xesed CLK_OUT EN_DIST WIN TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ VBPD VBND IFIX E1 E1D E2 DEC VDD VSS esed

* WIRES
* wire estimates, 40 um of Metal2 from the ring to the EIL, divider and ESED
cw_win WIN VSS 6f
cw_refg REFG VSS 4f
cw_pulse PULSE VSS 4f
.ends reatick_core
