#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

VDD = 1.2
HYSTERESIS_FRACTION = 0.05  # half-width of the dead band, of vdd

SCALE_NAMES = {"time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep"}


class MeasureError(Exception):
    pass


class Trace(NamedTuple):
    time: np.ndarray
    value: np.ndarray


# READING

def canonical_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(width, vectors, source):
    # ngspice writes (time, value) pairs unless wr_singlescale is set
    if width == 2 * vectors:
        return "pairs"
    if width == vectors + 1:
        return "single"
    raise MeasureError(f"{source}: {width} columns do not fit {vectors} vectors")


def read_wrdata(path, names=None):
    """Return {name: Trace} from an ngspice wrdata file.

    Files written with wr_vecnames carry their names. For a file without
    them, names lists the vectors in the order of the wrdata command.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = None
    first = lines[0][1]
    if not any(_is_number(token) for token in first):
        header = [canonical_name(token) for token in first]
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: no data rows")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasureError(f"{path}:{number}: not a number: {bad!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)

    # COLUMN NAMES
    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path}: {len(header)} names for {width} columns")
        scale = header[0]
        paired = (width % 2 == 0 and width > 2
                  and all(name == scale for name in header[0::2]))
        if paired:
            layout, vectors = "pairs", header[1::2]
        else:
            layout, vectors = "single", header[1:]
        if scale not in SCALE_NAMES:
            raise MeasureError(f"{path}: first column is {scale!r}, not a scale")
    elif names:
        vectors = [canonical_name(name) for name in names]
        layout = _layout(width, len(vectors), path)
    else:
        raise MeasureError(f"{path}: no vector names in the file, and none given")

    if len(set(vectors)) != len(vectors):
        raise MeasureError(f"{path}: repeated vector name")

    # TRACES
    traces = {}
    for index, name in enumerate(vectors):
        if layout == "pairs":
            time, value = data[:, 2 * index], data[:, 2 * index + 1]
        else:
            time, value = data[:, 0], data[:, index + 1]
        traces[name] = Trace(time, value)

    for name, trace in traces.items():
        if trace.time.size < 2:
            raise MeasureError(f"{path}: {name} has fewer than two samples")
        step = np.diff(trace.time)
        if np.any(step <= 0):
            row = int(np.flatnonzero(step <= 0)[0]) + 2
            raise MeasureError(f"{path}: time does not increase at data row {row}")
    return traces


def column(traces, name, source="run"):
    key = canonical_name(name)
    if key not in traces:
        known = ", ".join(sorted(traces)) or "none"
        raise MeasureError(f"{source}: missing column {key!r} (has {known})")
    return traces[key]


# CROSSINGS

def crossings(time, value, edge, threshold, hysteresis=0.0):
    """Crossing times of threshold, interpolated linearly between samples.

    A crossing counts once the signal has left the band threshold +- hysteresis
    on the far side, and its time is the last pass through threshold before that.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    state = np.zeros(value.size, dtype=np.int8)
    state[value > threshold + hysteresis] = 1
    state[value < threshold - hysteresis] = -1
    definite = np.flatnonzero(state)
    levels = state[definite]
    change = np.flatnonzero(levels[1:] != levels[:-1])
    target = 1 if edge == "rise" else -1
    change = change[levels[change + 1] == target]

    times = np.empty(change.size)
    for position, index in enumerate(change):
        start, stop = definite[index], definite[index + 1]
        offset = value[start:stop + 1] - threshold
        if target == 1:
            passes = (offset[:-1] < 0) & (offset[1:] >= 0)
        else:
            passes = (offset[:-1] > 0) & (offset[1:] <= 0)
        k = start + np.flatnonzero(passes)[-1]
        fraction = (threshold - value[k]) / (value[k + 1] - value[k])
        times[position] = time[k] + fraction * (time[k + 1] - time[k])
    return times


def _edges(trace, edge, vdd, threshold, hysteresis, name):
    threshold = vdd / 2 if threshold is None else threshold
    hysteresis = HYSTERESIS_FRACTION * vdd if hysteresis is None else hysteresis
    times = crossings(trace.time, trace.value, edge, threshold, hysteresis)
    if times.size == 0:
        direction = "rises" if edge == "rise" else "falls"
        raise MeasureError(f"{name} never {direction} through {threshold:g} V")
    return times


def rising_edges(trace, vdd=VDD, threshold=None, hysteresis=None, name="signal"):
    return _edges(trace, "rise", vdd, threshold, hysteresis, name)


def falling_edges(trace, vdd=VDD, threshold=None, hysteresis=None, name="signal"):
    return _edges(trace, "fall", vdd, threshold, hysteresis, name)


# PERIODS AND LEVELS

def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edge_times)


def half_periods(rising, falling):
    """Intervals between successive edges of either kind, in time order."""
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if times.size < 2:
        raise MeasureError("a half period needs two edges")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return np.diff(times)


def level_at(trace, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < trace.time[0] or instants.max() > trace.time[-1]):
        raise MeasureError("sample instant outside the simulated time")
    return np.interp(instants, trace.time, trace.value)


def is_high(trace, instants, vdd=VDD):
    return level_at(trace, instants) > vdd / 2


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge times and periods of one wrdata vector.")
    parser.add_argument("file")
    parser.add_argument("signal")
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--threshold", type=float, help="volts, vdd/2 by default")
    parser.add_argument("--hysteresis", type=float, help="half-width of the dead band in volts")
    parser.add_argument("--columns", help="comma-separated vector names of a file without them")
    args = parser.parse_args(argv)

    names = args.columns.split(",") if args.columns else None
    try:
        trace = column(read_wrdata(args.file, names), args.signal, args.file)
        rise = rising_edges(trace, args.vdd, args.threshold, args.hysteresis, args.signal)
        fall = falling_edges(trace, args.vdd, args.threshold, args.hysteresis, args.signal)
        period = periods(rise)
        half = half_periods(rise, fall)
    except MeasureError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 2

    figures = {
        "rising_edges": rise.size,
        "falling_edges": fall.size,
        "period_mean_ps": (rise[-1] - rise[0]) / period.size * 1e12,
        "period_min_ps": period.min() * 1e12,
        "period_max_ps": period.max() * 1e12,
        "half_period_min_ps": half.min() * 1e12,
        "half_period_max_ps": half.max() * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
