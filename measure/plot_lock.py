#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import edges
import loop_figures
from edges import MeasureError


def lock_transient(run):
    """Per reference period: REF time, injected edge less REF, and whether it held N edges."""
    injected = loop_figures.injected_edges(run)[:-1]
    counts = loop_figures.edges_per_period(run)
    keep = np.isfinite(injected)
    return run.ref_rise[:-1][keep], (injected - run.ref_rise[:-1])[keep], (counts == run.n)[keep]


def plot(run, out):
    fine = run.trace("fine")
    lock = run.trace("lock")
    reference, phase, counted = lock_transient(run)

    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(8, 5), dpi=100,
        gridspec_kw={"height_ratios": [2, 2, 1]})

    top.step(fine.time * 1e6, fine.value, where="post", linewidth=1)
    top.set_ylabel("FINE code")

    middle.plot(reference[counted] * 1e6, phase[counted] * 1e12, ".", markersize=4,
                label=f"{run.n} edges")
    if not counted.all():
        middle.plot(reference[~counted] * 1e6, phase[~counted] * 1e12, "x", markersize=5,
                    color="tab:red", label=f"not {run.n} edges")
    middle.set_ylabel("CLKO fall - REF (ps)")
    middle.ticklabel_format(axis="y", useOffset=False)
    middle.legend(loc="best", fontsize="small")

    bottom.step(lock.time * 1e6, (lock.value > run.vdd / 2).astype(int), where="post",
                linewidth=1)
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("LOCK")
    bottom.set_xlabel("time (us)")

    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(f"Lock transient, N = {run.n}")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot FINE, injected-edge phase and LOCK of a loop run.")
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("--n", type=int, required=True, help="multiplication factor")
    parser.add_argument("--vdd", type=float, default=edges.VDD)
    parser.add_argument("--columns", help="comma-separated vector names of a file without them")
    args = parser.parse_args(argv)

    names = args.columns.split(",") if args.columns else None
    try:
        run = loop_figures.read_run(args.file, args.n, args.vdd, names)
        plot(run, args.out)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
