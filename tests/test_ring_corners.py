import os

import pytest

from uvoc.report import ReportError
from uvoc.ring import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = os.path.join(ROOT, "reports", "ring_corners.md")
SS, TT, FF, SF, FS = "ss_027C_1v60", "tt_027C_1v80", "ff_027C_1v95", "sf_027C_1v80", "fs_027C_1v80"
XNOR = "sky130_fd_sc_hd__xnor2_1"
ORDERED = {SS: 3000.0, SF: 2500.0, TT: 2300.0, FS: 2200.0, FF: 1800.0}


def row(periods, stages=11):
    return {"cell": XNOR, "stages": stages, "side": "B=0", "period_ps": dict(periods)}


def committed_text():
    with open(COMMITTED) as handle:
        return handle.read()


def table_bounds(lines):
    start = lines.index(report.PERIODS)
    first = next(i for i in range(start, len(lines)) if lines[i].startswith("|"))
    last = next(i for i in range(first, len(lines)) if not lines[i].startswith("|"))
    return first, last


def edit_table(text, edit):
    """The report text with edit(heads, rows) applied to the split cells of the period table."""
    lines = text.splitlines()
    first, last = table_bounds(lines)
    split = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[first:last]]
    edit(split[0], split[2:])
    lines[first:last] = ["| " + " | ".join(cells) + " |" for cells in split]
    return "\n".join(lines) + "\n"


def swapped(text, ring, first, second):
    def edit(heads, rows):
        i, j = heads.index(first), heads.index(second)
        rows[ring][i], rows[ring][j] = rows[ring][j], rows[ring][i]
    return edit_table(text, edit)


def test_committed_report_is_in_corner_order():
    rows = report.read_period_table(committed_text())
    assert len(rows) == 8 and all(sorted(found["period_ps"]) == sorted(report.CORNERS) for found in rows)
    assert report.read_order(COMMITTED) == []


@pytest.mark.parametrize("first, second", [(SS, TT), (FF, SF), (FF, FS)])
def test_committed_report_fails_on_a_swapped_pair(tmp_path, first, second):
    path = tmp_path / "ring_corners.md"
    path.write_text(swapped(committed_text(), 2, first, second))
    misses = report.read_order(str(path))
    label = report.ring_label(tuple(report.read_period_table(committed_text())[2][key]
                                    for key in ("cell", "stages", "side")))
    assert misses and all(miss.startswith(label) for miss in misses)


def test_ordered_row_has_no_miss():
    assert report.order_misses([row(ORDERED)]) == []


@pytest.mark.parametrize("bound, other", [(SS, TT), (TT, SS), (FF, SF), (SF, FF), (FF, FS), (FS, FF)])
def test_unequal_swap_either_way_is_a_miss(bound, other):
    periods = dict(ORDERED)
    periods[bound], periods[other] = periods[other], periods[bound]
    misses = report.order_misses([row(periods)])
    assert misses and all(other in miss or bound in miss for miss in misses)


def test_equal_periods_are_a_miss():
    misses = report.order_misses([row(dict(ORDERED, **{TT: ORDERED[SS]}))])
    assert misses == [f"xnor2_1 11 B=0 at 27 C: {TT} 3000.0 ps is not shorter than {SS} 3000.0 ps"]
    misses = report.order_misses([row(dict(ORDERED, **{FS: ORDERED[FF]}))])
    assert misses == [f"xnor2_1 11 B=0 at 27 C: {FS} 1800.0 ps is not longer than {FF} 1800.0 ps"]


def test_row_without_ss_is_a_miss():
    periods = {name: value for name, value in ORDERED.items() if name != SS}
    assert report.order_misses([row(periods)]) == ["xnor2_1 11 B=0 at 27 C: no ss corner"]


def test_missing_corner_column_fails():
    def drop(heads, rows):
        i = heads.index(TT)
        for cells in [heads] + rows:
            del cells[i]
    text = edit_table(committed_text(), drop)
    with pytest.raises(ReportError, match="columns"):
        report.read_period_table(text)


@pytest.mark.parametrize("value", ["", "failed", "2300.0 ps", "nan", "-1.0", "0"])
def test_garbled_period_fails(value):
    def garble(heads, rows):
        rows[0][heads.index(SF)] = value
    with pytest.raises(ReportError, match="row"):
        report.read_period_table(edit_table(committed_text(), garble))


def test_missing_table_or_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no period-by-corner table"):
        report.read_period_table("# Ring periods by corner\n\n| cell | stages |\n|---|---|\n")
    text = committed_text()
    lines = text.splitlines()
    first, last = table_bounds(lines)
    with pytest.raises(ReportError, match="period-by-corner table has no row"):
        report.read_period_table("\n".join(lines[:first + 2] + lines[last:]))
    with pytest.raises(ReportError, match="cannot read"):
        report.read_order(str(tmp_path / "missing.md"))


def outcomes_of(rings, corners):
    found = {}
    for number, ring in enumerate(rings):
        for corner in corners:
            simulated = ORDERED[corner] * (1 + number) / 1000
            outcome = report.Outcome(*ring, corner, arc="A -> Y", simulated=simulated)
            outcome.predicted, outcome.error, outcome.passed = 1.05 * simulated, 0.05, True
            found[ring, corner] = outcome
    return found


def test_render_reads_back_and_names_the_left_out_reason():
    corners = [SS, SF, TT, FS, FF]
    rings = [(XNOR, 3, "B=0"), (XNOR, 11, "B=0")]
    outcomes = outcomes_of(rings, corners)
    reason = "3 of its arcs and edges over 10%, worst of those: delay +4.10%, slew -12.30%"
    left = outcomes[rings[1], SF]
    left.predicted, left.error, left.passed, left.left_out = None, None, None, reason
    lines, failures = report.render_corners(corners, rings, {rings[1]: TT}, outcomes, "command", "abc", 12.0)
    assert failures == 0
    assert f"| xnor2_1 | 11 | B=0 | A -> Y | {1000 * left.simulated:.1f} | none | | " \
           f"no prediction, left out of the library: {reason} |" in lines
    back = report.read_period_table("\n".join(lines))
    assert [found["stages"] for found in back] == [3, 11]
    assert back[1]["period_ps"][SF] == pytest.approx(1000 * left.simulated)
    assert report.order_misses(back) == []


def test_render_counts_a_miss_a_failure_and_the_order():
    corners = [SS, TT, FF]
    rings = [(XNOR, 3, "B=0")]
    outcomes = outcomes_of(rings, corners)
    outcomes[rings[0], TT].passed = False
    assert report.render_corners(corners, rings, {rings[0]: TT}, outcomes, "command", "abc", 1.0)[1] == 1
    outcomes[rings[0], TT].simulated = 4.0
    assert report.render_corners(corners, rings, {rings[0]: TT}, outcomes, "command", "abc", 1.0)[1] == 2
    outcomes[rings[0], FF] = report.Outcome(*rings[0], FF, failure="no crossing")
    lines, failures = report.render_corners(corners, rings, {rings[0]: TT}, outcomes, "command", "abc", 1.0)
    assert failures == 2 and "| xnor2_1 | 3 | B=0 | | | | | error: no crossing |" in lines
    with pytest.raises(ReportError):
        report.read_period_table("\n".join(lines), corners)
