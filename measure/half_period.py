#!/usr/bin/env python3
import sys

import numpy as np

NODES = ("mx", "r1", "r2", "r3", "r4", "clko")
DIST_BITS = ("dist4", "dist3", "dist2", "dist1", "dist0")
DIST_CODES = (0, 12, 23)
NEIGHBOURS = 4  # full periods each side that set the local period
FLOOR_PCT = 40.0  # shortest half-period a captured edge may leave
CAPTURE_KINDS = ("lock", "dist", "early", "late")
STOP_KINDS = ("high", "low", "held", "gate", "lor")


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


def half_period_pcts(time, wave, level, start, stop=np.inf):
    """Every half-period between start and stop, in percent of the median full period around it."""
    rising, falling = crossings(time, wave, level)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[(edges >= start) & (edges <= stop)]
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


def min_half_period(waves, nodes, start, stop=np.inf):
    """Shortest half-period over all nodes: (percent, node, time)."""
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    worst = None
    for node in nodes:
        for pct, at in half_period_pcts(time, column(waves, node), level, start, stop):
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


def dist_figures(waves, start=0.0):
    """Injected periods at DIST 0, 12 and 23, each taken from a locked reference period after start."""
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    ref_edges, _ = crossings(time, column(waves, "ref"), level)
    injections, _ = crossings(time, column(waves, "refg"), level)
    found = {}
    for i in range(1, len(injections)):
        if injections[i - 1] < start:
            continue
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
            # The next case may move its REF edge early, which can cut the last
            # edge before it from one window alone. Two or more extra edges are a runt.
            count = min(len(inj_a["later"]), len(inj_b["later"]))
            if abs(len(inj_a["later"]) - len(inj_b["later"])) > 1 or count == 0:
                raise InputError("DIST %d and %d give different edge counts after E2" % (a, b))
            shift_e2 = (inj_a["e2"] - ref_a) - (inj_b["e2"] - ref_b)
            shift_later = (inj_a["later"][:count] - ref_a) - (inj_b["later"][:count] - ref_b)
            worst = max(worst, float(np.max(np.abs(shift_later - shift_e2))))
    step = (found[23][1]["after"] - found[0][1]["after"]) / 23
    tau = found[12][1]["after"] - found[12][1]["free"]
    return worst, step, tau


# CASES

