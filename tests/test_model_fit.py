import math

import numpy as np
import pytest

from meas import spectrum
from model import fit


# COMPRESSION

def test_tanh_recovered_from_synthetic_levels():
    gm, knee = 0.0195, 0.0022
    amplitudes = np.array([3e-3, 1e-2, 1.8e-2, 3.1e-2, 5.6e-2])
    outputs = fit.compressed(amplitudes, gm, knee)
    found_gm, found_knee, misfit = fit.fit_compression(amplitudes, outputs)
    assert found_gm == pytest.approx(gm, rel=1e-4)
    assert found_knee == pytest.approx(knee, rel=1e-3)
    assert misfit < 1e-4


def test_tanh_recovered_from_two_levels():
    gm, knee = 0.0172, 0.0031
    amplitudes = np.array([7e-3, 3.5e-2])
    found_gm, found_knee, _ = fit.fit_compression(amplitudes, fit.compressed(amplitudes, gm, knee))
    assert found_gm == pytest.approx(gm, rel=1e-4)
    assert found_knee == pytest.approx(knee, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_compression([7e-3], [1.2e-4])


def test_tanh_fundamental_at_known_drive():
    # fundamental of tanh(u sin t) per unit of u: 1 - u^2/4 for small u, 4/(pi u) for large u
    assert fit.tanh_fundamental(0.01) == pytest.approx(1 - 0.01 ** 2 / 4, rel=1e-6)
    assert fit.tanh_fundamental(200.0) == pytest.approx(4 / (math.pi * 200.0), rel=2e-2)


def test_compression_refuses_falling_or_missing_levels():
    with pytest.raises(fit.FitError):
        fit.fit_compression([1e-2, 5e-3, 2e-2], [1e-4, 5e-5, 2e-4])
    with pytest.raises(fit.FitError):
        fit.fit_compression([1e-2, 2e-2, 3e-2], [1e-4, float("nan"), 3e-4])
    with pytest.raises(fit.FitError):
        fit.fit_compression([1e-2, 2e-2, 3e-2], [1e-4, 2e-4])


def test_steering_knee_recovered():
    splits = np.array([0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.966])
    knee = 0.29
    currents = 0.0195 * np.tanh(splits / knee) / math.tanh(splits[-1] / knee)
    found, misfit = fit.fit_steering(splits, currents)
    assert found == pytest.approx(knee, rel=1e-4)
    assert misfit < 1e-6


def test_steering_refuses_a_dead_widest_split():
    with pytest.raises(fit.FitError):
        fit.fit_steering([0.0, 0.1, 0.5], [0.0, 1e-3, 0.0])


# TWO TONES

def _two_tone(a1, a3, amplitude):
    """Cubic y = a1 x + a3 x^3 driven by two tones of one amplitude, on 5 MHz bins."""
    first, second = 20e6, 25e6
    time = np.arange(0, 200e-9, 0.05e-9)
    x = amplitude * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
    y = a1 * x + a3 * x ** 3
    window = (0.0, 200e-9 - 0.05e-9 + 0.05e-9)
    time = np.append(time, 200e-9)
    y = np.append(y, y[0])
    tones = [abs(spectrum.tone(time, y, f, *window)) for f in (first, second, 2 * first - second, 2 * second - first)]
    return tones[:2], tones[2:]


@pytest.mark.parametrize("a3", [-0.3, 0.3])
def test_iip3_read_from_a_cubic(a3):
    a1 = 2.0
    amplitude = fit.emf_amplitude(-25.0)
    fundamentals, products = _two_tone(a1, a3, amplitude)
    expected = fit.available_dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))
    assert fit.iip3_dbm(-25.0, fundamentals, products) == pytest.approx(expected, abs=0.05)


def test_iip3_refuses_products_above_the_tones():
    with pytest.raises(fit.FitError):
        fit.iip3_dbm(-25.0, [1e-3, 1e-3], [2e-3, 2e-3])
    with pytest.raises(fit.FitError):
        fit.iip3_dbm(-25.0, [1e-3], [1e-5, 1e-5])


