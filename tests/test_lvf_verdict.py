import glob
import json
import os

import pytest

from uvoc import kit
from uvoc.stats import lvf, lvf_proofs, lvf_verdict
from uvoc.stats.lvf_verdict import VerdictError

CORNER = kit.parse_corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
KEY = f"lvf:release:{INV}/{CORNER.name}"
OTHER_ROWS = "ring:sky130_fd_sc_hd__a221oi_1:3:A1=0   the 3-stage ring misses\n# a comment line\n\n"


def point_row(cell, table=1.0, fresh=1.0, early=None, part="delay", out_edge="rise"):
    """A row of the proof between the indices, judged by the proof's own agreement; sigmas in ps."""
    early = table if early is None else early
    late_error, late_passed = lvf_proofs.agreement(table, fresh)
    early_error, early_passed = lvf_proofs.agreement(early, fresh)
    return {"cell": cell, "related": "A", "output": "Y", "when": "", "place": "first interval", "slew_index": 3,
            "load_index": 3, "slew_ns": 0.122474, "load_pf": 0.00113824, "out_edge": out_edge, "part": part,
            "sta_mean_ns": 0.02, "fresh_mean_ns": 0.02, "sta_sigma_ns": table / 1000,
            "sta_early_sigma_ns": early / 1000, "fresh_sigma_ns": fresh / 1000, "error": late_error,
            "early_error": early_error, "bounded": part == "delay", "passed": late_passed and early_passed}


def bench_row(cell, table=1.6, measured=1.5):
    error, passed = lvf_proofs.agreement(table, measured)
    return {"cell": cell, "related": "A", "output": "Y", "when": "", "in_edge": "rise", "out_edge": "fall",
            "slew_ns": 0.02556, "load_pf": 0.005572, "inside": True, "lvf_sigma_ns": table / 1000,
            "pocv_sigma_ns": measured / 1000, "pocv_mean_ns": 0.03, "error": error, "passed": passed}


def counted(rows):
    return sum(not row["passed"] for row in rows if row.get("bounded", True))


def proofs(tmp_path, cell, points=None, bench=None, chain_passed=None):
    """The LVF run and the proofs' figures of one cell as the proofs record them."""
    folder = tmp_path / "build" / "char" / CORNER.name / cell
    folder.mkdir(parents=True)
    (folder / lvf.SETTINGS).write_text(json.dumps({"samples": 100, "seed": 28}))
    points = points or [point_row(cell), point_row(cell, 2.0, 1.0, part="transition")]
    bench = bench or [bench_row(cell)]
    lvf_proofs.record(CORNER, cell, "points", {"proof": "points", "command": "p", "samples": 100, "seed": 1028,
                                                "rows": points, "misses": counted(points)})
    lvf_proofs.record(CORNER, cell, "bench_point", {"proof": "bench", "command": "b", "samples": 100, "seed": 2028,
                                                     "rows": bench, "misses": counted(bench)})
    if chain_passed is not None:
        rows = [{"launch": "rise", "kind": "late", "sta_derate": 1.036, "mc_derate": 1.0304, "difference": 0.0056,
                 "excess_error": 0.182 if chain_passed else 0.35, "passed": chain_passed}]
        lvf_proofs.record(CORNER, cell, "chain", {"proof": "chain", "command": "c", "samples": 100, "seed": 1007,
                                                   "depth": 11, "condition": ["A", "Y", ""], "rows": rows,
                                                   "misses": counted(rows)})


def second_deck(tmp_path, cell, rise=(6.0, 5.5), fall=(13.0, 15.5)):
    rows = []
    for out_edge, (deck, written) in (("rise", rise), ("fall", fall)):
        error, passed = lvf_proofs.agreement(written, deck)
        rows.append({"out_edge": out_edge, "deck_mean_ns": 0.02, "deck_sigma_ns": deck / 1000,
                     "lvf_sigma_ns": written / 1000, "error": error, "passed": passed})
    content = {"proof": "second_deck", "corner": CORNER.name, "cell": cell, "related": "A", "output": "Y",
               "when": "", "slew_ns": 0.4665, "load_pf": 0.0005, "ratio": 2.79, "samples": 100, "rows": rows,
               "misses": counted(rows), "command": "d", "commit": "abc"}
    folder = tmp_path / "build" / "lvf" / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "second_deck.json").write_text(json.dumps(content))


def run(tmp_path, capsys, cells=(INV,), pending=""):
    (tmp_path / "cells.txt").write_text("".join(f"{cell}\n" for cell in cells))
    (tmp_path / "pending").write_text(OTHER_ROWS + pending)
    code = lvf_verdict.main(["cells", "--corner", CORNER.name, "--cells", str(tmp_path / "cells.txt"),
                             "--pending", str(tmp_path / "pending"), "--command", "scripts/release"])
    out, err = capsys.readouterr()
    listed = (tmp_path / "build" / "lib" / CORNER.name / lvf.WITHOUT_SIGMA)
    return code, out, err, lvf.read_without_sigma(str(listed.parent)) if listed.exists() else None


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(lvf_proofs.report, "commit", lambda: "abc")
    monkeypatch.setattr(lvf_verdict.report, "commit", lambda: "abc")
    return tmp_path


