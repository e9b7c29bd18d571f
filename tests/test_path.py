import glob
import os
import re
from types import SimpleNamespace

import pytest

from uvoc import cli, kit
from uvoc.liberty import read
from uvoc.sta import path, runner
from uvoc.sta.verilog import read_verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
PATH6 = os.path.join(CASES, "path6.v")
FANOUT = os.path.join(CASES, "paths", "fanout.v")
FALSE = os.path.join(CASES, "paths", "false_path.v")
SAMPLE = os.path.join(ROOT, "liberty", "sky130_fd_sc_hd__nand3b_4__tt_025C_1v80.lib")
BUFFER = os.path.join(CASES, "paths", "buffer.v")
BUFFER_LIBRARY = {corner: os.path.join(ROOT, "liberty", f"sky130_fd_sc_hd__buf_1__{corner}.lib")
                  for corner in ("ss_n40C_1v60", "ff_n40C_1v95")}
CORNER = kit.parse_corner("tt_025C_1v80")

# UVOC_PATH_LIB points the built tests at another set of split libraries while build/lib is not written
LIBERTY = os.environ.get("UVOC_PATH_LIB", os.path.join(ROOT, "build", "lib", "tt_025C_1v80", "*.lib"))
needs_liberty = pytest.mark.built


def edited(tmp_path, source, *changes):
    with open(source) as handle:
        text = handle.read()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new, 1)
    target = tmp_path / "edited.v"
    target.write_text(text)
    return str(target)


def netlist_of(tmp_path, source, kit_views):
    design = read_verilog(source, str(tmp_path / "yosys"))
    views = {view.name: view for view in kit_views.values()}
    return path.connect(design, {cell: views[cell] for cell in {i.cell for i in design.instances}})


def chain(netlist, launch, edge, hops):
    """A Path through (instance, pin, output) hops, with OpenSTA's points left out."""
    instances = {i.name: i for i in netlist.design.instances}
    points = [path.Point(launch, edge, 0.0, 50e-12)]
    for name, pin, output in hops:
        points += [path.Point(f"{name}/{pin}", edge, 0.0, 50e-12), path.Point(f"{name}/{output}", edge, 0.0, 50e-12)]
    end = instances[hops[-1][0]].pins[hops[-1][2]]
    return path.path_of(netlist, points + [path.Point(end, edge, 0.0, 50e-12)])


@pytest.mark.parametrize("sta, spice, passed", [
    (1.1001, 1.0, False),
    (0.8999, 1.0, False),
    (1.0999, 1.0, True),
    (0.9001, 1.0, True),
    (110.01e-12, 100e-12, False),
    (89.99e-12, 100e-12, False),
    (109.99e-12, 100e-12, True),
    (90.01e-12, 100e-12, True),
])
def test_compare_at_ten_percent(sta, spice, passed):
    error, ok = path.report.compare(sta, spice, path.TOLERANCE)
    assert ok is passed
    assert error == pytest.approx((sta - spice) / spice)


# the design's logic and sensitisation

def test_path_with_no_vector_is_false(tmp_path, kit_views):
    netlist = netlist_of(tmp_path, FALSE, kit_views)
    timed = chain(netlist, "in", "rise", [("u1", "B", "Y"), ("u2", "B", "Y")])
    assert path.sensitise(netlist, timed) is None
    through_a_n = chain(netlist, "s", "rise", [("u2", "A_N", "Y")])
    vector, conditions, edges, forced, before, after = path.sensitise(netlist, through_a_n)
    assert vector == {"in": 0} and edges == ["rise"] and forced == {}


def test_path6_needs_no_vector(tmp_path, kit_views):
    netlist = netlist_of(tmp_path, PATH6, kit_views)
    hops = [("u1", "A1", "Y"), ("u2", "A0", "Y"), ("u3", "A", "Y"), ("u4", "B", "Y"), ("u5", "B1", "Y"),
            ("u6", "A", "SUM")]
    vector, conditions, edges, forced, _, _ = path.sensitise(netlist, chain(netlist, "in", "rise", hops))
    assert vector == {} and forced == {}
    assert edges == ["fall", "rise", "fall", "rise", "fall", "rise"]
    assert [c.when() for c in conditions][:2] == ["A2&B1&!B2&!C1", "A1&!S"]


