"""CINTA divider layout"""

import os
import sys

import klayout.db as db

UNIT = 1.89
PITCH_X = 3.67
PITCH_Y = 3.39
MARGIN = 0.6

# inner array, top row first; the ring of dummies is added around it
INNER = """
T3 D  C2 C2 D  C2 C2 T4 T4
T3 D  C2 C2 T2 C2 C2 T4 T4
T3 D  C2 C2 T2 C2 C2 T4 T4
T3 C1 C2 CF T1 CF C2 C1 T4
T4 C1 C2 CF T0 CF C2 C1 T4
T4 C1 C2 CF T1 CF C2 C1 T3
T4 T4 C2 C2 T2 C2 C2 D  T3
T4 T4 C2 C2 T2 C2 C2 D  T3
T4 T4 C2 C2 D  C2 C2 D  T3
"""

BOTTOM_NET = {"CF": "in", "C1": "out"}
# in leaves the array below this row. One row higher passes nearer a C1 island and gave C_io = 0.092 fF.
IN_EXIT_ROW = 2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}


def placement():
    """Unit names of the whole array, ring included: grid[row][column], row 0 at the bottom."""
    inner = [line.split() for line in INNER.strip().splitlines()][::-1]
    size = len(inner) + 2
    grid = [["D"] * size for _ in range(size)]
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

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(0.001))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def path(self, layer, points, half):
        """Straight segments through the points, each widened by half on every side."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "_label"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        for name, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region.merged())
        self.layout.write(path)


# ---- capacitor array -----------------------------------------------------------------

def corner(row, column):
    return column * PITCH_X, row * PITCH_Y


def centre(row, column):
    x, y = corner(row, column)
    return x + UNIT / 2, y + UNIT / 2


def plate_via(row, column, side):
    """Via3 on a unit's top plate, 0.14 inside the middle of one edge."""
    x, y = centre(row, column)
    inset = UNIT / 2 - 0.24
    return {"left": (x - inset, y), "right": (x + inset, y), "bottom": (x, y - inset), "top": (x, y + inset)}[side]


def top_pad(drawing, row, column, side):
    x, y = plate_via(row, column, side)
    drawing.square("via3", x, y, 0.1)
    drawing.square("met4", x, y, 0.165)
    return x, y


def open_gap(drawing, row, column):
    """Take the vss sheet out of the gap above a unit, under the link that crosses it."""
    x, y = corner(row, column)
    drawing.gaps.insert(db.DBox(x - 0.14, y + UNIT + 0.14, x + UNIT + 0.14, y + PITCH_Y - 0.14).to_itype(0.001))


def link(drawing, first, second):
    """Top plates of two neighbouring units joined across their gap; a gap between rows loses its sheet."""
    (row_a, column_a), (row_b, column_b) = sorted([first, second])
    if row_a == row_b:
        xa, ya = top_pad(drawing, row_a, column_a, "right")
        xb, yb = top_pad(drawing, row_b, column_b, "left")
        drawing.box("met4", xa, ya - 0.15, xb, yb + 0.15)
    else:
        xa, ya = top_pad(drawing, row_a, column_a, "top")
        xb, yb = top_pad(drawing, row_b, column_b, "bottom")
        drawing.box("met4", xa - 0.15, ya, xb + 0.15, yb)
        open_gap(drawing, row_a, column_a)


def chain(drawing, column, rows):
    for row in rows[:-1]:
        link(drawing, (row, column), (row + 1, column))


def gap_x(column):
    """Middle of the gap to the right of a column."""
    return corner(0, column)[0] + UNIT + (PITCH_X - UNIT) / 2


def stub(drawing, row, column, side, track_x):
    x, y = top_pad(drawing, row, column, side)
    reach = 0.15 if track_x > x else -0.15
    drawing.box("met4", x, y - 0.15, track_x + reach, y + 0.15)
    return y + 0.15


