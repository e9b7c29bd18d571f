import argparse
import glob
import json
import os
import resource
import sys
import tempfile
import time

from . import bench as bench_module
from . import decks, kit, netlist
from . import path as path_module
from .char import grid as grid_module
from .char import measure, store, tables, twin, waveform
from .liberty import check, writer
from .logic import arcs as arcs_module
from .logic import ccc
from .logic import cell as cell_module

BUILD = "build"
GRIDS = os.path.join(os.path.dirname(__file__), "grids", f"{kit.LIBRARY}.json")


def read_cell_list(paths):
    names = []
    for path in paths:
        try:
            with open(path) as handle:
                found = [line.split("#")[0].strip() for line in handle]
        except OSError as error:
            raise kit.KitError(f"cannot read cell list: {error}") from None
        found = [kit.full_name(n) for n in found if n]
        if not found:
            raise kit.KitError(f"{path}: no cells")
        names += [n for n in found if n not in names]
    return names


def command_arcs(args):
    views = [cell_module.load(cell, args.netlist) for cell in args.cells]

    # each run gets its own deck folder, so two runs from one checkout do not share a deck
    os.makedirs(os.path.join(BUILD, "arcs"), exist_ok=True)
    folder = tempfile.mkdtemp(prefix="dc-", dir=os.path.join(BUILD, "arcs"))
    errors = cell_module.dc_truth_table(views, folder)
    failed = bool(errors)
    for view in views:
        cell_module.write_json(view, os.path.join(BUILD, "arcs"))
        if args.json:
            print(json.dumps(view.to_json(), indent=1))
            continue
        print(f"cell {view.name}")
        print(f"  inputs  {' '.join(view.logic.inputs)}")
        for output, function in view.functions.items():
            print(f"  {output} = {function}")
        for arc in view.arcs:
            print(f"  arc {arc.related} -> {arc.output} {arc.sense}")
            for condition in arc.conditions:
                print(f"    when {condition.when() or '1'} {condition.sense}")
        for finding in view.findings:
            print(f"  finding {finding.kind}: {finding.text}")
    for error in errors:
        print(f"dc: {error}", file=sys.stderr)
    if args.check:
        for view in views:
            if any(f.kind in ("function", "arc-set", "pins") for f in view.findings):
                failed = True
    return 1 if failed else 0


def corners_of(args):
    processes = [p.strip() for p in args.corners.split(",") if p.strip()]
    temps = [float(t) for t in args.temps.split(",") if t.strip()]
    result = []
    for process in processes:
        if process not in kit.PROCESSES:
            raise kit.KitError(f"unknown process '{process}'")
        vdd = args.vdd if args.vdd is not None else kit.DEFAULT_VDD[process]
        for temp in temps:
            result.append(kit.Corner(kit.corner_name(process, temp, vdd), process, temp, vdd))
    return result


def char_folder(corner, cell):
    return os.path.join(BUILD, "char", corner.name, cell)


def make_plan(cell, corner, grids, stage_mode, netlist_path):
    view = cell_module.load(cell, netlist_path)
    header = kit.kit_header(kit.header_liberty(corner))
    slews, loads = measure.grid_for(grids, view.name)
    return measure.CellPlan(view, corner, header, slews, loads, stage_mode, char_folder(corner, view.name))


