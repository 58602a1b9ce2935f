# pulse_gen: cleared by CLK_OUT rising with WIN low

## What failed

The first pulse generator held three latches (38 transistors) to find the first CLK_OUT rising edge after a falling edge that follows the injection. Its CLK input also drove the PULSE stage directly, 3.6 um of gate on CLK_OUT.

## Cause

PULSE must end at E2, the first CLK_OUT rising edge after the injected falling edge. REFG can rise either before or after the CLK_OUT rising edge that precedes the injection, so the rising edge alone does not tell which one ends PULSE.

## Fix

WIN already marks the injection. It falls on the MX rising edge after the injected edge, 0.1 T after the injected CLK_OUT falling edge and 0.4 T before E2, and it is high through every CLK_OUT rising edge before the injection. PULSE is now an SR latch of two NOR gates, set by REFG and cleared by CLK_OUT high with WIN low. That is 16 transistors, and CLK_OUT sees one 0.6u/0.3u inverter. The cell gains a WIN input, so its ports are INJ CLK WIN PULSE VDD VSS.
