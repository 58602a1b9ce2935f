#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass, replace

import numpy as np

import edges
from edges import MeasureError

LOCK_PERIODS = 20
LOCK_WINDOW = 16  # the logic's lock window, in reference periods
SPUR_FLOOR_RAD = 1e-12  # keeps an exact grid finite in dB


@dataclass
class Run:
    traces: dict
    n: int
    vdd: float
    ref_rise: np.ndarray
    ref_fall: np.ndarray
    clko_rise: np.ndarray
    clko_fall: np.ndarray
    source: str = "run"

    def trace(self, name):
        return edges.column(self.traces, name, self.source)


def load_run(traces, n, vdd=edges.VDD, source="run"):
    ref = edges.column(traces, "ref", source)
    clko = edges.column(traces, "clko", source)
    return Run(
        traces=traces,
        n=n,
        vdd=vdd,
        ref_rise=edges.rising_edges(ref, vdd, name="ref"),
        ref_fall=edges.falling_edges(ref, vdd, name="ref"),
        clko_rise=edges.rising_edges(clko, vdd, name="clko"),
        clko_fall=edges.falling_edges(clko, vdd, name="clko"),
        source=source,
    )


def read_run(path, n, vdd=edges.VDD, names=None):
    return load_run(edges.read_wrdata(path, names), n, vdd, str(path))


# REFERENCE PERIODS

def edges_per_period(run):
    """Rising CLKO edges in every whole reference period, REF rising to REF rising."""
    return np.diff(np.searchsorted(run.clko_rise, run.ref_rise, side="left"))


def injected_edges(run):
    """Injected CLKO falling edge of every reference period, NaN where none was injected.

    A period injected when REFG rose inside it with GATE low at its REF edge.
    The injected edge is the first CLKO fall after the first MX fall that
    follows REFG, so a REF to CLKO delay longer than a ring period is still
    read right.
    """
    refg_rise = edges.rising_edges(run.trace("xcore.refg"), run.vdd, name="refg")
    mx_fall = edges.falling_edges(run.trace("xcore.mx"), run.vdd, name="mx")
    gated = edges.is_high(run.trace("gate"), run.ref_rise, run.vdd)
    injected = np.full(run.ref_rise.size, np.nan)
    bounds = np.append(run.ref_rise, np.inf)
    for k in range(run.ref_rise.size):
        if gated[k]:
            continue
        fired = refg_rise[(refg_rise >= bounds[k]) & (refg_rise < bounds[k + 1])]
        if fired.size == 0:
            continue
        mx_index = np.searchsorted(mx_fall, fired[0], side="right")
        if mx_index >= mx_fall.size:
            continue
        clko_index = np.searchsorted(run.clko_fall, mx_fall[mx_index], side="right")
        if clko_index < run.clko_fall.size:
            injected[k] = run.clko_fall[clko_index]
    return injected


def frame_window(run, frames):
    """REF edge indices (first, last) bounding the last frames reference periods."""
    valid = np.flatnonzero(np.searchsorted(run.clko_fall, run.ref_rise, side="right")
                           < run.clko_fall.size)
    if valid.size == 0:
        raise MeasureError("no falling CLKO edge after any REF rising edge")
    last = int(valid[-1])
    first = last - frames
    if first < 0:
        raise MeasureError(f"{frames} reference periods wanted, {last} in the run")
    return first, last


# LOCK

def frequency_decisions(run):
    """DEC per reference period: +1, -1, or 0 where the period made no frequency decision."""
    en_dist = run.trace("en_dist")
    gate = run.trace("gate")
    dec = run.trace("dec")
    count = run.ref_rise.size - 1
    decisions = np.zeros(count, dtype=int)

    frequency_mode = ~edges.is_high(en_dist, run.ref_rise[:-1], run.vdd)
    frequency_mode &= ~edges.is_high(gate, run.ref_rise[:-1], run.vdd)
    for k in range(count):
        start, stop = run.ref_rise[k], run.ref_rise[k + 1]
        fall = run.ref_fall[(run.ref_fall > start) & (run.ref_fall < stop)]
        if fall.size != 1:
            raise MeasureError(f"reference period {k} has {fall.size} falling REF edges")
        if frequency_mode[k]:
            decisions[k] = 1 if edges.is_high(dec, fall, run.vdd)[0] else -1
    return decisions


