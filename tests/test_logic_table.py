"""Case table of the calibration logic testbench"""

import math
from pathlib import Path

import numpy as np
import pytest

from model.cinta import CODES, REF_STEP_V, load_corners
from model.logic_table import (
    AFTER_DONE,
    CAZ_TO_CCLK_S,
    COLUMNS,
    DARK_LIMIT_A,
    DONE_CYCLE,
    FIELDS,
    INJ_TO_CCLK_NS,
    MODEL,
    STUCK_HIGH,
    STUCK_LOW,
    build_cases,
    make_case,
    settled_nv,
    settled_search,
    sweep_reference,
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

PROJECT_CORNERS = Path(__file__).resolve().parent.parent / "model" / "corner_params.csv"

NEW_KINDS = {"restart_waiting", "restart_done", "bias_glitch", "stuck_high", "stuck_low",
             "host_trim_search", "host_trim_done", "host_trim_across"}


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    path = tmp_path_factory.mktemp("logic") / "corner_params.csv"
    path.write_text(PARAMETERS)
    return load_corners(path)


@pytest.fixture(scope="module")
def table(corners):
    print("building the case table of the development corners")
    return build_cases(corners)


@pytest.fixture(scope="module")
def cases(table):
    return table[0]


def settled_code(case, settle_ns=INJ_TO_CCLK_NS):
    """Code c with settled(c) <= threshold < settled(c+1), found by trying every code."""
    threshold = case.reference_nv + case.offset_nv
    kept = [code for code in CODES
            if settled_nv(case.steps_nv[code], case.taus_ps[code], settle_ns) + case.drift_nv <= threshold]
    return max(kept) if kept else 0


# expected codes against the model

@pytest.mark.parametrize("seed, offset_uv, light", [(1, -9000, 0.0), (2, 9000, 1.0), (3, 0, 0.5), (4, -3100, 0.9)])
def test_expected_code_against_every_code(corners, seed, offset_uv, light):
    for index, corner in enumerate(corners.values()):
        case, miss = make_case("plain", index, corner, np.random.default_rng(seed), offset_uv, light, 0)
        channel = corner.channel.with_mismatch(np.random.default_rng(seed))
        assert miss is None
        assert case.steps_nv == [round(channel.step_v(code) * 1e9) for code in CODES]
        assert case.taus_ps == [round(1e12 / (2 * math.pi * channel.bandwidth_hz(code))) for code in CODES]
        assert case.expected_code == settled_code(case)


def test_every_table_code(cases):
    for case in cases:
        if case.cmp_mode == STUCK_HIGH:
            assert case.expected_code == 0
        elif case.cmp_mode == STUCK_LOW:
            assert case.expected_code == 31
        else:
            assert case.expected_code == settled_code(case)
            assert case.expected_code == settled_search(case.steps_nv, case.taus_ps,
                                                        case.reference_nv + case.offset_nv, case.drift_nv)


def test_shorter_settling_gives_a_code_at_least_as_high(cases):
    raised = 0
    for case in cases[::7]:
        threshold = case.reference_nv + case.offset_nv
        codes = [settled_search(case.steps_nv, case.taus_ps, threshold, case.drift_nv, settle_ns)
                 for settle_ns in (INJ_TO_CCLK_NS, 30_000, 20_000, 1000)]
        assert codes == sorted(codes)
        raised += codes[-1] > codes[0]
    assert raised > 0


def test_one_cycle_of_settling_moves_the_code(cases):
    plain = [case for case in cases if case.kind == "plain"]
    moved = [case for case in plain
             if settled_search(case.steps_nv, case.taus_ps, case.reference_nv + case.offset_nv, case.drift_nv, 1000)
             != case.expected_code]
    assert len(moved) == len(plain)


# sweep

def test_sweep_reaches_every_code_or_lists_it(table, corners):
    cases, misses = table
    listed = {(code, name) for code, name, _ in misses}
    names = list(corners)
    for index, name in enumerate(names):
        sweep = [case for case in cases if case.kind == "sweep" and case.corner == index]
        assert [case.target_code for case in sweep] == list(CODES)
        for case in sweep:
            assert case.expected_code == case.target_code or (case.target_code, name) in listed
            assert case.offset_nv == 0 and case.drift_nv == 0
    assert misses == []


def test_sweep_at_the_project_corners():
    for index, corner in enumerate(load_corners(PROJECT_CORNERS).values()):
        print(f"sweeping every code at {corner.name}")
        rng = np.random.default_rng(index)
        for code in CODES:
            case, miss = make_case("sweep", index, corner, rng, 0, 0.0, 0, target_code=code)
            assert case.expected_code == code or miss is not None


def test_unreachable_code_is_a_miss():
    settled = [600e6 + 10e6 * code for code in CODES]
    settled[16] = settled[15] - 1e6
    reference, reason = sweep_reference(settled, 15)
    assert reason is not None and "trial 15" in reason and "trial 16" in reason
    assert sweep_reference(settled, 14)[1] is None


def test_sweep_reference_midway(cases):
    case = next(case for case in cases if case.kind == "sweep" and case.target_code == 13)
    settled = [settled_nv(step, tau) for step, tau in zip(case.steps_nv, case.taus_ps)]
    assert settled[13] < case.reference_nv < settled[14]
    assert abs(case.reference_nv - (settled[13] + settled[14]) / 2) <= 1


# coverage of the table

def test_case_counts(cases, corners):
    assert len(cases) == 124 * len(corners)
    assert [case.case_id for case in cases] == list(range(len(cases)))
    assert {case.corner for case in cases} == set(range(len(corners)))
    assert all(len(case.row()) == FIELDS for case in cases)


def test_new_kinds_present(cases, corners):
    for index in range(len(corners)):
        kinds = {case.kind for case in cases if case.corner == index}
        assert NEW_KINDS <= kinds


def test_kind_timings(cases):
    for case in cases:
        if case.kind == "restart_waiting":
            assert 0 < case.wait_reset < case.bias_delay and case.reset_cycle == -1
        elif case.kind == "restart_done":
            assert DONE_CYCLE < case.reset_cycle < DONE_CYCLE + AFTER_DONE
        elif case.kind == "bias_glitch":
            assert 0 < case.glitch_ns < 2000 and case.glitch_at + 8 <= case.bias_delay
        elif case.kind == "host_trim_search":
            assert 0 <= case.trim_from < case.trim_to < DONE_CYCLE
        elif case.kind == "host_trim_done":
            assert DONE_CYCLE < case.trim_from < case.trim_to < DONE_CYCLE + AFTER_DONE
        elif case.kind == "host_trim_across":
            assert case.trim_from < DONE_CYCLE < case.trim_to < DONE_CYCLE + AFTER_DONE
        else:
            assert case.wait_reset == case.glitch_at == case.trim_from == case.trim_to == -1
        assert (case.cmp_mode != MODEL) == case.kind.startswith("stuck")

    # Sample the glitch on no edge, one edge and two edges from its start 800 ns before an edge
    edges = sorted({sum(800 + 1000 * k < case.glitch_ns for k in range(2)) for case in cases if case.kind == "bias_glitch"})
    assert edges == [0, 1, 2]


def test_ranges(cases, corners):
    channels = [corner.channel for corner in corners.values()]
    offsets = [case.offset_nv for case in cases]
    assert min(offsets) == -9_000_000 and max(offsets) == 9_000_000
    assert {case.expected_code for case in cases} == set(CODES)

    swept = [case for case in cases if case.reference_nv != round(REF_STEP_V * 1e9)]
    assert len(swept) == 32 * len(corners)
    late = [case for case in cases if case.kind == "late_bias" and 100 <= case.bias_delay < 800]
    restarts = [case.reset_cycle for case in cases if case.kind == "restart_search"]
    assert len(late) == 40 and len(restarts) == 40
    assert all(3 <= cycle <= 322 for cycle in restarts)
    assert all(case.host_seed > 0 for case in cases)

    # Allow 1% for the mismatch draw of Cf_eff
    for case in cases:
        channel = channels[case.corner]
        limit = DARK_LIMIT_A * CAZ_TO_CCLK_S / (0.99 * channel.cf_eff(channel.ctot_code))
        assert 0 <= case.drift_nv <= limit * 1e9


def test_fixed_seed(corners, table):
    assert build_cases(corners) == table


def test_table_file(tmp_path, cases):
    path = tmp_path / "cases.txt"
    write_table(cases[:3], path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and COLUMNS in lines[0]
    assert len(lines) == 4
    assert [int(value) for value in lines[1].split()] == cases[0].row()
    assert len(lines[1].split()) == FIELDS == 79
