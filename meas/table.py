"""Results table of every specification row from a sign-off run's values.csv, in Markdown."""

import argparse
import csv
import pathlib
import tomllib

from meas import corners

CORNERS = ["tt", "ss_cold", "ss_hot_lowr", "ss_hot_highr", "ff_cold"]

# Benches whose figures come from something other than the circuit's netlist
ORIGINS = {
    "model": "model fitted to the extracted core",
    "logic": "RTL in Icarus, kit cells in ngspice",
    "flow": "routed decoder in OpenSTA",
}
ROOT = pathlib.Path(__file__).resolve().parent.parent


def chain(config):
    """The configuration and every file it includes, included files first."""
    text = tomllib.loads(config.read_text())
    found = []
    included = text.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += chain(ROOT / path)
    return found + [text]


def rows(config):
    return [row for text in chain(config) for row in text.get("spec", [])]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return " and ".join(parts) + unit + (" (stretch)" if row.get("stretch") else "")


def read(values):
    measured = {}
    netlists = {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0].rstrip(",")
            measured.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            netlists.setdefault(entry["row"], set()).add(entry["netlist"])
    return measured, netlists


def worst_row(found, sense):
    """Worst over samples at each corner, then (corner, value) of the worst corner."""
    worst_each = {corner: corners.worst(dict(enumerate(numbers)), sense)[1]
                  for corner, numbers in found.items()}
    return worst_each, corners.worst(worst_each, sense)


def comparison(config, schematic, extracted):
    """Worst figure of each row on the schematic and on the extracted layout, and the loss."""
    before, _ = read(schematic)
    after, _ = read(extracted)
    lines = ["| Row | Limit | Schematic | Extracted | Loss |", "|---|---|---|---|---|"]
    for row in rows(config):
        name = row["name"]
        if name not in before or name not in after:
            continue
        sense = "min" if "min" in row else "max"
        _, (where_before, value_before) = worst_row(before[name], sense)
        _, (where_after, value_after) = worst_row(after[name], sense)
        loss = value_before - value_after if sense == "min" else value_after - value_before
        lines.append(f"| {name} | {limit(row)} | {value_before:.4g} ({where_before}) | "
                     f"{value_after:.4g} ({where_after}) | {loss:+.3g} |")
    return "\n".join(lines)


def table(config, values, source=None):
    measured, netlists = read(values)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst | From |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows(config):
        name = row["name"]
        sense = "min" if "min" in row else "max"
        found = measured.get(name)
        if not found:
            lines.append(f"| {name} | {limit(row)} | " + " | ".join("" for _ in CORNERS)
                         + " | not built | pending |")
            continue
        worst_each, (where, worst) = worst_row(found, sense)
        cells = [f"{worst_each[corner]:.4g}" if corner in worst_each else "" for corner in CORNERS]
        samples = max(len(numbers) for numbers in found.values())
        netlist = ORIGINS.get(row["figure"].split(".")[0]) or source or "/".join(sorted(netlists[name]))
        origin = netlist + (f", worst of {samples} seeds" if samples > 1 else "")
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {worst:.4g} ({where}) | {origin} |")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=pathlib.Path)
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/orobal.toml"))
    parser.add_argument("--source", help="netlist named in the last column, in place of the run's own label")
    parser.add_argument("--schematic", type=pathlib.Path,
                        help="values.csv of a schematic run: print the loss of each row against it")
    options = parser.parse_args()
    if options.schematic:
        print(comparison(options.config, options.schematic, options.values))
    else:
        print(table(options.config, options.values, options.source))
