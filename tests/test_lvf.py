import json
from types import SimpleNamespace

import numpy as np
import pytest

from uvoc import cli
from uvoc.char import measure, tables
from uvoc.char.tables import Sigma, TableError
from uvoc.liberty import writer
from uvoc.logic.arcs import Arc, Condition
from uvoc.stats import lvf, mc
from uvoc.stats.lvf import LvfError

SLEWS = [0.01, 0.05, 0.1, 0.5, 1.0]
LOADS = [0.001, 0.002, 0.005, 0.01, 0.05]
INDICES = ([0, 2, 4], [0, 2, 4])


def fake_plan(conditions, delays):
    """A plan of one arc A -> Y whose conditions have the given nominal delay matrices on both edges."""
    arc = Arc("Y", "A", conditions)
    rows, points = [], {}
    for index, condition in enumerate(conditions):
        for in_edge in ("rise", "fall"):
            out_edge = "fall" if in_edge == "rise" else "rise"
            for i, slew in enumerate(SLEWS):
                keys = [f"{index}{in_edge}{i}{j}" for j in range(len(LOADS))]
                row = measure.Row("A", condition.side, in_edge, i, slew, [], 1.0,
                                  [measure.Target("Y", index, condition, out_edge)], point_keys={"Y": keys})
                rows.append(row)
                for j, key in enumerate(keys):
                    points[key] = {"delay_ns": delays[index][i, j], "transition_ns": 2 * delays[index][i, j]}
    view = SimpleNamespace(name="sky130_fd_sc_hd__cell", arcs=[arc], logic=SimpleNamespace(outputs=["Y"]))
    return SimpleNamespace(view=view, slews=SLEWS, loads=LOADS, rows=rows), points


def constant(delay, transition):
    return Sigma(np.full((3, 3), delay), np.full((3, 3), transition), np.ones((3, 3)), np.ones((3, 3)))


i, j = np.indices((5, 5))
# the first condition is slower at large slews and small loads, the second at small slews and large loads
CROSSING = [10.0 + 1.0 * i - 1.0 * j, 8.0 + 0.2 * i + 0.5 * j]
LOW, HIGH = Condition({"B": 0}, "negative_unate"), Condition({"B": 1}, "negative_unate")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_group_takes_the_sigma_of_the_slowest_condition_at_each_point(order):
    conditions = [[LOW, HIGH][k] for k in order]
    delays = [CROSSING[k] for k in order]
    sigmas = {("Y", "A", n, edge): constant(1.0 + k, 0.5 + k) for n, k in enumerate(order) for edge in ("rise", "fall")}
    plan, points = fake_plan(conditions, delays)
    timings = tables.assemble(plan, points, (), (sigmas, INDICES))["Y"]
    default = next(t for t in timings if not t.when)
    # at the sigma points the first condition's delays are 10, 8, 6 / 12, 10, 8 / 14, 12, 10 and the second's
    # 8, 9, 10 / 8.4, 9.4, 10.4 / 8.8, 9.8, 10.8
    expected = np.array([[1.0, 2.0, 2.0], [1.0, 1.0, 2.0], [1.0, 1.0, 2.0]])
    for edge in ("rise", "fall"):
        assert np.array_equal(default.sigmas[edge].delay, expected)
        assert np.array_equal(default.sigmas[edge].transition, expected - 0.5)
    by_when = {t.when: t for t in timings if t.when}
    assert np.all(by_when["!B"].sigmas["rise"].delay == 1.0) and np.all(by_when["B"].sigmas["fall"].delay == 2.0)


def test_a_group_without_sigma_tables_is_refused():
    plan, points = fake_plan([LOW, HIGH], CROSSING)
    sigmas = {("Y", "A", n, edge): constant(1.0, 1.0) for n in (0, 1) for edge in ("rise", "fall")}
    del sigmas[("Y", "A", 1, "fall")]
    with pytest.raises(TableError, match="A->Y when B fall: no sigma table"):
        tables.assemble(plan, points, (), (sigmas, INDICES))
    assert all(not t.sigmas for t in tables.assemble(plan, points)["Y"])


def samples_at(points, spread=0.01):
    return {point: [(1.0 + spread * k, 2.0 - spread * k) for k in range(4)] for point in points}


def test_sigma_of_samples_by_hand():
    sigma = Sigma.from_samples(samples_at([(a, b) for a in range(3) for b in range(3)]), (3, 3), "x")
    # four values 0.01 apart: sample standard deviation 0.01 * sqrt(5 / 3)
    assert np.allclose(sigma.delay, 0.01 * np.sqrt(5 / 3)) and np.allclose(sigma.transition, 0.01 * np.sqrt(5 / 3))
    assert np.allclose(sigma.delay_mean, 1.015) and np.allclose(sigma.transition_mean, 1.985)


