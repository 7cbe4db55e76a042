"""Corner parameters collected from the model bench"""

import json

import pytest

from model.cinta import load_corners
from model.params import collect, write

MODEL = {"unit": 8.3e-15, "cf": 5.2e-14, "c1": 5.1e-14, "c2_fixed": 2.5e-13, "c2_bit0": 1.4e-14,
         "c2_bit1": 2.2e-14, "c2_bit2": 4e-14, "c2_bit3": 7.4e-14, "c2_bit4": 1.5e-13, "cx": 2e-14,
         **{f"{group}_bit{bit}": 1e-16 for group in ("cf", "c1") for bit in range(5)},
         **{f"c2_pair{low}{high}": -1e-16 for low in range(5) for high in range(low + 1, 5)},
         "cio": 8e-17, "a_dc": 9000.0, "ctot": 2.3e-13, "cl": 2.5e-12, "cl_low": 2.9e-12,
         "xi": 2.5, "flicker": 1e-12, "gm": 3e-5, "temp_c": 27.0}


def run_folder(tmp_path, corner, **changes):
    folder = tmp_path / corner
    folder.mkdir()
    model = dict(MODEL, **changes)
    (folder / "params.json").write_text(json.dumps({"corner": corner, "vdd": 1.8, "code": 14, "model": model}))
    return str(folder)


def test_corners_collected_in_order(tmp_path):
    folders = [run_folder(tmp_path, name, unit=unit) for name, unit in
               (("ff_cold", 6.7e-15), ("tt", 8.3e-15), ("ss_cold", 1.0e-14), ("ss_hot", 1.01e-14))]
    rows = collect(folders)
    assert [row["corner"] for row in rows] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    path = tmp_path / "corners.csv"
    write(rows, path, "test")
    corners = load_corners(path)
    assert corners["ff_cold"].channel.unit == pytest.approx(6.7e-15)
    assert corners["ss_hot"].channel.unit == pytest.approx(1.01e-14)
    assert corners["tt"].channel.ctot_code == 14


def test_missing_corner_fails(tmp_path):
    folders = [run_folder(tmp_path, name) for name in ("tt", "ss_hot", "ss_cold")]
    with pytest.raises(ValueError):
        collect(folders)


def test_missing_or_garbled_parameter_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", xi="junk")
    with pytest.raises(ValueError):
        collect([folder])
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "params.json").write_text('{"corner": "tt", "vdd": 1.8, "model": {}}')
    with pytest.raises(ValueError):
        collect([str(broken)])
    with pytest.raises(FileNotFoundError):
        collect([str(tmp_path / "none")])
