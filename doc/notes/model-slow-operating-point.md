# Model bench: no operating point at slow

## What failed

The model bench at slow stopped at its time-out of 10 minutes. Its first deck, the charge kicks on the whole core at BAND 28 and FINE 664, reported that source stepping failed, and ngspice then started the transient operating point, which was still running nine minutes later. The same bench finished at typ in 267 s just before, and the kept slow run of the bench before the last change of the starve DAC had finished source stepping on the same codes.

## Cause

The bench took the operating point of its whole-core decks by source stepping alone, as the other core benches do. We did not find which node holds source stepping back at slow since the starve DAC changed.

## Fix

The bench now leaves ngspice's default order in place for those decks. On a copy of the failing deck at slow, dynamic and true gmin stepping both fail, and source stepping then completes, so the operating point and a 2 ns transient took 18 s. The two runs of the core 32 codes either side of the 600 MHz code, which used the same option, change in the same way. The capture, DCDL, noise and current decks already used the default. The retry with a shunt of 1 TOhm on every node, which the shared run procedure takes after a failed operating point, is never reached here, because a transient operating point that runs on does not fail.
