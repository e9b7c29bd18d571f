import glob
import os
import re

import pytest

from uvoc import cli
from uvoc.liberty import read
from uvoc.sta import path, runner

CASES = os.path.join(os.path.dirname(__file__), "cases")
PATH6 = os.path.join(CASES, "path6.v")
BASE = os.path.join(CASES, "path_base.v")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# UVOC_PATH_LIB points the gate at another set of split libraries while build/lib is not written
LIBERTY = os.environ.get("UVOC_PATH_LIB", os.path.join(ROOT, "build", "lib", "tt_025C_1v80", "*.lib"))
needs_liberty = pytest.mark.built


def edited(tmp_path, old, new):
    with open(BASE) as handle:
        text = handle.read()
    assert old in text
    target = tmp_path / "edited.v"
    target.write_text(text.replace(old, new, 1))
    return str(target)


def views_by_name(kit_views):
    return {view.name: view for view in kit_views.values()}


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
    error, ok = path.compare(sta, spice)
    assert ok is passed
    assert error == pytest.approx((sta - spice) / spice)


@pytest.mark.parametrize("spice", [0.0, -1e-12, float("nan")])
def test_compare_needs_a_positive_reference(spice):
    with pytest.raises(ValueError):
        path.compare(1e-12, spice)


def test_path6_is_one_sensitised_path(tmp_path, kit_views):
    design = path.read_verilog(PATH6, str(tmp_path))
    stages = path.trace(design, views_by_name(kit_views))
    assert [s.instance.name for s in stages] == ["u1", "u2", "u3", "u4", "u5", "u6"]
    assert stages[-1].output == "SUM"
    for launch in path.EDGES:
        inverted = sum(s.sense == "negative_unate" for s in stages) % 2
        expected = launch if not inverted else {"rise": "fall", "fall": "rise"}[launch]
        assert path.output_edge(stages, launch) == expected


def test_garbled_verilog_stops_the_gate(tmp_path, capsys):
    garbled = edited(tmp_path, ".S(1'b0), .Y(n2)", ".S(1'b0), Y(n2)")
    code = cli.main(["path", "--verilog", garbled, "--lib", LIBERTY])
    assert code == 2
    assert "edited.v:7" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (".C1(1'b0)", ".C1(1'b1)", "does not sensitise A1 -> Y"),
    (".B(1'b1)", ".B(n1)", "feed exactly one cell input"),
    (", .CIN(1'b0)", "", "input CIN left open"),
    (".COUT(carry), .SUM(out)", ".COUT(out), .SUM(carry)", "does not sensitise A -> COUT"),
    (".COUT(carry)", ".COUT(n5)", "net n5 has more than one driver"),
])
def test_bad_path_is_an_error(tmp_path, kit_views, old, new, message):
    design = path.read_verilog(edited(tmp_path, old, new), str(tmp_path))
    with pytest.raises(path.PathError, match=message):
        path.trace(design, views_by_name(kit_views))


def test_missing_liberty_is_an_error(tmp_path, capsys):
    design = path.read_verilog(PATH6, str(tmp_path))
    for instance in design.instances[:-1]:
        (tmp_path / f"{instance.cell}.lib").write_text(f'library ({instance.cell}__x) {{\n'
                                                      f'  cell ("{instance.cell}") {{\n  }}\n}}\n')
    with pytest.raises(read.LibertyError, match="sky130_fd_sc_hd__fa_1: in none of the Liberty files"):
        path.gate(PATH6, str(tmp_path / "*.lib"), folder=str(tmp_path / "run"))
    assert cli.main(["path", "--verilog", PATH6, "--lib", str(tmp_path / "nothing" / "*.lib")]) == 2
    assert "no Liberty file matches" in capsys.readouterr().err


def test_warning_lines_are_collected():
    text = ("Warning 1140: a.lib line 1, library x already exists.\n"
            "arrival rise rise 0.5\n"
            "Error: cannot read file b.lib.\n")
    assert runner.warnings(text) == ["Warning 1140: a.lib line 1, library x already exists.",
                                     "Error: cannot read file b.lib."]


@needs_liberty
def test_same_library_name_warns(tmp_path):
    files = sorted(glob.glob(LIBERTY))
    for source in files:
        os.symlink(os.path.abspath(source), tmp_path / os.path.basename(source))
    with open(files[0]) as handle:
        name = re.search(r'^\s*library\s*\(\s*"?([^")\s]+)', handle.read(), re.M).group(1)
    (tmp_path / "zz_same_name.lib").write_text(f'library ("{name}") {{\n}}\n')
    with pytest.raises(runner.StaError, match="already exists"):
        path.gate(PATH6, str(tmp_path / "*.lib"), folder=str(tmp_path / "run"))


@needs_liberty
def test_timed_path(tmp_path):
    outcome = path.gate(PATH6, LIBERTY, folder=str(tmp_path))
    report = "; ".join(f"{l.edge}: sta {l.sta * 1e12:.1f} ps, ngspice {l.spice * 1e12:.1f} ps, "
                       f"{l.error * 100:+.1f}%" for l in outcome.launches)
    assert outcome.passed, report


@needs_liberty
def test_path6_sides_are_the_slowest_conditions(tmp_path, kit_views):
    design = path.read_verilog(PATH6, str(tmp_path))
    stages = path.trace(design, views_by_name(kit_views))
    expected = path.slowest_sides(stages, LIBERTY)
    for stage in stages:
        sides = {p: v for p, v in stage.instance.pins.items() if p in stage.view.logic.inputs and p != stage.pin}
        assert sides == expected[stage.instance.name], stage.instance.name
