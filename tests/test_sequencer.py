import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import sequencer
from model.sequencer import Target

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "step_of_n_11_12.json"


def target(early=300e-12, late=0.3, step=113e-6, n=12):
    return Target(50e6, n, step, early, late)


def step_of_n(path):
    return subprocess.run([sys.executable, "-m", "model.step_of_n", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


# RELOCK

def test_case_file_known_answer():
    # 16 codes at step 2, three cycles a step: 24, with gate 1, realign 1, lock window 16
    result = step_of_n(CASE)
    assert result.returncode == 0, result.stderr
    assert "settling_cycles = 42\n" in result.stdout


@pytest.mark.parametrize("start, cycles", [(496, 42), (528, 42), (512, 18), (497, 45), (508, 24)])
def test_walk_lengths(start, cycles):
    # 15 codes: seven steps, an overshoot and a halved step back
    assert sequencer.relock_cycles(target(), start, 512).cycles == cycles


def test_late_align_adds_a_cycle():
    assert sequencer.relock_cycles(target(), 496, 512, realign=2).cycles == 43


def test_missed_windows_end_in_the_search():
    # 16 codes of 113 ppm put REF 36 ps early, outside a 30 ps capture range,
    # and the search's 9 codes put it 20 ps early
    result = sequencer.relock_cycles(target(early=30e-12), 496, 512)
    assert result.searched
    assert result.cycles > sequencer.SEARCH_CYCLES
    # a fast ring puts REF late, which the late limit accepts
    assert not sequencer.relock_cycles(target(early=30e-12), 528, 512).searched


def test_clamp_ends_in_the_search():
    result = sequencer.relock_cycles(target(), 512 - 40, 512)
    assert result.searched


def test_garbled_and_incomplete_cases_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"n_from": 11, "n_to": ')
    assert step_of_n(garbled).returncode == 1
    case = json.loads(CASE.read_text())
    del case["capture_late_frac"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(case))
    assert step_of_n(missing).returncode == 1
    case = json.loads(CASE.read_text())
    case["n_to"] = 13
    outside = tmp_path / "outside.json"
    outside.write_text(json.dumps(case))
    assert step_of_n(outside).returncode == 1
    assert step_of_n(tmp_path / "absent.json").returncode == 1


# LOSS OF REFERENCE

def test_lor_worst_after_an_edge():
    worst, cases = sequencer.lor_periods(12, 300e-12, 0.3, 50e6)
    assert worst == pytest.approx(2 + 0.3 / 12 + 1 / 12)
    assert len(cases) == 16
    stop, level, delay = max(cases, key=lambda case: case[2])
    assert stop == 0.0


def test_lor_stop_high_edge_inside_a_window():
    # a window opening 0.2 reference periods early catches the edge of REF
    # stopping high at 7/8, so the flag waits for windows 2 and 3, and that
    # case is now the worst
    worst, cases = sequencer.lor_periods(12, 4e-9, 0.3, 50e6)
    delays = {(stop, level): delay for stop, level, delay in cases}
    assert delays[(0.875, "high")] == pytest.approx(3 + 0.3 / 12 + 1 / 12 - 0.875)
    assert delays[(0.875, "low")] == pytest.approx(2 + 0.3 / 12 + 1 / 12 - 0.875)
    assert worst == pytest.approx(delays[(0.875, "high")])


# TRACKING BANDWIDTH

def test_bandwidth_scales_with_step_over_decimation():
    narrow = sequencer.bang_bang_bandwidth(2e-12, 4e-12, 0.75, 8, 50e6)
    wide = sequencer.bang_bang_bandwidth(2e-12, 4e-12, 0.75, 4, 50e6)
    assert wide == pytest.approx(2 * narrow, rel=0.05)
    gain = 0.75 * 2e-12 * np.sqrt(2 / np.pi) / 4e-12 / 8
    assert narrow == pytest.approx(-np.log(1 - gain) * 50e6 / (2 * np.pi))
    with pytest.raises(ValueError):
        sequencer.bang_bang_bandwidth(2e-12, 0.0, 0.75, 8, 50e6)
