import copy
import json
import os
import pathlib
import re
import shutil

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvoc import cli
from uvoc.char import tables
from uvoc.char.tables import Sigma, Timing
from uvoc.liberty import check

from test_check import copy_split

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_025C_1v80"
SPLIT = os.path.join(ROOT, "build", "lib", CORNER)
INV = "sky130_fd_sc_hd__inv_1"

GRID = ([0.01, 0.05, 0.1, 0.5, 1.0], [0.001, 0.002, 0.005, 0.01, 0.05])
INDICES = ([0, 2, 4], [0, 2, 4])
DELAY = np.array([[0.001, 0.002, 0.004], [0.003, 0.005, 0.008], [0.010, 0.012, 0.020]])
TRANSITION = DELAY / 2
LABEL = "cell A->Y default negative_unate"


def sigma_block(name, values, sigma_type="early_and_late", index_1="0.01, 0.1, 1", index_2="0.001, 0.005, 0.05",
                template="sigma_cell"):
    rows = ", ".join(f'"{", ".join(f"{v:.12g}" for v in row)}"' for row in values)
    kind = f'sigma_type : "{sigma_type}"; ' if sigma_type else ""
    return (f'{name} ("{template}") {{ {kind}index_1("{index_1}"); index_2("{index_2}"); '
            f"values({rows}); }}\n")


def group_text(edit=lambda name, values: sigma_block(name, values), extra=""):
    blocks = ""
    for name, edge, part in check.SIGMA_TABLES:
        values = DELAY if part == "delay" else TRANSITION
        blocks += edit(name, values if edge == "rise" else 2 * values)
    return ('library ("x") {\n'
            '  lu_table_template ("sigma_cell") { variable_1 : "input_net_transition"; '
            'variable_2 : "total_output_net_capacitance"; index_1("0.01, 0.1, 1"); index_2("0.001, 0.005, 0.05"); }\n'
            '  lu_table_template ("other") { variable_1 : "input_net_transition"; '
            'variable_2 : "related_out_total_output_net_capacitance"; index_1("1, 2"); index_2("1, 2"); }\n'
            '  cell ("cell") { pin ("Y") { timing () { related_pin : "A";\n'
            f"{blocks}{extra}"
            "  } } }\n}\n")


def stored_timing():
    timing = Timing("A", "negative_unate")
    ones = np.ones((3, 3))
    timing.sigmas = {"rise": Sigma(DELAY, TRANSITION, ones, ones), "fall": Sigma(2 * DELAY, 2 * TRANSITION, ones, ones)}
    return timing


def run(text, indices=INDICES):
    library = check.read.Library("x.lib", parse_liberty(text))
    group = library.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    return check.check_sigma_tables(library, group, stored_timing(), indices, GRID, "x.lib", LABEL)


def test_written_tables_pass():
    assert run(group_text()) == []


@pytest.mark.parametrize("factor, caught", [(1 + 1.1e-6, True), (1 - 1.1e-6, True), (1 + 0.9e-6, False),
                                            (1 - 0.9e-6, False)])
def test_entry_at_the_rounding_limit(factor, caught):
    def edit(name, values):
        if name == "ocv_sigma_fall_transition":
            values = values.copy()
            values[2, 1] *= factor
        return sigma_block(name, values)

    found = run(group_text(edit))
    if caught:
        assert found == [f"{LABEL} ocv_sigma_fall_transition: entry (2, 1) is {2 * TRANSITION[2, 1] * factor:.7g}, "
                         f"stored {2 * TRANSITION[2, 1]:.7g}"]
    else:
        assert found == []


@pytest.mark.parametrize("factor, caught", [(1 + 1.1e-6, True), (1 - 1.1e-6, True), (1 + 0.9e-6, False),
                                            (1 - 0.9e-6, False)])
def test_index_at_the_rounding_limit(factor, caught):
    def edit(name, values):
        if name == "ocv_sigma_cell_rise":
            return sigma_block(name, values, index_2=f"0.001, {0.005 * factor:.12g}, 0.05")
        return sigma_block(name, values)

    found = run(group_text(edit))
    assert bool(found) is caught
    assert all(f.startswith(f"{LABEL} ocv_sigma_cell_rise index_2: index") for f in found)


def test_index_of_the_whole_grid_or_another_point_is_refused():
    def edit(name, values):
        if name == "ocv_sigma_cell_fall":
            return sigma_block(name, values, index_1="0.01, 0.05, 1")
        return sigma_block(name, values)

    assert run(group_text(edit)) == [f"{LABEL} ocv_sigma_cell_fall index_1: index [0.01, 0.05, 1.0] differs from the "
                                     "first, middle and last grid slews [0.01, 0.1, 1.0]"]


