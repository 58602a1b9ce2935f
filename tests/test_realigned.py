import numpy as np
import pytest

from model import realigned, spectrum

N = 12
F_REF = 50e6


def test_injection_clears_ring_noise():
    noise = realigned.Noise(0.0, (0.5e-12) ** 2)
    loops = realigned.Loops(fine_step=110e-6, dist_step=2e-12, enabled=False)
    run = realigned.simulate(N, F_REF, noise, loops, 20000)
    ring = run.jitter["ring_white"].reshape(-1, N)
    assert np.all(ring[:, 0] == 0.0)
    assert np.var(ring, axis=0) == pytest.approx(np.arange(N) * 0.25e-24, rel=0.05, abs=1e-30)


def test_slow_code_makes_late_edges():
    noise = realigned.Noise(0.0, 0.0)
    loops = realigned.Loops(fine_step=100e-6, dist_step=2e-12, fine_fraction=0.5, dist_fraction=0.0,
                            enabled=False)
    run = realigned.simulate(N, F_REF, noise, loops, 4)
    edges = run.jitter["codes"].reshape(-1, N)[1]
    period = 1 / (N * F_REF)
    assert edges == pytest.approx(np.arange(N) * 0.5 * 100e-6 * period, abs=1e-18)


def test_distortion_shortens_the_period_after_injection():
    noise = realigned.Noise(0.0, 0.0)
    loops = realigned.Loops(fine_step=100e-6, dist_step=2e-12, fine_fraction=0.0, dist_fraction=1.5,
                            enabled=False)
    run = realigned.simulate(N, F_REF, noise, loops, 4)
    edges = run.jitter["codes"].reshape(-1, N)[1]
    assert edges[0] == 0.0
    assert edges[1:] == pytest.approx(np.full(N - 1, -3e-12))


def test_loops_hold_the_codes_around_the_ideal():
    noise = realigned.Noise(1e-12, (0.6e-12) ** 2)
    loops = realigned.Loops(fine_step=113e-6, dist_step=2e-12, fine_fraction=0.3, dist_fraction=0.7)
    run = realigned.simulate(N, F_REF, noise, loops, 30000)
    assert np.mean(run.fine) == pytest.approx(0.3, abs=0.3)
    assert np.mean(run.dist) == pytest.approx(0.7, abs=0.3)
    assert run.gated == 30000 // 64


def test_model_corner_against_closed_form():
    noise = realigned.Noise(0.0, (0.7e-12) ** 2)
    loops = realigned.Loops(fine_step=113e-6, dist_step=2e-12)
    run = realigned.simulate(N, F_REF, noise, loops, 2 ** 20 // N)
    corner = spectrum.corner_from_sequence(run.jitter["ring_white"], N, run.rate)
    assert corner == pytest.approx(spectrum.corner_closed_form(N, run.rate), rel=0.10)


def test_flicker_increments_follow_their_psd():
    rng = np.random.default_rng(2)
    rate = 600e6
    increments = realigned.flicker_increments(2 ** 20, rate, np.array([1e3, 1e8]),
                                              np.array([1e-30, 1e-35]), rng)
    frequency, density = spectrum.jitter_psd(increments, rate)
    at = (frequency > 9e4) & (frequency < 1.1e5)
    assert np.mean(density[at]) == pytest.approx(1e-32, rel=0.15)


def test_window_outside_capture_misses():
    # 40 codes of 100 ppm slow put REF 80 ps early against a 50 ps capture range
    noise = realigned.Noise(0.0, 0.0)
    loops = realigned.Loops(fine_step=100e-6, dist_step=2e-12, fine_fraction=40.0, dist_fraction=0.0,
                            capture_early=50e-12, enabled=False)
    run = realigned.simulate(N, F_REF, noise, loops, 5)
    assert run.missed == 4
    edges = run.jitter["codes"]
    period = 1 / (N * F_REF)
    assert edges == pytest.approx(np.arange(edges.size) * 40 * 100e-6 * period, rel=1e-9)

    # a fast ring puts REF late, inside 0.3 of a period
    loops.fine_fraction = -40.0
    assert realigned.simulate(N, F_REF, noise, loops, 5).missed == 0
