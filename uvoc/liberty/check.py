import json
import math
import os

import numpy as np

from .. import kit
from ..char import measure, store, tables
from ..stats import lvf
from . import read, writer

RELATIVE = 1e-6
TABLES = (("cell_rise", "rise", 0), ("rise_transition", "rise", 1),
          ("cell_fall", "fall", 0), ("fall_transition", "fall", 1))
EDGES = ("rise", "fall")
SIGMA_TABLES = (("ocv_sigma_cell_rise", "rise", "delay"), ("ocv_sigma_rise_transition", "rise", "transition"),
                ("ocv_sigma_cell_fall", "fall", "delay"), ("ocv_sigma_fall_transition", "fall", "transition"))
SIGMA_TYPE = "early_and_late"


class CheckError(Exception):
    pass


def equal(written, stored, relative=RELATIVE):
    """A written value equals a stored one within the rounding of seven significant digits."""
    return abs(written - stored) <= relative * abs(stored)


def read_library(path):
    try:
        return read.Library.read(path)
    except read.LibertyError as error:
        raise CheckError(str(error)) from None


def read_cell(path, cell, library=None):
    """The cell group of a written file."""
    try:
        return (library or read_library(path)).cell(cell).group
    except read.LibertyError as error:
        raise CheckError(str(error)) from None


def written_groups(cell_group, path):
    """Every timing group of a written cell as (output, related, when, sense, group)."""
    groups = []
    for pin in cell_group.get_groups("pin"):
        output = read.text(pin.args[0])
        for timing in pin.get_groups("timing"):
            fields = []
            for name in ("related_pin", "timing_sense"):
                if timing[name] is None:
                    raise CheckError(f"{path}: {output}: a timing group has no {name}")
                fields.append(read.text(timing[name]))
            when = read.text(timing["when"]) if timing["when"] is not None else ""
            groups.append((output, fields[0], when, fields[1], timing))
    return groups


def numbers(group, name, path, label):
    try:
        if name == "values":
            return [read.floats(row) for row in group[name]]
        return read.floats(group[name])
    except (TypeError, ValueError, IndexError):
        raise CheckError(f"{path}: {label}: {name} cannot be read") from None


def compare_index(written, grid, label, source="the grid"):
    if len(written) != len(grid) or not all(equal(w, g) for w, g in zip(written, grid)):
        return [f"{label}: index {written} differs from {source} {grid}"]
    return []


def compare_values(written, stored, label):
    """Every entry of a written table against the stored matrix, with the first entries that differ."""
    if len(written) != stored.shape[0] or any(len(row) != stored.shape[1] for row in written):
        return [f"{label}: table is {len(written)} rows, expected {stored.shape[0]} by {stored.shape[1]}"]
    found = []
    for i, row in enumerate(written):
        for j, value in enumerate(row):
            if not equal(value, float(stored[i, j])):
                found.append(f"{label}: entry ({i}, {j}) is {value:.7g}, stored {float(stored[i, j]):.7g}")
    return found


def group_label(cell, output, related, when, sense):
    return f"{cell} {related}->{output} " + (f"when {when}" if when else f"default {sense}")


def stored_sigmas(plan, omitted):
    """(sigmas, indices) as tables.assemble takes them, each standard deviation computed here from the
    samples in samples.csv under the keys of the current decks; None for a cell without an LVF run."""
    label = plan.view.name
    try:
        settings = lvf.read_settings(plan.folder)
        if settings is None:
            return None
        cell = lvf.CellSamples(plan, omitted)
        cell.store.load(strict=True)
        gathered = cell.values(settings[1], settings[0])
    except (lvf.LvfError, store.StoreError) as error:
        raise CheckError(str(error)) from None
    shape = (len(cell.slew_indices), len(cell.load_indices))
    sigmas = {}
    for group, by_point in gathered.items():
        found = {name: np.full(shape, np.nan) for name in ("delay", "transition", "delay_mean", "transition_mean")}
        for (slew_index, load_index), values in by_point.items():
            data = np.asarray(values, dtype=float)
            if data.shape != (settings[0], 2) or not np.all(np.isfinite(data)):
                raise CheckError(f"{label} {group[1]}->{group[0]} {group[3]}: the samples at slew index {slew_index} "
                                 f"and load index {load_index} are not {settings[0]} finite pairs")
            i, j = cell.slew_indices.index(slew_index), cell.load_indices.index(load_index)
            found["delay"][i, j], found["transition"][i, j] = data.std(axis=0, ddof=1)
            found["delay_mean"][i, j], found["transition_mean"][i, j] = data.mean(axis=0)
        sigmas[group] = tables.Sigma(**found)
    return sigmas, (cell.slew_indices, cell.load_indices)


