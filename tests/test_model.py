"""Channel model equations"""

import math

import numpy as np
import pytest

from model.cinta import (
    BOLTZMANN,
    CDS_INTERVAL,
    ELECTRON,
    REF_STEP_V,
    Channel,
    ctia_fpn,
    divider_fpn,
    load_corners,
    trim_units,
    unit_mismatch,
)

UNIT = 8.3232e-15


def channel(**changes):
    values = dict(unit=UNIT, cx=0.0, cio=0.0, a_dc=1e12, ctot=230e-15, cl=2.4e-12, cl_low=2.8e-12, xi=1.0, flicker=0.0,
                  gm=30e-6)
    values.update(changes)
    return Channel(**values)


# conversion gain

def test_divider_gain_known_answer():
    ideal = channel()
    # code 16 puts 44 units in C2: Cf_eff = 36/56 of a unit
    assert trim_units(16) == 16
    assert ideal.cf_eff(16) == pytest.approx(UNIT * 36 / 56, rel=1e-9)
    assert ideal.gain_uv_e(16) == pytest.approx(ELECTRON / (UNIT * 36 / 56) * 1e6)
    assert ideal.gain_uv_e(16) == pytest.approx(29.94, abs=0.01)
    assert ideal.gain_uv_e(0, high_gain=False) == pytest.approx(3.208, abs=0.001)


def test_gain_rises_with_code_and_parasitics():
    ideal = channel()
    law = ideal.trim_law()
    assert all(later > earlier for earlier, later in zip(law, law[1:]))
    assert channel(cx=10e-15).gain_uv_e(14) > ideal.gain_uv_e(14)
    assert channel(cio=0.1e-15).gain_uv_e(14) < ideal.gain_uv_e(14)


def test_cio_costs_about_two_percent_a_tenth_femtofarad():
    loss = 1 - channel(cio=0.1e-15).gain_uv_e(16) / channel().gain_uv_e(16)
    assert loss == pytest.approx(0.1 / (5.35 + 0.1), rel=0.01)


def test_finite_gain_loses_one_over_a_beta():
    ideal, finite = channel(), channel(a_dc=4000, ctot_code=16)
    beta = finite.beta(16)
    assert beta == pytest.approx(UNIT * 36 / 56 / 230e-15)
    assert finite.gain_uv_e(16) / ideal.gain_uv_e(16) == pytest.approx(1 / (1 + 1 / (4000 * beta)))


def test_plate_coupling_adds_to_cf_and_c1():
    plain = channel()
    coupled = channel(cf_bits=(0.0, 0.0, 1e-15, 0.0, 0.0), c1_bits=(0.0, 0.0, 0.0, 2e-15, 0.0))
    # code 12 sets bits 2 and 3
    cf, c1 = 6 * UNIT + 1e-15, 6 * UNIT + 2e-15
    assert coupled.cf_eff(12) == pytest.approx(cf * c1 / (cf + c1 + (28 + 12) * UNIT), rel=1e-9)
    assert coupled.cf_eff(3) == pytest.approx(plain.cf_eff(3))
    assert coupled.cf_eff(12, high_gain=False) == pytest.approx(cf)


def test_input_capacitance_follows_code():
    model = channel(ctot=230e-15, ctot_code=14)
    assert model.input_capacitance(14) == pytest.approx(230e-15)
    assert model.input_capacitance(31) > model.input_capacitance(14) > model.input_capacitance(0)


def test_test_gain_scales_with_injector():
    ideal = channel()
    assert ideal.test_gain_uv_e(14) == pytest.approx(ideal.gain_uv_e(14))
    assert channel(cinj=1.05 * UNIT).test_gain_uv_e(14) == pytest.approx(1.05 * ideal.gain_uv_e(14))


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        channel(unit=0.0)
    with pytest.raises(ValueError):
        channel(cx=-1e-15)
    with pytest.raises(ValueError):
        channel().cf_eff(32)


