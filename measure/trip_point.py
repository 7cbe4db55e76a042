"""Comparator trip point from a series of decisions."""

import os

import numpy as np


def read_trials(path):
    """Trial table written by the bench: step offset in mV and decision 0 or 1, one trial a row."""
    offsets, decisions = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}: bad trial line {line!r}")
            offsets.append(float(fields[0]))
            decisions.append(float(fields[1]))
    if len(offsets) < 3:
        raise ValueError(f"{path}: too few trials")
    return np.array(offsets), np.array(decisions)


def trip_point(offsets, decisions):
    """Offset at which the decision turns from 0 to 1, midway between the trials around it."""
    order = np.argsort(offsets)
    offsets = offsets[order]
    decisions = decisions[order]
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("trip point lies outside the swept offsets")
    flips = np.flatnonzero(np.diff(decisions) != 0)
    if len(flips) != 1:
        raise ValueError(f"decisions change {len(flips)} times, not once")
    index = flips[0]
    return float((offsets[index] + offsets[index + 1]) / 2)


def main(folder):
    offsets, decisions = read_trials(os.path.join(folder, "trials.txt"))
    print(f"comparator: {len(offsets)} trials from {offsets.min():g} to {offsets.max():g} mV")
    print(f"offset_mv = {trip_point(offsets, decisions):.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