def load_cases(path):
    """Case table of the bench: kind, value, start, stop and nominal REF edge, one a line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError("%s: %s" % (path, error.strerror))
    cases = []
    for fields in lines:
        if len(fields) != 5:
            raise InputError("%s: case line of %d fields" % (path, len(fields)))
        try:
            value, start, stop, edge = (float(f) for f in fields[1:])
        except ValueError:
            raise InputError("%s: case line that is not numbers" % path)
        cases.append({"kind": fields[0], "value": value, "start": start, "stop": stop, "edge": edge})
    if not cases:
        raise InputError("%s: no cases" % path)
    return cases


def all_half_periods(waves, nodes, start):
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    found = []
    for node in nodes:
        found += [(pct, node, at) for pct, at in half_period_pcts(time, column(waves, node), level, start)]
    return found


def shortest_between(halves, start, stop):
    inside = [h for h in halves if start <= h[2] < stop]
    if not inside:
        raise InputError("no half-period between %.4g s and %.4g s" % (start, stop))
    return min(inside)


# CAPTURE

def ref_offsets(waves, cases, halves):
    """For every REF edge of a capture case: (early offset, injected as REF says, shortest half-period).

    The offset is how far REF leads the edge that the free-running ring would
    have made, less the REF-to-MX latency in lock, so it is positive for an
    early REF and negative for a late one."""
    level = np.median(column(waves, "vdd")) / 2
    time = column(waves, "time")
    refs, _ = crossings(time, column(waves, "ref"), level)
    fires, _ = crossings(time, column(waves, "refg"), level)
    _, mx_falls = crossings(time, column(waves, "mx"), level)

    # A case right after a stopped or gated window recaptures a ring that ran
    # free, so it is no capture test of its own.
    edges = []
    previous = None
    for case in cases:
        follows_stop = previous in STOP_KINDS
        previous = case["kind"]
        if case["kind"] not in CAPTURE_KINDS or follows_stop:
            continue
        inside = refs[(refs >= case["start"]) & (refs < case["stop"])]
        if len(inside) != 1:
            raise InputError("%d REF edges in the %s case at %.4g s" % (len(inside), case["kind"], case["start"]))
        edges.append((case["kind"], inside[0]))

    latencies = []
    for kind, ref in edges[1:]:
        after = mx_falls[mx_falls > ref]
        if kind in ("lock", "dist") and len(after):
            latencies.append(after[0] - ref)
    if len(latencies) < 3:
        raise InputError("fewer than three lock cases")
    latency = float(np.median(latencies))

    found = []
    for kind, ref in edges[1:]:
        before = mx_falls[mx_falls < ref + latency - 0.5 * mx_period(mx_falls, ref)]
        if len(before) < 4:
            raise InputError("too few ring edges before the REF edge at %.4g s" % ref)
        period = float(np.median(np.diff(before[-4:])))
        natural = before[-1] + period
        offset = natural - latency - ref
        after = mx_falls[mx_falls > ref]
        fired = fires[(fires > ref) & (fires < ref + period)]
        tolerance = max(15e-12, 0.015 * period)
        injected = len(after) > 0 and len(fired) > 0 and abs(after[0] - ref - latency) < tolerance
        pct = shortest_between(halves, ref - 2 * period, ref + 3 * period)[0]
        found.append((offset, injected, pct, period))
    return latency, found


def mx_period(mx_falls, at):
    before = mx_falls[mx_falls < at]
    if len(before) < 3:
        raise InputError("too few ring edges before %.4g s" % at)
    return float(np.median(np.diff(before[-3:])))


def capture_limits(found):
    """Earliest and latest REF offsets up to which every edge injected with half-periods of 40% or more."""
    good = lambda item: item[1] and item[2] >= FLOOR_PCT
    early = sorted((item for item in found if item[0] >= 0), key=lambda item: item[0])
    late = sorted((item for item in found if item[0] < 0), key=lambda item: -item[0])
    limits = []
    for side in (early, late):
        reach = 0.0
        for item in side:
            if not good(item):
                break
            reach = abs(item[0]) / (1.0 if side is early else item[3])
        limits.append(reach)
    return limits[0], 100.0 * limits[1]


# REPORT

def run_figures(waves_path, cases_path):
    waves = load(waves_path)
    cases = load_cases(cases_path)
    halves = all_half_periods(waves, NODES, cases[1]["start"])
    latency, found = ref_offsets(waves, cases, halves)
    early_s, late_pct = capture_limits(found)
    stops = [c for c in cases if c["kind"] in STOP_KINDS]
    if not stops:
        raise InputError("%s: no stopped-REF, GATE or LOR case" % cases_path)
    worst = shortest_between(halves, stops[0]["start"], stops[-1]["stop"] + (stops[-1]["stop"] - stops[-1]["start"]))
    # The DIST cases may follow ALIGN directly, so the injection before the
    # first of them belongs to the case before it.
    first = next((i for i, c in enumerate(cases) if c["kind"] in ("lock", "dist")), None)
    if first is None:
        raise InputError("%s: no lock or DIST case" % cases_path)
    # The DIST figures gate no row, so a run whose DIST windows lost lock
    # still gives its half-period and capture figures, and says why DIST has none.
    try:
        after_e2, step, tau = dist_figures(waves, cases[max(first - 1, 0)]["start"])
        missing = None
    except InputError as error:
        after_e2 = step = tau = None
        missing = str(error)
    return {"latency": latency, "found": found, "early_s": early_s, "late_pct": late_pct,
            "worst": worst, "after_e2": after_e2, "step": step, "tau": tau, "dist_missing": missing}


def main(argv):
    """Arguments: N, waves and case table for each run."""
    if len(argv) < 4 or (len(argv) - 1) % 3:
        print("usage: half_period.py N WAVES CASES [N WAVES CASES ...]", file=sys.stderr)
        return 2
    results = {}
    try:
        for i in range(1, len(argv), 3):
            n = int(argv[i])
            results[n] = run_figures(argv[i + 1], argv[i + 2])
    except (InputError, ValueError) as error:
        print("half_period: %s" % error, file=sys.stderr)
        return 1
    for n, figures in sorted(results.items(), reverse=True):
        pct, node, at = figures["worst"]
        print("# N %d: REF to MX in lock %.1f ps; shortest half-period at %s, %.3f ns" % (
            n, figures["latency"] * 1e12, node, at * 1e9))
        for offset, injected, case_pct, period in sorted(figures["found"]):
            print("#   REF %+7.1f ps (%+5.1f %% of T): %s, shortest half-period %.1f %%" % (
                offset * 1e12, 100 * offset / period, "injected" if injected else "not as REF says", case_pct))
        print("capture_early_ps_n%d = %.4g" % (n, figures["early_s"] * 1e12))
        print("capture_late_pct_n%d = %.4g" % (n, figures["late_pct"]))
        if figures["dist_missing"]:
            print("# N %d: no DIST figures: %s" % (n, figures["dist_missing"]))
            continue
        print("dist_after_e2_ps_n%d = %.4g" % (n, figures["after_e2"] * 1e12))
        print("dist_step_ps_n%d = %.4g" % (n, figures["step"] * 1e12))
        print("untrimmed_tau_ps_n%d = %.4g" % (n, figures["tau"] * 1e12))
    print("min_half_period_pct = %.4g" % min(f["worst"][0] for f in results.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
