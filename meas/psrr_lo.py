"""Supply rejection with the LO running, from the 5 MHz tone of the differential IF in HG and LG."""

from meas import corners, raw, spectrum

RIPPLE_FREQUENCY = 5e6
SETTLE = 50e-9
WINDOW = (SETTLE, SETTLE + 1 / RIPPLE_FREQUENCY)
MODES = ("hg", "lg")

# A ripple this small means the deck lost its ripple source, and the ratio would be noise.
MIN_RIPPLE = 1e-3


def rejection_db(plot):
    time = plot.scale.real
    ripple = abs(spectrum.tone(time, plot["v(vdd)"], RIPPLE_FREQUENCY, *WINDOW))
    if ripple < MIN_RIPPLE:
        raise ValueError(f"the supply carries {ripple:.3g} V of ripple at {RIPPLE_FREQUENCY:g} Hz")
    output = abs(spectrum.tone(time, plot["v(ifp)"] - plot["v(ifn)"], RIPPLE_FREQUENCY, *WINDOW))
    return -spectrum.gain_db(output, ripple)


def measure(parser):
    options = parser.parse_args()
    rejection = {mode: rejection_db(raw.single(options.dir / f"psrr_lo_{mode}.raw")) for mode in MODES}
    mode, worst = corners.worst(rejection, "min")
    print(f"rejection_lo worst in {mode}")
    figures = {f"rejection_lo_{mode}_db": value for mode, value in rejection.items()}
    figures["rejection_lo_db"] = worst
    return figures


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
