"""Case table of the calibration logic testbench"""

import numpy as np
import pytest

from model.cinta import CODES, REF_STEP_V, load_corners
from model.logic_table import (
    CAZ_TO_CCLK_S,
    COLUMNS,
    build_cases,
    DARK_LIMIT_A,
    integer_search,
    make_case,
    write_table,
)

PARAMETERS = """\
# development values
corner,vdd,unit,cf,c1,c2_fixed,c2_bit0,c2_bit1,c2_bit2,c2_bit3,c2_bit4,cf_bit0,cf_bit1,cf_bit2,cf_bit3,cf_bit4,c1_bit0,c1_bit1,c1_bit2,c1_bit3,c1_bit4,c2_pair01,c2_pair02,c2_pair03,c2_pair04,c2_pair12,c2_pair13,c2_pair14,c2_pair23,c2_pair24,c2_pair34,cx,cio,a_dc,ctot,cl,cl_low,xi,flicker,gm,temp_c,ctot_code
tt,1.8,8.32e-15,4.992e-14,4.992e-14,2.496e-13,8.32e-15,1.664e-14,3.328e-14,6.656e-14,1.3312e-13,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,2.06e-14,8.5e-17,10000,2.35e-13,2.5e-12,2.87e-12,3,1e-12,3.5e-05,27,14
ss_hot,1.7,1.015e-14,6.09e-14,6.09e-14,3.045e-13,1.015e-14,2.03e-14,4.06e-14,8.12e-14,1.624e-13,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,2.06e-14,8.5e-17,6000,2.8e-13,3e-12,3.45e-12,3,1e-12,2.6e-05,70,14
ss_cold,1.7,1.015e-14,6.09e-14,6.09e-14,3.045e-13,1.015e-14,2.03e-14,4.06e-14,8.12e-14,1.624e-13,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,2.06e-14,8.5e-17,8000,2.8e-13,3e-12,3.45e-12,3,1e-12,2.4e-05,0,14
ff_cold,1.9,6.75e-15,4.05e-14,4.05e-14,2.025e-13,6.75e-15,1.35e-14,2.7e-14,5.4e-14,1.08e-13,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0,2.06e-14,8.5e-17,12000,1.9e-13,2.1e-12,2.41e-12,3,1e-12,4.5e-05,0,14
"""

FIELDS = 2 + 32 + 7


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    path = tmp_path_factory.mktemp("logic") / "corner_params.csv"
    path.write_text(PARAMETERS)
    return load_corners(path)


@pytest.fixture(scope="module")
def cases(corners):
    return build_cases(corners)


def fields(case):
    steps = case[2:34]
    reference, offset, drift, bias_delay, reset_cycle, host_seed, expected = case[34:]
    return steps, reference, offset, drift, bias_delay, reset_cycle, host_seed, expected


def exhaustive_code(steps, threshold):
    """Code c with step(c) <= threshold < step(c+1), found by trying every code."""
    kept = [code for code in CODES if steps[code] <= threshold]
    return max(kept) if kept else 0


# expected codes against the model's decisions

@pytest.mark.parametrize("seed, offset_uv, light", [(1, -9000, 0.0), (2, 9000, 1.0), (3, 0, 0.5), (4, -3100, 0.9)])
def test_expected_code_against_every_code(corners, seed, offset_uv, light):
    for index, corner in enumerate(corners.values()):
        case = make_case(0, index, corner, np.random.default_rng(seed), offset_uv, light, 0, -1)
        channel = corner.channel.with_mismatch(np.random.default_rng(seed))
        steps, reference, offset, drift, *_, expected = fields(case)

        model_steps = [channel.step_v(code) for code in CODES]
        assert steps == [round(step * 1e9) for step in model_steps]
        threshold = (reference + offset) / 1e9
        shift = drift / 1e9
        if expected > 0:
            assert model_steps[expected] + shift <= threshold
        if expected < 31:
            assert threshold < model_steps[expected + 1] + shift
        assert expected == exhaustive_code([step + shift for step in model_steps], threshold)


def test_every_table_code_is_the_exhaustive_code(cases):
    for case in cases:
        steps, reference, offset, drift, *_, expected = fields(case)
        assert expected == exhaustive_code([step + drift for step in steps], reference + offset)
        assert expected == integer_search(steps, reference, offset, drift)


def test_reference_moves_the_code(corners):
    corner = corners["tt"]
    low = make_case(0, 0, corner, np.random.default_rng(5), 0, 0.0, 0, -1, target_code=0)
    high = make_case(0, 0, corner, np.random.default_rng(5), 0, 0.0, 0, -1, target_code=31)
    assert fields(low)[-1] == 0
    assert fields(high)[-1] == 31


# coverage of the table

def test_case_counts(cases, corners):
    assert len(cases) == 352
    assert [case[0] for case in cases] == list(range(len(cases)))
    assert {case[1] for case in cases} == set(range(len(corners)))
    assert all(len(case) == FIELDS for case in cases)


def test_ranges(cases, corners):
    channels = [corner.channel for corner in corners.values()]
    offsets = [fields(case)[2] for case in cases]
    assert min(offsets) == -9_000_000 and max(offsets) == 9_000_000
    assert {fields(case)[-1] for case in cases} == set(CODES)

    swept = [case for case in cases if fields(case)[1] != round(REF_STEP_V * 1e9)]
    assert len(swept) == 32
    assert all(fields(case)[2] == 0 and fields(case)[3] == 0 for case in swept)

    late = [case for case in cases if fields(case)[4] >= 100]
    restarts = [fields(case)[5] for case in cases if fields(case)[5] >= 0]
    assert len(late) == 40 and len(restarts) == 40
    assert all(3 <= cycle <= 322 for cycle in restarts)
    assert all(fields(case)[6] > 0 for case in cases)

    # Allow 1% for the mismatch draw of Cf_eff
    for case in cases:
        channel = channels[case[1]]
        limit = DARK_LIMIT_A * CAZ_TO_CCLK_S / (0.99 * channel.cf_eff(channel.ctot_code))
        assert 0 <= fields(case)[3] <= limit * 1e9


def test_fixed_seed(corners, cases):
    assert build_cases(corners) == cases


def test_table_file(tmp_path, cases):
    path = tmp_path / "cases.txt"
    write_table(cases[:3], path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and COLUMNS in lines[0]
    assert len(lines) == 4
    assert [int(value) for value in lines[1].split()] == cases[0]
