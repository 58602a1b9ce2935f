# EIL: time-out of a realignment without REF

In a realignment the divider holds WIN high, SEL selects REFG and the ring waits with MX high for the next REF rising edge. If REF has stopped, no edge comes. CLKO then stays static, and with it WIN, MISS and every clock that could notice the loss. The EIL therefore carries a self-timed time-out that needs neither REF nor the ring.

## Design

- The timer runs while SEL is high. A 1u/1u NMOS with its gate on IFIX, half the DCDL's fixed-section diode, drains a precharged node `tc`. While SEL is low, `tc` is precharged and the same current is steered to VDD, so IFIX sees a constant load and no switching in injected windows.
- A small inverter on `tc` gives `ti`. `ti` sets the close latch, so SEL returns to the ring exactly as after an injection. The ring has stopped with CLK_OUT high, so MX falls once and the ring runs free.
- `ti` also sets the TIMEOUT latch, which holds until the next REFG. Because WIN stays high while ALIGN is held, the close latch keeps SEL on the ring until ALIGN falls and the divider counts again.
- Every injection closes the window and lowers SEL, so the realigning injection resets the timer. In a normal window at N = 12, SEL is high for 0.85 to 0.95 ns (1.4 ns with a missed edge at slow), and `tc` falls by less than 40 mV.

The charge is held on the gate oxide of a 3.3u x 3.3u NMOS. With a MIM capacitor the delay spread 24 to 42 ns over the corners, which leaves almost no margin against the 22 to 40 ns we need. With the gate capacitance it spread 26 to 33 ns. We did not separate how much of this comes from IFIX, the capacitance and the threshold.

## Ports

| port | direction | function |
|---|---|---|
| IFIX | in | gate voltage of the DCDL fixed-section leg, from the bias |
| TIMEOUT | out | high from a time-out until the next injection |

TIMEOUT can be high at power-up until the first injection, so the logic should ignore it before the first realignment. It should also take TIMEOUT as an event that sets LOR. If LOR follows TIMEOUT as a level, LOR gates every window and no injection can clear the flag.

## Results

Every figure comes from the schematic, with the kit's pre-layout junctions and the drawn wire estimates.

The timer alone was first run from the bias cell, with IFIX loaded by the DCDL's diode and capacitor and SEL driven by an inverter. The delay runs from SEL rising to the buffered threshold output.

| corner | IFIX | MIM cap, 10u x 10u | gate cap, 3.3u x 3.3u |
|---|---|---|---|
| typ | 7.0 uA | 33.6 ns | 30.2 ns |
| slow | 5.8 uA | 42.3 ns | 32.7 ns |
| fast | 8.8 uA | 24.5 ns | 25.6 ns |

The whole core (leaf netlists of this branch, `reatick_core`, codes for N = 12 from the ESED bench's table) was run with ALIGN held high from 6 ns, as the logic leaves it when REF stops during a realignment. REF gave three rising edges 20 ns apart and then stopped, high after the third rising edge in one run and low after the following falling edge in the other. The first two windows waited for REF and injected. The third window opened at 71.5 to 71.7 ns and timed out.

| corner | REF stopped | time-out (SEL rising to SEL falling) | in reference periods | TIMEOUT rises | ring after release |
|---|---|---|---|---|---|
| typ | high | 31.20 ns | 1.56 | 102.38 ns | 11 rising edges, 1645.5 ps |
| typ | low | 31.21 ns | 1.56 | 102.39 ns | 11 rising edges, 1645.6 ps |
| slow | high | 34.14 ns | 1.71 | 105.25 ns | 9 rising edges, 1646.0 ps |
| slow | low | 34.14 ns | 1.71 | 105.25 ns | 9 rising edges, 1645.5 ps |
| fast | high | 26.35 ns | 1.32 | 97.48 ns | 14 rising edges, 1650.6 ps |
| fast | low | 26.35 ns | 1.32 | 97.49 ns | 14 rising edges, 1651.0 ps |

In an injected run at typ and N = 12 (same core and codes, REF at its lock phase), IFIX moved by 0.21 mV from 0.3 ns before to 0.5 ns after each SEL edge, where the steered node swings by 0.3 V. We did not run the ESED bench's injected-against-gated DCDL delay with this EIL.

In every run the ring restarted with one long half-period and no short one. The shortest CLKO half-period over the whole run was 775 ps (typ), 786 ps (slow) and 746 ps (fast). TIMEOUT came up high from the operating point and fell with the first REFG, at 32.2 to 32.4 ns.
