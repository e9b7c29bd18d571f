import math
import re
import threading

import pytest

from uvoc import decks, kit
from uvoc.char import grid, measure, stage, store, twin, waveform
from uvoc.char.measure import MeasureError
from uvoc.logic import cell

CORNER = kit.parse_corner("tt_025C_1v80")
LOADS = [0.0005, 0.005, 0.05]


@pytest.fixture(scope="module")
def xnor():
    view = cell.load("xnor2_1")
    header = kit.kit_header(kit.kit_liberties()[CORNER.name])
    return view, header


def test_load_estimates_by_hand():
    # log-log between samples: slew 0.1 at 0.001 pF, 0.4 at 0.004 pF, 1.6 at 0.032 pF
    samples = [(0.0, 0.02), (0.004, 0.4), (0.001, 0.1), (0.032, 1.6)]
    estimates = grid.load_estimates(samples, [0.2, 0.8, 0.4])
    assert estimates[0] == pytest.approx(0.002)
    # last interval: half way in log slew between 0.4 and 1.6 is half way in log load between 0.004 and 0.032
    assert estimates[1] == pytest.approx(math.sqrt(0.004 * 0.032))
    assert estimates[2] == pytest.approx(0.004)


def test_load_estimates_need_two_loaded_samples():
    with pytest.raises(MeasureError, match="fewer than two loaded twin samples"):
        grid.load_estimates([(0.0, 0.02), (0.001, 0.1)], [0.2])


def test_points_deck_sets_each_load(xnor):
    view, header = xnor
    bench = stage.Bench(view, CORNER, CORNER.process, header)
    levels = waveform.levels_for(bench.thresholds.values())
    times = twin.ramp_rows("A", "fall", [0.1], levels, bench.thresholds["fall"])["rows"][0]["times"]
    condition = next(c for c in view.arc("Y", "A").conditions if c.sense == "negative_unate")
    rows = []
    for k, load in enumerate([0.0005, 0.05]):
        row = bench.row(f"p{k}", "A", condition.side, "fall", [("Y", "rise")], times, levels, 1, 3.0)
        rows.append(dict(row, load=load * 1e-12))
    text = bench.render_single(rows, "points")
    assert text.count(" sky130_fd_sc_hd__xnor2_1\n") == 1
    first, second = text.index("* point p0"), text.index("* point p1")
    assert "alter c0_y = 5.000000e-16" in text[first:second]
    assert "alter c0_y = 5.000000e-14" in text[second:]
    assert text.index("alter c0_y = 5.000000e-14") < text.index("tran", second)


def single_copy(bench, condition, times, levels, folder):
    rows = []
    for k, load in enumerate(LOADS):
        row = bench.row(f"p{k}", "A", condition.side, "fall", [("Y", "rise")], times, levels, 1, 3.0)
        rows.append(dict(row, load=load * 1e-12))
    values = decks.run(str(folder), bench.render_single(rows, "points"))
    return [bench.results(values, f"p{k}", "Y", "rise", 1)[0] for k in range(len(LOADS))]


def many_copies(bench, condition, times, levels, folder, step_ns):
    row = bench.row("r0", "A", condition.side, "fall", [("Y", "rise")], times, levels, len(LOADS), 3.0)
    row["step"] = row["max_step"] = step_ns * 1e-9
    values = decks.run(str(folder), bench.render(LOADS, [row], "step"))
    return bench.results(values, "r0", "Y", "rise", len(LOADS))


@pytest.mark.parametrize("slew", [0.01, 0.2])
def test_single_copy_points_against_a_fine_step(tmp_path, xnor, slew):
    view, header = xnor
    bench = stage.Bench(view, CORNER, CORNER.process, header)
    levels = waveform.levels_for(bench.thresholds.values())
    times = twin.ramp_rows("A", "fall", [slew], levels, bench.thresholds["fall"])["rows"][0]["times"]
    condition = next(c for c in view.arc("Y", "A").conditions if c.sense == "negative_unate")
    points = single_copy(bench, condition, times, levels, tmp_path / "points")
    fine = many_copies(bench, condition, times, levels, tmp_path / "fine", 0.0005)
    assert None not in points and None not in fine
    # the same bounds as the characterisation row holds against the same reference (test_step.py)
    for (delay, slew_out), (delay_fine, slew_fine) in zip(points, fine):
        assert delay == pytest.approx(delay_fine, rel=0.005, abs=2e-4)
        assert slew_out == pytest.approx(slew_fine, rel=0.01, abs=2e-4)
    # each point sees its own load: the outputs slow down with it
    assert points[0][1] < points[1][1] < points[2][1]


