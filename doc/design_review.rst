Design review
=============

The plan was reviewed before design by reading and arithmetic only, with every fault backed by a failing case.
A second reading of the plan against the specification added cases S1 to S5. The review of the first closed loop added L0 to L12, and a review of the plan as changed after it added P1 to P5. T2 came from a review of the model, and D1 from driving the ESED as the core drives it.
The table keeps each case, its severity, the fix now in the design, and the test or run that covers it.
"Not built yet" marks a covering test whose part does not exist yet. Each of those parts is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Injection enabled with the divider at a random phase to REF. The window never meets REF, and LOCK can rise with no injection.
     - fatal
     - Every enable of injection is a realignment. The divider holds its window open (ALIGN) and the ring waits at the mux for the next REF edge, which restarts the count with the new N.
     - Loop run, preset with a phase error larger than the window. Logic bench (every ordered step of N) and model relock over all N pairs. Step of N in a transistor loop run: not built yet (pending item loop-step-of-n).
   * - R2
     - A loss-of-reference watchdog sampling REF on CLK_DIV reads one level forever in lock and sets LOR after three periods.
     - fatal
     - A REF toggle is watched from the ring side in every state. In tracking, two MISS windows in a row also set LOR.
     - MISS is built into the EIL and printed by the DCO injection cases. Logic bench cases with REF stopped high and low at eight phases (LOR within 59 ns of the first missing edge), and row model_lor.
   * - R3
     - A level-passing mux lets a REF stopped high, a late REF edge, or GATE and LOR acting mid-window make half-periods of 30% to 38%.
     - fatal
     - Edge-armed injection latch. GATE and LOR are sampled when the window opens and act between windows.
     - DCO bench, REF stopped high and low and GATE and LOR at eight phases, N = 6 and 12 (row dco_half_period).
   * - R4
     - The band search with FINE at mid-code leaves FINE at 50% to 100% of its span, and drift then saturates it.
     - fatal
     - Band searched with FINE at a quarter of its span, FINE searched, one band moved if FINE ends outside 25% to 75%. Background band hop at 15% and 85%.
     - DCO bench computes the fine spare with the sequencer's rule at every N (row dco_fine_spare). Logic bench: start-up over every N and a drift band hop.
   * - R5
     - The DCDL shares its bias with blocks that switch only in injected cycles, so gated-cycle calibration misses a 5 to 150 ps shift.
     - fatal
     - The DCDL has its own mirror leg of dac_starve (VBPD, VBND) with its own decoupling. dac_dist switches at the source.
     - ESED bench figure of E1 to E1D delay in injected against gated cycles (0.26 ps or less at every corner and DIST code). Row loop_distortion.
   * - R6
     - PULSE lasting the whole cycle after injection puts part of the distortion correction after E2, which leaves a sawtooth and a -34 to -40 dBc spur.
     - serious
     - PULSE ends at the first rising CLK_OUT edge after injection. dac_dist acts only between the injected edge and E2.
     - DCO injection cases print the shift of every edge after E2 against DIST 0, 12 and 23. Row loop_spur.
   * - R7
     - Relock from a preloaded code leaves out the decimated walk, an unvisited N, and codes gone stale with temperature.
     - serious
     - Code table filled for every N at start-up. Preload shifted by the live drift. Undecimated steps 8, 4, 2, 1 after a realignment. Time-out into a FINE search.
     - Logic bench (code table filled at start-up, every ordered step, stale entries, the time-out into a FINE search) and row model_relock.
   * - R8
     - The loop run as first planned needs 23 to 51 minutes a corner against the 30-minute aim.
     - serious
     - Logic and codes preset near lock, 50 steps a cycle with interpolated edge times, one frame for distortion, spur and power.
     - Loop bench prints its wall time at every corner.
   * - R9
     - The ESED mismatch row is the worst of ten samples, and the 3-sigma mismatch would break the distortion budget.
     - serious
     - The DCDL trim is learned in gated cycles of each EN_DIST setting and kept in two registers.
     - ESED bench with ten samples (row esed_mismatch). Loop run prints both trims and loop_distortion.
   * - R10
     - LOCK over 32 cycles against a 20-cycle row, a 6 dB optimistic spur budget, and a band table that did not add up.
     - minor
     - LOCK window 16 cycles, decimation 8 at most. Spur taken from the edge pattern. 32 bands of about 5%.
     - Loop run (rows loop_lock, loop_spur).
   * - S1
     - The mux stays on RING until REF fires, so injection can only advance an edge. A fast ring passes its own edge first and is never retimed, and its error grows every period.
     - fatal
     - In every ungated window SEL moves the mux to REFG while both inputs are low, so the ring's own edge is held at the mux until REF comes. Without a REF edge the window closes a self-timed 0.4 T later, which only lengthens a half-period.
     - Loop run, where windows inject in both directions once the loop tracks.
   * - S2
     - REF stopping while the ring waits in a realignment leaves the output static and LOR low until REF returns.
     - serious
     - A self-timed time-out longer than one and shorter than four reference periods returns the mux to RING and raises TIMEOUT, from which the logic sets LOR.
     - Open-loop EIL runs with REF stopped high and low (1.32 to 1.71 reference periods). Logic bench LOR cases during a realignment. TIMEOUT is not yet a port of the core (pending item realign-timeout).
   * - S3
     - REF stopping during a gated calibration cycle freezes GATE high, so no MISS is ever reported and LOR stays low.
     - serious
     - The watchdog's gap count runs in every state, gated slots included, and a DVFS load stopped by LOR resumes once it clears.
     - Logic bench cases with REF stopped in the calibration slot and in every cycle of a DVFS load, and row model_lor.
   * - S4
     - A start-up watchdog sampling REF's toggle at CLK_DIV rates aliases at the slow corner and sets a false LOR.
     - serious
     - The watchdog is clocked from a fixed ring divide-by-two in the logic, independent of N and of the divider reset.
     - Logic bench start-up and LOR cases, and 10^4 locked cycles at every N with CLK_DIV skew swept and no false LOR.
   * - S5
     - After a drift band hop, shifting BAND and FINE of another N's entry field by field can leave FINE out of range or wrap it.
     - serious
     - The drift is carried as a frequency ratio, converted with the target N's own fine step and band spacing, and split again into BAND and an in-range FINE.
     - Logic bench cases with a stale code and a band hop before a DVFS step.
   * - L0
     - In the loop deck the REF bridge gave X between its thresholds, and Icarus took both 1 to X and X to 0 as a falling edge, so the logic was clocked twice on every REF fall. FINE moved two steps a period and EN_DIST, the synchroniser and the lock window ran at twice their rate.
     - fatal
     - The loop deck's input bridges have one threshold, and the d_cosim wrapper holds the last known level of a clock input, so X never makes an edge. The gated calibration and core-frequency runs follow N.
     - Cosim test in ``make logic``: 99 REF falls through a two-threshold bridge must give 99 loop clock edges (the old wrapper gave 199). Loop bench.
   * - L1
     - A missed window still moved FINE, DIST, the trim votes and LOCK's counters, with a decision that reflects only the trim. Once the ring left the capture range the misses held it there.
     - fatal
     - A missed window moves nothing. Every acquisition step blanks the next two decisions, acquisition starts at step 4 after a count search and at step 2 after a preload and returns to step 2 after a miss, FINE is clamped to 32 codes around the code held at realignment, and reaching the clamp or eight misses in 16 windows re-enters the FINE count search.
     - Logic smoke bench cases ``n12_fast``, ``miss_early``, ``miss_late`` and the preloads 0.25% and 1% off. A copy of the logic that ignores MISS fails 7 checks there. Loop bench.
   * - L2
     - The smoke bench's plant injected every window once aligned, with a symmetric capture range, no bias settling and starts within 16 codes, so it passed with L1 present.
     - serious
     - The plant captures from the accumulated phase against an asymmetric range, stretches a missed half-period and settles its frequency with the DAC's time constant.
     - Logic smoke bench, plant parameters ``EARLY_NS``, ``LATE_FRACTION`` and ``TAU_NS``, and the logic bench around the same plant.
   * - L3
     - LOCK rose with calibration failed (trim at 127, FINE 13 codes off), and there was no CAL_FAIL output.
     - serious
     - CAL_FAIL is set while a trim or DIST sits at its rail, or FINE does with BAND at its end. LOCK needs CAL_FAIL low and both loops tracking.
     - Logic smoke bench cases ``cal_unreachable`` and ``fine_unreachable`` end with CAL_FAIL high and LOCK low.
   * - L4
     - The loop preset came from a straight line between the band's end codes on the bare oscillator, never checked on the whole core, against a capture range of about 2%.
     - serious
     - The loop bench searches BAND and FINE on the whole core with injection gated, to within 0.2%, and prints the preset and its error.
     - Loop bench prints ``preset_mhz`` and ``preset_error_pct`` (within 0.02% at every corner). The core frequency is now counted after the DAC lines settle, which had biased the first presets by 0.3%. The preset and the gated trim runs now take the loop's own maximum step, because the ring ran 0.12% faster at 33.3 ps than at the code table's 40 ps (note on the long walk at typ); FINE still walks 14 to 22 codes down from the preset in the loop, so the bench runs 105 cycles.
   * - L5
     - The distortion figure was printed from runs that did not lock, took the first CLKO fall after REF as the injected edge and kept gated periods.
     - serious
     - Distortion is taken only from injected, ungated periods with N edges, the injected edge is found from REFG and MX, and a run that did not lock gives no distortion, spur or power.
     - Unit tests of the loop measurement (late injected edge, gated and missed periods in both orders, no figure without lock).
   * - L6
     - At the slow corner the loaded oscillator barely reached 600 MHz, because the DCO bench left out the divider, dac_dist and pulse_gen loads, and the DAC's output cascode had about 0.14 V across it.
     - serious
     - Ring starve devices twice as wide, and the DAC output diodes rebalanced so the output cascode keeps 0.26 V at band 31, slow. The mux and EIL starve devices follow the ring. The range is measured on the whole loaded core.
     - DCO bench, row dco_range: 19.7, 13.0 and 11.1% (typ, slow, fast) after the starve DAC's band ratios were rebalanced and the whole range set 14% lower, so band 0 at fast runs near 200 MHz (note on the binary fine array).
   * - L7
     - The DCDL trim could not reach balance at N = 6, because the sense amplifier's offset is fixed in time while the trim is proportional.
     - serious
     - A fixed-time section on the E2 side of the DCDL, biased from a new IFIX leg of the constant-gm bias.
     - ESED bench prints the trim step, span and balance code at N = 6 and 12 at every corner. With the proportional section at 31.7/15.85 um, a 2 um fixed-section switch and the buffered sense-amplifier latch, every balance code lies between 47 and 76 and the step at 600 MHz is 0.90 to 1.40 ps (ESED bench, signoff sim at each corner on the final DCDL; notes on the DCDL balance and the sense amplifier's hysteresis).
   * - L8
     - The fine DAC was flat at its MSB carry, the carry into band 16 was 9 to 10% against a 5% spacing, and the fast-corner fine step was 126 ppm against 120. The DCO bench simulated only the ends of FINE.
     - serious
     - The MOS R-2R ladder is replaced by a binary array of matched PMOS units fed from one reference diode, so each bit carries exactly its share (note on the binary fine array). Every carry step lies at 0.94 to 1.06 mean steps and dco_fine_spare is 34.2, 26.8 and 31.4%. The widest band spacing is still 6.0 to 6.7% against 5%, and the fine step 89 ppm at slow and 125 ppm at fast against 100 to 120, because the probe current at one code spreads 1.58:1 between fast and slow.
     - DCO bench prints the steps at the three carries from a DC table of the DAC at every corner. The DAC settling bench (``make dac-settling``) found a 0.4 us tail and code-change glitches of up to 90%. The fine units now steer between the sum and a dump node held at the sum's voltage, on a tenth of the gate area with four times the reference current, so FINE steps settle to 0.1% within 35 ns (note on the DAC's settling). A one-code step across the MSB carry still dropped the ring current by 17% for 40 ns and made the typ loop miss two windows; each bit now has one switch pair (2, 4 and 8 for bits 7 to 9), and the glitch is 0.02 to 0.72% at every corner with the carry step at 0.99 to 1.04 mean steps (note on the FINE MSB carry; the settling bench now steps across that carry). Spacing, fine step and BAND settling (165 to 315 ns) open (pending item dac-fine-carries).
   * - L9
     - The injection window was narrow and untested. At typ a ring 0.25% slow already missed, the REF to REFG path was five gates, the REFG leg of the mux pulled down unstarved, and under ALIGN a REF edge close to ARM was missed.
     - serious
     - REF reaches REFG through two gates, the REF-low latch is set as the window opens (closing the ALIGN race), and the fire is armed from TAP through one starved stage. The REF-low latch now takes WIN directly and SEL is a NAND3 two gates from WIN, so REF is accepted from 0.2 T early (0.15 T at slow) to 0.4 T late at N = 12 in open-loop runs (note on the EIL capture range). After a window without REF the EIL takes the next REF edge only once the ring's own edge has passed, so a returning reference realigns the ring instead of being injected early (note on the realignment after a miss), and dco_half_period is 45.3, 46.2 and 44.3% (typ, slow, fast). The injected edge leads the ring's own by at most 5.5 ps at slow, N = 12, and an early REF beyond about 0.04 T leaves CLKO under 40% at N = 6. Note that an edge injected early by e shortens the half-period before it to 0.5 T - e, so the 40% floor allows at most 0.1 T (167 ps at N = 12) early. Open (pending item capture-range).
     - DCO bench prints the capture range at N = 6 and 12 and runs the stop, gate and LOR cases (row dco_half_period).
   * - L10
     - The ESED bench fed the DCDL from ideal current sources with an ideal clock.
     - serious
     - The ESED bench feeds the DCDL and its clock stage from the IP's own bias and dac_starve leg at the codes the tuning picks at each corner (a code table the bench checks and searches again when stale).
     - ESED bench prints the trim step, span and balance code at N = 6 and 12 and the E1 to E1D delay in injected against gated windows at every corner.
   * - L11
     - The leaf schematics were written by generators, had no wires and carried boilerplate reasons, and the EIL, divider and pulse generator were far larger than their function.
     - serious
     - Every leaf is drawn by hand in xschem with wires and a reason beside each size, and the generators are deleted. The EIL has 100 transistors, the pulse generator 22 and the divider 109.
     - ``make netlists`` builds every leaf from its drawing. The divider's WIN timing against the previous cell is in the note on its redraw (standalone at every corner, whole core at typ, slow and fast).
   * - L12
     - An empty stray file at the root, header comments on the SPICE levels, no wire estimates on SEL, SELB and MX to the divider, and 0.29 pF of CLKO load instead of 200 fF.
     - minor
     - Stray file removed, headers dropped, CLKO loaded with a 200 fF cap_cmim, and wire estimates of 4 fF on SEL and SELB and 6 fF on MX at the core level. The MX estimate slows the ring by about 2.4%.
     - Loop and DCO benches.
   * - P1
     - With two decisions blanked after every step, an N step walks 12 steps in 36 cycles, and LOCK also waits for DIST restarting at step 8, so every N step passes the 64-cycle time-out. A DIST code four steps from its rail hits it on the first step.
     - serious
     - After a preload FINE starts at step 2 and DIST at step 1 from its stored code, DIST takes one decision in four windows during acquisition, and the time-out is 128 cycles.
     - Logic smoke bench (preloads at N = 12 and 6). Logic bench: all 42 ordered steps of N from fresh entries (63 to 81 cycles), from entries 16 codes off (up to 143) and after a drift of 154 codes, with the DAC's settling measured on the transistors. Model bench: relock over all 42 pairs with exact, offset, drifted and aged codes, following the logic's own sequence read from the RTL (2.42, 3.42 and 2.42 us at typ, slow and fast, model alone on the block figures of the model bench runs; note on relock with a weak pull).
   * - P2
     - Drift shifts applied in codes break across a band hop and can reach the clamp.
     - serious
     - Drift is carried as a frequency ratio and converted with the target N's own fine step and band spacing. Every band hop rewrites the current N's entry.
     - Logic bench cases with a stale code and a band hop before a DVFS step. Model bench relock with 154 codes of drift carried over as a frequency ratio.
   * - P3
     - A settling run started 1% off lies outside the 32-code clamp and re-enters the count search, far past 15 minutes a corner.
     - serious
     - The settling run starts 0.25% off. The 1% case belongs to the model and logic benches.
     - The loop bench starts from a preset within 0.1%. The two-run bench (``benches/loop_two_run.tcl``) took 84 minutes at slow and its settling runs did not lock, because the stand-in ring's period after injection stays 22 ps long, so it is not in CI yet (pending item loop-two-run).
   * - P4
     - REF stopping while the ring waits in a realignment leaves CLKO static with no WIN, no MISS and no watchdog clock.
     - serious
     - A self-timed timer in the EIL (IFIX current on a gate capacitor, read by an inverter) returns SEL to the ring at the quiet level and raises TIMEOUT, from which the logic sets LOR.
     - Open-loop runs with REF stopped high and low during a realignment: 1.56, 1.71 and 1.32 reference periods (typ, slow, fast), the ring free afterwards (note on the EIL time-out). TIMEOUT is a port of the core, and the loop bench feeds it and CLKO (the watchdog's ring clock) to the logic, whose LOR drives the EIL.
   * - P5
     - The sense amplifier's fixed offset moves the balance point by 4.5% of T between N = 12 and N = 6, more than the trim's span between codes 10 and 117.
     - serious
     - A fixed-time offset section of the DCDL, biased from the constant-gm bias, cancels the offset at every N.
     - ESED bench balance codes at N = 6 and 12 at every corner.
   * - T2
     - The ring's slow noise let bias-line flicker cancel between the ISF's lobes: 3.93 ps at typ, 8.82 ps when correlated.
     - serious
     - Correlated sum; starve DAC chain at twice the ring leg's current.
     - Model test with common-mode noise; model bench.
   * - D1
     - Driven by the core, the drawn mismatch reached 3.3 ps at slow. WIN met the sampling CLKX edge, and floating flop nodes kept the mode.
     - serious
     - WIN through a second XOR. y precharged, qb kept.
     - ESED benches, row esed_mismatch.
