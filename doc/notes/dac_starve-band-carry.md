# dac_starve: range against band spacing

With every band step near 5% in current, the tuning range at the slow corner ended at 616 MHz (3.5% spare), because the ring compresses frequency against current at high current there (FINE moves the frequency by 7% for a 13% change in current in the top band). The bias current moves by +23% at the fast corner and -15% at the slow corner, mostly with the rsil sheet resistance, so the fast corner sets the low end.

We tried dropping part of the BAND[1:0] base in the upper 16 bands, to enlarge the steps where the ring compresses them. The BAND[2] and BAND[3] carries then no longer matched the segment, and steps of 2% alternated with steps of 9%, so we took it out.

The bands now use (14 + j)/14 for BAND[1:0], 18/14 for BAND[2], 49/30 for BAND[3] and 38/14 for BAND[4], and the overall current was trimmed down by 34/36 to balance the two ends. The range meets the 10% spare at all three corners by a small margin, but the carry into BAND 16 is 9.2% (slow) to 10.3% (fast), above the 6% budget. The fine span of band 15 (12.5% to 14.5%) still covers that gap, so the sequencer's rule finds a band for every N.
