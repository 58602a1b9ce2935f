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

- `SWAP_ARITH_OPERATORS` with `OPENROAD_HIERARCHICAL` lets the flow swap parallel-prefix arithmetic onto critical paths, and it also maps the rest of the logic with the flow's other synthesis script. The floorplan estimate of the watchdog's shortest period went from 4.82 to 3.69 ns and the synthesised block shrank from 9,603 to 8,215 cells. The watchdog compare is not among the swapped modules, though, and stays a chain of about 20 cells.
- The ring clock is kept at 600 MHz. A lower clock, a multicycle path or a smaller derate would hide a path that really runs every ring_half cycle.

## Fix needed in the RTL

Take the adder out of the cycle: register `period_limit` together with `period_last` (reset 512), which gives the same limit in every cycle. A trial on a copy of the RTL outside the project went through the same flow and the same per-corner timing. It routed with no violation, and the slow corner's setup slack rose from -0.628 to -0.006 ns (one endpoint, `period_count` to `clean_periods`), with hold at 0.202 ns and the fast corner at 1.160 ns setup and 0.052 ns hold. That is not quite enough. A countdown loaded with the limit at each REF toggle, with LOR set when it reaches zero, turns the compare into a zero test and should leave a margin.