# trim law and search

def test_search_lands_below_the_reference():
    model = channel(cx=5e-15)
    for offset in (-0.009, 0.0, 0.009):
        code = model.search(offset_v=offset)
        assert model.step_v(code) <= REF_STEP_V + offset < model.step_v(code + 1)


def test_search_follows_offset_sign():
    model = channel(cx=5e-15)
    assert model.search(offset_v=0.03) > model.search() > model.search(offset_v=-0.03)


def test_lsb_is_one_unit_in_forty_at_code_zero():
    assert channel().lsb_pct(0) == pytest.approx(100 / 40, rel=0.01)
    with pytest.raises(ValueError):
        channel().lsb_pct(31)


# read noise

def test_thermal_noise_known_answer():
    model = channel(xi=2.0, temp_c=70.0)
    charge_sq = 2.0 * BOLTZMANN * 343.15 * model.cf_eff(14) * 230e-15 / 2.4e-12
    assert model.thermal_noise_e(14) == pytest.approx(math.sqrt(2 * charge_sq) / ELECTRON)


def test_flicker_noise_known_answer():
    # 4 sin^2 weighting over a one-pole band integrates to 2 (ln(wc T) + Euler's gamma)
    model = channel(flicker=1e-12, xi=0.0)
    corner = model.bandwidth_hz(14)
    expected = 1e-12 * 2 * (math.log(2 * math.pi * corner * CDS_INTERVAL) + 0.5772157)
    assert model.flicker_noise_e(14) == pytest.approx(math.sqrt(expected) * 230e-15 / ELECTRON, rel=0.01)


def test_noise_adds_in_power():
    model = channel(flicker=1e-12, xi=2.0)
    assert model.read_noise_e(14) == pytest.approx(math.hypot(model.thermal_noise_e(14), model.flicker_noise_e(14)))


# mismatch

def test_unit_mismatch_from_the_kit():
    assert unit_mismatch() == pytest.approx(0.0023, abs=0.0001)


# parameters file

HEADER = ("corner,vdd,unit,cf,c1,c2_fixed,c2_bit0,c2_bit1,c2_bit2,c2_bit3,c2_bit4,"
          "cf_bit0,cf_bit1,cf_bit2,cf_bit3,cf_bit4,c1_bit0,c1_bit1,c1_bit2,c1_bit3,c1_bit4,"
          "c2_pair01,c2_pair02,c2_pair03,c2_pair04,c2_pair12,c2_pair13,c2_pair14,c2_pair23,c2_pair24,c2_pair34,"
          "cx,cio,a_dc,ctot,cl,cl_low,xi,flicker,gm,temp_c,ctot_code\n")
GROUPS = ("5.2e-14,5.1e-14,2.5e-13,1.4e-14,2.2e-14,4e-14,7.4e-14,1.5e-13,"
          "1e-17,2.4e-16,2.6e-16,1.6e-17,1.1e-17,0,8e-18,1e-17,1.6e-16,5e-16,"
          "0,0,0,-4e-16,0,0,0,-1.4e-15,0,-4.8e-15")


def row(unit="8.3e-15", groups=GROUPS, cx="2e-14"):
    return f"tt,1.8,{unit},{groups},{cx},8e-17,5000,2.3e-13,2.4e-12,2.8e-12,2.5,1e-12,3e-05,27,14\n"


