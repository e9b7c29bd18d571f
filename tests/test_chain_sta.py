import math
import os
import re
import random
import shutil
import subprocess
import sys

import numpy
import pytest

from uvoc import kit
from uvoc.stats import chain, derates
from uvoc.stats.chain import ChainError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lvf")
FAULTS = os.path.join(ROOT, "tests", "faults")
CORNER = kit.parse_corner("tt_025C_1v80")
INV = "sky130_fd_sc_hd__inv_1"


# the arrival from stage 1's input

def test_chain_arrival_takes_the_driver_out_by_its_variance():
    # 3 sigma of 0.03 at ch_0 and of 0.05 at ch_D leave 3 sigma of 0.04 for the chain
    found = chain.chain_arrival([0.1, 1.1], [0.13, 1.15], [0.07, 1.05])
    assert found.mean == pytest.approx(1.0)
    assert found.late == pytest.approx(1.04) and found.early == pytest.approx(0.96)
    assert found.sigma == pytest.approx(0.04 / 3)


@pytest.mark.parametrize("plain, late, early", [
    ([0.1, 1.1], [0.07, 1.05], [0.13, 1.15]),   # max and min paths swapped
    ([0.1, 1.1], [0.13, 1.09], [0.07, 1.05]),   # late below the mean at the end
    ([0.1, 1.1], [0.13, 1.15], [0.11, 1.05]),   # early above the mean at ch_0
    ([0.1, 1.1], [0.16, 1.15], [0.07, 1.05]),   # less variance at the end than at ch_0
    ([1.1, 0.1], [1.15, 0.13], [1.05, 0.07]),   # the two ends given the other way round
])
def test_chain_arrival_refuses_bounds_out_of_order(plain, late, early):
    with pytest.raises(ChainError):
        chain.chain_arrival(plain, late, early)


def test_sampled_arrival_brackets_the_mean_in_any_order():
    values = list(numpy.random.default_rng(28).normal(1.0, 0.02, 100))
    found = []
    for order in (sorted(values), sorted(values, reverse=True), random.Random(3).sample(values, len(values))):
        mean, sigma, _ = derates.summary(order)
        arrival = chain.sampled_arrival(mean, sigma)
        assert arrival.early <= arrival.mean <= arrival.late
        found.append(arrival)
    assert all(one == pytest.approx(found[0]) for one in found[1:])
    for arrival in found:
        assert arrival.derate("early") <= 1.0 <= arrival.derate("late")


@pytest.mark.parametrize("mean, sigma", [(1.0, -0.01), (0.0, 0.01), (-1.0, 0.01), (float("nan"), 0.01)])
def test_sampled_arrival_refuses(mean, sigma):
    with pytest.raises(ChainError):
        chain.sampled_arrival(mean, sigma)


def test_compare_holds_both_bounds_per_edge_and_kind():
    measured = {edge: chain.Arrival(1.0, 1.03, 0.97) for edge in chain.EDGES}
    # excess 0.0389 against 0.03 is 29.7% past, 0.0391 is 30.3% past
    inside = {edge: chain.Arrival(2.0, 2.0778, 1.9222) for edge in chain.EDGES}
    outside = dict(inside, fall=chain.Arrival(2.0, 2.0782, 1.9218))
    assert all(row[-1] for row in chain.compare(inside, measured))
    rows = chain.compare(outside, measured)
    assert [(row[0], row[1]) for row in rows if not row[-1]] == [("fall", "late"), ("fall", "early")]


# OpenSTA's report

def report_lines(depth=2, kinds=("max",), skip=None, edge_of=None):
    lines = [f"when_x{k} 1" for k in range(depth + 2)]
    for launch in chain.EDGES:
        for kind in kinds:
            lines.append(f"point {launch} {kind} s_in {chain.other(launch)} 0 1e-11")
            for k in range(depth + 1):
                if (launch, kind, k) == skip:
                    continue
                edge = launch if k % 2 == 0 else chain.other(launch)
                if edge_of and (launch, k) == edge_of:
                    edge = chain.other(edge)
                lines.append(f"point {launch} {kind} x{k}/Y {edge} {(k + 1) * 2e-11!r} 3e-11")
                if k < depth:
                    lines.append(f"point {launch} {kind} x{k + 1}/A {edge} {(k + 1) * 2e-11!r} 3e-11")
    return "\n".join(lines) + "\n"


