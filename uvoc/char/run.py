import json
import os
import resource
import sys
import time

from .. import kit
from . import grid as grid_module
from . import measure
from .plan import (corner_folder, corner_grid, corners, flavour_folder, grids_or_none, load_view, make_plan,
                   merge_grids, read_cell_list)
from .write import write_corner


def char(args):
    cells = read_cell_list(args.cells) if args.cells else [kit.full_name(c) for c in args.cell]
    if not cells:
        raise kit.KitError("give --cells FILE or --cell NAME")
    kit.adopt(cells)
    grids = measure.load_grids(args.grids)
    if args.plan:
        return print_plan(args, cells, grids)
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    for corner in corners(args.corners, args.temps, args.vdd):
        started = time.time()
        cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
        plans = [make_plan(cell, corner, grids, args.stage, args.netlist, args.flavour) for cell in cells]
        for plan in plans:
            os.makedirs(plan.folder, exist_ok=True)
            meta = {"netlist": os.path.abspath(args.netlist) if args.netlist else None, "stage": args.stage}
            if args.flavour != "plain":
                meta["flavour"] = args.flavour
            with open(os.path.join(plan.folder, "meta.json"), "w") as handle:
                json.dump(meta, handle)
            plan.store.load(strict=False)
            for note in plan.store.rejected:
                print(f"note: {note}: line rejected, its point is measured again", file=sys.stderr)
            if plan.store.rejected:
                plan.store.compact()

        clock = measure.Clock()
        jobs = [job for plan in plans for job in plan.prepare_waveforms()]
        workers.run(jobs)
        for plan in plans:
            plan.save_waveforms()
        phases = {"waveforms": clock.lap()}

        missing = {}
        for plan in plans:
            plan.plan()
            missing[plan.view.name] = plan.missing_rows()
        total = sum(len(row.targets) * len(plan.loads) for plan in plans for row in missing[plan.view.name])
        progress = measure.Progress(f"char {corner.name}", total)
        # rows and charges run apart so that each has its own CPU
        workers.run([job for plan in plans for job in plan.row_jobs(missing[plan.view.name], progress)])
        phases["rows"] = clock.lap()
        workers.run([job for plan in plans for job in plan.capacitance_jobs(progress)])
        phases["capacitance"] = clock.lap()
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
                 "wall_s": round(time.time() - started, 1), "workers": workers.count,
                 "phases": phases}
        base = corner_folder(corner, args.flavour)
        with open(os.path.join(base, "stats.json"), "w") as handle:
            json.dump(stats, handle, indent=1)
        # every run of a corner, so a run resumed or split by --plan adds up
        with open(os.path.join(base, "runs.jsonl"), "a") as handle:
            handle.write(json.dumps(stats) + "\n")
        print(f"char {corner.name}: {planned} points planned, {total} measured in this run, "
              f"{cpu:.0f} s of ngspice CPU" + (f", {cpu / total:.3f} s a point" if total else ""))
        if not args.no_write:
            code = write_corner(corner, [p.view.name for p in plans], grids, args.flavour)
            if code:
                return code
    return 0


def print_plan(args, cells, grids):
    """One command per cell and corner, and one write per corner; a cell without a grid entry stops it."""
    chosen = corners(args.corners, args.temps, args.vdd)
    for corner in chosen:
        for cell in cells:
            corner_grid(grids, cell, corner)
    flavour = "" if args.flavour == "plain" else f" --flavour {args.flavour}"
    library = "" if kit.library() == kit.LIBRARY else f" --library {kit.library()}"
    for corner in chosen:
        for cell in cells:
            netlist_option = f" --netlist {args.netlist}" if args.netlist else ""
            print(f"uvoc char --cell {cell} --corners {corner.process} --temps {corner.temp:g} "
                  f"--vdd {corner.vdd:g} --stage {args.stage}{netlist_option}{flavour}{library} --no-write")
        print(f"uvoc write --corner {corner.name}{flavour}{library}")
    return 0


def grid(args):
    """Refine the grid of each cell under the kit Liberty of each corner, at that corner, or with --own
    an entry of the corner's own; each cell's entry is written to the grid file as soon as it is
    refined, so a stopped run keeps what it did."""
    cells = read_cell_list(args.cells)
    kit.adopt(cells)
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    grids = grids_or_none(args.grids)
    command = args.line
    done = {}
    for corner in corners(args.corners, args.temps, args.vdd):
        kit_corner = kit.header_corner(corner)
        if args.own and corner.name in kit.kit_liberties():
            raise kit.KitError(f"--own: {corner.name} is a kit corner, whose grid is its kit Liberty's entry; "
                               "give it without --own")
        entry_corner = corner.name if args.own else kit_corner
        header = kit.kit_header(kit.header_liberty(corner))
        for cell in cells:
            view = load_view(cell, None, args.flavour)
            key = (view.name, entry_corner)
            if key in done:
                slews, loads = done[key]["slew"], done[key]["load"]
            elif not args.restart and entry_corner in grids["cells"].get(view.name, {}):
                slews, loads = measure.grid_for(grids, view.name, entry_corner)
            elif args.own:
                # an own entry starts from the grid that uvoc char takes at the corner until then
                slews, loads = measure.grid_for(grids, view.name, kit_corner)
            else:
                slews, loads = kit.kit_grid(kit.kit_cell(kit.kit_liberties()[kit_corner], view.name))
            folder = os.path.join(flavour_folder("grid", args.flavour), corner.name, view.name)
            started = time.time()
            slews, loads, history, passes = grid_module.refine(view, corner, header, slews, loads, folder, workers,
                                                               grid_module.log_stderr)
            stats = grid_module.summary(view.name, corner.name, kit_corner, command, workers.count, passes,
                                        time.time() - started)
            grid_module.write_stats(folder, stats)
            points = stats["points_measured"]
            print(f"grid {view.name} at {corner.name}: {points} points measured in {len(passes)} passes, "
                  f"{stats['ngspice_cpu_s']:.0f} s of ngspice CPU (twin search {stats['twin_cpu_s']:.0f} s)"
                  + (f", {stats['measure_cpu_s'] / points:.3f} s a measured point" if points else "")
                  + f", {stats['wall_s']:.0f} s wall")
            if key not in done:
                previous = {} if args.restart else grids["cells"].get(view.name, {}).get(entry_corner, {})
                done[key] = {"command": command, "slew": [], "load": [],
                             "history": dict(previous.get("history", {}))}
                if args.own:
                    done[key]["own"] = True
            entry = done[key]
            entry["slew"] = sorted(set(entry["slew"]) | set(slews))
            entry["load"] = sorted(set(entry["load"]) | set(loads))
            entry["history"][corner.name] = history
            merge_grids(args.grids, {key: entry})
            owner = f"{corner.name}, its own entry" if args.own else kit_corner
            print(f"grid: {view.name} under {owner} written to {args.grids}")
    return 0
