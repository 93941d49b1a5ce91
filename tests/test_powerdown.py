import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import powerdown

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = "powerdown_known.sp"


def post(folder, *extra):
    return subprocess.run([sys.executable, "-m", "meas.powerdown", "--dir", str(folder), "--vdd", "1.2",
                           "--deck", CASE, "--budget-hg-ma", "10", "--budget-lg-ma", "4.4", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def settled_ns(tau_ns, final_ma):
    # The case draws 50 uA more than the turn-on source, and en crosses vdd/2 at 50 ps.
    return tau_ns * math.log(final_ma / (0.01 * (final_ma + 0.05))) - 0.05


# KNOWN CASE
def test_known_case(run_case):
    result = post(run_case(CASE))
    values = figures(result)
    assert values["vmax_hg_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["vmax_lg_v"] == pytest.approx(1.35, abs=1e-3)
    assert values["vmax_pd_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["rail_excess_mv"] == pytest.approx(150, abs=0.5)
    assert values["junction_forward_mv"] == pytest.approx(150, abs=0.5)
    assert values["idd_pd_ua"] == pytest.approx(50, abs=0.1)
    assert values["turnon_hg_ns"] == pytest.approx(settled_ns(200, 10), abs=1.5)
    assert values["turnon_lg_ns"] == pytest.approx(settled_ns(100, 4), abs=1.5)
    assert values["margin_hg_pct"] == pytest.approx(100 * (10.05 / 8.0 - 1), abs=0.05)
    assert values["margin_lg_pct"] == pytest.approx(100 * (4.05 / 3.52 - 1), abs=0.05)
    assert "hg: 1.3000 V across xdut.xmixer.xsw (g-b)" in result.stdout
    assert "lg: 1.3500 V across xdut.xpull (1-2)" in result.stdout
    assert "150.00 mV below vss at xdut.sub" in result.stdout
    assert "lg: largest junction forward bias 150.00 mV at xdut.xtap (s-b)" in result.stdout


def test_worst_rail_in_the_other_run(run_case):
    # A larger hg swing puts the worst excursion above vdd in hg, ahead of lg's dip below vss.
    result = post(run_case(CASE, (".param run=0 hg_swing=0.5", ".param run=0 hg_swing=0.6")))
    values = figures(result)
    assert values["rail_excess_mv"] == pytest.approx(200, abs=0.5)
    assert values["junction_forward_mv"] == pytest.approx(200, abs=0.5)
    assert values["vmax_hg_v"] == pytest.approx(1.4, abs=1e-3)
    assert "rail excursion worst in hg" in result.stdout
    assert "hg: largest junction forward bias 200.00 mV at xdut.xpd (d-b)" in result.stdout


def test_turn_on_short_of_final_prints_run_length(run_case):
    values = figures(post(run_case(CASE, ("stuck=0", "stuck=1"))))
    assert values["turnon_hg_ns"] == pytest.approx(2000)
    assert values["turnon_lg_ns"] == pytest.approx(2000)


def test_dead_turn_on_below_floor_prints_run_length(run_case):
    # The enabled run is dead too, so only the current floor tells.
    values = figures(post(run_case(CASE, ("ion_hg=10m", "ion_hg=1m"))))
    assert values["turnon_hg_ns"] == pytest.approx(2000)
    assert values["turnon_lg_ns"] == pytest.approx(settled_ns(100, 4), abs=1.5)


def test_margin_sign_and_scale():
    assert powerdown.current_margin(8.4e-3, 8.0) == pytest.approx(5.0)
    assert powerdown.current_margin(7.6e-3, 8.0) == pytest.approx(-5.0)
    assert powerdown.current_margin(16e-3, 8.0) == pytest.approx(100.0)


def test_margin_without_a_current_fails():
    with pytest.raises(ValueError):
        powerdown.current_margin(float("nan"), 8.0)
    with pytest.raises(ValueError):
        powerdown.current_margin(8e-3, 0.0)


# BROKEN INPUTS
def test_missing_raw_fails(run_case):
    folder = run_case(CASE)
    (folder / "pd.raw").unlink()
    result = post(folder)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_truncated_raw_fails(run_case):
    folder = run_case(CASE)
    blob = (folder / "hg.raw").read_bytes()
    (folder / "hg.raw").write_bytes(blob[: len(blob) // 2])
    result = post(folder)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_node_not_saved_fails(run_case):
    result = post(run_case(CASE, ("write lg.raw", "write lg.raw v(vdd) i(vdd)")))
    assert result.returncode != 0
    assert "not in plot" in result.stderr


def test_short_run_fails(run_case):
    result = post(run_case(CASE, ("tran 1p 8.5n 0 4p\nwrite pd.raw", "tran 1p 5n 0 4p\nwrite pd.raw")))
    assert result.returncode != 0
    assert "LO periods" in result.stderr


def test_missing_netlist_fails(run_case):
    result = post(run_case(CASE), "--deck", "run.sp")
    assert result.returncode != 0
    assert "missing" in result.stderr


# NETLIST
def test_flatten_maps_ports_and_skips_kit(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text("this is no netlist\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt pair a b vss\n"
        "xn a b vss vss sg13_lv_nmos w=1u\n"
        "+ l=0.13u ; a comment\n"
        "cpar a vss 1f\n"
        ".ends pair\n")
    (tmp_path / "run.sp").write_text(
        "* title\n"
        f".include {kit / 'models.lib'}\n"
        ".lib /elsewhere/corner.lib mos_tt\n"
        ".include cells.spice\n"
        ".subckt top in out vdd vss\n"
        "x1 in mid vss pair\n"
        "xr mid out vss rppd w=1u l=2u\n"
        "m1 out in vss vss nmos_model\n"
        ".ends top\n"
        "vdd vdd 0 1.2\n"
        "xdut in out vdd 0 top\n"
        ".control\nxbad a b c nothing\n.endc\n"
        ".end\n")
    devices, rails = powerdown.cell_devices(tmp_path / "run.sp", "top", kit)
    found = {device.name: device.terminals for device in devices}
    assert rails == {"vdd": "vdd", "vss": "0"}
    assert found["xdut.x1.xn"] == [("d", "in"), ("g", "xdut.mid"), ("s", "0"), ("b", "0")]
    assert found["xdut.x1.cpar"] == [("1", "in"), ("2", "0")]
    assert found["xdut.xr"] == [("1", "xdut.mid"), ("2", "out"), ("bn", "0")]
    assert found["xdut.m1"] == [("d", "out"), ("g", "in"), ("s", "0"), ("b", "0")]


def test_unknown_element_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.subckt top a vdd vss\nq1 a vdd vss npn\n.ends\n"
                                     "xdut a vdd 0 top\n.end\n")
    with pytest.raises(powerdown.NetlistError, match="not read"):
        powerdown.cell_devices(tmp_path / "run.sp", "top", tmp_path / "kit")


# WORST PICKS
@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_largest_device_voltage_in_either_order(order):
    devices = [powerdown.Device("x_low", "rppd", [("1", "a"), ("2", "0"), ("bn", "0")]),
               powerdown.Device("x_high", "sg13_lv_nmos", [("d", "a"), ("g", "b"), ("s", "c"), ("b", "0")])]
    waves = {"0": np.zeros(3), "a": np.array([0.2, 1.1, 0.4]), "b": np.array([-0.3, 0.1, 1.25]),
             "c": np.full(3, 0.3)}
    voltages = powerdown.device_voltages([devices[index] for index in order], waves)
    assert voltages[0] == (pytest.approx(1.25), "x_high", "g-b")


@pytest.mark.parametrize("order", [["high", "low"], ["low", "high"]])
def test_largest_rail_excursion_in_either_order(order):
    nodes = {"high": np.array([1.0, 1.28, 1.1]), "low": np.array([0.2, -0.05, 0.0])}
    devices = [powerdown.Device(f"x{name}", "cap_cmim", [("plus", name), ("minus", "0")]) for name in order]
    waves = {"vdd": np.full(3, 1.2), "0": np.zeros(3), **nodes}
    worst = powerdown.rail_excursions(devices, waves, {"vdd": "vdd", "vss": "0"})[0]
    assert worst == (pytest.approx(0.08), "high", "above vdd")
    nodes["low"] = np.array([0.2, -0.11, 0.0])
    worst = powerdown.rail_excursions(devices, {**waves, **nodes}, {"vdd": "vdd", "vss": "0"})[0]
    assert worst == (pytest.approx(0.11), "low", "below vss")


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_junction_polarity_in_either_order(order):
    devices = [powerdown.Device("xn", "sg13_lv_nmos", [("d", "low"), ("g", "0"), ("s", "0"), ("b", "0")]),
               powerdown.Device("xp", "sg13_lv_pmos", [("d", "high"), ("g", "vdd"), ("s", "vdd"), ("b", "vdd")])]
    waves = {"0": np.zeros(2), "vdd": np.full(2, 1.2), "low": np.array([0.3, -0.04]),
             "high": np.array([1.27, 0.5])}
    worst = powerdown.junction_bias([devices[index] for index in order], waves)
    assert worst[0] == (pytest.approx(0.07), "xp", "d-b")
    assert (pytest.approx(0.04), "xn", "d-b") in worst


def test_turn_on_of_a_first_order_current():
    time = np.linspace(0, 4e-6, 4001)
    enable = np.where(time > 0, 1.2, 0.0)
    current = 5e-3 * (1 - np.exp(-time / 300e-9))
    settled = powerdown.turn_on_time(time, current, enable, time, np.full_like(time, 5e-3), 1.2, 4e-3)
    assert settled == pytest.approx(300e-9 * math.log(100), abs=2e-9)


def test_turn_on_without_an_en_edge_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="en does not rise"):
        powerdown.turn_on_time(time, time, np.zeros_like(time), time, time, 1.2, 1e-3)
