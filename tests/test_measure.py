import math

import numpy as np
import pytest

from invel import measure

F0 = 19.782e6     # one prototype unit


def prototype(freqs):
    """The specification's H(s), scaled so the -0.5 dB edge sits at 20.6 MHz."""
    s = 1j * np.asarray(freqs) / F0
    return (0.01 * (s ** 2 + 18.794) * (s ** 2 + 3.6676)
            / ((s ** 2 + 1.1520 * s + 0.5996) * (s ** 2 + 0.3570 * s + 1.1765)))


def sweep(lo=1e5, hi=4e8, per_decade=200):
    return np.logspace(math.log10(lo), math.log10(hi), int(per_decade * math.log10(hi / lo)) + 1)


# EDGE, RIPPLE, ATTENUATION
def test_edge_of_prototype():
    freqs = sweep()
    assert measure.edge(freqs, prototype(freqs)) == pytest.approx(20.6e6, rel=2e-3)


def test_edge_scales_with_frequency():
    freqs = sweep()
    doubled = prototype(freqs / 2)
    assert measure.edge(freqs, doubled) == pytest.approx(41.2e6, rel=2e-3)


def test_edge_ignores_gain_and_sign():
    freqs = sweep()
    assert measure.edge(freqs, -3.7 * prototype(freqs)) == pytest.approx(20.6e6, rel=2e-3)


def test_edge_of_first_order_lowpass():
    freqs = sweep()
    corner = 10e6
    response = 1 / (1 + 1j * freqs / corner)
    # -0.5 dB below the gain at 1 MHz, not below DC
    expected = corner * math.sqrt((1 + (1e6 / corner) ** 2) * 10 ** 0.05 - 1)
    assert measure.edge(freqs, response) == pytest.approx(expected, rel=1e-3)


def test_edge_needs_a_falling_crossing():
    freqs = sweep()
    with pytest.raises(ValueError):
        measure.edge(freqs, 1 + 1j * freqs / 1e6)


def test_ripple_and_attenuation_of_prototype():
    freqs = sweep()
    response = prototype(freqs)
    assert measure.ripple(freqs, response) == pytest.approx(0.20, abs=0.02)
    assert measure.attenuation(freqs, response) == pytest.approx(39.8, abs=0.2)


def test_attenuation_is_positive_and_relative():
    freqs = sweep()
    response = 0.5 * prototype(freqs)
    assert measure.attenuation(freqs, response) == pytest.approx(39.8, abs=0.2)


def test_attenuation_above_the_stopband():
    freqs = sweep()
    # the least attenuation wins, whichever half of the band holds it
    for low, high in ((-25.0, -30.0), (-30.0, -25.0)):
        level_db = np.select([freqs < 100e6, freqs < 300e6], [0.0, low], high)
        response = 10 ** (level_db / 20)
        assert measure.attenuation(freqs, response, 200e6, 400e6) == pytest.approx(25.0, abs=1e-6)
        assert measure.attenuation(freqs, response) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.attenuation(freqs[freqs < 350e6], response[freqs < 350e6], 200e6, 400e6)


def test_ripple_reference_is_one_megahertz():
    freqs = sweep()
    step = np.where(freqs < 1e6, 2.0, 1.0)      # 6 dB step below the reference
    assert measure.ripple(freqs, step) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_dip_of_prototype_and_of_a_notch():
    freqs = sweep()
    # the prototype's 0.2 dB of ripple lies above its 1 MHz gain, not below it
    assert measure.dip(freqs, prototype(freqs)) == pytest.approx(0.0065, abs=0.002)
    level_db = np.where((freqs > 12e6) & (freqs < 14e6), -0.7, 0.0)
    assert measure.dip(freqs, 10 ** (level_db / 20)) == pytest.approx(0.7, abs=1e-6)


def test_dip_ignores_peaks_and_the_band_above():
    freqs = sweep()
    for level_db in (np.where(freqs > 10e6, 2.0, 0.0), np.where(freqs > 19e6, -3.0, 0.0)):
        assert measure.dip(freqs, 10 ** (level_db / 20)) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.dip(freqs[freqs < 15e6], prototype(freqs[freqs < 15e6]))


def test_stopband_must_be_covered():
    freqs = sweep(hi=100e6)
    with pytest.raises(ValueError):
        measure.attenuation(freqs, prototype(freqs))


# HD3
def test_hd3_known_answer():
    times = np.linspace(0, 1.2e-6, 24001)
    first, third = 40e-6, 40e-6 * 10 ** (-50 / 20)
    wave = first * np.sin(2 * math.pi * 5e6 * times) + third * np.sin(2 * math.pi * 15e6 * times + 0.3)
    assert measure.hd3_dbc(times, wave, 5e6) == pytest.approx(-50, abs=0.1)


def test_hd3_ignores_second_harmonic_and_offset():
    times = np.linspace(0, 1.2e-6, 24001)
    wave = (1e-3 + np.sin(2 * math.pi * 5e6 * times) + 0.1 * np.sin(2 * math.pi * 10e6 * times)
            + 0.01 * np.cos(2 * math.pi * 15e6 * times))
    assert measure.hd3_dbc(times, wave, 5e6) == pytest.approx(-40, abs=0.1)


def test_tone_amplitude_is_peak():
    times = np.linspace(0, 1e-6, 10001)
    assert measure.tone(times, 2.5 * np.cos(2 * math.pi * 5e6 * times), 5e6) == pytest.approx(2.5, rel=1e-3)


