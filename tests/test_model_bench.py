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
    PAIR_CODES,
    Run,
    agreement_pct,
    coupling_capacitance,
    driven_capacitance,
    fit_flicker,
    harmonic_mean,
    held_capacitance,
    loaded_capacitance,
    log_errors,
    divider_groups,
    netlist_subcircuit,
    pair_residual,
    read_vectors,
    thermal_excess,
    worst_level_error,
)
from model.cinta import BIT_PAIRS, Channel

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


@pytest.mark.parametrize("farads, expected", [(0.085e-15, 0.085e-15), (-0.07e-18, 0.0), (0.4e-18, 0.0)])
def test_coupling_near_nil(farads, expected):
    assert coupling_capacitance(1j * OMEGA * farads, 1.0, 10e3) == pytest.approx(expected, abs=1e-24)


def test_negative_coupling_fails():
    with pytest.raises(ValueError):
        coupling_capacitance(-1j * OMEGA * 0.05e-15, 1.0, 10e3)


# divider in the closed form

# plate-to-plate coupling in F, keyed by the pair of bits
PLATES = {(2, 3): 0.7e-15, (3, 4): 2.4e-15, (0, 4): 0.2e-15}


def synthetic_divider(cf=6 * UNIT + 2.2e-15, c1=6 * UNIT + 1.9e-15, shunt=20e-15, wiring=(1e-15, 2e-15, 3e-15, 4e-15, 5e-15),
                      to_in=(0.0, 0.2e-15, 0.3e-15, 0.0, 0.0), to_out=(0.0, 0.0, 0.0, 0.1e-15, 0.5e-15), plates=PLATES):
    """Capacitances at x, to in and to out, at code 0, at each lone bit of 1 to 16 units and each pair.

    A set plate sees the coupling to every plate held at vref, and none to a plate that is set too.
    """
    base = cf + c1 + 28 * UNIT + shunt
    totals, x_in, x_out = {}, {}, {}
    for code in (0, *(1 << bit for bit in range(5)), *PAIR_CODES):
        bits = [bit for bit in range(5) if code >> bit & 1]
        held = [sum(coupling for pair, coupling in plates.items() if bit in pair and not set(pair) <= set(bits))
                for bit in bits]
        totals[code] = base + sum(code_bit * UNIT for code_bit in (1 << bit for bit in bits)) + sum(held) \
            + sum(wiring[bit] + to_in[bit] + to_out[bit] for bit in bits)
        x_in[code] = cf + sum(to_in[bit] for bit in bits)
        x_out[code] = c1 + sum(to_out[bit] for bit in bits)
    return totals, x_in, x_out


def test_divider_groups_known_answer():
    totals, x_in, x_out = synthetic_divider()
    groups = divider_groups(totals, x_in, x_out, UNIT)
    assert groups["cf"] == x_in[0] and groups["c1"] == x_out[0]
    assert groups["cx"] == pytest.approx(20e-15, rel=1e-9)
    assert groups["c2_fixed"] == pytest.approx(28 * UNIT, rel=1e-9)
    assert groups["c2_bit0"] == pytest.approx(UNIT + 1e-15, rel=1e-9)
    assert groups["c2_bit4"] == pytest.approx(16 * UNIT + 5e-15 + 0.5e-15, rel=1e-9)
    assert groups["cf_bit2"] == pytest.approx(0.3e-15, rel=1e-6)
    assert groups["c1_bit4"] == pytest.approx(0.5e-15, rel=1e-6)
    assert groups["cf_bit4"] == pytest.approx(0.0, abs=1e-24)
    # bits 3 and 4 each count their 2.4 fF while alone, and neither does when both are set
    assert groups["c2_bit3"] == pytest.approx(8 * UNIT + 4e-15 + 0.1e-15 + 0.7e-15 + 2.4e-15, rel=1e-9)
    assert groups["c2_pair34"] == pytest.approx(-2 * 2.4e-15, rel=1e-6)
    assert groups["c2_pair23"] == pytest.approx(-2 * 0.7e-15, rel=1e-6)
    assert groups["c2_pair12"] == pytest.approx(0.0, abs=1e-24)


def test_pairs_cover_every_two_bits():
    assert len(PAIR_CODES) == 10 and len(set(PAIR_CODES)) == 10
    assert all(bin(code).count("1") == 2 for code in PAIR_CODES)
    assert [1 << low | 1 << high for low, high in BIT_PAIRS] == list(PAIR_CODES)


