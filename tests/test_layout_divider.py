"""Divider placement, read back from the drawn GDS."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "cinta_divider.py"
UNITS = {"CF": 6, "C1": 6, "C2": 28, "T4": 16, "T3": 8, "T2": 4, "T1": 2, "T0": 1}
PORTS = ["vdd", "vss", "vref", "in", "x", "out", "rst", "gsw", "trim4", "trim3", "trim2", "trim1", "trim0"]
GROUP = {("x", "in"): "CF", ("x", "out"): "C1", ("x", "vss"): "C2", ("vss", "vss"): "D",
         **{(f"p{bit}", "vss"): f"T{bit}" for bit in range(5)}}

LAYERS = {"li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def load_script(path):
    spec = importlib.util.spec_from_file_location(f"divider_{abs(hash(str(path)))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(script, gds):
    result = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return gds


class Drawn:
    """Units, nets and labels of a drawn divider."""

    def __init__(self, gds):
        if not Path(gds).is_file():
            raise FileNotFoundError(f"no layout at {gds}")
        # Regions read from the layout refer to it, so it is kept.
        self.layout = layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        self.dbu = layout.dbu
        self.bbox = top.dbbox()
        shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
        if shapes["capm"].is_empty():
            raise ValueError(f"{gds} holds no capm")

        # Via3 on a top plate reaches the capm, and anywhere else it reaches met3.
        split = {"via3_on": shapes["via3"] & shapes["capm"], "via3_off": shapes["via3"] - shapes["capm"]}
        indexes = {name: layout.layer(*spec) for name, spec in LAYERS.items() if name != "via3"}
        for number, (name, region) in enumerate(split.items()):
            indexes[name] = layout.layer(1000 + number, 0)
            top.shapes(indexes[name]).insert(region)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(index, name) for name, index in indexes.items()}
        chain = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3_off", "met4", "via3_on", "capm"]
        for name in chain:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.labels = []
        for metal, spec in LABELS.items():
            texts = self.l2n.make_text_layer(layout.layer(*spec), f"{metal}_label")
            self.l2n.connect(self.layers[metal], texts)
            for shape in top.shapes(layout.layer(*spec)).each():
                if shape.is_text():
                    self.labels.append((shape.text.string, metal, shape.text.position().to_dtype(self.dbu)))
        self.l2n.extract_netlist()
        self.shapes = shapes

        # units in rows and columns from their capm squares
        boxes = [polygon.bbox().to_dtype(self.dbu) for polygon in shapes["capm"].each()]
        xs = sorted({round(box.left, 3) for box in boxes})
        ys = sorted({round(box.bottom, 3) for box in boxes})
        self.columns, self.rows = xs, ys
        self.units = {}
        for box in boxes:
            row, column = ys.index(round(box.bottom, 3)), xs.index(round(box.left, 3))
            self.units[(row, column)] = box

    def net(self, layer, point):
        point = point if isinstance(point, db.DPoint) else db.DPoint(*point)
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.expanded_name()

    def grid(self):
        """Capacitor group of every unit from its top and bottom nets."""
        names = {}
        for unit, box in self.units.items():
            top = self.net("capm", box.center())
            bottom = self.net("met3", box.center())
            names[unit] = GROUP.get((top, bottom), f"{top}/{bottom}")
        rows, columns = len(self.rows), len(self.columns)
        return [[names.get((row, column), "-") for column in range(columns)] for row in range(rows)]

    def lowest(self, net, layer="met1"):
        """Lowest point of a net's shapes on one layer, as (x, y)."""
        best = None
        for polygon in self.shapes[layer].each():
            box = polygon.bbox().to_dtype(self.dbu)
            if self.net(layer, box.center()) == net and (best is None or box.bottom < best[1]):
                best = (box.center().x, box.bottom)
        return best


def centroid(grid, name):
    places = [(row, column) for row, names in enumerate(grid) for column, each in enumerate(names) if each == name]
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)


