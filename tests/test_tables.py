from types import SimpleNamespace

import numpy as np
import pytest

from uvoc import kit
from uvoc.char import measure, tables
from uvoc.char.measure import MeasureError, Row, Target
from uvoc.char.tables import TableError
from uvoc.liberty import read

SLEWS = [0.1, 0.5]
LOADS = [0.001, 0.01]


def test_slowest_per_point():
    first = (np.array([[1.0, 5.0], [3.0, 3.0]]), np.array([[10.0, 50.0], [30.0, 31.0]]))
    second = (np.array([[2.0, 4.0], [3.5, 2.0]]), np.array([[20.0, 40.0], [35.0, 21.0]]))

    for candidates in ([first, second], [second, first]):
        delay, transition = tables.slowest(candidates)
        assert delay.tolist() == [[2.0, 5.0], [3.5, 3.0]]
        assert transition.tolist() == [[20.0, 50.0], [35.0, 31.0]]


def delay_of(index, in_edge, i, j):
    # condition 0 is slowest at the first load and the last condition at the second
    return 0.1 + 0.01 * i + 0.02 * (in_edge == "fall") + 0.001 * (index if j == 1 else 10 - index)


def measured_plan(view):
    rows, points = [], {}
    for arc in view.arcs:
        for index, condition in enumerate(arc.conditions):
            for in_edge in ("rise", "fall"):
                out_edge = "fall" if in_edge == "rise" else "rise"
                for i, slew in enumerate(SLEWS):
                    keys = [f"{arc.related}:{index}:{in_edge}:{i}:{j}" for j in range(len(LOADS))]
                    rows.append(Row(arc.related, condition.side, in_edge, i, slew, [], 1.0,
                                    [Target(arc.output, index, condition, out_edge)],
                                    point_keys={arc.output: keys}))
                    for j, key in enumerate(keys):
                        delay = delay_of(index, in_edge, i, j)
                        points[key] = {"delay_ns": delay, "transition_ns": 1.0 + index / 100 + j / 1000}
    return SimpleNamespace(view=view, rows=rows, slews=SLEWS, loads=LOADS), points


def test_default_and_conditional_groups(kit_views):
    view = kit_views["a221oi_1"]
    plan, points = measured_plan(view)
    groups = [g for g in tables.assemble(plan, points)["Y"] if g.related == "A1"]
    conditions = view.arc("Y", "A1").conditions
    assert [g.when for g in groups] == [""] + [c.when() for c in conditions]
    assert all(g.sense == "negative_unate" for g in groups)

    default = groups[0]
    delay, transition = default.tables["rise"]
    last = len(conditions) - 1
    assert delay[:, 0].tolist() == [delay_of(0, "fall", i, 0) for i in range(2)]
    assert delay[:, 1].tolist() == [delay_of(last, "fall", i, 1) for i in range(2)]
    assert transition[:, 0].tolist() == [1.0, 1.0]
    assert transition[:, 1].tolist() == [1.0 + last / 100 + 0.001] * 2

    for index, group in enumerate(groups[1:]):
        assert group.sdf_cond == conditions[index].sdf_cond()
        delay, transition = group.tables["fall"]
        assert delay.tolist() == [[delay_of(index, "rise", i, j) for j in range(2)] for i in range(2)]
        assert transition[0].tolist() == [1.0 + index / 100, 1.0 + index / 100 + 0.001]


def test_stale_point(kit_views):
    plan, points = measured_plan(kit_views["nand2_1"])
    del points["B:0:fall:1:0"]
    with pytest.raises(TableError, match="stale or missing"):
        tables.assemble(plan, points)
    assert [g.related for g in tables.assemble(plan, points, omitted={("Y", "B")})["Y"]] == ["A"]


PROBES = [
    {"output": "Y", "related": "A", "condition_index": 0, "in_edge": "rise", "out_edge": "fall", "delay": 0.031},
    {"output": "Y", "related": "A", "condition_index": 1, "in_edge": "rise", "out_edge": "fall", "delay": 0.047},
    {"output": "Y", "related": "A", "condition_index": 0, "in_edge": "fall", "out_edge": "rise", "delay": 0.066},
    {"output": "Y", "related": "A", "condition_index": 1, "in_edge": "fall", "out_edge": "rise", "delay": 0.052},
    {"output": "Y", "related": "B", "condition_index": 0, "in_edge": "rise", "out_edge": "fall", "delay": 0.090},
]


