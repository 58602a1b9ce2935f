# Phase-domain model

The model follows the output edge by edge. With an injection strength of one the injected edge is the reference edge, so the ring's accumulated noise is cleared once every reference period and the ring adds noise only over the N - 1 free-running edges that follow. The model takes its ring noise, fine step and drift sensitivities from transistor runs of the same corner, made by the `model` bench, and runs the FINE and DIST bang-bang loops of the plan on the edges it makes. Every jitter figure below is an estimate from simulated sensitivities and device noise. ngspice devices are silent in transient, so no figure here is the jitter of a simulated waveform.

## Jitter sequence

Edge j of reference period m (j = 0 is the injected edge) lies x(m, j) from its ideal time:

    x(m, 0) = y(m)
    x(m, j) = x(m, j-1) + z(m, j) + e(m) T - tau(m) [j = 1],    j = 1 ... N-1

- y(m) is the reference edge's jitter, white.
- z(m, j) is the ring's increment in one cycle, white plus a slow part (below).
- e(m) T is the period error of the FINE code held, e(m) = -s (FINE(m) - FINE*), with s the fine step as a fraction of the frequency and FINE* the ideal code, which lies 0.3 of a code above a whole code.
- tau(m) is the distortion, the period after injection being short by tau(m) = d (DIST* - DIST(m)), with d the DIST step.

A gated calibration cycle (one in 64 reference cycles) injects nothing, so x(m, 0) is the ring's own edge, x(m-1, N-1) + z + e T, and the noise goes on accumulating for another period. A window whose REF edge falls outside the capture range does the same and gives no decision. No window missed in the runs below.

The loops take their decisions from the same edges. A frequency window compares the ring's own edge at the next injection with the reference edge, and a DIST window compares the period after injection with the DCDL, which follows the ring's own period. The DCDL trim remainder (half a trim step) enters both as a fixed offset. A decision acts three cycles later (two-flop synchroniser, code change on REF falling), and the two decisions after a step are blanked, because their windows ran on the old code. In tracking an up-down count to plus or minus 8 moves the code by one. A frame of 16 cycles holds 12 frequency windows, 3 DIST windows and a calibration slot. Residual frequency error and distortion stay in x as the deterministic pattern of each period, so they appear as lines at multiples of 50 MHz, outside the 10 kHz to 25 MHz band.

## Ring noise from the transistors

The ring's noise comes from two runs at the 600 MHz code (N = 12) of the corner's code table, and the fine step from two more runs of the whole core 32 codes either side of it:

- Impulse sensitivity. Thirty kicks of 3 fC, each a 20 ps triangle, are put onto R1 of the whole loaded core with injection gated, 2 + 1/30 ring cycles apart, so that they sweep one cycle. Every crossing of the five ring nodes is fitted to its own offset, a common period, a cubic drift and the shifts of the kicks before it. The shift per coulomb h(phi), with phi counted from R1's rising crossing, is Hajimiri's Gamma(phi) / (omega0 q_max).
- Stage noise. One ring stage on the DAC's bias at the same code (bias and dac_starve in transistors) is held at the input and output voltages of ten phases of the cycle, read from the kick run before the first kick, and loaded by the next stage. `.noise` from 1 kHz to 10 GHz gives the output short-circuit current noise S(f, phi), which includes the noise of the bias lines.

With S_w(phi) the flat level above 100 MHz and S_x(f, phi) = S(f, phi) - S_w(phi) the slow excess (flicker of the stage and the bias lines), the ring's increment z has

    var(z) = 5 T mean( h^2 S_w / 2 )                      white, per cycle
    S_z(f) = ( 5 T mean( h sqrt(S_x(f)) ) )^2             slow part, one-sided

where the mean is over one cycle. The first line is Hajimiri's white result in terms of Gamma_rms weighted by the cyclostationary noise, the second his upconversion through Gamma_dc. The five stages are taken to have R1's sensitivity and noise. The white parts add as uncorrelated. The slow parts add in amplitude, which is right for the shared bias lines and pessimistic by up to five in power for each transistor's own flicker.

