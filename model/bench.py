"""Channel model bench."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.parasitics import between, on_net, read_capacitors
from measure.rawfile import read_raw
from measure.trim_steps import read_exposures, read_step
from model.cinta import BIT_PAIRS, BOLTZMANN, C2_FIXED_UNITS, ELECTRON, channel_from

CODE = 16
LAW_CODES = (0, 31)
RESET_LEVEL = 0.45
STEP_LEVELS = (0.45, 0.65, 0.85, 1.05)
GAIN_FREQUENCY = 0.1
CAPACITANCE_FREQUENCY = 10e3
NOISE_BAND = (100.0, 1e6)
NOISE_POINTS = 10
LEVEL_TOLERANCE = 5e-3
BIT_CODES = (1, 2, 4, 8, 16)
PAIR_CODES = tuple(1 << low | 1 << high for low, high in BIT_PAIRS)
# The schematic has no capacitor from in to out, and its AC transcapacitance there is a few
# zF of either sign, so a coupling that small reads as none.
NEGLIGIBLE_COUPLING = 1e-18
HOLD = 5e12
WAIT = 60e-6
EXPOSURE = 130e-6
ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|no such command|unable to open|undefined parameter", re.I)


def harmonic_mean(values):
    """Harmonic mean of positive values, the gain that sets the mean error across a step."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"harmonic mean needs positive values, got {values.tolist()}")
    return float(values.size / np.sum(1.0 / values))


def positive_capacitance(admittance, frequency):
    """Capacitance in F from a complex admittance in S at one frequency."""
    farads = float(np.imag(admittance)) / (2 * math.pi * frequency)
    if not math.isfinite(farads) or farads <= 0:
        raise ValueError(f"capacitance {farads:g} F is not positive")
    return farads


def driven_capacitance(current, volts, frequency):
    """Capacitance at a node from the current i(V) of the voltage source that drives it."""
    # ngspice gives a source's current from its + node through the source, so the current
    # into the circuit is -i(V).
    return positive_capacitance(-current / volts, frequency)


def held_capacitance(current, volts, frequency):
    """Transcapacitance into a node held by a voltage source, from that source's current and the drive."""
    return positive_capacitance(current / volts, frequency)


def coupling_capacitance(current, volts, frequency):
    """Transcapacitance into a held node that may be nil, as held_capacitance otherwise."""
    farads = float(np.imag(current / volts)) / (2 * math.pi * frequency)
    if math.isfinite(farads) and abs(farads) < NEGLIGIBLE_COUPLING:
        return 0.0
    return held_capacitance(current, volts, frequency)


def loaded_capacitance(volts, current, frequency):
    """Capacitance at a node that an AC current source drives, from its voltage."""
    return positive_capacitance(current / volts, frequency)


def fit_flicker(frequency, density):
    """White level in V^2/Hz and flicker coefficient K in V^2 of S(f) = S_white + K/f.

    Each point is weighted by its own level, so the white floor and the 1/f slope count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 4 or frequency.size != power.size:
        raise ValueError("noise fit needs at least four points of frequency and density")
    if not np.all(np.isfinite(power)) or np.any(power <= 0) or np.any(frequency <= 0):
        raise ValueError("noise density must be positive and finite")
    basis = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white <= 0 or flicker <= 0:
        raise ValueError(f"noise does not fit a white floor and a 1/f part (S_white {white:g}, K {flicker:g})")
    return float(white), float(flicker)


def thermal_excess(white, gm, temp_c):
    """Excess factor xi of S_white = 4kT xi / gm."""
    if gm <= 0 or white <= 0:
        raise ValueError("excess factor needs a positive gm and white level")
    return white * gm / (4 * BOLTZMANN * (temp_c + 273.15))


def agreement_pct(model, transistor):
    """Model against transistor in % of the transistor figure, both of one sign."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or model <= 0 or transistor <= 0:
        raise ValueError(f"gains must be positive: model {model:g}, transistor {transistor:g}")
    return 100 * abs(model - transistor) / transistor


