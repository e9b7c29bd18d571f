import hashlib
import json
import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import decks
from . import stage, store, twin, waveform

ROWS_PER_SESSION = 24
STOP_RETRIES = 2
STAGES = ("twin", "ramp")


class MeasureError(Exception):
    pass


@dataclass
class Target:
    output: str
    condition_index: int
    condition: object
    out_edge: str


@dataclass
class Row:
    """One transient: a related pin and its side values, an input edge and an index slew.

    Every output that the side values sensitise is a target, measured on every copy.
    """
    related: str
    side: dict
    in_edge: str
    slew_index: int
    slew: float
    times: list
    stop: float
    targets: list
    key: str = ""
    point_keys: dict = field(default_factory=dict)

    def when(self):
        return self.targets[0].condition.when() or "1"

    def all_keys(self):
        return [key for keys in self.point_keys.values() for key in keys]


class Workers:
    """A pool of numbered workers; each job runs in its worker's own folder."""

    def __init__(self, count):
        self.count = max(1, count)
        self.free = list(range(self.count))
        self.lock = threading.Lock()

    def run(self, jobs):
        def wrapped(job):
            with self.lock:
                worker = self.free.pop(0)
            try:
                return job(worker)
            finally:
                with self.lock:
                    self.free.append(worker)

        with ThreadPoolExecutor(max_workers=self.count) as pool:
            return list(pool.map(wrapped, jobs))