def lock_held(run):
    """Whether LOCK stayed above vdd/2 through every reference period."""
    lock = run.trace("lock")
    held = np.zeros(run.ref_rise.size - 1, dtype=bool)
    for k in range(held.size):
        start, stop = run.ref_rise[k], run.ref_rise[k + 1]
        inside = lock.value[(lock.time > start) & (lock.time < stop)]
        ends = edges.level_at(lock, [start, stop])
        held[k] = min(inside.min(initial=np.inf), ends.min()) > run.vdd / 2
    return held


def lock_figures(run, periods=LOCK_PERIODS):
    """Lock flag and the trailing reference periods that satisfied it.

    The trailing periods are those with N rising CLKO edges and LOCK held. They
    count as zero when the frequency decisions of the last of them, at most
    periods, did not take both signs.
    """
    count = run.ref_rise.size - 1
    if count < periods:
        raise MeasureError(f"{periods} reference periods needed for lock, {count} in the run")

    good = (edges_per_period(run) == run.n) & lock_held(run)
    bad = np.flatnonzero(~good)
    trailing = count - (bad[-1] + 1 if bad.size else 0)

    window = min(trailing, periods)
    decisions = frequency_decisions(run)[count - window:]
    both_signs = np.any(decisions > 0) and np.any(decisions < 0)
    lock_periods = trailing if both_signs else 0
    return int(lock_periods >= periods), lock_periods


# FRAME FIGURES

def distortion_ps(run, frames):
    """Period after injection less the mean period, over injected periods with N edges.

    Gated periods, periods that did not inject and periods with another count
    are left out. The mean period is that of the reference over N.
    """
    first, last = frame_window(run, frames)
    injected = injected_edges(run)[first:last]
    counts = edges_per_period(run)[first:last]
    usable = np.isfinite(injected) & (counts == run.n)
    if not np.any(usable):
        raise MeasureError("no injected period with N edges in the frame")
    mean_period = (run.ref_rise[last] - run.ref_rise[first]) / (last - first) / run.n

    following = np.searchsorted(run.clko_fall, injected[usable], side="right")
    if following[-1] >= run.clko_fall.size:
        raise MeasureError("no falling CLKO edge after the last injected edge")
    after = run.clko_fall[following] - injected[usable]
    return abs(after.mean() - mean_period) * 1e12, mean_period


def spur_dbc(run, frames):
    """Reference spur and worst spur in dBc, from the rising CLKO edge pattern.

    A noiseless run repeats one deterministic pattern every reference period,
    so this is a spur from edge times and not random jitter.
    """
    first, last = frame_window(run, frames)
    n = run.n
    rise = run.clko_rise[(run.clko_rise >= run.ref_rise[first])
                         & (run.clko_rise < run.ref_rise[last])]
    counts = np.diff(np.searchsorted(rise, run.ref_rise[first:last + 1]))
    if np.any(counts != n):
        raise MeasureError(f"spur needs {n} rising CLKO edges in every reference period "
                           f"of the frame, found {counts.min()} to {counts.max()}")
    if frames < 2:
        raise MeasureError("spur needs two reference periods or more")

    # The grid slope comes from frame centroids. A plain line fit over every
    # edge would take part of the pattern into the slope.
    pattern = rise.reshape(frames, n)
    centroid = pattern.mean(axis=1)
    period = np.polyfit(np.arange(frames), centroid, 1)[0] / n
    error = rise - period * np.arange(rise.size)
    error -= error.mean()

    phase = 2 * np.pi * error / period
    average = phase.reshape(frames, n).mean(axis=0)
    spectrum = np.abs(np.fft.fft(average)) / n
    amplitude = 2 * spectrum[1:n]
    if n % 2 == 0:
        amplitude[n // 2 - 1] /= 2
    dbc = 20 * np.log10(np.maximum(amplitude, SPUR_FLOOR_RAD) / 2)
    return dbc[0], dbc.max()


def power_mw(run, frames, supply="vdd"):
    """Mean supply power, with the source current positive into its + node."""
    first, last = frame_window(run, frames)
    current = run.trace(f"i({supply})")
    start, stop = run.ref_rise[first], run.ref_rise[last]
    inside = (current.time > start) & (current.time < stop)
    time = np.concatenate([[start], current.time[inside], [stop]])
    value = np.concatenate([edges.level_at(current, [start]), current.value[inside],
                            edges.level_at(current, [stop])])
    charge = np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2)
    return run.vdd * -charge / (stop - start) * 1e3