def worst_level_error(levels, outputs):
    """Largest distance in V between each held output and its level."""
    if len(levels) != len(outputs) or not len(levels):
        raise ValueError("one output is needed for each level")
    errors = [abs(float(output) - level) for level, output in zip(levels, outputs)]
    if not all(math.isfinite(error) for error in errors):
        raise ValueError("an output is not a number")
    return max(errors)


def divider_groups(x_total, x_in, x_out, unit):
    """Model capacitances of the divider from x driven at code 0, at each lone bit and each pair.

    Each argument but the unit maps a code to the capacitance at x, from x to in, or from x to
    out, with in and out held. Cf and C1 are the transcapacitances at code 0, wiring included.
    A trim bit adds its units and plate wiring at x, and the coupling of its plate to in and to
    out adds to Cf and C1. Two set bits add at x what their lone runs add less the coupling
    between their plates, which loads x while one plate is held at vref and drops out when both
    follow x. Cx is what stays at code 0 beyond Cf, C1 and the fixed units.
    """
    needed = [0, *BIT_CODES, *PAIR_CODES]
    for name, values in (("at x", x_total), ("from x to in", x_in), ("from x to out", x_out)):
        missing = [code for code in needed if code not in values]
        if missing:
            raise ValueError(f"no capacitance {name} for code {', '.join(map(str, missing))}")
    if min(unit, *x_total.values(), *x_in.values(), *x_out.values()) <= 0:
        raise ValueError("divider capacitances must be positive")
    groups = {"cf": x_in[0], "c1": x_out[0], "c2_fixed": C2_FIXED_UNITS * unit}
    for bit, code in enumerate(BIT_CODES):
        added = x_total[code] - x_total[0]
        if added <= 0:
            raise ValueError(f"trim bit {bit} adds {added:g} F at x")
        groups[f"c2_bit{bit}"] = added
    for bit, code in enumerate(BIT_CODES):
        groups[f"cf_bit{bit}"] = x_in[code] - x_in[0]
    for bit, code in enumerate(BIT_CODES):
        groups[f"c1_bit{bit}"] = x_out[code] - x_out[0]
    for (low, high), code in zip(BIT_PAIRS, PAIR_CODES):
        groups[f"c2_pair{low}{high}"] = x_total[code] - x_total[1 << low] - x_total[1 << high] + x_total[0]
    groups["cx"] = x_total[0] - x_in[0] - x_out[0] - groups["c2_fixed"]
    if groups["cx"] < 0:
        raise ValueError(f"Cx {groups['cx']:g} F is negative")
    return groups


def pair_residual(values):
    """Largest term that pairs of bits add to a transcapacitance beyond their lone sums, in F."""
    return max(abs(values[1 << low | 1 << high] - values[1 << low] - values[1 << high] + values[0])
               for low, high in BIT_PAIRS)


