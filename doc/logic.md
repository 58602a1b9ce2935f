# Loop logic

The logic (`rtl/reatick_loop.sv`) runs on the falling edge of REF. It holds the start-up sequencer, the code table, the DVFS sequencer, the two bang-bang ESED loops, LOCK and CAL_FAIL, and the register block. Two small parts run on other clocks:

- the divider edge counter on CLK_DIV (WIN), read in the REF domain through a Gray-coded two-flop crossing,
- the loss-of-reference watchdog on a divide-by-two of the ring clock, which keeps running while REF is gone.

Codes, EN_DIST, GATE and ALIGN change on REF falling, ten nanoseconds after injection, while CLK_DIV is low.

## Ports

| port | direction | function |
|---|---|---|
| REF | in | 50 MHz reference, clock of the logic |
| RST_N | in | asynchronous assert, synchronous release in each clock domain |
| DEC | in | ESED decision, two-flop synchroniser |
| MISS | in | EIL: the last window was not gated and saw no REF edge |
| WIN | in | CLK_DIV from the divider |
| CLK_RING | in | ring clock for the watchdog |
| TIMEOUT | in | EIL: its realignment timer freed the ring, taken on its rising edge |
| REG_ADDR[3:0], REG_WDATA[15:0], REG_WE | in | register write on REF falling |
| REG_RDATA[15:0] | out | register read, combinational from REG_ADDR |
| BAND[4:0], FINE[9:0] | out | DCO codes |
| DIST[4:0] | out | distortion DAC code |
| TRIM[6:0] | out | DCDL trim of the mode in EN_DIST |
| EN_DIST, GATE, ALIGN | out | ESED mode, injection gate, realignment |
| NSEL[3:0] | out | N - 1, taken by the divider at the realigning injection |
| LOCK, READY, LOR, CAL_FAIL | out | status |
| N_ERROR | out | a write of N was refused |
| RELOCK_SEARCH | out | a DVFS step timed out into a FINE search |
| STATE[3:0] | out | sequencer phase, table below |

| STATE | phase |
|---|---|
| 0 | DCDL calibration, frequency mode |
| 1 | DCDL calibration, distortion mode |
| 2 | realignment |
| 3 | acquisition |
| 4 | tracking |
| 5 | FINE count search |
| 6 | band search |
| 7 | fine step and band spacing count |
| 8 | DVFS load |
| 9 | loss of reference, codes held |

## Registers

Writes take effect on the REF falling edge that samples REG_WE. Error bits stay set until a 1 is written to them.

| address | name | bits | access | content |
|---|---|---|---|---|
| 0 | N | 3:0 | read, write | N, 6 to 12. A write starts a DVFS step. |
| 1 | STATUS | 0 | read | LOCK |
| | | 1 | read | READY |
| | | 2 | read | LOR |
| | | 3 | read | CAL_FAIL |
| | | 4 | read, write 1 to clear | N refused, out of range (or TABLE_N out of range) |
| | | 5 | read, write 1 to clear | N refused, sequencer busy (start-up, search, load, loss of reference) |
| | | 6 | read, write 1 to clear | DVFS time-out led to a FINE search |
| | | 7 | read, write 1 to clear | a start-up visit wrote its entry without LOCK |
| | | 8 | read | a trim ended a calibration at its rail |
| | | 15:12 | read | STATE |
| 2 | CODES | 9:0, 14:10 | read | FINE without dither, BAND |
| 3 | DIST_TRIM | 4:0, 14:8 | read | DIST, frequency trim |
| 4 | TRIM_DIST | 6:0 | read | distortion trim |
| 5 | GATING | 3:0 | read, write | frames of 16 windows per gated calibration, less one (reset 3) |
| 6 | DECIMATION | 3:0 | read, write | tracking decimation, held to 2 to 8 (reset 4) |
| 7 | TABLE_N | 3:0 | read, write | N of the entry read at 8 to 12 (reset 12) |
| 8 | TABLE_FINE | 15:0 | read | FINE of the entry, two's complement |
| 9 | TABLE_BAND | 4:0, 12:8 | read | DIST, BAND of the entry |
| 10 | TABLE_TRIM | 6:0, 14:8 | read | distortion trim, frequency trim of the entry |
| 11 | TABLE_STEP | 7:0 | read | fine step of the entry, counts per 512 codes in 1024 cycles |
| 12 | TABLE_SPACING | 9:0 | read | band spacing of the entry, fine codes |

