import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_figures
from conftest import T_REF, VDD, digital, write_wrdata
from edges import MeasureError

LOOP_FIGURES = Path(__file__).resolve().parents[1] / "measure" / "loop_figures.py"
N_FROM = 11
N_TO = 12
PERIODS = 80
STEP = 30           # REF falling edge of the N write, 1-based
RELOCK = 24         # REF falling edges from the write to LOCK
EARLY = 300e-12     # WIN rising before REF
LATE = 0.35         # WIN falling after REF, of a ring period


def step_run(loop_run, relock=RELOCK, early=EARLY, late=LATE, lock_returns=True):
    run = loop_run(n=N_FROM, periods=PERIODS)
    run.counts[STEP:] = N_TO
    ref_fall = run.ref_rise + T_REF / 2
    write = ref_fall[STEP - 1]
    run.lock_dips = [(write + 1e-9, ref_fall[STEP - 1 + relock] + 60e-12)]
    columns = run.columns()
    if not lock_returns:
        columns["v(lock)"] = digital([write + 1e-9], [0], 1, run.stop, VDD)

    # FINE dithers one code above 500 in a quarter of the periods after the step
    codes = np.where(np.arange(PERIODS + 1) % 4 == 0, 501, 500)
    columns["fine"] = digital(ref_fall, codes, 500, run.stop, 1.0)
    columns["dist"] = digital(ref_fall[:1], [9], 9, run.stop, 1.0)
    columns["n_written"] = digital([write + 0.3e-9], [1], 0, run.stop, VDD)

    ring = np.where(np.arange(PERIODS + 1) < STEP, T_REF / N_FROM, T_REF / N_TO)
    rise = run.ref_rise - early
    fall = run.ref_rise + late * ring
    changes = np.ravel(np.column_stack([rise, fall]))
    levels = np.tile([1, 0], rise.size)
    columns["win"] = digital(changes, levels, 0, run.stop, VDD)
    return columns


def figures(columns, path):
    write_wrdata(path, columns)
    run = loop_figures.read_run(path, N_FROM, VDD)
    write = loop_figures.write_time(run, "n_written")
    return dict(loop_figures.step_figures(run, N_TO, write))


def test_step_figures(loop_run, tmp_path):
    values = figures(step_run(loop_run), tmp_path / "step.txt")
    assert values["lock_before"] == 1
    assert values["lock_periods_before"] == STEP - 1
    assert values["lock_after"] == 1
    assert values["settling_cycles"] == RELOCK
    assert values["fine_lock"] == 500
    assert values["dist_lock"] == 9
    assert values["capture_early_ps"] == pytest.approx(EARLY * 1e12, abs=1)
    assert values["capture_late_frac"] == pytest.approx(LATE, abs=0.01)


@pytest.mark.parametrize("relock", [12, 40])
def test_settling_cycles_follow_lock(loop_run, tmp_path, relock):
    values = figures(step_run(loop_run, relock=relock), tmp_path / "step.txt")
    assert values["settling_cycles"] == relock
    assert values["lock_after"] == int(PERIODS - STEP - relock >= 20)


@pytest.mark.parametrize("early, late", [(200e-12, 0.45), (450e-12, 0.2)])
def test_window_bounds(loop_run, tmp_path, early, late):
    values = figures(step_run(loop_run, early=early, late=late), tmp_path / "step.txt")
    assert values["capture_early_ps"] == pytest.approx(early * 1e12, abs=1)
    assert values["capture_late_frac"] == pytest.approx(late, abs=0.01)


def test_ref_outside_window_fails(loop_run, tmp_path):
    with pytest.raises(MeasureError, match="outside every window"):
        figures(step_run(loop_run, early=-100e-12), tmp_path / "step.txt")


def test_lock_never_returns_fails(loop_run, tmp_path):
    with pytest.raises(MeasureError):
        figures(step_run(loop_run, lock_returns=False), tmp_path / "step.txt")


def test_write_missing_fails(loop_run, tmp_path):
    columns = step_run(loop_run)
    columns["n_written"] = digital([], [], 0, columns["v(ref)"][0][-1], VDD)
    with pytest.raises(MeasureError, match="n_written never rises"):
        figures(columns, tmp_path / "step.txt")


def test_command_line_step(loop_run, tmp_path):
    path = write_wrdata(tmp_path / "step.txt", step_run(loop_run))
    printed = subprocess.run([sys.executable, str(LOOP_FIGURES), str(path), "--n", str(N_FROM),
                              "--n-after", str(N_TO), "--write-trace", "n_written"],
                             capture_output=True, text=True, check=True).stdout
    assert f"settling_cycles = {RELOCK}" in printed
    assert "fine_lock = 500" in printed


def test_missing_window_trace_fails(loop_run, tmp_path):
    columns = step_run(loop_run)
    del columns["win"]
    with pytest.raises(MeasureError):
        figures(columns, tmp_path / "step.txt")


def test_short_lock_window(loop_run, tmp_path):
    run = loop_run(periods=12)
    path = run.write(tmp_path / "short.txt")
    loaded = loop_figures.read_run(path, 12, VDD)
    assert loop_figures.lock_figures(loaded, 10) == (1, 12)
    with pytest.raises(MeasureError):
        loop_figures.lock_figures(loaded, 20)


def test_expected_counts_follow_the_write(loop_run, tmp_path):
    import plot_lock

    columns = step_run(loop_run)
    write_wrdata(tmp_path / "step.txt", columns)
    run = loop_figures.read_run(tmp_path / "step.txt", N_FROM, VDD)
    expected = plot_lock.expected_counts(run, N_TO, loop_figures.write_time(run, "n_written"))
    assert list(expected[STEP - 2:STEP + 1]) == [N_FROM, N_FROM, N_TO]
    assert (expected == N_FROM).sum() == STEP
