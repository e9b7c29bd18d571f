import json
import os
import tomllib

import pytest

from uvoc import release
from uvoc.char import measure, plan

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def release_corners():
    with open(os.path.join(ROOT, "signoff", "release.toml"), "rb") as handle:
        config = tomllib.load(handle)
    return [entry["name"] for entry in config["corner"]], config["library"]["cells"]


@pytest.mark.release
def test_delay_falls_with_rising_supply_on_the_release_build(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, cells = release_corners()
    groups = release.supply_groups(corners)
    assert sorted(groups) == [("ff", -40.0), ("fs", 27.0), ("sf", 27.0), ("ss", -40.0), ("tt", 25.0)]
    rows = release.supply_rows(corners, cells, measure.load_grids(plan.GRIDS))
    assert len(rows) == len(groups) * len(cells)
    assert release.supply_misses(rows) == []


@pytest.mark.release
def test_max_capacitance_at_ss_1v20_is_taken_at_the_ss_n40C_1v28_limit(monkeypatch):
    monkeypatch.chdir(ROOT)
    with open(os.path.join("build", "lib", "ss_n40C_1v20", "limits.json")) as handle:
        limits = json.load(handle)
    assert limits and {entry["default_max_transition_ns"] for entry in limits.values()} == {5.0}