## Spectrum and corner

The model runs 2^20 edges (about 87,000 reference periods) with a fixed seed, and the PSD is a Welch estimate with Hann segments of 2^17 edges. Phase noise is L(f) = (2 pi 600 MHz)^2 S_x(f) / 2 with S_x one-sided, and the jitter is the root of its integral from 10 kHz to 25 MHz.

For white reference and ring noise the sequence has the closed form of the realigned-jitter analysis in *Design of Near-Threshold Injection-Locked Clock Multiplier*, section 2.1, with omega = 2 pi f / (N f_ref) and one-sided densities:

    S(f) = 2 / (N f_ref) [ sigma_ref^2 sin^2(N omega / 2) / (N sin^2(omega / 2))
                         + sigma_z^2 sum(q = 1 ... N-1) sin^2(q omega / 2) / (N sin^2(omega / 2)) ]

The ring term rises as f^2 from a plateau of sigma_z^2 (N-1)(2N-1)/6 and then follows the free-running shape of the period jitter, 2 (N-1) sigma_z^2 / N over 4 sin^2(omega / 2). We take the corner where that shape meets the plateau, 4 sin^2(omega_c / 2) = 12 / (N (2N-1)), which is 19.95 MHz, 0.40 f_ref, at N = 12, as the thesis gives. The thesis writes the sequence with N increments per period instead of N - 1, which would put the corner 8% lower at N = 12. The model's figure uses its own sequence with the gated cycle and the loops, the ring's white part alone and the deterministic pattern taken out. Its corner is 18.9 MHz, 5.2% below the closed form (note model-corner-fit).

## Relock, loss of reference and bandwidth

Relock follows the plan's DVFS sequence: gate one cycle, realign in two (ALIGN racing REF), walk at step 2 with one decision every three cycles, halving the step at each reversal, and LOCK once the last 16 windows injected since the code reached its lock value, the loop is tracking (a reversal at step 1) and the frequency decisions took both signs. A window whose REF edge falls outside the capture range misses, moves nothing and returns the step to 2. Eight misses in 16 windows, the clamp at 32 codes from the code held, or no LOCK by cycle 128 start the FINE count search (about 2,800 cycles), which ends 9 codes off and acquires again at step 4. The worst over all 42 ordered pairs of N is taken for these preload errors:

| case | error at the target N |
|---|---|
| exact | 0 |
| offset | 16 codes either way |
| drift | 154 codes (15% of the span, where BAND hops) of the current N carried over as a frequency ratio with the local fine step; the error is what the DAC's curve over 154 codes leaves |
| aged | 10 K and 3% of supply, converted with the fitted sensitivities and carried over the same way |

LOR is set by the watchdog on the divider's clock, one ring period after the second of two windows in a row closes with no REF rising edge. The delay is counted from the moment REF stops, at eight phases across a period, stopped high and stopped low, for every N. REF stopping high after its falling edge makes a rising edge, which injects only if it falls inside a window.

The tracking bandwidth is that of each decimated loop linearised by its decision noise. A sign detector with Gaussian noise sigma has a gain of sqrt(2/pi) / sigma, and an up-down count to 8 moves the code by the mean decision over 8, so the loop gain per reference cycle is g = r q sqrt(2/pi) / (8 sigma), with r the decisions per cycle (12/16 for FINE, 3/16 for DIST) and q the detector's change for one code (s T_ref for FINE, d for DIST). The bandwidth is -ln(1 - g) f_ref / (2 pi). sigma is taken from the decisions of the jitter run itself. The bench uses a decimation of 8. A decimation of 4 would about double both bandwidths, to about 0.7 MHz at most on these runs.

## Inputs