def test_pair_residual_in_both_orders():
    values = {0: 1.0, 1: 2.0, 2: 3.0, 4: 5.0, 8: 9.0, 16: 17.0}
    values.update({code: values[code & -code] + values[code - (code & -code)] - 1.0 for code in PAIR_CODES})
    assert pair_residual(values) == pytest.approx(0.0, abs=1e-12)
    values[3] += 0.5
    values[24] -= 0.25
    assert pair_residual(values) == pytest.approx(0.5)
    values[3] -= 0.5
    assert pair_residual(values) == pytest.approx(0.25)


def test_closed_form_matches_the_divider():
    totals, x_in, x_out = synthetic_divider()
    groups = divider_groups(totals, x_in, x_out, UNIT)
    channel = Channel(unit=UNIT, cf=groups["cf"], c1=groups["c1"], c2_fixed=groups["c2_fixed"],
                      c2_bits=tuple(groups[f"c2_bit{bit}"] for bit in range(5)),
                      cf_bits=tuple(groups[f"cf_bit{bit}"] for bit in range(5)),
                      c1_bits=tuple(groups[f"c1_bit{bit}"] for bit in range(5)),
                      c2_pairs=tuple(groups[f"c2_pair{low}{high}"] for low, high in BIT_PAIRS),
                      cx=groups["cx"], cio=0.08e-15, a_dc=1e6, ctot=300e-15, cl=2.5e-12, cl_low=2.9e-12, xi=2.0,
                      flicker=0.0, gm=25e-6)
    # code 6 closes bits 1 and 2, whose plates couple to in
    cf = x_in[0] + 0.5e-15
    at_x = totals[0] + (totals[2] - totals[0]) + (totals[4] - totals[0])
    assert channel.cf_eff(6) == pytest.approx(cf * x_out[0] / at_x + 0.08e-15, rel=1e-12)

    # codes 28 and 31 close the coupled plates of bits 2, 3 and 4 together
    for code in (28, 31):
        bits = [bit for bit in range(5) if code >> bit & 1]
        held = sum(coupling for pair, coupling in PLATES.items() if set(pair) & set(bits) and not set(pair) <= set(bits))
        at_x = totals[0] + sum((1 << bit) * UNIT + (1e-15 * (bit + 1)) for bit in bits) + held \
            + sum((0.0, 0.2e-15, 0.3e-15, 0.0, 0.0)[bit] + (0.0, 0.0, 0.0, 0.1e-15, 0.5e-15)[bit] for bit in bits)
        cf = x_in[0] + sum((0.0, 0.2e-15, 0.3e-15, 0.0, 0.0)[bit] for bit in bits)
        c1 = x_out[0] + sum((0.0, 0.0, 0.0, 0.1e-15, 0.5e-15)[bit] for bit in bits)
        assert channel.cf_eff(code) == pytest.approx(cf * c1 / at_x + 0.08e-15, rel=1e-12)


def test_divider_groups_need_every_bit():
    totals, x_in, x_out = synthetic_divider()
    del totals[8]
    with pytest.raises(ValueError):
        divider_groups(totals, x_in, x_out, UNIT)
    totals, x_in, x_out = synthetic_divider()
    del totals[24]
    with pytest.raises(ValueError):
        divider_groups(totals, x_in, x_out, UNIT)
    totals, x_in, x_out = synthetic_divider()
    del x_out[16]
    with pytest.raises(ValueError):
        divider_groups(totals, x_in, x_out, UNIT)


def test_bit_that_adds_nothing_fails():
    totals, x_in, x_out = synthetic_divider()
    totals[2] = totals[0]
    with pytest.raises(ValueError):
        divider_groups(totals, x_in, x_out, UNIT)


def test_negative_shunt_fails():
    totals, x_in, x_out = synthetic_divider(shunt=-5e-15)
    with pytest.raises(ValueError):
        divider_groups(totals, x_in, x_out, UNIT)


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


def failing_run(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_failed_simulation_exits(tmp_path):
    run = failing_run(tmp_path)
    deck = ["model bench test: an instance of no subcircuit", "Vsup vdd 0 1.8", "Xnone vdd 0 no_such_cell",
            ".control", "op", ".endc", ".end"]
    with pytest.raises(SystemExit) as caught:
        run.simulate("broken", deck, ["broken.raw"])
    assert "broken failed" in str(caught.value)


def test_simulation_without_its_output_exits(tmp_path):
    run = failing_run(tmp_path)
    deck = ["model bench test: a clean run that writes nothing", "Vsup vdd 0 1.8", "R1 vdd 0 1k",
            ".control", "op", ".endc", ".end"]
    with pytest.raises(SystemExit) as caught:
        run.simulate("quiet", deck, ["quiet.raw"])
    assert "wrote no quiet.raw" in str(caught.value)


def test_command_without_signoff_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], capture_output=True, text=True, env=environment,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert " = " not in done.stdout