def test_a_table_with_a_missing_point_is_refused():
    found = samples_at([(a, b) for a in range(3) for b in range(3) if (a, b) != (2, 1)])
    with pytest.raises(TableError, match=r"no value at point \(2, 1\)"):
        Sigma.from_samples(found, (3, 3), "x")
    with pytest.raises(TableError, match="two or more"):
        Sigma.from_samples({(0, 0): [(1.0, 2.0)]}, (3, 3), "x")
    with pytest.raises(TableError, match=r"is \(3, 2\), expected \(3, 3\)"):
        Sigma(np.ones((3, 2)), np.ones((3, 3)), np.ones((3, 3)), np.ones((3, 3))).check((3, 3), "x")


def test_a_negative_sigma_is_refused():
    bad = constant(1.0, 1.0)
    bad.transition[1, 2] = -1e-6
    with pytest.raises(TableError, match=r"transition sigma is negative at point \(1, 2\)"):
        bad.check((3, 3), "x")
    plan, points = fake_plan([LOW, HIGH], CROSSING)
    sigmas = {("Y", "A", n, edge): constant(1.0, 1.0) for n in (0, 1) for edge in ("rise", "fall")}
    sigmas[("Y", "A", 0, "rise")] = bad
    with pytest.raises(TableError, match="negative"):
        tables.assemble(plan, points, (), (sigmas, INDICES))


def test_sigma_points_are_the_first_middle_and_last_index():
    assert lvf.sigma_indices(12) == [0, 6, 11] and lvf.sigma_indices(13) == [0, 6, 12]
    assert lvf.sigma_indices(3) == [0, 1, 2]
    with pytest.raises(LvfError):
        lvf.sigma_indices(2)


def test_a_cell_draws_the_same_seeds_in_any_list_and_none_of_uvoc_mc():
    first = [lvf.sample_seed(28, k, "sky130_fd_sc_hd__inv_1") for k in range(500)]
    other = [lvf.sample_seed(28, k, "sky130_fd_sc_hd__xnor2_1") for k in range(500)]
    runs = {mc.deck_seed(seed, k) for seed in (7, 8, 28, 1007, 1028) for k in range(1000)}
    assert len(set(first)) == 500 and not set(first) & set(other) and not set(first) & runs
    assert first == [lvf.sample_seed(28, k, "sky130_fd_sc_hd__inv_1") for k in range(500)]


def parsed(argv):
    return cli.build_parser().parse_args(["mc", "--lvf", "--seed", "28"] + argv)


@pytest.mark.parametrize("argv", [["--depth", "1..11"], ["--no-arcs"], ["--chain", "inv_1"], ["--name", "x"],
                                  ["--extra-depths", "11"], ["--samples", "1"]])
def test_lvf_takes_no_chain_options(argv):
    with pytest.raises(LvfError):
        lvf.settings(parsed(argv))


@pytest.mark.parametrize("text", ["", "{", '{"samples": 100}', '{"samples": 1, "seed": 28}',
                                  '{"samples": "100", "seed": 28}', '{"samples": 100, "seed": true}'])
def test_garbled_run_settings_are_refused(tmp_path, text):
    (tmp_path / lvf.SETTINGS).write_text(text)
    with pytest.raises(LvfError, match="lvf.json"):
        lvf.read_settings(str(tmp_path))


def test_run_settings(tmp_path):
    assert lvf.read_settings(str(tmp_path)) is None
    lvf.write_settings(str(tmp_path), 100, 28, "uvoc mc --lvf --samples 100 --seed 28")
    assert lvf.read_settings(str(tmp_path)) == (100, 28)
    assert json.loads((tmp_path / lvf.SETTINGS).read_text())["command"].startswith("uvoc mc --lvf")


def context(plan, timings, indices):
    plan.levels, plan.waveforms = [0.0, 1.0], {}
    plan.view.logic.inputs, plan.view.functions = [], {"Y": "!A"}
    plan.view.supplies, plan.view.power, plan.view.ground = {}, "VPWR", "VGND"
    return writer.cell_context(plan, timings, {}, 1.0, {"Y": 0.1}, indices)