def placement_problems(drawn, intended):
    """Everything the drawn array gets wrong, as sentences; empty when it is right."""
    problems = []
    grid = drawn.grid()
    if grid != intended:
        wrong = [(row, column, grid[row][column], intended[row][column]) for row in range(len(intended))
                 for column in range(len(intended[0])) if grid[row][column] != intended[row][column]]
        problems.append(f"drawn units differ from the placement table at {wrong[:6]}")

    # centroids in um against the middle of the whole array
    left, bottom = drawn.columns[0], drawn.rows[0]
    right, top = drawn.units[(len(drawn.rows) - 1, len(drawn.columns) - 1)].p2.x, drawn.units[(len(drawn.rows) - 1, 0)].p2.y
    middle = ((left + right) / 2, (bottom + top) / 2)
    for name in ("CF", "C1", "C2"):
        boxes = [drawn.units[(row, column)] for row, names in enumerate(grid) for column, each in enumerate(names) if each == name]
        if not boxes:
            problems.append(f"no {name} unit drawn")
            continue
        x = sum(box.center().x for box in boxes) / len(boxes)
        y = sum(box.center().y for box in boxes) / len(boxes)
        if abs(x - middle[0]) > 0.01 or abs(y - middle[1]) > 0.01:
            problems.append(f"{name} centroid ({x:.3f}, {y:.3f}) is off the array centre ({middle[0]:.3f}, {middle[1]:.3f})")

    # four neighbouring units around every active one
    for (row, column), box in drawn.units.items():
        if grid[row][column] == "D":
            continue
        for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if (row + step_row, column + step_column) not in drawn.units:
                problems.append(f"{grid[row][column]} at {(row, column)} lacks a neighbour at {(row + step_row, column + step_column)}")

    # Cf and C1 apart, diagonals included
    for row, column in [(row, column) for row, names in enumerate(grid) for column, each in enumerate(names) if each == "CF"]:
        for step_row in (-1, 0, 1):
            for step_column in (-1, 0, 1):
                other = grid[row + step_row][column + step_column] if 0 <= row + step_row < len(grid) and 0 <= column + step_column < len(grid[0]) else None
                if other == "C1":
                    problems.append(f"Cf at {(row, column)} touches C1")

    # each bit one group, one of its units in the bottom active row right over its switch
    for bit in range(5):
        name = f"T{bit}"
        places = {(row, column) for row, names in enumerate(grid) for column, each in enumerate(names) if each == name}
        if not places:
            problems.append(f"no unit of bit {bit}")
            continue
        seen, stack = set(), [min(places)]
        while stack:
            row, column = stack.pop()
            if (row, column) in seen:
                continue
            seen.add((row, column))
            stack += [other for other in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)) if other in places]
        if seen != places:
            problems.append(f"bit {bit} is split into groups")
        switch = drawn.lowest(f"p{bit}")
        if switch is None or switch[1] > bottom:
            problems.append(f"bit {bit} has no switch below the array")
            continue
        beside = [drawn.units[unit] for unit in places if unit[0] == 1 and abs(drawn.units[unit].center().x - switch[0]) < 2.0]
        if not beside:
            problems.append(f"no unit of bit {bit} sits over its switch at x = {switch[0]:.2f}")
    return problems


@pytest.fixture(scope="module")
def script():
    return load_script(SCRIPT)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = draw(SCRIPT, tmp_path_factory.mktemp("divider") / "cinta_divider.gds")
    print(f"drew {gds}")
    return Drawn(gds)


def test_unit_counts_in_the_table(script):
    grid = script.placement()
    names = [each for row in grid for each in row]
    for name, count in UNITS.items():
        assert names.count(name) == count, name
    assert set(names) <= set(UNITS) | {"D"}


def test_drawing_matches_the_table(script, drawn):
    assert drawn.grid() == script.placement()


def test_placement_checks_pass(script, drawn):
    problems = placement_problems(drawn, script.placement())
    assert not problems, problems


def test_feedback_units_carry_equal_pads(drawn):
    grid = drawn.grid()
    counts = {}
    for (row, column), box in drawn.units.items():
        if grid[row][column] in ("CF", "C1"):
            pads = drawn.shapes["via3"] & db.Region(box.to_itype(drawn.dbu))
            counts.setdefault(grid[row][column], set()).add(pads.count())
    assert counts["CF"] == counts["C1"] and len(counts["CF"]) == 1, counts


def test_every_port_label_is_on_the_edge(drawn):
    names = [name for name, _, _ in drawn.labels]
    assert sorted(set(PORTS) - set(names)) == [], names
    box = drawn.bbox
    for name, metal, point in drawn.labels:
        if name not in PORTS:
            continue
        distance = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
        assert distance <= 0.5, (name, point, distance)
        under = drawn.shapes[metal] & db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(drawn.dbu))
        assert not under.is_empty(), (name, "label is off its metal")
        assert drawn.net(metal, (point.x, point.y)) == name


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Drawn(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        Drawn(bad)


def mutated(tmp_path, swap):
    """A copy of the script with two units of its table exchanged; rows and columns as in the ring-less table, top row first."""
    text = SCRIPT.read_text()
    start = text.index('PLACEMENT = """') + len('PLACEMENT = """')
    end = text.index('"""', start)
    rows = [line.split() for line in text[start:end].strip().splitlines()]
    (row_a, column_a), (row_b, column_b) = swap
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    table = "\n" + "\n".join(" ".join(row) for row in rows) + "\n"
    copy = tmp_path / "cinta_divider.py"
    copy.write_text(text[:start] + table + text[end:])
    print(f"mutated copy at {copy}: {swap}")
    return copy


@pytest.mark.parametrize("swap, expected", [
    (((0, 3), (0, 4)), "C2 centroid"),   # a corner dummy and a fixed unit exchanged
    (((4, 5), (1, 5)), "CF centroid"),   # a Cf unit and a fixed unit exchanged
])
def test_a_mutated_table_is_caught(tmp_path, script, swap, expected):
    copy = mutated(tmp_path, swap)
    gds = draw(copy, tmp_path / "mutated.gds")
    problems = placement_problems(Drawn(gds), script.placement())
    print("\n".join(problems))
    assert any(expected in problem for problem in problems), problems
    assert any("differ from the placement table" in problem for problem in problems)
