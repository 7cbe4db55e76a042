"""Case table for the calibration logic testbench"""

import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass

import numpy as np

from model.cinta import CODES, REF_STEP_V, load_corners

SEED = 20260
NANO = 1e9
PICO = 1e12

# caz is released at cycle 13 and cclk fires at cycle 60 of a 1 MHz trial
CAZ_TO_CCLK_S = 47e-6
# inj rises at cycle 14, 46 cycles before cclk
INJ_TO_CCLK_NS = 46_000
OFFSET_LIMIT_UV = 9000
# The photodiode must stay at or below 0.2 pA until cal_done, dark current included.
DARK_LIMIT_A = 0.2e-12

# edges after the first that samples bias_ok high
SEARCH_CYCLES = 322
DONE_CYCLE = 325
AFTER_DONE = 100

# cases per corner in each group
PLAIN_CASES = 56
LATE_BIAS_CASES = 10
RESTART_CASES = 10
WAITING_RESTART_CASES = 2
DONE_RESTART_CASES = 2

# comparator modes of the testbench
MODEL, STUCK_HIGH, STUCK_LOW = 0, 1, 2

COLUMNS = (
    "id corner step_nv[0..31] tau_ps[0..31] reference_nv offset_nv drift_nv bias_delay "
    "reset_cycle wait_reset glitch_at glitch_ns cmp_mode trim_from trim_to host_seed expected_code"
)
FIELDS = 2 + 2 * len(CODES) + 13


@dataclass
class Case:
    kind: str
    corner: int
    steps_nv: list
    taus_ps: list
    reference_nv: int
    offset_nv: int
    drift_nv: int
    bias_delay: int
    host_seed: int
    expected_code: int = 0
    reset_cycle: int = -1
    wait_reset: int = -1
    glitch_at: int = -1
    glitch_ns: int = 0
    cmp_mode: int = MODEL
    trim_from: int = -1
    trim_to: int = -1
    target_code: int | None = None
    case_id: int = 0

    def row(self):
        return [self.case_id, self.corner, *self.steps_nv, *self.taus_ps, self.reference_nv,
                self.offset_nv, self.drift_nv, self.bias_delay, self.reset_cycle, self.wait_reset,
                self.glitch_at, self.glitch_ns, self.cmp_mode, self.trim_from, self.trim_to,
                self.host_seed, self.expected_code]


def search(exceeds):
    """Code after the five trials, each bit cleared where exceeds(trial code) holds."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if not exceeds(trial):
            code = trial
    return code


def settled_nv(step_nv, tau_ps, settle_ns=INJ_TO_CCLK_NS):
    """Part of a step that a one-pole loop has settled settle_ns after inj, computed as the testbench does."""
    return step_nv * (1.0 - math.exp(-settle_ns * 1000.0 / tau_ps))


def settled_search(steps_nv, taus_ps, threshold_nv, drift_nv, settle_ns=INJ_TO_CCLK_NS):
    """The testbench comparator's five decisions on the integers of a table row."""
    return search(lambda trial: settled_nv(steps_nv[trial], taus_ps[trial], settle_ns) + drift_nv > threshold_nv)


def model_search(channel, threshold_v, drift_v, settle_s=INJ_TO_CCLK_NS / NANO):
    """The same decisions on the model's own step and bandwidth at each trial code."""
    def exceeds(trial):
        tau = 1 / (2 * math.pi * channel.bandwidth_hz(trial))
        return channel.step_v(trial) * (1 - math.exp(-settle_s / tau)) + drift_v > threshold_v
    return search(exceeds)


def reference_window(settled, target):
    """On the search's path to target, the kept trial that settles highest and the dropped trial that settles lowest."""
    kept, dropped = None, None
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if target >> bit & 1:
            if kept is None or settled[trial] > settled[kept]:
                kept = trial
            code = trial
        elif dropped is None or settled[trial] < settled[dropped]:
            dropped = trial
    return kept, dropped


def sweep_reference(settled, target):
    """A reference midway between those two settled steps, and why no reference reaches target, if none does."""
    kept, dropped = reference_window(settled, target)
    lsb = (max(settled) - min(settled)) / (len(CODES) - 1)
    low = settled[kept] if kept is not None else settled[dropped] - lsb
    high = settled[dropped] if dropped is not None else settled[kept] + lsb
    reference = math.floor((low + high) / 2)
    if kept is not None and dropped is not None and not low < high:
        return reference, (f"trial {kept} settles to {low:.0f} nV, not below trial {dropped} at {high:.0f} nV")
    return reference, None


def make_case(kind, corner_index, corner, rng, offset_uv, light, bias_delay, target_code=None,
              cmp_mode=MODEL, **timing):
    """One mismatch draw at a corner with its search inputs and the testbench's expected code."""
    channel = corner.channel.with_mismatch(rng)
    drift_v = light * DARK_LIMIT_A * CAZ_TO_CCLK_S / channel.cf_eff(channel.ctot_code)

    steps_nv = [round(channel.step_v(code) * NANO) for code in CODES]
    taus_ps = [round(PICO / (2 * math.pi * channel.bandwidth_hz(code))) for code in CODES]
    reference_nv = round(REF_STEP_V * NANO)
    offset_nv = offset_uv * 1000
    drift_nv = round(drift_v * NANO)

    # Aim the sweep at one code with the reference midway between the settled steps around it
    miss = None
    if target_code is not None:
        settled = [settled_nv(step, tau) + drift_nv for step, tau in zip(steps_nv, taus_ps)]
        reference_nv, miss = sweep_reference(settled, target_code)
        reference_nv -= offset_nv

    threshold_nv = reference_nv + offset_nv
    expected = settled_search(steps_nv, taus_ps, threshold_nv, drift_nv)

    # Refuse a case whose rounding to the table's integers flips a decision, because the bench
    # would then judge a different search from the model's.
    if cmp_mode == MODEL and model_search(channel, threshold_nv / NANO, drift_nv / NANO) != expected:
        raise ValueError(f"{kind} case at {corner.name}: a decision lies within the table's rounding of the reference")
    if cmp_mode == STUCK_HIGH:
        expected = search(lambda trial: True)
    elif cmp_mode == STUCK_LOW:
        expected = search(lambda trial: False)

    if target_code is not None and expected != target_code and miss is None:
        raise ValueError(f"sweep at {corner.name}: code {target_code} has a reference window but the search ends at {expected}")

    case = Case(kind, corner_index, steps_nv, taus_ps, reference_nv, offset_nv, drift_nv, bias_delay,
                int(rng.integers(1, 1 << 16)), expected, cmp_mode=cmp_mode, target_code=target_code, **timing)
    return case, miss


