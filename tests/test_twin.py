import re

import numpy as np
import pytest

from uvoc import decks, kit
from uvoc.char import measure, twin, waveform
from uvoc.char.measure import MeasureError, Row, Target
from uvoc.char.twin import SearchError

CORNER = kit.parse_corner("tt_025C_1v80")
LOADS = [0.0005, 0.00952062, 0.0254232]


@pytest.fixture(scope="module")
def header():
    return kit.kit_header(kit.header_liberty(CORNER))


@pytest.fixture(scope="module")
def inverter(kit_views):
    view = kit_views["inv_1"]
    return view, view.arcs[0].conditions[0]


# replayed input slew

@pytest.fixture(scope="module")
def plan(inverter, header, tmp_path_factory):
    view, _ = inverter
    return measure.CellPlan(view, CORNER, header, [0.0531329, 0.122474], LOADS[:2], "ramp",
                            str(tmp_path_factory.mktemp("plan")))


@pytest.mark.parametrize("ratio, fails", [(1.011, True), (1.009, False), (0.991, False), (0.989, True)],
                         ids=["1.1%-slow", "0.9%-slow", "0.9%-fast", "1.1%-fast"])
def test_replayed_slew(plan, inverter, ratio, fails):
    slew = 0.122474
    row = Row("A", {}, "rise", 1, slew, [], 1.0, [Target("Y", 0, inverter[1], "fall")])
    values = {"r3_in": ratio * slew * 1e-9}
    if fails:
        with pytest.raises(MeasureError, match="replayed row gives"):
            plan._check_input_slew(values, "r3", row)
    else:
        plan._check_input_slew(values, "r3", row)


def test_replayed_slew_missing(plan, inverter):
    row = Row("A", {}, "fall", 0, 0.0531329, [], 1.0, [Target("Y", 0, inverter[1], "rise")])
    with pytest.raises(MeasureError, match="no slew"):
        plan._check_input_slew({}, "r0", row)


# search against a linear stand-in for the twin

ZERO_SLEW = 0.01


def fake_twin(monkeypatch):
    def run(folder, deck, name="deck.sp"):
        copies = re.findall(r"^x(\d+) ", deck, re.M)
        loads = {int(k): float(c) * 1e12 for k, c in re.findall(r"^c(\d+)_y \S+ 0 (\S+)", deck, re.M)}
        values = {}
        for k in map(int, copies):
            values[f"t_y_d{k}"] = 2e-11
            values[f"t_y_s{k}"] = (ZERO_SLEW + 10.0 * loads.get(k, 0.0)) * 1e-9
        return values

    monkeypatch.setattr(decks, "run", run)
    monkeypatch.setattr(twin, "_shape", lambda path, column, bench, edge, levels: 0.01 * np.asarray(levels))
    monkeypatch.setattr(twin, "ITERATIONS", 1)


def fake_search(inverter, header, tmp_path, slews, loads):
    view, condition = inverter
    return twin.search(view, CORNER, "tt", header, "A", "fall", "Y", condition, slews, loads, str(tmp_path))


@pytest.mark.parametrize("offset, found", [(0.009, True), (0.011, False)], ids=["0.9%", "1.1%"])
def test_search_slew_match(monkeypatch, inverter, header, tmp_path, offset, found):
    fake_twin(monkeypatch)
    load = (0.1 * (1 + offset) - ZERO_SLEW) / 10.0
    if found:
        row = fake_search(inverter, header, tmp_path, [0.1], [load])["rows"][0]
        assert (row["load_pf"], row["scaled"]) == (load, False)
    else:
        with pytest.raises(SearchError, match=r"0\.1 ns \(reached 0\.1011 ns\)"):
            fake_search(inverter, header, tmp_path, [0.1], [load])


def test_search_reach(monkeypatch, inverter, header, tmp_path):
    fake_twin(monkeypatch)
    inside, outside = ZERO_SLEW * 1.009, ZERO_SLEW * 1.011
    row = fake_search(inverter, header, tmp_path, [inside], [0.05])["rows"][0]
    assert (row["slew"], row["load_pf"], row["scaled"]) == (inside, 0.0, True)
    with pytest.raises(SearchError, match=r"0\.01011 ns \(reached 0\.51 ns\)"):
        fake_search(inverter, header, tmp_path, [outside], [0.05])


