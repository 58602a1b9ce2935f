from dataclasses import dataclass, field

import numpy as np

SOURCES = ("reference", "ring_white", "ring_flicker", "codes")


@dataclass
class Noise:
    reference_sigma: float            # rms jitter of the reference edge, s
    white_variance: float             # ring timing variance added in one cycle, s^2
    flicker_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    flicker_psd: np.ndarray = field(default_factory=lambda: np.zeros(0))   # one-sided, s^2/Hz


@dataclass
class Loops:
    fine_step: float                  # fractional frequency change of one FINE code
    dist_step: float                  # distortion change of one DIST code, s
    fine_fraction: float = 0.3        # the ideal FINE lies this far above the code held
    dist_fraction: float = 0.3
    trim_error_frequency: float = 0.0  # DCDL trim remainder in the frequency mode, s
    trim_error_distortion: float = 0.0
    decimation: int = 8
    blanked: int = 2
    frame: int = 16
    frequency_slots: int = 12
    distortion_slots: int = 3
    gated_every: int = 4              # frames between gated calibration cycles
    capture_early: float = 300e-12    # s
    capture_late: float = 0.3         # of a ring period
    enabled: bool = True


@dataclass
class Run:
    jitter: dict                      # source name: edge-time sequence, s
    fine: np.ndarray                  # FINE code offset from the held code, every period
    dist: np.ndarray
    frequency_noise: float            # rms noise at the frequency decisions, s
    distortion_noise: float
    gated: int
    missed: int
    rate: float


# INCREMENT SEQUENCES

def flicker_increments(count, rate, frequency, psd, rng):
    """Per-cycle increments with the given one-sided PSD, shaped in the
    frequency domain. Below the lowest given frequency the PSD goes on as 1/f."""
    if len(frequency) == 0:
        return np.zeros(count)
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise ValueError("flicker frequencies must rise and its PSD must not be negative")
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros(bins.size)
    inside = (bins > 0) & (bins <= frequency[-1])
    floor = np.maximum(psd, 1e-300)
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(floor)))
    below = (bins > 0) & (bins < frequency[0])
    shape[below] = floor[0] * frequency[0] / bins[below]
    amplitude = np.sqrt(shape * rate * count) / 2
    spectrum = amplitude * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    return np.fft.irfft(spectrum, n=count)


# REALIGNED JITTER SEQUENCE

def simulate(n, f_ref, noise, loops, periods, seed=1):
    """Edge times of the output, one a cycle, against the ideal grid.

    The injected edge is the reference edge. Each of the N - 1 free-running
    edges after it adds one ring increment and the period error of the FINE
    code held, and the period after injection is short by the distortion of
    the DIST code held. A gated calibration cycle skips the injection, and
    so does a window whose REF edge falls outside the capture range, so the
    ring runs on from its own edge. The FINE and DIST bang-bang loops take
    their decisions from the same edges, with two decisions blanked after
    every step because those windows ran on the old code.
    """
    rng = np.random.default_rng(seed)
    t_ring = 1 / (n * f_ref)
    rate = n * f_ref
    count = periods * n

    increments = np.zeros((4, periods, n))
    increments[1] = rng.standard_normal((periods, n)) * np.sqrt(noise.white_variance)
    increments[2] = flicker_increments(count, rate, noise.flicker_frequency, noise.flicker_psd,
                                       rng).reshape(periods, n)
    reference = np.zeros((4, periods))
    reference[0] = rng.standard_normal(periods) * noise.reference_sigma

    jitter = np.zeros((4, periods, n))
    fine_codes = np.zeros(periods)
    dist_codes = np.zeros(periods)
    frequency_errors, distortion_errors = [], []

    fine = dist = 0
    fine_pending = []                 # (period it takes effect, new code)
    dist_pending = []
    fine_count = dist_count = 0
    fine_blank = dist_blank = 0
    free = np.zeros(4)
    gated_periods = missed_periods = 0
    late = loops.capture_late * t_ring

    for period in range(periods):
        while fine_pending and fine_pending[0][0] <= period:
            fine = fine_pending.pop(0)[1]
        while dist_pending and dist_pending[0][0] <= period:
            dist = dist_pending.pop(0)[1]
        fine_codes[period] = fine
        dist_codes[period] = dist

        slot = period % loops.frame
        frame = period // loops.frame
        gated = (loops.enabled and slot == loops.frame - 1
                 and frame % loops.gated_every == loops.gated_every - 1)
        gated_periods += gated

        # REF against the ring's own edge, positive when REF is early
        early = free.sum() - reference[:, period].sum() if period else 0.0
        missed = not gated and not -late <= early <= loops.capture_early
        missed_periods += missed
        injected = not gated and not missed

        # a missed window carries no frequency or distortion information
        if missed:
            fine_count = dist_count = 0

        # frequency decision: REF early means a slow ring, FINE up
        if loops.enabled and period and injected and slot < loops.frequency_slots:
            frequency_errors.append(early - free[3])
            up = early + loops.trim_error_frequency > 0
            if fine_blank:
                fine_blank -= 1
            else:
                fine_count += 1 if up else -1
                if abs(fine_count) >= loops.decimation:
                    fine_pending.append((period + 3, fine + (1 if up else -1)))
                    fine_count = 0
                    fine_blank = loops.blanked

        # period error of the code held: FINE up makes the ring faster
        slow = -loops.fine_step * (fine - loops.fine_fraction) * t_ring
        short = loops.dist_step * (loops.dist_fraction - dist)

        start = reference[:, period] if injected else free.copy()
        steps = increments[:, period, :].copy()
        steps[:, 0] = 0.0
        steps[3, 1:] += slow
        if injected:
            steps[3, 1] -= short
        row = start[:, None] + np.cumsum(steps, axis=1)
        jitter[:, period, :] = row

        # the ring's own edge where the next injection lands
        if period + 1 < periods:
            free = row[:, -1] + increments[:, period + 1, 0]
            free[3] += slow

        # distortion decision: the period after injection against the
        # DCDL, which follows the ring's own period
        distortion_slot = loops.frequency_slots <= slot < loops.frequency_slots + loops.distortion_slots
        if loops.enabled and injected and distortion_slot:
            after = steps[:, 1].sum() - slow
            distortion_errors.append(after + short)
            longer = after + loops.trim_error_distortion < 0
            if dist_blank:
                dist_blank -= 1
            else:
                dist_count += 1 if longer else -1
                if abs(dist_count) >= loops.decimation:
                    dist_pending.append((period + 3, dist + (1 if longer else -1)))
                    dist_count = 0
                    dist_blank = loops.blanked

    sequences = {name: jitter[index].ravel() for index, name in enumerate(SOURCES)}
    return Run(sequences, fine_codes, dist_codes,
               float(np.std(frequency_errors)) if frequency_errors else 0.0,
               float(np.std(distortion_errors)) if distortion_errors else 0.0,
               gated_periods, missed_periods, rate)


def total(run):
    return sum(run.jitter.values())
