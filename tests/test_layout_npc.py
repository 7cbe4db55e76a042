"""Nitride poly cut over the poly contacts of both drawn layouts.

The kit's rule licon.15 asks npc to enclose every licon on poly by 0.1 um. The kit's KLayout
deck checks npc round poly contacts only inside areaid:core (licon.6, 0.045 um), and the
sign-off's DRC does not report licon.15 on these layouts, so it is read here from the GDS that
each layout script draws."""

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from test_layout_divider import draw

ROOT = Path(__file__).resolve().parent.parent
ENCLOSURE = 0.1  # um, licon.15
LAYERS = {"licon": (66, 44), "poly": (66, 20), "diff": (65, 20), "tap": (65, 44), "npc": (95, 20)}


def npc_faults(gds):
    """Poly licons of a layout, and each place where npc encloses one by less than 0.1 um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged() for name, spec in LAYERS.items()}
    on_poly = shapes["licon"].interacting(shapes["poly"]).not_interacting(shapes["diff"] + shapes["tap"])
    short = shapes["npc"].enclosing_check(on_poly, round(ENCLOSURE / layout.dbu), False, db.Metrics.Euclidian)
    places = [pair.second.to_dtype(layout.dbu).bbox().center() for pair in short.each()]
    places += [polygon.to_dtype(layout.dbu).bbox().center() for polygon in (on_poly - shapes["npc"]).each()]
    return on_poly.count(), places


@pytest.mark.parametrize("cell", ["cinta_ota", "cinta_divider"])
def test_npc_encloses_every_poly_contact(tmp_path, cell):
    count, places = npc_faults(draw(ROOT / "layout" / f"{cell}.py", tmp_path / f"{cell}.gds"))
    assert count > 0, f"{cell} has no poly contact to check"
    assert places == [], f"{cell}: {len(places)} poly licons with npc short of {ENCLOSURE} um at {places[:6]}"


def test_a_short_npc_is_caught(tmp_path):
    copy = tmp_path / "cinta_divider.py"
    shutil.copy(ROOT / "layout" / "cinta_divider.py", copy)
    patch = ROOT / "tests" / "cases" / "divider_npc_short.patch"
    result = subprocess.run(["patch", str(copy), str(patch)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    count, places = npc_faults(draw(copy, tmp_path / "mutated.gds"))
    print(places)
    assert count > 0
    assert len(places) == 6, places
