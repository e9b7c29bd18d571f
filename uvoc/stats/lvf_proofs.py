import argparse
import json
import math
import os
import re
import sys
import threading
import time

import numpy

from .. import kit, report
from ..char import measure
from ..char import plan as plan_module
from ..liberty import read
from ..logic import cell as cell_module
from ..ring import sta as ring_sta
from ..sta import runner
from . import derates, lvf

TOLERANCE = 0.30
QUANTILE = derates.SIGMAS
EDGES = ("rise", "fall")
PARTS = ("delay", "transition")
# the proof bounds the delay sigma; the slew sigma is measured beside it and printed, but not bounded
BOUNDED = ("delay",)
BUILD = os.path.join("build", "lvf")
SECOND_DECK = "second_deck"
# a stream apart from the tables' samples, so that a fresh run never repeats one of their draws
STREAM = 3
INPUT = "s_in"
STAGE = "x0"


class ProofError(Exception):
    pass


def agreement(table, measured, tolerance=TOLERANCE):
    """(relative error, passed) of a sigma from the tables against one measured afresh."""
    if not (math.isfinite(measured) and measured > 0):
        raise ProofError(f"measured sigma {measured!r} is not a positive number")
    if not (math.isfinite(table) and table >= 0):
        raise ProofError(f"sigma {table!r} of the tables is not a number of zero or more")
    error = (table - measured) / measured
    return error, abs(error) <= tolerance