def test_writer_puts_sigma_tables_in_every_group_or_none():
    plan, points = fake_plan([LOW, HIGH], CROSSING)
    sigmas = {("Y", "A", n, edge): constant(0.001 * (n + 1), 0.002) for n in (0, 1) for edge in ("rise", "fall")}
    timings = tables.assemble(plan, points, (), (sigmas, INDICES))
    text = writer.render({"name": "x", "corner": "tt_025C_1v80", "temp": 25, "vdd": 1.8, "time_unit": "1ns",
                          "voltage_unit": "1V", "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
                          "leakage_power_unit": "1nW", "cap_unit": (1, "pf"), "thresholds": [],
                          "default_max_transition": 1.5, "voltages": []}, [context(plan, timings, INDICES)])
    assert text.count('lu_table_template ("sigma_cell")') == 1
    assert 'index_1("0.01, 0.1, 1");\n        index_2("0.001, 0.005, 0.05");' in text
    for table in ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall",
                  "ocv_sigma_fall_transition"):
        assert text.count(f'{table} ("sigma_cell") {{\n                    sigma_type : "early_and_late";') == 3
    with pytest.raises(ValueError, match="every timing group"):
        context(plan, timings, None)
    timings["Y"][0].sigmas = {}
    with pytest.raises(ValueError, match="every timing group"):
        context(plan, timings, INDICES)
    plain = tables.assemble(plan, points)
    assert "sigma" not in writer.render({"name": "x", "corner": "c", "temp": 25, "vdd": 1.8, "time_unit": "1ns",
                                         "voltage_unit": "1V", "current_unit": "1mA",
                                         "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW",
                                         "cap_unit": (1, "pf"), "thresholds": [], "default_max_transition": 1.5,
                                         "voltages": []}, [context(plan, plain, None)])


def stored_cell(monkeypatch, skip=None):
    cell = lvf.CellSamples.__new__(lvf.CellSamples)
    cell.cell, cell.slew_indices, cell.load_indices = "sky130_fd_sc_hd__cell", [0, 2, 4], [0, 2, 4]
    cell.stream = lvf.STREAM
    cell.points = []
    for i in cell.slew_indices:
        row = measure.Row("A", {"B": 0}, "rise", i, SLEWS[i], [], 1.0, [measure.Target("Y", 0, LOW, "fall")])
        cell.points += [lvf.Point(row, j, LOADS[j], 1.0) for j in cell.load_indices]
    monkeypatch.setattr(cell, "deck_key", lambda seed, sample: f"deck {seed} {sample}")
    points = {}
    for sample in range(3):
        for k, point in enumerate(cell.points):
            if (sample, k) != skip:
                key = cell.point_key(f"deck {lvf.sample_seed(28, sample, cell.cell)} {sample}", k, "Y")
                points[key] = {"delay_ns": 0.1 + 0.01 * sample + k, "transition_ns": 0.2}
    cell.store = SimpleNamespace(points=points)
    return cell


def test_sigmas_of_the_stored_samples(monkeypatch):
    found = stored_cell(monkeypatch).sigmas(28, 3)
    assert list(found) == [("Y", "A", 0, "fall")]
    assert np.allclose(found[("Y", "A", 0, "fall")].delay, 0.01) \
        and np.allclose(found[("Y", "A", 0, "fall")].transition, 0.0, atol=1e-12)


def test_a_missing_sample_names_the_group_and_point(monkeypatch):
    cell = stored_cell(monkeypatch, skip=(1, 4))
    with pytest.raises(LvfError, match=r"cell A->Y when !B rise, slew 0.1 ns load 0.005 pF: sample 1 is not stored"):
        cell.sigmas(28, 3)


def test_cells_listed_without_sigma_tables(tmp_path):
    assert lvf.read_without_sigma(str(tmp_path)) == set()
    (tmp_path / lvf.WITHOUT_SIGMA).write_text("")
    assert lvf.read_without_sigma(str(tmp_path)) == set()
    (tmp_path / lvf.WITHOUT_SIGMA).write_text("# none\nsky130_fd_sc_hd__xnor2_1  # between the indices\n\nbuf_1\n")
    assert lvf.read_without_sigma(str(tmp_path)) == {"sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__buf_1"}


@pytest.mark.parametrize("text, message", [
    ("xnor2_1 buf_1\n", ":1: one cell a line"),
    ("buf_1\nsky130_fd_sc_hd__buf_1\n", ":2: sky130_fd_sc_hd__buf_1 is listed twice"),
    (b"\xff\xfe", "cannot read"),
])
def test_a_garbled_list_of_cells_without_sigma_tables_stops(tmp_path, text, message):
    path = tmp_path / lvf.WITHOUT_SIGMA
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(LvfError, match=message):
        lvf.read_without_sigma(str(tmp_path))
