"""Model bench: block simulations at the corner, the fit, model runs and the transistor comparison."""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

from meas import raw, spectrum
from model import fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "orobal.osdi"

RF_FREQUENCY = 2.42e9
LO_FREQUENCY = 2.4e9
IF_FREQUENCY = 20e6
IF_WINDOW = (20e-9, 70e-9)
TONE_SPACING = 5e6
TWO_TONE_WINDOW = (20e-9, 220e-9)
TWO_TONE_SWEEP_DBM = (-35, -30, -25, -20, -15)
TWO_TONE_DBM = -25
PAD_RESISTANCE = 1.13
PAD_CAPACITANCE = 300e-15
IF_LOAD_RESISTANCE = 10e3
IF_LOAD_CAPACITANCE = 0.5e-12          # 1 pF a side, seen differentially
COMPARISON_DBM = (-40.0, -22.0)
FIT_DBM = (-30.0, -16.0)
CALIBRATION_DBM = -40.0
LINEAR_KNEE = 1.0                      # volts at rfin, far above any level the bench drives

# Block runs, in the order that the decks write them
# The widest gate split is the corner's own held swing, which small.sp reads from the LO coupling.
SPLIT_COUNT = 8
LEVELS_DBM = {"lg": (-30, -20, -15, -10, -5)}
LEVEL_STOP = 6e-9
LEVEL_PERIODS = 7
SWEEP_DBM = (-40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6, -4, -2, 0, 2, 4)
MODES = ("hg", "lg")


class BenchError(RuntimeError):
    pass


# SIMULATION

class Run:
    """One deck started in its folder; finish() waits for it and returns its plots, or fails."""

    def __init__(self, folder, deck, expected_plots):
        folder.mkdir(exist_ok=True)
        shutil.copy(DECKS / deck, folder / deck)
        self.folder, self.deck, self.expected = folder, deck, expected_plots
        self.log = folder / (pathlib.Path(deck).stem + ".log")
        self.stream = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=self.stream,
                                        stderr=subprocess.STDOUT)

    def finish(self):
        status = self.process.wait()
        self.stream.close()
        text = self.log.read_text(errors="replace")
        # A singular matrix that gmin stepping then clears is only a warning, so it is not a marker.
        for marker in ("Error", "aborted", "Timestep too small"):
            if marker in text:
                raise BenchError(f"{self.deck}: ngspice reports '{marker}' (see {self.log})")
        if status != 0:
            raise BenchError(f"{self.deck}: ngspice exited with {status} (see {self.log})")
        plots = raw.read(self.folder / (pathlib.Path(self.deck).stem + ".raw"))
        if len(plots) != self.expected:
            raise BenchError(f"{self.deck}: {len(plots)} plots where {self.expected} were expected")
        return plots


def simulate(folder, deck, expected_plots):
    return Run(folder, deck, expected_plots).finish()


