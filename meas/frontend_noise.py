"""Front-end DSB noise figure estimate in HG, from the held-LO noise runs."""

import math

import numpy as np

from meas import raw

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0

# NMOS flicker noise at the IF comes from the pairs, the quad, the LNA and the bias. The running
# LO moves the pairs' share up to the LO frequency, so none of it is counted. The PMOS bleeds
# sit after the quad and keep theirs.
NMOS_FLICKER = "nmos_flicker"

# The kit's rsil and rppd are r3_cmc devices named nr1 inside their subcircuits. A run in which
# they make no noise would read optimistic, so it fails.
POLY_RESISTOR = ".nr1"
POLY_SHARE_MIN = 0.01


def value(plot, name):
    data = plot[name]
    if data.size != 1 or not np.isfinite(data[0]):
        raise ValueError(f"{name} holds {data.size} values, not one finite value")
    return float(np.real(data[0]))


def share(plot, suffix):
    """Summed noise power of every column whose name ends in suffix, taken by position."""
    columns = [index for index, name in enumerate(plot.names) if name.lower().endswith(suffix)]
    return float(np.sum(np.abs(plot.data[0, columns]) ** 2)) if columns else 0.0


def estimate(plot):
    if plot.data.shape[0] != 1:
        raise ValueError(f"the noise run holds {plot.data.shape[0]} frequencies, not one")
    total = value(plot, "onoise_spectrum") ** 2
    flicker = share(plot, NMOS_FLICKER)
    white = total - flicker
    if flicker <= 0 or white <= 0:
        raise ValueError(f"IF noise {total:.3g} V2/Hz with NMOS flicker {flicker:.3g} V2/Hz is not a noise split")
    if share(plot, POLY_RESISTOR) < POLY_SHARE_MIN * total:
        raise ValueError("the poly resistors make no noise in this run")
    gate_factor = value(plot, "gate_factor")
    conversion = value(plot, "conversion")
    if gate_factor < 1 or conversion <= 0:
        raise ValueError(f"gate noise factor {gate_factor} or conversion {conversion} is not physical")

    # Both sidebands of the source reach the IF, referred to half the EMF like the gain.
    source = 2 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE * conversion ** 2
    if_share = white / source
    return {"nf_fe_db": 10 * math.log10(gate_factor + if_share),
            "nf_gate_db": 10 * math.log10(gate_factor),
            "conversion_db": 20 * math.log10(conversion),
            "if_white_nv": 1e9 * math.sqrt(white),
            "if_flicker_nv": 1e9 * math.sqrt(flicker),
            "if_share": if_share}


def measure(parser):
    options = parser.parse_args()
    return estimate(raw.single(options.dir / "frontend_noise.raw"))


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
