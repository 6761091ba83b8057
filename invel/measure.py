import math

import numpy as np

EDGE_DB = -0.5
REFERENCE_HZ = 1e6


def prototype(freqs, unit_hz=19.782e6):
    """The specification's H(s), with one prototype unit at unit_hz."""
    u = 1j * np.asarray(freqs, dtype=float) / unit_hz
    return 0.01 * (u * u + 18.794) * (u * u + 3.6676) / ((u * u + 1.1520 * u + 0.5996) * (u * u + 0.3570 * u + 1.1765))


def _checked(freqs, values):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values)
    if freqs.ndim != 1 or freqs.size < 2 or values.shape[0] != freqs.size:
        raise ValueError("response: frequency and value columns are missing or of unequal length")
    if not np.all(np.isfinite(freqs)) or not np.all(np.isfinite(values)):
        raise ValueError("response: non-finite value in the simulator output")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("response: frequencies do not rise")
    return freqs, values


def relative_db(freqs, gain, reference_hz=REFERENCE_HZ):
    """Gain in dB relative to its value at the reference frequency (log interpolation)."""
    freqs, gain = _checked(freqs, gain)
    level = 20 * np.log10(np.abs(gain))
    if not freqs[0] <= reference_hz <= freqs[-1]:
        raise ValueError(f"response: {reference_hz:g} Hz lies outside the sweep")
    return level - np.interp(math.log10(reference_hz), np.log10(freqs), level)


