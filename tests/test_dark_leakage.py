"""Dark leakage at the channel input."""

import pytest

from measure.dark_leakage import input_referred, main, referral
from measure.trim_law import ELECTRON
from tests.test_trim_steps import printed

UNIT = 8.3e-15


def write_dark(folder, leak_x=lambda code: (-300 + 14 * code) * 1e-15, leak_in=19e-15):
    """Divider in units: Cf and C1 six each, C2 thirty plus the code, gain q (C1+C2+Cf)/(Cf C1)."""
    with open(folder / "dark.txt", "w") as handle:
        handle.write("# code cf_eff c_x_in c_x leak_in leak_x\n")
        for code in range(32):
            c_x = (42 + code) * UNIT
            cf_eff = 36 * UNIT**2 / c_x
            handle.write(f"{code} {cf_eff:.9e} {6 * UNIT:.9e} {c_x:.9e} {leak_in:.9e} {leak_x(code):.9e}\n")


def gain(code):
    return ELECTRON * (42 + code) * UNIT / (36 * UNIT**2) * 1e6


def nearest():
    return min(range(32), key=lambda code: abs(gain(code) - 30))


def test_referral_and_input():
    assert referral(6.0, 42.0) == pytest.approx(1 / 7)
    assert input_referred(19e-15, -294.5e-15, 0.1393) == pytest.approx(-22.02e-15, rel=1e-3)


@pytest.mark.parametrize("c_x_in, c_x", [(0.0, 42.0), (-6.0, 42.0), (42.0, 42.0), (float("nan"), 42.0)])
def test_bad_referral_fails(c_x_in, c_x):
    with pytest.raises(ValueError):
        referral(c_x_in, c_x)


def test_known_codes(tmp_path, capsys):
    write_dark(tmp_path)
    main(str(tmp_path))
    figures = printed(capsys)
    code = nearest()
    assert figures["at30_code"] == code
    assert figures["code0_leak_in_fa"] == pytest.approx(19)
    assert figures["code0_leak_x_fa"] == pytest.approx(-300)
    assert figures["code0_input_fa"] == pytest.approx(19 - 300 * 6 / 42, rel=1e-3)
    assert figures["code31_input_fa"] == pytest.approx(19 + (-300 + 14 * 31) * 6 / 73, rel=1e-3)
    assert figures["at30_input_fa"] == pytest.approx(19 + (-300 + 14 * code) * 6 / (42 + code), rel=1e-3)
    assert figures["leakage_fa"] == pytest.approx(figures["code31_input_fa"])


@pytest.mark.parametrize("first, last, worst", [(-100, 1000, "code31"), (-1000, 100, "code0")])
def test_worst_in_both_orders(tmp_path, capsys, first, last, worst):
    write_dark(tmp_path, leak_x=lambda code: (first + (last - first) * code / 31) * 1e-15, leak_in=0.0)
    main(str(tmp_path))
    figures = printed(capsys)
    assert figures["code0_input_fa"] == pytest.approx(first * 6 / 42, rel=1e-3)
    assert figures["code31_input_fa"] == pytest.approx(last * 6 / 73, rel=1e-3)
    assert figures["leakage_fa"] == pytest.approx(figures[f"{worst}_input_fa"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(str(tmp_path))


@pytest.mark.parametrize("line", ["5 1e-15 2e-15 3e-15 4e-15", "5 1e-15 2e-15 3e-15 4e-15 x", "5 6e-15 5e-14 4e-14 1e-14 1e-14"])
def test_garbled_table_fails(tmp_path, line):
    write_dark(tmp_path)
    lines = (tmp_path / "dark.txt").read_text().splitlines()
    lines[6] = line
    (tmp_path / "dark.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        main(str(tmp_path))
