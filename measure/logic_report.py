"""Calibration logic results from the Icarus logs"""

import argparse
import re
import sys

BENCH_FAIL = re.compile(r"FAIL case (\d+) (\w+): \S.*")
BENCH_PROGRESS = re.compile(r"progress: \d+ cases run, \d+ failures")
BENCH_SUMMARY = re.compile(r"SUMMARY cases (\d+) checks (\d+) failures (\d+)")
RESET_UNKNOWN = re.compile(r"UNKNOWN cycle (\d+) (\w+) [01xzXZ]+")
RESET_SUMMARY = re.compile(r"SUMMARY cycles (\d+) outputs (\d+) unknowns (\d+)")
# printed by the RTL's assertions on an unknown decision input
DESIGN_ASSERT = re.compile(r"ASSERT \S+: \S.*")


class ReportError(Exception):
    pass


def _lines(text):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line:
            yield number, line


def _one_summary(summaries, name):
    if not summaries:
        raise ReportError(f"{name}: no summary line, so the simulation did not finish")
    if len(summaries) > 1:
        raise ReportError(f"{name}: {len(summaries)} summary lines")
    return summaries[0]


def bench_failures(text, cases=None):
    """Failed checks of the testbench log and the design's assertions in it.

    The summary counts the testbench's own FAIL lines and must agree with them. Every ASSERT line
    then adds one failure, because the testbench cannot see an assertion that the design prints.
    """
    failed = set()
    asserts = 0
    summaries = []
    for number, line in _lines(text):
        if match := BENCH_FAIL.fullmatch(line):
            key = (int(match.group(1)), match.group(2))
            if key in failed:
                raise ReportError(f"bench log line {number}: case {key[0]} fails {key[1]} twice")
            failed.add(key)
        elif DESIGN_ASSERT.fullmatch(line):
            asserts += 1
        elif match := BENCH_SUMMARY.fullmatch(line):
            summaries.append(tuple(int(value) for value in match.groups()))
        elif not BENCH_PROGRESS.fullmatch(line):
            raise ReportError(f"bench log line {number} unreadable: {line!r}")

    run, checks, failures = _one_summary(summaries, "bench log")
    if run == 0:
        raise ReportError("bench log: no case was run")
    if cases is not None and run != cases:
        raise ReportError(f"bench log: {run} cases run, the table holds {cases}")
    if failures != len(failed):
        raise ReportError(f"bench log: summary says {failures} failures, {len(failed)} FAIL lines")
    if failures > checks:
        raise ReportError(f"bench log: {failures} failures in {checks} checks")
    return failures + asserts


def reset_unknowns(text):
    """Unknown outputs counted by the reset test, and the design's assertions on unknown inputs.

    The summary counts the UNKNOWN lines and must agree with them. Every ASSERT line adds one.
    """
    listed = 0
    asserts = 0
    summaries = []
    for number, line in _lines(text):
        if RESET_UNKNOWN.fullmatch(line):
            listed += 1
        elif DESIGN_ASSERT.fullmatch(line):
            asserts += 1
        elif match := RESET_SUMMARY.fullmatch(line):
            summaries.append(tuple(int(value) for value in match.groups()))
        else:
            raise ReportError(f"reset log line {number} unreadable: {line!r}")

    cycles, outputs, unknowns = _one_summary(summaries, "reset log")
    if cycles == 0 or outputs == 0:
        raise ReportError("reset log: nothing was sampled")
    if unknowns != listed:
        raise ReportError(f"reset log: summary says {unknowns} unknowns, {listed} UNKNOWN lines")
    if unknowns > cycles * outputs:
        raise ReportError(f"reset log: {unknowns} unknowns in {cycles} cycles of {outputs} outputs")
    return unknowns + asserts


def table_cases(path):
    """Cases in a case table, comment lines aside."""
    with open(path) as handle:
        return sum(1 for line in handle if line.strip() and not line.lstrip().startswith("#"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the calibration logic bench.")
    parser.add_argument("bench_log")
    parser.add_argument("reset_log")
    parser.add_argument("--cases", help="case table that the bench read")
    arguments = parser.parse_args(argv)

    cases = table_cases(arguments.cases) if arguments.cases else None
    with open(arguments.bench_log, errors="replace") as handle:
        bench_text = handle.read()
    with open(arguments.reset_log, errors="replace") as handle:
        reset_text = handle.read()

    try:
        failures = bench_failures(bench_text, cases)
        unknowns = reset_unknowns(reset_text)
    except ReportError as error:
        print(f"logic report: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
