import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "dco_tuning.py"
spec = importlib.util.spec_from_file_location("dco_tuning", SCRIPT)
dco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco)

RATIO = 1.05
SPAN = 0.12
ALPHA = 0.8         # f proportional to I^0.8
FINE_CODES = (0, 128, 255, 256, 384, 511, 512, 640, 767, 768, 896, 1023)
ANCHORS = ((0, 0), (6, 512), (12, 512), (18, 512), (24, 512), (31, 1023))

# 600 MHz sits at band 20, FINE 400
F0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 400 / 1023))


def frequency(f0, band, code, ratio=RATIO, span=SPAN):
    return f0 * ratio ** band * (1 + span * code / 1023)


def current(freq):
    return 1e-4 * (freq / 600e6) ** (1 / ALPHA)


def tables(f0, ratio=RATIO, span=SPAN, defects=()):
    """Current and frequency tables of a ring with f = f0 ratio^band (1 + span fine/1023).

    defects holds (band, code, steps): the current at that code moves by that
    many mean fine steps, as a carry error of the DAC would move it.
    """
    currents = ["band fine current"]
    for band in range(32):
        for code in FINE_CODES:
            freq = frequency(f0, band, code, ratio, span)
            for bad_band, bad_code, steps in defects:
                if (band, code) == (bad_band, bad_code):
                    freq *= (1 + span) ** (steps / 1023)
            currents.append(f"{band} {code} {current(freq):.12e}")
    freqs = ["band fine freq_hz"]
    for band, code in ANCHORS:
        freqs.append(f"{band} {code} {frequency(f0, band, code, ratio, span):.12e}")
    return "\n".join(currents) + "\n", "\n".join(freqs) + "\n"


def run(tmp_path, texts):
    paths = [tmp_path / "dco_currents.txt", tmp_path / "dco_frequencies.txt"]
    for path, text in zip(paths, texts):
        if text is not None:
            path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_known_tables(tmp_path):
    code, out = run(tmp_path, tables(F0))
    assert code == 0
    fmin, fmax = F0, frequency(F0, 31, 1023)
    assert out["fmin_mhz"] == pytest.approx(fmin / 1e6, rel=1e-4)
    assert out["fmax_mhz"] == pytest.approx(fmax / 1e6, rel=1e-4)
    lower = (300e6 - fmin) / (fmax - fmin) * 100
    upper = (fmax - 600e6) / (fmax - fmin) * 100
    assert out["range_spare_pct"] == pytest.approx(min(lower, upper), rel=1e-4)
    assert out["band_n12"] == 20
    assert out["fine_n12"] == 400
    assert out["band_spacing_max_pct"] == pytest.approx(5.0, rel=1e-4)
    assert out["fine_span_min_pct"] == pytest.approx(12.0, rel=1e-4)
    assert out["fine_span_spacings"] == pytest.approx(12.0 / 5.0, rel=1e-4)


def test_fine_step(tmp_path):
    code, out = run(tmp_path, tables(F0))
    # local relative step over FINE 384 to 512 of band 20
    step = ((1 + SPAN * 512 / 1023) / (1 + SPAN * 384 / 1023)) ** (1 / 128) - 1
    assert out["fine_step_ppm"] == pytest.approx(1e6 * step, rel=1e-3)
    expected = 12 * step / 600e6 * 1e12
    assert expected == pytest.approx(2.23, abs=0.01)
    assert out["fine_step_ps"] == pytest.approx(expected, rel=1e-3)


def test_smooth_carries_are_one_mean_step(tmp_path):
    code, out = run(tmp_path, tables(F0))
    for carry in (255, 511, 767):
        # a linear code step is a little above the geometric mean step at the low codes
        assert out[f"carry_{carry}_min"] == pytest.approx(1.0, abs=0.07)
        assert out[f"carry_{carry}_max"] == pytest.approx(1.0, abs=0.07)


