# Flow: detailed routing takes most of an hour

## What failed

The flow bench is budgeted at 10 minutes, and CI wants under 15 minutes on one core. The whole flow on commit 50e2eef took 30.6 minutes on two threads and 49 CPU-minutes, and the flow bench in `signoff sim` on commit 37f4ef9 took 35 minutes and 51 CPU-minutes on a loaded machine. In the first run the detailed router alone took 22.4 minutes on two threads (40 CPU-minutes), the global router 3.5 minutes, of which pin access was most, and synthesis, placement and the clock tree about 4 minutes together.

## Cause

The block is about 10,500 cells, 8,200 from synthesis, 875 clock inverters cloned next to the REF registers (every REF register takes the falling edge, and the flow puts an inverter at each) and about 1,000 repair buffers. The first pass of the detailed router leaves about 4,200 violations on Metal2 and Metal3, mostly shorts and spacing next to pin access vias, and four more passes are needed to reach zero.

## Status

Not fixed. The routed result is clean, so the figures stand, but the bench stays over budget. Both ways out change the logic rather than the flow:

- clocking the REF registers on the rising edge of an inverted REF taken once at the port would remove the 875 inverters;
- of the 873 registers, 399 are the code table (seven entries of BAND, FINE, DIST, both trims, fine step, band spacing and fraction) and 334 the sequencer's state, so a smaller table entry shrinks the block most.

A looser floorplan (35% utilization, placement density 0.50), 8x clock buffers and the fillers after routing brought the whole flow on the logic of b3b4385 from 69.9 to 52.6 minutes on one thread and the router from 55.3 to 38.3 minutes (runs in the note on antenna diodes after the fillers). The bench is still over its budget.
