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


def expected_counts(run, n_after=None, write=None):
    """N of every reference period, n_after for periods that begin after the write."""
    expected = np.full(run.ref_rise.size - 1, run.n)
    if n_after is not None:
        expected[run.ref_rise[:-1] > write] = n_after
    return expected


def lock_transient(run, expected=None):
    """Per reference period: REF time, injected edge less REF, and whether it held its N edges."""
    if expected is None:
        expected = expected_counts(run)
    injected = loop_figures.injected_edges(run)[:-1]
    counts = loop_figures.edges_per_period(run)
    keep = np.isfinite(injected)
    return run.ref_rise[:-1][keep], (injected - run.ref_rise[:-1])[keep], (counts == expected)[keep]


def plot(run, out, n_after=None, write_trace=None):
    fine = run.trace("fine")
    lock = run.trace("lock")
    write = None
    if n_after is not None:
        write = loop_figures.write_time(run, write_trace)
    reference, phase, counted = lock_transient(run, expected_counts(run, n_after, write))
    label = f"{run.n}" if n_after is None else f"{run.n} to {n_after}"

    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(8, 5), dpi=100,
        gridspec_kw={"height_ratios": [2, 2, 1]})

    top.step(fine.time * 1e6, fine.value, where="post", linewidth=1)
    top.set_ylabel("FINE code")

    middle.plot(reference[counted] * 1e6, phase[counted] * 1e12, ".", markersize=4,
                label="N edges")
    if not counted.all():
        middle.plot(reference[~counted] * 1e6, phase[~counted] * 1e12, "x", markersize=5,
                    color="tab:red", label="not N edges")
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
    if write is not None:
        for axis in (top, middle, bottom):
            axis.axvline(write * 1e6, color="tab:gray", linewidth=0.8, linestyle="--")
    top.set_title(f"Lock transient, N = {label}")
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
    parser.add_argument("--n-after", type=int, help="multiplication factor after an N write")
    parser.add_argument("--write-trace", help="trace whose first rise marks the N write")
    args = parser.parse_args(argv)
    if (args.write_trace is None) != (args.n_after is None):
        parser.error("--write-trace and --n-after go together")

    names = args.columns.split(",") if args.columns else None
    try:
        run = loop_figures.read_run(args.file, args.n, args.vdd, names)
        plot(run, args.out, args.n_after, args.write_trace)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
