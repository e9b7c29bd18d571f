import json
import os
import sys

from ..liberty.read import bilinear
from . import measure, stage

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


def refine(view, corner, header, slews, loads, folder, workers, log=print):
    """Refine one cell's index grid at one corner by measuring interval centres.

    Returns the grid, the history of each pass for the grid file and the effort of each pass.
    """
    history, passes = [], []
    for number in range(1, PASSES + 1):
        clock = measure.Clock()
        coarse = measure.CellPlan(view, corner, header, slews, loads, "twin", os.path.join(folder, f"pass{number}"))
        workers.run(coarse.prepare_waveforms())
        coarse.save_waveforms()
        twin_effort = clock.lap()

        selected = {}
        for probe in coarse.probes:
            key = (probe["output"], probe["related"], probe["in_edge"], probe["out_edge"])
            if key not in selected or probe["delay"] > selected[key]["delay"]:
                selected[key] = probe

        fine_slews = sorted(set(slews) | set(midpoints(slews)))
        fine_loads = sorted(set(loads) | set(midpoints(loads)))
        parts = []
        for part, chunk in enumerate(stage.load_chunks(view, fine_loads)):
            fine = measure.CellPlan(view, corner, header, fine_slews, chunk, "twin",
                                    os.path.join(folder, f"pass{number}", f"part{part}"))
            fine.probes, fine.waveforms = coarse.probes, coarse.waveforms
            fine.rows = []
            for probe in selected.values():
                target = measure.Target(probe["output"], probe["condition_index"], probe["condition"],
                                        probe["out_edge"])
                for i, slew in enumerate(fine_slews):
                    fine.rows.append(fine.make_row(probe["related"], probe["condition"].side, probe["in_edge"],
                                                   i, slew, [target]))
            fine.store.load(strict=False)
            parts.append((fine, chunk, fine.missing_rows()))

        planned = sum(len(fine.rows) * len(chunk) for fine, chunk, missing in parts)
        measured = sum(len(missing) * len(chunk) for fine, chunk, missing in parts)
        progress = measure.Progress(f"grid {view.name} {corner.name} pass {number}", measured)
        workers.run([job for fine, chunk, missing in parts for job in fine.row_jobs(missing, progress)])
        failures = [f for fine, chunk, missing in parts for f in fine.failures]
        if failures:
            raise measure.MeasureError("; ".join(f"{f['related']}->{f['output']} when {f['when']} "
                                                 f"{f['edge']} slew {f['slew_ns']:g}: {f['reason']}"
                                                 for f in failures))
        results = {}
        for fine, chunk, missing in parts:
            for row in fine.rows:
                target = row.targets[0]
                for j, key in enumerate(row.point_keys[target.output]):
                    point = fine.store.points[key]
                    results[(target.output, row.related, row.in_edge, target.out_edge, row.slew, chunk[j])] = point
        passes.append({"pass": number, "slews": len(slews), "loads": len(loads), "twin": twin_effort,
                       "measure": dict(clock.lap(), rows=sum(len(fine.rows) for fine, chunk, missing in parts),
                                       points_planned=planned, points_measured=measured)})

        found = {}
        for key in selected:
            for field in ("delay_ns", "transition_ns"):
                def value(s, c, key=key, field=field):
                    return results[key + (s, c)][field]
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
            f"{effort['twin']['ngspice_cpu_s']:.0f} s, {effort['measure']['points_measured']} points "
            f"{effort['measure']['ngspice_cpu_s']:.0f} s of ngspice CPU")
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
                            (spent, ("ngspice_cpu_s", "wall_s", "rows", "points_planned", "points_measured"))):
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
