"""Placement of the divider's capacitor array."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "cinta_divider.py"
UNITS = {"CF": 6, "C1": 6, "C2": 30, "T4": 16, "T3": 8, "T2": 4, "T1": 2, "T0": 1}


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("cinta_divider_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def grid(layout):
    return layout.placement()


def units(grid, name):
    return [(row, column) for row, names in enumerate(grid) for column, each in enumerate(names) if each == name]


def test_square_grid(grid):
    assert all(len(names) == len(grid) for names in grid)


def test_unit_counts(grid):
    for name, count in UNITS.items():
        assert len(units(grid, name)) == count, name
    names = {each for names in grid for each in names}
    assert names <= set(UNITS) | {"D"}
    assert sum(len(units(grid, name)) for name in UNITS) == 73


def test_outer_ring_is_dummies(grid):
    last = len(grid) - 1
    ring = [grid[row][column] for row in range(len(grid)) for column in range(len(grid)) if row in (0, last) or column in (0, last)]
    assert set(ring) == {"D"}


@pytest.mark.parametrize("name", UNITS)
def test_centroid_at_array_centre(layout, grid, name):
    last = len(grid) - 1
    centre_x, centre_y = layout.centre(last / 2, last / 2)
    places = [layout.centre(row, column) for row, column in units(grid, name)]
    x = sum(each for each, _ in places) / len(places)
    y = sum(each for _, each in places) / len(places)
    assert abs(x - centre_x) <= layout.PITCH_X / 2, name
    assert abs(y - centre_y) <= layout.PITCH_Y / 2, name


def test_active_units_have_four_neighbours(grid):
    size = len(grid)
    for name in UNITS:
        for row, column in units(grid, name):
            for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                assert 0 <= row + step_row < size and 0 <= column + step_column < size, (name, row, column)
                assert grid[row + step_row][column + step_column] in set(UNITS) | {"D"}


def test_feedback_and_c1_never_touch(grid):
    size = len(grid)
    for row, column in units(grid, "CF"):
        for step_row in (-1, 0, 1):
            for step_column in (-1, 0, 1):
                other_row, other_column = row + step_row, column + step_column
                if 0 <= other_row < size and 0 <= other_column < size:
                    assert grid[other_row][other_column] != "C1", (row, column)