def read_vectors(path, names):
    """The named vectors of an ngspice ASCII raw file, each present and finite."""
    vectors = read_raw(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise ValueError(f"{path}: {name} is not finite")
    return {name: vectors[name] for name in names}


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def netlist_subcircuit(path, name):
    """One subcircuit of a netlist, .subckt to .ends, and whether Magic extracted it."""
    lines = Path(path).read_text().splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            break
    else:
        raise ValueError(f"{path}: no subcircuit {name}")
    extracted = start > 0 and "extracted by Magic" in lines[start - 1]
    for stop in range(start, len(lines)):
        if lines[stop].split()[:1] == [".ends"]:
            return "\n".join(lines[start : stop + 1]) + "\n", extracted
    raise ValueError(f"{path}: {name} has no .ends")


def trim_sources(code, suffix=""):
    """Ideal trim levels for a block run."""
    return [f"Vtrim{bit}{suffix} trim{bit}{suffix} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(4, -1, -1)]


def servo(name, out, inn, level, ac):
    """Hold an open-loop output at a level through a pole near 1e-10 Hz, with the AC source into inn."""
    return [
        f"Rfilt_{name} {out} filt_{name} 1e12 noisy=0",
        f"Cfilt_{name} filt_{name} 0 1m",
        f"Bservo_{name} fb_{name} 0 v=v(filt_{name})-{level}+{RESET_LEVEL}",
        f"Vac_{name} {inn} fb_{name} dc 0 ac {ac}",
    ]


class Run:
    """One corner of the bench: its folder, header, netlist and conditions."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"model: run under signoff, which sets SIGNOFF_* ({error})")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise SystemExit(f"model: {path} is missing")

    def includes(self, *libraries):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        return lines + [f".include {LIBRARY / library}" for library in libraries]

    def simulate(self, name, lines, outputs):
        """Write a deck, run it in batch on one thread and return its log; fail on any error."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck.write_text("\n".join(lines) + "\n")
        started = time.monotonic()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        errors = log_errors(text)
        if done.returncode != 0 or errors:
            detail = "; ".join(errors[:3]) or f"exit {done.returncode}"
            raise SystemExit(f"model: {name} failed ({detail}), see {log}")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise SystemExit(f"model: {name} wrote no {', '.join(missing)}, see {log}")
        print(f"model: {name} run took {time.monotonic() - started:.1f} s", flush=True)
        return text


def ota_figures(run):
    """Open-loop gain across the step, gm, input capacitance and input noise of the extracted OTA."""
    copies = len(STEP_LEVELS)
    short = copies + 1
    lines = ["CINTA model bench: extracted OTA held open loop at the corner", *run.includes(), ""]
    lines += ["Vsup vdd 0 {vdd}", f"Vinp inp 0 {RESET_LEVEL}", "Xbias vdd 0 nbias bias_ok cinta_bias", ""]

    # Each copy holds its output at one level of the high-gain step
    for index, level in enumerate(STEP_LEVELS, 1):
        lines += [f"Xota{index} vdd 0 inp inn{index} out{index} nbias cinta_ota"]
        lines += servo(str(index), f"out{index}", f"inn{index}", level, 1)

    # measure gm into an AC short at the reset level
    lines += [f"Xota{short} vdd 0 inp inn{short} out{short} nbias cinta_ota"]
    lines += servo(str(short), f"out{short}", f"inn{short}", RESET_LEVEL, 1)
    lines += [f"Cshort out{short} sense 1", "Vsense sense 0 0", ""]

    outputs = " ".join(f"v(out{index})" for index in range(1, short + 1))
    inputs = " ".join(f"v(inn{index})" for index in range(1, short + 1))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"write ota_op.raw {outputs}",
        f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
        f"write ota_gain.raw {outputs} {inputs} i(vsense)",
        f"ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}",
        f"write ota_cin.raw v(inn{short}) i(vac_{short})",
        ".endc",
        ".end",
    ]
    run.simulate("ota", lines, ["ota_op.raw", "ota_gain.raw", "ota_cin.raw"])

    # Noise has a deck of its own with one copy, because .noise sums every device in the deck
    lines = ["CINTA model bench: input noise of the extracted OTA at the reset level", *run.includes(), ""]
    lines += ["Vsup vdd 0 {vdd}", f"Vinp inp 0 {RESET_LEVEL}", "Xbias vdd 0 nbias bias_ok cinta_bias"]
    lines += ["Xota vdd 0 inp inn out nbias cinta_ota", *servo("noise", "out", "inn", RESET_LEVEL, 1), ""]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(out) vac_noise dec {NOISE_POINTS} {NOISE_BAND[0]} {NOISE_BAND[1]}",
        "setplot previous",
        "write ota_noise.raw inoise_spectrum",
        ".endc",
        ".end",
    ]
    run.simulate("ota_noise", lines, ["ota_noise.raw"])

    # check the held levels
    held = read_vectors(run.folder / "ota_op.raw", [f"v(out{index})" for index in range(1, short + 1)])
    levels = (*STEP_LEVELS, RESET_LEVEL)
    error = worst_level_error(levels, [held[f"v(out{index})"][0] for index in range(1, short + 1)])
    if error > LEVEL_TOLERANCE:
        raise SystemExit(f"model: an OTA output sits {error * 1e3:.1f} mV from its level")

    # read the gain at each level and gm
    names = [f"v(out{index})" for index in range(1, short + 1)] + [f"v(inn{index})" for index in range(1, short + 1)]
    gain = read_vectors(run.folder / "ota_gain.raw", names + ["i(vsense)"])
    gains = [abs(gain[f"v(out{index})"][0] / gain[f"v(inn{index})"][0]) for index in range(1, copies + 1)]
    gm = abs(gain["i(vsense)"][0] / gain[f"v(inn{short})"][0])

    # read the input capacitance with the output shorted
    cin = read_vectors(run.folder / "ota_cin.raw", [f"v(inn{short})", f"i(vac_{short})"])
    cin = driven_capacitance(cin[f"i(vac_{short})"][0], cin[f"v(inn{short})"][0], CAPACITANCE_FREQUENCY)

    # fit the input-referred noise
    noise = read_vectors(run.folder / "ota_noise.raw", ["frequency", "inoise_spectrum"])
    white, flicker = fit_flicker(noise["frequency"].real, np.abs(noise["inoise_spectrum"]))
    return {
        "gains": gains,
        "a_dc": harmonic_mean(gains),
        "gm": gm,
        "cin": cin,
        "white": white,
        "xi": thermal_excess(white, gm, run.temp),
        "flicker": flicker,
    }


