import gzip
import hashlib
import json
import os

import pytest

from uvoc import kit
from uvoc.char import grid as grid_module
from uvoc.char import plan
from uvoc.liberty import read
from uvoc.logic import cell

HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
CASES = os.path.join(os.path.dirname(__file__), "cases")
WHEN_CASE = os.path.join(CASES, "when", "xnor2_1.lib")


@pytest.fixture
def hdll():
    kit.select(HDLL)
    yield
    kit.select(None)


@pytest.mark.parametrize("argv", [
    ["arcs", "inv_1"], ["grid", "--cells", "cells.txt"], ["char", "--cell", "inv_1"],
    ["write", "--corner", "tt_025C_1v80"], ["check", "--corner", "tt_025C_1v80"],
    ["bench", "--corner", "tt_025C_1v80"], ["ring", "inv_1", "--stages", "3"], ["mc", "--seed", "1"],
], ids=lambda argv: argv[0])
def test_unknown_library_refused_with_the_kits_found(uvoc, argv):
    code, out, err = uvoc(*argv, "--library", "nokit")
    assert code == 2
    assert out == ""
    assert f"no kit nokit under {os.environ['PDK_ROOT']}; kits found: {HD}, {HDLL}" in err
    assert not os.path.exists("build")


def write(path, text=""):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_kits_found_by_what_is_on_disk(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    reference = root / "sky130A" / "libs.ref"
    write(str(reference / "lib_a" / "spice" / "lib_a.spice"))
    write(str(reference / "lib_a" / "lib" / "lib_a__tt_025C_1v80.lib"))
    write(str(reference / "lib_a" / "lef" / "lib_a.lef"))
    write(str(root / "lib_b" / "cdl" / "lib_b.cdl"))
    write(str(root / "lib_b" / "nldm" / "lib_b__ss_n40C_1v44.lib.gz"))

    # a netlist without kit Liberty named by corner, and Liberty without a netlist
    write(str(reference / "io" / "spice" / "io.spice"))
    write(str(reference / "io" / "lib" / "io__top_pad_tt_tt_025C_1v80_3v30.lib"))
    write(str(root / "lib_c" / "nldm" / "lib_c__tt_025C_1v80.lib.gz"))
    monkeypatch.setenv("PDK_ROOT", str(root))

    found = kit.kits()
    assert sorted(found) == ["lib_a", "lib_b"]
    assert found["lib_b"].netlist == str(root / "lib_b" / "cdl" / "lib_b.cdl")
    assert found["lib_b"].lef == str(root / "lib_b" / "lef" / "lib_b_merged.lef")
    assert kit.kit_liberties("lib_b") == {"ss_n40C_1v44": str(root / "lib_b" / "nldm" / "lib_b__ss_n40C_1v44.lib.gz")}
    with pytest.raises(kit.KitError, match=f"no kit io under {root}; kits found: lib_a, lib_b$"):
        kit.select("io")


def test_cell_names_carry_their_kit(hdll):
    assert kit.full_name("inv_1") == f"{HDLL}__inv_1"
    assert kit.full_name(f"{HD}__inv_1") == f"{HD}__inv_1"
    assert kit.library_of(f"{HDLL}__inv_1") == HDLL
    assert kit.library_of("nokit__inv_1") is None
    assert kit.short_name(f"{HDLL}__inv_1") == "inv_1"
    assert kit.twin_of(f"{HD}__xnor2_1") == f"{HDLL}__xnor2_1"
    assert kit.netlist_path(f"{HD}__inv_1").endswith(f"{HD}.spice")
    assert kit.netlist_path("inv_1").endswith(f"{HDLL}.cdl")


@pytest.mark.parametrize("corner, kit_corner", [
    ("tt_025C_1v80", "tt_025C_1v80"), ("tt_085C_1v80", "tt_025C_1v80"), ("sf_n40C_1v80", "tt_025C_1v80"),
    ("fs_085C_1v80", "tt_025C_1v80"), ("ss_n40C_1v44", "ss_n40C_1v44"), ("ss_085C_1v60", "ss_n40C_1v44"),
    ("ff_n40C_1v95", "ff_100C_1v95"),
])
def test_hdll_corners_take_the_hdll_header(hdll, corner, kit_corner):
    assert kit.header_corner(kit.parse_corner(corner)) == kit_corner
    assert kit.header_liberty(kit.parse_corner(corner)).endswith(f"{HDLL}__{kit_corner}.lib.gz")


def test_hd_paths_stay(tmp_path):
    corner = kit.parse_corner("tt_025C_1v80")
    assert kit.library() == HD
    assert plan.lib_folder(corner) == os.path.join("build", "lib", "tt_025C_1v80")
    assert plan.corner_library(corner) == os.path.join("build", "lib", "tt_025C_1v80.lib")
    assert plan.char_folder(corner, f"{HD}__inv_1") == os.path.join("build", "char", "tt_025C_1v80", f"{HD}__inv_1")
    assert plan.lib_folder(corner, "extracted") == os.path.join("build", "lib", "extracted", "tt_025C_1v80")
    assert plan.grids_path() == plan.GRIDS


def test_hdll_paths(hdll):
    corner = kit.parse_corner("ss_n40C_1v44")
    assert plan.lib_folder(corner) == os.path.join("build", "lib", HDLL, "ss_n40C_1v44")
    assert plan.corner_library(corner) == os.path.join("build", "lib", HDLL, "ss_n40C_1v44.lib")
    assert plan.char_folder(corner, f"{HDLL}__inv_1") == os.path.join("build", "char", HDLL, "ss_n40C_1v44",
                                                                      f"{HDLL}__inv_1")
    assert plan.library_name(f"{HDLL}__inv_1", corner) == f"{HDLL}__inv_1__ss_n40C_1v44"
    assert plan.grids_path() == os.path.join(os.path.dirname(plan.GRIDS), f"{HDLL}.json")


def test_adopt_takes_the_kit_of_full_names():
    try:
        kit.adopt([f"{HDLL}__inv_1", f"{HDLL}__buf_1"])
        assert kit.library() == HDLL
        with pytest.raises(kit.KitError, match=f"cells of another kit than {HDLL}: {HD}__inv_1 of {HD}"):
            kit.adopt([f"{HD}__inv_1"])
    finally:
        kit.select(None)


def test_adopt_refuses_two_kits():
    try:
        with pytest.raises(kit.KitError, match=f"cells of another kit than {HD}: {HDLL}__buf_1 of {HDLL}"):
            kit.adopt([f"{HD}__inv_1", f"{HDLL}__buf_1"])
    finally:
        kit.select(None)


def test_plan_refuses_a_cell_of_another_kit():
    with pytest.raises(kit.KitError, match=f"{HDLL}__inv_1 is a cell of {HDLL}, not of {HD}; give --library"):
        plan.load_view(f"{HDLL}__inv_1")


def test_gzipped_liberty_read(tmp_path):
    with open(WHEN_CASE) as handle:
        text = handle.read()
    path = tmp_path / "case.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(text)
    assert read.header(str(path))["default_max_transition"] == "1.5000000000"
    found = kit.kit_cell(str(path), f"{HDLL}__xnor2_1")
    assert found.signal_pins()["Y"]["function"] == "(!A&!B) | (A&B)"
    assert read.file_text(str(path)) == text


@pytest.mark.parametrize("damage", ["truncated", "plain"])
def test_garbled_gzip_refused(tmp_path, damage):
    path = tmp_path / "case.lib.gz"
    with open(WHEN_CASE, "rb") as handle:
        data = gzip.compress(handle.read())
    path.write_bytes(data[:len(data) // 2] if damage == "truncated" else b"library (x) {\n}\n")
    with pytest.raises(kit.KitError, match=f"cannot read {path}"):
        kit.kit_header(str(path))


def test_hdll_kit_liberty_header():
    header = kit.kit_header(kit.kit_liberties(HDLL)["tt_025C_1v80"])
    assert float(header["default_max_transition"]) == 1.5
    assert header["capacitive_load_unit"] == (1.0, "pf")


def test_hdll_cell_from_cdl_with_kit_pins():
    view = cell.load(f"{HDLL}__nand2_1")
    assert view.supplies == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert view.functions == {"Y": "!A | !B"}
    assert not [finding for finding in view.findings if finding.kind in ("function", "arc-set", "pins")]


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def test_hdll_grid_run_leaves_the_hd_grid_file(uvoc, tmp_path, monkeypatch):
    # the refinement is stubbed, so only the grid file handling runs, as in a real run
    real = plan.GRIDS
    before = digest(real)
    folder = tmp_path / "grids"
    folder.mkdir()
    copy = folder / f"{HD}.json"
    copy.write_bytes(open(real, "rb").read())
    monkeypatch.setattr(plan, "GRIDS", str(copy))
    calls = []

    def refine(view, corner, header, slews, loads, *rest):
        calls.append((view.name, corner.name))
        spent = {"ngspice_cpu_s": 0.0, "points_measured": 0}
        return slews, loads, [{"pass": 1, "misses": 0}], [{"pass": 1, "twin": spent, "measure": spent}]

    monkeypatch.setattr(grid_module, "refine", refine)
    (tmp_path / "cells.txt").write_text("inv_1\n")
    code, out, err = uvoc("grid", "--library", HDLL, "--cells", "cells.txt", "--corners", "tt", "--temps", "25",
                          "--jobs", "1")
    assert code == 0, err
    assert calls == [(f"{HDLL}__inv_1", "tt_025C_1v80")]
    assert digest(copy) == before
    assert digest(real) == before
    with open(folder / f"{HDLL}.json") as handle:
        written = json.load(handle)
    entry = written["cells"][f"{HDLL}__inv_1"]["tt_025C_1v80"]
    kit_cell = kit.kit_cell(kit.kit_liberties(HDLL)["tt_025C_1v80"], f"{HDLL}__inv_1")
    assert (entry["slew"], entry["load"]) == tuple(sorted(index) for index in kit.kit_grid(kit_cell))
    assert entry["history"] == {"tt_025C_1v80": [{"pass": 1, "misses": 0}]}
    assert list(written["cells"]) == [f"{HDLL}__inv_1"]
    assert f"written to {folder / HDLL}.json" in out


def test_hdll_plan_names_the_library(uvoc, tmp_path):
    kit_cell = kit.kit_cell(kit.kit_liberties(HDLL)["tt_025C_1v80"], f"{HDLL}__inv_1")
    slews, loads = kit.kit_grid(kit_cell)
    grids = tmp_path / "grids.json"
    grids.write_text(json.dumps({"cells": {f"{HDLL}__inv_1": {"tt_025C_1v80": {"slew": slews, "load": loads}}}}))
    code, out, err = uvoc("char", "--library", HDLL, "--cell", "inv_1", "--plan", "--grids", str(grids))
    assert code == 0, err
    assert out.splitlines() == [
        f"uvoc char --cell {HDLL}__inv_1 --corners tt --temps 25 --vdd 1.8 --stage twin --library {HDLL} --no-write",
        f"uvoc write --corner tt_025C_1v80 --library {HDLL}"]
