import os
import numpy as np
import pytest

from uvoc import kit
from uvoc.char import measure, stage, twin, waveform
from uvoc.logic import cell

CORNER = kit.parse_corner("tt_025C_1v80")
SLEW = 0.0531329
LOADS = [0.0005, 0.00952062]
SLEWS = [0.01, 0.1224]


@pytest.fixture(scope="module")
def header():
    return kit.kit_header(kit.header_liberty(CORNER))


@pytest.fixture(scope="module")
def long_inverter(kit_views, tmp_path_factory):
    # the same inverter with a longer nfet
    text = kit_views["inv_1"].subckt.text
    nfet = next(line for line in text.splitlines() if line.startswith("X0 "))
    changed = text.replace(nfet, nfet.replace("l=150000u", "l=180000u"))
    assert changed != text
    path = tmp_path_factory.mktemp("netlist") / "inv_1_long.sp"
    path.write_text(changed)
    return cell.load("inv_1", str(path))


def twin_times(levels, thresholds):
    shape = -np.log(1.0 - 0.98 * np.asarray(levels))
    return waveform.scale_to_slew(shape, levels, thresholds, SLEW)


def ramp_times(levels, thresholds):
    return twin.ramp_rows("A", "rise", [SLEW], levels, thresholds)["rows"][0]["times"]


def row_key(view, header, corner=CORNER, times=twin_times):
    bench = stage.Bench(view, corner, corner.process, header)
    levels = waveform.levels_for(bench.thresholds.values())
    row = bench.row("key", "A", {}, "rise", [("Y", "fall")], times(levels, bench.thresholds["rise"]), levels,
                    len(LOADS), 2.0)
    return bench.key(LOADS, row)


def test_same_inputs_same_key(kit_views, header):
    assert row_key(kit_views["inv_1"], header) == row_key(cell.load("inv_1"), header)


def test_netlist_changes_key(kit_views, long_inverter, header):
    assert row_key(kit_views["inv_1"], header) != row_key(long_inverter, header)


def test_stage_changes_key(kit_views, header):
    assert row_key(kit_views["inv_1"], header) != row_key(kit_views["inv_1"], header, times=ramp_times)


def test_temperature_changes_key(kit_views, header):
    hot = kit.Corner("tt_085C_1v80", "tt", 85.0, 1.80)
    assert row_key(kit_views["inv_1"], header) != row_key(kit_views["inv_1"], header, corner=hot)


def point_keys(view, header, folder):
    plan = measure.CellPlan(view, CORNER, header, SLEWS, LOADS, "ramp", str(folder))
    for edge in ("rise", "fall"):
        plan.waveforms[("A", edge)] = twin.ramp_rows("A", edge, SLEWS, plan.levels, plan.thresholds(edge))
    return [key for row in plan.plan() for key in row.all_keys()]


def test_changed_netlist_reuses_no_point(kit_views, long_inverter, header, tmp_path):
    clean = point_keys(kit_views["inv_1"], header, tmp_path / "clean")
    assert len(set(clean)) == len(clean) == 2 * len(SLEWS) * len(LOADS)
    assert point_keys(kit_views["inv_1"], header, tmp_path / "again") == clean
    assert not set(clean) & set(point_keys(long_inverter, header, tmp_path / "long"))


def test_driver_waveform_key_follows_only_the_characterisation_templates(tmp_path, monkeypatch):
    import shutil

    from uvoc import decks

    copy = tmp_path / "decks"
    shutil.copytree(os.path.dirname(decks.__file__), copy)
    monkeypatch.setattr(decks, "__file__", str(copy / "__init__.py"))
    before = decks.template_digest()
    (copy / "path.sp.j2").write_text((copy / "path.sp.j2").read_text() + "* timed paths only\n")
    assert decks.template_digest() == before
    (copy / "stage.sp.j2").write_text((copy / "stage.sp.j2").read_text() + "* a stage edit\n")
    assert decks.template_digest() != before
