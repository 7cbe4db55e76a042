"""Clock gate, reset and power of the routed logic."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.flow_report import NUMBER, NO_PATH_NS, ReportError, read_text
from measure.logic_report import ReportError as LogError
from measure.logic_report import reset_unknowns

CORNERS = ("slow", "fast")
WINDOWS = {"calibration": 1, "integration": 2}
MARKER = (("reset_test",), "power_window")
DUT_SCOPE = ("reset_test", "dut")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
COMPONENTS = ("internal", "switching", "leakage", "total")

CELL = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]+)\s*\)")
CLOCK_GATE_CELL = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+")
CLOCK_BUFFER_CELL = re.compile(r"sky130_fd_sc_hd__(?:clkbuf|buf|clkdlybuf\w*|dlygate\w*|dlymetal\w*)_\d+")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "COUT", "SUM", "HI", "LO"}
GATE_SLACK = re.compile(rf"^(\w+) (setup|hold) (\S+) ({NUMBER})$")
GATE_TIED = re.compile(r"^tied (\S+)$")
ANNOTATION = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
VCD_INFO = re.compile(r"^VCD info: dumpfile \S+ opened for output\.$")


# ---- netlist ----------------------------------------------------------------


def read_cells(path):
    """Cells of a flat netlist as {instance: (cell, {pin: net})}."""
    cells = {}
    for statement in read_text(path).split(";"):
        statement = statement.strip()
        if not statement.startswith("sky130_fd_sc_hd__"):
            continue
        match = CELL.fullmatch(statement)
        if not match:
            raise ReportError(f"{path}: unreadable cell {statement[:60]!r}")
        cell, name, body = match.groups()
        pins = {pin: net.strip() for pin, net in CONNECTION.findall(body)}
        if name in cells:
            raise ReportError(f"{path}: cell {name} given twice")
        cells[name] = (cell, pins)
    return cells


def check_clock_gate(path):
    """Flip-flops whose clock comes from a kit clock gate through buffers alone."""
    cells = read_cells(path)
    drivers = {}
    for name, (cell, pins) in cells.items():
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = (name, cell)

    # Walk each flip-flop's clock net back to its source
    flops = [name for name, (cell, pins) in cells.items() if "CLK" in pins and not CLOCK_GATE_CELL.fullmatch(cell)]
    if not flops:
        raise ReportError(f"{path}: no flip-flop in the netlist")
    gates = set()
    for flop in flops:
        net = cells[flop][1]["CLK"]
        for _ in range(len(cells)):
            if net not in drivers:
                raise ReportError(f"{path}: clock of {flop} comes from {net}, not from a sky130_fd_sc_hd__dlclkp cell")
            name, cell = drivers[net]
            if CLOCK_GATE_CELL.fullmatch(cell):
                gates.add(name)
                break
            if not CLOCK_BUFFER_CELL.fullmatch(cell):
                raise ReportError(f"{path}: clock of {flop} passes {name} ({cell}) before any clock gate")
            net = cells[name][1].get("A")
        else:
            raise ReportError(f"{path}: clock of {flop} runs in a loop")
    return {"flip_flops": len(flops), "clock_gates": sorted(gates)}


def read_gate_report(path, corners=CORNERS):
    """Worst setup and hold slack at the clock gates' enables over the corners, and the tied enables."""
    slacks = {}
    tied = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := GATE_TIED.match(line):
            tied.append(match.group(1))
            continue
        slack = GATE_SLACK.match(line)
        if not slack:
            raise ReportError(f"{path}:{number}: unreadable line: {line!r}")
        corner, check, pin, value = slack.group(1), slack.group(2), slack.group(3), float(slack.group(4))
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{path}:{number}: no constrained {check} path to {pin} at {corner}")
        if (corner, check) in slacks.setdefault(pin, {}):
            raise ReportError(f"{path}:{number}: {check} slack of {pin} at {corner} given twice")
        slacks[pin][(corner, check)] = value

    if not slacks and not tied:
        raise ReportError(f"{path}: no clock gate enable")
    if both := set(tied) & set(slacks):
        raise ReportError(f"{path}: {', '.join(sorted(both))} both tied and timed")
    for pin, values in slacks.items():
        missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold") if (corner, check) not in values]
        if missing:
            raise ReportError(f"{path}: {pin} has no {', '.join(missing)}")

    def worst(check):
        found = [value for values in slacks.values() for (_, kind), value in values.items() if kind == check]
        return min(found) if found else None

    return {"gate_setup_slack_ns": worst("setup"), "gate_hold_slack_ns": worst("hold"), "tied_enables": sorted(tied)}


# ---- activity ---------------------------------------------------------------


@dataclass
class Vcd:
    header: str
    variables: dict
    blocks: list = field(default_factory=list)


def _value_lines(changes):
    lines = []
    for identifier, value in changes:
        if value[0] in "br":
            lines.append(f"{value} {identifier}")
        else:
            lines.append(f"{value}{identifier}")
    return lines


