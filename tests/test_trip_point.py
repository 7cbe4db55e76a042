"""Trip point of the comparator bench."""

import numpy as np
import pytest

from measure.trip_point import read_trials, trip_point


def sweep(threshold):
    offsets = np.arange(-16.0, 17.0, 1.0)
    return offsets, (offsets > threshold).astype(float)


def test_known_threshold():
    offsets, decisions = sweep(3.3)
    assert trip_point(offsets, decisions) == pytest.approx(3.5)


def test_sign_is_kept():
    offsets, decisions = sweep(-7.2)
    assert trip_point(offsets, decisions) == pytest.approx(-7.5)


def test_trial_order_does_not_matter():
    offsets, decisions = sweep(5.1)
    order = np.arange(len(offsets))[::-1]
    assert trip_point(offsets[order], decisions[order]) == pytest.approx(5.5)


def test_inverted_decisions_fail():
    offsets, decisions = sweep(2.0)
    with pytest.raises(ValueError):
        trip_point(offsets, 1 - decisions)


def test_threshold_outside_sweep_fails():
    offsets, decisions = sweep(40.0)
    with pytest.raises(ValueError):
        trip_point(offsets, decisions)


def test_two_flips_fail():
    offsets, decisions = sweep(0.0)
    decisions[3] = 1
    with pytest.raises(ValueError):
        trip_point(offsets, decisions)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_trials(tmp_path / "trials.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trials.txt"
    path.write_text("-1 0\n0 1 7\n1 1\n")
    with pytest.raises(ValueError):
        read_trials(path)


def test_file_round_trip(tmp_path):
    offsets, decisions = sweep(-0.4)
    path = tmp_path / "trials.txt"
    path.write_text("".join(f"{o:g} {d:g}\n" for o, d in zip(offsets, decisions)))
    assert trip_point(*read_trials(path)) == pytest.approx(-0.5)
