import numpy as np
import pytest

from test_bench import CORNERS_DIFFER, cell_liberty, offset, timing_text
from uvoc.char.waveform import Thresholds
from uvoc.ring import study
from uvoc.ring.study import StudyError

THRESHOLDS = {"rise": Thresholds(0.5, 0.2, 0.8, 1.0), "fall": Thresholds(0.5, 0.2, 0.8, 1.0)}
FALL_TABLE = offset(CORNERS_DIFFER, 0.007)


def ramp(time, start, end, rising):
    fraction = np.clip((time - start) / (end - start), 0.0, 1.0)
    return fraction if rising else 1.0 - fraction


def test_lookup_against_a_hand_calculation(tmp_path):
    timings = [timing_text("A", "negative_unate", rise=CORNERS_DIFFER, fall=FALL_TABLE)]
    liberty = cell_liberty(tmp_path, timings, inputs=("A",), capacitances={"A": (0.004, 0.003)})
    timing = liberty.timing("Y", "A", None, "negative_unate")

    # a rising input gives a falling output into the fall capacitance: slew 0.3 ns lies in the last
    # interval (0.1 to 0.5), load 0.003 pF in the first (0.001 to 0.01)
    delay, transition, load = study.table_lookup(liberty, timing, "A", "rise", 0.3)
    u, v = (0.3 - 0.1) / 0.4, (0.003 - 0.001) / 0.009
    corners = [[0.027, 0.052], [0.067, 0.097]]
    expected = ((1 - u) * (1 - v) * corners[0][0] + u * (1 - v) * corners[1][0]
                + (1 - u) * v * corners[0][1] + u * v * corners[1][1])
    assert load == pytest.approx(0.003)
    assert delay == pytest.approx(expected, rel=1e-9)
    assert transition == pytest.approx(expected + 0.002, rel=1e-9)

    # a falling input reads the rise table at the rise capacitance
    delay, _, load = study.table_lookup(liberty, timing, "A", "fall", 0.3)
    v = (0.004 - 0.001) / 0.009
    corners = [[0.020, 0.045], [0.060, 0.090]]
    assert load == pytest.approx(0.004)
    assert delay == pytest.approx((1 - u) * (1 - v) * corners[0][0] + u * (1 - v) * corners[1][0]
                                  + (1 - u) * v * corners[0][1] + u * v * corners[1][1], rel=1e-9)


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_stage_edge_of_a_trace(in_edge):
    time = np.linspace(0.0, 4.0, 4001)
    rising = in_edge == "rise"
    inputs = ramp(time, 1.0, 2.0, rising)
    outputs = ramp(time, 1.6, 2.1, not rising)
    edge = study.stage_edge(time, inputs, outputs, in_edge, 0.5, THRESHOLDS)
    assert edge.delay == pytest.approx(1.85 - 1.5, abs=1e-9)
    assert edge.in_slew == pytest.approx(0.6, abs=1e-9)
    assert edge.out_slew == pytest.approx(0.3, abs=1e-9)


def test_stage_edge_without_an_output_edge_fails():
    time = np.linspace(0.0, 4.0, 401)
    with pytest.raises(StudyError, match="no fall output edge"):
        study.stage_edge(time, ramp(time, 1.0, 2.0, True), np.ones_like(time), "rise", 0.5, THRESHOLDS)
    with pytest.raises(StudyError, match="no rise input edge"):
        study.stage_edge(time, ramp(time, 1.0, 2.0, True), np.ones_like(time), "rise", 3.0, THRESHOLDS)


def test_input_charge_of_a_constant_current():
    # 1.8 V over 1 ns into 2 fF draws 3.6 uA, which the source reports as negative branch current
    time = np.linspace(0.0, 3.0, 3001)
    inputs = ramp(time, 1.0, 2.0, True)
    current = np.where((time >= 1.0) & (time <= 2.0), -3.6e-6, 0.0)
    for level in (0.5, 0.8):
        assert study.input_charge(time, inputs, current, "rise", 0.5, level, 1.8) == pytest.approx(0.002, rel=2e-3)
    with pytest.raises(StudyError, match="never reaches"):
        study.input_charge(time, inputs * 0.7, current, "rise", 0.5, 0.8, 1.8)


def test_replayed_trace_drops_flat_runs_and_repeated_times():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    points = study.pwl_of(time, volts)
    assert np.allclose(points, [(0.0, 0.0), (2.0e-9, 0.0), (3.0e-9, 1.8), (4.0e-9, 1.8)], rtol=1e-12, atol=0.0)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time v(in) v(out)\n0 1 x\n")
    with pytest.raises(StudyError, match="cannot read the trace"):
        study.read_trace(str(path), 2)
    with pytest.raises(StudyError, match="cannot read the trace"):
        study.read_trace(str(tmp_path / "missing.txt"), 2)
