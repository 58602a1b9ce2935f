import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import dac_settling

SETTLING = Path(__file__).resolve().parents[1] / "measure" / "dac_settling.py"
CASES = Path(__file__).parent / "cases"

AT = 1e-6
HOLD = 6e-6
TAU_FAST = 20e-9
TAU_SLOW = 400e-9
SHARE = 0.15


def two_pole(time, before, after):
    """Step at AT with a fast part and a slow tail that holds SHARE of the step."""
    elapsed = np.clip(time - AT, 0.0, None)
    rest = (1 - SHARE) * np.exp(-elapsed / TAU_FAST) + SHARE * np.exp(-elapsed / TAU_SLOW)
    return after + (before - after) * rest


def reached(fraction):
    """Time after the step at which two_pole first covers a fraction of the step."""
    elapsed = np.arange(0.0, 2e-6, 0.01e-9)
    rest = (1 - SHARE) * np.exp(-elapsed / TAU_FAST) + SHARE * np.exp(-elapsed / TAU_SLOW)
    return elapsed[np.argmax(rest <= 1 - fraction)]


def write_replica(path, before, after, glitch=None):
    """Replica currents of the two-pole step, with the current forced to glitch for 20 ns after it."""
    time = np.arange(0.0, AT + HOLD + 10e-9, 0.5e-9)
    current = two_pole(time, before, after)
    if glitch is not None:
        current[(time > AT) & (time < AT + 20e-9)] = glitch
    with open(path, "w") as handle:
        handle.write("time i(vsn) i(vsp)\n")
        for instant, value in zip(time, current):
            handle.write(f"{instant:.6e} {-value:.9e} {value:.9e}\n")


def write_clock(path, before, after):
    """Square wave whose frequency follows the two-pole step, sampled every 20 ps."""
    step = 20e-12
    time = np.arange(0.0, AT + HOLD + 10e-9, step)
    phase = np.cumsum(two_pole(time, before, after)) * step
    value = np.where(np.mod(phase, 1.0) < 0.5, 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(xcore.clk_out)\n")
        for instant, level in zip(time, value):
            handle.write(f"{instant:.6e} {level:.3f}\n")


def run(*arguments):
    result = subprocess.run([sys.executable, str(SETTLING), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# KNOWN ANSWERS

@pytest.mark.parametrize("before, after", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_replica_step_both_ways(tmp_path, before, after):
    path = tmp_path / "lines.txt"
    write_replica(path, before, after)
    code, figures, _ = run(path, "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, HOLD)
    assert code == 0
    assert figures["up_t63_ns"] == pytest.approx(1e9 * reached(0.632), abs=1.0)
    assert figures["up_t90_ns"] == pytest.approx(1e9 * reached(0.9), abs=1.0)
    assert figures["up_tail_tau_ns"] == pytest.approx(400, rel=0.05)
    assert figures["up_tail_share"] == pytest.approx(SHARE, rel=0.05)
    assert figures["up_step_pct"] == pytest.approx(100 * (after / before - 1), rel=1e-3)
    # within 0.1 % of the final value: 0.15 |step| exp(-t/400 ns) = 0.001 final
    expected = 400 * np.log(SHARE * abs(after - before) / (1e-3 * after))
    assert figures["up_t01pct_ns"] == pytest.approx(expected, abs=2.0)
    assert figures["up_glitch_pct"] == 0


def test_clock_step(tmp_path):
    path = tmp_path / "core.txt"
    write_clock(path, 300e6, 600e6)
    code, figures, _ = run(path, "--clock", "xcore.clk_out", "--step", "up", AT, HOLD)
    assert code == 0
    assert figures["up_step_pct"] == pytest.approx(100, rel=1e-3)
    assert figures["up_t63_ns"] == pytest.approx(1e9 * reached(0.632), abs=4.0)
    assert figures["up_tail_tau_ns"] == pytest.approx(400, rel=0.1)


def test_glitch(tmp_path):
    path = tmp_path / "lines.txt"
    write_replica(path, 100e-6, 101e-6, glitch=90e-6)
    code, figures, _ = run(path, "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, HOLD)
    assert code == 0
    assert figures["up_glitch_pct"] == pytest.approx(100 * 10 / 101, rel=1e-3)


# FAULTS

def test_missing_column_fails(tmp_path):
    path = tmp_path / "lines.txt"
    write_replica(path, 50e-6, 100e-6)
    code, _, message = run(path, "--replica", "i(vsn)", "i(vsq)", "--step", "up", AT, HOLD)
    assert code == 2 and "missing column" in message


def test_garbled_file_fails():
    code, _, message = run(CASES / "garbled.txt", "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, HOLD)
    assert code == 2


def test_step_past_the_run_fails(tmp_path):
    path = tmp_path / "lines.txt"
    write_replica(path, 50e-6, 100e-6)
    code, _, message = run(path, "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, 2 * HOLD)
    assert code == 2 and "run ends" in message


def test_unsettled_step_fails(tmp_path):
    path = tmp_path / "lines.txt"
    write_replica(path, 50e-6, 100e-6)
    code, _, message = run(path, "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, 400e-9)
    assert code == 2 and "not within" in message


def test_flat_step_fails(tmp_path):
    path = tmp_path / "lines.txt"
    write_replica(path, 50e-6, 50e-6)
    code, _, message = run(path, "--replica", "i(vsn)", "i(vsp)", "--step", "up", AT, HOLD)
    assert code == 2 and "moved by less" in message


def test_window_samples_need_edges():
    with pytest.raises(dac_settling.MeasureError):
        dac_settling.fraction_time(np.array([0.0, 1.0]), np.array([0.0, 0.1]), 0.0, 0.632)
