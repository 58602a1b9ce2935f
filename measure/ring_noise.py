#!/usr/bin/env python3
from pathlib import Path
from typing import NamedTuple

import numpy as np

from edges import MeasureError
from isf import sample_periodic

WHITE_FROM = 1e8        # the stage noise is flat from here to past f0
GRID = 720              # phase samples of one cycle


class Spectrum(NamedTuple):
    frequency: np.ndarray
    density: np.ndarray    # A/sqrt(Hz), one-sided


class RingNoise(NamedTuple):
    white_variance: float      # timing variance added in one cycle, s^2
    frequency: np.ndarray      # where the colored part is given
    colored: np.ndarray        # one-sided PSD of the per-cycle increment, s^2/Hz
    stages: int


# READING

def read_spectrum(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2:
            raise MeasureError(f"{path}:{number}: expected frequency and density")
        rows.append(values)
    if len(rows) < 4:
        raise MeasureError(f"{path}: fewer than four noise points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        raise MeasureError(f"{path}: frequencies must rise and densities be positive")
    if data[-1, 0] < WHITE_FROM:
        raise MeasureError(f"{path}: the sweep stops below {WHITE_FROM:g} Hz, so the white level is unknown")
    return Spectrum(data[:, 0], data[:, 1])


def read_bias_points(path):
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected rows of phase, input and output voltage")
    return data[:, 0]


# COMBINATION

def white_level(spectrum):
    """Squared density of the flat part, A^2/Hz."""
    flat = spectrum.frequency >= WHITE_FROM
    return float(np.min(spectrum.density[flat] ** 2))


def combine(isf_phase, isf_shift, period, point_phase, spectra, stages=5):
    """Ring noise from the ISF of one node and the stage noise at points of the cycle.

    White current noise of one-sided density S(t) adds a timing variance of
    the integral of h(t)^2 S(t) / 2 over one cycle, h being the shift per
    coulomb. The excess below the white level moves slowly, so it acts
    through the cycle's mean of h(t) sqrt(S(f, t)). Each of the stages is
    taken to have the kicked node's ISF and noise. The white parts add as
    uncorrelated. The slow parts add in amplitude, which is right for the
    noise of the shared bias lines and pessimistic by up to the number of
    stages for each transistor's own flicker.
    """
    if len(spectra) != len(point_phase):
        raise MeasureError("one noise spectrum is needed for every bias point")
    frequency = spectra[0].frequency
    for spectrum in spectra[1:]:
        if spectrum.frequency.shape != frequency.shape or not np.allclose(spectrum.frequency, frequency):
            raise MeasureError("the noise spectra are not on one frequency grid")

    grid = (np.arange(GRID) + 0.5) / GRID
    shift = sample_periodic(isf_phase, isf_shift, grid)

    white = np.array([white_level(spectrum) for spectrum in spectra])
    white_grid = sample_periodic(point_phase, white, grid)
    white_variance = stages * period * float(np.mean(shift ** 2 * white_grid / 2))

    low = frequency < WHITE_FROM
    colored = np.empty(np.count_nonzero(low))
    for position, index in enumerate(np.flatnonzero(low)):
        excess = np.array([max(spectrum.density[index] ** 2 - level, 0.0)
                           for spectrum, level in zip(spectra, white)])
        amplitude = sample_periodic(point_phase, np.sqrt(excess), grid)
        colored[position] = (stages * period * float(np.mean(shift * amplitude))) ** 2
    return RingNoise(white_variance, frequency[low], colored, stages)