def test_report_read_in_ns():
    found = chain.read_report(report_lines(), 2, "Y", ("max",))
    assert found["arrival"][("rise", "max")] == pytest.approx([0.02, 0.04, 0.06])
    assert found["slew"][("fall", "max")] == pytest.approx([0.03] * 3)
    assert found["when"] == {"x0": "1", "x1": "1", "x2": "1", "x3": "1"}


@pytest.mark.parametrize("text, message", [
    (report_lines() + "arrival 0.3\n", "garbled"),
    (report_lines(skip=("fall", "max", 2)), "no max path of the fall launch"),
    (report_lines(edge_of=("rise", 1)), "rise launch to a rise edge at x1/Y"),
    (report_lines().replace("when_x3 1\n", ""), "no timing group of x3"),
    (report_lines() + "when_x1 !B\n", "more than one timing group"),
    (report_lines(kinds=("max", "min")), "a min path"),
    (report_lines().replace("4e-11", "fast", 1), "not a number"),
])
def test_report_refused(text, message):
    with pytest.raises(ChainError, match=message):
        chain.read_report(text, 2, "Y", ("max",))


def test_netlist_is_the_chain_of_uvoc_mc(tmp_path):
    path = tmp_path / "chain.v"
    chain.write_netlist(path, "sky130_fd_sc_hd__xnor2_1", 3, "A", "Y", {"B": 0})
    lines = path.read_text().splitlines()
    assert lines[0] == "module chain (s_in, ch_3);"
    assert "  sky130_fd_sc_hd__xnor2_1 x0 (.A(s_in), .B(1'b0), .Y(ch_0));" in lines
    assert "  sky130_fd_sc_hd__xnor2_1 x3 (.A(ch_2), .B(1'b0), .Y(ch_3));" in lines
    assert "  sky130_fd_sc_hd__xnor2_1 x4 (.A(ch_3), .B(1'b0));" in lines


# OpenSTA itself, on a library of constant tables written for this test

def test_pocv_run_on_a_small_library(tmp_path):
    found, plain, pocv = chain.predict("inv_1", "A", "Y", "", 11, CORNER, os.path.join(CASES, "*.lib"),
                                       str(tmp_path))
    # rise launch: six falling stage outputs (0.02 ns, sigma 1 ps) and five rising ones (0.03 ns, sigma 2 ps)
    rise, fall = found["rise"], found["fall"]
    assert rise.mean == pytest.approx(6 * 0.02 + 5 * 0.03, rel=1e-6)
    assert rise.late - rise.mean == pytest.approx(3 * math.sqrt(6 * 0.001 ** 2 + 5 * 0.002 ** 2), rel=1e-6)
    assert fall.mean == pytest.approx(6 * 0.03 + 5 * 0.02, rel=1e-6)
    assert fall.mean - fall.early == pytest.approx(3 * math.sqrt(6 * 0.002 ** 2 + 5 * 0.001 ** 2), rel=1e-6)
    assert (tmp_path / "sta_pocv.log").exists() and (tmp_path / "sta_plain.log").exists()


def test_planted_pocv_switch_after_an_update_ends_by_a_signal(tmp_path):
    shutil.copytree(os.path.join(ROOT, "uvoc"), tmp_path / "uvoc", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", os.path.join(FAULTS, "pocv_after_update.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    script = ("import sys\nfrom uvoc import kit\nfrom uvoc.stats import chain\n"
              "try:\n"
              f"    chain.predict('inv_1', 'A', 'Y', '', 3, kit.parse_corner('tt_025C_1v80'), {os.path.join(CASES, '*.lib')!r}, "
              f"{str(tmp_path / 'run')!r})\n"
              "except chain.ChainError as error:\n"
              "    print(error)\n"
              "    sys.exit(1)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert result.returncode == 1, result.stdout + result.stderr
    # the signal differs between hosts (11 here, 6 on the CI machine); any signal fails the proof
    assert re.search(r"OpenSTA ended by signal \d+;", result.stdout), result.stdout
    assert (tmp_path / "run" / "sta_plain.log").exists()
