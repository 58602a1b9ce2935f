#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import edges
from edges import MeasureError

RING_NODES = ("xcore.mx", "xcore.xdco.r1", "xcore.tap", "xcore.xdco.r3", "xcore.clk_out")
KICKED_NODE = "xcore.xdco.r1"
SETTLE_FRACTION = 0.9   # of a period after a kick, before its crossings count
LEAD_FRACTION = 0.05    # of a period before a kick, where its current has begun


class Kicks(NamedTuple):
    charge: float
    period_estimate: float
    times: np.ndarray


class Sensitivity(NamedTuple):
    phase: np.ndarray      # of the kick, in cycles after the kicked node rises
    shift: np.ndarray      # delay of every later edge per coulomb, s/C
    period: float
    residual: float        # rms misfit of the crossing times, s


# READING

def read_kicks(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    charge = period = None
    times = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a key and a number")
        key, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if key == "charge":
            charge = value
        elif key == "period_estimate":
            period = value
        elif key == "kick":
            times.append(value)
        else:
            raise MeasureError(f"{path}:{number}: unknown key {key!r}")
    if charge is None or period is None or len(times) < 3:
        raise MeasureError(f"{path}: needs charge, period_estimate and three kicks or more")
    if charge == 0 or period <= 0:
        raise MeasureError(f"{path}: charge and period must be non-zero")
    times = np.array(times)
    if np.any(np.diff(times) <= period):
        raise MeasureError(f"{path}: kicks closer than one period")
    return Kicks(charge, period, times)


# EXTRACTION

def crossing_sets(traces, nodes, vdd, start):
    sets = []
    for node in nodes:
        trace = edges.column(traces, node)
        for edge in ("rise", "fall"):
            times = edges.crossings(trace.time, trace.value, edge, vdd / 2, 0.05 * vdd)
            times = times[times >= start]
            if times.size < 3:
                raise MeasureError(f"{node} has fewer than three {edge} crossings after the settling time")
            sets.append(times)
    return sets


def extract(traces, kicks, vdd=edges.VDD, nodes=RING_NODES, kicked=KICKED_NODE):
    """Phase shift per coulomb of each kick, from every ring crossing.

    Every crossing of one kind (node and direction) is modelled as its own
    offset plus a common period and a slow cubic drift, plus the shifts of
    all the kicks before it. Crossings from LEAD_FRACTION of a period before
    a kick to SETTLE_FRACTION after it are left out, because the kick's
    current has begun or the ring is still restoring its waveform there.
    The shifts are found by least squares.
    """
    period = kicks.period_estimate
    start = kicks.times[0] - 2 * period
    stop = kicks.times[-1] + 3 * period
    sets = [times[times < stop] for times in crossing_sets(traces, nodes, vdd, start)]

    measured = np.diff(sets[0])
    period = float(np.median(measured))
    if abs(period / kicks.period_estimate - 1) > 0.2:
        raise MeasureError(f"ring period {period:.4g} s is far from the estimate {kicks.period_estimate:.4g} s")

    rows, targets = [], []
    kinds = len(sets)
    origin = sets[0][0]
    span = stop - origin
    for kind, times in enumerate(sets):
        index = np.round((times - times[0]) / period)
        if np.any(np.diff(index) != 1):
            raise MeasureError(f"crossing kind {kind} skips or doubles a cycle")
        for cycle, instant in zip(index, times):
            since = instant - kicks.times
            if np.any((since > -LEAD_FRACTION * period) & (since < SETTLE_FRACTION * period)):
                continue
            scaled = (instant - origin) / span
            row = np.zeros(kinds + 3 + kicks.times.size)
            row[kind] = 1.0
            row[kinds] = cycle * period
            row[kinds + 1] = scaled ** 2 * period
            row[kinds + 2] = scaled ** 3 * period
            row[kinds + 3:] = since > 0
            rows.append(row)
            targets.append(instant)

    design = np.array(rows)
    targets = np.array(targets)
    solution, _, rank, _ = np.linalg.lstsq(design, targets, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("kick shifts can't be told apart: too few crossings between kicks")
    residual = float(np.sqrt(np.mean((design @ solution - targets) ** 2)))
    fitted_period = period * solution[kinds]
    shifts = solution[kinds + 3:]

    # phase of each kick after the kicked node's rising crossing
    kicked_index = list(nodes).index(kicked)
    rises = sets[2 * kicked_index]
    phases = np.empty(kicks.times.size)
    for number, instant in enumerate(kicks.times):
        before = rises[rises < instant]
        if before.size == 0:
            raise MeasureError(f"no rising crossing of {kicked} before the kick at {instant:.4g} s")
        phases[number] = ((instant - before[-1]) / fitted_period) % 1.0

    order = np.argsort(phases)
    return Sensitivity(phases[order], shifts[order] / kicks.charge, fitted_period, residual)


def sample_periodic(phase, value, grid):
    """Linear interpolation of a periodic function of phase in cycles."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    extended = np.concatenate([phase - 1, phase, phase + 1])
    return np.interp(np.asarray(grid) % 1.0, extended, np.tile(value, 3))


def bias_points(traces, kicks, input_node, output_node, count, vdd=edges.VDD):
    """Input and output voltages of the kicked stage at count phases of the
    last cycle before the first kick, from its output's rising crossing."""
    output = edges.column(traces, output_node)
    rises = edges.crossings(output.time, output.value, "rise", vdd / 2, 0.05 * vdd)
    rises = rises[rises < kicks.times[0]]
    if rises.size < 2:
        raise MeasureError(f"{output_node} rises fewer than twice before the first kick")
    begin, end = rises[-2], rises[-1]
    phases = np.arange(count) / count
    instants = begin + phases * (end - begin)
    vin = edges.level_at(edges.column(traces, input_node), instants)
    vout = edges.level_at(output, instants)
    return phases, vin, vout


def main(argv=None):
    parser = argparse.ArgumentParser(description="impulse sensitivity from a kicked ring transient")
    parser.add_argument("waves")
    parser.add_argument("kicks")
    parser.add_argument("--vdd", type=float, default=edges.VDD)
    parser.add_argument("--points", type=int, default=10, help="bias points to write for the noise run")
    parser.add_argument("--table", help="file for phase and shift per coulomb")
    parser.add_argument("--bias", help="file for the noise run's bias points")
    args = parser.parse_args(argv)
    try:
        traces = edges.read_wrdata(args.waves)
        kicks = read_kicks(args.kicks)
        result = extract(traces, kicks, args.vdd)
        phases, vin, vout = bias_points(traces, kicks, "xcore.mx", KICKED_NODE, args.points, args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.table:
        with open(args.table, "w") as handle:
            handle.write(f"period {result.period:.9e}\n")
            for phase, shift in zip(result.phase, result.shift):
                handle.write(f"isf {phase:.6f} {shift:.6e}\n")
    if args.bias:
        with open(args.bias, "w") as handle:
            for phase, low, high in zip(phases, vin, vout):
                handle.write(f"{phase:.4f} {low:.5f} {high:.5f}\n")
    print(f"isf_period_ps = {result.period * 1e12:.3f}")
    print(f"isf_fit_residual_ps = {result.residual * 1e12:.4f}")
    print(f"isf_peak_ps_per_fc = {np.max(np.abs(result.shift)) * 1e-3:.4f}")
    print(f"isf_mean_ps_per_fc = {np.mean(result.shift) * 1e-3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
