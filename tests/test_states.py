import json
import os
from types import SimpleNamespace

import pytest

from uvoc import kit
from uvoc.char import measure, states
from uvoc.liberty import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE = os.path.join(ROOT, "liberty", "sky130_fd_sc_hd__nand3b_4__tt_025C_1v80.lib")
NAND3B = "sky130_fd_sc_hd__nand3b_4"


def stored_plan(value):
    point = {"kind": "capacitance", "related": "B", "edge": "fall", "when": "!A_N&C", "capacitance_pf": value}
    return SimpleNamespace(view=SimpleNamespace(name=NAND3B), store=SimpleNamespace(points={"k": point}))


def entry(value, side=None, sensitises=True, edge="fall"):
    side = side or {"A_N": 0, "C": 1}
    return {"cell": NAND3B, "pin": "B", "edge": edge, "side": side, "sensitises": sensitises,
            "when": "&".join(p if v else f"!{p}" for p, v in side.items()), "capacitance_pf": value}


@pytest.mark.parametrize("value, agrees", [(7.0e-3 * 1.00099, True), (7.0e-3 * 1.00101, False),
                                           (7.0e-3 * 0.99901, True), (7.0e-3 * 0.99899, False)])
def test_sensitising_state_gives_its_stored_point(value, agrees):
    found = [entry(value), entry(1e-3, {"A_N": 0, "C": 0}, False)]
    if agrees:
        states.check_stored(stored_plan(7.0e-3), found)
    else:
        with pytest.raises(measure.MeasureError, match="pF stored"):
            states.check_stored(stored_plan(7.0e-3), found)


def test_sensitising_state_without_a_stored_point_fails():
    with pytest.raises(measure.MeasureError, match="when !A_N&!C: no stored charge point"):
        states.check_stored(stored_plan(7.0e-3), [entry(7.0e-3, {"A_N": 0, "C": 0})])


@pytest.mark.parametrize("values", [(5.0e-3, 6.0e-3), (6.0e-3, 5.0e-3)])
def test_summary_ranges_in_either_order(values):
    found = [entry(7.1e-3), entry(values[0], {"A_N": 0, "C": 0}, False), entry(values[1], {"A_N": 1, "C": 0}, False)]
    (row,) = states.summary(found, {(NAND3B, "B", "fall"): 7.1e-3})
    assert (min(row["held"]), max(row["held"])) == (5.0e-3, 6.0e-3)
    assert row["all"] == pytest.approx((7.1e-3 + 5.0e-3 + 6.0e-3) / 3)


def path_entry(side=None):
    side = side or {"A_N": 0, "C": 0}
    state = " ".join(f"{p}={v}" for p, v in side.items()) + " held"
    fanout = [{"pin": "u2/B", "cell": NAND3B, "capacitance": 7.102e-15, "side": {"A_N": 0, "C": 1},
               "switches": True, "state": "A_N=0 C=1 switches"},
              {"pin": "u3/B", "cell": NAND3B, "capacitance": 7.102e-15, "side": side, "switches": False,
               "state": state}]
    stage = {"instance": "u1", "cell": NAND3B, "arc": "B->Y", "edges": "rise->fall", "when": "",
             "sense": "negative_unate",
             "input_slew": 53.1329e-12, "load": 14.204e-15, "fanout": fanout, "sta_delay": 80e-12,
             "spice_delay": 70e-12}
    return {"design": "d", "launch": "in", "edge": "rise", "false": False, "stages": [stage]}


def test_held_stage_against_the_tables():
    library = read.Library.read(SAMPLE)
    cell = library.cell(NAND3B)
    found = [entry(5.0e-3, {"A_N": 0, "C": 0}, False)]
    (stage,) = states.held_stages([path_entry()], found, {NAND3B: cell})
    assert stage["load_held"] == pytest.approx(14.204e-15 - 7.102e-15 + 5.0e-15)
    timing = next(t for t in cell.pin("Y").get_groups("timing") if read.text(t["related_pin"]) == "B")
    slews, loads, values = cell.raw_table(timing, "cell_fall")
    assert stage["table_held"] == pytest.approx(read.bilinear(slews, loads, values, 0.0531329, 0.012102) * 1e-9)
    assert states.held_pins([stage]) == [(NAND3B, "B", {"A_N": 0, "C": 0})]


def test_held_stage_of_a_state_not_measured_fails():
    cell = read.Library.read(SAMPLE).cell(NAND3B)
    with pytest.raises(measure.MeasureError, match=r"u3/B .* fall with A_N=1 C=0: not measured"):
        states.held_stages([path_entry({"A_N": 1, "C": 0})], [entry(5.0e-3, {"A_N": 0, "C": 0}, False)],
                           {NAND3B: cell})


@pytest.mark.parametrize("text", [None, "{not json", '{"search": []}'])
def test_missing_or_garbled_paths_fail(tmp_path, monkeypatch, capsys, text):
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "paths.json"
    if text is not None:
        target.write_text(text)
    assert states.main(["--paths", str(target), "nand2_1"]) == 2
    assert capsys.readouterr().err.startswith("states: ")


@pytest.mark.built
def test_nand2_states_at_tt(tmp_path):
    corner = kit.parse_corner("tt_025C_1v80")
    from uvoc.char import plan as plan_module
    plan, _ = plan_module.stored_plan(corner, "sky130_fd_sc_hd__nand2_1", measure.load_grids(plan_module.GRIDS))
    found = states.measure_states(plan, str(tmp_path))
    states.check_stored(plan, found)
    held = {(e["pin"], e["edge"]): e["capacitance_pf"] for e in found if not e["sensitises"]}
    assert sorted(held) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    written = read.Library.read(os.path.join(ROOT, "build", "lib", "tt_025C_1v80",
                                             "sky130_fd_sc_hd__nand2_1.lib")).cell("sky130_fd_sc_hd__nand2_1")
    assert held[("A", "fall")] < 0.9 * written.capacitance("A", "fall")
