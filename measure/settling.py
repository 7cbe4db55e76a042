"""Step settling from a transient of the output."""

import os

import numpy as np

from measure.rawfile import read_raw

WINDOW = 10e-6


def read_exposures(path):
    """Exposure table written by a bench: name, time before the step and sample time in seconds."""
    exposures = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: bad exposure line {line!r}")
            exposures.append((fields[0], float(fields[1]), float(fields[2])))
    if not exposures:
        raise ValueError(f"{path}: no exposures")
    return exposures


def value_at(time, volts, at):
    """Output at one instant, linear between simulated points."""
    if at < time[0] or at > time[-1]:
        raise ValueError(f"{at:g} s lies outside the transient")
    return float(np.interp(at, time, volts))


def settling_pct(time, volts, before, sample, window=WINDOW):
    """Change over the window before the sample, in % of the step from before to the sample."""
    if sample - window <= before:
        raise ValueError("settling window starts before the step")
    step = value_at(time, volts, sample) - value_at(time, volts, before)
    if step == 0:
        raise ValueError("no step at the output")
    drift = value_at(time, volts, sample) - value_at(time, volts, sample - window)
    return abs(drift / step) * 100


def baseline_drift_pct(time, volts, before, sample, window=WINDOW):
    """Change over the window before the step's start, in % of the step."""
    step = value_at(time, volts, sample) - value_at(time, volts, before)
    if step == 0:
        raise ValueError("no step at the output")
    drift = value_at(time, volts, before) - value_at(time, volts, before - window)
    return abs(drift / step) * 100


def main(folder):
    exposures = read_exposures(os.path.join(folder, "exposures.txt"))
    wave = read_raw(os.path.join(folder, "out.raw"))
    time = wave["time"].real
    volts = wave["v(out)"].real
    print(f"settling: {len(exposures)} steps, change over the last {WINDOW * 1e6:g} us before each step and each sample")

    figures = []
    for name, before, sample in exposures:
        step = settling_pct(time, volts, before, sample)
        baseline = baseline_drift_pct(time, volts, before, sample)
        print(f"{name}_settling_pct = {step:.4g}")
        print(f"{name}_baseline_pct = {baseline:.4g}")
        figures += [step, baseline]
    print(f"settling_pct = {max(figures):.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
