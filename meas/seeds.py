"""Supply rejection over many mismatch seeds, from the psrr run folders of one corner."""

import argparse
import pathlib
import re
import sys

from meas import corners

STATE = re.compile(r"^hg ([01]), lop ([01]): worst rejection (\S+) dB$")
MODES = {"1": "hg", "0": "lg"}


def sample_figures(log):
    """Worst rejection of each mode in one run.log, from its four held states."""
    states = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = STATE.match(line.strip())
        if match:
            hg, lop, value = match.groups()
            states[(hg, lop)] = float(value)
    missing = [f"hg {hg}, lop {lop}" for hg in "10" for lop in "10" if (hg, lop) not in states]
    if missing:
        raise ValueError(f"{log}: no rejection for {', '.join(missing)}")
    return {MODES[hg]: corners.worst({lop: states[(hg, lop)] for lop in "10"}, "min")[1] for hg in "10"}


def collect(folder, corner):
    """{sample number: {'hg': dB, 'lg': dB}} for every sample folder of the corner."""
    samples = {}
    for path in pathlib.Path(folder).glob(f"{corner}_sample_*"):
        number = path.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise ValueError(f"{path}: not a sample folder")
        samples[int(number)] = sample_figures(path / "run.log")
    if not samples:
        raise ValueError(f"{folder}: no sample of corner {corner}")
    return samples


def summary(samples, limit, budget):
    worst_hg = corners.worst({number: figures["hg"] for number, figures in samples.items()}, "min")
    worst_lg = corners.worst({number: figures["lg"] for number, figures in samples.items()}, "min")
    worst = [min(figures.values()) for figures in samples.values()]
    ordered = sorted(worst)
    return {
        "samples": len(samples),
        "worst_hg_db": worst_hg[1],
        "worst_hg_sample": worst_hg[0],
        "worst_lg_db": worst_lg[1],
        "worst_lg_sample": worst_lg[0],
        "under_limit": sum(value < limit for value in worst),
        "under_budget": sum(value < budget for value in worst),
        "percentile_1_db": ordered[max(0, int(0.01 * len(ordered)) - 1)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the psrr bench folder of a signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limit", type=float, default=35.0)
    parser.add_argument("--budget", type=float, default=38.0)
    args = parser.parse_args(argv)
    try:
        result = summary(collect(args.folder, args.corner), args.limit, args.budget)
    except (OSError, ValueError) as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
