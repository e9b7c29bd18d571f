import json
import os
import stat
from types import SimpleNamespace

import pytest

from uvoc import kit
from uvoc.liberty import read
from uvoc.logic import cell as cell_module
from uvoc.stats import derates, lvf_proofs
from uvoc.stats.lvf_proofs import ProofError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "cases", "lvf", "table", "inv_1.lib")
CORNER = kit.parse_corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"

# the sigma tables of TABLE in ps, rows by slew 0.01, 0.1, 1 ns and columns by load 0.001, 0.01, 0.1 pF
SIGMAS = {("rise", "delay"): [[1, 2, 4], [3, 5, 8], [6, 9, 15]],
          ("rise", "transition"): [[0.2, 0.6, 1.0], [0.8, 1.1, 1.9], [1.5, 2.2, 3.7]],
          ("fall", "delay"): [[0.5, 1.5, 2.5], [2, 3, 6], [4, 7, 12]],
          ("fall", "transition"): [[0.3, 0.4, 0.9], [0.7, 1.3, 2.0], [1.2, 2.5, 4.1]]}


def by_hand(table, place):
    """Bilinear by hand: at 0.04 ns and 0.004 pF, a third into the first interval of both axes, the corner
    weights are 4/9, 2/9, 2/9 and 1/9; at 0.55 ns and 0.07 pF, half through the last slew interval and two
    thirds through the last load interval, they are 1/6, 1/6, 1/3 and 1/3."""
    t = table
    if place == "first":
        return (4 * t[0][0] + 2 * t[1][0] + 2 * t[0][1] + t[1][1]) / 9
    return (t[1][1] + t[2][1]) / 6 + (t[1][2] + t[2][2]) / 3


POINTS = {"first": (0.04, 0.004), "last": (0.55, 0.07)}


def test_hand_calculation_of_the_table():
    assert by_hand(SIGMAS[("rise", "delay")], "first") == pytest.approx(19 / 9)
    assert by_hand(SIGMAS[("rise", "delay")], "last") == pytest.approx(10.0)
    assert by_hand(SIGMAS[("fall", "delay")], "first") == pytest.approx(12 / 9)
    assert by_hand(SIGMAS[("fall", "delay")], "last") == pytest.approx(23 / 3)


@pytest.mark.parametrize("place", ["first", "last"])
def test_uvoc_bilinear_off_the_grid_and_in_the_last_interval(place):
    liberty = read.Library.read(TABLE).cell(INV)
    timing = liberty.timings()[0][1]
    slew, load = POINTS[place]
    for (edge, part), values in SIGMAS.items():
        name = f"ocv_sigma_cell_{edge}" if part == "delay" else f"ocv_sigma_{edge}_transition"
        found = read.bilinear(*liberty.table(timing, name), slew, load)
        assert found == pytest.approx(by_hand(values, place) / 1000, rel=1e-9), (place, edge, part)


@pytest.mark.parametrize("place", ["first", "last"])
def test_opensta_interpolation_off_the_grid_and_in_the_last_interval(tmp_path, place):
    view = cell_module.load("inv_1")
    arc = view.arc("Y", "A")
    slew, load = POINTS[place]
    found = lvf_proofs.sta_sigmas(TABLE, view, arc, 0, slew, load, str(tmp_path))
    assert sorted(found) == ["fall", "rise"]
    for (edge, part), values in SIGMAS.items():
        late, early = found[edge][part]
        expected = by_hand(values, place) / 1000
        assert late == pytest.approx(expected, rel=1e-5), (place, edge, part, late, expected)
        assert early == pytest.approx(expected, rel=1e-5), (place, edge, part, early, expected)
    # the nominal tables are flat: 0.03 ns rising and 0.02 ns falling
    assert found["rise"]["mean"][0] == pytest.approx(0.03, rel=1e-6)
    assert found["fall"]["mean"][0] == pytest.approx(0.02, rel=1e-6)


