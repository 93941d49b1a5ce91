"""Datasheet curves from the sweep runs of curves/orobal.toml, written as CSV for doc/plots.py."""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

from meas import conversion, psrr_lo, raw, sparam
from meas.table import chain

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = ROOT / "signoff" / "orobal.toml"
BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0
S11_SOURCE_EMF = 1.0

BENCHES = {
    "conversion": "sweep_conversion",
    "s11": "sweep_s11",
    "noise": "sweep_noise",
    "psrr": "sweep_psrr",
    "psrr_lo": "psrr_lo",
    "model_compression": "model",
    "model_two_tone": "model",
}
PSRR_RUNS = {
    "rejection_hg_lop_high_db": "psrr_hg1_lop1.raw",
    "rejection_hg_lop_low_db": "psrr_hg1_lop0.raw",
    "rejection_lg_lop_high_db": "psrr_hg0_lop1.raw",
    "rejection_lg_lop_low_db": "psrr_hg0_lop0.raw",
}


class RunError(ValueError):
    pass


# RUN FOLDERS
def corner_names(config=SIGNOFF_CONFIG):
    names = [corner["name"] for text in chain(config) for corner in text.get("corner", [])]
    if not names:
        raise RunError(f"{config} names no corner")
    return names


def point_folders(out, bench, corners, parameter=None):
    """{(corner, value): folder} of one bench; value is None without a swept parameter."""
    top = out / "spec" / bench
    if not top.is_dir():
        raise RunError(f"{top}: missing")
    found = {}
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        key = _point(folder.name, corners, parameter)
        if key is None:
            raise RunError(f"{folder}: not a run of {', '.join(corners)}"
                           + (f" with {parameter} set" if parameter else ""))
        found[key] = folder
    missing = sorted(set(corners) - {corner for corner, _ in found})
    if missing:
        raise RunError(f"{top}: no run at {', '.join(missing)}")
    return found


def _point(name, corners, parameter):
    for corner in corners:
        if parameter is None and name == corner:
            return corner, None
        if parameter is not None:
            match = re.fullmatch(re.escape(f"{corner}_{parameter}_") + r"([-+0-9.eE]+)", name)
            if match:
                return corner, float(match.group(1))
    return None


def netlist_sources(out):
    """Which blocks the run simulated as extracted layouts and which as schematics."""
    folder = out / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder}: missing")
    extracted = sorted(path.stem for path in folder.glob("*.spice") if not path.stem.endswith(".schematic"))
    schematic = sorted(path.name.split(".")[0] for path in folder.glob("*.schematic.spice"))
    if not extracted and not schematic:
        raise RunError(f"{folder}: no block netlists")
    return extracted, schematic


