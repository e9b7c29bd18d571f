import glob
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import NINE
from uvoc import kit


def test_check_nine_cells(uvoc):
    code, out, err = uvoc("arcs", *NINE, "--check")
    assert code == 0, err
    assert err == ""
    assert "  arc S -> Y non_unate" in out
    assert "finding function" not in out and "finding arc-set" not in out
    for name in NINE:
        assert os.path.isfile(os.path.join("build", "arcs", f"{kit.full_name(name)}.json"))


def test_json(uvoc):
    code, out, err = uvoc("arcs", "xnor2_1", "--json")
    assert code == 0, err
    data = json.loads(out)
    with open(os.path.join("build", "arcs", "sky130_fd_sc_hd__xnor2_1.json")) as handle:
        assert json.load(handle) == data
    assert data["pins"] == {"A": "input", "B": "input", "Y": "output"}
    senses = {a["related_pin"]: a["sense"] for a in data["arcs"]}
    assert senses == {"A": "non_unate", "B": "non_unate"}


def test_check_function_differs(uvoc, case):
    code, out, err = uvoc("arcs", "nand2_1", "--check", "--netlist", case("nand2_as_nor2.sp"))
    assert code == 1
    assert err == ""
    assert "finding function: Y:" in out
    assert "finding arc-set" not in out


def test_unknown_cell(uvoc):
    code, out, err = uvoc("arcs", "nand9_1")
    assert code != 0
    assert "sky130_fd_sc_hd__nand9_1: unknown cell" in err


def test_cell_not_in_netlist(uvoc, case):
    code, out, err = uvoc("arcs", "inv_1", "--netlist", case("sr_latch.sp"))
    assert code != 0
    assert "inv_1: no such subcircuit" in err


def test_missing_netlist(uvoc):
    code, out, err = uvoc("arcs", "inv_1", "--netlist", "absent.sp")
    assert code != 0
    assert "absent.sp" in err


@pytest.mark.parametrize("name, message", [
    ("short_device.sp", r"line 3: X0: expected drain gate source bulk model"),
    ("orphan_continuation.sp", r"line 2: continuation"),
    ("missing_ends.sp", r"line \d+"),
], ids=["short-device", "orphan-continuation", "missing-ends"])
def test_garbled_netlist(uvoc, case, name, message):
    code, out, err = uvoc("arcs", "inv_1", "--netlist", case(name))
    assert code != 0
    assert re.search(message, err), err


def test_not_static_cmos(uvoc, case):
    code, out, err = uvoc("arcs", "pseudo_nand2", "--netlist", case("pseudo_nmos_nand2.sp"))
    assert code != 0
    assert "not static CMOS" in err
    assert "CCC(X0,X1,X2)" in err
    assert "at A=1 B=1" in err


def test_loop(uvoc, case):
    code, out, err = uvoc("arcs", "sr_latch", "--netlist", case("sr_latch.sp"))
    assert code != 0
    assert "loop" in err
    assert re.search(r"\bQ\b", err) and re.search(r"\bQ_N\b", err)


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spice_netlist()

    result = subprocess.run([sys.executable, "-m", "uvoc.cli", "arcs", "inv_1"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no kit at" in result.stderr and "nokit" in result.stderr
    assert "Traceback" not in result.stderr


def test_two_runs_at_once(tmp_path):
    commands = [["nand2_1", "inv_1"], ["nand2_1"]]
    runs = [subprocess.Popen([sys.executable, "-m", "uvoc.cli", "arcs", *cells], cwd=tmp_path,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for cells in commands]
    results = [run.communicate(timeout=600) for run in runs]
    for run, (out, err) in zip(runs, results):
        assert run.returncode == 0, err
        assert err == ""

    decks = sorted(glob.glob(str(tmp_path / "build" / "arcs" / "dc-*" / "deck.sp")))
    assert len(decks) == 2
    assert os.path.dirname(decks[0]) != os.path.dirname(decks[1])
    counts = sorted(open(deck).read().count(".subckt sky130_fd_sc_hd__") for deck in decks)
    assert counts == [1, 2]

    for name in ("nand2_1", "inv_1"):
        with open(tmp_path / "build" / "arcs" / f"{kit.full_name(name)}.json") as handle:
            assert json.load(handle)["cell"] == kit.full_name(name)
    assert not glob.glob(str(tmp_path / "build" / "arcs" / "*.tmp"))
