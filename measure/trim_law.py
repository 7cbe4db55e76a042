"""Trim law of the divider."""

import math
import os

from measure import trim_steps
from measure.trim_steps import ELECTRON, TARGET_UV_E

CODES = 32


def read_codes(path, columns):
    """Rows of a bench table, one for each code 0 to 31, each with this many values after the code."""
    rows = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                number = float(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}: bad line {line!r}") from None
            code = int(number)
            if len(values) != columns or code != number or not 0 <= code < CODES:
                raise ValueError(f"{path}: bad line {line!r}")
            if code in rows:
                raise ValueError(f"{path}: code {code} twice")
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: code {code} is not a number")
            rows[code] = values
    missing = [str(code) for code in range(CODES) if code not in rows]
    if missing:
        raise ValueError(f"{path}: no row for code {', '.join(missing)}")
    return [rows[code] for code in range(CODES)]


def gain_uv_e(cf_eff):
    """High-gain conversion gain in uV/e- from the effective feedback capacitance in F."""
    if not math.isfinite(cf_eff) or cf_eff <= 0:
        raise ValueError(f"effective feedback capacitance {cf_eff:g} F is not positive")
    return ELECTRON / cf_eff * 1e6


def worst_signed(values):
    """Index and value of the entry of largest magnitude, its sign kept."""
    if not values:
        raise ValueError("no values to judge")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def law(gains):
    """Steps between codes, mean step and each step's DNL in LSB of the mean step."""
    if len(gains) != CODES:
        raise ValueError(f"the law needs {CODES} gains, got {len(gains)}")
    steps = [upper - lower for lower, upper in zip(gains, gains[1:])]
    mean = (gains[-1] - gains[0]) / (CODES - 1)
    if not mean > 0:
        raise ValueError(f"gain does not rise from code 0 ({gains[0]:g}) to code 31 ({gains[-1]:g})")
    return steps, mean, [(step - mean) / mean for step in steps]


def nearest_code(gains, target=TARGET_UV_E):
    """Code whose gain lies closest to the target."""
    if not gains:
        raise ValueError("no gains")
    return min(range(len(gains)), key=lambda code: abs(gains[code] - target))


def read_injector(path):
    """Ratio of the injector's measured capacitance to its design value."""
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in ("cinj", "cinj_design") or fields[0] in values:
                raise ValueError(f"{path}: bad line {line!r}")
            values[fields[0]] = float(fields[1])
    if set(values) != {"cinj", "cinj_design"}:
        raise ValueError(f"{path}: needs cinj and cinj_design")
    if not (values["cinj"] > 0 and values["cinj_design"] > 0):
        raise ValueError(f"{path}: capacitances must be positive")
    return values["cinj"] / values["cinj_design"]


def report(folder):
    """Print the law's figures and write its table of steps."""
    rows = read_codes(os.path.join(folder, "trim_law.txt"), 1)
    gains = [gain_uv_e(cf_eff) for (cf_eff,) in rows]
    ratio = read_injector(os.path.join(folder, "injector.txt"))
    steps, mean, dnl = law(gains)
    percent = [100 * step / gain for step, gain in zip(steps, gains)]
    print(f"trim law: AC gain at {CODES} codes, {gains[0]:.4g} to {gains[-1]:.4g} uV/e-, mean step {mean:.4g} uV/e-")

    # write the table of steps
    table = os.path.join(folder, "trim_law_steps.txt")
    with open(table, "w") as handle:
        handle.write("# code gain_uv_e step_to_next_uv_e step_pct dnl_lsb\n")
        for code, gain in enumerate(gains):
            if code < len(steps):
                handle.write(f"{code} {gain:.6g} {steps[code]:.6g} {percent[code]:.5g} {dnl[code]:+.4f}\n")
            else:
                handle.write(f"{code} {gain:.6g} - - -\n")
    print(f"trim law: steps in % of the gain at the lower code, written to {table}")
    for code, step in enumerate(steps):
        print(f"  code {code:2d} to {code + 1:2d}: {gains[code]:7.4f} uV/e-, step {percent[code]:6.3f} %, DNL {dnl[code]:+.4f} LSB")

    # worst DNL, at the lower code of its step
    worst_code, worst = worst_signed(dnl)
    print(f"mean_step_uv_e = {mean:.5g}")
    print(f"dnl_lsb = {worst:.4g}")
    print(f"dnl_code = {worst_code}")

    # steps around the code that calibration aims at, nearest the target against the test charge
    test_gains = [ratio * gain for gain in gains]
    code = nearest_code(test_gains)
    print(f"cinj_ratio = {ratio:.5g}")
    print(f"code_nearest = {code}")
    print(f"gain_nearest_uv_e = {test_gains[code]:.5g}")
    if code > 0:
        print(f"step_below_pct = {percent[code - 1]:.4g}")
    else:
        print("trim law: the nearest code is 0, so there is no step below it")
    if code < len(steps):
        print(f"step_above_pct = {percent[code]:.4g}")
    else:
        print("trim law: the nearest code is 31, so there is no step above it")
    return code


def main(folder):
    settle_code = trim_steps.main(folder)
    code = report(folder)

    # The settling step must be the code that the law puts nearest the target
    if settle_code != code:
        raise ValueError(f"the settling step is at code {settle_code}, the law's nearest code is {code}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
