import json
import os
from collections import Counter
from types import SimpleNamespace

import pytest

from uvoc import kit, netlist
from uvoc.char import plan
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

    pins, transistors, resistors, capacitors, femtofarads = magic.count(extracted)
    assert (pins, transistors, resistors) == (len(expected["pins"]), expected["transistors"], 0)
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


def sizes(devices, convert):
    return Counter((d.model, round(convert(dict(d.params)["w"]), 6), round(convert(dict(d.params)["l"]), 6))
                   for d in devices)


def test_sizes_match_kit(extracted):
    # the kit writes 650000u where magic writes 0.65: both are microns under the models' scale option
    kit_cell = netlist.read_cell(kit.spice_netlist(), CELL)
    assert sizes(subckt(extracted).devices, float) == sizes(kit_cell.devices, netlist.spice_number)


# probe cells: a met5 pad with a res_generic_m5 marker

PROBE = "sky130_fd_sc_hd__probe_p_8"
PROBEC = "sky130_fd_sc_hd__probec_p_8"


def test_probe_p_8_extracted(tmp_path, monkeypatch):
    first = magic.extract_cell(PROBE, str(tmp_path / "w0"), output=str(tmp_path / "first"))
    found = subckt(first, PROBE)
    kit_cell = netlist.read_cell(kit.spice_netlist(), PROBE)
    assert found.pins == kit_cell.pins
    assert sizes(found.devices, float) == sizes(kit_cell.devices, netlist.spice_number)

    # both halves of the tee run from the resistor's body to X, which holds both of its ends
    assert [(r.name, r.first, r.second, r.model, r.width, r.length) for r in found.resistors] == [
        ("R0A", "m5_250_389#", "X", "sky130_fd_pr__res_generic_m5", 3.02, 0.0025),
        ("R0B", "m5_250_389#", "X", "sky130_fd_pr__res_generic_m5", 3.02, 0.0025)]
    assert magic.count(first)[:3] == (6, 22, 2)

    second = magic.extract_cell(PROBE, str(tmp_path / "w1"), output=str(tmp_path / "second"))
    with open(first) as one, open(second) as other:
        assert one.read() == other.read()

    # the reader of uvoc char takes the resistors and keeps the kit's arcs
    monkeypatch.setattr(plan, "EXTRACTED", str(tmp_path / "first"))
    plain, extracted = plan.load_view(PROBE), plan.load_view(PROBE, None, "extracted")
    assert len(extracted.subckt.resistors) == 2 and "\nR0A m5_250_389# X " in extracted.subckt.text
    arcs = [(a.related, a.output) for a in extracted.arcs]
    assert arcs == [(a.related, a.output) for a in plain.arcs] == [("A", "X")]


def test_probec_p_8_refused_with_its_resistor(tmp_path):
    with pytest.raises(ExtractError, match=rf"{PROBEC}: .*: R\d[AB] m5_872_\S+ (VPWR|VGND) "
                                           r"sky130_fd_pr__res_generic_m5 w=\S+ l=0\.6$"):
        magic.extract_cell(PROBEC, str(tmp_path / "w0"), output=str(tmp_path))


# magic writes the width of two bent met5 resistors of this cell as a new value on every run
@pytest.mark.xfail(strict=True, raises=ExtractError,
                   reason="listed miss extract:sky130_fd_sc_hd__probec_p_8 in signoff/pending")
def test_probec_p_8_extracted(tmp_path):
    path = magic.extract_cell(PROBEC, str(tmp_path / "w0"), output=str(tmp_path))
    kit_cell = netlist.read_cell(kit.spice_netlist(), PROBEC)
    assert subckt(path, PROBEC).pins == kit_cell.pins


RESISTOR = "R0A m5_1# Y sky130_fd_pr__res_generic_m5 w={w} l={l}"


def checked(width, length, box=(2.0, 1.0)):
    text = "\n".join([magic.HEADER, ".subckt c A Y",
                      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                      RESISTOR.format(w=width, l=length), ".ends"]) + "\n"
    return magic._check("c", text, box)


def test_resistor_within_the_layout():
    assert [r.width * r.length for r in checked(2.0, 1.0).resistors] == [2.0]
    assert checked(1.0, 2.0, box=(1.0, 2.0)).resistors[0].length == 2.0


@pytest.mark.parametrize("width, length, box", [(2.0001, 1.0, (2.0, 1.0)), (1.0, 2.0001, (1.0, 2.0)),
                                                ("7985.45947k", 1.2, (7.935, 5.06))])
def test_resistor_larger_than_the_layout_refused(width, length, box):
    line = RESISTOR.format(w=width, l=length)
    with pytest.raises(ExtractError, match=rf"c: resistor R0A of .* does not fit in the layout of .*: {line}$"):
        checked(width, length, box)


@pytest.mark.parametrize("log", [
    "Loading script\nuvoc extract: script done\n",
    "uvoc extract: box -0.19 -0.24 1.57\n",
    "uvoc extract: box -0.19 -0.24 1.57 high\n",
    "uvoc extract: box 1.57 -0.24 -0.19 2.96\n",
    "uvoc extract: box -0.19 2.96 1.57 2.96\n",
], ids=["missing", "short", "garbled", "reversed", "flat"])
def test_bad_layout_box_refused(log):
    with pytest.raises(ExtractError, match=r"c: magic printed (no|an empty) layout box"):
        magic._box("c", log, "c.log")


def test_layout_box_read():
    assert magic._box("c", "x\nuvoc extract: box -0.19 -0.24 1.57 2.96\n", "c.log") == pytest.approx((1.76, 3.2))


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