# inv_1 in ngspice

@pytest.fixture(scope="module")
def searched(inverter, header, tmp_path_factory):
    view, condition = inverter
    return twin.search(view, CORNER, "tt", header, "A", "rise", "Y", condition, [0.003, 0.1], LOADS,
                       str(tmp_path_factory.mktemp("twin")))


def test_below_reach_is_scaled(searched, header):
    zero_slew = dict(searched["samples"])[0.0]
    assert 0.003 < zero_slew
    row = searched["rows"][0]
    assert (row["slew"], row["load_pf"], row["scaled"]) == (0.003, 0.0, True)

    thresholds = waveform.Thresholds.from_header(header, "rise")
    assert row["times"][0] == 0.0
    assert waveform.slew_of(searched["levels"], row["times"], thresholds) == pytest.approx(0.003, rel=1e-9)


def test_above_reach_is_searched(searched):
    row = searched["rows"][1]
    assert row["slew"] == 0.1 and not row["scaled"]
    assert row["load_pf"] > 0
    assert dict(searched["samples"])[row["load_pf"]] == pytest.approx(0.1, rel=waveform.SLEW_MATCH)


def test_search_not_converging(inverter, header, tmp_path, monkeypatch):
    monkeypatch.setattr(twin, "ITERATIONS", 1)
    view, condition = inverter
    with pytest.raises(SearchError, match=r"inv_1 pin A fall: .* 0\.1 ns \(reached 0\.0\d+ ns\)"):
        twin.search(view, CORNER, "tt", header, "A", "fall", "Y", condition, [0.1], LOADS[:1], str(tmp_path))


# slowest-condition probes

def fake_probe(monkeypatch, reach_ns):
    """A stand-in for ngspice in which a row crosses when its stop time reaches reach_ns[row], if given."""
    decks_seen = []

    def run(folder, deck, name="deck.sp"):
        found = re.findall(r"^\* row (\S+)\n(?:alter .*\n)*tran \S+ (\S+)", deck, re.M)
        decks_seen.append(found)
        values = {}
        for row, stop in found:
            if float(stop) * 1e9 >= reach_ns.get(row, 0.0) - 1e-9:
                values[f"{row}_y_d0"], values[f"{row}_y_s0"] = 1e-10, 2e-10
        return values

    monkeypatch.setattr(decks, "run", run)
    return decks_seen


def test_probe_without_a_crossing_runs_again_at_twice_the_stop(monkeypatch, inverter, header, tmp_path):
    view, _ = inverter
    seen = fake_probe(monkeypatch, {"p_y_a_0_rise": 5.0})
    probes = twin.probe_conditions(view, CORNER, "tt", header, LOADS[1], str(tmp_path))
    assert [len(rows) for rows in seen] == [2, 1]
    assert seen[1] == [("p_y_a_0_rise", "6.000000e-09")]
    assert [(probe["in_edge"], probe["delay"]) for probe in probes] == [("rise", pytest.approx(0.1)),
                                                                          ("fall", pytest.approx(0.1))]


def test_probe_that_never_crosses_fails_with_its_last_stop(monkeypatch, inverter, header, tmp_path):
    view, _ = inverter
    seen = fake_probe(monkeypatch, {"p_y_a_0_fall": 13.0})
    with pytest.raises(SearchError, match="A -> Y when 1: no rise output within 12 ns"):
        twin.probe_conditions(view, CORNER, "tt", header, LOADS[1], str(tmp_path))
    assert [len(rows) for rows in seen] == [2, 1, 1]


def test_probe_that_crosses_at_once_runs_one_deck(monkeypatch, inverter, header, tmp_path):
    view, _ = inverter
    seen = fake_probe(monkeypatch, {})
    twin.probe_conditions(view, CORNER, "tt", header, LOADS[1], str(tmp_path))
    assert len(seen) == 1 and len(seen[0]) == 2
