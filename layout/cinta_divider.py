"""CINTA divider layout"""

import os
import sys
from collections import deque

import klayout.db as db

UNIT = 1.89
PITCH_X = 3.67
PITCH_Y = 3.39
MARGIN = 0.6

# Active units, top row first; a ring of dummies is added around them. The seven middle
# columns hold Cf, C1 and the fixed C2 point-symmetric about the array centre, with dummies
# in two opposite corners, and the three columns on each side hold the trim bits, each with
# one unit in the bottom row.
PLACEMENT = """
T4 T4 T4 D  C2 C2 C2 C2 C2 C2 T3 T3 D
T4 T4 T4 C2 C2 C2 C2 CF C2 C1 T3 T3 D
T4 T4 T4 C1 C2 CF C2 CF C2 C1 T3 T2 D
T4 T4 T4 C1 C2 CF C2 CF C2 C1 T3 T2 D
T4 T4 T1 C1 C2 CF C2 C2 C2 C2 T3 T2 D
T4 T4 T1 C2 C2 C2 C2 C2 C2 D  T3 T2 T0
"""

TOP_NET = {"CF": "x", "C1": "x", "C2": "x", "T4": "p4", "T3": "p3", "T2": "p2", "T1": "p1", "T0": "p0", "D": "vss"}
BOTTOM_NET = {"CF": "in", "C1": "out"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}


def placement():
    """Unit names of the whole array, ring included: grid[row][column], row 0 at the bottom."""
    inner = [line.split() for line in PLACEMENT.strip().splitlines()][::-1]
    rows, columns = len(inner) + 2, len(inner[0]) + 2
    grid = [["D"] * columns for _ in range(rows)]
    for row, names in enumerate(inner):
        for column, name in enumerate(names):
            grid[row + 1][column + 1] = name
    return grid


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cinta_divider")
        self.regions = {name: db.Region() for name in LAYERS}
        self.gaps = db.Region()
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(0.001))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def path(self, layer, points, half):
        """Straight segments through the points, each widened by half on every side."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def bounds(self):
        box = db.Box()
        for region in self.regions.values():
            box += region.bbox()
        return box.to_dtype(0.001)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        for name, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region.merged())
        for layer, text, x, y in self.labels:
            self.cell.shapes(self.layout.layer(*LAYERS[layer + "_label"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.layout.write(path)


# ---- capacitor array -----------------------------------------------------------------

def corner(row, column):
    return column * PITCH_X, row * PITCH_Y


def centre(row, column):
    x, y = corner(row, column)
    return x + UNIT / 2, y + UNIT / 2


def gap_x(column):
    """Middle of the gap to the right of a column."""
    return corner(0, column)[0] + UNIT + (PITCH_X - UNIT) / 2


def row_gap_y(row):
    """Middle of the gap below a row."""
    return corner(row, 0)[1] - (PITCH_Y - UNIT) / 2


def plate_via(row, column, side):
    """Via3 on a unit's top plate, 0.14 inside the middle of one edge or in one corner."""
    x, y = centre(row, column)
    inset = UNIT / 2 - 0.24
    return {"left": (x - inset, y), "right": (x + inset, y), "bottom": (x, y - inset), "top": (x, y + inset),
            "bottom left": (x - inset, y - inset), "bottom right": (x + inset, y - inset),
            "top left": (x - inset, y + inset), "top right": (x + inset, y + inset)}[side]


def top_pad(drawing, row, column, side):
    x, y = plate_via(row, column, side)
    drawing.square("via3", x, y, 0.1)
    drawing.square("met4", x, y, 0.165)
    return x, y


def open_gap(drawing, row, column):
    """Take the vss sheet out of the gap above a unit, under the link that crosses it."""
    x, y = corner(row, column)
    drawing.gaps.insert(db.DBox(x - 0.14, y + UNIT + 0.14, x + UNIT + 0.14, y + PITCH_Y - 0.14).to_itype(0.001))


def link(drawing, first, second, slot=True):
    """Top plates of two neighbouring units joined across their gap; a gap between rows loses its sheet
    unless slot is False."""
    (row_a, column_a), (row_b, column_b) = sorted([first, second])
    if row_a == row_b:
        xa, ya = top_pad(drawing, row_a, column_a, "right")
        xb, yb = top_pad(drawing, row_b, column_b, "left")
        drawing.box("met4", xa, ya - 0.15, xb, yb + 0.15)
    else:
        xa, ya = top_pad(drawing, row_a, column_a, "top")
        xb, yb = top_pad(drawing, row_b, column_b, "bottom")
        drawing.box("met4", xa - 0.15, ya, xb + 0.15, yb)
        if slot:
            open_gap(drawing, row_a, column_a)


def neighbours(grid, row, column):
    """Units beside one unit, the one above and below first."""
    for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        other = row + step_row, column + step_column
        if 0 <= other[0] < len(grid) and 0 <= other[1] < len(grid[0]):
            yield other


def tree(grid, root, members):
    """Links of a spanning tree over the members, taking every link between rows it can before any
    across columns, because a link between rows loses the sheet under it."""
    parent = {unit: unit for unit in members}

    def find(unit):
        while parent[unit] != unit:
            parent[unit] = parent[parent[unit]]
            unit = parent[unit]
        return unit

    vertical = [((row, column), (row + 1, column)) for row, column in sorted(members) if (row + 1, column) in members]
    horizontal = [((row, column), (row, column + 1)) for row, column in sorted(members) if (row, column + 1) in members]
    links = []
    for first, second in vertical + horizontal:
        if find(first) != find(second):
            parent[find(first)] = find(second)
            links.append((first, second))
    if len({find(unit) for unit in members}) > 1 or root not in members:
        raise SystemExit(f"cinta_divider: the units of {grid[root[0]][root[1]]} from {root} do not form one group")
    return links


def units_of(grid, net):
    return {(row, column) for row in range(len(grid)) for column in range(len(grid[0])) if TOP_NET[grid[row][column]] == net}


