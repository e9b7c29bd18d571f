import json
import os
import re
import time

import pytest
from liberty.parser import parse_liberty

from uvoc import map as map_module
from uvoc.liberty import writer

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER_LIBRARY = os.path.join(ROOT, "build", "lib", "tt_025C_1v80.lib")
DESIGNS = ["adder4.v", "mux4.v", "compare4.v"]
INVERTER_AND_BUFFER = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
CELLS = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xnor2_1"}

SMALL_LIBRARY = """library (small) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
    cell (sky130_fd_sc_hd__nand2_1) {
        pin ("A") { direction : "input"; }
    }
}
"""

# stands in for yosys: writes the netlist that its script asks for, or does what FAKE_MODE says
FAKE_YOSYS = """#!/bin/sh
printf 'TMPDIR=%s\\nTERM=%s\\n' "$TMPDIR" "$TERM" > environment.txt
netlist=$(sed -n 's/^write_json "\\(.*\\)"$/\\1/p' "$2")
case "$FAKE_MODE" in
  hang) exec sleep 120 ;;
  error) echo "ERROR: something went wrong" ;;
  exit) exit 3 ;;
  silent) exit 0 ;;
esac
cat "$FAKE_NETLIST" > "$netlist"
"""


def netlist(tmp_path, types, top="adder4"):
    cells = {f"u{index}": {"type": kind, "connections": {}} for index, kind in enumerate(types)}
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps({"creator": "Yosys", "modules": {top: {"cells": cells}}}))
    return str(path)


