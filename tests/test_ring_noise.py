import numpy as np
import pytest

import ring_noise
from edges import MeasureError

PERIOD = 1.66e-9
FREQUENCY = np.logspace(3, 10, 15)


def flat_and_flicker(white, flicker):
    """Density of white A^2/Hz plus flicker / f."""
    return ring_noise.Spectrum(FREQUENCY, np.sqrt(white + flicker / FREQUENCY))


def test_white_variance_of_constant_sensitivity():
    phase = np.linspace(0, 1, 8, endpoint=False)
    shift = np.full(8, 4e3)
    spectra = [flat_and_flicker(2e-23, 0.0)] * 4
    result = ring_noise.combine(phase, shift, PERIOD, np.linspace(0, 1, 4, endpoint=False), spectra, stages=5)
    assert result.white_variance == pytest.approx(5 * PERIOD * 4e3 ** 2 * 2e-23 / 2, rel=1e-6)
    assert np.all(result.colored < 1e-60)


def test_flicker_goes_through_the_mean_sensitivity():
    phase = np.linspace(0, 1, 40, endpoint=False)
    shift = 1e3 + 5e3 * np.sin(2 * np.pi * phase)
    spectra = [flat_and_flicker(1e-23, 1e-16)] * 3
    result = ring_noise.combine(phase, shift, PERIOD, np.array([0.0, 0.3, 0.6]), spectra, stages=1)
    expected = (PERIOD * 1e3) ** 2 * 1e-16 / result.frequency
    assert result.colored == pytest.approx(expected, rel=1e-3)
    five = ring_noise.combine(phase, shift, PERIOD, np.array([0.0, 0.3, 0.6]), spectra, stages=5)
    assert five.colored == pytest.approx(25 * expected, rel=1e-3)
    assert five.white_variance == pytest.approx(5 * result.white_variance, rel=1e-6)


def test_noise_only_where_sensitive():
    # noise at the phase where the sensitivity is zero adds nothing
    phase = np.linspace(0, 1, 40, endpoint=False)
    shift = np.where(phase < 0.5, 4e3, 0.0)
    quiet = flat_and_flicker(1e-30, 0.0)
    loud = flat_and_flicker(4e-23, 0.0)
    on_edge = ring_noise.combine(phase, shift, PERIOD, np.array([0.0, 0.25, 0.5, 0.75]),
                                 [loud, loud, quiet, quiet], stages=1)
    off_edge = ring_noise.combine(phase, shift, PERIOD, np.array([0.0, 0.25, 0.5, 0.75]),
                                  [quiet, quiet, loud, loud], stages=1)
    assert on_edge.white_variance > 1.8 * off_edge.white_variance


def test_spectrum_errors(tmp_path):
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1e-10\n1e4 nan-ish\n1e5 1e-11\n1e9 4e-12\n")
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 1e-10\n1e4 5e-11\n1e5 1e-11\n1e6 4e-12\n")
    with pytest.raises(MeasureError):
        ring_noise.read_spectrum(short)


def test_spectra_on_one_grid():
    other = ring_noise.Spectrum(FREQUENCY * 2, np.ones(FREQUENCY.size) * 1e-12)
    with pytest.raises(MeasureError):
        ring_noise.combine(np.array([0.0, 0.5]), np.array([1.0, 1.0]), PERIOD, np.array([0.0, 0.5]),
                           [flat_and_flicker(1e-23, 0.0), other])