@pytest.mark.parametrize("defects,low,high", [
    # a flat MSB carry in band 7, and a step of three in band 20 at 255/256
    (((7, 512, -1.0), (20, 256, 2.0)), (7, 511), (20, 255)),
    # the same defects swapped between bands and codes
    (((20, 256, -1.0), (7, 512, 2.0)), (20, 255), (7, 511)),
])
def test_carry_extremes_in_either_order(tmp_path, defects, low, high):
    code, out = run(tmp_path, tables(F0, defects=defects))
    assert code == 0
    assert out["carry_step_min"] == pytest.approx(0.0, abs=0.08)
    assert (out["carry_step_min_band"], out["carry_step_min_code"]) == low
    assert out["carry_step_max"] == pytest.approx(3.0, abs=0.08)
    assert (out["carry_step_max_band"], out["carry_step_max_code"]) == high


def test_band_search_uses_quarter_code(tmp_path):
    # 600 MHz lies at FINE 200 of band 20: below FINE 256, so the search keeps band 19
    f0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 200 / 1023))
    code, out = run(tmp_path, tables(f0))
    assert out["band_n12"] == 19
    expected = round(((1 + SPAN * 200 / 1023) * RATIO - 1) * 1023 / SPAN)
    assert out["fine_n12"] == pytest.approx(expected, abs=1)
    assert 256 <= expected <= 767


def test_band_moves_up_when_fine_ends_high(tmp_path):
    f0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 900 / 1023))
    code, out = run(tmp_path, tables(f0))
    assert out["band_n12"] == 21
    assert out["fine_n12"] == pytest.approx(round(((1 + SPAN * 900 / 1023) / RATIO - 1) * 1023 / SPAN), abs=1)


def test_gaps_between_bands_clamp_fine(tmp_path):
    # bands 8% apart with a 4% fine span leave gaps, so some N end at a FINE limit
    code, out = run(tmp_path, tables(F0 * 1.4, ratio=1.08, span=0.04))
    assert code == 0
    assert out["fine_spare_pct"] < 10
    assert out["fine_span_spacings"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("fmin,fmax,worst", [(250e6, 700e6, "lower"), (200e6, 650e6, "upper")])
def test_range_spare_picks_the_smaller_end(fmin, fmax, worst):
    lower, upper = dco.range_spares_pct(fmin, fmax)
    assert (lower < upper) == (worst == "lower")
    assert lower == pytest.approx((300e6 - fmin) / (fmax - fmin) * 100)
    assert upper == pytest.approx((fmax - 600e6) / (fmax - fmin) * 100)


@pytest.mark.parametrize("code,expected", [(100, 100 / 1023 * 100), (923, 100 / 1023 * 100), (511, 511 / 1023 * 100)])
def test_fine_spare_either_end(code, expected):
    assert dco.fine_spare_pct(code) == pytest.approx(expected)


def test_missing_file_fails(tmp_path):
    currents, _ = tables(F0)
    code, _ = run(tmp_path, (currents, None))
    assert code != 0


CURRENTS, FREQS = tables(F0)


@pytest.mark.parametrize("texts", [
    ("", FREQS),
    (CURRENTS, "band fine freq_hz\n0 0 garbage\n"),
    (CURRENTS.replace("band fine current", "band code current"), FREQS),
    (CURRENTS.replace("\n31 1023 ", "\n31 1023 -"), FREQS),
    (CURRENTS.replace("\n5 511 ", "\n5 511 nan #"), FREQS),
    ("\n".join(CURRENTS.splitlines()[:-1]) + "\n", FREQS),
    (CURRENTS, "band fine freq_hz\n0 0 1e8\n31 1023 9e8\n"),
    # frequency falling as the current rises
    (CURRENTS, FREQS.replace("\n31 1023 ", "\n31 1023 1e8 #")),
])
def test_garbled_input_fails(tmp_path, texts):
    code, _ = run(tmp_path, texts)
    assert code != 0
