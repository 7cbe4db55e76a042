"""Parasitic capacitance reader for the extracted divider."""

import subprocess
import sys
from pathlib import Path

import pytest

from measure.parasitics import between, on_net, read_capacitors, value

CASES = Path(__file__).parent / "cases"


def run(path):
    return subprocess.run([sys.executable, "-m", "measure.parasitics", str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("1.5e-15", 1.5e-15), ("1.5fF", 1.5e-15),
                                          ("30a", 3e-17), ("0.002p", 2e-15), ("1", 1.0)])
def test_units(text, farads):
    assert value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "1.5q", "f", "1.5.2f"])
def test_bad_values_fail(text):
    with pytest.raises(ValueError):
        value(text)


def test_known_small_netlist():
    capacitors, nets = read_capacitors(CASES / "parasitics_small.spice")
    assert {"x", "in", "out", "vss"} <= nets
    assert on_net(capacitors, "x") == pytest.approx(5.25e-15)
    assert between(capacitors, "in", "out") == pytest.approx(6e-17)
    assert between(capacitors, "out", "in") == pytest.approx(6e-17)


def test_command_prints_both_figures():
    result = run(CASES / "parasitics_small.spice")
    assert result.returncode == 0, result.stderr
    assert "cx_ff = 5.25" in result.stdout
    assert "c_io_ff = 0.06" in result.stdout


def test_missing_net_prints_nothing_and_fails():
    result = run(CASES / "parasitics_no_x.spice")
    assert result.returncode != 0
    assert "_ff" not in result.stdout


def test_garbled_value_fails():
    result = run(CASES / "parasitics_garbled.spice")
    assert result.returncode != 0
    assert "_ff" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "_ff" not in result.stdout
