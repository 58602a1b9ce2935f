from dataclasses import dataclass

import numpy as np

GATE_CYCLES = 1
LOCK_WINDOW = 16
TIMEOUT = 128           # reference cycles from the N write to the FINE search
CLAMP = 32              # codes either side of the code held at realignment
MISS_LIMIT = 8          # misses in the last 16 windows that end acquisition
PRELOAD_STEP = 2
SEARCH_STEP = 4
SEARCH_RESIDUAL = 9     # codes, one count in 1024 cycles
SEARCH_CYCLES = 6 * (32 + 256) + 32 + 1024   # six count steps and the final count


@dataclass
class Relock:
    cycles: int
    searched: bool
    misses: int
    steps: int


@dataclass
class Target:
    f_ref: float
    n: int
    fine_step: float             # fractional frequency of one code
    capture_early: float         # s
    capture_late: float          # fraction of the ring period


def window_offset(target, error_codes, slipped):
    """REF against the ring's own edge, s; positive when REF is early.

    error_codes is the lock code less the code held, so a positive value is
    a slow ring. Each missed window lets the ring run one more period free.
    """
    return (slipped + 1) / target.f_ref * target.fine_step * error_codes


def captured(target, offset):
    late = target.capture_late / (target.n * target.f_ref)
    return -late <= offset <= target.capture_early


def walk(target, start, lock, first_cycle, step, deadline, fraction=0.25):
    """Bang-bang acquisition from start towards lock, one decision every
    window, two blanked after every step, the step halved at each reversal.

    The ideal code lies fraction of a code above lock, so decisions at lock
    still have a sign. Returns the cycle after the step that first reaches
    lock, the cycle where a reversal at step 1 starts tracking, the cycles
    of the frequency decisions with their signs, and the misses, or a
    reason when the walk leaves for the FINE search.
    """
    code = start
    cycle = first_cycle
    slipped = 0
    misses = []
    last = 0
    reached = first_cycle if start == lock else None
    decisions = []
    while cycle < deadline:
        error = lock + fraction - code
        offset = window_offset(target, error, slipped)
        if not captured(target, offset):
            slipped += 1
            misses.append(1)
            step = PRELOAD_STEP
            last = 0
            reached = None
            if sum(misses[-16:]) >= MISS_LIMIT:
                return Walk(None, None, decisions, sum(misses), "misses", cycle + 1)
            cycle += 1
            continue
        slipped = 0
        misses.append(0)
        direction = 1 if error > 0 else -1
        decisions.append((cycle, direction))
        if last and direction != last:
            if step == 1:
                return Walk(reached, cycle, decisions, sum(misses), None, cycle)
            step = max(1, step // 2)
        last = direction
        code += direction * step
        if abs(code - start) > CLAMP:
            return Walk(None, None, decisions, sum(misses), "clamp", cycle + 1)
        cycle += 3
        if code == lock and reached is None:
            reached = cycle
    return Walk(None, None, decisions, sum(misses), "timeout", deadline)


@dataclass
class Walk:
    reached: int
    tracking: int
    decisions: list
    misses: int
    reason: str
    ended: int


def lock_cycle(found):
    """First cycle where the last LOCK_WINDOW windows since the code reached
    its lock value injected, the loop was tracking, and the frequency
    decisions took both signs. In tracking the decision noise, a few ps,
    is far above the error of a fraction of a code, so two tracking windows
    give both signs."""
    return max(found.reached + LOCK_WINDOW, found.tracking + 2)


def relock_cycles(target, start, lock, realign=1):
    """Reference cycles from the N write to LOCK after a preload.

    Gate one cycle, realign (one cycle, two when ALIGN races REF), walk at
    step 2, then the 16-cycle lock window. A walk that misses too often,
    reaches the clamp or can't lock before the time-out goes to the FINE
    count search, which ends 0.1% off, and acquires again at step 4.
    """
    first = GATE_CYCLES + realign
    found = walk(target, start, lock, first, PRELOAD_STEP, TIMEOUT)
    if found.reason is None and lock_cycle(found) <= TIMEOUT:
        return Relock(lock_cycle(found), False, found.misses, len(found.decisions))

    restart = min(found.ended, TIMEOUT) + SEARCH_CYCLES + realign
    again = walk(target, lock - SEARCH_RESIDUAL, lock, restart, SEARCH_STEP, restart + 10 * TIMEOUT)
    if again.reason is not None:
        raise RuntimeError(f"no lock after the FINE search: {again.reason}")
    return Relock(lock_cycle(again), True, found.misses + again.misses,
                  len(found.decisions) + len(again.decisions))


# LOSS OF REFERENCE

def lor_periods(n, capture_early, capture_late, f_ref, phases=8, ring_delay=1.0):
    """Reference periods from REF stopping to LOR, worst of phases across
    one period with REF stopped high and stopped low.

    Windows sit at the expected REF rising edges, from capture_early before
    to capture_late ring periods after. The watchdog on the divider's clock
    sets LOR when two windows in a row close with no REF rising edge, one
    ring period after the second closes.
    """
    t_ref = 1 / f_ref
    early = capture_early / t_ref
    late = capture_late / n
    worst = 0.0
    cases = []
    for index in range(phases):
        stop = index / phases
        for level in ("high", "low"):
            # REF is high for the first half period after its rising edge at 0
            rising = []
            if level == "high" and stop >= 0.5:
                rising.append(stop)
            flagged = None
            missed = 0
            for window in range(1, 8):
                seen = any(window - early <= edge <= window + late for edge in rising)
                missed = 0 if seen else missed + 1
                if missed == 2:
                    flagged = window + late + ring_delay / n
                    break
            if flagged is None:
                raise RuntimeError(f"LOR never set with REF stopped {level} at {stop}")
            delay = flagged - stop
            cases.append((stop, level, delay))
            worst = max(worst, delay)
    return worst, cases


# TRACKING BANDWIDTH

def bang_bang_bandwidth(step, noise_sigma, decisions_per_cycle, decimation, f_ref):
    """Bandwidth of a decimated bang-bang loop linearised by its decision noise.

    The sign detector's gain is sqrt(2/pi) / sigma for Gaussian noise, and an
    up-down counter to +-decimation moves the code by the mean decision over
    decimation per decision. step is the detector's input change of one code.
    """
    if noise_sigma <= 0:
        raise ValueError("a bang-bang loop without decision noise has no linear bandwidth")
    gain = np.sqrt(2 / np.pi) / noise_sigma
    loop_gain = decisions_per_cycle * step * gain / decimation
    return -np.log(max(1e-9, 1 - min(loop_gain, 0.999999))) * f_ref / (2 * np.pi)
