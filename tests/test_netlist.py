import re

import pytest

from uvoc import kit, netlist
from uvoc.netlist import NetlistError, find_subckt, read_cell, spice_number

INVERTER = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_kit_inverter():
    subckt = read_cell(kit.spice_netlist(), "sky130_fd_sc_hd__inv_1")
    assert subckt.pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(d.name, d.kind) for d in subckt.devices] == [("X0", "n"), ("X1", "p")]

    nfet = subckt.devices[0]
    assert (nfet.drain, nfet.gate, nfet.source, nfet.bulk) == ("VGND", "A", "Y", "VNB")
    assert dict(nfet.params) == {"w": "650000u", "l": "150000u"}
    assert subckt.text == INVERTER


def test_continuation_comments_and_case():
    text = """\
* other cells come first
.subckt other A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8
.ends
.SUBCKT pair A VGND VPWR Y
X0 Y A VGND
* comment between a line and its continuation
+ VGND sky130_fd_pr__nfet_01v8
+ W=650000u l=150000u
M1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS
"""
    subckt = find_subckt(text, "pair")
    assert subckt.pins == ["A", "VGND", "VPWR", "Y"]
    first, second = subckt.devices
    assert (first.line, first.bulk, first.model, dict(first.params)) == (
        6, "VGND", "sky130_fd_pr__nfet_01v8", {"w": "650000u", "l": "150000u"})
    assert (second.name, second.kind, second.line) == ("M1", "p", 10)
    assert find_subckt(text, "absent") is None


@pytest.mark.parametrize("text, message", [
    (".subckt c A Y\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=1\n.ends\n", r"line 2: X0: .* got 4 fields"),
    ("* head\n\n+ w=1\n.subckt c A Y\n.ends\n", r"line 3: continuation"),
    (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n", r"line \d+"),
    (".subckt c A Y\n.subckt d B\n.ends\n", r"line 2: \.subckt inside c"),
    (".subckt c A Y\nR1 A Y 1k\n.ends\n", r"line 2: R1: only transistors"),
    (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__res_generic_po\n.ends\n", r"line 2: X0: model .* neither"),
    (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=\n.ends\n", r"line 2: X0: bad parameter"),
], ids=["short-device", "orphan-continuation", "no-ends", "nested", "resistor", "model", "parameter"])
def test_garbled(text, message):
    with pytest.raises(NetlistError, match=message):
        find_subckt(text, "c")


def test_cell_not_in_file(tmp_path):
    path = tmp_path / "one.sp"
    path.write_text(INVERTER)
    with pytest.raises(NetlistError, match="buf_1: no such subcircuit"):
        read_cell(str(path), "sky130_fd_sc_hd__buf_1")


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("0.15", 0.15), ("2.5n", 2.5e-9), ("1meg", 1e6), ("10fF", 1e-14)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_text():
    with pytest.raises(ValueError):
        spice_number("w")


def test_subckt_names_in_order():
    text = "* two cells\n.SUBCKT first A\n+ Y\nM1 Y A 0 0 nfet\n.ends\n.subckt second B Y\n.ends\n"
    assert netlist.subckt_names(text) == ["first", "second"]
    assert netlist.subckt_names("* none\nR1 a b 1\n") == []
    with pytest.raises(netlist.NetlistError, match="continuation with no line before it"):
        netlist.subckt_names("+ .subckt orphan A\n")


def extracted(*lines):
    return ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" + "\n".join(lines) + "\n.ends\n"


def test_resistor_read_into_its_nets_and_size():
    subckt = find_subckt(extracted("C0 A Y 0.1f", "R0A m5_250_389# Y sky130_fd_pr__res_generic_m5 W=3.02 l=2.5m",
                                   "R1 Y A sky130_fd_pr__res_generic_m1 l=0.4 w=1.5e-1"), "c", extracted=True)
    assert [d.name for d in subckt.devices] == ["X0"]
    assert subckt.parasitics == 1
    first, second = subckt.resistors
    assert (first.name, first.first, first.second, first.model, first.line) == (
        "R0A", "m5_250_389#", "Y", "sky130_fd_pr__res_generic_m5", 4)
    assert (first.width, first.length) == pytest.approx((3.02, 0.0025))
    assert (second.first, second.second, second.width, second.length) == ("Y", "A", pytest.approx(0.15), 0.4)


def test_resistor_refused_in_a_cell_netlist():
    line = "R0 A Y sky130_fd_pr__res_generic_m5 w=1 l=1"
    with pytest.raises(NetlistError, match=rf"line 3: R0: only transistors are read: {line}$"):
        find_subckt(extracted(line), "c")


@pytest.mark.parametrize("line, reason", [
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=-7598.44238k l=1.2", "w is not positive"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=1 l=0", "l is not positive"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=1", "no l"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 l=1", "no w"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=0.48 w=0.045", "w given twice"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=wide l=1", "bad parameter 'w=wide'"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=1 l=1 =2", "bad parameter '=2'"),
    ("R0 A Y sky130_fd_pr__res_generic_m5 w=1 l=", "bad parameter 'l='"),
    ("R0 A sky130_fd_pr__res_generic_m5 w=1 l=1", "expected two nets and a model, got 2 fields"),
    ("R0 A Y VGND sky130_fd_pr__res_generic_m5 w=1 l=1", "expected two nets and a model, got 4 fields"),
    ("R0 A Y sky130_fd_pr__nfet_01v8 w=1 l=1", "model sky130_fd_pr__nfet_01v8 is not a resistor"),
], ids=["negative-width", "zero-length", "no-length", "no-width", "width-twice", "bad-value", "no-key",
        "no-value", "one-net", "three-nets", "not-a-resistor"])
def test_garbled_resistor_refused_with_its_line(line, reason):
    with pytest.raises(NetlistError, match=rf"line 3: R0: {reason}: {re.escape(line)}$"):
        find_subckt(extracted(line), "c", extracted=True)


@pytest.mark.parametrize("line", [
    "R0 A Y 1k",
    "D0 VGND A sky130_fd_pr__diode_pw2nd_05v5 area=0.4",
    "L0 A Y 1n",
    "V0 A Y 0",
], ids=["value-resistor", "diode", "inductor", "source"])
def test_unknown_device_refused_with_its_line(line):
    with pytest.raises(NetlistError, match=rf"line 3: {line.split()[0]}: only transistors are read, with capacitors, "
                                           rf"resistors of a model and kit devices in an extracted netlist: "
                                           rf"{re.escape(line)}$"):
        find_subckt(extracted(line), "c", extracted=True)
