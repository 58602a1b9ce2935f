import numpy as np
import pytest

import isf
from edges import MeasureError, Trace

PERIOD = 1.66e-9
CHARGE = 3e-15
SETTLE = 10e-9
KICKS = 24


def sensitivity(phase):
    """Shift per coulomb against phase after the kicked node rises (s/C)."""
    return -6e3 * np.exp(-((phase - 0.05) / 0.06) ** 2) + 7e3 * np.exp(-((phase - 0.55) / 0.06) ** 2) + 300


def ring_traces(shape=sensitivity, drift=2e-4, sign=1.0):
    """Five ring nodes as trapezoids. The kicked node rises at phase 0 and
    every later edge moves by the shift of each kick before it."""
    spacing = (2 + 1 / KICKS) * PERIOD
    kicks = SETTLE + 0.013 * PERIOD + np.arange(KICKS) * spacing
    stop = kicks[-1] + 4 * PERIOD
    cycles = np.arange(-2, int(stop / PERIOD) + 2)
    base = cycles * PERIOD * (1 + drift * cycles / cycles.size)
    rises = SETTLE + base

    # each kick's phase counts from the rise that the kicks before it moved
    shifts = np.zeros(KICKS)
    for number, instant in enumerate(kicks):
        moved = rises + np.array([shifts[:number][kicks[:number] < time].sum() for time in rises])
        before = moved[moved <= instant][-1]
        phase = (instant - before) / PERIOD % 1.0
        shifts[number] = sign * shape(phase) * CHARGE

    def shifted(times):
        return times + np.array([shifts[kicks < time].sum() for time in times])

    grid = np.arange(0.0, stop, 5e-12)
    traces = {}
    for order, node in enumerate(isf.RING_NODES):
        delay = ((order - 1) % 5) * PERIOD / 10
        inverted = order % 2 == 0
        up = shifted(rises + delay)
        down = shifted(rises + delay + PERIOD / 2)
        if inverted:
            up, down = down, up
        instants = np.sort(np.concatenate([up, down]))
        levels = np.isin(instants, up).astype(float)
        time, value = [0.0], [1.2 * (1 - levels[0])]
        for instant, level in zip(instants, levels):
            if instant - 40e-12 <= time[-1]:
                continue
            time += [instant - 40e-12, instant + 40e-12]
            value += [1.2 * (1 - level), 1.2 * level]
        time.append(stop)
        value.append(value[-1])
        traces[node] = Trace(grid, np.interp(grid, time, value))
    return traces, isf.Kicks(CHARGE, PERIOD, kicks)


def test_extracts_known_sensitivity():
    traces, kicks = ring_traces()
    result = isf.extract(traces, kicks)
    assert result.period == pytest.approx(PERIOD, rel=2e-3)
    assert result.shift == pytest.approx(sensitivity(result.phase), abs=150)
    assert np.mean(result.shift) == pytest.approx(np.mean(sensitivity(result.phase)), abs=60)


def test_sign_of_kick_follows_shift():
    traces, kicks = ring_traces(sign=-1.0)
    result = isf.extract(traces, kicks)
    assert result.shift == pytest.approx(-sensitivity(result.phase), abs=150)


def test_phase_is_taken_after_the_rising_edge():
    traces, kicks = ring_traces()
    result = isf.extract(traces, kicks)
    peak = result.phase[np.argmax(result.shift)]
    trough = result.phase[np.argmin(result.shift)]
    assert peak == pytest.approx(0.55, abs=0.05)
    assert trough == pytest.approx(0.05, abs=0.05)


def test_periodic_sampling_wraps():
    phase = np.array([0.1, 0.6])
    value = np.array([1.0, 3.0])
    assert isf.sample_periodic(phase, value, [0.85, 0.35]) == pytest.approx([2.0, 2.0])
    assert isf.sample_periodic(phase, value, [1.1]) == pytest.approx([1.0])


def test_kick_file_errors(tmp_path):
    with pytest.raises(MeasureError):
        isf.read_kicks(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("charge 3e-15\nperiod_estimate 1.6e-9\nkick one\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(garbled)
    short = tmp_path / "short.txt"
    short.write_text("charge 3e-15\nperiod_estimate 1.6e-9\nkick 1e-8\nkick 1.4e-8\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(short)


def test_missing_node_fails():
    traces, kicks = ring_traces()
    del traces["xcore.tap"]
    with pytest.raises(MeasureError):
        isf.extract(traces, kicks)