An entry's FINE can lie outside 0 to 1023, because every band hop moves the entry by one spacing with the live code (see Drift).

## Start-up

Reset holds BAND 16, FINE 512, DIST 12, both trims 64 and N = 12, with injection enabled only for the first realignment. The sequencer then visits N = 12, 6, 7, 8, 9, 10 and 11, each the same way:

| step | injection | REF cycles |
|---|---|---|
| realignment with the new N, so the divider takes it | aligned | 3 |
| band search, FINE at 256, five steps of 32 to settle and 256 to count | gated | 1440 |
| FINE search from 512, steps 256 to 8, then a count over 1024 cycles that corrects FINE by 9 codes a count | gated | 2784 |
| band move: FINE outside 256 to 767 moves BAND by one and the FINE search runs again, once | gated | 0 or 2784 |
| fine step: counts at FINE 256 and 768, then spacing: a count at FINE 256 in the next band, each 32 plus 1024 cycles, and a 21-cycle division | gated | 3189 |
| DCDL calibration, seven decisions a mode | gated | 56 |
| realignment | aligned | 3 |
| acquisition and lock | on | about 100 |

The band search keeps the highest band that is not fast at FINE 256, so the FINE search ends between 256 and 256 plus one band spacing. At LOCK the entry of that N is written with BAND, FINE and its tracking fraction, DIST, both trims, the fine step and the spacing. A visit that has not locked within 1023 cycles of acquisition writes its entry anyway and sets STATUS bit 7. After N = 11, READY is set and a DVFS step returns to N = 12. The whole start-up takes about 53,000 REF cycles (1.06 ms) without band moves.

## Normal operation

After a realignment FINE acquires undecimated from step 2 (step 4 after a count search), halving at each reversal, and every step blanks the next two decisions. DIST restarts from its code at step 1 and takes one window in four. FINE enters tracking from the middle of its last two reversals. In tracking FINE moves in eighths of a step, with a dither of one step. A FINE step settles to 0.1 % within 35 ns, so the dither is not filtered (see the note "DAC settling on the transistors").

After a DVFS load FINE acquires at step 1 from the loaded code. At step 1 every decision comes from the code in use, so the first reversal brackets the right code between the last two codes. Tracking starts halfway between them (fraction 4), or from the loaded code and the entry's fraction where the entry was loaded without a drift and its code is one of the two. A walk that agrees with itself for four decisions goes on at step 2, once, and halves back to step 1 at its first reversal. An entry 16 codes off then costs about 40 REF cycles more than a fresh one and no time-out (see the note "Relock from a stale DVFS entry").

When an early REF pulls the ring only a few picoseconds a window, a stale entry leaves a standing phase error, and the walk follows it past the right code. A walk whose first reversal at step 1 lies more than two codes from the loaded code therefore realigns once, holding its code, which clears the phase and restarts the time-out. The first reversal at step 1 of the second walk starts tracking halfway between its two codes (see the note "Relock with a weak early pull").

A missed window moves no code, and its decision is dropped. The EIL then realigns the ring in the next window that is not gated. It takes a REF edge only after its close timer has passed the late end of the capture range and holds the ring for it, so that window injects without MISS. Its decision comes from a realigned ring and is dropped as well, as after a realignment. A miss returns FINE to step 2, except during the step-1 walk after a DVFS load, which goes on at step 1.

