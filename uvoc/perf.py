import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
from contextlib import contextmanager

from . import decks, kit, report
from .char import grid as grid_module
from .char import measure, plan as plan_module, store

FOLDER = os.path.join("build", "perf")
CELLS = os.path.join("tests", "cases", "six.txt")
CORNER = "tt_025C_1v80"
GRID_CELL = "xnor2_1"
GRID_CORNER = "ss_100C_1v40"
OUTPUT = os.path.join("reports", "performance.md")
POINT_GOAL = 1.2
GRID_GOAL = 1.0
PHASES = ("waveforms", "rows", "capacitance")


class PerfError(Exception):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0


def read_char_stats(path):
    """stats.json of one uvoc char run; a missing or garbled file, or one without phases, fails."""
    try:
        with open(path) as handle:
            stats = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PerfError(f"cannot read char statistics {path}: {error}") from None
    if not isinstance(stats, dict):
        raise PerfError(f"{path}: not a statistics record")
    for name in ("points_planned", "points_measured", "ngspice_cpu_s", "wall_s", "workers"):
        if not _number(stats.get(name)):
            raise PerfError(f"{path}: {name} is missing or not a number")
    phases = stats.get("phases")
    if not isinstance(phases, dict):
        raise PerfError(f"{path}: no phases")
    for phase in PHASES:
        for name in ("ngspice_cpu_s", "wall_s"):
            if not isinstance(phases.get(phase), dict) or not _number(phases[phase].get(name)):
                raise PerfError(f"{path}: phase {phase} has no {name}")
    spent = sum(phases[phase]["ngspice_cpu_s"] for phase in PHASES)
    if abs(spent - stats["ngspice_cpu_s"]) > 0.1 * len(PHASES) + 0.05:
        raise PerfError(f"{path}: ngspice_cpu_s {stats['ngspice_cpu_s']} is not the sum of its phases ({spent:g})")
    return stats


def compare(char_stats, char_process_cpu, bare):
    """CPU a point of uvoc char and of the bare transients of the same rows, and their ratios.

    char_process_cpu is the CPU of the whole uvoc char process with its children, so the part that
    is not ngspice's is uvoc's own.
    """
    points = char_stats["points_measured"]
    if not points:
        raise PerfError("uvoc char measured no point (was the point store empty?)")
    if bare["points"] != points:
        raise PerfError(f"the bare transients measured {bare['points']} points, uvoc char {points}")
    if not bare["ngspice_cpu_s"] > 0:
        raise PerfError("the bare transients took no CPU")
    own = char_process_cpu - char_stats["ngspice_cpu_s"]
    if own < -0.5:
        raise PerfError(f"uvoc char's process took {char_process_cpu:.1f} s, less than its ngspice runs")
    own = max(own, 0.0)
    bare_point = bare["ngspice_cpu_s"] / points
    char_point = char_stats["ngspice_cpu_s"] / points
    total_point = (char_stats["ngspice_cpu_s"] + own) / points
    return {"points": points, "bare_s_per_point": bare_point, "char_ngspice_s_per_point": char_point,
            "char_s_per_point": total_point, "uvoc_own_cpu_s": own, "ratio": total_point / bare_point,
            "ratio_ngspice": char_point / bare_point}


def grid_ratio(grid_stats, char_stats):
    if not char_stats["ngspice_cpu_s"] > 0:
        raise PerfError("uvoc char of the grid cell took no CPU")
    return grid_stats["ngspice_cpu_s"] / char_stats["ngspice_cpu_s"]


@contextmanager
def inside(folder):
    """Work in another folder, whose build/ then holds the run's points."""
    here = os.getcwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(here)


def run_uvoc(arguments, folder, log):
    """Run a uvoc command in folder; its stdout goes to log. Returns the wall time and the CPU of the
    process with its children."""
    clock = measure.Clock()
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, "-m", "uvoc.cli", *arguments], cwd=folder, stdout=handle)
    spent = clock.lap()
    if result.returncode != 0:
        raise PerfError(f"uvoc {' '.join(arguments)} exited {result.returncode}; see {log}")
    with open(log) as handle:
        lines = handle.read().splitlines()
    for line in lines[-2:]:
        print(line, flush=True)
    return spent


def corner_arguments(corner):
    return ["--corners", corner.process, f"--temps={corner.temp:g}", "--vdd", f"{corner.vdd:g}"]


def bare_sessions(cells, corner, grids, jobs):
    """The rows of every cell as planned by uvoc char, in at most one session a worker and cell.

    Run inside the char run's folder: every row must be in its store under its key, which holds that
    the rows are those that uvoc char measured.
    """
    sessions = []
    for cell in cells:
        plan = plan_module.make_plan(cell, corner, grids, "twin", None)
        if not plan.load_waveforms():
            raise PerfError(f"{cell}: the char run left no current driver waveforms")
        plan.plan()
        try:
            plan.store.load(strict=True)
        except store.StoreError as error:
            raise PerfError(str(error)) from None
        absent = [row for row in plan.rows if not all(key in plan.store.points for key in row.all_keys())]
        if absent:
            raise PerfError(f"{cell}: {len(absent)} rows of the plan are not in the char run's store")
        size = -(-len(plan.rows) // min(jobs, len(plan.rows)))
        sessions += [(plan, plan.rows[start:start + size]) for start in range(0, len(plan.rows), size)]
    return sessions


def run_bare(sessions, jobs, folder):
    """Run every session as one ngspice process, with no Python between its rows, then hold its values
    against the stored points. A row without a crossing runs again at twice its stop time, as in
    uvoc char, in one more session a cell."""
    workers = measure.Workers(jobs)

    def job(plan, rows):
        return lambda worker: decks.run(os.path.join(folder, f"w{worker}"), plan.session_deck(rows))

    clock = measure.Clock()
    pending = [(plan, [(row, row.stop) for row in rows]) for plan, rows in sessions]
    finished, count, retried = [], 0, 0
    for attempt in range(measure.STOP_RETRIES + 1):
        if not pending:
            break
        results = workers.run([job(plan, rows) for plan, rows in pending])
        count += len(pending)
        again = {}
        for (plan, rows), values in zip(pending, results):
            for k, (row, stop) in enumerate(rows):
                found = {target.output: plan.bench.results(values, f"r{k}", target.output, target.out_edge,
                                                           len(plan.loads)) for target in row.targets}
                if any(result is None for results_of in found.values() for result in results_of):
                    again.setdefault(plan.view.name, (plan, []))[1].append((row, stop * 2))
                else:
                    finished.append((plan, row, found))
        pending = list(again.values())
        if attempt == 0:
            retried = sum(len(rows) for plan, rows in pending)
    spent = clock.lap()
    for plan, rows in pending:
        row = rows[0][0]
        raise PerfError(f"{plan.view.name} {row.related} {row.in_edge} slew {row.slew:g}: the bare transient found "
                        f"no crossing within {rows[0][1] / 2:.3g} ns")

    points, worst = 0, 0.0
    for plan, row, found in finished:
        for output, results_of in found.items():
            for result, key in zip(results_of, row.point_keys[output]):
                stored = plan.store.points[key]
                for value, name in zip(result, ("delay_ns", "transition_ns")):
                    worst = max(worst, abs(value - stored[name]) / abs(stored[name]))
                points += 1
    return {"points": points, "sessions": count, "retried_rows": retried, "ngspice_cpu_s": spent["ngspice_cpu_s"],
            "wall_s": spent["wall_s"], "largest_difference": worst}


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def characterisation(root, cell_list, corner, jobs):
    cells = plan_module.read_cell_list([cell_list])
    folder = os.path.join(root, "char")
    os.makedirs(folder)
    print(f"== uvoc char, {len(cells)} cells at {corner.name}, {jobs} workers", flush=True)
    process = run_uvoc(["char", "--cells", os.path.abspath(cell_list), *corner_arguments(corner), "--jobs", str(jobs),
                        "--grids", os.path.abspath(plan_module.GRIDS)], folder, os.path.join(folder, "char.log"))
    stats = read_char_stats(os.path.join(folder, "build", "char", corner.name, "stats.json"))

    print(f"== bare transients of the same rows, {jobs} workers", flush=True)
    grids = measure.load_grids(plan_module.GRIDS)
    bare_folder = os.path.abspath(os.path.join(root, "bare"))
    with inside(folder):
        sessions = bare_sessions(cells, corner, grids, jobs)
    bare = run_bare(sessions, jobs, bare_folder)
    figures = compare(stats, process["ngspice_cpu_s"], bare)
    return {"cells": cells, "stats": stats, "process": process, "bare": bare, "figures": figures}


def refinement(root, cell, corner, jobs):
    """uvoc grid of one cell at a kit corner without a grid entry, on a scratch copy of the grid file,
    then uvoc char of that cell there."""
    folder = os.path.join(root, "grid")
    os.makedirs(folder)
    if kit.header_corner(corner) != corner.name:
        raise PerfError(f"{corner.name} is not a kit corner (its grid is {kit.header_corner(corner)}'s)")
    scratch = os.path.abspath(os.path.join(folder, "grids.json"))
    shutil.copyfile(plan_module.GRIDS, scratch)
    if corner.name in measure.load_grids(scratch)["cells"].get(cell, {}):
        raise PerfError(f"{cell} has a grid entry at {corner.name} already")
    committed = digest(plan_module.GRIDS)
    with open(os.path.join(folder, "cells.txt"), "w") as handle:
        handle.write(cell + "\n")

    print(f"== uvoc grid, {cell} at {corner.name}, {jobs} workers", flush=True)
    run_uvoc(["grid", "--cells", "cells.txt", *corner_arguments(corner), "--grids", scratch, "--jobs", str(jobs)],
             folder, os.path.join(folder, "grid.log"))
    try:
        grid_stats = grid_module.read_stats(os.path.join(folder, "build", "grid", corner.name, cell, "stats.json"))
    except measure.MeasureError as error:
        raise PerfError(str(error)) from None
    print(f"== uvoc char, {cell} at {corner.name}, {jobs} workers", flush=True)
    run_uvoc(["char", "--cell", cell, *corner_arguments(corner), "--grids", scratch, "--jobs", str(jobs),
              "--no-write"], folder, os.path.join(folder, "char.log"))
    char_stats = read_char_stats(os.path.join(folder, "build", "char", corner.name, "stats.json"))
    if digest(plan_module.GRIDS) != committed:
        raise PerfError(f"{plan_module.GRIDS} changed during the run")
    entry = measure.load_grids(scratch)["cells"][cell][corner.name]
    return {"cell": cell, "corner": corner.name, "stats": grid_stats, "char": char_stats,
            "ratio": grid_ratio(grid_stats, char_stats), "grid": (len(entry["slew"]), len(entry["load"]))}


def agreement(largest):
    if largest == 0:
        return "The values of the bare transients equal the stored points exactly."
    return f"The values of the bare transients differ from the stored points by at most {100 * largest:.3g}%."


def load_text(values):
    return " / ".join(f"{value:.2f}" for value in values)


def render(command, commit, jobs, corner, run, grid, loads):
    stats, bare, figures, cells = run["stats"], run["bare"], run["figures"], run["cells"]
    lines = ["# Performance", "",
             f"Generated by `{command}` at commit {commit}, with {jobs} workers on a machine of "
             f"{os.cpu_count()} cores shared with other runs. The load average (1, 5 and 15 minutes) was "
             f"{load_text(loads[0])} before the run and {load_text(loads[1])} after it.", "",
             "## Characterisation", "",
             f"`uvoc char` measured the {len(cells)} cells at {corner.name} from an empty point store. The bare "
             f"transients are the same table rows, rendered by the same code, run in {bare['sessions']} ngspice "
             "sessions (one a worker and cell, and one a cell for rows run again) with nothing but their measure "
             "statements between rows. "
             f"{bare['retried_rows']} rows found no crossing and ran again at twice their stop time, as uvoc char "
             "runs them. " + agreement(bare["largest_difference"]), "",
             "| figure | uvoc char | bare transients |", "|---|---|---|",
             f"| points | {figures['points']} | {bare['points']} |",
             f"| ngspice CPU | {stats['ngspice_cpu_s']:.1f} s | {bare['ngspice_cpu_s']:.1f} s |",
             f"| uvoc's own CPU (Python) | {figures['uvoc_own_cpu_s']:.1f} s | none |",
             f"| CPU a point | {figures['char_s_per_point']:.4f} s | {figures['bare_s_per_point']:.4f} s |",
             f"| wall time | {run['process']['wall_s']:.0f} s | {bare['wall_s']:.0f} s |", "",
             f"uvoc char takes {figures['ratio']:.2f} times the CPU of the bare transients a point "
             f"({figures['ratio_ngspice']:.2f} times on ngspice's CPU alone), against a goal of {POINT_GOAL:g}.", "",
             "| phase of uvoc char | ngspice CPU | wall time |", "|---|---|---|"]
    names = {"waveforms": "slowest conditions and driver waveforms (twin search)", "rows": "table rows",
             "capacitance": "input charge"}
    for phase in PHASES:
        lines.append(f"| {names[phase]} | {stats['phases'][phase]['ngspice_cpu_s']:.1f} s | "
                     f"{stats['phases'][phase]['wall_s']:.0f} s |")
    grid_stats, char_stats = grid["stats"], grid["char"]
    lines += ["", "## Grid refinement", "",
              f"`uvoc grid` refined {grid['cell']} at {grid['corner']}, a kit corner without a grid entry, on a "
              f"scratch copy of the grid file, and wrote a grid of {grid['grid'][0]} slews and {grid['grid'][1]} "
              f"loads. `uvoc char` of the same cell then ran on that grid.", "",
              "| pass | grid | twin search CPU | points | measurement CPU | wall time |", "|---|---|---|---|---|---|"]
    for record in grid_stats["passes"]:
        lines.append(f"| {record['pass']} | {record['slews']} by {record['loads']} | "
                     f"{record['twin']['ngspice_cpu_s']:.1f} s | {record['measure']['points_measured']} | "
                     f"{record['measure']['ngspice_cpu_s']:.1f} s | "
                     f"{record['twin']['wall_s'] + record['measure']['wall_s']:.0f} s |")
    lines += [f"| uvoc grid | | {grid_stats['twin_cpu_s']:.1f} s | {grid_stats['points_measured']} | "
              f"{grid_stats['measure_cpu_s']:.1f} s | {grid_stats['wall_s']:.0f} s |",
              f"| uvoc char | | {char_stats['phases']['waveforms']['ngspice_cpu_s']:.1f} s | "
              f"{char_stats['points_measured']} | "
              f"{char_stats['phases']['rows']['ngspice_cpu_s'] + char_stats['phases']['capacitance']['ngspice_cpu_s']:.1f}"
              f" s | {char_stats['wall_s']:.0f} s |", "",
              f"The refinement took {grid_stats['ngspice_cpu_s']:.1f} s of ngspice CPU and the characterisation "
              f"{char_stats['ngspice_cpu_s']:.1f} s, {grid['ratio']:.2f} times, against a goal of {GRID_GOAL:g}. "
              "The twin search of uvoc char also finds the slowest conditions, and its measurement includes the "
              "input charge.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.perf")
    parser.add_argument("--jobs", type=int, default=0, help="workers (default: every core)")
    parser.add_argument("--cells", default=CELLS, metavar="FILE")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--grid-cell", default=GRID_CELL, metavar="CELL")
    parser.add_argument("--grid-corner", default=GRID_CORNER, metavar="KIT_CORNER")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--command", default="python -m uvoc.perf")
    args = parser.parse_args(argv)
    jobs = args.jobs or os.cpu_count() or 1
    try:
        corner = kit.parse_corner(args.corner)
        grid_corner = kit.parse_corner(args.grid_corner)
        commit = report.commit()
        before = os.getloadavg()
        if os.path.exists(FOLDER):
            shutil.rmtree(FOLDER)
        os.makedirs(FOLDER)
        root = os.path.abspath(FOLDER)
        run = characterisation(root, args.cells, corner, jobs)
        grid = refinement(root, kit.full_name(args.grid_cell), grid_corner, jobs)
        after = os.getloadavg()
        text = render(args.command, commit, jobs, corner, run, grid, (before, after))
    except (PerfError, kit.KitError, measure.MeasureError, decks.SimulationError, store.StoreError) as error:
        print(f"perf: {error}", file=sys.stderr)
        return 2
    with open(os.path.join(root, "figures.json"), "w") as handle:
        json.dump({"commit": commit, "jobs": jobs, "load": [before, after], "char": run, "grid": grid}, handle,
                  indent=1, default=str)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
