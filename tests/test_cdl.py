import re

import pytest

from uvoc import decks, kit, netlist
from uvoc.netlist import NetlistError, find_subckt, read_cell

HDLL = "sky130_fd_sc_hdll"
TWINS = ["a221oi_1", "mux2i_2", "xnor2_1", "nand3b_4", "o2bb2ai_1", "inv_1", "buf_1", "nand2_1"]

# sky130_fd_sc_hdll__nand2_1 of the kit CDL, written out by hand in the form the models take
NAND2 = """\
.subckt sky130_fd_sc_hdll__nand2_1 A B VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMN0 Y A sndA VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMN1 sndA B VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends sky130_fd_sc_hdll__nand2_1
"""

INVERTER = """\
* one cell
.SUBCKT inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS inv
"""


def cdl_path():
    return kit.kit_of(HDLL).netlist


def test_nand2_mapped_lines_equal_the_hand_written_ones():
    subckt = read_cell(cdl_path(), f"{HDLL}__nand2_1")
    assert subckt.text == NAND2
    assert subckt.pins == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    first = subckt.devices[2]
    assert (first.name, first.drain, first.gate, first.source, first.bulk, first.kind) == (
        "XMN0", "Y", "A", "sndA", "VNB", "n")
    assert first.params == (("m", "1"), ("w", "0.65"), ("l", "0.15"), ("mult", "1"), ("sa", "0.265"),
                            ("sb", "0.265"), ("sd", "0.28"))


def test_reading_is_the_same_every_time():
    assert read_cell(cdl_path(), f"{HDLL}__xnor2_1").text == read_cell(cdl_path(), f"{HDLL}__xnor2_1").text


def test_continuations_comments_and_upper_case():
    subckt = find_subckt(INVERTER, "inv", cdl=True)
    assert subckt.text.splitlines() == [
        ".subckt inv A VGND VNB VPB VPWR Y",
        "XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
        "XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28",
        ".ends inv"]
    assert [(d.line, d.kind) for d in subckt.devices] == [(4, "n"), (6, "p")]


def test_every_twin_maps():
    for name in TWINS:
        subckt = read_cell(cdl_path(), f"{HDLL}__{name}")
        assert subckt.devices
        assert {d.model for d in subckt.devices} <= set(netlist.CDL_MODELS.values())


def test_the_kit_cdl_uses_only_known_models():
    with open(cdl_path()) as handle:
        text = handle.read()
    used = {line.split()[5] for line in text.splitlines() if re.match(r"M\S+\s", line)}
    assert used == set(netlist.CDL_MODELS)


def cdl(line):
    return f".SUBCKT c A Y\n*.PININFO A:I Y:O\n{line}\n+ sb=0.265 sd=0.28\n.ENDS c\n"


@pytest.mark.parametrize("line, reason", [
    ("MM0 Y A VGND VNB nfet_01v8_lvt m=1 w=0.65 l=0.15 sa=0.265", r"unknown model nfet_01v8_lvt"),
    ("MM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", r"unknown model sky130_fd_pr__nfet_01v8"),
    ("MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nf=2 sa=0.265", r"unknown parameter nf"),
    ("MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 ad=0.1 sa=0.265", r"unknown parameter ad"),
    ("MM0 Y A VGND nfet_01v8 w=0.65 l=0.15 sa=0.265", r"expected drain gate source bulk model, got 4 fields"),
    ("MM0 Y A VGND VNB nfet_01v8 w=0.65 w=0.42 l=0.15 sa=0.265", r"w given twice"),
    ("MM0 Y A VGND VNB nfet_01v8 w=wide l=0.15 sa=0.265", r"bad parameter 'w=wide'"),
    ("MM0 Y A VGND VNB nfet_01v8 w= l=0.15 sa=0.265", r"bad parameter 'w='"),
    ("MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0 sa=0.265", r"l is not positive"),
    ("MM0 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15 sa=0.265", r"m is not positive"),
    ("MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 sa=-0.1", r"sa is negative"),
    ("MM0 Y A VGND VNB nfet_01v8 l=0.15 sa=0.265", r"no w"),
    ("R0 A Y sky130_fd_pr__res_generic_po w=0.48 l=0.045", r"only transistors are read"),
], ids=["model", "long-model", "parameter", "area-parameter", "too-few-nodes", "twice", "value", "no-value",
        "zero-length", "zero-multiplicity", "negative", "no-width", "resistor"])
