"""CINTA channel model"""

import csv
import math
import re
from dataclasses import dataclass, field, replace
from itertools import combinations
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
LEVELS_PATH = Path(__file__).resolve().parent.parent / "benches" / "lib" / "levels.spice"

# capacitor array in units
CF_UNITS = 6
C1_UNITS = 6
C2_FIXED_UNITS = 28
TRIM_UNITS = (1, 2, 4, 8, 16)
BIT_PAIRS = tuple(combinations(range(len(TRIM_UNITS)), 2))
CODES = range(32)
TARGET_UV_E = 30.0
CDS_INTERVAL = 1e-3


def read_levels(path=LEVELS_PATH):
    """The .param values of the bench levels deck."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        assignments = line.split(None, 1)[1:]
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", assignments[0]) if assignments else []
        if not pairs:
            raise ValueError(f"{path}:{number}: unread .param line {line!r}")
        for name, value in pairs:
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} = {value!r} is not a number") from None
    return values


def bench_level(levels, name):
    if name not in levels:
        raise ValueError(f"{LEVELS_PATH}: no .param {name}")
    return levels[name]


# test charge and reference of the bench levels
LEVELS = read_levels()
CINJ_DESIGN = bench_level(LEVELS, "cinj_design")
INJECT_STEP_V = bench_level(LEVELS, "inj_hi_level") - bench_level(LEVELS, "inj_lo_level")
TEST_CHARGE = CINJ_DESIGN * INJECT_STEP_V
REF_STEP_V = bench_level(LEVELS, "ref_step")
ELECTRON = bench_level(LEVELS, "electron_charge")

# The kit's MIM mismatch is sw_mm_cmim / sqrt(area) with sw_mm_cmim = 4.7e-3 um, and its
# edge growth sw_cap_mim_dw is 0.15 um at typical: about 0.23% for the 1.89 um unit.
MIM_MISMATCH_UM = 4.7e-3
MIM_EDGE_UM = 0.15
UNIT_SIDE_UM = 1.89


def unit_mismatch():
    """Relative sigma of one unit capacitor."""
    return MIM_MISMATCH_UM / (UNIT_SIDE_UM + MIM_EDGE_UM)


def trim_units(code):
    """Trim units switched in at a code."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0 to 31")
    return sum(units for bit, units in enumerate(TRIM_UNITS) if code >> bit & 1)