def dummy_tie(drawing, row, column, side):
    """Top plate of a dummy tied down to the vss sheet just outside its edge."""
    x, y = corner(row, column)
    near, far = 0.24, UNIT - 0.24
    inside, outside = {
        "bottom": ((x + near, y + near), (x + near, y - 0.24)),
        "top": ((x + near, y + far), (x + near, y + UNIT + 0.24)),
        "left": ((x + near, y + UNIT / 2), (x - 0.24, y + UNIT / 2)),
        "right": ((x + far, y + UNIT / 2), (x + UNIT + 0.24, y + UNIT / 2)),
    }[side]
    for via_x, via_y in (inside, outside):
        drawing.square("via3", via_x, via_y, 0.1)
    (x1, x2), (y1, y2) = sorted([inside[0], outside[0]]), sorted([inside[1], outside[1]])
    drawing.box("met4", x1 - 0.165, y1 - 0.165, x2 + 0.165, y2 + 0.165)


def islands(grid):
    """Bottom plates that are not on the vss sheet, as lists of units stacked in one column."""
    groups = []
    for column in range(len(grid)):
        run = []
        for row in range(len(grid) + 1):
            name = grid[row][column] if row < len(grid) else None
            if run and (name != grid[run[0]][column]):
                groups.append((BOTTOM_NET[grid[run[0]][column]], column, run))
                run = []
            if name in BOTTOM_NET:
                run.append(row)
    return groups


def row_gap_y(row):
    """Middle of the gap below a row."""
    return corner(row, 0)[1] - (PITCH_Y - UNIT) / 2


def in_exit(grid):
    """Tab on the right edge of the rightmost Cf island, where in leaves for the reset switches."""
    column, rows = max((column, rows) for net, column, rows in islands(grid) if net == "in")
    return column, rows[0]


def in_route(grid):
    """in from its exit tab down a column gap, then along a row gap out of the array's right edge."""
    column, row = in_exit(grid)
    tab_x, tab_y = corner(row, column)[0] + UNIT + 0.25, centre(row, column)[1]
    down_x = gap_x(column)
    exit_y = row_gap_y(IN_EXIT_ROW)
    return [(tab_x, tab_y), (down_x, tab_y), (down_x, exit_y), (corner(0, len(grid))[0], exit_y)]


