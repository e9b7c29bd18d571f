import bisect
from dataclasses import dataclass

import numpy as np

EDGE_LOW = 0.02
EDGE_HIGH = 0.98
SLEW_MATCH = 0.01


class WaveformError(Exception):
    pass


@dataclass
class Thresholds:
    delay: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header, edge):
        return cls(float(header[f"input_threshold_pct_{edge}"]) / 100,
                   float(header[f"slew_lower_threshold_pct_{edge}"]) / 100,
                   float(header[f"slew_upper_threshold_pct_{edge}"]) / 100,
                   float(header["slew_derate_from_library"]))


def levels_for(thresholds):
    """Normalized voltages at which every shape is sampled."""
    points = {0.0, EDGE_LOW, 0.05, 0.1, 0.3, 0.4, 0.6, 0.7, 0.9, 0.95, EDGE_HIGH, 1.0}
    for item in thresholds:
        points.update({item.delay, item.lower, item.upper})
    return sorted(round(p, 6) for p in points)


def slew_of(levels, times, thresholds):
    lower = float(np.interp(thresholds.lower, levels, times))
    upper = float(np.interp(thresholds.upper, levels, times))
    return (upper - lower) / thresholds.derate


def shape_from_trace(time, value, swing, start, levels, rising):
    """Crossing times of a settled edge at the given levels, from a simulated trace.

    Undershoot before the edge is clipped, the first and last segments between 2% and
    98% are extended linearly to 0 and 1, and the result starts at time zero.
    """
    time = np.asarray(time, dtype=float)
    fraction = np.asarray(value, dtype=float) / swing
    if not rising:
        fraction = 1.0 - fraction
    keep = time >= start
    time, fraction = time[keep], fraction[keep]
    if len(time) < 3:
        raise WaveformError("trace too short")
    middle = np.nonzero(fraction >= 0.5)[0]
    if not len(middle):
        raise WaveformError("edge never reaches half swing")
    centre = middle[0]
    inner = [lv for lv in levels if EDGE_LOW <= lv <= EDGE_HIGH]
    crossings = {}
    for level in inner:
        if level <= 0.5:
            below = np.nonzero(fraction[:centre + 1] < level)[0]
            if not len(below):
                raise WaveformError(f"edge starts above {level:.2f} of the swing")
            k = below[-1]
        else:
            above = np.nonzero(fraction[centre:] >= level)[0]
            if not len(above):
                raise WaveformError(f"edge does not settle to {level:.2f} of the swing")
            k = centre + above[0] - 1
        t0, t1, f0, f1 = time[k], time[k + 1], fraction[k], fraction[k + 1]
        crossings[level] = t0 + (level - f0) * (t1 - t0) / (f1 - f0)
    second_low = inner[1]
    second_high = inner[-2]
    slope_low = (crossings[second_low] - crossings[EDGE_LOW]) / (second_low - EDGE_LOW)
    slope_high = (crossings[EDGE_HIGH] - crossings[second_high]) / (EDGE_HIGH - second_high)
    crossings[0.0] = crossings[EDGE_LOW] - slope_low * EDGE_LOW
    crossings[1.0] = crossings[EDGE_HIGH] + slope_high * (1.0 - EDGE_HIGH)
    times = np.array([crossings[lv] for lv in levels])
    if np.any(np.diff(times) <= 0):
        raise WaveformError("shape is not monotonic")
    return times - times[0]


def scale_to_slew(times, levels, thresholds, slew):
    """Stretch a shape in time so that its threshold slew is the given value."""
    return np.asarray(times) * (slew / slew_of(levels, times, thresholds))


def interpolate_row(slews, rows, slew):
    """Waveform at a slew between two index rows, as a Liberty reader takes it."""
    if len(slews) == 1:
        return np.asarray(rows[0])
    k = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    weight = (slew - slews[k]) / (slews[k + 1] - slews[k])
    return (1 - weight) * np.asarray(rows[k]) + weight * np.asarray(rows[k + 1])


def pwl(times, levels, vdd, rising, start):
    """PWL source points (seconds, volts) that replay a row from a start time in ns."""
    points = []
    for t, level in zip(times, levels):
        volts = vdd * (level if rising else 1.0 - level)
        points.append(((start + t) * 1e-9, volts))
    first = vdd * (0.0 if rising else 1.0)
    return [(0.0, first)] + points
