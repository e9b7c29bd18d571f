import os
import stat

import pytest

from uvoc.sta import verilog

CASES = os.path.join(os.path.dirname(__file__), "cases")
PATH6 = os.path.join(CASES, "path6.v")
BASE = os.path.join(CASES, "path_base.v")
PREFIX = "sky130_fd_sc_hd__"


def edited(tmp_path, *changes):
    with open(PATH6) as handle:
        text = handle.read()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new, 1)
    copy = tmp_path / "edited.v"
    copy.write_text(text)
    return str(copy)


def read(tmp_path, source):
    return verilog.read_verilog(source, str(tmp_path / "yosys"))


def test_read_path6(tmp_path):
    design = read(tmp_path, PATH6)
    assert (design.name, design.ports, design.inputs, design.outputs) == ("path6", ["in", "out"], ["in"], ["out"])
    assert design.wires == ["n1", "n2", "n3", "n4", "n5", "carry"]
    assert [(i.name, i.cell[len(PREFIX):], i.line) for i in design.instances] == [
        ("u1", "a221oi_1", 7), ("u2", "mux2i_2", 8), ("u3", "xnor2_1", 9),
        ("u4", "nand3b_4", 10), ("u5", "o2bb2ai_1", 11), ("u6", "fa_1", 12)]
    assert design.instances[0].pins == {"A1": "in", "A2": 1, "B1": 1, "B2": 0, "C1": 0, "Y": "n1"}
    assert design.instances[-1].pins == {"A": "n5", "B": 0, "CIN": 1, "COUT": "carry", "SUM": "out"}
    assert os.path.isfile(tmp_path / "yosys" / "design.json")
    assert os.path.isfile(tmp_path / "yosys" / "yosys.log")


def test_read_path_base(tmp_path):
    design = read(tmp_path, BASE)
    assert design.instances[0].pins == {"A1": "in", "A2": 1, "B1": 0, "B2": 0, "C1": 0, "Y": "n1"}
    assert [i.line for i in design.instances] == [6, 7, 8, 9, 10, 11]


def test_instances_keep_file_order(tmp_path):
    design = read(tmp_path, edited(tmp_path, "sky130_fd_sc_hd__a221oi_1 u1", "sky130_fd_sc_hd__a221oi_1 z1"))
    assert [i.name for i in design.instances] == ["z1", "u2", "u3", "u4", "u5", "u6"]


def test_escaped_names_lose_their_backslash(tmp_path):
    source = edited(tmp_path, "fa_1 u6 (", r"fa_1 \u6[0] (")
    assert read(tmp_path, source).instances[-1].name == "u6[0]"


# adder4, mux4 and compare4 are behavioural, so they only show that rtl is refused
@pytest.mark.parametrize("name", ["adder4.v", "mux4.v", "compare4.v"])
def test_rtl_is_refused(tmp_path, name):
    with pytest.raises(verilog.VerilogError, match=rf"{name}:\d+: \$\w+ is not a library cell"):
        read(tmp_path, os.path.join(CASES, name))


@pytest.mark.parametrize("old, new, message", [
    (".A2(1'b1), .B1(1'b1)", ".A2(1'b1) .B1(1'b1)", r"edited\.v:7: ERROR: syntax error"),
    (".B(1'b0), .Y(n3)", ".B(1'bx), .Y(n3)", r"edited\.v:9: u3\.B: constant 1'bx"),
    (".B(1'b0), .Y(n3)", ".B(1'bz), .Y(n3)", r"edited\.v:9: u3\.B: constant 1'bz"),
    (".Y(n2));", ".Y(n9));", r"edited\.v:8: net n9 is not declared"),
    (".B(1'b0), .Y(n3)", ".B({n1, carry}), .Y(n3)", r"edited\.v:9: u3\.B is bound to 2 bits"),
    ("endmodule", "endmodule\n\nmodule spare (a);\n  input a;\nendmodule", r"edited\.v: 2 modules \(path6, spare\)"),
    ("(in, out);\n  input in;\n  output out;", "(in, out, copy);\n  input in;\n  output out, copy;\n  assign copy = out;",
     r"edited\.v:\d+: ports \w+ and \w+ are joined by an assign"),
    ("carry;", "carry, tie;\n  assign tie = 1'b1;", r"edited\.v:5: net tie is tied to 1'b1 by an assign"),
    (".B(1'b0), .Y(n3)", ".B(~n1), .Y(n3)", r"edited\.v:9: \$not is not a library cell"),
    ("(.A(n2), .B(1'b0), .Y(n3))", "(n2, 1'b0, n3)", r"edited\.v:9: u3 connects its pins by position"),
    (".COUT(carry)", ".COUT()", r"edited\.v:12: u6\.COUT is left unconnected"),
    ("output out;", "inout out;", r"edited\.v:4: port out is an inout"),
])
def test_refused(tmp_path, old, new, message):
    with pytest.raises(verilog.VerilogError, match=message):
        read(tmp_path, edited(tmp_path, old, new))


