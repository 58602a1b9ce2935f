import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import edges
from edges import MeasureError, Trace

CASES = Path(__file__).parent / "cases"
EDGES = Path(__file__).resolve().parents[1] / "measure" / "edges.py"

# case files: a rises through 0.6 V at 1.5 ns and 6.1 ns, falls at 4.25 ns
RISE_A = [1.5e-9, 6.1e-9]
FALL_A = [4.25e-9]


def trapezoid(rise_centres, fall_centres, stop, ramp=100e-12, vdd=1.2, step=7e-12):
    instants = np.concatenate([rise_centres, fall_centres])
    levels = np.concatenate([np.ones(len(rise_centres)), np.zeros(len(fall_centres))])
    order = np.argsort(instants)
    time, value = [0.0], [vdd * (1 - levels[order][0])]
    for instant, level in zip(instants[order], levels[order]):
        time += [instant - ramp / 2, instant + ramp / 2]
        value += [vdd * (1 - level), vdd * level]
    time.append(stop)
    value.append(value[-1])
    grid = np.arange(0.0, stop, step)
    return Trace(grid, np.interp(grid, time, value))


# READING

@pytest.mark.parametrize("name", ["wrdata_single.txt", "wrdata_pairs.txt"])
def test_read_named_layouts(name):
    traces = edges.read_wrdata(CASES / name)
    assert set(traces) == {"a", "i(v1)"}
    assert traces["i(v1)"].value == pytest.approx(np.full(13, -2.5e-3))
    assert traces["a"].time[-1] == pytest.approx(7e-9)


def test_read_plain_pairs_with_names():
    traces = edges.read_wrdata(CASES / "wrdata_plain.txt", ["v(a)", "i(v1)"])
    assert set(traces) == {"a", "i(v1)"}


def test_read_plain_single_scale_with_names(tmp_path):
    rows = "0 0 1\n1e-9 1.2 2\n2e-9 0 3\n"
    path = tmp_path / "single.txt"
    path.write_text(rows)
    traces = edges.read_wrdata(path, ["a", "b"])
    assert traces["b"].value.tolist() == [1, 2, 3]
    assert traces["a"].time.tolist() == [0, 1e-9, 2e-9]