def without_sigma(folder):
    try:
        return lvf.read_without_sigma(folder)
    except lvf.LvfError as error:
        raise CheckError(str(error)) from None


def check_sigma_tables(library, group, timing, indices, grid, path, label, without="the cell has no LVF run"):
    """The four ocv_sigma tables of a written group against the stored sigmas; a group of a cell without an
    LVF run, or of one listed without sigma tables, carries none."""
    findings = []
    names = [name for name, _, _ in SIGMA_TABLES]
    for stray in sorted({g.group_name for g in group.groups if g.group_name.startswith("ocv_")} - set(names)):
        findings.append(f"{label}: {stray} is not a table that uvoc writes")
    if indices is None:
        for name in names:
            if group.get_groups(name):
                findings.append(f"{label} {name}: written, but {without}")
        return findings
    slews = [grid[0][i] for i in indices[0]]
    loads = [grid[1][j] for j in indices[1]]
    for name, edge, part in SIGMA_TABLES:
        found = group.get_groups(name)
        table = f"{label} {name}"
        if len(found) != 1:
            findings.append(f"{table}: {len(found)} tables, the cell's LVF run gives one" if found
                            else f"{table}: missing, the cell's LVF run gives it")
            continue
        written = found[0]
        kind = read.text(written["sigma_type"]) if written["sigma_type"] is not None else None
        if kind != SIGMA_TYPE:
            findings.append(f"{table}: sigma_type {kind}, expected {SIGMA_TYPE}")
        try:
            template = library.template(read.text(written.args[0]), table) if written.args else None
        except read.LibertyError:
            template = None
        if template is None or tuple(read.text(template[v]) if template[v] is not None else None
                                     for v in ("variable_1", "variable_2")) != read.TABLE_VARIABLES:
            findings.append(f"{table}: no template of input_net_transition by total_output_net_capacitance")
        findings += compare_index(numbers(written, "index_1", path, table), slews, f"{table} index_1",
                                  "the first, middle and last grid slews")
        findings += compare_index(numbers(written, "index_2", path, table), loads, f"{table} index_2",
                                  "the first, middle and last grid loads")
        values = numbers(written, "values", path, table)
        findings += [f"{table}: entry ({i}, {j}) is negative ({value:.7g})"
                     for i, row in enumerate(values) for j, value in enumerate(row) if value < 0]
        findings += compare_values(values, getattr(timing.sigmas[edge], part), table)
    return findings


def check_tables(plan, omitted, path, grid):
    """Every index of the written cell equals its grid and every entry the stored point it came from; with
    an LVF run, every sigma table equals the stored samples' standard deviations at the sigma points."""
    cell = plan.view.name
    slews, loads = grid
    listed = cell in without_sigma(os.path.dirname(path))
    sigmas = None if listed else stored_sigmas(plan, omitted)
    without = f"{lvf.WITHOUT_SIGMA} lists the cell without sigma tables" if listed else "the cell has no LVF run"
    try:
        expected = tables.assemble(plan, plan.store.points, omitted, sigmas)
    except tables.TableError as error:
        raise CheckError(str(error)) from None
    wanted = {}
    for output, timings in expected.items():
        for timing in timings:
            key = (output, timing.related, timing.when, "" if timing.when else timing.sense)
            wanted[key] = timing
    findings = []
    seen = set()
    library = read_library(path)
    for output, related, when, sense, group in written_groups(read_cell(path, cell, library), path):
        key = (output, related, when, "" if when else sense)
        label = group_label(cell, output, related, when, sense)
        if key not in wanted or key in seen:
            findings.append(f"{label}: no such group in the stored points" if key not in wanted
                            else f"{label}: written twice")
            continue
        seen.add(key)
        for table, edge, part in TABLES:
            found = group.get_groups(table)
            if len(found) != 1:
                findings.append(f"{label}: {len(found)} {table} tables")
                continue
            name = f"{label} {table}"
            findings += compare_index(numbers(found[0], "index_1", path, name), slews, f"{name} index_1")
            findings += compare_index(numbers(found[0], "index_2", path, name), loads, f"{name} index_2")
            findings += compare_values(numbers(found[0], "values", path, name), wanted[key].tables[edge][part], name)
        findings += check_sigma_tables(library, group, wanted[key], sigmas and sigmas[1], grid, path, label, without)
    for key in sorted(set(wanted) - seen):
        output, related, when, sense = key
        findings.append(f"{group_label(cell, output, related, when, sense)}: stored but not written")
    return findings