def test_bus_bits_are_named_by_index(tmp_path):
    source = edited(tmp_path, "module path6 (in, out);\n  input in;", "module path6 (in, out);\n  input [2:1] in;",
                    ".A1(in)", ".A1(in[1])", ".B2(1'b0)", ".B2(in[2])")
    design = read(tmp_path, source)
    assert design.inputs == ["in[1]", "in[2]"]
    assert design.instances[0].pins["A1"] == "in[1]" and design.instances[0].pins["B2"] == "in[2]"


def test_ascending_bus_is_named_by_index(tmp_path):
    source = edited(tmp_path, "  wire n1,", "  wire [0:1] pair;\n  wire n1,", ".Y(n1)", ".Y(pair[0])",
                    ".A0(n1)", ".A0(pair[0])")
    design = read(tmp_path, source)
    assert "pair[0]" in design.wires and "pair[1]" in design.wires
    assert design.instances[1].pins["A0"] == "pair[0]"


def test_joined_nets_take_the_port_or_first_name(tmp_path):
    source = edited(tmp_path, "carry;", "carry, spare;\n  assign spare = n5;", "u6 (.A(n5)", "u6 (.A(spare)")
    design = read(tmp_path, source)
    assert "n5" in design.wires and "spare" not in design.wires
    assert design.instances[-1].pins["A"] == "n5"
    source = edited(tmp_path, "carry;", "carry, late;\n  assign out = late;", ".SUM(out)", ".SUM(late)")
    design = read(tmp_path, source)
    assert "late" not in design.wires and design.instances[-1].pins["SUM"] == "out"


def test_bus_pin_is_refused_at_the_pin(tmp_path):
    source = edited(tmp_path, "  wire n1,", "  wire [1:0] pair;\n  wire n1,", ".B(1'b0), .Y(n3)", ".B(pair), .Y(n3)")
    with pytest.raises(verilog.VerilogError, match=r"edited\.v:10: u3\.B is bound to 2 bits"):
        read(tmp_path, source)


def test_default_nettype_does_not_admit_implicit_nets(tmp_path):
    source = edited(tmp_path, "module path6", "`default_nettype wire\nmodule path6", ".Y(n2));", ".Y(n9));")
    with pytest.raises(verilog.VerilogError, match=r"edited\.v:9: net n9 is not declared"):
        read(tmp_path, source)


def test_syntax_error_is_in_the_log(tmp_path):
    with pytest.raises(verilog.VerilogError):
        read(tmp_path, edited(tmp_path, ".A2(1'b1), .B1(1'b1)", ".A2(1'b1) .B1(1'b1)"))
    assert "ERROR: syntax error" in (tmp_path / "yosys" / "yosys.log").read_text()
    assert not os.path.exists(tmp_path / "yosys" / "design.json")


def test_missing_file(tmp_path):
    with pytest.raises(verilog.VerilogError, match=r"cannot read .*missing\.v: No such file"):
        read(tmp_path, str(tmp_path / "missing.v"))


def test_no_module(tmp_path):
    source = tmp_path / "empty.v"
    source.write_text("// no module here\n")
    with pytest.raises(verilog.VerilogError, match=r"empty\.v: 0 modules, exactly one"):
        read(tmp_path, str(source))


def fake_yosys(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "yosys"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_killed_yosys_is_a_failure(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, "kill -KILL $$")
    with pytest.raises(verilog.VerilogError, match=r"path6\.v: yosys was ended by signal SIGKILL"):
        read(tmp_path, PATH6)


def test_yosys_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(verilog.VerilogError, match=r"path6\.v: yosys is not on PATH"):
        read(tmp_path, PATH6)


# yosys keeps the last of two connections to one pin without a warning; listed in signoff/pending
@pytest.mark.xfail(strict=True, reason="listed miss verilog:pin-connected-twice in signoff/pending")
def test_pin_connected_twice(tmp_path):
    with pytest.raises(verilog.VerilogError, match=r"u3\.A is connected twice"):
        read(tmp_path, edited(tmp_path, ".A(n2), .B(1'b0)", ".A(n2), .A(n1), .B(1'b0)"))
