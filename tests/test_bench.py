import glob
import json
import os
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from uvoc import kit
from uvoc.char import bench
from uvoc.char.bench import BenchError
from uvoc.liberty import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = kit.parse_corner("tt_025C_1v80")
XNOR = "sky130_fd_sc_hd__xnor2_1"

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05]
CORNERS_DIFFER = [[0.010, 0.030, 0.110],
                  [0.020, 0.045, 0.130],
                  [0.060, 0.090, 0.200]]


def table_text(name, values, scale=1.0):
    rows = ", ".join(f'"{", ".join(f"{v * scale:g}" for v in row)}"' for row in values)
    return (f'{name} ("delay") {{ index_1("{", ".join(f"{s * scale:g}" for s in SLEWS)}"); '
            f'index_2("{", ".join(f"{c:g}" for c in LOADS)}"); values({rows}); }}\n')


def offset(values, amount):
    return [[v + amount for v in row] for row in values]


def timing_text(related, sense, when=None, rise=CORNERS_DIFFER, fall=CORNERS_DIFFER, scale=1.0):
    condition = f'when : "{when}"; sdf_cond : "x";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_sense : "{sense}"; {condition}\n'
            + table_text("cell_rise", rise, scale) + table_text("rise_transition", offset(rise, 0.001), scale)
            + table_text("cell_fall", fall, scale) + table_text("fall_transition", offset(fall, 0.002), scale)
            + "}\n")


def library_text(cell, timings, inputs=("A", "B"), time_unit="1ns", voltage=1.8, capacitances=None):
    pins = ""
    for pin in inputs:
        rise, fall = (capacitances or {}).get(pin, (0.004, 0.003))
        pins += f'pin ("{pin}") {{ direction : "input"; rise_capacitance : {rise}; fall_capacitance : {fall}; }}\n'
    return (f'library ("{cell}__tt") {{\n time_unit : "{time_unit}";\n capacitive_load_unit (1, "pf");\n'
            f' nom_voltage : {voltage};\n nom_temperature : 25;\n'
            ' lu_table_template ("delay") { variable_1 : "input_net_transition"; '
            'variable_2 : "total_output_net_capacitance"; }\n'
            f' cell ("{cell}") {{\n{pins}pin ("Y") {{ direction : "output";\n{"".join(timings)}}}\n }}\n}}\n')


def xnor_timings(inverting=(CORNERS_DIFFER, CORNERS_DIFFER), following=(CORNERS_DIFFER, CORNERS_DIFFER)):
    """Default and conditional groups of xnor2_1; A's conditional groups take the given (rise, fall) tables."""
    other = offset(CORNERS_DIFFER, 0.5)
    timings = [timing_text("A", "positive_unate", rise=other, fall=other),
               timing_text("A", "negative_unate", rise=other, fall=other),
               timing_text("A", "negative_unate", "!B", *inverting),
               timing_text("A", "positive_unate", "B", *following),
               timing_text("B", "positive_unate", rise=other, fall=other),
               timing_text("B", "negative_unate", rise=other, fall=other)]
    for when, sense in (("!A", "negative_unate"), ("A", "positive_unate")):
        timings.append(timing_text("B", sense, when))
    return timings


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def cell_liberty(tmp_path, timings, **options):
    path = write(os.path.join(tmp_path, "lib", "cell.lib"), library_text("cellx", timings, **options))
    return read.read_corner(path, CORNER)["cellx"]


# lookup

def by_hand(x, y):
    """Bilinear value of CORNERS_DIFFER, written out per interval."""
    i = 0 if x < SLEWS[1] else 1
    j = 0 if y < LOADS[1] else 1
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    t = CORNERS_DIFFER
    return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j]
            + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1])


@pytest.mark.parametrize("slew, load, expected", [
    (0.0325, 0.0055, 0.023125),
    (0.055, 0.00325, 0.020625),
    (0.055, 0.01, 0.0375),
    (0.3, 0.03, 0.11625),
    (0.4, 0.02, 0.1046875),
    (0.9, 0.09, 0.405),
], ids=["first-interval", "first-interval-other-axis", "on-load-grid", "last-interval", "last-interval-unequal",
        "beyond-last"])