def build_cases(corners, seed=SEED):
    """Every case, corner by corner, from one fixed seed, and the codes that the sweep cannot reach."""
    rng = np.random.default_rng(seed)
    cases = []
    misses = []

    for corner_index, corner in enumerate(corners.values()):
        def add(kind, offset_uv=None, light=None, bias_delay=None, **settings):
            if offset_uv is None:
                offset_uv = int(rng.integers(-OFFSET_LIMIT_UV, OFFSET_LIMIT_UV + 1))
            if light is None:
                light = float(rng.uniform())
            if bias_delay is None:
                bias_delay = int(rng.integers(0, 20))
            case, miss = make_case(kind, corner_index, corner, rng, offset_uv, light, bias_delay, **settings)
            case.case_id = len(cases)
            cases.append(case)
            if miss is not None:
                misses.append((case.target_code, corner.name, miss))

        # offset ends, dark and at the dark limit
        for offset_uv in (-OFFSET_LIMIT_UV, OFFSET_LIMIT_UV):
            for light in (0.0, 1.0):
                add("ends", offset_uv, light)

        # plain draws
        for _ in range(PLAIN_CASES):
            add("plain")

        # late bias_ok
        for _ in range(LATE_BIAS_CASES):
            add("late_bias", bias_delay=int(rng.integers(100, 800)))

        # rst_n pulsed during the search, while waiting for bias_ok and after cal_done
        for _ in range(RESTART_CASES):
            add("restart_search", reset_cycle=int(rng.integers(3, SEARCH_CYCLES + 1)))
        for _ in range(WAITING_RESTART_CASES):
            delay = int(rng.integers(30, 120))
            add("restart_waiting", bias_delay=delay, wait_reset=int(rng.integers(1, delay - 2)))
        for _ in range(DONE_RESTART_CASES):
            add("restart_done", reset_cycle=int(rng.integers(DONE_CYCLE + 1, DONE_CYCLE + AFTER_DONE - 20)))

        # bias_ok pulses sampled on no edge, one edge and two edges, each shorter than two cycles
        for low_ns, high_ns in ((100, 700), (900, 1700), (1850, 1950)):
            start = int(rng.integers(1, 20))
            add("bias_glitch", bias_delay=start + int(rng.integers(8, 30)), glitch_at=start,
                glitch_ns=int(rng.integers(low_ns // 10, high_ns // 10 + 1)) * 10)

        # comparator stuck high and stuck low
        add("stuck_high", cmp_mode=STUCK_HIGH)
        add("stuck_low", cmp_mode=STUCK_LOW)

        # host trim during the search, after cal_done and across it
        start = int(rng.integers(0, 250))
        add("host_trim_search", trim_from=start, trim_to=start + int(rng.integers(10, 60)))
        start = int(rng.integers(DONE_CYCLE + 1, DONE_CYCLE + 50))
        add("host_trim_done", trim_from=start, trim_to=start + int(rng.integers(5, 30)))
        add("host_trim_across", trim_from=int(rng.integers(DONE_CYCLE - 40, DONE_CYCLE)),
            trim_to=int(rng.integers(DONE_CYCLE + 5, DONE_CYCLE + 60)))

        # reference swept over every code, dark and with no offset
        for code in CODES:
            add("sweep", 0, 0.0, target_code=code)

    return cases, misses


def write_table(cases, path):
    with open(path, "w") as handle:
        handle.write(f"# generated by model/logic_table.py: {COLUMNS}\n")
        for case in cases:
            row = case.row()
            if len(row) != FIELDS:
                raise ValueError(f"case {case.case_id} has {len(row)} of {FIELDS} fields")
            handle.write(" ".join(str(value) for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the case table of the calibration logic testbench.")
    parser.add_argument("corner_params", help="CSV of block-run parameters, one row a corner")
    parser.add_argument("table", help="case table to write")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    corners = load_corners(arguments.corner_params)
    cases, misses = build_cases(corners, arguments.seed)
    write_table(cases, arguments.table)

    print(f"logic table: {len(cases)} cases at {', '.join(corners)} written to {arguments.table}")
    kinds = Counter(case.kind for case in cases)
    print("logic table: " + ", ".join(f"{count} {kind}" for kind, count in kinds.items()))
    codes = [case.expected_code for case in cases]
    print(f"logic table: expected codes {min(codes)} to {max(codes)}")

    # List every sweep code that no reference reaches
    for index, name in enumerate(corners):
        reached = {case.expected_code for case in cases
                   if case.kind == "sweep" and case.corner == index and case.expected_code == case.target_code}
        print(f"logic table: sweep at {name} reaches {len(reached)} of {len(CODES)} codes")
    for code, name, reason in misses:
        print(f"logic table: MISS code {code} unreachable at {name}: {reason}")


if __name__ == "__main__":
    sys.exit(main())
