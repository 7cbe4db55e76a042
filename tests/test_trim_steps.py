"""Test-charge steps of the trim bench."""

import math

import numpy as np
import pytest

from measure.trim_steps import ELECTRON, main, nearest_exposure, read_exposures, read_step, settle_time

CHARGE = 3.2e-15


def waveform(amplitude, tau, start, ramp=0.0, stop=400e-6):
    time = np.linspace(0, stop, 40001)
    volts = 0.45 + ramp * time + amplitude * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, volts


def expected_settling(tau, delay, window=10e-6):
    return 100 * (math.exp(-(delay - window) / tau) - math.exp(-delay / tau)) / (1 - math.exp(-delay / tau))


def test_known_exponential():
    time, volts = waveform(0.6, 20e-6, 100e-6)
    step, settled, ramp = read_step(time, volts, 99.5e-6, 160e-6)
    assert settled == pytest.approx(expected_settling(20e-6, 60e-6), rel=2e-3)
    assert expected_settling(20e-6, 60e-6) == pytest.approx(3.40, abs=0.01)
    assert step == pytest.approx(0.6 * (1 - math.exp(-3)), rel=1e-3)
    assert ramp == pytest.approx(0, abs=1e-9)


def test_leakage_ramp_is_taken_out():
    # 60 V/s of ramp: 7.8 mV over a 130 us hold, and 0.6 mV in the settling window
    time, volts = waveform(0.46, 5e-6, 100e-6, ramp=60.0)
    step, settled, ramp = read_step(time, volts, 99.5e-6, 229.5e-6)
    assert ramp == pytest.approx(60.0, rel=1e-3)
    assert step == pytest.approx(0.46, rel=1e-4)
    assert settled < 1e-3


def test_falling_step_gives_the_same_settling():
    rising = read_step(*waveform(0.6, 10e-6, 100e-6), 99.5e-6, 180e-6)
    falling = read_step(*waveform(-0.6, 10e-6, 100e-6), 99.5e-6, 180e-6)
    assert falling[1] == pytest.approx(rising[1], rel=1e-6)
    assert falling[0] == pytest.approx(-rising[0], rel=1e-6)


def test_flat_output_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ValueError):
        read_step(time, np.full_like(time, 0.45), 20e-6, 90e-6)


def test_sample_outside_transient_fails():
    time, volts = waveform(0.6, 10e-6, 100e-6, stop=200e-6)
    with pytest.raises(ValueError):
        read_step(time, volts, 99.5e-6, 300e-6)


def write_case(folder, taus, amplitudes=(0.45, 0.8, 0.6), nearest="nearest16"):
    time = np.linspace(0, 600e-6, 12001)
    volts = np.full_like(time, 0.45)
    exposures = [("code0", 49.5e-6, 179.5e-6), ("code31", 219.5e-6, 349.5e-6), (nearest, 389.5e-6, 519.5e-6)]
    for (name, before, sample), tau, amplitude in zip(exposures, taus, amplitudes):
        start = before + 0.5e-6
        window = (time > start) & (time < sample + 5e-6)
        volts = volts + amplitude * np.where(window, 1 - np.exp(-(time - start) / tau), 0)
    with open(folder / "exposures.txt", "w") as handle:
        handle.write("# test_charge in C, then name before_s sample_s inject_s\n")
        handle.write(f"test_charge {CHARGE}\n")
        for name, before, sample in exposures:
            handle.write(f"{name} {before:.9g} {sample:.9g} {before + 0.5e-6:.9g}\n")
    with open(folder / "out.raw", "w") as handle:
        handle.write("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n")
        handle.write(f"No. Variables: 2\nNo. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n")
        for index, (instant, volt) in enumerate(zip(time, volts)):
            handle.write(f" {index}\t{instant:.12e}\n\t{volt:.12e}\n")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("taus", [(10e-6, 25e-6, 5e-6), (25e-6, 10e-6, 5e-6)])
