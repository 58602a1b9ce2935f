# pulse_gen: PULSE ended too late, and too early when INJ led CLK

## What failed

PULSE fell 330 ps after E2 (typ, 600 MHz). The distortion DAC was still switched when TAP fell at 1.2 T, so edges after E2 moved with DIST by up to 25 ps.

## Cause

PULSE was cleared by a master-slave flop clocked from CLK through two inverters, followed by two NOR stages. The same flop would also have ended PULSE at the CLK rising edge before E2 whenever REFG rose while CLK was still low. This happens in lock, because the REFG leg of the mux is slower than its RING leg.

## Fix

PULSE is now an AOI gate that is driven by CLK itself. It falls 145 ps after E2 at 600 MHz and 225 ps after E2 at 300 MHz (typ), before TAP falls again at 1.2 T. Two latches make sure that the edge which ends it is the first rising edge after a falling edge that follows INJ. `hi` records CLK high after INJ, and `fell` records CLK low after `hi`.