def edge(freqs, gain, level_db=EDGE_DB, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the relative gain falls through level_db."""
    freqs, gain = _checked(freqs, gain)
    rel = relative_db(freqs, gain, reference_hz)
    start = np.searchsorted(freqs, reference_hz)
    for i in range(max(start, 1), freqs.size):
        if rel[i - 1] >= level_db > rel[i]:
            lo, hi = math.log10(freqs[i - 1]), math.log10(freqs[i])
            frac = (rel[i - 1] - level_db) / (rel[i - 1] - rel[i])
            return 10 ** (lo + frac * (hi - lo))
    raise ValueError(f"response: the gain never falls through {level_db} dB")


def _band(freqs, rel, lo_hz, hi_hz):
    """Relative gain over lo_hz to hi_hz, with both band edges interpolated onto the sweep.

    A steep skirt between two sweep points would otherwise be judged from the first point inside
    the band (41.1 MHz on 80 points a decade, for a stopband from 40 MHz).
    """
    inside = (freqs >= lo_hz) & (freqs <= hi_hz)
    if np.count_nonzero(inside) < 2 or freqs[0] > lo_hz or freqs[-1] < hi_hz:
        raise ValueError(f"response: the sweep does not cover {lo_hz:g} to {hi_hz:g} Hz")
    edges = np.interp(np.log10([lo_hz, hi_hz]), np.log10(freqs), rel)
    return np.concatenate(([edges[0]], rel[inside], [edges[1]]))


def ripple(freqs, gain, hi_hz=18e6, reference_hz=REFERENCE_HZ):
    """Peak-to-peak gain from the lowest swept frequency to hi_hz, in dB."""
    freqs, gain = _checked(freqs, gain)
    rel = relative_db(freqs, gain, reference_hz)
    band = _band(freqs, rel, freqs[0], hi_hz)
    return float(band.max() - band.min())


def dip(freqs, gain, hi_hz=18e6, reference_hz=REFERENCE_HZ):
    """Deepest gain below the reference from the lowest swept frequency to hi_hz, in dB (positive)."""
    freqs, gain = _checked(freqs, gain)
    rel = relative_db(freqs, gain, reference_hz)
    return float(max(0.0, -_band(freqs, rel, freqs[0], hi_hz).min()))


def attenuation(freqs, gain, lo_hz=40e6, hi_hz=200e6, reference_hz=REFERENCE_HZ):
    """Least attenuation over the stopband, relative to the reference gain, in dB (positive)."""
    freqs, gain = _checked(freqs, gain)
    rel = relative_db(freqs, gain, reference_hz)
    return float(-_band(freqs, rel, lo_hz, hi_hz).max())


def _record(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 16 or values.shape != times.shape or np.any(np.diff(times) <= 0):
        raise ValueError("transient: the record is missing, short, unordered or of unequal columns")
    return times, values


def tone(times, values, freq_hz):
    """Amplitude of one tone by a single-bin DFT over whole periods at the end of the record."""
    times, values = _record(times, values)
    return abs(_bin(times, values, freq_hz))


def _bin(times, values, freq_hz):
    periods = math.floor((times[-1] - times[0]) * freq_hz)
    if periods < 1:
        raise ValueError("transient: shorter than one period")
    start = times[-1] - periods / freq_hz
    grid = np.linspace(start, times[-1], 64 * periods * 8, endpoint=False)
    y = np.interp(grid, times, values)
    y = y - y.mean()
    return 2 * np.mean(y * np.exp(-2j * math.pi * freq_hz * grid))


def hd3_dbc(times, values, fundamental_hz):
    """Third harmonic against the fundamental, in dBc, over whole periods at the end of the record."""
    first = tone(times, values, fundamental_hz)
    third = tone(times, values, 3 * fundamental_hz)
    if first == 0:
        raise ValueError("transient: no fundamental")
    return 20 * math.log10(max(third, 1e-30) / first)


def fit_biquad(freqs, response):
    """Fit k (s^2 + wz^2)/(s^2 + s w0/Q + w0^2) by linear least squares; f0, Q, fz in Hz."""
    freqs, response = _checked(freqs, np.asarray(response, dtype=complex))
    # frequency normalised to the middle of the sweep, so the unknowns are of one size
    unit = 2 * math.pi * math.sqrt(freqs[0] * freqs[-1])
    s = 2j * math.pi * freqs / unit
    # unknowns k, k wz^2, a1, a0 in H (s^2 + a1 s + a0) = k s^2 + k wz^2
    matrix = np.column_stack([s ** 2, np.ones_like(s), -response * s, -response])
    rhs = response * s ** 2
    weight = 1 / (np.abs(s) ** 2 + 1)
    stacked = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    target = np.concatenate([(rhs * weight).real, (rhs * weight).imag])
    k, kwz2, a1, a0 = np.linalg.lstsq(stacked, target, rcond=None)[0]
    if a0 <= 0 or a1 <= 0 or k == 0 or kwz2 / k <= 0:
        raise ValueError("fit: the response is not a biquad with a notch")
    w0 = math.sqrt(a0) * unit
    return {"f0": w0 / (2 * math.pi), "q": math.sqrt(a0) / a1,
            "fz": math.sqrt(kwz2 / k) * unit / (2 * math.pi), "k": k}


def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("sigma: at least two samples are needed")
    return float(values.std(ddof=1))


def worst(values, target):
    """The value farthest from target, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return max(values, key=lambda v: abs(v - target))


def swing(times, values, start, stop):
    """Peak-to-peak of a transient record over start to stop, both inside the record."""
    times, values = _record(times, values)
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("transient: non-finite record")
    # the simulator's last time point may fall a rounding error short of the stop time asked for
    slack = 1e-9 * (stop - start)
    if not (start < stop and times[0] <= start + slack and stop - slack <= times[-1]):
        raise ValueError(f"transient: the record does not cover {start:g} to {stop:g} s")
    start, stop = max(start, times[0]), min(stop, times[-1])
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 16:
        raise ValueError("transient: fewer than 16 points in the window")
    edges = np.interp([start, stop], times, values)
    window = np.concatenate((edges[:1], values[inside], edges[1:]))
    return float(window.max() - window.min())


def largest(swings):
    """The node with the largest swing, as (name, swing), from a mapping of node to swing."""
    if not swings:
        raise ValueError("largest: no nodes")
    return max(swings.items(), key=lambda item: item[1])
