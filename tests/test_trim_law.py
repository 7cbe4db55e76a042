"""Trim law of the divider."""

import pytest

from measure.trim_law import ELECTRON, gain_uv_e, law, main, nearest_code, read_codes, read_injector, report, worst_signed
from tests.test_trim_steps import printed, write_case


def popcount_gains(unit=0.5, extra=0.05, start=20.0):
    """Gains in which every closed bit adds its units and one fixed extra, as a switch's own capacitance does."""
    return [start + unit * code + extra * bin(code).count("1") for code in range(32)]


def steps_to_gains(steps, start=22.0):
    gains = [start]
    for step in steps:
        gains.append(gains[-1] + step)
    return gains


def write_law(folder, gains, cinj_ratio=1.0):
    with open(folder / "trim_law.txt", "w") as handle:
        handle.write("# code, then Cf_eff in F from out to in with x free\n")
        for code, gain in enumerate(gains):
            handle.write(f"{code} {ELECTRON / (gain * 1e-6):.9e}\n")
    (folder / "injector.txt").write_text(f"cinj {8.3e-15 * cinj_ratio:.9e}\ncinj_design 8.3e-15\n")


def test_gain_from_capacitance():
    assert gain_uv_e(ELECTRON / 30e-6) == pytest.approx(30.0)
    assert gain_uv_e(5.34e-15) == pytest.approx(30.003, rel=1e-4)


def test_known_major_carry():
    # The carry from 15 to 16 loses three extras and gains none: u - 3e against u + 5e/31.
    steps, mean, dnl = law(popcount_gains())
    assert mean == pytest.approx(0.5 + 0.25 / 31)
    assert steps[15] == pytest.approx(0.35)
    code, worst = worst_signed(dnl)
    assert code == 15
    assert worst == pytest.approx((0.35 - mean) / mean)
    assert worst == pytest.approx(-0.31111, abs=1e-4)
    assert dnl[0] == pytest.approx((0.55 - mean) / mean)


@pytest.mark.parametrize("values, index, value", [
    ([0.1, -0.3, 0.2], 1, -0.3),
    ([0.2, -0.3, 0.1], 1, -0.3),
    ([-0.1, 0.3, -0.2], 1, 0.3),
    ([-0.2, 0.3, -0.1], 1, 0.3),
])
def test_worst_keeps_its_sign(values, index, value):
    assert worst_signed(values) == (index, value)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_step_in_both_orders(reverse):
    steps = [0.5] * 31
    steps[3] = 0.8
    steps[20] = 0.3
    if reverse:
        steps = steps[::-1]
    _, mean, dnl = law(steps_to_gains(steps))
    code, worst = worst_signed(dnl)
    assert mean == pytest.approx(0.5 + 0.1 / 31)
    assert code == (27 if reverse else 3)
    assert worst == pytest.approx((0.8 - mean) / mean)


def test_falling_gain_fails():
    with pytest.raises(ValueError):
        law(popcount_gains()[::-1])


def test_nearest_code():
    gains = popcount_gains(start=22.0)
    assert nearest_code(gains) == 16
    assert nearest_code(gains, target=22.6) == 1
    assert nearest_code(gains[::-1]) == 15


def test_report_figures(tmp_path, capsys):
    gains = popcount_gains(start=22.0)
    write_law(tmp_path, gains)
    report(str(tmp_path))
    figures = printed(capsys)
    assert figures["dnl_lsb"] == pytest.approx(-0.31111, abs=1e-4)
    assert figures["dnl_code"] == 15
    assert figures["code_nearest"] == 16
    assert figures["step_below_pct"] == pytest.approx(100 * 0.35 / 29.7, rel=1e-3)
    assert figures["step_above_pct"] == pytest.approx(100 * 0.55 / 30.05, rel=1e-3)
    table = (tmp_path / "trim_law_steps.txt").read_text().splitlines()
    assert len(table) == 33
    assert table[16].split()[0] == "15"
    assert float(table[16].split()[4]) == pytest.approx(-0.3111, abs=1e-4)


def test_bench_post_prints_both_parts(tmp_path, capsys):
    gains = popcount_gains(start=22.0)
    write_case(tmp_path, (2e-6, 2e-6, 2e-6), nearest=f"nearest{nearest_code(gains)}")
    write_law(tmp_path, gains)
    main(str(tmp_path))
    figures = printed(capsys)
    assert "range_up_pct" in figures
    assert "dnl_lsb" in figures
    assert figures["settle_code"] == figures["code_nearest"]


def test_settling_step_off_the_nearest_code_fails(tmp_path):
    gains = popcount_gains(start=22.0)
    write_case(tmp_path, (2e-6, 2e-6, 2e-6), nearest=f"nearest{nearest_code(gains) + 1}")
    write_law(tmp_path, gains)
    with pytest.raises(ValueError):
        main(str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report(str(tmp_path))


@pytest.mark.parametrize("change", ["drop", "twice", "word", "columns", "fraction", "nan", "negative", "range"])
def test_garbled_table_fails(tmp_path, change):
    lines = [f"{code} {ELECTRON / ((22 + 0.5 * code) * 1e-6):.9e}" for code in range(32)]
    if change == "drop":
        del lines[7]
    elif change == "twice":
        lines[7] = lines[6]
    elif change == "word":
        lines[7] = "7 invalid"
    elif change == "columns":
        lines[7] += " 1e-15"
    elif change == "fraction":
        lines[7] = "7.5 6e-15"
    elif change == "nan":
        lines[7] = "7 nan"
    elif change == "negative":
        lines[7] = "7 -6e-15"
    elif change == "range":
        lines.append("32 6e-15")
    (tmp_path / "trim_law.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        report(str(tmp_path))


def test_read_codes_returns_rows_in_order(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f"{code} {code * 2} {code * 3}\n" for code in reversed(range(32))))
    rows = read_codes(str(path), 2)
    assert rows[5] == [10.0, 15.0]
    assert rows[31] == [62.0, 93.0]


def test_nearest_code_follows_the_test_charge(tmp_path, capsys):
    # A 20% larger unit raises the test gain, so calibration aims at a lower absolute gain
    gains = popcount_gains(start=22.0)
    write_law(tmp_path, gains, cinj_ratio=1.2)
    report(str(tmp_path))
    figures = printed(capsys)
    assert figures["code_nearest"] == nearest_code([1.2 * gain for gain in gains])
    assert figures["code_nearest"] < nearest_code(gains)
    assert figures["gain_nearest_uv_e"] == pytest.approx(30, abs=0.3)


@pytest.mark.parametrize("text", ["cinj 8e-15\n", "cinj 8e-15\ncinj_design 0\n", "cinj x\ncinj_design 8e-15\n",
                                  "cinj 8e-15\ncinj 8e-15\ncinj_design 8e-15\n", "cinj 8e-15 1\ncinj_design 8e-15\n"])
def test_garbled_injector_fails(tmp_path, text):
    (tmp_path / "injector.txt").write_text(text)
    with pytest.raises(ValueError):
        read_injector(str(tmp_path / "injector.txt"))
