from types import SimpleNamespace

import numpy as np
import pytest

from uvoc import kit
from uvoc.char import measure, stage, tables, twin, waveform
from uvoc.char.measure import MeasureError
from uvoc.char.tables import TableError

CORNER = kit.parse_corner("tt_025C_1v80")
SLEWS = [0.05, 0.2, 0.5]
LOADS = [0.001, 0.005, 0.02]


@pytest.fixture(scope="module")
def header():
    return kit.kit_header(kit.header_liberty(CORNER))


@pytest.fixture
def make_plan(kit_views, header, tmp_path):
    def make(name):
        view = kit_views[name]
        plan = measure.CellPlan(view, CORNER, header, SLEWS, LOADS, "ramp", str(tmp_path / name))
        for pin in view.logic.inputs:
            for edge in ("rise", "fall"):
                plan.waveforms[(pin, edge)] = twin.ramp_rows(pin, edge, SLEWS, plan.levels, plan.thresholds(edge))
        return plan
    return make


def row_of(rows, pin, edge):
    found = [r for r in rows if r.related == pin and r.in_edge == edge]
    assert len(found) == 1
    return found[0]


def input_volts(plan, row, time_ns):
    points = waveform.pwl(row.times, plan.levels, CORNER.vdd, row.in_edge == "rise", stage.START_NS)
    times, volts = zip(*points)
    return float(np.interp(time_ns * 1e-9, times, volts))


# rows

def test_one_row_per_side_state(make_plan):
    plan = make_plan("xnor2_1")
    rows, load = plan.capacitance_rows()
    assert load == LOADS[1]
    assert sorted((r.related, r.in_edge, r.side["A" if r.related == "B" else "B"]) for r in rows) == [
        (pin, edge, level) for pin in ("A", "B") for edge in ("fall", "rise") for level in (0, 1)]
    assert all(r.slew == SLEWS[1] for r in rows)
    assert len({r.key for r in rows}) == len(rows)

    full_adder = make_plan("fa_1")
    rows, _ = full_adder.capacitance_rows()
    assert len([r for r in rows if r.related == "CIN" and r.in_edge == "rise"]) == 4


def test_pin_without_side_state_fails(make_plan, monkeypatch):
    plan = make_plan("xnor2_1")
    found = plan.conditions()
    monkeypatch.setattr(plan, "conditions", lambda: {k: v for k, v in found.items() if k[0] != "B"})
    with pytest.raises(MeasureError, match="no side state sensitises B"):
        plan.capacitance_rows()


def test_keys_apart_from_timing_points(make_plan):
    plan = make_plan("nand2_1")
    rows, _ = plan.capacitance_rows()
    timing = {key for row in plan.plan() for key in row.all_keys()}
    assert not {r.key for r in rows} & timing


# window

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_ends_at_last_slew_threshold(make_plan, edge):
    plan = make_plan("inv_1")
    row = row_of(plan.capacitance_rows()[0], "A", edge)
    end, fraction = plan.capacitance_window(row)
    assert fraction == pytest.approx(0.8)
    level = 0.8 * CORNER.vdd if edge == "rise" else 0.2 * CORNER.vdd
    before, after = input_volts(plan, row, end - 1e-4), input_volts(plan, row, end + 1e-4)
    if edge == "rise":
        assert before < level < after
    else:
        assert before > level > after
    assert f"to={end * 1e-9:.6e}" in plan.capacitance_row("q0", row)["measures"][0]


def test_window_between_waveform_levels(make_plan):
    # a threshold that is not a level of the shape ends the window inside a segment
    plan = make_plan("inv_1")
    row = row_of(plan.capacitance_rows()[0], "A", "fall")
    plan.bench.thresholds["fall"] = waveform.Thresholds(0.5, 0.27, 0.75, 1.0)
    end, fraction = plan.capacitance_window(row)
    assert fraction == pytest.approx(0.73)
    assert input_volts(plan, row, end - 1e-4) > 0.27 * CORNER.vdd > input_volts(plan, row, end + 1e-4)


