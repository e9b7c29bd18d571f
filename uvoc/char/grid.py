import hashlib
import json
import os
import sys
import threading
from dataclasses import dataclass

import numpy as np

from .. import decks
from ..liberty.read import bilinear
from . import measure, store, twin

POINTS_PER_SESSION = 48
# a point is one copy at one load, whose stop is estimated from the twin's output slew at that load; at a
# light load the delay through an inner stack can be many times that (fa_1 SUM at ss_n40C_1v20: 3.9 ns
# against an estimate of 0.77 ns), so a point is tried at up to sixteen times its estimate
POINT_RETRIES = 4

ERROR_PCT = 3.0
ERROR_PS = 1.5
MAX_VALUES = 13
PASSES = 2


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def misses(simulated, interpolated):
    """True when an interpolation misses by more than 3% and more than 1.5 ps (values in ns)."""
    error = abs(interpolated - simulated)
    return error > ERROR_PCT / 100 * abs(simulated) and error > ERROR_PS * 1e-3


def interval_misses(slews, loads, fine, lookup):
    """Slew and load intervals whose centres miss, from a table on the grid and its midpoints.

    fine(s, c) is the simulated value; lookup gives the value on grid points. Returns
    {("slew", i): error, ("load", j): error} with the relative error of each miss.
    """
    found = {}

    def note(key, simulated, interpolated):
        if misses(simulated, interpolated):
            error = abs(interpolated - simulated) / abs(simulated)
            found[key] = max(found.get(key, 0.0), error)

    table = [[lookup(s, c) for c in loads] for s in slews]
    for i, s_mid in enumerate(midpoints(slews)):
        for j, c in enumerate(loads):
            note(("slew", i), fine(s_mid, c), (table[i][j] + table[i + 1][j]) / 2)
    for i, s in enumerate(slews):
        for j, c_mid in enumerate(midpoints(loads)):
            note(("load", j), fine(s, c_mid), (table[i][j] + table[i][j + 1]) / 2)
    for i, s_mid in enumerate(midpoints(slews)):
        for j, c_mid in enumerate(midpoints(loads)):
            simulated = fine(s_mid, c_mid)
            interpolated = bilinear(slews, loads, table, s_mid, c_mid)
            if misses(simulated, interpolated) and ("slew", i) not in found and ("load", j) not in found:
                note(("slew", i), simulated, interpolated)
                note(("load", j), simulated, interpolated)
    return found


def load_estimates(samples, slews):
    """Twin loads (pF) at which earlier samples, log-log between them, put each slew."""
    loaded = sorted((s, c) for c, s in samples if c > 0)
    if len(loaded) < 2:
        raise measure.MeasureError("fewer than two loaded twin samples to start a search from")
    log_slews = np.log([s for s, c in loaded])
    log_loads = np.log([c for s, c in loaded])
    return [float(np.exp(np.interp(np.log(slew), log_slews, log_loads))) for slew in slews]


def _extend(coarse, pin, edge, old, worker):
    """Rows of the new slews of one pin and edge, added to the rows of the previous pass.

    The samples stay those of the previous pass, so the stop time, and with it the key, of every
    point that it measured is the same again and the point is reused.
    """
    searched = {row["slew"] for row in old["rows"]}
    new = [slew for slew in coarse.slews if slew not in searched]
    if not new:
        coarse.waveforms[(pin, edge)] = old
        return
    probe = coarse.slowest(pin, out_edge=edge)
    record = twin.search(coarse.view, coarse.corner, coarse.section, coarse.header, pin, edge, probe["output"],
                         probe["condition"], new, load_estimates(old["samples"], new),
                         os.path.join(coarse.folder, f"w{worker}"))
    rows = sorted(old["rows"] + record["rows"], key=lambda row: row["slew"])
    coarse.waveforms[(pin, edge)] = dict(old, rows=rows)


