import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import decks, kit, netlist, report
from ..liberty import read
from ..char import waveform
from ..logic import ccc
from ..logic import cell as cell_module
from . import build, sta

BUILD = "build"
STEP_NS = 0.002
RING_PERIODS = 11
LOAD_STAGES = 3
SETTLED_START_NS = 1.0
EDGES = ("rise", "fall")


class StudyError(Exception):
    pass


@dataclass
class Edge:
    """One stage edge in ns: input crossing to output crossing, and both slews at the library thresholds."""
    delay: float
    in_slew: float
    out_slew: float


def other(edge):
    return "fall" if edge == "rise" else "rise"


def crossings(time, fraction, level, rising):
    """Times at which a trace, as a fraction of the supply, crosses a level in one direction."""
    time, fraction = np.asarray(time, dtype=float), np.asarray(fraction, dtype=float)
    below = fraction < level
    found = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    return [float(time[i] + (time[i + 1] - time[i]) * (level - fraction[i]) / (fraction[i + 1] - fraction[i]))
            for i in found]


def nearest(times, near, what):
    if not times:
        raise StudyError(f"no crossing of {what}")
    return min(times, key=lambda value: abs(value - near))


def slew(time, fraction, rising, near, thresholds):
    """Threshold slew of the edge nearest a time, divided by the library's slew derate."""
    low, high = thresholds.lower, thresholds.upper
    first = nearest(crossings(time, fraction, low if rising else high, rising), near, "the first slew threshold")
    second = nearest(crossings(time, fraction, high if rising else low, rising), near, "the second slew threshold")
    return (second - first) / thresholds.derate


def stage_edge(time, inputs, outputs, in_edge, after, thresholds):
    """The first input edge of the given direction after a time, and the output edge that follows it."""
    rising = in_edge == "rise"
    level = thresholds[in_edge].delay
    start = [t for t in crossings(time, inputs, level, rising) if t > after]
    if not start:
        raise StudyError(f"no {in_edge} input edge after {after:.3f} ns")
    out_edge = other(in_edge)
    end = [t for t in crossings(time, outputs, thresholds[out_edge].delay, not rising) if t > start[0]]
    if not end:
        raise StudyError(f"no {out_edge} output edge after the {in_edge} input edge at {start[0]:.3f} ns")
    return Edge(end[0] - start[0], slew(time, inputs, rising, start[0], thresholds[in_edge]),
                slew(time, outputs, not rising, end[0], thresholds[out_edge]))


def table_lookup(liberty, timing, related, in_edge, in_slew):
    """(delay, slew, load) of the table at a measured input slew, loaded by one related pin of the same cell."""
    out_edge = other(in_edge)
    load = liberty.capacitance(related, out_edge)
    delay, transition = liberty.lookup(timing, out_edge, in_slew, load)
    return delay, transition, load


def input_charge(time, inputs, current, in_edge, after, level, vdd):
    """Charge that the stage input draws over its edge, from 2% of the swing to a level, over the voltage moved.
    The source's branch current flows into its positive node, so the pin draws its negative."""
    rising = in_edge == "rise"
    start_level = waveform.EDGE_LOW if rising else 1 - waveform.EDGE_LOW
    end_level = level if rising else 1 - level
    end = [t for t in crossings(time, inputs, end_level, rising) if t > after]
    if not end:
        raise StudyError(f"the {in_edge} input never reaches {end_level:.2f} of the supply")
    start = [t for t in crossings(time, inputs, start_level, rising) if after < t < end[0]]
    begin = start[-1] if start else after
    window = (time >= begin) & (time <= end[0])
    charge = -np.trapezoid(np.asarray(current)[window], np.asarray(time)[window] * 1e-9)
    moved = (np.interp(end[0], time, inputs) - np.interp(begin, time, inputs)) * vdd
    return charge / moved * 1e12


# decks

def stage_nodes(view, plan, node_in, node_out, tag):
    nodes = []
    for pin in view.subckt.pins:
        if pin in view.supplies:
            nodes.append(view.rail(pin))
        elif pin == plan.related:
            nodes.append(node_in)
        elif pin in plan.side:
            nodes.append("vpwr" if plan.side[pin] else "vgnd")
        elif pin == plan.output:
            nodes.append(node_out)
        else:
            nodes.append(f"{tag}_{pin.lower()}")
    return nodes