@pytest.mark.parametrize("time_unit, scale", [("1ns", 1.0), ("1ps", 1000.0)])
def test_lookup_is_bilinear(tmp_path, slew, load, expected, time_unit, scale):
    liberty = cell_liberty(tmp_path, [timing_text("A", "negative_unate", scale=scale)], inputs=("A",),
                           time_unit=time_unit)
    timing = liberty.timing("Y", "A", None, "negative_unate")
    if slew < SLEWS[-1]:
        assert by_hand(slew, load) == pytest.approx(expected)
    delay, transition = liberty.lookup(timing, "rise", slew, load)
    assert delay == pytest.approx(expected, rel=1e-9)
    assert transition == pytest.approx(expected + 0.001, rel=1e-9)
    delay, transition = liberty.lookup(timing, "fall", slew, load)
    assert transition == pytest.approx(expected + 0.002, rel=1e-9)


def test_group_by_when(tmp_path, kit_views):
    view = kit_views["xnor2_1"]
    slow = offset(CORNERS_DIFFER, 0.1)
    liberty = cell_liberty(tmp_path, xnor_timings(inverting=(slow, CORNERS_DIFFER),
                                                  following=(CORNERS_DIFFER, slow)))
    arc = view.arc("Y", "A")
    by_when = {c.when(): c for c in arc.conditions}
    inverting = liberty.arc_timing(arc, by_when["!B"])
    following = liberty.arc_timing(arc, by_when["B"])
    assert read.text(inverting["when"]) == "!B"
    assert read.text(following["when"]) == "B"
    assert liberty.centre(inverting, "rise") == pytest.approx(0.145)
    assert liberty.centre(following, "fall") == pytest.approx(0.145)
    assert liberty.centre(following, "rise") == pytest.approx(0.045)


def test_single_condition_takes_the_default_group(tmp_path, kit_views):
    view = kit_views["nand2_1"]
    timings = [timing_text("A", "negative_unate", rise=offset(CORNERS_DIFFER, 0.3)),
               timing_text("B", "negative_unate")]
    liberty = cell_liberty(tmp_path, timings)
    arc = view.arc("Y", "A")
    assert len(arc.conditions) == 1
    timing = liberty.arc_timing(arc, arc.conditions[0])
    assert timing["when"] is None
    assert liberty.centre(timing, "rise") == pytest.approx(0.345)


def test_missing_group_fails(tmp_path, kit_views):
    view = kit_views["xnor2_1"]
    timings = [t for t in xnor_timings() if 'when : "!A"' not in t]
    liberty = cell_liberty(tmp_path, timings)
    arc = view.arc("Y", "B")
    condition = next(c for c in arc.conditions if c.when() == "!A")
    with pytest.raises(read.LibertyError, match=r"B -> Y: 0 timing groups match \(when !A\)"):
        liberty.arc_timing(arc, condition)


def test_missing_pin_fails(tmp_path):
    liberty = cell_liberty(tmp_path, [timing_text("A", "negative_unate")], inputs=("A",))
    with pytest.raises(read.LibertyError, match="has no pin B"):
        liberty.capacitance("B", "rise")
    with pytest.raises(read.LibertyError, match="has no pin Z"):
        liberty.timing("Z", "A")


def test_missing_capacitance_fails(tmp_path):
    text = library_text("cellx", [timing_text("A", "negative_unate")], inputs=("A",))
    text = text.replace("fall_capacitance : 0.003;", "")
    path = write(os.path.join(tmp_path, "cell.lib"), text)
    liberty = read.read_corner(path, CORNER)["cellx"]
    assert liberty.capacitance("A", "rise") == pytest.approx(0.004)
    with pytest.raises(read.LibertyError, match="pin A has no fall_capacitance"):
        liberty.capacitance("A", "fall")