| input | typ | slow | fast | source |
|---|---|---|---|---|
| BAND, FINE for 600 MHz | 21, 616 | 27, 419 | 16, 411 | code table of the ESED bench |
| ring frequency in the kick run | 602.1 MHz | 602.6 MHz | 602.7 MHz | kick run |
| white ring jitter per cycle | 0.76 ps | 0.77 ps | 0.82 ps | kick run and `.noise` |
| fine step at N = 12 | 114 ppm | 92 ppm | 128 ppm | whole core, injection gated, at FINE plus and minus 32 |
| fine step at N = 6 | 115 ppm | 94 ppm | 125 ppm | the N = 12 step, scaled by the stage currents' ratio between the two codes |
| supply, +3% | +0.09% | -0.25% | +0.23% | stage currents, frequency as current over supply |
| temperature, +10 K | +0.38% | +0.99% | -0.28% | stage currents |
| reference jitter | 1 ps rms | 1 ps rms | 1 ps rms | the jitter budget's share for the reference, white; not a measured oscillator |
| DIST step | 2 ps | 2 ps | 2 ps | distortion step budget |
| DCDL trim step | 1.5 ps | 1.5 ps | 1.5 ps | trim step budget |
| capture range | 300 ps early, 0.3 T late | same | same | capture range budget |

The drift sensitivities, the DAC's curve over 154 codes and the step at N = 6 come from the DC currents of a stage on the DAC's bias, not from the ring's frequency. The currents move 10 to 45% more than the frequency for one code (136, 133 and 139 ppm), so the aged drift is counted in the currents' own codes. The DIST step, trim step and capture range are budget figures. The capture range measured on the present circuits is far short of the budget (about 56 ps early at typ, none at slow). At slow, with no early capture, every relock that starts with a slow ring would miss and go to the FINE search.

## Results

From `signoff sim signoff/reatick.toml model` at each corner on commit e0ab746, schematic block runs and the model on them, one corner at a time:

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| jitter_ps, 10 kHz to 25 MHz | 3.31 | 3.50 | 2.51 | 8 at typ (6 stretch) |
| relock_us | 0.86 | 0.86 | 0.86 | 4 |
| lor_periods | 2.22 | 2.22 | 2.22 | 4 |
| hp_corner_error_pct | 5.2 | 5.2 | 5.2 | 10 |
| tracking_bw_mhz | 0.33 | 0.32 | 0.35 | 1 |
| relock, aged drift not carried over (us) | 57.4 | 57.4 | 57.4 | information |
| bench wall time (s) | 215 | 199 | 243 | 300 |

The worst relock is the 16-code offset with ALIGN racing REF, 43 cycles at every N. The aged drift is 35, 93 and 36 codes (typ, slow, fast). Carried over as the plan's DVFS sequence carries drift, it leaves one to three codes, but taken whole it passes the clamp at every corner and relock goes through the FINE search, about 57 us. The relock figure therefore depends on the drift conversion, which the logic does not have yet. The corner error is the same at every corner because the white ring sequence is the same random sequence scaled, and the corner does not depend on the scale.

![Phase noise by source at typ, model bench on commit e0ab746, model on schematic block runs](img/phase_noise.png)

The ring's slow noise, untracked, lies above the total below about 300 kHz. The FINE loop follows it there, so the codes' own contribution carries the same noise with the opposite sign, and the parts do not add in power. The lines at 50 MHz and its multiples are the deterministic pattern of the residual frequency error and distortion.

## Step of N for the loop bench

`python3 -m model.step_of_n FILE.json` prints `settling_cycles`, the reference cycles from the N write to LOCK by the relock rules above with one realignment cycle, and `fine_search` (1 when the walk left for the FINE search). The file holds:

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

BAND, the band spacing and the decimation are checked but do not change the settling, because the walk stays in its band and ends before tracking decimates. `tests/cases/step_of_n_11_12.json` is the 16-code case: 8 steps of 2, 24 cycles, with gate 1, realign 1 and the lock window of 16, 42 cycles.
