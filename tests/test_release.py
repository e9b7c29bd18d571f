import json
import os
import shutil
import subprocess

import pytest

from uvoc import release, report
from uvoc.report import ReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
INV = "sky130_fd_sc_hd__inv_1"


def item(corner, kind, table, low, high, between=False):
    name = f"{INV}/{corner}/{kind}/A-Y/rise" + ("/between" if between else "")
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [low, high]}


ITEMS = [item(TT, "delay", 105.0, 99.0, 100.0), item(TT, "delay", 102.0, 100.0, 101.0, between=True),
         item(TT, "slew", 50.0, 49.0, 51.0), item(TT, "slew", 48.0, 50.0, 52.0, between=True),
         item(SS, "delay", 220.0, 200.0, 210.0), item(SS, "delay", 205.0, 200.0, 210.0, between=True),
         item(SS, "slew", 90.0, 100.0, 100.0), item(SS, "slew", 100.0, 100.0, 100.0, between=True)]
FIGURES = {f"kit_median_error_{TT}_plain_pct": 12.5, f"kit_median_error_{SS}_plain_pct": {"value": 8.3}}


def signoff(items=ITEMS, figures=FIGURES):
    return {"checks": {"arcs": {"items": list(items)}}, "figures": dict(figures)}


def run(planned, measured, cpu, wall, workers):
    return {"points_planned": planned, "points_measured": measured, "ngspice_cpu_s": cpu, "wall_s": wall,
            "workers": workers}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def write_runs(corner, runs):
    write(os.path.join("build", "char", corner, "runs.jsonl"), "".join(json.dumps(r) + "\n" for r in runs))


CAPACITANCE = {"cell": INV, "pin": "A", "edge": "rise", "error": 0.02, "passed": True}


def write_set(arcs=None):
    bench_arcs = [{"delay_error": 0.012, "slew_error": -0.034, "load_window": [0.9, 1.1], "passed": True},
                  {"delay_error": -0.02, "slew_error": 0.01, "load_window": [0.95, 1.2], "passed": True}] \
        if arcs is None else arcs
    limit = {"cell": INV, "output": "Y", "max_capacitance_pf": 0.1234, "slew_ns": 1.4925, "error": -0.005,
             "passed": True}
    reference = "cell,arc,timing_type,table,index,own_ps,kit_ps\n" \
                f"{INV},A-Y,combinational,cell_rise,0 0,110,100\n{INV},A-Y,combinational,rise_transition,0 0,48,50\n"
    for corner in (TT, SS):
        write_runs(corner, [run(400, 150, 300.0, 60.0, 4), run(420, 250, 500.0, 90.0, 2)])
        write(os.path.join("build", "bench", corner, "bench.json"),
              json.dumps({"arcs": bench_arcs, "capacitance": [CAPACITANCE], "limit": limit}))
        write(os.path.join("build", "signoff", "release", "models", f"reference.{corner}.csv"), reference)
    write(os.path.join("build", "signoff", "release", "report.json"), json.dumps(signoff()))
    write(os.path.join("signoff", "release.toml"), f'[[corner]]\nname = "{TT}"\n\n[[corner]]\nname = "{SS}"\n')


def first_table(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("| corner | delay, on grid")) + 2
    end = lines.index("", start)
    return lines[start:end]