# FITS
def test_fit_recovers_section():
    freqs = sweep(2e6, 100e6)
    w0, q, wz = 2 * math.pi * 21.46e6, 3.038, 2 * math.pi * 37.88e6
    s = 2j * math.pi * freqs
    response = -0.3134 * (s ** 2 + wz ** 2) / (s ** 2 + s * w0 / q + w0 ** 2)
    fit = measure.fit_biquad(freqs, response)
    assert fit["f0"] == pytest.approx(21.46e6, rel=1e-6)
    assert fit["q"] == pytest.approx(3.038, rel=1e-6)
    assert fit["fz"] == pytest.approx(37.88e6, rel=1e-6)
    assert fit["k"] == pytest.approx(-0.3134, rel=1e-6)


def test_fit_distinguishes_pole_from_zero():
    freqs = sweep(2e6, 100e6)
    w0, q, wz = 2 * math.pi * 15.32e6, 0.672, 2 * math.pi * 85.76e6
    s = 2j * math.pi * freqs
    fit = measure.fit_biquad(freqs, (s ** 2 + wz ** 2) / (s ** 2 + s * w0 / q + w0 ** 2))
    assert fit["f0"] == pytest.approx(15.32e6, rel=1e-6)
    assert fit["fz"] == pytest.approx(85.76e6, rel=1e-6)


# STATISTICS AND PICKS
def test_sigma_uses_sample_form():
    assert measure.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        measure.sigma([1.0])


@pytest.mark.parametrize("values", [[20.1, 21.0, 20.5], [21.0, 20.5, 20.1], [20.5, 20.1, 21.0]])
def test_worst_picks_farthest_in_any_order(values):
    assert measure.worst(values, 20.6) == 20.1


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_keeps_sign(values):
    assert measure.worst(values, 0.0) == -3.0


# GARBLED INPUT
def test_unequal_columns_fail():
    with pytest.raises(ValueError):
        measure.edge(np.array([1e6, 2e6, 3e6]), np.array([1.0, 1.0]))


def test_nan_fails():
    freqs = sweep()
    response = prototype(freqs)
    response[10] = np.nan
    with pytest.raises(ValueError):
        measure.ripple(freqs, response)


def test_unordered_frequencies_fail():
    freqs = sweep()[::-1]
    with pytest.raises(ValueError):
        measure.edge(freqs, prototype(freqs))


def test_short_record_fails():
    with pytest.raises(ValueError):
        measure.hd3_dbc(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 5e6)


def test_prototype_dc_gain_and_notch():
    dc = 0.01 * 18.794 * 3.6676 / (0.5996 * 1.1765)
    assert abs(measure.prototype([1.0])[0] - dc) < 1e-6
    notch_hz = math.sqrt(3.6676) * 19.782e6
    assert abs(measure.prototype([notch_hz])[0]) < 1e-6 * dc
    assert abs(measure.prototype([notch_hz * 1.05])[0]) > 1e-3 * dc


def test_band_edge_between_sweep_points():
    # 80 points a decade from 100 kHz step from 39.95 to 41.11 MHz; the skirt at 40 MHz must count
    freqs = np.logspace(5, math.log10(400e6), int(80 * math.log10(4000)) + 1)
    level_db = np.where(freqs < 40.5e6, 0.0, -60.0)
    response = 10 ** (level_db / 20)
    assert not np.any((freqs >= 40e6) & (freqs < 40.5e6))
    assert measure.attenuation(freqs, response) < 5.0
    assert measure.ripple(freqs, response) == pytest.approx(0.0, abs=1e-9)


# SETTLING
def test_swing_of_a_sine_is_twice_its_peak():
    times = np.linspace(0, 400e-9, 40001)
    values = 0.6 + 0.05 * np.sin(2 * math.pi * 360e6 * times)
    assert measure.swing(times, values, 300e-9, 400e-9) == pytest.approx(0.1, rel=1e-3)


def test_swing_reads_only_its_window():
    times = np.linspace(0, 400e-9, 4001)
    values = np.where(times < 300e-9, 0.6 + 0.1 * np.sin(2 * math.pi * 20e6 * times), 0.6)
    values = values + 1e-3 * (times - 300e-9) / 100e-9 * (times >= 300e-9)
    assert measure.swing(times, values, 300e-9, 400e-9) == pytest.approx(1e-3, rel=1e-3)
    assert measure.swing(times, values, 0, 100e-9) == pytest.approx(0.2, rel=1e-2)


def test_swing_window_may_end_on_the_last_point():
    times = np.linspace(0, 4e-07, 4001)
    values = 0.6 + 1e-3 * np.sin(2 * math.pi * 360e6 * times)
    assert measure.swing(times, values, 300 * 1e-9, 400 * 1e-9) == pytest.approx(2e-3, rel=1e-2)


def test_swing_window_must_be_covered():
    times = np.linspace(0, 350e-9, 3501)
    with pytest.raises(ValueError):
        measure.swing(times, np.zeros_like(times), 300e-9, 400e-9)


def test_swing_of_garbled_record_fails():
    times = np.linspace(0, 400e-9, 4001)
    values = np.zeros_like(times)
    values[3500] = np.nan
    with pytest.raises(ValueError):
        measure.swing(times, values, 300e-9, 400e-9)
    with pytest.raises(ValueError):
        measure.swing(times[::-1], np.zeros_like(times), 300e-9, 400e-9)
    with pytest.raises(ValueError):
        measure.swing(times, values[:-1], 300e-9, 400e-9)


@pytest.mark.parametrize("order", [["xa", "xb", "sbo"], ["sbo", "xb", "xa"], ["xb", "sbo", "xa"]])
def test_largest_swing_in_any_order(order):
    swings = {"xa": 0.104, "xb": 0.002, "sbo": 0.035}
    assert measure.largest({name: swings[name] for name in order}) == ("xa", 0.104)


def test_largest_needs_nodes():
    with pytest.raises(ValueError):
        measure.largest({})