def plate_roots(grid):
    """Each net's unit nearest the devices: the bottom active row, nearest the middle of its units."""
    roots = {}
    for net in sorted(set(TOP_NET.values()) - {"vss"}):
        members = units_of(grid, net)
        bottom = min(row for row, _ in members)
        middle = sum(column for _, column in members) / len(members)
        roots[net] = min((unit for unit in members if unit[0] == bottom), key=lambda unit: (abs(unit[1] - middle), unit[1]))
    return roots


PAIR_OFFSET = 0.6


def riser_plan(grid):
    """Where each plate rises from the devices, and the switch rows under them.

    Bits whose roots sit side by side share one switch row and one column gap, with their risers
    0.6 either side of the gap's middle; any other bit and x take a gap beside their root, the
    left one first. Returns {net: riser x} and rows [(bits left to right, gap middle, facing)]."""
    by_net = {}
    for net, units in islands(grid):
        by_net.setdefault(net, []).append(units[0][1])
    taken = {min(by_net.get("out", [1])) - 1, min(by_net.get("in", [0])) + 1}
    roots = plate_roots(grid)
    middle = (len(grid[0]) - 1) / 2
    risers, rows = {}, []

    def free_gap(net, column):
        for gap in (column - 1, column):
            if gap not in taken:
                taken.add(gap)
                return gap
        raise SystemExit(f"cinta_divider: no free gap beside the root of {net}")

    bits = sorted((root[1], root[0], int(net[1])) for net, root in roots.items() if net != "x")
    while bits:
        column, row, bit = bits.pop(0)
        if bits and bits[0][:2] == (column + 1, row) and column not in taken:
            other = bits.pop(0)[2]
            taken.add(column)
            centre = gap_x(column)
            risers[f"p{bit}"], risers[f"p{other}"] = centre - PAIR_OFFSET, centre + PAIR_OFFSET
            rows.append(((bit, other), centre, 0))
        else:
            centre = gap_x(free_gap(f"p{bit}", column))
            risers[f"p{bit}"] = centre
            rows.append(((bit,), centre, 1 if column < middle else -1))
    risers["x"] = gap_x(free_gap("x", roots["x"][1]))
    return risers, rows


def route_tops(drawing, grid):
    """Top plates joined by trees from the placement; risers {net: (x, y of the root's pad)}."""
    roots = plate_roots(grid)
    tracks, _ = riser_plan(grid)
    risers = {}
    for net, root in roots.items():
        members = units_of(grid, net)
        if net == "x":
            # Cf and C1 hang off the fixed units as leaves, so each carries exactly one pad.
            fixed = {unit for unit in members if grid[unit[0]][unit[1]] == "C2"}
            links = tree(grid, root, fixed)
            for unit in sorted(members - fixed):
                anchor = next((other for other in neighbours(grid, *unit) if other in fixed), None)
                if anchor is None:
                    raise SystemExit(f"cinta_divider: {grid[unit[0]][unit[1]]} at {unit} has no fixed unit beside it")
                links.append((anchor, unit))
        else:
            links = tree(grid, root, members)
        # Only x's links lose the sheet under them. Slots side by side between the trim columns
        # leave metal3 strips that Magic's met3.3c refuses, and a plate's link load grows with its
        # bit like its units do.
        for first, second in links:
            link(drawing, first, second, slot=net == "x")

        # the root's corner pad and a stub to its gap
        row, column = root
        track = tracks[net]
        side = "bottom left" if track < centre(row, column)[0] else "bottom right"
        x, y = top_pad(drawing, row, column, side)
        drawing.box("met4", min(x, track) - 0.15, y - 0.165, max(x, track) + 0.15, y + 0.165)
        risers[net] = (track, y)
    return risers


def dummy_tie(drawing, row, column, side):
    """Top plate of a dummy tied down to the vss sheet just outside its edge."""
    x, y = corner(row, column)
    near, far = 0.24, UNIT - 0.24
    inside, outside = {
        "bottom": ((x + UNIT / 2, y + near), (x + UNIT / 2, y - 0.24)),
        "top": ((x + UNIT / 2, y + far), (x + UNIT / 2, y + UNIT + 0.24)),
        "left": ((x + near, y + UNIT / 2), (x - 0.24, y + UNIT / 2)),
        "right": ((x + far, y + UNIT / 2), (x + UNIT + 0.24, y + UNIT / 2)),
    }[side]
    for via_x, via_y in (inside, outside):
        drawing.square("via3", via_x, via_y, 0.1)
    (x1, x2), (y1, y2) = sorted([inside[0], outside[0]]), sorted([inside[1], outside[1]])
    drawing.box("met4", x1 - 0.165, y1 - 0.165, x2 + 0.165, y2 + 0.165)


def tie_dummies(drawing, grid):
    rows, columns = len(grid), len(grid[0])
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] != "D":
                continue
            if row == 0:
                side = "bottom"
            elif row == rows - 1:
                side = "top"
            elif column == 0:
                side = "left"
            elif column == columns - 1:
                side = "right"
            else:
                # an inner dummy ties towards a dummy or a trim unit beside it, never an island
                side = next(name for name, (step_row, step_column) in (("right", (0, 1)), ("left", (0, -1)))
                            if grid[row + step_row][column + step_column] not in BOTTOM_NET)
            dummy_tie(drawing, row, column, side)


def islands(grid):
    """Bottom plates off the vss sheet: (net, units) for each group of touching units of one net."""
    groups, seen = [], set()
    for row in range(len(grid)):
        for column in range(len(grid[0])):
            name = grid[row][column]
            if name not in BOTTOM_NET or (row, column) in seen:
                continue
            units, queue = [], deque([(row, column)])
            seen.add((row, column))
            while queue:
                unit = queue.popleft()
                units.append(unit)
                for other in neighbours(grid, *unit):
                    if other not in seen and grid[other[0]][other[1]] == name:
                        seen.add(other)
                        queue.append(other)
            groups.append((BOTTOM_NET[name], sorted(units)))
    return groups


