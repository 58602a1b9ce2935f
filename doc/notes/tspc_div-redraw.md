# tspc_div: hand-drawn divider

The divider is now a 4-bit TSPC counter plus the WIN flop. It is drawn by hand with 109 transistors, where the generated cell had 167. Ports and their order are unchanged (`TAP ALIGN INJ NSEL[3:0] WIN VDD VSS`), and TAP is fed with MX.

## Design

The WIN flop keeps the devices and sizes of the previous cell and is clocked by TAP, except for its output PMOS (2.0 um instead of 2.4 um, see the whole-core results). The only other gate on TAP is a 0.3/0.15 um input inverter, where the previous cell had a 0.6/0.3 um one.

The count flops hold the complement c of the count and advance on TAP falling, through three inverters. WIN changes on TAP rising. Each side therefore samples a signal that settled half a period earlier, and the two clocks cannot race.

- While WIN is high, the count flops load NSEL through a pass mux. This stores c = ~NSEL = 15 - (N - 1).
- Otherwise they count up. Because c stays within 4 to 15, the increment needs only a = c1 & c0, XNOR(c1, c0) as an OAI21, XNOR(c2, a) as a pass mux, and NOR(c3, a).
- WIN rises on the TAP edge after c reaches 15 and falls on the next one, so it is high for one MX period in N.
- Under ALIGN, WIN holds itself high until INJ is high at a TAP rising edge. That edge lowers WIN, and the count starts from the NSEL that was loaded on the TAP falling edge just before it, which follows the realigning injection.

This is the sequence of the previous cell. After the releasing edge, WIN stays low for N - 1 MX periods and then high for one. As before, INJ must still be high at the TAP rising edge that follows the injected MX edge.

The only internal gate on WIN is a 0.3/0.15 um inverter. A second inverter drives the load mux and the hold term.

## Results

Every figure comes from the schematic, with the kit's pre-layout junctions and the wire estimates drawn on the cells. WIN delays run from the MX crossing at VDD/2 to the WIN crossing at VDD/2, and a negative difference means the new cell is earlier.

### Standalone

Both cells were driven side by side in one deck, each from its own 600 MHz clock source (100 ps edges, 200 Ohm). WIN was loaded with 6 fF and 8 um of gates, INJ was a 1.5 ns pulse from 200 Ohm, and NSEL came through 1 kOhm. The run started at N = 12 under ALIGN, changed to N = 9 while counting, then realigned with N changed to 6 under ALIGN. From the second INJ pulse on, both cells gave the same WIN edges at every corner. Before it they differ, because their start-up states differ.

| corner | WIN rising, new | old | difference | WIN falling, new | old | difference |
|---|---|---|---|---|---|---|
| typ | 162.9 ps | 162.3 ps | +0.6 ps | 63.4 ps | 63.9 ps | -0.5 ps |
| slow | 201.9 ps | 209.9 ps | -8.0 ps | 78.8 ps | 79.6 ps | -0.8 ps |
| fast | 125.8 ps | 124.2 ps | +1.6 ps | 54.3 ps | 54.6 ps | -0.3 ps |

With the 2.4 um output PMOS the differences were -2.6 ps and +0.7 ps at typ, -12.4 ps and +1.0 ps at slow, and -0.5 ps and +0.5 ps at fast.

At slow and 600 MHz, the WIN flop input falls 250 ps before TAP rises.

Over 10 ns at typ (with the 2.4 um output PMOS), the clock source moved 118.5 fC into the new cell and 128.6 fC into the old one, so the new cell loads the clock node 8 % less. With a 0.6/0.3 um input inverter it was 2 % more, which is why the inverter is 0.3/0.15 um.

### Whole core

These runs used `benches/lib/core.tcl` with the leaf netlists of a typical-corner codes run and the kit's corner models, and only the divider was changed. NSEL was 11. The typ and fast runs, and the first slow run, had the 2.4 um output PMOS in the WIN flop. In the injected run, REF came through 200 Ohm, and ALIGN was low for 22 ns, high for two reference periods, then low.

| run | WIN rising, new | old | difference | WIN falling, new | old | difference |
|---|---|---|---|---|---|---|
| typ, gated, band 25, FINE 482 (711 MHz) | 177.2 ps | 185.1 ps | -7.9 ps | 92.9 ps | 91.2 ps | +1.7 ps |
| typ, injected, band 21, FINE 440, after realignment | 186.1 ps | 189.8 ps | -3.6 ps | 100.7 ps | 99.1 ps | +1.6 ps |
| slow, gated, band 25, FINE 482 (578 MHz) | 229.8 ps | 251.7 ps | -21.9 ps | 124.0 ps | 121.7 ps | +2.3 ps |
| fast, gated, band 25, FINE 482 (922 MHz) | 127.1 ps | 130.5 ps | -3.4 ps | 70.1 ps | 68.8 ps | +1.3 ps |
| typ, gated, band 25, FINE 482, 2.0 um output PMOS | 179.4 ps | 185.1 ps | -5.7 ps | 91.3 ps | 91.2 ps | +0.1 ps |

The slow figure of -21.9 ps was outside the 20 ps we allow, so the WIN output PMOS went from 2.4 um to 2.0 um, which delays only the rising edge. The whole-core slow run with the 2.0 um PMOS had not finished when this note was written. Its operating point fell back to a transient start after source stepping failed, so there is no whole-core figure for the final cell at slow. In the old cell the count flops and the WIN flop share the TAP rising edge, and the WIN flop input changes while that flop is still evaluating. We think this race slows the old cell's WIN rising edge when MX edges are slow, which is why the gap is largest on the whole core at slow, but we have not probed the old cell to show it.

Less load on MX makes the ring run faster at the same codes. Gated at typ, band 25 and FINE 482, MX ran at 713.19 MHz with the new cell and 711.21 MHz with the old one, which is 0.28 % faster. In the injected run, the ring's free edges before the next injection therefore come about 53 ps earlier after 11 periods. REFG fired at the same times in both runs once aligned (65.164 ns, 85.164 ns and so on). After the realignment, WIN rose once every 20 ns (12 MX periods) in both runs.

Each cell took the realigning injection at a different REF edge (25 ns for the old cell, 45 ns for the new one), because the two started the run at different counts.

We also ran the injected case with ALIGN high from the start, on a draft with the 0.6/0.3 um input inverter at band 20 and FINE 440. The new cell settled at the operating point with WIN already held high. The EIL enable latch is transparent only while WIN is low, so it never opened, and no injection happened while ALIGN was high. The old cell started with WIN low and injected once. The loop logic resets ALIGN low, so the divider runs freely before a realignment, and this start-up state does not arise in the loop.

At slow and fast the gated ring ran 0.28 % and 0.27 % faster with the new cell (580.00 against 578.38 MHz, 924.70 against 922.23 MHz). The injected case was run at typ only.
