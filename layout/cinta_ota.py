"""CINTA OTA layout."""

import os
import sys

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Rows
SD_INNER = 0.34
SD_END = 0.38
ISLAND_GAP = 0.3
BAR_GAP = 0.4
BAR = 0.35
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.6

# Resistor segments
SEGMENT_PITCH = 0.83
HEAD = 2.08

# MIM load
MIM_UNIT = 1.89
MIM_PITCH = 3.0
MIM_COLUMNS = 9
MIM_ROWS = 5


# ---- patterns -----------------------------------------------------------------------

def pair_order():
    """Input pair gates left to right: fingers in common-centroid pairs, a dummy at each end."""
    return ["dummy"] + [{"A": "XM1", "B": "XM2"}[c] for c in "AABBBBAAAABBBBAA"] + ["dummy"]


def sink_order():
    """Folding sink units in two rows, L and R interleaved in pairs with a dummy at each row end.

    The upper row is the lower one with L and R exchanged, so the two sides share one centroid
    across the rows.
    """
    lower = ["L"] + ["R", "R", "L", "L"] * 4 + ["R", "R"]
    upper = [{"L": "R", "R": "L"}[unit] for unit in lower]
    name = {"L": "XMSL", "R": "XMSR"}
    return [["dummy"] + [name[unit] for unit in row] + ["dummy"] for row in (lower, upper)]


def mirror_order():
    """Top mirror: one finger each, mirrored about the centre line, dummies outside."""
    return ["dummy", "XMML", "XMMR", "dummy"]


def tail_order():
    """Tail units, six rows of five with a dummy at each row end."""
    return [["dummy"] + [f"XMT{row * 5 + unit + 1}" for unit in range(5)] + ["dummy"] for row in range(6)]


