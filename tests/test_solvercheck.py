# ----------------------------------------------------------------
# test_solvercheck.py  known answers for the solver comparison
# ----------------------------------------------------------------

import pytest

from duira import solvercheck
from duira.wrdata import MeasurementError


def post_log(fs, settle, charge):
    return f"fs_ua = {fs[0]}\nfs_ua = {fs[1]}\nsettle_lsb = {settle}\ncharge_pct = {charge}\nlsb_ua = 1.36\n"


def test_differences_in_their_units(tmp_path):
    bench = tmp_path / "bench.log"
    reference = tmp_path / "reference.log"
    bench.write_text(post_log((85.0085, 85.7), 0.036, -0.070))
    reference.write_text(post_log((85.0, 85.7), 0.030, -0.075))
    result = solvercheck.differences(solvercheck.figures(bench), solvercheck.figures(reference))
    assert result["fs_ua"] == pytest.approx(0.01)
    assert result["settle_lsb"] == pytest.approx(0.006)
    assert result["charge_pct"] == pytest.approx(0.005)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("fs_ua = 85.0\nsettle_lsb = 0.03\n")
    with pytest.raises(MeasurementError):
        solvercheck.figures(path)


def test_unequal_counts_fail(tmp_path):
    bench = tmp_path / "bench.log"
    reference = tmp_path / "reference.log"
    bench.write_text("fs_ua = 85.0\nsettle_lsb = 0.03\ncharge_pct = 0.1\n")
    reference.write_text(post_log((85.0, 85.7), 0.03, 0.1))
    with pytest.raises(MeasurementError):
        solvercheck.differences(solvercheck.figures(bench), solvercheck.figures(reference))
