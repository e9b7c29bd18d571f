import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from uvoc import cli
from uvoc.char import measure, tables
from uvoc.liberty import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_025C_1v80"
SPLIT = os.path.join(ROOT, "build", "lib", CORNER)


def copy_split(cell, folder):
    """One cell's split file with limits.json, and without_sigma.txt of that cell where the build lists it."""
    for name in (f"{cell}.lib", "limits.json"):
        shutil.copy(os.path.join(SPLIT, name), folder)
    if cell in check.lvf.read_without_sigma(SPLIT):
        pathlib.Path(folder, check.lvf.WITHOUT_SIGMA).write_text(f"{cell}\n")
FAULTS = os.path.join(ROOT, "tests", "faults")


@pytest.mark.parametrize("written, passes", [
    (1.0 + 0.9e-6, True), (1.0 - 0.9e-6, True), (1.0 + 1.1e-6, False), (1.0 - 1.1e-6, False),
])
def test_equal_at_the_rounding_limit(written, passes):
    assert check.equal(written, 1.0) is passes
    assert check.equal(-written, -1.0) is passes


def test_zero_must_be_written_as_zero():
    assert check.equal(0.0, 0.0)
    assert not check.equal(1e-12, 0.0)


def test_every_entry_is_compared():
    stored = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    written = stored.tolist()
    assert check.compare_values(written, stored, "t") == []
    written[1][2] = 6.1
    written[0][0] = 0.9
    found = check.compare_values(written, stored, "t")
    assert [re.search(r"entry \((\d), (\d)\)", f).groups() for f in found] == [("0", "0"), ("1", "2")]
    assert check.compare_values(written[:1], stored, "t") == ["t: table is 1 rows, expected 2 by 3"]


def test_index_against_the_grid():
    assert check.compare_index([0.01, 0.1], [0.01, 0.1], "i") == []
    assert check.compare_index([0.01, 0.1000002], [0.01, 0.1], "i") != []
    assert check.compare_index([0.01], [0.01, 0.1], "i") != []