def fake_sta(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def test_opensta_ended_by_a_signal_fails_the_proof(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_sta(tmp_path, "kill -SEGV $$") + os.pathsep + os.environ["PATH"])
    view = cell_module.load("inv_1")
    with pytest.raises(ProofError, match="OpenSTA ended by signal 11"):
        lvf_proofs.sta_sigmas(TABLE, view, view.arc("Y", "A"), 0, 0.04, 0.004, str(tmp_path / "run"))


@pytest.mark.parametrize("body, message", [
    ("echo 'Warning: something'", "Warning: something"),
    ("exit 3", "exit 3"),
    ("echo 'when_x0 1'", "no path from the rise max input edge"),
])
def test_opensta_warning_exit_or_short_report_fails_the_proof(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", fake_sta(tmp_path, body) + os.pathsep + os.environ["PATH"])
    view = cell_module.load("inv_1")
    with pytest.raises(ProofError, match=message):
        lvf_proofs.sta_sigmas(TABLE, view, view.arc("Y", "A"), 0, 0.04, 0.004, str(tmp_path / "run"))


def point_lines(kinds=("max",), skip=None, extra=""):
    lines = ["when_x0 1"]
    for from_edge, edge in (("rise", "fall"), ("fall", "rise")):
        for kind in kinds:
            if (from_edge, kind) != skip:
                lines.append(f"point {from_edge} {kind} {edge} 2e-11 3e-11")
    return "\n".join(lines) + "\n" + extra


def test_point_report_read_in_ns():
    found, when = lvf_proofs.read_point_report(point_lines(("max", "min")), ("max", "min"))
    assert when == "1"
    assert found[("rise", "min")] == ("fall", pytest.approx(0.02), pytest.approx(0.03))
    negative, _ = lvf_proofs.read_point_report(point_lines().replace("2e-11", "-2e-11", 1), ("max",))
    assert negative[("rise", "max")][1] == pytest.approx(-0.02)


@pytest.mark.parametrize("text, message", [
    (point_lines(extra="arrival 3\n"), "garbled"),
    (point_lines(skip=("fall", "max")), "no path from the fall max"),
    (point_lines(("max", "min")), "a min path"),
    (point_lines(extra="point rise max fall 1e-11 1e-11\n"), "twice"),
    (point_lines(extra="when_x0 !B\n"), "2 enabled timing groups"),
    (point_lines().replace("when_x0 1\n", ""), "0 enabled timing groups"),
    (point_lines().replace("3e-11", "-3e-11", 1), "a positive one"),
    (point_lines().replace("3e-11", "nan", 1), "a positive one"),
    (point_lines().replace("3e-11", "slow", 1), "not a number"),
])
def test_point_report_refused(text, message):
    with pytest.raises(ProofError, match=message):
        lvf_proofs.read_point_report(text, ("max",))


@pytest.mark.parametrize("late, mean, early", [(1.1, 1.0, 0.9), (1.0, 1.0, 1.0)])
def test_sigma_of_bounds_in_order(late, mean, early):
    assert lvf_proofs.sigma_of(late, mean, early, "x") == pytest.approx(((late - mean) / 3, (mean - early) / 3))


@pytest.mark.parametrize("late, mean, early", [(0.9, 1.0, 1.1), (0.99, 1.0, 0.9), (1.1, 1.0, 1.01)])
def test_sigma_of_bounds_out_of_order(late, mean, early):
    with pytest.raises(ProofError, match="out of order"):
        lvf_proofs.sigma_of(late, mean, early, "x")


@pytest.mark.parametrize("table, passes", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False),
                                           (1.0, True)])
def test_agreement_just_past_the_bound_both_ways(table, passes):
    error, passed = lvf_proofs.agreement(table, 1.0)
    assert error == pytest.approx(table - 1.0) and passed is passes


@pytest.mark.parametrize("table, passes", [(13.0, True), (7.0, True), (13.001, False), (6.999, False)])
def test_agreement_at_the_bound_passes_and_a_hundredth_past_it_fails(table, passes):
    error, passed = lvf_proofs.agreement(table, 10.0)
    assert abs(error) == pytest.approx(0.3 if passes else 0.3001, abs=1e-12) and passed is passes


@pytest.mark.parametrize("table, measured", [(1.0, 0.0), (1.0, -0.1), (1.0, float("nan")), (-0.1, 1.0),
                                             (float("inf"), 1.0)])
def test_agreement_refuses_values_that_are_not_sigmas(table, measured):
    with pytest.raises(ProofError):
        lvf_proofs.agreement(table, measured)


def test_points_between_the_indices():
    assert lvf_proofs.between([0, 6, 11]) == [3, 8]
    assert lvf_proofs.between([0, 6, 12]) == [3, 9]
    assert lvf_proofs.between([0, 2, 4]) == [1, 3]
    for indices in ([0, 1, 2], [0, 2, 3], [0, 1, 3]):
        with pytest.raises(ProofError, match="no value between"):
            lvf_proofs.between(indices)


