#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from edges import MeasureError, column, falling_edges, level_at, read_wrdata, rising_edges

MATCH = 1e-9          # scheduled REF edge against the simulated crossing
MISS_DELAY = 0.3e-9   # MISS is read this long after WIN falls
# An injected edge within this much of REF plus the latency has followed REF
# all the way, so the window's offset bounds the pull from below.
ON_TIME = 15e-12


# SCHEDULE

def read_schedule(path):
    """Windows in time order as (kind, DIST code, REF edge time, target offset)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    windows = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "window" or len(fields) != 5 or fields[1] not in ("align", "test"):
            raise MeasureError(f"{path}: unexpected line {line!r}")
        try:
            windows.append((fields[1], int(fields[2]), float(fields[3]), float(fields[4])))
        except ValueError:
            raise MeasureError(f"{path}: unexpected line {line!r}") from None
    if not windows or windows[0][0] != "align" or any(kind == "align" for kind, *_ in windows[1:]):
        raise MeasureError(f"{path}: one aligning window must come first")
    if len(windows) < 3:
        raise MeasureError(f"{path}: fewer than two test windows")
    return windows


# WINDOWS

def nearest(edges, at, name):
    if edges.size == 0:
        raise MeasureError(f"no {name} edge in the run")
    index = int(np.argmin(np.abs(edges - at)))
    if abs(edges[index] - at) > MATCH:
        raise MeasureError(f"no {name} edge within 1 ns of {at:.4g} s")
    return edges[index]


def windows(waves, schedule):
    """Latency from REF to MX at the aligning edge, and for every test
    window the REF offset against the ring's own edge (positive when REF is
    early), whether it injected, how far the injected MX edge led the ring's
    own edge, and the first CLK_OUT period after the injection."""
    vdd = float(np.median(column(waves, "vdda").value))
    ref = rising_edges(column(waves, "ref"), vdd, name="REF")
    fires = rising_edges(column(waves, "xcore.refg"), vdd, name="REFG")
    mx = falling_edges(column(waves, "xcore.mx"), vdd, name="MX")
    clock = falling_edges(column(waves, "xcore.clk_out"), vdd, name="CLK_OUT")
    closes = falling_edges(column(waves, "win"), vdd, name="WIN")
    miss = column(waves, "miss")

    aligned = nearest(ref, schedule[0][2], "REF")
    after = mx[mx > aligned]
    if after.size == 0:
        raise MeasureError("no MX edge after the aligning REF edge")
    latency = after[0] - aligned
    if np.any((fires > aligned - 1e-9) & (fires < aligned)) or not np.any((fires > aligned) & (fires < after[0])):
        raise MeasureError("the aligning REF edge did not fire REFG")

    found = []
    for _, dist, scheduled, target in schedule[1:]:
        edge = nearest(ref, scheduled, "REF")
        # The ring's own edge lies one period after its last free edge, which
        # comes 0.8 to 1.5 periods before REF plus the latency for offsets
        # from 0.2 of a period early to 0.5 late.
        coarse = mx[mx < edge - 1e-9]
        if coarse.size < 6:
            raise MeasureError(f"too few ring edges before the REF edge at {edge:.4g} s")
        period = float(np.median(np.diff(coarse[-5:])))
        before = mx[mx < edge + latency - 0.7 * period]
        own = before[-1] + period
        offset = own - latency - edge

        close = closes[closes > edge]
        if close.size == 0 or close[0] + MISS_DELAY > miss.time[-1]:
            raise MeasureError(f"the window of the REF edge at {edge:.4g} s does not close in the run")
        fired = bool(np.any((fires > edge) & (fires < close[0])))
        missed = bool(level_at(miss, close[0] + MISS_DELAY) > vdd / 2)
        injected = fired and not missed

        entry = {"edge": edge, "target": target, "dist": dist, "offset": offset, "period": period,
                 "injected": injected, "lead": np.nan, "error": np.nan, "after": np.nan}
        if injected:
            mx_edge = mx[mx > edge][0]
            entry["lead"] = own - mx_edge
            entry["error"] = mx_edge - edge - latency
            following = clock[clock > mx_edge - 0.25 * period]
            if following.size < 2:
                raise MeasureError(f"no CLK_OUT period after the injection at {mx_edge:.4g} s")
            entry["after"] = following[1] - following[0]
        found.append(entry)
    return latency, found


# FIGURES

def early_limits(found):
    """Earliest REF that injected, with the nearest early one that did not
    (None when none was refused), and the pull: how far an early REF brought
    the injected edge ahead of the ring's own edge. The pull is exact when a
    window's edge fell behind REF, otherwise a lower bound (flag True)."""
    early = [item for item in found if item["offset"] > 0]
    taken = [item["offset"] for item in early if item["injected"]]
    if not taken:
        raise MeasureError("no early REF injected")
    reach = max(taken)
    refused = [item["offset"] for item in early if not item["injected"] and item["offset"] > reach]
    behind = [item["lead"] for item in early if item["injected"] and item["error"] > ON_TIME]
    if behind:
        return reach, min(refused) if refused else None, min(behind), False
    followed = [item["offset"] for item in early if item["injected"]]
    return reach, min(refused) if refused else None, max(followed), True