def test_names_canonical():
    assert edges.canonical_name("V(CLKO)") == "clko"
    assert edges.canonical_name("vdd#branch") == "i(vdd)"
    assert edges.canonical_name("i(vdd)") == "i(vdd)"
    assert edges.canonical_name("v(a,b)") == "v(a,b)"


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a number"),
    ("time_backwards.txt", "does not increase"),
    ("absent.txt", "cannot read"),
])
def test_read_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        edges.read_wrdata(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n0 0\n1e-9\n", "columns"),
    (" time v(a)\n0 0\n1e-9 nan\n", "not finite"),
    (" time v(a)\n0 0\n0 1\n", "does not increase"),
    (" time v(a) v(b)\n0 0\n1e-9 1\n", "names"),
    (" time v(a) v(a)\n0 0 0\n1e-9 1 1\n", "repeated"),
    (" v(a) v(b)\n0 0\n1e-9 1\n", "not a scale"),
    ("0 0\n1e-9 1\n", "no vector names"),
])
def test_read_bad_text(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        edges.read_wrdata(path)


def test_read_names_do_not_fit(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("0 0 0 0 0\n1e-9 1 1 1 1\n")
    with pytest.raises(MeasureError, match="do not fit"):
        edges.read_wrdata(path, ["a", "b", "c"])


def test_missing_column():
    traces = edges.read_wrdata(CASES / "wrdata_single.txt")
    with pytest.raises(MeasureError, match="missing column 'clko'"):
        edges.column(traces, "v(clko)")


# CROSSINGS

def test_case_file_edges():
    trace = edges.read_wrdata(CASES / "wrdata_single.txt")["a"]
    assert edges.rising_edges(trace) == pytest.approx(RISE_A, abs=1e-15)
    assert edges.falling_edges(trace) == pytest.approx(FALL_A, abs=1e-15)


def test_edges_between_samples():
    rise = [1.0003e-9, 3.0171e-9]
    fall = [2.0089e-9, 4.0042e-9]
    trace = trapezoid(rise, fall, 5e-9)
    assert edges.rising_edges(trace) == pytest.approx(rise, abs=1e-16)
    assert edges.falling_edges(trace) == pytest.approx(fall, abs=1e-16)


def test_threshold_follows_vdd():
    time = np.array([0.0, 1e-9, 2e-9])
    trace = Trace(time, np.array([0.0, 0.0, 1.2]))
    assert edges.rising_edges(trace, vdd=1.2)[0] == pytest.approx(1.5e-9)
    assert edges.rising_edges(trace, vdd=0.6)[0] == pytest.approx(1.25e-9)
    assert edges.rising_edges(trace, threshold=0.9)[0] == pytest.approx(1.75e-9)


def test_hysteresis_rejects_noise():
    # a slow rise and fall with 30 mV of ripple: many passes through 0.6 V, one edge each
    time = np.linspace(0, 10e-9, 4001)
    slow = np.interp(time, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    noisy = slow + 0.03 * np.sin(2 * np.pi * time / 37e-12)
    trace = Trace(time, noisy)
    assert edges.crossings(time, noisy, "rise", 0.6).size > 1
    rise = edges.rising_edges(trace)
    fall = edges.falling_edges(trace)
    assert rise.size == 1 and fall.size == 1
    # ripple over slope bounds the error to 50 ps
    assert rise[0] == pytest.approx(3e-9, abs=50e-12)
    assert fall[0] == pytest.approx(7e-9, abs=50e-12)


def test_glitch_inside_band_is_no_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    value = np.array([0, 0, 0.64, 0.0, 0, 0])
    trace = Trace(time, value)
    with pytest.raises(MeasureError, match="never rises"):
        edges.rising_edges(trace)
    assert edges.rising_edges(trace, hysteresis=0.0).size == 1


def test_sample_on_threshold():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    value = np.array([0, 0.6, 0.6, 1.2, 1.2])
    assert edges.rising_edges(Trace(time, value)) == pytest.approx([1e-9])
    assert edges.falling_edges(Trace(time, 1.2 - value)) == pytest.approx([1e-9])


def test_never_crosses():
    trace = Trace(np.array([0, 1e-9]), np.array([1.2, 1.2]))
    with pytest.raises(MeasureError, match="never rises"):
        edges.rising_edges(trace, name="clko")
    with pytest.raises(MeasureError, match="clko never falls"):
        edges.falling_edges(trace, name="clko")


# PERIODS

def test_periods_and_half_periods():
    period = 1.6e-9
    rise = 1e-9 + period * np.arange(5)
    fall = rise + 0.3 * period
    trace = trapezoid(rise, fall, 10e-9, ramp=40e-12, step=3e-12)
    found_rise = edges.rising_edges(trace)
    found_fall = edges.falling_edges(trace)
    assert edges.periods(found_rise) == pytest.approx(np.full(4, period), abs=1e-15)
    half = edges.half_periods(found_rise, found_fall)
    expected = np.tile([0.3 * period, 0.7 * period], 5)[:-1]
    assert half == pytest.approx(expected, abs=1e-15)


def test_half_periods_starting_low():
    half = edges.half_periods([2e-9, 5e-9], [1e-9, 3e-9])
    assert half == pytest.approx([1e-9, 1e-9, 2e-9])


def test_period_needs_two_edges():
    with pytest.raises(MeasureError):
        edges.periods([1e-9])
    with pytest.raises(MeasureError, match="alternate"):
        edges.half_periods([1e-9, 2e-9], [3e-9])


def test_levels():
    trace = Trace(np.array([0, 1e-9, 2e-9]), np.array([0, 1.2, 0]))
    assert edges.is_high(trace, [0.2e-9, 1e-9, 1.8e-9]).tolist() == [False, True, False]
    with pytest.raises(MeasureError, match="outside"):
        edges.level_at(trace, [3e-9])


# COMMAND LINE

def run_edges(*arguments):
    return subprocess.run([sys.executable, str(EDGES), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line():
    result = run_edges(CASES / "wrdata_single.txt", "a")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["rising_edges"]) == 2
    assert float(figures["period_mean_ps"]) == pytest.approx(4600)
    assert float(figures["half_period_min_ps"]) == pytest.approx(1850)
    assert float(figures["half_period_max_ps"]) == pytest.approx(2750)


@pytest.mark.parametrize("arguments", [
    (CASES / "absent.txt", "a"),
    (CASES / "garbled.txt", "a"),
    (CASES / "wrdata_single.txt", "clko"),
    (CASES / "wrdata_single.txt", "i(v1)"),
    (CASES / "wrdata_plain.txt", "a"),
])
def test_command_line_failures(arguments):
    result = run_edges(*arguments)
    assert result.returncode != 0
    assert result.stderr.strip()