class Coarse:
    """Stands in for a pass's plan: the slews it needs and the waveforms that it gathers."""

    def __init__(self, slews):
        self.slews = slews
        self.waveforms = {}
        self.view = self.corner = self.section = self.header = None
        self.folder = "pass2"

    def slowest(self, pin, out_edge):
        return {"output": "Y", "condition": "condition"}


def test_extend_searches_the_new_slews_only(monkeypatch):
    old = {"pin": "A", "edge": "rise", "output": "Y", "condition": "B", "samples": [(0.001, 0.1), (0.004, 0.4)],
           "rows": [{"slew": 0.1, "times": [0, 1]}, {"slew": 0.4, "times": [0, 4]}]}
    asked = []

    def search(view, corner, section, header, pin, edge, output, condition, slews, trial_loads, folder):
        asked.append((slews, trial_loads, folder))
        return {"rows": [{"slew": s, "times": [0, 10 * s]} for s in slews], "samples": [(0.5, 9.0)]}

    monkeypatch.setattr(twin, "search", search)
    coarse = Coarse([0.1, 0.2, 0.4])
    grid._extend(coarse, "A", "rise", old, 3)
    assert asked == [([0.2], [pytest.approx(0.002)], "pass2/w3")]
    record = coarse.waveforms[("A", "rise")]
    assert [row["slew"] for row in record["rows"]] == [0.1, 0.2, 0.4]
    assert record["rows"][0] is old["rows"][0] and record["rows"][2] is old["rows"][1]
    # the samples of the first search stay, so the stop times of its points stay
    assert record["samples"] == old["samples"]

    asked.clear()
    grid._extend(Coarse([0.1, 0.4]), "A", "rise", old, 0)
    assert asked == []


def test_prepare_searches_again_when_the_condition_changes(monkeypatch, xnor):
    view, header = xnor
    coarse = measure.CellPlan(view, CORNER, header, [0.1, 0.2], [0.001, 0.004], "twin", "unused")

    def find_probes():
        probes = []
        for pin in ("A", "B"):
            for index, condition in enumerate(view.arc("Y", pin).conditions):
                for in_edge in ("rise", "fall"):
                    probes.append({"output": "Y", "related": pin, "condition_index": index, "condition": condition,
                                   "in_edge": in_edge, "out_edge": stage.output_edge(in_edge, condition.sense),
                                   "delay": 2.0 if condition.when() in ("!A", "!B") else 1.0})
        coarse.probes = probes

    calls = []
    monkeypatch.setattr(coarse, "load_waveforms", lambda key: False)
    monkeypatch.setattr(coarse, "save_waveforms", lambda key: None)
    monkeypatch.setattr(coarse, "find_probes", find_probes)
    monkeypatch.setattr(coarse, "_waveform", lambda pin, edge, worker: calls.append(("full", pin, edge)))
    monkeypatch.setattr(grid, "_extend", lambda coarse, pin, edge, old, worker: calls.append(("extend", pin, edge)))
    # the slowest conditions are !B and !A for either output edge; B's record was made under A
    previous = {"key": "k1", "waveforms": {("A", "rise"): {"condition": "!B", "output": "Y"},
                                           ("A", "fall"): {"condition": "!B", "output": "Y"},
                                           ("B", "rise"): {"condition": "A", "output": "Y"}}}
    key = grid.prepare(coarse, previous, measure.Workers(1))
    assert sorted(calls) == [("extend", "A", "fall"), ("extend", "A", "rise"), ("full", "B", "fall"),
                             ("full", "B", "rise")]
    calls.clear()
    assert grid.prepare(coarse, None, measure.Workers(1)) != key
    assert sorted(calls) == [("full", pin, edge) for pin in ("A", "B") for edge in ("fall", "rise")]


