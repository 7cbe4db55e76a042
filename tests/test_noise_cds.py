"""CDS weighting of the noise bench."""

import numpy as np
import pytest

from measure.noise_cds import (
    cds_variance,
    conversion_gain,
    decision_noise_mv,
    flicker_density,
    generator,
    group_densities,
    ota_groups,
    read_subcircuit,
)
from measure.rawfile import read_raw

INTERVAL = 1e-3


def test_single_pole_matches_closed_form():
    # One pole at fc: integral of S0/(1+(f/fc)^2) * 4 sin^2(pi f T) is S0 pi fc (1 - exp(-2 pi fc T)).
    frequency = np.logspace(0, 9, 400001)
    density0 = 1e-6
    corner = 2e3
    density = density0 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = density0**2 * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * INTERVAL))
    assert cds_variance(frequency, density, INTERVAL) == pytest.approx(expected, rel=0.02)


def test_cds_rejects_slow_drift():
    # Integral of 4 sin^2(pi f T) from f1 to f2 is 2 [f - sin(2 pi f T) / (2 pi T)].
    frequency = np.linspace(1.0, 10.0, 1001)
    density = np.full_like(frequency, 1e-3)

    def primitive(f):
        return 2 * (f - np.sin(2 * np.pi * f * INTERVAL) / (2 * np.pi * INTERVAL))

    expected = 1e-6 * (primitive(10.0) - primitive(1.0))
    assert cds_variance(frequency, density, INTERVAL) == pytest.approx(expected, rel=1e-3)
    assert expected < 2e-3 * 1e-6 * 9


def test_falling_grid_fails():
    with pytest.raises(ValueError):
        cds_variance(np.array([10.0, 5.0]), np.array([1.0, 1.0]), INTERVAL)


def test_conversion_gain_of_an_integrator():
    frequency = np.logspace(1, 4, 61)
    capacitance = 5.34e-15
    transimpedance = 1 / (2j * np.pi * frequency * capacitance)
    assert conversion_gain(frequency, transimpedance) == pytest.approx(1.602177e-19 / capacitance * (1 + 0j).real)


def test_flicker_parts_add_in_power():
    vectors = {
        "frequency": np.array([1.0, 2.0]),
        "onoise.m.x1.1overf": np.array([3.0, 0.0]),
        "onoise_r1_1overf": np.array([4.0, 1.0]),
        "onoise_r1_thermal": np.array([100.0, 100.0]),
    }
    assert flicker_density(vectors) == pytest.approx([5.0, 1.0])