def command_char(args):
    cells = read_cell_list(args.cells) if args.cells else [kit.full_name(c) for c in args.cell]
    if not cells:
        raise kit.KitError("give --cells FILE or --cell NAME")
    if args.plan:
        for corner in corners_of(args):
            for cell in cells:
                netlist_option = f" --netlist {args.netlist}" if args.netlist else ""
                print(f"uvoc char --cell {cell} --corners {corner.process} --temps {corner.temp:g} "
                      f"--vdd {corner.vdd:g} --stage {args.stage}{netlist_option} --no-write")
            print(f"uvoc write --corner {corner.name}")
        return 0
    grids = measure.load_grids(args.grids)
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    for corner in corners_of(args):
        started = time.time()
        cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        plans = [make_plan(cell, corner, grids, args.stage, args.netlist) for cell in cells]
        for plan in plans:
            os.makedirs(plan.folder, exist_ok=True)
            with open(os.path.join(plan.folder, "meta.json"), "w") as handle:
                json.dump({"netlist": os.path.abspath(args.netlist) if args.netlist else None,
                           "stage": args.stage}, handle)
            plan.store.load(strict=False)
            for note in plan.store.rejected:
                print(f"note: {note}: line rejected, its point is measured again", file=sys.stderr)
            if plan.store.rejected:
                plan.store.compact()

        jobs = [job for plan in plans for job in plan.prepare_waveforms()]
        workers.run(jobs)
        for plan in plans:
            plan.save_waveforms()

        missing = {}
        for plan in plans:
            plan.plan()
            missing[plan.view.name] = plan.missing_rows()
        total = sum(len(row.targets) * len(plan.loads) for plan in plans for row in missing[plan.view.name])
        progress = measure.Progress(f"char {corner.name}", total)
        jobs = []
        for plan in plans:
            jobs += plan.row_jobs(missing[plan.view.name], progress)
            jobs += plan.capacitance_jobs(progress)
        workers.run(jobs)
        for plan in plans:
            with open(os.path.join(plan.folder, "failures.json"), "w") as handle:
                json.dump(plan.failures, handle, indent=1)
            for f in plan.failures:
                print(f"failed row: {f['cell']} {f['related']}->{f['output']} when {f['when']} {f['edge']} "
                      f"slew {f['slew_ns']:g} ns: {f['reason']}", file=sys.stderr)
        planned = sum(len(row.targets) * len(p.loads) for p in plans for row in p.rows)
        cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
        stats = {"corner": corner.name, "cells": [p.view.name for p in plans], "points_planned": planned,
                 "points_measured": total, "ngspice_cpu_s": round(cpu, 1),
                 "cpu_s_per_point": round(cpu / total, 4) if total else None,
                 "wall_s": round(time.time() - started, 1), "workers": workers.count}
        with open(os.path.join(BUILD, "char", corner.name, "stats.json"), "w") as handle:
            json.dump(stats, handle, indent=1)
        print(f"char {corner.name}: {planned} points planned, {total} measured in this run, "
              f"{cpu:.0f} s of ngspice CPU" + (f", {cpu / total:.3f} s a point" if total else ""))
        if not args.no_write:
            code = write_corner(corner, [p.view.name for p in plans], grids)
            if code:
                return code
    return 0


def stored_plan(corner, cell, grids):
    """The plan of a characterised cell with its stored points, and the arcs left out by failed rows."""
    folder = char_folder(corner, cell)
    try:
        with open(os.path.join(folder, "meta.json")) as handle:
            meta = json.load(handle)
    except OSError:
        raise measure.MeasureError(f"{cell}: not characterised at {corner.name}") from None
    plan = make_plan(cell, corner, grids, meta["stage"], meta["netlist"])
    if not plan.load_waveforms():
        raise measure.MeasureError(f"{cell}: driver waveforms are missing or stale; run uvoc char again")
    plan.plan()
    plan.store.load(strict=True)
    try:
        with open(os.path.join(folder, "failures.json")) as handle:
            failures = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"{cell}: cannot read the failed rows: {error}") from None
    return plan, {(f["output"], f["related"]) for f in failures}