def island_plate(units):
    """Met3 under the units of one island, bridged across the gaps between them."""
    plate = db.Region()
    for row, column in units:
        x, y = corner(row, column)
        plate.insert(db.DBox(x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14).to_itype(0.001))
    for first in units:
        for second in units:
            if first < second and abs(first[0] - second[0]) + abs(first[1] - second[1]) == 1:
                (x1, y1), (x2, y2) = corner(*first), corner(*second)
                plate.insert(db.DBox(min(x1, x2) - 0.14, min(y1, y2) - 0.14,
                                     max(x1, x2) + UNIT + 0.14, max(y1, y2) + UNIT + 0.14).to_itype(0.001))
    return plate.merged()


def tab(drawing, row, column, side, tab_y=None):
    """Met3 tab from an island's side out to a via2 that keeps clear of the capm; returns the via2."""
    x, y = corner(row, column)
    tab_y = centre(row, column)[1] if tab_y is None else tab_y
    edge = x + UNIT if side == "right" else x
    step = 1 if side == "right" else -1
    drawing.box("met3", edge - step * 0.14, tab_y - 0.185, edge + step * 0.42, tab_y + 0.185)
    via_x = edge + step * 0.25
    drawing.square("via2", via_x, tab_y, 0.1)
    drawing.square("met2", via_x, tab_y, 0.185)
    return via_x, tab_y


