import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meas import raw
from model import bench, fit

CASES = bench.ROOT / "tests" / "cases"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(bench, "DECKS", CASES)


def test_block_run_gives_its_plots(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_block_good.sp", 2)
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    assert abs(bench.point(plots[0], "v(b)")) == pytest.approx(1.0)


def test_block_run_with_a_plot_missing_fails(cases, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "model_block_good.sp", 3)


def test_block_run_that_reports_an_error_fails(cases, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "model_block_error.sp", 1)


def test_garbled_block_result_fails(cases, tmp_path):
    bench.simulate(tmp_path, "model_block_good.sp", 2)
    blob = (tmp_path / "model_block_good.raw").read_bytes()
    (tmp_path / "model_block_good.raw").write_bytes(blob[: len(blob) - 20])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "model_block_good.raw")


def test_small_signal_runs_of_the_wrong_count_fail(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_block_good.sp", 2)
    with pytest.raises(bench.BenchError):
        bench.read_small(plots)


def test_level_runs_of_the_wrong_kind_fail(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_block_good.sp", 2)
    count = sum(len(levels) for levels in bench.LEVELS_DBM.values())
    with pytest.raises(bench.BenchError):
        bench.read_levels((plots * count)[:count], {})


def test_bench_without_the_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=bench.ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "header.spice is missing" in result.stderr
    assert " = " not in result.stdout


def test_calibration_reads_gain_and_input_transfer(cases, tmp_path):
    # 0.1 V differential at the IF from 6.3246 mV of EMF (-40 dBm) is 30 dB over half the EMF
    plots = bench.simulate(tmp_path, "model_calibration_tones.sp", 1)
    gain, transfer = bench.read_calibration(plots)
    assert gain == pytest.approx(30.0, abs=0.01)
    assert transfer == pytest.approx(3e-3 / 6.3246e-3, rel=1e-3)


def test_calibration_with_a_swapped_side_reads_no_gain(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_calibration_tones.sp", 1)
    plots[0]["v(ifn_hg)"][:] = plots[0]["v(ifp_hg)"]
    with pytest.raises(ValueError):
        bench.read_calibration(plots)


def test_calibration_of_the_wrong_count_fails(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_calibration_tones.sp", 1)
    with pytest.raises(bench.BenchError):
        bench.read_calibration(plots * 2)


def test_conversion_runs_of_the_wrong_count_fail(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_calibration_tones.sp", 1)
    with pytest.raises(bench.BenchError):
        bench.read_conversion(plots, bench.COMPARISON_DBM)


# BLOCK RUNS

def test_small_signal_runs_give_splits_and_steering(cases, tmp_path):
    small = bench.read_small(bench.simulate(tmp_path, "model_small_states.sp", 52))
    for mode in bench.MODES:
        block = small[mode]
        assert block["splits"] == pytest.approx([0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.9], abs=1e-9)
        assert block["lo_gain"] == pytest.approx(0.46 / 0.9)
        assert block["gin"] == pytest.approx(0.02)
        assert block["gm"] == pytest.approx(0.01 * math.tanh(4.5) / 0.5, rel=1e-5)
        assert block["rout"] == pytest.approx(1 / (1 / 500 - 1 / bench.IF_LOAD_RESISTANCE))
        assert block["vcm"] == pytest.approx(0.6)
        # two 50 ohm resistors at 27 C against a 290 K source
        assert block["nf_db"] == pytest.approx(10 * math.log10(1 + 300.15 * 100 / (290 * 50)), abs=1e-3)
    knee, miss = fit.fit_steering(small["hg"]["splits"], small["hg"]["steered"])
    assert knee == pytest.approx(0.2, rel=1e-4)
    assert miss < 1e-4


def test_level_runs_give_input_and_current(cases, tmp_path):
    plots = bench.simulate(tmp_path, "model_level_tones.sp", 5)
    levels = bench.read_levels(plots, {"lg": {"z_rf": 500.0}})
    assert list(levels) == ["lg"]
    inputs, currents = levels["lg"]
    assert inputs == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05], rel=1e-3)
    assert currents == pytest.approx([4e-6, 8e-6, 12e-6, 16e-6, 20e-6], rel=1e-3)


def test_conversion_run_drives_its_own_level(monkeypatch, tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    shutil.copy(CASES / "model_conversion_tones.sp", decks / "conversion.sp")
    monkeypatch.setattr(bench, "DECKS", decks)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    levels = (-40.0, -16.0)
    runs = [bench.conversion_run(tmp_path, level) for level in levels]
    gains = bench.read_conversion([plot for run in runs for plot in run.finish()], levels)
    assert (tmp_path / "conversion_16dbm" / "level.spice").read_text() == ".param emf=0.100237\n"
    # each deck puts its whole EMF across the IF, 6.02 dB over the available half
    assert gains == pytest.approx([6.0206, 6.0206], abs=0.01)


# MODEL CARDS

def _small_block(gm):
    splits = [0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.9]
    steered = [gm * 0.5 * math.tanh(split / 0.2) / math.tanh(4.5) for split in splits]
    return {"gin": 0.02, "cin": 1e-13, "transfer": 0.5, "gm": gm, "splits": splits, "steered": steered,
            "lo_gain": 0.5, "clo": 1e-13, "rout": 800.0, "cout": 2e-13, "z_rf": 500.0, "vcm": 0.6,
            "nf_db": 3.5}


def test_cards_leave_hg_linear_and_fit_lg(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    small = {"hg": _small_block(0.02), "lg": _small_block(0.004)}
    inputs = np.array([0.01, 0.03, 0.06, 0.1, 0.2])
    levels = {"lg": (inputs, fit.compressed(inputs, 0.004, 2e-4))}
    misfits = {}
    cards = bench.parameters(small, levels, misfits)
    assert cards["hg"]["gm"] == pytest.approx(0.02)
    assert cards["hg"]["i_knee"] == pytest.approx(bench.LINEAR_KNEE * 0.02)
    assert cards["lg"]["i_knee"] == pytest.approx(2e-4, rel=1e-4)
    assert cards["hg"]["v_lo"] == pytest.approx(0.2, rel=1e-4)
    assert misfits["hg"][0] == 0.0


def test_running_fit_sets_the_hg_card_in_place():
    # held-LO gm 0.0195, the running LO's 0.0172 with a 3.1 mA knee
    cards = {"hg": {"gm": 0.0195, "i_knee": bench.LINEAR_KNEE * 0.0195}, "lg": {"gm": 0.004, "i_knee": 2e-4}}
    transfer, reference_db = 0.47, 19.15
    amplitudes = transfer * np.array([fit.emf_amplitude(level) for level in bench.FIT_DBM])
    gains = reference_db + 20 * np.log10(fit.compressed(amplitudes, 0.0172, 0.0031) / amplitudes / 0.0195)
    misfits = {"hg": (0.0, 0.01), "lg": (0.02, 0.03)}
    excess = bench.running_fit(cards, gains, (reference_db, transfer), misfits)
    assert cards["hg"]["gm"] == pytest.approx(0.0172, rel=1e-4)
    assert cards["hg"]["i_knee"] == pytest.approx(0.0031, rel=1e-3)
    assert cards["lg"] == {"gm": 0.004, "i_knee": 2e-4}
    assert excess == pytest.approx(20 * math.log10(0.0195 / 0.0172), abs=1e-3)
    assert misfits["hg"][1] == 0.01
    assert misfits["hg"][0] < 1e-6
