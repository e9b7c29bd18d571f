import json

import pytest

from uvoc import report


def item(name, table, low, high):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [low, high]}


def test_error_is_zero_inside_the_ngspice_range():
    assert report.arc_error(item("c/t/delay/A-Y/rise", 100.0, 99.0, 101.0)) == (0.0, 0.0)


def test_error_from_the_nearest_bound():
    percent, picoseconds = report.arc_error(item("c/t/delay/A-Y/rise", 105.0, 99.0, 100.0))
    assert picoseconds == pytest.approx(5.0)
    assert percent == pytest.approx(5.0)
    percent, picoseconds = report.arc_error(item("c/t/delay/A-Y/rise", 90.0, 100.0, 101.0))
    assert (percent, picoseconds) == (pytest.approx(10.0), pytest.approx(10.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    items = [item("c/t/delay/A-Y/rise", 102.0, 100.0, 100.0),
             item("c/t/delay/B-Y/rise", 104.0, 100.0, 100.0),
             item("c/t/delay/A-Y/rise/between", 103.0, 100.0, 100.0),
             item("c/t/slew/A-Y/rise", 50.0, 50.0, 50.0)][::order]
    worst = report.arc_figures({"checks": {"arcs": {"items": items}}})
    assert worst[("delay", "on")][2] == "c/t/delay/B-Y/rise"
    assert worst[("delay", "between")][0] == pytest.approx(3.0)
    assert worst[("slew", "on")][0] == 0.0


def test_missing_report_section_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.render("tt_025C_1v80", {"checks": {"arcs": {"items": []}}}, "SIGNOFF PASS", {}, [], [], "x", "y")
    garbled = tmp_path / "report.json"
    garbled.write_text("{ not json")
    with pytest.raises(report.ReportError):
        report._load(str(garbled))
    log = tmp_path / "signoff.log"
    log.write_text("PASS  arcs\n")
    with pytest.raises(report.ReportError):
        report.verdict(str(log))


def test_verdict_is_the_last_signoff_line(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("PASS  arcs  3 of 3\nSIGNOFF OPEN uvoc: 4 passed\n")
    assert report.verdict(str(log)) == "SIGNOFF OPEN uvoc: 4 passed"
    assert json.dumps(report.kit_median({"figures": {"kit_median_error_tt": 12.0, "other": 1}})) == \
        '{"kit_median_error_tt": 12.0}'
