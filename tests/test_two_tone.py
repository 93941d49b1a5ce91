import pytest

from test_raw import figures, post


def test_intercept_of_a_known_cubic(run_case):
    folder = run_case("two_tone_cubic.sp")
    assert figures(post("meas.two_tone", folder, "--tone-dbm", "-25"))["iip3_hg_dbm"] == pytest.approx(13.47, abs=0.05)


def test_expansion_gives_the_same_intercept(run_case):
    folder = run_case("two_tone_cubic.sp", ("- 0.3*v(x)*v(x)*v(x))\nbifn", "+ 0.3*v(x)*v(x)*v(x))\nbifn"),
                      ("0.6 - 0.5*(2*v(x) - 0.3", "0.6 - 0.5*(2*v(x) + 0.3"))
    assert figures(post("meas.two_tone", folder, "--tone-dbm", "-25"))["iip3_hg_dbm"] == pytest.approx(13.47, abs=0.05)


def test_a_missing_raw_file_fails(tmp_path):
    assert post("meas.two_tone", tmp_path, "--tone-dbm", "-25").returncode != 0
