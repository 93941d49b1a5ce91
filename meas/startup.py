"""Start-up settling in LG from the ramped and the full-supply transients."""

from meas import raw, settle


def measure(parser):
    parser.add_argument("--budget-ma", type=float, required=True)
    parser.add_argument("--lo-period", type=float,
                        help="with the LO running, judge means over this period (s)")
    options = parser.parse_args()
    if options.vdd is None:
        raise ValueError("no supply voltage (SIGNOFF_VDD or --vdd)")
    ramp = raw.single(options.dir / "ramp.raw")
    full = raw.single(options.dir / "full.raw")
    runs = []
    for plot in (ramp, full):
        time, current, output = plot.scale.real, -plot["i(vdd)"], plot["v(xdut.bout)"]
        if options.lo_period:
            _, current = settle.period_average(time, current, options.lo_period)
            time, output = settle.period_average(time, output, options.lo_period)
        runs += [time, current, output]
    settled = settle.settle_time(*runs, options.vdd, 1e-3 * options.budget_ma)
    return {"settle_ns": 1e9 * settled}


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
