"""Clock gate, reset and power figures of the routed logic."""

import shutil
from pathlib import Path

import pytest

from measure.flow_power import (
    ReportError,
    check_clock_gate,
    cut_window,
    find_window,
    main,
    read_annotation,
    read_gate_report,
    read_power,
    read_reset_log,
    read_vcd,
    split_windows,
    unknown_pins,
)

CASES = Path(__file__).parent / "cases"


def edited(tmp_path, case, old, new):
    """A copy of a case with one piece of text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# ---- netlist ----------------------------------------------------------------


def test_flip_flops_behind_the_gate():
    gate = check_clock_gate(CASES / "flow_gated.v")
    assert gate == {"flip_flops": 2, "clock_gates": ["clock_gate"]}


@pytest.mark.parametrize("case", ["flow_ungated.v", "flow_gated_inverted.v"])
def test_clock_around_the_gate_fails(case):
    with pytest.raises(ReportError, match="state"):
        check_clock_gate(CASES / case)


def test_netlist_without_dlclkp_fails(tmp_path):
    gate = " sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(_000_),\n    .GCLK(gclk),\n    .CLK(clk));\n"
    path = edited(tmp_path, "flow_gated.v", gate, "")
    with pytest.raises(ReportError, match="comes from gclk, not from a sky130_fd_sc_hd__dlclkp cell"):
        check_clock_gate(path)


def test_netlist_without_flip_flops_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("module cinta_cal (clk);\n input clk;\nendmodule\n")
    with pytest.raises(ReportError, match="no flip-flop"):
        check_clock_gate(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        check_clock_gate(tmp_path / "6_final.v")


# ---- enable timing ------------------------------------------------------------


def test_gate_slack_known_answer():
    slacks = read_gate_report(CASES / "flow_clock_gate.rpt")
    assert slacks["gate_setup_slack_ns"] == pytest.approx(997.4804, abs=1e-4)
    assert slacks["gate_hold_slack_ns"] == pytest.approx(0.4864, abs=1e-4)
    assert slacks["tied_enables"] == []


def test_tied_enable_has_no_slack():
    slacks = read_gate_report(CASES / "flow_clock_gate_tied.rpt")
    assert slacks == {"gate_setup_slack_ns": None, "gate_hold_slack_ns": None, "tied_enables": ["clock_gate/GATE"]}


def test_gate_without_path_fails():
    with pytest.raises(ReportError, match="no constrained setup path"):
        read_gate_report(CASES / "flow_clock_gate_no_path.rpt")


def test_gate_missing_corner_fails(tmp_path):
    path = tmp_path / "slow_only.rpt"
    lines = (CASES / "flow_clock_gate.rpt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("fast")) + "\n")
    with pytest.raises(ReportError, match="hold at fast"):
        read_gate_report(path)


@pytest.mark.parametrize("text", ["", "slow setup clock_gate/GATE\n", "fast setup_slack_ns 1.0\n"])
def test_garbled_gate_report_fails(tmp_path, text):
    path = tmp_path / "gate.rpt"
    path.write_text(text)
    with pytest.raises(ReportError):
        read_gate_report(path)


# ---- windows ------------------------------------------------------------------


def test_window_times():
    vcd = read_vcd(CASES / "flow_window_vcd.txt")
    assert find_window(vcd, "calibration") == (1200, 3200)
    assert find_window(vcd, "integration") == (4200, 6200)


def test_cut_holds_the_state_and_changes_inside():
    vcd = read_vcd(CASES / "flow_window_vcd.txt")
    body = cut_window(vcd, 4200, 6200)[len(vcd.header) :]
    assert body.split() == (
        ["#4200", "$dumpvars", "0!", '0"', "b10000", "#", "0$", "0%$", "b10", "&", "$end"]
        + ["#4500", "1!", "#5000", "0!", "#5500", "1!", "#6000", "0!", "#6200"]
    )


def test_cut_reads_back_alike(tmp_path):
    vcd = read_vcd(CASES / "flow_window_vcd.txt")
    path = tmp_path / "calibration.vcd"
    path.write_text(cut_window(vcd, 1200, 3200))
    again = read_vcd(path)
    assert again.variables == vcd.variables
    assert [time for time, _ in again.blocks] == [1200, 1500, 2000, 2500, 3000, 3200]


def test_known_pins_while_integrating():
    vcd = read_vcd(CASES / "flow_window_vcd.txt")
    assert unknown_pins(vcd, 4200, 6200) == []
    assert "clock_gate/GATE" in unknown_pins(vcd, 0, 1200)


def test_unknown_pin_while_integrating_fails(tmp_path):
    path = edited(tmp_path, "flow_window_vcd.txt", "#5000\n0!\n", "#5000\n0!\nx$\n")
    with pytest.raises(ReportError, match="clock_gate/GATE"):
        split_windows(path, tmp_path / "run")


def test_split_writes_both_windows(tmp_path, capsys):
    split_windows(CASES / "flow_window_vcd.txt", tmp_path / "gated")
    assert (tmp_path / "gated_calibration.vcd").read_text().rstrip().endswith("#3200")
    assert (tmp_path / "gated_integration.vcd").read_text().rstrip().endswith("#6200")
    assert "integration window" in capsys.readouterr().out


def test_window_that_never_closes_fails(tmp_path):
    path = edited(tmp_path, "flow_window_vcd.txt", "#6200\nb0 &\n", "")
    with pytest.raises(ReportError, match="integration window opens 1 and closes 0"):
        find_window(read_vcd(path), "integration")


def test_window_opened_twice_fails(tmp_path):
    path = edited(tmp_path, "flow_window_vcd.txt", "#3500\n1!\n", "#3500\n1!\nb1 &\n#3600\nb0 &\n")
    with pytest.raises(ReportError, match="calibration window opens 2"):
        find_window(read_vcd(path), "calibration")


def test_missing_marker_fails(tmp_path):
    path = edited(tmp_path, "flow_window_vcd.txt", "power_window", "other_window")
    with pytest.raises(ReportError, match="power_window"):
        find_window(read_vcd(path), "integration")


@pytest.mark.parametrize(
    "old, new",
    [("$enddefinitions $end", ""), ("#4500\n1!", "#4500\n1?"), ("#4500", "#45x0"), ("#4500", "#100")],
)
def test_garbled_vcd_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        read_vcd(edited(tmp_path, "flow_window_vcd.txt", old, new))


# ---- reports ------------------------------------------------------------------


def test_annotation_known_answer():
    assert read_annotation(CASES / "flow_annotation.rpt") == 584


def test_unannotated_pins_fail():
    with pytest.raises(ReportError, match="4 pins without simulated activity, clock_gate/CLK"):
        read_annotation(CASES / "flow_annotation_partial.rpt")


@pytest.mark.parametrize("text", ["", "unannotated   584\nUnannotated pins:\n bias_ok\n", "vcd 584\n"])
def test_annotation_without_activity_fails(tmp_path, text):
    path = tmp_path / "annotation"
    path.write_text(text)
    with pytest.raises(ReportError):
        read_annotation(path)


def test_power_known_answer():
    assert read_power(CASES / "flow_power.json") == pytest.approx(3.090483e-08, rel=1e-6)


def test_truncated_power_report_fails(tmp_path):
    path = tmp_path / "power.json"
    path.write_text("\n".join((CASES / "flow_power.json").read_text().splitlines()[:20]))
    with pytest.raises(ReportError, match="no power section"):
        read_power(path)


@pytest.mark.parametrize(
    "old, new",
    [
        ('"Total"', '"Sum"'),
        ('"total": 2.657245e-08', '"total": 2.657245e-07'),
        ('"total": 3.090483e-08', '"total": 4.090483e-08'),
        ('"leakage": 8.817710e-10', '"leakage": "nan"'),
    ],
)
def test_inconsistent_power_report_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        read_power(edited(tmp_path, "flow_power.json", old, new))


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        read_power(tmp_path / "gated_integration.json")


def test_reset_log_drops_the_dump_note(tmp_path):
    path = tmp_path / "gated.log"
    path.write_text("VCD info: dumpfile gated.vcd opened for output.\nSUMMARY cycles 538 outputs 8 unknowns 0\n")
    assert read_reset_log(path) == 0


@pytest.mark.parametrize("text", ["VCD info: dumpfile gated.vcd opened for output.\n", "SUMMARY cycles 538 outputs 8\n"])
def test_unfinished_reset_log_fails(tmp_path, text):
    path = tmp_path / "gated.log"
    path.write_text(text)
    with pytest.raises(ReportError):
        read_reset_log(path)


# ---- command ------------------------------------------------------------------


def make_bench(folder, left_out=None):
    """Lay out a finished bench's files as flow/run.sh names them; left_out names one to drop."""
    power = folder / "gate"
    power.mkdir()
    for run in ("gated_calibration", "gated_integration", "ungated_integration"):
        shutil.copy(CASES / "flow_power.json", power / f"{run}.json")
        shutil.copy(CASES / "flow_annotation.rpt", power / f"{run}.annotation")
    for run in ("gated", "ungated"):
        (power / f"{run}.log").write_text("VCD info: dumpfile x.vcd opened for output.\nSUMMARY cycles 538 outputs 8 unknowns 0\n")
    if left_out:
        (power / left_out).unlink()
    files = {
        "--netlist": CASES / "flow_gated.v",
        "--gate-report": CASES / "flow_clock_gate.rpt",
        "--reset-log": power / "gated.log",
        "--ungated-log": power / "ungated.log",
        "--power": power,
    }
    return ["figures"] + [word for option, path in files.items() for word in (option, str(path))]


def test_cli_prints_the_figures(tmp_path, capsys):
    assert main(make_bench(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "reset_unknowns = 0" in lines
    assert "power_integration_uw = 0.03090" in lines
    assert "power_calibration_uw = 0.0309" in lines
    assert "power_ungated_uw = 0.0309" in lines
    assert "gate_hold_slack_ns = 0.4864" in lines


@pytest.mark.parametrize("left_out", ["ungated_integration.json", "gated_calibration.annotation", "gated.log"])
def test_cli_missing_file_prints_no_figure(tmp_path, capsys, left_out):
    assert main(make_bench(tmp_path, left_out)) == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "cannot read" in output.err


def test_cli_unknown_outputs_are_a_figure(tmp_path, capsys):
    arguments = make_bench(tmp_path)
    log = Path(arguments[arguments.index("--reset-log") + 1])
    log.write_text("UNKNOWN cycle 3 trim xxxxx\nSUMMARY cycles 538 outputs 8 unknowns 1\n")
    assert main(arguments) == 0
    assert "reset_unknowns = 1" in capsys.readouterr().out.splitlines()
