"""Worst-of figures."""

import pytest

from measure.worst import read_figures, worst_deviation


def test_worst_in_either_order():
    assert worst_deviation([31.0, 29.5], target=30.0, percent=True) == pytest.approx(100 / 30)
    assert worst_deviation([29.5, 31.0], target=30.0, percent=True) == pytest.approx(100 / 30)


def test_worst_magnitude_keeps_a_negative_side():
    assert worst_deviation([-4.0, 3.0]) == pytest.approx(4.0)
    assert worst_deviation([3.0, -4.0]) == pytest.approx(4.0)


def test_no_values_fail():
    with pytest.raises(ValueError):
        worst_deviation([])


def test_log_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("lg_pm_deg = 6.100000e+01\nnoise = junk\nhg_pm_deg   =  -5.5e+01 extra\n")
    assert read_figures(path) == {"lg_pm_deg": 61.0, "hg_pm_deg": -55.0}


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "run.log")
