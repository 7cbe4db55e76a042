"""Datasheet curves from the record runs"""

import argparse
import glob
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.linearity import INL_SPAN_V, ramp, read_ramps
from measure.noise_cds import CDS_INTERVAL, cds_weight, read_spectrum
from measure.rawfile import read_raw
from measure.trim_steps import ELECTRON, read_exposures, read_step
from model.cinta import CODES, load_corners

SIZE = (6, 3.2)


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {path}")


def transfer(folder, out, source):
    """Output against charge and its best-fit INL over the 0.8 V span, both gains."""
    trace = read_raw(os.path.join(folder, "linearity.raw"))
    time, volts = trace["time"].real, trace["v(out)"].real
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=False)
    for name, (start, stop, current) in read_ramps(os.path.join(folder, "ramps.txt")).items():
        charge, output = ramp(time, volts, start, stop, current)
        electrons = charge / ELECTRON
        label = "high gain" if name == "hg" else "low gain"
        upper.plot(electrons / 1e3, output, label=label)

        # fit over the specified span from the ramp's start
        inside = output <= output[0] + INL_SPAN_V
        slope, offset = np.polyfit(electrons[inside], output[inside], 1)
        residual = (output[inside] - (slope * electrons[inside] + offset)) / INL_SPAN_V * 100
        lower.plot(output[inside] - output[0], residual, label=f"{label}, {slope * 1e6:.2f} uV/e-")
    upper.set_xscale("log")
    upper.set_xlim(0.1, None)
    upper.set_xlabel("charge (ke-)")
    upper.set_ylabel("out (V)")
    upper.set_title(f"Transfer at tt ({source})")
    upper.legend(fontsize=8)
    lower.set_xlabel("output above the reset level (V)")
    lower.set_ylabel("INL (% of 0.8 V)")
    lower.legend(fontsize=8)
    save(figure, out, "transfer_inl.png")


def spectrum(folder, out, source):
    """Output noise density at the column and its CDS-weighted part, in electrons."""
    _, frequency, total, flicker, volts_per_electron = read_spectrum(folder)
    weighted = total * np.sqrt(cds_weight(frequency, CDS_INTERVAL))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, total / volts_per_electron, label="output, total")
    axes.loglog(frequency, flicker / volts_per_electron, label="output, flicker part", linewidth=0.8)
    axes.loglog(frequency, weighted / volts_per_electron, label="after CDS weighting (1 ms)", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (e- rms / sqrt(Hz))")
    axes.set_title(f"High-gain noise at ss_hot ({source})", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, out, "noise_spectrum.png")


def trim_law(exposure_folders, corners, out, source):
    """Gain against trim code: the model at tt and the transistor exposures."""
    channel = corners["tt"].channel
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(list(CODES), channel.trim_law(), "-", label="model, tt")
    codes, gains = [], []
    for folder in exposure_folders:
        match = re.search(r"_code_(\d+)", folder)
        if not match:
            raise ValueError(f"{folder}: no code in the run's name")
        charge, exposures = read_exposures(os.path.join(folder, "exposures.txt"))
        trace = read_raw(os.path.join(folder, "out.raw"))
        step, _, _ = read_step(trace["time"].real, trace["v(out)"].real, *exposures[0][1:])
        codes.append(int(match.group(1)))
        gains.append(step * ELECTRON / charge * 1e6)
    axes.plot(codes, gains, "o", markersize=3, label=f"transistors, tt ({source})")
    axes.axhline(30.0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain against the test charge (uV/e-)")
    axes.set_title("High-gain trim law")
    axes.legend(fontsize=8)
    save(figure, out, "trim_law.png")
    return dict(zip(codes, gains))


def calibration(folder, out, source):
    """Supply ramp, the five trials and the latched code."""
    trace = read_raw(os.path.join(folder, "channel.raw"))
    time = trace["time"].real * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    upper.plot(time, trace["v(out)"].real, linewidth=0.6, label="out")
    upper.plot(time, trace["v(cal_done)"].real, linewidth=0.8, label="cal_done")
    upper.set_ylabel("V")
    upper.set_title(f"Power-up calibration at tt ({source})")
    upper.legend(fontsize=8, loc="upper left")
    code = sum(2**bit * (trace[f"v(trim{bit})"].real > 0.9) for bit in range(5))
    lower.step(time, code, where="post")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (us)")
    save(figure, out, "calibration.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the record runs (build/records)")
    parser.add_argument("--corners", required=True, help="block-run parameters of the model")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    def one(pattern):
        found = sorted(glob.glob(os.path.join(args.runs, pattern)))
        if len(found) != 1:
            raise SystemExit(f"curves: expected one run for {pattern}, found {len(found)}")
        return found[0]

    corners = load_corners(args.corners)
    transfer(one("linearity/spec/linearity/tt"), args.out, "extracted layout")
    spectrum(one("noise/spec/noise/ss_hot"), args.out, "extracted layout, .noise estimate")
    exposures = glob.glob(os.path.join(args.runs, "exposure/spec/exposure/tt_code_*"))
    if len(exposures) != len(CODES):
        raise SystemExit(f"curves: expected {len(CODES)} exposure runs, found {len(exposures)}")
    trim_law(exposures, corners, args.out, "extracted layout")
    calibration(one("channel/spec/channel/tt"), args.out, "extracted layout")


if __name__ == "__main__":
    main()
