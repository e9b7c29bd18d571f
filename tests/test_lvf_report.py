import json

import pytest

from uvoc import kit
from uvoc.stats import lvf, lvf_proofs, lvf_report
from uvoc.stats.lvf import LvfError

CORNER = kit.parse_corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"
HEADER = "# corner tt_025C_1v80\n# samples 100\n# seed 28\n# command uvoc mc --lvf\n"


def sigma_line(out_edge, i, j, delay_mean, delay_sigma, slew_mean=0.1, slew_sigma=0.002):
    in_edge = "rise" if out_edge == "fall" else "fall"
    return f"Y,A,,{in_edge},{out_edge},{i},{j},0.1,0.01,100,{delay_mean},{delay_sigma},{slew_mean},{slew_sigma}\n"


def sigma_text():
    lines = [",".join(lvf.SIGMA_COLUMNS) + "\n"]
    # sigma/mean 0.01 to 0.09 on the rising output, a negative mean delay left out on the falling one
    for k in range(9):
        lines.append(sigma_line("rise", k // 3, k % 3, 0.1, 0.001 * (k + 1)))
        lines.append(sigma_line("fall", k // 3, k % 3, -0.01 if k == 8 else 0.1, 0.0005, slew_sigma=0.001 * (k + 1)))
    return HEADER + "".join(lines)


def records(tmp_path, misses=0, skip=()):
    folder = tmp_path / "build" / "char" / CORNER.name / INV
    folder.mkdir(parents=True)
    (folder / lvf.SIGMAS).write_text(sigma_text())
    (folder / lvf.SETTINGS).write_text(json.dumps({
        "samples": 100, "seed": 28, "command": "uvoc mc --lvf", "commit": "abc",
        "runs": [{"measured": 60, "ngspice_cpu_s": 10.0, "wall_s": 6.0},
                 {"measured": 40, "ngspice_cpu_s": 5.5, "wall_s": 3.0}]}))
    point = {"cell": INV, "related": "A", "output": "Y", "when": "", "place": "first interval", "slew_index": 3,
             "load_index": 3, "slew_ns": 0.12, "load_pf": 0.002, "out_edge": "rise", "part": "delay",
             "sta_sigma_ns": 0.0021, "fresh_sigma_ns": 0.002, "error": 0.05, "bounded": True, "passed": True}
    bench = {"cell": INV, "related": "A", "output": "Y", "when": "", "in_edge": "rise", "out_edge": "fall",
             "slew_ns": 0.025, "load_pf": 0.0056, "lvf_sigma_ns": 0.0015, "pocv_sigma_ns": 0.0016, "error": -0.0625,
             "passed": misses == 0}
    chain = {"launch": "rise", "kind": "late", "sta_derate": 1.032, "mc_derate": 1.038, "difference": -0.006,
             "excess_error": -0.16, "passed": True}
    contents = {"points": {"proof": "points", "command": "p", "rows": [point, dict(point, part="transition",
                                                                                   bounded=False, passed=False)],
                           "misses": 0, "samples": 100, "seed": 1028},
                "bench_point": {"proof": "bench", "command": "b", "rows": [bench], "misses": misses, "samples": 100,
                                "seed": 1028},
                "chain": {"proof": "chain", "command": "c", "rows": [chain], "misses": 0, "samples": 100,
                          "seed": 1028, "condition": ["A", "Y", ""]}}
    for name, content in contents.items():
        if name not in skip:
            lvf_proofs.record(CORNER, INV, name, content)
    if "second_deck" not in skip:
        deck = {"corner": CORNER.name, "cell": INV, "related": "A", "output": "Y", "when": "", "slew_ns": 0.4665,
                "load_pf": 0.0065, "ratio": 1.993, "misses": 0, "commit": "def",
                "rows": [{"out_edge": edge, "deck_sigma_ns": 0.005, "lvf_sigma_ns": 0.006, "error": 0.2,
                          "passed": True} for edge in ("rise", "fall")]}
        (tmp_path / "build" / "lvf" / CORNER.name).mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "lvf" / CORNER.name / "second_deck.json").write_text(json.dumps(deck))
    if "verdict" not in skip:
        verdict(tmp_path, left_out=bool(misses))


def verdict(tmp_path, left_out=False, listed=None):
    """The verdict of inv_1 and the without_sigma.txt that it writes, or another list where listed is given."""
    misses = [{"proof": "bench_point", "figure": "delay sigma at the bench point, -6.2% (bound 30%)",
               "command": "b", "commit": "abc"}] if left_out else []
    found = {"corner": CORNER.name, "command": "v", "commit": "abc",
             "cells": {INV: {"sigma_tables": not left_out, "proofs": {}, "misses": misses}}}
    (tmp_path / "build" / "lvf" / CORNER.name).mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "lvf" / CORNER.name / "verdict.json").write_text(json.dumps(found))
    folder = tmp_path / "build" / "lib" / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    names = [INV] if left_out else []
    (folder / lvf.WITHOUT_SIGMA).write_text("".join(f"{name}\n" for name in (names if listed is None else listed)))


def test_report_of_one_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path)
    text = lvf_report.render([CORNER], [INV], "scripts/release", "abc123")
    assert "at commit abc123 from the stored runs of `scripts/release`" in text
    # delay: eight falling points at 0.005 and the rising 0.01 to 0.09 have the median 0.01; slew: ten values of
    # 0.02 among eighteen
    assert ("| tt_025C_1v80 | inv_1 | yes | written | 2 | 100 (28) | 0.0100 | 0.09 | A->Y when 1 rise, 0.1 ns, "
            "0.01 pF, mean 100 ps | 0.0200 | 0.0900 | 15.5 | 9.0 |") in text
    assert "| tt_025C_1v80 inv_1 bench point | `b` | " in text
    assert "| tt_025C_1v80 sigma tables written or left out | `v` | abc |" in text
    assert "Bounded figures missed: 0." in text
    assert "| first interval | 0.12 | 0.002 | rise | transition | 2.100 | 2.000 | +5.0% | not bounded, over 30% |" \
        in text
    assert "| inv_1 A->Y when 1 | seed 1028, 100 samples | rise | late | 1.0320 | 1.0380 | -0.0060 | -16.0% | pass |" \
        in text
    assert "| tt_025C_1v80 | inv_1 A->Y when 1 | 0.4665 | 0.0065 | 1.993 | rise | 5.000 | 6.000 | +20.0% | pass |" \
        in text


def test_report_counts_a_miss(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path, misses=1)
    text = lvf_report.render([CORNER], [INV], "scripts/release", "abc123")
    assert "Bounded figures missed: 1." in text and "| -6.2% | miss |" in text
    assert "| tt_025C_1v80 | inv_1 | yes | left out | 2 |" in text
    assert ("| tt_025C_1v80 | inv_1 | bench point | delay sigma at the bench point, -6.2% (bound 30%) | `b` at abc |"
            in text)
    assert ("At tt_025C_1v80, inv_1 is written without sigma tables, so its chain proof was run on tables that the "
            "shipped library does not carry.") in text


def test_report_of_cells_that_keep_their_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path)
    text = lvf_report.render([CORNER], [INV], "x", "abc")
    assert "None: every cell of the libraries passes every proof of its tables." in text
    assert "chain proof was run on tables that the shipped library does not carry" not in text


