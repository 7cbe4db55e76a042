"""Channel records from the model"""

import math

import numpy as np
import pytest

from model.cinta import ELECTRON, TARGET_UV_E, Channel
from model.records import calibrate, code_span, dynamic_range, shared_code, spread

UNIT = 8.3232e-15


def ideal(**changes):
    values = dict(unit=UNIT, cx=0.0, cio=0.0, a_dc=1e12, ctot=230e-15, cl=2.4e-12, cl_low=2.8e-12, xi=1.0,
                  flicker=0.0, gm=30e-6)
    values.update(changes)
    return Channel(**values)


def ideal_gain(code):
    # 6 units of Cf and C1 over 40 + code units at x
    return ELECTRON * (40 + code) / (36 * UNIT) * 1e6


# spread

@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_spread_in_both_orders(values):
    assert spread(values) == pytest.approx(0.5, rel=1e-12)


def test_spread_known_answer():
    values = 30.0 * (1 + 0.004 * np.array([-1.0, 1.0, -1.0, 1.0]))
    assert spread(values) == pytest.approx(0.004, rel=1e-12)


@pytest.mark.parametrize("values", [[], [30.0], [30.0, -30.0], [30.0, math.nan], [0.0, 0.0]])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        spread(values)


# calibration

def test_search_codes_and_gains_known_answer():
    # the reference 0.60536 V sits between the steps of codes 16 (0.59889 V) and 17 (0.60958 V)
    channels = [ideal()] * 3
    codes, gains, errors = calibrate(channels, [0.0, 0.0045, -0.007])
    assert codes.tolist() == [16, 17, 15]
    assert gains == pytest.approx([ideal_gain(16), ideal_gain(17), ideal_gain(15)], rel=1e-9)
    assert errors == pytest.approx([(ideal_gain(code) / TARGET_UV_E - 1) * 100 for code in (16, 17, 15)], abs=1e-6)


def test_calibration_follows_the_channel():
    # a larger injector unit raises the test step, so the search stops lower
    codes, _, _ = calibrate([ideal(), ideal(cinj=1.03 * UNIT)], [0.0, 0.0])
    assert codes.tolist() == [16, 14]


def test_calibration_needs_an_offset_for_each_channel():
    with pytest.raises(ValueError):
        calibrate([ideal()] * 2, [0.0])
    with pytest.raises(ValueError):
        calibrate([], [])


def test_shared_code_is_the_median():
    assert shared_code([12, 13, 13, 16]) == 13
    assert shared_code([16, 13, 12, 13, 13]) == 13
    with pytest.raises(ValueError):
        shared_code([])


def test_code_span_narrows_to_the_codes_in_use():
    first = np.bincount([12, 12, 13], minlength=32)
    second = np.bincount([16], minlength=32)
    assert code_span({"tt": first, "ss_hot": second}) == range(11, 18)
    assert code_span({"tt": second, "ss_hot": first}) == range(11, 18)
    assert code_span({"tt": np.bincount([0, 31], minlength=32)}) == range(0, 32)
    with pytest.raises(ValueError):
        code_span({"tt": np.zeros(32, dtype=int)})


# dynamic range

def test_low_gain_full_scale_known_answer():
    # low gain puts Cf alone in the feedback: 0.8 V over e/(6 units) is 249,400 e-
    gain, full_scale, noise, decibels = dynamic_range(ideal(), 14, high_gain=False)
    assert gain == pytest.approx(ELECTRON / (6 * UNIT) * 1e6, rel=1e-9)
    assert full_scale == pytest.approx(0.8 * 6 * UNIT / ELECTRON, rel=1e-9)
    assert full_scale == pytest.approx(249_400, rel=1e-3)
    assert decibels == pytest.approx(20 * math.log10(full_scale / noise), rel=1e-12)


def test_high_gain_dynamic_range_known_answer():
    channel = ideal()
    gain, full_scale, noise, decibels = dynamic_range(channel, 14, high_gain=True)
    assert gain == pytest.approx(ideal_gain(14), rel=1e-9)
    assert full_scale == pytest.approx(0.8 / (ideal_gain(14) * 1e-6), rel=1e-9)
    assert noise == pytest.approx(channel.read_noise_e(14), rel=1e-12)
    # the same noise at half the gain gives 6 dB more range
    low = dynamic_range(channel, 14, high_gain=True, full_scale_v=1.6)[3]
    assert low - decibels == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_dynamic_range_uses_each_gain_own_load():
    # thermal noise goes as 1/sqrt(CL), so quadrupling the low-gain load halves it
    base = dynamic_range(ideal(), 14, high_gain=False)[2]
    loaded = dynamic_range(ideal(cl_low=4 * 2.8e-12), 14, high_gain=False)[2]
    assert loaded == pytest.approx(base / 2, rel=1e-9)
    assert dynamic_range(ideal(cl_low=4 * 2.8e-12), 14, high_gain=True)[2] == pytest.approx(
        dynamic_range(ideal(), 14, high_gain=True)[2], rel=1e-12)