@pytest.mark.parametrize("upper, passes", [(0.999, True), (1.0, False), (1.2, False)])
def test_threshold_at_the_end_of_the_edge(make_plan, upper, passes):
    plan = make_plan("inv_1")
    row = row_of(plan.capacitance_rows()[0], "A", "rise")
    plan.bench.thresholds["rise"] = waveform.Thresholds(0.5, 0.2, upper, 1.0)
    if passes:
        assert plan.capacitance_window(row)[1] == upper
    else:
        with pytest.raises(MeasureError, match="outside the edge"):
            plan.capacitance_window(row)


def test_garbled_row_fails(make_plan):
    plan = make_plan("inv_1")
    row = row_of(plan.capacitance_rows()[0], "A", "rise")
    row.times = row.times[:-1]
    with pytest.raises(MeasureError, match="does not match the waveform levels"):
        plan.capacitance_window(row)


# charge to capacitance

def test_charge_by_hand(make_plan):
    # 2.88 fC over 0.8 of 1.8 V is 2.0 fF
    plan = make_plan("inv_1")
    rows, _ = plan.capacitance_rows()
    assert plan.charge_capacitance(-2.88e-15, row_of(rows, "A", "rise")) == pytest.approx(0.002, rel=1e-12)
    assert plan.charge_capacitance(2.88e-15, row_of(rows, "A", "fall")) == pytest.approx(0.002, rel=1e-12)
    with pytest.raises(MeasureError, match="wrong sign"):
        plan.charge_capacitance(2.88e-15, row_of(rows, "A", "rise"))


def test_missing_charge_fails(make_plan, monkeypatch):
    plan = make_plan("xnor2_1")
    rows, _ = plan.capacitance_rows()
    charges = {f"q{k}_q": (-1e-15 if row.in_edge == "rise" else 1e-15) for k, row in enumerate(rows)}
    del charges["q3_q"]
    monkeypatch.setattr(measure.decks, "run", lambda folder, deck, name="deck.sp": dict(charges))
    with pytest.raises(MeasureError, match="no charge measured"):
        plan._capacitance(0, lambda count: None)
    assert plan.store.points == {}


def test_measured_rows_are_stored_once(make_plan, monkeypatch):
    plan = make_plan("inv_1")
    plan._capacitance(0, lambda count: None)
    rows, _ = plan.capacitance_rows()
    assert all(plan.store.points[r.key]["capacitance_pf"] > 0 for r in rows)

    def refuse(*args, **kwargs):
        raise AssertionError("a stored row was measured again")
    monkeypatch.setattr(measure.decks, "run", refuse)
    plan._capacitance(0, lambda count: None)


# side states

def side_rows(values):
    rows, points = [], {}
    for k, (edge, value) in enumerate(values):
        key = f"k{k}"
        rows.append(SimpleNamespace(related="B", in_edge=edge, key=key, when=lambda: "A"))
        points[key] = {"capacitance_pf": value}
    return rows, points


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_mean_over_side_states(order):
    plan = SimpleNamespace(view=SimpleNamespace(name="cell"))
    values = [("rise", 0.0031), ("rise", 0.0042), ("fall", 0.0035), ("fall", 0.0026), ("fall", 0.0030)]
    rows, points = side_rows(values[::order])
    result = tables.capacitances(plan, rows, points)
    assert result == tables.capacitances(plan, *side_rows(values))
    assert result["B"]["rise"] == pytest.approx(0.00365, rel=1e-12)
    assert result["B"]["fall"] == pytest.approx(0.00303333333333, rel=1e-9)


def test_missing_side_state_fails():
    plan = SimpleNamespace(view=SimpleNamespace(name="cell"))
    rows, points = side_rows([("rise", 0.0031), ("rise", 0.0042)])
    del points["k1"]
    with pytest.raises(TableError, match="input capacitance not measured"):
        tables.capacitances(plan, rows, points)