def test_a_cell_that_passes_keeps_its_tables(build, capsys):
    proofs(build, INV)
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys)
    assert code == 0, out + err
    assert listed == set()
    assert f"| {CORNER.name} | inv_1 | pass | pass | pass | - | written |" in out
    saved = lvf_verdict.read_verdict(CORNER)
    assert saved["cells"][INV]["sigma_tables"] is True and saved["command"].startswith("python -m uvoc.stats")


def test_a_miss_between_the_indices_leaves_the_tables_out_and_needs_its_row(build, capsys):
    proofs(build, INV, points=[point_row(INV, 4.797, 3.667), point_row(INV, 2.0, 1.0, part="transition")])
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys)
    assert code == 1 and listed == {INV}
    figure = ("delay sigma between the indices, A->Y when 1 rise output, first interval (0.122474 ns, 1.138 fF): "
              "OpenSTA 4.797 ps against 3.667 ps fresh (seed 1028), +30.8% (bound 30%)")
    assert f"left out of LVF but not on the pending list: {KEY}   sigma tables left out of the {CORNER.name} " \
           f"library: {figure} (scripts/release at abc)" in out
    assert f"left out of LVF: {INV}/{CORNER.name}: {figure}" in out
    assert lvf_verdict.read_verdict(CORNER)["cells"][INV]["misses"][0]["figure"] == figure

    code, out, err, listed = run(build, capsys, pending=f"{KEY}   the delay sigma misses\n")
    assert code == 0 and listed == {INV}, out


def test_a_listed_cell_that_passes_fails_until_its_row_is_removed(build, capsys):
    proofs(build, INV)
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys, pending=f"{KEY}   an earlier miss\n")
    assert code == 1 and listed == set()
    assert f"{KEY} passes every LVF proof at {CORNER.name} but stands in signoff/pending: remove the row" in out
    assert run(build, capsys)[0] == 0


def test_a_row_of_a_cell_not_proven_at_the_corner_fails(build, capsys):
    proofs(build, INV)
    second_deck(build, INV)
    key = f"lvf:release:{BUF}/{CORNER.name}"
    code, out, err, listed = run(build, capsys, pending=f"{key}   left out\nlvf:release:{BUF}/ss_n40C_1v60   other\n")
    assert code == 1 and out.count("stands in signoff/pending") == 1
    assert f"{key} stands in signoff/pending, but the cell was not proven at {CORNER.name}" in out


@pytest.mark.parametrize("table, measured, kept", [(13.0, 10.0, True), (7.0, 10.0, True), (13.001, 10.0, False),
                                                   (6.999, 10.0, False)])
def test_the_bound_both_ways(build, capsys, table, measured, kept):
    rows = [point_row(INV, table, measured), point_row(INV, 1.0, 1.0, out_edge="fall")]
    assert rows[0]["error"] == pytest.approx((table - measured) / measured)
    proofs(build, INV, points=rows)
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys, pending="" if kept else f"{KEY}   the delay sigma misses\n")
    assert code == 0, out + err
    assert listed == (set() if kept else {INV})


@pytest.mark.parametrize("late, early, shown", [(4.797, 3.9, "OpenSTA 4.797 ps against 3.667 ps fresh"),
                                                (3.9, 4.797, "OpenSTA 4.797 ps against 3.667 ps fresh"),
                                                (2.5, 3.9, "OpenSTA 2.500 ps against 3.667 ps fresh")])
def test_the_figure_takes_the_sigma_further_off_in_either_order(late, early, shown):
    row = point_row(INV, late, 3.667, early=early)
    assert not row["passed"]
    assert shown in lvf_verdict.points_figure(row, {"seed": 1028})


def test_a_bench_point_miss_leaves_the_tables_out(build, capsys):
    proofs(build, INV, bench=[bench_row(INV), bench_row(INV, 2.15, 1.5)])
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys, pending=f"{KEY}   the bench point misses\n")
    assert code == 0 and listed == {INV}
    assert "delay sigma at the bench point, inv_1 A->Y when 1 rise/fall (0.02556 ns, 5.572 fF): tables 2.150 ps " \
           "against 1.500 ps in pocv.csv (seed 2028), +43.3% (bound 30%)" in out


