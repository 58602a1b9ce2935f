# Phase-domain model

The model follows the output edge by edge. With an injection strength of one the injected edge is the reference edge, so the ring's accumulated noise is cleared once every reference period and the ring adds noise only over the N - 1 free-running edges that follow. The model takes its ring noise, fine step, drift sensitivities, capture range, DIST step and DCDL trim step from transistor runs of the same corner, made by the `model` bench, reads the logic's cycle counts from `rtl/reatick_loop.sv`, and runs the FINE and DIST bang-bang loops on the edges it makes. Every jitter figure below is an estimate from simulated sensitivities and device noise. ngspice devices are silent in transient, so no figure here is the jitter of a simulated waveform.

## Jitter sequence

Edge j of reference period m (j = 0 is the injected edge) lies x(m, j) from its ideal time:

    x(m, 0) = y(m)
    x(m, j) = x(m, j-1) + z(m, j) + e(m) T - tau(m) [j = 1],    j = 1 ... N-1

- y(m) is the reference edge's jitter, white.
- z(m, j) is the ring's increment in one cycle, white plus a slow part (below).
- e(m) T is the period error of the FINE code held, e(m) = -s (FINE(m) - FINE*), with s the fine step as a fraction of the frequency and FINE* the ideal code, which lies 0.3 of a code above a whole code.
- tau(m) is the distortion, the period after injection being short by tau(m) = d (DIST* - DIST(m)), with d the DIST step.

A gated calibration cycle (one in 64 reference cycles) injects nothing, so x(m, 0) is the ring's own edge, x(m-1, N-1) + z + e T, and the noise goes on accumulating for another period. A window whose REF edge falls outside the capture range does the same and gives no decision. No window missed in the runs below.

The loops take their decisions from the same edges. A frequency window compares the ring's own edge at the next injection with the reference edge, and a DIST window compares the period after injection with the DCDL, which follows the ring's own period. The DCDL trim remainder (half a trim step) enters both as a fixed offset. A decision acts three cycles later (two-flop synchroniser, code change on REF falling), and the two decisions after a step are blanked, because their windows ran on the old code. In tracking an up-down count to the logic's decimation (DECIMATION, 4) moves the code by one. The logic moves FINE in eighths of a step with a dither instead, so the jitter sequence overstates the codes' own contribution and the tracking bandwidth. A frame of 16 cycles holds 12 frequency windows, 3 DIST windows and a calibration slot. Residual frequency error and distortion stay in x as the deterministic pattern of each period, so they appear as lines at multiples of 50 MHz, outside the 10 kHz to 25 MHz band.

## Ring noise from the transistors

The ring's noise comes from two runs at the 600 MHz code (N = 12) of the corner's code table, and the fine step from two more runs of the whole core 32 codes either side of it:

- Impulse sensitivity. Thirty kicks of 3 fC, each a 20 ps triangle, are put onto R1 of the whole loaded core with injection gated, 2 + 1/30 ring cycles apart, so that they sweep one cycle. Every crossing of the five ring nodes is fitted to its own offset, a common period, a cubic drift and the shifts of the kicks before it. The shift per coulomb h(phi), with phi counted from R1's rising crossing, is Hajimiri's Gamma(phi) / (omega0 q_max).
- Stage noise. One ring stage on the DAC's bias at the same code (bias and dac_starve in transistors) is held at the input and output voltages of ten phases of the cycle, read from the kick run before the first kick, and loaded by the next stage. `.noise` from 1 kHz to 10 GHz gives the output short-circuit current noise S(f, phi), which includes the noise of the bias lines.

The `.noise` run also writes the part of S that each of the stage's own four transistors makes, S_d(f, phi). The rest comes from the bias and the starve DAC through VBP and VBN. With a subscript w for the flat level above 100 MHz and x for the slow excess below it (S_x = S - S_w), and S_b = S_x - sum_d S_dx the bias lines' part, the ring's increment z has

    var(z) = 5 T mean( h^2 S_w / 2 )                          white, per cycle
    S_z(f) = ( 5 T mean( |h| sqrt(S_b(f)) ) )^2               bias lines, one-sided
           + 5 sum_d ( T mean( h sqrt(S_dx(f)) ) )^2          the stage's own transistors

where the mean is over one cycle. The first line is Hajimiri's white result in terms of Gamma_rms weighted by the cyclostationary noise, and the others are his upconversion through Gamma_dc. The five stages are taken to have R1's sensitivity and noise, and the white parts add as uncorrelated.

