from liberty.parser import parse_liberty

from .. import kit
from ..char import measure, tables

RELATIVE = 1e-6
TABLES = (("cell_rise", "rise", 0), ("rise_transition", "rise", 1),
          ("cell_fall", "fall", 0), ("fall_transition", "fall", 1))


class CheckError(Exception):
    pass


def equal(written, stored, relative=RELATIVE):
    """A written value equals a stored one within the rounding of seven significant digits."""
    return abs(written - stored) <= relative * abs(stored)


def read_cell(path, cell):
    try:
        with open(path) as handle:
            library = parse_liberty(handle.read())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    except Exception as error:
        raise CheckError(f"{path}: cannot parse Liberty: {error}") from None
    found = [g for g in library.get_groups("cell") if kit.liberty_text(g.args[0]) == cell]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} cell groups named {cell}")
    return found[0]


def written_groups(cell_group, path):
    """Every timing group of a written cell as (output, related, when, sense, group)."""
    groups = []
    for pin in cell_group.get_groups("pin"):
        output = kit.liberty_text(pin.args[0])
        for timing in pin.get_groups("timing"):
            fields = []
            for name in ("related_pin", "timing_sense"):
                if timing[name] is None:
                    raise CheckError(f"{path}: {output}: a timing group has no {name}")
                fields.append(kit.liberty_text(timing[name]))
            when = kit.liberty_text(timing["when"]) if timing["when"] is not None else ""
            groups.append((output, fields[0], when, fields[1], timing))
    return groups


def numbers(group, name, path, label):
    try:
        if name == "values":
            return [kit.liberty_floats(row) for row in group[name]]
        return kit.liberty_floats(group[name])
    except (TypeError, ValueError, IndexError):
        raise CheckError(f"{path}: {label}: {name} cannot be read") from None


def compare_index(written, grid, label):
    if len(written) != len(grid) or not all(equal(w, g) for w, g in zip(written, grid)):
        return [f"{label}: index {written} differs from the grid {grid}"]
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


def check_tables(plan, omitted, path, grid):
    """Every index of the written cell equals its grid and every entry the stored point it came from."""
    cell = plan.view.name
    slews, loads = grid
    try:
        expected = tables.assemble(plan, plan.store.points, omitted)
    except tables.TableError as error:
        raise CheckError(str(error)) from None
    wanted = {}
    for output, timings in expected.items():
        for timing in timings:
            key = (output, timing.related, timing.when, "" if timing.when else timing.sense)
            wanted[key] = timing
    findings = []
    seen = set()
    for output, related, when, sense, group in written_groups(read_cell(path, cell), path):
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
    for key in sorted(set(wanted) - seen):
        output, related, when, sense = key
        findings.append(f"{group_label(cell, output, related, when, sense)}: stored but not written")
    return findings


def check_senses(view, path):
    """The timing_sense of every written group equals the sense that the arcs of the netlist give it."""
    findings = []
    defaults = {}
    for output, related, when, sense, group in written_groups(read_cell(path, view.name), path):
        label = group_label(view.name, output, related, when, sense)
        try:
            arc = view.arc(output, related)
        except KeyError:
            findings.append(f"{label}: the netlist has no such arc")
            continue
        if not when:
            defaults.setdefault((output, related), []).append(sense)
            continue
        conditions = [c for c in arc.conditions if c.when() == when]
        if len(conditions) != 1:
            findings.append(f"{label}: the netlist gives no condition {when}")
        elif conditions[0].sense != sense:
            findings.append(f"{label}: written {sense}, the netlist gives {conditions[0].sense}")
    for (output, related), senses in sorted(defaults.items()):
        arc = view.arc(output, related)
        if sorted(senses) != sorted(arc.senses):
            findings.append(f"{view.name} {related}->{output}: default groups written {sorted(senses)}, "
                            f"the netlist gives {sorted(arc.senses)}")
    return findings


def check_cell(plan, omitted, path, grids):
    try:
        grid = measure.grid_for(grids, plan.view.name, kit.header_corner(plan.corner))
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return check_tables(plan, omitted, path, grid) + check_senses(plan.view, path)
