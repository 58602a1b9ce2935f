from dataclasses import dataclass

import numpy as np

from model import rtl

FRACTION = 0.3          # the right FINE and DIST lie this far above a whole code
FREQUENCY, DISTORTION, CALIBRATION = "frequency", "distortion", "calibration"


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
    capture_early: float         # s, earliest REF that injects
    capture_late: float          # fraction of the ring period
    pull: float = None           # s, furthest ahead of the ring's own edge an early REF injects; None for capture_early
    dac_tau: float = 0.0         # REF cycles, first-order lag of the ring's frequency behind FINE


# ACQUISITION AND TRACKING

class Loops:
    """The FINE and DIST loops, miss count, lock flags and DVFS time-out of
    the logic, one REF falling edge at a time, around a ring whose REF
    offset follows FINE.

    Window w runs between falling edges w and w + 1 on the codes and mode
    registered at edge w, and its decision reaches the loops at edge w + 3.
    Its REF offset is the phase left by the window before plus the period
    error of the reference period before it, which sees the FINE of edge
    w - 1 for its first half and that of edge w for its second.
    """

    def __init__(self, sequence, target, start, lock, edge, step, relock_pending,
                 decimation, entry_fraction=0, drifted=False, fraction=FRACTION, realigned=False):
        self.sequence = sequence
        self.decimation = decimation
        self.target = target
        self.ideal = lock + fraction
        self.dist_ideal = fraction
        self.edge = edge
        self.relock_pending = relock_pending
        self.first = relock_pending     # no reversal at step 1 yet after a load
        self.run = 0                    # agreeing decisions of the step-1 walk, 3 once spent
        self.realigned = realigned      # the walk from this load has realigned once

        self.tags = {edge: FREQUENCY}
        self.outcomes = {}
        self.lost = False               # last window missed, the EIL realigns the next one
        self.slot = 1
        self.frame = 0
        self.wait = 0
        self.code = start
        self.out = start
        self.effective = float(start)
        self.previous = start
        self.residual = 0.0
        self.anchor = start
        self.entry_fraction = entry_fraction
        self.drifted = drifted          # the load converted a drift into the entry
        self.turn = start
        self.fraction = 0
        self.step = step
        self.last = False
        self.seen = False
        self.track = False
        self.accumulator = 0
        self.blank = 0
        self.dist = 0
        self.dist_last = False
        self.dist_seen = False
        self.dist_track = False
        self.dist_accumulator = 0
        self.dist_blank = 0
        self.history = [0] * 16
        self.since_up = sequence.lock_window
        self.since_down = sequence.lock_window
        self.clean = 0
        self.sign_blank = 0
        self.misses = 0
        self.decisions = []
        self.reason = None

        # windows after the realigning injection, before the first one the loops use
        for window in (edge - 2, edge - 1):
            self.run_window(window, None)

    # RING

    def offset(self):
        """REF against the ring's own edge, s; positive when REF is early."""
        tau = self.target.dac_tau
        if tau > 0:
            before = self.effective
            self.effective = self.out + (before - self.out) * np.exp(-1 / tau)
            mean = 0.5 * (before + self.effective)
        else:
            mean = 0.5 * (self.previous + self.out)
        self.previous = self.out
        return self.residual + self.target.fine_step * (self.ideal - mean) / self.target.f_ref

    def run_window(self, window, tag):
        offset = self.offset()
        target = self.target
        late = target.capture_late / (target.n * target.f_ref)
        pull = target.capture_early if target.pull is None else target.pull
        if tag == CALIBRATION:
            self.residual = offset
            self.outcomes[window] = (False, False)
            return
        # After a missed window the EIL takes REF only after the late limit
        # and holds the ring for it, so this window realigns, reports no
        # miss, and the logic drops its decision
        if self.lost:
            self.lost = False
            self.residual = 0.0
            self.outcomes[window] = (False, None)
            return
        # A window that misses holds the ring until it closes, at the late limit
        if not -late <= offset <= target.capture_early:
            self.residual = offset + late
            self.outcomes[window] = (True, False)
            self.lost = True
            return
        self.residual = max(0.0, offset - pull)
        if tag == DISTORTION:
            decision = self.dist_ideal > self.dist
        else:
            decision = offset > 0
        self.outcomes[window] = (False, decision)

    # LOGIC

    def clock(self):
        """One REF falling edge. Returns "lock" once LOCK is registered and
        "search" when the logic leaves for the FINE count search."""
        sequence = self.sequence
        edge = self.edge
        self.run_window(edge, self.tags[edge])
        tag = self.tags.get(edge - 2)
        missed, decision = self.outcomes[edge - 2]
        used = tag is not None and not missed and decision is not None
        window_missed = tag is not None and missed
        both = self.track and self.dist_track
        enter_search = False

        # frame
        cal_slot = both and self.slot == 15 and self.frame == 3
        if both:
            dist_mode = 12 <= self.slot <= 14
        else:
            dist_mode = self.slot % sequence.dist_every == sequence.dist_every - 1
        next_tag = CALIBRATION if cal_slot else DISTORTION if dist_mode else FREQUENCY
        slot = (self.slot + 1) % 16
        frame = (self.frame + 1) % 4 if self.slot == 15 else self.frame
        self.wait += 1

        # misses
        self.history = self.history[1:] + [int(window_missed)]
        self.misses += int(window_missed)
        if sum(self.history) >= sequence.miss_limit:
            enter_search = True
            self.reason = "misses"

        # frequency loop
        code, target_code = self.code, self.code
        blank = max(0, self.blank - 1)
        step, last, seen, track = self.step, self.last, self.seen, self.track
        first, run = self.first, self.run
        fraction, accumulator, turn = self.fraction, self.accumulator, self.turn
        realign = False
        if window_missed:
            track, fraction, step, seen, accumulator = False, 0, sequence.miss_step, False, 0
            if self.first:
                step = sequence.walk_miss_step
        elif used and tag == FREQUENCY and self.blank == 0:
            self.decisions.append((edge, 1 if decision else -1))
            if not self.track:
                seen, last = True, decision
                if self.seen and decision != self.last:
                    turn, run = code, 3
                    if self.step == 1:
                        track = True
                    else:
                        step = self.step // 2
                elif self.first and self.seen and self.run == sequence.walk_run:
                    step, run = sequence.walk_step, 3
                elif self.first and self.seen and self.run != 3:
                    run = self.run + 1
                target_code = move(code, decision, step)
                blank = sequence.fine_blank
                if track:
                    first = False
                far = min(abs(code - self.anchor), abs(target_code - self.anchor)) > sequence.walk_reach
                if track and self.first and not self.realigned and far:
                    # a walk that went further than walk_reach from the loaded code realigns and walks again
                    track, first, realign, target_code = False, True, True, code
                elif track and self.first:
                    # the first reversal after a load, at step 1, brackets the right code
                    if not self.drifted and not self.realigned and self.anchor in (code, target_code):
                        target_code, fraction = self.anchor, self.entry_fraction
                    else:
                        target_code, fraction = min(code, target_code), sequence.middle_fraction
                elif track:
                    target_code = (self.turn + code + 1) // 2
            else:
                accumulator += 1 if decision else -1
                if abs(accumulator) == self.decimation:
                    accumulator, blank = 0, sequence.fine_blank
                    if decision and fraction != 7:
                        fraction += 1
                    elif not decision and fraction != 0:
                        fraction -= 1
                    else:
                        target_code = move(code, decision, 1)
                        fraction = 0 if decision else 7

        # distortion loop
        dist = self.dist
        dist_blank = max(0, self.dist_blank - 1)
        dist_seen, dist_last, dist_track = self.dist_seen, self.dist_last, self.dist_track
        dist_accumulator = self.dist_accumulator
        if used and tag == DISTORTION and self.dist_blank == 0:
            if not self.dist_track:
                dist_seen, dist_last = True, decision
                if self.dist_seen and decision != self.dist_last:
                    dist_track = True
                dist, dist_blank = dist + (1 if decision else -1), sequence.dist_blank
            else:
                dist_accumulator += 1 if decision else -1
                if abs(dist_accumulator) == self.decimation:
                    dist += 1 if decision else -1
                    dist_accumulator, dist_blank = 0, sequence.dist_blank

        # clamp around the code held at realignment
        if abs(target_code - self.anchor) >= sequence.clamp:
            enter_search = True
            self.reason = self.reason or "clamp"
        else:
            code = target_code
        anchor = code if track else self.anchor

        # lock
        window = sequence.lock_window
        sign_blank = max(0, self.sign_blank - 1)
        since_up, since_down, clean = self.since_up, self.since_down, self.clean
        if used:
            since_up, since_down, clean = min(window, since_up + 1), min(window, since_down + 1), min(window, clean + 1)
            if tag == FREQUENCY and self.sign_blank == 0:
                if decision:
                    since_up = 0
                else:
                    since_down = 0
        if window_missed:
            clean = 0
        if track and not self.track:
            since_up, since_down, sign_blank = window, window, sequence.sign_blank

        # DVFS time-out
        if self.relock_pending and ((self.wait == sequence.relock_cycles and not both)
                             or self.wait == 2 * sequence.relock_cycles):
            enter_search = True
            self.reason = self.reason or "timeout"

        lock = (not enter_search and track and dist_track and clean == window
                and since_up < window and since_down < window)

        # registers
        self.slot, self.frame = slot, frame
        self.code, self.step, self.last, self.seen, self.track = code, step, last, seen, track
        self.first, self.run = first, run
        self.fraction, self.accumulator, self.turn, self.anchor, self.blank = fraction, accumulator, turn, anchor, blank
        self.dist, self.dist_blank, self.dist_accumulator = dist, dist_blank, dist_accumulator
        self.dist_seen, self.dist_last, self.dist_track = dist_seen, dist_last, dist_track
        self.since_up, self.since_down, self.clean, self.sign_blank = since_up, since_down, clean, sign_blank
        self.edge = edge + 1
        self.tags[self.edge] = next_tag
        self.out = dithered(code, fraction, slot) if track else code
        if enter_search:
            return "search"
        if realign:
            return "realign"
        return "lock" if lock else None