def fake_cell(centres):
    """A view of one arc whose conditions have the given (rise, fall) centre delays, and its Liberty."""
    conditions = [SimpleNamespace(when=lambda k=k: f"c{k}", side={}) for k in range(len(centres))]
    arc = SimpleNamespace(output="Y", related="A", conditions=conditions)
    liberty = SimpleNamespace(arc_timing=lambda arc, condition: conditions.index(condition),
                              centre=lambda timing, edge: centres[timing][0 if edge == "rise" else 1])
    return SimpleNamespace(name="cell", arcs=[arc]), liberty


@pytest.mark.parametrize("centres, picked", [([(1.0, 2.2), (1.5, 1.6)], 0), ([(1.5, 1.6), (1.0, 2.2)], 1),
                                             ([(1.0, 1.0), (1.0, 1.1)], 1), ([(1.0, 1.1), (1.0, 1.0)], 0)])
def test_proof_condition_is_the_slowest_in_either_order(centres, picked):
    view, liberty = fake_cell(centres)
    arc, index = lvf_proofs.proof_condition(view, liberty)
    assert index == picked


# the bench point against pocv.csv

def bench_files(tmp_path, monkeypatch, pocv_sigmas, entries=None):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "bench" / CORNER.name
    folder.mkdir(parents=True)
    entries = entries if entries is not None else [
        {"cell": INV, "related": "A", "output": "Y", "when": "", "in_edge": "rise", "out_edge": "fall",
         "input_slew_ns": 0.04, "load_pf": 0.004},
        {"cell": INV, "related": "A", "output": "Y", "when": "", "in_edge": "fall", "out_edge": "rise",
         "input_slew_ns": 0.55, "load_pf": 0.07}]
    (folder / "bench.json").write_text(json.dumps({"arcs": entries}))
    run = tmp_path / "run"
    run.mkdir()
    rows = [{"cell": INV, "related": "A", "output": "Y", "when": "", "in_edge": in_edge, "out_edge": out_edge,
             "samples": 100, "mean_ns": 0.05, "sigma_ns": sigma, "sigma_over_mean": sigma / 0.05}
            for (in_edge, out_edge), sigma in pocv_sigmas.items()]
    derates.write_pocv(run / "pocv.csv", rows, {"corner": CORNER.name, "samples": 100, "seed": 1028,
                                                "command": "uvoc mc"})
    return str(run)


def test_bench_point_by_hand(tmp_path, monkeypatch):
    fall = by_hand(SIGMAS[("fall", "delay")], "first") / 1000
    rise = by_hand(SIGMAS[("rise", "delay")], "last") / 1000
    run = bench_files(tmp_path, monkeypatch, {("rise", "fall"): fall / 1.2999, ("fall", "rise"): rise / 1.3001})
    rows, header = lvf_proofs.bench_points(CORNER, run, TABLE)
    found = {row["in_edge"]: row for row in rows}
    assert found["rise"]["lvf_sigma_ns"] == pytest.approx(fall, rel=1e-9) and found["rise"]["passed"]
    assert found["fall"]["lvf_sigma_ns"] == pytest.approx(rise, rel=1e-9) and not found["fall"]["passed"]
    assert all(row["inside"] for row in rows) and header["seed"] == 1028


def test_bench_point_without_a_pocv_row_or_a_bench_fails(tmp_path, monkeypatch):
    run = bench_files(tmp_path, monkeypatch, {("rise", "fall"): 0.001})
    with pytest.raises(ProofError, match="has no row of this bench arc and edge"):
        lvf_proofs.bench_points(CORNER, run, TABLE)


def test_bench_point_with_a_garbled_bench_file_fails(tmp_path, monkeypatch):
    entries = [{"cell": INV, "related": "A", "output": "Y", "when": "", "in_edge": "rise", "out_edge": "fall",
                "input_slew_ns": "fast", "load_pf": 0.004}]
    run = bench_files(tmp_path, monkeypatch, {("rise", "fall"): 0.001}, entries)
    with pytest.raises(ProofError, match="cannot read the bench points"):
        lvf_proofs.bench_points(CORNER, run, TABLE)


def test_bench_point_of_a_library_without_sigma_tables_fails(tmp_path, monkeypatch):
    plain = tmp_path / "plain.lib"
    text = open(TABLE).read()
    start = text.index("                ocv_sigma_cell_rise")
    plain.write_text(text[:start] + text[text.index("            }\n        }\n    }\n}", start):])
    run = bench_files(tmp_path, monkeypatch, {("rise", "fall"): 0.001, ("fall", "rise"): 0.001})
    with pytest.raises(ProofError, match="ocv_sigma_cell_"):
        lvf_proofs.bench_points(CORNER, run, str(plain))
