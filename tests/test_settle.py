import numpy as np
import pytest

from meas import settle

TIME = np.linspace(0, 4e-6, 4001)
VDD = 1.2
BUDGET = 4e-3


def reference():
    return TIME, np.full_like(TIME, 4e-3), np.full_like(TIME, 0.6)


def test_first_order_settling():
    output = 0.6 * (1 - np.exp(-TIME / 200e-9))
    current = np.full_like(TIME, 4e-3)
    settled = settle.settle_time(TIME, current, output, *reference(), VDD, BUDGET)
    assert settled == pytest.approx(200e-9 * np.log(0.6 / 5e-3), abs=2e-9)


def test_current_settles_later_than_output():
    current = 4e-3 * (1 - np.exp(-TIME / 300e-9))
    output = np.full_like(TIME, 0.6)
    settled = settle.settle_time(TIME, current, output, *reference(), VDD, BUDGET)
    assert settled == pytest.approx(300e-9 * np.log(100), abs=2e-9)


def test_dead_stage_never_settles():
    # A balun that never turns on agrees with its own full-supply run.
    flat_current = np.full_like(TIME, 0.2e-3)
    flat_output = np.full_like(TIME, 1.2)
    settled = settle.settle_time(TIME, flat_current, flat_output,
                                 TIME, flat_current, flat_output, VDD, BUDGET)
    assert settled == TIME[-1]


def test_output_outside_window_never_settles():
    current = np.full_like(TIME, 4e-3)
    output = np.full_like(TIME, 0.3)
    settled = settle.settle_time(TIME, current, output, TIME, current, output, VDD, BUDGET)
    assert settled == TIME[-1]


def test_short_reference_fails():
    with pytest.raises(ValueError):
        settle.settle_time(TIME, TIME, TIME, TIME[:10], TIME[:10], TIME[:10], VDD, BUDGET)


def test_period_average_removes_the_lo_ripple():
    period = 1 / 2.4e9
    time = np.linspace(0, 200 * period, 20001)
    signal = 4.4e-3 + 1e-3 * np.sin(2 * np.pi * time / period)
    grid, mean = settle.period_average(time, signal, period)
    assert grid[0] == pytest.approx(period * 31 / 32)
    assert np.max(np.abs(mean - 4.4e-3)) < 1e-6


def test_period_average_over_half_the_period_leaves_ripple():
    period = 1 / 2.4e9
    time = np.linspace(0, 200 * period, 20001)
    signal = 4.4e-3 + 1e-3 * np.sin(2 * np.pi * time / period)
    _, mean = settle.period_average(time, signal, period / 2)
    assert np.max(np.abs(mean - 4.4e-3)) > 1e-4


def test_period_average_refuses_a_short_waveform():
    with pytest.raises(ValueError):
        settle.period_average([0.0, 1e-10], [1.0, 1.0], 1 / 2.4e9)
    with pytest.raises(ValueError):
        settle.period_average([0.0, 1e-9], [1.0, 1.0], 0.0)
