"""Dark leakage at the channel input."""

import math
import os

from measure.trim_law import CODES, gain_uv_e, nearest_code, read_codes, worst_signed

COLUMNS = 5


def referral(c_x_in, c_x):
    """Share of a current at x that reaches the input, Cf/(C1+C2+Cf) as x-to-in over total at x."""
    if not (math.isfinite(c_x_in) and math.isfinite(c_x)) or c_x_in <= 0 or c_x <= c_x_in:
        raise ValueError(f"x-to-in {c_x_in:g} F against {c_x:g} F at x gives no referral")
    return c_x_in / c_x


def input_referred(leak_in, leak_x, share):
    """Leakage at the input: in counts one to one, x through its referral."""
    return leak_in + leak_x * share


def report(rows):
    """Figures at codes 0 and 31 and the code nearest 30 uV/e-, each in fA."""
    gains = [gain_uv_e(row[0]) for row in rows]
    shares = [referral(row[1], row[2]) for row in rows]
    target = nearest_code(gains)
    figures = {}
    for label, code in (("code0", 0), ("at30", target), ("code31", CODES - 1)):
        leak_in, leak_x = rows[code][3:]
        share = shares[code]
        figures[label] = {
            "code": code,
            "gain_uv_e": gains[code],
            "referral": share,
            "leak_in_fa": leak_in * 1e15,
            "leak_x_fa": leak_x * 1e15,
            "input_fa": input_referred(leak_in, leak_x, share) * 1e15,
        }
    return figures


def main(folder):
    path = os.path.join(folder, "dark.txt")
    rows = read_codes(path, COLUMNS)
    figures = report(rows)
    print(f"dark: held currents and AC referral at {CODES} codes from {path}")

    # print each code's figures
    for label, values in figures.items():
        print(f"dark: {label} is code {values['code']} at {values['gain_uv_e']:.4g} uV/e-, x refers to in by {values['referral']:.4f}")
        print(f"{label}_code = {values['code']}")
        for name in ("leak_in_fa", "leak_x_fa", "input_fa"):
            print(f"{label}_{name} = {values[name]:.4g}")

    # worst input-referred leakage, sign kept
    labels = list(figures)
    index, worst = worst_signed([figures[label]["input_fa"] for label in labels])
    print(f"dark: worst input-referred leakage at {labels[index]}")
    print(f"leakage_fa = {worst:.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
