import numpy as np
import pytest

from model import spectrum

RATE = 600e6


def realigned_white(n, sigma, blocks, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.normal(0.0, sigma, (blocks, n))
    steps[:, 0] = 0.0
    return np.cumsum(steps, axis=1).ravel()


@pytest.mark.parametrize("n", [6, 12])
def test_corner_of_realigned_white_noise(n):
    rate = n * 50e6
    jitter = realigned_white(n, 1e-12, 2 ** 20 // n)
    corner = spectrum.corner_from_sequence(jitter, n, rate)
    assert corner == pytest.approx(spectrum.corner_closed_form(n, rate), rel=0.03)


def test_closed_form_corner_near_four_tenths_of_reference():
    assert spectrum.corner_closed_form(12, RATE) / 50e6 == pytest.approx(0.399, abs=0.002)
    assert spectrum.corner_closed_form(6, 300e6) / 50e6 == pytest.approx(0.410, abs=0.002)


def test_corner_ignores_the_deterministic_pattern():
    jitter = realigned_white(12, 1e-12, 2 ** 20 // 12)
    pattern = np.tile(np.arange(12) * 0.5e-12, jitter.size // 12)
    assert spectrum.corner_from_sequence(jitter + pattern, 12, RATE) == pytest.approx(
        spectrum.corner_from_sequence(jitter, 12, RATE), rel=1e-6)


def test_integrated_white_jitter():
    rng = np.random.default_rng(5)
    sigma = 2e-12
    frequency, density = spectrum.jitter_psd(rng.normal(0, sigma, 2 ** 20), RATE)
    band = spectrum.integrated_jitter(frequency, density, 1e4, 25e6)
    assert band == pytest.approx(sigma * np.sqrt(2 * (25e6 - 1e4) / RATE), rel=0.03)
    whole = spectrum.integrated_jitter(frequency, density, frequency[1], RATE / 2)
    assert whole == pytest.approx(sigma, rel=0.03)


def test_simulated_psd_follows_closed_form():
    rng = np.random.default_rng(7)
    n = 12
    reference = np.repeat(rng.normal(0, 1e-12, 2 ** 20 // n), n)
    ring = realigned_white(n, 0.5e-12, 2 ** 20 // n)
    frequency, density = spectrum.jitter_psd(reference + ring, RATE)
    closed = spectrum.closed_form_psd(frequency, n, RATE, 1e-12, 0.5e-12)
    band = (frequency > 1e5) & (frequency < 20e6)
    assert np.mean(density[band] / closed[band]) == pytest.approx(1.0, rel=0.03)


def test_phase_noise_of_known_density():
    # 1e-30 s^2/Hz one-sided at 600 MHz
    level = spectrum.phase_noise_dbc(np.array([1e6]), np.array([1e-30]), RATE)
    assert level[0] == pytest.approx(10 * np.log10(0.5e-30 * (2 * np.pi * RATE) ** 2), abs=1e-9)


def test_bad_input_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.jitter_psd(np.full(2 ** 19, np.nan), RATE)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.jitter_psd(np.zeros(100), RATE)
    frequency, density = spectrum.jitter_psd(np.random.default_rng(1).normal(0, 1e-12, 2 ** 19), RATE)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.integrated_jitter(frequency, density, 1e4, 1e9)