def test_resumed_run_adds_up(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_runs(TT, [run(400, 150, 300.0, 60.0, 4), run(420, 250, 500.0, 90.0, 2)])
    runs = release.read_runs(TT)
    assert (runs["runs"], runs["points_planned"], runs["points_measured"]) == (2, 420, 400)
    assert (runs["ngspice_cpu_s"], runs["wall_s"], runs["workers"]) == (800.0, 150.0, [2, 4])
    assert runs["cpu_s_per_point"] == pytest.approx(2.0)


def test_no_measured_point_gives_no_cpu_a_point(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_runs(TT, [run(400, 0, 3.0, 5.0, 1)])
    assert release.read_runs(TT)["cpu_s_per_point"] is None


@pytest.mark.parametrize("text, where", [
    (None, "runs.jsonl"),
    ("", "runs.jsonl"),
    (json.dumps(run(1, 1, 1.0, 1.0, 1)) + "\n{not json\n", "runs.jsonl:2"),
    (json.dumps({key: 1 for key in ("points_planned", "points_measured", "ngspice_cpu_s", "wall_s")}) + "\n",
     "runs.jsonl:1")])
def test_bad_runs_file_fails(tmp_path, monkeypatch, text, where):
    monkeypatch.chdir(tmp_path)
    if text is not None:
        write(os.path.join("build", "char", TT, "runs.jsonl"), text)
    with pytest.raises(ReportError, match=where):
        release.read_runs(TT)


@pytest.mark.parametrize("order", [1, -1])
def test_each_corner_has_its_own_worst(order):
    found = signoff(ITEMS[::order])
    tt, ss = release.corner_arcs(found, TT), release.corner_arcs(found, SS)
    assert tt[("delay", "on")][0] == pytest.approx(5.0)
    assert ss[("delay", "on")][0] == pytest.approx(100.0 * 10.0 / 210.0)
    assert tt[("slew", "on")][0] == 0.0
    assert ss[("slew", "on")][0] == pytest.approx(10.0)
    assert all(name.split("/")[1] == TT for _, _, name in tt.values())


def test_corner_without_items_fails():
    with pytest.raises(ReportError, match="ff_n40C_1v95"):
        release.corner_arcs(signoff(), "ff_n40C_1v95")
    on_grid_only = [entry for entry in ITEMS if not entry["name"].endswith("/between")]
    with pytest.raises(ReportError, match="between"):
        release.corner_arcs(signoff(on_grid_only), TT)


def test_kit_median_in_both_forms():
    assert release.corner_median(signoff(), TT) == 12.5
    assert release.corner_median(signoff(), SS) == 8.3
    with pytest.raises(ReportError, match=f"kit_median_error_{TT}_plain_pct"):
        release.corner_median(signoff(figures={}), TT)


def test_render_gives_one_row_per_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    text = release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")
    rows = first_table(text)
    assert [row.split(" | ")[0] for row in rows] == [f"| {TT}", f"| {SS}"]
    percent, _ = report.arc_error(item(SS, "delay", 220.0, 200.0, 210.0))
    assert percent == pytest.approx(100.0 * (220.0 - 210.0) / 210.0)
    assert rows[0] == f"| {TT} | 5.00% (5.00 ps) | 0.99% (1.00 ps) | 0.00% (0.00 ps) | 4.00% (2.00 ps) | 12.5% |"
    assert rows[1] == f"| {SS} | {percent:.2f}% (10.00 ps) | 0.00% (0.00 ps) | 10.00% (10.00 ps) | 0.00% (0.00 ps) | 8.3% |"
    assert f"| {TT} | 2 | 420 | 400 | 800 | 2.000 | 150 | 2, 4 |" in text.splitlines()


def test_empty_bench_fails_as_a_report_error(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set(arcs=[])
    with pytest.raises(ReportError):
        release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")


@pytest.mark.parametrize("limit", [{"cell": INV}, None], ids=["limit-lacks-keys", "limit-missing"])
def test_garbled_bench_limit_fails(tmp_path, monkeypatch, limit):
    monkeypatch.chdir(tmp_path)
    write_set()
    write(os.path.join("build", "bench", SS, "bench.json"), json.dumps({"arcs": [], "limit": limit}))
    with pytest.raises(ReportError, match="documents' bench"):
        release.read_bench(SS)


@pytest.mark.parametrize("window", ["missing", [1.2], [1.2, 0.9], ["a", 1.0]])
def test_garbled_load_window_fails(tmp_path, monkeypatch, window):
    monkeypatch.chdir(tmp_path)
    write_set()
    arc = bench_arc(INV, 0.02, -0.05, True)
    if window == "missing":
        del arc["load_window"]
    else:
        arc["load_window"] = window
    write(os.path.join("build", "bench", SS, "bench.json"), json.dumps({"arcs": [arc], "limit": {
        "cell": INV, "output": "Y", "max_capacitance_pf": 0.1, "slew_ns": 1.5, "error": 0.0, "passed": True}}))
    with pytest.raises(ReportError, match="documents' bench"):
        release.read_bench(SS)


def test_runs_with_a_count_that_is_not_a_number(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_runs(TT, [run(400, "150", 300.0, 60.0, 4)])
    with pytest.raises(ReportError, match="runs.jsonl:1: a count or time is not a number"):
        release.read_runs(TT)


def test_median_figure_without_value():
    figures = {f"kit_median_error_{TT}_plain_pct": {"recorded": False}}
    with pytest.raises(ReportError, match="not a number"):
        release.corner_median(signoff(figures=figures), TT)


@pytest.mark.parametrize("log, code", [("PASS  arcs\n", 2), ("PASS  arcs\nSIGNOFF PASS release: 9 passed\n", 0)])
def test_main_needs_the_verdict_line(tmp_path, monkeypatch, capsys, log, code):
    monkeypatch.chdir(tmp_path)
    write_set()
    write(os.path.join("build", "signoff-release.log"), log)
    write(release.DELAYS, json.dumps([order_row({TT: 0.2, SS: 0.3})]))
    os.makedirs("reports")
    assert release.main(["--corners", f"{TT},{SS}"]) == code
    assert os.listdir("reports") == ([] if code else ["release.md"])
    if code:
        assert "no verdict line" in capsys.readouterr().err


def bench_arc(cell, delay, slew, passed, window=(0.9, 1.1)):
    return {"cell": cell, "delay_error": delay, "slew_error": slew, "passed": passed,
            "load_window": None if window is None else list(window)}


def test_leave_out_takes_the_cells_whose_bench_misses(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    nand = "sky130_fd_sc_hd__nand2_1"
    arcs = [bench_arc(INV, 0.02, -0.05, True), bench_arc(nand, 0.05, -0.18, False, None),
            bench_arc(nand, 0.01, -0.11, False, (1.12, 1.3)), bench_arc(nand, 0.12, -0.02, False, (0.6, 0.8))]
    write_set(arcs=arcs)
    os.makedirs(os.path.join("build", "lib", TT))
    lines = release.leave_out(TT, [INV, nand])
    assert lines == [f"{nand}/{TT}: 3 of its arcs and edges over 10%, worst of those: delay +12.00%, slew -18.00%; "
                     "1 of them no single pin capacitance serves"]
    with open(os.path.join("build", "lib", TT, "shipped.txt")) as handle:
        assert handle.read() == f"{INV}\n"


NAND = "sky130_fd_sc_hd__nand2_1"


def bench_table_row(text, corner):
    rows = [line for line in text.splitlines() if line.startswith(f"| {corner} | ") and "| inv_1 Y |" in line]
    assert len(rows) == 1
    return rows[0]


def write_bench(corner, name, arcs, capacitance_passed=True, limit_passed=True):
    limit = {"cell": INV, "output": "Y", "max_capacitance_pf": 0.1, "slew_ns": 1.5, "error": 0.0,
             "passed": limit_passed}
    write(os.path.join("build", "bench", corner, f"{name}.json"), json.dumps(
        {"arcs": arcs, "capacitance": [dict(CAPACITANCE, passed=capacitance_passed)], "limit": limit}))


@pytest.mark.parametrize("capacitance, limit, result", [(True, True, "pass"), (False, True, "miss"),
                                                        (True, False, "miss")])
def test_shipped_bench_is_the_whole_bench_where_no_cell_is_left_out(tmp_path, monkeypatch, capacitance, limit,
                                                                      result):
    monkeypatch.chdir(tmp_path)
    write_set()
    write_bench(SS, "bench", [bench_arc(INV, 0.02, -0.05, True)], capacitance, limit)
    text = release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")
    assert bench_table_row(text, SS).endswith(f"| {'pass' if limit else 'miss'} | {result} |")


@pytest.mark.parametrize("capacitance, limit, result", [(True, True, "pass"), (False, True, "miss"),
                                                        (True, False, "miss")])
def test_shipped_bench_is_run_again_where_a_cell_is_left_out(tmp_path, monkeypatch, capacitance, limit, result):
    monkeypatch.chdir(tmp_path)
    write_set()
    write_bench(SS, "bench", [bench_arc(INV, 0.02, -0.05, True), bench_arc(NAND, 0.05, -0.18, False)])
    write_bench(SS, "shipped", [bench_arc(INV, 0.02, -0.05, True)], capacitance, limit)
    text = release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")
    assert bench_table_row(text, SS).endswith(f"| {result} |")
    assert f"| {SS} | nand2_1 | 1 | +5.00% | -18.00% | 0 |" in text.splitlines()


def test_shipped_bench_missing_or_holding_a_cell_left_out_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    write_bench(SS, "bench", [bench_arc(INV, 0.02, -0.05, True), bench_arc(NAND, 0.05, -0.18, False)])
    with pytest.raises(ReportError, match="shipped.json"):
        release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")
    write_bench(SS, "shipped", [bench_arc(INV, 0.02, -0.05, True), bench_arc(NAND, 0.05, -0.05, True)])
    with pytest.raises(ReportError, match="holds sky130_fd_sc_hd__nand2_1, which the bench left out"):
        release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")
    write(os.path.join("build", "bench", SS, "shipped.json"), json.dumps({"arcs": [], "limit": {"passed": True}}))
    with pytest.raises(ReportError, match="shipped.json"):
        release.render([TT, SS], signoff(), "SIGNOFF PASS release", "scripts/release", "abc")


def test_bench_without_capacitance_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    found = json.loads(open(os.path.join("build", "bench", SS, "bench.json")).read())
    del found["capacitance"]
    write(os.path.join("build", "bench", SS, "bench.json"), json.dumps(found))
    with pytest.raises(ReportError, match="capacitance"):
        release.read_bench(SS)


def test_leave_out_of_a_cell_not_characterised(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set(arcs=[bench_arc("sky130_fd_sc_hd__nand2_1", 0.05, -0.18, False)])
    os.makedirs(os.path.join("build", "lib", TT))
    with pytest.raises(ReportError, match="not characterised"):
        release.leave_out(TT, [INV])


def test_corner_without_lib_is_reported_left_out(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    items = [entry for entry in ITEMS if f"/{SS}/" not in entry["name"]]
    text = release.render([TT, SS], signoff(items=items), "SIGNOFF OPEN release", "scripts/release", "abc")
    assert f"| {SS} | left out of the release, no lib in signoff/release.toml | | | | |" in text.splitlines()
    assert f"errors against the kit's tables at {SS}" not in text


def order_row(delays):
    return {"cell": INV, "arc": "A -> Y", "delay_ns": {name: {"rise": value, "fall": value / 2}
                                                       for name, value in delays.items()}}


ORDERED = {"ss_n40C_1v60": 0.30, "tt_n40C_1v80": 0.20, "sf_n40C_1v80": 0.21, "fs_n40C_1v80": 0.19,
           "ff_n40C_1v95": 0.15, "ss_085C_1v60": 0.40, "tt_085C_1v80": 0.25, "ff_085C_1v95": 0.18}


def test_corner_order_holds():
    assert release.order_misses([order_row(ORDERED)]) == []


@pytest.mark.parametrize("first, second", [("ss_n40C_1v60", "tt_n40C_1v80"), ("tt_n40C_1v80", "ss_n40C_1v60"),
                                           ("ff_085C_1v95", "tt_085C_1v80"), ("sf_n40C_1v80", "ff_n40C_1v95"),
                                           ("ss_085C_1v60", "ff_085C_1v95")])
def test_corner_order_fails_on_a_swapped_pair(first, second):
    delays = dict(ORDERED)
    delays[first], delays[second] = delays[second], delays[first]
    misses = release.order_misses([order_row(delays)])
    temp = "-40 C" if "n40C" in first else "85 C"
    assert misses and all(f"at {temp}:" in miss for miss in misses)
    assert {miss.split()[4] for miss in misses} == {"rise", "fall"}


def test_corner_order_equal_delays_are_a_miss():
    delays = dict(ORDERED, tt_n40C_1v80=ORDERED["ss_n40C_1v60"])
    assert any("tt_n40C_1v80" in miss and "not faster than ss_n40C_1v60" in miss
               for miss in release.order_misses([order_row(delays)]))
    delays = dict(ORDERED, tt_085C_1v80=ORDERED["ff_085C_1v95"])
    assert any("tt_085C_1v80" in miss and "not slower than ff_085C_1v95" in miss
               for miss in release.order_misses([order_row(delays)]))


def test_corner_order_is_per_temperature():
    # ss at -40 C is faster than tt at 85 C, which is no miss: only one temperature is compared
    delays = {"ss_n40C_1v60": 0.22, "ff_n40C_1v95": 0.15, "tt_085C_1v80": 0.25, "ss_085C_1v60": 0.40,
              "ff_085C_1v95": 0.18}
    assert release.order_misses([order_row(delays)]) == []


def test_delay_table_reads_back():
    rows = [order_row(ORDERED), dict(order_row({name: 2 * v for name, v in ORDERED.items()}),
                                     cell="sky130_fd_sc_hd__nand2_1")]
    lines = release.delay_table(rows)
    assert lines[2].startswith("| ss_n40C_1v60 |") and lines[-1].startswith("| ff_085C_1v95 |")
    found = release.read_delay_table("\n".join(["## Delay by corner", ""] + lines))
    assert [row["cell"] for row in found] == [row["cell"] for row in rows]
    for row, back in zip(rows, found):
        for name, edges in row["delay_ns"].items():
            for edge in ("rise", "fall"):
                assert back["delay_ns"][name][edge] == pytest.approx(edges[edge], abs=5e-5)


@pytest.mark.parametrize("cell", ["300.0", "300.0 / x", "", "300.0 / 150.0 / 1"])
def test_garbled_delay_table_fails(cell):
    lines = release.delay_table([order_row({"ss_n40C_1v60": 0.3})])
    lines[2] = f"| ss_n40C_1v60 | {cell} |"
    with pytest.raises(ReportError):
        release.read_delay_table("\n".join(["## Delay by corner", ""] + lines))


def test_report_without_delay_table_fails():
    with pytest.raises(ReportError):
        release.read_delay_table("# Release run\n\n| corner | x |\n|---|---|\n")


def test_delay_is_read_at_the_middle_of_the_tt_grid():
    from uvoc.char import measure, plan

    rows = release.delay_rows(["tt_025C_1v80"], measure.load_grids(plan.GRIDS),
                              pattern="liberty/sky130_fd_sc_hd__nand3b_4__{corner}.lib")
    # the cell_rise entry at slew index 5 and load index 6 of the A_N default group, read off the file
    assert rows[0]["arc"] == "A_N -> Y"
    assert rows[0]["delay_ns"]["tt_025C_1v80"]["rise"] == pytest.approx(0.2074441, rel=1e-9)


def test_delay_rows_ss_against_ff_sample():
    from uvoc.char import measure, plan

    rows = release.delay_rows(["ss_n40C_1v60", "ff_n40C_1v95"], measure.load_grids(plan.GRIDS),
                              pattern="liberty/sky130_fd_sc_hd__buf_1__{corner}.lib")
    assert release.order_misses(rows) == []
    assert rows[0]["delay_ns"]["ss_n40C_1v60"]["rise"] > 2 * rows[0]["delay_ns"]["ff_n40C_1v95"]["rise"]


def test_delay_rows_with_a_corner_not_written_fails():
    from uvoc.char import measure, plan

    with pytest.raises(ReportError):
        release.delay_rows(["ss_n40C_1v60", "tt_n40C_1v80"], measure.load_grids(plan.GRIDS),
                           pattern="liberty/sky130_fd_sc_hd__buf_1__{corner}.lib")


@pytest.mark.parametrize("text", [None, "[", '[{"cell": "x", "delay_ns": {"tt_025C_1v80": {"rise": 0.2}}}]'])
def test_main_without_readable_delays_fails(tmp_path, monkeypatch, capsys, text):
    monkeypatch.chdir(tmp_path)
    write_set()
    write(os.path.join("build", "signoff-release.log"), "SIGNOFF PASS release: 9 passed\n")
    if text is not None:
        write(release.DELAYS, text)
    os.makedirs("reports")
    assert release.main(["--corners", f"{TT},{SS}"]) == 2
    assert os.listdir("reports") == []
    assert "delays by corner" in capsys.readouterr().err


def test_unlike_kit_corner_has_no_median(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    figures = {f"kit_median_error_{TT}_plain_pct": 12.5}
    text = release.render([TT, SS], signoff(figures=figures), "SIGNOFF PASS release", "scripts/release", "abc",
                          unlike={SS: "temperature 100 C is not shipped"})
    rows = first_table(text)
    assert rows[0].endswith("| 12.5% |") and rows[1].endswith("| not compared, unlike_kit |")
    with pytest.raises(ReportError, match=SS):
        release.render([TT, SS], signoff(figures=figures), "SIGNOFF PASS release", "scripts/release", "abc")


def test_unlike_kit_read_from_the_configuration(tmp_path):
    path = tmp_path / "release.toml"
    path.write_text(f'[[corner]]\nname = "{TT}"\n\n[[corner]]\nname = "{SS}"\nunlike_kit = "not shipped"\n')
    assert release.unlike_kit(str(path)) == {SS: "not shipped"}
    path.write_text('[[corner]]\nname = \n')
    with pytest.raises(ReportError):
        release.unlike_kit(str(path))
    with pytest.raises(ReportError):
        release.unlike_kit(str(tmp_path / "missing.toml"))


def committed_delay_table():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "reports", "release.md")) as handle:
        return release.read_delay_table(handle.read())


def test_committed_delay_table_is_in_corner_order():
    rows = committed_delay_table()
    # the fifteen corners of the user's command, the three kit-only ones and the seven supply corners
    assert len(rows) == 9 and all(len(row["delay_ns"]) == 25 for row in rows)
    assert release.order_misses(rows) == []


@pytest.mark.parametrize("first, second", [("ss_n40C_1v60", "tt_n40C_1v80"), ("ff_085C_1v95", "sf_085C_1v80"),
                                           ("ss_027C_1v60", "ff_027C_1v95")])
def test_committed_delay_table_fails_on_a_swapped_pair(first, second):
    rows = committed_delay_table()
    for row in rows:
        delays = row["delay_ns"]
        delays[first], delays[second] = delays[second], delays[first]
    misses = release.order_misses(rows)
    assert len({miss.split()[0] for miss in misses}) == 9


def test_subset_configuration(tmp_path):
    import tomllib

    path = release.subset_config("extracted", ["tt_025C_1v80", "ss_n40C_1v60"], str(tmp_path / "subset.toml"))
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    assert config["include"] == "signoff/uvoc.limits.toml" and config["name"] == "release_extracted"
    assert [entry["name"] for entry in config["corner"]] == ["tt_025C_1v80", "ss_n40C_1v60"]
    assert config["corner"][1]["lib"] == ["build/lib/extracted/ss_n40C_1v60/*.lib"]
    assert config["library"]["extracted"] == "build/extract/{cell}.sp" and len(config["library"]["cells"]) == 9
    result = subprocess.run(["signoff", "validate", path], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(ReportError, match="nokit_025C_1v80: not among the corners of signoff/release_extracted.toml"):
        release.subset_config("extracted", ["nokit_025C_1v80"], str(tmp_path / "other.toml"))


def test_subset_keeps_the_samples_of_its_corners(tmp_path):
    import tomllib

    path = release.subset_config("plain", ["tt_025C_1v80", "ss_n40C_1v60"], str(tmp_path / "subset.toml"))
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    assert [entry["built"] for entry in config["rebuilt"]] == [
        "build/lib/tt_025C_1v80/sky130_fd_sc_hd__buf_1.lib", "build/lib/ss_n40C_1v60/sky130_fd_sc_hd__buf_1.lib"]
    assert config["library"]["verilog"][0].endswith("/verilog/primitives.v")
    result = subprocess.run(["signoff", "validate", path], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    path = release.subset_config("plain", ["ff_027C_1v95"], str(tmp_path / "ff.toml"))
    with open(path, "rb") as handle:
        assert "rebuilt" not in tomllib.load(handle)


def test_subset_of_a_garbled_rebuilt_entry_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(os.path.join(ROOT, "signoff", "release.toml"), tmp_path / "signoff")
    with open(tmp_path / "signoff" / "release.toml", "a") as handle:
        handle.write('\n[[rebuilt]]\ncommitted = "liberty/x.lib"\nbuilt = ["build/lib/ss_n40C_1v60/x.lib"]\n')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ReportError, match="built path is not a string"):
        release.subset_config("plain", ["ss_n40C_1v60"], str(tmp_path / "subset.toml"))


def test_render_of_the_extracted_flavour_sets_both_flavours_side_by_side(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    missed = [{"cell": INV, "delay_error": 0.02, "slew_error": -0.15, "load_window": None, "passed": False}]
    limit = {"cell": INV, "output": "Y", "max_capacitance_pf": 0.1, "slew_ns": 1.5, "error": 0.0, "passed": True}
    write(os.path.join("build", "bench", TT, "bench.json"), json.dumps(
        {"arcs": missed, "capacitance": [CAPACITANCE], "limit": limit}))
    extracted_figures = {f"kit_median_error_{TT}_extracted_pct": 3.25, f"kit_median_error_{SS}_extracted_pct": 6.5}
    for corner in (TT, SS):
        write(os.path.join("build", "char", "extracted", corner, "runs.jsonl"),
              json.dumps(run(500, 500, 800.0, 100.0, 6)) + "\n")
        with open(os.path.join("build", "bench", SS, "bench.json")) as handle:
            write(os.path.join("build", "bench", "extracted", corner, "bench.json"), handle.read())
        with open(os.path.join("build", "signoff", "release", "models", f"reference.{corner}.csv")) as handle:
            write(os.path.join("build", "signoff", "release_extracted", "models", f"reference.{corner}.csv"),
                  handle.read())
    text = release.render([TT, SS], signoff(figures=extracted_figures), "SIGNOFF PASS release_extracted",
                          "scripts/release --flavour extracted", "abc", flavour="extracted",
                          config="build/release/extracted/release_extracted.toml", plain_report=signoff())
    lines = text.splitlines()
    assert lines[0] == "# Release run of the extracted flavour"
    assert "Verdict of `signoff run build/release/extracted/release_extracted.toml`: `SIGNOFF PASS release_extracted`" \
        in lines
    assert first_table(text)[0].endswith("| 3.2% |")
    assert f"| {TT} | 12.50% | 3.25% | inv_1 | none |" in lines
    assert f"| {SS} | 8.30% | 6.50% | none | none |" in lines
    assert f"| {TT} | 1 | 500 | 500 | 800 | 1.600 | 100 | 6 |" in lines


def test_a_corner_left_out_takes_its_figures_from_an_earlier_sign_off(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set()
    final = signoff([entry for entry in ITEMS if f"/{SS}/" not in entry["name"]],
                    {f"kit_median_error_{TT}_plain_pct": 12.5})
    text = release.render([TT, SS], final, "SIGNOFF OPEN release", "scripts/release", "abc",
                          earlier=("first/report.json", signoff()))
    rows = first_table(text)
    assert rows[0].startswith(f"| {TT} | 5.00% (5.00 ps)")
    assert rows[1].startswith(f"| {SS}, left out | ") and rows[1].endswith(" | 8.3% |")
    assert f"The figures of {SS} are those of an earlier sign-off of the same libraries, `first/report.json`" in text
    alone = release.render([TT, SS], final, "SIGNOFF OPEN release", "scripts/release", "abc")
    assert first_table(alone)[1] == f"| {SS} | left out of the release, no lib in signoff/release.toml | | | | |"
    assert "earlier sign-off" not in alone
    neither = release.render([TT, SS], final, "SIGNOFF OPEN release", "scripts/release", "abc",
                             earlier=("first/report.json", final))
    assert neither == alone


def supply_row(delays, cell=INV):
    return {"cell": cell, "arc": "A -> Y", "process": "tt", "temp": 25.0, "slew_ns": 0.1, "load_pf": 0.01,
            "delay_ns": {name: {"rise": value, "fall": value / 2} for name, value in delays.items()}}


FALLING = {"tt_025C_1v40": 0.30, "tt_025C_1v60": 0.25, "tt_025C_1v80": 0.21, "tt_025C_1v95": 0.20}


@pytest.mark.parametrize("seed", range(4))
def test_supply_order_holds_in_any_order_of_the_corners(seed):
    import random

    names = list(FALLING)
    random.Random(seed).shuffle(names)
    assert release.supply_misses([supply_row({name: FALLING[name] for name in names})]) == []


@pytest.mark.parametrize("seed", range(4))
def test_supply_order_with_one_equal_pair_fails(seed):
    import random

    delays = dict(FALLING, tt_025C_1v95=FALLING["tt_025C_1v80"])
    names = list(delays)
    random.Random(seed).shuffle(names)
    misses = release.supply_misses([supply_row({name: delays[name] for name in names})])
    assert misses == ["inv_1 A -> Y rise: tt_025C_1v95 210.00 ps is not faster than tt_025C_1v80 210.00 ps",
                      "inv_1 A -> Y fall: tt_025C_1v95 105.00 ps is not faster than tt_025C_1v80 105.00 ps"]


@pytest.mark.parametrize("first, second", [("tt_025C_1v40", "tt_025C_1v60"), ("tt_025C_1v60", "tt_025C_1v40"),
                                           ("tt_025C_1v80", "tt_025C_1v95")])
def test_supply_order_with_a_swapped_pair_fails(first, second):
    delays = dict(FALLING)
    delays[first], delays[second] = delays[second], delays[first]
    misses = release.supply_misses([supply_row(delays)])
    low, high = sorted((first, second))
    assert len(misses) == 2 and all(f"{high} " in miss and f"not faster than {low} " in miss for miss in misses)


def test_supply_groups_hold_two_supplies_or_more():
    corners = ["ss_n40C_1v60", "tt_025C_1v80", "ff_n40C_1v95", "tt_025C_1v40", "ss_n40C_1v20", "tt_n40C_1v80",
               "ff_n40C_2v00", "fs_027C_1v40", "fs_027C_1v80", "sf_027C_1v80"]
    assert release.supply_groups(corners) == {
        ("ss", -40.0): ["ss_n40C_1v20", "ss_n40C_1v60"], ("tt", 25.0): ["tt_025C_1v40", "tt_025C_1v80"],
        ("ff", -40.0): ["ff_n40C_1v95", "ff_n40C_2v00"], ("fs", 27.0): ["fs_027C_1v40", "fs_027C_1v80"]}


def test_corner_order_leaves_out_the_other_supplies():
    # sf at 1.40 V is slower than ss at its own 1.60 V, which is no miss of the corner order
    delays = {"ss_027C_1v60": 0.40, "sf_027C_1v80": 0.30, "sf_027C_1v40": 0.55, "ff_027C_1v95": 0.20,
              "fs_027C_1v40": 0.45}
    assert release.order_misses([order_row(delays)]) == []
    delays["sf_027C_1v80"] = 0.45
    assert any("sf_027C_1v80" in miss for miss in release.order_misses([order_row(delays)]))


def test_supply_table_reads_in_supply_order():
    lines = release.supply_table([supply_row({"tt_025C_1v80": 0.21, "tt_025C_1v40": 0.3})])
    assert lines[2] == "| inv_1 | A -> Y | tt, 25 C | 100.0 ps, 10.000 fF | 1.40 V 300.00 / 150.00; " \
                       "1.80 V 210.00 / 105.00 |"


GARBLED_DELAY = dict(supply_row({"tt_025C_1v80": 0.2}), delay_ns={"tt_025C_1v80": {"rise": "a", "fall": 0.1}})


@pytest.mark.parametrize("text", [None, "{", '[{"cell": "x"}]', json.dumps([GARBLED_DELAY])])
def test_garbled_supplies_fail(tmp_path, text):
    path = tmp_path / "supplies.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match="delays by supply"):
        release.read_supplies(str(path))


def test_report_with_supply_corners_needs_their_delays(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_set()
    write(os.path.join("build", "signoff-release.log"), "SIGNOFF PASS release: 9 passed\n")
    write(release.DELAYS, json.dumps([order_row({TT: 0.2, SS: 0.3})]))
    os.makedirs("reports")
    assert release.main(["--corners", f"{TT},{SS},tt_025C_1v40"]) == 2
    assert "delays by supply" in capsys.readouterr().err
    write(release.supplies_path("plain"), json.dumps([supply_row({TT: 0.21, "tt_025C_1v60": 0.25})]))
    assert release.main(["--corners", f"{TT},{SS},tt_025C_1v40"]) == 2
    assert "are of tt_025C_1v60, tt_025C_1v80, not of tt_025C_1v40, tt_025C_1v80" in capsys.readouterr().err


def chain_entry(design, cell, error, sta_ps=110.0, launch="in", edge="fall", false=False):
    spice = sta_ps / (1 + error)
    return {"design": design, "launch": launch, "edge": edge, "false": false, "error": error,
            "passed": abs(error) <= 0.10, "sta": sta_ps * 1e-12, "spice": {"arrival": spice * 1e-12},
            "stages": [{"cell": cell}, {"cell": cell}, {"cell": cell}]}


def write_chains(name, entries):
    path = os.path.join("build", f"{name}.json")
    write(path, json.dumps({"paths": entries, "search": []}))
    return path


def test_leave_out_takes_the_cells_of_a_chain_over_ten_percent(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set(arcs=[bench_arc(INV, 0.02, -0.05, True), bench_arc(NAND, 0.095, -0.095, True)])
    os.makedirs(os.path.join("build", "lib", TT))
    chains = write_chains("chains", [chain_entry("nand2_1_3", NAND, 0.1001), chain_entry("nand2_1_11", NAND, 0.0999),
                                     chain_entry("inv_1_3", INV, 0.0999)])
    lines = release.leave_out(TT, [INV, NAND], chains=[chains])
    assert lines == [f"{NAND}/{TT}: 1 fanout-1 chain paths over 10%, worst +10.01% (nand2_1_3, in fall, OpenSTA "
                     "110.0 ps against ngspice 100.0 ps)"]
    with open(os.path.join("build", "lib", TT, "shipped.txt")) as handle:
        assert handle.read() == f"{INV}\n"


@pytest.mark.parametrize("order", [(0.105, -0.12), (-0.12, 0.105)])
def test_chain_line_gives_the_worst_miss_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.chdir(tmp_path)
    first = write_chains("first", [chain_entry("inv_1_3", INV, order[0])])
    second = write_chains("second", [chain_entry("inv_1_11", INV, order[1], launch="in", edge="rise")])
    count, worst = release.chain_misses([first, second])[INV]
    assert count == 2 and worst["error"] == -0.12
    assert worst["design"] == ("inv_1_3" if order[0] == -0.12 else "inv_1_11")


def test_bench_and_chain_misses_of_one_cell_share_its_line(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set(arcs=[bench_arc(INV, 0.12, -0.02, False, (0.6, 0.8))])
    os.makedirs(os.path.join("build", "lib", TT))
    chains = write_chains("chains", [chain_entry("inv_1_3", INV, 0.107)])
    [line] = release.leave_out(TT, [INV], chains=[chains])
    assert line.startswith(f"{INV}/{TT}: 1 of its arcs and edges over 10%, worst of those: delay +12.00%")
    assert line.endswith("; 1 fanout-1 chain paths over 10%, worst +10.70% (inv_1_3, in fall, OpenSTA 110.0 ps "
                         "against ngspice 99.4 ps)")


@pytest.mark.parametrize("text, match", [
    ("{\"paths\": [", "cannot read the chain paths"),
    ("{\"search\": []}", "cannot read the chain paths"),
    ("{\"paths\": []}", "no chain path"),
])
def test_garbled_chain_paths_stop_the_leave_out(tmp_path, monkeypatch, text, match):
    monkeypatch.chdir(tmp_path)
    path = os.path.join("build", "chains.json")
    write(path, text)
    with pytest.raises(ReportError, match=match):
        release.chain_misses([path])


def test_missing_chain_paths_and_inconsistent_verdicts_stop_the_leave_out(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ReportError, match="cannot read the chain paths"):
        release.chain_misses([os.path.join("build", "none.json")])
    entry = dict(chain_entry("inv_1_3", INV, 0.2), passed=True)
    with pytest.raises(ReportError, match="with passed True"):
        release.chain_misses([write_chains("wrong", [entry])])
    with pytest.raises(ReportError, match="false path"):
        release.chain_misses([write_chains("false", [chain_entry("inv_1_3", INV, 0.0, false=True)])])


def test_a_chain_cell_that_was_not_characterised_stops_the_leave_out(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_set(arcs=[bench_arc(INV, 0.02, -0.05, True)])
    os.makedirs(os.path.join("build", "lib", TT))
    chains = write_chains("chains", [chain_entry("nand2_1_3", NAND, 0.2)])
    with pytest.raises(ReportError, match="not characterised: sky130_fd_sc_hd__nand2_1"):
        release.leave_out(TT, [INV], chains=[chains])
