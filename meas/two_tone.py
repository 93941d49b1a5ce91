"""HG input intercept of the transistors from one two-tone transient."""

from meas import raw, spectrum
from model import fit

IF_FIRST = 20e6
TONE_SPACING = 5e6
WINDOW = (20e-9, 220e-9)


def intercept(plot, tone_dbm):
    time = plot.scale.real
    output = plot["v(ifp)"] - plot["v(ifn)"]
    second = IF_FIRST + TONE_SPACING
    fundamentals = [abs(spectrum.tone(time, output, f, *WINDOW)) for f in (IF_FIRST, second)]
    products = [abs(spectrum.tone(time, output, f, *WINDOW)) for f in (2 * IF_FIRST - second, 2 * second - IF_FIRST)]
    return fit.iip3_dbm(tone_dbm, fundamentals, products)


def measure(parser):
    parser.add_argument("--tone-dbm", type=float, required=True, help="available power of each tone")
    options = parser.parse_args()
    return {"iip3_hg_dbm": intercept(raw.single(options.dir / "two_tone.raw"), options.tone_dbm)}


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