def test_ragged_table_fails(tmp_path):
    text = library_text("cellx", [timing_text("A", "negative_unate")], inputs=("A",))
    text = text.replace('"0.01, 0.03, 0.11"', '"0.01, 0.03"', 1)
    path = write(os.path.join(tmp_path, "cell.lib"), text)
    liberty = read.read_corner(path, CORNER)["cellx"]
    with pytest.raises(read.LibertyError, match="cell_rise: 3 rows for 3 slews and 3 loads"):
        liberty.lookup(liberty.timing("Y", "A"), "rise", 0.05, 0.005)


def test_wrong_corner_fails(tmp_path):
    path = write(os.path.join(tmp_path, "cell.lib"),
                 library_text("cellx", [timing_text("A", "negative_unate")], inputs=("A",), voltage=1.6))
    with pytest.raises(read.LibertyError, match="nom_voltage 1.6 is not that of corner tt_025C_1v80"):
        read.read_corner(path, CORNER)


# comparison at 10%

@pytest.mark.parametrize("lookup, measured, passed", [
    (1.1001, 1.0, False),
    (0.8999, 1.0, False),
    (1.0999, 1.0, True),
    (0.9001, 1.0, True),
    (0.11001, 0.1, False),
    (0.08999, 0.1, False),
])
def test_compare_at_ten_percent(lookup, measured, passed):
    error, ok = bench.compare(lookup, measured)
    assert ok is passed
    assert error == pytest.approx((lookup - measured) / measured)


@pytest.mark.parametrize("measured", [0.0, -0.01, float("nan")])
def test_compare_needs_a_positive_bench_value(measured):
    with pytest.raises(BenchError):
        bench.compare(0.1, measured)


# slowest condition

def linear(delay_ps, slew_ps):
    return lambda factor: (delay_ps * factor, slew_ps * factor)


@pytest.mark.parametrize("delay, slew, expected", [
    (95.0, 88.0, [1.03, 1.15]),      # delay 0.95 to 1.15, slew 1.03 to 1.25
    (88.0, 95.0, [1.03, 1.15]),      # the same with delay and slew swapped
    (101.0, 101.0, [0.90, 1.08]),
    (150.0, 60.0, None),             # delay needs 0.60 to 0.73, slew 1.50 to 1.83
    (60.0, 150.0, None),
    (220.0, 220.0, [0.50, 0.50]),    # 0.50 is the smallest factor tried, just inside
    (230.0, 230.0, None),            # just past it
])
def test_load_window(delay, slew, expected):
    window = bench.load_window(linear(delay, slew), 100.0, 100.0)
    if expected is None:
        assert window is None
    else:
        assert window == pytest.approx(expected, abs=1e-9)


def test_load_window_needs_a_positive_bench_value():
    with pytest.raises(BenchError):
        bench.load_window(linear(100.0, 100.0), 0.0, 100.0)


def test_slowest_in_both_orders():
    assert bench.slowest([(0.12, "first"), (0.13, "second")]) == "second"
    assert bench.slowest([(0.13, "second"), (0.12, "first")]) == "second"
    with pytest.raises(BenchError):
        bench.slowest([])


def xnor_twins(view):
    twins = {}
    for pin in view.logic.inputs:
        arc = view.arc("Y", pin)
        for edge in ("rise", "fall"):
            twins[(pin, edge)] = bench.Twin(pin, edge, "Y", arc.conditions[0])
    return twins


@pytest.mark.parametrize("slower, rise_when, fall_when", [(0.1, "!B", "B"), (-0.005, "B", "!B")],
                         ids=["inverting-slower", "following-slower"])
