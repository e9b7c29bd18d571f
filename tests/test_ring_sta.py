import os

import pytest

from uvoc import kit
from uvoc.char import bench
from uvoc.ring import sta
from uvoc.ring.build import RingError
from uvoc.liberty import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = kit.parse_corner("tt_025C_1v80")
LIBERTY = os.path.join(ROOT, "build", "lib", CORNER.name, "*.lib")
XNOR = "sky130_fd_sc_hd__xnor2_1"
INSTANCES = ["x1", "x2", "x3"]


def small_library(folder, cell=XNOR):
    """A Liberty file with the pins of xnor2_1 and no timing, enough for the runs that OpenSTA does not do."""
    path = folder / f"{cell}.lib"
    path.write_text(f'library ("{cell}__{CORNER.name}") {{\n time_unit : "1ns";\n capacitive_load_unit (1, "pf");\n'
                    ' nom_voltage : 1.8;\n nom_temperature : 25;\n'
                    f' cell ("{cell}") {{\n'
                    '  pin ("A") { direction : "input"; rise_capacitance : 0.004; fall_capacitance : 0.0037; }\n'
                    '  pin ("B") { direction : "input"; rise_capacitance : 0.0035; fall_capacitance : 0.0033; }\n'
                    ' }\n}\n')
    return str(folder / "*.lib")


def report_text(rise_arrival=0.3e-9, fall_arrival=0.36e-9, rise_slew=0.12e-9, fall_slew=0.05e-9, when="!B"):
    lines = [f"when_{name} {when}" for name in INSTANCES]
    lines += [f"arrival_rise {rise_arrival!r}", "edge_rise fall", f"slew_fall {fall_slew!r}",
              f"arrival_fall {fall_arrival!r}", "edge_fall rise", f"slew_rise {rise_slew!r}"]
    return "\n".join(lines) + "\n"


def predict(tmp_path, runner, pattern=None):
    pattern = pattern or small_library(tmp_path)
    return sta.predict_period("xnor2_1", 3, "A", "Y", {"B": 0}, CORNER.name, pattern, str(tmp_path / "run"),
                              runner=runner)


# slew iteration

def test_settled_slew_gives_the_sum_of_both_arrivals(tmp_path):
    calls = []

    def runner(settings, folder, label):
        calls.append({edge: float(settings[f"UVOC_STA_SLEW_{edge.upper()}"]) for edge in sta.EDGES})
        return report_text()

    prediction = predict(tmp_path, runner)
    assert prediction.period == pytest.approx(0.66)
    assert prediction.runs == 2
    assert calls == [{"rise": 0.0, "fall": 0.0}, {"rise": pytest.approx(0.12), "fall": pytest.approx(0.05)}]
    assert prediction.loads == {"rise": pytest.approx(0.004), "fall": pytest.approx(0.0037)}


def test_slew_that_never_settles_stops_at_the_count(tmp_path):
    calls = []

    def runner(settings, folder, label):
        calls.append(label)
        rise, fall = (1.01 * float(settings[f"UVOC_STA_SLEW_{edge}"]) + 0.01 for edge in ("RISE", "FALL"))
        return report_text(rise_slew=rise * 1e-9, fall_slew=fall * 1e-9)

    with pytest.raises(RingError, match=r"did not settle within 10 OpenSTA runs"):
        predict(tmp_path, runner)
    assert calls == list(range(1, 11))


def test_wrong_group_or_edge_fails(tmp_path):
    with pytest.raises(RingError, match=r"x1: OpenSTA times the group when B, the side values select when !B"):
        predict(tmp_path, lambda settings, folder, label: report_text(when="B"))
    flipped = report_text().replace("edge_rise fall", "edge_rise rise")
    with pytest.raises(RingError, match=r"times the rise launch to a rise output"):
        predict(tmp_path, lambda settings, folder, label: flipped)


# the report of OpenSTA

def test_report_is_read():
    report = sta.read_report(report_text(), INSTANCES)
    assert report["arrival"] == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.36)}
    assert report["slew"] == {"rise": pytest.approx(0.12), "fall": pytest.approx(0.05)}
    assert report["edge"] == {"rise": "fall", "fall": "rise"}
    assert report["when"] == {name: "!B" for name in INSTANCES}


