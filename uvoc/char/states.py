"""Input charge of every pin in every side state at one corner: the sensitising states, whose mean
is the written capacitance, and the states in which the pin's cell holds its outputs."""
import argparse
import itertools
import json
import os
import sys

from .. import decks, kit, report
from ..liberty import read
from ..logic import arcs
from . import bench, measure, stage
from . import plan as plan_module

BUILD = os.path.join("build", "states")
EDGES = ("rise", "fall")
AGREEMENT = 1e-3


def state_rows(plan):
    """(row, sensitising condition or None) per input pin, side state and edge, at the middle slew of
    the index. A sensitising row stops where the characterisation's capacitance row stops; a held row
    at the later of the two output edges' estimates."""
    middle = len(plan.slews) // 2
    slew = plan.slews[middle]
    logic = plan.view.logic
    rows = []
    for pin in logic.inputs:
        others = [p for p in logic.inputs if p != pin]
        conditions = {tuple(sorted(c.side.items())): c for arc in plan.view.arcs if arc.related == pin
                      for c in arc.conditions}
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            condition = conditions.get(tuple(sorted(side.items())))
            for edge in EDGES:
                times = list(map(float, plan.row_times(pin, edge, slew)))
                if condition is not None:
                    stop = plan.stop_estimate(times, pin, stage.output_edge(edge, condition.sense))
                else:
                    stop = max(plan.stop_estimate(times, pin, out_edge) for out_edge in EDGES)
                rows.append((measure.Row(pin, side, edge, middle, slew, times, stop, []), condition))
    return rows