The slow parts are added by their correlation. A transistor of the stage drives the node with one sign over the cycle, so its noise goes through the signed h, and transistors and stages add in power. Noise on the bias lines raises the charging and the discharging current of every stage together. That speeds the rising and the falling transition alike, while h has opposite signs on the two, so the bias lines go through |h| and the five stages add in amplitude. For a stage whose transitions are ramps at the starve current this gives S_z = T^2 S_i, with S_i the PSD of the starve current's relative noise, which a model test checks. Where a bias transistor reaches only one of the two lines, taking |h| over the sum of the bias lines' noise overstates its part by up to two in power. At every corner the bias lines make 99% of the slow noise at 100 kHz.

## Spectrum and corner

The model runs 2^20 edges (about 87,000 reference periods) with a fixed seed, and the PSD is a Welch estimate with Hann segments of 2^17 edges. Phase noise is L(f) = (2 pi 600 MHz)^2 S_x(f) / 2 with S_x one-sided, and the jitter is the root of its integral from 10 kHz to 25 MHz.

For white reference and ring noise the sequence has the closed form of the realigned-jitter analysis in *Design of Near-Threshold Injection-Locked Clock Multiplier*, section 2.1, with omega = 2 pi f / (N f_ref) and one-sided densities:

    S(f) = 2 / (N f_ref) [ sigma_ref^2 sin^2(N omega / 2) / (N sin^2(omega / 2))
                         + sigma_z^2 sum(q = 1 ... N-1) sin^2(q omega / 2) / (N sin^2(omega / 2)) ]

The ring term rises as f^2 from a plateau of sigma_z^2 (N-1)(2N-1)/6 and then follows the free-running shape of the period jitter, 2 (N-1) sigma_z^2 / N over 4 sin^2(omega / 2). We take the corner where that shape meets the plateau, 4 sin^2(omega_c / 2) = 12 / (N (2N-1)), which is 19.95 MHz, 0.40 f_ref, at N = 12, as the thesis gives. The thesis writes the sequence with N increments per period instead of N - 1, which would put the corner 8% lower at N = 12. The model's figure uses its own sequence with the gated cycle and the loops, the ring's white part alone and the deterministic pattern taken out. Its corner is 18.9 MHz, 5.2% below the closed form (note model-corner-fit).

## Relock, loss of reference and bandwidth

Relock follows the logic one REF falling edge at a time, from the edge that takes the N write. `model/rtl.py` reads the counts from `rtl/reatick_loop.sv` (parameters, localparams, and the few counts the logic writes as literals, each by the statement that sets it) and fails when one is missing or renamed, so the model moves with the logic:

| step | REF cycles | from |
|---|---|---|
| load and drift conversion | 4 + 6 = 10 | the two counts that end the arithmetic steps of the LOAD state (MULTIPLY_STEPS, CONVERT_STEPS) |
| band hop check | 1 | no drift band hop |
| shifted FINE settling | 21, and 2 more for each of 2, 4, 8 and 16 bands or more between the two entries | LOAD_SETTLE, LOAD_OCTAVE |
| realignment | 3 | the wait count of the REALIGN state |
| acquisition and lock | 26 for an exact entry | the rules below |
| time-out into the FINE count search | 128 without both loops tracking, 256 in any case | RELOCK_CYCLES |
| FINE count search | 6 (32 + 256) + 32 + 1024 = 2784, then a realignment | SEARCH_STEPS, SEARCH_SETTLE, SEARCH_CYCLES, FINAL_CYCLES |

The reader takes the settling wait either as one count or by octaves of the band step, and fails on any other form. The BAND of each N is interpolated in frequency between the code table's entries for N = 6 and 12, so a step from 6 to 12 spans 14 bands at typ (three doublings) and a step between neighbours one or two.

In acquisition the model runs the logic's rules. After a load FINE walks from the loaded code at step 1. A walk that agrees with itself for four decisions goes on at step 2, once, and halves back to step 1 at its first reversal. At step 1 every decision used comes from a window on the code in use, so the first reversal at step 1 brackets the right code between the last two codes. FINE tracks from halfway between them (the lower code and fraction 4), or from the entry's own code and fraction where the entry was loaded without a drift and its code is one of the two. After a count search FINE starts at step 4 and halves at each reversal, and at step 1 a reversal starts tracking from the middle of the last two reversals. Every step blanks the next two decisions, and one window in four is a DIST window. DIST tracks after its first reversal. In tracking both loops count to the decimation with the frame of 16, FINE in eighths of a step with the dither. LOCK needs 16 used windows with no miss, both loops tracking and a frequency decision of each sign, with signs counted from the 16th window of tracking. The decision of a window acts three falling edges after the edge that set its mode.

