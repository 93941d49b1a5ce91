import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from meas import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "lg_en_without_en.patch"


def judge(folder, vdd="1.2"):
    return subprocess.run([sys.executable, "-m", "meas.logic", "--dir", str(folder), "--vdd", vdd, "--logs-only"],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def refused(result, reason):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert reason in result.stderr


@pytest.fixture
def logs(tmp_path):
    """Places a bench log and a cell log in a fresh folder, each with its text replacements."""

    def place(bench="logic_pass.log", cells="logic_cells.log", bench_changes=(), cell_changes=()):
        for case, name, changes in ((bench, "icarus.log", bench_changes), (cells, "cells.log", cell_changes)):
            text = (CASES / case).read_text()
            for old, new in changes:
                assert old in text, f"{old!r} not in {case}"
                text = text.replace(old, new)
            (tmp_path / name).write_text(text)
        return tmp_path

    return place


# KNOWN CASES
def test_passing_logs(logs):
    values = figures(judge(logs()))
    assert values == {"failures": 0, "reset_unknowns": 0, "checks": 44, "cell_mismatches": 0}


def test_failures_counted_exactly(logs):
    # Six failed checks and four unknowns in the bench, and the RTL's lg_en high in power-down
    # against the cells' low in samples s1 and s5.
    result = judge(logs(bench="logic_fail.log"))
    values = figures(result)
    assert values == {"failures": 10, "reset_unknowns": 4, "checks": 44, "cell_mismatches": 4}
    assert "failed check: lg_en is x at hg z, en 0, expected 0" in result.stdout
    assert "failed check: lg_enb is 0 at hg 0, en 0, expected 1" in result.stdout
    assert "cell mismatch in sample s5 (hg 0, en 0): lg_en at 0.000 V reads 0, the RTL gives 1" in result.stdout


def test_swapped_cell_outputs(logs):
    folder = logs(cell_changes=[("s3_hg_en            =  1.199998e+00", "s3_hg_en            =  7.500000e-08"),
                                ("s3_hg_enb           =  7.500000e-08", "s3_hg_enb           =  1.199998e+00")])
    values = figures(judge(folder))
    assert values["cell_mismatches"] == 2
    assert values["failures"] == 2


@pytest.mark.parametrize("volts, mismatches", [("1.050000e+00", 1), ("1.090000e+00", 0)])
def test_margin_below_vdd(logs, volts, mismatches):
    folder = logs(cell_changes=[("s3_lg_enb           =  1.199998e+00", f"s3_lg_enb           =  {volts}")])
    assert figures(judge(folder))["cell_mismatches"] == mismatches


@pytest.mark.parametrize("volts, mismatches", [("1.300000e-01", 1), ("1.100000e-01", 0)])
def test_margin_above_vss(logs, volts, mismatches):
    folder = logs(cell_changes=[("s4_hg_en            =  7.500000e-08", f"s4_hg_en            =  {volts}")])
    assert figures(judge(folder))["cell_mismatches"] == mismatches


def test_supply_sets_the_levels(logs):
    # At 2.4 V the 1.2 V inputs sit between the rails.
    refused(judge(logs(), vdd="2.4"), "between the rails")


# BROKEN LOGS
@pytest.mark.parametrize("name", ["icarus.log", "cells.log"])
def test_missing_log_fails(logs, name):
    folder = logs()
    (folder / name).unlink()
    refused(judge(folder), "missing")


def test_bench_cut_before_summary_fails(logs):
    folder = logs()
    text = (folder / "icarus.log").read_text()
    (folder / "icarus.log").write_text(text[:text.index("summary")])
    refused(judge(folder), "no summary line")


def test_bench_cut_mid_line_fails(logs):
    folder = logs()
    text = (folder / "icarus.log").read_text()
    (folder / "icarus.log").write_text(text[:text.index("check hg=0 en=1 output=lg_en") + 20])
    refused(judge(folder), "unreadable line")


def test_empty_bench_log_fails(logs):
    folder = logs()
    (folder / "icarus.log").write_text("")
    refused(judge(folder), "empty")


def test_check_verdict_against_values_fails(logs):
    folder = logs(bench_changes=[("output=lg_en got=1 expected=1 pass", "output=lg_en got=1 expected=0 pass")])
    refused(judge(folder), "garbled check")


def test_summary_against_lines_fails(logs):
    folder = logs(bench="logic_fail.log", bench_changes=[("failures=6", "failures=0")])
    refused(judge(folder), "summary says")


def test_reset_test_without_z_fails(logs):
    folder = logs(bench_changes=[("reset hg=z", "reset hg=1")])
    refused(judge(folder), "hg at x and at z")


def test_missing_rtl_state_fails(logs):
    folder = logs(bench_changes=[("state hg=1 en=1 hg_en=1 hg_enb=0 lg_en=0 lg_enb=1\n", "")])
    refused(judge(folder), "missing")


def test_cells_cut_short_fails(logs):
    folder = logs()
    text = (folder / "cells.log").read_text()
    (folder / "cells.log").write_text(text[:text.index("s4_lg_en")])
    refused(judge(folder), "lacks")


def test_cells_value_garbled_fails(logs):
    folder = logs(cell_changes=[("s2_lg_en            =  7.500000e-08", "s2_lg_en            =  7.5000#0e-08")])
    refused(judge(folder), "unreadable value")


def test_cells_printed_twice_fails(logs):
    folder = logs(cell_changes=[("s2_en ", "s2_hg ")])
    refused(judge(folder), "printed twice")


def test_ngspice_error_fails(logs):
    folder = logs(cell_changes=[("No. of Data Rows", "Error: no such vector hg_en\nNo. of Data Rows")])
    refused(judge(folder), "ngspice error")


def test_cells_missing_a_state_fails(logs):
    # Sample s4 (LG) driven as power-down leaves LG unread.
    folder = logs(cell_changes=[("s4_en               =  1.199998e+00", "s4_en               =  7.500000e-08")])
    refused(judge(folder), "leaves out states [(0, 1)]")


# TOOL RUNS
def test_bench_on_the_rtl(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    logic.run_bench(tmp_path, logic.RTL)
    bench = logic.read_bench(tmp_path / "icarus.log")
    assert (bench.checks, bench.failures, bench.reset_unknowns) == (56, 0, 0)
    assert bench.states[(1, 1)] == {"hg_en": "1", "hg_enb": "0", "lg_en": "0", "lg_enb": "1"}
    assert bench.states[(0, 1)] == {"hg_en": "0", "hg_enb": "1", "lg_en": "1", "lg_enb": "0"}


def test_bench_catches_the_planted_fault(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "blocks").mkdir(parents=True)
    shutil.copy(ROOT / logic.RTL, copy / logic.RTL)
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True, capture_output=True)
    monkeypatch.chdir(ROOT)
    logic.run_bench(tmp_path, copy / logic.RTL)
    bench = logic.read_bench(tmp_path / "icarus.log")
    assert (bench.checks, bench.failures, bench.reset_unknowns) == (56, 12, 6)
    assert bench.states[(0, 0)]["lg_en"] == "1"


def test_missing_tool_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    environment["PATH"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "meas.logic", "--dir", str(tmp_path), "--vdd", "1.2"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    refused(result, "iverilog is not installed")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "ctrl.sv"
    broken.write_text((ROOT / logic.RTL).read_text().replace("endmodule", ""))
    result = subprocess.run([sys.executable, "-m", "meas.logic", "--dir", str(tmp_path), "--vdd", "1.2",
                             "--rtl", str(broken)], cwd=ROOT, capture_output=True, text=True)
    refused(result, "iverilog failed")


def test_missing_model_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "meas.logic", "--dir", str(tmp_path), "--vdd", "1.2"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    refused(result, "no model header")