def divider_figures(run, code=CODE):
    """Unit, groups, Cf_eff and C_io of the extracted divider in high gain."""
    frequency = CAPACITANCE_FREQUENCY
    lines = ["CINTA model bench: extracted divider in high gain", *run.includes(), ""]
    lines += ["Vsup vdd 0 {vdd}", f"Vvref vref 0 {RESET_LEVEL}", "Vrst rst 0 0", "Vgsw gsw 0 0", ""]

    # Cf_eff drives out with x free at the bench code, C_io drives in with x and out held, and
    # one copy for code 0, each lone bit and each pair of bits drives x with in and out held.
    x_codes = (0, *BIT_CODES, *PAIR_CODES)
    copies = {"cf": (code, "out"), "io": (code, "in")}
    copies.update({f"x{x_code}": (x_code, "x") for x_code in x_codes})
    for name, (copy_code, driven) in copies.items():
        trims = " ".join(f"trim{bit}_{name}" for bit in range(4, -1, -1))
        lines += [f"Xdivider_{name} vdd 0 vref in_{name} x_{name} out_{name} rst gsw {trims} cinta_divider"]
        lines += trim_sources(copy_code, f"_{name}")
        for node in ("in", "x", "out"):
            if name == "cf" and node == "x":
                lines += [f"Lhold_{name} out_{name} x_{name} {HOLD}"]
                continue
            ac = " ac 1" if node == driven else ""
            lines += [f"V{node}_{name} {node}_{name} 0 dc {RESET_LEVEL}{ac}"]
    lines += ["", "* lone unit", f"Vlone lone 0 dc {RESET_LEVEL} ac 1", "Xlone lone 0 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89", ""]

    vectors = ["v(out_cf)", "i(vin_cf)", "v(in_io)", "i(vout_io)", "v(lone)", "i(vlone)"]
    for x_code in x_codes:
        vectors += [f"v(x_x{x_code})", f"i(vx_x{x_code})", f"i(vin_x{x_code})", f"i(vout_x{x_code})"]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"ac lin 1 {frequency} {frequency}",
        f"write divider.raw {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    run.simulate("divider", lines, ["divider.raw"])
    ac = {name: values[0] for name, values in read_vectors(run.folder / "divider.raw", vectors).items()}

    # The model takes the lone unit for Cinj, the very instance that Cinj is.
    unit = driven_capacitance(ac["i(vlone)"], ac["v(lone)"], frequency)
    x_total = {x_code: driven_capacitance(ac[f"i(vx_x{x_code})"], ac[f"v(x_x{x_code})"], frequency)
               for x_code in x_codes}
    x_in = {x_code: held_capacitance(ac[f"i(vin_x{x_code})"], ac[f"v(x_x{x_code})"], frequency)
            for x_code in x_codes}
    x_out = {x_code: held_capacitance(ac[f"i(vout_x{x_code})"], ac[f"v(x_x{x_code})"], frequency)
             for x_code in x_codes}
    figures = {
        "unit": unit,
        "groups": divider_groups(x_total, x_in, x_out, unit),
        "pair_in_out": max(pair_residual(x_in), pair_residual(x_out)),
        "cf_eff": held_capacitance(ac["i(vin_cf)"], ac["v(out_cf)"], frequency),
        "cio": coupling_capacitance(ac["i(vout_io)"], ac["v(in_io)"], frequency),
    }

    # read Cx and C_io of the extracted wiring alone
    text, extracted = netlist_subcircuit(run.netlist, "cinta_divider")
    if extracted:
        path = run.folder / "divider_extracted.spice"
        path.write_text(text)
        capacitors, nets = read_capacitors(path)
        if not {"x", "in", "out"} <= nets:
            raise SystemExit(f"model: the extracted divider in {run.netlist} lacks x, in or out")
        figures["cx_netlist"] = on_net(capacitors, "x")
        figures["cio_netlist"] = between(capacitors, "in", "out")
    else:
        print("model: the divider is on its schematic, so the netlist gives no Cx or C_io", flush=True)
    return figures


