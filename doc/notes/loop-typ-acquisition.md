# Loop at typ: acquisition walks out of the window

## What failed

The closed loop at typ does not reach lock. In the final loop bench run it ends near 578 MHz with 11 to 12 output edges a reference period. The fast corner of the CI run locked with the same logic (600.0 MHz, 30 trailing periods in lock), so the loop works where the free-running code lands close enough.

## What we saw

A debug run at typ saved E1, E2, E1D, WIN, REFG and MX. It was made before the preset codes were given as initial conditions, so its bias was still settling. After the realignment every window injected, REF led the MX edge by 259 ps, and E2 - E1 fell from 2043 ps towards T_ring as the ring settled. The frequency decisions kept one sign for eight windows, so the undecimated loop walked FINE down by 8 codes a window, about 1 % in all. By then the window opened only 110 ps before REF, the REFG latch missed it, and every later window reported MISS. Nothing realigns after a MISS, so the loop cannot recover.

## Cause, as far as known

- The window leads REF by only about 0.5 T less the divider and REF-to-MX delays, about 380 ps at 600 MHz. A ring 1.5 % slow is then out of reach.
- The two-cycle decision latency lets the undecimated walk overshoot by two steps at a reversal, and a drifting bias makes it overshoot for longer.

## Next steps

- Realign (ALIGN) after two MISS windows in a row while tracking, as the loss-of-reference rule already needs.
- Start the acquisition with a smaller step, or wait out the decision latency after each step.
- Open the window earlier, by a faster divider output flop or a shorter REF path.
