"""Placement of the OTA layout."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("cinta_ota_layout", ROOT / "layout" / "cinta_ota.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def schematic():
    text = (ROOT / "cells" / "cinta_ota.spice").read_text()
    return re.findall(r"^(X\w+)", text, flags=re.MULTILINE)


def centroid(order, name):
    places = [index for index, device in enumerate(order) if device == name]
    return sum(places) / len(places)


def test_pair_is_common_centroid_with_end_dummies(layout):
    order = layout.pair_order()
    assert order[0] == order[-1] == "dummy"
    assert order.count("XM1") == order.count("XM2") == 8
    assert order == order[::-1]
    assert abs(centroid(order, "XM1") - centroid(order, "XM2")) <= 0.5


def test_sinks_interleave_with_end_dummies(layout, schematic):
    rows = layout.sink_order()
    units = []
    for row in rows:
        assert row[0] == row[-1] == "dummy"
        assert "dummy" not in row[1:-1]
        runs = re.findall(r"L+|R+", "".join(unit[-1] for unit in row[1:-1]))
        assert max(len(run) for run in runs) <= 2
        units += row[1:-1]
    assert units.count("XMSL") == sum(name.startswith("XMSL") for name in schematic) == 19
    assert units.count("XMSR") == sum(name.startswith("XMSR") for name in schematic) == 19

    # the upper row is drawn half a unit to the right
    places = {"XMSL": [], "XMSR": []}
    for y, row in enumerate(rows):
        for x, unit in enumerate(row):
            if unit != "dummy":
                places[unit].append((x + 0.5 * y, y))
    for axis in (0, 1):
        left = sum(place[axis] for place in places["XMSL"]) / 19
        right = sum(place[axis] for place in places["XMSR"]) / 19
        assert abs(left - right) <= 0.5


def test_mirror_has_dummies_on_both_sides(layout):
    order = layout.mirror_order()
    assert order[0] == order[-1] == "dummy"
    assert sorted(order[1:-1]) == ["XMML", "XMMR"]


@pytest.mark.parametrize("left, right, segments", [("XRSL", "XRSR", 2), ("XRML", "XRMR", 4)])
def test_matched_resistors_have_dummies_on_both_sides(layout, left, right, segments):
    order = layout.resistor_order(left, right, segments)
    assert order[0] == order[-1] == "dummy"
    assert order[1:-1].count(left) == order[1:-1].count(right) == segments
    assert centroid(order, left) == pytest.approx(centroid(order, right))


def test_every_tail_unit_has_two_neighbours(layout, schematic):
    rows = layout.tail_order()
    units = [unit for row in rows for unit in row if unit != "dummy"]
    assert sorted(units) == sorted(name for name in schematic if re.fullmatch(r"XMT\d+", name))
    for row in rows:
        assert row[0] == row[-1] == "dummy"
        assert "dummy" not in row[1:-1]


def test_dummies_are_tied_to_their_own_diffusion(layout):
    islands = (layout.pair_islands() + layout.sink_islands(0) + layout.sink_islands(1) + layout.mirror_islands()
               + layout.bias_p_islands() + layout.tail_islands(layout.tail_order()[0])
               + layout.cascode_islands(("XMNR", "XMNL"), ("fold_r", "out", "fold_l", "mirror"), "ncasc",
                                        {"w": 1, "l": 3}))
    dummies = 0
    for island in islands:
        assert len(island["sd"]) == len(island["gates"]) + 1
        for index, (device, gate) in enumerate(island["gates"]):
            if device == "dummy":
                dummies += 1
                assert island["sd"][index] == island["sd"][index + 1] == gate
    assert dummies > 0


def test_segments_keep_the_drawn_length(layout):
    assert 14 * layout.segment_length(1170, 14) == pytest.approx(1170)
