import json
import os

import pytest

from uvoc import cli, kit, netlist
from uvoc.char import measure, plan
from uvoc.logic import cell

CORNER = kit.parse_corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"


def extraction(tmp_path, monkeypatch, pins=None, extra="C0 Y VGND 0.9\n"):
    """A stand-in for uvoc extract's netlist of inv_1: the kit's devices and one capacitor."""
    subckt = netlist.read_cell(kit.spice_netlist(), INV)
    lines = subckt.text.splitlines()
    if pins:
        lines[0] = f".subckt {INV} {' '.join(pins)}"
    text = "\n".join(lines[:-1]) + "\n" + extra + lines[-1] + "\n"
    folder = tmp_path / "extract"
    folder.mkdir(exist_ok=True)
    (folder / f"{INV}.sp").write_text(text)
    monkeypatch.setattr(plan, "EXTRACTED", str(folder))


def test_paths_and_names():
    assert plan.char_folder(CORNER, INV) == os.path.join("build", "char", CORNER.name, INV)
    assert plan.char_folder(CORNER, INV, "extracted") == os.path.join("build", "char", "extracted", CORNER.name, INV)
    assert plan.lib_folder(CORNER, "extracted") == os.path.join("build", "lib", "extracted", CORNER.name)
    assert plan.corner_library(CORNER, "extracted") == os.path.join("build", "lib", "extracted", f"{CORNER.name}.lib")
    assert plan.library_name(INV, CORNER) == f"{INV}__tt_025C_1v80"
    assert plan.library_name(INV, CORNER, "extracted") == f"{INV}__tt_025C_1v80__extracted"


def test_unknown_flavour_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["char", "--cell", "inv_1", "--flavour", "nokind"])
    assert stopped.value.code == 2 and "invalid choice: 'nokind'" in capsys.readouterr().err
    with pytest.raises(kit.KitError, match="unknown flavour 'nokind'"):
        plan.load_view(INV, None, "nokind")


def test_extracted_flavour_needs_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(plan, "EXTRACTED", str(tmp_path / "none"))
    with pytest.raises(measure.MeasureError, match="no extracted netlist .* run uvoc extract"):
        plan.load_view(INV, None, "extracted")
    with pytest.raises(kit.KitError, match="--netlist and --flavour extracted"):
        plan.load_view(INV, kit.spice_netlist(), "extracted")


def test_extracted_view_keeps_the_kit_arcs(tmp_path, monkeypatch):
    extraction(tmp_path, monkeypatch)
    plain, extracted = plan.load_view(INV), plan.load_view(INV, None, "extracted")
    assert extracted.subckt.text != plain.subckt.text and extracted.subckt.parasitics == 1
    assert [a.related for a in extracted.arcs] == [a.related for a in plain.arcs] == ["A"]
    assert len(extracted.subckt.devices) == len(plain.subckt.devices) == 2


def test_extraction_with_other_pins_refused(tmp_path, monkeypatch):
    extraction(tmp_path, monkeypatch, pins=["A", "VGND", "VNB", "VPWR", "VPB", "Y"])
    with pytest.raises(netlist.NetlistError, match="has pins A VGND VNB VPWR VPB Y, the kit netlist A VGND VNB VPB VPWR Y"):
        plan.load_view(INV, None, "extracted")


def test_the_flavours_never_share_a_point(tmp_path, monkeypatch):
    extraction(tmp_path, monkeypatch)
    header = kit.kit_header(kit.header_liberty(CORNER))
    keys = []
    for flavour in plan.FLAVOURS:
        found = measure.CellPlan(plan.load_view(INV, None, flavour), CORNER, header, [0.01, 0.1], [0.001, 0.01],
                                 "twin", str(tmp_path / flavour))
        row = found.bench.row("key", "A", {}, "rise", [("Y", "fall")], [0.0, 0.01, 0.02], found.levels, 2, 1.0)
        keys.append(found.bench.key([0.001, 0.01], row))
    assert len(set(keys)) == 2


def test_stored_plan_of_another_flavour_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / plan.char_folder(CORNER, INV, "extracted")
    folder.mkdir(parents=True)
    (folder / "meta.json").write_text(json.dumps({"netlist": None, "stage": "twin"}))
    with pytest.raises(measure.MeasureError, match="characterised in the plain flavour, not extracted"):
        plan.stored_plan(CORNER, INV, {"cells": {}}, "extracted")
    with pytest.raises(measure.MeasureError, match="not characterised at tt_025C_1v80$"):
        plan.stored_plan(CORNER, INV, {"cells": {}})


def test_plan_commands_carry_the_flavour(uvoc, tmp_path):
    grids = tmp_path / "grids.json"
    grids.write_text(json.dumps({"cells": {INV: {"tt_025C_1v80": {"slew": [0.01, 0.1], "load": [0.001, 0.01]}}}}))
    code, out, err = uvoc("char", "--cell", "inv_1", "--plan", "--flavour", "extracted", "--grids", str(grids))
    assert code == 0, err
    assert out.splitlines()[0].endswith("--stage twin --flavour extracted --no-write")
    assert out.splitlines()[-1] == "uvoc write --corner tt_025C_1v80 --flavour extracted"