def study_deck(view, plan, corner, label, points, load_pf, stop_ns, trace):
    """One stage driven by a PWL source: into LOAD_STAGES stages in a row, or into a capacitor."""
    instances = [stage_nodes(view, plan, "in", "out", "d")]
    if load_pf is None:
        previous = "out"
        for k in range(1, LOAD_STAGES + 1):
            instances.append(stage_nodes(view, plan, previous, f"l{k}", f"l{k}"))
            previous = f"l{k}"
    pairs = [f"{t:.9e} {v:.6g}" for t, v in points]
    return decks.render("study.sp.j2", models=decks.model_lines(corner.process, [view.subckt]), temp=corner.temp,
                        vdd=corner.vdd, cell=view.name, cell_text=view.subckt.text, label=label,
                        points=[" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)], instances=instances,
                        load=(load_pf or 0.0) * 1e-12, max_step=STEP_NS * 1e-9, stop=stop_ns * 1e-9, trace=trace)


def read_trace(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the trace {path}: {error}") from None
    if data.shape[1] != columns + 1 or len(data) < 10:
        raise StudyError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected {columns + 1} columns")
    return data[:, 0] * 1e9, data[:, 1:]


def pwl_of(time, volts):
    """PWL points (s, V) of a trace, without the flat runs and without repeated times."""
    points = []
    for index, (t, v) in enumerate(zip(time, volts)):
        flat = 0 < index < len(time) - 1 and abs(volts[index + 1] - v) < 1e-6 and abs(v - volts[index - 1]) < 1e-6
        if flat or (points and t * 1e-9 <= points[-1][0] + 1e-15):
            continue
        points.append((t * 1e-9, float(v)))
    return points


def driver_shapes(corner, view, related):
    """{edge: (levels, index slews, time rows)} of the related pin's driver waveforms from uvoc char."""
    path = os.path.join(BUILD, "char", corner.name, view.name, "waveforms.json")
    try:
        with open(path) as handle:
            saved = json.load(handle)
        shapes = {}
        for record in saved["waveforms"]:
            if record["pin"] == related:
                shapes[record["edge"]] = (np.asarray(record["levels"], dtype=float),
                                          [float(row["slew"]) for row in record["rows"]],
                                          [row["times"] for row in record["rows"]])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the driver waveforms from {path}: {error!r}") from None
    missing = [edge for edge in EDGES if edge not in shapes]
    if missing:
        raise StudyError(f"{path} has no {' or '.join(missing)} driver waveform of {related}")
    return shapes


def driver_edge(shapes, edge, slew_ns, centre_ns, vdd):
    """PWL points of one driver edge at a slew, its delay threshold crossing placed at centre_ns."""
    levels, slews, rows = shapes[edge]
    times = waveform.interpolate_row(slews, rows, slew_ns)
    middle = float(np.interp(0.5, levels, times))
    rising = edge == "rise"
    return [((centre_ns - middle + t) * 1e-9, vdd * (level if rising else 1 - level)) for level, t in zip(levels, times)]


def replayed(time, fraction, shapes, thresholds, vdd):
    """The ring's input trace with every edge replaced by the driver waveform of its own slew."""
    edges = []
    for edge in EDGES:
        rising = edge == "rise"
        for centre in crossings(time, fraction, thresholds[edge].delay, rising):
            try:
                edges.append((centre, edge, slew(time, fraction, rising, centre, thresholds[edge])))
            except StudyError:
                continue
    points = [(0.0, float(fraction[0]) * vdd)]
    for centre, edge, edge_slew in sorted(edges):
        points += [p for p in driver_edge(shapes, edge, edge_slew, centre, vdd) if p[0] > points[-1][0]]
    return points


# the study

@dataclass
class Study:
    period: float
    ring: dict
    stages: list
    lookups: list
    runs: dict
    charges: dict
    capacitance: dict

    @property
    def lookup(self):
        return self.lookups[0]


def simulate_ring_trace(view, plan, corner, folder, period_guess):
    """(period in ns, time in ns, node voltages as fractions of the supply) of the ring at the
    characterisation settings, over RING_PERIODS expected periods."""
    period, _ = build.simulate_ring(view, corner, plan.stages, plan.side, folder, stop_ns=RING_PERIODS * period_guess,
                                    options=decks.CHARACTERISATION_OPTIONS, max_step_ns=STEP_NS, trace="ring.txt")
    time, volts = read_trace(os.path.join(folder, "ring.txt"), plan.stages)
    return period, time, volts / corner.vdd


def study(cell, stages, side_text, corner_name="tt_025C_1v80", folder=None, jobs=2):
    corner = kit.parse_corner(corner_name)
    name = kit.full_name(cell)
    view = cell_module.load(name, None, corner=corner.name)
    plan = build.ring_plan(view, stages, build.parse_side(side_text))
    liberty = read.read_corner(os.path.join(BUILD, "lib", corner.name, "*.lib"), corner).get(name)
    if liberty is None:
        raise StudyError(f"{name} is not in the written Liberty of {corner.name}")
    timing = liberty.arc_timing(plan.arc, plan.condition)
    header = kit.kit_header(kit.header_liberty(corner))
    thresholds = {edge: waveform.Thresholds.from_header(header, edge) for edge in EDGES}
    shapes = driver_shapes(corner, view, plan.related)
    folder = folder or os.path.join(BUILD, "ring_study", corner.name, f"{name.split('__')[-1]}_{stages}")
    prediction = sta.predict_period(name, stages, plan.related, plan.output, plan.side, corner,
                                    folder=os.path.join(folder, "sta"))

    # the ring, every stage over the last whole period
    period, time, fraction = simulate_ring_trace(view, plan, corner, os.path.join(folder, "ring"), prediction.period)
    after = time[-1] - 1.6 * period
    rows = []
    for k in range(stages):
        inputs, outputs = fraction[:, (k - 1) % stages], fraction[:, k]
        rows.append({edge: stage_edge(time, inputs, outputs, edge, after, thresholds) for edge in EDGES})
    ring = rows[0]

    # stage 1 alone: its ring input replayed, then each part put back to the table's condition
    source = fraction[:, stages - 1]
    trace = pwl_of(time, source * corner.vdd)
    driver = replayed(time, source, shapes, thresholds, corner.vdd)
    loads = {edge: liberty.capacitance(plan.related, other(edge)) for edge in EDGES}
    runs_wanted = {"replayed ring input, real load": (trace, None, None),
                   "driver waveform, real load": (driver, None, None)}
    for edge in EDGES:
        runs_wanted[f"replayed ring input, written load ({edge})"] = (trace, loads[edge], edge)
        runs_wanted[f"driver waveform, written load ({edge})"] = (driver, loads[edge], edge)
        settled = [(0.0, corner.vdd * (0.0 if edge == "rise" else 1.0))]
        settled += driver_edge(shapes, edge, ring[edge].in_slew, SETTLED_START_NS, corner.vdd)
        runs_wanted[f"driver waveform from rest, written load ({edge})"] = (settled, loads[edge], edge)

    def one(item):
        label, (points, load, edge) = item
        sub = os.path.join(folder, label.replace(" ", "_").replace(",", "").replace("(", "").replace(")", ""))
        end = max(time[-1], SETTLED_START_NS + 2 * period)
        decks.run(sub, study_deck(view, plan, corner, label, points, load, end, "trace.txt"), name="study.sp")
        run_time, values = read_trace(os.path.join(sub, "trace.txt"), 3)
        start = SETTLED_START_NS - 0.5 if label.startswith("driver waveform from rest") else after
        found = {}
        for in_edge in ([edge] if edge else EDGES):
            found[in_edge] = stage_edge(run_time, values[:, 0] / corner.vdd, values[:, 1] / corner.vdd, in_edge,
                                        start, thresholds)
        charge = None
        if load is None:
            charge = {in_edge: {level: input_charge(run_time, values[:, 0] / corner.vdd, values[:, 2], in_edge, start,
                                                    level, corner.vdd)
                                for level in (thresholds[in_edge].delay, max(thresholds[in_edge].lower,
                                                                               thresholds[in_edge].upper))}
                      for in_edge in EDGES}
        return label, found, charge

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(one, runs_wanted.items()))
    runs = {label: found for label, found, _ in results}
    charges = {label: charge for label, _, charge in results if charge}
    lookups = [{edge: table_lookup(liberty, timing, plan.related, edge, row[edge].in_slew) for edge in EDGES}
               for row in rows]
    capacitance = {edge: liberty.capacitance(plan.related, edge) for edge in EDGES}
    return plan, prediction, Study(period, ring, rows, lookups, runs, charges, capacitance)


def factor_rows(result):
    """Per input edge the delay at each step from the ring to the table's condition, in ns."""
    rows = []
    for edge in EDGES:
        steps = [("ring", result.ring[edge]),
                 ("replayed ring input, real load", result.runs["replayed ring input, real load"][edge]),
                 ("replayed ring input, written load", result.runs[f"replayed ring input, written load ({edge})"][edge]),
                 ("driver waveform, written load", result.runs[f"driver waveform, written load ({edge})"][edge]),
                 ("driver waveform from rest, written load",
                  result.runs[f"driver waveform from rest, written load ({edge})"][edge])]
        delay, transition, _ = result.lookup[edge]
        steps.append(("table at the ring's input slew", Edge(delay, result.ring[edge].in_slew, transition)))
        rows.append((edge, steps))
    return rows


def render(plan, prediction, result, command, run_commit, corner_name):
    short = plan.view.name.split("__")[-1]
    side = ",".join(f"{pin}={value}" for pin, value in plan.side.items())
    lines = [f"# Stage study: {short}, {plan.stages} stages, {side}, {corner_name}", "",
             f"Generated by `{command}` at commit {run_commit}. The ring and every stage run are simulated with "
             f"the characterisation's transient settings at a {1000 * STEP_NS:g} ps largest step. Delays are "
             "taken at the library's delay thresholds and slews between its slew thresholds.", "",
             f"Ring period: ngspice {1000 * result.period:.2f} ps, OpenSTA {1000 * prediction.period:.2f} ps "
             f"({100 * (prediction.period / result.period - 1):+.2f}%).", "",
             "## Stages in the ring against the table", "",
             "Table: bilinear lookup at the input slew measured in the ring and the written capacitance of the "
             "next stage's pin.", "",
             "| stage | input edge | input slew (ps) | delay, ring (ps) | delay, table (ps) | error "
             "| output slew, ring (ps) | output slew, table (ps) | error |",
             "|---|---|---|---|---|---|---|---|---|"]
    total_ring = total_table = 0.0
    for number, (row, lookup) in enumerate(zip(result.stages, result.lookups), 1):
        for edge in EDGES:
            found = row[edge]
            delay, transition, _ = lookup[edge]
            total_ring += found.delay
            total_table += delay
            lines.append(f"| {number} | {edge} | {1000 * found.in_slew:.2f} | {1000 * found.delay:.2f} "
                         f"| {1000 * delay:.2f} | {100 * (delay / found.delay - 1):+.2f}% "
                         f"| {1000 * found.out_slew:.2f} | {1000 * transition:.2f} "
                         f"| {100 * (transition / found.out_slew - 1):+.2f}% |")
    lines += ["", f"Sum of the stage delays: ring {1000 * total_ring:.2f} ps, table {1000 * total_table:.2f} ps "
              f"({100 * (total_table / total_ring - 1):+.2f}%).", "",
              "## Stage 1 from the ring to the table's condition", "",
              "Each run changes one part from the line above it. The replayed ring input is the ring's own "
              "waveform at the stage input from an ideal source; the real load is the next stage's pin, itself "
              f"loaded by {LOAD_STAGES - 1} more stages; the written load is a capacitor of the written rise or "
              "fall capacitance; the driver waveform is uvoc char's driver waveform at the same slew, placed at "
              "the same times; from rest is one edge after the cell has settled, as every table point is measured.",
              "", "| input edge | run | delay (ps) | step | output slew (ps) |", "|---|---|---|---|---|"]
    for edge, steps in factor_rows(result):
        previous = None
        for label, found in steps:
            step = "" if previous is None else f"{100 * (found.delay / previous - 1):+.2f}%"
            lines.append(f"| {edge} | {label} | {1000 * found.delay:.2f} | {step} | {1000 * found.out_slew:.2f} |")
            previous = found.delay
    lines += ["", "## Charge drawn by the stage's input in the ring", "",
              "Charge from 2% of the input swing to a threshold, over the voltage moved, with the stage's own "
              "output on its real load, against the written capacitance.", "",
              "| input edge | up to | capacitance in the ring (fF) | written (fF) |", "|---|---|---|---|"]
    for edge in EDGES:
        for level, value in result.charges["replayed ring input, real load"][edge].items():
            lines.append(f"| {edge} | {100 * level:g}% | {1000 * value:.3f} | {1000 * result.capacitance[edge]:.3f} |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m uvoc.ring.study",
                                     description="each ring stage against the table, and stage 1 part by part")
    parser.add_argument("cell")
    parser.add_argument("--stages", type=int, required=True)
    parser.add_argument("--side", default="", metavar="PIN=V,...")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        plan, prediction, result = study(args.cell, args.stages, args.side, args.corner, jobs=args.jobs)
    except (StudyError, build.RingError, read.LibertyError, kit.KitError, netlist.NetlistError, ccc.LogicError,
            decks.SimulationError) as error:
        print(f"stage study: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m uvoc.ring.study"] + argv)
    lines = render(plan, prediction, result, command, report.commit(), args.corner)
    lines += ["", f"Wall time {time.time() - started:.0f} s."]
    report.publish(lines, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
