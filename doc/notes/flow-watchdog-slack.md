# Flow: watchdog misses setup at the slow corner

## What failed

The routed logic misses setup at the slow corner (1.08 V, 125 C, 5% derate) in the ring_half domain, the loss-of-reference watchdog clocked at 300 MHz by the divide-by-two of a 600 MHz ring. Every other domain meets setup and hold at both corners. The worst endpoints are `lor`, `clean_periods` and `period_count`.

## Cause

The watchdog compares the running gap count with twice the last period plus two in every ring_half cycle:

- `period_limit` is `{period_last, 0} + 2`, an adder behind the `period_last` register.
- `period_count <= period_limit` (and its inverse for the LOR set) is a 10-bit compare.
- The result selects the next `lor`, `clean_periods` and `period_count`.

Synthesis maps the adder and the compare into one ripple chain of about 20 cells, 3.7 to 4.1 ns at the slow corner against a 3.33 ns period. Resizing and buffering in the flow recover only tenths of a nanosecond, because the delay is logic depth and not wire or load.

## What the flow does about it

- `SWAP_ARITH_OPERATORS` with `OPENROAD_HIERARCHICAL` lets the flow put parallel-prefix arithmetic on critical paths. The floorplan estimate of the watchdog's shortest period went from 4.82 to 3.69 ns and the block shrank from 9,603 to 8,215 cells, but the watchdog compare itself is not an arithmetic module after synthesis and stays a ripple chain.
- The ring clock is kept at 600 MHz. A lower clock, a multicycle path or a smaller derate would hide a path that really runs every ring_half cycle.

## Fix needed in the RTL

Take the adder out of the cycle: register `period_limit` together with `period_last` (reset 512), which gives the same limit in every cycle. A countdown loaded with the limit at each REF toggle, with LOR set on reaching zero, would also remove the compare.
