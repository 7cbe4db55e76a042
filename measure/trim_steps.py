"""Test-charge steps of the trim bench, read against the leakage ramp."""

import os

import numpy as np

from measure.rawfile import read_raw
from model.cinta import ELECTRON

TARGET_UV_E = 30.0
WINDOW = 10e-6
SETTLE_BAND = 0.003


def read_exposures(path):
    """Bench table: the test charge in coulombs, then name, time before the step, sample time and injection time."""
    charge, exposures = None, []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "test_charge" and len(fields) == 2:
                charge = float(fields[1])
            elif len(fields) == 4:
                before, sample, inject = (float(field) for field in fields[1:])
                if not before < inject < sample:
                    raise ValueError(f"{path}: injection outside its exposure in {line!r}")
                exposures.append((fields[0], before, sample, inject))
            else:
                raise ValueError(f"{path}: bad line {line!r}")
    if charge is None or charge <= 0:
        raise ValueError(f"{path}: no test charge")
    if not exposures:
        raise ValueError(f"{path}: no exposures")
    return charge, exposures


def value_at(time, volts, at):
    """Output at one instant, linear between simulated points."""
    if at < time[0] or at > time[-1]:
        raise ValueError(f"{at:g} s lies outside the transient")
    return float(np.interp(at, time, volts))


def leakage_ramp(time, volts, before, window=WINDOW):
    """Output level at the instant before the step and its slope over the window before that."""
    base = value_at(time, volts, before)
    return base, (base - value_at(time, volts, before - window)) / window


def read_step(time, volts, before, sample, window=WINDOW):
    """Step, its settling in % and the baseline ramp in V/s, all against the ramp before the step.

    Junction leakage at the hot corners ramps the output at a steady rate. The step is read
    against the baseline extrapolated along that ramp, and the settling figure is the change
    over the window before the sample once the same ramp is taken out.
    """
    if sample - window <= before:
        raise ValueError("settling window starts before the step")
    base, ramp = leakage_ramp(time, volts, before, window)
    step = value_at(time, volts, sample) - base - ramp * (sample - before)
    if step == 0:
        raise ValueError("no step at the output")
    drift = value_at(time, volts, sample) - value_at(time, volts, sample - window) - ramp * window
    return step, abs(drift / step) * 100, ramp


def settle_time(time, volts, before, inject, sample, band=SETTLE_BAND, window=WINDOW):
    """Time from the injection until the step stays within band of its value at the sample.

    The output is read against the same leakage ramp as in read_step, and the crossing out of
    the band is interpolated between simulated points.
    """
    base, ramp = leakage_ramp(time, volts, before, window)
    span = (time >= inject) & (time <= sample)
    instants = time[span]
    error = volts[span] - base - ramp * (instants - before)
    final = value_at(time, volts, sample) - base - ramp * (sample - before)
    if final == 0:
        raise ValueError("no step at the output")
    distance = np.abs(error - final) - band * abs(final)
    outside = np.flatnonzero(distance > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(instants):
        raise ValueError("the step is outside its band at the sample")
    fraction = distance[last] / (distance[last] - distance[last + 1])
    crossing = instants[last] + fraction * (instants[last + 1] - instants[last])
    return crossing - inject


def nearest_exposure(names):
    """Code of the one exposure named nearestN."""
    codes = [name[len("nearest"):] for name in names if name.startswith("nearest")]
    if len(codes) != 1 or not codes[0].isdigit():
        raise ValueError(f"expected one exposure named nearestN, found {names}")
    return int(codes[0])


def main(folder):
    charge, exposures = read_exposures(os.path.join(folder, "exposures.txt"))
    wave = read_raw(os.path.join(folder, "out.raw"))
    time = wave["time"].real
    volts = wave["v(out)"].real
    print(f"trim: {len(exposures)} steps against {charge * 1e15:.4g} fC, ramps from the {WINDOW * 1e6:g} us before each step")

    gains, settling, settle = {}, [], {}
    for name, before, sample, inject in exposures:
        step, settled, ramp = read_step(time, volts, before, sample)
        gains[name] = step * ELECTRON / charge * 1e6
        settling.append(settled)
        settle[name] = settle_time(time, volts, before, inject, sample)
        print(f"{name}_step_v = {step:.5g}")
        print(f"{name}_gain_uv_e = {gains[name]:.5g}")
        print(f"{name}_ramp_mv_ms = {ramp:.4g}")
        print(f"{name}_settling_pct = {settled:.4g}")
        print(f"{name}_settle_us = {settle[name] * 1e6:.4g}")
    print(f"settling_pct = {max(settling):.4g}")

    # settling of the step that a calibration trial sees
    code = nearest_exposure(list(settle))
    print(f"settle_code = {code}")
    print(f"settle_us = {settle[f'nearest{code}'] * 1e6:.4g}")

    # A step of the wrong sign is no trim range at all
    if "code31" in gains:
        up = (gains["code31"] / TARGET_UV_E - 1) * 100 if gains["code31"] > 0 else -100.0
        print(f"range_up_pct = {up:.5g}")
    if "code0" in gains:
        down = (1 - gains["code0"] / TARGET_UV_E) * 100 if gains["code0"] > 0 else -100.0
        print(f"range_down_pct = {down:.5g}")
    return code


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
