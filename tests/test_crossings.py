import textwrap

import pytest

from crossings import table


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    base = tmp_path / "signoff" / "orobal.toml"
    base.write_text(textwrap.dedent("""
        [[bench]]
        name = "balun"

        [[spec]]
        name = "balun_gain"
        figure = "balun.gain_imbalance_db"
        max = 1
        unit = "dB"
    """))
    crossing = tmp_path / "crossings.toml"
    crossing.write_text(textwrap.dedent(f"""
        include = "{base}"

        [[corner]]
        name = "hot"
        process = "ff"
        vdd = 1.08
        temp = 85

        [[corner]]
        name = "cold"
        process = "ss"
        vdd = 1.32
        temp = -40
    """))
    return crossing


def values(path, entries):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in entries))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_miss_is_named_with_its_corner(tmp_path, config, order):
    entries = [("balun_gain", "hot", 2.5), ("balun_gain", "cold", 0.2)][::order]
    text, holes = table.table(config, values(tmp_path / "values.csv", entries), "2026-12-21")
    assert "   * - balun_gain\n     - ≤ 1 dB\n     - 2.5\n     - 0.2\n     - no: hot" in text
    assert "run of 2026-12-21" in text
    assert holes == []


def test_corner_with_no_figure_is_a_hole(tmp_path, config):
    text, holes = table.table(config, values(tmp_path / "values.csv", [("balun_gain", "hot", 0.5)]))
    assert holes == ["balun_gain at cold"]


def test_missing_values_fail(tmp_path, config):
    with pytest.raises(ValueError):
        table.table(config, tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path, config):
    with pytest.raises(ValueError):
        table.table(config, values(tmp_path / "values.csv", [("balun_gain", "hot", "n/a")]))