@pytest.fixture
def fake_yosys(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "yosys"
    program.write_text(FAKE_YOSYS)
    program.chmod(0o755)
    library = tmp_path / "small.lib"
    library.write_text(SMALL_LIBRARY)
    types = ["sky130_fd_sc_hd__nand2_1"] * 3 + ["sky130_fd_sc_hd__inv_1"]
    monkeypatch.setenv("FAKE_NETLIST", netlist(tmp_path, types))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_MODE", raising=False)
    return str(library)


# netlist reader

@pytest.mark.parametrize("types", [
    ["sky130_fd_sc_hd__nand2_1"] * 3 + ["sky130_fd_sc_hd__inv_1"],
    ["sky130_fd_sc_hd__inv_1"] + ["sky130_fd_sc_hd__nand2_1"] * 3,
])
def test_counts_by_cell(tmp_path, types):
    counts = map_module.read_netlist(netlist(tmp_path, types), "adder4", CELLS)
    assert counts == {"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__nand2_1": 3}
    assert list(counts) == sorted(counts)


@pytest.mark.parametrize("kind", ["$_NOT_", "$_AND_", "$lut", "$_DFF_P_"])
def test_internal_cell_fails(tmp_path, kind):
    path = netlist(tmp_path, ["sky130_fd_sc_hd__inv_1", kind])
    with pytest.raises(map_module.MapError, match=r"internal cells left unmapped: " + re.escape(kind)):
        map_module.read_netlist(path, "adder4", CELLS)


def test_cell_not_in_library_fails(tmp_path):
    path = netlist(tmp_path, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"])
    with pytest.raises(map_module.MapError, match="cells not in the library: sky130_fd_sc_hd__nor2_1"):
        map_module.read_netlist(path, "adder4", CELLS)


def test_garbled_json_fails(tmp_path):
    text = open(netlist(tmp_path, ["sky130_fd_sc_hd__inv_1"])).read()
    path = tmp_path / "cut.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(map_module.MapError, match="not a JSON netlist"):
        map_module.read_netlist(str(path), "adder4", CELLS)


@pytest.mark.parametrize("content, message", [
    ('["modules"]', "no module adder4"),
    ('{"modules": {"mux4": {"cells": {}}}}', "no module adder4"),
    ('{"modules": {"adder4": {}}}', "has no cell list"),
    ('{"modules": {"adder4": {"cells": {"u1": {}}}}}', "instance u1 has no cell type"),
    ('{"modules": {"adder4": {"cells": {}}}}', "mapped to no cells"),
])
def test_incomplete_netlist_fails(tmp_path, content, message):
    path = tmp_path / "netlist.json"
    path.write_text(content)
    with pytest.raises(map_module.MapError, match=message):
        map_module.read_netlist(str(path), "adder4", CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(map_module.MapError, match="cannot read"):
        map_module.read_netlist(str(tmp_path / "absent.json"), "adder4", CELLS)


# library reader

def test_library_cells(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY)
    library = map_module.read_library(str(path))
    assert library.cells == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}
    assert not library.sequential

    path.write_text(SMALL_LIBRARY.replace('pin ("Y")', 'ff ("IQ", "IQN") { next_state : "A"; }\n        pin ("Y")'))
    changed = map_module.read_library(str(path))
    assert changed.sequential
    assert changed.digest != library.digest


@pytest.mark.parametrize("content", ["library (empty) {\n}\n", "\x00\x01\x02"])
def test_library_without_cells_fails(tmp_path, content):
    path = tmp_path / "empty.lib"
    path.write_text(content)
    with pytest.raises(map_module.MapError, match="no cell groups"):
        map_module.read_library(str(path))


def test_missing_library_fails(tmp_path):
    with pytest.raises(map_module.MapError, match="cannot read"):
        map_module.read_library(str(tmp_path / "absent.lib"))


def test_script_maps_flops_only_with_a_sequential_library(tmp_path):
    library = map_module.Library("/lib/small.lib", {"x"}, False, "0123456789abcdef")
    text = map_module.script("/designs/adder4.v", "adder4", library, "/out/adder4.json")
    assert "dfflibmap" not in text
    assert 'abc -dont_use uvoc_0123456789abcdef -liberty "/lib/small.lib"' in text
    assert "synth -top adder4 -flatten" in text
    assert text.index("abc ") < text.index("opt_clean") < text.index("stat -liberty") < text.index("write_json")

    library.sequential = True
    text = map_module.script("/designs/adder4.v", "adder4", library, "/out/adder4.json")
    assert text.index('dfflibmap -liberty "/lib/small.lib"') < text.index("abc ")


def test_error_lines():
    log = ("3. Executing ABC pass\nABC: + &nf\nABC: ** cmd error: aborting 'source abc.script'\n"
           "ERROR: ABC failed with status B\nfound and reported 0 problems\n")
    assert map_module.yosys_errors(log) == ["ABC: ** cmd error: aborting 'source abc.script'",
                                            "ERROR: ABC failed with status B"]
    assert map_module.yosys_errors("ABC: + strash\nWarning: the network is combinational\n") == []


# yosys run

def test_missing_yosys_fails(tmp_path, monkeypatch):
    library = tmp_path / "small.lib"
    library.write_text(SMALL_LIBRARY)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(map_module.MapError, match="yosys is not on PATH"):
        map_module.map_design(os.path.join(CASES, "adder4.v"), str(library), str(tmp_path / "run"))


def test_run_environment_and_counts(tmp_path, monkeypatch, fake_yosys):
    monkeypatch.setenv("TERM", "dumb")
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 20)))
    folder = tmp_path / "run"
    counts = map_module.map_design(os.path.join(CASES, "adder4.v"), fake_yosys, str(folder))
    assert counts == {"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__nand2_1": 3}
    assert (folder / "environment.txt").read_text() == "TMPDIR=/tmp\nTERM=xterm\n"
    assert (folder / "adder4.log").exists()