def move(code, up, step):
    return min(1023, code + step) if up else max(0, code - step)


def dithered(code, fraction, slot):
    """FINE in tracking: one step up for fraction of every eight cycles,
    and a dither of one step up for two cycles and down for two."""
    phase = slot % 8
    out = code
    if phase < fraction:
        out = min(1023, out + 1)
    if phase // 2 == 0:
        out = min(1023, out + 1)
    if phase // 2 == 2:
        out = max(0, out - 1)
    return out


def acquire(sequence, target, start, lock, edge, step, relock_pending, deadline, decimation, entry_fraction=0,
            drifted=False):
    loops = Loops(sequence, target, start, lock, edge, step, relock_pending, decimation, entry_fraction, drifted)
    while loops.edge < deadline:
        state = loops.clock()

        # A walk that realigns goes on from the code it held, and the
        # realignment restarts the time-out
        if state == "realign":
            walked = loops
            edge = walked.edge + sequence.realign_cycles
            deadline = edge + 2 * sequence.relock_cycles + 1
            loops = Loops(sequence, target, walked.code, lock, edge, sequence.load_step, True, decimation,
                          realigned=True)
            loops.misses, loops.decisions = walked.misses, list(walked.decisions)
        elif state == "lock":
            return loops, loops.edge
        elif state == "search":
            return loops, None
    loops.reason = "deadline"
    return loops, None


