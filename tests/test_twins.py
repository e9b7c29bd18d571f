import json
import os
import shutil

import pytest

from uvoc import kit, release
from uvoc.char import measure, plan
from uvoc.liberty import read
from uvoc.report import ReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE = os.path.join(ROOT, "liberty", "sky130_fd_sc_hd__nand3b_4__tt_025C_1v80.lib")
TT = "tt_025C_1v80"
HD, HDLL = "sky130_fd_sc_hd__", "sky130_fd_sc_hdll__"

SLEWS = [0.1, 0.2, 0.4]
LOADS = [1.0, 2.0, 5.0]
TABLE = [[1.0, 2.0, 3.0],
         [4.0, 7.0, 13.0],
         [5.0, 11.0, 23.0]]


@pytest.fixture(autouse=True)
def hd_kit():
    kit.select(None)
    yield
    kit.select(None)


def test_interpolation_off_the_grid_in_the_last_interval_of_both_axes():
    # u = (0.25 - 0.2) / 0.2 = 0.25, v = (4 - 2) / 3 = 2/3 over the corners 7, 11, 13 and 23:
    # 0.75 * 1/3 * 7 + 0.25 * 1/3 * 11 + 0.75 * 2/3 * 13 + 0.25 * 2/3 * 23 = 13.0
    assert release.interpolate(SLEWS, LOADS, TABLE, 0.25, 4.0, "t") == pytest.approx(13.0, rel=1e-12)


def test_interpolation_off_the_grid_in_the_first_interval():
    # u = 0.5, v = 0.25 over 1, 4, 2 and 7: 0.375 + 1.5 + 0.25 + 0.875 = 3.0
    assert release.interpolate(SLEWS, LOADS, TABLE, 0.15, 1.25, "t") == pytest.approx(3.0, rel=1e-12)


def test_interpolation_on_a_grid_point_is_the_entry():
    assert release.interpolate(SLEWS, LOADS, TABLE, 0.4, 2.0, "t") == 11.0
    assert release.interpolate(SLEWS, LOADS, TABLE, 0.1, 5.0, "t") == 3.0


@pytest.mark.parametrize("slew, load", [(0.4 * (1 + 1e-9), 2.0), (0.1 * (1 - 1e-9), 2.0),
                                        (0.2, 5.0 * (1 + 1e-9)), (0.2, 1.0 * (1 - 1e-9))])
def test_interpolation_just_outside_the_table_is_refused(slew, load):
    with pytest.raises(ReportError, match="outside the table"):
        release.interpolate(SLEWS, LOADS, TABLE, slew, load, "t")


def sample_cell(tmp_path, name, derate=None, area=None, cell="nand3b_4"):
    text = open(SAMPLE).read().replace(f"{HD}nand3b_4", name)
    if derate is not None:
        text = text.replace("slew_derate_from_library : 1.0000000000;", f"slew_derate_from_library : {derate};")
    if area is not None:
        text = text.replace("area : 20.0192;", f"area : {area};")
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return read.Library.read(str(path)).cell(name)


def middle():
    slews, loads = measure.grid_for(measure.load_grids(plan.GRIDS), f"{HD}nand3b_4", TT)
    return slews[len(slews) // 2], loads[len(loads) // 2]


def test_a_cell_beside_itself_reads_the_entry_of_the_middle_point(tmp_path):
    hd = read.Library.read(SAMPLE).cell(f"{HD}nand3b_4")
    found = release.twin_delays(hd, hd, *middle())
    assert found["arc"] == "A_N -> Y" and found["derates"] == [1.0, 1.0]
    assert found["twin_slew_ns"] == found["slew_ns"]
    # the cell_rise entry at slew index 5 and load index 6 of the A_N default group, read off the file
    assert found["delay_ns"]["rise"] == [pytest.approx(0.2074441, rel=1e-9)] * 2


def test_the_twin_is_read_at_the_same_edge_in_its_own_derate(tmp_path):
    hd = read.Library.read(SAMPLE).cell(f"{HD}nand3b_4")
    twin = sample_cell(tmp_path, f"{HDLL}nand3b_4", derate=0.75)
    slew, load = middle()
    found = release.twin_delays(hd, twin, slew, load)
    assert found["twin_slew_ns"] == pytest.approx(slew / 0.75, rel=1e-12)
    slews, loads, values = twin.table(twin.timing("Y", "A_N", None, found["sense"]), "cell_fall")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew / 0.75)
    j = loads.index(load)
    u = (slew / 0.75 - slews[i]) / (slews[i + 1] - slews[i])
    assert slews[i] < slew / 0.75 < slews[i + 1]
    assert found["delay_ns"]["fall"][1] == pytest.approx((1 - u) * values[i][j] + u * values[i + 1][j], rel=1e-12)


