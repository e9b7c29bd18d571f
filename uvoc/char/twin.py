import math
import os

import numpy as np

from .. import decks
from . import stage, waveform

RAMP_NS = 0.010
ITERATIONS = 8
STOP_RETRIES = 2
PROBE_STOP_NS = 3.0


class SearchError(Exception):
    pass


def ramp():
    return np.array([0.0, RAMP_NS]), [0.0, 1.0]


def probe_conditions(view, corner, section, header, load_pf, folder):
    """Delay of every arc condition and edge under a 10 ps ramp, at one load. A condition without an
    output crossing is simulated again at twice the stop time, at most twice."""
    times, levels = ramp()
    bench = stage.Bench(view, corner, section, header)
    pending = []
    for arc in view.arcs:
        for index, condition in enumerate(arc.conditions):
            for in_edge in ("rise", "fall"):
                out_edge = stage.output_edge(in_edge, condition.sense)
                name = f"p_{arc.output.lower()}_{arc.related.lower()}_{index}_{in_edge}"
                pending.append((name, arc, index, condition, in_edge, out_edge))
    found = {}
    stop = PROBE_STOP_NS
    for attempt in range(STOP_RETRIES + 1):
        rows = [bench.row(name, arc.related, condition.side, in_edge, [(arc.output, out_edge)], times, levels, 1,
                          stop) for name, arc, index, condition, in_edge, out_edge in pending]
        values = decks.run(os.path.join(folder, "probe"), bench.render([load_pf], rows, "slowest condition"))
        missing = []
        for item in pending:
            name, arc, index, condition, in_edge, out_edge = item
            result = bench.results(values, name, arc.output, out_edge, 1)[0]
            if result is None:
                missing.append(item)
            else:
                found[name] = result
        if not missing:
            break
        pending = missing
        if attempt < STOP_RETRIES:
            stop *= 2
    if missing:
        name, arc, index, condition, in_edge, out_edge = missing[0]
        raise SearchError(f"{view.name}: {arc.related} -> {arc.output} when {condition.when() or '1'}: "
                          f"no {out_edge} output within {stop:g} ns")
    probes = []
    for arc in view.arcs:
        for index, condition in enumerate(arc.conditions):
            for in_edge in ("rise", "fall"):
                name = f"p_{arc.output.lower()}_{arc.related.lower()}_{index}_{in_edge}"
                probes.append({"output": arc.output, "related": arc.related, "condition_index": index,
                               "condition": condition, "in_edge": in_edge,
                               "out_edge": stage.output_edge(in_edge, condition.sense), "delay": found[name][0]})
    return probes


def ramp_rows(pin, edge, slews, levels, thresholds):
    """Straight-ramp rows, for the ramp stage."""
    base = np.array(levels, dtype=float)
    rows = [{"slew": s, "load_pf": 0.0, "scaled": False,
             "times": list(map(float, waveform.scale_to_slew(base, levels, thresholds, s)))} for s in slews]
    return {"pin": pin, "edge": edge, "output": None, "levels": list(levels), "rows": rows, "samples": []}


def _shape(trace_path, column, bench, edge, levels):
    header, columns = stage.read_trace(trace_path)
    time_ns = np.asarray(columns[0]) * 1e9
    return waveform.shape_from_trace(time_ns, columns[column + 1], bench.vdd, stage.START_NS, levels,
                                     edge == "rise")


def search(view, corner, section, header, pin, edge, output, condition, slews, trial_loads, folder):
    """Driver waveform rows of one pin and edge from the twin, one per index slew.

    Returns rows with their times, the twin load and whether the row is the zero-load
    shape scaled in time, and the (load, slew) pairs that were simulated.
    """
    bench = stage.Bench(view, corner, section, header)
    thresholds = bench.thresholds[edge]
    levels = waveform.levels_for(bench.thresholds.values())
    in_edge = stage.input_edge(edge, condition.sense)
    ramp_times, ramp_levels = ramp()
    samples = []
    found = {}
    candidates = [0.0] + sorted(trial_loads)
    history = {i: [] for i in range(len(slews))}
    zero_shape = None

    for iteration in range(1, ITERATIONS + 1):
        stop = 0.3 + 6.0 * max(slews)
        for attempt in range(STOP_RETRIES + 1):
            trace = f"trace{iteration}.txt"
            row = bench.row("t", pin, condition.side, in_edge, [(output, edge)], ramp_times, ramp_levels,
                            len(candidates), stop, trace=trace)
            run_folder = os.path.join(folder, f"twin_{pin.lower()}_{edge}")
            values = decks.run(run_folder, bench.render(candidates, [row], "twin"))
            results = bench.results(values, "t", output, edge, len(candidates))
            if all(r is not None for r in results):
                break
            stop *= 2
        else:
            raise SearchError(f"{view.name} {pin} {edge}: twin output did not settle within {stop:.1f} ns")
        trace_path = os.path.join(run_folder, trace)
        for k, (load, result) in enumerate(zip(candidates, results)):
            slew = result[1]
            samples.append((load, slew))
            if load == 0.0 and zero_shape is None:
                zero_shape = _shape(trace_path, k, bench, edge, levels)
            for i, target in enumerate(slews):
                if i in found:
                    continue
                if load > 0:
                    history[i].append((math.log(load), slew))
                if load > 0 and abs(slew - target) <= waveform.SLEW_MATCH * target:
                    times = _shape(trace_path, k, bench, edge, levels)
                    found[i] = {"slew": target, "load_pf": load, "scaled": False,
                                "times": waveform.scale_to_slew(times, levels, thresholds, target)}

        zero_slew = min(s for c, s in samples if c == 0.0)
        for i, target in enumerate(slews):
            if i not in found and target < zero_slew * (1 + waveform.SLEW_MATCH):
                found[i] = {"slew": target, "load_pf": 0.0, "scaled": True,
                            "times": waveform.scale_to_slew(zero_shape, levels, thresholds, target)}
        missing = [i for i in range(len(slews)) if i not in found]
        if not missing:
            break
        if iteration == ITERATIONS:
            reached = {slews[i]: min(history[i], key=lambda p: abs(p[1] - slews[i]))[1] for i in missing}
            text = ", ".join(f"{target:.4g} ns (reached {got:.4g} ns)" for target, got in reached.items())
            raise SearchError(f"{view.name} pin {pin} {edge}: twin load search did not converge for {text}")
        candidates = [_next_load(history[i], slews[i]) for i in missing]

    rows = [found[i] for i in range(len(slews))]
    return {"pin": pin, "edge": edge, "output": output, "condition": condition.when(),
            "levels": levels, "rows": [dict(r, times=list(map(float, r["times"]))) for r in rows],
            "samples": sorted(samples)}


def _next_load(points, target):
    """Secant step on log C toward the target slew, with the slew also taken in log."""
    if len(points) < 2:
        x, slew = points[0]
        return math.exp(x) * target / slew
    below = [p for p in points if p[1] < target]
    above = [p for p in points if p[1] > target]
    if below and above:
        a = max(below, key=lambda p: p[1])
        b = min(above, key=lambda p: p[1])
    else:
        ordered = sorted(points, key=lambda p: p[1])
        a, b = (ordered[-2], ordered[-1]) if not above else (ordered[0], ordered[1])
    if b[1] == a[1]:
        return math.exp(max(a[0], b[0]) + 1.0)
    x = a[0] + (math.log(target) - math.log(a[1])) * (b[0] - a[0]) / (math.log(b[1]) - math.log(a[1]))
    return math.exp(x)
