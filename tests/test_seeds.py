import pytest

from meas import seeds


def write_sample(folder, number, hg, lg):
    run = folder / f"tt_sample_{number}"
    run.mkdir()
    lines = []
    for mode, values in (("1", hg), ("0", lg)):
        for lop, value in zip("10", values):
            lines.append(f"hg {mode}, lop {lop}: gate_p = 1.29 V, gate_n = 0.37 V, vb_lo = 0.84 V")
            lines.append(f"hg {mode}, lop {lop}: worst rejection {value} dB")
    (run / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1]])
def test_worst_of_each_mode(tmp_path, order):
    figures = {1: ((41.0, 39.5), (36.2, 44.0)), 2: ((37.5, 45.0), (40.0, 40.5)), 3: ((48.0, 47.0), (34.1, 39.0))}
    for number in order:
        write_sample(tmp_path, number, *figures[number])
    result = seeds.summary(seeds.collect(tmp_path, "tt"), 35.0, 38.0)
    assert result["samples"] == 3
    assert (result["worst_hg_sample"], result["worst_hg_db"]) == (2, 37.5)
    assert (result["worst_lg_sample"], result["worst_lg_db"]) == (3, 34.1)
    assert result["under_limit"] == 1
    assert result["under_budget"] == 3
    assert result["percentile_1_db"] == 34.1


def test_other_corner_is_not_read(tmp_path):
    write_sample(tmp_path, 1, (40.0, 40.0), (40.0, 40.0))
    with pytest.raises(ValueError):
        seeds.collect(tmp_path, "ss_hot_highr")


def test_missing_state_fails(tmp_path):
    write_sample(tmp_path, 1, (40.0, 40.0), (40.0, 40.0))
    log = tmp_path / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("hg 0, lop 0: worst rejection", "hg 0, lop 0: worst rejectio"))
    with pytest.raises(ValueError):
        seeds.collect(tmp_path, "tt")


def test_garbled_value_fails(tmp_path):
    write_sample(tmp_path, 1, (40.0, "nan"), (40.0, 40.0))
    with pytest.raises(ValueError):
        seeds.collect(tmp_path, "tt")


def test_command_fails_on_empty_folder(tmp_path, capsys):
    assert seeds.main([str(tmp_path)]) == 1
    assert "no sample" in capsys.readouterr().err
