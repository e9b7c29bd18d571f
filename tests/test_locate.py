import os
import random
import shutil
import subprocess
import sys

import pytest

from uvoc import kit
from uvoc.ring import locate
from uvoc.ring.locate import LocateError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
CORNERS = {"ss": 1.25, "tt": 1.0, "ff": 0.8, "sf": 1.07, "fs": 0.95}
OTHER = {"ss": 2.6, "tt": 2.0, "ff": 1.7, "sf": 1.85, "fs": 2.2}


def random_kind(chance, nmos_heavy):
    """Corner periods of a ring led by its NMOS (slower at sf, faster at fs) or by its PMOS."""
    middle = chance.uniform(0.5, 5.0)
    slower, faster = middle * chance.uniform(1.01, 1.3), middle * chance.uniform(0.75, 0.99)
    return {"tt": middle, "ss": middle * chance.uniform(1.05, 1.6), "ff": middle * chance.uniform(0.6, 0.95),
            "sf": slower if nmos_heavy else faster, "fs": faster if nmos_heavy else slower}


def test_interpolation_by_hand():
    # x = xt(1 - |S|) + xs(|S| - S)/2 + xf(|S| + S)/2
    assert locate.interpolate(-0.4, 1.25, 1.0, 0.8) == pytest.approx(1.0 * 0.6 + 1.25 * 0.4)
    assert locate.locate_s(1.1, CORNERS) == pytest.approx(-0.4, abs=1e-15)
    assert locate.locate_s(0.9, CORNERS) == pytest.approx(0.5, abs=1e-15)
    assert locate.interpolate(0.5, 1.25, 1.0, 0.8) == pytest.approx(0.9)


def test_corner_rings_are_exact():
    assert [locate.locate_s(CORNERS[p], CORNERS) for p in ("ss", "tt", "ff")] == [-1.0, 0.0, 1.0]
    chance = random.Random(20261221)
    for _ in range(3000):
        first, second = random_kind(chance, True), random_kind(chance, False)
        for label, corners in (("first", first), ("second", second)):
            assert [locate.locate_s(corners[p], corners) for p in ("ss", "tt", "ff")] == [-1.0, 0.0, 1.0]
        for process, expected in locate.CORNER_FIGURES.items():
            assert locate.locate_sk((first[process], second[process]), (first, second)) == expected, (first, second)


@pytest.mark.parametrize("s, k", [(-0.3, 0.4), (0.6, -0.2), (-0.9, -0.7), (0.25, 0.8), (1.2, 0.0)])
def test_interior_point_of_two_kinds(s, k):
    def period(corners):
        s_slope, k_slope = locate.slopes(corners, s, k)
        return corners["tt"] + s_slope * s + k_slope * k

    assert locate.locate_sk((period(CORNERS), period(OTHER)), (CORNERS, OTHER)) == (pytest.approx(s), pytest.approx(k))


@pytest.mark.parametrize("period, side", [(1.0 + 1e-9, -1), (1.0 - 1e-9, 1), (1.2, -1), (0.81, 1)])
def test_side_of_tt(period, side):
    found = locate.locate_s(period, CORNERS)
    assert found * side > 0 and abs(found) <= 1


def test_zero_from_both_sides():
    assert locate.locate_s(1.0, CORNERS) == 0.0
    above, below = locate.locate_s(1.0 + 1e-12, CORNERS), locate.locate_s(1.0 - 1e-12, CORNERS)
    assert -1e-10 < above < 0 < below < 1e-10


def test_just_past_the_corners():
    assert locate.locate_s(1.25 * (1 + 1e-9), CORNERS) < -1
    assert locate.locate_s(0.8 * (1 - 1e-9), CORNERS) > 1
    assert locate.locate_s(1.25, CORNERS) == -1.0 and locate.locate_s(0.8, CORNERS) == 1.0


@pytest.mark.parametrize("change", [{"ss": 0.99}, {"ff": 1.01}, {"ss": 0.7, "ff": 1.3}, {"tt": 1.3}, {"tt": 0.7},
                                    {"ss": 1.0}], ids=["ss-fast", "ff-slow", "swapped", "tt-slowest", "tt-fastest",
                                                       "ss-equal"])
def test_corners_out_of_order_stop(change):
    corners = dict(CORNERS, **change)
    with pytest.raises(LocateError, match="out of order.*ss .* ns, tt .* ns, ff .* ns"):
        locate.check_order(corners, "ring")


def test_kinds_that_fold_the_plane_stop():
    # sf and fs both slower than tt on one kind: two quadrants hold a solution
    folded = dict(OTHER, sf=2.3, fs=2.2)
    with pytest.raises(LocateError, match="more than one S and K"):
        locate.locate_sk((1.0, 2.1), (CORNERS, folded))