def read_vcd(path):
    """Header, variables {id: [(scope, name, kind)]} and time blocks [(time, changes)] of a VCD."""
    text = read_text(path)
    end = re.search(r"\$enddefinitions\s+\$end", text)
    if not end:
        raise ReportError(f"{path}: no end of definitions")
    header = text[: end.end()]

    # Read the scopes and variables
    variables = {}
    scope = []
    for statement in re.findall(r"\$(\w+)\s(.*?)\$end", header, re.DOTALL):
        keyword, words = statement[0], statement[1].split()
        if keyword == "scope":
            scope.append(words[1])
        elif keyword == "upscope":
            if not scope:
                raise ReportError(f"{path}: $upscope outside every scope")
            scope.pop()
        elif keyword == "var":
            if len(words) not in (4, 5):
                raise ReportError(f"{path}: unreadable variable {' '.join(words)!r}")
            variables.setdefault(words[2], []).append((tuple(scope), words[3], words[0]))

    # Read the value changes
    vcd = Vcd(header, variables)
    words = iter(text[end.end() :].split())
    time, changes = None, []
    for word in words:
        if word == "$comment":
            for word in words:
                if word == "$end":
                    break
        elif word in ("$dumpvars", "$dumpall", "$end"):
            continue
        elif word.startswith("$"):
            raise ReportError(f"{path}: {word} is not expected in a dump of the whole run")
        elif word[0] == "#":
            try:
                new_time = int(word[1:])
            except ValueError as error:
                raise ReportError(f"{path}: unreadable time {word!r}") from error
            if time is not None:
                if new_time < time:
                    raise ReportError(f"{path}: time {new_time} after {time}")
                vcd.blocks.append((time, changes))
            time, changes = new_time, []
        else:
            if time is None:
                raise ReportError(f"{path}: value {word!r} before the first time")
            if word[0] in "bBrR":
                identifier = next(words, None)
                value = word.lower()
            else:
                identifier, value = word[1:], word[0].lower()
                if value not in "01xz":
                    raise ReportError(f"{path}: unreadable value {word!r}")
            if identifier not in variables:
                raise ReportError(f"{path}: value for undeclared variable {identifier!r}")
            changes.append((identifier, value))
    if time is None:
        raise ReportError(f"{path}: no value changes")
    vcd.blocks.append((time, changes))
    return vcd


def find_window(vcd, name, path="VCD"):
    """Start and end time of a power window, from the testbench's window marker."""
    marker = [identifier for identifier, entries in vcd.variables.items() if (MARKER[0], MARKER[1], "reg") in entries]
    if len(marker) != 1:
        raise ReportError(f"{path}: no single {MARKER[1]} variable")
    code = WINDOWS[name]
    opened, closed = [], []
    previous = None
    for time, changes in vcd.blocks:
        for identifier, value in changes:
            if identifier != marker[0]:
                continue
            current = int(value[1:], 2) if value[0] == "b" and set(value[1:]) <= {"0", "1"} else None
            if current == code and previous != code:
                opened.append(time)
            if previous == code and current != code:
                closed.append(time)
            previous = current
    if len(opened) != 1 or len(closed) != 1:
        raise ReportError(f"{path}: the {name} window opens {len(opened)} and closes {len(closed)} times")
    if closed[0] <= opened[0]:
        raise ReportError(f"{path}: the {name} window closes before it opens")
    return opened[0], closed[0]


def values_at(vcd, time):
    """Every variable's value once the changes at this time are applied."""
    values = {}
    for block_time, changes in vcd.blocks:
        if block_time > time:
            break
        values.update(changes)
    return values


def cut_window(vcd, start, end):
    """A VCD of the run between two times: the state at start, then every change before end."""
    lines = [vcd.header, f"#{start}", "$dumpvars"]
    lines += _value_lines(sorted(values_at(vcd, start).items()))
    lines.append("$end")
    for time, changes in vcd.blocks:
        if start < time < end and changes:
            lines.append(f"#{time}")
            lines += _value_lines(changes)
    lines.append(f"#{end}")
    return "\n".join(lines) + "\n"


def unknown_pins(vcd, start, end):
    """Ports of the netlist and of its cells that are unknown at any time in a window."""
    pins = {
        identifier: "/".join(scope[len(DUT_SCOPE) :] + (name,))
        for identifier, entries in vcd.variables.items()
        for scope, name, kind in entries
        if kind in ("wire", "reg") and scope[: len(DUT_SCOPE)] == DUT_SCOPE and len(scope) <= len(DUT_SCOPE) + 1
    }
    unknown = set()
    for identifier, value in values_at(vcd, start).items():
        if identifier in pins and re.search("[xz]", value):
            unknown.add(pins[identifier])
    for time, changes in vcd.blocks:
        if start < time < end:
            for identifier, value in changes:
                if identifier in pins and re.search("[xz]", value):
                    unknown.add(pins[identifier])
    return sorted(unknown)


def split_windows(path, prefix):
    """Write one VCD for each power window of a run."""
    vcd = read_vcd(path)
    for name in WINDOWS:
        start, end = find_window(vcd, name, path)
        if name == "integration" and (unknown := unknown_pins(vcd, start, end)):
            raise ReportError(f"{path}: {len(unknown)} pins unknown while integrating, {', '.join(unknown[:5])}")
        target = Path(f"{prefix}_{name}.vcd")
        target.write_text(cut_window(vcd, start, end))
        print(f"flow_power: {name} window {start * 1e-6:.3f} us to {end * 1e-6:.3f} us in {target}")