def write_build(tmp_path, hd_cells, twins):
    hd_folder = tmp_path / "build" / "lib" / TT
    twin_folder = tmp_path / "build" / "lib" / "sky130_fd_sc_hdll" / TT
    hd_folder.mkdir(parents=True)
    twin_folder.mkdir(parents=True)
    for name in hd_cells:
        shutil.move(sample_cell(tmp_path, HD + name).path, hd_folder / f"{HD}{name}.lib")
    for name, area in twins.items():
        shutil.move(sample_cell(tmp_path, HDLL + name, derate=0.75, area=area).path, twin_folder / f"{HDLL}{name}.lib")


def test_twin_rows_set_each_hd_cell_beside_its_twin(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path, ["nand3b_4", "fa_1"], {"nand3b_4": 10.01})
    kit.select("sky130_fd_sc_hdll")
    rows = release.twin_rows([TT], measure.load_grids(plan.GRIDS))
    assert [(row["cell"], row["twin"]) for row in rows] == [(f"{HD}fa_1", None),
                                                            (f"{HD}nand3b_4", f"{HDLL}nand3b_4")]
    assert rows[1]["area_um2"] == [20.0192, 10.01]
    assert rows[1]["capacitance_pf"]["A_N"] == [pytest.approx(0.001968427)] * 2
    assert list(rows[1]["capacitance_pf"]) == ["A_N", "B", "C"]
    assert "delay_ns" not in rows[0] and rows[0]["area_um2"] == [20.0192, None]
    lines = release.twin_lines(rows, kit.library())
    assert "| fa_1 | no twin | 20.0192 / - | A_N | 1.968 / - |" in lines
    assert "| nand3b_4 | nand3b_4 | 20.0192 / 10.0100 | A_N | 1.968 / 1.968 |" in lines


def test_a_twin_that_the_kit_has_but_the_build_did_not_write_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path, ["nand3b_4", "inv_1"], {"nand3b_4": 10.01})
    kit.select("sky130_fd_sc_hdll")
    with pytest.raises(ReportError, match=f"{HDLL}inv_1 is in the kit Liberty but not written at {TT}"):
        release.twin_rows([TT], measure.load_grids(plan.GRIDS))


def test_a_twin_with_other_inputs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path, ["nand3b_4"], {"nand3b_4": 10.01})
    path = tmp_path / "build" / "lib" / "sky130_fd_sc_hdll" / TT / f"{HDLL}nand3b_4.lib"
    path.write_text(path.read_text().replace('pin ("A_N")', 'pin ("AN")'))
    kit.select("sky130_fd_sc_hdll")
    with pytest.raises(ReportError, match=f"{HDLL}nand3b_4 has inputs AN, B, C, {HD}nand3b_4 A_N, B, C"):
        release.twin_rows([TT], measure.load_grids(plan.GRIDS))


def test_a_corner_that_the_twin_kit_does_not_ship_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    kit.select("sky130_fd_sc_hdll")
    with pytest.raises(ReportError):
        release.twin_rows(["ss_n40C_1v60"], measure.load_grids(plan.GRIDS))


def test_configuration_names():
    assert (release.config_name("plain"), release.config_name("extracted")) == ("release", "release_extracted")
    kit.select("sky130_fd_sc_hdll")
    assert release.config_name("plain") == "release_hdll"
    assert release.bench_report_name("plain") == "reports/bench_sky130_fd_sc_hdll_CORNER.md"


def twin_row(corner, cell, twin, rise=(0.2, 0.1), fall=(0.3, 0.33)):
    row = {"corner": corner, "cell": cell, "twin": twin, "area_um2": [5.0, None if twin is None else 4.0],
           "capacitance_pf": {"A": [0.002, None if twin is None else 0.0015]}}
    if twin is not None:
        row.update({"arc": "A -> Y", "sense": "negative_unate", "slew_ns": 0.4, "twin_slew_ns": 0.4 / 0.75,
                    "load_pf": 0.005, "derates": [1.0, 0.75], "delay_ns": {"rise": list(rise), "fall": list(fall)}})
    return row


def test_delay_lines_give_the_twin_against_hd_in_both_orders():
    kit.select("sky130_fd_sc_hdll")
    rows = [twin_row(TT, f"{HD}inv_1", f"{HDLL}inv_1"), twin_row(TT, f"{HD}buf_1", f"{HDLL}buf_1", (0.1, 0.2))]
    lines = release.twin_lines(rows, kit.library())
    assert "| inv_1 | A -> Y | tt_025C_1v80 | 400.0 / 533.3 | 5.000 | 200.0 / 300.0 | 100.0 / 330.0 " \
           "| -50.0% / +10.0% |" in lines
    assert "| buf_1 | A -> Y | tt_025C_1v80 | 400.0 / 533.3 | 5.000 | 100.0 / 300.0 | 200.0 / 330.0 " \
           "| +100.0% / +10.0% |" in lines


