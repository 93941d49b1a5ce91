import os
import subprocess
import sys

import pytest

from meas import raw
from model import bench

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
