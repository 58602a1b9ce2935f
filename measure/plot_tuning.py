#!/usr/bin/env python3
"""Plot DCO tuning curves from the tables that benches/dco_tuning.tcl writes, one run folder a corner."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from dco_tuning import BANDS, FINE_MAX, TableError, Tuning, read_currents, read_frequencies  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print("usage: plot_tuning.py PNG RUN_FOLDER...", file=sys.stderr)
        return 2
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    for folder, color in zip(argv[2:], ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        folder = pathlib.Path(folder)
        try:
            points = read_frequencies(folder / "dco_frequencies.txt")
            tuning = Tuning(read_currents(folder / "dco_currents.txt"), points)
        except TableError as error:
            print(f"plot_tuning: {error}", file=sys.stderr)
            return 1
        for code, style in ((0, ":"), (FINE_MAX, "-")):
            freqs = [tuning.frequency(band, code) / 1e6 for band in range(BANDS)]
            label = f"{folder.name}, FINE {code}"
            ax.plot(range(BANDS), freqs, style, color=color, linewidth=1, label=label)
        ax.plot([band for band, _, _ in points], [freq / 1e6 for _, _, freq in points], "o",
                color=color, markersize=3)
    for level in (300, 600):
        ax.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlabel("BAND")
    ax.set_ylabel("frequency (MHz)")
    ax.set_yscale("log")
    ax.legend(frameon=False, fontsize=6)
    ax.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
