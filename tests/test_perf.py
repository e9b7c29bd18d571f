import json

import pytest

from uvoc import perf
from uvoc.char import grid
from uvoc.perf import PerfError


def char_stats(points=400, waveforms=30.0, rows=80.0, capacitance=10.0):
    phases = {"waveforms": {"ngspice_cpu_s": waveforms, "wall_s": 20.0},
              "rows": {"ngspice_cpu_s": rows, "wall_s": 45.0},
              "capacitance": {"ngspice_cpu_s": capacitance, "wall_s": 5.0}}
    return {"corner": "tt_025C_1v80", "cells": ["sky130_fd_sc_hd__inv_1"], "points_planned": points,
            "points_measured": points, "ngspice_cpu_s": waveforms + rows + capacitance, "wall_s": 72.0,
            "workers": 2, "phases": phases}


def bare(points=400, cpu=80.0):
    return {"points": points, "sessions": 2, "retried_rows": 0, "ngspice_cpu_s": cpu, "wall_s": 41.0,
            "largest_difference": 0.0}


def test_compare_by_hand():
    figures = perf.compare(char_stats(), 126.0, bare())
    # 80 s over 400 points; 120 s over 400; (120 + 6) s over 400
    assert figures["bare_s_per_point"] == pytest.approx(0.2)
    assert figures["char_ngspice_s_per_point"] == pytest.approx(0.3)
    assert figures["char_s_per_point"] == pytest.approx(0.315)
    assert figures["uvoc_own_cpu_s"] == pytest.approx(6.0)
    assert figures["ratio"] == pytest.approx(1.575)
    assert figures["ratio_ngspice"] == pytest.approx(1.5)


def test_compare_bare_faster_than_char_and_the_other_way():
    slow = perf.compare(char_stats(), 120.0, bare(cpu=240.0))
    assert slow["ratio"] == pytest.approx(0.5) and slow["uvoc_own_cpu_s"] == 0.0
    fast = perf.compare(char_stats(), 120.0, bare(cpu=60.0))
    assert fast["ratio"] == pytest.approx(2.0)


@pytest.mark.parametrize("stats, process, bare_run, message", [
    (char_stats(), 126.0, bare(points=399), "the bare transients measured 399 points, uvoc char 400"),
    (char_stats(points=0), 126.0, bare(points=0), "uvoc char measured no point"),
    (char_stats(), 126.0, bare(cpu=0.0), "the bare transients took no CPU"),
    (char_stats(), 119.0, bare(), "less than its ngspice runs"),
], ids=["other-points", "no-points", "no-bare-cpu", "process-below-ngspice"])
def test_compare_refuses(stats, process, bare_run, message):
    with pytest.raises(PerfError, match=message):
        perf.compare(stats, process, bare_run)


def test_compare_just_inside_the_rounding():
    # stats round ngspice CPU to 0.1 s, so a process 0.4 s below it is rounding, 0.6 s is not
    assert perf.compare(char_stats(), 119.6, bare())["uvoc_own_cpu_s"] == 0.0
    with pytest.raises(PerfError):
        perf.compare(char_stats(), 119.4, bare())


def test_grid_ratio_by_hand():
    assert perf.grid_ratio({"ngspice_cpu_s": 300.0}, char_stats()) == pytest.approx(2.5)
    with pytest.raises(PerfError, match="took no CPU"):
        perf.grid_ratio({"ngspice_cpu_s": 300.0}, char_stats(waveforms=0.0, rows=0.0, capacitance=0.0))


def test_char_statistics_read(tmp_path):
    path = tmp_path / "stats.json"
    path.write_text(json.dumps(char_stats()))
    assert perf.read_char_stats(str(path)) == char_stats()


def test_char_statistics_missing(tmp_path):
    with pytest.raises(PerfError, match="cannot read char statistics"):
        perf.read_char_stats(str(tmp_path / "stats.json"))


def drop_phases(stats):
    del stats["phases"]


def drop_rows(stats):
    del stats["phases"]["rows"]


def text_points(stats):
    stats["points_measured"] = "400"


def wrong_sum(stats):
    stats["ngspice_cpu_s"] = 121.0


def negative_wall(stats):
    stats["phases"]["capacitance"]["wall_s"] = -5.0


@pytest.mark.parametrize("garble, message", [
    (drop_phases, "no phases"),
    (drop_rows, "phase rows has no ngspice_cpu_s"),
    (text_points, "points_measured is missing or not a number"),
    (wrong_sum, "is not the sum of its phases"),
    (negative_wall, "phase capacitance has no wall_s"),
], ids=["no-phases", "no-rows", "text-points", "sum", "negative"])
def test_char_statistics_garbled(tmp_path, garble, message):
    stats = char_stats()
    garble(stats)
    path = tmp_path / "stats.json"
    path.write_text(json.dumps(stats))
    with pytest.raises(PerfError, match=message):
        perf.read_char_stats(str(path))