Locked, a frame of 16 windows holds 12 frequency decisions, 3 distortion decisions and, every GATING + 1 frames, one gated calibration window that alternates between the two trims and their probes.

LOCK needs, over the last 16 windows, no missed window, both frequency signs, both loops tracking and CAL_FAIL low. Signs count only from the 16th window of tracking, because the dither alone gives both signs while the fraction still settles. CAL_FAIL is set while a trim or DIST is at its rail, or FINE is at its rail with BAND at its own end. LOCK is also held low while LOR is high.

FINE is clamped to 32 codes either side of the code held at realignment, and in tracking the clamp follows FINE. Reaching the clamp, or eight missed windows in 16, starts a FINE count search from the present band.

## Drift

When FINE in tracking passes 869 (85 %) or 154 (15 %), BAND moves by one and FINE by the spacing measured at start-up, and the frequency loop acquires again from step 2 after eight blanked windows. The entry of the live N moves by the same band and spacing, so the drift since the entry was written is still the difference between the live FINE and the entry's FINE.

## DVFS

A write of N (address 0) is accepted only with READY set and the sequencer in acquisition or tracking. N outside 6 to 12 sets STATUS bit 4 and a write while busy sets bit 5 (both drive N_ERROR), and nothing else changes. A write of the present N does nothing.

| step | REF cycles |
|---|---|
| GATE high, the target's BAND, FINE, DIST and trims go to the DACs | 1 |
| drift of the live N since its entry, in its fine codes, times its fine step, two bits a cycle | 4 |
| divided by the target's fine step, giving the same frequency ratio in the target's codes, two bits a cycle | 6 |
| whole spacings folded into BAND while FINE lies outside 154 to 869, the target's entry moved with them | 1 or more |
| shifted FINE applied, then a wait for the band chain of the DAC | 21, and 2 more for each doubling of the band step (2, 4, 8 and 16 bands) |
| realignment with the new N | 3 |
| acquisition at step 1 from the loaded code, and lock | 25 to 40 for a fresh entry, about 60 more for an entry 16 codes off, which realigns once |

The starve DAC settles a BAND or DVFS step to 0.1 % within 315 ns at every corner, limited by its band chain, and a FINE step within 35 ns. The new BAND reaches the DAC in the first cycle of the load, so the realignment comes at least 32 cycles (640 ns) after it, twice the worst time to 0.1 %. Each doubling of the band step needs about 32 ns more to reach the same error in codes, hence the 2 cycles (see the note "DAC settling on the transistors"). A product of 4096 target fine steps or more saturates the shift at 2047 codes.

If both loops are not tracking 128 cycles after the realignment, or LOCK has not returned after 256, the sequencer runs a FINE count search from the loaded band and sets RELOCK_SEARCH (STATUS bit 6). Loops that track at 128 cycles already hold a code inside the capture range, and only the last fraction of a step is left.

## Loss of reference

The watchdog runs on a divide-by-two of CLK_RING, independent of N and of the divider's reset. A flop toggled by REF falling is synchronised into it, and the length of every REF period is counted in ring_half cycles. Three events set LOR:

- In every state, a gap longer than twice the last period plus two ring_half cycles. With the ring running free this comes at most 2.5 (N = 12) to 3.5 (N = 6 and 7) reference periods after the first missing edge. It is the only way to find a reference lost in a gated window, which neither waits for REF nor misses: the calibration slot of tracking, a DVFS load, a count search or a DCDL calibration.
- A rising edge of TIMEOUT, at once. The EIL raises it when no REF edge comes while the ring waits, in a realignment or in the window after a miss. With REF stopped in an ungated window of tracking this is the window after the first missed one, about three reference periods after the first missing edge.
- In tracking, two missed windows in a row. MISS is sampled one ring_half cycle after CLK_DIV falls, while the EIL holds it.

