# ----------------------------------------------------------------
# test_spread.py  known answers for the charge spread summary
# ----------------------------------------------------------------

import pytest

from duira import spread
from duira.wrdata import MeasurementError


def write_samples(folder, values, corner="tt"):
    for index, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir()
        (sample / "post.log").write_text(f"settle_lsb = 0.01\ncharge_pct = {value}\nlsb_ua = 1.52\n")


def test_known_sigma(tmp_path):
    # mean 0, squares 2 + 2 over n - 1 = 3 gives a sigma of sqrt(4/3)
    write_samples(tmp_path, [1.0, -1.0, 1.0, -1.0])
    result = spread.summary(spread.sample_values(tmp_path, "tt"))
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx((4 / 3) ** 0.5)


@pytest.mark.parametrize("values, worst", [([0.2, -0.9, 0.5], -0.9), ([-0.2, 0.9, -0.5], 0.9)])
def test_worst_keeps_its_sign_in_both_orders(tmp_path, values, worst):
    write_samples(tmp_path, values)
    assert spread.summary(spread.sample_values(tmp_path, "tt"))["worst"] == worst


def test_other_corner_is_not_read(tmp_path):
    write_samples(tmp_path, [0.1, 0.2], corner="slow")
    with pytest.raises(MeasurementError):
        spread.sample_values(tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [0.1, 0.2])
    (tmp_path / "tt_sample_2" / "post.log").write_text("settle_lsb = 0.01\n")
    with pytest.raises(MeasurementError):
        spread.sample_values(tmp_path, "tt")


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasurementError):
        spread.summary([0.3])