def test_levels_and_amplitudes_invert():
    assert fit.emf_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert fit.available_dbm(fit.emf_amplitude(-7.3)) == pytest.approx(-7.3)


# P1DB

def test_p1db_interpolated_between_levels():
    levels = [-30, -20, -10, 0]
    gains = [10.0, 9.9, 9.4, 7.4]
    # drops of 0.6 and 2.6 dB at -10 and 0 dBm put the 1 dB point a fifth of the way, at -8 dBm
    assert fit.p1db_dbm(levels, gains) == pytest.approx(-8.0)


def test_p1db_fails_when_the_sweep_ends_short():
    with pytest.raises(fit.FitError):
        fit.p1db_dbm([-30, -20, -10], [10.0, 9.9, 9.5])


# NOISE

def test_noise_density_gives_back_the_figure():
    transfer, kelvin, pad = 0.5, 300.0, 1.13
    density = fit.noise_density(3.0, transfer, kelvin, pad)
    source = 4 * fit.BOLTZMANN * fit.REFERENCE_KELVIN * 50 * transfer ** 2
    total = source + 4 * fit.BOLTZMANN * kelvin * pad * transfer ** 2 + density
    assert 10 * math.log10(total / source) == pytest.approx(3.0, abs=1e-9)


def test_noise_density_refuses_a_figure_below_the_pad():
    with pytest.raises(fit.FitError):
        fit.noise_density(0.01, 0.5, 300.0, 1.13)


# RUNNING-LO FIT

def _running_gains(levels, gm, knee, transfer, reference_gm, reference_gain_db):
    amplitudes = transfer * np.array([fit.emf_amplitude(level) for level in levels])
    currents = fit.compressed(amplitudes, gm, knee)
    return reference_gain_db + 20 * np.log10(currents / amplitudes / reference_gm)


def test_running_fit_recovers_gm_and_knee():
    gm, knee, transfer = 0.0172, 0.0031, 0.47
    gains = _running_gains([-30.0, -16.0], gm, knee, transfer, 0.0195, 19.15)
    found_gm, found_knee, _ = fit.fit_running([-30.0, -16.0], gains, transfer, 0.0195, 19.15)
    assert found_gm == pytest.approx(gm, rel=1e-4)
    assert found_knee == pytest.approx(knee, rel=1e-3)


def test_running_fit_intercept_follows_the_knee():
    # a tanh has its input intercept at 2 i_knee / gm, so halving the knee costs 6 dB
    transfer = 0.47
    wide = _running_gains([-30.0, -16.0], 0.0172, 0.0031, transfer, 0.0172, 19.0)
    narrow = _running_gains([-30.0, -16.0], 0.0172, 0.00155, transfer, 0.0172, 19.0)
    knees = [fit.fit_running([-30.0, -16.0], gains, transfer, 0.0172, 19.0)[1] for gains in (wide, narrow)]
    assert 20 * math.log10(knees[0] / knees[1]) == pytest.approx(6.02, abs=0.01)


def test_running_fit_refuses_a_rising_gain_or_a_missing_level():
    with pytest.raises(fit.FitError):
        fit.fit_running([-30.0, -16.0], [18.0, 18.2], 0.47, 0.0172, 19.0)
    with pytest.raises(fit.FitError):
        fit.fit_running([-30.0, -16.0], [18.0], 0.47, 0.0172, 19.0)
    with pytest.raises(fit.FitError):
        fit.fit_running([-30.0, -16.0], [18.0, float("nan")], 0.47, 0.0172, 19.0)


def test_largest_miss_in_either_order():
    assert fit.largest_miss([19.0, 18.5], [18.9, 18.0]) == pytest.approx(0.5)
    assert fit.largest_miss([18.5, 19.0], [18.0, 18.9]) == pytest.approx(0.5)
    assert fit.largest_miss([18.0, 19.0], [18.3, 19.1]) == pytest.approx(0.3)


def test_largest_miss_refuses_unpaired_gains():
    with pytest.raises(fit.FitError):
        fit.largest_miss([19.0, 18.5], [18.9])
    with pytest.raises(fit.FitError):
        fit.largest_miss([], [])