def check_senses(view, path):
    """The timing_sense of every written group equals the sense that the arcs of the netlist give it, and
    its sdf_cond the SDF form of its when."""
    findings = []
    defaults = {}
    for output, related, when, sense, group in written_groups(read_cell(path, view.name), path):
        label = group_label(view.name, output, related, when, sense)
        sdf_cond = read.text(group["sdf_cond"]) if group["sdf_cond"] is not None else ""
        try:
            arc = view.arc(output, related)
        except KeyError:
            findings.append(f"{label}: the netlist has no such arc")
            continue
        if not when:
            defaults.setdefault((output, related), []).append(sense)
            if sdf_cond:
                findings.append(f"{label}: sdf_cond \"{sdf_cond}\" written without a when")
            continue
        conditions = [c for c in arc.conditions if c.when() == when]
        if len(conditions) != 1:
            findings.append(f"{label}: the netlist gives no condition {when}")
            continue
        if conditions[0].sense != sense:
            findings.append(f"{label}: written {sense}, the netlist gives {conditions[0].sense}")
        if sdf_cond != conditions[0].sdf_cond():
            findings.append(f"{label}: sdf_cond \"{sdf_cond}\", the when gives \"{conditions[0].sdf_cond()}\"")
    for (output, related), senses in sorted(defaults.items()):
        arc = view.arc(output, related)
        if sorted(senses) != sorted(arc.senses):
            findings.append(f"{view.name} {related}->{output}: default groups written {sorted(senses)}, "
                            f"the netlist gives {sorted(arc.senses)}")
    return findings


def capacitance_unit(library, path):
    """The capacitive_load_unit of a written library, in pF."""
    try:
        scale = library.capacitance_unit() / 1e-12
    except read.LibertyError as error:
        raise CheckError(str(error)) from None
    if not scale > 0 or not math.isfinite(scale):
        raise CheckError(f"{path}: capacitive_load_unit {library.group['capacitive_load_unit']} cannot be read")
    return scale


def read_limits(folder):
    """The max_capacitance of every output as limits.json beside the Liberty gives it, in pF, and the
    default_max_transition in ns at which it was taken."""
    path = os.path.join(folder, "limits.json")
    try:
        with open(path) as handle:
            entries = json.load(handle)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise CheckError(f"{path}: cannot parse: {error}") from None
    if not isinstance(entries, dict):
        raise CheckError(f"{path}: not a table of outputs")
    limits, transitions = {}, {}
    for key, entry in entries.items():
        for name, found in (("max_capacitance_pf", limits), ("default_max_transition_ns", transitions)):
            value = entry.get(name) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise CheckError(f"{path}: {key}: {name} {value!r} is not a positive number")
            found[key] = float(value)
    return limits, transitions, path


def pin_number(pin, name, label):
    """A pin attribute written exactly once as one number, else the finding."""
    found = pin.get_attributes(name)
    if len(found) != 1:
        return None, f"{label} {name}: written {len(found)} times"
    try:
        values = read.floats(found[0])
    except (TypeError, ValueError):
        values = []
    if len(values) != 1:
        return None, f"{label} {name}: {found[0]} is not a number"
    return values[0], None


def compare_pin(pin, name, expected, unit, label, source):
    """A written pin attribute against a value in pF from source."""
    value, finding = pin_number(pin, name, label)
    if finding:
        return [finding]
    if not equal(value, expected / unit):
        return [f"{label} {name}: written {value:.7g}, {source} {expected / unit:.7g}"]
    return []


def check_capacitances(plan, path):
    """Every input capacitance against the stored charge points, every max_capacitance against limits.json."""
    view = plan.view
    cell = view.name
    library = read_library(path)
    unit = capacitance_unit(library, path)
    try:
        stored = tables.capacitances(plan, plan.capacitance_rows()[0], plan.store.points)
    except (tables.TableError, measure.MeasureError) as error:
        raise CheckError(str(error)) from None
    limits, transitions, limits_path = read_limits(os.path.dirname(path))
    try:
        transition = library.number("default_max_transition") * library.time_unit() / 1e-9
    except read.LibertyError as error:
        raise CheckError(str(error)) from None
    pins = {}
    for pin in read_cell(path, cell, library).get_groups("pin"):
        pins.setdefault(read.text(pin.args[0]), []).append(pin)
    findings = [f"{cell} {name}: the netlist has no such pin"
                for name in sorted(set(pins) - set(view.logic.inputs) - set(view.logic.outputs))]
    for name in list(view.logic.inputs) + list(view.logic.outputs):
        if len(pins.get(name, [])) != 1:
            findings.append(f"{cell} {name}: {len(pins.get(name, []))} pin groups")
    for name in view.logic.inputs:
        if len(pins.get(name, [])) != 1:
            continue
        rise, fall = stored[name]["rise"], stored[name]["fall"]
        for attribute, expected in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise),
                                    ("fall_capacitance", fall)):
            findings += compare_pin(pins[name][0], attribute, expected, unit, f"{cell} {name}", "stored")
    for name in view.logic.outputs:
        key = f"{cell}/{name}"
        if key not in limits:
            raise CheckError(f"{limits_path}: no max_capacitance_pf for {key}")
        if len(pins.get(name, [])) == 1:
            findings += compare_pin(pins[name][0], "max_capacitance", limits[key], unit, f"{cell} {name}",
                                    "limits.json gives")
        if not equal(transitions[key], transition):
            findings.append(f"{cell} {name}: limits.json takes max_capacitance at {transitions[key]:.7g} ns, the "
                            f"Liberty's default_max_transition is {transition:.7g} ns")
    return findings