def conversion_run(folder, level):
    """The transistor conversion deck at one level, in a folder of its own beside the netlist."""
    own = folder / f"conversion_{-level:.0f}dbm"
    own.mkdir(exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(folder / name, own / name)
    (own / "level.spice").write_text(f".param emf={fit.emf_amplitude(level):.6g}\n")
    return Run(own, "conversion.sp", 1)


def point(plot, name, frequency=None):
    """One value of a vector, at the frequency given or at the plot's only point."""
    values = plot[name]
    if frequency is None:
        if values.size != 1:
            raise BenchError(f"{plot.name}: {name} has {values.size} points where one was expected")
        return complex(values[0])
    scale = plot.scale.real
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{plot.name}: no point at {frequency:g} Hz")
    return complex(values[index])


def expect(plot, kind):
    if not plot.name.startswith(kind):
        raise BenchError(f"plot '{plot.name}' found where '{kind}' was expected")


def noise_figure_db(density):
    """Noise figure from the input-referred density of a bench whose source resistor is silent."""
    source = 4 * fit.BOLTZMANN * fit.REFERENCE_KELVIN * fit.SOURCE_RESISTANCE
    return 10 * math.log10(1 + abs(density) ** 2 / source)


# SMALL SIGNAL

def read_small(plots):
    """Input admittance, transfer, steering, LO coupling, IF impedance and noise, a mode each."""
    per_mode = 2 + 3 * SPLIT_COUNT
    if len(plots) != per_mode * len(MODES):
        raise BenchError(f"small-signal runs hold {len(plots)} plots")
    result = {}
    for index, mode in enumerate(MODES):
        block = plots[index * per_mode:(index + 1) * per_mode]
        lo = block[0]
        expect(lo, "AC")
        omega_lo = 2 * math.pi * LO_FREQUENCY
        pin = point(lo, "v(lop)", LO_FREQUENCY) - point(lo, "v(lon)", LO_FREQUENCY)
        gate = point(lo, "v(xdut.xmixer.glop)", LO_FREQUENCY) - point(lo, "v(xdut.xmixer.glon)", LO_FREQUENCY)
        lop = point(lo, "v(lop)", LO_FREQUENCY)
        lo_current = (point(lo, "v(lop_drive)", LO_FREQUENCY) - lop) / 50.0
        clo = (lo_current / lop).imag / omega_lo

        splits, currents, impedances = [], [], []
        for step in range(SPLIT_COUNT):
            operating, transfer, impedance = block[1 + 3 * step:4 + 3 * step]
            expect(operating, "Operating")
            expect(transfer, "AC")
            expect(impedance, "AC")
            splits.append((point(operating, "v(xdut.xmixer.glop)") - point(operating, "v(xdut.xmixer.glon)")).real)
            if_rf = point(transfer, "v(ifp)", RF_FREQUENCY) - point(transfer, "v(ifn)", RF_FREQUENCY)
            z_rf = point(impedance, "v(ifp)", RF_FREQUENCY) - point(impedance, "v(ifn)", RF_FREQUENCY)
            currents.append(abs(if_rf / z_rf))
            impedances.append(impedance)
        rfin = point(transfer, "v(rfin)", RF_FREQUENCY)
        wire = point(transfer, "v(rf_wire)", RF_FREQUENCY)
        omega = 2 * math.pi * RF_FREQUENCY
        admittance = (wire - rfin) / PAD_RESISTANCE / rfin - 1j * omega * PAD_CAPACITANCE

        # IF impedance of the fully steered state, less the bench's load
        held = impedances[-1]
        frequencies = held.scale.real
        z_if = held["v(ifp)"] - held["v(ifn)"]
        own = 1 / z_if - (1 / IF_LOAD_RESISTANCE + 2j * math.pi * frequencies * IF_LOAD_CAPACITANCE)
        near_if = int(np.argmin(np.abs(frequencies - IF_FREQUENCY)))
        pole = int(np.argmin(np.abs(frequencies - 10 * IF_FREQUENCY)))
        rout = 1 / own[near_if].real
        cout = own[pole].imag / (2 * math.pi * frequencies[pole])

        noise = block[-1]
        expect(noise, "Noise")
        nf_db = noise_figure_db(point(noise, "inoise_spectrum"))
        common = 0.5 * (point(operating, "v(ifp)") + point(operating, "v(ifn)")).real

        for name, value in (("gin", admittance.real), ("rout", rout), ("lo coupling", abs(gate / pin))):
            if not (np.isfinite(value) and value > 0):
                raise BenchError(f"{mode}: {name} of {value} is not a physical value")
        result[mode] = {
            "gin": admittance.real, "cin": max(admittance.imag / omega, 0.0),
            "transfer": abs(rfin), "gm": currents[-1] / abs(rfin), "splits": splits, "steered": currents,
            "lo_gain": abs(gate / pin), "clo": max(clo, 0.0),
            "rout": rout, "cout": max(cout, 0.0), "z_rf": abs(z_rf), "vcm": common, "nf_db": nf_db,
        }
    return result


# COMPRESSION

def read_levels(plots, small):
    """Input and IF short-circuit current fundamentals at each level, LO held (LG alone)."""
    count = sum(len(levels) for levels in LEVELS_DBM.values())
    if len(plots) != count:
        raise BenchError(f"level runs hold {len(plots)} plots where {count} were expected")
    window = (LEVEL_STOP - LEVEL_PERIODS / RF_FREQUENCY, LEVEL_STOP)
    result = {}
    position = 0
    for mode in LEVELS_DBM:
        inputs, currents = [], []
        for _ in LEVELS_DBM[mode]:
            plot = plots[position]
            position += 1
            expect(plot, "Transient")
            time = plot.scale.real
            inputs.append(abs(spectrum.tone(time, plot["v(rfin)"], RF_FREQUENCY, *window)))
            output = plot["v(ifp)"] - plot["v(ifn)"]
            currents.append(abs(spectrum.tone(time, output, RF_FREQUENCY, *window)) / small[mode]["z_rf"])
        result[mode] = (np.array(inputs), np.array(currents))
    return result


# MODEL CARDS

def parameters(small, levels, misfits):
    """Model cards of both modes, and each fit's largest miss (dB of gain, share of current).

    The HG card leaves the pair linear at its held-LO gm until fit_running sets gm and i_knee.
    """
    cards = {}
    for mode in MODES:
        block = small[mode]
        if mode in levels:
            inputs, currents = levels[mode]
            gm, knee, compression_misfit = fit.fit_compression(inputs, currents)
        else:
            gm, knee, compression_misfit = block["gm"], LINEAR_KNEE * block["gm"], 0.0
        steer, steer_misfit = fit.fit_steering(block["splits"], block["steered"])
        misfits[mode] = (compression_misfit, steer_misfit)
        cards[mode] = {
            "gin": block["gin"], "cin": block["cin"],
            "noise_density": fit.noise_density(block["nf_db"], block["transfer"],
                                               273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")),
                                               PAD_RESISTANCE),
            "gm": block["gm"], "i_knee": knee * block["gm"] / gm,
            "clo": block["clo"], "lo_gain": block["lo_gain"], "v_lo": steer,
            "rout": block["rout"], "cout": block["cout"], "vcm": block["vcm"],
        }
    return cards


def running_fit(cards, gains, calibration, misfits):
    """HG gm and i_knee from the running-LO transistor gains at FIT_DBM, in place.

    Returns the dB by which the held-LO gm reads above the running LO's.
    """
    card = cards["hg"]
    calibration_db, transfer = calibration
    gm, knee, misfit = fit.fit_running(FIT_DBM, gains, transfer, card["gm"], calibration_db)
    held = card["gm"]
    card["gm"], card["i_knee"] = gm, knee
    misfits["hg"] = (misfit, misfits["hg"][1])
    return 20 * math.log10(held / gm)


def write_cards(cards, path, corner):
    lines = [f"* Model cards fitted at {corner} by model/bench.py (generated)"]
    for mode, card in cards.items():
        values = " ".join(f"{name}={value:.6g}" for name, value in card.items())
        lines.append(f".model orobal_{mode} orobal_model {values}")
    path.write_text("\n".join(lines) + "\n")


# MODEL RUNS

def if_amplitude(plot, mode, frequency, window):
    output = plot[f"v(ifp_{mode})"] - plot[f"v(ifn_{mode})"]
    return abs(spectrum.tone(plot.scale.real, output, frequency, *window))


def conversion_gain_db(amplitude, available_dbm):
    return spectrum.gain_db(amplitude, fit.emf_amplitude(available_dbm) / 2)


BEHAVIOUR_PLOTS = len(SWEEP_DBM) + len(TWO_TONE_SWEEP_DBM) + 1


def read_calibration(plots):
    """HG model gain at CALIBRATION_DBM with the held-LO card, and its rfin amplitude per volt of EMF."""
    if len(plots) != 1:
        raise BenchError(f"calibration run holds {len(plots)} plots where one was expected")
    plot = plots[0]
    expect(plot, "Transient")
    gain = conversion_gain_db(if_amplitude(plot, "hg", IF_FREQUENCY, IF_WINDOW), CALIBRATION_DBM)
    rfin = abs(spectrum.tone(plot.scale.real, plot["v(rfin_hg)"], RF_FREQUENCY, *IF_WINDOW))
    return gain, rfin / fit.emf_amplitude(CALIBRATION_DBM)


def read_behaviour(plots):
    """Gain at each sweep level a mode, HG two-tone fundamentals and products a level, and NF."""
    if len(plots) != BEHAVIOUR_PLOTS:
        raise BenchError(f"model runs hold {len(plots)} plots where {BEHAVIOUR_PLOTS} were expected")
    gains = {mode: [] for mode in MODES}
    for plot, level in zip(plots, SWEEP_DBM):
        expect(plot, "Transient")
        for mode in MODES:
            gains[mode].append(conversion_gain_db(if_amplitude(plot, mode, IF_FREQUENCY, IF_WINDOW), level))

    first = RF_FREQUENCY - LO_FREQUENCY
    second = first + TONE_SPACING
    two_tone = {}
    for plot, level in zip(plots[len(SWEEP_DBM):], TWO_TONE_SWEEP_DBM):
        expect(plot, "Transient")
        fundamentals = [if_amplitude(plot, "hg", f, TWO_TONE_WINDOW) for f in (first, second)]
        products = [if_amplitude(plot, "hg", f, TWO_TONE_WINDOW) for f in (2 * first - second, 2 * second - first)]
        two_tone[level] = (fundamentals, products)

    noise = plots[-1]
    expect(noise, "Noise")
    nf_db = noise_figure_db(point(noise, "inoise_spectrum"))
    return {mode: np.array(values) for mode, values in gains.items()}, two_tone, nf_db


def read_conversion(plots, levels):
    if len(plots) != len(levels):
        raise BenchError(f"transistor conversion runs hold {len(plots)} plots where {len(levels)} were expected")
    gains = []
    for plot, level in zip(plots, levels):
        expect(plot, "Transient")
        output = plot["v(ifp)"] - plot["v(ifn)"]
        amplitude = abs(spectrum.tone(plot.scale.real, output, IF_FREQUENCY, *IF_WINDOW))
        gains.append(conversion_gain_db(amplitude, level))
    return gains


# BENCH

def run(folder, corner):
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).exists():
            raise BenchError(f"{name} is missing from {folder}")
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is not built (make model)")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise BenchError("SPICE_USERINIT_DIR is unset, so ngspice would run without the kit's models")

    # The transistor runs share no result, so they run side by side, one ngspice thread each.
    fits = [conversion_run(folder, level) for level in FIT_DBM]
    comparisons = [conversion_run(folder, level) for level in COMPARISON_DBM]
    small_run = Run(folder, "small.sp", 2 * (2 + 3 * SPLIT_COUNT))
    levels_run = Run(folder, "levels.sp", sum(map(len, LEVELS_DBM.values())))
    try:
        small = read_small(small_run.finish())
        levels = read_levels(levels_run.finish(), small)
        misfits = {}
        cards = parameters(small, levels, misfits)
        write_cards(cards, folder / "calibration_cards.spice", corner)
        shutil.copy(OSDI, folder / "orobal.osdi")
        calibration = read_calibration(simulate(folder, "calibration.sp", 1))
        fit_gains = read_conversion([plot for run in fits for plot in run.finish()], FIT_DBM)
    except Exception:
        for run in (small_run, levels_run, *fits, *comparisons):
            run.process.kill()
        raise
    held_excess_db = running_fit(cards, fit_gains, calibration, misfits)
    write_cards(cards, folder / "model_cards.spice", corner)
    gains, two_tone, nf_model = read_behaviour(simulate(folder, "behaviour.sp", BEHAVIOUR_PLOTS))
    transistor = read_conversion([plot for run in comparisons for plot in run.finish()], COMPARISON_DBM)

    model_at = {level: float(np.interp(level, SWEEP_DBM, gains["hg"])) for level in (*COMPARISON_DBM, *FIT_DBM)}
    figures = {
        "iip3_hg_dbm": fit.iip3_dbm(TWO_TONE_DBM, *two_tone[TWO_TONE_DBM]),
        "p1db_lg_dbm": fit.p1db_dbm(SWEEP_DBM, gains["lg"]),
        "gain_error_db": abs(model_at[COMPARISON_DBM[0]] - transistor[0]),
        "compression_error_db": abs(model_at[COMPARISON_DBM[1]] - transistor[1]),
        "gain_model_hg_db": model_at[COMPARISON_DBM[0]],
        "gain_transistor_hg_db": transistor[0],
        "gain_model_hg_22dbm_db": model_at[COMPARISON_DBM[1]],
        "gain_transistor_hg_22dbm_db": transistor[1],
        "p1db_hg_dbm": fit.p1db_dbm(SWEEP_DBM, gains["hg"]),
        "nf_lna_db": small["hg"]["nf_db"],
        "nf_model_db": nf_model,
        "held_lo_gain_excess_db": held_excess_db,
        "fit_running_miss_db": fit.largest_miss([model_at[level] for level in FIT_DBM], fit_gains),
        "fit_compression_miss_db": max(miss[0] for miss in misfits.values()),
        "fit_steering_miss": max(miss[1] for miss in misfits.values()),
    }
    write_curves(folder, gains, two_tone, corner)
    return figures


def write_curves(folder, gains, two_tone, corner):
    """The model's compression and two-tone curves, for the datasheet."""
    header = f"# written by model/bench.py (generated), model fitted at {corner}"
    lines = [header, "input_dbm,gain_hg_db,gain_lg_db"]
    for level, high, low in zip(SWEEP_DBM, gains["hg"], gains["lg"]):
        lines.append(f"{level},{high:.4f},{low:.4f}")
    (folder / "model_compression.csv").write_text("\n".join(lines) + "\n")

    # IF amplitudes of the lower tone and the lower product, in dBV of the differential peak
    lines = [header, "input_dbm,fundamental_dbv,product_dbv"]
    for level, (fundamentals, products) in two_tone.items():
        lines.append(f"{level},{20 * math.log10(fundamentals[0]):.4f},{20 * math.log10(products[0]):.4f}")
    (folder / "model_two_tone.csv").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    try:
        figures = run(options.dir.resolve(), corner)
    except (BenchError, fit.FitError, raw.RawError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