@pytest.fixture(scope="module")
def inverter_plan(kit_views, tmp_path_factory):
    corner = kit.parse_corner("tt_025C_1v80")
    header = kit.kit_header(kit.header_liberty(corner))
    return measure.CellPlan(kit_views["inv_1"], corner, header, SLEWS, LOADS, "ramp",
                            str(tmp_path_factory.mktemp("plan")))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_slowest_condition(inverter_plan, order):
    inverter_plan.probes = PROBES[::order]
    assert inverter_plan.slowest("A", out_edge="fall")["condition_index"] == 1
    assert inverter_plan.slowest("A", out_edge="rise")["condition_index"] == 0
    assert inverter_plan.slowest("A", in_edge="rise")["delay"] == 0.047
    assert inverter_plan.slowest("A")["delay"] == 0.066
    with pytest.raises(MeasureError, match="no sensitised condition"):
        inverter_plan.slowest("C")


LIMIT_LOADS = [0.001, 0.01, 0.03, 0.07]


def test_max_capacitance_no_arc_reaches():
    curves = {"A": [0.02, 0.3, 0.8, 1.4], "B": [0.03, 0.2, 0.6, 1.49]}
    assert tables.max_capacitance(LIMIT_LOADS, curves, 1.5) == (0.07, None)


def test_max_capacitance_between_two_loads():
    load, label = tables.max_capacitance(LIMIT_LOADS, {"A": [0.02, 0.3, 0.9, 2.1]}, 1.5)
    # 0.9 ns at 0.03 pF, 2.1 ns at 0.07 pF: half-way
    assert label == "A"
    assert load == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("top, expected", [(1.5 * (1 + 1e-6), 0.03 + 0.04 * 0.6 / (1.5 * (1 + 1e-6) - 0.9)),
                                           (1.5, 0.07), (1.5 * (1 - 1e-6), 0.07)],
                         ids=["just-past", "at", "just-short"])
def test_max_capacitance_just_past_the_limit(top, expected):
    load, label = tables.max_capacitance(LIMIT_LOADS, {"A": [0.02, 0.3, 0.9, top]}, 1.5)
    assert load == pytest.approx(expected, rel=1e-9)
    assert label == ("A" if top >= 1.5 else None)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_max_capacitance_smaller_load_wins(order):
    rows = {"A": [0.02, 0.3, 0.9, 2.1], "B": [0.02, 0.6, 1.8, 2.5]}
    load, label = tables.max_capacitance(LIMIT_LOADS, {name: rows[name] for name in order}, 1.5)
    # B reaches 1.5 ns at 0.01 + 0.02 * 0.9 / 1.2 = 0.025 pF, A at 0.05 pF
    assert label == "B"
    assert load == pytest.approx(0.025, rel=1e-12)


def test_max_capacitance_past_the_limit_at_the_smallest_load():
    with pytest.raises(tables.TableError, match="already at or past"):
        tables.max_capacitance(LIMIT_LOADS, {"A": [1.6, 1.7, 1.8, 1.9]}, 1.5)


@pytest.mark.parametrize("row", [[0.02, float("nan"), 0.9, 2.1], [0.02, 0.3, 0.9]], ids=["nan", "short"])
def test_max_capacitance_garbled_row(row):
    with pytest.raises(tables.TableError):
        tables.max_capacitance(LIMIT_LOADS, {"A": row}, 1.5)


def test_max_capacitance_rule_on_the_kit_tables():
    # the kit's xnor2_1 at ss_n40C_1v60 writes 0.0275 pF; its own tables reach 1.5 ns at about 0.0289 pF
    path = kit.kit_liberties()["ss_n40C_1v60"]
    group = kit.kit_cell(path, "sky130_fd_sc_hd__xnor2_1").group
    curves = {}
    for pin in group.get_groups("pin"):
        if read.text(pin["direction"]) != "output":
            continue
        written = float(pin["max_capacitance"])
        for number, timing in enumerate(pin.get_groups("timing")):
            for name in ("rise_transition", "fall_transition"):
                table = timing.get_groups(name)[0]
                loads = read.floats(table["index_2"])
                curves[(number, name)] = read.floats(table["values"][0])
    load, label = tables.max_capacitance(loads, curves, float(kit.kit_header(path)["default_max_transition"]))
    assert label is not None
    assert load == pytest.approx(0.0289, abs=0.0005)
    assert load == pytest.approx(written, rel=0.06)
