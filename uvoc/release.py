"""reports/release.md from the release run: signoff's verdict and figures per corner, the errors
against the kit's tables, the documents' bench and the characterisation effort."""
import argparse
import fnmatch
import json
import os
import sys

import numpy as np

from . import report
from .report import ReportError

BUILD = "build"
NAME = "release"
RUN_KEYS = ("points_planned", "points_measured", "ngspice_cpu_s", "wall_s", "workers")
DELAYS = os.path.join(BUILD, "release", "delays.json")
KIT_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
ORDER_CORNER = "tt_025C_1v80"
PROCESS_ORDER = ("ss", "sf", "tt", "fs", "ff")
PREFIX = "sky130_fd_sc_hd__"


def flavour_path(kind, flavour, *parts):
    from .char import plan

    return os.path.join(plan.flavour_folder(kind, flavour), *parts)


def config_name(flavour):
    """release for the hd kit, release_hdll for sky130_fd_sc_hdll; another flavour adds its name."""
    from . import kit

    name = NAME if kit.library() == kit.LIBRARY else f"{NAME}_{kit.library().rsplit('_', 1)[-1]}"
    return name if flavour == "plain" else f"{name}_{flavour}"


def delays_path(flavour):
    return flavour_path("release", flavour, "delays.json")


def twins_path():
    return flavour_path("release", "plain", "twins.json")


def read_runs(corner, flavour="plain"):
    """Every char run of a corner (runs.jsonl), summed: a run resumed or split by --plan adds up."""
    path = flavour_path("char", flavour, corner, "runs.jsonl")
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    runs = []
    for number, line in enumerate(lines, 1):
        try:
            run = json.loads(line)
            run = {key: run[key] for key in RUN_KEYS}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{path}:{number}: not a run record ({error})") from None
        if not all(isinstance(run[key], (int, float)) for key in RUN_KEYS):
            raise ReportError(f"{path}:{number}: a count or time is not a number")
        runs.append(run)
    if not runs:
        raise ReportError(f"{path}: no run")
    measured = sum(run["points_measured"] for run in runs)
    cpu = sum(run["ngspice_cpu_s"] for run in runs)
    return {"runs": len(runs), "points_planned": runs[-1]["points_planned"], "points_measured": measured,
            "ngspice_cpu_s": cpu, "cpu_s_per_point": cpu / measured if measured else None,
            "wall_s": sum(run["wall_s"] for run in runs), "workers": sorted({run["workers"] for run in runs})}


def corner_items(signoff_report, corner):
    return [item for item in signoff_report["checks"]["arcs"]["items"] if item["name"].split("/")[1:2] == [corner]]


def corner_arcs(signoff_report, corner):
    """Worst delay and slew errors of one corner's arcs items, on and between grid points."""
    items = corner_items(signoff_report, corner)
    if not items:
        raise ReportError(f"signoff report has no arcs item at {corner}")
    worst = report.arc_figures({"checks": {"arcs": {"items": items}}})
    for kind in ("delay", "slew"):
        for place in ("on", "between"):
            if (kind, place) not in worst:
                raise ReportError(f"signoff report has no {kind} item {place} grid points at {corner}")
    return worst


def corner_shipped(signoff_report, corner):
    """A corner is shipped when signoff judged arcs of it; a corner left out has no lib."""
    return bool(corner_items(signoff_report, corner))


def corner_median(signoff_report, corner, flavour="plain"):
    figures = signoff_report.get("figures", {})
    name = f"kit_median_error_{corner}_{flavour}_pct"
    if name not in figures:
        raise ReportError(f"signoff report has no figure {name}")
    value = figures[name]
    value = value.get("value") if isinstance(value, dict) else value
    if not isinstance(value, (int, float)):
        raise ReportError(f"signoff report: figure {name} is not a number")
    return value


def unlike_kit(path=os.path.join("signoff", f"{NAME}.toml")):
    """{corner: reason} of the corners that the release configuration does not compare with the kit."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        corners = config.get("corner", [])
        return {entry["name"]: entry["unlike_kit"] for entry in corners if "unlike_kit" in entry}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"cannot read the corners of {path}: {error!r}") from None


def read_bench(corner, flavour="plain"):
    path = flavour_path("bench", flavour, corner, "bench.json")
    try:
        with open(path) as handle:
            found = json.load(handle)
        arcs, limit = found["arcs"], found["limit"]
        for item in arcs:
            float(item["delay_error"]), float(item["slew_error"]), bool(item["passed"])
            window = item["load_window"]
            if window is not None and (len(window) != 2 or not float(window[0]) <= float(window[1])):
                raise ValueError(f"load window {window}")
        for key in ("cell", "output", "max_capacitance_pf", "slew_ns", "error", "passed"):
            limit[key]
        for item in found["capacitance"]:
            bool(item["passed"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"cannot read the documents' bench at {corner} from {path}: {error!r}") from None
    if not arcs:
        raise ReportError(f"{path}: no arc in the documents' bench at {corner}")
    return found, arcs, limit


def bench_passes(found):
    return all(item["passed"] for item in found["arcs"] + found["capacitance"] + [found["limit"]])


def shipped_bench_passes(corner, whole, flavour="plain"):
    """Whether the bench of a corner's library as shipped passes whole: the first bench where it leaves
    no cell out, else the bench run again on the library without those cells (shipped.json)."""
    if not bench_misses(whole["arcs"]):
        return bench_passes(whole)
    path = flavour_path("bench", flavour, corner, "shipped.json")
    try:
        with open(path) as handle:
            found = json.load(handle)
        passed = bench_passes(found)
        cells = {item["cell"] for item in found["arcs"]}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the bench of the shipped library at {corner} from {path}: {error!r}") from None
    left = sorted(cells & set(bench_misses(whole["arcs"])))
    if left:
        raise ReportError(f"{path}: the bench of the shipped library holds {', '.join(left)}, which the bench left out")
    return passed


def bench_misses(arcs):
    """{cell: (arcs and edges over 10%, worst delay error, worst slew error, how many of those no single
    pin capacitance could serve)} of a corner's bench."""
    misses = {}
    for item in arcs:
        if item["passed"]:
            continue
        count, delay, slew, unserved = misses.get(item["cell"], (0, 0.0, 0.0, 0))
        misses[item["cell"]] = (count + 1, max(delay, item["delay_error"], key=abs),
                                max(slew, item["slew_error"], key=abs), unserved + (item["load_window"] is None))
    return misses


