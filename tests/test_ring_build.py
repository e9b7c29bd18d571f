import re
from types import SimpleNamespace

import pytest

from uvoc import decks, kit
from uvoc.logic.arcs import Arc, Condition
from uvoc.ring import build
from uvoc.ring.build import RingError

CORNER = kit.parse_corner("tt_025C_1v80")


@pytest.fixture(scope="module")
def xnor(kit_views):
    return kit_views["xnor2_1"]


def test_parse_side():
    assert build.parse_side("B=0") == {"B": 0}
    assert build.parse_side(" A1=1, B1=0 ") == {"A1": 1, "B1": 0}
    assert build.parse_side("") == {}
    for text in ("B", "=1", "B=x", "B=0,B=1"):
        with pytest.raises(RingError):
            build.parse_side(text)


def test_plan_of_xnor(xnor):
    plan = build.ring_plan(xnor, 11, {"B": 0})
    assert (plan.related, plan.output, plan.condition.sense) == ("A", "Y", "negative_unate")


def test_non_inverting_side_lists_the_inverting_ones(xnor):
    with pytest.raises(RingError, match=re.escape("A -> Y is not inverting when B; inverting: !B")):
        build.ring_plan(xnor, 11, {"B": 1})


@pytest.mark.parametrize("stages, words", [(2, "odd"), (4, "odd"), (1, "at least 3")])
def test_stage_counts_refused(xnor, stages, words):
    with pytest.raises(RingError, match=words):
        build.ring_plan(xnor, stages, {"B": 0})


@pytest.mark.parametrize("side, words", [({"C": 0}, "C is not an input"),
                                         ({"Y": 0}, "Y is not an input"),
                                         ({"B": 2}, "B=2"),
                                         ({}, "leaves A, B"),
                                         ({"A": 0, "B": 0}, "leaves none")])
def test_sides_refused(xnor, side, words):
    with pytest.raises(RingError, match=words):
        build.ring_plan(xnor, 11, side)


def test_multiple_outputs_pick_the_inverting_one(kit_views):
    view = kit_views["fa_1"]
    plan = build.ring_plan(view, 3, {"B": 1, "CIN": 0})
    assert (plan.related, plan.output) == ("A", "SUM")
    with pytest.raises(RingError, match=re.escape("inverting: !B&CIN (SUM), B&!CIN (SUM)")):
        build.ring_plan(view, 3, {"B": 0, "CIN": 0})


def test_several_inverting_outputs_take_the_first_by_name():
    side = {"B": 0}
    arcs = [Arc("Z", "A", [Condition(side, "negative_unate")]), Arc("Y", "A", [Condition(side, "negative_unate")])]
    view = SimpleNamespace(name="pair", logic=SimpleNamespace(inputs=["A", "B"]), arcs=arcs)
    assert build.ring_plan(view, 3, side).output == "Y"


def test_deck_closes_the_loop(xnor):
    plan = build.ring_plan(xnor, 5, {"B": 0})
    deck = build.ring_deck(plan, CORNER, 10.0)
    pins = xnor.subckt.pins
    instances = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"x\d+", fields[0]) and fields[-1] == xnor.name:
            instances[int(fields[0][1:])] = dict(zip(pins, fields[1:-1]))
    assert sorted(instances) == [1, 2, 3, 4, 5]
    for k in range(1, 6):
        following = instances[k % 5 + 1]
        assert following["A"] == instances[k]["Y"] == f"s{k}"
        assert instances[k]["B"] == "vgnd"
    assert ".ic v(s1)=0" in deck
    assert "rise=4" in deck and "rise=9" in deck
    assert "seed" not in deck


def test_seed_takes_the_mismatch_section(xnor):
    plan = build.ring_plan(xnor, 3, {"B": 0})
    deck = build.ring_deck(plan, CORNER, 10.0, seed=17)
    assert ".option seed=17" in deck


def test_period_is_the_mean_interval():
    crossings = [3.0, 4.0, 5.5, 6.0, 7.75, 8.0]
    assert build.period_of(crossings) == pytest.approx(1.0)
    assert build.period_of([0.0, 2.0, 3.0, 5.0, 6.0, 8.5]) == pytest.approx(1.7)


def test_too_few_crossings_fail():
    with pytest.raises(RingError, match="5 rising crossings, 6 are needed"):
        build.period_of([1.0, 2.0, 3.0, 4.0, 5.0])


def test_short_runs_double_then_fail(xnor, monkeypatch, tmp_path):
    stops = []

    def fake_run(folder, deck, name, usage=None):
        stops.append(float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1)))
        return {"rise4": 1e-9, "rise5": 2e-9}

    monkeypatch.setattr(build.decks, "run", fake_run)
    with pytest.raises(RingError, match="sky130_fd_sc_hd__xnor2_1 ring of 11 at tt_025C_1v80: 2 of 6 rising crossings"):
        build.simulate_ring(xnor, CORNER, 11, {"B": 0}, str(tmp_path))
    assert len(stops) == 4
    assert [later / earlier for earlier, later in zip(stops, stops[1:])] == pytest.approx([2, 2, 2])


def test_ring_with_no_crossing_names_the_ring(xnor, tmp_path):
    with pytest.raises(RingError, match="sky130_fd_sc_hd__xnor2_1 ring of 3 at tt_025C_1v80: 0 of 6 rising crossings"):
        build.simulate_ring(xnor, CORNER, 3, {"B": 0}, str(tmp_path), stop_ns=0.01)


def test_stop_from_an_expected_period():
    assert build.first_stop(11) == pytest.approx(22.0)
    assert build.first_stop(11, 2.5) == pytest.approx(25.0)


def test_deck_takes_the_sample_settings(xnor):
    plan = build.ring_plan(xnor, 3, {"B": 0})
    deck = build.ring_deck(plan, CORNER, 10.0)
    assert f".option {decks.SAMPLE_OPTIONS}" in deck
    assert re.search(r"^tran 1\.000000e-11 1\.000000e-08 0 1\.000000e-11$", deck, re.M)
    assert "rusage all" in deck
    fine = build.ring_deck(plan, CORNER, 10.0, options=decks.CHARACTERISATION_OPTIONS, max_step_ns=0.0005)
    assert f".option {decks.CHARACTERISATION_OPTIONS}" in fine and "tran 5.000000e-13" in fine


@pytest.mark.built
def test_xnor_ring_oscillates(xnor, tmp_path):
    period, crossings = build.simulate_ring(xnor, CORNER, 11, {"B": 0}, str(tmp_path))
    assert len(crossings) == 6
    assert 0.5 < period < 10.0


def test_side_that_does_not_sensitise_the_arc(kit_views):
    # A1&A2 holds Y low whatever B2 does
    with pytest.raises(RingError, match=re.escape("B2 -> Y is not sensitised when A1&A2&B1&!C1")):
        build.ring_plan(kit_views["a221oi_1"], 3, {"A1": 1, "A2": 1, "B1": 1, "C1": 0})