# ---- reports ----------------------------------------------------------------


def read_annotation(path):
    """Pins annotated by the activity file; every pin must be."""
    counts = {}
    unannotated = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line == "Unannotated pins:":
            continue
        if match := ANNOTATION.match(line):
            counts[match.group(1)] = int(match.group(2))
        elif "unannotated" in counts and " " not in line:
            unannotated.append(line)
        else:
            raise ReportError(f"{path}:{number}: unreadable line: {line!r}")
    if "unannotated" not in counts or not counts.get("vcd", 0) + counts.get("saif", 0):
        raise ReportError(f"{path}: no pin was annotated from the simulation")
    if counts["unannotated"] or unannotated:
        raise ReportError(f"{path}: {counts['unannotated']} pins without simulated activity, {', '.join(unannotated[:5])}")
    return counts.get("vcd", 0) + counts.get("saif", 0)


def read_power(path):
    """Total power in W from OpenSTA's JSON power report, its groups and components in agreement."""
    try:
        report = json.loads(read_text(path))
        table = {group: {part: float(report[group][part]) for part in COMPONENTS} for group in GROUPS + ("Total",)}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no power section ({error})") from error
    for group, parts in table.items():
        if not all(math.isfinite(value) and value >= 0 for value in parts.values()):
            raise ReportError(f"{path}: {group} power {parts}")
        parts_sum = parts["internal"] + parts["switching"] + parts["leakage"]
        if not math.isclose(parts["total"], parts_sum, rel_tol=1e-3, abs_tol=1e-15):
            raise ReportError(f"{path}: {group} total is not the sum of its parts")
    total = table["Total"]["total"]
    if not math.isclose(total, sum(table[group]["total"] for group in GROUPS), rel_tol=1e-3, abs_tol=1e-15):
        raise ReportError(f"{path}: the total is not the sum of the groups")
    if total <= 0:
        raise ReportError(f"{path}: no power at all")
    return total


def read_reset_log(path):
    """Unknown outputs of a gate-level reset test; Icarus's note on the dump file is dropped."""
    lines = [line for line in read_text(path).splitlines() if not VCD_INFO.match(line.strip())]
    try:
        return reset_unknowns("\n".join(lines))
    except LogError as error:
        raise ReportError(f"{path}: {error}") from error


def read_figures(netlist, gate_report, reset_log, ungated_log, power):
    """Every figure of the gate-level bench; power is the folder of the power reports."""
    figures = {}
    gate = check_clock_gate(netlist)
    figures.update(read_gate_report(gate_report))
    figures["reset_unknowns"] = read_reset_log(reset_log)
    ungated = read_reset_log(ungated_log)
    if ungated:
        raise ReportError(f"{ungated_log}: {ungated} unknown outputs with the clock gate held open")
    for key, run, window in (
        ("power_integration_uw", "gated", "integration"),
        ("power_calibration_uw", "gated", "calibration"),
        ("power_ungated_uw", "ungated", "integration"),
    ):
        report = Path(power) / f"{run}_{window}"
        read_annotation(report.with_suffix(".annotation"))
        figures[key] = read_power(report.with_suffix(".json")) * 1e6
    figures["flip_flops"] = gate["flip_flops"]
    figures["clock_gates"] = gate["clock_gates"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    windows = commands.add_parser("windows", help="cut a run's dump into its power windows")
    windows.add_argument("vcd")
    windows.add_argument("prefix", help="path prefix of the window dumps")
    figures = commands.add_parser("figures", help="print the bench's figures")
    figures.add_argument("--netlist", required=True)
    figures.add_argument("--gate-report", required=True)
    figures.add_argument("--reset-log", required=True)
    figures.add_argument("--ungated-log", required=True)
    figures.add_argument("--power", required=True, help="folder of the power reports")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "windows":
            split_windows(arguments.vcd, arguments.prefix)
            return 0
        result = read_figures(
            arguments.netlist, arguments.gate_report, arguments.reset_log, arguments.ungated_log, arguments.power
        )
    except ReportError as error:
        print(f"flow_power: {error}", file=sys.stderr)
        return 1

    print(f"flow_power: {result['flip_flops']} flip-flops clocked by {', '.join(result['clock_gates'])}")
    if result["tied_enables"]:
        print(f"flow_power: enable tied by a tie cell, no timing to check: {', '.join(result['tied_enables'])}")
    if result["gate_setup_slack_ns"] is not None:
        print(f"gate_setup_slack_ns = {result['gate_setup_slack_ns']:.4f}")
        print(f"gate_hold_slack_ns = {result['gate_hold_slack_ns']:.4f}")
    print(f"reset_unknowns = {result['reset_unknowns']}")
    print(f"power_integration_uw = {result['power_integration_uw']:.5f}")
    print(f"power_calibration_uw = {result['power_calibration_uw']:.4f}")
    print(f"power_ungated_uw = {result['power_ungated_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
