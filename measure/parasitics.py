"""Parasitic capacitance of the divider's nets from an extracted netlist."""

import os
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    """A SPICE number in farads: 1.5f, 1.5e-15 and 1.5fF are the same."""
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    for unit in ("meg", *"afpnumkgt"):
        if suffix.startswith(unit):
            return number * SCALE[unit]
    raise ValueError(f"unknown unit in {text!r}")


def read_capacitors(path):
    """Every two-node capacitor of a flat netlist, with continuation lines joined: [(a, b, farads)]."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    capacitors, nets = [], set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] in "Xx":
            nets.update(field for field in fields[1:] if "=" not in field)
        if fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}: bad capacitor line {line!r}")
        capacitors.append((fields[1], fields[2], value(fields[3])))
        nets.update(fields[1:3])
    return capacitors, nets


def on_net(capacitors, net):
    """Total capacitance from one net to every other net."""
    return sum(farads for a, b, farads in capacitors if (a == net) != (b == net))


def between(capacitors, first, second):
    """Capacitance between two nets, in either node order."""
    return sum(farads for a, b, farads in capacitors if {a, b} == {first, second})


def main(path):
    capacitors, nets = read_capacitors(path)
    missing = [net for net in ("x", "in", "out") if net not in nets]
    if missing:
        raise SystemExit(f"parasitics: {path} has no net {', '.join(missing)}")
    print(f"parasitics: {len(capacitors)} capacitors in {path}")
    print(f"cx_ff = {on_net(capacitors, 'x') * 1e15:.4g}")
    print(f"c_io_ff = {between(capacitors, 'in', 'out') * 1e15:.4g}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(sys.argv[1])
    elif "SIGNOFF_NETLIST" in os.environ:
        main(os.environ["SIGNOFF_NETLIST"])
    else:
        raise SystemExit("parasitics: give a netlist, or run under signoff with $SIGNOFF_NETLIST")
