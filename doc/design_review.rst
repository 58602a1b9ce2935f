Design review
=============

The plan was reviewed before design by reading and arithmetic only, with every fault backed by a failing case.
A second reading of the plan against the specification added cases S1 to S5.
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
     - Loop run, preset with a phase error larger than the window. Step of N in the loop run and relock over all N pairs in the model: not built yet.
   * - R2
     - A loss-of-reference watchdog sampling REF on CLK_DIV reads one level forever in lock and sets LOR after three periods.
     - fatal
     - In tracking, two MISS windows in a row set LOR. Outside tracking, a REF toggle is watched from the ring side.
     - MISS is built into the EIL and printed by the DCO injection cases. LOR logic and row model_lor: not built yet.
   * - R3
     - A level-passing mux lets a REF stopped high, a late REF edge, or GATE and LOR acting mid-window make half-periods of 30% to 38%.
     - fatal
     - Edge-armed injection latch. GATE and LOR are sampled when the window opens and act between windows.
     - DCO bench, REF stopped high and low and GATE and LOR at eight phases, N = 6 and 12 (row dco_half_period).
   * - R4
     - The band search with FINE at mid-code leaves FINE at 50% to 100% of its span, and drift then saturates it.
     - fatal
     - Band searched with FINE at a quarter of its span, FINE searched, one band moved if FINE ends outside 25% to 75%. Background band hop at 15% and 85%.
     - DCO bench computes the fine spare with the sequencer's rule at every N (row dco_fine_spare). Sequencer and band hop: not built yet.
   * - R5
     - The DCDL shares its bias with blocks that switch only in injected cycles, so gated-cycle calibration misses a 5 to 150 ps shift.
     - fatal
     - The DCDL has its own mirror leg of dac_starve (VBPD, VBND) with its own decoupling. dac_dist switches at the source.
     - ESED bench figure of E1 to E1D delay in injected against gated cycles: not built yet. Row loop_distortion.
   * - R6
     - PULSE lasting the whole cycle after injection puts part of the distortion correction after E2, which leaves a sawtooth and a -34 to -40 dBc spur.
     - serious
     - PULSE ends at the first rising CLK_OUT edge after injection. dac_dist acts only between the injected edge and E2.
     - DCO injection cases print the shift of every edge after E2 against DIST 0, 12 and 23. Row loop_spur.
   * - R7
     - Relock from a preloaded code leaves out the decimated walk, an unvisited N, and codes gone stale with temperature.
     - serious
     - Code table filled for every N at start-up. Preload shifted by the live drift. Undecimated steps 8, 4, 2, 1 after a realignment. Time-out into a FINE search.
     - Undecimated steps are in the loop logic and its smoke bench. Code table, time-out and row model_relock: not built yet.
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
     - A self-timed time-out longer than one and shorter than four reference periods is to return the mux to RING and set LOR.
     - Not built yet.
   * - S3
     - REF stopping during a gated calibration cycle freezes GATE high, so no MISS is ever reported and LOR stays low.
     - serious
     - The EIL watches REF in gated windows too and reports MISS for every window without a REF edge.
     - MISS in gated windows is built into the EIL. Row model_lor: not built yet.
   * - S4
     - A start-up watchdog sampling REF's toggle at CLK_DIV rates aliases at the slow corner and sets a false LOR.
     - serious
     - The watchdog is to be clocked from a fixed ring divide-by-two, independent of N and of the divider reset.
     - Not built yet.
   * - S5
     - After a drift band hop, shifting BAND and FINE of another N's entry field by field can leave FINE out of range or wrap it.
     - serious
     - The drift is to be converted to one combined code with the measured band spacing, added to the target entry, and split again into BAND and an in-range FINE.
     - Not built yet.