def test_unreadable_liberty(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read"):
        check.read_cell(str(tmp_path / "absent.lib"), "x")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n  cell ("y") {\n')
    with pytest.raises(check.CheckError, match="garbled.lib"):
        check.read_cell(str(garbled), "y")


def stored_record(pin, edge):
    return {"pin": pin, "edge": edge, "levels": [0.0, 0.5, 1.0], "samples": [[0.0, 0.006], [0.001, 0.009]],
            "rows": [{"slew": 0.01, "times": [0.0, 0.004, 0.01]}, {"slew": 0.1, "times": [0.0, 0.04, 0.1]}]}


def stored_file(*edits):
    saved = {"waveforms": [stored_record(pin, edge) for pin in ("A", "B") for edge in ("rise", "fall")]}
    for edit in edits:
        edit(saved["waveforms"])
    return saved


def test_stored_waveforms_are_read():
    found = measure.stored_waveforms(stored_file(), ["A", "B"], "w.json")
    assert sorted(found) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    assert found[("B", "rise")]["rows"][1]["times"] == [0.0, 0.04, 0.1]


def set_time(value):
    def edit(records):
        records[2]["rows"][1]["times"][1] = value
    return edit


def add_record(pin, edge):
    return lambda records: records.append(stored_record(pin, edge))


def shorten_row(records):
    records[2]["rows"][0]["times"].pop()


def negative_slew(records):
    records[0]["rows"][0]["slew"] = -0.01


def no_rows(records):
    records[0]["rows"] = []


def short_sample(records):
    records[3]["samples"].append([0.1])


def no_levels(records):
    del records[3]["levels"]


def record_as_text(records):
    records[0] = "A rise"


@pytest.mark.parametrize("edit, message", [
    (add_record("A", "rise"), "w.json: A rise: stored twice"),
    (add_record("C", "rise"), "twin of C rise, not an input edge"),
    (lambda records: records.pop(1), "no twin for A fall"),
    (set_time(float("nan")), "B rise: the row at slew 0.1 is not 3 times"),
    (set_time(True), "B rise: the row at slew 0.1 is not 3 times"),
    (set_time("0.04"), "B rise: the row at slew 0.1 is not 3 times"),
    (shorten_row, "the row at slew 0.01 is not 3 times"),
    (negative_slew, "slew -0.01 is not a positive number"),
    (no_rows, "A rise: no rows"),
    (short_sample, "load sample [0.1] is not a load and a slew"),
    (no_levels, "garbled driver waveform (KeyError('levels'))"),
    (record_as_text, "garbled driver waveform"),
], ids=["twice", "not_an_input", "record_missing", "nan", "bool", "text", "row_short", "negative_slew",
        "no_rows", "short_sample", "no_levels", "record_as_text"])
def test_stored_waveforms_refused(edit, message):
    with pytest.raises(measure.MeasureError) as caught:
        measure.stored_waveforms(stored_file(edit), ["A", "B"], "w.json")
    assert message in str(caught.value)


# edits of a copy of the written Liberty

def timing_blocks(text):
    for match in re.finditer(r"timing \(\) \{", text):
        depth = 0
        for end in range(match.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                yield match.start(), end + 1
                break


def find_group(text, related, when):
    for start, end in timing_blocks(text):
        block = text[start:end]
        found_when = re.search(r'when : "([^"]*)"', block)
        if re.search(rf'related_pin : "{related}"', block) and (found_when.group(1) if found_when else None) == when:
            return start, end
    raise AssertionError(f"no timing group {related} when {when}")


def scale_table(text, related, when, table, factor, entries):
    start, end = find_group(text, related, when)
    block = text[start:end]
    head = block.index(f'{table} ("')
    values_start = block.index("values(", head)
    values_end = block.index(");", values_start)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', block[values_start:values_end])]
    for i, j in entries(len(rows), len(rows[0])):
        rows[i][j] *= factor
    body = ", \\\n".join('"' + ", ".join(f"{x:.7g}" for x in row) + '"' for row in rows)
    block = block[:values_start] + f"values({body}" + block[values_end:]
    return text[:start] + block + text[end:]


def set_sense(text, related, when, sense):
    start, end = find_group(text, related, when)
    block = re.sub(r'timing_sense : "\w+"', f'timing_sense : "{sense}"', text[start:end], count=1)
    return text[:start] + block + text[end:]


def delete_group(text, related, when):
    start, end = find_group(text, related, when)
    start = text.rindex("\n", 0, start) + 1
    end = text.index("\n", end) + 1
    return text[:start] + text[end:]


def delete_when(text, related, when):
    start, end = find_group(text, related, when)
    block = text[start:end].replace(f'                when : "{when}";\n', "", 1)
    return text[:start] + block + text[end:]


def set_related(text, related, when, new):
    start, end = find_group(text, related, when)
    block = text[start:end].replace(f'related_pin : "{related}"', f'related_pin : "{new}"', 1)
    return text[:start] + block + text[end:]


def pin_span(text, pin):
    start = text.index(f'pin ("{pin}") {{')
    return start, text.index("\n        }", start)


def pin_attribute(text, pin, name):
    start, end = pin_span(text, pin)
    found = re.compile(rf"^ +{name} : ([^;]*);\n", re.M).search(text, start, end)
    assert found, f"{pin} has no {name}"
    return found


def set_pin_attribute(text, pin, name, change):
    found = pin_attribute(text, pin, name)
    value = change(float(found.group(1)))
    return text[:found.start(1)] + value + text[found.end(1):]


def delete_pin_attribute(text, pin, name):
    found = pin_attribute(text, pin, name)
    return text[:found.start()] + text[found.end():]


def copy_with(tmp_path, cell, edit):
    folder = tmp_path / "lib"
    shutil.copytree(SPLIT, folder)
    path = folder / f"sky130_fd_sc_hd__{cell}.lib"
    text = path.read_text()
    changed = edit(text)
    assert changed != text
    path.write_text(changed)
    return str(folder)


def run_check(monkeypatch, capsys, folder):
    monkeypatch.chdir(ROOT)
    code = cli.main(["check", "--corner", CORNER, "--lib", folder])
    out, err = capsys.readouterr()
    return code, out, err


def findings(out):
    return [line.strip() for line in out.splitlines() if line.startswith("  ")]


@pytest.mark.built
def test_written_library_passes(monkeypatch, capsys):
    code, out, err = run_check(monkeypatch, capsys, SPLIT)
    assert code == 0, out + err
    assert re.search(r"check tt_025C_1v80: \d+ cells, 0 findings", out)


@pytest.mark.built
def test_one_entry_scaled(tmp_path, monkeypatch, capsys):
    folder = copy_with(tmp_path, "o2bb2ai_1", lambda text: scale_table(
        text, "A1_N", "A2_N&B1&B2", "rise_transition", 1.10, lambda rows, columns: [(6, 8)]))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    found = [line.strip() for line in out.splitlines() if line.startswith("  ")]
    assert len(found) == 1
    assert found[0].startswith("sky130_fd_sc_hd__o2bb2ai_1 A1_N->Y when A2_N&B1&B2 rise_transition: entry (6, 8)")


@pytest.mark.built
def test_conditional_sense_changed(tmp_path, monkeypatch, capsys):
    folder = copy_with(tmp_path, "mux2i_2", lambda text: set_sense(text, "S", "A0&!A1", "non_unate"))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    found = [line.strip() for line in out.splitlines() if line.startswith("  ")]
    assert found == ["sky130_fd_sc_hd__mux2i_2 S->Y when A0&!A1: written non_unate, the netlist gives positive_unate"]


@pytest.mark.built
def test_last_row_and_column_scaled(tmp_path, monkeypatch, capsys):
    edited = []

    def last(rows, columns):
        edited.extend(sorted({(rows - 1, j) for j in range(columns)} | {(i, columns - 1) for i in range(rows)}))
        return edited

    folder = copy_with(tmp_path, "nand3b_4", lambda text: scale_table(text, "A_N", None, "fall_transition", 1.08, last))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    found = [line.strip() for line in out.splitlines() if line.startswith("  ")]
    label = "sky130_fd_sc_hd__nand3b_4 A_N->Y default positive_unate fall_transition: entry"
    assert [tuple(map(int, re.search(r"entry \((\d+), (\d+)\)", f).groups())) for f in found] == edited
    assert all(f.startswith(label) for f in found)


@pytest.mark.built
def test_missing_and_garbled_library(tmp_path, monkeypatch, capsys):
    code, out, err = run_check(monkeypatch, capsys, str(tmp_path / "none"))
    assert code == 2 and "no Liberty" in err
    folder = copy_with(tmp_path, "xnor2_1", lambda text: text[:len(text) // 2])
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 2 and "sky130_fd_sc_hd__xnor2_1.lib" in err


@pytest.mark.built
@pytest.mark.parametrize("fault, finding", [
    ("a221oi_1_dropped_when", "sky130_fd_sc_hd__a221oi_1 C1->Y default negative_unate: written twice"),
    ("mux2i_2_select_sense", "sky130_fd_sc_hd__mux2i_2 S->Y default positive_unate: stored but not written"),
    ("fa_1_rise_fall_swap", "sky130_fd_sc_hd__fa_1 CIN->SUM when !A&!B cell_rise: entry (0, 0)"),
])
def test_planted_writer_fault(tmp_path, fault, finding):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "uvoc"), copy / "uvoc", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(os.path.join(ROOT, "build", "char"), copy / "build" / "char",
                    ignore=shutil.ignore_patterns("w[0-9]*"))
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", os.path.join(FAULTS, f"{fault}.patch")], cwd=copy, check=True,
                   capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    command = [sys.executable, "-m", "uvoc.cli"]
    subprocess.run(command + ["write", "--corner", CORNER], cwd=copy, env=environment, check=True,
                   capture_output=True)
    result = subprocess.run(command + ["check", "--corner", CORNER], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert finding in result.stdout


@pytest.mark.built
def test_conditional_group_deleted(tmp_path, monkeypatch, capsys):
    folder = copy_with(tmp_path, "a221oi_1", lambda text: delete_group(text, "B2", "!A1&!A2&B1&!C1"))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    assert findings(out) == ["sky130_fd_sc_hd__a221oi_1 B2->Y when !A1&!A2&B1&!C1: stored but not written"]


@pytest.mark.built
def test_when_deleted_with_its_sdf_cond_left(tmp_path, monkeypatch, capsys):
    folder = copy_with(tmp_path, "mux2i_2", lambda text: delete_when(text, "A1", "!A0&S"))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    assert findings(out) == [
        "sky130_fd_sc_hd__mux2i_2 A1->Y default negative_unate: written twice",
        "sky130_fd_sc_hd__mux2i_2 A1->Y when !A0&S: stored but not written",
        "sky130_fd_sc_hd__mux2i_2 A1->Y default negative_unate: sdf_cond \"A0 == 1'b0 && S == 1'b1\" written "
        "without a when",
        "sky130_fd_sc_hd__mux2i_2 A1->Y: default groups written ['negative_unate', 'negative_unate'], "
        "the netlist gives ['negative_unate']",
    ]


@pytest.mark.built
def test_sdf_cond_that_differs_from_its_when(tmp_path, monkeypatch, capsys):
    def edit(text):
        start, end = find_group(text, "A1", "!A0&S")
        block = text[start:end].replace('sdf_cond : "A0 == 1\'b0 && S == 1\'b1"', 'sdf_cond : "A0 == 1\'b1 && S == 1\'b1"')
        return text[:start] + block + text[end:]

    code, out, err = run_check(monkeypatch, capsys, copy_with(tmp_path, "mux2i_2", edit))
    assert code == 1
    assert findings(out) == ["sky130_fd_sc_hd__mux2i_2 A1->Y when !A0&S: sdf_cond \"A0 == 1'b1 && S == 1'b1\", "
                             "the when gives \"A0 == 1'b0 && S == 1'b1\""]


@pytest.mark.built
def test_related_pin_named_in_its_own_when(tmp_path, monkeypatch, capsys):
    folder = copy_with(tmp_path, "o2bb2ai_1", lambda text: set_related(text, "A2_N", "A1_N&!B1&B2", "A1_N"))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    assert findings(out) == [
        "sky130_fd_sc_hd__o2bb2ai_1 A1_N->Y when A1_N&!B1&B2: no such group in the stored points",
        "sky130_fd_sc_hd__o2bb2ai_1 A2_N->Y when A1_N&!B1&B2: stored but not written",
        "sky130_fd_sc_hd__o2bb2ai_1 A1_N->Y when A1_N&!B1&B2: the netlist gives no condition A1_N&!B1&B2",
    ]


# pin capacitance and max_capacitance

FA = "sky130_fd_sc_hd__fa_1"


@pytest.fixture(scope="module")
def fa_plan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fa")
    copy_split(FA, folder)
    calls = []
    check_cell = check.check_cell

    def keep(*args):
        calls.append(args)
        return check_cell(*args)

    # take the plan from the call that uvoc check makes, so the test does not depend on where the cli builds it
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setattr(check, "check_cell", keep)
        assert cli.main(["check", "--corner", CORNER, "--lib", str(folder)]) == 0
    plan, omitted, path, grids = calls[0]
    stored = tables.capacitances(plan, plan.capacitance_rows()[0], plan.store.points)
    return plan, omitted, grids, stored


def check_fa(monkeypatch, folder, fa_plan):
    plan, omitted, grids, stored = fa_plan
    monkeypatch.chdir(ROOT)
    return check.check_cell(plan, omitted, os.path.join(folder, f"{FA}.lib"), grids)


@pytest.mark.built
def test_input_capacitance_raised(tmp_path, monkeypatch, capsys):
    original = (pathlib.Path(SPLIT) / f"{FA}.lib").read_text()
    rise, fall = (float(pin_attribute(original, "CIN", name).group(1))
                  for name in ("rise_capacitance", "fall_capacitance"))

    def raise_both(text):
        for name in ("rise_capacitance", "fall_capacitance"):
            text = set_pin_attribute(text, "CIN", name, lambda value: f"{value * 1.5:.7g}")
        return text

    code, out, err = run_check(monkeypatch, capsys, copy_with(tmp_path, "fa_1", raise_both))
    assert code == 1
    assert findings(out) == [
        f"{FA} CIN rise_capacitance: written {rise * 1.5:.7g}, stored {rise:.7g}",
        f"{FA} CIN fall_capacitance: written {fall * 1.5:.7g}, stored {fall:.7g}",
    ]


@pytest.mark.built
@pytest.mark.parametrize("factor, caught", [(1 + 1.1e-6, True), (1 + 0.9e-6, False)])
def test_capacitance_at_the_rounding_limit(tmp_path, monkeypatch, fa_plan, factor, caught):
    stored = fa_plan[3]["CIN"]
    mean = (stored["rise"] + stored["fall"]) / 2
    folder = copy_with(tmp_path, "fa_1", lambda text: set_pin_attribute(
        text, "CIN", "capacitance", lambda value: f"{mean * factor:.12g}"))
    found = check_fa(monkeypatch, folder, fa_plan)
    if caught:
        assert found == [f"{FA} CIN capacitance: written {mean * factor:.7g}, stored {mean:.7g}"]
    else:
        assert found == []


@pytest.mark.built
def test_max_capacitance_changed(tmp_path, monkeypatch, capsys):
    with open(os.path.join(SPLIT, "limits.json")) as handle:
        limit = json.load(handle)[f"{FA}/SUM"]["max_capacitance_pf"]
    written = float(pin_attribute((pathlib.Path(SPLIT) / f"{FA}.lib").read_text(), "SUM", "max_capacitance").group(1))
    folder = copy_with(tmp_path, "fa_1", lambda text: set_pin_attribute(
        text, "SUM", "max_capacitance", lambda value: f"{value * 1.02:.7g}"))
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    assert findings(out) == [f"{FA} SUM max_capacitance: written {written * 1.02:.7g}, limits.json gives {limit:.7g}"]


@pytest.mark.built
@pytest.mark.parametrize("factor", [1.0 + 1.1e-6, 1.0 - 1.1e-6])
def test_limit_taken_at_another_transition(tmp_path, monkeypatch, capsys, factor):
    folder = tmp_path / "lib"
    shutil.copytree(SPLIT, folder)
    limits = json.loads((folder / "limits.json").read_text())
    transition = limits[f"{FA}/SUM"]["default_max_transition_ns"]
    limits[f"{FA}/SUM"]["default_max_transition_ns"] = transition * factor
    (folder / "limits.json").write_text(json.dumps(limits))
    code, out, err = run_check(monkeypatch, capsys, str(folder))
    assert code == 1
    assert findings(out) == [f"{FA} SUM: limits.json takes max_capacitance at {transition * factor:.7g} ns, the "
                             f"Liberty's default_max_transition is {transition:.7g} ns"]


@pytest.mark.built
@pytest.mark.parametrize("pin, name", [("CIN", "capacitance"), ("A", "fall_capacitance"),
                                       ("COUT", "max_capacitance")])
def test_capacitance_attribute_missing(tmp_path, monkeypatch, fa_plan, pin, name):
    folder = copy_with(tmp_path, "fa_1", lambda text: delete_pin_attribute(text, pin, name))
    assert check_fa(monkeypatch, folder, fa_plan) == [f"{FA} {pin} {name}: written 0 times"]


@pytest.mark.built
def test_capacitance_attribute_written_twice(tmp_path, monkeypatch, fa_plan):
    def twice(text):
        found = pin_attribute(text, "B", "rise_capacitance")
        return text[:found.end()] + found.group(0) + text[found.end():]

    folder = copy_with(tmp_path, "fa_1", twice)
    assert check_fa(monkeypatch, folder, fa_plan) == [f"{FA} B rise_capacitance: written 2 times"]


@pytest.mark.built
def test_capacitive_load_unit_is_read(tmp_path, monkeypatch, fa_plan):
    unit = 'capacitive_load_unit (1, "pf");'
    folder = copy_with(tmp_path, "fa_1", lambda text: text.replace(unit, 'capacitive_load_unit (1000, "ff");'))
    assert check_fa(monkeypatch, folder, fa_plan) == []

    folder = copy_with(tmp_path / "ff", "fa_1", lambda text: text.replace(unit, 'capacitive_load_unit (1, "ff");'))
    found = check_fa(monkeypatch, folder, fa_plan)
    assert len(found) == 3 * 3 + 2
    assert all(re.match(rf"{FA} \w+ (\w+_)?capacitance: written", line) for line in found)

    folder = copy_with(tmp_path / "kf", "fa_1", lambda text: text.replace(unit, 'capacitive_load_unit (1, "kf");'))
    with pytest.raises(check.CheckError, match="capacitive_load_unit"):
        check_fa(monkeypatch, folder, fa_plan)


def drop_sum(limits):
    del limits[f"{FA}/SUM"]


def sum_as_text(limits):
    limits[f"{FA}/SUM"]["max_capacitance_pf"] = str(limits[f"{FA}/SUM"]["max_capacitance_pf"])


def drop_transition(limits):
    del limits[f"{FA}/COUT"]["default_max_transition_ns"]


@pytest.mark.built
@pytest.mark.parametrize("edit, message", [
    (None, "cannot read"),
    (lambda path: path.write_text(path.read_text()[:100]), "cannot parse"),
    (lambda path: path.write_text("[]"), "not a table of outputs"),
    (drop_sum, f"no max_capacitance_pf for {FA}/SUM"),
    (sum_as_text, "is not a positive number"),
    (drop_transition, f"{FA}/COUT: default_max_transition_ns None is not a positive number"),
], ids=["missing", "truncated", "list", "entry_dropped", "value_as_text", "transition_dropped"])
def test_limits_missing_or_garbled(tmp_path, monkeypatch, capsys, edit, message):
    folder = tmp_path / "lib"
    shutil.copytree(SPLIT, folder)
    limits = folder / "limits.json"
    if edit is None:
        limits.unlink()
    elif edit in (drop_sum, sum_as_text, drop_transition):
        entries = json.loads(limits.read_text())
        edit(entries)
        limits.write_text(json.dumps(entries))
    else:
        edit(limits)
    code, out, err = run_check(monkeypatch, capsys, str(folder))
    assert code == 2
    assert "limits.json" in err and message in err


# driver waveforms

XNOR = "sky130_fd_sc_hd__xnor2_1"
A221OI = "sky130_fd_sc_hd__a221oi_1"
WAVEFORM_FAULT = os.path.join(FAULTS, "driver_waveform")


def plant_waveform(tmp_path, cell, *arguments):
    folder = tmp_path / "lib"
    shutil.copytree(SPLIT, folder)
    path = folder / f"{cell}.lib"
    subprocess.run([sys.executable, WAVEFORM_FAULT, str(path), *arguments], check=True)
    return str(folder)


def waveform_block(text, name):
    anchor = text.index(f'driver_waveform_name : "{name}";')
    start = text.rindex("    normalized_driver_waveform (", 0, anchor)
    return start, text.index("\n    }\n", anchor) + len("\n    }\n")


@pytest.fixture(scope="module")
def xnor_plan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xnor")
    copy_split(XNOR, folder)
    calls = []
    check_cell = check.check_cell

    def keep(*args):
        calls.append(args)
        return check_cell(*args)

    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setattr(check, "check_cell", keep)
        assert cli.main(["check", "--corner", CORNER, "--lib", str(folder)]) == 0
    return calls[0][0]


def check_xnor_waveforms(monkeypatch, folder, plan):
    monkeypatch.chdir(ROOT)
    return check.check_waveforms(plan, os.path.join(folder, f"{XNOR}.lib"))


@pytest.mark.built
def test_waveform_rows_one_slew_late(tmp_path, monkeypatch, capsys):
    folder = plant_waveform(tmp_path, XNOR, "xnor2_1_A_rise", "late")
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    found = findings(out)
    label = f"{XNOR} driver waveform xnor2_1_A_rise: entry"
    assert found and all(line.startswith(label) for line in found)
    places = {tuple(map(int, re.search(r"entry \((\d+), (\d+)\)", line).groups())) for line in found}
    assert {row for row, column in places} == set(range(11))
    assert all(column > 0 for row, column in places)


@pytest.mark.built
def test_one_waveform_value_moved_by_eight_percent(tmp_path, monkeypatch, capsys):
    folder = plant_waveform(tmp_path, A221OI, "a221oi_1_A2_rise", "scale", "5", "7", "1.08")
    code, out, err = run_check(monkeypatch, capsys, folder)
    assert code == 1
    found = findings(out)
    assert len(found) == 1
    assert found[0].startswith(f"{A221OI} driver waveform a221oi_1_A2_rise: entry (5, 7) is ")


@pytest.mark.built
@pytest.mark.parametrize("factor, caught", [(1 + 1.1e-6, True), (1 - 1.1e-6, True), (1 + 0.9e-6, False),
                                            (1 - 0.9e-6, False)])
@pytest.mark.parametrize("part", ["values", "index_1"])
def test_waveform_at_the_rounding_limit(tmp_path, monkeypatch, xnor_plan, part, factor, caught):
    record = xnor_plan.waveforms[("B", "fall")]
    name = "xnor2_1_B_fall"
    if part == "values":
        stored = record["rows"][3]["times"][7]
        line = 3
    else:
        stored = record["rows"][3]["slew"]
        line = None

    def edit(text):
        start, end = waveform_block(text, name)
        block = text[start:end]
        if line is None:
            head = block.index("index_1(")
            tail = block.index(");", head)
            numbers = block[head + len('index_1("'):tail - 1].split(", ")
            numbers[3] = f"{stored * factor:.12g}"
            block = block[:head] + 'index_1("' + ", ".join(numbers) + '"' + block[tail:]
        else:
            rows = re.findall(r'"([^"]*)"', block[block.index("values("):])
            numbers = rows[line].split(", ")
            numbers[7] = f"{stored * factor:.12g}"
            block = block.replace(rows[line], ", ".join(numbers), 1)
        return text[:start] + block + text[end:]

    found = check_xnor_waveforms(monkeypatch, copy_with(tmp_path, "xnor2_1", edit), xnor_plan)
    if not caught:
        assert found == []
    elif part == "values":
        assert found == [f"{XNOR} driver waveform {name}: entry (3, 7) is {stored * factor:.7g}, stored {stored:.7g}"]
    else:
        assert len(found) == 1 and found[0].startswith(f"{XNOR} driver waveform {name} index_1: index ")
        assert "differs from the stored slews" in found[0]


def rename_waveform(text, name, new):
    return text.replace(f'driver_waveform_name : "{name}";', f'driver_waveform_name : "{new}";', 1)


def repeat_waveform(text, name):
    start, end = waveform_block(text, name)
    return text[:end] + text[start:end] + text[end:]


def drop_waveform(text, name):
    start, end = waveform_block(text, name)
    return text[:start] + text[end:]


@pytest.mark.built
@pytest.mark.parametrize("edit, expected", [
    (lambda text: repeat_waveform(text, "xnor2_1_B_rise"), [f"{XNOR} driver waveform xnor2_1_B_rise: written 2 times"]),
    (lambda text: drop_waveform(text, "xnor2_1_A_fall"), [f"{XNOR} driver waveform xnor2_1_A_fall: stored but not written"]),
    (lambda text: rename_waveform(text, "xnor2_1_A_fall", "xnor2_1_C_fall"),
     [f"{XNOR} driver waveform xnor2_1_C_fall: written but not stored",
      f"{XNOR} driver waveform xnor2_1_A_fall: stored but not written"]),
    (lambda text: text.replace('driver_waveform_rise : "xnor2_1_B_rise";', 'driver_waveform_rise : "xnor2_1_A_rise";'),
     [f"{XNOR} B driver_waveform_rise: names xnor2_1_A_rise, its own group is xnor2_1_B_rise"]),
    (lambda text: text.replace('            driver_waveform_fall : "xnor2_1_A_fall";\n', ""),
     [f"{XNOR} A driver_waveform_fall: written 0 times"]),
], ids=["written_twice", "dropped", "renamed", "pin_names_another", "pin_without_fall"])
def test_waveform_groups_and_pins(tmp_path, monkeypatch, xnor_plan, edit, expected):
    assert check_xnor_waveforms(monkeypatch, copy_with(tmp_path, "xnor2_1", edit), xnor_plan) == expected


@pytest.mark.built
def test_garbled_written_waveform(tmp_path, monkeypatch, capsys):
    def edit(text):
        start, end = waveform_block(text, "xnor2_1_A_rise")
        block = text[start:end].replace("0.0003524082", "0.00035x4082", 1)
        return text[:start] + block + text[end:]

    code, out, err = run_check(monkeypatch, capsys, copy_with(tmp_path, "xnor2_1", edit))
    assert code == 2 and "xnor2_1_A_rise: values cannot be read" in err


def first_row(saved):
    return saved["waveforms"][0]["rows"][0]


def time_as_text(saved):
    first_row(saved)["times"][3] = str(first_row(saved)["times"][3])


def row_short(saved):
    first_row(saved)["times"].pop()


def record_dropped(saved):
    saved["waveforms"].pop(0)


def rows_missing(saved):
    del saved["waveforms"][0]["rows"]


@pytest.mark.built
@pytest.mark.parametrize("edit, message", [
    (None, "driver waveforms are missing or stale"),
    ("truncate", "waveforms.json"),
    (time_as_text, "is not 15 times"),
    (row_short, "is not 15 times"),
    (record_dropped, "no twin for"),
    (rows_missing, "garbled driver waveform"),
], ids=["missing", "truncated", "time_as_text", "row_short", "record_dropped", "rows_missing"])
def test_stored_waveforms_missing_or_garbled(tmp_path, monkeypatch, capsys, edit, message):
    source = os.path.join(ROOT, "build", "char", CORNER, XNOR)
    stored = tmp_path / "build" / "char" / CORNER / XNOR
    shutil.copytree(source, stored, ignore=shutil.ignore_patterns("w[0-9]*"))
    folder = tmp_path / "lib"
    folder.mkdir()
    copy_split(XNOR, folder)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["check", "--corner", CORNER, "--lib", str(folder)]) == 0
    capsys.readouterr()

    path = stored / "waveforms.json"
    if edit is None:
        path.unlink()
    elif edit == "truncate":
        path.write_text(path.read_text()[:200])
    else:
        saved = json.loads(path.read_text())
        edit(saved)
        path.write_text(json.dumps(saved))
    code = cli.main(["check", "--corner", CORNER, "--lib", str(folder)])
    out, err = capsys.readouterr()
    assert code == 2, out + err
    assert message in err
