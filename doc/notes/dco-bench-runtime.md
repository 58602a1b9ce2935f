# DCO bench: run time

The first tuning bench swept 32 bands at five fine codes (160 transient runs of 60 ns at a fixed 150 ps step) and took 470 s of CPU at typ, against 5 minutes a corner. Every time point costs about 9 ms, because the DAC alone holds about 100 PSP devices, so the number of points decides the run time.

We now measure the slowest code first with a long window, then size every later window from that period, assuming the 4.5% average band step: 4.6 periods at 40 points a period, with the period taken between the second and fourth rising edges of CLK_OUT. FINE is measured at its two ends only, because it is linear within 2% of its span (FINE 512 lands at 0.50 to 0.53 of the span at every band of the typ sweep). A corner now takes 105 to 135 s of CPU for 64 runs.