@dataclass(frozen=True)
class Channel:
    """One channel at one corner, capacitances in F, gains in V/V."""

    unit: float
    cx: float
    cio: float
    a_dc: float
    ctot: float
    cl: float
    cl_low: float
    xi: float
    flicker: float
    gm: float
    temp_c: float = 27.0
    ctot_code: int = 14
    cinj: float | None = None
    cf: float | None = None
    c1: float | None = None
    c2_fixed: float | None = None
    c2_bits: tuple | None = None
    cf_bits: tuple = (0.0,) * 5
    c1_bits: tuple = (0.0,) * 5
    c2_pairs: tuple = (0.0,) * len(BIT_PAIRS)

    def __post_init__(self):
        for name in ("unit", "a_dc", "ctot", "cl", "cl_low", "gm"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("cx", "cio", "xi", "flicker"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if len(self.c2_pairs) != len(BIT_PAIRS):
            raise ValueError(f"c2_pairs needs {len(BIT_PAIRS)} values, one for each pair of bits")

        # fill the groups from the unit where no draw is given
        nominal = {
            "cinj": self.unit,
            "cf": CF_UNITS * self.unit,
            "c1": C1_UNITS * self.unit,
            "c2_fixed": C2_FIXED_UNITS * self.unit,
            "c2_bits": tuple(units * self.unit for units in TRIM_UNITS),
        }
        for name, value in nominal.items():
            if getattr(self, name) is None:
                object.__setattr__(self, name, value)

    # capacitances

    def c2(self, code):
        """C2 with the trim bits of a code, each pair of set bits adding its own term."""
        pairs = sum(value for (low, high), value in zip(BIT_PAIRS, self.c2_pairs) if code >> low & code >> high & 1)
        return self.c2_fixed + self._set_bits(self.c2_bits, code) + pairs

    def cf_at(self, code):
        """Cf with the coupling of the set bits' plates to in."""
        return self.cf + self._set_bits(self.cf_bits, code)

    def c1_at(self, code):
        """C1 with the coupling of the set bits' plates to out."""
        return self.c1 + self._set_bits(self.c1_bits, code)

    @staticmethod
    def _set_bits(values, code):
        trim_units(code)
        return sum(value for bit, value in enumerate(values) if code >> bit & 1)

    def cf_eff(self, code, high_gain=True):
        """Effective feedback capacitance: Cf·C1/(C1+C2+Cf+Cx) + C_io, or Cf + C_io in low gain."""
        cf, c1 = self.cf_at(code), self.c1_at(code)
        if not high_gain:
            return cf + self.cio
        return cf * c1 / (c1 + self.c2(code) + cf + self.cx) + self.cio

    def feedback_path(self, code, high_gain=True):
        """Capacitance that the divider puts on the input with the output at AC ground."""
        cf = self.cf_at(code)
        if not high_gain:
            return cf + self.cio
        shunt = self.c1_at(code) + self.c2(code) + self.cx
        return cf * shunt / (cf + shunt) + self.cio

    def input_capacitance(self, code, high_gain=True):
        """Ctot at the input: the measured total moved from its own code to this one."""
        rest = self.ctot - self.feedback_path(self.ctot_code)
        return rest + self.feedback_path(code, high_gain)

    def beta(self, code, high_gain=True):
        """Feedback factor Cf_eff/Ctot."""
        return self.cf_eff(code, high_gain) / self.input_capacitance(code, high_gain)

    # conversion gain

    def loop_factor(self, code, high_gain=True):
        """Closed-loop gain against the ideal: 1/(1 + 1/(A·beta))."""
        return 1.0 / (1.0 + 1.0 / (self.a_dc * self.beta(code, high_gain)))

    def step_v(self, code, charge=None, high_gain=True):
        """Output step for a charge drawn from the input, by default the test charge."""
        if charge is None:
            charge = self.cinj * INJECT_STEP_V
        return charge / self.cf_eff(code, high_gain) * self.loop_factor(code, high_gain)

    def gain_uv_e(self, code, high_gain=True):
        """Photodiode conversion gain in uV per electron."""
        return self.step_v(code, ELECTRON, high_gain) * 1e6

    def test_gain_uv_e(self, code):
        """High-gain gain against the design test charge, Cinj at its design value."""
        return self.step_v(code) / (TEST_CHARGE / ELECTRON) * 1e6

    # trim law

    def trim_law(self):
        """High-gain test gain at every code."""
        return [self.test_gain_uv_e(code) for code in CODES]

    def lsb_pct(self, code):
        """Gain step from a code to the next, in % of the gain at the code."""
        if code >= 31:
            raise ValueError("code 31 has no next code")
        return (self.test_gain_uv_e(code + 1) / self.test_gain_uv_e(code) - 1.0) * 100

    def search(self, reference_v=REF_STEP_V, offset_v=0.0, extra_v=0.0):
        """Code after the 5-bit search: a bit stays while step + extra is below reference + offset."""
        code = 0
        for bit in reversed(range(len(TRIM_UNITS))):
            trial = code | 1 << bit
            if self.step_v(trial) + extra_v <= reference_v + offset_v:
                code = trial
        return code

    def gain_error_pct(self, code):
        """Test gain at a code against the 30 uV/e- target, in %."""
        return (self.test_gain_uv_e(code) / TARGET_UV_E - 1.0) * 100

    # read noise

    def load(self, high_gain=True):
        """Capacitance on out: in low gain gsw ties x to out, so x's groups hang on it."""
        return self.cl if high_gain else self.cl_low

    def bandwidth_hz(self, code, high_gain=True):
        """Closed-loop bandwidth gm·beta/(2 pi CL)."""
        return self.gm * self.beta(code, high_gain) / (2 * math.pi * self.load(high_gain))

    def thermal_noise_e(self, code, high_gain=True):
        """Thermal read noise with CDS: xi·kT·Cf_eff·Ctot/CL, twice in power."""
        kt = BOLTZMANN * (self.temp_c + 273.15)
        charge_sq = self.xi * kt * self.cf_eff(code, high_gain) * self.input_capacitance(code, high_gain) / self.load(high_gain)
        return math.sqrt(2 * charge_sq) / ELECTRON

    def flicker_noise_e(self, code, high_gain=True, interval=CDS_INTERVAL):
        """Flicker read noise with CDS: K/f at the input, noise gain Ctot, weighted 4 sin^2(pi f T)."""
        corner = self.bandwidth_hz(code, high_gain)
        frequency = np.logspace(-2, math.log10(corner) + 3, 4000)
        weight = 4 * np.sin(np.pi * frequency * interval) ** 2
        lowpass = 1 / (1 + (frequency / corner) ** 2)
        variance = np.trapezoid(self.flicker / frequency * weight * lowpass, frequency)
        return math.sqrt(variance) * self.input_capacitance(code, high_gain) / ELECTRON

    def read_noise_e(self, code, high_gain=True):
        """Read noise with CDS, thermal and flicker in power."""
        return math.hypot(self.thermal_noise_e(code, high_gain), self.flicker_noise_e(code, high_gain))

    def dark_shot_e(self, dark_a, interval=CDS_INTERVAL):
        """Shot noise of the dark current over the integration, reported apart."""
        return math.sqrt(dark_a * interval / ELECTRON)

    # settling

    def settling_error(self, code, ramp_s, wait_s, high_gain=True):
        """Part of a ramp's step still missing wait_s after the ramp ends, for a one-pole loop."""
        tau = 1 / (2 * math.pi * self.bandwidth_hz(code, high_gain))
        return tau / ramp_s * (1 - math.exp(-ramp_s / tau)) * math.exp(-wait_s / tau)

    def read_gain_uv_e(self, code, ramp_s, wait_s, high_gain=True):
        """Gain read wait_s after a photocurrent ramp of ramp_s ends."""
        return self.gain_uv_e(code, high_gain) * (1 - self.settling_error(code, ramp_s, wait_s, high_gain))

    # spread

    def with_mismatch(self, rng, sigma_unit=None, a_dc_sigma=0.0, gm_sigma=0.0):
        """A channel drawn with each capacitor group's MIM mismatch and relative OTA gain and gm spreads."""
        sigma = unit_mismatch() if sigma_unit is None else sigma_unit

        # Each unit is its own kit instance, so a group of n units spreads by sigma·sqrt(n) in
        # farads. Only the units vary, not the wiring and switch parasitics that the group holds.
        def draw(value, units):
            return value + rng.normal(0.0, sigma * math.sqrt(units)) * self.unit

        return replace(
            self,
            cinj=draw(self.cinj, 1),
            cf=draw(self.cf, CF_UNITS),
            c1=draw(self.c1, C1_UNITS),
            c2_fixed=draw(self.c2_fixed, C2_FIXED_UNITS),
            c2_bits=tuple(draw(c, units) for c, units in zip(self.c2_bits, TRIM_UNITS)),
            a_dc=self.a_dc * (1 + rng.normal(0.0, a_dc_sigma)),
            gm=self.gm * (1 + rng.normal(0.0, gm_sigma)),
        )


# FPN under uniform capacitor spread
# Each capacitor is C0·(1 + a) with a uniform in [-r, r], independent of the others.

def _inverse_mean(r):
    """E[1/(1+a)]."""
    return 1.0 if r == 0 else math.log((1 + r) / (1 - r)) / (2 * r)


def _inverse_square_mean(r):
    """E[1/(1+a)^2]."""
    return 1.0 / (1 - r * r)


def ctia_fpn(range_cf):
    """Gain sigma/mean of a plain CTIA, gain 1/Cf."""
    mean = _inverse_mean(range_cf)
    return math.sqrt(_inverse_square_mean(range_cf) / mean**2 - 1)


def divider_fpn(range_cf, range_c1, range_c2, cf=CF_UNITS, c1=C1_UNITS, c2=C2_FIXED_UNITS + 14, cx=0.0):
    """Gain sigma/mean of the divider, gain 1/C1 + 1/Cf + (C2+Cx)/(C1·Cf)."""
    inv_f, inv_f2 = _inverse_mean(range_cf) / cf, _inverse_square_mean(range_cf) / cf**2
    inv_1, inv_12 = _inverse_mean(range_c1) / c1, _inverse_square_mean(range_c1) / c1**2
    shunt = c2 + cx
    shunt_sq = c2**2 * (1 + range_c2**2 / 3) + 2 * c2 * cx + cx**2

    mean = inv_1 + inv_f + shunt * inv_1 * inv_f
    square = (
        inv_12
        + inv_f2
        + shunt_sq * inv_12 * inv_f2
        + 2 * inv_1 * inv_f
        + 2 * shunt * inv_12 * inv_f
        + 2 * shunt * inv_1 * inv_f2
    )
    return math.sqrt(square / mean**2 - 1)


# parameters from block runs

# c2_bitN is what trim bit N adds at x, cf_bitN and c1_bitN what its plate wiring adds to Cf and
# C1, and c2_pairJK what bits J and K add at x together beyond their lone sums
BIT_FIELDS = tuple(f"{group}_bit{bit}" for group in ("c2", "cf", "c1") for bit in range(len(TRIM_UNITS)))
PAIR_FIELDS = tuple(f"c2_pair{low}{high}" for low, high in BIT_PAIRS)
GROUP_FIELDS = ("cf", "c1", "c2_fixed", *BIT_FIELDS, *PAIR_FIELDS)
PARAMETER_FIELDS = ("unit", *GROUP_FIELDS, "cx", "cio", "a_dc", "ctot", "cl", "cl_low", "xi", "flicker", "gm",
                    "temp_c", "ctot_code")


def channel_from(values):
    """A channel from a flat mapping of PARAMETER_FIELDS."""
    missing = [name for name in PARAMETER_FIELDS if name not in values]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    fields = {name: float(values[name]) for name in PARAMETER_FIELDS if name not in BIT_FIELDS + PAIR_FIELDS}
    fields["ctot_code"] = int(fields["ctot_code"])
    for group in ("c2", "cf", "c1"):
        fields[f"{group}_bits"] = tuple(float(values[f"{group}_bit{bit}"]) for bit in range(len(TRIM_UNITS)))
    fields["c2_pairs"] = tuple(float(values[name]) for name in PAIR_FIELDS)
    return Channel(**fields)


@dataclass
class Corner:
    name: str
    vdd: float
    channel: Channel = field(repr=False)


def load_corners(path):
    """Channels at each corner from a CSV of block-run parameters, one row a corner."""
    corners = {}
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        missing = [name for name in ("corner", "vdd", *PARAMETER_FIELDS) if not row.get(name)]
        if missing:
            raise ValueError(f"{path}: corner {row.get('corner')!r} lacks {', '.join(missing)}")
        corners[row["corner"]] = Corner(row["corner"], float(row["vdd"]), channel_from(row))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners
