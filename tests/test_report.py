import json
import subprocess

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
        report.render("tt_025C_1v80", {"checks": {"arcs": {"items": []}}}, "SIGNOFF PASS", {}, [], [], "x", "y", [])
    garbled = tmp_path / "report.json"
    garbled.write_text("{ not json")
    with pytest.raises(report.ReportError):
        report.load(str(garbled))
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


HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference_csv(tmp_path, rows, header=HEADER):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(header + "".join(f"{row}\n" for row in rows))
    return str(path)


def entry(cell, table, own, kit, arc="A-Y"):
    return f"sky130_fd_sc_hd__{cell},{arc},combinational,{table},0 0,{own},{kit}"


def printed(lines, cell):
    """{kind: (bin counts, median text)} of one cell's block in the printed table."""
    found, current = {}, None
    for line in lines[4:]:
        fields = line.split()
        if line[0] != " ":
            current = line[:line.index("  ")].strip()
            fields = fields[len(current.split()):]
        if current == cell:
            found[fields[0]] = ([int(count) for count in fields[1:7]], fields[7])
    return found


def test_one_bin_counted_by_hand(tmp_path, capsys):
    # xnor2_1 delays in 5-10: 107/100 (7%), 93/100 (7%) and 110/100 (10%, on the upper edge), so 3.
    # outside it: 100/100 (0%), 111/100 (11%), and the slew 106/100 and the nand3b_4 delay 108/100.
    path = reference_csv(tmp_path, [
        entry("xnor2_1", "cell_rise", 100, 100), entry("xnor2_1", "cell_rise", 107, 100),
        entry("xnor2_1", "cell_fall", 93, 100), entry("xnor2_1", "cell_fall", 110, 100),
        entry("xnor2_1", "cell_fall", 111, 100), entry("xnor2_1", "rise_transition", 106, 100),
        entry("nand3b_4", "cell_rise", 108, 100)])
    assert report.main(["tt_025C_1v80", "--histograms", "--reference", path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "7 rows" in lines[0]
    xnor = printed(lines, "xnor2_1")
    assert xnor["delay"][0] == [1, 3, 1, 0, 0, 0]
    assert xnor["slew"][0] == [0, 1, 0, 0, 0, 0]
    assert xnor["all"][0] == [1, 4, 1, 0, 0, 0]
    assert printed(lines, "all cells")["delay"][0] == [1, 4, 1, 0, 0, 0]


@pytest.mark.parametrize("own, bin_at", [(105, 0), (105.001, 1), (104.999, 0), (95, 0), (94.999, 1),
                                         (125, 4), (125.001, 5), (124.999, 4), (75, 4), (74.999, 5)])
def test_either_side_of_a_bin_edge(tmp_path, own, bin_at):
    rows = report.read_reference(reference_csv(tmp_path, [entry("a221oi_1", "fall_transition", own, 100)]))
    counts = [0] * 6
    counts[bin_at] = 1
    assert report.bin_counts([rows[0][2]]) == counts
    lines = report.histogram_lines("tt_025C_1v80", "x.csv", rows)
    assert printed(lines, "a221oi_1")["slew"][0] == counts


def test_edges_go_to_the_lower_bin():
    assert [report.bin_index(value) for value in (0.0, 5.0, 10.0, 15.0, 20.0, 25.0)] == [0, 0, 1, 2, 3, 4]
    assert [report.bin_index(value) for value in (5.0001, 25.0001, 400.0)] == [1, 5, 5]


@pytest.mark.parametrize("order", [1, -1])
def test_median_in_both_orders(tmp_path, order):
    rows = [entry("fa_1", "cell_rise", 101, 100), entry("fa_1", "cell_fall", 91, 100),
            entry("fa_1", "cell_rise", 104, 100), entry("fa_1", "rise_transition", 120, 100),
            entry("fa_1", "fall_transition", 102, 100)][::order]
    lines = report.histogram_lines("tt_025C_1v80", "x.csv", report.read_reference(reference_csv(tmp_path, rows)))
    fa = printed(lines, "fa_1")
    assert fa["delay"][1] == "4.00%"
    assert fa["slew"][1] == "11.00%"
    assert fa["all"][1] == "4.00%"


def test_error_is_against_the_kit_value(tmp_path):
    rows = report.read_reference(reference_csv(tmp_path, [entry("mux2i_2", "cell_fall", 50, 40),
                                                          entry("mux2i_2", "cell_fall", -30, -40)]))
    assert rows[0] == ("mux2i_2", "delay", pytest.approx(25.0))
    assert rows[1][2] == pytest.approx(25.0)


def test_missing_csv_fails(tmp_path, capsys):
    path = str(tmp_path / "reference.tt_025C_1v80.csv")
    with pytest.raises(report.ReportError, match="reference.tt_025C_1v80.csv"):
        report.read_reference(path)
    assert report.main(["tt_025C_1v80", "--histograms", "--reference", path]) == 2
    assert path in capsys.readouterr().err


@pytest.mark.parametrize("header, rows, where", [("", [], ":1: empty"), (HEADER, [], ":2: no rows")])
def test_empty_csv_fails(tmp_path, capsys, header, rows, where):
    path = reference_csv(tmp_path, rows, header)
    with pytest.raises(report.ReportError, match=where):
        report.read_reference(path)
    assert report.main(["tt_025C_1v80", "--histograms", "--reference", path]) == 2
    assert path + where in capsys.readouterr().err


@pytest.mark.parametrize("row, reason", [
    (entry("xnor2_1", "cell_rise", "1o5", 100), "not a number"),
    (entry("xnor2_1", "cell_rise", 105, "nan"), "not finite"),
    (entry("xnor2_1", "cell_rise", 105, 0), "undefined"),
    ("sky130_fd_sc_hd__xnor2_1,A-Y,combinational,cell_rise,0 0,105", "6 fields"),
    ("", "0 fields"),
    (entry("xnor2_1", "cell_rise", 105, 100).replace("sky130_fd_sc_hd__", "nokit__"), "not of the form"),
    (entry("xnor2_1", "cell_rise", 105, 100).replace("sky130_fd_sc_hd__", ""), "not of the form"),
    (entry("xnor2_1", "cell_rise", 105, 100, arc="A-Y,extra"), "8 fields"),
    (entry("xnor2_1", "rise_power", 105, 100), "unknown table"),
])
def test_garbled_row_fails_at_its_line(tmp_path, capsys, row, reason):
    path = reference_csv(tmp_path, [entry("xnor2_1", "cell_fall", 100, 100), row, entry("fa_1", "cell_fall", 1, 1)])
    with pytest.raises(report.ReportError, match=f":3: .*{reason}"):
        report.read_reference(path)
    assert report.main(["tt_025C_1v80", "--histograms", "--reference", path]) == 2
    assert f"{path}:3:" in capsys.readouterr().err


def test_header_without_a_needed_column_fails(tmp_path):
    path = reference_csv(tmp_path, [entry("xnor2_1", "cell_rise", 105, 100)],
                         HEADER.replace("kit_ps", "their_ps"))
    with pytest.raises(report.ReportError, match=":1: header lacks kit_ps"):
        report.read_reference(path)


def test_constraints_stay_out_of_all(tmp_path):
    rows = report.read_reference(reference_csv(tmp_path, [entry("dfxtp_1", "cell_rise", 102, 100),
                                                          entry("dfxtp_1", "rise_constraint", 160, 100)]))
    block = printed(report.histogram_lines("tt_025C_1v80", "x.csv", rows), "dfxtp_1")
    assert block["all"] == ([1, 0, 0, 0, 0, 0], "2.00%")
    assert block["constraint"] == ([0, 0, 0, 0, 0, 1], "60.00%")


def test_markdown_holds_the_histograms(tmp_path):
    items = [item(f"c/t/{kind}/A-Y/rise{place}", 100.0, 100.0, 100.0)
             for kind in ("delay", "slew") for place in ("", "/between")]
    rows = report.read_reference(reference_csv(tmp_path, [entry("xnor2_1", "cell_rise", 107, 100)]))
    kit_lines = report.histogram_lines("tt_025C_1v80", "x.csv", rows)
    text = report.render("tt_025C_1v80", {"checks": {"arcs": {"items": items}}}, "SIGNOFF PASS", {}, [], [],
                         "x", "y", kit_lines)
    section = text[text.index("## Errors against the kit's tables"):].splitlines()
    assert printed([line[4:] for line in section[2:]], "xnor2_1")["delay"] == ([0, 1, 0, 0, 0, 0], "7.00%")


def test_commit_ignores_the_reports_of_the_run(tmp_path, monkeypatch):
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "bench.md").write_text("old\n")
    (tmp_path / "deck.py").write_text("old\n")
    git("add", ".")
    git("-c", "user.name=uvoc", "-c", "user.email=uvoc@localhost", "commit", "-q", "-m", "start")
    monkeypatch.chdir(tmp_path)

    (tmp_path / "reports" / "bench.md").write_text("new\n")
    assert not report.commit().endswith("with uncommitted changes")
    (tmp_path / "deck.py").write_text("new\n")
    assert report.commit().endswith("with uncommitted changes")


def test_path_lines_of_uvoc_path(tmp_path):
    log = tmp_path / "path.log"
    log.write_text("compare4: a[2] _26_/Y _46_/Y: false path, not simulated\n"
                   "compare4: a[3] rise -> equal rise  sta 484.4 ps  ngspice 458.5 ps  error  +5.65%  ok\n"
                   "PASS\nrise -> rise  sta 1 ps\n")
    assert report.parse_path(str(log)) == [
        "compare4: a[2] _26_/Y _46_/Y: false path, not simulated",
        "compare4: a[3] rise -> equal rise  sta 484.4 ps  ngspice 458.5 ps  error  +5.65%  ok"]


@pytest.mark.parametrize("library, cell, reason", [
    ("sky130_fd_sc_hdll", "sky130_fd_sc_hdll__xnor2_1", None),
    ("sky130_fd_sc_hdll", "sky130_fd_sc_hd__xnor2_1", "not of the form sky130_fd_sc_hdll__NAME"),
    (None, "sky130_fd_sc_hdll__xnor2_1", "not of the form sky130_fd_sc_hd__NAME")])
def test_cells_are_named_by_the_chosen_kit(tmp_path, library, cell, reason):
    from uvoc import kit

    path = reference_csv(tmp_path, [entry("xnor2_1", "cell_rise", 105, 100).replace("sky130_fd_sc_hd__xnor2_1", cell)])
    kit.select(library)
    try:
        if reason is None:
            assert report.read_reference(path) == [("xnor2_1", "delay", pytest.approx(5.0))]
        else:
            with pytest.raises(report.ReportError, match=reason):
                report.read_reference(path)
    finally:
        kit.select(None)
