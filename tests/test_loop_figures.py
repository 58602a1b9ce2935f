import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_figures
from conftest import T_REF, VDD, digital
from edges import MeasureError

MEASURE = Path(__file__).resolve().parents[1] / "measure"
LOOP_FIGURES = MEASURE / "loop_figures.py"
N = 12
RING = T_REF / N


def measure(run, path, frames=20, supply="vdd", **options):
    """Every figure taken, and the message that stopped the rest, if any."""
    run.write(path, **options)
    loaded = loop_figures.read_run(path, run.n, run.vdd)
    values = {}
    try:
        for name, value in loop_figures.figures(loaded, frames, supply):
            values[name] = value
    except MeasureError as error:
        values["stopped"] = str(error)
    return values


def spur(amplitude):
    return 20 * np.log10(np.pi * amplitude / RING)


# LOCK

def test_locked_run(loop_run, tmp_path):
    figures = measure(loop_run(), tmp_path / "loop.txt")
    assert figures["lock"] == 1
    assert figures["lock_periods"] == 30
    assert figures["edges_per_ref_min"] == figures["edges_per_ref_max"] == N
    assert figures["period_ps"] == pytest.approx(RING * 1e12, abs=1e-3)
    assert figures["freq_mhz"] == pytest.approx(600, abs=1e-3)
    assert figures["distortion_ps"] < 0.01
    assert figures["spur_dbc"] < -120
    assert figures["spur_worst_dbc"] < -100


@pytest.mark.parametrize("count", [11, 13])
def test_wrong_count_breaks_lock(loop_run, tmp_path, count):
    run = loop_run()
    run.counts[20] = count
    figures = measure(run, tmp_path / "loop.txt", frames=5)
    assert figures["lock"] == 0
    assert figures["lock_periods"] == 9


@pytest.mark.parametrize("level", [0, 1])
def test_one_sign_breaks_lock(loop_run, tmp_path, level):
    run = loop_run()
    run.dec[:] = level
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["lock"] == 0
    assert figures["lock_periods"] == 0


def test_both_signs_needed_in_lock_window(loop_run, tmp_path):
    run = loop_run()
    run.dec[10:] = 1
    figures = measure(run, tmp_path / "loop.txt")
    assert (figures["lock"], figures["lock_periods"]) == (0, 0)


@pytest.mark.parametrize("period, lock, lock_periods", [(25, 0, 4), (5, 1, 24)])
def test_lock_dip(loop_run, tmp_path, period, lock, lock_periods):
    run = loop_run()
    start = run.ref_rise[period] + 7e-9
    run.lock_dips = [(start, start + 0.3e-9)]
    figures = measure(run, tmp_path / "loop.txt")
    assert (figures["lock"], figures["lock_periods"]) == (lock, lock_periods)


@pytest.mark.parametrize("column", ["en_dist", "gate"])
def test_only_frequency_decisions_count(loop_run, tmp_path, column):
    # every low DEC falls in a period that made no frequency decision
    run = loop_run()
    setattr(run, column, 1.0 - run.dec)
    figures = measure(run, tmp_path / "loop.txt")
    assert (figures["lock"], figures["lock_periods"]) == (0, 0)

    run = loop_run()
    setattr(run, column, (np.arange(run.periods + 1) % 4 == 0).astype(float))
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["lock"] == 1


def dec_pulses(run, begin, end):
    """DEC high, with a low pulse from begin to end after REF rising in odd periods."""
    changes, levels = [0.5e-9], [1]
    for k in range(1, run.periods + 1, 2):
        changes += [run.ref_rise[k] + begin, run.ref_rise[k] + end]
        levels += [0, 1]
    return changes, levels


def test_dec_sampled_on_ref_falling(loop_run, tmp_path):
    run = loop_run()
    run.dec_wave = dec_pulses(run, T_REF / 4, 3 * T_REF / 4)
    assert measure(run, tmp_path / "loop.txt")["lock"] == 1

    run.dec_wave = dec_pulses(run, -T_REF / 8, T_REF / 8)
    assert measure(run, tmp_path / "loop.txt")["lock"] == 0