def test_case_takes_the_slowest_condition(tmp_path, kit_views, slower, rise_when, fall_when):
    view = kit_views["xnor2_1"]

    # an input rise weighs the fall of !B against the rise of B, an input fall the rise of !B against the fall of B
    changed = offset(CORNERS_DIFFER, slower)
    liberty = cell_liberty(tmp_path, xnor_timings(inverting=(CORNERS_DIFFER, changed),
                                                  following=(CORNERS_DIFFER, changed)))
    cases = bench.plan_cases(view, liberty, xnor_twins(view))
    chosen = {c.in_edge: c for c in cases if c.arc.related == "A"}
    assert chosen["rise"].condition.when() == rise_when
    assert chosen["fall"].condition.when() == fall_when
    for case in chosen.values():
        assert read.text(case.timing["when"]) == case.condition.when()
        capacitance = 0.004 if case.out_edge == "rise" else 0.003
        assert case.load == pytest.approx(3 * capacitance)


def test_every_derived_arc_must_be_written(tmp_path, kit_views):
    view = kit_views["xnor2_1"]
    liberty = cell_liberty(tmp_path, [t for t in xnor_timings() if 'related_pin : "B"' not in t])
    with pytest.raises(read.LibertyError, match="B -> Y: 0 timing groups match"):
        bench.plan_cases(view, liberty, xnor_twins(view))


def test_every_written_arc_must_be_derived(tmp_path, kit_views):
    view = kit_views["xnor2_1"]
    liberty = cell_liberty(tmp_path, xnor_timings() + [timing_text("C", "negative_unate")], inputs=("A", "B", "C"))
    with pytest.raises(BenchError, match=r"timing groups for \[\('Y', 'C'\)\] that the netlist does not give"):
        bench.plan_cases(view, liberty, xnor_twins(view))


# deck

def test_bench_deck_connects_twin_cell_and_fanout(kit_views):
    view = kit_views["xnor2_1"]
    header = kit.kit_header(kit.header_liberty(CORNER))
    deck = bench.Deck(view, CORNER, header)
    deck.add_bench("B", "Y")
    pins = view.subckt.pins
    nodes = [dict(zip(pins, copy["nodes"])) for copy in deck.copies]
    assert len(nodes) == 2 + bench.FANOUT
    twin, cell, loads = nodes[0], nodes[1], nodes[2:]
    assert twin["B"] == "n_b0_ramp" and twin["A"] == "n_b0_t_a"
    assert cell["B"] == twin["Y"] == "b0_in"
    assert cell["A"] == "n_b0_c_a"
    for load in loads:
        assert load["B"] == cell["Y"] and load["A"] == cell["A"]
    assert len({load["Y"] for load in loads} | {cell["Y"], twin["Y"]}) == 2 + bench.FANOUT
    text = deck.render([], "test")
    assert text.count(f" {XNOR}\n") == 2 + bench.FANOUT


def fake_view(devices, outputs=("Y",)):
    return SimpleNamespace(name="fake", logic=SimpleNamespace(outputs=list(outputs)),
                           subckt=SimpleNamespace(devices=[None] * devices))


def test_pack_holds_the_transistor_limit():
    # one bench is the twin, the cell and three loads: 5 instances of 100 transistors fill a deck
    assert bench.pack(fake_view(100), ["A", "B"]) == [["A"], ["B"]]
    assert bench.pack(fake_view(50), ["A", "B", "C"]) == [["A", "B"], ["C"]]
    with pytest.raises(BenchError, match="one bench holds 505 transistors"):
        bench.pack(fake_view(101), ["A"])
    assert bench.pack(fake_view(28, ("COUT", "SUM")), ["A", "B", "CIN"]) == [["A", "B"], ["CIN"]]


def test_failed_measure_is_an_error(tmp_path, kit_views, monkeypatch):
    view = kit_views["xnor2_1"]
    header = kit.kit_header(kit.header_liberty(CORNER))
    liberty = cell_liberty(tmp_path, xnor_timings())
    cases = bench.plan_cases(view, liberty, xnor_twins(view))
    stops = []

    def run(folder, deck, name="deck.sp", usage=None):
        stops.append(name)
        return {"r0_in": 1e-11, "r0_s": 1e-11}

    monkeypatch.setattr(bench.decks, "run", run)
    with pytest.raises(BenchError, match="A->Y when .* rise: no delay within"):
        bench.simulate_cell(view, CORNER, header, cases[:1], str(tmp_path / "run"))
    assert stops == ["bench0.sp", "bench0_1.sp", "bench0_2.sp"]