def measure_states(plan, folder):
    """Capacitance in pF of every row of state_rows, from one deck."""
    load = plan.loads[len(plan.loads) // 2]
    rows = state_rows(plan)
    session = [plan.capacitance_row(f"q{k}", row) for k, (row, _) in enumerate(rows)]
    values = decks.run(folder, plan.bench.render([load], session, "states"))
    found = []
    for k, (row, condition) in enumerate(rows):
        charge = values.get(f"q{k}_q")
        if charge is None:
            raise measure.MeasureError(f"{plan.view.name} {row.related} {row.in_edge} with "
                                       f"{_state(row.side)}: no charge measured")
        found.append({"cell": plan.view.name, "pin": row.related, "edge": row.in_edge, "side": row.side,
                      "sensitises": condition is not None, "when": arcs.when_of(row.side) or "1",
                      "capacitance_pf": plan.charge_capacitance(charge, row)})
    return found


def _state(side):
    return " ".join(f"{p}={v}" for p, v in side.items()) or "no other input"


def check_stored(plan, found):
    """Each sensitising state must give its stored charge point again."""
    stored = {}
    for point in plan.store.points.values():
        if point["kind"] == "capacitance":
            stored[(point["related"], point["edge"], point["when"])] = point["capacitance_pf"]
    for entry in found:
        if not entry["sensitises"]:
            continue
        when = entry["when"]
        key = (entry["pin"], entry["edge"], when)
        if key not in stored:
            raise measure.MeasureError(f"{plan.view.name} {entry['pin']} {entry['edge']} when {when}: "
                                       "no stored charge point")
        if abs(entry["capacitance_pf"] - stored[key]) > AGREEMENT * stored[key]:
            raise measure.MeasureError(f"{plan.view.name} {entry['pin']} {entry['edge']} when {when}: "
                                       f"{entry['capacitance_pf']:.6g} pF here, {stored[key]:.6g} pF stored")


def summary(found, written):
    """Per pin and edge: written value, sensitising and held ranges, and the mean over every state."""
    rows = []
    keys = sorted({(e["cell"], e["pin"], e["edge"]) for e in found})
    for cell, pin, edge in keys:
        entries = [e for e in found if (e["cell"], e["pin"], e["edge"]) == (cell, pin, edge)]
        live = [e["capacitance_pf"] for e in entries if e["sensitises"]]
        held = [e["capacitance_pf"] for e in entries if not e["sensitises"]]
        rows.append({"cell": cell, "pin": pin, "edge": edge, "written": written[(cell, pin, edge)],
                     "sensitising": live, "held": held,
                     "all": sum(live + held) / len(live + held)})
    return rows


def _key(cell, pin, edge, side):
    return cell, pin, edge, tuple(sorted(side.items()))


def held_stages(paths, found, libraries):
    """Stages of timed paths with a held fanout pin: OpenSTA's delay, ngspice's, and the table at the
    same input slew with each held pin's load replaced by its measured charge in its state."""
    measured = {_key(e["cell"], e["pin"], e["edge"], e["side"]): e["capacitance_pf"] for e in found}
    result = []
    for entry in paths:
        if entry["false"]:
            continue
        for stage_entry in entry["stages"]:
            held = [f for f in stage_entry["fanout"] if not f["switches"]]
            if not held:
                continue
            out_edge = stage_entry["edges"].split("->")[1]
            load = stage_entry["load"]
            pins = []
            for fanout in held:
                pin = fanout["pin"].split("/")[1]
                key = _key(fanout["cell"], pin, out_edge, fanout["side"])
                if key not in measured:
                    raise measure.MeasureError(f"{fanout['pin']} ({fanout['cell']}) {out_edge} with "
                                               f"{_state(fanout['side'])}: not measured")
                load += measured[key] * 1e-12 - fanout["capacitance"]
                pins.append((fanout["cell"], pin, fanout["side"]))
            cell = libraries[stage_entry["cell"]]
            related, output = stage_entry["arc"].split("->")
            when = stage_entry["when"] or None
            timing = cell.timing(output, related, when, None if when else stage_entry["sense"])
            delay, _ = cell.lookup(timing, out_edge, stage_entry["input_slew"] * 1e9, load * 1e12)
            result.append({"design": entry["design"], "launch": f"{entry['launch']} {entry['edge']}",
                           "held_pins": pins, "instance": stage_entry["instance"], "cell": stage_entry["cell"],
                           "arc": stage_entry["arc"], "edges": stage_entry["edges"],
                           "held": ", ".join(f"{p['pin']} ({p['state']})" for p in held),
                           "load": stage_entry["load"], "load_held": load, "sta": stage_entry["sta_delay"],
                           "spice": stage_entry["spice_delay"], "table_held": delay * 1e-9})
    return result


def held_pins(stages):
    """(cell, pin, side) of every held fanout pin of the stages, once each."""
    pins = {}
    for entry in stages:
        for cell, pin, side in entry["held_pins"]:
            pins[(cell, pin, tuple(sorted(side.items())))] = side
    return [(cell, pin, side) for (cell, pin, _), side in sorted(pins.items())]


def second_simulation(corner, cell, pin, side, found, liberty, folder):
    """The twin's delay into the held pin, against a capacitor of its held charge and one of its
    written value: the documents' bench check of a pin capacitance, in the held state."""
    view = plan_module.load_view(cell, None, "plain", corner.name)
    twins, probes = bench.read_records(view, plan_module.char_folder(corner, cell))
    header = kit.kit_header(kit.header_liberty(corner))
    states = {edge: side for edge in EDGES}
    values = {e["edge"]: e["capacitance_pf"] for e in found
              if (e["cell"], e["pin"], e["side"]) == (cell, pin, side)}
    held = bench.capacitance_check(view, liberty, twins, probes, corner, header, pin,
                                   os.path.join(folder, "held"), states=states, values=values)
    written = bench.capacitance_check(view, liberty, twins, probes, corner, header, pin,
                                      os.path.join(folder, "written"), states=states)
    return [{"cell": cell, "pin": pin, "state": _state(side), "edge": h["edge"], "held_pf": h["capacitance_pf"],
             "written_pf": w["capacitance_pf"], "pin_ns": h["delay_pin_ns"], "held_ns": h["delay_capacitor_ns"],
             "written_ns": w["delay_capacitor_ns"], "held_error": h["error"], "written_error": w["error"]}
            for h, w in zip(held, written)]


def render(corner, rows, stages, second, command, run_commit):
    lines = [f"# Input charge by side state at {corner}", "",
             f"Generated by `{command}` at commit {run_commit}. Each pin replays its driver waveform at the middle "
             "index slew with the middle index load on its outputs, and its charge up to the last slew threshold "
             "of its edge is divided by the voltage moved, as for the written capacitance. A held state is one "
             "in which no output depends on the pin.", "",
             "| cell | pin | edge | written (fF) | sensitising states (fF) | held states (fF) | all states, mean (fF) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        def span(values):
            return f"{min(values) * 1e3:.3f} to {max(values) * 1e3:.3f}" if values else "none"
        lines.append(f"| {row['cell'].split('__')[-1]} | {row['pin']} | {row['edge']} | {row['written'] * 1e3:.3f} "
                     f"| {span(row['sensitising'])} | {span(row['held'])} | {row['all'] * 1e3:.3f} |")
    if stages:
        lines += ["", "## Stages of the timed paths with a held fanout pin", "",
                  "The table delay at the stage's input slew, once with OpenSTA's load and once with each held "
                  "pin's written capacitance replaced by its charge in its state.", "",
                  "| design | launch | stage | arc | held pins | load (fF) | load, held charge (fF) "
                  "| OpenSTA (ps) | ngspice (ps) | table, held charge (ps) | error, held charge |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for s in stages:
            error = (s["table_held"] - s["spice"]) / s["spice"]
            lines.append(f"| {s['design']} | {s['launch']} | {s['instance']} {s['cell'].split('__')[-1]} "
                         f"| {s['arc']} {s['edges']} | {s['held']} | {s['load'] * 1e15:.2f} "
                         f"| {s['load_held'] * 1e15:.2f} | {s['sta'] * 1e12:.1f} | {s['spice'] * 1e12:.1f} "
                         f"| {s['table_held'] * 1e12:.1f} | {error * 100:+.1f}% |")
    if second:
        lines += ["", "## Second simulation of the held pins", "",
                  "The twin of each held pin drives the pin of one copy of its cell in the held state, a capacitor "
                  "of its held charge, and a capacitor of its written value, as the documents' bench checks a "
                  "pin capacitance. The errors are those of the capacitors' twin delays against the real pin's.", "",
                  "| cell | pin | state | edge | held charge (fF) | written (fF) | into the pin (ps) "
                  "| into the held charge (ps) | error | into the written value (ps) | error |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for s in second:
            lines.append(f"| {s['cell'].split('__')[-1]} | {s['pin']} | {s['state']} | {s['edge']} "
                         f"| {s['held_pf'] * 1e3:.3f} | {s['written_pf'] * 1e3:.3f} | {s['pin_ns'] * 1e3:.2f} "
                         f"| {s['held_ns'] * 1e3:.2f} | {s['held_error'] * 100:+.2f}% | {s['written_ns'] * 1e3:.2f} "
                         f"| {s['written_error'] * 100:+.2f}% |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.char.states", description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--paths", metavar="paths.json", help="uvoc path's results, for its stages with held pins")
    parser.add_argument("--output", metavar="FILE.md")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        entries = None
        if args.paths:
            with open(args.paths) as handle:
                entries = json.load(handle)["paths"]
        corner = kit.parse_corner(args.corner)
        grids = measure.load_grids(plan_module.GRIDS)
        libraries = read.read_corner(os.path.join("build", "lib", corner.name, "*.lib"), corner)
        found, written = [], {}
        for name in dict.fromkeys(kit.full_name(c) for c in args.cells):
            plan, _ = plan_module.stored_plan(corner, name, grids)
            cell_found = measure_states(plan, os.path.join(BUILD, corner.name, name))
            check_stored(plan, cell_found)
            found += cell_found
            if name not in libraries:
                raise measure.MeasureError(f"{name}: no written Liberty at {corner.name}")
            for pin in plan.view.logic.inputs:
                for edge in EDGES:
                    written[(name, pin, edge)] = libraries[name].capacitance(pin, edge)
        stages, second = [], []
        if entries is not None:
            stages = held_stages(entries, found, libraries)
            for cell, pin, side in held_pins(stages):
                folder = os.path.join(BUILD, corner.name, "second", f"{cell}_{pin}_{_state(side).replace(' ', '_')}")
                second += second_simulation(corner, cell, pin, side, found, libraries[cell], folder)
    except (OSError, ValueError, KeyError, TypeError, kit.KitError, measure.MeasureError, read.LibertyError,
            decks.SimulationError, bench.BenchError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 2
    command = "python -m uvoc.char.states " + " ".join(argv if argv is not None else sys.argv[1:])
    lines = render(corner.name, summary(found, written), stages, second, command, report.commit())
    report.publish(lines, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