@pytest.mark.parametrize("slow, chosen", [(1, 1), (0, 0)])
def test_vector_of_the_slowest_groups(tmp_path, kit_views, slow, chosen):
    source = edited(tmp_path, PATH6, "(in, out);\n  input in;", "(in, x, out);\n  input in, x;", ".B1(1'b1)", ".B1(x)")
    netlist = netlist_of(tmp_path, source, kit_views)
    hops = [("u1", "A1", "Y"), ("u2", "A0", "Y"), ("u3", "A", "Y"), ("u4", "B", "Y"), ("u5", "B1", "Y"),
            ("u6", "A", "SUM")]
    timed = chain(netlist, "in", "rise", hops)

    def delay(stage, condition, edge):
        if stage.instance.name != "u1":
            return 0.0
        return 2.0 if condition.side["B1"] == slow else 1.0

    vector, conditions, _, _, _, _ = path.sensitise(netlist, timed, delay)
    assert vector == {"x": chosen}
    assert conditions[0].side["B1"] == chosen


def test_side_pin_on_an_earlier_net_of_the_path_is_forced(tmp_path, kit_views):
    source = edited(tmp_path, PATH6, ".A_N(1'b0), .B(n3)", ".A_N(n2), .B(n3)")
    netlist = netlist_of(tmp_path, source, kit_views)
    hops = [("u1", "A1", "Y"), ("u2", "A0", "Y"), ("u3", "A", "Y"), ("u4", "B", "Y"), ("u5", "B1", "Y"),
            ("u6", "A", "SUM")]
    assert path.sensitise(netlist, chain(netlist, "in", "rise", hops)) is None
    _, conditions, _, forced, _, _ = path.sensitise(netlist, chain(netlist, "in", "fall", hops))
    assert forced == {"u4/A_N": 0}
    assert conditions[3].side == {"A_N": 0, "C": 1}


def test_too_many_inputs_to_enumerate(tmp_path, kit_views):
    count = path.MAX_INPUTS + 1
    ports = ", ".join(f"p{i}" for i in range(count))
    lines = [f"module wide (in, {ports}, out);", f"  input in, {ports};", "  output out;",
             "  wire " + ", ".join(f"n{i}" for i in range(count)) + ";"]
    previous = "in"
    for i in range(count):
        net = "out" if i == count - 1 else f"n{i}"
        lines.append(f"  sky130_fd_sc_hd__nand3b_4 u{i} (.A_N(1'b0), .B({previous}), .C(p{i}), .Y({net}));")
        previous = net
    source = tmp_path / "wide.v"
    source.write_text("\n".join(lines + ["endmodule", ""]))
    netlist = netlist_of(tmp_path, str(source), kit_views)
    timed = chain(netlist, "in", "rise", [(f"u{i}", "B", "Y") for i in range(count)])
    with pytest.raises(path.PathError, match=rf"{count} inputs decide its side inputs, at most {path.MAX_INPUTS}"):
        path.sensitise(netlist, timed)


@pytest.mark.parametrize("changes", [
    (".Y(n1));\n  sky130_fd_sc_hd__nand3b_4 u2", ".Y(n1));\n  sky130_fd_sc_hd__nand3b_4 u9 (.A_N(1'b0), .B(in), "
     ".C(1'b1), .Y(n1));\n  sky130_fd_sc_hd__nand3b_4 u2", "net n1 is driven twice: by u1.Y and by u9.Y"),
    (".C(s), .Y(n1)", ".C(s), .Y(in)", "net in is driven twice: by the input port and by u1.Y"),
    ("wire n1;", "wire n1, n2;", ".C(1'b1), .Y(out)", ".C(1'b1), .Y(n2)", "output out is driven by no cell"),
    (".B(in), .C(s)", ".B(out), .C(s)", "combinational loop through u1, u2"),
])
def test_refused_design(tmp_path, kit_views, changes):
    with pytest.raises(path.PathError, match=re.escape(changes[-1])):
        netlist_of(tmp_path, edited(tmp_path, FALSE, *changes[:-1]), kit_views)