def write_corner(corner, cells, grids):
    contexts = []
    supplies = {}
    omitted_all = []
    for cell in cells:
        plan, omitted = stored_plan(corner, cell, grids)
        timings = tables.assemble(plan, plan.store.points, omitted)
        capacitance = tables.capacitances(plan, plan.capacitance_rows()[0], plan.store.points)
        width, height = kit.lef_size(plan.view.name)
        context = writer.cell_context(plan, timings, capacitance, width * height)
        library = writer.library_context(f"{plan.view.name}__{corner.name}", corner, plan.header,
                                         plan.view.supplies)
        os.makedirs(os.path.join(BUILD, "lib", corner.name), exist_ok=True)
        with open(os.path.join(BUILD, "lib", corner.name, f"{plan.view.name}.lib"), "w") as handle:
            handle.write(writer.render(library, [context]))
        contexts.append(context)
        supplies.update(plan.view.supplies)
        omitted_all += [f"{cell}/{corner.name}/{related}-{output}" for output, related in sorted(omitted)]
    if contexts:
        library = writer.library_context(f"uvoc_{kit.LIBRARY}__{corner.name}", corner,
                                         kit.kit_header(kit.header_liberty(corner)), supplies)
        with open(os.path.join(BUILD, "lib", f"{corner.name}.lib"), "w") as handle:
            handle.write(writer.render(library, contexts))
    with open(os.path.join(BUILD, "lib", corner.name, "omitted.txt"), "w") as handle:
        handle.writelines(f"{item}\n" for item in omitted_all)
    for item in omitted_all:
        print(f"omitted from the library: {item}")
    print(f"write {corner.name}: {len(contexts)} cells")
    return 0


def command_grid(args):
    cells = read_cell_list(args.cells)
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    try:
        with open(args.grids) as handle:
            grids = json.load(handle)
    except (OSError, json.JSONDecodeError):
        grids = {"cells": {}}
    command = " ".join(["uvoc", "grid"] + (sys.argv[2:] if len(sys.argv) > 2 else []))
    restarted = set()
    for corner in corners_of(args):
        header = kit.kit_header(kit.header_liberty(corner))
        for cell in cells:
            view = cell_module.load(cell)
            kit_group = kit.kit_cell(kit.header_liberty(corner), view.name)
            slews, loads = kit.kit_grid(kit_group)
            if view.name in grids["cells"] and not (args.restart and view.name not in restarted):
                slews = grids["cells"][view.name]["slew"]
                loads = grids["cells"][view.name]["load"]
            folder = os.path.join(BUILD, "grid", corner.name, view.name)
            slews, loads, history = grid_module.refine(view, corner, header, slews, loads, folder, workers,
                                                       grid_module.log_stderr)
            if (args.restart and view.name not in restarted) or view.name not in grids["cells"]:
                grids["cells"][view.name] = {"slew": [], "load": [], "history": {}}
                restarted.add(view.name)
            entry = grids["cells"][view.name]
            entry["command"] = command
            entry["slew"] = sorted(set(entry["slew"]) | set(slews))
            entry["load"] = sorted(set(entry["load"]) | set(loads))
            entry.setdefault("history", {})[corner.name] = history
    output = {"generator": "generated by uvoc grid, each cell by the command in its entry; do not edit",
              "cells": dict(sorted(grids["cells"].items()))}
    with open(args.grids, "w") as handle:
        json.dump(output, handle, indent=1)
        handle.write("\n")
    print(f"grid: wrote {args.grids}")
    return 0


def command_write(args):
    corner = kit.parse_corner(args.corner, args.vdd)
    grids = measure.load_grids(args.grids)
    if args.cells:
        cells = read_cell_list(args.cells)
    else:
        base = os.path.join(BUILD, "char", corner.name)
        names = os.listdir(base) if os.path.isdir(base) else []
        cells = sorted(n for n in names if os.path.isdir(os.path.join(base, n)))
        if not cells:
            raise measure.MeasureError(f"nothing characterised at {corner.name}")
    return write_corner(corner, cells, grids)


