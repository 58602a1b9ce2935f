#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from edges import MeasureError, column, read_wrdata, rising_edges

WINDOW = 12          # ring cycles a sample, one divider period at NSEL 11
FINAL_SHARE = 0.1    # last share of a step's hold that gives its final value
BAND = 1e-3          # settled within this fraction of the final frequency
TAIL_FIT = (3e-3, 0.15)  # error range, of the step, where the slow tail is fitted
GLITCH = 100e-9       # after a step, where an excursion beyond the step counts as its glitch


def clock_samples(traces, name, vdd, window=WINDOW):
    """Frequency over every run of window ring cycles, at its centre."""
    edges = rising_edges(column(traces, name), vdd, name=name)
    if edges.size < window + 1:
        raise MeasureError(f"{edges.size} rising edges, fewer than one window of {window} cycles")
    start, stop = edges[:-window], edges[window:]
    return (start + stop) / 2, window / (stop - start), (stop - start) / 2, edges[-1]


def replica_samples(traces, nmos, pmos):
    """Frequency proxy from the starve currents, as the ring's two half periods add."""
    current_n = np.abs(column(traces, nmos).value)
    current_p = np.abs(column(traces, pmos).value)
    if np.any(current_n <= 0) or np.any(current_p <= 0):
        raise MeasureError("a replica current is zero")
    time = column(traces, nmos).time
    return time, 2 * current_n * current_p / (current_n + current_p), np.zeros(time.size), time[-1]


def mean_between(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(value[inside]))


def fraction_time(time, progress, at, fraction):
    """Time from the step until the response first reaches a fraction of the step."""
    reached = np.flatnonzero((time > at) & (progress >= fraction))
    if reached.size == 0:
        raise MeasureError(f"the step at {at * 1e9:.1f} ns never reaches {fraction:.0%}")
    return time[reached[0]] - at


def band_time(time, value, final, at, stop, tolerance):
    """Time from the step until the response stays within tolerance of final up to stop."""
    inside = (time > at) & (time <= stop)
    outside = np.flatnonzero(inside & (np.abs(value / final - 1) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop - FINAL_SHARE * (stop - at):
        raise MeasureError(f"the step at {at * 1e9:.1f} ns is not within {tolerance:.2%} "
                           f"before its final value is taken")
    return time[last + 1] - at


def tail_fit(time, progress, at, stop):
    """Share and time constant of the slow exponential left after the fast part."""
    error = 1 - progress
    low, high = TAIL_FIT
    fitted = (time > at) & (time < stop - FINAL_SHARE * (stop - at)) & (np.abs(error) > low) & (np.abs(error) < high)
    if np.count_nonzero(fitted) < 10:
        return 0.0, 0.0
    # The fit keeps the run of one sign around the middle of the range, so a
    # glitch or an overshoot that passes through the range is left out
    kept = np.flatnonzero(fitted)
    if kept.size < 10:
        return 0.0, 0.0
    middle = time[kept[kept.size // 2]]
    sign = np.sign(error[kept[kept.size // 2]])
    wrong = (time > at) & (time < stop) & ((np.abs(error) >= high) | (np.sign(error) != sign))
    before = np.flatnonzero(wrong & (time < middle))
    after = np.flatnonzero(wrong & (time > middle))
    if before.size:
        fitted &= time > time[before[-1]]
    if after.size:
        fitted &= time < time[after[0]]
    if np.count_nonzero(fitted) < 10:
        return 0.0, 0.0
    slope, intercept = np.polyfit(time[fitted] - at, np.log(np.abs(error[fitted])), 1)
    if slope >= 0:
        return 0.0, 0.0
    return float(sign * np.exp(intercept)), float(-1 / slope)


def step_figures(time, value, reach, end, name, at, length):
    stop = at + length
    if end < stop:
        raise MeasureError(f"step {name}: the run ends at {end * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    # A sample counts for a step only if its whole window lies on that side
    # of the step's ends
    before = mean_between(time + reach, value, at - 20e-9, at - 1e-12)
    time, value = time[time + reach <= stop], value[time + reach <= stop]
    final = mean_between(time, value, stop - FINAL_SHARE * length, stop)
    if abs(final / before - 1) < 2e-5:
        raise MeasureError(f"step {name}: the response moved by less than 20 ppm")
    progress = (value - before) / (final - before)
    share, tau = tail_fit(time, progress, at, stop)

    # Glitch: the farthest the response goes outside the span of the step
    # within GLITCH of it, against the final value
    early = (time > at) & (time < at + GLITCH)
    low, high = min(before, final), max(before, final)
    beyond = np.maximum(np.maximum(low - value[early], value[early] - high), 0.0)
    glitch = float(beyond.max()) / final if beyond.size else 0.0
    return [
        (f"{name}_glitch_pct", 100 * glitch),
        (f"{name}_step_pct", 100 * (final / before - 1)),
        (f"{name}_t63_ns", 1e9 * fraction_time(time, progress, at, 0.632)),
        (f"{name}_t90_ns", 1e9 * fraction_time(time, progress, at, 0.9)),
        (f"{name}_t99_ns", 1e9 * fraction_time(time, progress, at, 0.99)),
        (f"{name}_t01pct_ns", 1e9 * band_time(time, value, final, at, stop, BAND)),
        (f"{name}_tail_share", share),
        (f"{name}_tail_tau_ns", 1e9 * tau),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring frequency settling after code steps.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=1.2)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--clock", help="ring clock vector, frequency from its rising edges")
    source.add_argument("--replica", nargs=2, metavar=("NMOS", "PMOS"),
                        help="current vectors of the starve replicas, frequency taken as their harmonic mean")
    parser.add_argument("--step", nargs=3, action="append", metavar=("NAME", "AT", "LENGTH"), required=True,
                        help="a step's name, its time and the time to the next step, in seconds")
    args = parser.parse_args(argv)

    try:
        traces = read_wrdata(args.file)
        if args.clock:
            time, value, reach, end = clock_samples(traces, args.clock, args.vdd)
        else:
            time, value, reach, end = replica_samples(traces, *args.replica)
        figures = []
        for name, at, length in args.step:
            try:
                at, length = float(at), float(length)
            except ValueError:
                raise MeasureError(f"step {name}: time {at!r} or length {length!r} is not a number") from None
            figures += step_figures(time, value, reach, end, name, at, length)
    except MeasureError as error:
        print(f"dac_settling: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
