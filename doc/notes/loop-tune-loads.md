# Loop bench: codes found on the bare oscillator run slow in the core

## What failed

The loop bench first chose BAND and FINE on the oscillator alone, with kit-sized inverters standing in for the next stages, as the DCO bench does. At typ, band 24 and FINE 437 gave 600 MHz there, but the injection deck with the real EIL, divider, pulse generator and distortion DAC ran the same codes at 579 MHz. Every window after the first then opened after its REF edge and reported MISS, because a ring 3.5 % slow puts REF 0.7 ns early each reference period.

## Cause

The divider's window flop is clocked straight from MX and loads it with about 10 fF, and the distortion DAC's fixed units sit on TAP. The stand-in inverters carry a fraction of that. The window accepts REF from about 0.3 T before the lock point to about 0.2 T after it, so the free-running frequency must be right within roughly -2.5 % to +1.7 % at N = 12 before the frequency loop can act.

## Fix

The bench still searches the band on the oscillator alone, because each run there costs seconds. It then measures the whole core at the chosen codes with injection gated, scales the target by the ratio of the two frequencies, and interpolates FINE again. Two such passes leave the core within the FINE interpolation error.