def test_negative_entry_is_refused():
    def edit(name, values):
        if name == "ocv_sigma_cell_rise":
            values = values.copy()
            values[0, 2] = -values[0, 2]
        return sigma_block(name, values)

    found = run(group_text(edit))
    assert found[0] == f"{LABEL} ocv_sigma_cell_rise: entry (0, 2) is negative (-0.004)"
    assert found[1].startswith(f"{LABEL} ocv_sigma_cell_rise: entry (0, 2) is -0.004, stored 0.004")


def test_a_negative_stored_sigma_is_refused_even_where_the_file_agrees():
    timing = stored_timing()
    timing.sigmas["rise"].delay = DELAY.copy()
    timing.sigmas["rise"].delay[1, 1] = -DELAY[1, 1]

    def edit(name, values):
        if name == "ocv_sigma_cell_rise":
            values = values.copy()
            values[1, 1] = -values[1, 1]
        return sigma_block(name, values)

    library = check.read.Library("x.lib", parse_liberty(group_text(edit)))
    group = library.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    found = check.check_sigma_tables(library, group, timing, INDICES, GRID, "x.lib", LABEL)
    assert found == [f"{LABEL} ocv_sigma_cell_rise: entry (1, 1) is negative (-0.005)"]


def test_missing_table_and_missing_row_are_refused():
    def drop(name, values):
        return "" if name == "ocv_sigma_rise_transition" else sigma_block(name, values)

    assert run(group_text(drop)) == [f"{LABEL} ocv_sigma_rise_transition: missing, the cell's LVF run gives it"]

    def short(name, values):
        return sigma_block(name, values[:2] if name == "ocv_sigma_cell_fall" else values)

    assert run(group_text(short)) == [f"{LABEL} ocv_sigma_cell_fall: table is 2 rows, expected 3 by 3"]


def test_table_written_twice_is_refused():
    twice = sigma_block("ocv_sigma_cell_fall", 2 * DELAY)
    assert run(group_text(extra=twice)) == [f"{LABEL} ocv_sigma_cell_fall: 2 tables, the cell's LVF run gives one"]


def test_stray_tables_are_refused():
    assert run(group_text(), indices=None) == [f"{LABEL} {name}: written, but the cell has no LVF run"
                                               for name, _, _ in check.SIGMA_TABLES]
    stray = sigma_block("ocv_sigma_retaining_rise", DELAY)
    assert run(group_text(extra=stray)) == [f"{LABEL}: ocv_sigma_retaining_rise is not a table that uvoc writes"]


@pytest.mark.parametrize("edit, message", [
    (lambda name, values: sigma_block(name, values, sigma_type="late"), "sigma_type late, expected early_and_late"),
    (lambda name, values: sigma_block(name, values, sigma_type=""), "sigma_type None, expected early_and_late"),
    (lambda name, values: sigma_block(name, values, template="other"), "no template of input_net_transition"),
    (lambda name, values: sigma_block(name, values, template="absent"), "no template of input_net_transition"),
])
def test_sigma_type_and_template(edit, message):
    found = run(group_text(edit))
    assert len(found) == 4 and all(message in f for f in found)


def test_garbled_entry_stops_the_check():
    def edit(name, values):
        text = sigma_block(name, values)
        return text.replace("0.012", "0.0x2") if name == "ocv_sigma_cell_rise" else text

    with pytest.raises(check.CheckError, match="ocv_sigma_cell_rise: values cannot be read"):
        run(group_text(edit))


def test_a_cell_listed_without_sigma_tables_carries_none():
    reason = "without_sigma.txt lists the cell without sigma tables"
    library = check.read.Library("x.lib", parse_liberty(group_text()))
    group = library.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    found = check.check_sigma_tables(library, group, stored_timing(), None, GRID, "x.lib", LABEL, reason)
    assert found == [f"{LABEL} {name}: written, but {reason}" for name, _, _ in check.SIGMA_TABLES]
    bare = check.read.Library("x.lib", parse_liberty(group_text(lambda name, values: "")))
    group = bare.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    assert check.check_sigma_tables(bare, group, stored_timing(), None, GRID, "x.lib", LABEL, reason) == []


# the written library and its stored samples

def split_copy(tmp_path, cell, edit):
    folder = tmp_path / "lib"
    shutil.copytree(SPLIT, folder)
    path = folder / f"{cell}.lib"
    text = path.read_text()
    changed = edit(text)
    assert changed != text
    path.write_text(changed)
    return str(folder)