def resistor_order(left, right, segments):
    """Matched resistor pair as segments L R R L repeated, a dummy segment at each side."""
    pattern = "ABBA" * (segments // 2)
    return ["dummy"] + [left if c == "A" else right for c in pattern] + ["dummy"]


def segment_length(total, count):
    """Body of each of count equal segments in series.

    Every segment adds a head of about 718 Ohm and 0.247 um of length, so a chain of N
    segments simulates (N - 1) x 0.97 um of body above the single device it replaces.
    """
    return total / count


# ---- islands ------------------------------------------------------------------------

def pair_islands():
    order = pair_order()
    drains = {"XM1": "pair_l", "XM2": "pair_r"}
    gates = {"XM1": "inp", "XM2": "inn", "dummy": "tail"}
    sd = ["tail", "tail"]
    for index, device in enumerate(order[1:-1]):
        sd.append(drains[device] if index % 2 == 0 else "tail")
    sd.append("tail")
    # Contacts cover only the 2 um of each finger next to its track. Full-length li beside the
    # fingers put 6.4 fF from inn onto tail and pair_r and 1.4 e- onto the read noise.
    return [{"w": 10, "l": 0.5, "sd": sd, "gates": [(device, gates[device]) for device in order], "contacts": 2.0}]


CASCODE_FINGER = 5


def input_cascode_islands(side):
    drain, source = {"l": ("fold_l", "pair_l"), "r": ("fold_r", "pair_r")}[side]
    name = {"l": "XMI1", "r": "XMI2"}[side]
    return [{"w": CASCODE_FINGER, "l": 0.5, "sd": [drain, source, drain], "gates": [(name, "vss"), (name, "vss")]}]


def sink_islands(row):
    """One sink row: units sharing a drain in pairs, dummies tied to their sources."""
    order = sink_order()[row][1:-1]
    nets = {"XMSL": ("fold_l", "sink_l"), "XMSR": ("fold_r", "sink_r")}
    unit = {"w": 2, "l": 2}
    runs = []
    for device in order:
        if runs and runs[-1][0] == device and len(runs[-1]) < 2:
            runs[-1].append(device)
        else:
            runs.append([device])
    islands = []
    for index, run in enumerate(runs):
        drain, source = nets[run[0]]
        sd = [source, drain, source] if len(run) == 2 else ([source, drain] if index == 0 else [drain, source])
        gates = [(device, "nsink") for device in run]
        if index == 0:
            sd, gates = [source] + sd, [("dummy", source)] + gates
        if index == len(runs) - 1:
            sd, gates = sd + [source], gates + [("dummy", source)]
        islands.append(dict(unit, sd=sd, gates=gates))
    if row == 0:
        islands.append(dict(unit, sd=["nsink_src", "nsink"], gates=[("XMSD", "nsink")]))
    return islands


def mirror_islands():
    unit = {"w": 2, "l": 1}
    return [
        dict(unit, sd=["top_l", "top_l", "casc_l"], gates=[("dummy", "top_l"), ("XMML", "mirror")]),
        dict(unit, sd=["casc_r", "top_r", "top_r"], gates=[("XMMR", "mirror"), ("dummy", "top_r")]),
    ]


def cascode_islands(names, nets, gate, unit):
    """Cascode units in shared-drain pairs: dummy, two L, four R, two L, dummy."""
    left, right = names
    source_l, drain_l, source_r, drain_r = nets
    return [
        dict(unit, sd=[source_l, source_l, drain_l, source_l],
             gates=[("dummy", source_l), (left, gate), (left, gate)]),
        dict(unit, sd=[source_r, drain_r, source_r, drain_r, source_r], gates=[(right, gate)] * 4),
        dict(unit, sd=[source_l, drain_l, source_l, source_l],
             gates=[(left, gate), (left, gate), ("dummy", source_l)]),
    ]


def tail_islands(names):
    sd = ["tail_src", "tail_src"]
    for unit in range(len(names) - 2):
        sd.append("tail" if unit % 2 == 0 else "tail_src")
    sd.append(sd[-1])
    gates = [(name, "pbias") for name in names]
    gates[0], gates[-1] = ("dummy", sd[0]), ("dummy", sd[-1])
    return [{"w": 1, "l": 4, "sd": sd, "gates": gates}]


def bias_p_islands():
    unit = {"w": 1, "l": 4}
    return [
        dict(unit, sd=["pbias_src", "pbias_src", "pbias"], gates=[("dummy", "pbias_src"), ("XMBP", "pbias")]),
        dict(unit, sd=["nsink", "nsink_psrc"], gates=[("XMSP", "pbias")]),
        dict(unit, sd=["ncasc", "ncasc_psrc", "ncasc_psrc"], gates=[("XMCP", "pbias"), ("dummy", "ncasc_psrc")]),
    ]


def bias_n_islands():
    return [{"w": 1, "l": 4, "sd": ["pbias", "vss", "pcasc"], "gates": [("XMBN", "nbias"), ("XMVN", "nbias")]}]


# ---- drawing ------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cinta_ota")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYER.items()}
        self.channels = {}
        self.risers = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(self.db.DBox(x0, y0, x1, y1))

    def port(self, layer, net, x, y):
        self.box(f"{layer}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.index[f"{layer}.label"]).insert(self.db.DText(net, snap(x), snap(y)))

    def cuts(self, layer, x, y0, y1, size, space, margin):
        """A column of square cuts centred in a span; returns the span they fill."""
        count = max(1, int((y1 - y0 - 2 * margin + space + 1e-6) // (size + space)))
        span = count * size + (count - 1) * space
        start = snap((y0 + y1 - span) / 2)
        for index in range(count):
            y = start + index * (size + space)
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return start, start + span

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # channels: horizontal met2 tracks, one for each net, packed in levels
    def channel(self, name, base, direction, depth, order=()):
        """A channel of depth tracks from base; nets in order take the first tracks in turn."""
        self.channels[name] = {"base": base, "direction": direction, "depth": depth, "pins": [], "order": list(order)}

    def top_of(self, name):
        channel = self.channels[name]
        return channel["base"] + channel["direction"] * (channel["depth"] - 1) * TRACK_PITCH

    def pin(self, channel, net, x, y_from):
        """A met1 strip from y_from to the net's track ("riser": a via2 lands; "ring": a tie lands)."""
        self.channels[channel]["pins"].append((net, snap(x), y_from))

    def riser(self, net, x, channels, ring=None):
        """A met3 line joining the net's tracks in several channels, and a tap ring at height ring."""
        for name in channels:
            self.pin(name, net, x, "riser")
        self.risers.append((net, snap(x), channels, ring))

    def route(self):
        strips = []
        for name, channel in self.channels.items():
            spans = {}
            for net, x, _ in channel["pins"]:
                lo, hi = spans.get(net, (x, x))
                spans[net] = (min(lo, x), max(hi, x))
            levels = []
            ys = {}
            first = channel["order"]
            rank = lambda item: (first.index(item[0]) if item[0] in first else len(first), item[1][0], item[0])
            for net, (lo, hi) in sorted(spans.items(), key=rank):
                for level, taken in enumerate(levels):
                    if all(hi + TRACK_MARGIN < other_lo or lo - TRACK_MARGIN > other_hi for other_lo, other_hi in taken):
                        taken.append((lo, hi))
                        break
                else:
                    levels.append([(lo, hi)])
                    level = len(levels) - 1
                ys[net] = channel["base"] + channel["direction"] * level * TRACK_PITCH
                self.box("met2", lo - 0.2, ys[net] - 0.15, hi + 0.2, ys[net] + 0.15)
            if len(levels) > channel["depth"]:
                raise ValueError(f"channel {name} needs {len(levels)} tracks, {channel['depth']} reserved")
            vias = {}
            for net, x, y_from in channel["pins"]:
                y = ys[net]
                if y_from == "riser":
                    self.via2(x, y)
                elif y_from == "ring":
                    self.tie(x, y)
                else:
                    self.box("met1", x - 0.13, y_from, x + 0.13, y)
                    strips.append((x, min(y, y_from) - 0.16, max(y, y_from) + 0.16, net, name))
                    # a strip that lands beside a via of its own net joins that via in met1
                    near = [other for other in vias.get(net, []) if abs(other - x) < 0.5]
                    if near:
                        self.box("met1", min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16)
                    else:
                        self.via1(x, y)
                        vias.setdefault(net, []).append(x)
            channel["ys"] = ys
        self.check(strips)
        for net, x, channels, ring in self.risers:
            ys = [self.channels[name]["ys"][net] for name in channels]
            if ring is not None:
                ys.append(ring)
                self.tie(x, ring)
                self.box("via2", x - 0.1, ring - 0.1, x + 0.1, ring + 0.1)
                self.box("met2", x - 0.19, ring - 0.19, x + 0.19, ring + 0.19)
            self.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    @staticmethod
    def check(strips):
        """Met1 strips of different nets must keep apart."""
        strips.sort()
        for index, (x, y0, y1, net, name) in enumerate(strips):
            for other in strips[index + 1:]:
                if other[0] - x >= 0.40:
                    break
                if other[3] != net and other[1] < y1 + 0.14 and other[2] > y0 - 0.14:
                    raise ValueError(f"{name}: strips of {net} and {other[3]} meet at x={x:.2f}")

    def tie(self, x, y):
        """Stack from li up to met2 on a tap ring."""
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via1(x, y)

    # transistors
    def mos_row(self, name, x0, y0, islands, kind, sides, dummy_side, up, down, lvt=False):
        """Islands of fingers with vertical gates; gates and S/D reach the channels up and down."""
        row_top = y0 + max(island["w"] for island in islands)
        channels = {"up": up, "down": down}
        x = x0
        gates = []
        dummies = []
        for island in islands:
            start = x
            regions = island["sd"]
            centres = []
            for index, net in enumerate(regions):
                if index == 0:
                    width = SD_END
                    centre = x + width - 0.155
                elif index == len(regions) - 1:
                    width = SD_END
                    centre = x + 0.155
                else:
                    width = SD_INNER
                    centre = x + width / 2
                centres.append(centre)
                x += width
                if index < len(island["gates"]):
                    device, gate = island["gates"][index]
                    gates.append((device, gate, x, x + island["l"], y0 + island["w"]))
                    x += island["l"]
            for centre, net in zip(centres, regions):
                lo, hi = y0, y0 + island["w"]
                if "contacts" in island:
                    lo, hi = (hi - island["contacts"], hi) if sides[net] == "up" else (lo, lo + island["contacts"])
                self.sd_contact(centre, lo, hi, net, channels[sides[net]], sides[net])
            for g, (device, gate) in enumerate(island["gates"]):
                if device == "dummy":
                    if not regions[g] == regions[g + 1] == gate:
                        raise ValueError(f"{name}: a dummy must have its gate, drain and source on one net")
                    outer = centres[0] if g == 0 else centres[-1]
                    dummies.append((gates[len(gates) - len(island["gates"]) + g], outer, y0 + island["w"]))
            self.box("diff", start, y0, x, y0 + island["w"])
            x += ISLAND_GAP
        x_end = x - ISLAND_GAP

        # gate bars, one for each gate net and side
        bars = []
        for device, gate, gx0, gx1, top in gates:
            side = dummy_side if device == "dummy" else sides[gate]
            shared = [bar for bar in bars if device != "dummy" and bar[0] == gate and bar[1] == side]
            if shared:
                shared[0][2].append((gx0, gx1))
            elif device != "dummy":
                bars.append((gate, side, [(gx0, gx1)]))
            if side == "down":
                self.box("poly", gx0, y0 - BAR_GAP, gx1, top + 0.15)
            else:
                self.box("poly", gx0, y0 - 0.15, gx1, row_top + BAR_GAP)
        for gate, side, spans in bars:
            lo, hi = spans[0][0], spans[-1][1]
            for device, other, gx0, gx1, _ in gates:
                other_side = dummy_side if device == "dummy" else sides[other]
                if other_side == side and (gx0, gx1) not in spans and gx1 > lo - 0.25 and gx0 < hi + 0.25:
                    raise ValueError(f"{name}: gate bar of {gate} crosses a gate of {other}")
            y_bar = y0 - BAR_GAP - BAR if side == "down" else row_top + BAR_GAP
            self.box("poly", lo, y_bar, hi, y_bar + BAR)
            self.poly_contact(lo, y_bar, hi, y_bar + BAR)
            xc = (spans[0][0] + spans[0][1]) / 2
            yc = y_bar + BAR / 2
            self.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            self.box("met1", xc - 0.13, yc - 0.145, xc + 0.13, yc + 0.145)
            self.pin(channels[side], gate, xc, yc)

        # dummies: gate pad joined in li to the outer drain
        for (device, gate, gx0, gx1, top), outer, diff_top in dummies:
            y_bar = y0 - BAR_GAP - BAR if dummy_side == "down" else row_top + BAR_GAP
            self.box("poly", gx0, y_bar, gx1, y_bar + BAR)
            self.poly_contact(gx0, y_bar, gx1, y_bar + BAR)
            yc = y_bar + BAR / 2
            edge = y0 + 0.15 if dummy_side == "down" else diff_top - 0.15
            self.box("li", outer - 0.085, min(edge, yc), outer + 0.085, max(edge, yc))
            self.box("li", min(outer, gx0) - 0.085, yc - 0.085, max(outer, gx1) + 0.085, yc + 0.085)

        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, row_top + 0.125)
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, row_top + 0.18)
        return x_end

    def sd_contact(self, x, y0, y1, net, channel, side):
        lo, hi = self.cuts("licon", x, y0, y1, 0.17, 0.17, 0.06)
        self.box("li", x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
        mlo, mhi = self.cuts("mcon", x, lo - 0.08, hi + 0.08, 0.17, 0.19, 0.0)
        self.box("met1", x - 0.13, mlo - 0.06, x + 0.13, mhi + 0.06)
        self.pin(channel, net, x, mhi if side == "down" else mlo)

    def poly_contact(self, x0, y0, x1, y1):
        """Licons, li and npc along a horizontal poly bar."""
        yc = (y0 + y1) / 2
        count = max(1, int((x1 - x0 - 0.1 + 0.17 + 1e-6) // 0.34))
        span = count * 0.17 + (count - 1) * 0.17
        start = snap((x0 + x1 - span) / 2)
        for index in range(count):
            x = start + index * 0.34
            self.box("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
        self.box("li", start - 0.08, yc - 0.085, start + span + 0.08, yc + 0.085)
        self.box("npc", start - 0.1, yc - 0.185, start + span + 0.1, yc + 0.185)

    # resistors
    def resistor_field(self, x0, y0, segments, joins, terminals, up, down, dummy_net="vss"):
        """Vertical res_high_po segments at one pitch with their bottoms aligned.

        joins (a, b, end) are drawn in li between neighbours and through a met2 track otherwise.
        terminals are (segment, end, net). A segment with neither is a dummy, shorted in met1
        along its body and tied at its bottom to dummy_net, or to a ptap of its own ("tap").
        """
        xs = [x0 + index * SEGMENT_PITCH for index in range(len(segments))]
        top = y0 + max(segments) + HEAD
        channels = {"top": up, "bottom": down}
        heads = {}
        for index, (x, length) in enumerate(zip(xs, segments)):
            self.box("poly", x - 0.175, y0 - HEAD, x + 0.175, y0 + length + HEAD)
            self.box("polyres", x - 0.175, y0, x + 0.175, y0 + length)
            self.box("npc", x - 0.27, y0 - HEAD - 0.095, x + 0.27, y0 + length + HEAD + 0.095)
            for end, (h0, h1) in {"bottom": (y0 - HEAD, y0), "top": (y0 + length, y0 + length + HEAD)}.items():
                lic0, lic1 = (h0, h0 + 2.0) if end == "top" else (h1 - 2.0, h1)
                self.box("licon", x - 0.095, lic0, x + 0.095, lic1)
                self.box("li", x - 0.175, h0, x + 0.175, h1)
                mlo, mhi = self.cuts("mcon", x, h0 + 0.08, h1 - 0.08, 0.17, 0.19, 0.0)
                self.box("met1", x - 0.13, mlo - 0.06, x + 0.13, mhi + 0.06)
                heads[(index, end)] = (x, mhi if end == "top" else mlo)
        self.box("rpm", xs[0] - 0.635, y0 - HEAD - 0.2, xs[-1] + 0.635, top + 0.2)
        self.box("psdm", xs[0] - 0.285, y0 - HEAD - 0.11, xs[-1] + 0.285, top + 0.11)

        used = set()
        for a, b, end in joins:
            used.update({a, b})
            if abs(a - b) == 1:
                lo = min(a, b)
                if end == "bottom":
                    h0, h1 = y0 - HEAD, y0
                else:
                    h0 = y0 + max(segments[lo], segments[lo + 1])
                    h1 = y0 + min(segments[lo], segments[lo + 1]) + HEAD
                self.box("li", xs[lo] - 0.175, h0, xs[lo + 1] + 0.175, h1)
            else:
                for index in (a, b):
                    x, y = heads[(index, end)]
                    self.pin(channels[end], f"join_{a}_{b}_{x0:.0f}", x, y)
        for index, end, net in terminals:
            used.add(index)
            x, y = heads[(index, end)]
            self.pin(channels[end], net, x, y)
        for index, x in enumerate(xs):
            if index not in used:
                self.box("met1", x - 0.13, y0 - HEAD + 0.2, x + 0.13, y0 + segments[index] + HEAD - 0.2)
                if dummy_net == "tap":
                    self.substrate_tap(x, y0 - HEAD - 0.7)
                    self.box("li", x - 0.085, y0 - HEAD - 0.7, x + 0.085, y0 - HEAD + 0.2)
                else:
                    self.pin(down, dummy_net, *heads[(index, "bottom")])
        return xs

    def well_tap(self, x0, y, x1):
        """A horizontal ntap strip in li from the ring's left side to x1."""
        self.box("tap", x0, y - 0.145, x1, y + 0.145)
        self.box("nsdm", x0, y - 0.27, x1 + 0.125, y + 0.27)
        self.box("li", x0 - 0.15, y - 0.085, x1 - 0.06, y + 0.085)
        for x in self.spots(x0 + 0.3, x1 - 0.3, 0.34):
            self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def substrate_tap(self, x, y):
        """A small ptap, the substrate being vss."""
        self.box("tap", x - 0.23, y - 0.2, x + 0.23, y + 0.2)
        self.box("psdm", x - 0.355, y - 0.325, x + 0.355, y + 0.7)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # rings
    def ring(self, x0, y0, x1, y1, kind):
        """Tap ring in li; the box is its inner edge."""
        width = 0.29
        sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                 (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
        for bx0, by0, bx1, by1 in sides:
            self.box("tap", bx0, by0, bx1, by1)
            if bx1 - bx0 > by1 - by0:
                self.box("li", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06)
            else:
                self.box("li", bx0 + 0.06, by0 - width + 0.06, bx1 - 0.06, by1 + width - 0.06)
            if bx1 - bx0 > by1 - by0:
                for x in self.spots(bx0 + 0.3, bx1 - 0.3, 0.34):
                    self.box("licon", x - 0.085, (by0 + by1) / 2 - 0.085, x + 0.085, (by0 + by1) / 2 + 0.085)
            else:
                for y in self.spots(by0 + 0.3, by1 - 0.3, 0.34):
                    self.box("licon", (bx0 + bx1) / 2 - 0.085, y - 0.085, (bx0 + bx1) / 2 + 0.085, y + 0.085)
        implant = "nsdm" if kind == "n" else "psdm"
        margin = 0.125
        self.box(implant, x0 - width - margin, y0 - width - margin, x1 + width + margin, y0 + margin)
        self.box(implant, x0 - width - margin, y1 - margin, x1 + width + margin, y1 + width + margin)
        self.box(implant, x0 - width - margin, y0, x0 + margin, y1)
        self.box(implant, x1 - margin, y0, x1 + width + margin, y1)
        if kind == "n":
            self.box("nwell", x0 - width - 0.18, y0 - width - 0.18, x1 + width + 0.18, y1 + width + 0.18)
        return {"left": x0 - width / 2, "right": x1 + width / 2, "bottom": y0 - width / 2, "top": y1 + width / 2}

    @staticmethod
    def spots(lo, hi, pitch):
        count = max(1, int((hi - lo) // pitch) + 1)
        start = (lo + hi - (count - 1) * pitch) / 2
        return [snap(start + index * pitch) for index in range(count)]

    # load capacitors
    def mim_array(self, x0, y0):
        """MIM units on one met3 bottom plate, their tops joined in met4 by a strap below the plate."""
        strap = y0 - 1.6
        for column in range(MIM_COLUMNS):
            cx = x0 + column * MIM_PITCH + MIM_UNIT / 2
            for row in range(MIM_ROWS):
                cy = y0 + row * MIM_PITCH + MIM_UNIT / 2
                self.box("capm", cx - MIM_UNIT / 2, cy - MIM_UNIT / 2, cx + MIM_UNIT / 2, cy + MIM_UNIT / 2)
                for dx in (-0.4, 0.4):
                    for dy in (-0.4, 0.4):
                        self.box("via3", cx + dx - 0.1, cy + dy - 0.1, cx + dx + 0.1, cy + dy + 0.1)
                self.box("met4", cx - 0.7, cy - 0.7, cx + 0.7, cy + 0.7)
            self.box("met4", cx - 0.3, strap, cx + 0.3, y0 + (MIM_ROWS - 1) * MIM_PITCH + MIM_UNIT / 2)
        width = (MIM_COLUMNS - 1) * MIM_PITCH + MIM_UNIT
        height = (MIM_ROWS - 1) * MIM_PITCH + MIM_UNIT
        self.box("met3", x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + height + 0.6)
        self.box("met4", x0 + MIM_UNIT / 2 - 0.3, strap - 0.3, x0 + width - MIM_UNIT / 2 + 0.3, strap + 0.3)
        return width, height, strap

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# ---- placement ----------------------------------------------------------------------

def gap(depth):
    """Row-to-row distance around a channel of depth tracks."""
    return 2 * (BAR_GAP + BAR + 0.55) + (depth - 1) * TRACK_PITCH


def row_width(islands):
    return sum(2 * SD_END + (len(island["sd"]) - 2) * SD_INNER + len(island["gates"]) * island["l"]
               for island in islands) + ISLAND_GAP * (len(islands) - 1)


def chain(start, count, first, last, top_terminals=True):
    """Joins and terminals of a series chain of count segments from index start."""
    joins = [(start + index, start + index + 1, "bottom" if index % 2 == 0 else "top") for index in range(count - 1)]
    end = "top" if top_terminals else "bottom"
    if not top_terminals:
        joins = [(a, b, "top" if side == "bottom" else "bottom") for a, b, side in joins]
    return joins, [(start, end, first), (start + count - 1, end, last)]


def matched_chain(order, name, first, last):
    """Joins and terminals of one resistor of a matched field, its terminals at the bottom."""
    places = [index for index, device in enumerate(order) if device == name]
    joins = [(places[index], places[index + 1], "top" if index % 2 == 0 else "bottom")
             for index in range(len(places) - 1)]
    return joins, [(places[0], "bottom", first), (places[-1], "bottom", last)]


def draw(path):
    d = Drawing()

    # bias resistors, segments of about 80 um
    bias = [("XRBP", 1170, 14, "vdd", "pbias_src"), ("XRSP", 1170, 14, "vdd", "nsink_psrc"),
            ("XRCP", 1170, 14, "vdd", "ncasc_psrc"), ("XRT", 39, 2, "vdd", "tail_src"),
            ("XRVP", 1872, 24, "vdd", "pcasc_src"), ("XRSD", 1521, 18, "nsink_src", "vss"),
            ("XRCD", 2700, 34, "ncasc_src", "vss"), ("XRZ", 63, 2, "out", "load")]
    segments, joins, terminals = [], [], []
    for name, length, count, first, last in bias:
        more_joins, more_terminals = chain(len(segments), count, first, last)
        joins += more_joins
        terminals += more_terminals
        segments += [segment_length(length, count)] * count
    f1_top = max(segments) + HEAD
    d.channel("f1.up", f1_top + 0.8, 1, 12)
    d.channel("f1.down", -HEAD - 0.8, -1, 1)
    f1_x = d.resistor_field(0.0, 0.0, segments, joins, terminals, "f1.up", "f1.down")

    # nmos rows
    # The two sink rows face each other across the fold tracks, with a vss track between
    # fold_l and fold_r. One row of 38 units put 100 um of each fold track side by side.
    y_sink = d.top_of("f1.up") + 0.6 + 1.3 + 5 * TRACK_PITCH + 1.3
    d.channel("sink.down", y_sink - 1.3, -1, 6)
    d.channel("sink.mid", y_sink + 2 + 1.3, 1, 3, order=["fold_l", "vss", "fold_r"])
    y_sink2 = d.top_of("sink.mid") + 1.3
    d.channel("sink.up", y_sink2 + 2 + 1.3, 1, 7)
    y_n = d.top_of("sink.up") + 1.3
    d.channel("ncasc.down", y_n + 1 + 1.3, 1, 10)
    d.channel("mid", y_n + 10 + 1.3, 1, 8)
    y_p = d.top_of("mid") + 1.3

    sink_x0 = 0.0
    sink_end = d.mos_row("sink1", sink_x0, y_sink, sink_islands(0), "n",
                         {"fold_l": "up", "fold_r": "up", "sink_l": "down", "sink_r": "down",
                          "nsink_src": "down", "nsink": "down"}, "up", "sink.mid", "sink.down")
    # The upper row is offset by half a finger pitch so that its strips pass between those of
    # the lower row. This moves the two sides' centroids apart by 1.17/19 um.
    sink2_end = d.mos_row("sink2", sink_x0 + 1.17, y_sink2, sink_islands(1), "n",
                          {"fold_l": "down", "fold_r": "down", "sink_l": "up", "sink_r": "up", "nsink": "up"},
                          "down", "sink.up", "sink.mid")

    centre_b = 46.0
    ncasc = cascode_islands(("XMNR", "XMNL"), ("fold_r", "out", "fold_l", "mirror"), "ncasc", {"w": 1, "l": 3})
    ncasc_x0 = centre_b - row_width(ncasc) / 2
    ncasc += [{"w": 1, "l": 3, "sd": ["ncasc_src", "ncasc"], "gates": [("XMCD", "ncasc")]}]
    ncasc_end = d.mos_row("ncasc", ncasc_x0, y_n + 9, ncasc, "n",
                          {"fold_l": "down", "fold_r": "down", "mirror": "up", "out": "up", "ncasc": "up",
                           "ncasc_src": "down", "vss": "down"}, "down", "mid", "ncasc.down")
    nbias_x0 = centre_b - row_width(bias_n_islands()) / 2
    d.mos_row("nbias", nbias_x0, y_n, bias_n_islands(), "n",
              {"pbias": "up", "pcasc": "up", "vss": "up", "nbias": "up"}, "up", "ncasc.down", "sink.up")

    # input cascodes, each in a well of its own tied to its source
    pair_x0 = 7.6
    xmi_x = {"l": pair_x0 + 1.0, "r": pair_x0 + row_width(pair_islands()) - 1.0 - 2.06}
    xmi_rings = {}
    for side in ("l", "r"):
        net = "pair_" + side
        d.mos_row("xmi" + side, xmi_x[side], y_n, input_cascode_islands(side), "p",
                  {"fold_" + side: "down", net: "up", "vss": "down"}, "down", "mid", "sink.up", lvt=True)
        xmi_rings[side] = d.ring(xmi_x[side] - 0.6, y_n - 1.05, xmi_x[side] + 2.06 + 0.6, y_n + CASCODE_FINGER + 0.5, "n")

    # pmos column A: input pair, tail rows, bias copies
    d.channel("pair.up", y_p + 10 + 1.3, 1, 3)
    d.mos_row("pair", pair_x0, y_p, pair_islands(), "p",
              {"tail": "up", "pair_l": "down", "pair_r": "down", "inp": "down", "inn": "up", "vdd": "up"},
              "up", "pair.up", "mid", lvt=True)
    below = "pair.up"
    y = d.top_of("pair.up") + 1.3
    tail_x0 = 0.0
    tail_channels = []
    for index, names in enumerate(tail_order()):
        name = f"tail{index + 1}"
        above = f"{name}.up"
        depth = 3 if index % 2 == 0 or index == 5 else 1
        d.channel(above, y + 1 + 1.3, 1, depth)
        if index % 2 == 0:
            sides = {"tail": "down", "tail_src": "up", "pbias": "up", "vdd": "up"}
        else:
            sides = {"tail": "up", "tail_src": "down", "pbias": "down", "vdd": "down"}
        d.mos_row(name, tail_x0, y, tail_islands(names), "p", sides, sides["vdd"], above, below)
        tail_channels.append(above)
        below = above
        y = d.top_of(above) + 1.3
    d.channel("biasp.up", y + 1 + 1.3, 1, 7)
    tail_end = tail_x0 + row_width(tail_islands(tail_order()[0]))
    biasp_x0 = tail_x0 + (row_width(tail_islands(tail_order()[0])) - row_width(bias_p_islands())) / 2
    d.mos_row("biasp", biasp_x0, y, bias_p_islands(), "p",
              {"pbias": "down", "pbias_src": "up", "nsink": "up", "nsink_psrc": "up", "ncasc": "up",
               "ncasc_psrc": "up", "vdd": "down"}, "down", "biasp.up", below)
    p_top = d.top_of("biasp.up")

    # pmos column B: cascodes and the top mirror
    pcasc = cascode_islands(("XMPR", "XMPL"), ("casc_r", "out", "casc_l", "mirror"), "pcasc", {"w": 1, "l": 1})
    pcasc_x0 = centre_b - row_width(pcasc) / 2
    pcasc += [{"w": 1, "l": 1, "sd": ["pcasc_src", "pcasc"], "gates": [("XMVD", "pcasc")]}]
    d.channel("pcasc.up", y_p + 1 + 1.3, 1, 4)
    pcasc_end = d.mos_row("pcasc", pcasc_x0, y_p, pcasc, "p",
                          {"casc_l": "up", "casc_r": "up", "mirror": "down", "out": "down", "pcasc": "down",
                           "pcasc_src": "down", "vdd": "up"}, "up", "pcasc.up", "mid")
    y_m = d.top_of("pcasc.up") + 1.3
    d.channel("mirror.up", y_m + 2 + 1.3, 1, 6)
    d.mos_row("mirror", centre_b - row_width(mirror_islands()) / 2 + 0.375, y_m, mirror_islands(), "p",
              {"top_l": "up", "top_r": "up", "casc_l": "down", "casc_r": "down", "mirror": "down", "vdd": "up"},
              "up", "mirror.up", "pcasc.up")

    # rings
    p_left, p_right = tail_x0 - 0.9, pcasc_end + 0.9
    p_ring = d.ring(p_left, y_p - 1.1, p_right, p_top + 0.3, "n")
    n_left, n_right = sink_x0 - 0.9, max(sink_end, sink2_end, ncasc_end) + 0.9
    n_ring = d.ring(n_left, y_sink - 5.055, n_right, y_n + 11.45, "p")

    # top mirror resistors beside the mirror, outside the well
    order = resistor_order("XRML", "XRMR", 4)
    joins_l, terminals_l = matched_chain(order, "XRML", "vdd", "top_l")
    joins_r, terminals_r = matched_chain(order, "XRMR", "vdd", "top_r")
    f3_y = d.top_of("mirror.up") + 0.6 + HEAD
    d.channel("f3.up", f3_y + segment_length(175.5, 4) + HEAD + 0.8, 1, 2)
    d.resistor_field(p_right + 2.0, f3_y, [segment_length(175.5, 4)] * len(order),
                     joins_l + joins_r, terminals_l + terminals_r, "f3.up", "mirror.up", dummy_net="tap")

    # sink degeneration resistors beside the sinks, outside the ring
    # Two segments a side keep their extra head resistance (1.2%) close to that of XRSD (1.1%),
    # which sets the sink current that they copy.
    order = resistor_order("XRSL", "XRSR", 2)
    joins_l, terminals_l = matched_chain(order, "XRSL", "sink_l", "vss")
    joins_r, terminals_r = matched_chain(order, "XRSR", "sink_r", "vss")
    f2_y = y_sink + 1.3
    d.channel("f2.up", f2_y + segment_length(80, 2) + HEAD + 0.8, 1, 2)
    f2_x = d.resistor_field(n_right + 2.0, f2_y, [segment_length(80, 2)] * len(order),
                            joins_l + joins_r, terminals_l + terminals_r, "f2.up", "sink.down")

    # load capacitors
    mim_x = f2_x[-1] + 3.0
    mim_w, _, strap = d.mim_array(mim_x, y_sink + 2.0)

    # well taps between the tail rows
    # The ring alone leaves the middle tail rows more than 15 um from an n-tap (Magic's LU.3).
    for channel in tail_channels[:-1]:
        middle = (d.channels[channel]["base"] + d.top_of(channel)) / 2
        d.well_tap(p_left, middle, tail_end)

    # ties to the rings
    for channel in ["pair.up"] + [name for index, name in enumerate(tail_channels) if index % 2 == 0] + [tail_channels[-1]]:
        d.pin(channel, "vdd", p_ring["left"], "ring")
    for channel in ("pcasc.up", "mirror.up"):
        d.pin(channel, "vdd", p_ring["right"], "ring")
    d.pin("sink.up", "vss", n_ring["left"], "ring")
    d.pin("sink.mid", "vss", n_ring["left"], "ring")
    d.pin("sink.mid", "vss", n_ring["right"], "ring")
    d.pin("sink.down", "vss", n_ring["right"], "ring")
    d.pin("ncasc.down", "vss", n_ring["right"], "ring")
    for side in ("l", "r"):
        d.riser("pair_" + side, (xmi_rings[side]["left"] + xmi_rings[side]["right"]) / 2, ["mid"],
                ring=xmi_rings[side]["top"])

    # risers on the left
    left = [("vdd", ["f1.up", "pair.up"]), ("tail_src", ["f1.up", tail_channels[0], tail_channels[2], tail_channels[4]]),
            ("pbias_src", ["f1.up", "biasp.up"]), ("nsink_psrc", ["f1.up", "biasp.up"]),
            ("ncasc_psrc", ["f1.up", "biasp.up"]), ("nsink", ["sink.down", "biasp.up"]),
            ("ncasc", ["mid", "biasp.up"]),
            ("pbias", ["ncasc.down", tail_channels[0], tail_channels[2], tail_channels[4], tail_channels[5]])]
    for index, (net, channels) in enumerate(left):
        d.riser(net, n_left - 1.6 - index * 0.8, channels)

    # risers inside
    d.riser("tail", tail_x0 + 15.0, ["pair.up", tail_channels[1], tail_channels[3], tail_channels[5]])
    d.riser("mirror", centre_b, ["mid", "pcasc.up"])
    d.riser("pcasc", centre_b + 4.0, ["ncasc.down", "mid"])
    d.riser("fold_l", centre_b - 1.5, ["ncasc.down", "sink.mid"])
    d.riser("fold_r", ncasc_x0 + 1.0, ["ncasc.down", "sink.mid"])
    d.riser("fold_l", xmi_x["l"] - 0.4, ["sink.up", "sink.mid"])
    d.riser("fold_r", xmi_x["r"] + 2.46, ["sink.up", "sink.mid"])
    for index, net in enumerate(("sink_l", "sink_r", "nsink")):
        d.riser(net, sink2_end - 1.0 - index * 0.8, ["sink.up", "sink.down"])

    # risers on the right
    right = [("pcasc_src", ["mid", "f1.up"]), ("out", ["mid", "f1.up"]),
             ("ncasc_src", ["ncasc.down", "f1.up"]), ("nsink_src", ["sink.down", "f1.up"])]
    for index, (net, channels) in enumerate(right):
        d.riser(net, n_right - 1.0 - index * 0.8, channels)
    d.riser("vss", n_right - 4.4, ["f1.up"], ring=n_ring["bottom"])
    d.riser("load", mim_x + 1.0, ["f1.up"])
    d.riser("vss", mim_x + mim_w, ["f1.up"])

    d.route()

    # load strap and plate
    load_y = d.channels["f1.up"]["ys"]["load"]
    d.box("met3", mim_x + 0.8, load_y, mim_x + 1.2, strap + 0.2)
    d.via3(mim_x + 1.0, strap)
    vss_y = d.channels["f1.up"]["ys"]["vss"]
    d.box("met3", mim_x + mim_w - 0.2, vss_y, mim_x + mim_w + 0.2, y_sink + 2.0)

    # ports
    for net, channel in (("inp", "mid"), ("inn", "pair.up"), ("out", "mid"), ("nbias", "ncasc.down")):
        x = min(pin[1] for pin in d.channels[channel]["pins"] if pin[0] == net)
        d.port("met2", net, x, d.channels[channel]["ys"][net])
    d.port("met3", "vdd", n_left - 1.6, d.channels["pair.up"]["ys"]["vdd"])
    d.port("met3", "vss", n_right - 4.4, n_ring["bottom"])
    d.write(path)
    return d


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cinta_ota.gds"
    drawing = draw(path)
    box = drawing.top.dbbox()
    print(f"cinta_ota: {box.width():.1f} x {box.height():.1f} um written to {path}")


if __name__ == "__main__":
    main()