@pytest.mark.parametrize("old, new, message", [
    (".A_N(s), .B(n1), .C(1'b1), .Y(out)", ".A_N(s), .B(in), .C(1'b1), .Y(n1)",
     "net n1 is driven twice: by u1.Y and by u2.Y"),
    ("sky130_fd_sc_hd__nand3b_4 u2", "sky130_fd_sc_hd__nosuch_1 u2", "sky130_fd_sc_hd__nosuch_1: unknown cell"),
    (".C(s), .Y(n1)", ".C(s), Y(n1)", "edited.v:7: ERROR"),
])
def test_design_refused_by_the_command(tmp_path, monkeypatch, capsys, old, new, message):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", edited(tmp_path, FALSE, old, new), "--lib", SAMPLE]) == 2
    assert message in capsys.readouterr().err


def test_missing_library_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", PATH6, "--lib", SAMPLE]) == 2
    assert re.search(r"sky130_fd_sc_hd__\w+: in none of the Liberty files", capsys.readouterr().err)
    assert cli.main(["path", "--design", FALSE, "--lib", str(tmp_path / "nothing" / "*.lib")]) == 2
    assert "no Liberty file matches" in capsys.readouterr().err


# OpenSTA's output

def test_paths_are_read_from_openstas_lines():
    text = ("cond u1 (A1_N*!A2_N)*!B2\ncond u2 \npath rise\npoint in ^ 0.0 5e-11\n"
            "point u1/B ^ 0.0 5e-11\npoint u1/Y v 7.2e-11 5.6e-11\n")
    (entry,) = path.read_paths(text, "case.log")
    assert entry["launch"] == "rise"
    assert [(p.pin, p.edge, p.arrival) for p in entry["points"]][2] == ("u1/Y", "fall", 7.2e-11)
    assert entry["conds"] == {"u1": ["(A1_N*!A2_N)*!B2"], "u2": [""]}


@pytest.mark.parametrize("line", ["point in ^ 0.0", "point in x 0.0 5e-11", "point in ^ zero 5e-11"])
def test_garbled_openstas_line_fails(line):
    with pytest.raises(path.PathError, match="unread OpenSTA line"):
        path.read_paths("path rise\n" + line + "\n", "worst.log")


def test_path_that_steps_through_a_port_is_refused(tmp_path, kit_views):
    netlist = netlist_of(tmp_path, FANOUT, kit_views)
    points = [path.Point(name, "rise", 0.0, 5e-11) for name in ("in", "u1/B", "out1", "u2/Y", "out1")]
    with pytest.raises(path.PathError, match="OpenSTA path steps from u1/B to out1"):
        path.path_of(netlist, points + [path.Point("out1", "rise", 0.0, 5e-11)])


def test_group_that_openstas_takes_must_be_the_vectors(tmp_path, kit_views):
    netlist = netlist_of(tmp_path, PATH6, kit_views)
    timed = chain(netlist, "in", "rise", [("u1", "A1", "Y"), ("u2", "A0", "Y"), ("u3", "A", "Y"), ("u4", "B", "Y"),
                                          ("u5", "B1", "Y"), ("u6", "A", "SUM")])
    _, conditions, _, _, _, _ = path.sensitise(netlist, timed)
    for stage, condition in zip(timed.stages, conditions):
        stage.condition = condition
    conds = {"u1": ["((A2*B1)*!B2)*!C1"], "u2": ["A1*!S"], "u3": ["!B"], "u4": [""], "u5": ["(!A1_N*A2_N)*!B2"],
             "u6": ["!B*CIN"]}
    path.check_groups(timed, conds)
    with pytest.raises(path.PathError, match="u2: OpenSTA takes the groups"):
        path.check_groups(timed, dict(conds, u2=["A1*!S", "!A1*!S"]))
    with pytest.raises(path.PathError, match="u6: OpenSTA takes the groups"):
        path.check_groups(timed, dict(conds, u6=["B*!CIN"]))


