import json
import os
from collections import Counter
from types import SimpleNamespace

import pytest

from uvoc import kit, netlist
from uvoc.extract import magic
from uvoc.extract.magic import ExtractError

CELL = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract")
    return magic.extract_cell("xnor2_1", str(root / "w0"), output=str(root))


def subckt(path, cell=CELL):
    with open(path) as handle:
        return netlist.find_subckt(handle.read(), cell, extracted=True)


def test_xnor2_against_expected(extracted, case):
    with open(case(os.path.join("extract", f"{CELL}.json"))) as handle:
        expected = json.load(handle)
    found = subckt(extracted)
    assert found.pins == expected["pins"]
    assert len(found.devices) == expected["transistors"]

    pins, transistors, capacitors, femtofarads = magic.count(extracted)
    assert (pins, transistors) == (len(expected["pins"]), expected["transistors"])
    assert capacitors > 0 and femtofarads > 0

    for device in found.devices:
        keys = {key for key, _ in device.params}
        assert {"ad", "as", "pd", "ps", "w", "l"} <= keys, device.name


def test_xnor2_file_layout(extracted):
    with open(extracted) as handle:
        lines = handle.read().splitlines()
    assert lines[0] == magic.HEADER
    assert lines[1].split()[:2] == [".subckt", CELL]
    assert lines[-1] == ".ends"
    assert not any("$" in line for line in lines)


def test_two_extractions_are_the_same_text(tmp_path):
    # the netlist's text is in every point key, so a second extraction must not reorder it
    first = magic.extract_cell(CELL, str(tmp_path / "w0"), output=str(tmp_path / "first"))
    second = magic.extract_cell(CELL, str(tmp_path / "w1"), output=str(tmp_path / "second"))
    with open(first) as one, open(second) as other:
        assert one.read() == other.read()


def test_capacitors_sorted_and_numbered():
    body = ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "C7 Y A 0.2f", "C3 B A 0.1f", "C9 A B 0.05f"]
    assert magic.canonical(body) == [body[0], "C0 A B 0.05f", "C1 A B 0.1f", "C2 A Y 0.2f"]


def test_sizes_match_kit(extracted):
    # the kit writes 650000u where magic writes 0.65: both are microns under the models' scale option
    kit_cell = netlist.read_cell(kit.spice_netlist(), CELL)

    def sizes(devices, convert):
        return Counter((d.model, round(convert(dict(d.params)["w"]), 6), round(convert(dict(d.params)["l"]), 6))
                       for d in devices)

    assert sizes(subckt(extracted).devices, float) == sizes(kit_cell.devices, netlist.spice_number)


def test_other_pins_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "kit_pins", lambda cell: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"])
    with pytest.raises(ExtractError) as error:
        magic.extract_cell(CELL, str(tmp_path / "w0"), output=str(tmp_path))
    message = str(error.value)
    assert CELL in message
    assert "A B VGND VNB VPB VPWR Y" in message and "A B VGND VNB VPB VPWR Z" in message
    assert not (tmp_path / f"{CELL}.sp").exists()


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(ExtractError, match=r"sky130_fd_sc_hd__nocell_1: no mag view at .*nocell_1\.mag"):
        magic.extract_cell("sky130_fd_sc_hd__nocell_1", str(tmp_path / "w0"), output=str(tmp_path))


def test_garbled_view_quotes_magic(tmp_path, monkeypatch):
    view = tmp_path / "sky130_fd_sc_hd__garbled_1.mag"
    view.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< garbage >>\nrect 0 0 a b\n<< end >>\n")
    monkeypatch.setattr(magic, "view_path", lambda cell: str(view))
    with pytest.raises(ExtractError, match=r'garbled_1: magic failed .*Unrecognized layer \(type\) name "garbage"'):
        magic.extract_cell("garbled_1", str(tmp_path / "w0"), output=str(tmp_path))


def test_no_transistors_refused(tmp_path):
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__fill_1: the extracted netlist holds no transistors"):
        magic.extract_cell("fill_1", str(tmp_path / "w0"), output=str(tmp_path))


def test_killed_magic_refused(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nkill -KILL $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ExtractError, match=f"{CELL}: magic was ended by SIGKILL"):
        magic.extract_cell(CELL, str(tmp_path / "w0"), output=str(tmp_path))


def test_missing_magic_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match=f"{CELL}: magic is not on PATH"):
        magic.extract_cell(CELL, str(tmp_path / "w0"), output=str(tmp_path))


def test_empty_output_refused(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n: > {CELL}.spice\necho '{magic.DONE}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ExtractError, match=f"{CELL}: magic wrote no netlist"):
        magic.extract_cell(CELL, str(tmp_path / "w0"), output=str(tmp_path))


def test_command_two_workers(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert magic.command(SimpleNamespace(cells=["xnor2_1", "sky130_fd_sc_hd__inv_1"], jobs=2)) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2
    assert out[0].startswith(f"extract {CELL}: 10 transistors, ")
    assert out[1].startswith("extract sky130_fd_sc_hd__inv_1: 2 transistors, ")

    work = tmp_path / "build" / "extract" / "work"
    assert sorted(os.listdir(work)) == ["w0", "w1"]
    logs = sorted(name for folder in ("w0", "w1") for name in os.listdir(work / folder) if name.endswith(".log"))
    assert logs == ["sky130_fd_sc_hd__inv_1.log", f"{CELL}.log"]
    for name in (CELL, "sky130_fd_sc_hd__inv_1"):
        assert subckt(tmp_path / "build" / "extract" / f"{name}.sp", name).devices


def test_command_stops_on_failure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ExtractError, match="nocell_1"):
        magic.command(SimpleNamespace(cells=["nocell_1"], jobs=1))
