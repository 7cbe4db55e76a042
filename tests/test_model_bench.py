"""Figures of the model bench."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.bench import (
    BOLTZMANN,
    Run,
    agreement_pct,
    driven_capacitance,
    fit_flicker,
    harmonic_mean,
    held_capacitance,
    loaded_capacitance,
    log_errors,
    model_cx,
    netlist_subcircuit,
    read_vectors,
    thermal_excess,
    units_on,
    worst_level_error,
)

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * 10e3
UNIT = 8.3232e-15


# gain across the step

@pytest.mark.parametrize("gains", [(1000.0, 4000.0), (4000.0, 1000.0)])
def test_harmonic_mean_in_both_orders(gains):
    assert harmonic_mean(gains) == pytest.approx(1600.0, rel=1e-12)


def test_harmonic_mean_of_equal_gains():
    assert harmonic_mean([8845.0] * 4) == pytest.approx(8845.0, rel=1e-12)


@pytest.mark.parametrize("gains", [[], [1000.0, 0.0], [1000.0, -4000.0], [1000.0, math.nan]])
def test_harmonic_mean_of_bad_gains_fails(gains):
    with pytest.raises(ValueError):
        harmonic_mean(gains)


@pytest.mark.parametrize("outputs, worst", [((0.451, 0.647), 3e-3), ((0.448, 0.6505), 2e-3)])
def test_worst_level_error_in_both_orders(outputs, worst):
    assert worst_level_error((0.45, 0.65), outputs) == pytest.approx(worst, rel=1e-9)
    assert worst_level_error((0.65, 0.45), outputs[::-1]) == pytest.approx(worst, rel=1e-9)


def test_level_error_needs_an_output_for_each_level():
    with pytest.raises(ValueError):
        worst_level_error((0.45, 0.65), (0.45,))
    with pytest.raises(ValueError):
        worst_level_error((0.45,), (math.nan,))


# AC to capacitance

def test_driven_node():
    # ngspice's i(V) runs from + through the source, so a driven 5 fF draws -j w C
    assert driven_capacitance(-1j * OMEGA * 5e-15, 1.0, 10e3) == pytest.approx(5e-15, rel=1e-12)
    assert driven_capacitance(-1j * OMEGA * 5e-15 * 0.5, 0.5 + 0j, 10e3) == pytest.approx(5e-15, rel=1e-12)


def test_held_node():
    assert held_capacitance(1j * OMEGA * 5.187e-15, 1.0, 10e3) == pytest.approx(5.187e-15, rel=1e-12)


def test_current_driven_node():
    volts = 1.0 / (1j * OMEGA * 2.7e-12)
    assert loaded_capacitance(volts, 1.0, 10e3) == pytest.approx(2.7e-12, rel=1e-12)


@pytest.mark.parametrize("convert, current", [(driven_capacitance, 1j), (held_capacitance, -1j)])
def test_swapped_current_sign_fails(convert, current):
    with pytest.raises(ValueError):
        convert(current * OMEGA * 5e-15, 1.0, 10e3)


def test_swapped_load_sign_fails():
    with pytest.raises(ValueError):
        loaded_capacitance(-1.0 / (1j * OMEGA * 2.7e-12), 1.0, 10e3)


def test_resistive_admittance_is_no_capacitance():
    with pytest.raises(ValueError):
        held_capacitance(1e-6 + 0j, 1.0, 10e3)


# divider in the closed form

def test_units_on_at_the_bench_code():
    assert units_on(14) == 56
    assert units_on(0) == 42
    assert units_on(31) == 73
    with pytest.raises(ValueError):
        units_on(32)


def test_model_cx_with_no_coupling_is_the_shunt():
    shunt = 20e-15
    total = (units_on(14)) * UNIT + shunt
    assert model_cx(total, 6 * UNIT, 6 * UNIT, UNIT, 14) == pytest.approx(shunt, rel=1e-9)


def test_model_cx_keeps_the_divider_ratio():
    # 2.2 fF of wiring from x to in, 1.9 fF from x to out and 60 fF from x to ground
    cf, c1 = 6 * UNIT + 2.2e-15, 6 * UNIT + 1.9e-15
    total = cf + c1 + (30 + 14) * UNIT + 60e-15
    cx = model_cx(total, cf, c1, UNIT, 14)
    closed_form = (6 * UNIT) ** 2 / (units_on(14) * UNIT + cx)
    assert closed_form == pytest.approx(cf * c1 / total, rel=1e-12)
    assert cx == pytest.approx(23.12e-15, abs=0.01e-15)


def test_model_cx_with_small_shunt_fails():
    # the couplings alone raise Cf·C1 by more than 18 fF of shunt can take back
    cf, c1 = 6 * UNIT + 2.2e-15, 6 * UNIT + 1.9e-15
    with pytest.raises(ValueError):
        model_cx(cf + c1 + 44 * UNIT + 18e-15, cf, c1, UNIT, 14)


def test_model_cx_below_the_units_fails():
    with pytest.raises(ValueError):
        model_cx(40 * UNIT, 6 * UNIT, 6 * UNIT, UNIT, 14)


# OTA noise

def spectrum(white, flicker, low=100.0, high=1e6):
    frequency = np.logspace(math.log10(low), math.log10(high), 41)
    return frequency, np.sqrt(white + flicker / frequency)


def test_flicker_fit_known_answer():
    white, flicker = fit_flicker(*spectrum(1.34e-15, 7.3e-12))
    assert white == pytest.approx(1.34e-15, rel=1e-6)
    assert flicker == pytest.approx(7.3e-12, rel=1e-6)


def test_flicker_fit_does_not_swap_the_parts():
    white, flicker = fit_flicker(*spectrum(7.3e-12 / 1e3, 1.34e-15 * 1e3))
    assert white == pytest.approx(7.3e-15, rel=1e-6)
    assert flicker == pytest.approx(1.34e-12, rel=1e-6)


def test_rising_noise_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(ValueError):
        fit_flicker(frequency, 1e-8 * frequency / 1e6)


@pytest.mark.parametrize("density", [[1e-7, 1e-7, 1e-7], [1e-7, math.nan, 1e-7, 1e-7], [1e-7, 0.0, 1e-7, 1e-7]])
def test_short_or_garbled_noise_fails(density):
    with pytest.raises(ValueError):
        fit_flicker(np.logspace(2, 5, len(density)), density)


def test_excess_factor_known_answer():
    gm = 25e-6
    for temp_c in (0.0, 27.0, 70.0):
        white = 4 * BOLTZMANN * (temp_c + 273.15) * 2.0 / gm
        assert thermal_excess(white, gm, temp_c) == pytest.approx(2.0, rel=1e-12)
    assert thermal_excess(1.34e-15, 25.24e-6, 27.0) == pytest.approx(2.042, rel=1e-3)


# agreement

@pytest.mark.parametrize("model, transistor, agreement", [(31.0, 30.0, 3.3333333), (29.0, 30.0, 3.3333333),
                                                          (30.0, 31.0, 3.2258065), (30.0, 29.0, 3.4482759)])
def test_agreement_in_both_orders(model, transistor, agreement):
    assert agreement_pct(model, transistor) == pytest.approx(agreement, rel=1e-6)


@pytest.mark.parametrize("model, transistor", [(30.0, -30.0), (-30.0, 30.0), (30.0, 0.0), (math.nan, 30.0)])
def test_agreement_of_a_wrong_sign_fails(model, transistor):
    with pytest.raises(ValueError):
        agreement_pct(model, transistor)


# ngspice output

def test_vectors_from_a_raw_file():
    vectors = read_vectors(CASES / "model_divider_ac.txt", ["v(lone)", "i(vlone)"])
    farads = driven_capacitance(vectors["i(vlone)"][0], vectors["v(lone)"][0], 10e3)
    assert farads == pytest.approx(UNIT, rel=1e-6)


def test_missing_vector_fails():
    with pytest.raises(ValueError, match="i\\(vx_c1\\)"):
        read_vectors(CASES / "model_divider_ac.txt", ["v(lone)", "i(vx_c1)"])


def test_truncated_raw_file_fails():
    with pytest.raises(ValueError):
        read_vectors(CASES / "model_divider_ac_truncated.txt", ["v(lone)", "i(vlone)"])


def test_clean_log():
    assert log_errors((CASES / "model_ngspice_clean.log").read_text()) == []


@pytest.mark.parametrize("name, count", [("model_ngspice_error.log", 2), ("model_ngspice_timestep.log", 2)])
def test_log_with_errors(name, count):
    assert len(log_errors((CASES / name).read_text())) == count


# netlist

def test_divider_from_the_cells():
    text, extracted = netlist_subcircuit(CASES / "model_cells.spice", "cinta_divider")
    assert extracted
    assert text.startswith(".subckt cinta_divider") and text.rstrip().endswith(".ends cinta_divider")
    assert "C0 x vss 2f" in text and "CWP" not in text


def test_schematic_cell_is_not_extracted():
    _, extracted = netlist_subcircuit(CASES / "model_cells.spice", "cinta_injector")
    assert not extracted


@pytest.mark.parametrize("name, cell", [("model_cells.spice", "cinta_bias"), ("model_cells_open.spice", "cinta_divider")])
def test_missing_or_open_subcircuit_fails(name, cell):
    with pytest.raises(ValueError):
        netlist_subcircuit(CASES / name, cell)


# the command

def test_run_outside_signoff_fails():
    with pytest.raises(SystemExit):
        Run({"SIGNOFF_DIR": "/tmp"})


def test_run_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(SystemExit):
        Run(environment)


def test_command_without_signoff_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], capture_output=True, text=True, env=environment,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert " = " not in done.stdout
