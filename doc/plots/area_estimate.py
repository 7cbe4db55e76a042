"""Area estimate of the blocks that stay schematic"""

import re
import sys

# footprint of one device with its contacts and nearest spacing, in um
MOS = re.compile(r"_[np]fet_")
RESISTOR = re.compile(r"res_high_po")
MIM = re.compile(r"cap_mim_m3_1")
SIZE = re.compile(r"\b([wl])=([0-9.]+)")

# signoff's area figures of the drawn blocks
DRAWN = {"cinta_ota": 21893.0, "cinta_divider": 2395.0}
SCHEMATIC = ("cinta_injector", "cinta_comparator", "cinta_bias", "cinta_load")


def footprint(line):
    sizes = dict(SIZE.findall(line))
    if "w" not in sizes or "l" not in sizes:
        return 0.0
    width, length = float(sizes["w"]), float(sizes["l"])
    if MOS.search(line):
        return (width + 0.6) * (length + 1.1)
    if RESISTOR.search(line):
        return (width + 1.4) * (length + 4.0)
    if MIM.search(line):
        return (width + 0.84) * (length + 0.84)
    return 0.0


def device_area(cell):
    total = 0.0
    lines = []
    with open(f"cells/{cell}.spice") as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        if line.upper().startswith("X"):
            total += footprint(line)
    return total


def main():
    # take the ratio of drawn area to device footprint from the drawn blocks
    ratios = {cell: area / device_area(cell) for cell, area in DRAWN.items()}
    factor = max(ratios.values())
    for cell, ratio in ratios.items():
        print(f"area: {cell} drawn {DRAWN[cell]:.0f} um2, {ratio:.2f} times its device footprint")
    for cell in SCHEMATIC:
        print(f"area: {cell} estimate {device_area(cell) * factor:.0f} um2 "
              f"({device_area(cell):.0f} um2 of devices times {factor:.2f})")


if __name__ == "__main__":
    sys.exit(main())