def prepare(coarse, previous, workers):
    """Slowest conditions and driver waveforms of one pass, found as uvoc char finds them. After the
    first pass, a pin and edge whose twin keeps its condition keeps its rows and is searched at the
    new slews only. Returns the key of the waveforms."""
    key = hashlib.sha256(f"{coarse.waveform_key()}:{previous['key'] if previous else ''}".encode()).hexdigest()
    if coarse.load_waveforms(key):
        return key
    coarse.find_probes()
    jobs = []
    for pin in coarse.view.logic.inputs:
        for edge in ("rise", "fall"):
            probe = coarse.slowest(pin, out_edge=edge)
            old = previous["waveforms"].get((pin, edge)) if previous else None
            if old and old["condition"] == probe["condition"].when() and old["output"] == probe["output"]:
                jobs.append(lambda worker, pin=pin, edge=edge, old=old: _extend(coarse, pin, edge, old, worker))
            else:
                jobs.append(lambda worker, pin=pin, edge=edge: coarse._waveform(pin, edge, worker))
    workers.run(jobs)
    coarse.save_waveforms(key)
    return key


@dataclass
class Point:
    row: measure.Row
    load_index: int
    load: float
    key: str = ""


class Points:
    """The fine points of one pass, each its own transient on one copy of the cell with its own stop
    time. A row of many loads runs until its largest load settles, which costs the light loads far
    more than their own edges do."""

    def __init__(self, coarse, slews, loads, points_store, lock):
        self.plan = measure.CellPlan(coarse.view, coarse.corner, coarse.header, slews, loads, "twin", coarse.folder)
        self.plan.probes, self.plan.waveforms = coarse.probes, coarse.waveforms
        self.store = points_store
        self.lock = lock
        self.points = []
        self.failures = []

    def add(self, probe, slew_index, load_index):
        plan = self.plan
        slew, load = plan.slews[slew_index], plan.loads[load_index]
        target = measure.Target(probe["output"], probe["condition_index"], probe["condition"], probe["out_edge"])
        times = plan.row_times(probe["related"], probe["in_edge"], slew)
        stop = plan.stop_estimate(times, probe["related"], probe["out_edge"], load)
        row = measure.Row(probe["related"], dict(probe["condition"].side), probe["in_edge"], slew_index, slew,
                          list(map(float, times)), stop, [target])
        point = Point(row, load_index, load)
        point.key = plan.bench.single_key(self.deck_row(point, "key", stop))
        self.points.append(point)

    def deck_row(self, point, name, stop):
        row, target = point.row, point.row.targets[0]
        built = self.plan.bench.row(name, row.related, row.side, row.in_edge, [(target.output, target.out_edge)],
                                    row.times, self.plan.levels, 1, stop)
        built["load"] = point.load * 1e-12
        return built

    def missing(self):
        return [point for point in self.points if point.key not in self.store.points]

    def jobs(self, points, progress):
        return [lambda worker, chunk=points[start:start + POINTS_PER_SESSION]: self._measure(chunk, worker, progress)
                for start in range(0, len(points), POINTS_PER_SESSION)]

    def _measure(self, points, worker, progress):
        plan = self.plan
        pending = [(point, point.row.stop) for point in points]
        for attempt in range(POINT_RETRIES + 1):
            if not pending:
                break
            deck = plan.bench.render_single([self.deck_row(point, f"p{k}", stop)
                                             for k, (point, stop) in enumerate(pending)], "points")
            values = decks.run(os.path.join(plan.folder, f"w{worker}"), deck)
            retry, found = [], []
            for k, (point, stop) in enumerate(pending):
                row, target = point.row, point.row.targets[0]
                plan._check_input_slew(values, f"p{k}", row)
                result = plan.bench.results(values, f"p{k}", target.output, target.out_edge, 1)[0]
                if result is None:
                    retry.append((point, stop * 2))
                    continue
                found.append({"key": point.key, "kind": "delay", "cell": plan.view.name, "output": target.output,
                              "related": row.related, "when": row.when(), "edge": row.in_edge,
                              "slew_index": row.slew_index, "load_index": point.load_index, "slew_ns": row.slew,
                              "load_pf": point.load, "delay_ns": result[0], "transition_ns": result[1],
                              "capacitance_pf": 0.0})
            with self.lock:
                self.store.append(found)
            progress(len(found))
            pending = retry
        for point, stop in pending:
            row = point.row
            self.failures.append({"related": row.related, "output": row.targets[0].output, "when": row.when(),
                                  "edge": row.in_edge, "slew_ns": row.slew, "load_pf": point.load,
                                  "reason": f"no output crossing within {stop / 2:.3g} ns"})
            progress(1)


