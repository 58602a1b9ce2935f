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


def band_table(f0, ratio=RATIO, span=SPAN):
    """f = f0 * ratio^band * (1 + span * fine / 1023), measured at FINE 0 and 1023."""
    rows = ["index band fine freq_hz"]
    k = 0
    for band in range(32):
        for code in (0, 1023):
            rows.append(f"{k} {band} {code} {f0 * ratio ** band * (1 + span * code / 1023):.9e}")
            k += 1
    return "\n".join(rows) + "\n"


# 600 MHz sits at band 20, FINE 400
F0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 400 / 1023))


def run(tmp_path, text):
    path = tmp_path / "dco_tuning.txt"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_known_table(tmp_path):
    code, out = run(tmp_path, band_table(F0))
    assert code == 0
    fmin, fmax = F0, F0 * RATIO ** 31 * (1 + SPAN)
    assert out["fmin_mhz"] == pytest.approx(fmin / 1e6, rel=1e-3)
    assert out["fmax_mhz"] == pytest.approx(fmax / 1e6, rel=1e-3)
    lower = (300e6 - fmin) / (fmax - fmin) * 100
    upper = (fmax - 600e6) / (fmax - fmin) * 100
    assert out["range_spare_pct"] == pytest.approx(min(lower, upper), rel=1e-3)
    assert out["band_n12"] == 20
    assert out["fine_n12"] == 400
    assert out["band_spacing_max_pct"] == pytest.approx(5.0, rel=1e-3)
    assert out["fine_span_pct"] == pytest.approx(12.0, rel=1e-3)


def test_fine_step(tmp_path):
    code, out = run(tmp_path, band_table(F0))
    slope = F0 * RATIO ** 20 * SPAN / 1023
    # 12 cycles of 1/600 MHz, each longer by slope/600 MHz of a period
    expected = 12 * (slope / 600e6) / 600e6 * 1e12
    assert expected == pytest.approx(2.24, abs=0.01)
    assert out["fine_step_ps"] == pytest.approx(expected, rel=1e-3)


def test_band_search_uses_quarter_code(tmp_path):
    # 600 MHz lies at FINE 200 of band 20: below FINE 256, so the search keeps band 19
    f0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 200 / 1023))
    code, out = run(tmp_path, band_table(f0))
    assert out["band_n12"] == 19
    expected = round(((1 + SPAN * 200 / 1023) * RATIO - 1) * 1023 / SPAN)
    assert out["fine_n12"] == expected
    assert 256 <= expected <= 767


def test_band_moves_up_when_fine_ends_high(tmp_path):
    f0 = 600e6 / (RATIO ** 20 * (1 + SPAN * 900 / 1023))
    code, out = run(tmp_path, band_table(f0))
    assert out["band_n12"] == 21
    assert out["fine_n12"] == round(((1 + SPAN * 900 / 1023) / RATIO - 1) * 1023 / SPAN)


def test_fine_beyond_band_clamps(tmp_path):
    # bands 8% apart with a 4% fine span leave gaps, so some N end at a FINE limit
    code, out = run(tmp_path, band_table(F0, ratio=1.08, span=0.04))
    assert code == 0
    assert out["fine_spare_pct"] < 10


@pytest.mark.parametrize("fmin,fmax,worst", [(250e6, 700e6, "lower"), (200e6, 650e6, "upper")])
def test_range_spare_picks_the_smaller_end(fmin, fmax, worst):
    lower, upper = dco.range_spares_pct(fmin, fmax)
    assert (lower < upper) == (worst == "lower")
    assert lower == pytest.approx((300e6 - fmin) / (fmax - fmin) * 100)
    assert upper == pytest.approx((fmax - 600e6) / (fmax - fmin) * 100)


@pytest.mark.parametrize("code,expected", [(100, 100 / 1023 * 100), (923, 100 / 1023 * 100), (511, 511 / 1023 * 100)])
def test_fine_spare_either_end(code, expected):
    assert dco.fine_spare_pct(code) == pytest.approx(expected)


def expected_codes(f0, n):
    """Closed form of the sequencer's rule on band_table(f0)."""
    target = n * 50e6
    quarter = 1 + SPAN * 256 / 1023
    band = math.floor(math.log(target / (f0 * quarter)) / math.log(RATIO))
    code = round((target / (f0 * RATIO ** band) - 1) * 1023 / SPAN)
    if code > 767:
        band += 1
        code = round((target / (f0 * RATIO ** band) - 1) * 1023 / SPAN)
    return band, code


# worst N at the high end of FINE (N = 10, code 691), then at the low end (N = 9, code 269)
@pytest.mark.parametrize("scale,worst_n,worst_code", [(1.03, 10, 691), (1.02, 9, 269)])
def test_fine_spare_is_worst_over_n(tmp_path, scale, worst_n, worst_code):
    code, out = run(tmp_path, band_table(F0 * scale))
    for n in range(6, 13):
        band, fine = expected_codes(F0 * scale, n)
        assert out[f"band_n{n}"] == band
        assert out[f"fine_n{n}"] == pytest.approx(fine, abs=1)
    assert out[f"fine_n{worst_n}"] == worst_code
    assert out["fine_spare_pct"] == pytest.approx(100 * min(worst_code, 1023 - worst_code) / 1023, abs=0.01)


def test_missing_file_fails(tmp_path):
    code, _ = run(tmp_path, None)
    assert code != 0


@pytest.mark.parametrize("text", [
    "",
    "index band fine freq_hz\n0 0 0 garbage\n",
    "index band code freq_hz\n0 0 0 1e8\n",
    band_table(F0).replace("\n62 31 0 ", "\n62 31 0 -"),
    "\n".join(band_table(F0).splitlines()[:-2]) + "\n",
    band_table(F0).replace("\n5 2 1023 ", "\n5 2 1023 nan #"),
])
def test_garbled_input_fails(tmp_path, text):
    code, _ = run(tmp_path, text)
    assert code != 0