def test_too_few_periods_for_lock(loop_run, tmp_path):
    figures = measure(loop_run(periods=15), tmp_path / "loop.txt", frames=5)
    assert figures == {"stopped": "20 reference periods needed for lock, 15 in the run"}


# EDGE COUNT

@pytest.mark.parametrize("first, second", [(11, 13), (13, 11)])
def test_edges_per_ref_extremes(loop_run, tmp_path, first, second):
    run = loop_run()
    run.counts[25], run.counts[27] = first, second
    run.write(tmp_path / "loop.txt")
    loaded = loop_figures.read_run(tmp_path / "loop.txt", N, VDD)
    figures = loop_figures.figures(loaded, 20)
    values = dict(next(figures) for _ in range(5))
    assert values["edges_per_ref_min"] == 11
    assert values["edges_per_ref_max"] == 13
    with pytest.raises(MeasureError, match="did not lock"):
        list(figures)


@pytest.mark.parametrize("count", [11, 13])
def test_spur_needs_n_edges(loop_run, tmp_path, count):
    run = loop_run()
    run.counts[25] = count
    run.write(tmp_path / "loop.txt")
    loaded = loop_figures.read_run(tmp_path / "loop.txt", N, VDD)
    with pytest.raises(MeasureError, match="spur needs 12 rising CLKO edges"):
        loop_figures.spur_dbc(loaded, 20)


def test_no_figures_without_lock(loop_run, tmp_path):
    run = loop_run()
    run.dec[:] = 1
    run.after = 10e-12
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["lock"] == 0
    assert "distortion_ps" not in figures and "spur_dbc" not in figures
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-6)
    assert "did not lock" in figures["stopped"]


# DISTORTION

@pytest.mark.parametrize("after, before", [(10e-12, 0.0), (-10e-12, 0.0),
                                           (10e-12, 25e-12), (-10e-12, 25e-12)])
def test_distortion(loop_run, tmp_path, after, before):
    run = loop_run()
    run.after, run.before = after, before
    figures = measure(run, tmp_path / "loop.txt")
    expected = abs(after - (after + before) / N) * 1e12
    assert figures["distortion_ps"] == pytest.approx(expected, abs=0.01)
    assert figures["period_ps"] == pytest.approx(RING * 1e12, abs=0.01)


def test_distortion_reads_falling_edges(loop_run, tmp_path):
    # rising edges stay on the grid, only the falling ones move
    run = loop_run()
    run.after = 10e-12
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["distortion_ps"] == pytest.approx(10 * (N - 1) / N, abs=0.01)
    assert figures["spur_dbc"] < -120


@pytest.mark.parametrize("n", [6, 9])
def test_distortion_other_n(loop_run, tmp_path, n):
    run = loop_run(n=n)
    run.after = 10e-12
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["distortion_ps"] == pytest.approx(10 * (n - 1) / n, abs=0.01)
    assert figures["freq_mhz"] == pytest.approx(50 * n, abs=1e-3)


def test_distortion_with_late_injected_edge(loop_run, tmp_path):
    # REF to CLKO longer than a ring period: the first CLKO fall after REF is
    # the ring's own edge, and the injected one comes later
    run = loop_run()
    run.injection = 1.3
    run.after = 10e-12
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["distortion_ps"] == pytest.approx(10 * (N - 1) / N, abs=0.01)


# The period after injection is after + (T_ref - after) / N in every period,
# so only the kept periods' after shows in the figure.
@pytest.mark.parametrize("normal, other", [(10e-12, 50e-12), (50e-12, 10e-12)])
def test_distortion_skips_gated_periods(loop_run, tmp_path, normal, other):
    run = loop_run()
    gated = np.arange(run.periods + 1) % 8 == 3
    run.gate = gated.astype(float)
    run.after = np.where(gated, other, normal)
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["distortion_ps"] == pytest.approx(normal * (N - 1) / N * 1e12, abs=0.01)