@pytest.mark.parametrize("text", ["", "{\"points_measured\": 4", "[]"], ids=["empty", "cut-short", "a-list"])
def test_char_statistics_not_a_record(tmp_path, text):
    path = tmp_path / "stats.json"
    path.write_text(text)
    with pytest.raises(PerfError):
        perf.read_char_stats(str(path))


def test_report_figures():
    run = {"cells": ["sky130_fd_sc_hd__inv_1"], "stats": char_stats(), "process": {"wall_s": 75.0},
           "bare": bare(), "figures": perf.compare(char_stats(), 126.0, bare())}
    passes = [{"pass": 1, "slews": 7, "loads": 7, "twin": {"ngspice_cpu_s": 40.0, "wall_s": 21.0},
               "measure": {"ngspice_cpu_s": 100.0, "wall_s": 52.0, "points_planned": 1352,
                           "points_measured": 1352}}]
    stats = grid.summary("sky130_fd_sc_hd__inv_1", "ss_100C_1v40", "ss_100C_1v40", "uvoc grid", 2, passes, 75.0)
    refined = {"cell": "sky130_fd_sc_hd__inv_1", "corner": "ss_100C_1v40", "stats": stats, "char": char_stats(),
               "ratio": perf.grid_ratio(stats, char_stats()), "grid": (9, 8)}
    text = perf.render("scripts/bench --jobs 2", "0123456789ab", 2, perf.kit.parse_corner("tt_025C_1v80"), run,
                       refined, ((1.0, 2.0, 3.0), (4.0, 5.0, 6.0)))
    assert "at commit 0123456789ab" in text
    assert "| CPU a point | 0.3150 s | 0.2000 s |" in text
    assert "1.57 times the CPU of the bare transients a point (1.50 times on ngspice's CPU alone)" in text
    # 140 s against 120 s
    assert "took 140.0 s of ngspice CPU and the characterisation 120.0 s, 1.17 times" in text
    assert "1.00 / 2.00 / 3.00 before the run and 4.00 / 5.00 / 6.00 after it" in text


class Target:
    def __init__(self, output):
        self.output, self.out_edge = output, "rise"


class Row:
    def __init__(self, name, stop, crosses_after):
        self.related, self.in_edge, self.slew, self.stop = "A", "rise", 0.01, stop
        self.name, self.crosses_after = name, crosses_after
        self.targets = [Target("Y")]
        self.point_keys = {"Y": [f"{name}:0", f"{name}:1"]}


class Bench:
    def results(self, values, name, output, out_edge, count):
        return [values.get(f"{name}_{k}") for k in range(count)]


class Plan:
    """A cell whose rows cross once their stop time reaches crosses_after; session decks are their
    rows with stop times, which the fake ngspice reads back."""

    def __init__(self, rows):
        self.view = type("View", (), {"name": "sky130_fd_sc_hd__inv_1"})()
        self.bench, self.loads, self.rows = Bench(), [0.001, 0.01], rows
        self.store = type("Store", (), {"points": {}})()
        for row in rows:
            for j, key in enumerate(row.point_keys["Y"]):
                self.store.points[key] = {"delay_ns": 0.1 * (j + 1), "transition_ns": 0.2 * (j + 1)}

    def session_deck(self, rows):
        return [(row, stop) for row, stop in rows]


def fake_run(decks_seen):
    def run(folder, deck):
        decks_seen.append([(row.name, stop) for row, stop in deck])
        values = {}
        for k, (row, stop) in enumerate(deck):
            if stop >= row.crosses_after:
                values[f"r{k}_0"], values[f"r{k}_1"] = (0.1, 0.2), (0.2, 0.402)
        return values
    return run


def test_bare_rows_run_again_at_twice_their_stop(monkeypatch):
    seen = []
    monkeypatch.setattr(perf.decks, "run", fake_run(seen))
    plan = Plan([Row("a", 1.0, 1.0), Row("b", 1.0, 3.0), Row("c", 2.0, 2.0)])
    bare = perf.run_bare([(plan, plan.rows)], 2, "unused")
    # b runs at 1, 2 and 4 ns; only it is run again
    assert seen == [[("a", 1.0), ("b", 1.0), ("c", 2.0)], [("b", 2.0)], [("b", 4.0)]]
    assert bare["points"] == 6 and bare["sessions"] == 3 and bare["retried_rows"] == 1
    # 0.402 against a stored 0.4
    assert bare["largest_difference"] == pytest.approx(0.005)


def test_bare_row_that_never_crosses_fails(monkeypatch):
    monkeypatch.setattr(perf.decks, "run", fake_run([]))
    plan = Plan([Row("a", 1.0, 1.0), Row("b", 1.0, 5.0)])
    with pytest.raises(PerfError, match="found no crossing within 4 ns"):
        perf.run_bare([(plan, plan.rows)], 1, "unused")


@pytest.mark.parametrize("largest, text", [(0.0, "equal the stored points exactly"),
                                           (0.00012345, "by at most 0.0123%")])
def test_agreement_of_the_bare_values(largest, text):
    assert text in perf.agreement(largest)