def between(indices):
    """The grid index halfway through the first and through the last interval of a sigma axis."""
    first, middle, last = indices
    inside = [(first + middle) // 2, (middle + last) // 2]
    for low, value, high in ((first, inside[0], middle), (middle, inside[1], last)):
        if not low < value < high:
            raise ProofError(f"the grid has no value between its indices {low} and {high}")
    return inside


def proof_condition(view, liberty):
    """(arc, condition index) of the cell's slowest condition, by the centre entries of its delay tables;
    the first in the order of the arcs where two are equal."""
    best = None
    for arc in view.arcs:
        for index, condition in enumerate(arc.conditions):
            timing = liberty.arc_timing(arc, condition)
            value = liberty.centre(timing, "rise") + liberty.centre(timing, "fall")
            if best is None or value > best[0]:
                best = (value, arc, index)
    if best is None:
        raise ProofError(f"{view.name} has no arc")
    return best[1], best[2]


def group_when(arc, index):
    """The when of the written group that carries the condition's own sigma ('' for a default group)."""
    return arc.conditions[index].when() if len(arc.conditions) > 1 else ""


def record(corner, cell, name, content):
    """build/lvf/CORNER/CELL/NAME.json: one proof's figures of one cell, with the commit they were made at."""
    folder = os.path.join(BUILD, corner.name, cell)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.json")
    with open(path + ".tmp", "w") as handle:
        json.dump(dict(content, corner=corner.name, cell=cell, commit=report.commit()), handle, indent=1)
    os.replace(path + ".tmp", path)
    return path


def read_record(corner, cell, name):
    path = os.path.join(BUILD, corner.name, cell, f"{name}.json")
    try:
        with open(path) as handle:
            found = json.load(handle)
        rows, misses = found["rows"], found["misses"]
        if not isinstance(rows, list) or not rows or not isinstance(misses, int):
            raise ValueError("no rows or no count of misses")
    except FileNotFoundError:
        raise ProofError(f"{path}: the proof has not been run") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProofError(f"{path}: cannot read the proof's figures ({error})") from None
    if found.get("corner") != corner.name or found.get("cell") != cell:
        raise ProofError(f"{path}: figures of {found.get('cell')} at {found.get('corner')}")
    return found


def read_second_deck(corner):
    """The figures of tests/test_lvf_second_deck.py at a corner, which hold one cell's group."""
    path = os.path.join(BUILD, corner.name, f"{SECOND_DECK}.json")
    try:
        with open(path) as handle:
            found = json.load(handle)
        if found["corner"] != corner.name or len(found["rows"]) != 2 or not isinstance(found["misses"], int):
            raise ValueError("not the figures of this corner's two edges")
        for row in found["rows"]:
            float(row["deck_sigma_ns"]), float(row["lvf_sigma_ns"]), float(row["error"])
            if not isinstance(row["passed"], bool):
                raise ValueError(f"the {row['out_edge']} output has no result")
        if found["misses"] != sum(not row["passed"] for row in found["rows"]):
            raise ValueError(f"{found['misses']} misses recorded, the rows give another count")
        str(found["cell"]), str(found["related"]), str(found["output"]), float(found["slew_ns"])
    except FileNotFoundError:
        raise ProofError(f"{path}: the separately written deck has not been run") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProofError(f"{path}: cannot read its figures ({error})") from None
    return found


def shipped(corner, cells):
    """The cells of the corner's library: those of shipped.txt where the release wrote one, else all."""
    path = os.path.join(plan_module.lib_folder(corner), "shipped.txt")
    if not os.path.exists(path):
        return set(cells)
    with open(path) as handle:
        return {kit.full_name(line.split("#")[0].strip()) for line in handle if line.split("#")[0].strip()}


# OpenSTA at one input slew and load

def write_point_netlist(path, cell, related, side, outputs):
    ports = [INPUT] + [f"o_{output}" for output in outputs]
    pins = [f".{related}({INPUT})"] + [f".{pin}(1'b{value})" for pin, value in sorted(side.items())]
    pins += [f".{output}(o_{output})" for output in outputs]
    lines = [f"module point ({', '.join(ports)});", f"  input {INPUT};",
             f"  output {', '.join(ports[1:])};", f"  {cell} {STAGE} ({', '.join(pins)});", "endmodule"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


_POINT = re.compile(r"^point (rise|fall) (max|min) (rise|fall) (\S+) (\S+)$")
_WHEN = re.compile(rf"^when_{STAGE} (\S+)$")


def read_point_report(text, kinds):
    """({(input edge, kind): (output edge, arrival ns, slew ns)}, when) from point.tcl's lines; every line
    must be understood, and each input edge and kind must give one output point."""
    found, whens = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        when, point = _WHEN.match(line), _POINT.match(line)
        if when:
            whens.append(when.group(1))
            continue
        if not point:
            raise ProofError(f"OpenSTA report line {number} is garbled: '{line}'")
        from_edge, kind, edge, arrival, slew = point.groups()
        if kind not in kinds:
            raise ProofError(f"OpenSTA report line {number}: a {kind} path in a run that asks for {' and '.join(kinds)}")
        try:
            values = float(arrival) * 1e9, float(slew) * 1e9
        except ValueError:
            raise ProofError(f"OpenSTA report line {number}: '{arrival}' or '{slew}' is not a number") from None
        # a delay can be negative at a slow input and a light load, a slew cannot
        if not (math.isfinite(values[0]) and math.isfinite(values[1]) and values[1] > 0):
            raise ProofError(f"OpenSTA report line {number}: the arrival must be a time and the slew a positive one")
        if (from_edge, kind) in found:
            raise ProofError(f"OpenSTA report gives the {from_edge} input's {kind} path twice")
        found[(from_edge, kind)] = (edge,) + values
    if len(whens) != 1:
        raise ProofError(f"OpenSTA report names {len(whens)} enabled timing groups of the stage, not one")
    missing = [f"{edge} {kind}" for edge in EDGES for kind in kinds if (edge, kind) not in found]
    if missing:
        raise ProofError(f"OpenSTA report has no path from the {missing[0]} input edge")
    return found, whens[0]


def sigma_of(late, mean, early, label, quantile=QUANTILE):
    """(late sigma, early sigma) of OpenSTA's bounds about the plain run's mean."""
    if not late >= mean >= early:
        raise ProofError(f"{label}: late {late:.6g}, mean {mean:.6g} and early {early:.6g} ns are out of order")
    return (late - mean) / quantile, (mean - early) / quantile


def run_sta(settings, folder, label):
    try:
        return runner.run("point.tcl", settings, folder, label)
    except runner.StaError as error:
        raise ProofError(str(error)) from None


def sta_sigmas(liberty_path, view, arc, index, slew, load, folder, run=run_sta):
    """OpenSTA's sigma of the group of one condition at one input slew (ns) and load (pF), on one stage
    whose input port has that transition and whose outputs carry that load:
    {out_edge: {"delay": (late, early), "transition": (late, early), "mean": (delay, slew)}} in ns."""
    side = dict(arc.conditions[index].side)
    expected = group_when(arc, index) or "1"
    os.makedirs(folder, exist_ok=True)
    verilog = os.path.join(folder, "point.v")
    write_point_netlist(verilog, view.name, arc.related, side, view.logic.outputs)
    settings = {"UVOC_STA_LIBERTY": os.path.abspath(liberty_path), "UVOC_STA_VERILOG": os.path.abspath(verilog),
                "UVOC_STA_TOP": "point", "UVOC_STA_INPUT": INPUT, "UVOC_STA_OUTPUT": f"o_{arc.output}",
                "UVOC_STA_LOADED": " ".join(f"o_{output}" for output in view.logic.outputs),
                "UVOC_STA_SLEW": f"{slew:.9g}", "UVOC_STA_LOAD": f"{load:.9g}", "UVOC_STA_STAGES": STAGE,
                "UVOC_STA_PIN_RELATED": arc.related, "UVOC_STA_PIN_OUTPUT": arc.output}

    # the POCV run is a process of its own: the mean comes from the plain run
    plain, plain_when = read_point_report(run(dict(settings, UVOC_STA_POCV_QUANTILE=""), folder, "sta_plain"),
                                          ("max",))
    pocv, pocv_when = read_point_report(run(dict(settings, UVOC_STA_POCV_QUANTILE=f"{QUANTILE:g}"), folder,
                                            "sta_pocv"), ("max", "min"))
    for when in (plain_when, pocv_when):
        if not ring_sta.same_when(when, expected):
            raise ProofError(f"{view.name}: OpenSTA times the group when {when}, the side pins hold {expected}")
    found = {}
    for from_edge in EDGES:
        out_edge, delay, transition = plain[(from_edge, "max")]
        late, early = pocv[(from_edge, "max")], pocv[(from_edge, "min")]
        if late[0] != out_edge or early[0] != out_edge:
            raise ProofError(f"{view.name}: the {from_edge} input gives a {out_edge} output in the plain run and "
                             f"{late[0]} and {early[0]} in the POCV run")
        if out_edge in found:
            raise ProofError(f"{view.name}: both input edges give a {out_edge} output")
        label = f"{view.name} {arc.related}->{arc.output} {out_edge} at {slew:g} ns and {load:g} pF"
        found[out_edge] = {"delay": sigma_of(late[1], delay, early[1], f"{label}, delay"),
                           "transition": sigma_of(late[2], transition, early[2], f"{label}, slew"),
                           "mean": (delay, transition)}
    return found


# fresh samples at the points between the indices

def fresh_samples(plan, omitted, arc, index, pairs, seed, samples, jobs, folder):
    """{(out_edge, slew index, load index): {"delay": (mean, sigma), "transition": (mean, sigma)}} of a fresh
    run of the condition at the given points, with its effort."""
    cell = lvf.CellSamples(plan, omitted, pairs=pairs, conditions={(arc.output, arc.related, index)},
                           store_path=os.path.join(folder, "samples.csv"), stream=STREAM, kind="lvf point")
    table = lvf.read_settings(plan.folder)
    if table is not None:
        drawn = {lvf.sample_seed(table[1], sample, cell.cell) for sample in range(table[0])}
        shared = sorted(drawn & {cell.seed(seed, sample) for sample in range(samples)})
        if shared:
            raise ProofError(f"{cell.cell}: deck seed {shared[0]} of the fresh run also drew a sample of the tables")
    cell.store.load(strict=False)
    if cell.store.rejected:
        cell.store.compact()
    lock = threading.Lock()
    clock = measure.Clock()
    measured = []

    def job(sample):
        def work(worker):
            deck_seed = cell.seed(seed, sample)
            if not cell.stored(deck_seed, sample):
                lines = cell.measure(deck_seed, sample, os.path.join(folder, f"w{worker}"))
                with lock:
                    cell.store.append(lines)
                    measured.append(sample)
        return work

    measure.Workers(jobs).run([job(sample) for sample in range(samples)])
    effort = dict(clock.lap(), measured=len(measured))
    found = {}
    for (output, related, condition, out_edge), by_point in cell.values(seed, samples).items():
        for (i, j), values in by_point.items():
            data = numpy.asarray(values, dtype=float)
            found[(out_edge, i, j)] = {part: (float(data[:, k].mean()), float(data[:, k].std(ddof=1)))
                                       for k, part in enumerate(PARTS)}
    return found, effort


def points_proof(corner, name, seed, samples, jobs, grids):
    plan, omitted = plan_module.stored_plan(corner, name, grids)
    if lvf.read_settings(plan.folder) is None:
        raise ProofError(f"{name}: no LVF run at {corner.name}")
    liberty_path = os.path.join(plan_module.lib_folder(corner), f"{name}.lib")
    try:
        liberty = read.Library.read(liberty_path).cell(name)
    except read.LibertyError as error:
        raise ProofError(str(error)) from None
    view = plan.view
    arc, index = proof_condition(view, liberty)
    try:
        timing = liberty.arc_timing(arc, arc.conditions[index])
    except read.LibertyError as error:
        raise ProofError(str(error)) from None
    missing = [name for name in ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall") if not timing.get_groups(name)]
    if missing:
        raise ProofError(f"{liberty_path}: {name} {arc.related}->{arc.output} has no {missing[0]} table")
    slews = between(lvf.sigma_indices(len(plan.slews)))
    loads = between(lvf.sigma_indices(len(plan.loads)))
    pairs = list(zip(slews, loads))
    folder = os.path.join(BUILD, corner.name, name)
    fresh, effort = fresh_samples(plan, omitted, arc, index, pairs, seed, samples, jobs, os.path.join(folder, "fresh"))
    rows = []
    for place, (i, j) in zip(("first interval", "last interval"), pairs):
        found = sta_sigmas(liberty_path, view, arc, index, plan.slews[i], plan.loads[j],
                           os.path.join(folder, f"sta_{i}_{j}"))
        for out_edge in EDGES:
            if (out_edge, i, j) not in fresh:
                raise ProofError(f"{name}: the fresh run has no {out_edge} output at slew index {i} and load index {j}")
            for part in PARTS:
                mean, sigma = fresh[(out_edge, i, j)][part]
                late, early = found[out_edge][part]
                errors = [agreement(value, sigma) for value in (late, early)]
                rows.append({"cell": name, "related": arc.related, "output": arc.output,
                             "when": group_when(arc, index), "place": place, "slew_index": i, "load_index": j,
                             "slew_ns": plan.slews[i], "load_pf": plan.loads[j], "out_edge": out_edge, "part": part,
                             "sta_mean_ns": found[out_edge]["mean"][PARTS.index(part)], "fresh_mean_ns": mean,
                             "sta_sigma_ns": late, "sta_early_sigma_ns": early, "fresh_sigma_ns": sigma,
                             "error": errors[0][0], "early_error": errors[1][0], "bounded": part in BOUNDED,
                             "passed": errors[0][1] and errors[1][1]})
    return rows, effort


# the documents' bench point against pocv.csv

def bench_points(corner, run, lib_pattern=None):
    pocv_path = os.path.join(run, "pocv.csv")
    header = derates.read_header(pocv_path)
    if header["corner"] != corner.name:
        raise ProofError(f"{pocv_path} is a run at {header['corner']}, not {corner.name}")
    pocv = {(row["cell"], row["related"], row["output"], row["when"], row["in_edge"]): row
            for row in derates.read_pocv(pocv_path)}
    bench_path = os.path.join("build", "bench", corner.name, "bench.json")
    try:
        with open(bench_path) as handle:
            entries = json.load(handle)["arcs"]
        points = {}
        for entry in entries:
            key = (entry["cell"], entry["related"], entry["output"], entry["when"], entry["in_edge"])
            slew, load = float(entry["input_slew_ns"]), float(entry["load_pf"])
            if key in points or not (slew > 0 and load > 0):
                raise ValueError(f"{key}: given twice, or a slew or load that is not positive")
            if entry["cell"] in {cell for cell, *_ in pocv}:
                points[key] = (entry["out_edge"], slew, load)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProofError(f"cannot read the bench points of {bench_path}: {error}") from None
    if not points:
        raise ProofError(f"{bench_path} has no bench of the cells of {pocv_path}")
    try:
        cells = read.read_corner(lib_pattern or os.path.join(plan_module.lib_folder(corner), "*.lib"), corner)
    except read.LibertyError as error:
        raise ProofError(str(error)) from None
    rows = []
    for key, (out_edge, slew, load) in sorted(points.items()):
        if key not in pocv:
            cell, related, output, when, in_edge = key
            raise ProofError(f"{cell.split('__')[-1]} {related}->{output} when {when or '1'} {in_edge}: "
                             f"{pocv_path} has no row of this bench arc and edge")
        row = pocv[key]
        label = proof_label(row)
        if out_edge != row["out_edge"]:
            raise ProofError(f"{label}: the bench gives a {out_edge} output")
        if row["cell"] not in cells:
            raise ProofError(f"{label}: no written Liberty of the cell")
        liberty = cells[row["cell"]]
        view = cell_module.load(row["cell"], corner=corner.name)
        try:
            arc = view.arc(row["output"], row["related"])
        except KeyError:
            raise ProofError(f"{label}: the netlist has no such arc") from None
        conditions = [c for c in arc.conditions if c.when() == row["when"]]
        if len(conditions) != 1:
            raise ProofError(f"{label}: the netlist gives no condition '{row['when']}'")
        try:
            timing = liberty.arc_timing(arc, conditions[0])
            table = liberty.table(timing, f"ocv_sigma_cell_{out_edge}")
        except read.LibertyError as error:
            raise ProofError(f"{label}: {error}") from None
        sigma = read.bilinear(*table, slew, load)
        error, passed = agreement(sigma, row["sigma_ns"])
        rows.append({"cell": row["cell"], "related": row["related"], "output": row["output"], "when": row["when"],
                     "in_edge": row["in_edge"], "out_edge": out_edge, "slew_ns": slew, "load_pf": load,
                     "inside": table[0][0] <= slew <= table[0][-1] and table[1][0] <= load <= table[1][-1],
                     "lvf_sigma_ns": sigma, "pocv_sigma_ns": row["sigma_ns"], "pocv_mean_ns": row["mean_ns"],
                     "error": error, "passed": passed})
    return rows, header


def proof_label(row):
    return (f"{row['cell'].split('__')[-1]} {row['related']}->{row['output']} when {row['when'] or '1'} "
            f"{row['in_edge']}/{row['out_edge']}")


# command

def lvf_cells(corner):
    """The characterised cells of a corner that have an LVF run."""
    return [name for name in plan_module.characterised(corner)
            if lvf.read_settings(plan_module.char_folder(corner, name)) is not None]


def print_points(rows):
    print("| cell | group | place | slew (ns) | load (pF) | output | table | OpenSTA sigma (ps) | fresh sigma (ps) "
          "| error | result |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell'].split('__')[-1]} | {row['related']}->{row['output']} when {row['when'] or '1'} "
              f"| {row['place']} | {row['slew_ns']:g} | {row['load_pf']:g} | {row['out_edge']} | {row['part']} "
              f"| {1000 * row['sta_sigma_ns']:.3f} | {1000 * row['fresh_sigma_ns']:.3f} | {100 * row['error']:+.1f}% "
              f"| {result(row)} |")


def result(row):
    if row.get("bounded", True):
        return "pass" if row["passed"] else "miss"
    return "not bounded, within 30%" if row["passed"] else "not bounded, over 30%"


def print_bench(rows):
    print("| arc and edge | slew (ns) | load (pF) | LVF sigma (ps) | pocv.csv sigma (ps) | error | result |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {proof_label(row)} | {row['slew_ns']:.4g} | {row['load_pf']:.4g} | {1000 * row['lvf_sigma_ns']:.3f} "
              f"| {1000 * row['pocv_sigma_ns']:.3f} | {100 * row['error']:+.1f}% "
              f"| {'pass' if row['passed'] else 'miss'} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.stats.lvf_proofs",
                                     description="The LVF sigma tables between their indices and at the documents' "
                                                 "bench point, against fresh Monte Carlo")
    commands = parser.add_subparsers(dest="proof", required=True)
    points = commands.add_parser("points", help="OpenSTA's sigma between the indices against a fresh run there")
    points.add_argument("--seed", type=int, required=True)
    points.add_argument("--samples", type=int, default=100)
    points.add_argument("--corner", default="tt_025C_1v80")
    points.add_argument("--cells", action="append", metavar="FILE", help="default: the cells with an LVF run")
    points.add_argument("--jobs", type=int, default=0)
    bench = commands.add_parser("bench", help="the sigma tables at the bench point against pocv.csv")
    bench.add_argument("--mc", required=True, metavar="RUN", help="a uvoc mc run folder with pocv.csv")
    bench.add_argument("--corner", default="tt_025C_1v80")
    bench.add_argument("--lib", help="Liberty glob (default build/lib/CORNER/*.lib)")
    args = parser.parse_args(argv)
    line = "python -m uvoc.stats.lvf_proofs " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.time()
    try:
        corner = kit.parse_corner(args.corner)
        if args.proof == "points":
            if args.samples < 2:
                raise ProofError(f"--samples {args.samples}: a sigma needs two samples or more")
            cells = plan_module.read_cell_list(args.cells) if args.cells else lvf_cells(corner)
            grids = measure.load_grids(plan_module.GRIDS)
            rows, efforts = [], {}
            for name in cells:
                found, efforts[name] = points_proof(corner, name, args.seed, args.samples,
                                                    args.jobs or os.cpu_count() or 1, grids)
                rows += found
            print_points(rows)
            content = {"proof": "points", "command": line, "samples": args.samples, "seed": args.seed,
                       "effort": efforts, "rows": rows}
        else:
            rows, header = bench_points(corner, args.mc, args.lib)
            print_bench(rows)
            content = {"proof": "bench", "command": line, "run": args.mc, "samples": header["samples"],
                       "seed": header["seed"], "rows": rows}
    except (ProofError, lvf.LvfError, derates.StatsError, measure.MeasureError, kit.KitError,
            read.LibertyError) as error:
        print(f"lvf proofs: {error}", file=sys.stderr)
        return 2
    misses = sum(not row["passed"] for row in rows if row.get("bounded", True))
    wall = round(time.time() - started, 1)
    for cell in sorted({row["cell"] for row in rows}):
        own = [row for row in rows if row["cell"] == cell]
        record(corner, cell, "points" if args.proof == "points" else "bench_point",
               dict(content, rows=own, misses=sum(not row["passed"] for row in own if row.get("bounded", True)),
                    wall_s=wall, effort=content.get("effort", {}).get(cell)))
    print(f"lvf proofs, {args.proof}: {sum(row.get('bounded', True) for row in rows)} sigmas bounded, {misses} miss"
          f"{'es' if misses != 1 else ''}, {time.time() - started:.0f} s, figures in {os.path.join(BUILD, corner.name)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