The ring clock stops during every wait of the EIL, up to 30 ns, which holds the gap count back. Once REF has stopped in an ungated window, the ring runs only about one reference period between two waits, and a synchroniser on ring_half sees TIMEOUT too late at 300 MHz. TIMEOUT therefore toggles a flop of its own, and LOR follows that toggle at once until the ring domain has taken it into its own flag (see the note "LOR after the EIL's realignment after a miss").

LOR gates injection in the EIL. The REF-domain logic stops with REF, and it sees LOR through two flops, so the first two REF falls after REF returns still make ordinary steps. From the third on, each step is dropped: no code or stored entry moves, a write of N is refused with STATUS bit 5, and the sequencer waits in the hold state. LOR clears after four REF periods within the limit, and once the REF domain sees it low:

- a DVFS load that LOR stopped goes on where it stood, and ends in the realignment with the new N,
- a calibrated N realigns, runs the final count over 1056 cycles with the held codes and realigns again,
- an N whose start-up visit was not finished starts that visit again.

LOR gates the realignment that loads a new N into the divider, so the final count comes only after a realignment of its own.

## Simulation parameters

The parameters preload the logic for benches. START 0 is the product. START 1 loads BAND0, FINE0, DIST0, TRIM_FREQ0, TRIM_DIST0 and NSEL0 and realigns (with CALIBRATE set it first searches FINE and calibrates). START 2 starts in tracking with LOCK's history full. With START 1 or 2 the entry of NSEL0 + 1 holds the preload, the entry of TABLE_N holds TABLE_BAND to TABLE_TRIM_DIST, every other entry holds the reset codes, and every entry has the fine step FINE_STEP0 and the spacing SPACING0.

`rtl/cosim/reatick_loop_cosim.sv` wraps the logic for ngspice d_cosim, with its bit order in a table at the top. Its STEP_CYCLE and STEP_N parameters write N through the register port at that REF fall.

## Testbench

`benches/logic.tcl` is the `logic` command bench. It runs two Icarus simulations and prints their figures and its wall time.

- `benches/logic/tb_reset.sv` holds the logic in its product configuration and the cosim wrapper preloaded (START 1) and in lock (START 2, with a step of N), and counts every output bit that is unknown at any sample from the assertion of reset on (`unknown_outputs`).
- `benches/logic/tb_logic.sv` closes the logic around the behavioural plant in `benches/logic/plant.sv`. Each case checks itself and the bench prints the sum of failed checks (`failures`), with every failed check printed on a line of its own. A case that does not finish counts as a failure.

The plant's ring runs at F_BASE (1.046)^BAND + 66 kHz (FINE - 512), so its fine step is 110 ppm at 600 MHz and 220 ppm at 300 MHz and the fine step and spacing of the N = 6 and N = 12 entries differ by two. REF is captured from 0.3 ns ahead of the ring's own edge to 0.3 of a period behind it, judged on the phase accumulated since the last injection, a missed window stretches by the late end, and the EIL's realignment timer frees the ring 30 ns after the window opens. After a missed window the next window that is not gated takes only a REF edge after the late end, holds the ring for it and injects without MISS, or ends in the time-out with MISS and TIMEOUT. The ring clock runs at the ring's period without being moved by injection, and stops while the ring is held, so its phase to REF slides across the period in a long run.

The plant's DAC follows a code change in two parts, taken from the worst corner of the DAC settling bench: the part of the step that BAND makes with a time constant of 46 ns, and the part that FINE makes with 5.1 ns. Both parts are brought up to date at every code change. The DAC's glitch on a code change is not modelled.

`tests/logic_smoke/tb_reatick_loop.sv` runs 13 cases of 9000 REF cycles on the same plant, each preloaded at one N, and checks every REF cycle for codes that move on a missed window or on the realigned window after it, steps against a decision, FINE outside its clamp and LOCK with CAL_FAIL or within 16 windows of a miss. Its cases cover a second reset, one-sided decisions, comparator noise, a preload 1 % off and a right code beyond FINE's span, which the logic bench does not. `make logic` runs it, the d_cosim test and the synthesis check.

