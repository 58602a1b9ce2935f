# Capture run of the model bench

## What failed

The first capture deck placed every test window from the ring's free period and a fixed 45 ps for the N periods after an injection. At typ the first window after the realignment, meant to be 150 ps early, came 158 ps late, and the windows after it landed 70 to 170 ps from their targets.

A deck at 30 time steps a ring period instead of 50 took 5% less time and moved the ring's free periods by 5 ps, so it was dropped.

## Cause

The ring waits up to a reference period in the realignment, and for about ten periods after it runs fast, by 60 ps a period at first and 2.5 ps a period after 20 ns (typ). The 12 periods after the aligning injection came out 260 ps short of 12 free periods. Every injection also shortens the periods that follow it for a few cycles: the 12 periods after a late REF, which holds the ring, came out about 40 ps short, and after an early REF that the arm pulled part of the way about 110 ps short.

## Fix

- The first window after the realignment is set 0.1 of a period late. The ring's fast start makes it later still (0.26 T at typ, 0.13 T at slow), which the late side takes.
- The later windows are placed with the shortfall of the window kind before them, and the offsets that count are measured in the run.
- The DIST step comes from two late windows, at DIST 0 and 23, because a late REF holds the ring and both windows then start the period after injection alike. The first of them is still in the ring's fast start. At typ its period after injection agreed within 0.5 ps with a late window two windows further on, and the DIST step from the two pairs differed by 4% (0.889 and 0.930 ps).
- The two late windows are not held equally long (0.26 and 0.35 T at typ, 0.13 and 0.33 T at slow). Moving the second 0.03 T later left the step at typ unchanged (0.917 and 0.916 ps) and moved it at slow from 0.911 to 1.020 ps, so we take the step as good to about 10%.
- With three test windows the run ends 92 ns in and took 46 to 70 s a corner, depending on the machine's load, against 76 s with four.

## Accepted and pulled

A REF edge inside the window always fires REFG, but an early one is injected only as far ahead of the ring's own edge as the arm allows. The run gives both figures: the earliest REF that injected (MISS low) and the pull, how far ahead of the ring's own edge the injected edge came. With one early window at 200 ps, the first is a lower bound and the second is exact where the injected edge fell behind REF.
