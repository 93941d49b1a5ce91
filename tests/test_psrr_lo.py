import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import psrr_lo, raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = "psrr_lo_known.sp"
HG_LEVEL = "alterparam if_peak=100u"
LG_LEVEL = "alterparam if_peak=31.623u"


def post(folder):
    return subprocess.run([sys.executable, "-m", "meas.psrr_lo", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def plot(time, vdd, ifp, ifn):
    return raw.Plot("synthetic", ["real"], ["time", "v(vdd)", "v(ifp)", "v(ifn)"],
                    np.column_stack([time, vdd, ifp, ifn]))


# SYNTHETIC WAVEFORM
def test_rejection_of_a_known_tone():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 250e-9], rng.uniform(0, 250e-9, 50000))))
    ripple = 10e-3 * np.sin(2 * math.pi * 5e6 * time)
    output = 50e-6 * np.sin(2 * math.pi * 5e6 * time + 1.1)
    tail = 5e-3 * np.exp(-time / 5e-9)
    value = psrr_lo.rejection_db(plot(time, 1.2 + ripple, 0.6 + output + tail, 0.6 - output - tail))
    assert value == pytest.approx(40.0, abs=0.02)


def test_common_mode_is_rejected():
    time = np.linspace(0, 250e-9, 25001)
    ripple = 10e-3 * np.sin(2 * math.pi * 5e6 * time)
    common = 2e-3 * np.sin(2 * math.pi * 5e6 * time)
    differential = 100e-6 * np.cos(2 * math.pi * 5e6 * time)
    value = psrr_lo.rejection_db(plot(time, 1.2 + ripple, 0.6 + common + differential / 2,
                                      0.6 + common - differential / 2))
    assert value == pytest.approx(40.0, abs=0.02)


def test_supply_without_ripple_fails():
    time = np.linspace(0, 250e-9, 25001)
    flat = np.full_like(time, 1.2)
    with pytest.raises(ValueError, match="ripple"):
        psrr_lo.rejection_db(plot(time, flat, flat / 2, flat / 2))


# KNOWN CASE
def test_known_case(run_case):
    result = post(run_case(CASE))
    values = figures(result)
    assert values["rejection_lo_hg_db"] == pytest.approx(40.0, abs=0.05)
    assert values["rejection_lo_lg_db"] == pytest.approx(50.0, abs=0.05)
    assert values["rejection_lo_db"] == pytest.approx(40.0, abs=0.05)
    assert "rejection_lo worst in hg" in result.stdout


def test_worst_in_the_other_mode(run_case):
    result = post(run_case(CASE, (LG_LEVEL, "alterparam if_peak=lg_swapped"),
                           (HG_LEVEL, LG_LEVEL), ("lg_swapped", "100u")))
    values = figures(result)
    assert values["rejection_lo_hg_db"] == pytest.approx(50.0, abs=0.05)
    assert values["rejection_lo_lg_db"] == pytest.approx(40.0, abs=0.05)
    assert values["rejection_lo_db"] == pytest.approx(40.0, abs=0.05)
    assert "rejection_lo worst in lg" in result.stdout


# BROKEN INPUTS
def test_missing_raw_fails(run_case):
    folder = run_case(CASE)
    (folder / "psrr_lo_lg.raw").unlink()
    result = post(folder)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_truncated_raw_fails(run_case):
    folder = run_case(CASE)
    blob = (folder / "psrr_lo_hg.raw").read_bytes()
    (folder / "psrr_lo_hg.raw").write_bytes(blob[: len(blob) // 2])
    result = post(folder)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_short_run_fails(run_case):
    result = post(run_case(CASE, ("tran 10p 250n 0 10p\nwrite psrr_lo_lg.raw",
                                  "tran 10p 200n 0 10p\nwrite psrr_lo_lg.raw")))
    assert result.returncode != 0
    assert "outside the waveform" in result.stderr


def test_supply_not_saved_fails(run_case):
    result = post(run_case(CASE, ("write psrr_lo_hg.raw v(vdd) v(ifp) v(ifn)",
                                  "write psrr_lo_hg.raw v(ifp) v(ifn)")))
    assert result.returncode != 0
    assert "not in plot" in result.stderr
