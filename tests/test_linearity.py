"""Swing and INL of the linearity bench."""

import numpy as np
import pytest

from measure.linearity import inl_pct, linear_swing, ramp, read_ramps


def straight(gain=30.0, top=1.5):
    charge = np.linspace(0.0, 1.0, 4001)
    return charge, np.minimum(0.45 + gain * charge, top)


def test_straight_line_has_no_inl():
    charge, volts = straight()
    assert inl_pct(charge, volts, 0.8) == pytest.approx(0.0, abs=1e-9)


def test_parabola_matches_closed_form():
    # Least squares of x^2 on [0, 1] leaves 1/6 at the ends.
    charge = np.linspace(0.0, 1.0, 20001)
    curvature = 0.05
    volts = 0.45 + 0.8 * charge + curvature * charge**2
    span = volts[-1] - volts[0]
    assert inl_pct(charge, volts, span) == pytest.approx(curvature / 6 / span * 100, rel=1e-3)


def test_swing_stops_at_the_rail():
    charge, volts = straight(top=1.45)
    swing = linear_swing(charge, volts)
    assert 0.9 < swing <= 1.0


def test_compressed_top_cuts_the_swing():
    charge = np.linspace(0.0, 0.05, 5001)
    linear = 0.45 + 30.0 * charge
    volts = np.where(linear < 1.0, linear, 1.0 + 0.2 * (linear - 1.0))
    assert linear_swing(charge, volts) < 0.62


def test_falling_output_fails():
    charge, volts = straight()
    with pytest.raises(ValueError):
        inl_pct(charge, 1.9 - volts, 0.8)


def test_short_excursion_fails():
    charge, volts = straight(top=1.0)
    with pytest.raises(ValueError):
        inl_pct(charge, volts, 0.8)


def test_ramp_window_and_charge():
    time = np.linspace(0.0, 2e-3, 2001)
    volts = np.where(time < 1e-3, 0.45, 0.45 + (time - 1e-3) * 800)
    charge, window = ramp(time, volts, 1e-3, 2e-3, 5e-12)
    assert charge[0] == pytest.approx(0.0)
    assert charge[-1] == pytest.approx(5e-15)
    assert window[-1] == pytest.approx(1.25)


def test_garbled_ramp_table_fails(tmp_path):
    path = tmp_path / "ramps.txt"
    path.write_text("hg 1e-4 2e-3\n")
    with pytest.raises(ValueError):
        read_ramps(path)


def test_missing_ramp_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ramps(tmp_path / "ramps.txt")
