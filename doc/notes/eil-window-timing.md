# EIL: window opens too late for the lock phase

## What failed

In the typical-corner bench with the ring on frequency (1665 ps), no REF edge after an aligning one was accepted. Every window opened after its REF edge, reported MISS and closed on the replica timer. A ring running 2 % to 5 % fast lets the windows catch REF. At 8 % fast, REF lands after the window has closed.

We also saw SEL rise 11 to 15 ps after CLK_OUT rose at 600 MHz, while the mux inputs differed. MX did not glitch only because the mux takes about 180 ps from RING to MX.

## Cause

In lock the injected MX edge lands where the ring's own edge would be, so REF arrives one REF-to-MX latency earlier. The window opens on TAP (R2 rising, -0.3 T in ring time), and the REFG flop must be armed before REF arrives. Every delay in this chain eats the same 0.3 T.

| step (typ, 600 MHz, schematic) | delay |
|---|---|
| TAP rising to WIN rising | 200 ps |
| WIN rising to arm (flop D) | 66 ps |
| flop setup, estimate | 40 ps |
| REF to REFG rising | 270 ps |
| REFG rising to MX falling (inj_mux) | 187 ps |
| sum | 763 ps |
| budget, 0.3 T | 500 ps |

TAP rising to CLK_OUT rising takes about 0.2 T (330 ps), less than TAP to SEL, which causes the SEL race above.

## Fix so far

- The WIN flop is clocked by TAP itself, and the count flops keep their own clock buffer.
- The REFG flop takes the arm term one gate after WIN, and a gated window clears the flop instead of gating its input.
- SEL and REFG have 6x and 8x drivers for the 20 fF of mux gates.

These changes cut about 250 ps, which is not enough.

## Still open

The chain has to fit inside the time between the divider clock edge and the natural MX edge. We see two changes that do not move the ESED edges:

- Clock the divider from MX rising (-0.5 T) or R1 falling (-0.4 T) instead of R2. WIN then still rises between the CLK_OUT edges at -0.6 T and -0.1 T and falls between 0.4 T and 0.9 T, as the ESED requires, and the budget grows to 0.5 T or 0.4 T.
- Make the REFG leg of inj_mux as fast as its RING leg, and drive REFG from a faster flop. Together these should save about 200 ps.

The slow corner stretches every gate delay in the table except the mux, so it needs both.

## Fix

We took both changes.

- The divider is clocked on MX rising (-0.5 T) instead of TAP. WIN rises about 0.2 T after the CLK_OUT falling edge and falls about 0.1 T after the injected CLK_OUT falling edge, so the ESED flops still see WIN settled at every CLKX edge they sample.
- The REFG flop is replaced by an edge-armed set latch. A REF-low latch is set while the window is armed with REF low, and REF rising then fires REFG through a NAND4, the REFG latch and two drivers. A REF held high through the arm fires nothing.
- The REFG leg of inj_mux pulls MX down through unstarved devices. Its pull-up stays starved, because it only holds MX high while the ring waits.
- The close timer is two replica stages and an inverter instead of three stages.
