import textwrap

import pytest

from meas import table


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "signoff" / "orobal.toml"
    path.parent.mkdir()
    path.write_text(textwrap.dedent("""
        [[spec]]
        name = "gain"
        figure = "conversion.gain_hg_db"
        min = 16
        unit = "dB"

        [[spec]]
        name = "noise"
        figure = "lna_noise.nf_db"
        max = 5
        unit = "dB"
    """))
    return path


def values(path, entries):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,{netlist}" for row, where, value, netlist in entries]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_loss_of_a_min_and_a_max_row(tmp_path, config):
    schematic = values(tmp_path / "schematic.csv", [
        ("gain", "tt", 19.0, "schematic"), ("gain", "ss_hot_lowr", 16.7, "schematic"),
        ("noise", "tt", 3.8, "schematic"), ("noise", "ss_hot_lowr", 4.6, "schematic")])
    extracted = values(tmp_path / "extracted.csv", [
        ("gain", "tt", 18.4, "extracted"), ("gain", "ss_hot_lowr", 16.1, "extracted"),
        ("noise", "tt", 3.9, "extracted"), ("noise", "ss_hot_lowr", 4.7, "extracted")])
    lines = table.comparison(config, schematic, extracted).splitlines()
    assert lines[2] == "| gain | ≥ 16 dB | 16.7 (ss_hot_lowr) | 16.1 (ss_hot_lowr) | +0.6 |"
    assert lines[3] == "| noise | ≤ 5 dB | 4.6 (ss_hot_lowr) | 4.7 (ss_hot_lowr) | +0.1 |"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(tmp_path, config, order):
    entries = [("gain", "tt", 19.0, "extracted"), ("gain", "ss_cold", 17.0, "extracted")][::order]
    extracted = values(tmp_path / "extracted.csv", entries)
    schematic = values(tmp_path / "schematic.csv", [("gain", "tt", 19.5, "schematic")])
    row = table.comparison(config, schematic, extracted).splitlines()[2]
    assert "17 (ss_cold)" in row and "+2.5" in row


def test_worst_sample_at_a_corner(tmp_path, config):
    extracted = values(tmp_path / "extracted.csv", [
        ("noise", "tt", 3.0, "extracted"), ("noise", "tt sample 4", 4.2, "extracted"), ("noise", "tt sample 9", 3.5, "extracted")])
    schematic = values(tmp_path / "schematic.csv", [("noise", "tt", 4.0, "schematic")])
    row = table.comparison(config, schematic, extracted).splitlines()[2]
    assert row == "| noise | ≤ 5 dB | 4 (tt) | 4.2 (tt) | +0.2 |"


def test_garbled_value_fails(tmp_path, config):
    extracted = values(tmp_path / "extracted.csv", [("gain", "tt", "n/a", "extracted")])
    schematic = values(tmp_path / "schematic.csv", [("gain", "tt", 19.0, "schematic")])
    with pytest.raises(ValueError):
        table.comparison(config, schematic, extracted)


def test_missing_file_fails(tmp_path, config):
    schematic = values(tmp_path / "schematic.csv", [("gain", "tt", 19.0, "schematic")])
    with pytest.raises(FileNotFoundError):
        table.comparison(config, schematic, tmp_path / "none.csv")


def test_source_label_replaces_the_run_label(tmp_path, config):
    extracted = values(tmp_path / "extracted.csv", [("gain", "tt", 19.0, "schematic"), ("gain", "ss_cold", 18.0, "schematic")])
    lines = table.table(config, extracted, "extracted").splitlines()
    assert lines[2].endswith("| 18 (ss_cold) | extracted |")
    assert lines[3].endswith("| not built | pending |")


def test_model_rows_name_the_model(tmp_path):
    path = tmp_path / "orobal.toml"
    path.write_text(textwrap.dedent("""
        [[spec]]
        name = "iip3"
        figure = "model.iip3_hg_dbm"
        min = -14
        unit = "dBm"
    """))
    measured = values(tmp_path / "values.csv", [("iip3", "tt", -2.7, "schematic")])
    line = table.table(path, measured, "extracted core").splitlines()[2]
    assert line.endswith("| -2.7 (tt) | model fitted to the extracted core |")