def test_the_separate_deck_judges_its_own_cell_only(build, capsys):
    proofs(build, INV)
    proofs(build, BUF)
    second_deck(build, BUF, fall=(10.0, 13.5))
    code, out, err, listed = run(build, capsys, cells=(INV, BUF), pending=f"lvf:release:{BUF}/{CORNER.name}   x\n")
    assert code == 0 and listed == {BUF}, out
    assert f"| {CORNER.name} | buf_1 | pass | pass | miss | - | left out |" in out
    assert f"| {CORNER.name} | inv_1 | pass | pass | - | - | written |" in out


def test_a_chain_miss_leaves_the_tables_out(build, capsys):
    proofs(build, INV, chain_passed=False)
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys, pending=f"{KEY}   the chain misses\n")
    assert code == 0 and listed == {INV}
    assert "11-stage chain A->Y when 1, rise launch, late derate 1.0360 against 1.0304 (seed 1007), excess error " \
           "+35.0% (bound 0.02 and 30% of the excess)" in out


def test_a_chain_that_passes_is_shown(build, capsys):
    proofs(build, INV, chain_passed=True)
    second_deck(build, INV)
    code, out, err, listed = run(build, capsys)
    assert code == 0 and f"| {CORNER.name} | inv_1 | pass | pass | pass | pass | written |" in out


def garble_misses(build):
    path = build / "build" / "lvf" / CORNER.name / INV / "points.json"
    path.write_text(path.read_text().replace('"misses": 0', '"misses": 1'))


def garble_result(build):
    path = build / "build" / "lvf" / CORNER.name / INV / "bench_point.json"
    path.write_text(path.read_text().replace('"passed": true', '"passed": "yes"'))


@pytest.mark.parametrize("edit, message", [
    (lambda build: (build / "build" / "lvf" / CORNER.name / INV / "points.json").unlink(),
     "points.json: the proof has not been run"),
    (lambda build: (build / "build" / "lvf" / CORNER.name / INV / "bench_point.json").unlink(),
     "bench_point.json: the proof has not been run"),
    (lambda build: (build / "build" / "lvf" / CORNER.name / "second_deck.json").unlink(),
     "separately written deck has not been run"),
    (lambda build: (build / "build" / "char" / CORNER.name / INV / lvf.SETTINGS).unlink(), "no LVF run"),
    (garble_misses, "1 misses recorded, its rows give 0"),
    (garble_result, "a row without its result"),
    (lambda build: (build / "build" / "lvf" / CORNER.name / INV / "points.json").write_text("{"),
     "cannot read the proof's figures"),
])
def test_a_missing_or_garbled_figure_stops_the_verdict(build, capsys, edit, message):
    proofs(build, INV)
    second_deck(build, INV)
    edit(build)
    code, out, err, listed = run(build, capsys)
    assert code == 2 and message in err, err
    assert listed is None


@pytest.mark.parametrize("old, new, message", [('"misses": 0', '"misses": 1', "1 misses recorded"),
                                              ('"passed": true', '"passed": 1', "output has no result"),
                                              ('"cell": ', '"cells": ', "cannot read its figures")])
def test_a_garbled_separate_deck_stops_the_verdict(build, capsys, old, new, message):
    proofs(build, INV)
    second_deck(build, INV, fall=(13.0, 14.0))
    path = build / "build" / "lvf" / CORNER.name / "second_deck.json"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    code, out, err, listed = run(build, capsys)
    assert code == 2 and message in err, err


def test_a_deck_of_a_cell_not_judged_stops_the_verdict(build, capsys):
    proofs(build, INV)
    second_deck(build, BUF)
    code, out, err, listed = run(build, capsys)
    assert code == 2 and "took sky130_fd_sc_hd__buf_1, which is not among the cells judged" in err


@pytest.mark.parametrize("text, message", [("lvf:release:x/tt_025C_1v80\n", "has no reason"),
                                           ("a   one\na   two\n", "a is listed twice")])
def test_a_garbled_pending_list_stops(tmp_path, text, message):
    (tmp_path / "pending").write_text(text)
    with pytest.raises(VerdictError, match=message):
        lvf_verdict.read_pending(str(tmp_path / "pending"))


def test_pending_rows_and_comments(tmp_path):
    (tmp_path / "pending").write_text(OTHER_ROWS + f"{KEY}   a reason with  spaces\n")
    assert lvf_verdict.read_pending(str(tmp_path / "pending")) == {
        "ring:sky130_fd_sc_hd__a221oi_1:3:A1=0": "the 3-stage ring misses", KEY: "a reason with  spaces"}


# the slew sigma between the indices

def transition(build, capsys, pending, some=False):
    (build / "cells.txt").write_text(f"{INV}\n{BUF}\n")
    (build / "pending").write_text(OTHER_ROWS + pending)
    code = lvf_verdict.main(["transition", "--corners", CORNER.name, "--cells", str(build / "cells.txt"),
                             "--pending", str(build / "pending")] + (["--some"] if some else []))
    out, err = capsys.readouterr()
    return code, out, err


