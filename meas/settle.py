"""Settling of a supply ramp against a run that starts at full supply."""

import numpy as np

CURRENT_TOLERANCE = 0.01
VOLTAGE_TOLERANCE = 5e-3
CURRENT_FLOOR = 0.8
OUTPUT_WINDOW = (0.35, 0.65)


def settled_from(time, good, start):
    """First time at or after start from which good holds to the end, or None if it fails at the end."""
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good & (time >= start))
    return float(start) if bad.size == 0 else float(time[bad[-1] + 1])


def settle_time(time, current, output, reference_time, reference_current, reference_output,
                vdd, budget):
    """First time after which the ramped run stays settled to its end, or the run length.

    Settled means the supply current within 1% and the output within 5 mV of the reference
    run at the same time, the current at least 80% of the budget, and the output between
    0.35 and 0.65 of vdd. The absolute windows catch a circuit that never starts, whose
    reference run would otherwise agree with it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (time.shape == current.shape == output.shape) or time.size < 2:
        raise ValueError("ramped run: time, current and output must be vectors of one length")
    if budget <= 0 or vdd <= 0:
        raise ValueError("budget and vdd must be positive")
    if reference_time[-1] < time[-1]:
        raise ValueError("the reference run is shorter than the ramped run")
    target_current = np.interp(time, reference_time, reference_current)
    target_output = np.interp(time, reference_time, reference_output)
    good = ((np.abs(current - target_current) <= CURRENT_TOLERANCE * np.abs(target_current))
            & (np.abs(output - target_output) <= VOLTAGE_TOLERANCE)
            & (current >= CURRENT_FLOOR * budget)
            & (output >= OUTPUT_WINDOW[0] * vdd)
            & (output <= OUTPUT_WINDOW[1] * vdd))
    settled = settled_from(time, good, time[0])
    return float(time[-1]) if settled is None else settled


def period_average(time, signal, period, points=32):
    """Running mean over one period on a uniform grid, which removes a ripple of that period.

    Each point is the mean of the samples of the period that ends there, so the result
    starts once one period of samples lies behind it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not period > 0:
        raise ValueError("the averaging period must be positive")
    if time.shape != signal.shape or time.size < 2 or time[-1] - time[0] < 2 * period:
        raise ValueError("the waveform must hold at least two periods")
    step = period / points
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    grid = grid[grid <= time[-1]]
    uniform = np.interp(grid, time, signal)
    running = np.convolve(uniform, np.full(points, 1.0 / points), mode="valid")
    return grid[points - 1:], running

