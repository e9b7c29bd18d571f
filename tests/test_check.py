import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from uvoc import cli
from uvoc.liberty import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_025C_1v80"
SPLIT = os.path.join(ROOT, "build", "lib", CORNER)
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
    subprocess.run(["patch", "-p1", "-i", os.path.join(FAULTS, f"{fault}.patch")], cwd=copy, check=True,
                   capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    command = [sys.executable, "-m", "uvoc.cli"]
    subprocess.run(command + ["write", "--corner", CORNER], cwd=copy, env=environment, check=True,
                   capture_output=True)
    result = subprocess.run(command + ["check", "--corner", CORNER], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert finding in result.stdout
