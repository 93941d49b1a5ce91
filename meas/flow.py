"""Route violations and worst slack at the slow and fast corners from the flow's reports."""

import math
import re

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_COUNTS = ("drc_markers", "antenna_nets", "open_nets")

SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^\s*Path Type: (\S+)", re.MULTILINE)
COUNT = re.compile(r"^(\w+) = (\S+)$")


class ReportError(ValueError):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def worst_path_slack(text, check, name="report"):
    """Smallest slack of one report_checks report, every path of which must be complete."""
    if "No paths found." in text:
        raise ReportError(f"{name}: no timed path")
    starts = text.count("Startpoint:")
    if starts == 0:
        raise ReportError(f"{name}: no timed path")
    types = PATH_TYPE.findall(text)
    slacks = SLACK.findall(text)

    # A report cut short loses the slack line of its last path
    if len(types) != starts or len(slacks) != starts:
        raise ReportError(f"{name}: {starts} paths, {len(types)} path types and "
                          f"{len(slacks)} slacks, so the report is incomplete")
    wrong = [kind for kind in types if kind != CHECKS[check]]
    if wrong:
        raise ReportError(f"{name}: a {check} report holds paths of type {wrong[0]}")

    values = []
    for slack in slacks:
        try:
            value = float(slack)
        except ValueError as error:
            raise ReportError(f"{name}: unreadable slack {slack!r}") from error
        if not math.isfinite(value):
            raise ReportError(f"{name}: slack {slack} is not finite")
        values.append(value)
    return min(values)


def corner_slack(folder, corner):
    """Worst of setup and hold at one corner, in ns."""
    return min(worst_path_slack(read(folder / f"{corner}_{check}.rpt"), check,
                                f"{corner}_{check}.rpt")
               for check in CHECKS)


def route_violations(text, name="route.rpt"):
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match:
            raise ReportError(f"{name}: unreadable line {line!r}")
        key, value = match.groups()
        if key not in ROUTE_COUNTS or key in counts:
            raise ReportError(f"{name}: unexpected count {key}")
        if not value.isdigit():
            raise ReportError(f"{name}: {key} is {value!r}, not a count")
        counts[key] = int(value)
    missing = [key for key in ROUTE_COUNTS if key not in counts]
    if missing:
        raise ReportError(f"{name}: no {', '.join(missing)}")
    return sum(counts.values())


def figures(folder):
    result = {"route_violations": route_violations(read(folder / "route.rpt"))}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(folder, corner)
    return result


def measure(parser):
    return figures(parser.parse_args().dir)


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
