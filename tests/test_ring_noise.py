import numpy as np
import pytest

import ring_noise
from edges import MeasureError

PERIOD = 1.66e-9
FREQUENCY = np.logspace(3, 10, 15)
CURRENT = 50e-6          # charging and discharging current of a transition
PHASES = np.linspace(0, 1, 400, endpoint=False)


def density(white, flicker):
    """Density of white A^2/Hz plus flicker / f."""
    return np.sqrt(white + flicker / FREQUENCY)


def stage(total, **own):
    return ring_noise.StageNoise(FREQUENCY, total, own)


def ramp_isf():
    """A starved stage's node: a tenth of the cycle rising at CURRENT and a
    tenth falling at it. Charge q moves the crossing by q / CURRENT, ahead
    on the rising ramp and behind on the falling one."""
    rising = (PHASES >= 0.1) & (PHASES < 0.2)
    falling = (PHASES >= 0.6) & (PHASES < 0.7)
    return np.where(rising, 1 / CURRENT, 0.0) - np.where(falling, 1 / CURRENT, 0.0)


def test_white_variance_of_constant_sensitivity():
    phase = np.linspace(0, 1, 8, endpoint=False)
    shift = np.full(8, 4e3)
    spectra = [stage(density(2e-23, 0.0), xm1=np.zeros(FREQUENCY.size))] * 4
    result = ring_noise.combine(phase, shift, PERIOD, np.linspace(0, 1, 4, endpoint=False), spectra, stages=5)
    assert result.white_variance == pytest.approx(5 * PERIOD * 4e3 ** 2 * 2e-23 / 2, rel=1e-6)
    assert np.all(result.colored < 1e-60)


def test_bias_lines_move_both_transitions_alike():
    # Relative noise d of the starve current adds d CURRENT to the charging
    # current and takes it from the discharging one. Both transitions end
    # sooner, so each of the ten transitions of a cycle is short by d T / 10
    # and the increment's PSD is T^2 S_d, whatever the signs of h.
    relative = 1e-10 / FREQUENCY
    total = np.sqrt(1e-24 + CURRENT ** 2 * relative)
    spectra = [stage(total, xm1=np.zeros(FREQUENCY.size))] * PHASES.size
    result = ring_noise.combine(PHASES, ramp_isf(), PERIOD, PHASES, spectra, stages=5)
    slow = FREQUENCY < ring_noise.WHITE_FROM
    assert result.colored == pytest.approx(PERIOD ** 2 * relative[slow], rel=0.02)
    assert result.bias_lines == pytest.approx(result.colored, rel=1e-9)


def test_own_devices_add_in_power():
    # one device on each transition, each alone T^2 (0.1 sqrt(S) / CURRENT)^2
    flicker = 1e-16
    slow = FREQUENCY < ring_noise.WHITE_FROM
    one = (PERIOD * 0.1 / CURRENT) ** 2 * flicker / FREQUENCY[slow]
    spectra = []
    for phase in PHASES:
        up = density(0.0, flicker) if phase < 0.5 else np.zeros(FREQUENCY.size)
        down = density(0.0, flicker) if phase >= 0.5 else np.zeros(FREQUENCY.size)
        spectra.append(stage(np.sqrt(up ** 2 + down ** 2 + 1e-24), up=up, down=down))
    result = ring_noise.combine(PHASES, ramp_isf(), PERIOD, PHASES, spectra, stages=1)
    assert result.colored == pytest.approx(2 * one, rel=0.02)
    assert np.all(result.bias_lines < 1e-3 * result.colored)
    five = ring_noise.combine(PHASES, ramp_isf(), PERIOD, PHASES, spectra, stages=5)
    assert five.colored == pytest.approx(10 * one, rel=0.02)


def test_noise_only_where_sensitive():
    # noise at the phase where the sensitivity is zero adds nothing
    phase = np.linspace(0, 1, 40, endpoint=False)
    shift = np.where(phase < 0.5, 4e3, 0.0)
    quiet = stage(density(1e-30, 0.0), xm1=np.zeros(FREQUENCY.size))
    loud = stage(density(4e-23, 1e-16), xm1=np.zeros(FREQUENCY.size))
    points = np.array([0.0, 0.25, 0.5, 0.75])
    on_edge = ring_noise.combine(phase, shift, PERIOD, points, [loud, loud, quiet, quiet], stages=1)
    off_edge = ring_noise.combine(phase, shift, PERIOD, points, [quiet, quiet, loud, loud], stages=1)
    assert on_edge.white_variance > 1.8 * off_edge.white_variance
    assert np.all(on_edge.colored > 1.8 * off_edge.colored)


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                      for row in rows) + "\n")


def test_stage_noise_table(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xstage.xm1.nsg13_lv_pmos", "onoise_n.xstage.xm4.nsg13_lv_nmos"]
    rows = [[f, 4e-11, 3e-11, 1e-11] for f in (1e3, 1e5, 1e7, 1e9)]
    table = tmp_path / "noise_0.txt"
    write_table(table, names, rows)
    result = ring_noise.read_stage_noise(table)
    assert sorted(result.own) == ["n.xstage.xm1.nsg13_lv_pmos", "n.xstage.xm4.nsg13_lv_nmos"]
    assert result.own["n.xstage.xm1.nsg13_lv_pmos"] == pytest.approx(3e-11)
    assert result.total == pytest.approx(4e-11)


def test_stage_noise_errors(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xstage.xm1.nsg13_lv_pmos"]
    good = [[f, 4e-11, 3e-11] for f in (1e3, 1e5, 1e7, 1e9)]
    with pytest.raises(MeasureError):
        ring_noise.read_stage_noise(tmp_path / "absent.txt")
    cases = {
        "no_devices": (names[:2], [row[:2] for row in good]),
        "no_header": (["1e3", "4e-11", "3e-11"], good),
        "short": (names, good[:3]),
        "low_sweep": (names, [[f, 4e-11, 3e-11] for f in (1e3, 1e4, 1e5, 1e6)]),
        "device_above_total": (names, [[f, 4e-11, 5e-11] for f in (1e3, 1e5, 1e7, 1e9)]),
        "falling_frequency": (names, good[::-1]),
    }
    for case, (header, rows) in cases.items():
        path = tmp_path / f"{case}.txt"
        write_table(path, header, rows)
        with pytest.raises(MeasureError):
            ring_noise.read_stage_noise(path)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(names) + "\n1e3 4e-11 3e-11\n1e5 nan-ish 3e-11\n1e7 4e-11 3e-11\n1e9 4e-11 3e-11\n")
    with pytest.raises(MeasureError):
        ring_noise.read_stage_noise(garbled)


def test_spectra_on_one_grid_and_devices():
    zero = np.zeros(FREQUENCY.size)
    first = stage(density(1e-23, 0.0), xm1=zero)
    other_grid = ring_noise.StageNoise(FREQUENCY * 2, density(1e-23, 0.0), {"xm1": zero})
    other_devices = stage(density(1e-23, 0.0), xm2=zero)
    for second in (other_grid, other_devices):
        with pytest.raises(MeasureError):
            ring_noise.combine(np.array([0.0, 0.5]), np.array([1.0, 1.0]), PERIOD, np.array([0.0, 0.5]),
                               [first, second])
