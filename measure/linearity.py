"""Linear swing and INL of photocurrent ramps."""

import os

import numpy as np

from measure.rawfile import read_raw

INL_LIMIT_PCT = 1.0
INL_SPAN_V = 0.8
SPAN_STEP_V = 0.005


def inl_pct(charge, volts, span):
    """Best-fit INL over the first `span` volts above the ramp's start, in % of the span."""
    inside = volts <= volts[0] + span
    if volts.max() < volts[0] + span:
        raise ValueError(f"the output never rises {span} V above its start")
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few points inside the span")
    slope, offset = np.polyfit(charge[inside], volts[inside], 1)
    if slope <= 0:
        raise ValueError("the output falls as charge builds up")
    residual = volts[inside] - (slope * charge[inside] + offset)
    return float(np.max(np.abs(residual)) / span * 100)


def linear_swing(charge, volts, limit_pct=INL_LIMIT_PCT, step=SPAN_STEP_V):
    """Largest span from the start whose best-fit INL stays within limit_pct of that span."""
    best = 0.0
    span = 20 * step
    while volts[0] + span <= volts.max():
        if inl_pct(charge, volts, span) <= limit_pct:
            best = span
        span += step
    return best


def ramp(time, volts, start, stop, current):
    """Charge and output over one ramp window."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ValueError("ramp window holds too few points")
    return current * (time[window] - start), volts[window]


def read_ramps(path):
    """Ramp table written by the bench: name, start s, stop s, current A."""
    ramps = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}: bad ramp line {line!r}")
            ramps[fields[0]] = tuple(float(field) for field in fields[1:])
    if not ramps:
        raise ValueError(f"{path}: no ramps")
    return ramps


def main(folder):
    trace = read_raw(os.path.join(folder, "linearity.raw"))
    time = trace["time"].real
    out = trace["v(out)"].real

    for name, (start, stop, current) in read_ramps(os.path.join(folder, "ramps.txt")).items():
        charge, volts = ramp(time, out, start, stop, current)
        print(f"linearity: {name} ramp of {current * 1e12:g} pA from {volts[0]:.3f} V")
        print(f"{name}_swing_v = {linear_swing(charge, volts):.4g}")
        print(f"{name}_inl_pct = {inl_pct(charge, volts, INL_SPAN_V):.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