def channel_figures(run, code=CODE):
    """Capacitance at in with out held, and at out with in held in high and in low gain."""
    frequency = CAPACITANCE_FREQUENCY
    lines = [f"CINTA model bench: channel capacitances at code {code}"]
    lines += [*run.includes("photodiode.spice", "column.spice", "levels.spice"), ""]
    lines += ["Vsup vdd 0 {vdd}", "Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels", "Xbias vdd 0 nbias bias_ok cinta_bias"]
    lines += ["Vrst rst 0 0", *trim_sources(code), "Vinj inj 0 0", "Vcaz caz 0 {vdd}", "Vcclk cclk 0 0", "Vsamp samp 0 {vdd}", ""]
    ports = "trim4 trim3 trim2 trim1 trim0 cinta_divider"

    # The servo holds each OTA's output at the reset level. In the first copy in is driven and
    # out is shorted, in the others in is held and a current drives out, in high gain and with
    # gsw closed in low gain.
    for name, ac, gsw in (("t", 1, "0"), ("l", 0, "0"), ("g", 0, "{vdd}")):
        lines += [
            f"Vgsw_{name} gsw_{name} 0 {gsw}",
            f"Xota_{name} vdd 0 vref in_{name} out_{name} nbias cinta_ota",
            f"Xdivider_{name} vdd 0 vref in_{name} x_{name} out_{name} rst gsw_{name} {ports}",
            f"Xinjector_{name} vdd 0 in_{name} inj inj_lo inj_hi cinta_injector",
            f"Xpd_{name} in_{name} 0 photodiode",
            f"Lhold_{name} out_{name} x_{name} {HOLD}",
            *servo(name, f"out_{name}", f"in_{name}", RESET_LEVEL, ac),
        ]
    lines += ["Cshort out_t 0 1"]
    for name in ("l", "g"):
        lines += [f"Xcomparator_{name} vdd 0 out_{name} ref_lo ref_hi vcm caz inj cclk cmp_{name} cinta_comparator"]
        lines += [f"Xcol_{name} vdd 0 out_{name} samp col_{name} column", f"Iload_{name} 0 out_{name} dc 0 ac 1"]
    lines += [""]

    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "write channel_op.raw v(out_t) v(out_l) v(out_g)",
        f"ac lin 1 {frequency} {frequency}",
        "write channel.raw v(in_t) i(vac_t) v(out_l) v(out_g)",
        ".endc",
        ".end",
    ]
    run.simulate("channel", lines, ["channel_op.raw", "channel.raw"])

    # check the held levels
    outputs = ["v(out_t)", "v(out_l)", "v(out_g)"]
    held = read_vectors(run.folder / "channel_op.raw", outputs)
    error = worst_level_error((RESET_LEVEL,) * len(outputs), [held[output][0] for output in outputs])
    if error > LEVEL_TOLERANCE:
        raise SystemExit(f"model: a channel output sits {error * 1e3:.1f} mV from the reset level")

    # read the capacitances
    vectors = ["v(in_t)", "i(vac_t)", "v(out_l)", "v(out_g)"]
    ac = {name: values[0] for name, values in read_vectors(run.folder / "channel.raw", vectors).items()}
    return {
        "ctot": driven_capacitance(ac["i(vac_t)"], ac["v(in_t)"], frequency),
        "cl": loaded_capacitance(ac["v(out_l)"], 1.0, frequency),
        "cl_low": loaded_capacitance(ac["v(out_g)"], 1.0, frequency),
    }