def in_slots(grid):
    """The sheet is taken out over in's route, leaving 0.14 around every unit."""
    column, row = in_exit(grid)
    left = corner(0, column)[0] + UNIT + 0.14
    right = corner(0, column + 1)[0] - 0.14
    low, high = corner(IN_EXIT_ROW - 1, 0)[1] + UNIT + 0.14, corner(IN_EXIT_ROW, 0)[1] - 0.14
    slots = db.Region()

    # link between the islands, in the gap below their middle row
    (first, rows), (last, _) = sorted((column, rows) for net, column, rows in islands(grid) if net == "in")
    middle = rows[len(rows) // 2]
    slots.insert(db.DBox(corner(0, first)[0] + UNIT, corner(middle - 1, 0)[1] + UNIT + 0.14,
                         corner(0, last)[0], corner(middle, 0)[1] - 0.14).to_itype(0.001))

    # exit
    slots.insert(db.DBox(left, low, right, centre(row, column)[1]).to_itype(0.001))
    slots.insert(db.DBox(left, low, corner(0, len(grid))[0], high).to_itype(0.001))
    return slots


def draw_array(drawing, grid):
    size = len(grid)
    for row in range(size):
        for column in range(size):
            x, y = corner(row, column)
            drawing.box("capm", x, y, x + UNIT, y + UNIT)

    # bottom plates: one vss sheet with a hole around each island
    right, top = corner(size - 1, size - 1)
    sheet = db.Region(db.DBox(-MARGIN, -MARGIN, right + UNIT + MARGIN, top + UNIT + MARGIN).to_itype(0.001))
    tabs, holes = {}, db.Region()
    for net, column, rows in islands(grid):
        x, y = corner(rows[0], column)
        top_y = corner(rows[-1], column)[1] + UNIT
        plate = db.Region(db.DBox(x - 0.14, y - 0.14, x + UNIT + 0.14, top_y + 0.14).to_itype(0.001))
        # Via2 cannot sit under capm, and Magic wants it more than 0.1 away, so each island has a tab.
        tab_row = rows[len(rows) // 2] if net == "in" else rows[0]
        side = 1 if column < size // 2 else -1
        tab_y = row_gap_y(tab_row) if net == "in" else centre(tab_row, column)[1]
        edge = x + UNIT if side > 0 else x
        tab_x = edge + side * 0.25
        tab = db.Region(db.DBox(edge, tab_y - 0.185, edge + side * 0.42, tab_y + 0.185).to_itype(0.001))
        holes += plate.sized(1200) + tab.sized(400)
        plate += tab
        drawing.regions["met3"].insert(plate)
        drawing.square("via2", tab_x, tab_y, 0.1)
        drawing.square("met2", tab_x, tab_y, 0.185)
        tabs.setdefault(net, []).append((tab_x, tab_y))

    # exit tab for in
    column, row = in_exit(grid)
    edge, tab_y = corner(row, column)[0] + UNIT, centre(row, column)[1]
    tab = db.Region(db.DBox(edge - 0.14, tab_y - 0.185, edge + 0.42, tab_y + 0.185).to_itype(0.001))
    holes += tab.sized(400)
    drawing.regions["met3"].insert(tab)
    drawing.square("via2", edge + 0.25, tab_y, 0.1)
    drawing.square("met2", edge + 0.25, tab_y, 0.185)
    # Links see no sheet under their gaps, since the met4 over met3 fringe is most of x's load.
    # Gaps near an island keep it: the metal3 left between them and the island's hole is too
    # narrow for Magic's met3.3c.
    slots = drawing.gaps.not_interacting(holes.sized(300))
    drawing.regions["met3"].insert(sheet - holes - slots - in_slots(grid))
    return tabs


def route_tops(drawing, grid):
    """Top plates: chains along columns, links across gaps, tracks in three gaps. Exits {net: [x]}."""
    size = len(grid)
    inner = range(1, size - 1)
    column = {name: index for index, name in enumerate("r0 c0 c1 c2 c3 c4 c5 c6 c7 c8 r1".split())}
    exits = {}

    # x: chains in the fixed-unit columns
    for name in ("c2", "c3", "c5", "c6"):
        chain(drawing, column[name], list(inner))
    chain(drawing, column["c1"], [4, 5, 6])
    chain(drawing, column["c7"], [4, 5, 6])
    link(drawing, (5, column["c1"]), (5, column["c2"]))
    link(drawing, (3, column["c2"]), (3, column["c3"]))
    link(drawing, (7, column["c5"]), (7, column["c6"]))
    link(drawing, (5, column["c6"]), (5, column["c7"]))
    xa, ya = top_pad(drawing, 9, column["c3"], "right")
    xb, yb = top_pad(drawing, 9, column["c5"], "left")
    drawing.box("met4", xa, ya - 0.15, xb, yb + 0.15)
    exits["x"] = [top_pad(drawing, 1, column["c2"], "bottom")]

    # trim bits 4 and 3, left and right
    chain(drawing, column["c0"], [1, 2, 3, 4, 5])
    chain(drawing, column["c1"], [1, 2, 3])
    link(drawing, (1, column["c0"]), (1, column["c1"]))
    exits["p4"] = [top_pad(drawing, 1, column["c0"], "bottom")]
    chain(drawing, column["c8"], [5, 6, 7, 8, 9])
    chain(drawing, column["c7"], [7, 8, 9])
    link(drawing, (9, column["c7"]), (9, column["c8"]))
    track = gap_x(column["c7"])
    top_y = stub(drawing, 5, column["c8"], "left", track)
    exits["p4"].append((track, top_y))
    chain(drawing, column["c0"], [6, 7, 8, 9])
    track = gap_x(column["r0"])
    top_y = stub(drawing, 6, column["c0"], "left", track)
    exits["p3"] = [(track, top_y)]
    chain(drawing, column["c8"], [1, 2, 3, 4])
    exits["p3"].append(top_pad(drawing, 1, column["c8"], "bottom"))

    # trim bits 2, 1 and 0 in the middle column
    middle = column["c4"]
    track = gap_x(column["c3"])
    ys = [stub(drawing, row, middle, "left", track) for row in (2, 3, 7, 8)]
    exits["p2"] = [(track, max(ys))]
    track = gap_x(middle)
    ys = [stub(drawing, row, middle, "right", track) for row in (4, 6)]
    exits["p1"] = [(track, max(ys))]
    exits["p0"] = [top_pad(drawing, 5, middle, "bottom")]

    # dummies
    for row in range(size):
        for col in range(size):
            if grid[row][col] != "D":
                continue
            if row == 0:
                side = "bottom"
            elif row == size - 1:
                side = "top"
            elif col == 0:
                side = "left"
            elif col == size - 1:
                side = "right"
            elif col == middle:
                side = "bottom"
            else:
                side = "left"
            dummy_tie(drawing, row, col, side)
    return exits


# ---- transistors -------------------------------------------------------------------------

SD = 0.47
N_TOP = -4.3
X_BAR = -3.55
P_TOP = -13.6
VSS_RAIL = (-2.95, -2.45)
VDD_RAIL = (-16.8, -16.3)
CHANNEL_TOP = -7.0
TRACK_PITCH = 0.5
POCKET = {"XSGP"}
TRIM_LENGTH = 2.2
TRIM_ORDER = (4, 3, 2, 0, 1)

def inverter(name, source, target, w_n=0.42, w_p=0.84):
    return (f"{name}N", w_n, 0.15, "vss", source, target), (f"{name}P", w_p, 0.15, "vdd", source, target)


def columns():
    """Device columns left to right as (NMOS, PMOS); a device is (name, w, l, left net, gate net, right net).
    None stands for the trim switches, which sit under the array's exits."""
    out = []
    for bit in (4, 3, 2, 1):
        out += [inverter(f"XT{bit}I1", f"trim{bit}", f"trim{bit}_b"), inverter(f"XT{bit}I2", f"trim{bit}_b", f"trim{bit}_t")]
    out.append(None)
    out.append((("XSGN", 0.84, 0.15, "x", "gsw_t", "out"), None))
    out.append((("XSGP", 1.68, 0.15, "x", "gsw_b", "out"), None))
    out += [inverter("XT0I1", "trim0", "trim0_b"), inverter("XT0I2", "trim0_b", "trim0_t")]
    out += [inverter("XGI1", "gsw", "gsw_b"), inverter("XGI2", "gsw_b", "gsw_t")]
    out += [inverter("XRI1", "rst", "rst_b"), inverter("XRI2", "rst_b", "rst_t")]
    out.append((("XSRN", 0.84, 0.15, "out", "rst_t", "in"), None))
    out.append((("XDRN", 0.42, 0.15, "in", "rst_b", "in"), None))
    out.append((None, ("XSRP", 0.84, 0.15, "out", "rst_b", "in")))
    out.append((None, ("XDRP", 0.42, 0.15, "in", "rst_t", "in")))
    return out


def trim_switch(drawing, x0, bit):
    """XTkD and XTkS on one diffusion: vss, pull-down gate, plate, switch gate, x. Pins [(net, x, y)]."""
    y1, y2 = N_TOP - 0.42, N_TOP
    middle, gate_y = (y1 + y2) / 2, y1 - 0.335
    drawing.box("diff", x0, y1, x0 + TRIM_LENGTH, y2)
    pins = []
    for net, x, l in ((f"trim{bit}_b", x0 + 0.365, 0.15), (f"trim{bit}_t", x0 + 1.41, 1.0)):
        drawing.box("poly", x - l / 2, gate_y - 0.165, x + l / 2, y2 + 0.13)
        drawing.box("poly", x - max(l / 2, 0.165), gate_y - 0.165, x + max(l / 2, 0.165), gate_y + 0.165)
        drawing.square("npc", x, gate_y, 0.185)
        pins.append((net, x, gate_y))
    pins += [(f"p{bit}", x0 + 0.765, middle), ("x", x0 + TRIM_LENGTH - 0.145, middle)]
    for _, x, y in pins:
        drawing.square("licon", x, y, 0.085)
        drawing.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        drawing.square("mcon", x, y, 0.085)
        drawing.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    # The source reaches the tap on li, under the x bar.
    x = x0 + 0.145
    drawing.square("licon", x, middle, 0.085)
    drawing.box("li", x - 0.085, middle - 0.165, x + 0.085, sum(VSS_RAIL) / 2)
    return pins


def mos(drawing, x0, device, kind):
    """One transistor with its gate contact on the channel side: [(net, x, y)] of its contacts, and its length."""
    name, w, l, left, gate, right = device
    # Long gates leave room between the three contacts, so their ends are the minimum.
    sd = SD if l < 0.5 else 0.29
    length = 2 * sd + l
    if kind in ("n", "pocket"):
        y1, y2 = N_TOP - w, N_TOP
        gate_y = y1 - 0.335
    else:
        y1, y2 = P_TOP - w, P_TOP
        gate_y = y2 + 0.335
    drawing.box("diff", x0, y1, x0 + length, y2)
    gx = x0 + sd + l / 2
    drawing.box("poly", gx - l / 2, min(y1 - 0.13, gate_y - 0.165), gx + l / 2, max(y2 + 0.13, gate_y + 0.165))
    drawing.box("poly", gx - max(l / 2, 0.165), gate_y - 0.165, gx + max(l / 2, 0.165), gate_y + 0.165)
    drawing.square("npc", gx, gate_y, 0.185)
    terminals = []
    middle = (y1 + y2) / 2
    for net, x, y in ((left, x0 + 0.145, middle), (gate, gx, gate_y), (right, x0 + length - 0.145, middle)):
        drawing.square("licon", x, y, 0.085)
        drawing.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        if net != "in":
            drawing.square("mcon", x, y, 0.085)
            drawing.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        terminals.append((net, x, y))
    return terminals, length


def pocket(drawing, x0, device):
    """N-well of a PMOS drawn in the NMOS row, with its tap and a vdd strap down to the rail."""
    length = 2 * SD + device[2]
    tap_x = x0 + length + 0.505
    drawing.box("nwell", x0 - 0.18, N_TOP - device[1] - 0.18, tap_x + 0.385, N_TOP + 0.18)
    drawing.box("psdm", x0 - 0.125, N_TOP - device[1] - 0.125, x0 + length + 0.125, N_TOP + 0.125)
    tap_y = N_TOP - device[1] / 2
    drawing.box("tap", tap_x - 0.205, tap_y - 0.205, tap_x + 0.205, tap_y + 0.205)
    drawing.box("nsdm", tap_x - 0.33, tap_y - 0.33, tap_x + 0.33, tap_y + 0.33)
    drawing.square("licon", tap_x, tap_y, 0.085)
    drawing.box("li", tap_x - 0.085, tap_y - 0.165, tap_x + 0.085, tap_y + 0.165)
    drawing.square("mcon", tap_x, tap_y, 0.085)
    drawing.box("met1", tap_x - 0.115, tap_y + 0.145, tap_x + 0.115, VDD_RAIL[1] - 0.1)
    return tap_x + 0.385 + 0.34 - x0 - length


def draw_transistors(drawing, x_start):
    """Devices, rails and taps. Channel pins: {net: [(x, y, 'n' or 'p')]}; also the right end."""
    pins, pockets = {}, []
    x = x_start
    for column in columns():
        if column is None:
            # bit 2's plate contact under the exit of p2, and bits 0 and 1 beside it
            x = max(x, gap_x(4) - 2 * (TRIM_LENGTH + 0.31) - 0.765)
            for bit in TRIM_ORDER:
                for net, tx, ty in trim_switch(drawing, x, bit):
                    pins.setdefault(net, []).append((tx, ty, "n"))
                x += TRIM_LENGTH + 0.31
            continue
        n_device, p_device = column
        width, spacing = 0, 0.31
        for device, kind in ((n_device, "n"), (p_device, "p")):
            if device is None:
                continue
            if device[0] in POCKET:
                # The pocket's well must stay 0.34 from the NMOS diffusion beside it.
                kind = "pocket"
                x += 0.21
                spacing = pocket(drawing, x, device)
                pockets.append((x, x + 2 * SD + device[2], device[1]))
            terminals, length = mos(drawing, x, device, kind)
            width = max(width, length)
            for net, tx, ty in terminals:
                if net == "vss":
                    drawing.box("met1", tx - 0.115, ty, tx + 0.115, VSS_RAIL[0] + 0.1)
                elif net == "vdd":
                    drawing.box("met1", tx - 0.115, ty, tx + 0.115, VDD_RAIL[1] - 0.1)
                else:
                    pins.setdefault(net, []).append((tx, ty, "n" if kind == "pocket" else kind))
        x += width + spacing
    right = x

    # implants, rails, taps and wells
    widest = {kind: max(device[1] for pair in columns() if pair for device, each in zip(pair, "np")
                        if device and each == kind and device[0] not in POCKET) for kind in "np"}
    band = db.Region(db.DBox(x_start - 0.125, N_TOP - widest["n"] - 0.125, right - 0.185, N_TOP + 0.125).to_itype(0.001))
    for left, end, w in pockets:
        band -= db.Region(db.DBox(left - 0.125, N_TOP - w - 0.125, end + 0.125, N_TOP + 0.125).to_itype(0.001))
    drawing.regions["nsdm"].insert(band)
    drawing.box("psdm", x_start - 0.125, P_TOP - widest["p"] - 0.125, right - 0.185, P_TOP + 0.125)
    drawing.box("met1", x_start - 0.5, VSS_RAIL[0], right + 0.5, VSS_RAIL[1])
    drawing.box("met1", x_start - 0.5, VDD_RAIL[0], right + 0.5, VDD_RAIL[1])
    for rail, implant in ((VSS_RAIL, "psdm"), (VDD_RAIL, "nsdm")):
        y = sum(rail) / 2
        drawing.box("tap", x_start - 0.3, y - 0.205, right + 0.3, y + 0.205)
        drawing.box(implant, x_start - 0.425, y - 0.33, right + 0.425, y + 0.33)
        drawing.box("li", x_start - 0.3, y - 0.085, right + 0.3, y + 0.085)
        tx = x_start
        while tx < right:
            drawing.square("licon", tx, y, 0.085)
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
    """Channel row of each net, packed by left end; out takes the bottom row."""
    taken, rows = [], {}
    for net in sorted(set(spans) - {"out"}, key=lambda net: spans[net][0]):
        low, high = spans[net]
        row = next((row for row, used in enumerate(taken) if all(high + 0.8 < a or b + 0.8 < low for a, b in used)), len(taken))
        if row == len(taken):
            taken.append([])
        taken[row].append((low, high))
        rows[net] = row
    rows["out"] = len(taken)
    return rows


def draw_x(drawing, pins, exit_point):
    """x stays out of the channel: its device contacts meet on a bar between the NMOS row and the vss rail."""
    xs = [x for x, _, _ in pins] + [exit_point[0]]
    drawing.box("met1", min(xs) - 0.115, X_BAR - 0.15, max(xs) + 0.115, X_BAR + 0.15)
    for x, y, _ in pins:
        drawing.box("met1", x - 0.115, y, x + 0.115, X_BAR)
    x, top = exit_point
    drawing.box("met4", x - 0.15, X_BAR, x + 0.15, top)
    via_stack(drawing, x, X_BAR, "met1", "met4")


def draw_channel(drawing, pins, exits, drops):
    """Tracks on met2, device pins on met1 verticals, array exits on met4."""
    spans = {}
    for net in set(pins) | set(exits):
        xs = [x for x, _, _ in pins.get(net, [])] + [x for x, _ in exits.get(net, [])] + drops.get(net, [])
        spans[net] = (min(xs), max(xs))
    local = {net for net, (start, end) in spans.items() if end - start < 0.01 and net not in exits}
    rows = track_rows({net: span for net, span in spans.items() if net not in local})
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
        for x, top in exits.get(net, []):
            drawing.box("met4", x - 0.15, y, x + 0.15, top)
            via_stack(drawing, x, y, "met2", "met4")
    return track_y


def draw_bottom_nets(drawing, tabs, track_y, right, drop_x):
    """in and out from their islands to the devices; the sheet to the vss rail."""
    size = len(placement())
    (left_x, left_y), (right_x, right_y) = sorted(tabs["out"])
    top_y = centre(size - 2, 0)[1]
    drawing.path("met2", [(right_x, right_y), (right_x, top_y), (left_x, top_y), (left_x, -1.8), (drop_x, -1.8)], 0.1)
    drawing.square("via2", drop_x, -1.8, 0.1)
    drawing.square("met2", drop_x, -1.8, 0.185)
    drawing.box("met3", drop_x - 0.19, -1.61, drop_x + 0.19, track_y["out"])
    via_stack(drawing, drop_x, track_y["out"], "met2", "met3")

    spine_x = right + 0.4
    (first_x, in_y), (second_x, _) = sorted(tabs["in"])
    drawing.path("met2", [(first_x, in_y), (second_x, in_y)], 0.07)
    route = in_route(placement())
    exit_y = route[-1][1]
    drawing.path("met2", route[:-1] + [(spine_x, exit_y), (spine_x, P_TOP - 1.3)], 0.07)
    drawing.label("met2", "in", spine_x, VSS_RAIL[0] - 1.0)

    # vss sheet down to the rail
    for x in (-0.3, 13.4, 24.5, 38.3):
        drawing.square("via2", x, -0.4, 0.1)
        drawing.box("met2", x - 0.185, -0.215, x + 0.185, VSS_RAIL[0] + 0.1)
        drawing.square("via", x, sum(VSS_RAIL) / 2, 0.075)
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


def main(path):
    drawing = Drawing()
    grid = placement()
    exits = route_tops(drawing, grid)
    tabs = draw_array(drawing, grid)
    pins, right = draw_transistors(drawing, -1.5)
    in_pins = {"in": pins.pop("in")}
    x_pins = pins.pop("x")
    x_exit = exits.pop("x")[0]
    draw_x(drawing, x_pins, x_exit)
    # out drops to the channel left of the x bar and its via stack
    drop_x = min([x for x, _, _ in x_pins] + [x_exit[0]]) - 1.6
    track_y = draw_channel(drawing, pins, exits, {"out": [drop_x]})
    spine_x = draw_bottom_nets(drawing, tabs, track_y, right, drop_x)
    draw_in_bars(drawing, in_pins, spine_x)

    # port labels
    drawing.label("met1", "x", x_pins[0][0], X_BAR)
    drawing.label("met2", "out", pins["out"][0][0], track_y["out"])
    for net in ("rst", "gsw", "trim4", "trim3", "trim2", "trim1", "trim0"):
        x, y, _ = pins[net][0]
        drawing.label("met1", net, x, y)
    drawing.label("met1", "vss", -1.0, sum(VSS_RAIL) / 2)
    drawing.label("met1", "vdd", -1.0, sum(VDD_RAIL) / 2)
    drawing.write(path)
    print(f"cinta_divider: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cinta_divider.gds")
