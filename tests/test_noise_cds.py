"""CDS weighting of the noise bench."""

import numpy as np
import pytest

from measure.noise_cds import cds_variance, conversion_gain, flicker_density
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