def test_worst_settling_in_both_orders(tmp_path, capsys, taus):
    write_case(tmp_path, taus)
    main(str(tmp_path))
    figures = printed(capsys)
    assert figures["settling_pct"] == pytest.approx(expected_settling(25e-6, 129.5e-6), rel=0.01)
    assert figures["settling_pct"] == max(figures["code0_settling_pct"], figures["code31_settling_pct"])


def test_ranges_from_known_steps(tmp_path, capsys):
    write_case(tmp_path, (2e-6, 2e-6, 2e-6))
    main(str(tmp_path))
    figures = printed(capsys)
    gain0 = 0.45 * ELECTRON / CHARGE * 1e6
    gain31 = 0.8 * ELECTRON / CHARGE * 1e6
    assert figures["code0_gain_uv_e"] == pytest.approx(gain0, rel=1e-4)
    assert figures["range_down_pct"] == pytest.approx((1 - gain0 / 30) * 100, rel=1e-3)
    assert figures["range_up_pct"] == pytest.approx((gain31 / 30 - 1) * 100, rel=1e-3)


def test_wrong_sign_is_no_range(tmp_path, capsys):
    write_case(tmp_path, (2e-6, 2e-6, 2e-6), amplitudes=(-0.45, -0.8, -0.6))
    main(str(tmp_path))
    figures = printed(capsys)
    assert figures["range_down_pct"] == -100
    assert figures["range_up_pct"] == -100


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "exposures.txt").write_text(f"test_charge {CHARGE}\ncode0 1e-6 100e-6 2e-6\n")
    with pytest.raises(FileNotFoundError):
        main(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "exposures.txt"
    for text in ["test_charge 3.2e-15\ncode0 1e-6\n", "# header only\n", "code0 1e-6 100e-6 2e-6\n",
                 "test_charge 0\ncode0 1e-6 100e-6 2e-6\n", "test_charge 3.2e-15\ncode0 1e-6 100e-6\n",
                 "test_charge 3.2e-15\ncode0 1e-6 100e-6 200e-6\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            read_exposures(str(path))


@pytest.mark.parametrize("tau", [4e-6, 8e-6])
def test_settle_time_of_known_exponential(tau):
    time, volts = waveform(0.6, tau, 100e-6)
    settle = settle_time(time, volts, 99.5e-6, 100e-6, 230e-6)
    assert settle == pytest.approx(tau * math.log(1 / 0.003), rel=2e-3)


def test_settle_time_takes_out_the_ramp():
    # 189 V/s of ramp over the 130 us hold would move the step by 4%, far outside the band
    time, volts = waveform(0.6, 6e-6, 100e-6, ramp=189.0)
    settle = settle_time(time, volts, 99.5e-6, 100e-6, 230e-6)
    assert settle == pytest.approx(6e-6 * math.log(1 / 0.003), rel=5e-3)


def test_falling_step_settles_alike():
    rising = settle_time(*waveform(0.6, 7e-6, 100e-6), 99.5e-6, 100e-6, 230e-6)
    falling = settle_time(*waveform(-0.6, 7e-6, 100e-6), 99.5e-6, 100e-6, 230e-6)
    assert falling == pytest.approx(rising, rel=1e-9)


def test_settle_figure_is_the_nearest_code(tmp_path, capsys):
    write_case(tmp_path, (20e-6, 20e-6, 5e-6), nearest="nearest14")
    assert main(str(tmp_path)) == 14
    figures = printed(capsys)
    assert figures["settle_code"] == 14
    assert figures["settle_us"] == pytest.approx(5 * math.log(1 / 0.003), rel=0.01)
    assert figures["code31_settle_us"] > 3 * figures["settle_us"]


def test_nearest_exposure_must_be_one():
    for names in (["code0", "code31"], ["code0", "nearest3", "nearest4"], ["nearestx"]):
        with pytest.raises(ValueError):
            nearest_exposure(names)