def decision_signs(run, frames):
    """Frequency decisions of the frame against FINE at their window: (right, above, below).

    FINE is read at the REF rising edge that the window straddles. Every
    decision taken above the frame's median FINE must say fast (DEC low) and
    every one below it slow (DEC high); above and below count them.
    """
    first, last = frame_window(run, frames)
    decisions = frequency_decisions(run)[first:last]
    codes = edges.level_at(run.trace("fine"), run.ref_rise[first:last])
    taken = decisions != 0
    if not np.any(taken):
        raise MeasureError("no frequency decision in the frame")
    middle = np.median(codes[taken])
    above = taken & (codes > middle + 0.5)
    below = taken & (codes < middle - 0.5)
    right = (np.all(decisions[above] < 0) and np.all(decisions[below] > 0)
             and np.any(above) and np.any(below))
    return int(right), int(np.count_nonzero(above)), int(np.count_nonzero(below))


def lor_periods(run, frames):
    """Reference periods of the frame in which LOR rose above vdd/2 at any time."""
    first, last = frame_window(run, frames)
    lor = run.trace("lor")
    count = 0
    for k in range(first, last):
        start, stop = run.ref_rise[k], run.ref_rise[k + 1]
        inside = lor.value[(lor.time > start) & (lor.time < stop)]
        ends = edges.level_at(lor, [start, stop])
        count += max(inside.max(initial=-np.inf), ends.max()) > run.vdd / 2
    return int(count)


def figures(run, frames, supply="vdd", lock_periods=LOCK_PERIODS, signs=False):
    """Yield (name, value) in print order; raises at the first figure that cannot be taken."""
    lock, lock_periods = lock_figures(run, lock_periods)
    yield "lock", lock
    yield "lock_periods", lock_periods

    first, last = frame_window(run, frames)
    counts = edges_per_period(run)[first:last]
    yield "edges_per_ref_min", int(counts.min())
    yield "edges_per_ref_max", int(counts.max())
    yield "power_mw", power_mw(run, frames, supply)
    if "lor" in run.traces:
        yield "lor_periods", lor_periods(run, frames)
    if signs:
        right, above, below = decision_signs(run, frames)
        yield "sign_right", right
        yield "sign_decisions_above", above
        yield "sign_decisions_below", below
    if not lock:
        raise MeasureError("the run did not lock, so it gives no distortion or spur")

    distortion, mean_period = distortion_ps(run, frames)
    yield "period_ps", mean_period * 1e12
    yield "freq_mhz", 1e-6 / mean_period
    yield "distortion_ps", distortion

    spur, worst = spur_dbc(run, frames)
    yield "spur_dbc", spur
    yield "spur_worst_dbc", worst


# STEP OF N

