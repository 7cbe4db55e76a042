"""Read noise with correlated double sampling, from an ngspice noise spectrum."""

import os
import re

import numpy as np

from measure.rawfile import read_raw
from model.cinta import ELECTRON

CDS_INTERVAL = 1e-3
# caz release (cycle 13) to cclk (cycle 60) of rtl/cinta_cal.sv at the 0.98 MHz bottom of the
# clock range, where the interval is longest
DECISION_INTERVAL = 47 / 0.98e6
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


# top-level instances of the noise bench
BLOCKS = {
    "xdivider": "divider switches",
    "xinjector": "injector",
    "xcomparator": "comparator",
    "xbias": "bias",
    "xload": "trial load",
    "xcol": "column switch",
    "xpd": "photodiode",
}
OTA_INSTANCE = "xota"
THERMAL_PART = re.compile(r"(_thermal|\.(id|rd|rs|rg|rbdb|rbpb|rbpd|rbps|rbsb|igb|igd|igs))$")


def read_subcircuit(text, name):
    """Instances of one subcircuit as {instance: (nets, model)}, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    instances, inside = {}, False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmr":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise ValueError(f"cannot read instance line {line!r}")
            instances[keyword] = (nodes[:-1], nodes[-1])
    if not instances:
        raise ValueError(f"no subcircuit {name} with devices in the netlist")
    return instances


def ota_groups(instances):
    """Noise group of every OTA device, from the nets it connects."""
    rails = {"vdd", "vss"}
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # join each resistor chain, so that a segmented resistor is one group
    resistors = {name: nets for name, (nets, model) in instances.items() if "res_" in model}
    for nets in resistors.values():
        ends = [net for net in nets[:2] if net not in rails]
        for net in ends[1:]:
            parent[root(net)] = root(ends[0])
    chains = {}
    for nets in resistors.values():
        for net in nets[:2]:
            if net not in rails:
                chains.setdefault(root(net), set()).add(net)

    groups = {}
    for name, (nets, model) in instances.items():
        if name in resistors:
            chain = chains.get(root(next((net for net in nets[:2] if net not in rails), "")), set())
            if chain & {"sink_l", "sink_r"}:
                groups[name] = "OTA folding sinks"
            elif chain & {"top_l", "top_r"}:
                groups[name] = "OTA top mirror"
            elif "tail_src" in chain:
                groups[name] = "OTA tail"
            elif "out" in chain:
                groups[name] = "OTA output load"
            else:
                groups[name] = "OTA bias legs"
        elif "fet" in model and len(nets) == 4:
            # Extraction lists drain and source in either order
            first, gate, second, _ = nets
            channel = {first, second}
            if gate in ("inp", "inn"):
                groups[name] = "OTA input pair"
            elif gate == "vss" and channel & {"pair_l", "pair_r"}:
                groups[name] = "OTA input cascodes"
            elif gate == "nsink" and channel & {"fold_l", "fold_r"}:
                groups[name] = "OTA folding sinks"
            elif gate == "mirror":
                groups[name] = "OTA top mirror"
            elif gate in ("ncasc", "pcasc") and gate not in channel:
                groups[name] = "OTA cascodes"
            elif gate == "pbias" and "tail" in channel:
                groups[name] = "OTA tail"
            else:
                groups[name] = "OTA bias legs"
    return groups


def generator(name):
    """Instance path and kind (thermal or flicker) of one noise part, or None for a device total."""
    if name.endswith("1overf"):
        kind = "flicker"
    elif THERMAL_PART.search(name):
        kind = "thermal"
    else:
        return None
    rest = re.sub(r"^onoise[._]", "", name)
    if "." not in rest:
        return [], kind
    return rest.split(".", 1)[1].split("."), kind


def group_densities(vectors, groups):
    """Noise density of each group and kind, the OTA split by device."""
    powers = {}
    for name, values in vectors.items():
        part = generator(name)
        if part is None:
            continue
        path, kind = part
        top = path[0] if path else ""
        if top == OTA_INSTANCE:
            if len(path) < 2 or path[1] not in groups:
                raise ValueError(f"noise part {name} names no device of the OTA netlist")
            group = groups[path[1]]
        else:
            group = BLOCKS.get(top, "bench sources")
        key = (group, kind)
        powers[key] = powers.get(key, 0.0) + np.abs(values) ** 2
    if not powers:
        raise ValueError("no noise parts in the noise plot")
    return {key: np.sqrt(power) for key, power in powers.items()}


def read_spectrum(folder):
    """Noise vectors, frequency, total and flicker density, and the gain in V per electron."""
    noise = read_raw(os.path.join(folder, "noise.raw"))
    gain = read_raw(os.path.join(folder, "gain.raw"))
    frequency = noise["frequency"].real
    total = noise["onoise_spectrum"].real
    volts_per_electron = conversion_gain(gain["frequency"].real, gain["v(col)"])
    return noise, frequency, total, flicker_density(noise), volts_per_electron


def decision_noise_mv(folder, interval=DECISION_INTERVAL):
    """3-sigma output noise between caz release and cclk, from the trial-state noise run."""
    trial = read_raw(os.path.join(folder, "noise_trial.raw"))
    return 3 * np.sqrt(cds_variance(trial["frequency"].real, trial["onoise_spectrum"].real, interval)) * 1e3


def main(folder):
    noise, frequency, total, flicker, volts_per_electron = read_spectrum(folder)
    print(f"noise: CDS over {CDS_INTERVAL * 1e3:g} ms, gain {volts_per_electron * 1e6:.3f} uV/e-")

    total_variance = cds_variance(frequency, total, CDS_INTERVAL)
    total_e = np.sqrt(total_variance) / volts_per_electron
    flicker_e = np.sqrt(cds_variance(frequency, flicker, CDS_INTERVAL)) / volts_per_electron
    thermal_e = np.sqrt(max(total_e**2 - flicker_e**2, 0.0))
    print(f"read_noise_e = {total_e:.4g}")
    print(f"thermal_noise_e = {thermal_e:.4g}")
    print(f"flicker_noise_e = {flicker_e:.4g}")
    print(f"noise_gain_uv_e = {volts_per_electron * 1e6:.5g}")

    # split by group, which must add up to the simulator's total
    with open(os.path.join(folder, "cells.spice")) as handle:
        groups = ota_groups(read_subcircuit(handle.read(), "cinta_ota"))
    densities = group_densities(noise, groups)
    split = {key: cds_variance(frequency, density, CDS_INTERVAL) for key, density in densities.items()}
    if abs(sum(split.values()) / total_variance - 1) > 0.01:
        raise ValueError("noise groups do not add up to the total")
    by_group = {}
    for (group, _), variance in split.items():
        by_group[group] = by_group.get(group, 0.0) + variance
    for group in sorted(by_group, key=by_group.get, reverse=True):
        thermal = np.sqrt(split.get((group, "thermal"), 0.0)) / volts_per_electron
        flicker = np.sqrt(split.get((group, "flicker"), 0.0)) / volts_per_electron
        print(f"split: {group:<22} thermal {thermal:6.2f} e-   flicker {flicker:6.2f} e-")

    # A calibration trial integrates with the trial load on and is sampled by caz release and cclk
    print(f"decision_noise_mv = {decision_noise_mv(folder):.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