@pytest.mark.parametrize("old, new, message", [
    ("arrival_rise 3e-10\n", "", r"has no arrival_rise"),
    ("when_x2 !B\n", "", r"has no when_x2"),
    ("slew_fall 5e-11", "slew_fall 5e-11 ns", r"line 6 is garbled"),
    ("arrival_fall 3.6e-10", "arrival_fall 3.6e-1O", r"arrival_fall '3.6e-1O' is not a number"),
    ("arrival_fall 3.6e-10", "arrival_fall -3.6e-10", r"arrival_fall -3.6e-10 is not a positive time"),
    ("arrival_fall 3.6e-10", "arrival_fall nan", r"is not a positive time"),
    ("edge_fall rise", "edge_fall up", r"edge_fall 'up' is not rise or fall"),
    ("slew_rise 1.2e-10\n", "slew_rise 1.2e-10\nslack_rise 1e-10\n", r"lines not understood: slack_rise"),
    ("when_x3 !B\n", "when_x3 !B\nwhen_x3 1\n", r"x3: OpenSTA leaves 2 timing groups enabled"),
    ("arrival_rise 3e-10\n", "arrival_rise 3e-10\narrival_rise 4e-10\n", r"gives arrival_rise 2 times"),
])
def test_garbled_or_missing_report_line_fails(tmp_path, old, new, message):
    text = report_text()
    assert old in text
    garbled = text.replace(old, new, 1)
    with pytest.raises(RingError, match=message):
        sta.read_report(garbled, INSTANCES)
    with pytest.raises(RingError, match=message):
        predict(tmp_path, lambda settings, folder, label: garbled)


# liberty

def test_missing_liberty_fails(tmp_path):
    def runner(settings, folder, label):
        raise AssertionError("OpenSTA must not run without a Liberty file")

    with pytest.raises(RingError, match=r"no Liberty file matches"):
        predict(tmp_path, runner, str(tmp_path / "nothing" / "*.lib"))
    other = tmp_path / "other"
    other.mkdir()
    pattern = small_library(other, "sky130_fd_sc_hd__inv_1")
    with pytest.raises(RingError, match=rf"{XNOR}: in none of the Liberty files"):
        predict(tmp_path, runner, pattern)


@pytest.mark.parametrize("stages, side, message", [
    (3, {"B": 1}, r"not inverting with B=1; inverting: !B"),
    (3, {}, r"the side must tie B to 0 or 1, it gives nothing"),
    (4, {"B": 0}, r"an odd count of at least 3 stages, not 4"),
])
def test_ring_must_invert(tmp_path, stages, side, message):
    with pytest.raises(RingError, match=message):
        sta.predict_period("xnor2_1", stages, "A", "Y", side, CORNER.name, small_library(tmp_path),
                           str(tmp_path / "run"), runner=None)


# hand calculation from the written tables

def hand_period(cell, related, output, when, stages):
    """Stage by stage lookups round the loop, the loop slew iterated as predict_period does; (period, runs)."""
    liberty = read.read_corner(LIBERTY, CORNER)[cell]
    timing = liberty.timing(output, related, when)
    loop = {"rise": 0.0, "fall": 0.0}
    for run in range(1, sta.ROUNDS + 1):
        arrivals, ends = {}, {}
        for launch in sta.EDGES:
            edge, slew, time = launch, loop[launch], 0.0
            for _ in range(stages):
                edge = sta.opposite(edge)
                delay, slew = liberty.lookup(timing, edge, slew, liberty.capacitance(related, edge))
                time += delay
            arrivals[launch] = time
            ends[edge] = slew
        if max(abs(ends[edge] - loop[edge]) / ends[edge] for edge in sta.EDGES) < sta.SETTLE:
            return arrivals["rise"] + arrivals["fall"], run
        loop = ends
    raise AssertionError(f"{cell}: the hand calculation did not settle in {sta.ROUNDS} rounds")


@pytest.mark.built
@pytest.mark.parametrize("cell, related, side, when", [
    ("sky130_fd_sc_hd__xnor2_1", "A", {"B": 0}, "!B"),
    ("sky130_fd_sc_hd__a221oi_1", "A1", {"A2": 1, "B1": 0, "B2": 1, "C1": 0}, "A2&!B1&B2&!C1"),
])
def test_period_against_a_hand_calculation(tmp_path, cell, related, side, when):
    expected, _ = hand_period(cell, related, "Y", when, 3)
    prediction = sta.predict_period(cell, 3, related, "Y", side, CORNER.name, LIBERTY, str(tmp_path))
    print(f"{cell} 3 stages: OpenSTA {prediction.period * 1e3:.3f} ps, hand {expected * 1e3:.3f} ps")
    assert all(sta.same_when(enabled, when) for enabled in prediction.whens.values()), prediction.whens
    assert prediction.period == pytest.approx(expected, rel=0.02)


def test_side_that_does_not_sensitise_the_arc(kit_views):
    view = kit_views["a221oi_1"]
    with pytest.raises(RingError, match="B2 -> Y is not sensitised with A1=1 A2=1 B1=1 C1=0"):
        sta.expected_when(view, "B2", "Y", {"A1": 1, "A2": 1, "B1": 1, "C1": 0})