# bad input through the command

def test_missing_liberty_fails(uvoc):
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80")
    assert code == 2
    assert "no Liberty file matches build/lib/tt_025C_1v80/*.lib" in err


def test_garbled_liberty_fails(uvoc):
    write(os.path.join("build", "lib", "tt_025C_1v80", f"{XNOR}.lib"), library_text(XNOR, xnor_timings())[:400])
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80")
    assert code == 2
    assert f"{XNOR}.lib:9: cannot parse Liberty" in err


def test_missing_waveforms_fail(uvoc):
    write(os.path.join("build", "lib", "tt_025C_1v80", f"{XNOR}.lib"), library_text(XNOR, xnor_timings()))
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80")
    assert code == 2
    assert f"{XNOR}: no characterisation (build/char/tt_025C_1v80/{XNOR}/waveforms.json is missing)" in err


def test_garbled_waveforms_fail(uvoc):
    write(os.path.join("build", "lib", "tt_025C_1v80", f"{XNOR}.lib"), library_text(XNOR, xnor_timings()))
    records = {"probes": [], "waveforms": [{"pin": "A", "edge": "rise", "output": "Y", "condition": "!B"}]}
    write(os.path.join("build", "char", "tt_025C_1v80", XNOR, "waveforms.json"), json.dumps(records))
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80")
    assert code == 2
    assert "waveforms.json: no twin for A fall, B rise, B fall" in err

    records["waveforms"][0]["condition"] = "A&B"
    write(os.path.join("build", "char", "tt_025C_1v80", XNOR, "waveforms.json"), json.dumps(records))
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80")
    assert code == 2
    assert "A -> Y has no condition A&B" in err


# the bench of the written library

BENCH = os.path.join(ROOT, "build", "bench", CORNER.name, "bench.json")


def bench_record():
    with open(BENCH) as handle:
        return json.load(handle)


@pytest.mark.built
def test_bench_within_ten_percent():
    misses = []
    for item in bench_record()["arcs"]:
        for kind in ("delay", "slew"):
            error = (item[f"lookup_{kind}_ns"] - item[f"bench_{kind}_ns"]) / item[f"bench_{kind}_ns"]
            assert error == pytest.approx(item[f"{kind}_error"], abs=1e-12)
            if abs(error) > 0.10:
                misses.append(f"{item['cell']} {item['related']}->{item['output']} when {item['when'] or '1'} "
                              f"{item['in_edge']}/{item['out_edge']} {kind} {100 * error:+.2f}%")
    assert not misses, f"{len(misses)} over 10%:\n" + "\n".join(misses)


@pytest.mark.built
def test_bench_holds_every_written_arc():
    files = sorted(glob.glob(os.path.join(ROOT, "build", "lib", CORNER.name, "*.lib")))
    assert files
    found = {(i["cell"], i["output"], i["related"], i["in_edge"]) for i in bench_record()["arcs"]}
    expected = set()
    for path in files:
        with open(path) as handle:
            library = parse_liberty(handle.read())
        for cell in library.get_groups("cell"):
            name = read.text(cell.args[0])
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    for edge in ("rise", "fall"):
                        expected.add((name, read.text(pin.args[0]), read.text(timing["related_pin"]),
                                      edge))
    assert expected, "no timing group in the written Liberty"
    assert sorted(expected - found) == []
    assert sorted(found - expected) == []


@pytest.mark.built
def test_pin_capacitance_against_a_capacitor():
    items = bench_record()["capacitance"]
    assert sorted(i["edge"] for i in items) == ["fall", "rise"]
    for item in items:
        error = (item["delay_capacitor_ns"] - item["delay_pin_ns"]) / item["delay_pin_ns"]
        assert abs(error) <= 0.10, f"{item['cell']} {item['pin']} {item['edge']}: {100 * error:+.2f}%"
        assert item["delay_open_ns"] < item["delay_pin_ns"]