@pytest.mark.parametrize("left_out, listed, message", [
    (True, [], "lists no cell, the verdict leaves out inv_1"),
    (False, [INV], "lists inv_1, the verdict leaves out no cell"),
])
def test_report_refuses_a_list_that_is_not_the_verdict(tmp_path, monkeypatch, left_out, listed, message):
    monkeypatch.chdir(tmp_path)
    records(tmp_path)
    verdict(tmp_path, left_out, listed)
    with pytest.raises(lvf_report.LvfReportError, match=message):
        lvf_report.render([CORNER], [INV], "x", "abc")


def test_report_refuses_a_missing_or_garbled_verdict(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path, skip=("verdict",))
    with pytest.raises(lvf_report.LvfReportError, match="the cells have not been judged"):
        lvf_report.render([CORNER], [INV], "x", "abc")
    verdict(tmp_path)
    path = tmp_path / "build" / "lvf" / CORNER.name / "verdict.json"
    path.write_text(path.read_text().replace('"sigma_tables": true', '"sigma_tables": false'))
    with pytest.raises(lvf_report.LvfReportError, match="its tables and its misses disagree"):
        lvf_report.render([CORNER], [INV], "x", "abc")


def test_a_cell_left_out_of_the_library_needs_no_proofs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path, skip=("points", "bench_point", "chain"))
    folder = tmp_path / "build" / "lib" / CORNER.name
    (folder / "shipped.txt").write_text("")
    text = lvf_report.render([CORNER], [INV], "x", "abc")
    assert "| tt_025C_1v80 | inv_1 | left out | - | 2 |" in text and "| inv_1 A->Y when 1 | seed" not in text
    (folder / "shipped.txt").write_text(f"{INV}\n")
    with pytest.raises(lvf_report.LvfReportError, match="points.json: the proof has not been run"):
        lvf_report.render([CORNER], [INV], "x", "abc")