| case | start | count |
|---|---|---|
| full start-up, every ordered N step (42), N = 5 and 13 refused, drift of 4 % with a band hop, steps from stale entries | reset | 1 |
| full start-up, a drift of 154 fine steps at N = 12 (1.69 %, ring fast and ring slow), every ordered N step from the stale entries | reset | 2 |
| every ordered N step from lock to an entry 16 codes low and 16 codes high | START 2 | 84 |
| one REF edge missed in lock, N = 12 and 6 | START 2 | 2 |
| realignment of preloaded codes from 16 REF phases, frequency errors 0 and +-0.01 % | START 1 | 48 |
| 10^4 locked cycles at every N after 1000 to settle, CLK_DIV delayed by 0 to 0.3 ns | START 2 | 7 |
| REF stopped high and low at eight phases, N = 12 and 6, in tracking | START 2 | 32 |
| REF stopped high and low during a realignment, a gated cycle and a count search | START 1 or 2 | 6 |
| REF stopped high and low just after the REF fall that gates the calibration slot of tracking, two phases each, N = 12 and 6 | START 2 | 8 |
| REF stopped for 300 ns in each of the 42 cycles from a write of N = 8 at N = 12 to the end of its realignment, low in even cycles and high in odd ones | START 2 | 42 |
| frequency trim unreachable (right code 150) | START 1 | 1 |
| preload 1.56 % slow and 2.6 % fast, just beyond each end of the capture range | START 1 | 2 |

Every step of N is checked against 200 cycles (4 us). Every case that stops REF checks that LOR rises once, within four periods of the first missing edge (the first edge that would have taken REF off the level it stopped at), that no code moves while REF is gone, that no stored entry moves while LOR is high, that LOR clears and that LOCK returns. The cases in a DVFS load also check that register 0 then reads the new N with N_ERROR low, or the old N with N_ERROR high, and that no entry but the target's has changed. The swept phases, levels and frequency errors go to each case through localparams, because Icarus 13 evaluates a genvar expression on a port at the sweep's first value. The bench also checks its first-missing-edge function against known answers for each level stopped in each half of the period. The smoke bench passes its 181 checks on the same plant, and a copy of the logic that uses the decision of the realigned window fails 3 of them. The case that misses an edge checks that LOCK falls once, that only the one window misses, that no count search follows and that FINE ends within two codes of where it was.

Results of `signoff sim signoff/reatick.toml logic` on commit 1867075 (Icarus, behavioural plant, 192 s on one core beside other runs):

| figure | value | requirement |
|---|---|---|
| unknown_outputs | 0 | 0 |
| failures | 0 | 0 |
| ready_cycles (start-up to READY) | 55,464 | |
| relock_cycles_fresh_min and relock_cycles_fresh_max, write to LOCK over the 42 ordered steps from start-up entries | 63 and 81 | |
| relock_cycles_drift_fast_max and relock_cycles_drift_slow_max, 42 steps each after the drift of 154 fine steps | 95 and 99 | |
| relock_cycles_offset_max, 84 steps to an entry 16 codes off | 143 | |
| relock_cycles_max, every step of N | 143 | 200 (4 us) |
| lor_delay_ns_max, first missing REF edge to LOR | 66.8 | 80 (four periods) |
| lor_clear_ns_max, REF back to LOR low | 117.7 | |

LOR comes at most 66.8 ns after the first missing edge with REF stopped in a DVFS load, 65.9 ns in the calibration slot at N = 6 (46.9 ns at N = 12) and 58.8 ns in an ungated window of tracking, where the plant's 30 ns time-out of the EIL sets it. Steps from fresh entries take 71 cycles on average. Steps to an entry 16 codes off take up to 143 cycles, because each realigns once during its walk (124 before the realigning walk). After the drift of 154 fine steps the steps take 99 cycles at worst. The 3 steps from entries stale by 4 % take no longer than the fresh ones.
