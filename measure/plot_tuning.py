#!/usr/bin/env python3
"""Plot DCO tuning curves from the table that benches/dco.sp writes."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from dco_tuning import BANDS, TableError, read_table  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print("usage: plot_tuning.py TABLE [PNG]", file=sys.stderr)
        return 2
    out = argv[2] if len(argv) > 2 else "doc/img/tuning.png"
    try:
        table = read_table(argv[1])
    except TableError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    codes = table[0][0]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=120)
    for k, code in enumerate(codes):
        freqs = [table[band][1][k] / 1e6 for band in range(BANDS)]
        ax.plot(range(BANDS), freqs, marker=".", label=f"FINE {int(code)}")
    for level in (300, 600):
        ax.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlabel("BAND")
    ax.set_ylabel("frequency (MHz)")
    ax.set_yscale("log")
    ax.legend(frameon=False)
    ax.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