def relock_cycles(target, start, lock, sequence=None, decimation=None, entry_fraction=0, band_step=0,
                  drifted=False):
    """REF cycles from the N write to LOCK after a DVFS load, by the logic's
    own sequence: the load and its DAC settling, which may grow with the
    band_step between the two entries, the realignment, acquisition from
    step 1 and the lock rules. A walk that misses too often, reaches the
    clamp or times out goes to the FINE count search, which ends one count
    (FINE_PER_COUNT codes) off, and acquires again after a realignment."""
    sequence = sequence or rtl.read()
    decimation = decimation or sequence.decimation
    first = sequence.load_cycles(band_step) + sequence.realign_cycles
    limit = first + 2 * sequence.relock_cycles + 1
    found, locked = acquire(sequence, target, start, lock, first, sequence.load_step, True,
                            limit, decimation, entry_fraction, drifted)
    if locked is not None:
        return Relock(locked, False, found.misses, len(found.decisions))

    restart = found.edge + sequence.search_total + sequence.realign_cycles
    again, locked = acquire(sequence, target, lock - sequence.fine_per_count, lock, restart,
                            sequence.search_step, False, restart + 10 * sequence.relock_cycles,
                            decimation)
    if locked is None:
        raise RuntimeError(f"no lock after the FINE count search: {again.reason}")
    return Relock(locked, True, found.misses + again.misses, len(found.decisions) + len(again.decisions))