Each window's REF offset is the phase the window before left plus the frequency error of the FINE held over the reference period, half of it at the code before the falling edge and half at the code after. A window injects when its offset lies inside the measured capture range. An early REF beyond the measured pull injects only that far ahead of the ring's own edge, and the rest stays as phase for the next window. A window outside the range misses, moves no code and returns FINE to step 2, or keeps step 1 in the walk after a load. The EIL holds the ring for REF in the next window it does not gate, so that window realigns the phase without a miss, and the logic drops its decision too. Eight misses in 16 windows, the clamp at 32 codes from the code held, or the time-out start the count search, which ends one count (FINE_PER_COUNT, 9 codes) off. The DAC is taken as instant (note model-dac-step). The worst over the 42 ordered pairs of N is taken for these preload errors:

| case | error at the target N |
|---|---|
| exact | 0, loaded without a drift, with the entry's tracking fraction (0.3 of a step) |
| offset | 16 codes either way, loaded without a drift, the plan's relock budget |
| drift | 154 codes (15% of the span, where BAND hops) of the current N carried over as a frequency ratio with the local fine step; the error is what the DAC's curve over 154 codes leaves |
| aged | 10 K and 3% of supply, converted with the fitted sensitivities and carried over the same way |

The drift and aged entries are loaded with a converted drift, so the entry's own code and fraction are never taken for them.

### Against the logic bench

The logic bench closes the RTL around a behavioural plant whose fine step is 66 kHz a code (110 ppm at 600 MHz, 220 ppm at 300 MHz), whose bands are 4.6% apart, and which injects REF from 0.3 ns early to 0.3 T late. Its DAC settles within the load's wait. We ran the model on the present RTL with the plant's figures over the same 42 ordered steps (instant DAC, pull equal to the early limit, band step from the plant's spacing, 0.3 s). Cycles from the N write to LOCK:

| preload | logic bench | model with the plant's figures |
|---|---|---|
| entry written at LOCK | 63 to 81 | 63 to 67 (exact entry with its fraction) |
| after a drift of 154 fine steps, converted | 65 to 95 | 63 to 87 (one to four codes off, converted) |
| 16 codes off | 106 to 124 | 107 to 111 |

The logic bench figures are those of the logic's own document (section Testbench). The model's ranges start at or just below the logic bench's fastest steps and end below its slowest. It takes the right code 0.3 of a step above a whole code at every N and carries no trim move during acquisition, and either may account for the logic bench's spread above it. We did not check which. We did not read the residual that the plant's conversion leaves after the drift, so that row compares ranges only.

LOR follows the logic's watchdog in two kinds of window. In an ungated window of tracking, with the windows at the measured capture range, the first window without a REF edge misses and closes at its late end, and the EIL holds the ring in the next one until its time-out, whose TIMEOUT sets LOR at once. The time-out is 1.56, 1.71 and 1.32 reference periods at typ, slow and fast, from the whole-core open-loop runs with REF stopped in a realignment (note on the EIL's time-out, schematic), which this bench does not repeat. In a gated window, such as the calibration slot, the ring runs free and only the gap count sets LOR, one ring_half cycle after the count passes twice the last period plus two. The count restarts at most three ring_half cycles after each REF fall, and the rule is read from the RTL by `model/rtl.py`. The delay is counted from the first edge that would have taken REF off the level it stopped at, as in the logic bench, at eight phases across a period, stopped high and stopped low, for every N. REF stopping against the level it holds makes an early edge of its own, and an early rise injects only if it falls inside a window. The gated window sets the figure, 3.5 periods at N = 6 and 7.

The tracking bandwidth is that of each decimated loop linearised by its decision noise. A sign detector with Gaussian noise sigma has a gain of sqrt(2/pi) / sigma, and an up-down count to the decimation D moves the code by the mean decision over D, so the loop gain per reference cycle is g = r q sqrt(2/pi) / (D sigma), with r the decisions per cycle (12/16 for FINE, 3/16 for DIST) and q the detector's change for one code (s T_ref for FINE, d for DIST). The bandwidth is -ln(1 - g) f_ref / (2 pi). sigma is taken from the decisions of the jitter run itself, and D is the logic's reset decimation (4). The logic moves FINE by an eighth of a step per count, with a dither whose ripple also sets the sign's gain. The jitter sequence carries neither, so the figure is that of a loop moving whole steps.

