# pulse_gen: cleared by CLK_OUT rising with WIN low

## What failed

The first pulse generator held three latches (38 transistors) to find the first CLK_OUT rising edge after a falling edge that follows the injection. Its CLK input also drove the PULSE stage directly, 3.6 um of gate on CLK_OUT.

Our first lean version, an SR latch of two NOR gates cleared through an inverter and a NOR, ended PULSE 480 ps after E2 at N = 6 (typ, injection bench). The distortion DAC then switched off while TAP was high, and the period after E2 moved by 46 ps between DIST 0 and 23.

## Cause

PULSE must end at E2, the first CLK_OUT rising edge after the injected falling edge. REFG can rise either before or after the CLK_OUT rising edge that precedes the injection, so the rising edge alone does not tell which one ends PULSE. Five gates between CLK_OUT and PULSE are too slow on the starved ring's edge at 300 MHz.

## Fix

WIN already marks the injection. It falls on the MX rising edge after the injected edge, 0.1 T after the injected CLK_OUT falling edge and 0.4 T before E2, and it is high through every CLK_OUT rising edge before the injection.

- A NOR latch is set by REFG and cleared by CLK_OUT high with WIN low. It holds PULSE low for the rest of the cycle.
- PULSE itself is an AOI gate of the latch and of CLK_OUT with WIN low, so E2 ends PULSE in one gate.

The cell has 22 transistors. CLK_OUT sees 2.9 um of gate (the clear inverter, 2u NMOS and 0.3u PMOS of the AOI). The cell gains a WIN input, so its ports are INJ CLK WIN PULSE VDD VSS.
