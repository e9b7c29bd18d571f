import numpy as np
import pytest

from uvoc.char import waveform
from uvoc.char.waveform import Thresholds, WaveformError

THRESHOLDS = Thresholds()
LEVELS = waveform.levels_for([THRESHOLDS])
SWING = 1.8
TAU = 0.05
EDGE = 0.2


def settling_edge(rising):
    # a dip to -63 mV before the edge, then 1 - exp(-t/tau), which never reaches the rail
    time = np.arange(0.0, 1.2, 0.0005)
    fraction = np.where(time < EDGE, -0.035 * np.sin(np.pi * np.clip((time - 0.1) / 0.1, 0, 1)),
                        1.0 - np.exp(-(time - EDGE) / TAU))
    value = SWING * (fraction if rising else 1.0 - fraction)
    return time, value


def at(shape, level):
    return shape[LEVELS.index(level)]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_shape_clips_undershoot_and_extends_ends(rising):
    time, value = settling_edge(rising)
    shape = waveform.shape_from_trace(time, value, SWING, 0.05, LEVELS, rising)

    assert LEVELS[0] == 0.0 and LEVELS[-1] == 1.0
    assert shape[0] == 0.0
    assert np.all(np.diff(shape) > 0)

    slope_low = (at(shape, 0.05) - at(shape, 0.02)) / 0.03
    assert at(shape, 0.02) - at(shape, 0.0) == pytest.approx(0.02 * slope_low, rel=1e-9)
    slope_high = (at(shape, 0.98) - at(shape, 0.95)) / 0.03
    assert at(shape, 1.0) - at(shape, 0.98) == pytest.approx(0.02 * slope_high, rel=1e-9)

    # inner crossings follow the analytic edge
    for level in (0.2, 0.5, 0.8, 0.98):
        expected = TAU * (np.log(0.98) - np.log(1 - level))
        assert at(shape, level) - at(shape, 0.02) == pytest.approx(expected, abs=2e-4)


def test_shape_needs_half_swing():
    time, value = settling_edge(True)
    with pytest.raises(WaveformError, match="half swing"):
        waveform.shape_from_trace(time, 0.45 * value, SWING, 0.05, LEVELS, True)


def test_shape_needs_settling():
    time, value = settling_edge(True)
    stalled = np.minimum(value, 0.9 * SWING)
    with pytest.raises(WaveformError, match="does not settle"):
        waveform.shape_from_trace(time, stalled, SWING, 0.05, LEVELS, True)


@pytest.mark.parametrize("thresholds", [Thresholds(), Thresholds(0.5, 0.3, 0.7, 0.6)], ids=["20-80", "30-70"])
@pytest.mark.parametrize("target", [0.0031, 0.1224, 1.5])
def test_scale_to_slew(thresholds, target):
    time, value = settling_edge(True)
    levels = waveform.levels_for([thresholds])
    shape = waveform.shape_from_trace(time, value, SWING, 0.05, levels, True)
    scaled = waveform.scale_to_slew(shape, levels, thresholds, target)
    assert waveform.slew_of(levels, scaled, thresholds) == pytest.approx(target, rel=1e-12)


def test_interpolate_row():
    slews = [0.1, 0.2, 0.4]
    rows = [[0.0, 0.1, 0.3], [0.0, 0.3, 0.5], [0.0, 0.6, 1.3]]

    assert waveform.interpolate_row(slews, rows, 0.125) == pytest.approx([0.0, 0.15, 0.35])
    assert waveform.interpolate_row(slews, rows, 0.35) == pytest.approx([0.0, 0.525, 1.1])
    assert waveform.interpolate_row(slews, rows, 0.4) == pytest.approx(rows[2])
    assert waveform.interpolate_row(slews, rows, 0.2) == pytest.approx(rows[1])