# CURVES
def conversion_curve(out, corners, frequencies=None):
    rows = []
    points = point_folders(out, BENCHES["conversion"], corners, "frf")
    if frequencies is not None:
        for corner in corners:
            found = sorted(frequency for where, frequency in points if where == corner)
            if len(found) != len(frequencies) or not np.allclose(found, sorted(frequencies)):
                raise RunError(f"{out}: {corner} ran at {found} Hz, not at {sorted(frequencies)} Hz")
    for (corner, frequency), folder in sorted(points.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        rows.append([corner, frequency / 1e9,
                     conversion.gain(raw.single(folder / "hg.raw")),
                     conversion.gain(raw.single(folder / "lg.raw"))])
    return ["corner", "frequency_ghz", "gain_hg_db", "gain_lg_db"], rows


def s11_curve(out, corners):
    rows = []
    folders = point_folders(out, BENCHES["s11"], corners)
    for corner in corners:
        plots = [raw.single(folders[corner, None] / f"s11_{mode}.raw") for mode in ("hg", "lg")]
        frequency = _common_scale(plots, folders[corner, None])
        levels = [20 * np.log10(np.abs(sparam.reflection(plot["v(port)"], S11_SOURCE_EMF))) for plot in plots]
        rows += [[corner, f / 1e9, *values] for f, *values in zip(frequency, *levels)]
    return ["corner", "frequency_ghz", "s11_hg_db", "s11_lg_db"], rows


def noise_curve(out, corners):
    source_noise = 4 * BOLTZMANN * 290.0 * SOURCE_RESISTANCE
    rows = []
    folders = point_folders(out, BENCHES["noise"], corners)
    for corner in corners:
        plot = raw.single(folders[corner, None] / "nf.raw")
        density = np.abs(plot["inoise_spectrum"])
        if np.any(density <= 0):
            raise RunError(f"{folders[corner, None]}: the added noise is not positive")
        # The bench's source resistor is noiseless, so its 290 K noise is the 1 added here.
        figure = 10 * np.log10(1 + density ** 2 / source_noise)
        rows += [[corner, f / 1e9, value] for f, value in zip(plot.scale.real, figure)]
    return ["corner", "frequency_ghz", "nf_db"], rows


def psrr_curve(out, corners):
    rows = []
    folders = point_folders(out, BENCHES["psrr"], corners)
    for corner in corners:
        folder = folders[corner, None]
        plots = [raw.single(folder / name) for name in PSRR_RUNS.values()]
        frequency = _common_scale(plots, folder)
        # The ripple source is 1 V AC, so the rejection is the inverse of the IF response.
        levels = [-20 * np.log10(np.abs(plot["v(ifp)"] - plot["v(ifn)"])) for plot in plots]
        rows += [[corner, f / 1e6, *values] for f, *values in zip(frequency, *levels)]
    return ["corner", "frequency_mhz", *PSRR_RUNS], rows


def psrr_lo_record(out, corners):
    rows = []
    folders = point_folders(out, BENCHES["psrr_lo"], corners)
    for corner in corners:
        values = [psrr_lo.rejection_db(raw.single(folders[corner, None] / f"psrr_lo_{mode}.raw"))
                  for mode in psrr_lo.MODES]
        rows.append([corner, *values, min(values)])
    return ["corner"] + [f"rejection_lo_{mode}_db" for mode in psrr_lo.MODES] + ["rejection_lo_db"], rows


def model_curve(name):
    """A curve that the model bench writes in its run folder, with the corner put in front."""

    def curve(out, corners):
        folders = point_folders(out, BENCHES[name], corners)
        header, rows = None, []
        for corner in corners:
            path = folders[corner, None] / f"{name}.csv"
            if not path.exists():
                raise RunError(f"{path}: missing")
            lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
            table = list(csv.reader(lines))
            if len(table) < 2:
                raise RunError(f"{path}: no points")
            if header not in (None, table[0]):
                raise RunError(f"{path}: columns differ from the other corners")
            header = table[0]
            for number, row in enumerate(table[1:], start=2):
                if len(row) != len(header):
                    raise RunError(f"{path}:{number}: {len(row)} fields where {len(header)} were expected")
                rows.append([corner, *(float(field) for field in row)])
        return ["corner", *header], rows

    return curve


def _common_scale(plots, folder):
    frequency = plots[0].scale.real
    for plot in plots[1:]:
        if plot.scale.shape != frequency.shape or not np.allclose(plot.scale.real, frequency):
            raise RunError(f"{folder}: the runs of one corner have different frequency points")
    return frequency


CURVES = {
    "conversion": conversion_curve,
    "s11": s11_curve,
    "noise": noise_curve,
    "psrr": psrr_curve,
    "psrr_lo": psrr_lo_record,
    "model_compression": model_curve("model_compression"),
    "model_two_tone": model_curve("model_two_tone"),
}


# CSV
def write(path, header, rows, note):
    if not rows:
        raise RunError(f"no points for {path}")
    for row in rows:
        if not all(np.isfinite(value) for value in row[1:]):
            raise RunError(f"{path}: a point is not finite: {row}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {note}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        for row in rows:
            table.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])


def note(target, out, date, config):
    extracted, schematic = netlist_sources(out)
    return (f"Generated by `make {target}` from the run of {date} in {out} "
            f"({config}: extracted {', '.join(extracted) or 'none'}, "
            f"schematic {', '.join(schematic) or 'none'}). Do not edit.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=[*BENCHES, "corners"])
    parser.add_argument("out", type=pathlib.Path, nargs="?", help="the --out folder of the signoff sim run")
    parser.add_argument("csv", type=pathlib.Path, nargs="?")
    parser.add_argument("--corners", help="corners of the run, with commas (default: every corner of signoff/orobal.toml)")
    parser.add_argument("--config", default="curves/orobal.toml", help="configuration named in the file")
    parser.add_argument("--target", help="make target named in the file")
    parser.add_argument("--date", help="date of the run")
    parser.add_argument("--frf", help="RF frequencies that the conversion sweep must hold, with commas")
    options = parser.parse_args()
    try:
        corners = options.corners.split(",") if options.corners else corner_names()
        if options.curve == "corners":
            print(",".join(corners))
            return
        if options.out is None or options.csv is None or not options.target or not options.date:
            parser.error("a curve needs the run folder, the CSV file, --target and --date")
        if options.curve == "conversion" and options.frf:
            header, rows = conversion_curve(options.out, corners, [float(value) for value in options.frf.split(",")])
        else:
            header, rows = CURVES[options.curve](options.out, corners)
        write(options.csv, header, rows, note(options.target, options.out, options.date, options.config))
    except (ValueError, KeyError, OSError) as error:
        print(f"curve {options.curve} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
