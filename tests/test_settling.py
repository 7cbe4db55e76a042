"""Step settling of the trim bench."""

import math

import numpy as np
import pytest

from measure.settling import baseline_drift_pct, main, read_exposures, settling_pct


def exponential_step(amplitude, tau, start=0.0):
    time = np.linspace(-5e-6, 200e-6, 20501)
    volts = 0.45 + amplitude * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, volts


def expected_pct(tau, sample, window=10e-6):
    return 100 * (math.exp(-(sample - window) / tau) - math.exp(-sample / tau)) / (1 - math.exp(-sample / tau))


def test_known_exponential():
    time, volts = exponential_step(0.6, 20e-6)
    assert settling_pct(time, volts, -1e-6, 60e-6) == pytest.approx(expected_pct(20e-6, 60e-6), rel=1e-3)
    assert expected_pct(20e-6, 60e-6) == pytest.approx(3.40, abs=0.01)


def test_falling_step_gives_the_same_figure():
    rising = settling_pct(*exponential_step(0.6, 10e-6), -1e-6, 80e-6)
    falling = settling_pct(*exponential_step(-0.6, 10e-6), -1e-6, 80e-6)
    assert falling == pytest.approx(rising, rel=1e-6)
    assert rising > 0


def test_settled_step_reads_near_zero():
    time, volts = exponential_step(0.8, 5e-6)
    assert settling_pct(time, volts, -1e-6, 150e-6) < 1e-9


def test_baseline_drift_before_the_step():
    time = np.linspace(0, 200e-6, 2001)
    ramp = 0.45 + 1e-3 * time / 10e-6
    # 1 mV of drift in the window, and 0.5 V plus 9.05 mV of ramp from 99.5 us to the sample
    drifting = ramp + 0.5 * (time > 100e-6)
    assert baseline_drift_pct(time, drifting, 99.5e-6, 190e-6) == pytest.approx(100 * 1e-3 / 0.50905, rel=1e-3)
    steady = 0.45 + 0.5 * (time > 100e-6)
    assert baseline_drift_pct(time, steady, 99.5e-6, 190e-6) == pytest.approx(0, abs=1e-9)


def test_flat_output_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ValueError):
        settling_pct(time, np.full_like(time, 0.45), 1e-6, 90e-6)


def test_sample_outside_transient_fails():
    time, volts = exponential_step(0.6, 10e-6)
    with pytest.raises(ValueError):
        settling_pct(time, volts, -1e-6, 300e-6)


def write_case(folder, exposures, taus):
    time = np.linspace(0, 400e-6, 4001)
    volts = np.full_like(time, 0.45)
    for (name, before, sample), tau in zip(exposures, taus):
        start = before + 0.5e-6
        volts = volts + 0.6 * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0) * (time < sample + 2e-6)
    with open(folder / "exposures.txt", "w") as handle:
        handle.write("# name before_s sample_s\n")
        for name, before, sample in exposures:
            handle.write(f"{name} {before:.9g} {sample:.9g}\n")
    with open(folder / "out.raw", "w") as handle:
        handle.write("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n")
        handle.write(f"No. Variables: 2\nNo. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n")
        for index, (instant, volt) in enumerate(zip(time, volts)):
            handle.write(f" {index}\t{instant:.12e}\n\t{volt:.12e}\n")


@pytest.mark.parametrize("taus", [(8e-6, 20e-6), (20e-6, 8e-6)])
def test_worst_of_two_in_both_orders(tmp_path, capsys, taus):
    exposures = [("code0", 10e-6, 110e-6), ("code31", 200e-6, 300e-6)]
    write_case(tmp_path, exposures, taus)
    main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = expected_pct(20e-6, 99.5e-6)
    assert float(printed["settling_pct"]) == pytest.approx(worst, rel=0.02)
    assert max(float(printed["code0_settling_pct"]), float(printed["code31_settling_pct"])) == float(printed["settling_pct"])


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "exposures.txt").write_text("code0 1e-6 100e-6\n")
    with pytest.raises(FileNotFoundError):
        main(str(tmp_path))


def test_garbled_exposure_table_fails(tmp_path):
    path = tmp_path / "exposures.txt"
    path.write_text("code0 1e-6\n")
    with pytest.raises(ValueError):
        read_exposures(str(path))
    path.write_text("# header only\n")
    with pytest.raises(ValueError):
        read_exposures(str(path))