## Inputs

| input | typ | slow | fast | source |
|---|---|---|---|---|
| BAND, FINE for 600 MHz | 23, 527 | 28, 664 | 18, 389 | `benches/lib/codes.tcl`, written by `make codes` |
| ring frequency in the kick run | 601.0 MHz | 600.8 MHz | 601.4 MHz | kick run |
| white ring jitter per cycle | 0.81 ps | 0.81 ps | 0.83 ps | kick run and `.noise` |
| slow ring noise at 100 kHz, of it the bias lines | 4.6e-31 s^2/Hz, 99% | 3.6e-31 s^2/Hz, 99% | 4.5e-31 s^2/Hz, 99% | kick run and `.noise` |
| fine step at N = 12 | 107 ppm | 85 ppm | 132 ppm | whole core, injection gated, at FINE plus and minus 32, eight periods each |
| fine step at N = 6 | 109 ppm | 88 ppm | 129 ppm | the N = 12 step, scaled by the stage currents' ratio between the two codes |
| supply, +3% | +0.04% | -0.27% | +0.18% | stage currents, frequency as current over supply |
| temperature, +10 K | +0.39% | +1.09% | -0.27% | stage currents |
| earliest REF that injects | 143 ps | 145 ps | 152 ps | capture run, lower bound (no early window was refused) |
| pull, furthest an early REF moves the injected edge ahead of the ring's own | 72 ps | 3.4 ps | 126 ps | capture run |
| latest REF that injects | 32.2% of T | 28.1% of T | 34.9% of T | capture run, lower bound (no late window was refused) |
| DIST step, period after injection | 0.87 ps | 0.71 ps | 1.00 ps | capture run, late windows at DIST 0 and 23 |
| DCDL trim step at 600 MHz | 1.12 ps | 0.89 ps | 1.38 ps | DCDL run, TRIM 0 and 127 |
| reference jitter | 1 ps rms | 1 ps rms | 1 ps rms | the jitter budget's share for the reference, white; no reference oscillator is simulated |
| logic counts | load 32 to 38 by band step, realignment 3, time-out 128, decimation 4 | load 32 to 40 | load 32 to 38 | `rtl/reatick_loop.sv`, bands of the code table |

The drift sensitivities, the DAC's curve over 154 codes and the step at N = 6 come from the DC currents of a stage on the DAC's bias, not from the ring's frequency. The currents move 11 to 58% more than the frequency for one code (137, 133 and 140 ppm), so the aged drift is counted in the currents' own codes.

The capture run is an open-loop transient of the whole core at N = 12 and the 600 MHz code. ALIGN holds over the REF edges at 5 and 25 ns, and three test windows follow, each REF edge placed against the edge the ring would make on its own after the injection before it: 0.1 T late at DIST 0, 200 ps early at DIST 12 and 0.38 T late at DIST 23 (note model-capture-run). The offsets that count are measured in the run, the ring's own edge being the last free MX edge plus the median of the four periods before it, and the latency that of the aligning edge, where the ring waits for REF. A window injects when REFG fires and MISS is low after WIN falls. The pull is how far ahead of the ring's own edge the injected MX edge came, exact where that edge fell more than 15 ps behind REF plus the latency. The DIST step is the change of the first CLK_OUT period after injection between the two late windows, whose REF holds the ring until it comes, and is good to about 10% because the two are not held equally long. `measure/capture.py` makes these figures and prints every window. The DCDL run puts the DCDL on the DAC's own leg at the same code, fed from the bias and loaded by the sense amplifier, and steps TRIM from 0 to 127 between two E1 edges.

With one window on each side the capture limits are lower bounds. The exact, drift and aged cases ask a few picoseconds a period of them, and an early REF is pulled only 3 to 126 ps ahead of the ring's own edge, so the pull is the figure that bounds acquisition from a slow ring. At slow a REF 145 ps early fires REFG and is injected only 3.4 ps ahead of the ring's own edge.

## Results

