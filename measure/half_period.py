#!/usr/bin/env python3
import sys

import numpy as np

NODES = ("mx", "r1", "r2", "r3", "r4", "clko")
DIST_BITS = ("ds4", "ds3", "ds2", "ds1", "ds0")
DIST_CODES = (0, 12, 23)
NEIGHBOURS = 4  # full periods each side that set the local period


class InputError(Exception):
    pass


# READING

def load(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError("%s: %s" % (path, error.strerror))
    if not header or header[0] != "time":
        raise InputError("%s: no header starting with time" % path)
    if len(rows) < 2:
        raise InputError("%s: fewer than two samples" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise InputError("%s: rows of unequal length or not numbers" % path)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise InputError("%s: %d names against %d columns" % (path, len(header), data.shape[-1]))
    if not np.all(np.isfinite(data)):
        raise InputError("%s: value that is not finite" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError("%s: time does not increase" % path)
    return {short_name(name): data[:, i] for i, name in enumerate(header)}


def short_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def column(waves, name):
    if name not in waves:
        raise InputError("no vector %s" % name)
    return waves[name]


# EDGES

def crossings(time, wave, level):
    """Rising and falling crossing times, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return at[rising], at[~rising]


def half_period_pcts(time, wave, level, start):
    """Every half-period after start, in percent of the median full period around it."""
    rising, falling = crossings(time, wave, level)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges >= start]
    if len(edges) < 2 * NEIGHBOURS + 3:
        raise InputError("too few edges after %.3g s" % start)
    halves = np.diff(edges)
    periods = edges[2:] - edges[:-2]
    pcts = []
    for i, half in enumerate(halves):
        low = max(0, i - 2 * NEIGHBOURS)
        local = np.median(periods[low:i + 2 * NEIGHBOURS + 1])
        pcts.append((100.0 * half / local, edges[i]))
    return pcts


def min_half_period(waves, nodes, start):
    """Shortest half-period over all nodes: (percent, node, time)."""
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    worst = None
    for node in nodes:
        for pct, at in half_period_pcts(time, column(waves, node), level, start):
            if worst is None or pct < worst[0]:
                worst = (pct, node, at)
    return worst


# INJECTED PERIODS

def dist_code(waves, at, level):
    time = column(waves, "time")
    i = min(np.searchsorted(time, at), len(time) - 1)
    code = 0
    for bit in DIST_BITS:
        code = 2 * code + int(column(waves, bit)[i] > level)
    return code


def injection(waves, inject_at, next_ref, level):
    """Edges of CLK_OUT (r4) for the injection at inject_at, up to the next REF edge."""
    time = column(waves, "time")
    rising, falling = crossings(time, column(waves, "r4"), level)
    after = falling[falling > inject_at]
    if len(after) < 3:
        raise InputError("no CLK_OUT edges after the injection at %.4g s" % inject_at)
    e1 = after[0]
    e2 = rising[rising > e1][0]
    later = np.sort(np.concatenate([rising, falling]))
    later = later[(later > e2) & (later < next_ref)]
    falls = falling[(falling >= e1) & (falling < next_ref)]
    periods = np.diff(falls)
    if len(periods) < 3:
        raise InputError("too few periods after the injection at %.4g s" % inject_at)
    return {"e1": e1, "e2": e2, "later": later, "after": periods[0], "free": np.mean(periods[1:])}


def dist_figures(waves):
    """Injected periods at DIST 0, 12 and 23, each taken from a locked reference period."""
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    ref_edges, _ = crossings(time, column(waves, "ref"), level)
    injections, _ = crossings(time, column(waves, "refg"), level)
    found = {}
    for i in range(1, len(injections)):
        ref = ref_edges[ref_edges < injections[i]]
        following = ref_edges[ref_edges > injections[i]]
        if len(ref) == 0 or len(following) == 0:
            continue
        period = following[0] - ref[-1]
        locked = abs(injections[i] - injections[i - 1] - period) < 0.05 * period
        code = dist_code(waves, injections[i], level)
        if locked and code in DIST_CODES:
            found.setdefault(code, (ref[-1], injection(waves, injections[i], following[0], level)))
    missing = [code for code in DIST_CODES if code not in found]
    if missing:
        raise InputError("no locked injection at DIST %s" % ", ".join(map(str, missing)))

    worst = 0.0
    for a in DIST_CODES:
        for b in DIST_CODES:
            ref_a, inj_a = found[a]
            ref_b, inj_b = found[b]
            if len(inj_a["later"]) != len(inj_b["later"]):
                raise InputError("DIST %d and %d give different edge counts after E2" % (a, b))
            shift_e2 = (inj_a["e2"] - ref_a) - (inj_b["e2"] - ref_b)
            shift_later = (inj_a["later"] - ref_a) - (inj_b["later"] - ref_b)
            worst = max(worst, float(np.max(np.abs(shift_later - shift_e2))))
    step = (found[23][1]["after"] - found[0][1]["after"]) / 23
    tau = found[12][1]["after"] - found[12][1]["free"]
    return worst, step, tau


# REPORT

def shortest(path):
    waves = load(path)
    injections, _ = crossings(column(waves, "time"), column(waves, "refg"),
                              np.median(column(waves, "vdd")) / 2)
    if len(injections) == 0:
        raise InputError("%s: no injection" % path)
    return waves, min_half_period(waves, NODES, injections[0])


def main(argv):
    """The first run gives the DIST figures, every run gives half-periods."""
    if len(argv) < 2:
        print("usage: half_period.py RUN.txt [RUN.txt ...]", file=sys.stderr)
        return 2
    try:
        worst = None
        for i, path in enumerate(argv[1:]):
            waves, (pct, node, at) = shortest(path)
            print("# %s: shortest half-period at %s, %.3f ns" % (path, node, at * 1e9))
            worst = pct if worst is None else min(worst, pct)
            if i == 0:
                after_e2, step, tau = dist_figures(waves)
    except InputError as error:
        print("half_period: %s" % error, file=sys.stderr)
        return 1
    print("min_half_period_pct = %.4g" % worst)
    print("dist_after_e2_ps = %.4g" % (after_e2 * 1e12))
    print("dist_step_ps = %.4g" % (step * 1e12))
    print("untrimmed_tau_ps = %.4g" % (tau * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