@pytest.mark.parametrize("mode, message", [
    ("error", r"yosys exit 0: ERROR: something went wrong"),
    ("exit", r"yosys exit 3: no ERROR line"),
    ("silent", r"wrote no netlist .*adder4\.json"),
])
def test_failed_run_fails(tmp_path, monkeypatch, fake_yosys, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(map_module.MapError, match=message):
        map_module.map_design(os.path.join(CASES, "adder4.v"), fake_yosys, str(tmp_path / "run"))


def test_stale_netlist_is_not_read(tmp_path, monkeypatch, fake_yosys):
    folder = tmp_path / "run"
    map_module.map_design(os.path.join(CASES, "adder4.v"), fake_yosys, str(folder))
    monkeypatch.setenv("FAKE_MODE", "silent")
    with pytest.raises(map_module.MapError, match="wrote no netlist"):
        map_module.map_design(os.path.join(CASES, "adder4.v"), fake_yosys, str(folder))


def test_hung_run_fails(tmp_path, monkeypatch, fake_yosys):
    monkeypatch.setenv("FAKE_MODE", "hang")
    start = time.monotonic()
    with pytest.raises(map_module.MapError, match="did not finish within 1 s"):
        map_module.map_design(os.path.join(CASES, "adder4.v"), fake_yosys, str(tmp_path / "run"), timeout=1)
    assert time.monotonic() - start < 30


def test_missing_design_fails(tmp_path, fake_yosys):
    with pytest.raises(map_module.MapError, match="cannot read"):
        map_module.map_design(str(tmp_path / "absent.v"), fake_yosys, str(tmp_path / "run"))


def test_command_prints_counts_and_fails_on_any_design(tmp_path, capsys, fake_yosys):
    adder = os.path.join(CASES, "adder4.v")
    code = map_module.main(["--liberty", fake_yosys, "--output", str(tmp_path / "run"), adder])
    out, _ = capsys.readouterr()
    assert code == 0
    assert out.splitlines() == ["adder4: 4 cells on small.lib",
                                "  sky130_fd_sc_hd__inv_1           1",
                                "  sky130_fd_sc_hd__nand2_1         3"]

    code = map_module.main(["--liberty", fake_yosys, "--output", str(tmp_path / "run"),
                            str(tmp_path / "absent.v"), adder])
    out, err = capsys.readouterr()
    assert code == 1
    assert out.startswith("adder4: 4 cells")
    assert err.startswith("absent: cannot read")


# corner library

def cell_pins(text):
    library = parse_liberty(text)
    pins = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        pins[name] = [str(pin["direction"]).strip('"') for pin in group.get_groups("pin")]
    return pins


@pytest.fixture(scope="module")
def corner_cells():
    with open(CORNER_LIBRARY) as handle:
        pins = cell_pins(handle.read())
    assert pins
    return set(pins)


@pytest.mark.built
@pytest.mark.parametrize("design", DESIGNS)
def test_design_maps_on_corner_library(tmp_path, capsys, corner_cells, design):
    code = map_module.main(["--liberty", CORNER_LIBRARY, "--output", str(tmp_path), os.path.join(CASES, design)])
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(f"\n{out}{err}", end="")
    assert code == 0, err

    top = design[:-len(".v")]
    counts = map_module.read_netlist(str(tmp_path / f"{top}.json"), top, corner_cells)
    assert sum(counts.values()) >= 1
    assert set(counts) <= corner_cells
    printed = {cell: int(count) for cell, count in re.findall(r"^  (\S+)\s+(\d+)$", out, re.M)}
    assert printed == counts


@pytest.mark.built
def test_library_without_inverter_fails_in_abc(tmp_path):
    with open(CORNER_LIBRARY) as handle:
        text = handle.read()
    for name in INVERTER_AND_BUFFER:
        if f'cell ("{name}")' in text:
            text = text.replace(writer.cell_text(text, name) + "\n", "", 1)
    pins = cell_pins(text)
    assert pins
    assert not [name for name, directions in pins.items() if directions.count("input") == 1]
    library = tmp_path / "no_inverter.lib"
    library.write_text(text)

    folder = tmp_path / "run"
    with pytest.raises(map_module.MapError) as failure:
        map_module.map_design(os.path.join(CASES, "adder4.v"), str(library), str(folder))
    assert "ERROR: ABC failed with status" in str(failure.value)
    assert "ERROR: ABC failed with status" in (folder / "adder4.log").read_text()
