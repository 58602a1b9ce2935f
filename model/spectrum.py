import numpy as np
from scipy import signal


class SpectrumError(Exception):
    pass


def check_sequence(jitter, least):
    jitter = np.asarray(jitter, dtype=float)
    if jitter.ndim != 1 or jitter.size < least:
        raise SpectrumError(f"a jitter sequence of {least} edges or more is needed")
    if not np.all(np.isfinite(jitter)):
        raise SpectrumError("the jitter sequence holds a value that is not finite")
    return jitter


# POWER SPECTRAL DENSITY

def jitter_psd(jitter, rate, segment=2 ** 17):
    """One-sided PSD of an edge-time sequence in s^2/Hz, Welch with a Hann window."""
    jitter = check_sequence(jitter, 2 * segment)
    frequency, density = signal.welch(jitter, fs=rate, window="hann", nperseg=segment,
                                      detrend="constant", scaling="density")
    return frequency, density


def phase_noise_dbc(frequency, density, rate):
    """L(f) in dBc/Hz of a clock at rate whose edge-time PSD is density."""
    return 10 * np.log10(np.maximum(density, 1e-300) / 2 * (2 * np.pi * rate) ** 2)


def integrated_jitter(frequency, density, low, high):
    """rms jitter in seconds from the one-sided PSD between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not low < high or low < frequency[1] or high > frequency[-1]:
        raise SpectrumError(f"band {low:g} to {high:g} Hz lies outside the PSD")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise SpectrumError("fewer than eight PSD bins in the band")
    edges_ = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(edges_, frequency, density)
    return float(np.sqrt(np.trapezoid(values, edges_)))


# HIGH-PASS CORNER OF THE REALIGNED RING NOISE

def remove_pattern(jitter, n):
    """Take out the mean of every position in the reference period, which
    holds the deterministic terms (frequency error and distortion)."""
    jitter = np.asarray(jitter, dtype=float)
    blocks = jitter[: jitter.size - jitter.size % n].reshape(-1, n)
    return (blocks - blocks.mean(axis=0)).ravel()


def corner_from_sequence(jitter, n, rate, segment=2 ** 14):
    """Ring-noise corner of a realigned jitter sequence, in Hz.

    The corner is where the free-running shape of the period-jitter level,
    that level over 4 sin^2(pi f / rate), falls to the low-frequency plateau
    of the sequence's PSD. The plateau comes from a fit of a + b f^2 below a
    fifth of the reference rate, the period-jitter level from the variance of
    the first difference.
    """
    jitter = remove_pattern(check_sequence(jitter, 4 * segment), n)
    frequency, density = signal.welch(jitter, fs=rate, window="hann", nperseg=segment,
                                      detrend="constant", scaling="density")
    reference = rate / n
    low = (frequency > 0) & (frequency < reference / 5)
    if np.count_nonzero(low) < 8:
        raise SpectrumError("too few PSD bins below a fifth of the reference rate")
    design = np.column_stack([np.ones(np.count_nonzero(low)), (frequency[low] / reference) ** 2])
    scale = np.mean(density[low])
    plateau = scale * np.linalg.lstsq(design, density[low] / scale, rcond=None)[0][0]
    if plateau <= 0:
        raise SpectrumError("the low-frequency plateau is not positive")
    level = 2 * np.var(np.diff(jitter)) / rate
    ratio = level / plateau
    if ratio >= 4:
        raise SpectrumError("no corner below the Nyquist rate")
    return rate / np.pi * np.arcsin(np.sqrt(ratio) / 2)


def corner_closed_form(n, rate):
    """Corner of the same definition for ring noise that is white, accumulated
    over the N - 1 free-running edges and cleared by every injection.

    Plateau sigma^2 (N-1)(2N-1)/6 and period-jitter level 2 (N-1) sigma^2 / N
    give 4 sin^2(pi f / rate) = 12 / (N (2N - 1)).
    """
    if n < 2:
        raise SpectrumError("N must be 2 or more")
    return rate / np.pi * np.arcsin(np.sqrt(12.0 / (n * (2 * n - 1))) / 2)


def closed_form_psd(frequency, n, rate, reference_sigma, ring_sigma):
    """One-sided PSD of the realigned sequence with white reference jitter
    and white ring increments, in s^2/Hz."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float) / rate
    half = np.where(np.abs(np.sin(omega / 2)) < 1e-12, 1e-12, np.sin(omega / 2))
    reference = reference_sigma ** 2 * np.sin(n * omega / 2) ** 2 / (n * half ** 2)
    ring = sum(np.sin(q * omega / 2) ** 2 for q in range(1, n)) * ring_sigma ** 2 / (n * half ** 2)
    return 2 * (reference + ring) / rate