def test_corners_load(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text("# generated\n" + HEADER + row())
    channel = load_corners(path)["tt"].channel
    assert load_corners(path)["tt"].vdd == 1.8
    assert channel.unit == pytest.approx(8.3e-15)
    assert channel.cf == pytest.approx(5.2e-14)
    assert channel.c2_bits[0] == pytest.approx(1.4e-14)
    assert channel.c2_bits[4] == pytest.approx(1.5e-13)
    assert channel.c2(1) - channel.c2(0) == pytest.approx(1.4e-14)
    assert channel.cf_at(6) - channel.cf == pytest.approx(5e-16)
    assert channel.c1_at(16) - channel.c1 == pytest.approx(5e-16)
    assert channel.c2(24) - channel.c2(0) == pytest.approx(7.4e-14 + 1.5e-13 - 4.8e-15)
    assert channel.c2(28) - channel.c2(0) == pytest.approx(4e-14 + 7.4e-14 + 1.5e-13 - 1.4e-15 - 4.8e-15)
    assert channel.cl_low == pytest.approx(2.8e-12)
    assert channel.ctot_code == 14


def test_corner_with_a_missing_value_fails(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text(HEADER + row(cx=""))
    with pytest.raises(ValueError):
        load_corners(path)


def test_garbled_or_missing_corners_fail(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text(HEADER + row(unit="junk"))
    with pytest.raises(ValueError):
        load_corners(path)
    with pytest.raises(FileNotFoundError):
        load_corners(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(ValueError):
        load_corners(tmp_path / "empty.csv")


# mismatch draw

def drawn_spread(name, draws=20000, **changes):
    rng = np.random.default_rng(5)
    nominal = channel(**changes)
    values = np.array([getattr(nominal.with_mismatch(rng, sigma_unit=0.01), name) for _ in range(draws)])
    return float(np.std(values) / UNIT)


@pytest.mark.parametrize("name, units", [("cinj", 1), ("cf", 6), ("c1", 6), ("c2_fixed", 28)])
def test_group_spread_grows_with_the_square_root_of_its_units(name, units):
    # 1% a unit: a group of n independent units spreads by sqrt(n)·1% of a unit in farads
    assert drawn_spread(name) == pytest.approx(0.01 * math.sqrt(units), rel=0.03)


def test_trim_bit_spread_follows_its_units_not_its_wiring():
    rng = np.random.default_rng(6)
    # each bit carries 3 fF of switch and wiring beside its units
    nominal = channel(c2_bits=tuple(units * UNIT + 3e-15 for units in (1, 2, 4, 8, 16)))
    bits = np.array([nominal.with_mismatch(rng, sigma_unit=0.01).c2_bits for _ in range(20000)])
    spreads = np.std(bits, axis=0) / UNIT
    assert spreads == pytest.approx([0.01 * math.sqrt(units) for units in (1, 2, 4, 8, 16)], rel=0.03)
    assert np.mean(bits, axis=0) == pytest.approx(nominal.c2_bits, rel=1e-3)


def test_fixed_code_fpn_from_units_known_answer():
    # The gain goes as 56/(Cf·C1) in units at code 14, so one unit of Cf or C1 moves it by
    # 1/56 - 1/6 and one of C2's 44 units by 1/56, each times the unit's 1%.
    rng = np.random.default_rng(8)
    nominal = channel()
    gains = np.array([nominal.with_mismatch(rng, sigma_unit=0.01).gain_uv_e(14) for _ in range(20000)])
    expected = 0.01 * math.sqrt(12 * (1 / 56 - 1 / 6) ** 2 + 44 * (1 / 56) ** 2)
    assert np.std(gains) / np.mean(gains) == pytest.approx(expected, rel=0.04)


def test_gm_spread_reaches_the_gain_only_through_settling():
    rng = np.random.default_rng(9)
    nominal = channel(flicker=0.0)
    drawn = [nominal.with_mismatch(rng, sigma_unit=0.0, gm_sigma=0.05) for _ in range(4000)]
    settled = np.array([one.gain_uv_e(14) for one in drawn])
    read = np.array([one.read_gain_uv_e(14, 26e-6, 5e-6) for one in drawn])
    assert np.std(settled) / np.mean(settled) < 1e-9
    assert np.std(read) / np.mean(read) > 1e-4


# settling

def test_settling_error_known_answer():
    model = channel()
    tau = 1 / (2 * math.pi * model.bandwidth_hz(14))
    # a ramp of one tau read at its end misses tau/T·(1 - 1/e); each further tau divides it by e
    assert model.settling_error(14, tau, 0.0) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert model.settling_error(14, tau, 2 * tau) == pytest.approx((1 - math.exp(-1)) * math.exp(-2), rel=1e-12)
    assert model.read_gain_uv_e(14, tau, 0.0) == pytest.approx(model.gain_uv_e(14) * math.exp(-1), rel=1e-12)


def test_low_gain_bandwidth_uses_its_own_load():
    assert channel(cl_low=5.6e-12).bandwidth_hz(14, high_gain=False) == pytest.approx(
        channel().bandwidth_hz(14, high_gain=False) / 2, rel=1e-12)
    assert channel(cl_low=5.6e-12).bandwidth_hz(14) == pytest.approx(channel().bandwidth_hz(14), rel=1e-12)


# bench levels

def test_levels_from_the_bench_deck():
    from model.cinta import CINJ_DESIGN, INJECT_STEP_V, LEVELS
    assert CINJ_DESIGN == LEVELS["cinj_design"] == pytest.approx(8.3232e-15)
    assert INJECT_STEP_V == pytest.approx(LEVELS["inj_hi_level"] - LEVELS["inj_lo_level"])
    assert REF_STEP_V == LEVELS["ref_step"]


@pytest.mark.parametrize("text", [".param cinj_design=junk\n", ".param\n"])
def test_garbled_levels_fail(tmp_path, text):
    from model.cinta import read_levels
    path = tmp_path / "levels.spice"
    path.write_text("* levels\n" + text)
    with pytest.raises(ValueError):
        read_levels(path)


def test_missing_level_fails(tmp_path):
    from model.cinta import bench_level, read_levels
    path = tmp_path / "levels.spice"
    path.write_text("* levels\n.param ref_step=0.6\n")
    with pytest.raises(ValueError):
        bench_level(read_levels(path), "cinj_design")
    with pytest.raises(FileNotFoundError):
        read_levels(tmp_path / "none.spice")


# FPN closed forms against direct integration

def integrate(gain, ranges, points=24):
    """Mean and sigma of gain(a_f, a_1, a_2) with each a uniform in its range, by Gauss-Legendre."""
    nodes, weights = np.polynomial.legendre.leggauss(points)
    grids = [nodes * r for r in ranges]
    af, a1, a2 = np.meshgrid(*grids, indexing="ij")
    weight = np.einsum("i,j,k->ijk", weights, weights, weights) / 8
    values = gain(af, a1, a2)
    mean = np.sum(weight * values)
    return math.sqrt(np.sum(weight * values**2) - mean**2) / mean


def test_ctia_fpn_matches_integration():
    for r in (0.01, 0.1, 0.3):
        numeric = integrate(lambda af, a1, a2: 1 / (1 + af), (r, 0.0, 0.0))
        assert ctia_fpn(r) == pytest.approx(numeric, rel=1e-6)
    assert ctia_fpn(0.01) == pytest.approx(0.01 / math.sqrt(3), rel=0.01)


@pytest.mark.parametrize("ranges", [(0.02, 0.05, 0.1), (0.1, 0.05, 0.02), (0.2, 0.0, 0.3), (0.0, 0.2, 0.0)])
def test_divider_fpn_matches_integration(ranges):
    cf, c1, c2, cx = 6.0, 6.0, 44.0, 2.5

    def gain(af, a1, a2):
        return (c1 * (1 + a1) + c2 * (1 + a2) + cf * (1 + af) + cx) / (c1 * (1 + a1) * cf * (1 + af))

    numeric = integrate(gain, ranges)
    assert divider_fpn(*ranges, c2=c2, cx=cx) == pytest.approx(numeric, rel=1e-6)


def test_divider_spreads_weigh_differently():
    # C2 enters both numerator terms, so its spread counts less than Cf's
    assert divider_fpn(0.1, 0.0, 0.0) > divider_fpn(0.0, 0.0, 0.1)