def refine(view, corner, header, slews, loads, folder, workers, log=print):
    """Refine one cell's index grid at one corner by measuring interval centres.

    Every point is kept under its key in one store for all passes, so a point of an earlier pass
    whose waveform row is unchanged (a slew of the grid it was searched for, or the centre of an
    interval that was not split) is reused. Returns the grid, the history of each pass for the grid
    file and the effort of each pass.
    """
    points_store = store.PointStore(os.path.join(folder, "points.csv")).load(strict=False)
    if points_store.rejected:
        points_store.compact()
    lock = threading.Lock()
    history, passes, previous = [], [], None
    for number in range(1, PASSES + 1):
        clock = measure.Clock()
        coarse = measure.CellPlan(view, corner, header, slews, loads, "twin", os.path.join(folder, f"pass{number}"))
        key = prepare(coarse, previous, workers)
        previous = {"key": key, "waveforms": coarse.waveforms}
        twin_effort = clock.lap()

        selected = {}
        for probe in coarse.probes:
            found_key = (probe["output"], probe["related"], probe["in_edge"], probe["out_edge"])
            if found_key not in selected or probe["delay"] > selected[found_key]["delay"]:
                selected[found_key] = probe

        fine = Points(coarse, sorted(set(slews) | set(midpoints(slews))), sorted(set(loads) | set(midpoints(loads))),
                      points_store, lock)
        for probe in selected.values():
            for i in range(len(fine.plan.slews)):
                for j in range(len(fine.plan.loads)):
                    fine.add(probe, i, j)
        missing = fine.missing()
        progress = measure.Progress(f"grid {view.name} {corner.name} pass {number}", len(missing))
        workers.run(fine.jobs(missing, progress))
        if fine.failures:
            raise measure.MeasureError("; ".join(f"{f['related']}->{f['output']} when {f['when']} {f['edge']} "
                                                 f"slew {f['slew_ns']:g} load {f['load_pf']:g}: {f['reason']}"
                                                 for f in fine.failures))
        results = {}
        for point in fine.points:
            row, target = point.row, point.row.targets[0]
            results[(target.output, row.related, row.in_edge, target.out_edge, row.slew, point.load)] = \
                points_store.points[point.key]
        passes.append({"pass": number, "slews": len(slews), "loads": len(loads), "twin": twin_effort,
                       "measure": dict(clock.lap(), points_planned=len(fine.points),
                                       points_measured=len(missing))})

        found = {}
        for selected_key in selected:
            for field in ("delay_ns", "transition_ns"):
                def value(s, c, selected_key=selected_key, field=field):
                    return results[selected_key + (s, c)][field]
                for interval, error in interval_misses(slews, loads, value, value).items():
                    found[interval] = max(found.get(interval, 0.0), error)

        added_slews = sorted((error, midpoints(slews)[i]) for (axis, i), error in found.items() if axis == "slew")
        added_loads = sorted((error, midpoints(loads)[j]) for (axis, j), error in found.items() if axis == "load")
        room_slews = max(0, MAX_VALUES - len(slews))
        room_loads = max(0, MAX_VALUES - len(loads))
        new_slews = [value for error, value in added_slews[::-1][:room_slews]]
        new_loads = [value for error, value in added_loads[::-1][:room_loads]]
        worst = max(found.values()) if found else 0.0
        history.append({"pass": number, "misses": len(found), "worst_pct": round(100 * worst, 2),
                        "added_slews": sorted(new_slews), "added_loads": sorted(new_loads)})
        effort = passes[-1]
        log(f"grid {view.name} pass {number}: {len(found)} intervals miss, worst {100 * worst:.1f}%, "
            f"adding {len(new_slews)} slews and {len(new_loads)} loads; twin search "
            f"{effort['twin']['ngspice_cpu_s']:.0f} s, {effort['measure']['points_measured']} points measured and "
            f"{len(fine.points) - len(missing)} reused, {effort['measure']['ngspice_cpu_s']:.0f} s of ngspice CPU")
        if not new_slews and not new_loads:
            break
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
    return slews, loads, history, passes


