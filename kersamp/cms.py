"""Read noise of a correlated multiple sampling (CMS) read from a noise PSD."""

import numpy as np
from scipy.integrate import simpson

SLOT = 500e-9
GAP = 2.25e-6
LINEAR_TOP = 100e6
STEPS_PER_PERIOD = 32
LOG_POINTS_PER_DECADE = 200


class NoiseInputError(ValueError):
    pass


def frame_delay(m, slot=SLOT, gap=GAP):
    """Td: time from each reset-frame sample to its signal-frame sample.

    The signal frame starts after sample 0, the 0.25 us hold slot and 2 us of phi_R,
    transfer and settling, so Td = (M + 1) T + 2.25 us.
    """
    return (m + 1) * slot + gap


def cms_gain_squared(freq, m, slot=SLOT, gap=GAP):
    """|H(f)|^2 = [sin(pi f M T) / (M sin(pi f T))]^2 * 4 sin^2(pi f Td)."""
    freq = np.asarray(freq, dtype=float)
    x = np.pi * freq * slot
    numerator = np.sin(m * x)
    denominator = m * np.sin(x)
    # at f = k / T the average is +-1 (every sample sees the same phase)
    near_pole = np.abs(denominator) < 1e-12
    average = np.divide(numerator, denominator, out=np.ones_like(x), where=~near_pole)
    difference = 4.0 * np.sin(np.pi * freq * frame_delay(m, slot, gap)) ** 2
    return average**2 * difference


def check_spectrum(freq, psd):
    """Frequencies strictly rising and positive; PSD positive and finite, same length."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or psd.shape != freq.shape:
        raise NoiseInputError(f"frequency and PSD must be 1-D of one length, got {freq.shape} and {psd.shape}")
    if len(freq) < 2:
        raise NoiseInputError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseInputError("non-finite frequency or PSD")
    if np.any(freq <= 0):
        raise NoiseInputError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise NoiseInputError("frequencies must rise strictly")
    if np.any(psd <= 0):
        raise NoiseInputError("PSD values must be positive")
    return freq, psd


def loglog_interpolate(freq, psd, at):
    """PSD at the frequencies at, straight lines on log-log axes between the given points."""
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(psd)))


def read_variance(freq, psd, m, slot=SLOT, gap=GAP):
    """Variance of Y = (1/M) sum [v(ts_i) - v(tr_i)] for a one-sided PSD (V^2/Hz).

    variance = integral of S(f) |H(f)|^2 df from the first to the last frequency given.
    Below LINEAR_TOP the integrand is sampled densely, with a step well under the ripple
    period of |H|^2 (1 / Td). Above it |H|^2 is replaced by its mean, 2 / M.
    """
    variance, _ = integrate(freq, psd, {}, m, slot, gap)
    return variance


def split_variance(freq, psd, shares, m, slot=SLOT, gap=GAP):
    """Variance of each part of a PSD, given as its share of the PSD at every frequency.

    Each part is the bench's own integrand times its share, interpolated linearly in log f,
    so parts whose shares add up to one add up to read_variance exactly. Shares may be zero.
    """
    _, parts = integrate(freq, psd, shares, m, slot, gap)
    return parts


def integrate(freq, psd, shares, m, slot=SLOT, gap=GAP):
    freq, psd = check_spectrum(freq, psd)
    if int(m) != m or m < 1:
        raise NoiseInputError(f"M must be a positive integer, got {m}")
    m = int(m)
    shares = {name: np.asarray(share, dtype=float) for name, share in shares.items()}
    for name, share in shares.items():
        if share.shape != freq.shape or not np.all(np.isfinite(share)):
            raise NoiseInputError(f"share {name!r} must be finite and as long as the spectrum")
    f_low, f_high = freq[0], freq[-1]
    step = 1.0 / (frame_delay(m, slot, gap) * STEPS_PER_PERIOD)
    linear_top = min(LINEAR_TOP, f_high)
    variance = 0.0
    parts = {name: 0.0 for name in shares}

    def add_parts(grid, integrand, scale=1.0):
        for name, share in shares.items():
            weight = np.interp(np.log(grid), np.log(freq), share)
            parts[name] += scale * simpson(integrand * weight, x=grid)

    # log grid up to the first linear step
    if f_low < step:
        decades = np.log10(step / f_low)
        grid = np.geomspace(f_low, step, max(int(decades * LOG_POINTS_PER_DECADE), 2) + 1)
        integrand = loglog_interpolate(freq, psd, grid) * cms_gain_squared(grid, m, slot, gap)
        variance += simpson(integrand, x=grid)
        add_parts(grid, integrand)

    # linear grid up to LINEAR_TOP
    start = max(f_low, step)
    if linear_top > start:
        points = int(np.ceil((linear_top - start) / step)) + 1
        grid = np.linspace(start, linear_top, points)
        integrand = loglog_interpolate(freq, psd, grid) * cms_gain_squared(grid, m, slot, gap)
        variance += simpson(integrand, x=grid)
        add_parts(grid, integrand)

    # mean of |H|^2 above it
    if f_high > linear_top:
        decades = np.log10(f_high / linear_top)
        grid = np.geomspace(linear_top, f_high, max(int(decades * LOG_POINTS_PER_DECADE), 2) + 1)
        integrand = loglog_interpolate(freq, psd, grid)
        variance += 2.0 / m * simpson(integrand, x=grid)
        add_parts(grid, integrand, 2.0 / m)

    return variance, parts


def read_noise(freq, psd, m, slot=SLOT, gap=GAP):
    """RMS of the CMS read, in the unit of sqrt(PSD * Hz)."""
    return float(np.sqrt(read_variance(freq, psd, m, slot, gap)))


def single_pole(freq, corner):
    """|1 / (1 + j f / fc)|^2, a band limit applied to a PSD."""
    freq = np.asarray(freq, dtype=float)
    return 1.0 / (1.0 + (freq / corner) ** 2)
