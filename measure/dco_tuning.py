#!/usr/bin/env python3
"""DCO tuning figures from the table that benches/dco.sp writes."""

import math
import os
import sys

import numpy as np

BANDS = 32
FINE_MAX = 1023
F_REF = 50e6
N_RANGE = range(6, 13)
F_LOW, F_HIGH = 300e6, 600e6
HELD_CYCLES = 12


class TableError(Exception):
    pass


def read_table(path):
    """Return {band: (codes, freqs)} with codes ascending."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise TableError(f"{path} is empty")
    header = lines[0]
    try:
        columns = [header.index(name) for name in ("band", "fine", "freq_hz")]
    except ValueError:
        raise TableError(f"{path} lacks a band, fine or freq_hz column")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            rows.append([float(fields[k]) for k in columns])
        except (IndexError, ValueError):
            raise TableError(f"{path} line {number} is not numeric")
    table = {}
    for band, code, freq in rows:
        if not (math.isfinite(freq) and freq > 0):
            raise TableError(f"band {band:g} fine {code:g}: frequency {freq!r} is not a positive number")
        if band != int(band) or code != int(code):
            raise TableError(f"band {band!r} or fine {code!r} is not an integer")
        table.setdefault(int(band), {})[int(code)] = freq
    if sorted(table) != list(range(BANDS)):
        raise TableError(f"the table holds bands {sorted(table)}, not 0 to {BANDS - 1}")
    result = {}
    for band, points in table.items():
        if 0 not in points or FINE_MAX not in points:
            raise TableError(f"band {band} lacks FINE 0 or FINE {FINE_MAX}")
        codes = np.array(sorted(points), dtype=float)
        result[band] = (codes, np.array([points[c] for c in sorted(points)]))
    return result


def frequency(table, band, code):
    codes, freqs = table[band]
    return float(np.interp(code, codes, freqs))


def fine_search(table, band, target):
    """Nearest fine code to the target frequency, clamped to the code range."""
    codes, freqs = table[band]
    if target <= freqs[0]:
        return 0
    if target >= freqs[-1]:
        return FINE_MAX
    if np.any(np.diff(freqs) <= 0):
        raise TableError(f"band {band} is not monotonic in FINE")
    return int(round(float(np.interp(target, freqs, codes))))


def choose_codes(table, target):
    """Band and fine code by the start-up sequencer's rule."""
    quarter = (FINE_MAX + 1) // 4
    band = 0
    for candidate in range(BANDS):
        if frequency(table, candidate, quarter) <= target:
            band = candidate
    code = fine_search(table, band, target)
    if code < quarter and band > 0:
        band -= 1
    elif code > FINE_MAX - quarter and band < BANDS - 1:
        band += 1
    else:
        return band, code
    return band, fine_search(table, band, target)


def fine_spare_pct(code):
    return 100.0 * min(code, FINE_MAX - code) / FINE_MAX


def range_spares_pct(fmin, fmax):
    span = fmax - fmin
    return 100.0 * (F_LOW - fmin) / span, 100.0 * (fmax - F_HIGH) / span


def fine_slope(table, band, code):
    """Local df/dcode from the measured points around the code."""
    codes, freqs = table[band]
    k = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, len(codes) - 2))
    return (freqs[k + 1] - freqs[k]) / (codes[k + 1] - codes[k])


def held_step_ps(slope, target):
    """Edge shift of one fine step held for twelve cycles at the target frequency."""
    return 1e12 * HELD_CYCLES * (slope / target) / target


def figures(table):
    fmin = min(freqs.min() for _, freqs in table.values())
    fmax = max(freqs.max() for _, freqs in table.values())
    lower, upper = range_spares_pct(fmin, fmax)
    out = {"range_spare_pct": min(lower, upper), "fmin_mhz": fmin / 1e6, "fmax_mhz": fmax / 1e6}

    spacing = []
    for band in range(BANDS - 1):
        for code in table[band][0]:
            spacing.append(frequency(table, band + 1, code) / frequency(table, band, code) - 1)
    out["band_spacing_max_pct"] = 100.0 * max(spacing)
    out["fine_span_pct"] = 100.0 * min(freqs[-1] / freqs[0] - 1 for _, freqs in table.values())

    spares = []
    for n in N_RANGE:
        band, code = choose_codes(table, n * F_REF)
        out[f"band_n{n}"] = band
        out[f"fine_n{n}"] = code
        spares.append(fine_spare_pct(code))
        if n == max(N_RANGE):
            out["fine_step_ps"] = held_step_ps(fine_slope(table, band, code), n * F_REF)
    out["fine_spare_pct"] = min(spares)
    return out


ORDER = ["range_spare_pct", "fine_spare_pct", "fine_step_ps", "fmin_mhz", "fmax_mhz",
         "band_spacing_max_pct", "fine_span_pct"]


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dco_tuning.txt")
    try:
        out = figures(read_table(path))
    except TableError as error:
        print(f"dco_tuning: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {out[name]:.4g}")
    for n in N_RANGE:
        print(f"band_n{n} = {out[f'band_n{n}']}")
        print(f"fine_n{n} = {out[f'fine_n{n}']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