def part(run, start, stop, n):
    """The reference periods that begin at or after start and end by stop, counted at n."""
    keep = (run.ref_rise >= start) & (run.ref_rise <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no whole reference period between {start:.4g} s and {stop:.4g} s")
    return replace(run, n=n, ref_rise=run.ref_rise[keep],
                   ref_fall=run.ref_fall[(run.ref_fall >= start) & (run.ref_fall <= stop)])


def crossings(trace, vdd, rising):
    find = edges.rising_edges if rising else edges.falling_edges
    return find(trace, vdd, name="lock")


def settling_cycles(run, write):
    """Falling REF edges after the N write up to the one that raised LOCK again.

    LOCK changes on REF falling edges, so the count includes the edge that set
    it. LOCK must first fall after the write, since the write gates injection.
    """
    lock = run.trace("lock")
    falls = crossings(lock, run.vdd, False)
    falls = falls[falls > write]
    if falls.size == 0:
        raise MeasureError("LOCK did not fall after the N write")
    rises = crossings(lock, run.vdd, True)
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise MeasureError("LOCK did not return after the N write")
    return int(np.count_nonzero((run.ref_fall > write) & (run.ref_fall <= rises[0])))


def sampled_code(run, name, periods):
    """Median of a code trace at the REF rising edges of the last periods."""
    if run.ref_rise.size < periods:
        raise MeasureError(f"{periods} REF edges needed for {name}, {run.ref_rise.size} in the run")
    return float(np.median(edges.level_at(run.trace(name), run.ref_rise[-periods:])))


def window_bounds(run, periods):
    """Mean lead of WIN rising on REF rising (s) and WIN falling after REF rising (of a ring period).

    Taken over the last periods. Each REF edge is paired with the WIN rise
    before it and the WIN fall after it, so a window that did not hold the
    REF edge fails.
    """
    win = run.trace("win")
    rises = edges.rising_edges(win, run.vdd, name="win")
    falls = edges.falling_edges(win, run.vdd, name="win")
    ring = (run.ref_rise[-1] - run.ref_rise[-periods - 1]) / periods / run.n
    early, late = [], []
    for ref in run.ref_rise[-periods:]:
        before = rises[rises <= ref]
        after = falls[falls > ref]
        if before.size == 0 or after.size == 0 or (after[0] - before[-1]) > 2 * ring:
            raise MeasureError(f"REF edge at {ref:.6g} s is outside every window")
        early.append(ref - before[-1])
        late.append(after[0] - ref)
    return float(np.mean(early)), float(np.mean(late)) / ring


def write_time(run, name):
    """First rising edge of the trace that marks the write of N."""
    return edges.rising_edges(run.trace(name), run.vdd, name=name)[0]


def step_figures(run, n_after, write, periods=LOCK_PERIODS):
    """Yield (name, value) for a run with a write of N at time write."""
    if not run.ref_rise[0] < write < run.ref_rise[-1]:
        raise MeasureError(f"the N write at {write:.6g} s is not inside the run's reference periods")

    before = part(run, run.ref_rise[0], write, run.n)
    lock, lock_periods = lock_figures(before, periods)
    yield "lock_before", lock
    yield "lock_periods_before", lock_periods

    after = part(run, write, np.inf, n_after)
    lock, lock_periods = lock_figures(after, periods)
    yield "lock_after", lock
    yield "lock_periods_after", lock_periods
    yield "settling_cycles", settling_cycles(run, write)
    yield "fine_lock", round(sampled_code(after, "fine", LOCK_WINDOW))
    yield "dist_lock", round(sampled_code(after, "dist", LOCK_WINDOW))

    early, late = window_bounds(after, periods)
    yield "capture_early_ps", early * 1e12
    yield "capture_late_frac", late


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop figures from a loop wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--n", type=int, required=True, help="multiplication factor")
    parser.add_argument("--vdd", type=float, default=edges.VDD)
    parser.add_argument("--frames", type=int, default=20, help="reference periods for distortion, spur and power")
    parser.add_argument("--supply", default="vdd", help="name of the supply voltage source")
    parser.add_argument("--columns", help="comma-separated vector names of a file without them")
    parser.add_argument("--lock-periods", type=int, default=LOCK_PERIODS,
                        help="trailing reference periods that lock needs")
    parser.add_argument("--write-trace",
                        help="trace whose first rise marks an N write; gives the step figures")
    parser.add_argument("--n-after", type=int, help="multiplication factor after the N write")
    parser.add_argument("--signs", action="store_true",
                        help="check the sign of every frequency decision against FINE")
    args = parser.parse_args(argv)
    if args.n < 2 or args.frames < 1 or args.lock_periods < 1:
        parser.error("--n must be 2 or more, --frames and --lock-periods 1 or more")
    if (args.write_trace is None) != (args.n_after is None):
        parser.error("--write-trace and --n-after go together")

    names = args.columns.split(",") if args.columns else None
    try:
        run = read_run(args.file, args.n, args.vdd, names)
        if args.write_trace is not None:
            write = write_time(run, args.write_trace)
            results = step_figures(run, args.n_after, write, args.lock_periods)
        else:
            results = figures(run, args.frames, args.supply, args.lock_periods, args.signs)
        for name, value in results:
            text = str(value) if isinstance(value, int) else f"{value:.6g}"
            print(f"{name} = {text}", flush=True)
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