@pytest.mark.parametrize("normal, other", [(10e-12, 50e-12), (50e-12, 10e-12)])
def test_distortion_skips_periods_without_injection(loop_run, tmp_path, normal, other):
    run = loop_run()
    missed = np.arange(run.periods + 1) % 7 == 2
    run.fired = ~missed
    run.after = np.where(missed, other, normal)
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["distortion_ps"] == pytest.approx(normal * (N - 1) / N * 1e12, abs=0.01)


def test_distortion_needs_refg(loop_run, tmp_path):
    run = loop_run()
    run.skip = ("v(xcore.refg)",)
    run.write(tmp_path / "loop.txt")
    loaded = loop_figures.read_run(tmp_path / "loop.txt", N, VDD)
    with pytest.raises(MeasureError, match="refg"):
        loop_figures.distortion_ps(loaded, 20)


# SPUR

@pytest.mark.parametrize("amplitude, phase", [(3e-12, 0.3), (1e-12, 2.0), (6e-12, -1.1)])
def test_spur_of_sinusoid(loop_run, tmp_path, amplitude, phase):
    run = loop_run()
    run.rise_offset = lambda k, j: amplitude * np.sin(2 * np.pi * j / N + phase)
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["spur_dbc"] == pytest.approx(spur(amplitude), abs=0.1)
    assert figures["spur_worst_dbc"] == pytest.approx(spur(amplitude), abs=0.1)


def test_spur_of_one_displaced_edge(loop_run, tmp_path):
    shift = 5e-12
    run = loop_run()
    run.rise_offset = lambda k, j: shift if j == 4 else 0.0
    figures = measure(run, tmp_path / "loop.txt")
    expected = 20 * np.log10(2 * np.pi * shift / (N * RING))
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["spur_worst_dbc"] == pytest.approx(expected, abs=0.1)


def test_spur_of_square_pattern(loop_run, tmp_path):
    step = 5e-12
    run = loop_run()
    run.rise_offset = lambda k, j: step if j < N // 2 else 0.0
    figures = measure(run, tmp_path / "loop.txt")
    expected = 20 * np.log10(2 * np.pi * step / (N * RING * np.sin(np.pi / N)))
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(-44.3, abs=0.1)


@pytest.mark.parametrize("first, third", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_spur_worst_harmonic(loop_run, tmp_path, first, third):
    run = loop_run()
    run.rise_offset = lambda k, j: (first * np.sin(2 * np.pi * j / N)
                                    + third * np.cos(2 * np.pi * 3 * j / N))
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["spur_dbc"] == pytest.approx(spur(first), abs=0.1)
    assert figures["spur_worst_dbc"] == pytest.approx(spur(max(first, third)), abs=0.1)


def test_spur_ignores_static_offset(loop_run, tmp_path):
    run = loop_run()
    run.rise_offset = lambda k, j: 40e-12 + 2e-12 * np.sin(2 * np.pi * j / N)
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["spur_dbc"] == pytest.approx(spur(2e-12), abs=0.1)


# POWER

@pytest.mark.parametrize("current, vdd, power", [(-5e-3, 1.2, 6.0), (5e-3, 1.2, -6.0),
                                                 (-5e-3, 1.0, 5.0)])
def test_power_sign_and_supply(loop_run, tmp_path, current, vdd, power):
    run = loop_run(vdd=vdd)
    run.current = (np.array([0.0, run.stop]), np.array([current, current]))
    figures = measure(run, tmp_path / "loop.txt")
    assert figures["power_mw"] == pytest.approx(power, rel=1e-6)


def test_power_is_time_weighted(loop_run, tmp_path):
    # -10 mA over the first half of the frame, none after, with dense samples in the first half
    run = loop_run()
    first = run.ref_rise[10]
    middle = run.ref_rise[20]
    run.current = (np.array([0.0, middle - 1e-12, middle + 1e-12, run.stop]),
                   np.array([-10e-3, -10e-3, 0.0, 0.0]))
    dense = np.linspace(first, middle, 20000)
    figures = measure(run, tmp_path / "loop.txt", extra_times=dense)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_power_from_branch_name(loop_run, tmp_path):
    run = loop_run()
    run.supply_name = "vcore#branch"
    figures = measure(run, tmp_path / "loop.txt", supply="vcore")
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-6)


# FILE LAYOUTS

