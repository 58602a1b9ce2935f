import dataclasses

import pytest

from edges import MeasureError
from model import bench
from test_sequencer import SEQUENCE

TAGS = {"n12_0": 0, "n12_16": 16, "n12_m16": -16, "n12_154": 154, "n12_m154": -154,
        "n6_0": 0, "n6_16": 16, "n6_m16": -16}


def write_currents(folder, step=100e-6, supply=1.02, heat=0.995, bend=0.0, core=80e-6):
    """Stage currents that grow by step a code, with bend added at +154
    codes, and core frequencies that grow by core a code."""
    (folder / "core_step.txt").write_text(
        f"-32 {600e6 * (1 + core) ** -32:.12e}\n32 {600e6 * (1 + core) ** 32:.12e}\n")
    for condition, scale in (("nominal", 1.0), ("supply", supply), ("temperature", heat)):
        for tag, offset in TAGS.items():
            current = 1e-4 * scale * (1 + step) ** offset
            if offset == 154:
                current *= 1 + bend
            (folder / f"current_{condition}_{tag}.txt").write_text(
                f"abs(i(vup{tag})) = {current:.9e}\nabs(i(vdown{tag})) = {current:.9e}\n")


def test_fine_step_and_sensitivities(tmp_path):
    write_currents(tmp_path)
    sense = bench.sensitivities(tmp_path)
    assert sense["step12"] == pytest.approx(80e-6, rel=1e-3)
    assert sense["current_step12"] == pytest.approx(100e-6, rel=1e-3)
    assert sense["step6"] == pytest.approx(80e-6, rel=1e-3)
    # frequency goes as current over supply
    assert sense["supply"] == pytest.approx(1.02 / 1.03 - 1, rel=1e-6)
    assert sense["temperature"] == pytest.approx(-0.005, rel=1e-6)
    assert sense["drift_residual"] == pytest.approx(0.0, abs=1e-3)
    assert sense["aged_codes"] == pytest.approx((abs(1.02 / 1.03 - 1) + 0.005) / 100e-6, rel=1e-3)


def test_drift_residual_from_the_dac_curve(tmp_path):
    # 0.1% more at +154 codes is 10 codes of 100 ppm
    write_currents(tmp_path, bend=1e-3)
    assert bench.sensitivities(tmp_path)["drift_residual"] == pytest.approx(10.0, rel=0.01)


def test_fine_down_fails(tmp_path):
    write_currents(tmp_path, step=-100e-6)
    with pytest.raises(MeasureError):
        bench.sensitivities(tmp_path)
    write_currents(tmp_path, core=-80e-6)
    with pytest.raises(MeasureError):
        bench.sensitivities(tmp_path)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.sensitivities(tmp_path)
    write_currents(tmp_path)
    (tmp_path / "current_nominal_n12_0.txt").write_text("abs(i(vupn12_0)) = \n")
    with pytest.raises(MeasureError):
        bench.sensitivities(tmp_path)
    write_currents(tmp_path)
    (tmp_path / "core_step.txt").write_text("32 6.0e8\n-32 5.9e8\n")
    with pytest.raises(MeasureError):
        bench.sensitivities(tmp_path)
    isf = tmp_path / "isf_table.txt"
    isf.write_text("period 1.66e-9\nisf 0.1 200\nnoise\n")
    with pytest.raises(MeasureError):
        bench.read_isf(isf)
    isf.write_text("period 1.66e-9\nisf 0.1 200\n")
    with pytest.raises(MeasureError):
        bench.read_isf(isf)


INPUTS = {"capture_early": 200e-12, "capture_pull": 60e-12, "capture_late": 0.3,
          "dist_step": 0.9e-12, "trim_step": 1.1e-12}


