"""Conversion gain and supply power from the HG and LG transients."""

import math

import numpy as np

from meas import raw, spectrum

SOURCE_RESISTANCE = 50.0
AVAILABLE_POWER_DBM = -40.0
IF_FREQUENCY = 20e6
WINDOW = (20e-9, 70e-9)


def reference_amplitude():
    """Half the source EMF: the voltage a matched input would see."""
    available = 1e-3 * 10 ** (AVAILABLE_POWER_DBM / 10)
    emf = 2.0 * math.sqrt(2.0 * SOURCE_RESISTANCE * available)
    return emf / 2.0


def gain(plot):
    time = plot.scale.real
    output = plot["v(ifp)"] - plot["v(ifn)"]
    amplitude = abs(spectrum.tone(time, output, IF_FREQUENCY, *WINDOW))
    return spectrum.gain_db(amplitude, reference_amplitude())


def common_mode(plot):
    level = 0.5 * (plot["v(ifp)"] + plot["v(ifn)"])
    return spectrum.average(plot.scale.real, level, *WINDOW)


def power_mw(plot, vdd):
    current = -plot["i(vdd)"]
    return 1e3 * vdd * spectrum.average(plot.scale.real, current, *WINDOW)


def measure(parser):
    options = parser.parse_args()
    if options.vdd is None:
        raise ValueError("no supply voltage (SIGNOFF_VDD or --vdd)")
    high = raw.single(options.dir / "hg.raw")
    low = raw.single(options.dir / "lg.raw")
    power = power_mw(high, options.vdd)
    if not np.isfinite(power) or power <= 0:
        raise ValueError(f"supply power {power} mW is not a drawn power")
    return {"gain_hg_db": gain(high), "power_mw": power, "gain_lg_db": gain(low),
            "if_cm_hg_v": common_mode(high), "if_cm_lg_v": common_mode(low)}


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