def test_refused_with_its_line(line, reason):
    quoted = re.escape(f"{line} sb=0.265 sd=0.28")
    with pytest.raises(NetlistError, match=rf"^line 3: {line.split()[0]}: {reason}.*: {quoted}$"):
        find_subckt(cdl(line), "c", cdl=True)


def test_continuation_with_nothing_before_it():
    with pytest.raises(NetlistError, match="line 1: continuation with no line before it"):
        find_subckt("+ sb=0.265\n.SUBCKT c A Y\n.ENDS c\n", "c", cdl=True)


def test_refusal_names_the_file(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text(cdl("MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nf=2"))
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}: line 3: MM0: unknown parameter nf"):
        read_cell(str(path), "c")


def test_spice_reading_is_unchanged_by_the_cdl_reader():
    text = ".subckt c A Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=1\n.ends\n"
    subckt = find_subckt(text, "c")
    assert subckt.text == text
    assert subckt.devices[0].params == (("w", "650000u"), ("l", "150000u"), ("nf", "1"))


def test_mapped_devices_are_the_size_the_cdl_gives(tmp_path):
    # the models scale instance sizes by 1u: the hd form's w=650000u and the CDL's w=0.65 are both 0.65 um
    subckt = read_cell(cdl_path(), f"{HDLL}__inv_1")
    nfet, pfet = subckt.devices

    def line(name, nodes, device, multiplicity=None):
        params = [f"{k}={multiplicity if k == 'm' and multiplicity else v}" for k, v in device.params]
        return " ".join([name, nodes, device.model] + params)

    hand = "sa=0.265 sb=0.265 sd=0.28"
    instance = "@m.xmapped_n.msky130_fd_pr__nfet_01v8"
    deck = "\n".join([
        "* mapped hdll devices against the same devices in the hd form",
        *decks.model_lines("tt", [subckt]),
        ".temp 25",
        "vdd vdd 0 1.8", "vg g 0 1.8",
        "vmn dmn 0 1.8", "vhn dhn 0 1.8", "vfn dfn 0 1.8", "vpn dpn 0 1.8", "vmp dmp 0 0", "vhp dhp 0 0",
        line("xmapped_n", "dmn g 0 0", nfet),
        f"xhand_n dhn g 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u {hand}",
        line("xfour_n", "dfn g 0 0", nfet, 4),
        "xplain_n dpn g 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        line("xmapped_p", "dmp 0 vdd vdd", pfet),
        f"xhand_p dhp 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=180000u {hand}",
        ".control", "op",
        "let mapped_n = i(vmn)", "let hand_n = i(vhn)", "let four_n = i(vfn)", "let plain_n = i(vpn)",
        "let mapped_p = i(vmp)", "let hand_p = i(vhp)",
        *[f"let size_{k} = {instance}[{k}]" for k in ("w", "l", "sa", "sb", "sd")],
        "print mapped_n hand_n four_n plain_n mapped_p hand_p size_w size_l size_sa size_sb size_sd",
        ".endc", ".end", ""])
    values = decks.run(str(tmp_path), deck)
    assert (values["size_w"], values["size_l"]) == pytest.approx((0.65e-6, 0.15e-6), rel=1e-9)
    assert [values[f"size_{k}"] for k in ("sa", "sb", "sd")] == pytest.approx([0.265e-6, 0.265e-6, 0.28e-6])
    assert values["mapped_n"] == pytest.approx(values["hand_n"], rel=1e-9)
    assert values["mapped_p"] == pytest.approx(values["hand_p"], rel=1e-9)
    assert values["mapped_p"] != pytest.approx(0)
    assert values["four_n"] == pytest.approx(4 * values["mapped_n"], rel=1e-4)

    # without sa, sb and sd the same device draws another current
    assert abs(values["plain_n"] / values["mapped_n"] - 1) > 0.02