def late_limit(found):
    """Latest REF that injected, as a fraction of the ring period, with the
    nearest late one that did not (None when none was refused)."""
    late = [item for item in found if item["offset"] < 0]
    taken = [-item["offset"] / item["period"] for item in late if item["injected"]]
    if not taken:
        raise MeasureError("no late REF injected")
    reach = max(taken)
    refused = [-item["offset"] / item["period"] for item in late if not item["injected"]]
    refused = [value for value in refused if value > reach]
    return reach, min(refused) if refused else None


def dist_step(found):
    """Change of the first CLK_OUT period after injection for one DIST code,
    between the injected late windows at the lowest and highest DIST."""
    late = [item for item in found if item["offset"] < 0 and item["injected"]]
    codes = sorted({item["dist"] for item in late})
    if len(codes) < 2:
        raise MeasureError(f"injected late windows at DIST {codes}, two codes needed")
    low, high = codes[0], codes[-1]
    mean = {code: np.mean([item["after"] for item in late if item["dist"] == code]) for code in (low, high)}
    return (mean[high] - mean[low]) / (high - low), low, high


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="capture range and DIST step from one open-loop core run")
    parser.add_argument("waves")
    parser.add_argument("schedule")
    parser.add_argument("--out", required=True, help="file of figures for the model")
    args = parser.parse_args(argv)

    try:
        schedule = read_schedule(args.schedule)
        latency, found = windows(read_wrdata(args.waves), schedule)
        early, early_refused, pull, pull_bound = early_limits(found)
        late, late_refused = late_limit(found)
        step, low, high = dist_step(found)
    except MeasureError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1

    print(f"# REF to MX at the aligning edge {latency * 1e12:.1f} ps")
    for item in found:
        text = (f"#   REF {item['offset'] * 1e12:+7.1f} ps early ({100 * item['offset'] / item['period']:+5.1f} % of T),"
                f" DIST {item['dist']}: ")
        if item["injected"]:
            text += (f"injected, MX {item['error'] * 1e12:+6.1f} ps from REF plus latency,"
                     f" {item['lead'] * 1e12:+6.1f} ps ahead of its own edge,"
                     f" period after injection {item['after'] * 1e12:.1f} ps")
        else:
            text += "missed"
        print(text)
    print(f"capture_early_ps = {early * 1e12:.1f}")
    if early_refused is None:
        print("# no early REF was refused, so the early limit is a lower bound")
    else:
        print(f"capture_early_refused_ps = {early_refused * 1e12:.1f}")
    print(f"capture_pull_ps = {pull * 1e12:.1f}")
    if pull_bound:
        print("# every early REF was followed all the way, so the pull is a lower bound")
    print(f"capture_late_pct = {100 * late:.2f}")
    if late_refused is None:
        print("# no late REF was refused, so the late limit is a lower bound")
    else:
        print(f"capture_late_refused_pct = {100 * late_refused:.2f}")
    print(f"dist_step_ps = {step * 1e12:.3f}")
    print(f"# DIST step from the periods after injection at DIST {low} and {high}")

    Path(args.out).write_text(f"early_s {early:.6e}\npull_s {pull:.6e}\nlate_fraction {late:.6f}\n"
                              f"dist_step_s {step:.6e}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