# LOSS OF REFERENCE
# REF rises at 0 and falls at 0.5 in reference periods, and stops at a phase
# of that period at a level. A stop against the level REF holds makes an
# early edge of its own. The delay to LOR counts from the first edge that
# would have taken REF off the level it stopped at.

def missing_edge(stop, level):
    if level == "low":
        return 1.0
    return 0.5 if stop < 0.5 else 1.5


def lor_periods(n, capture_early, capture_late, f_ref, timeout, phases=8):
    """Reference periods from the first missing REF edge to LOR in tracking
    windows that are not gated, worst of phases across one period with REF
    stopped high and stopped low.

    Windows sit at the expected REF rising edges, from capture_early before
    to capture_late ring periods after. The first window without a REF edge
    misses, and its edge comes at the late end. The EIL holds the ring in the
    next window, which opens one ring period ahead of its own edge, for a REF
    edge until its time-out (timeout reference periods), and TIMEOUT sets LOR
    at once.
    """
    t_ref = 1 / f_ref
    early = capture_early / t_ref
    late = capture_late / n
    worst = 0.0
    cases = []
    for index in range(phases):
        stop = index / phases
        for level in ("high", "low"):
            rising = [stop] if level == "high" and stop >= 0.5 else []
            missed = next(window for window in range(1, 3)
                          if not any(window - early <= edge <= window + late for edge in rising))
            flagged = missed + late + 1 - 1 / n + timeout
            delay = flagged - missing_edge(stop, level)
            cases.append((stop, level, delay))
            worst = max(worst, delay)
    return worst, cases


def lor_gated_periods(n, watchdog, phases=8):
    """Reference periods from the first missing REF edge to LOR in a gated
    window, worst of phases across one period with REF stopped high and
    stopped low.

    The ring runs free there, so only the watchdog's gap count finds the
    loss. Its ring_half clock has a period of 2/N reference periods. The count
    restarts at most detect_edges of it after the last REF fall, and LOR is
    set one cycle after it passes twice the last period plus gap_margin. The
    last period is the longer of the two counts that an odd N alternates
    between.
    """
    half = 2 / n
    limit = 2 * int(np.ceil(n / 2)) + watchdog.gap_margin
    after_fall = (watchdog.detect_edges + limit + 1) * half
    worst = 0.0
    cases = []
    for index in range(phases):
        stop = index / phases
        for level in ("high", "low"):
            if level == "low":
                last_fall = stop if stop < 0.5 else 0.5
            else:
                last_fall = -0.5 if stop < 0.5 else 0.5
            delay = last_fall + after_fall - missing_edge(stop, level)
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