def test_pairs_layout(loop_run, tmp_path):
    figures = measure(loop_run(), tmp_path / "loop.txt", pairs=True)
    assert figures["lock"] == 1


# COMMAND LINE

def run_command(*arguments):
    return subprocess.run([sys.executable, str(LOOP_FIGURES), *map(str, arguments)],
                          capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_command_line(loop_run, tmp_path):
    run = loop_run()
    run.after = 10e-12
    path = run.write(tmp_path / "loop.txt")
    result = run_command(path, "--n", 12, "--vdd", 1.2, "--frames", 20)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == ["lock", "lock_periods", "edges_per_ref_min", "edges_per_ref_max",
                             "power_mw", "period_ps", "freq_mhz", "distortion_ps",
                             "spur_dbc", "spur_worst_dbc"]
    assert figures["lock"] == 1
    assert figures["distortion_ps"] == pytest.approx(10 * 11 / 12, abs=0.01)
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-4)


def test_command_line_headerless(loop_run, tmp_path):
    run = loop_run()
    path = run.write(tmp_path / "loop.txt", header=False)
    names = ",".join(run.columns())
    result = run_command(path, "--n", 12, "--columns", names)
    assert result.returncode == 0, result.stderr
    assert printed(result)["lock"] == 1
    assert run_command(path, "--n", 12).returncode != 0


@pytest.mark.parametrize("column", ["v(ref)", "v(clko)", "v(lock)", "v(dec)",
                                    "v(en_dist)", "v(gate)", "i(vdd)", "v(xcore.refg)",
                                    "v(xcore.mx)"])
def test_command_line_missing_column(loop_run, tmp_path, column):
    run = loop_run()
    run.skip = (column,)
    path = run.write(tmp_path / "loop.txt")
    result = run_command(path, "--n", 12)
    assert result.returncode != 0
    assert "missing column" in result.stderr


def test_command_line_garbled(loop_run, tmp_path):
    path = loop_run().write(tmp_path / "loop.txt")
    lines = path.read_text().splitlines(True)
    lines[500] = lines[500].replace("e-", "e-x", 1)
    path.write_text("".join(lines))
    result = run_command(path, "--n", 12)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("arguments", [
    ("--n", 12, "--frames", 31),
    ("--n", 12, "--frames", 0),
    ("--vdd", 1.2),
])
def test_command_line_bad_arguments(loop_run, tmp_path, arguments):
    path = loop_run().write(tmp_path / "loop.txt")
    result = run_command(path, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_command_line_missing_file(tmp_path):
    result = run_command(tmp_path / "absent.txt", "--n", 12)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_command_line_too_few_periods(loop_run, tmp_path):
    path = loop_run(periods=12).write(tmp_path / "loop.txt")
    result = run_command(path, "--n", 12, "--frames", 10)
    assert result.returncode != 0
    assert "reference periods needed" in result.stderr


# PLOT

def plot_command(*arguments):
    return subprocess.run([sys.executable, str(MEASURE / "plot_lock.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_plot_lock(loop_run, tmp_path):
    run = loop_run(periods=40)
    codes = [480, 488, 496, 500, 504, 506, 508, 509, 510, 511] + [510, 511] * 15
    changes = run.ref_rise[1:len(codes)] - T_REF / 2
    run.fine = digital(changes, codes[1:], codes[0], run.stop, vdd=1.0)
    run.counts[3] = 11
    run.lock_dips = [(1e-9, run.ref_rise[22])]
    path = run.write(tmp_path / "loop.txt")

    result = plot_command(path, tmp_path / "lock.png", "--n", 12)
    assert result.returncode == 0, result.stderr
    image = (tmp_path / "lock.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    size = (int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big"))
    assert size == (800, 500)
    assert len(image) < 100_000


def test_plot_lock_needs_fine(loop_run, tmp_path):
    path = loop_run().write(tmp_path / "loop.txt")
    result = plot_command(path, tmp_path / "lock.png", "--n", 12)
    assert result.returncode != 0
    assert "missing column 'fine'" in result.stderr
    assert not (tmp_path / "lock.png").exists()