def run_check(monkeypatch, capsys, folder):
    monkeypatch.chdir(ROOT)
    code = cli.main(["check", "--corner", CORNER, "--lib", folder])
    out, err = capsys.readouterr()
    return code, [line.strip() for line in out.splitlines() if line.startswith("  ")], err


def sigma_span(text, name, occurrence=0):
    start = -1
    for _ in range(occurrence + 1):
        start = text.index(f"{name} (", start + 1)
    return start, text.index("}\n", start) + 2


@pytest.fixture(scope="module")
def inv_plan(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv")
    copy_split(INV, folder)
    calls = []
    check_cell = check.check_cell

    def keep(*args):
        calls.append(args)
        return check_cell(*args)

    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setattr(check, "check_cell", keep)
        assert cli.main(["check", "--corner", CORNER, "--lib", str(folder)]) == 0
    return calls[0]


def without_lvf():
    """A written cell of the corner that has no LVF run."""
    for path in sorted(pathlib.Path(SPLIT).glob("*.lib")):
        if not (pathlib.Path(ROOT, "build", "char", CORNER, path.stem) / "lvf.json").exists():
            return path.stem
    pytest.fail(f"every cell under {SPLIT} has an LVF run")


@pytest.mark.built
def test_a_cell_carries_sigma_tables_exactly_where_it_has_an_lvf_run():
    found = {}
    listed = check.lvf.read_without_sigma(SPLIT)
    for path in sorted(pathlib.Path(SPLIT).glob("*.lib")):
        measured = (pathlib.Path(ROOT, "build", "char", CORNER, path.stem) / "lvf.json").exists()
        found[path.stem] = measured
        assert ("ocv_sigma" in path.read_text()) is (measured and path.stem not in listed), path.stem
    assert found.get(INV), f"{INV} has no LVF run at {CORNER}"
    assert not all(found.values()), "every cell has an LVF run, so none shows a library without tables"


@pytest.mark.built
@pytest.mark.parametrize("factor, caught", [(1 + 1.1e-6, True), (1 - 1.1e-6, True), (1 + 0.9e-6, False),
                                            (1 - 0.9e-6, False)])
def test_written_entry_at_the_rounding_limit(tmp_path, monkeypatch, capsys, inv_plan, factor, caught):
    plan, omitted, _, _ = inv_plan
    monkeypatch.chdir(ROOT)
    sigmas, _ = check.stored_sigmas(plan, omitted)
    stored = sigmas[("Y", "A", 0, "rise")].delay[1, 2]

    def edit(text):
        start, end = sigma_span(text, "ocv_sigma_cell_rise")
        block = text[start:end]
        rows = re.findall(r'"([^"]*)"', block[block.index("values("):])
        numbers = rows[1].split(", ")
        numbers[2] = f"{stored * factor:.12g}"
        block = block.replace(rows[1], ", ".join(numbers), 1)
        return text[:start] + block + text[end:]

    code, found, err = run_check(monkeypatch, capsys, split_copy(tmp_path, INV, edit))
    if caught:
        assert code == 1 and found == [f"{INV} A->Y default negative_unate ocv_sigma_cell_rise: entry (1, 2) is "
                                       f"{stored * factor:.7g}, stored {stored:.7g}"]
    else:
        assert code == 0 and found == [], found


@pytest.mark.built
def test_written_table_deleted(tmp_path, monkeypatch, capsys):
    def edit(text):
        start, end = sigma_span(text, "ocv_sigma_fall_transition")
        start = text.rindex("\n", 0, start) + 1
        return text[:start] + text[end:]

    code, found, err = run_check(monkeypatch, capsys, split_copy(tmp_path, INV, edit))
    assert code == 1
    assert found == [f"{INV} A->Y default negative_unate ocv_sigma_fall_transition: missing, the cell's LVF run gives it"]


@pytest.mark.built
def test_stray_table_in_a_cell_without_lvf(tmp_path, monkeypatch, capsys):
    inv = pathlib.Path(SPLIT, f"{INV}.lib").read_text()
    start, end = sigma_span(inv, "ocv_sigma_cell_rise")
    block = inv[inv.rindex("\n", 0, start) + 1:end]

    def edit(text):
        anchor = text.index("cell_rise (")
        line = text.rindex("\n", 0, anchor) + 1
        return text[:line] + block + text[line:]

    cell = without_lvf()
    code, found, err = run_check(monkeypatch, capsys, split_copy(tmp_path, cell, edit))
    assert code == 1
    assert len(found) == 1 and found[0].startswith(f"{cell} ")
    assert found[0].endswith("ocv_sigma_cell_rise: written, but the cell has no LVF run")


def folder_copy(tmp_path, plan, edit):
    """A copy of the plan whose folder holds a copy of the cell's samples.csv and lvf.json, edited."""
    folder = tmp_path / "char"
    folder.mkdir()
    for name in ("samples.csv", "lvf.json"):
        shutil.copy(os.path.join(plan.folder, name), folder)
    edit(folder)
    moved = copy.copy(plan)
    moved.folder = str(folder)
    return moved


def change_line(path, key, change):
    """Edit the line of samples.csv stored under key, a sample that the current decks need."""
    lines = path.read_text().splitlines(keepends=True)
    numbers = [n for n, line in enumerate(lines) if line.startswith(f"{key},")]
    assert len(numbers) == 1
    lines[numbers[0]] = change(lines[numbers[0]])
    path.write_text("".join(lines))


@pytest.mark.built
@pytest.mark.parametrize("edit, message", [
    (lambda folder, key: change_line(folder / "samples.csv", key, lambda line: line.replace(",0.", ",1.", 1)),
     "checksum does not match"),
    (lambda folder, key: change_line(folder / "samples.csv", key, lambda line: line[:len(line) // 2]),
     "cut short|checksum"),
    (lambda folder, key: change_line(folder / "samples.csv", key, lambda line: ""),
     "A->Y when 1 fall, slew 0.466527 ns load 0.0005 pF: sample 5 is not stored for the current deck"),
    (lambda folder, key: (folder / "samples.csv").unlink(), "no measured points"),
    (lambda folder, key: (folder / "lvf.json").write_text('{"samples": 100'), "cannot read the run settings"),
    (lambda folder, key: (folder / "lvf.json").write_text('{"samples": 101, "seed": 28}'), "sample 100 is not stored"),
])
def test_garbled_or_missing_samples_stop_the_check(tmp_path, monkeypatch, inv_plan, edit, message):
    plan, omitted, path, grids = inv_plan
    monkeypatch.chdir(ROOT)
    cell = check.lvf.CellSamples(plan, omitted)
    seed = check.lvf.read_settings(plan.folder)[1]
    number = next(k for k, point in enumerate(cell.points)
                  if point.row.in_edge == "fall" and point.row.slew_index == 6 and point.load_index == 0)
    key = cell.point_key(cell.deck_key(cell.seed(seed, 5), 5), number, "Y")
    moved = folder_copy(tmp_path, plan, lambda folder: edit(folder, key))
    with pytest.raises(check.CheckError, match=message):
        check.check_cell(moved, omitted, path, grids)


@pytest.mark.built
def test_check_recomputes_what_the_writer_stored(monkeypatch, inv_plan):
    plan, omitted, _, _ = inv_plan
    monkeypatch.chdir(ROOT)
    here, indices = check.stored_sigmas(plan, omitted)
    written = check.lvf.stored_sigmas(plan, omitted)
    assert indices == written[1] and sorted(here) == sorted(written[0])
    for key, sigma in here.items():
        for part in ("delay", "transition"):
            assert np.allclose(getattr(sigma, part), getattr(written[0][key], part), rtol=1e-12, atol=0)
    assert tables.assemble(plan, plan.store.points, omitted, (here, indices))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_group_is_held_to_the_slowest_condition_where_delays_cross(order):
    from test_lvf import CROSSING, HIGH, INDICES as POINTS, LOW, constant, fake_plan

    conditions = [[LOW, HIGH][k] for k in order]
    plan, points = fake_plan(conditions, [CROSSING[k] for k in order])
    sigmas = {("Y", "A", n, edge): constant(0.001 * (1 + k), 0.0005 * (1 + k))
              for n, k in enumerate(order) for edge in ("rise", "fall")}
    default = next(t for t in tables.assemble(plan, points, (), (sigmas, POINTS))["Y"] if not t.when)
    # LOW is slower at large slews and small loads, HIGH at small slews and large loads
    right = np.array([[1.0, 2.0, 2.0], [1.0, 1.0, 2.0], [1.0, 1.0, 2.0]]) / 1000
    wrong = 0.003 - right

    def written(values):
        def edit(name, _):
            part = values if "cell" in name else values / 2
            return sigma_block(name, part, index_1="0.01, 0.1, 1", index_2="0.001, 0.005, 0.05")
        return edit

    library = check.read.Library("x.lib", parse_liberty(group_text(written(right))))
    group = library.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    assert check.check_sigma_tables(library, group, default, POINTS, GRID, "x.lib", LABEL) == []
    library = check.read.Library("x.lib", parse_liberty(group_text(written(wrong))))
    group = library.cell("cell").group.get_groups("pin")[0].get_groups("timing")[0]
    found = check.check_sigma_tables(library, group, default, POINTS, GRID, "x.lib", LABEL)
    # every entry of the four tables takes the other condition's sigma
    assert len(found) == 36 and all(re.search(r"entry \(\d, \d\) is [0-9.]+, stored [0-9.]+$", f) for f in found)


@pytest.mark.built
def test_every_sigma_doubled(tmp_path, monkeypatch, capsys):
    def edit(text):
        for name, _, _ in check.SIGMA_TABLES:
            start, end = sigma_span(text, name)
            block = text[start:end]
            head = block.index("values(")
            doubled = re.sub(r"[0-9.]+(e-?\d+)?", lambda m: f"{2 * float(m.group(0)):.7g}", block[head:])
            text = text[:start] + block[:head] + doubled + text[end:]
        return text

    code, found, err = run_check(monkeypatch, capsys, split_copy(tmp_path, INV, edit))
    assert code == 1 and len(found) == 36
    assert all(re.search(r"ocv_sigma_\w+: entry \(\d, \d\) is ", line) for line in found)


@pytest.mark.built
def test_a_cell_whose_proof_misses_is_written_without_tables(tmp_path, monkeypatch, capsys):
    from test_lvf_verdict import bench_row, counted, point_row

    from uvoc import kit
    from uvoc.stats import lvf, lvf_proofs, lvf_verdict

    # the stored points and samples of the build, the library and the proofs' figures here
    (tmp_path / "build" / "char").mkdir(parents=True)
    os.symlink(os.path.join(ROOT, "build", "char", CORNER), tmp_path / "build" / "char" / CORNER)
    monkeypatch.chdir(tmp_path)
    corner, other = kit.parse_corner(CORNER), without_lvf()
    points = [point_row(INV, 4.797, 3.667), point_row(INV, 2.0, 1.0, part="transition")]
    lvf_proofs.record(corner, INV, "points", {"command": "p", "seed": 1028, "rows": points,
                                               "misses": counted(points)})
    lvf_proofs.record(corner, INV, "bench_point", {"command": "b", "seed": 2028, "rows": [bench_row(INV)],
                                                    "misses": 0})
    rows = [{"out_edge": edge, "deck_sigma_ns": 0.005, "lvf_sigma_ns": 0.0055, "error": 0.1, "passed": True}
            for edge in ("rise", "fall")]
    deck = {"corner": CORNER, "cell": INV, "related": "A", "output": "Y", "when": "", "slew_ns": 0.4665,
            "load_pf": 0.0065, "misses": 0, "rows": rows}
    (tmp_path / "build" / "lvf" / CORNER / "second_deck.json").write_text(json.dumps(deck))
    (tmp_path / "cells.txt").write_text(f"{INV}\n{other}\n")
    (tmp_path / "pending").write_text(f"lvf:release:{INV}/{CORNER}   the delay sigma misses between the indices\n")

    (tmp_path / "judged.txt").write_text(f"{INV}\n")
    assert lvf_verdict.main(["cells", "--corner", CORNER, "--cells", str(tmp_path / "judged.txt"),
                             "--pending", str(tmp_path / "pending")]) == 0
    assert cli.main(["write", "--corner", CORNER, "--cells", str(tmp_path / "cells.txt")]) == 0
    out = capsys.readouterr().out
    assert f"written without sigma tables ({lvf.WITHOUT_SIGMA}): {INV}" in out
    folder = tmp_path / "build" / "lib" / CORNER
    for path in (folder / f"{INV}.lib", tmp_path / "build" / "lib" / f"{CORNER}.lib"):
        assert INV in path.read_text() and "ocv_sigma" not in path.read_text(), path
    assert cli.main(["check", "--corner", CORNER]) == 0, capsys.readouterr().out

    # the tables put back are findings while the list names the cell
    shutil.copy(os.path.join(SPLIT, f"{INV}.lib"), folder / f"{INV}.lib")
    code, found, err = run_check(monkeypatch, capsys, str(folder))
    assert code == 1 and len(found) == 4, found
    assert all(line.endswith(f"written, but {lvf.WITHOUT_SIGMA} lists the cell without sigma tables")
               for line in found)
    absent = next(name for name in ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__mux2i_2") if name != other)
    (folder / lvf.WITHOUT_SIGMA).write_text(f"{INV}\n{absent}\n")
    code, found, err = run_check(monkeypatch, capsys, str(folder))
    assert code == 1 and f"{folder / lvf.WITHOUT_SIGMA} lists {absent}, which has no Liberty file here" in found
