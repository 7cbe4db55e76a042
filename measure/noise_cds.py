"""Read noise with correlated double sampling, from an ngspice noise spectrum."""

import os

import numpy as np

from measure.rawfile import read_raw

ELECTRON = 1.602177e-19
CDS_INTERVAL = 1e-3
# caz release (cycle 16) to cclk (cycle 59) of rtl/cinta_cal.sv, on the 1 MHz clock
DECISION_INTERVAL = 43e-6
GAIN_FREQUENCY = 100.0


def cds_weight(frequency, interval, average_above=5.0):
    """|1 - exp(-j 2 pi f T)|^2, replaced by its mean of 2 where the grid cannot follow it."""
    weight = 4.0 * np.sin(np.pi * frequency * interval) ** 2
    return np.where(frequency * interval > average_above, 2.0, weight)


def cds_variance(frequency, density, interval):
    """Output variance after CDS for a one-sided voltage density in V/sqrt(Hz)."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency grid must rise")
    power = density**2 * cds_weight(frequency, interval)
    return float(np.trapezoid(power, frequency))


def conversion_gain(frequency, transimpedance, at=GAIN_FREQUENCY):
    """Integrator gain in V per electron from |Vout/Iin| where it falls as 1/f."""
    index = int(np.searchsorted(frequency, at))
    if index >= len(frequency):
        raise ValueError("gain sweep ends below the gain frequency")
    return float(abs(transimpedance[index]) * 2 * np.pi * frequency[index] * ELECTRON)


def flicker_density(vectors):
    """Root-sum-square of every generator's flicker part."""
    parts = [values for name, values in vectors.items() if name.endswith("1overf")]
    if not parts:
        raise ValueError("no flicker generators in the noise plot")
    return np.sqrt(np.sum(np.abs(np.array(parts)) ** 2, axis=0))


def main(folder):
    noise = read_raw(os.path.join(folder, "noise.raw"))
    gain = read_raw(os.path.join(folder, "gain.raw"))

    frequency = noise["frequency"].real
    total = noise["onoise_spectrum"].real
    flicker = flicker_density(noise)
    volts_per_electron = conversion_gain(gain["frequency"].real, gain["v(col)"])
    print(f"noise: CDS over {CDS_INTERVAL * 1e3:g} ms, gain {volts_per_electron * 1e6:.3f} uV/e-")

    total_e = np.sqrt(cds_variance(frequency, total, CDS_INTERVAL)) / volts_per_electron
    flicker_e = np.sqrt(cds_variance(frequency, flicker, CDS_INTERVAL)) / volts_per_electron
    thermal_e = np.sqrt(max(total_e**2 - flicker_e**2, 0.0))
    print(f"read_noise_e = {total_e:.4g}")
    print(f"thermal_noise_e = {thermal_e:.4g}")
    print(f"flicker_noise_e = {flicker_e:.4g}")
    print(f"noise_gain_uv_e = {volts_per_electron * 1e6:.5g}")

    # A calibration trial is the same integrating state, sampled by caz release and cclk.
    decision_mv = 3 * np.sqrt(cds_variance(frequency, total, DECISION_INTERVAL)) * 1e3
    print(f"decision_noise_mv = {decision_mv:.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