def test_kinds_that_move_alike_give_no_k():
    with pytest.raises(LocateError, match="no S and K"):
        locate.locate_sk((1.1, 2.2), (CORNERS, {p: 2 * v for p, v in CORNERS.items()}))


def planted(tmp_path, fault):
    shutil.copytree(os.path.join(ROOT, "uvoc"), tmp_path / "uvoc", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", os.path.join(FAULTS, f"{fault}.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    script = ("from uvoc.ring import locate\n"
              f"kinds = [('a', {CORNERS!r}), ('b', {OTHER!r})]\n"
              "for process, figure, found, expected in locate.proofs(kinds):\n"
              "    print(process, figure.split()[0], found == expected)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(tmp_path)), check=True)
    return [line.split() for line in result.stdout.splitlines()]


def test_proofs_pass_on_the_product():
    assert all(found == expected for _, _, found, expected in locate.proofs([("a", CORNERS), ("b", OTHER)]))


def test_planted_skew_swap_fails_the_k_rows(tmp_path):
    rows = planted(tmp_path, "locate_skew_swap")
    failed = sorted((process, figure) for process, figure, passed in rows if passed == "False")
    assert failed == [("fs", "K"), ("sf", "K")]


# periods.csv

RING = "sky130_fd_sc_hd__xnor2_1:11:B=0"


def periods_file(tmp_path, lines, netlist=True):
    if netlist:
        (tmp_path / "ring.sp").write_text(".subckt xring VPWR VGND Y K\n.ends\n")
    path = tmp_path / "periods.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_rows_read(tmp_path):
    path = periods_file(tmp_path, ["ring,period_ns,netlist,temp,vdd", f"{RING},1.5,ring.sp,,",
                                   f"{RING},1.6,,85,1.6"])
    first, second = locate.read_periods(path)
    assert (first.line, first.cell, first.stages, first.side, first.period) == (
        2, "sky130_fd_sc_hd__xnor2_1", 11, {"B": 0}, 1.5)
    assert first.netlist == str(tmp_path / "ring.sp") and (first.temp, first.vdd) == (25.0, 1.8)
    assert (second.netlist, second.temp, second.vdd) == ("", 85.0, 1.6)


@pytest.mark.parametrize("line, message", [
    (f"{RING},1.5", r"periods.csv:2: 2 fields, the header has 3"),
    ("xnor2_1:11,1.5,ring.sp", r"periods.csv:2: ring 'xnor2_1:11' is not CELL:STAGES:SIDE"),
    ("nocell_1:11:A=0,1.5,ring.sp", r"periods.csv:2: .* sky130_fd_sc_hd__nocell_1 is not a cell of the kit"),
    ("xnor2_1:10:B=0,1.5,ring.sp", r"periods.csv:2: .* odd count"),
    ("xnor2_1:11:B=x,1.5,ring.sp", r"periods.csv:2: .* B=x is not a whole number"),
    (f"{RING},0,ring.sp", r"periods.csv:2: period_ns 0 is not positive"),
    (f"{RING},-1.5,ring.sp", r"periods.csv:2: period_ns -1.5 is not positive"),
    (f"{RING},fast,ring.sp", r"periods.csv:2: period_ns 'fast' is not a number"),
    (f"{RING},nan,ring.sp", r"periods.csv:2: period_ns 'nan' is not a number"),
    (f"{RING},1.5,absent.sp", r"periods.csv:2: netlist absent.sp not found"),
], ids=["fields", "ring", "unknown-cell", "even", "side", "zero", "negative", "word", "nan", "netlist"])
def test_refused_rows(tmp_path, line, message):
    path = periods_file(tmp_path, ["ring,period_ns,netlist", line])
    with pytest.raises(LocateError, match=message):
        locate.read_periods(path)


@pytest.mark.parametrize("header", ["ring,period_ns", "ring,period_ns,netlist,corner", "ring,period_ns,netlist,ring"])
def test_refused_header(tmp_path, header):
    with pytest.raises(LocateError, match="header"):
        locate.read_periods(periods_file(tmp_path, [header]))


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(LocateError, match="cannot read"):
        locate.read_periods(str(tmp_path / "absent.csv"))
    with pytest.raises(LocateError, match="no rows"):
        locate.read_periods(periods_file(tmp_path, ["ring,period_ns,netlist"]))


def test_row_without_netlist_gets_no_s(tmp_path):
    rows = locate.read_periods(periods_file(tmp_path, ["ring,period_ns,netlist", f"{RING},1.1,ring.sp",
                                                       f"{RING},1.3,"]))
    extracted = {(rows[0].kind, 25.0, 1.8): CORNERS}
    figures, pairs = locate.row_figures(rows, extracted)
    assert figures[0][1] == pytest.approx(-0.4) and figures[0][2] == ""
    assert figures[1][1] is None and figures[1][2] == "no S: the row names no extracted netlist"
    assert pairs == []


def test_period_beyond_a_corner_is_flagged(tmp_path):
    rows = locate.read_periods(periods_file(tmp_path, ["ring,period_ns,netlist", f"{RING},1.3,ring.sp"]))
    figures, _ = locate.row_figures(rows, {(rows[0].kind, 25.0, 1.8): CORNERS})
    assert figures[0][1] == pytest.approx(-1.2) and figures[0][2] == "outside the kit's corners"


@pytest.mark.parametrize("text, message", [
    (".subckt xring VPWR VGND Y\nX0 Y VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "ports VPWR VGND Y"),
    (".subckt a VPWR VGND Y K\n.ends\n.subckt b VPWR VGND Y K\n.ends\n", "2 subcircuits"),
    (".subckt xring VPWR VGND Y K\nC0 Y VGND 1f\n.ends\n", "no transistors"),
    (".subckt xring VPWR VGND Y K\nR0 Y K 1k\n.ends\n", "only transistors are read, with capacitors"),
])
def test_refused_ring_netlist(tmp_path, text, message):
    path = tmp_path / "ring.sp"
    path.write_text(text)
    with pytest.raises(LocateError, match=message):
        locate.read_ring(str(path))


# the command on the committed rings

FIXTURES = os.path.join(ROOT, "tests", "fixtures", "locate")
PERIODS = os.path.join(ROOT, "tests", "cases", "locate", "periods.csv")


# eleven stages of ten or four transistors and a buffer of four
@pytest.mark.parametrize("kind, devices", [("xnor2_1_11", 11 * 10 + 4), ("nand2_1_11", 11 * 4 + 4)])
def test_committed_rings(kind, devices):
    subckt = locate.read_ring(os.path.join(FIXTURES, f"{kind}.sp"))
    assert (subckt.name, subckt.pins, len(subckt.devices)) == (f"{kind}_ring", ["VPWR", "VGND", "Y", "K"], devices)
    assert subckt.parasitics > devices
    with open(os.path.join(FIXTURES, f"{kind}.sp")) as handle:
        assert handle.readline().startswith("* generated by tests/fixtures/locate/make_rings.sh")


def test_deck_starts_the_ring_on_k_and_measures_y():
    subckt = locate.read_ring(os.path.join(FIXTURES, "nand2_1_11.sp"))
    deck = locate.ring_deck(subckt, 11, kit.corner_at("sf", 85.0, 1.6), 20.0)
    assert "\n.ic v(k)=0\n" in deck and "\nx1 vpwr vgnd y k nand2_1_11_ring\n" in deck
    assert "when v(y)=0.8 rise=4" in deck and ".temp 85.0" in deck and "vpwr vpwr 0 1.6" in deck


def fake_rings(monkeypatch, corners_by_file):
    def measure_period(label, folder, deck, stop, usage=None):
        name, _, corner_name = label.partition(" at ")
        deck(stop)
        return corners_by_file[name][corner_name.split("_")[0]], []

    monkeypatch.setattr(locate.build, "measure_period", measure_period)


def test_command_on_the_periods_file(uvoc, monkeypatch):
    fake_rings(monkeypatch, {"xnor2_1_11.sp": {p: 3 * v for p, v in CORNERS.items()}, "nand2_1_11.sp": OTHER})
    code, out, err = uvoc("locate", PERIODS, "--jobs", "2")
    assert code == 0, err
    lines = out.splitlines()
    # (3.62 - 3.0) / (3.75 - 3.0) on the slow side
    assert "line 2 sky130_fd_sc_hd__xnor2_1:11:B=0 3.62 ns: S -0.8267" in lines
    assert "line 4 sky130_fd_sc_hd__xnor2_1:11:B=0 3.3 ns: no S: the row names no extracted netlist" in lines
    assert any(line.startswith("lines 2 and 3: S ") for line in lines)
    assert lines[-1] == "locate: 16 corner-ring figures, 0 not exact, PASS"


def test_command_stops_on_corners_out_of_order(uvoc, monkeypatch):
    fake_rings(monkeypatch, {"xnor2_1_11.sp": dict(CORNERS, ss=0.9), "nand2_1_11.sp": OTHER})
    code, out, err = uvoc("locate", PERIODS, "--jobs", "1")
    assert code == 2
    assert "corner periods out of order" in err and "ss 0.9 ns, tt 1 ns, ff 0.8 ns" in err
