#!/usr/bin/env python3
"""DCO tuning figures from the probe-current table and the core frequencies of benches/dco_tuning.tcl."""

import math
import os
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 32
FINE_MAX = 1023
SEARCH_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
CARRIES = (255, 511, 767)
F_REF = 50e6
N_RANGE = range(6, 13)
F_LOW, F_HIGH = 300e6, 600e6
HELD_CYCLES = 12


class TableError(Exception):
    pass


def read_rows(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise TableError(f"{path} is empty")
    try:
        columns = [lines[0].index(name) for name in names]
    except ValueError:
        raise TableError(f"{path} lacks one of the columns {', '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(fields[k]) for k in columns]
        except (IndexError, ValueError):
            raise TableError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def code_pair(band, code, where):
    if band != int(band) or code != int(code) or not 0 <= band < BANDS or not 0 <= code <= FINE_MAX:
        raise TableError(f"{where}: band {band!r} fine {code!r} is not a code")
    return int(band), int(code)


def read_currents(path):
    """{(band, fine): probe current in A}, every band at every search and carry code."""
    table = {}
    for band, code, current in read_rows(path, ("band", "fine", "current")):
        key = code_pair(band, code, path)
        if not current > 0:
            raise TableError(f"{path}: band {key[0]} fine {key[1]} has no current")
        table[key] = current
    needed = set(SEARCH_CODES) | set(CARRIES) | {c + 1 for c in CARRIES}
    for band in range(BANDS):
        missing = sorted(code for code in needed if (band, code) not in table)
        if missing:
            raise TableError(f"{path}: band {band} lacks FINE {missing}")
    return table


def read_frequencies(path):
    """[(band, fine, frequency in Hz)] measured on the whole core."""
    points = []
    for band, code, freq in read_rows(path, ("band", "fine", "freq_hz")):
        if not freq > 0:
            raise TableError(f"{path}: band {band:g} fine {code:g} has no frequency")
        points.append((*code_pair(band, code, path), freq))
    return points


class Tuning:
    """Core frequency at any code, from its probe current through the measured curve."""

    def __init__(self, currents, points):
        self.currents = currents
        pairs = sorted((currents[(band, code)], freq) for band, code, freq in points
                       if (band, code) in currents)
        if len(pairs) < 3:
            raise TableError("fewer than three frequencies sit at codes of the current table")
        current, freq = np.log(np.array(pairs)).T
        if np.any(np.diff(current) <= 0) or np.any(np.diff(freq) <= 0):
            raise TableError("the core frequency does not rise with the probe current")
        self.curve = PchipInterpolator(current, freq, extrapolate=False)
        self.slope = self.curve.derivative()
        self.low, self.high = current[0], current[-1]

    def _log_current(self, band, code):
        value = math.log(self.currents[(band, code)])
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            raise TableError(f"band {band} fine {code} lies outside the measured frequencies")
        return min(max(value, self.low), self.high)

    def frequency(self, band, code):
        return math.exp(float(self.curve(self._log_current(band, code))))

    def step_ratio(self, band, code):
        """Relative frequency change from code to code + 1."""
        low, high = self._log_current(band, code), self._log_current(band, code + 1)
        return math.expm1(float(self.curve(high) - self.curve(low)))


def fine_search(tuning, band, target):
    """Fine code for the target by interpolation over the search codes, clamped to the range."""
    freqs = np.array([tuning.frequency(band, code) for code in SEARCH_CODES])
    if np.any(np.diff(freqs) <= 0):
        raise TableError(f"band {band} does not rise with FINE")
    if target <= freqs[0]:
        return 0
    if target >= freqs[-1]:
        return FINE_MAX
    return int(round(float(np.interp(target, freqs, SEARCH_CODES))))


def choose_codes(tuning, target):
    """Band and fine code by the start-up sequencer's rule."""
    quarter = (FINE_MAX + 1) // 4
    band = 0
    for candidate in range(BANDS):
        if tuning.frequency(candidate, quarter) <= target:
            band = candidate
    code = fine_search(tuning, band, target)
    if code < quarter and band > 0:
        band -= 1
    elif code > FINE_MAX - quarter and band < BANDS - 1:
        band += 1
    else:
        return band, code
    return band, fine_search(tuning, band, target)


def fine_spare_pct(code):
    return 100.0 * min(code, FINE_MAX - code) / FINE_MAX


def range_spares_pct(fmin, fmax):
    span = fmax - fmin
    return 100.0 * (F_LOW - fmin) / span, 100.0 * (fmax - F_HIGH) / span


def local_step(tuning, band, code):
    """Mean relative step over the search segment that holds the code."""
    k = min(np.searchsorted(SEARCH_CODES, code, side="right") - 1, len(SEARCH_CODES) - 2)
    low, high = SEARCH_CODES[k], SEARCH_CODES[k + 1]
    ratio = tuning.frequency(band, high) / tuning.frequency(band, low)
    return ratio ** (1.0 / (high - low)) - 1.0


def held_step_ps(step, target):
    """Edge shift of one fine step held for twelve cycles at the target frequency."""
    return 1e12 * HELD_CYCLES * step / target


def figures(tuning):
    out = {}
    ends = [(tuning.frequency(band, 0), tuning.frequency(band, FINE_MAX)) for band in range(BANDS)]
    fmin = min(low for low, _ in ends)
    fmax = max(high for _, high in ends)
    lower, upper = range_spares_pct(fmin, fmax)
    out.update(range_spare_pct=min(lower, upper), fmin_mhz=fmin / 1e6, fmax_mhz=fmax / 1e6)

    spacing = [max(tuning.frequency(band + 1, code) / tuning.frequency(band, code) - 1
                   for code in SEARCH_CODES) for band in range(BANDS - 1)]
    spans = [high / low - 1 for low, high in ends]
    worst = int(np.argmax(spacing))
    out.update(band_spacing_max_pct=100 * spacing[worst], band_spacing_worst_band=worst,
               fine_span_min_pct=100 * min(spans),
               fine_span_spacings=min(spans) / max(spacing))

    ratios = []
    for band in range(BANDS):
        mean = (ends[band][1] / ends[band][0]) ** (1.0 / FINE_MAX) - 1
        ratios += [(tuning.step_ratio(band, carry) / mean, band, carry) for carry in CARRIES]
    for carry in CARRIES:
        at_carry = [ratio for ratio, _, code in ratios if code == carry]
        out[f"carry_{carry}_min"] = min(at_carry)
        out[f"carry_{carry}_max"] = max(at_carry)
    low = min(ratios)
    high = max(ratios)
    out.update(carry_step_min=low[0], carry_step_min_band=low[1], carry_step_min_code=low[2],
               carry_step_max=high[0], carry_step_max_band=high[1], carry_step_max_code=high[2])

    spares = []
    for n in N_RANGE:
        band, code = choose_codes(tuning, n * F_REF)
        out[f"band_n{n}"] = band
        out[f"fine_n{n}"] = code
        spares.append(fine_spare_pct(code))
    out["fine_spare_pct"] = min(spares)

    top = max(N_RANGE)
    step = local_step(tuning, out[f"band_n{top}"], out[f"fine_n{top}"])
    out["fine_step_ppm"] = 1e6 * step
    out["fine_step_ps"] = held_step_ps(step, top * F_REF)
    return out


ORDER = ["range_spare_pct", "fine_spare_pct", "fine_step_ps", "fine_step_ppm", "fmin_mhz", "fmax_mhz",
         "band_spacing_max_pct", "band_spacing_worst_band", "fine_span_min_pct", "fine_span_spacings",
         "carry_step_min", "carry_step_min_band", "carry_step_min_code",
         "carry_step_max", "carry_step_max_band", "carry_step_max_code"]
ORDER += [f"carry_{carry}_{end}" for carry in CARRIES for end in ("min", "max")]
ORDER += [f"{name}_n{n}" for n in N_RANGE for name in ("band", "fine")]


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    currents_path = argv[1] if len(argv) > 1 else os.path.join(directory, "dco_currents.txt")
    freqs_path = argv[2] if len(argv) > 2 else os.path.join(directory, "dco_frequencies.txt")
    try:
        out = figures(Tuning(read_currents(currents_path), read_frequencies(freqs_path)))
    except TableError as error:
        print(f"dco_tuning: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        value = out[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