def test_point_key_follows_its_deck(xnor):
    view, header = xnor
    coarse = measure.CellPlan(view, CORNER, header, [0.05, 0.2], [0.001, 0.01], "ramp", "unused")
    levels = coarse.levels
    coarse.waveforms = {(pin, edge): twin.ramp_rows(pin, edge, coarse.slews, levels, coarse.thresholds(edge))
                        for pin in ("A", "B") for edge in ("rise", "fall")}
    condition = next(c for c in view.arc("Y", "A").conditions if c.sense == "negative_unate")
    coarse.probes = []
    probe = {"output": "Y", "related": "A", "condition_index": view.arc("Y", "A").conditions.index(condition),
             "condition": condition, "in_edge": "fall", "out_edge": "rise"}
    first = grid.Points(coarse, [0.05, 0.125, 0.2], [0.001, 0.0055, 0.01], store.PointStore("x"), None)
    second = grid.Points(coarse, [0.05, 0.125, 0.2], [0.001, 0.0055, 0.01], store.PointStore("x"), None)
    for points in (first, second):
        points.add(probe, 1, 0)
        points.add(probe, 1, 2)
    assert first.points[0].key == second.points[0].key
    assert first.points[0].key != first.points[1].key
    first.store.points[first.points[0].key] = {}
    assert first.missing() == [first.points[1]]


def stop_answering_points(monkeypatch, reach_ns):
    """A stand-in for ngspice in which each point crosses once its stop reaches reach_ns."""
    stops = []

    def run(folder, deck, name="deck.sp"):
        found = re.findall(r"^\* point (\S+)\n(?:alter .*\n)*tran \S+ (\S+)", deck, re.M)
        stops.append([float(stop) * 1e9 for _, stop in found])
        values = {}
        for name, stop in found:
            values[f"{name}_in"] = SLEW * 1e-9
            if float(stop) * 1e9 >= reach_ns - 1e-9:
                values[f"{name}_y_d0"], values[f"{name}_y_s0"] = 3.9e-9, 4e-10
        return values

    monkeypatch.setattr(decks, "run", run)
    return stops


SLEW = 0.05


def one_point(tmp_path):
    view = cell.load("inv_1")
    header = kit.kit_header(kit.kit_liberties()[CORNER.name])
    coarse = measure.CellPlan(view, CORNER, header, [SLEW, 0.1], LOADS, "ramp", str(tmp_path))
    condition = view.arcs[0].conditions[0]
    levels = waveform.levels_for(coarse.bench.thresholds.values())
    coarse.waveforms = {("A", edge): twin.ramp_rows("A", edge, coarse.slews, levels, coarse.thresholds(edge))
                        for edge in ("rise", "fall")}
    coarse.probes = [{"output": "Y", "related": "A", "condition_index": 0, "condition": condition, "in_edge": "rise",
                      "out_edge": "fall", "delay": 0.1}]
    points = grid.Points(coarse, coarse.slews, LOADS, store.PointStore(str(tmp_path / "points.csv")),
                         threading.Lock())
    points.add(coarse.probes[0], 0, 0)
    return points


def test_point_is_tried_at_up_to_sixteen_times_its_stop(tmp_path, monkeypatch):
    points = one_point(tmp_path)
    estimate = points.points[0].row.stop
    stops = stop_answering_points(monkeypatch, 15.9 * estimate)
    for job in points.jobs(points.points, lambda count: None):
        job(0)
    assert not points.failures
    assert [found[0] / estimate for found in stops] == pytest.approx([1, 2, 4, 8, 16])
    assert list(points.store.points.values())[0]["delay_ns"] == pytest.approx(3.9)


def test_point_past_sixteen_times_its_stop_fails(tmp_path, monkeypatch):
    points = one_point(tmp_path)
    estimate = points.points[0].row.stop
    stop_answering_points(monkeypatch, 16.1 * estimate)
    for job in points.jobs(points.points, lambda count: None):
        job(0)
    assert [failure["reason"] for failure in points.failures] == [f"no output crossing within {16 * estimate:.3g} ns"]