@pytest.mark.parametrize("values, message", [
    ({"first_0": 1e-10, "last_0": 1e-10, "first_1": 2e-10, "last_1": 3e-10}, "n2 crosses its threshold more than once"),
    ({"first_0": 1e-10, "last_0": 0.9e-10, "first_1": 2e-10, "last_1": 2e-10}, "n1 crosses its threshold more than once"),
    ({"first_0": 1e-10, "last_0": 1e-10, "first_1": 2e-10}, "no crossing of n2"),
])
def test_path_net_that_crosses_twice_fails(values, message):
    with pytest.raises(path.PathError, match=message):
        path.check_crossings(values, ["n1", "n2"], "run")
    path.check_crossings({"first_0": 1e-10, "last_0": 1e-10, "first_1": 2e-10, "last_1": 2e-10}, ["n1", "n2"], "run")


def test_openstas_end_by_a_signal_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text("#!/bin/sh\necho 'path rise'\nkill -KILL $$\n")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", FANOUT, "--lib", SAMPLE]) == 2
    assert "OpenSTA ended by signal 9" in capsys.readouterr().err


def test_slew_off_the_driver_waveform_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", FANOUT, "--lib", SAMPLE, "--slew", "50"]) == 2
    assert re.search(r"input slew 50 ps is not a row of the driver waveform of .*nand3b_4/B \(10, 23\.0506, 53\.1329",
                     capsys.readouterr().err)


# default input slew

@pytest.mark.parametrize("design, library, corner, slew", [
    (BUFFER, BUFFER_LIBRARY["ss_n40C_1v60"], "ss_n40C_1v60", 79.3701e-12),
    (BUFFER, BUFFER_LIBRARY["ff_n40C_1v95"], "ff_n40C_1v95", 53.1329e-12),
    (FANOUT, SAMPLE, "tt_025C_1v80", 53.1329e-12),
])
def test_default_slew_is_the_third_row_at_the_corner(tmp_path, design, library, corner, slew):
    _, _, netlist, libraries = path.load_design(design, library, kit.parse_corner(corner), str(tmp_path))
    assert path.default_slew(netlist, libraries) == pytest.approx(slew, rel=1e-12)