def transistor_figures(run, code=CODE):
    """High-gain gain against the test charge from one exposure of the whole channel."""
    release = 64e-6
    inject = release + WAIT
    before = inject - 0.5e-6
    sample = inject + EXPOSURE - 0.5e-6
    stop = inject + EXPOSURE + 2e-6
    name = f"code{code}"
    lines = [f"CINTA model bench: one high-gain test-charge exposure at code {code}"]
    lines += [*run.includes("photodiode.spice", "column.spice", "levels.spice", "trim_code.spice"), ""]
    lines += [
        "Vsup vdd 0 pwl(0 0 10u {vdd})",
        "Vgnd vss 0 0",
        "Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels",
        f"Xcode trim4 trim3 trim2 trim1 trim0 trim_code code={code}",
        "",
        "* the six blocks as cinta_core connects them, trial load off",
        "Xota vdd vss vref in out nbias cinta_ota",
        "Xdivider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider",
        "Xinjector vdd vss in inj inj_lo inj_hi cinta_injector",
        "Xcomparator vdd vss out ref_lo ref_hi vcm caz inj cclk cmp cinta_comparator",
        "Xbias vdd vss nbias bias_ok cinta_bias",
        "Xload vdd vss out vss cinta_load",
        "Xpd in vss photodiode",
        "Xcol vdd vss out samp col column",
        "",
        "* reset, release gsw then rst, inject after the wait",
        "Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0)",
        "Rrst rst_src rst 1k",
        "Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0)",
        "Rgsw gsw_src gsw 1k",
        f"Vinj inj_src 0 pwl(0 0 {inject:.9g} 0 {inject + 5e-9:.9g} {{vdd}})",
        "Rinj inj_src inj 1k",
        "",
        "* comparator held in auto-zero, column switch closed",
        "Vcaz caz_src 0 {vdd}",
        "Rcaz caz_src caz 1k",
        "Vcclk cclk_src 0 0",
        "Rcclk cclk_src cclk 1k",
        "Vsamp samp_src 0 {vdd}",
        "Rsamp samp_src samp 1k",
        "",
        ".csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save v(out)",
        f"tran 20n {stop:.9g} 0 100n",
        f"write transistor_{name}.raw v(out)",
        f'echo "# test_charge in C, then name before_s sample_s inject_s" > exposures_{name}.txt',
        f'echo "test_charge $&test_charge" >> exposures_{name}.txt',
        f'echo "{name} {before:.9g} {sample:.9g} {inject:.9g}" >> exposures_{name}.txt',
        ".endc",
        ".end",
    ]
    run.simulate(f"transistor_{name}", lines, [f"transistor_{name}.raw", f"exposures_{name}.txt"])

    # read the step against the leakage ramp
    charge, exposures = read_exposures(run.folder / f"exposures_{name}.txt")
    wave = read_vectors(run.folder / f"transistor_{name}.raw", ["time", "v(out)"])
    (_, before, sample, _), = exposures
    step, settled, _ = read_step(wave["time"].real, wave["v(out)"].real, before, sample)
    return {"step": step, "settling_pct": settled, "gain_uv_e": step * ELECTRON / charge * 1e6}


