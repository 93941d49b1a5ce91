import pathlib
import subprocess
import sys

import pytest

from meas import raw, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent


def post(module, folder, *extra):
    return subprocess.run([sys.executable, "-m", module, "--dir", str(folder), "--vdd", "1.2", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_conversion_post_on_known_tone(run_case):
    folder = run_case("conversion_tone.sp")
    values = figures(post("meas.conversion", folder))
    assert values["gain_hg_db"] == pytest.approx(10.0, abs=0.01)
    assert values["gain_lg_db"] == pytest.approx(10.0, abs=0.01)
    assert values["power_mw"] == pytest.approx(12.0, rel=1e-3)
    assert values["if_cm_hg_v"] == pytest.approx(0.6, abs=1e-6)


def test_conversion_post_catches_halved_tone(run_case):
    folder = run_case("conversion_tone.sp", ("0.6 + 5m*sin", "0.6 + 2.5m*sin"), ("0.6 - 5m*sin", "0.6 - 2.5m*sin"))
    assert figures(post("meas.conversion", folder))["gain_hg_db"] == pytest.approx(10.0 - 6.02, abs=0.01)


def test_conversion_post_catches_swapped_outputs(run_case):
    # Swapping ifp and ifn keeps the magnitude, so the phase of the tone must flip.
    folder = run_case("conversion_tone.sp")
    plot = raw.single(folder / "hg.raw")
    forward = spectrum.tone(plot.scale.real, plot["v(ifp)"] - plot["v(ifn)"], 20e6, 20e-9, 70e-9)
    backward = spectrum.tone(plot.scale.real, plot["v(ifn)"] - plot["v(ifp)"], 20e6, 20e-9, 70e-9)
    assert abs(forward + backward) < 1e-6 * abs(forward)


def test_truncated_raw_fails(run_case):
    folder = run_case("conversion_tone.sp")
    blob = (folder / "hg.raw").read_bytes()
    (folder / "hg.raw").write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(folder / "hg.raw")
    result = post("meas.conversion", folder)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_garbled_raw_fails(run_case):
    folder = run_case("conversion_tone.sp")
    blob = (folder / "lg.raw").read_bytes()
    (folder / "lg.raw").write_bytes(blob.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.read(folder / "lg.raw")
    assert post("meas.conversion", folder).returncode != 0


def test_garbled_ascii_values_fail(tmp_path):
    text = ("Title: case\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
            " 0\t0.0\n\t1.0\n\n 1\t1e-9\n\tone\n")
    (tmp_path / "case.raw").write_text(text)
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(tmp_path / "case.raw")


def test_missing_raw_fails(tmp_path):
    result = post("meas.conversion", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_startup_post_settles(run_case):
    folder = run_case("startup_ramp.sp")
    assert figures(post("meas.startup", folder, "--budget-ma", "4.4"))["settle_ns"] == pytest.approx(1248, abs=5)


def test_startup_post_dead_stage_prints_run_length(run_case):
    folder = run_case("startup_ramp.sp", (".param dead=0", ".param dead=1"))
    assert figures(post("meas.startup", folder, "--budget-ma", "4.4"))["settle_ns"] == pytest.approx(4000)


def test_startup_post_low_current_never_settles(run_case):
    folder = run_case("startup_ramp.sp", ("rload vdd 0 300", "rload vdd 0 3k"))
    assert figures(post("meas.startup", folder, "--budget-ma", "4.4"))["settle_ns"] == pytest.approx(4000)