def command_check(args):
    corner = kit.parse_corner(args.corner, args.vdd)
    grids = measure.load_grids(args.grids)
    folder = args.lib or os.path.join(BUILD, "lib", corner.name)
    files = sorted(glob.glob(os.path.join(folder, "*.lib")))
    if not files:
        raise check.CheckError(f"no Liberty under {folder}")
    findings = []
    for path in files:
        cell = os.path.basename(path)[:-4]
        plan, omitted = stored_plan(corner, cell, grids)
        found = check.check_cell(plan, omitted, path, grids)
        print(f"check {cell}: {len(found)} findings")
        findings += found
    for finding in findings:
        print(f"  {finding}")
    print(f"check {corner.name}: {len(files)} cells, {len(findings)} findings")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvoc", description="sky130 standard-cell characterisation")
    commands = parser.add_subparsers(dest="command", required=True)

    arcs = commands.add_parser("arcs", help="derive logic and arcs from the transistor netlist")
    arcs.add_argument("cells", nargs="+", metavar="CELL")
    arcs.add_argument("--check", action="store_true", help="exit non-zero on a function or arc-set difference")
    arcs.add_argument("--json", action="store_true")
    arcs.add_argument("--netlist", metavar="FILE")
    arcs.set_defaults(handler=command_arcs)

    char = commands.add_parser("char", help="measure every arc and write Liberty")
    char.add_argument("--cells", action="append", metavar="FILE", help="a cell list; may be given more than once")
    char.add_argument("--cell", action="append", default=[], metavar="NAME")
    char.add_argument("--corners", default="tt", metavar="P,...")
    char.add_argument("--temps", default="25", metavar="T,...")
    char.add_argument("--vdd", type=float)
    char.add_argument("--stage", choices=measure.STAGES, default="twin")
    char.add_argument("--netlist", metavar="FILE")
    char.add_argument("--grids", default=GRIDS, metavar="FILE")
    char.add_argument("--jobs", type=int, default=0)
    char.add_argument("--plan", action="store_true", help="print one command per job and stop")
    char.add_argument("--no-write", action="store_true")
    char.set_defaults(handler=command_char)

    grid = commands.add_parser("grid", help="refine the index grids by measuring interval centres")
    grid.add_argument("--cells", action="append", required=True, metavar="FILE")
    grid.add_argument("--corners", default="tt", metavar="P,...")
    grid.add_argument("--temps", default="25", metavar="T,...")
    grid.add_argument("--vdd", type=float)
    grid.add_argument("--grids", default=GRIDS, metavar="FILE")
    grid.add_argument("--jobs", type=int, default=0)
    grid.add_argument("--restart", action="store_true", help="start again from the kit's index")
    grid.set_defaults(handler=command_grid)

    write = commands.add_parser("write", help="write Liberty from stored points")
    write.add_argument("--corner", required=True)
    write.add_argument("--vdd", type=float)
    write.add_argument("--cells", action="append", metavar="FILE")
    write.add_argument("--grids", default=GRIDS, metavar="FILE")
    write.set_defaults(handler=command_write)

    checker = commands.add_parser("check", help="written tables against the stored points, senses against the arcs")
    checker.add_argument("--corner", required=True)
    checker.add_argument("--vdd", type=float)
    checker.add_argument("--lib", metavar="FOLDER", help="split Liberty files (default build/lib/CORNER)")
    checker.add_argument("--grids", default=GRIDS, metavar="FILE")
    checker.set_defaults(handler=command_check)

    commands.add_parser("path", help="time a path with OpenSTA and ngspice (uvoc path --help)")

    commands.add_parser("bench", help="documents' bench against table lookup (uvoc bench --help)")

    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["path"]:
        return path_module.main(argv[1:])
    if argv[:1] == ["bench"]:
        return bench_module.main(argv[1:])
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, netlist.NetlistError, ccc.LogicError, arcs_module.ExpressionError,
            decks.SimulationError, measure.MeasureError, store.StoreError, tables.TableError,
            twin.SearchError, waveform.WaveformError, check.CheckError) as error:
        print(f"uvoc {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