def main():
    run = Run(os.environ)
    print(f"model: block runs and transistor runs at {run.corner}, {run.vdd:g} V, {run.temp:g} C, code {CODE}", flush=True)
    ota = ota_figures(run)
    divider = divider_figures(run)
    channel = channel_figures(run)

    # collect the parameters in SI units
    params = {
        "unit": divider["unit"],
        **divider["groups"],
        "cio": divider["cio"],
        "a_dc": ota["a_dc"],
        "ctot": channel["ctot"],
        "cl": channel["cl"],
        "cl_low": channel["cl_low"],
        "xi": ota["xi"],
        "flicker": ota["flicker"],
        "gm": ota["gm"],
        "temp_c": run.temp,
        "ctot_code": CODE,
    }
    channel_model = channel_from(params)
    search_code = channel_model.search()

    # expose the transistor channel at the bench code, the ends of the law and the model's code
    exposure_codes = sorted({CODE, *LAW_CODES, search_code})
    print(f"model: the model's search picks code {search_code}; exposures at codes "
          f"{', '.join(map(str, exposure_codes))}", flush=True)
    transistor = {code: transistor_figures(run, code) for code in exposure_codes}

    record = {
        "corner": run.corner,
        "vdd": run.vdd,
        "temp_c": run.temp,
        "code": CODE,
        "model": params,
        "cf_eff_ac": divider["cf_eff"],
        "cx_netlist": divider.get("cx_netlist"),
        "cio_netlist": divider.get("cio_netlist"),
        "ota_cin": ota["cin"],
        "a_dc_levels_v": list(STEP_LEVELS),
        "a_dc_at_levels": ota["gains"],
        "noise_white_v2_hz": ota["white"],
        "search_code": search_code,
        "transistor_step_v": {code: figures["step"] for code, figures in transistor.items()},
        "transistor_gain_uv_e": {code: figures["gain_uv_e"] for code, figures in transistor.items()},
    }
    (run.folder / "params.json").write_text(json.dumps(record, indent=2) + "\n")

    # run the channel model
    model_cf_eff = channel_model.cf_eff(CODE, high_gain=True)
    model_gains = {code: channel_model.test_gain_uv_e(code) for code in exposure_codes}
    model_steps = {code: channel_model.step_v(code) for code in exposure_codes}
    model_noise = channel_model.read_noise_e(CODE)
    for name, value in (("cf_eff", model_cf_eff), ("noise", model_noise), *model_gains.items()):
        if not math.isfinite(value) or value <= 0:
            raise SystemExit(f"model: the channel model gives {value!r} for its {name}")
    agreements = {code: agreement_pct(model_gains[code], transistor[code]["gain_uv_e"]) for code in exposure_codes}
    step_error = (model_steps[search_code] - transistor[search_code]["step"]) * 1e3

    # print the figures
    figures = [
        ("unit_ff", divider["unit"] * 1e15),
        *((f"{name}_ff", value * 1e15) for name, value in divider["groups"].items()),
        ("pair_in_out_ff", divider["pair_in_out"] * 1e15),
        ("cf_eff_ac_ff", divider["cf_eff"] * 1e15),
        ("c_io_ac_ff", divider["cio"] * 1e15),
    ]
    if "cx_netlist" in divider:
        figures += [("cx_netlist_ff", divider["cx_netlist"] * 1e15), ("c_io_netlist_ff", divider["cio_netlist"] * 1e15)]
    figures += [
        ("a_dc_db", 20 * math.log10(ota["a_dc"])),
        ("gm_us", ota["gm"] * 1e6),
        ("cin_ff", ota["cin"] * 1e15),
        ("ctot_ff", channel["ctot"] * 1e15),
        ("cl_pf", channel["cl"] * 1e12),
        ("cl_low_pf", channel["cl_low"] * 1e12),
        ("xi", ota["xi"]),
        ("flicker", ota["flicker"]),
        ("model_cf_eff_ff", model_cf_eff * 1e15),
        ("model_cf_eff_error_pct", 100 * (model_cf_eff / divider["cf_eff"] - 1)),
        ("model_test_gain_uv_e", model_gains[CODE]),
        ("model_read_noise_e", model_noise),
        ("transistor_step_v", transistor[CODE]["step"]),
        ("transistor_settling_pct", max(exposure["settling_pct"] for exposure in transistor.values())),
        ("transistor_gain_uv_e", transistor[CODE]["gain_uv_e"]),
        ("gain_agreement_pct", agreements[CODE]),
    ]
    for code in exposure_codes:
        figures += [
            (f"model_step_code{code}_v", model_steps[code]),
            (f"transistor_step_code{code}_v", transistor[code]["step"]),
            (f"gain_agreement_code{code}_pct", agreements[code]),
        ]
    figures += [
        ("law_agreement_pct", max(agreements[code] for code in LAW_CODES)),
        ("search_code", search_code),
        ("step_error_mv", step_error),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"model: {error}")
