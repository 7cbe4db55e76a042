"""Calibration logic logs"""

from pathlib import Path

import pytest

from measure.logic_report import ReportError, bench_failures, main, reset_unknowns, table_cases

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def reversed_lines(log):
    return "\n".join(reversed(log.splitlines())) + "\n"


# known answers

def test_three_failures_count_three():
    assert bench_failures(text("logic_bench_three.log"), cases=120) == 3


def test_failures_in_either_order():
    log = text("logic_bench_three.log")
    assert bench_failures(reversed_lines(log), cases=120) == 3


def test_clean_bench():
    assert bench_failures("progress: 50 cases run, 0 failures\nSUMMARY cases 50 checks 360 failures 0\n") == 0


def test_two_unknowns_count_two():
    assert reset_unknowns(text("logic_reset_two.log")) == 2
    assert reset_unknowns(reversed_lines(text("logic_reset_two.log"))) == 2


def test_assert_lines_count_as_bench_failures():
    assert bench_failures(text("logic_bench_assert.log"), cases=60) == 3
    assert bench_failures(reversed_lines(text("logic_bench_assert.log")), cases=60) == 3


def test_assert_lines_count_as_unknowns():
    assert reset_unknowns(text("logic_reset_assert.log")) == 3


def test_assert_lines_stay_out_of_the_summary_agreement():
    with pytest.raises(ReportError, match="FAIL lines"):
        bench_failures(text("logic_bench_assert.log").replace("failures 1", "failures 3"))
    with pytest.raises(ReportError, match="UNKNOWN lines"):
        reset_unknowns(text("logic_reset_assert.log").replace("unknowns 1", "unknowns 3"))


def test_clean_reset():
    assert reset_unknowns("SUMMARY cycles 435 outputs 7 unknowns 0\n") == 0


# runs that did not finish

def test_bench_without_summary_fails():
    with pytest.raises(ReportError, match="no summary"):
        bench_failures(text("logic_bench_crashed.log"))


def test_empty_logs_fail():
    with pytest.raises(ReportError):
        bench_failures("")
    with pytest.raises(ReportError):
        reset_unknowns("")


def test_bench_error_line_fails():
    with pytest.raises(ReportError, match="unreadable"):
        bench_failures("ERROR cannot open case table cases.txt\n")


def test_reset_without_summary_fails():
    with pytest.raises(ReportError, match="no summary"):
        reset_unknowns("UNKNOWN cycle 3 rst x\n")
    with pytest.raises(ReportError, match="unreadable"):
        reset_unknowns("ERROR cal_done not seen within 1000 cycles\n")


def test_no_case_run_fails():
    with pytest.raises(ReportError, match="no case"):
        bench_failures("SUMMARY cases 0 checks 0 failures 0\n")


# garbled lines

@pytest.mark.parametrize(
    "line",
    [
        "SUMMARY cases 120 checks 842 failures",
        "SUMMARY cases 120 checks 842 failures three",
        "FAIL case 7 final_code",
        "FAIL case seven final_code: trim 14, expected 13",
        "failures = 0",
        "VCD warning: something",
        "ASSERT cal_bench.dut:",
        "ASSERT: cmp unknown at the decision",
        "ERROR phase table: gsw 4, rst 3, caz 16 and inj 17 are not released in order",
        "ERROR case table line 2 has 78 of 79 fields",
    ],
)
def test_garbled_bench_line_fails(line):
    log = text("logic_bench_three.log") + line + "\n"
    with pytest.raises(ReportError):
        bench_failures(log, cases=120)


@pytest.mark.parametrize(
    "line",
    ["UNKNOWN cycle 4 rst", "UNKNOWN cycle 4 rst 2", "SUMMARY cycles 435 outputs 7", "reset_unknowns = 0",
     "ASSERT reset_test.dut"],
)
def test_garbled_reset_line_fails(line):
    with pytest.raises(ReportError):
        reset_unknowns(text("logic_reset_two.log") + line + "\n")


# counts that disagree

def test_summary_against_fail_lines():
    log = text("logic_bench_three.log").replace("failures 3", "failures 2")
    with pytest.raises(ReportError, match="FAIL lines"):
        bench_failures(log)


def test_two_summaries_fail():
    log = text("logic_bench_three.log")
    with pytest.raises(ReportError, match="summary lines"):
        bench_failures(log + "SUMMARY cases 120 checks 842 failures 3\n")


def test_cases_against_table():
    with pytest.raises(ReportError, match="table holds"):
        bench_failures(text("logic_bench_three.log"), cases=352)


def test_same_check_twice_fails():
    line = "FAIL case 7 final_code: corner 3, cycle 323 after bias_ok: trim 14, expected 13\n"
    with pytest.raises(ReportError, match="twice"):
        bench_failures(text("logic_bench_three.log") + line)


def test_unknowns_against_lines():
    with pytest.raises(ReportError, match="UNKNOWN lines"):
        reset_unknowns(text("logic_reset_two.log").replace("unknowns 2", "unknowns 0"))


# command line

def test_figures_printed(tmp_path, capsys):
    table = tmp_path / "cases.txt"
    table.write_text("# columns\n" + "0 0 1\n" * 120)
    assert table_cases(table) == 120
    assert main(["--cases", str(table), str(CASES / "logic_bench_three.log"), str(CASES / "logic_reset_two.log")]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "reset_unknowns = 2"]


def test_figures_count_assert_lines(tmp_path, capsys):
    table = tmp_path / "cases.txt"
    table.write_text("# columns\n" + "0 0 1\n" * 60)
    assert main(["--cases", str(table), str(CASES / "logic_bench_assert.log"), str(CASES / "logic_reset_assert.log")]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "reset_unknowns = 3"]


def test_no_figure_from_a_crashed_run(capsys):
    status = main([str(CASES / "logic_bench_crashed.log"), str(CASES / "logic_reset_two.log")])
    captured = capsys.readouterr()
    assert status == 1
    assert "=" not in captured.out
    assert "no summary" in captured.err


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "cal_bench.log"), str(CASES / "logic_reset_two.log")])