def bottom_routes(drawing, grid):
    """Islands, their tabs and the met2 joining each net's islands; exits {net: (x, y)} and the holes."""
    by_net = {}
    for net, units in islands(grid):
        by_net.setdefault(net, []).append(units)
    for net in BOTTOM_NET.values():
        if len(by_net.get(net, [])) != 2:
            raise SystemExit(f"cinta_divider: {net} needs exactly two islands, found {len(by_net.get(net, []))}")
    holes = db.Region()
    for units in by_net["in"] + by_net["out"]:
        plate = island_plate(units)
        drawing.regions["met3"].insert(plate)
        holes += plate.sized(1200)
    tabs = db.Region()
    exits = {}

    # in: the islands face each other across a row gap they both span
    left, right = sorted(by_net["in"], key=lambda units: units[0][1])
    left_rows, right_rows = {row for row, _ in left}, {row for row, _ in right}
    pairs = [row for row in sorted(left_rows) if {row, row + 1} <= left_rows & right_rows]
    if not pairs or right[0][1] - left[0][1] != 2:
        raise SystemExit("cinta_divider: the in islands must share two rows, one column apart")
    link_y = row_gap_y(pairs[0] + 1)
    first = tab(drawing, pairs[0], left[0][1], "right", link_y)
    second = tab(drawing, pairs[0], right[0][1], "left", link_y)
    drawing.path("met2", [first, second], 0.07)
    exits["in"] = (gap_x(left[0][1] + 1), link_y)
    for via_x, via_y in (first, second):
        tabs.insert(db.DBox(via_x - 0.4, via_y - 0.4, via_x + 0.4, via_y + 0.4).to_itype(0.001))

    # out: the left island's gap runs down to the devices and up over the top to the right island
    left, right = sorted(by_net["out"], key=lambda units: units[0][1])
    top_y = row_gap_y(len(grid) - 1)
    left_row = left[len(left) // 2][0]
    right_row = right[-1][0]
    left_via = tab(drawing, left_row, left[0][1], "left")
    right_via = tab(drawing, right_row, right[0][1], "right")
    down_x, over_x = gap_x(left[0][1] - 1), gap_x(right[0][1])
    drawing.path("met2", [left_via, (down_x, left_via[1])], 0.1)
    drawing.path("met2", [(down_x, left_via[1]), (down_x, top_y), (over_x, top_y), (over_x, right_via[1]), right_via], 0.1)
    exits["out"] = (down_x, left_via[1])
    for via_x, via_y in (left_via, right_via):
        tabs.insert(db.DBox(via_x - 0.4, via_y - 0.4, via_x + 0.4, via_y + 0.4).to_itype(0.001))
    return exits, holes + tabs


def draw_array(drawing, grid, risers, x_top):
    rows, columns = len(grid), len(grid[0])
    for row in range(rows):
        for column in range(columns):
            x, y = corner(row, column)
            drawing.box("capm", x, y, x + UNIT, y + UNIT)
    exits, holes = bottom_routes(drawing, grid)

    # The sheet is taken out under each riser's column gap, from below the array to its root,
    # because the riser is the part of a trim plate that does not grow with the bit.
    right, top = corner(rows - 1, columns - 1)
    slots = drawing.gaps.not_interacting(holes.sized(300))
    for track, pad_y in risers.values():
        gap = gap_x(round((track - gap_x(0)) / PITCH_X))
        slots.insert(db.DBox(gap - PITCH_X / 2 + UNIT / 2 + 0.14, -MARGIN - 0.1,
                             gap + PITCH_X / 2 - UNIT / 2 - 0.14, pad_y + 0.3).to_itype(0.001))
    track, pad_y = x_top
    slots.insert(db.DBox(track - PITCH_X / 2 + UNIT / 2 + 0.14, pad_y - 0.3,
                         track + PITCH_X / 2 - UNIT / 2 - 0.14, top + UNIT + MARGIN + 0.1).to_itype(0.001))
    sheet = db.Region(db.DBox(-MARGIN, -MARGIN, right + UNIT + MARGIN, top + UNIT + MARGIN).to_itype(0.001))
    drawing.regions["met3"].insert(sheet - holes - slots)
    return exits


def x_top_exit(drawing, grid):
    """x leaves the array for its pin over the top edge, from the middle unit of the top active row."""
    row, column = len(grid) - 2, len(grid[0]) // 2
    if TOP_NET[grid[row][column]] != "x":
        raise SystemExit("cinta_divider: the middle of the top active row is not on x")
    x, y = top_pad(drawing, row, column, "top right")
    track = gap_x(column)
    top = corner(len(grid) - 1, 0)[1] + UNIT + MARGIN
    drawing.path("met4", [(x, y), (track, y), (track, top - 0.15)], 0.15)
    return track, y, top


# ---- transistors -------------------------------------------------------------------------

SD = 0.47
# Met3 off the sheet keeps 1.34 um from it (capm.11), which sets how close under the array
# the plate contacts' via stacks, and so the switch rows, can sit.
N_TOP = -4.8
SWITCH_TOP = -2.0
X_BAR = -1.72
VSS_RAIL = (-4.15, -3.65)
CROSSING = (-1.2, -2.45)
CHANNEL_TOP = -7.0
TRACK_PITCH = 0.5
POCKET = {"XSGP"}
# Diffusions on in are drawn at the contacted minimum, because their junctions leak into the
# integrating node. The switches keep the wide end on out, where the contact's met1 must clear
# the gate contact's.
SHORT_ENDS = {"XSRN": (SD, 0.29), "XSRP": (SD, 0.29), "XDRN": (0.29, 0.29), "XDRP": (0.35, 0.35)}
LEAK_WIDTH = 3.45
# XLX keeps the 6.4 um slot of its earlier size. Moving the devices to its right 3 um to the
# left shifted the reset lines' coupling and took the reset pedestal from -46 to -59 mV at ff_cold.
LEAK_SLOT = 6.4
P_TOP = -20.0
VDD_RAIL = (-23.2, -22.7)


def set_rows(track_rows_used):
    """Place the PMOS row and the vdd rail below the channel's tracks."""
    global P_TOP, VDD_RAIL
    lowest = CHANNEL_TOP - (track_rows_used - 1) * TRACK_PITCH
    P_TOP = round(lowest - 1.1, 3)
    VDD_RAIL = (round(P_TOP - 3.2, 3), round(P_TOP - 2.7, 3))


def inverter(name, source, target, w_n=0.42, w_p=0.84):
    return (f"{name}N", w_n, 0.15, "vss", source, target), (f"{name}P", w_p, 0.15, "vdd", source, target)


def columns():
    """Device columns left to right as (NMOS, PMOS); a device is (name, w, l, left net, gate net, right net)."""
    out = []
    for bit in (1, 4):
        out += [inverter(f"XT{bit}I1", f"trim{bit}", f"trim{bit}_b"), inverter(f"XT{bit}I2", f"trim{bit}_b", f"trim{bit}_t")]
    out += [inverter("XGI1", "gsw", "gsw_b"), inverter("XGI2", "gsw_b", "gsw_t")]
    out.append("XLX")
    out.append((("XSGN", 0.84, 0.15, "x", "gsw_t", "out"), None))
    out.append((("XSGP", 1.68, 0.15, "x", "gsw_b", "out"), None))
    for bit in (3, 2, 0):
        out += [inverter(f"XT{bit}I1", f"trim{bit}", f"trim{bit}_b"), inverter(f"XT{bit}I2", f"trim{bit}_b", f"trim{bit}_t")]
    out += [inverter("XRI1", "rst", "rst_b"), inverter("XRI2", "rst_b", "rst_t")]
    out.append((("XSRN", 0.84, 0.15, "out", "rst_t", "in"), None))
    out.append((("XDRN", 0.42, 0.15, "in", "rst_b", "in"), None))
    out.append((None, ("XSRP", 0.84, 0.15, "out", "rst_b", "in")))
    out.append((None, ("XDRP", 0.42, 0.15, "in", "rst_t", "in")))
    return out


def contact(drawing, x, y, metal=True):
    drawing.square("licon", x, y, 0.085)
    drawing.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        drawing.square("mcon", x, y, 0.085)
        drawing.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def switch_row(drawing, centre_x, bits, facing):
    """Trim switches on one diffusion, with the dummies sharing the series drains on x.

    A pair reads vref H p S x M x M x S p H vref, its middle x at centre_x; a lone bit reads
    x M x S p H vref with its plate contact at centre_x and its x end towards facing.
    Pins [(net, x, y)] and the row's extent."""
    if len(bits) == 2:
        (left, right), sign = bits, 1
        nets = ["vref", f"p{left}", "x", "x", "x", f"p{right}", "vref"]
        gates = [f"trim{left}_b", f"trim{left}_t", f"trim{left}_b", f"trim{right}_b", f"trim{right}_t", f"trim{right}_b"]
    else:
        bit, sign = bits[0], -facing
        nets = ["x", "x", f"p{bit}", "vref"]
        gates = [f"trim{bit}_b", f"trim{bit}_t", f"trim{bit}_b"]
        if sign < 0:
            nets, gates = nets[::-1], gates[::-1]

    # diffusion pieces: 0.29 at the ends, 0.28 between gates, 0.15 gates
    lengths = [0.29] + [0.28] * (len(nets) - 2) + [0.29]
    edges, x = [], 0.0
    for index, length in enumerate(lengths):
        edges.append((x, x + length))
        x += length + (0.15 if index < len(gates) else 0)
    anchor = nets.index(f"p{bits[0]}") if len(bits) == 1 else len(nets) // 2
    shift = centre_x - sum(edges[anchor]) / 2
    edges = [(a + shift, b + shift) for a, b in edges]

    y1, y2 = SWITCH_TOP - 0.42, SWITCH_TOP
    middle = (y1 + y2) / 2
    drawing.box("diff", edges[0][0], y1, edges[-1][1], y2)
    drawing.box("nsdm", edges[0][0] - 0.125, y1 - 0.125, edges[-1][1] + 0.125, y2 + 0.125)
    pins = []
    for index, net in enumerate(nets):
        a, b = edges[index]
        if index == 0:
            cx = a + 0.145
        elif index == len(nets) - 1:
            cx = b - 0.145
        else:
            cx = (a + b) / 2
        if net == "vref":
            # vref leaves on li outwards, clear of the gate contacts
            contact(drawing, cx, middle, metal=False)
            jog = cx + (-0.5 if index == 0 else 0.5)
            drawing.box("li", cx, middle - 0.085, jog + (-0.085 if index == 0 else 0.085), middle + 0.085)
            drawing.square("mcon", jog, middle, 0.085)
            drawing.box("met1", jog - 0.145, middle - 0.115, jog + 0.145, middle + 0.115)
            pins.append((net, jog, middle))
        else:
            contact(drawing, cx, middle)
            pins.append((net, cx, middle))

    # Gates 0.43 apart cannot all have contacts in one line, so every other one reaches
    # 0.55 further down and passes between its neighbours' narrow pads.
    low = y1 - 0.335
    gate_xs = [edges[index][1] + 0.075 for index in range(len(gates))]
    for index, (net, gx) in enumerate(zip(gates, gate_xs)):
        gate_y = low - (0.55 if index % 2 else 0)
        drawing.box("poly", gx - 0.075, gate_y, gx + 0.075, y2 + 0.13)
        drawing.box("poly", gx - 0.135, gate_y - 0.165, gx + 0.135, gate_y + 0.165)
        contact(drawing, gx, gate_y)
        pins.append((net, gx, gate_y))
    # one npc over every gate contact, 0.1 beyond each licon (licon.15)
    drawing.box("npc", gate_xs[0] - 0.185, low - 0.55 - 0.185, gate_xs[-1] + 0.185, low + 0.185)
    extent = (min(edges[0][0], min(x for _, x, _ in pins) - 0.145), max(edges[-1][1], max(x for _, x, _ in pins) + 0.145))
    return pins, extent


def leak_dummy(drawing, x0):
    """XLX on its side in an n-well pocket: two 0.29 um diffusions along its gate, all on x.
    Pins [(net, x, y)] and its right end."""
    width, end = LEAK_WIDTH, 0.29
    top, gate, bottom = (N_TOP - end, N_TOP), (N_TOP - end - 0.15, N_TOP - end), (N_TOP - 2 * end - 0.15, N_TOP - end - 0.15)
    left = x0 + 0.46
    right = left + width
    drawing.box("diff", left, bottom[0], right, top[1])
    drawing.box("poly", left - 0.13, gate[0], right + 0.13, gate[1])
    pad_x, gate_y = left - 0.34, sum(gate) / 2
    drawing.box("poly", pad_x - 0.165, gate_y - 0.165, left - 0.13, gate_y + 0.165)
    drawing.square("licon", pad_x, gate_y, 0.085)
    drawing.square("npc", pad_x, gate_y, 0.185)

    # contacts along both diffusions, joined with the gate on li at the left end
    pins = []
    for low, high in (top, bottom):
        y = (low + high) / 2
        drawing.box("li", pad_x - 0.085, y - 0.085, right - 0.1, y + 0.085)
        cx = left + 0.3
        while cx < right - 0.2:
            drawing.square("licon", cx, y, 0.085)
            cx += 0.5
    drawing.box("li", pad_x - 0.085, sum(bottom) / 2 - 0.085, pad_x + 0.085, sum(top) / 2 + 0.085)
    y = sum(top) / 2
    for cx in (left + 0.8, right - 0.8):
        drawing.square("mcon", cx, y, 0.085)
        drawing.box("met1", cx - 0.115, y - 0.145, cx + 0.115, y + 0.145)
        pins.append(("x", cx, y))

    # pocket: well, implants, tap and a vdd strap down to the rail
    tap_x = right + 0.505
    tap_y = sum(gate) / 2
    drawing.box("nwell", left - 0.18, bottom[0] - 0.18, tap_x + 0.385, top[1] + 0.18)
    drawing.box("psdm", left - 0.125, bottom[0] - 0.125, right + 0.125, top[1] + 0.125)
    drawing.box("tap", tap_x - 0.205, tap_y - 0.205, tap_x + 0.205, tap_y + 0.205)
    drawing.box("nsdm", tap_x - 0.33, tap_y - 0.33, tap_x + 0.33, tap_y + 0.33)
    drawing.square("licon", tap_x, tap_y, 0.085)
    drawing.box("li", tap_x - 0.085, tap_y - 0.165, tap_x + 0.085, tap_y + 0.165)
    drawing.square("mcon", tap_x, tap_y, 0.085)
    drawing.box("met1", tap_x - 0.115, tap_y + 0.145, tap_x + 0.115, VDD_RAIL[1] - 0.1)
    return pins, tap_x + 0.385


def mos(drawing, x0, device, kind):
    """One transistor with its gate contact on the channel side: [(net, x, y)] of its contacts, and its length."""
    name, w, l, left, gate, right = device
    # Long gates leave room between the three contacts, so their ends are the minimum.
    left_end, right_end = ends(device)
    length = left_end + l + right_end
    if kind in ("n", "pocket"):
        y1, y2 = N_TOP - w, N_TOP
        gate_y = y1 - 0.335
    else:
        y1, y2 = P_TOP - w, P_TOP
        gate_y = y2 + 0.335
    drawing.box("diff", x0, y1, x0 + length, y2)
    gx = x0 + left_end + l / 2
    drawing.box("poly", gx - l / 2, min(y1 - 0.13, gate_y - 0.165), gx + l / 2, max(y2 + 0.13, gate_y + 0.165))
    drawing.box("poly", gx - max(l / 2, 0.165), gate_y - 0.165, gx + max(l / 2, 0.165), gate_y + 0.165)
    drawing.square("npc", gx, gate_y, 0.185)
    terminals = []
    middle = (y1 + y2) / 2
    for net, x, y in ((left, x0 + 0.145, middle), (gate, gx, gate_y), (right, x0 + length - 0.145, middle)):
        # NMOS sources reach the vss rail on li, under the x bar
        metal = net != "in" and not (net == "vss" and kind == "n")
        contact(drawing, x, y, metal)
        if not metal and net == "vss":
            drawing.box("li", x - 0.085, y, x + 0.085, sum(VSS_RAIL) / 2)
        terminals.append((net, x, y))
    return terminals, length


def ends(device):
    """Diffusion lengths left and right of the gate."""
    sd = SD if device[2] < 0.5 else 0.29
    return SHORT_ENDS.get(device[0], (sd, sd))


def device_length(device):
    return sum(ends(device)) + device[2]


def pocket(drawing, x0, device):
    """N-well of a PMOS drawn in the NMOS row, with its tap and a vdd strap down to the rail."""
    length = device_length(device)
    tap_x = x0 + length + 0.505
    drawing.box("nwell", x0 - 0.18, N_TOP - device[1] - 0.18, tap_x + 0.385, N_TOP + 0.18)
    drawing.box("psdm", x0 - 0.125, N_TOP - device[1] - 0.125, x0 + length + 0.125, N_TOP + 0.125)
    tap_y = N_TOP - min(device[1], 1.68) / 2
    drawing.box("tap", tap_x - 0.205, tap_y - 0.205, tap_x + 0.205, tap_y + 0.205)
    drawing.box("nsdm", tap_x - 0.33, tap_y - 0.33, tap_x + 0.33, tap_y + 0.33)
    drawing.square("licon", tap_x, tap_y, 0.085)
    drawing.box("li", tap_x - 0.085, tap_y - 0.165, tap_x + 0.085, tap_y + 0.165)
    drawing.square("mcon", tap_x, tap_y, 0.085)
    drawing.box("met1", tap_x - 0.115, tap_y + 0.145, tap_x + 0.115, VDD_RAIL[1] - 0.1)
    drawing.box("met1", tap_x - 0.115, tap_y - 0.145, tap_x + 0.115, tap_y + 0.145)
    return tap_x + 0.385 + 0.34 - x0 - length


def draw_transistors(drawing, x_start, rows, keep_out=()):
    """Devices, rails and taps; the switch rows [(bits, middle, facing)] are fixed under their risers.
    Channel pins: {net: [(x, y, 'n' or 'p')]}; also the right end."""
    pins, pockets, reserved = {}, [], list(keep_out)
    for bits, centre_x, facing in rows:
        row_pins, extent = switch_row(drawing, centre_x, bits, facing)
        reserved.append(extent)
        for net, tx, ty in row_pins:
            pins.setdefault(net, []).append((tx, ty, "n"))
    x = x_start
    for column in columns():
        if column == "XLX":
            # the pocket's well stays 0.34 from NMOS diffusion on either side
            for low, high in sorted(reserved):
                if x < high + 0.4 and x + LEAK_SLOT + 1.6 > low:
                    x = high + 0.4
            leak_pins, end = leak_dummy(drawing, x)
            end = max(end, x + LEAK_SLOT + 1.35)
            pockets.append((x + 0.46, x + 0.46 + LEAK_WIDTH, 1.0))
            for net, tx, ty in leak_pins:
                pins.setdefault(net, []).append((tx, ty, "n"))
            x = end + 0.34
            continue
        width = max(device_length(device) + (1.45 if device[0] in POCKET else 0)
                    for device in column if device)
        if any(device and "in" in device[3:] for device in column):
            # in reaches the spine on an li bar, which must not pass over a switch row
            x = max([x] + [high + 0.31 for _, high in reserved])
        # step past a trim switch row rather than overlap it
        for low, high in sorted(reserved):
            if x < high + 0.31 and x + width + 0.31 > low:
                x = high + 0.31
        n_device, p_device = column
        width = max(device_length(device) + (1.45 if device[0] in POCKET else 0)
                    for device in column if device)
        if any(device and "in" in device[3:] for device in column):
            # in reaches the spine on an li bar, which must not pass over a switch row
            x = max([x] + [high + 0.31 for _, high in reserved])
        spacing = 0.31
        for device, kind in ((n_device, "n"), (p_device, "p")):
            if device is None:
                continue
            if device[0] in POCKET:
                # The pocket's well must stay 0.34 from the NMOS diffusion beside it.
                kind = "pocket"
                x += 0.21
                spacing = pocket(drawing, x, device)
                pockets.append((x, x + device_length(device), device[1]))
            terminals, length = mos(drawing, x, device, kind)
            for net, tx, ty in terminals:
                if net == "vss" and kind != "n":
                    drawing.box("met1", tx - 0.115, ty, tx + 0.115, VSS_RAIL[0] + 0.1)
                elif net == "vdd":
                    drawing.box("met1", tx - 0.115, ty, tx + 0.115, VDD_RAIL[1] - 0.1)
                elif net != "vss":
                    pins.setdefault(net, []).append((tx, ty, "n" if kind == "pocket" else kind))
        x += max(device_length(device) for device in column if device) + spacing
    right = max([x] + [high + 0.31 for _, high in reserved])

    # implants, rails, taps and wells
    widest = {kind: max(device[1] for pair in columns() if pair != "XLX" for device, each in zip(pair, "np")
                        if device and each == kind and device[0] not in POCKET) for kind in "np"}
    band = db.Region(db.DBox(x_start - 0.125, N_TOP - widest["n"] - 0.125, right - 0.185, N_TOP + 0.125).to_itype(0.001))
    for left, end, w in pockets:
        band -= db.Region(db.DBox(left - 0.125, N_TOP - w - 0.125, end + 0.125, N_TOP + 0.125).to_itype(0.001))
    drawing.regions["nsdm"].insert(band)
    drawing.box("psdm", x_start - 0.125, P_TOP - widest["p"] - 0.125, right - 0.185, P_TOP + 0.125)
    # The vss rail is tap and li alone, so that the switch rows' met1 crosses it freely.
    drawing.box("met1", x_start - 0.5, VDD_RAIL[0], right + 0.5, VDD_RAIL[1])
    for rail, implant in ((VSS_RAIL, "psdm"), (VDD_RAIL, "nsdm")):
        y = sum(rail) / 2
        drawing.box("tap", x_start - 0.3, y - 0.205, right + 0.3, y + 0.205)
        drawing.box(implant, x_start - 0.425, y - 0.33, right + 0.425, y + 0.33)
        drawing.box("li", x_start - 0.3, y - 0.085, right + 0.3, y + 0.085)
        tx = x_start
        while tx < right:
            drawing.square("licon", tx, y, 0.085)
            if rail == VDD_RAIL:
                drawing.square("mcon", tx, y, 0.085)
            tx += 0.6
    drawing.box("nwell", x_start - 0.6, VDD_RAIL[0] - 0.2, right + 0.6, P_TOP + 0.7)
    return pins, right


def via_stack(drawing, x, y, lower, upper):
    """Vias from one metal up to another at one point, with landing pads."""
    order = ["met1", "met2", "met3", "met4"]
    cut = {"met1": ("via", 0.075, 0.16), "met2": ("via2", 0.1, 0.185), "met3": ("via3", 0.1, 0.25)}
    for index in range(order.index(lower), order.index(upper)):
        layer = order[index]
        via, half, pad = cut[layer]
        drawing.square(via, x, y, half)
        drawing.square(layer, x, y, pad)
        drawing.square(order[index + 1], x, y, cut.get(order[index + 1], (0, 0, 0.165))[2])


# ---- wiring between the array and the devices ----------------------------------------------

def track_rows(spans):
    """Channel row of each net, packed by left end; vref takes the row above out, and out the bottom.

    vref is still while rst is released, and it screens out from the reset lines. With rst_b in
    the row above out, out's coupling to the reset lines was 1.6 fF and took the reset pedestal to
    -46 mV at ff_cold."""
    taken, rows = [], {}
    for net in sorted(set(spans) - {"out", "vref"}, key=lambda net: spans[net][0]):
        low, high = spans[net]
        row = next((row for row, used in enumerate(taken) if all(high + 0.8 < a or b + 0.8 < low for a, b in used)), len(taken))
        if row == len(taken):
            taken.append([])
        taken[row].append((low, high))
        rows[net] = row
    rows["vref"] = len(taken)
    rows["out"] = len(taken) + 1
    return rows


PORTS = ("trim4", "trim3", "trim2", "trim1", "trim0", "gsw", "rst", "vref", "out")


def channel_spans(pins, drops):
    """Track spans; a port's track starts 0.6 left of its first pin, where its pin drops to the edge."""
    spans = {}
    for net in pins:
        xs = [x for x, _, _ in pins[net]] + drops.get(net, [])
        if net in PORTS:
            xs.append(min(xs) - 0.6)
        spans[net] = (min(xs), max(xs))
    local = {net for net, (start, end) in spans.items() if end - start < 0.01}
    return {net: span for net, span in spans.items() if net not in local}, local


def draw_x(drawing, pins, riser):
    """x stays out of the channel: its device contacts meet on a met2 bar between the NMOS row and
    the vss rail, which is farther from the substrate than met1."""
    xs = [x for x, _, _ in pins] + [riser[0]]
    drawing.box("met2", min(xs) - 0.16, X_BAR - 0.1, max(xs) + 0.16, X_BAR + 0.1)
    for x, y, _ in pins:
        drawing.box("met1", x - 0.115, y, x + 0.115, X_BAR + 0.16)
        drawing.square("via", x, X_BAR, 0.075)
        drawing.box("met1", x - 0.13, X_BAR - 0.16, x + 0.13, X_BAR + 0.16)
        drawing.box("met2", x - 0.13, X_BAR - 0.16, x + 0.13, X_BAR + 0.16)
    # The riser's via stack sits below the bar, 1.34 um clear of the sheet.
    x, top = riser
    low = CROSSING[1]
    drawing.box("met2", x - 0.1, low, x + 0.1, X_BAR)
    drawing.box("met4", x - 0.15, low, x + 0.15, top)
    via_stack(drawing, x, low, "met2", "met4")


def draw_plates(drawing, pins, risers):
    """Each trim plate rises from its switch's plate contact, with at most a short step on met4, to its root."""
    for bit in range(5):
        (x, y, _), = pins.pop(f"p{bit}")
        track, top = risers[f"p{bit}"]
        if abs(track - x) > 0.5:
            raise SystemExit(f"cinta_divider: the p{bit} switch is not under its riser")
        via_stack(drawing, x, y, "met1", "met4")
        drawing.path("met4", [(x, y), (track, y), (track, top)], 0.15)
        drawing.label("met4", f"p{bit}", track, 0.0)


def draw_channel(drawing, pins, drops):
    """Tracks on met2, device pins on met1 verticals."""
    spans, local = channel_spans(pins, drops)
    rows = track_rows(spans)
    track_y = {net: CHANNEL_TOP - row * TRACK_PITCH for net, row in rows.items()}

    for net in local:
        x = pins[net][0][0]
        ys = [y for _, y, _ in pins[net]]
        drawing.box("met1", x - 0.115, min(ys), x + 0.115, max(ys))

    for net, y in track_y.items():
        start, end = spans[net]
        drawing.box("met2", start - 0.16, y - 0.1, end + 0.16, y + 0.1)
        for x, pin_y, _ in pins.get(net, []):
            drawing.box("met1", x - 0.115, pin_y, x + 0.115, y)
            drawing.square("via", x, y, 0.075)
            drawing.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            drawing.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    return track_y, spans


def draw_out_drop(drawing, exit_point, track_y):
    """out from the left island's gap down to its track: under the x bar on met1, then on met3."""
    x, y = exit_point
    upper, drop_y = CROSSING
    drawing.path("met2", [(x, y), (x, upper)], 0.1)
    for each in (upper, drop_y):
        drawing.square("via", x, each, 0.075)
        drawing.box("met2", x - 0.13, each - 0.16, x + 0.13, each + 0.16)
    drawing.box("met1", x - 0.13, drop_y - 0.16, x + 0.13, upper + 0.16)
    drawing.square("via2", x, drop_y, 0.1)
    drawing.square("met2", x, drop_y, 0.185)
    drawing.box("met3", x - 0.19, drop_y + 0.19, x + 0.19, track_y)
    via_stack(drawing, x, track_y, "met2", "met3")


def draw_in(drawing, grid, exit_point, right):
    """in down the gap beside its link, along the bottom dummy row and down the spine past every device."""
    x, y = exit_point
    run_y = centre(0, 0)[1]
    spine_x = max(right + 0.8, corner(0, len(grid[0]) - 1)[0] + UNIT + MARGIN + 0.3)
    drawing.path("met2", [(x, y), (x, run_y), (spine_x, run_y), (spine_x, P_TOP - 1.3)], 0.07)
    return spine_x


def draw_in_bars(drawing, pins, spine_x):
    """The reset switch and its dummies reach in on li, away from the out contacts beside them."""
    for kind, bar_y in (("n", N_TOP + 0.2), ("p", P_TOP - 1.2)):
        xs = [x for x, _, side in pins["in"] if side == kind]
        for x, y, side in pins["in"]:
            if side == kind:
                drawing.box("li", x - 0.085, y, x + 0.085, bar_y)
        drawing.box("li", min(xs) - 0.085, bar_y - 0.085, spine_x + 0.085, bar_y + 0.085)
        drawing.square("mcon", spine_x, bar_y, 0.085)
        drawing.box("met1", spine_x - 0.145, bar_y - 0.16, spine_x + 0.145, bar_y + 0.16)
        drawing.square("via", spine_x, bar_y, 0.075)
        drawing.box("met2", spine_x - 0.13, bar_y - 0.16, spine_x + 0.13, bar_y + 0.16)


def tie_sheet(drawing, grid, right):
    """vss sheet down to the rail from under the corner and middle dummies of the bottom row."""
    columns = len(grid[0])
    for column in (0, columns // 3, 2 * columns // 3, columns - 1):
        x = centre(0, column)[0]
        if x > right:
            continue
        y = sum(VSS_RAIL) / 2
        drawing.box("met3", x - 0.25, y - 0.25, x + 0.25, -MARGIN)
        drawing.square("via2", x, y, 0.1)
        drawing.square("met2", x, y, 0.185)
        drawing.square("via", x, y, 0.075)
        drawing.square("met1", x, y, 0.16)
        drawing.square("mcon", x, y, 0.085)


def port_stubs(drawing, pins, track_y, spans, avoid):
    """Ports on channel tracks reach the bottom edge on met3, clear of each other and of avoid."""
    bottom = VDD_RAIL[0] - 0.2
    used = list(avoid)
    for net in PORTS:
        start, end = spans[net]
        vias = [x for x, _, _ in pins.get(net, [])]
        x = start
        while x <= end and (any(abs(x - each) < 0.45 for each in vias) or any(abs(x - each) < 0.8 for each in used)):
            x += 0.05
        if x > end:
            raise SystemExit(f"cinta_divider: no room on the track of {net} for its pin")
        used.append(x)
        via_stack(drawing, x, track_y[net], "met2", "met3")
        drawing.box("met3", x - 0.15, bottom, x + 0.15, track_y[net])
        drawing.label("met3", net, x, bottom + 0.1)
    drawing.box("met1", -1.0 - 0.3, bottom, -1.0 + 0.3, VDD_RAIL[1])
    drawing.label("met1", "vdd", -1.0, bottom + 0.1)


def main(path):
    grid = placement()
    _, switches = riser_plan(grid)
    # out passes the x bar on met1 in its own gap, clear of the devices' x contacts
    out_x = gap_x(min(units[0][1] for net, units in islands(grid) if net == "out") - 1)
    keep_out = [(out_x - 0.6, out_x + 0.6)]

    # The channel's depth sets the PMOS row, so the devices are placed once to count its tracks.
    trial = Drawing()
    pins, _ = draw_transistors(trial, -1.5, switches, keep_out)
    for net in ["x", "in"] + [f"p{bit}" for bit in range(5)]:
        pins.pop(net, None)
    spans, _ = channel_spans(pins, {})
    set_rows(len(set(track_rows(spans).values())) + 1)

    drawing = Drawing()
    risers = route_tops(drawing, grid)
    x_riser = risers.pop("x")
    x_top = x_top_exit(drawing, grid)
    exits = draw_array(drawing, grid, risers | {"x": x_riser}, x_top[:2])
    tie_dummies(drawing, grid)
    pins, right = draw_transistors(drawing, -1.5, switches, keep_out)
    tie_sheet(drawing, grid, right)
    draw_plates(drawing, pins, risers)
    in_pins = {"in": pins.pop("in")}
    draw_x(drawing, pins.pop("x"), x_riser)
    track_y, spans = draw_channel(drawing, pins, {"out": [out_x]})
    draw_out_drop(drawing, exits["out"], track_y["out"])
    spine_x = draw_in(drawing, grid, exits["in"], right)
    draw_in_bars(drawing, in_pins, spine_x)

    # port labels
    port_stubs(drawing, pins, track_y, spans, [out_x])
    drawing.label("met4", "x", x_top[0], x_top[2] - 0.1)
    drawing.label("met3", "vss", centre(len(grid) - 1, 1)[0], x_top[2] - 0.1)
    drawing.label("met2", "in", spine_x, P_TOP - 1.2)
    drawing.write(path)
    box = drawing.bounds()
    print(f"cinta_divider: {box.width():.2f} x {box.height():.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cinta_divider.gds")