def written_waveforms(library, path):
    """Every normalized_driver_waveform group of a written library, by its driver_waveform_name."""
    groups = {}
    for group in library.group.get_groups("normalized_driver_waveform"):
        if group["driver_waveform_name"] is None:
            raise CheckError(f"{path}: a normalized_driver_waveform group has no driver_waveform_name")
        groups.setdefault(read.text(group["driver_waveform_name"]), []).append(group)
    return groups


def check_waveforms(plan, path):
    """Every written driver waveform against the stored twin that it was written from, row by row, and every
    input's driver_waveform_rise and driver_waveform_fall against the name of its own group."""
    cell = plan.view.name
    library = read_library(path)
    stored = {writer.waveform_name(cell, pin, edge): record for (pin, edge), record in plan.waveforms.items()}
    written = written_waveforms(library, path)
    findings = []
    for name in sorted(written):
        label = f"{cell} driver waveform {name}"
        if name not in stored:
            findings.append(f"{label}: written but not stored")
            continue
        if len(written[name]) > 1:
            findings.append(f"{label}: written {len(written[name])} times")
            continue
        group, record = written[name][0], stored[name]
        slews = [row["slew"] for row in record["rows"]]
        findings += compare_index(numbers(group, "index_1", path, label), slews, f"{label} index_1",
                                  "the stored slews")
        findings += compare_index(numbers(group, "index_2", path, label), record["levels"], f"{label} index_2",
                                  "the stored levels")
        findings += compare_values(numbers(group, "values", path, label),
                                   np.array([row["times"] for row in record["rows"]], dtype=float), label)
    findings += [f"{cell} driver waveform {name}: stored but not written" for name in sorted(set(stored) - set(written))]

    pins = {read.text(pin.args[0]): pin for pin in read_cell(path, cell, library).get_groups("pin")}
    for pin in plan.view.logic.inputs:
        if pin not in pins:
            continue
        for edge in EDGES:
            attribute = f"driver_waveform_{edge}"
            found = pins[pin].get_attributes(attribute)
            own = writer.waveform_name(cell, pin, edge)
            if len(found) != 1:
                findings.append(f"{cell} {pin} {attribute}: written {len(found)} times")
            elif read.text(found[0]) != own:
                findings.append(f"{cell} {pin} {attribute}: names {read.text(found[0])}, its own group is {own}")
    return findings


def check_cell(plan, omitted, path, grids):
    try:
        from ..char import plan as plan_module

        grid = plan_module.corner_grid(grids, plan.view.name, plan.corner)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return (check_tables(plan, omitted, path, grid) + check_senses(plan.view, path) + check_capacitances(plan, path)
            + check_waveforms(plan, path))


def command(args):
    """uvoc check: every split Liberty file of a corner against its stored points and arcs."""
    import glob
    import os

    from ..char import plan as plan_module

    grids = measure.load_grids(args.grids)
    chosen = plan_module.named_corners(args.corner, args.vdd)
    if args.lib and len(chosen) > 1:
        raise CheckError("--lib names the Liberty of one corner, and --vdd gives several")
    code = 0
    for corner in chosen:
        folder = args.lib or plan_module.lib_folder(corner, args.flavour)
        files = sorted(glob.glob(os.path.join(folder, "*.lib")))
        if not files:
            raise CheckError(f"no Liberty under {folder}")
        findings = [f"{os.path.join(folder, lvf.WITHOUT_SIGMA)} lists {cell}, which has no Liberty file here"
                    for cell in sorted(without_sigma(folder) - {os.path.basename(path)[:-4] for path in files})]
        for path in files:
            cell = os.path.basename(path)[:-4]
            plan, omitted = plan_module.stored_plan(corner, cell, grids, args.flavour)
            found = check_cell(plan, omitted, path, grids)
            print(f"check {cell}: {len(found)} findings")
            findings += found
        for finding in findings:
            print(f"  {finding}")
        print(f"check {corner.name}: {len(files)} cells, {len(findings)} findings")
        code = code or (1 if findings else 0)
    return code