def test_report_without_a_chain_says_so(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path, skip=("chain",))
    assert "No chain proof was run at these corners." in lvf_report.render([CORNER], [INV], "x", "abc")


@pytest.mark.parametrize("skip, message", [(("points",), "points.json: the proof has not been run"),
                                           (("bench_point",), "bench_point.json: the proof has not been run"),
                                           (("second_deck",), "separately written deck has not been run")])
def test_report_refuses_a_missing_proof(tmp_path, monkeypatch, skip, message):
    monkeypatch.chdir(tmp_path)
    records(tmp_path, skip=skip)
    with pytest.raises(lvf_report.LvfReportError, match=message):
        lvf_report.render([CORNER], [INV], "x", "abc")


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / lvf.SIGMAS).unlink(), "cannot read"),
    (lambda folder: (folder / lvf.SETTINGS).write_text('{"samples": 100, "seed": 28, "runs": []}'),
     "records no run"),
    (lambda folder: (folder / lvf.SETTINGS).write_text('{"samples": 100, "seed": 28, "runs": [{"measured": 1}]}'),
     "lacks its samples measured"),
    (lambda folder: (folder / lvf.SETTINGS).write_text('{"samples": 100, "seed": 29, "runs": []}'), "seed 29"),
    (lambda folder: (folder / lvf.SIGMAS).write_text(sigma_text().replace(",0.0005,", ",-0.0005,", 1)),
     "a sigma is negative"),
])
def test_report_refuses_garbled_runs(tmp_path, monkeypatch, edit, message):
    monkeypatch.chdir(tmp_path)
    records(tmp_path)
    edit(tmp_path / "build" / "char" / CORNER.name / INV)
    with pytest.raises(lvf_report.LvfReportError, match=message):
        lvf_report.render([CORNER], [INV], "x", "abc")


def test_garbled_proof_record_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records(tmp_path)
    path = tmp_path / "build" / "lvf" / CORNER.name / INV / "points.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(lvf_report.LvfReportError, match="cannot read the proof's figures"):
        lvf_report.render([CORNER], [INV], "x", "abc")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# seed 28\n", ""), "header line"),
    (lambda text: text.replace(",".join(lvf.SIGMA_COLUMNS), "output,related"), "column line"),
    (lambda text: text.replace(",100,0.1,", ",99,0.1,", 1), "sample count"),
    (lambda text: text.replace(",0.001,", ",fast,", 1), "cannot be read"),
    (lambda text: text.replace("Y,A,,fall,rise", "Y,A,,up,rise", 1), "edge is unknown"),
    (lambda text: text + "Y,A,,rise,fall\n", "expected 14 fields"),
    (lambda text: text[:-1], "cut short"),
    (lambda text: HEADER + ",".join(lvf.SIGMA_COLUMNS) + "\n", "no sigma rows"),
])
def test_sigma_file_refused(tmp_path, change, message):
    path = tmp_path / lvf.SIGMAS
    path.write_text(change(sigma_text()))
    with pytest.raises((LvfError, lvf.derates.StatsError), match=message):
        lvf.read_sigmas(str(path))


def test_sigma_file_read(tmp_path):
    path = tmp_path / lvf.SIGMAS
    path.write_text(sigma_text())
    rows, header = lvf.read_sigmas(str(path))
    assert len(rows) == 18 and header["seed"] == 28
    assert rows[0]["delay_sigma_ns"] == pytest.approx(0.001) and rows[0]["slew_index"] == 0


def test_effort_of_earlier_runs_under_the_same_seed_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(lvf.report, "commit", lambda: "abc")
    lvf.write_settings(str(tmp_path), 100, 28, "first", {"measured": 60, "ngspice_cpu_s": 1.0, "wall_s": 1.0})
    lvf.write_settings(str(tmp_path), 100, 28, "second", {"measured": 40, "ngspice_cpu_s": 2.0, "wall_s": 1.0})
    assert [run["measured"] for run in lvf.read_effort(str(tmp_path))["runs"]] == [60, 40]
    lvf.write_settings(str(tmp_path), 100, 29, "third", {"measured": 100, "ngspice_cpu_s": 3.0, "wall_s": 1.0})
    assert [run["measured"] for run in lvf.read_effort(str(tmp_path))["runs"]] == [100]
