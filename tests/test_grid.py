import json

import pytest

from uvoc.char import grid, measure
from uvoc.char.measure import MeasureError

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 9.0],
         [6.0, 11.0, 20.0]]


# hand calculation: sum of (1-u)(1-v) t[i][j] + u(1-v) t[i+1][j] + (1-u)v t[i][j+1] + uv t[i+1][j+1]
@pytest.mark.parametrize("slew, load, expected", [
    (4.0, 40.0, 20.0),
    (3.0, 30.0, (5 + 11 + 9 + 20) / 4),
    (3.0, 15.0, 0.25 * 3 + 0.25 * 6 + 0.25 * 5 + 0.25 * 11),
    (0.5, 5.0, 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5),
    (5.0, 50.0, 0.25 * 5 - 0.75 * 11 - 0.75 * 9 + 2.25 * 20),
    (0.5, 50.0, -0.75 * 2 + 0.25 * 5 + 2.25 * 4 - 0.75 * 9),
], ids=["corner", "last-interval", "last-slew-interval", "below-both", "above-both", "below-above"])
def test_bilinear(slew, load, expected):
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("simulated, interpolated, missed", [
    (0.100, 0.1031, True),
    (0.100, 0.1029, False),
    (0.100, 0.0969, True),
    (0.100, 0.0971, False),
    (0.020, 0.0216, True),
    (0.020, 0.0214, False),
    (0.020, 0.0184, True),
    (0.020, 0.0186, False),
], ids=["3%-over", "3%-under", "3%-low-over", "3%-low-under",
        "1.5ps-over", "1.5ps-under", "1.5ps-low-over", "1.5ps-low-under"])
def test_misses_needs_both_bounds(simulated, interpolated, missed):
    assert grid.misses(simulated, interpolated) is missed


def test_interval_misses_slew_only():
    def value(slew, load):
        return 0.01 + 2.0 * slew * slew + 0.5 * load

    slews, loads = [0.0, 0.1, 0.4], [0.0, 0.05]
    found = grid.interval_misses(slews, loads, value, value)
    assert set(found) == {("slew", 0), ("slew", 1)}


def test_grids_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read grids"):
        measure.load_grids(str(tmp_path / "absent.json"))


@pytest.mark.parametrize("text, message", [
    ('{"generator": "uvoc grid"}', "no cells"),
    ('{"cells": {"sky130_fd_sc_hd__inv_1": ', "cannot read grids"),
    ("", "cannot read grids"),
], ids=["no-cells", "cut-short", "empty"])
def test_grids_garbled(tmp_path, text, message):
    path = tmp_path / "grids.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load_grids(str(path))


def test_grids_without_cell(tmp_path):
    path = tmp_path / "grids.json"
    path.write_text(json.dumps({"cells": {}}))
    with pytest.raises(MeasureError, match="no index grid"):
        measure.grid_for(measure.load_grids(str(path)), "sky130_fd_sc_hd__inv_1")


@pytest.mark.parametrize("entry", [{"slew": [0.01, 0.1]}, {"slew": [0.01, "fast"], "load": [0.001, 0.01]}],
                         ids=["no-load", "not-a-number"])
def test_grids_garbled_entry(tmp_path, entry):
    path = tmp_path / "grids.json"
    path.write_text(json.dumps({"cells": {"sky130_fd_sc_hd__inv_1": entry}}))
    with pytest.raises(MeasureError):
        measure.grid_for(measure.load_grids(str(path)), "sky130_fd_sc_hd__inv_1")