From `signoff sim signoff/reatick.toml model --corner C`, the three corners side by side on commit 4caedea. The block figures come from schematic runs at the codes of `benches/lib/codes.tcl`, and the model runs on them.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| jitter_ps, 10 kHz to 25 MHz | 6.20 | 5.15 | 6.42 | 8 at typ (6 stretch) |
| of it the ring's slow noise, untracked | 5.99 | 4.91 | 6.18 | |
| of it the ring's white noise | 1.47 | 1.46 | 1.50 | |
| of it the FINE and DIST codes | 2.48 | 2.13 | 2.58 | |
| of it the reference | 0.88 | 0.88 | 0.88 | |
| relock_us | 2.42 | 3.34 | 2.42 | 4 |
| relock of an entry 16 codes off (cycles) | 121 | 167 | 121 | |
| relock after the drift of 154 codes, converted (cycles) | 79 | 81 | 79 | |
| relock after the aged drift, converted (cycles) | 71 | 73 | 71 | |
| relock of an exact entry (cycles) | 67 | 69 | 67 | |
| relock after the aged drift taken whole (us) | 59.04 | 59.50 | 59.04 | information |
| lor_periods | 3.50 | 3.50 | 3.50 | 4 |
| hp_corner_error_pct | 5.2 | 5.2 | 5.2 | 10 |
| tracking_bw_mhz | 0.19 | 0.18 | 0.23 | 1 |
| bench wall time, from the bench (s) | 219 | 168 | 280 | 600 (time-out) |

The kick run's time step (25 ps) was halved twice on a copy of the typ run, with the same stage noise. The jitter came out at 6.06 ps at 12.5 ps and 6.21 ps at 6.25 ps, against 6.20 ps, and the ring's frequency moved by 0.1%, so the step is converged for this figure. The parts are each integrated alone, and the codes carry part of the ring's slow noise with the opposite sign, so they do not add in power to the total. The bias lines make 99% of the ring's slow noise at 100 kHz at every corner. That is why the starve DAC's chain from IREF to the sum runs at twice the ring leg's current, which lowers its part of the starve current's relative noise (note on the ring noise's two lobes).

The gated window sets lor_periods at every corner, and with the slow corner's time-out the ungated windows stay at or under 3.17 periods for any late end up to half a ring period. The worst relock case at every corner is the entry 16 codes off. At slow an early REF is pulled only 3.4 ps a window, so the phase that stays behind carries the walk after the load past the right code. The logic realigns once when its step-1 walk ends more than two codes from the loaded code, and without that every step of this entry into N = 6 with a band step of 4 or more went through the count search (notes on the slow pull and on relock with a weak pull).

The model's relock agrees with the logic bench's write-to-LOCK figures where both have the same case. With the plant's figures the model gives 63 to 67 cycles for a fresh entry and 107 to 111 for 16 codes off, against 63 to 81 and 106 to 124 on the logic bench before the realigning walk (up to 143 with it) (section Against the logic bench). On the block figures of typ and fast the model's 16-code case takes 121 cycles with the realigning walk, inside the logic bench's range.

The corner error is the same at every corner because the white ring sequence is the same random sequence scaled, and the corner does not depend on the scale. Simulations of other blocks shared the machine's eight cores during these runs. The plot below was drawn afterwards from the typ run's outputs by the model alone (5 s).

![Phase noise by source at typ, model bench on commit 4caedea, model estimate on schematic block runs](img/phase_noise.png)

The ring's slow noise, untracked, lies above the total below about 300 kHz. The FINE loop follows it there, so the codes' own contribution carries the same noise with the opposite sign, and the parts do not add in power. The lines at 50 MHz and its multiples are the deterministic pattern of the residual frequency error and distortion.

## Step of N for the loop bench

`python3 -m model.step_of_n FILE.json` prints `settling_cycles`, the reference cycles from the N write to LOCK by the relock rules above (load and realignment included), and `fine_search` (1 when acquisition left for the FINE count search). The file holds:

| key | meaning |
|---|---|
| n_from, n_to | N before and after the step |
| f_ref_hz | reference frequency |
| fine_start | FINE loaded for n_to |
| fine_lock | FINE at lock for n_to |
| band | BAND for n_to |
| fine_step_ppm | fine step at that code |
| band_spacing_pct | band spacing at that code |
| capture_early_s | earliest REF that injects, before the ring's own edge |
| capture_late_frac | latest REF that injects, in ring periods |
| decimation | tracking decimation |

BAND is checked but does not change the settling, because acquisition stays in its band. The band step between the two entries, which sets the logic's wait before the realignment, is taken from their frequency ratio and the band spacing (two bands for 11 to 12 at 4.5%). The early capture limit also stands for the pull, so an early REF inside the range is injected on time. `tests/cases/step_of_n_11_12.json` is the loop bench's 16-code case. With the present logic it locks 107 cycles (2.14 us) from the write, without the count search, because the walk goes on at step 2 after its first four decisions.
