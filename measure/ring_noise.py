#!/usr/bin/env python3
from pathlib import Path
from typing import NamedTuple

import numpy as np

from edges import MeasureError
from isf import sample_periodic

WHITE_FROM = 1e8        # the stage noise is flat from here to past f0
GRID = 720              # phase samples of one cycle


class StageNoise(NamedTuple):
    frequency: np.ndarray
    total: np.ndarray      # output short-circuit current, A/sqrt(Hz), one-sided
    own: dict              # the stage's own devices: name to their part of total


class RingNoise(NamedTuple):
    white_variance: float      # timing variance added in one cycle, s^2
    frequency: np.ndarray      # where the colored part is given
    colored: np.ndarray        # one-sided PSD of the per-cycle increment, s^2/Hz
    bias_lines: np.ndarray     # the shared bias lines' part of colored
    stages: int


# READING

def read_stage_noise(path):
    """A wrdata table with the names on its first line: frequency, the
    stage's output noise, then each of the stage's own devices' part of it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if names[:2] != ["frequency", "onoise_spectrum"] or len(names) < 3:
        raise MeasureError(f"{path}: expected frequency, onoise_spectrum and device columns on the first line")
    devices = [name.removeprefix("onoise_") for name in names[2:]]
    if len(set(devices)) != len(devices):
        raise MeasureError(f"{path}: a device column is named twice")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} columns")
        rows.append(values)
    if len(rows) < 4:
        raise MeasureError(f"{path}: fewer than four noise points")
    data = np.array(rows)
    if (np.any(~np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0)
            or np.any(data[:, 2:] < 0)):
        raise MeasureError(f"{path}: frequencies must rise and densities be positive")
    if data[-1, 0] < WHITE_FROM:
        raise MeasureError(f"{path}: the sweep stops below {WHITE_FROM:g} Hz, so the white level is unknown")
    if np.any(np.sum(data[:, 2:] ** 2, axis=1) > 1.01 * data[:, 1] ** 2):
        raise MeasureError(f"{path}: the devices' parts add to more than the stage's noise")
    return StageNoise(data[:, 0], data[:, 1], dict(zip(devices, data[:, 2:].T)))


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

def flat_level(frequency, density):
    """Squared density of the flat part, A^2/Hz."""
    return float(np.min(density[frequency >= WHITE_FROM] ** 2))


def slow_excess(frequency, density):
    return np.maximum(density ** 2 - flat_level(frequency, density), 0.0)


def combine(isf_phase, isf_shift, period, point_phase, spectra, stages=5):
    """Ring noise from the ISF of one node and the stage noise at points of the cycle.

    White current noise of one-sided density S(t) adds a timing variance of
    the integral of h(t)^2 S(t) / 2 over one cycle, h being the shift per
    coulomb, and the white parts of the stages add as uncorrelated.

    The excess below the white level moves slowly, so a source acts through
    the cycle's mean of h(t) times its current. Each of the stage's own
    devices drives the node with one sign, so its part goes through the
    signed h, and the devices and stages add in power. The rest is the
    shared bias lines, whose noise raises the charging and the discharging
    current together. That speeds the rising and the falling transition
    alike, although h has opposite signs on the two, so the bias lines go
    through |h|, and the stages add in amplitude. Each of the stages is
    taken to have the kicked node's ISF and noise.
    """
    if len(spectra) != len(point_phase):
        raise MeasureError("one noise spectrum is needed for every bias point")
    frequency = spectra[0].frequency
    devices = sorted(spectra[0].own)
    for spectrum in spectra[1:]:
        if spectrum.frequency.shape != frequency.shape or not np.allclose(spectrum.frequency, frequency):
            raise MeasureError("the noise spectra are not on one frequency grid")
        if sorted(spectrum.own) != devices:
            raise MeasureError("the noise spectra do not name the same devices")

    grid = (np.arange(GRID) + 0.5) / GRID
    shift = sample_periodic(isf_phase, isf_shift, grid)

    white = np.array([flat_level(frequency, spectrum.total) for spectrum in spectra])
    white_grid = sample_periodic(point_phase, white, grid)
    white_variance = stages * period * float(np.mean(shift ** 2 * white_grid / 2))

    # excess per bias point and frequency
    total = np.array([slow_excess(frequency, spectrum.total) for spectrum in spectra])
    own = {name: np.array([slow_excess(frequency, spectrum.own[name]) for spectrum in spectra])
           for name in devices}
    lines = np.maximum(total - sum(own.values(), np.zeros_like(total)), 0.0)

    def through(shape, excess):
        return period * float(np.mean(shape * sample_periodic(point_phase, np.sqrt(excess), grid)))

    low = np.flatnonzero(frequency < WHITE_FROM)
    bias_lines = np.array([(stages * through(np.abs(shift), lines[:, index])) ** 2 for index in low])
    devices_part = np.array([stages * sum(through(shift, part[:, index]) ** 2 for part in own.values())
                             for index in low])
    return RingNoise(white_variance, frequency[low], bias_lines + devices_part, bias_lines, stages)
