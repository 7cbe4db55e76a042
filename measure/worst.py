"""Worst of several figures that a deck printed."""

import argparse
import os
import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def read_figures(path):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def worst_deviation(values, target=0.0, percent=False):
    """Largest |value - target|, in % of the target when asked."""
    if not values:
        raise ValueError("no values to judge")
    deviations = [abs(value - target) for value in values]
    worst = max(deviations)
    return worst / abs(target) * 100 if percent else worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("result")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--target", type=float, default=0.0)
    parser.add_argument("--percent", action="store_true")
    arguments = parser.parse_args()

    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    figures = read_figures(log)
    missing = [name for name in arguments.figures if name not in figures]
    if missing:
        raise SystemExit(f"worst: {log} lacks {', '.join(missing)}")

    values = [figures[name] for name in arguments.figures]
    print(f"worst: {arguments.result} over {', '.join(arguments.figures)}")
    result = worst_deviation(values, arguments.target, arguments.percent)
    print(f"{arguments.result} = {result:.4g}")


if __name__ == "__main__":
    main()
