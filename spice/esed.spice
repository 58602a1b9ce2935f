.subckt esed CLK EN_DIST WIN TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VBPD VBND IFIX E1 E1D E2 DEC VDD VSS

* EDGE SELECT
xxor CLK EN_DIST CLKX VDD VSS esed_xor

* EDGE FLOPS
* WIN reaches the first flop through an XOR held in the rising mode, so it
* keeps the same distance from CLKX as the divider gives it from CLK.
xwin WIN VSS WIND VDD VSS esed_xor
xdff1 WIND CLKX E1 VDD VSS esed_dff
xdff2 E1 CLKX E2 VDD VSS esed_dff

* ONE-PERIOD DELAY
* E2 goes through the fixed-time section of the dcdl, which matches the sense
* amplifier's decision delay, so E1D needs to trail E1 by one ring period alone.
xdcdl E1 E2 TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VBPD VBND IFIX E1D E2D VDD VSS dcdl

* DECISION
xsa E1D E2D DEC VDD VSS esed_sa

* WIRE ESTIMATES
CwCLKX CLKX VSS 3f $ wire estimate, 15 um of Metal2 to both flop clocks
CwWIND WIND VSS 3f $ wire estimate, 15 um of Metal3 from the window XOR to the first flop
CwE1 E1 VSS 4f $ wire estimate, 20 um to the second flop and the dcdl
CwE1D E1D VSS 3f $ wire estimate, 15 um from the dcdl to the sense amplifier
CwE2 E2 VSS 2f $ wire estimate, 10 um to the dcdl fixed section
CwE2D E2D VSS 2f $ wire estimate, 10 um to the sense amplifier

.ends
