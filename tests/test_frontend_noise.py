import math
import subprocess
import sys

import pytest

from meas import frontend_noise, raw

SOURCE = 2 * 1.380649e-23 * 290 * 50   # both sidebands of the 50 ohm source at unit conversion
FLICKER = "onoise_n.xdut.xmixer.xmhp1.nsg13_lv_nmos_flicker"


def write_raw(path, columns):
    """ASCII raw file of one noise point at 20 MHz with the given (name, value) columns."""
    lines = ["Title: frontend noise case", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(columns) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns, 1)]
    lines += ["Values:", " 0\t2.000000e+07"] + [f"\t{value:.9e}" for _, value in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def columns(conversion=10.0, gate_factor=2.0, if_share=1.0, pmos_flicker=1e-9, resistor=5e-9,
            nmos_flicker=3e-9):
    white = if_share * SOURCE * conversion ** 2
    total = math.sqrt(white + nmos_flicker ** 2)
    # PSP lists two flicker sources under one name, the first of them silent here.
    return [("onoise_spectrum", total), (FLICKER, 0.0), (FLICKER, nmos_flicker),
            ("onoise_n.xdut.xmixer.xbl_p.nsg13_lv_pmos_flicker", pmos_flicker),
            ("onoise_n.xdut.xmixer.xloadp.nr1", resistor),
            ("gate_factor", gate_factor), ("conversion", conversion)]


def run(tmp_path, cols):
    write_raw(tmp_path / "frontend_noise.raw", cols)
    return frontend_noise.estimate(raw.single(tmp_path / "frontend_noise.raw"))


# KNOWN ANSWERS
def test_known_split(tmp_path):
    figures = run(tmp_path, columns())
    assert figures["nf_fe_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert figures["nf_gate_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["conversion_db"] == pytest.approx(20, abs=1e-6)
    assert figures["if_flicker_nv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["if_share"] == pytest.approx(1.0, rel=1e-6)


def test_half_the_conversion_quadruples_the_if_share(tmp_path):
    # The IF noise stays; the gain that refers it to the input halves.
    white = SOURCE * 100
    cols = columns(conversion=5.0, if_share=white / (SOURCE * 25))
    figures = run(tmp_path, cols)
    assert figures["if_share"] == pytest.approx(4.0, rel=1e-6)
    assert figures["nf_fe_db"] == pytest.approx(10 * math.log10(6), abs=1e-4)


def test_pmos_flicker_stays_in_the_white_part(tmp_path):
    kept = run(tmp_path, columns(pmos_flicker=2e-9))
    cols = [(name.replace("pmos_flicker", "nmos_flicker"), value) for name, value in columns(pmos_flicker=2e-9)]
    dropped = run(tmp_path, cols)
    assert kept["if_share"] == pytest.approx(1.0, rel=1e-6)
    assert dropped["if_share"] < kept["if_share"] - 0.05


# BROKEN INPUTS
def test_silent_poly_resistors_fail(tmp_path):
    with pytest.raises(ValueError, match="poly resistors"):
        run(tmp_path, columns(resistor=0.0))


def test_no_nmos_flicker_fails(tmp_path):
    with pytest.raises(ValueError, match="noise split"):
        run(tmp_path, columns(nmos_flicker=0.0))


def test_missing_conversion_fails(tmp_path):
    cols = [column for column in columns() if column[0] != "conversion"]
    with pytest.raises(raw.RawError):
        run(tmp_path, cols)


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "frontend_noise.raw", columns())
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    result = subprocess.run([sys.executable, "-m", "meas.frontend_noise", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.frontend_noise", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