def test_path_at_ss_takes_the_corners_slew(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    report = tmp_path / "paths.md"
    code = cli.main(["path", "--design", BUFFER, "--lib", BUFFER_LIBRARY["ss_n40C_1v60"], "--corner", "ss_n40C_1v60",
                     "--worst", "1", "--report", str(report)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "buffer: input slew 79.3701 ps, row 3 of the driver waveforms at ss_n40C_1v60" in out
    text = report.read_text()
    assert "| buffer | rise | 79.3701 |" in text and "--slew" not in text


def test_slew_off_the_corners_rows_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", BUFFER, "--lib", BUFFER_LIBRARY["ss_n40C_1v60"], "--corner", "ss_n40C_1v60",
                     "--slew", "53.1329"]) == 2
    assert ("input slew 53.1329 ps is not a row of the driver waveform of sky130_fd_sc_hd__buf_1/A "
            "(10, 28.1727, 79.3701, 223.607") in capsys.readouterr().err


def waveform_group(text, name):
    start = text.index(f'driver_waveform_name : "{name}"')
    start = text.rindex("normalized_driver_waveform", 0, start)
    return start, text.index("}", start) + 1


def edited_waveform(text, name, change):
    start, end = waveform_group(text, name)
    return text[:start] + change(text[start:end]) + text[end:]


def two_rows(group):
    head, values = group.split("values(")
    rows = re.findall(r'"[^"]*"', values)
    head = re.sub(r'index_1\("([^,]+), ([^,]+),[^"]*"\)', r'index_1("\1, \2")', head)
    return f"{head}values({rows[0]}, {rows[1]});\n    }}"


@pytest.mark.parametrize("change, message", [
    (lambda group: "", "0 normalized_driver_waveform groups 'buf_1_A_fall'"),
    (lambda group: group.replace("0.0793701", "0.0793x01", 1), "index or values missing or not numbers"),
    (lambda group: group.replace("0.009406006", "0.00940b006", 1), "index or values missing or not numbers"),
    (lambda group: group.replace('"0, 0.003762403', '"0.003762403', 1), "9 rows for 9 slews and 15 voltages"),
    (two_rows, "the driver waveform of sky130_fd_sc_hd__buf_1/A fall has 2 rows, the default input slew is row 3"),
    (lambda group: group.replace("0.0793701", "0.0793701873", 1), "row 3 of the driver waveforms that the input "
     "ports drive is not one slew (sky130_fd_sc_hd__buf_1/A rise 79.3701 ps, sky130_fd_sc_hd__buf_1/A fall "
     "79.3702 ps"),
])
def test_garbled_waveform_is_refused(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.chdir(tmp_path)
    with open(BUFFER_LIBRARY["ss_n40C_1v60"]) as handle:
        text = handle.read()
    library = tmp_path / "buf_1.lib"
    library.write_text(edited_waveform(text, "buf_1_A_fall", change))
    assert cli.main(["path", "--design", BUFFER, "--lib", str(library), "--corner", "ss_n40C_1v60"]) == 2
    assert message in capsys.readouterr().err


def test_third_rows_within_a_millionth_are_one_slew(tmp_path):
    with open(BUFFER_LIBRARY["ss_n40C_1v60"]) as handle:
        text = handle.read()
    library = tmp_path / "buf_1.lib"
    library.write_text(edited_waveform(text, "buf_1_A_fall", lambda group: group.replace("0.0793701", "0.0793701714", 1)))
    _, _, netlist, libraries = path.load_design(BUFFER, str(library), kit.parse_corner("ss_n40C_1v60"), str(tmp_path))
    assert path.default_slew(netlist, libraries) == pytest.approx(79.3701e-12, rel=1e-12)


@pytest.mark.parametrize("name, rise, fall", [("buf_1_A_rise", "79.3702", "79.3701"),
                                               ("buf_1_A_fall", "79.3701", "79.3702")])
def test_third_rows_that_differ_are_refused_in_either_order(tmp_path, name, rise, fall):
    with open(BUFFER_LIBRARY["ss_n40C_1v60"]) as handle:
        text = handle.read()
    library = tmp_path / "buf_1.lib"
    library.write_text(edited_waveform(text, name, lambda group: group.replace("0.0793701", "0.0793701873", 1)))
    _, _, netlist, libraries = path.load_design(BUFFER, str(library), kit.parse_corner("ss_n40C_1v60"), str(tmp_path))
    with pytest.raises(path.PathError, match=re.escape(f"A rise {rise} ps, sky130_fd_sc_hd__buf_1/A fall {fall} ps")):
        path.default_slew(netlist, libraries)


def test_design_whose_inputs_drive_no_cell_has_no_default_slew():
    design = SimpleNamespace(name="empty", inputs=["in"])
    netlist = path.Netlist(design, {}, {}, {}, [])
    with pytest.raises(path.PathError, match="empty: no input port drives a cell"):
        path.default_slew(netlist, {})


def test_missing_waveform_file_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["path", "--design", BUFFER, "--lib", str(tmp_path / "buf_1.lib"), "--corner", "ss_n40C_1v60"]) == 2
    assert "no Liberty file matches" in capsys.readouterr().err


# one run on the committed nand3b_4 sample

@pytest.fixture(scope="module")
def fanout_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fanout")
    results, _ = path.time_design(FANOUT, SAMPLE, worst=1, folder=str(folder))
    return results


def test_first_stage_against_the_tables(fanout_run):
    """The first stage of the rise launch, looked up by hand: bilinear in the default group's tables
    at the deck's input slew and the summed pin capacitance of both loads of n1."""
    result = next(r for r in fanout_run if r.path.edge == "rise")
    stage = result.stages[0]
    assert (stage["instance"], stage["arc"], stage["edges"]) == ("u1", "B->Y", "rise->fall")
    cell = read.Library.read(SAMPLE).cell("sky130_fd_sc_hd__nand3b_4")
    load = cell.capacitance("B", "fall") + cell.capacitance("C", "fall")
    assert stage["load"] == pytest.approx(load * 1e-12, rel=1e-9)
    timing = next(t for t in cell.pin("Y").get_groups("timing") if read.text(t["related_pin"]) == "B")
    slews, loads, delays = cell.raw_table(timing, "cell_fall")
    _, _, transitions = cell.raw_table(timing, "fall_transition")
    delay = read.bilinear(slews, loads, delays, 0.0531329, load) * 1e-9
    slew = read.bilinear(slews, loads, transitions, 0.0531329, load) * 1e-9
    assert stage["sta_delay"] == pytest.approx(delay, rel=1e-3)
    assert stage["sta_slew"] == pytest.approx(slew, rel=1e-3)
    # the other edge's table is 11% away, so the lookups above tell the edges apart
    rise = read.bilinear(slews, loads, cell.raw_table(timing, "cell_rise")[2], 0.0531329, load) * 1e-9
    assert abs(rise - delay) > 0.05 * delay
    assert stage["spice_delay"] == pytest.approx(delay, rel=0.06)
    assert stage["spice_slew"] == pytest.approx(slew, rel=0.06)


def test_fanout_run_is_within_ten_percent(fanout_run):
    assert [r.path.edge for r in fanout_run] == ["rise", "fall"]
    for result in fanout_run:
        assert result.passed, f"{result.path.label()}: {result.error * 100:+.2f}%"
        assert [f["pin"] for f in result.stages[0]["fanout"]] == ["u2/B", "u3/C"]


def test_false_path_is_reported_and_not_simulated(tmp_path):
    results, searches = path.time_design(FALSE, SAMPLE, worst=1, folder=str(tmp_path))
    false = [r for r in results if r.false]
    assert "in u1/Y u2/Y" in [r.path.label() for r in false]
    assert all(r.spice is None and r.sta is None for r in false)
    lines = path.render([path.to_json(r) for r in results], searches, "tt_025C_1v80", "uvoc path", "test")
    assert any("| false_path | in " in line and "false path" in line for line in lines)
    assert [s.note() for s in searches] == ["1 timed of 3 distinct paths examined", "1 timed of 1 distinct paths examined"]


def test_search_limit_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(path, "SEARCH", 1)
    results, searches = path.time_design(FALSE, SAMPLE, worst=1, folder=str(tmp_path))
    assert [r.false for r in results] == [True, False]
    assert [s.note() for s in searches] == ["only 0 of 1 timed: the search stopped at its limit of 1 listed paths",
                                            "1 timed of 1 distinct paths examined"]


def test_short_list_is_reported(tmp_path):
    results, searches = path.time_design(FANOUT, SAMPLE, worst=3, folder=str(tmp_path))
    assert len(results) == 4
    assert [s.note() for s in searches] == ["only 2 of 3 timed: OpenSTA lists 2, all examined"] * 2


# built libraries

@needs_liberty
def test_same_library_name_warns(tmp_path):
    files = sorted(glob.glob(LIBERTY))
    for source in files:
        os.symlink(os.path.abspath(source), tmp_path / os.path.basename(source))
    with open(files[0]) as handle:
        name = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)', handle.read(), re.M).group(1)
    (tmp_path / "zz_same_name.lib").write_text(f'library ("{name}") {{\n}}\n')
    with pytest.raises(runner.StaError, match="already exists"):
        path.time_design(PATH6, str(tmp_path / "*.lib"), folder=str(tmp_path / "run"))


@needs_liberty
def test_timed_path6(tmp_path):
    results, _ = path.time_design(PATH6, LIBERTY, worst=1, folder=str(tmp_path))
    assert [r.path.edge for r in results] == ["rise", "fall"]
    report = "; ".join(f"{r.path.edge}: {r.error * 100:+.1f}%" for r in results)
    assert all(r.passed for r in results), report