@pytest.mark.parametrize("drift, aged", [(2.0, 0.4), (0.4, 2.0)])
def test_relock_worst_case_either_way(drift, aged):
    sense = {"step12": 110e-6, "step6": 110e-6, "drift_residual": drift, "aged_residual": aged}
    cycles = bench.relock(sense, INPUTS, SEQUENCE, (9, 23))
    # an exact entry with its fraction, and two codes off either way
    assert cycles["exact"] == (75, False)
    two = "drift154" if drift > aged else "aged"
    one = "aged" if drift > aged else "drift154"
    assert cycles[two][0] > cycles[one][0] > cycles["exact"][0]
    assert cycles["offset16"] == (129, False)


def test_relock_takes_the_widest_band_step():
    octaves = dataclasses.replace(SEQUENCE, octave_cycles=20, octaves=4)
    sense = {"step12": 110e-6, "step6": 110e-6, "drift_residual": 1, "aged_residual": 1}
    # N = 6 to 12 spans 14 bands (three doublings), 11 to 12 about one
    assert bench.relock(sense, INPUTS, octaves, (9, 23))["exact"] == (75 + 60, False)
    assert bench.relock(sense, INPUTS, octaves, (23, 9))["exact"] == (75 + 60, False)
    assert [bench.band_of(n, (9, 23)) for n in (6, 9, 11, 12)] == [9, 17, 21, 23]


def test_relock_without_lock_is_reported():
    # 12 codes misses a 20 ps capture before and after the count search
    sense = {"step12": 110e-6, "step6": 110e-6, "drift_residual": 12, "aged_residual": 1}
    cycles = bench.relock(sense, {**INPUTS, "capture_early": 20e-12, "capture_pull": 20e-12}, SEQUENCE, (9, 23))
    assert cycles["drift154"][0] is None
    assert cycles["exact"] == (75, False)


def write_inputs(folder, capture=None, trim="step_s 1.1e-12\n"):
    (folder / "capture_figures.txt").write_text(
        capture if capture is not None
        else "early_s 2.0e-10\npull_s 6.0e-11\nlate_fraction 0.3\ndist_step_s 9.0e-13\n")
    (folder / "trim_step.txt").write_text(trim)


def test_loop_inputs_known_answer(tmp_path):
    write_inputs(tmp_path)
    assert bench.loop_inputs(tmp_path) == pytest.approx(INPUTS)


@pytest.mark.parametrize("capture, trim", [
    ("early_s 2.0e-10\npull_s 6.0e-11\nlate_fraction 0.3\n", "step_s 1.1e-12\n"),
    ("early_s 2.0e-10\npull_s 6.0e-11\nlate_fraction 0.3\ndist_step_s -9.0e-13\n", "step_s 1.1e-12\n"),
    ("early_s 2.0e-10\npull_s 6.0e-11\nlate_fraction 0.3\ndist_step_s 9.0e-13\n", "step_s nan\n"),
    ("early_s 2.0e-10\nearly_s 3.0e-10\npull_s 6.0e-11\nlate_fraction 0.3\ndist_step_s 9.0e-13\n",
     "step_s 1.1e-12\n"),
    ("early_s 2.0e-10 ps\npull_s 6.0e-11\nlate_fraction 0.3\ndist_step_s 9.0e-13\n", "step_s 1.1e-12\n"),
])
def test_missing_or_garbled_loop_inputs_fail(tmp_path, capture, trim):
    write_inputs(tmp_path, capture, trim)
    with pytest.raises(MeasureError):
        bench.loop_inputs(tmp_path)
    (tmp_path / "trim_step.txt").unlink()
    with pytest.raises(MeasureError):
        bench.loop_inputs(tmp_path)


def test_lor_worst_of_the_gated_and_ungated_windows():
    inputs = {"capture_early": 300e-12, "capture_late": 0.3}
    # the gated slot at N = 6 and 7, 3.5 periods, stays above the time-out
    # path at every corner
    assert bench.lor(inputs, "slow") == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        bench.lor(inputs, "unknown")