def grid_for(grids, cell, kit_corner):
    """The slew and load index of a cell under the kit Liberty that gives a corner its header."""
    entries = grids["cells"].get(cell)
    if not isinstance(entries, dict) or kit_corner not in entries:
        raise MeasureError(f"{cell}: no index grid for kit corner {kit_corner} in the grid file; run uvoc grid")
    entry = entries[kit_corner]
    try:
        slews = [float(s) for s in entry["slew"]]
        loads = [float(c) for c in entry["load"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{cell}/{kit_corner}: garbled grid entry ({error})") from None
    for name, values in (("slew", slews), ("load", loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise MeasureError(f"{cell}/{kit_corner}: the {name} index must hold two or more rising positive values")
    return slews, loads


def load_grids(path):
    try:
        with open(path) as handle:
            grids = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read grids {path}: {error}") from None
    if not isinstance(grids, dict) or not isinstance(grids.get("cells"), dict):
        raise MeasureError(f"{path}: no cells")
    return grids


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def stored_waveforms(saved, inputs, path):
    """The stored twin of every input pin and edge: a row per slew, each with one time per level."""
    waveforms = {}
    try:
        for record in saved["waveforms"]:
            key = (record["pin"], record["edge"])
            label = f"{path}: {key[0]} {key[1]}"
            if key in waveforms:
                raise MeasureError(f"{label}: stored twice")
            levels = record["levels"]
            if len(levels) < 2 or not all(_number(level) for level in levels):
                raise MeasureError(f"{label}: levels {levels!r} are not numbers")
            if not record["rows"]:
                raise MeasureError(f"{label}: no rows")
            for row in record["rows"]:
                if not _number(row["slew"]) or row["slew"] <= 0:
                    raise MeasureError(f"{label}: slew {row['slew']!r} is not a positive number")
                times = row["times"]
                if len(times) != len(levels) or not all(_number(t) for t in times):
                    raise MeasureError(f"{label}: the row at slew {row['slew']} is not {len(levels)} times")
            for sample in record["samples"]:
                if len(sample) != 2 or not all(_number(v) for v in sample):
                    raise MeasureError(f"{label}: load sample {sample!r} is not a load and a slew")
            waveforms[key] = record
    except (KeyError, TypeError) as error:
        raise MeasureError(f"{path}: garbled driver waveform ({error!r})") from None
    wanted = {(pin, edge) for pin in inputs for edge in ("rise", "fall")}
    missing = sorted(wanted - set(waveforms))
    if missing:
        raise MeasureError(f"{path}: no twin for {', '.join(f'{pin} {edge}' for pin, edge in missing)}")
    extra = sorted(set(waveforms) - wanted)
    if extra:
        raise MeasureError(f"{path}: twin of {', '.join(f'{pin} {edge}' for pin, edge in extra)}, not an input edge")
    return waveforms


class CellPlan:
    """Everything measured for one cell at one corner."""

    def __init__(self, view, corner, header, slews, loads, stage_mode, folder):
        if stage_mode not in STAGES:
            raise MeasureError(f"unknown stage '{stage_mode}'")
        self.view = view
        self.corner = corner
        self.section = corner.process
        self.header = header
        self.slews = slews
        self.loads = loads
        self.stage_mode = stage_mode
        self.folder = folder
        self.bench = stage.Bench(view, corner, self.section, header)
        self.levels = waveform.levels_for(self.bench.thresholds.values())
        self.probes = None
        self.waveforms = {}
        self.rows = []
        self.store = store.PointStore(os.path.join(folder, "points.csv"))
        self.store_lock = threading.Lock()
        self.failures = []

    def thresholds(self, edge):
        return self.bench.thresholds[edge]

    # waveforms

    def waveform_key(self):
        digest = hashlib.sha256()
        for part in (self.view.subckt.text, self.section, repr(self.corner), self.stage_mode, repr(self.slews),
                     repr(self.loads), decks.template_digest(), decks.ngspice_version(),
                     decks.models_digest(self.section, [self.view.subckt]), repr(self.levels), repr(twin.RAMP_NS),
                     repr(self.bench.thresholds), repr(self.bench.output_thresholds)):
            digest.update(part.encode() + b"\0")
        return digest.hexdigest()

    def slowest(self, pin, in_edge=None, out_edge=None):
        """The probe with the largest delay for a pin, by input or by output edge."""
        chosen = [p for p in self.probes if p["related"] == pin and
                  (in_edge is None or p["in_edge"] == in_edge) and (out_edge is None or p["out_edge"] == out_edge)]
        if not chosen:
            raise MeasureError(f"{self.view.name} {pin}: no sensitised condition for this edge")
        return max(chosen, key=lambda p: p["delay"])

    def load_waveforms(self, key=None):
        """Take the stored driver waveforms when their key (by default the waveform key) is current."""
        path = os.path.join(self.folder, "waveforms.json")
        try:
            with open(path) as handle:
                saved = json.load(handle)
        except OSError:
            return False
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        if not isinstance(saved, dict) or saved.get("key") != (key or self.waveform_key()):
            return False
        waveforms = stored_waveforms(saved, self.view.logic.inputs, path)
        try:
            self.probes = [dict(p, condition=self._condition(p)) for p in saved["probes"]]
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise MeasureError(f"{path}: garbled probe ({error!r})") from None
        self.waveforms = waveforms
        return True

    def find_probes(self):
        """Delay of every condition and edge under a 10 ps ramp at the middle load, to find the slowest."""
        middle = self.loads[len(self.loads) // 2]
        self.probes = twin.probe_conditions(self.view, self.corner, self.section, self.header, middle,
                                            os.path.join(self.folder, "w0"))

    def prepare_waveforms(self):
        if self.load_waveforms():
            return []
        self.find_probes()
        jobs = []
        for pin in self.view.logic.inputs:
            for edge in ("rise", "fall"):
                jobs.append(lambda worker, pin=pin, edge=edge: self._waveform(pin, edge, worker))
        return jobs

    def _condition(self, probe):
        arc = self.view.arc(probe["output"], probe["related"])
        return arc.conditions[probe["condition_index"]]

    def _waveform(self, pin, edge, worker):
        probe = self.slowest(pin, out_edge=edge)
        if self.stage_mode == "ramp":
            record = twin.ramp_rows(pin, edge, self.slews, self.levels, self.thresholds(edge))
        else:
            record = twin.search(self.view, self.corner, self.section, self.header, pin, edge,
                                 probe["output"], probe["condition"], self.slews,
                                 self.loads + [2 * self.loads[-1]], os.path.join(self.folder, f"w{worker}"))
        record["condition"] = probe["condition"].when()
        self.waveforms[(pin, edge)] = record

    def save_waveforms(self, key=None):
        path = os.path.join(self.folder, "waveforms.json")
        probes = [{k: v for k, v in p.items() if k != "condition"} for p in self.probes]
        with open(path, "w") as handle:
            json.dump({"key": key or self.waveform_key(), "probes": probes,
                       "waveforms": list(self.waveforms.values())}, handle)

    # rows and points

    def row_times(self, pin, edge, slew):
        record = self.waveforms[(pin, edge)]
        slews = [r["slew"] for r in record["rows"]]
        rows = [r["times"] for r in record["rows"]]
        return waveform.interpolate_row(slews, rows, slew)

    def stop_estimate(self, row_times, related, out_edge, load=None):
        """Stop time in ns of a row: the output slew at the load (by default the largest load) is
        read off the twin's samples of the same pin."""
        samples = self.waveforms[(related, out_edge)]["samples"]
        loaded = [(c, s) for c, s in samples if c > 0]
        if len(loaded) < 2:
            return stage.START_NS + float(row_times[-1]) + 3.0 * max(self.slews) + 0.2
        loads = np.log([c for c, s in loaded])
        slews = np.log([s for c, s in loaded])
        order = np.argsort(loads)
        target = np.log(load if load is not None else max(self.loads))
        estimate = float(np.exp(np.interp(target, loads[order], slews[order])))
        if target > loads[order][-1]:
            slope = (slews[order][-1] - slews[order][-2]) / (loads[order][-1] - loads[order][-2])
            estimate = float(np.exp(slews[order][-1] + slope * (target - loads[order][-1])))
        return stage.START_NS + float(row_times[-1]) + 1.5 * estimate + 0.1

    def conditions(self):
        """Arc conditions grouped by related pin and side values: one row serves every output."""
        groups = {}
        for arc in self.view.arcs:
            for index, condition in enumerate(arc.conditions):
                key = (arc.related, tuple(sorted(condition.side.items())))
                groups.setdefault(key, []).append((arc.output, index, condition))
        return groups

    def make_row(self, related, side, in_edge, slew_index, slew, targets):
        times = self.row_times(related, in_edge, slew)
        stop = max(self.stop_estimate(times, related, t.out_edge) for t in targets)
        row = Row(related, dict(side), in_edge, slew_index, slew, list(map(float, times)), stop, targets)
        self._key(row)
        return row

    def plan(self):
        self.rows = []
        for (related, side), members in self.conditions().items():
            for in_edge in ("rise", "fall"):
                targets = [Target(output, index, condition, stage.output_edge(in_edge, condition.sense))
                           for output, index, condition in members]
                for i, slew in enumerate(self.slews):
                    self.rows.append(self.make_row(related, side, in_edge, i, slew, targets))
        return self.rows

    def _bench_row(self, name, row, stop):
        return self.bench.row(name, row.related, row.side, row.in_edge,
                              [(t.output, t.out_edge) for t in row.targets], row.times, self.levels,
                              len(self.loads), stop)

    def _key(self, row):
        row.key = self.bench.key(self.loads, self._bench_row("key", row, row.stop))
        row.point_keys = {t.output: [hashlib.sha256(f"{row.key}:{t.output}:{j}:{load!r}".encode()).hexdigest()
                                     for j, load in enumerate(self.loads)]
                          for t in row.targets}

    def missing_rows(self):
        return [r for r in self.rows if not all(k in self.store.points for k in r.all_keys())]

    def row_jobs(self, rows, progress):
        jobs = []
        for start in range(0, len(rows), ROWS_PER_SESSION):
            chunk = rows[start:start + ROWS_PER_SESSION]
            jobs.append(lambda worker, chunk=chunk: self._measure(chunk, worker, progress))
        return jobs

    def session_deck(self, pending):
        """One ngspice session over rows given with their stop times, named r0, r1, ... in order."""
        session = [self._bench_row(f"r{k}", row, stop) for k, (row, stop) in enumerate(pending)]
        return self.bench.render(self.loads, session, "table")

    def _measure(self, rows, worker, progress):
        pending = [(row, row.stop) for row in rows]
        for attempt in range(STOP_RETRIES + 1):
            if not pending:
                break
            folder = os.path.join(self.folder, f"w{worker}")
            values = decks.run(folder, self.session_deck(pending))
            retry = []
            for k, (row, stop) in enumerate(pending):
                self._check_input_slew(values, f"r{k}", row)
                results = {t.output: self.bench.results(values, f"r{k}", t.output, t.out_edge, len(self.loads))
                           for t in row.targets}
                if any(r is None for found in results.values() for r in found):
                    retry.append((row, stop * 2))
                    continue
                self._record(row, results)
                progress(len(self.loads) * len(row.targets))
            pending = retry
        for row, stop in pending:
            for target in row.targets:
                self.failures.append({"cell": self.view.name, "output": target.output, "related": row.related,
                                      "when": row.when(), "edge": row.in_edge, "slew_ns": row.slew,
                                      "reason": f"no output crossing within {stop / 2:.3g} ns"})
            progress(len(self.loads) * len(row.targets))

    def _check_input_slew(self, values, name, row):
        measured = values.get(f"{name}_in")
        thresholds = self.thresholds(row.in_edge)
        if measured is None:
            raise MeasureError(f"{self.view.name} {row.related} {row.in_edge}: replayed input has no slew")
        replayed = measured * 1e9 / thresholds.derate
        if abs(replayed - row.slew) > waveform.SLEW_MATCH * row.slew:
            raise MeasureError(f"{self.view.name} {row.related} {row.in_edge}: replayed row gives "
                               f"{replayed:.5g} ns for index slew {row.slew:.5g} ns")

    def _record(self, row, results):
        points = []
        for output, found in results.items():
            for j, ((delay, transition), load, key) in enumerate(zip(found, self.loads, row.point_keys[output])):
                points.append({"key": key, "kind": "delay", "cell": self.view.name, "output": output,
                               "related": row.related, "when": row.when(), "edge": row.in_edge,
                               "slew_index": row.slew_index, "load_index": j, "slew_ns": row.slew,
                               "load_pf": load, "delay_ns": delay, "transition_ns": transition,
                               "capacitance_pf": 0.0})
        with self.store_lock:
            self.store.append(points)

    # input capacitance

    def capacitance_jobs(self, progress):
        return [lambda worker: self._capacitance(worker, progress)]

    def capacitance_rows(self):
        """One row per input pin, edge and sensitising side state, at the middle slew and load of the index."""
        middle = len(self.slews) // 2
        load = self.loads[len(self.loads) // 2]
        rows = []
        for (pin, side), members in self.conditions().items():
            output, index, condition = members[0]
            for edge in ("rise", "fall"):
                out_edge = stage.output_edge(edge, condition.sense)
                times = self.row_times(pin, edge, self.slews[middle])
                row = Row(pin, dict(side), edge, middle, self.slews[middle], list(map(float, times)),
                          self.stop_estimate(times, pin, out_edge), [Target(output, index, condition, out_edge)])
                row.key = self.bench.key([load], self.capacitance_row("key", row))
                rows.append(row)
        unmeasured = [pin for pin in self.view.logic.inputs if not any(row.related == pin for row in rows)]
        if unmeasured:
            raise MeasureError(f"{self.view.name}: no side state sensitises {', '.join(unmeasured)}")
        return rows, load

    def capacitance_window(self, row):
        """End of the charge window in ns and the fraction of the swing that the input has moved by then.

        The window closes where the input passes the last slew threshold of its edge. A driving
        arc's delay and slew are both complete at that point, so charge that the pin draws later
        (most of the Miller charge of an inverting cell) loads none of the driver's table values.
        """
        thresholds = self.thresholds(row.in_edge)
        fraction = thresholds.upper if row.in_edge == "rise" else 1.0 - thresholds.lower
        where = f"{self.view.name} {row.related} {row.in_edge}"
        if not 0.0 < fraction < 1.0:
            raise MeasureError(f"{where}: slew threshold at {fraction:.6g} of the swing is outside the edge")
        if len(row.times) != len(self.levels) or any(b <= a for a, b in zip(row.times, row.times[1:])):
            raise MeasureError(f"{where}: the replayed row does not match the waveform levels")
        return stage.START_NS + float(np.interp(fraction, self.levels, row.times)), fraction

    def charge_capacitance(self, charge, row):
        """Capacitance in pF from the source charge in coulombs over the window of a row."""
        _, fraction = self.capacitance_window(row)
        delivered = -charge if row.in_edge == "rise" else charge
        capacitance = delivered / (fraction * self.corner.vdd) * 1e12
        if capacitance <= 0:
            raise MeasureError(f"{self.view.name} {row.related} {row.in_edge}: charge has the wrong sign")
        return capacitance

    def capacitance_row(self, name, row):
        built = self.bench.row(name, row.related, row.side, row.in_edge,
                               [(t.output, t.out_edge) for t in row.targets], row.times, self.levels, 1, row.stop)
        end, _ = self.capacitance_window(row)
        built["measures"] = [f"{name}_q integ i(v_{row.related.lower()}) from=0 to={end * 1e-9:.6e}"]
        return built

    def _capacitance(self, worker, progress):
        rows, load = self.capacitance_rows()
        missing = [row for row in rows if row.key not in self.store.points]
        if not missing:
            return
        session = [self.capacitance_row(f"q{k}", row) for k, row in enumerate(missing)]
        values = decks.run(os.path.join(self.folder, f"w{worker}"), self.bench.render([load], session, "capacitance"))
        points = []
        for k, row in enumerate(missing):
            charge = values.get(f"q{k}_q")
            if charge is None:
                raise MeasureError(f"{self.view.name} {row.related} {row.in_edge} when {row.when()}: "
                                   "no charge measured")
            points.append({"key": row.key, "kind": "capacitance", "cell": self.view.name,
                           "output": row.targets[0].output, "related": row.related, "when": row.when(),
                           "edge": row.in_edge, "slew_index": row.slew_index, "load_index": len(self.loads) // 2,
                           "slew_ns": row.slew, "load_pf": load, "delay_ns": 0.0, "transition_ns": 0.0,
                           "capacitance_pf": self.charge_capacitance(charge, row)})
        with self.store_lock:
            self.store.append(points)


class Progress:
    def __init__(self, label, total):
        self.label = label
        self.total = total
        self.done = 0
        self.lock = threading.Lock()
        self.last = -1

    def __call__(self, count):
        with self.lock:
            self.done += count
            tenth = 10 * self.done // max(1, self.total)
            if tenth != self.last:
                self.last = tenth
                print(f"{self.label}: {self.done} of {self.total} points", file=sys.stderr, flush=True)


class Clock:
    """Wall time and the CPU of finished child processes (ngspice) since the last lap.

    Child CPU is counted per process, so a lap is only meaningful between phases that do not overlap.
    """

    def __init__(self):
        self.wall = time.time()
        self.cpu = self._children()

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        wall, cpu = time.time(), self._children()
        spent = {"ngspice_cpu_s": round(cpu - self.cpu, 2), "wall_s": round(wall - self.wall, 2)}
        self.wall, self.cpu = wall, cpu
        return spent