def chain_misses(paths):
    """{cell: (paths over 10%, worst path)} of the fanout-1 chains, from the paths.json files of their
    uvoc path runs. A chain that misses leaves out every cell of its stages."""
    from .sta.path import TOLERANCE

    misses = {}
    for path in paths:
        try:
            with open(path) as handle:
                entries = json.load(handle)["paths"]
            for entry in entries:
                error, passed = float(entry["error"]), bool(entry["passed"])
                if entry["false"]:
                    raise ValueError(f"{entry['design']} {entry['launch']} {entry['edge']} is a false path")
                if passed != (abs(error) <= TOLERANCE):
                    raise ValueError(f"{entry['design']}: error {error} with passed {passed}")
                if passed:
                    continue
                for cell in sorted({stage["cell"] for stage in entry["stages"]}):
                    count, worst = misses.get(cell, (0, None))
                    if worst is None or abs(error) > abs(worst["error"]):
                        worst = entry
                    misses[cell] = (count + 1, worst)
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise ReportError(f"cannot read the chain paths from {path}: {error!r}") from None
        if not entries:
            raise ReportError(f"{path}: no chain path")
    return misses


def chain_line(count, worst):
    return (f"{count} fanout-1 chain paths over 10%, worst {100 * worst['error']:+.2f}% ({worst['design']}, "
            f"{worst['launch']} {worst['edge']}, OpenSTA {worst['sta'] * 1e12:.1f} ps against ngspice "
            f"{worst['spice']['arrival'] * 1e12:.1f} ps)")


def leave_out(corner, cells, flavour="plain", chains=()):
    """Split the characterised cells of a corner into shipped and left out by the documents' bench and
    the fanout-1 chains, and write both lists beside the corner's Liberty."""
    misses = bench_misses(read_bench(corner, flavour)[1])
    chained = chain_misses(chains)
    unknown = sorted((set(misses) | set(chained)) - set(cells))
    if unknown:
        raise ReportError(f"the bench or the chains at {corner} name cells that were not characterised: "
                          f"{', '.join(unknown)}")
    folder = flavour_path("lib", flavour, corner)
    with open(os.path.join(folder, "shipped.txt"), "w") as handle:
        handle.writelines(f"{cell}\n" for cell in cells if cell not in misses and cell not in chained)
    lines = []
    for cell in sorted(set(misses) | set(chained)):
        reasons = []
        if cell in misses:
            count, delay, slew, unserved = misses[cell]
            reasons.append(f"{count} of its arcs and edges over 10%, worst of those: delay {100 * delay:+.2f}%, "
                           f"slew {100 * slew:+.2f}%; {unserved} of them no single pin capacitance serves")
        if cell in chained:
            reasons.append(chain_line(*chained[cell]))
        lines.append(f"{cell}/{corner}: " + "; ".join(reasons))
    with open(os.path.join(folder, "left_out.txt"), "w") as handle:
        handle.writelines(f"{line}\n" for line in lines)
    return lines


def delay_rows(corners, grids, pattern=os.path.join(BUILD, "lib", "{corner}", "*.lib")):
    """Rise and fall delay of one arc of each cell (the first by output and related pin, its default
    group) at every corner, looked up at the middle slew and load of the cell's tt_025C_1v80 grid so
    that every corner is read at the same point."""
    from . import kit
    from .char import measure
    from .liberty import read

    libraries = {}
    for name in corners:
        try:
            libraries[name] = read.read_corner(pattern.format(corner=name), kit.parse_corner(name))
        except (read.LibertyError, kit.KitError) as error:
            raise ReportError(str(error)) from None
    cells = sorted(set.union(*(set(found) for found in libraries.values())))
    rows = []
    for cell in cells:
        missing = [name for name in corners if cell not in libraries[name]]
        if missing:
            raise ReportError(f"{cell} is not written at {', '.join(missing)}")
        try:
            slews, loads = measure.grid_for(grids, cell, ORDER_CORNER)
        except measure.MeasureError as error:
            raise ReportError(str(error)) from None
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
        output, related = min(libraries[corners[0]][cell].arcs())
        delays = {}
        for name in corners:
            liberty = libraries[name][cell]
            try:
                senses = sorted(read.text(group["timing_sense"]) for group in liberty.pin(output).get_groups("timing")
                                if read.text(group["related_pin"]) == related and group["when"] is None)
                if not senses:
                    raise ReportError(f"{liberty.path}: {cell} {related} -> {output} has no default group")
                timing = liberty.timing(output, related, None, senses[0])
                delays[name] = {edge: liberty.lookup(timing, edge, slew, load)[0] for edge in ("rise", "fall")}
            except read.LibertyError as error:
                raise ReportError(str(error)) from None
        rows.append({"cell": cell, "arc": f"{related} -> {output}", "sense": senses[0], "slew_ns": slew,
                     "load_pf": load, "delay_ns": delays})
    return rows


