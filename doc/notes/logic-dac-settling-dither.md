# Logic: LOCK dropping once the DAC settles slowly

## What failed

With the plant's ring period following FINE through a 150 ns time constant (7.5 REF cycles), LOCK fell every few tens of cycles in tracking, although FINE stayed within one code of the right value. LOCK needs a frequency decision of each sign within 16 windows.

A one-code step only changes the sign of the decisions once the DAC has settled past the right code. When the right code lies a fraction x above a whole code, that takes about 7.5 ln(1/x) cycles, which is longer than the lock window for x below about 0.12. The decimation and the two-cycle decision latency come on top. No decimation from 2 to 8 fixed this, and even with an ideal DAC the decimation-8 limit cycle held one sign for about 15 of the 16 windows.

## Fix

- In tracking FINE moves in eighths of a step. The fraction sets how many of every eight cycles FINE spends one step up, and a fixed dither adds one step for two cycles and takes one away for two cycles in each eight. The DAC's decoupling filters both, and the ripple makes the decisions change sign well within the lock window.
- The tracking decimation is 4, so one eighth of a step takes at least four net decisions.
- A frequency trim step in tracking moves the loop's target by about half a fine step. FINE moves by four eighths with it, and the next eight windows are blanked while the DAC settles.

Acquisition still uses whole steps.

## Runs

Icarus, `tests/logic_smoke`, 12 cases of 9000 REF cycles, behavioural plant. The counts are LOCK falls beyond those that a case expects (a forced miss or a second reset), summed over the nine noise-free cases that should lock, or given per case.

| tracking | decimation | time constant | unexpected LOCK falls |
|---|---|---|---|
| whole steps | 8 | 150 ns | 2366 |
| whole steps | 2, 4 or 6 | 150 ns | 2459 to 3008 |
| whole steps | 8 | none | 13 to 123 in every case |
| eighths, no dither | 8 | 150 ns | 29 to 248 in six cases |
| eighths, one-cycle dither | 8 | 150 ns | 37 to 46 in three cases |
| eighths, two-cycle dither | 4 | 150 ns | 1, after a trim step |
| eighths, two-cycle dither, trim carry | 4 | 150 ns | 0 |
| same | 2 | 150 ns | 3 |
| same | 8 | 150 ns | 1 |
| same | 4 | 50 ns | 0 |
| same | 4 | 300 ns | more than 100, and two preloaded cases reach the clamp |

In lock the injected edge's error from the frequency loop spans 1.0 to 1.5 ps peak to peak in the plant (1.2 ps at N = 6), inside the 2 ps the plan gives dither.

## Open

The dither's ripple shrinks as the DAC's time constant grows, so the margin depends on the real decoupling. At twice the modelled 150 ns LOCK drops again. The time constant should be measured on the DCO bench and the plant's `TAU_NS` set from it.

By a linear estimate (the sign's mean slope over a ripple of about 0.2 step, one eighth of a step per four net decisions, 12 frequency windows in 16) the tracking loop's bandwidth is about 0.6 MHz, below the 1 MHz limit. This is arithmetic, not a run.