@pytest.mark.parametrize("change", ["no file", "empty", "no delay", "delay not a number", "capacitance missing"])
def test_garbled_twin_comparison_fails(tmp_path, change):
    rows = [twin_row(TT, f"{HD}inv_1", f"{HDLL}inv_1"), twin_row(TT, f"{HD}fa_1", None)]
    if change == "empty":
        rows = []
    elif change == "no delay":
        del rows[0]["delay_ns"]
    elif change == "delay not a number":
        rows[0]["delay_ns"]["fall"][1] = "fast"
    elif change == "capacitance missing":
        rows[0]["capacitance_pf"]["A"] = [0.002]
    path = tmp_path / "twins.json"
    if change != "no file":
        path.write_text(json.dumps(rows))
    with pytest.raises(ReportError):
        release.read_twins(str(path))
    if change == "empty":
        return
    rows = [twin_row(TT, f"{HD}inv_1", f"{HDLL}inv_1"), twin_row(TT, f"{HD}fa_1", None)]
    path.write_text(json.dumps(rows))
    assert release.read_twins(str(path)) == rows


def test_main_refuses_twins_without_another_kit(capsys):
    with pytest.raises(SystemExit):
        release.main(["--twins", TT])
    assert "--twins needs --library" in capsys.readouterr().err


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_render_of_the_twins(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    kit.select("sky130_fd_sc_hdll")
    inv = f"{HDLL}inv_1"
    items = [{"name": f"{inv}/{TT}/delay/A-Y/rise", "status": "pass", "table_ps": 105.0, "ngspice_ps": [100.0, 100.0]},
             {"name": f"{inv}/{TT}/delay/A-Y/rise/between", "status": "pass", "table_ps": 101.0,
              "ngspice_ps": [100.0, 100.0]},
             {"name": f"{inv}/{TT}/slew/A-Y/rise", "status": "fail", "table_ps": 50.0, "ngspice_ps": [40.0, 40.0]},
             {"name": f"{inv}/{TT}/slew/A-Y/rise/between", "status": "pass", "table_ps": 40.0,
              "ngspice_ps": [40.0, 40.0]}]
    found = {"checks": {"arcs": {"items": items}}, "figures": {f"kit_median_error_{TT}_plain_pct": 14.2}}
    arcs = [{"cell": f"{HDLL}nand2_1", "delay_error": 0.06, "slew_error": -0.17, "passed": False, "load_window": None},
            {"cell": inv, "delay_error": 0.05, "slew_error": -0.08, "passed": True, "load_window": [0.9, 1.2]}]
    limit = {"cell": inv, "output": "Y", "max_capacitance_pf": 0.115, "slew_ns": 1.5, "error": 0.0, "passed": True}
    capacitance = [{"cell": inv, "pin": "A", "edge": "rise", "error": 0.03, "passed": True}]
    write(os.path.join("build", "bench", "sky130_fd_sc_hdll", TT, "bench.json"),
          json.dumps({"arcs": arcs, "capacitance": capacitance, "limit": limit}))
    write(os.path.join("build", "bench", "sky130_fd_sc_hdll", TT, "shipped.json"),
          json.dumps({"arcs": arcs[1:], "capacitance": capacitance, "limit": limit}))
    write(os.path.join("build", "char", "sky130_fd_sc_hdll", TT, "runs.jsonl"), json.dumps(
        {"points_planned": 10, "points_measured": 10, "ngspice_cpu_s": 1.0, "wall_s": 1.0, "workers": 2}) + "\n")
    write(os.path.join("build", "signoff", "release_hdll", "models", f"reference.{TT}.csv"),
          f"cell,arc,timing_type,table,index,own_ps,kit_ps\n{inv},A-Y,combinational,cell_rise,0 0,110,100\n")
    twins = [twin_row(TT, f"{HD}inv_1", inv), twin_row(TT, f"{HD}fa_1", None)]
    text = release.render([TT], found, "SIGNOFF OPEN release_hdll", "scripts/release --library sky130_fd_sc_hdll",
                          "abc", twins=twins)
    lines = text.splitlines()
    assert lines[0] == "# Release run of the hdll twins"
    assert f"| {TT} | 3 of 4 | 5.00% (5.00 ps) | 1.00% (1.00 ps) | 25.00% (10.00 ps) | 0.00% (0.00 ps) | 14.2% " \
           "| nand2_1 |" in lines
    assert "Finding: sky130_fd_sc_hdll has no twin of fa_1, so that cell is compared with nothing. This is a finding " \
           "of the comparison, not a miss of the release." in lines
    assert "(1 and 0.75)." in text
    assert f"| {TT} | nand2_1 | 1 | +6.00% | -17.00% | 1 |" in lines
    assert "`reports/bench_sky130_fd_sc_hdll_CORNER.md`" in text
    assert f"| {TT} | 2, miss | +6.00% | -17.00% | inv_1 Y | 115.000 | 1500.0 | +0.00% | pass | pass |" in lines


def test_main_refuses_a_kit_that_is_not_found(capsys):
    assert release.main(["--library", "nokit", "--twins", TT]) == 2
    error = capsys.readouterr().err
    assert "no kit nokit" in error and "sky130_fd_sc_hdll" in error