def supply_groups(corners):
    """{(process, temp): [corner, ...] by rising supply} of the process and temperatures that hold two or
    more supplies."""
    from . import kit

    groups = {}
    for name in corners:
        corner = kit.parse_corner(name)
        groups.setdefault((corner.process, corner.temp), []).append(corner)
    return {key: [corner.name for corner in sorted(found, key=lambda corner: corner.vdd)]
            for key, found in groups.items() if len(found) > 1}


def slowest_delays(plan, omitted):
    """(output, related) of a cell's first arc by output and related pin, and {out_edge: delay table}
    that holds at each point the delay of its slowest condition, from the stored points."""
    from .char import tables

    output, related = min((arc.output, arc.related) for arc in plan.view.arcs)
    if (output, related) in omitted:
        raise ReportError(f"{plan.view.name} {related} -> {output} at {plan.corner.name}: rows of the arc failed, "
                          "so it has no whole table")
    try:
        groups = [group for group in tables.assemble(plan, plan.store.points, omitted)[output]
                  if group.related == related and not group.when]
    except tables.TableError as error:
        raise ReportError(str(error)) from None
    return (output, related), {edge: np.maximum.reduce([group.tables[edge][0] for group in groups])
                               for edge in ("rise", "fall")}


def supply_rows(corners, cells, grids, flavour="plain"):
    """The delay of one arc of each cell (its slowest condition) at every corner of a process and
    temperature that holds two or more supplies, read from the stored points, so a cell that a
    corner's library leaves out counts too. Every corner of a group is looked up at the middle slew
    and load of the cell's grid at the group's lowest supply."""
    from . import kit
    from .char import measure, plan as plan_module

    rows = []
    for (process, temp), names in sorted(supply_groups(corners).items(), key=lambda item: item[1][0]):
        for cell in cells:
            delays, arc, point = {}, None, None
            for name in names:
                try:
                    stored, omitted = plan_module.stored_plan(kit.parse_corner(name), cell, grids, flavour)
                except (measure.MeasureError, kit.KitError) as error:
                    raise ReportError(str(error)) from None
                found, tables = slowest_delays(stored, omitted)
                if arc is None:
                    arc = found
                    point = (stored.slews[len(stored.slews) // 2], stored.loads[len(stored.loads) // 2])
                elif found != arc:
                    raise ReportError(f"{cell}: the first arc is {arc[1]} -> {arc[0]} at {names[0]} and "
                                      f"{found[1]} -> {found[0]} at {name}")
                where = f"{cell} {found[1]} -> {found[0]} at {name}"
                delays[name] = {edge: interpolate(stored.slews, stored.loads, tables[edge], *point, where)
                                for edge in ("rise", "fall")}
            rows.append({"cell": cell, "arc": f"{arc[1]} -> {arc[0]}", "process": process, "temp": temp,
                         "slew_ns": point[0], "load_pf": point[1], "delay_ns": delays})
    return rows


def supply_misses(rows):
    """Pairs out of supply order: at each process and temperature, the delay of each edge must fall
    strictly from one supply to the next higher one."""
    from . import kit

    misses = []
    for row in rows:
        corners = sorted((kit.parse_corner(name) for name in row["delay_ns"]), key=lambda corner: corner.vdd)
        for edge in ("rise", "fall"):
            for lower, higher in zip(corners, corners[1:]):
                slow, fast = row["delay_ns"][lower.name][edge], row["delay_ns"][higher.name][edge]
                if not fast < slow:
                    misses.append(f"{kit.short_name(row['cell'])} {row['arc']} {edge}: {higher.name} "
                                  f"{1000 * fast:.2f} ps is not faster than {lower.name} {1000 * slow:.2f} ps")
    return misses


def supply_table(rows):
    """Markdown lines: a row per cell, process and temperature, the rise / fall delay at each supply."""
    from . import kit

    lines = ["| cell | arc | process, temperature | slew, load | rise / fall delay (ps) by supply |",
             "|---|---|---|---|---|"]
    for row in rows:
        values = "; ".join(f"{kit.parse_corner(name).vdd:.2f} V {1000 * edges['rise']:.2f} / "
                           f"{1000 * edges['fall']:.2f}"
                           for name, edges in sorted(row["delay_ns"].items(),
                                                     key=lambda item: kit.parse_corner(item[0]).vdd))
        lines.append(f"| {kit.short_name(row['cell'])} | {row['arc']} | {row['process']}, {row['temp']:g} C "
                     f"| {1000 * row['slew_ns']:.1f} ps, {1000 * row['load_pf']:.3f} fF | {values} |")
    return lines


def supplies_path(flavour):
    return flavour_path("release", flavour, "supplies.json")


def read_supplies(path):
    try:
        with open(path) as handle:
            rows = json.load(handle)
        for row in rows:
            row["cell"], row["arc"], row["process"], float(row["temp"]), float(row["slew_ns"]), float(row["load_pf"])
            for edges in row["delay_ns"].values():
                float(edges["rise"]), float(edges["fall"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"cannot read the delays by supply from {path}: {error!r}") from None
    return rows


def interpolate(slews, loads, values, slew, load, where):
    """Bilinear lookup of a table at a slew and load inside its index; a point outside is refused, because
    read.bilinear would extrapolate it."""
    from .liberty import read

    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ReportError(f"{where}: slew {slew:g} ns and load {load:g} pF lie outside the table "
                          f"({slews[0]:g} to {slews[-1]:g} ns, {loads[0]:g} to {loads[-1]:g} pF)")
    return read.bilinear(slews, loads, values, slew, load)


def input_capacitances(cell):
    """{input pin: capacitance in pF} of a written cell."""
    from .liberty import read

    found = {}
    for name, pin in sorted(cell.signal_pins().items()):
        if pin["direction"] != "input":
            continue
        value = cell.pin(name)["capacitance"]
        try:
            found[name] = float(value) * cell.capacitance_scale()
        except (TypeError, ValueError):
            raise ReportError(f"{cell.path}: {cell.name} pin {name} has no capacitance that is a number") from None
    if not found:
        raise ReportError(f"{cell.path}: {cell.name} has no input pin")
    return found


def area(cell):
    try:
        return float(cell.group["area"])
    except (TypeError, ValueError):
        raise ReportError(f"{cell.path}: {cell.name} has no area that is a number") from None


def twin_delays(hd, twin, slew, load):
    """The arc of an hd cell that delay_rows takes, and its rise and fall delay in ns at one slew and load
    of the hd table, read in the hd table and in the twin's. The twin's slew index is the same 20 to 80%
    edge in its own library's slew_derate_from_library."""
    from .liberty import read

    output, related = min(hd.arcs())
    senses = sorted(read.text(group["timing_sense"]) for group in hd.pin(output).get_groups("timing")
                    if read.text(group["related_pin"]) == related and group["when"] is None)
    if not senses:
        raise ReportError(f"{hd.path}: {hd.name} {related} -> {output} has no default group")
    derates = [cell.library.number("slew_derate_from_library") for cell in (hd, twin)]
    twin_slew = slew * derates[0] / derates[1]
    delays = {}
    for edge in ("rise", "fall"):
        values = []
        for cell, at in ((hd, slew), (twin, twin_slew)):
            timing = cell.timing(output, related, None, senses[0])
            where = f"{cell.path}: {cell.name} {related} -> {output} cell_{edge}"
            values.append(interpolate(*cell.table(timing, f"cell_{edge}"), at, load, where))
        delays[edge] = values
    return {"arc": f"{related} -> {output}", "sense": senses[0], "slew_ns": slew, "twin_slew_ns": twin_slew,
            "load_pf": load, "derates": derates, "delay_ns": delays}


def twin_rows(corners, grids, hd_pattern=os.path.join(BUILD, "lib", "{corner}", "*.lib")):
    """Each hd cell beside its twin of the chosen kit at corners that both kits ship, from the Liberty of
    each as written before any cell is left out: area, input capacitance, and the delay of one arc at the
    middle slew and load of the hd cell's grid at that corner. A cell that the chosen kit does not have
    gets a row without a twin; a twin that the kit has but the build did not write fails."""
    from . import kit
    from .char import measure
    from .liberty import read

    rows = []
    for name in corners:
        try:
            corner = kit.parse_corner(name)
            hd = read.read_corner(hd_pattern.format(corner=name), corner)
            twins = read.read_corner(os.path.join(flavour_path("lib", "plain", name), "*.lib"), corner)
            liberty = kit.kit_liberties()[name]
        except (read.LibertyError, kit.KitError) as error:
            raise ReportError(str(error)) from None
        except KeyError:
            raise ReportError(f"{kit.library()} ships no Liberty at {name}") from None
        if not hd:
            raise ReportError(f"no hd cell written at {name} ({hd_pattern.format(corner=name)})")
        for cell in sorted(hd):
            twin = kit.twin_of(cell)
            row = {"corner": name, "cell": cell, "twin": None, "area_um2": [area(hd[cell]), None],
                   "capacitance_pf": {pin: [value, None] for pin, value in input_capacitances(hd[cell]).items()}}
            if twin not in twins:
                try:
                    kit.kit_cell(liberty, twin)
                except kit.KitError:
                    rows.append(row)
                    continue
                raise ReportError(f"{twin} is in the kit Liberty but not written at {name}")
            try:
                slews, loads = measure.grid_for(grids, cell, kit.header_corner(corner, kit.LIBRARY))
                row.update(twin_delays(hd[cell], twins[twin], slews[len(slews) // 2], loads[len(loads) // 2]))
                pins = input_capacitances(twins[twin])
            except (read.LibertyError, kit.KitError, measure.MeasureError) as error:
                raise ReportError(str(error)) from None
            if sorted(pins) != sorted(row["capacitance_pf"]):
                raise ReportError(f"{twin} has inputs {', '.join(sorted(pins))}, {cell} "
                                  f"{', '.join(sorted(row['capacitance_pf']))}")
            row["twin"] = twin
            row["area_um2"][1] = area(twins[twin])
            for pin, value in pins.items():
                row["capacitance_pf"][pin][1] = value
            rows.append(row)
    return rows


def read_twins(path):
    try:
        with open(path) as handle:
            rows = json.load(handle)
        for row in rows:
            row["corner"], row["cell"], row["area_um2"][0]
            if row["twin"] is not None:
                for edge in ("rise", "fall"):
                    float(row["delay_ns"][edge][0]), float(row["delay_ns"][edge][1])
                for pair in row["capacitance_pf"].values():
                    float(pair[0]), float(pair[1])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError) as error:
        raise ReportError(f"cannot read the twin comparison from {path}: {error!r}") from None
    if not rows:
        raise ReportError(f"{path}: no cell")
    return rows


def twin_lines(rows, library):
    """Markdown of the hd cells beside their twins: area and input capacitance, then one arc's delay."""
    from . import kit

    corners = sorted({row["corner"] for row in rows}, key=corner_sort_key)
    short = library.rsplit("_", 1)[-1]
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row["cell"], {})[row["corner"]] = row
    lines = [f"| cell | {short} twin | area, hd / {short} (um2) | pin | "
             + " | ".join(f"capacitance at {name}, hd / {short} (fF)" for name in corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for cell, found in by_cell.items():
        first = found[corners[0]]
        twin = "no twin" if first["twin"] is None else kit.short_name(first["twin"])
        size = f"{first['area_um2'][0]:.4f} / " + ("-" if first["twin"] is None else f"{first['area_um2'][1]:.4f}")
        for index, pin in enumerate(first["capacitance_pf"]):
            values = []
            for name in corners:
                hd_value, twin_value = found[name]["capacitance_pf"][pin]
                values.append(f"{1000 * hd_value:.3f} / " + ("-" if twin_value is None else f"{1000 * twin_value:.3f}"))
            head = f"| {kit.short_name(cell)} | {twin} | {size} |" if index == 0 else "| | | |"
            lines.append(f"{head} {pin} | " + " | ".join(values) + " |")
    lines += ["", f"| cell | arc | corner | slew, hd / {short} index (ps) | load (fF) | hd rise / fall (ps) "
              f"| {short} rise / fall (ps) | {short} against hd, rise / fall |", "|---|---|---|---|---|---|---|---|"]
    for cell, found in by_cell.items():
        for name in corners:
            row = found[name]
            if row["twin"] is None:
                continue
            hd_delays = [row["delay_ns"][edge][0] for edge in ("rise", "fall")]
            twin_values = [row["delay_ns"][edge][1] for edge in ("rise", "fall")]
            against = " / ".join(f"{100 * (b - a) / a:+.1f}%" for a, b in zip(hd_delays, twin_values))
            lines.append(f"| {kit.short_name(cell)} | {row['arc']} | {name} | {1000 * row['slew_ns']:.1f} / "
                         f"{1000 * row['twin_slew_ns']:.1f} | {1000 * row['load_pf']:.3f} | "
                         + " / ".join(f"{1000 * value:.1f}" for value in hd_delays) + " | "
                         + " / ".join(f"{1000 * value:.1f}" for value in twin_values) + f" | {against} |")
    return lines


def derates_text(rows):
    pairs = sorted({tuple(row["derates"]) for row in rows if row["twin"] is not None})
    return "; ".join(f"{hd:g} and {twin:g}" for hd, twin in pairs)


def bench_report_name(flavour):
    from . import kit

    name = "bench_CORNER" if flavour == "plain" else f"bench_{flavour}_CORNER"
    if kit.library() != kit.LIBRARY:
        name = f"bench_{kit.library()}_{name[len('bench_'):]}"
    return f"reports/{name}.md"


def order_misses(rows):
    """Pairs out of order in a delay table: at each temperature and edge, ss must be slower than every
    other corner and ff faster. Only corners at their process's own supply are compared, because a
    lower supply slows any process (supply_misses holds that order)."""
    from . import kit

    misses = []
    for row in rows:
        by_temp = {}
        for name, edges in row["delay_ns"].items():
            corner = kit.parse_corner(name)
            if corner.vdd != kit.DEFAULT_VDD[corner.process]:
                continue
            for edge, delay in edges.items():
                by_temp.setdefault((corner.temp, edge), {})[corner.process] = (name, delay)
        for (temp, edge), found in sorted(by_temp.items()):
            for process, (name, delay) in sorted(found.items()):
                for bound, slower in (("ss", True), ("ff", False)):
                    if process == bound or bound not in found:
                        continue
                    other, limit = found[bound]
                    if (delay >= limit) if slower else (delay <= limit):
                        misses.append(f"{row['cell'][len(PREFIX):]} {row['arc']} {edge} at {temp:g} C: {name} "
                                      f"{1000 * delay:.1f} ps is not {'faster' if slower else 'slower'} than "
                                      f"{other} {1000 * limit:.1f} ps")
    return misses


def corner_sort_key(name):
    from . import kit

    corner = kit.parse_corner(name)
    return corner.temp, PROCESS_ORDER.index(corner.process), corner.vdd


def delay_table(rows):
    """Markdown lines: a row per corner, by temperature and then from ss to ff, a column per cell."""
    corners = sorted({name for row in rows for name in row["delay_ns"]}, key=corner_sort_key)
    lines = ["| corner | " + " | ".join(f"{row['cell'][len(PREFIX):]} {row['arc']}" for row in rows) + " |",
             "|---|" + "---|" * len(rows)]
    for name in corners:
        cells = [f"{1000 * row['delay_ns'][name]['rise']:.1f} / {1000 * row['delay_ns'][name]['fall']:.1f}"
                 for row in rows]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def read_delay_table(text):
    """Rows of delay_rows back from the delay table of a release report (ps to ns)."""
    from . import kit

    table = report.table_after(text, "## Delay by corner", "delay-by-corner table")
    heads = [cell.strip() for cell in table[0].strip("|").split("|")][1:]
    rows = []
    for head in heads:
        cell, _, arc = head.partition(" ")
        rows.append({"cell": PREFIX + cell, "arc": arc, "delay_ns": {}})
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heads) + 1:
            raise ReportError(f"delay-by-corner row has {len(cells)} cells: {line}")
        try:
            kit.parse_corner(cells[0])
            for row, cell in zip(rows, cells[1:]):
                rise, fall = (float(value) / 1000 for value in cell.split("/"))
                row["delay_ns"][cells[0]] = {"rise": rise, "fall": fall}
        except (kit.KitError, ValueError) as error:
            raise ReportError(f"delay-by-corner row not understood ({error}): {line}") from None
    return rows


def read_delays(path=DELAYS):
    try:
        with open(path) as handle:
            rows = json.load(handle)
        for row in rows:
            for edges in row["delay_ns"].values():
                float(edges["rise"]), float(edges["fall"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"cannot read the delays by corner from {path}: {error!r}") from None
    return rows


def subset_config(flavour, corners, output):
    """The release configuration of a flavour cut down to some of its corners, for a release run split
    by corner; the locked limits stay included, and so does every [[rebuilt]] sample that those corners build."""
    import tomllib

    path = os.path.join("signoff", f"{config_name(flavour)}.toml")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        listed = [entry["name"] for entry in config["corner"]]
        rebuilt = config.get("rebuilt", [])
        if not all(isinstance(entry["built"], str) for entry in rebuilt):
            raise TypeError("a [[rebuilt]] built path is not a string")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the corners of {path}: {error!r}") from None
    unknown = [corner for corner in corners if corner not in listed]
    if unknown:
        raise ReportError(f"{', '.join(unknown)}: not among the corners of {path}")

    def value(item):
        if isinstance(item, str):
            return json.dumps(item)
        if isinstance(item, list):
            return "[" + ", ".join(value(entry) for entry in item) + "]"
        return json.dumps(item)

    lines = [f"# {', '.join(corners)} of {path}, written by python -m uvoc.release --subset; do not edit",
             f"include = {value(config['include'])}", f"name = {value(config_name(flavour))}"]
    for entry in config["corner"]:
        if entry["name"] in corners:
            lines += ["", "[[corner]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    lines += ["", "[library]"] + [f"{key} = {value(item)}" for key, item in config["library"].items()]
    patterns = [pattern for entry in config["corner"] if entry["name"] in corners for pattern in entry.get("lib", [])]
    for entry in rebuilt:
        if any(fnmatch.fnmatch(entry["built"], pattern) for pattern in patterns):
            lines += ["", "[[rebuilt]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def render(corners, signoff_report, verdict_line, command, run_commit, delays=None, unlike=None, flavour="plain",
           config=None, plain_report=None, twins=None, earlier=None, supplies=None):
    from . import kit

    name = config_name(flavour)
    short = kit.library().rsplit("_", 1)[-1]
    if twins is not None:
        title = f"# Release run of the {short} twins"
    else:
        title = "# Release run" if flavour == "plain" else f"# Release run of the {flavour} flavour"
    lines = [title, "",
             f"Generated by `python -m uvoc.release` from the run of `{command}` at commit {run_commit}.", "",
             f"Verdict of `signoff run {config or f'signoff/{name}.toml'}`: `{verdict_line}`", "",
             "Errors are signoff's: each table against its own ngspice run, at one grid point and one point "
             "between grid points per table, the worst in per cent with its difference in ps (the bound is 5% or 2 ps); the kit median is the median error of delays and slews against the "
             "kit's tables of the same corner, where the kit ships one (every other corner is declared "
             f"`unlike_kit` in `signoff/{name}.toml`)."
             + (" The arcs items are signoff's items of the corner that passed, of all it judged, and the cells "
                "left out are those whose documents' bench misses 10% (see Cells left out)." if twins is not None
                else ""), ""]
    if twins is not None:
        lines += ["| corner | arcs items | delay, on grid | delay, between | slew, on grid | slew, between | kit median "
                  "| left out by the bench |", "|---|---|---|---|---|---|---|---|"]
    else:
        lines += ["| corner | delay, on grid | delay, between | slew, on grid | slew, between | kit median |",
                  "|---|---|---|---|---|---|"]
    shipped = [corner for corner in corners if corner_shipped(signoff_report, corner)]
    before = []
    for corner in corners:
        source, label = signoff_report, corner
        if corner not in shipped:
            if earlier is None or not corner_shipped(earlier[1], corner):
                lines.append(f"| {corner} | left out of the release, no lib in signoff/{name}.toml | | | | |"
                             + (" | |" if twins is not None else ""))
                continue
            source, label = earlier[1], f"{corner}, left out"
            before.append(corner)
        worst = corner_arcs(source, corner)
        cells = [f"{worst[(kind, place)][0]:.2f}% ({worst[(kind, place)][1]:.2f} ps)" for kind in ("delay", "slew")
                 for place in ("on", "between")]
        median = "not compared, unlike_kit" if corner in (unlike or {}) \
            else f"{corner_median(source, corner, flavour):.1f}%"
        if twins is None:
            lines.append(f"| {label} | " + " | ".join(cells) + f" | {median} |")
            continue
        items = corner_items(source, corner)
        passed = sum(item.get("status") == "pass" for item in items)
        left = ", ".join(kit.short_name(cell) for cell in sorted(bench_misses(read_bench(corner, flavour)[1])))
        lines.append(f"| {label} | {passed} of {len(items)} | " + " | ".join(cells)
                     + f" | {median} | {left or 'none'} |")
    if before:
        lines += ["", f"The figures of {', '.join(before)} are those of an earlier sign-off of the same libraries, "
                  f"`{earlier[0]}`, made before the corner was left out of `signoff/{name}.toml`. Its row in "
                  "`signoff/pending` gives the reason."]

    if twins is not None:
        missing = sorted(kit.short_name(row["cell"]) for row in twins if row["twin"] is None
                         and row["corner"] == twins[0]["corner"])
        lines += ["", f"## hd cells beside their {short} twins", "",
                  f"Each hd cell of the first release is set beside its twin in {kit.library()} at the corners that "
                  "both kits ship, from the Liberty of each as written before any cell is left out. The capacitance "
                  "is each input's `capacitance`. The delay is that of the default group of the hd cell's first arc "
                  "by output and related pin, looked up at the middle slew and load of the hd cell's grid at that "
                  f"corner. The {short} value is interpolated bilinearly in the {short} table at the same load and "
                  "at the same 20 to 80% input edge, which is the hd slew times hd's `slew_derate_from_library` "
                  f"divided by {short}'s ({derates_text(twins)})."]
        if missing:
            lines += ["", f"Finding: {kit.library()} has no twin of {', '.join(missing)}, so "
                      + ("that cell is" if len(missing) == 1 else "those cells are")
                      + " compared with nothing. This is a finding of the comparison, not a miss of the release."]
        lines += [""] + twin_lines(twins, kit.library())

    if delays is not None:
        row = delays[0]
        lines += ["", "## Delay by corner", "",
                  "Rise / fall delay in ps of one arc of each cell (its default group), from the Liberty of every "
                  "corner as written before any cell is left out, looked up at the middle slew and load of the "
                  f"cell's {ORDER_CORNER} grid. Rows go by temperature, and from ss to ff within one.", ""]
        lines += delay_table(delays)
        misses = order_misses(delays)
        lines += ["", "Out of order (ss slowest and ff fastest at each temperature, among the corners at their "
                  "process's own supply): " + ("; ".join(misses) if misses else "none.")]

    if supplies:
        lines += ["", "## Delay by supply", "",
                  "Rise / fall delay in ps of one arc of each cell at every process and temperature with two or more "
                  "supplies, read from the stored points (so a cell that a corner's library leaves out counts too). "
                  "At each point the delay is that of the arc's slowest condition, and every supply is looked up at "
                  "the middle slew and load of the cell's grid at the lowest supply. The delay of each edge must "
                  "fall strictly with rising supply.", ""]
        lines += supply_table(supplies)
        misses = supply_misses(supplies)
        lines += ["", "Out of order: " + ("; ".join(misses) if misses else "none.")]

    lines += ["", "## Effort", "",
              "Summed over every `uvoc char` run of the corner (a resumed or split run adds up). CPU is ngspice's "
              "own time.", "",
              "| corner | runs | points | measured | CPU (s) | CPU a point (s) | wall (s) | workers |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        runs = read_runs(corner, flavour)
        per_point = f"{runs['cpu_s_per_point']:.3f}" if runs["cpu_s_per_point"] is not None else "-"
        lines.append(f"| {corner} | {runs['runs']} | {runs['points_planned']} | {runs['points_measured']} "
                     f"| {runs['ngspice_cpu_s']:.0f} | {per_point} | {runs['wall_s']:.0f} "
                     f"| {', '.join(str(w) for w in runs['workers'])} |")

    lines += ["", "## Documents' bench and max_capacitance", "",
              "Worst errors of the table lookup against the whole bench (bound 10%), and the output slew of a "
              "second simulation at the written max_capacitance of one output (bound 5% of "
              "default_max_transition where an arc sets the limit).", "",
              "| corner | bench arcs | worst delay | worst slew | max_capacitance pin | load (fF) | output slew (ps) "
              "| error | result | shipped library |", "|---|---|---|---|---|---|---|---|---|---|"]
    left = []
    for corner in corners:
        whole, arcs, limit = read_bench(corner, flavour)
        left += [(corner, cell, found) for cell, found in sorted(bench_misses(arcs).items())]
        delay = max(arcs, key=lambda item: abs(item["delay_error"]))["delay_error"]
        slew = max(arcs, key=lambda item: abs(item["slew_error"]))["slew_error"]
        passed = all(item["passed"] for item in arcs)
        library = "pass" if shipped_bench_passes(corner, whole, flavour) else "miss"
        lines.append(f"| {corner} | {len(arcs)}, {'pass' if passed else 'miss'} | {100 * delay:+.2f}% "
                     f"| {100 * slew:+.2f}% | {kit.short_name(limit['cell'])} {limit['output']} "
                     f"| {1000 * limit['max_capacitance_pf']:.3f} | {1000 * limit['slew_ns']:.1f} "
                     f"| {100 * limit['error']:+.2f}% | {'pass' if limit['passed'] else 'miss'} | {library} |")
    lines += ["", "The last column is the whole bench of the library as shipped: every arc, the pin capacitance "
              "and the max_capacitance simulation. Where the bench leaves cells out, it is simulated again on the "
              "library without them (`uvoc bench --name shipped`)."]

    lines += ["", "## Cells left out", ""]
    if left:
        lines += ["A cell whose documents' bench misses 10% at a corner is left out of that corner's library and "
                  f"stands in `signoff/pending` as `{name}:liberty:CELL/CORNER/present`. The last column counts the "
                  "arcs over 10% that no single pin capacitance would bring within 10% (no factor from 0.50 to "
                  f"2.00 on the lookup load passes both delay and slew, `{bench_report_name(flavour)}`).", "",
                  "| corner | cell | bench arcs over 10% | worst delay | worst slew | no capacitance serves |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {kit.short_name(cell)} | {count} | {100 * delay:+.2f}% | {100 * slew:+.2f}% "
                  f"| {unserved} |" for corner, cell, (count, delay, slew, unserved) in left]
    else:
        lines.append("None: every cell passes the documents' bench at every corner.")

    if plain_report is not None:
        lines += ["", "## Both flavours at the kit's corners", "",
                  "Kit median of each flavour (signoff's bound: 25% on plain netlists, 10% on netlists with "
                  "parasitics), and the cells that the documents' bench leaves out of each flavour's library.", "",
                  "| corner | kit median, plain | kit median, " + flavour + " | left out, plain | left out, " + flavour
                  + " |", "|---|---|---|---|---|"]
        for corner in corners:
            if corner not in KIT_CORNERS:
                continue
            medians = []
            for found, kind in ((plain_report, "plain"), (signoff_report, flavour)):
                medians.append(f"{corner_median(found, corner, kind):.2f}%" if corner_shipped(found, corner)
                               or f"kit_median_error_{corner}_{kind}_pct" in found.get("figures", {})
                               else "left out, see signoff/pending")
            outs = [", ".join(cell[len(PREFIX):] for cell in sorted(bench_misses(read_bench(corner, kind)[1])))
                    or "none" for kind in ("plain", flavour)]
            lines.append(f"| {corner} | {medians[0]} | {medians[1]} | {outs[0]} | {outs[1]} |")

    lines += ["", "## Errors against the kit's tables", ""]
    for corner in shipped:
        if corner in (unlike or {}):
            continue
        path = os.path.join(BUILD, "signoff", name, "models", f"reference.{corner}.csv")
        lines += [f"    {line}" if line else "" for line in report.histogram_lines(corner, path,
                                                                                    report.read_reference(path))]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    from .char import plan

    parser = argparse.ArgumentParser(prog="python -m uvoc.release")
    parser.add_argument("--corners", metavar="C,...", help="write the release report for these corners")
    parser.add_argument("--flavour", choices=plan.FLAVOURS, default="plain")
    parser.add_argument("--library", metavar="KIT", help="the kit whose twins were released (default the hd kit)")
    parser.add_argument("--leave-out", metavar="CORNER",
                        help="write shipped.txt and left_out.txt of a corner from its bench, for the cells of --cells")
    parser.add_argument("--chains", action="append", default=[], metavar="PATHS.json",
                        help="with --leave-out, uvoc path's paths.json of a run on the fanout-1 chains")
    parser.add_argument("--cells", action="append", metavar="FILE")
    parser.add_argument("--delays", metavar="C,...",
                        help="look up the delay of one arc of each cell at these corners into build/release")
    parser.add_argument("--supplies", metavar="C,...",
                        help="the delay of one arc of each cell of --cells by supply, from the stored points of "
                             "these corners, into build/release")
    parser.add_argument("--twins", metavar="C,...",
                        help="set each hd cell beside its twin of --library at these corners into build/release")
    parser.add_argument("--subset", metavar="C,...",
                        help="write the flavour's release configuration cut down to these corners to --output")
    parser.add_argument("--config", help="the configuration that signoff ran, when not the flavour's own")
    parser.add_argument("--signoff-log")
    parser.add_argument("--earlier", metavar="REPORT",
                        help="signoff's report.json of an earlier sign-off, for the figures of corners left out since")
    parser.add_argument("--command", default="scripts/release")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    from . import kit
    from .char import measure

    try:
        kit.select(args.library)
        name = config_name(args.flavour)
        if args.subset:
            if not args.output:
                parser.error("--subset needs --output")
            corners = [c.strip() for c in args.subset.split(",") if c.strip()]
            print(subset_config(args.flavour, corners, args.output))
            return 0
        if args.leave_out:
            if not args.cells:
                parser.error("--leave-out needs --cells")
            cells = plan.read_cell_list(args.cells)
            for line in leave_out(args.leave_out, cells, args.flavour, args.chains):
                print(f"left out: {line}")
            return 0
        if args.twins:
            if kit.library() == kit.LIBRARY:
                parser.error("--twins needs --library with a kit other than the hd kit")
            corners = [c.strip() for c in args.twins.split(",") if c.strip()]
            rows = twin_rows(corners, measure.load_grids(plan.GRIDS))
            path = twins_path()
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                json.dump(rows, handle, indent=1)
            for line in twin_lines(rows, kit.library()):
                print(line)
            return 0
        if args.supplies:
            if not args.cells:
                parser.error("--supplies needs --cells")
            corners = [c.strip() for c in args.supplies.split(",") if c.strip()]
            rows = supply_rows(corners, plan.read_cell_list(args.cells), measure.load_grids(plan.grids_path()),
                               args.flavour)
            path = supplies_path(args.flavour)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                json.dump(rows, handle, indent=1)
            misses = supply_misses(rows)
            for line in supply_table(rows) + misses:
                print(line)
            return 1 if misses else 0
        if args.delays:
            corners = [c.strip() for c in args.delays.split(",") if c.strip()]
            pattern = flavour_path("lib", args.flavour, "{corner}", "*.lib")
            rows = delay_rows(corners, measure.load_grids(plan.GRIDS), pattern)
            path = delays_path(args.flavour)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                json.dump(rows, handle, indent=1)
            for line in delay_table(rows) + order_misses(rows):
                print(line)
            return 0
        if not args.corners:
            parser.error("give --corners, --delays, --supplies, --twins, --leave-out or --subset")
        corners = [c.strip() for c in args.corners.split(",") if c.strip()]
        signoff_report = report.load(os.path.join(BUILD, "signoff", name, "report.json"))
        plain_report = None if args.flavour == "plain" else \
            report.load(os.path.join(BUILD, "signoff", NAME, "report.json"))
        log = args.signoff_log or os.path.join(BUILD, f"signoff-{name}.log")
        hd = kit.library() == kit.LIBRARY
        supplies = None
        if hd and supply_groups(corners):
            supplies = read_supplies(supplies_path(args.flavour))
            expected = {name for names in supply_groups(corners).values() for name in names}
            found = {name for row in supplies for name in row["delay_ns"]}
            if found != expected:
                raise ReportError(f"the delays by supply in {supplies_path(args.flavour)} are of "
                                  f"{', '.join(sorted(found)) or 'no corner'}, not of {', '.join(sorted(expected))}")
        text = render(corners, signoff_report, report.verdict(log), args.command, report.commit(),
                      read_delays(delays_path(args.flavour)) if hd else None,
                      unlike_kit(os.path.join("signoff", f"{name}.toml")), args.flavour, args.config, plain_report,
                      None if hd else read_twins(twins_path()),
                      (args.earlier, report.load(args.earlier)) if args.earlier else None, supplies)
    except (ReportError, OSError, kit.KitError, measure.MeasureError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    output = args.output or os.path.join("reports", f"{name}.md")
    with open(output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
