import pytest

from edges import MeasureError
from model import bench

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


@pytest.mark.parametrize("drift, worst", [(2.0, "offset16"), (20.0, "drift154")])
def test_relock_worst_case_either_way(drift, worst):
    sense = {"step12": 113e-6, "step6": 113e-6, "drift_residual": drift, "aged_residual": 0.4}
    cycles = bench.relock(sense)
    assert max(cycles, key=cycles.get) == worst
    assert cycles["offset16"] == 43
    assert cycles["exact"] == 19
    # one code: a step of 2 past the code, one back, then the lock window
    assert cycles["aged"] == 25
