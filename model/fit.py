"""Model parameters from block simulations, and the figures read from model runs."""

import math

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_RESISTANCE = 50.0


class FitError(ValueError):
    pass


# LEVELS

def emf_amplitude(available_dbm):
    """Peak EMF of a 50 ohm source that makes the given available power."""
    return 2.0 * math.sqrt(2.0 * SOURCE_RESISTANCE * 1e-3 * 10 ** (available_dbm / 10))


def available_dbm(emf):
    return 10 * math.log10((emf / 2.0) ** 2 / (2.0 * SOURCE_RESISTANCE) / 1e-3)


# COMPRESSION

def tanh_fundamental(drive):
    """Peak fundamental of tanh(drive sin t), per unit of drive."""
    drive = float(drive)
    if drive < 1e-6:
        return 1.0 - drive ** 2 / 4.0
    value, _ = integrate.quad(lambda t: math.tanh(drive * math.sin(t)) * math.sin(t), 0.0, math.pi)
    return 2.0 / math.pi * value / drive


def compressed(amplitudes, gm, i_knee):
    """Fundamental output current of i_knee tanh(gm v / i_knee) for sine inputs."""
    return np.array([gm * a * tanh_fundamental(gm * a / i_knee) for a in amplitudes])


def _checked(name, values, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name}: no values")
    if count is not None and values.size != count:
        raise FitError(f"{name}: {values.size} values where {count} were expected")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{name}: values must be finite and positive ({values})")
    return values


def fit_compression(amplitudes, outputs):
    """gm and knee current of a tanh fitted to output fundamentals at rising input levels.

    The fit works on the logarithm of the gain, so each level weighs alike however
    small its output.
    """
    amplitudes = _checked("input amplitudes", amplitudes)
    outputs = _checked("output amplitudes", outputs, amplitudes.size)
    if amplitudes.size < 2:
        raise FitError("a compression fit needs at least two levels")
    if np.any(np.diff(amplitudes) <= 0):
        raise FitError("input levels must rise")
    gains = outputs / amplitudes
    gm_start = gains[0]
    knee_start = gm_start * amplitudes[-1]

    def residual(log_parameters):
        gm, knee = np.exp(log_parameters)
        return np.log(compressed(amplitudes, gm, knee) / amplitudes) - np.log(gains)

    result = optimize.least_squares(residual, np.log([gm_start, knee_start]), method="lm",
                                    xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"compression fit failed: {result.message}")
    gm, knee = np.exp(result.x)
    worst_db = 20 / math.log(10) * float(np.max(np.abs(result.fun)))
    return float(gm), float(knee), worst_db


def fit_running(levels_dbm, gains_db, transfer, reference_gm, reference_gain_db):
    """gm and knee current that give the running-LO conversion gains of the transistors.

    The model's conversion gain is 20 log10 of its fundamental current per volt at rfin, plus a
    constant of the LO steering and the IF network. reference_gain_db is the model's gain at a
    level too small to compress with gm = reference_gm, which fixes that constant. transfer is
    |v(rfin)| per volt of source EMF, so each level's amplitude at rfin is transfer times its EMF.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise FitError("running-LO fit needs one gain a level")
    if not np.all(np.isfinite(gains)) or not math.isfinite(reference_gain_db):
        raise FitError(f"running-LO gains must be finite ({gains}, reference {reference_gain_db})")
    if not (transfer > 0 and reference_gm > 0):
        raise FitError("the input transfer and the reference gm must be positive")
    if levels.size >= 2 and not gains[-1] < gains[0]:
        raise FitError(f"the gain does not fall from {levels[0]:g} to {levels[-1]:g} dBm "
                       f"({gains[0]:.3f} to {gains[-1]:.3f} dB), so no knee can be fitted")
    amplitudes = transfer * np.array([emf_amplitude(level) for level in levels])
    currents = reference_gm * amplitudes * 10 ** ((gains - reference_gain_db) / 20)
    return fit_compression(amplitudes, currents)


def largest_miss(model_db, transistor_db):
    """Largest absolute difference between model and transistor gains taken level by level."""
    model_db = np.asarray(model_db, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    if model_db.ndim != 1 or model_db.size == 0 or model_db.shape != transistor_db.shape:
        raise FitError("model and transistor gains must pair up level by level")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(transistor_db))):
        raise FitError("gains must be finite")
    return float(np.max(np.abs(model_db - transistor_db)))


def fit_steering(splits, currents):
    """Knee voltage of tanh(split / v_lo) fitted to the steered current, normalised at the widest split."""
    splits = np.asarray(splits, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if splits.shape != currents.shape or splits.size < 3:
        raise FitError("steering needs at least three gate splits with one current each")
    if not (np.all(np.isfinite(currents)) and np.all(currents >= 0) and currents[-1] > 0):
        raise FitError(f"steered currents must be finite, non-negative, the last positive ({currents})")
    shares = currents / currents[-1]
    widest = splits[-1]

    def residual(log_knee):
        knee = math.exp(log_knee[0])
        return np.tanh(splits / knee) / math.tanh(widest / knee) - shares

    result = optimize.least_squares(residual, [math.log(widest / 4)], method="lm")
    if not result.success:
        raise FitError(f"steering fit failed: {result.message}")
    return float(math.exp(result.x[0])), float(np.max(np.abs(result.fun)))


# NOISE

def noise_density(nf_db, transfer, kelvin, pad_resistance):
    """Input noise density at rfin (V^2/Hz) that gives the noise figure from the source.

    transfer is |v(rfin)| per volt of source EMF. The pad resistor stays on the bench
    with its own noise, so its share is taken off.
    """
    if not (np.isfinite(nf_db) and nf_db >= 0):
        raise FitError(f"noise figure {nf_db} dB is not a noise figure")
    if not transfer > 0:
        raise FitError("the input transfer must be positive")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_RESISTANCE
    pad = 4 * BOLTZMANN * kelvin * pad_resistance
    density = ((10 ** (nf_db / 10) - 1) * source - pad) * transfer ** 2
    if density < 0:
        raise FitError(f"noise figure {nf_db} dB lies below the pad's own noise")
    return density


# TWO TONES AND COMPRESSION FROM MODEL RUNS

def iip3_dbm(tone_dbm, fundamentals, products):
    """Input third-order intercept from the two IF fundamentals and the two IM3 products."""
    fundamentals = _checked("fundamentals", fundamentals, 2)
    products = _checked("third-order products", products, 2)
    fundamental_db = 20 * np.log10(fundamentals).mean()
    product_db = 20 * np.log10(products).mean()
    if product_db >= fundamental_db:
        raise FitError("the third-order products are not below the fundamentals")
    return float(tone_dbm + (fundamental_db - product_db) / 2)


def p1db_dbm(levels_dbm, gains_db):
    """Input level where the gain has fallen 1 dB below its value at the lowest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.size < 3 or not np.all(np.isfinite(gains)):
        raise FitError("a compression sweep needs at least three finite gains, one a level")
    if np.any(np.diff(levels) <= 0):
        raise FitError("sweep levels must rise")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise FitError(f"the gain falls {drop.max():.2f} dB at most, so the sweep ends below P1dB")
    upper = beyond[0]
    lower = upper - 1
    share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    return float(levels[lower] + share * (levels[upper] - levels[lower]))