def summary(cell, corner, kit_corner, command, workers, passes, wall):
    """The run statistics of one cell's refinement at one corner, totals over its passes."""
    twin = sum(p["twin"]["ngspice_cpu_s"] for p in passes)
    spent = sum(p["measure"]["ngspice_cpu_s"] for p in passes)
    points = sum(p["measure"]["points_measured"] for p in passes)
    return {"cell": cell, "corner": corner, "kit_corner": kit_corner, "command": command, "workers": workers,
            "passes": passes, "points_measured": points, "twin_cpu_s": round(twin, 2),
            "measure_cpu_s": round(spent, 2), "ngspice_cpu_s": round(twin + spent, 2), "wall_s": round(wall, 2)}


def write_stats(folder, stats):
    """stats.json of the last run beside the pass folders, and every run appended to runs.jsonl."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "stats.json"), "w") as handle:
        json.dump(stats, handle, indent=1)
    with open(os.path.join(folder, "runs.jsonl"), "a") as handle:
        handle.write(json.dumps(stats) + "\n")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0


def read_stats(path):
    """The run statistics of a refinement; a missing, garbled or inconsistent file fails."""
    try:
        with open(path) as handle:
            stats = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"cannot read grid statistics {path}: {error}") from None

    def fail(reason):
        raise measure.MeasureError(f"{path}: {reason}")

    if not isinstance(stats, dict):
        fail("not a statistics record")
    for name in ("cell", "corner", "kit_corner"):
        if not isinstance(stats.get(name), str) or not stats[name]:
            fail(f"no {name}")
    for name in ("workers", "points_measured", "twin_cpu_s", "measure_cpu_s", "ngspice_cpu_s", "wall_s"):
        if not _number(stats.get(name)):
            fail(f"{name} is missing or not a number")
    passes = stats.get("passes")
    if not isinstance(passes, list) or not passes:
        fail("no passes")
    for number, record in enumerate(passes, 1):
        if not isinstance(record, dict) or record.get("pass") != number:
            fail(f"pass {number} is missing or out of order")
        twin, spent = record.get("twin"), record.get("measure")
        if not isinstance(twin, dict) or not isinstance(spent, dict):
            fail(f"pass {number} has no twin search or measurement")
        for part, names in ((twin, ("ngspice_cpu_s", "wall_s")),
                            (spent, ("ngspice_cpu_s", "wall_s", "points_planned", "points_measured"))):
            for name in names:
                if not _number(part.get(name)):
                    fail(f"pass {number}: {name} is missing or not a number")
    sums = {"twin_cpu_s": sum(p["twin"]["ngspice_cpu_s"] for p in passes),
            "measure_cpu_s": sum(p["measure"]["ngspice_cpu_s"] for p in passes),
            "points_measured": sum(p["measure"]["points_measured"] for p in passes)}
    sums["ngspice_cpu_s"] = sums["twin_cpu_s"] + sums["measure_cpu_s"]
    for name, value in sums.items():
        if abs(stats[name] - value) > 0.01 * (len(passes) + 1):
            fail(f"{name} {stats[name]} is not the sum of its passes ({value:g})")
    return stats


def log_stderr(text):
    print(text, file=sys.stderr, flush=True)