def test_no_flicker_generator_fails():
    with pytest.raises(ValueError):
        flicker_density({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(col)\tvoltage
Values:
 0\t1.0e+01,0.0e+00
\t2.0e+00,-1.0e+00
 1\t1.0e+02,0.0e+00
\t3.0e+00,4.0e+00
"""


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "gain.raw"
    path.write_text(RAW)
    vectors = read_raw(path)
    assert vectors["frequency"].real == pytest.approx([10.0, 100.0])
    assert abs(vectors["v(col)"][1]) == pytest.approx(5.0)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "gain.raw"
    path.write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "noise.raw")


OTA_NETLIST = """* two cells
.subckt cinta_ota vdd vss inp inn out nbias
XM1 pair_l inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 $ pair
XM2 pair_r inn tail vdd sky130_fd_pr__pfet_01v8_lvt
+ w=80 l=0.5
XMI1 fold_l vss pair_l pair_l sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
XMS1 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMS2 sink_r nsink fold_r vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMT1 vdd pbias tail vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XMN1 fold_l ncasc mirror vss sky130_fd_pr__nfet_01v8 w=1 l=3
XMCD ncasc ncasc ncasc_src vss sky130_fd_pr__nfet_01v8 w=1 l=3
XR1 sink_l mid vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=40
XMML casc_l mirror top_l vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XRML vdd top_l vss sky130_fd_pr__res_high_po w=0.35 l=175.5
XMSD nsink nsink nsink_src vss sky130_fd_pr__nfet_01v8 w=2 l=2
XRSD nsink_src vss vss sky130_fd_pr__res_high_po w=0.35 l=1521
XCO1 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
.ends cinta_ota
.subckt other a b
XM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_ota_groups_follow_the_nets():
    groups = ota_groups(read_subcircuit(OTA_NETLIST, "cinta_ota"))
    assert groups["xm1"] == groups["xm2"] == "OTA input pair"
    assert groups["xmi1"] == "OTA input cascodes"
    assert groups["xms1"] == groups["xms2"] == "OTA folding sinks"
    assert groups["xmt1"] == "OTA tail"
    assert groups["xmn1"] == "OTA cascodes"
    assert groups["xmcd"] == "OTA bias legs"
    assert groups["xr1"] == groups["xr2"] == "OTA folding sinks"
    assert groups["xmml"] == groups["xrml"] == "OTA top mirror"
    assert groups["xmsd"] == groups["xrsd"] == "OTA bias legs"
    assert "xco1" not in groups


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        read_subcircuit(OTA_NETLIST, "cinta_divider")


def test_generator_names():
    assert generator("onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf") == (["xota", "xm1", "msky130_fd_pr__pfet_01v8_lvt", "1overf"], "flicker")
    assert generator("onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id")[1] == "thermal"
    assert generator("onoise_r.xota.xrml.rbody_thermal") == (["xota", "xrml", "rbody_thermal"], "thermal")
    assert generator("onoise_rcaz_1overf") == ([], "flicker")
    assert generator("onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt") is None
    assert generator("onoise_r.xota.xrml.rbody") is None
    assert generator("onoise_spectrum") is None


def test_group_densities_add_in_power():
    groups = ota_groups(read_subcircuit(OTA_NETLIST, "cinta_ota"))
    flat = np.ones(3)
    vectors = {
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 3 * flat,
        "onoise.m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt.id": 4 * flat,
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 99 * flat,
        "onoise.m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf": 2 * flat,
        "onoise_r.xota.xr2.rbody_thermal": 1 * flat,
        "onoise.m.xbias.xmbn1.msky130_fd_pr__nfet_01v8.rd": 6 * flat,
        "onoise_rcaz_thermal": 8 * flat,
    }
    densities = group_densities(vectors, groups)
    assert densities[("OTA input pair", "thermal")] == pytest.approx(5 * flat)
    assert densities[("OTA input pair", "flicker")] == pytest.approx(2 * flat)
    assert densities[("OTA folding sinks", "thermal")] == pytest.approx(flat)
    assert densities[("bias", "thermal")] == pytest.approx(6 * flat)
    assert densities[("bench sources", "thermal")] == pytest.approx(8 * flat)


def test_unknown_ota_device_fails():
    groups = ota_groups(read_subcircuit(OTA_NETLIST, "cinta_ota"))
    with pytest.raises(ValueError):
        group_densities({"onoise.m.xota.x99.msky130_fd_pr__nfet_01v8.id": np.ones(3)}, groups)


def test_no_noise_parts_fails():
    with pytest.raises(ValueError):
        group_densities({"onoise_spectrum": np.ones(3)}, {})


def write_noise_raw(path, frequency, density):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tonoise_spectrum\tvoltage", "Values:"]
    for index, (instant, value) in enumerate(zip(frequency, density)):
        lines += [f" {index}\t{instant:.12e}", f"\t{value:.12e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("interval", [40e-6, 48e-6])
def test_decision_noise_of_white_noise(tmp_path, interval):
    # Far above 1/T the CDS weight averages 2, so the variance is 2 S^2 times the band
    frequency = np.linspace(10, 1e6, 200001)
    write_noise_raw(tmp_path / "noise_trial.raw", frequency, np.full_like(frequency, 10e-9))
    expected = 3 * np.sqrt(2 * (10e-9) ** 2 * 1e6) * 1e3
    assert decision_noise_mv(str(tmp_path), interval) == pytest.approx(expected, rel=0.02)


def test_decision_noise_needs_the_trial_run(tmp_path):
    frequency = np.linspace(10, 1e6, 1001)
    write_noise_raw(tmp_path / "noise.raw", frequency, np.full_like(frequency, 10e-9))
    with pytest.raises(FileNotFoundError):
        decision_noise_mv(str(tmp_path))