def slew_rows(cell, first, second, fresh=1.0):
    return [point_row(cell), point_row(cell, first, fresh, part="transition"),
            point_row(cell, second, fresh, part="transition", out_edge="fall")]


@pytest.mark.parametrize("pending, code, line", [
    (f"{lvf_verdict.TRANSITION_ROW}   over 30%\n", 0, f"listed miss: {lvf_verdict.TRANSITION_ROW}"),
    ("", 1, f"the slew sigma misses 30% and {lvf_verdict.TRANSITION_ROW} is not in signoff/pending"),
])
def test_a_slew_sigma_over_the_bound_passes_only_as_the_listed_miss(build, capsys, pending, code, line):
    proofs(build, INV, points=slew_rows(INV, 2.182, 1.1))
    proofs(build, BUF, points=slew_rows(BUF, 1.2, 0.6))
    found, out, err = transition(build, capsys, pending)
    assert found == code and line in out, out + err
    assert "slew sigma between the indices: 2 of 4 over 30%, worst +118.2% (tt_025C_1v80 inv_1 rise output, " \
           "first interval)" in out
    assert "| tt_025C_1v80 | inv_1 | A->Y when 1 | first interval | rise | 2.182 | 1.000 | +118.2% | no |" in out


@pytest.mark.parametrize("first, second, worst", [(1.6, 0.3, "-70.0%"), (0.3, 1.6, "-70.0%"), (1.8, 0.4, "+80.0%")])
def test_the_worst_slew_sigma_in_either_order(build, capsys, first, second, worst):
    proofs(build, INV, points=slew_rows(INV, first, second))
    proofs(build, BUF, points=slew_rows(BUF, 1.0, 1.0))
    found, out, err = transition(build, capsys, f"{lvf_verdict.TRANSITION_ROW}   over 30%\n")
    assert found == 0 and f"2 of 4 over 30%, worst {worst}" in out, out


@pytest.mark.parametrize("pending, code, line", [
    (f"{lvf_verdict.TRANSITION_ROW}   over 30%\n", 1,
     f"{lvf_verdict.TRANSITION_ROW} passes everywhere but stands in signoff/pending: remove the row"),
    ("", 0, "slew sigma between the indices: all 4 within 30%"),
])
def test_every_slew_sigma_within_the_bound(build, capsys, pending, code, line):
    proofs(build, INV, points=slew_rows(INV, 13.0, 7.0, fresh=10.0))
    proofs(build, BUF, points=slew_rows(BUF, 1.0, 1.0))
    found, out, err = transition(build, capsys, pending)
    assert found == code and line in out, out + err


@pytest.mark.parametrize("first, code", [(13.0, 0), (13.001, 1)])
def test_some_of_the_release_corners_keep_the_listed_row(build, capsys, first, code):
    proofs(build, INV, points=slew_rows(INV, first, 7.0, fresh=10.0))
    proofs(build, BUF, points=slew_rows(BUF, 1.0, 1.0))
    found, out, err = transition(build, capsys, "", some=True)
    assert found == code, out + err
    found, out, err = transition(build, capsys, f"{lvf_verdict.TRANSITION_ROW}   over 30%\n", some=True)
    assert found == 0, out + err
    if first == 13.0:
        assert f"{lvf_verdict.TRANSITION_ROW} stays in signoff/pending for the corners not run here" in out


def test_the_slew_sigma_takes_the_cells_of_the_library(build, capsys):
    proofs(build, INV, points=slew_rows(INV, 1.0, 1.0))
    folder = build / "build" / "lib" / CORNER.name
    folder.mkdir(parents=True)
    (folder / "shipped.txt").write_text(f"{INV}\n")
    found, out, err = transition(build, capsys, "")
    assert found == 0 and "all 2 within 30%" in out, out + err
    (folder / "shipped.txt").write_text(f"{INV}\n{BUF}\n")
    found, out, err = transition(build, capsys, "")
    assert found == 2 and f"{BUF}/points.json: the proof has not been run" in err


def test_a_proof_without_slew_sigmas_stops_the_listed_step(build, capsys):
    proofs(build, INV, points=[point_row(INV)])
    proofs(build, BUF)
    found, out, err = transition(build, capsys, "")
    assert found == 2 and "gives no slew sigma" in err


def test_row_key_names_no_signoff_configuration():
    # signoff refuses a row of one of its configurations whose second field is not one of its checks
    configurations = {os.path.basename(path)[:-5] for path in glob.glob(os.path.join(os.path.dirname(__file__), "..",
                                                                                          "signoff", "*.toml"))
                      if not path.endswith(".limits.toml")}
    assert "release" in configurations
    for name in configurations:
        assert lvf_verdict.pending_key(name, INV, CORNER.name).split(":")[0] not in configurations
