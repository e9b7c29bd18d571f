import os

import pytest

from uvoc.report import ReportError
from uvoc.ring import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = os.path.join(ROOT, "reports", "ring_supply.md")


def committed_text():
    with open(COMMITTED) as handle:
        return handle.read()


def row(corner, simulated, predicted):
    return {"vdd": float(corner[-4:].replace("v", ".")), "corner": corner, "ngspice_ps": simulated,
            "opensta_ps": predicted}


def within():
    return [row(name, 1000.0 * (4 - index), 1050.0 * (4 - index)) for index, name in enumerate(report.SUPPLIES)]


def edit_row(text, corner, column, value):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) > 1 and cells[1] == corner:
            cells[report.CURVE_HEADS.index(column)] = value
            lines[number] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines) + "\n"


def test_committed_curve_holds_tt_at_four_supplies_within_ten_percent():
    rows = report.read_curve(committed_text())
    assert [found["corner"] for found in rows] == list(report.SUPPLIES)
    assert report.read_curve_misses(COMMITTED) == []


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_curve_limit_in_both_directions(factor, passed):
    rows = within()
    rows[2]["opensta_ps"] = rows[2]["ngspice_ps"] * factor
    misses = report.curve_misses(rows)
    assert misses == ([] if passed else [misses[0]])
    if not passed:
        assert misses[0].startswith("tt_025C_1v80: OpenSTA")


def test_curve_without_a_supply_or_a_prediction_misses():
    rows = within()
    assert report.curve_misses(rows[:3]) == ["tt_025C_1v95: 0 rows"]
    assert report.curve_misses(rows + rows[:1]) == ["tt_025C_1v40: 2 rows"]
    rows[0]["opensta_ps"] = None
    assert report.curve_misses(rows) == ["tt_025C_1v40: no OpenSTA period"]
    assert report.curve_misses(within() + [row("tt_025C_1v20", 5000.0, 5100.0)]) == \
        ["tt_025C_1v20: not a supply of the curve"]


def test_committed_curve_with_a_prediction_over_ten_percent_fails(tmp_path):
    text = committed_text()
    simulated = report.read_curve(text)[1]["ngspice_ps"]
    path = tmp_path / "ring_supply.md"
    path.write_text(edit_row(text, "tt_025C_1v60", "OpenSTA (ps)", f"{simulated * 1.11:.1f}"))
    assert [miss.split(":")[0] for miss in report.read_curve_misses(str(path))] == ["tt_025C_1v60"]


@pytest.mark.parametrize("column, value", [("ngspice (ps)", ""), ("ngspice (ps)", "-5"), ("OpenSTA (ps)", "fast"),
                                           ("supply (V)", "1.50"), ("supply (V)", "x"), ("ngspice (ps)", "nan")])
def test_garbled_curve_fails(column, value):
    assert report.curve_misses(report.read_curve(rendered())) == []
    with pytest.raises(ReportError, match="period-against-supply row"):
        report.read_curve(edit_row(rendered(), "tt_025C_1v60", column, value))


def test_missing_curve_or_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no period-against-supply table"):
        report.read_curve("# Ring period against supply\n")
    with pytest.raises(ReportError, match="cannot read"):
        report.read_curve_misses(str(tmp_path / "missing.md"))


@pytest.mark.parametrize("text, message", [("tt_025C_1v40", "two or more"), ("tt_025C_1v40,tt_025C_1v40", "twice"),
                                           ("tt_025C_1v40,ss_025C_1v60", "not of one process"),
                                           ("tt_025C_1v40,tt_027C_1v60", "not of one process")])
def test_supply_corners_refused(text, message):
    with pytest.raises(ReportError, match=message):
        report.parse_supplies(text)


def test_supply_corners_sorted_by_supply():
    assert report.parse_supplies("tt_025C_1v95,tt_025C_1v40,tt_025C_1v80") == \
        ["tt_025C_1v40", "tt_025C_1v80", "tt_025C_1v95"]


def rendered(left_out=None):
    corners = list(report.SUPPLIES)
    outcomes = {}
    for index, name in enumerate(corners):
        outcome = report.Outcome(*report.SUPPLY_RING, name, arc="A -> Y", simulated=1.2 - 0.1 * index)
        outcome.predicted, outcome.error, outcome.passed = 1.05 * outcome.simulated, 0.05, True
        outcomes[name] = outcome
    if left_out:
        outcomes[left_out].predicted, outcomes[left_out].left_out = None, "1 of its arcs and edges over 10%"
    lines = ["# Ring period against supply", "", report.CURVE, ""] + report.curve_lines(corners, outcomes)
    return "\n".join(lines) + "\n"


def test_curve_reads_back_what_it_writes():
    rows = report.read_curve(rendered(report.SUPPLIES[1]))
    assert [found["ngspice_ps"] for found in rows] == pytest.approx([1200.0, 1100.0, 1000.0, 900.0])
    assert rows[1]["opensta_ps"] is None and rows[2]["opensta_ps"] == pytest.approx(1050.0)
    assert report.curve_misses(rows) == ["tt_025C_1v60: no OpenSTA period"]
