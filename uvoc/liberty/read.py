import bisect
import glob
import gzip
import os
import re
from functools import lru_cache

import numpy as np
from liberty.parser import parse_liberty

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
EDGES = ("rise", "fall")
HEADER = ["time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
          "input_threshold_pct_rise", "input_threshold_pct_fall",
          "output_threshold_pct_rise", "output_threshold_pct_fall",
          "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
          "slew_derate_from_library", "default_max_transition", "leakage_power_unit",
          "pulling_resistance_unit"]
HEADER_NUMBERS = [name for name in HEADER if name.endswith(("_pct_rise", "_pct_fall"))] + \
                 ["slew_derate_from_library", "default_max_transition"]
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


def text(value):
    """A parsed attribute or argument as plain text."""
    if isinstance(value, list):
        value = value[0]
    return str(value).strip('"')


def floats(value):
    return [float(x) for x in text(value).replace("\\", "").split(",") if x.strip()]


def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation of table[i][j] over xs by ys, linear beyond the last interval."""
    table = np.asarray(table, dtype=float)
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("interpolation needs two values on each axis")
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def same_when(first, second):
    return "".join(first.split()) == "".join(second.split())


# files

def stamp(path):
    """(path, modification time, size): the key of every cache here, so a rewritten file is read again."""
    try:
        status = os.stat(path)
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return path, status.st_mtime_ns, status.st_size


def file_text(path):
    return _file_text(stamp(path))


@lru_cache(maxsize=16)
def _file_text(key):
    """The text of a Liberty file; a name ending in .gz is read through gzip."""
    path = key[0]
    try:
        if path.endswith(".gz"):
            with gzip.open(path, "rt") as handle:
                return handle.read()
        with open(path) as handle:
            return handle.read()
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


_PARSE_PLACE = re.compile(r"line (\d+), position (\d+)")
_GROUP_OPEN = re.compile(r"^\s*(\w+\s*\([^)]*\))\s*\{")


def _enclosing(body, line):
    """The innermost group opened before a line of the text, as its header."""
    stack = []
    for number, text in enumerate(body.splitlines()[:line - 1], 1):
        match = _GROUP_OPEN.match(text)
        if match:
            stack.append(match.group(1))
        for _ in range(text.count("}") - (text.count("{") - (1 if match else 0))):
            if stack:
                stack.pop()
    return stack[-1] if stack else "the file"


def _parse(path, body, file_line=lambda line: line):
    try:
        return parse_liberty(body)
    except Exception as error:
        place = _PARSE_PLACE.search(str(error))
        if not place:
            raise LibertyError(f"{path}: cannot parse Liberty: {error}") from None
        line = int(place.group(1)) + 1
        lines = body.splitlines()
        text = lines[line - 1].strip() if line <= len(lines) else "the end of the text"
        raise LibertyError(f"{path}:{file_line(line)}: cannot parse Liberty in {_enclosing(body, line)} "
                           f"at '{text}': {error}") from None


def _head(path):
    """The library text before its first cell group."""
    content = file_text(path)
    match = re.search(r"^\s*cell\s*\(", content, re.M)
    return content[:match.start()] if match else content


def _group_end(path, content, start):
    depth = 0
    for position in range(content.index("{", start), len(content)):
        char = content[position]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise LibertyError(f"{path}: unbalanced braces after {content[start:content.index('{', start)].strip()}")


_ATTRIBUTE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.+?)\s*;\s*$", re.M)


def header(path):
    """The library's simple attributes before its first cell, as text; capacitive_load_unit as
    (number, unit)."""
    return _header(stamp(path))


@lru_cache(maxsize=16)
def _header(key):
    path = key[0]
    head = _head(path)
    attributes = {}
    depth = 0
    for line in head.splitlines():
        if depth == 1:
            match = _ATTRIBUTE.match(line)
            if match:
                attributes[match.group(1)] = match.group(2).strip('"')
        depth += line.count("{") - line.count("}")
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
    if unit:
        attributes["capacitive_load_unit"] = (float(unit.group(1)), unit.group(2))
    missing = [name for name in HEADER if name not in attributes]
    if missing:
        raise LibertyError(f"{os.path.basename(path)}: header lacks {', '.join(missing)}")
    for name in HEADER_NUMBERS:
        try:
            float(attributes[name])
        except ValueError:
            raise LibertyError(f"{os.path.basename(path)}: {name} is not a number") from None
    return attributes


def files(pattern):
    found = sorted(glob.glob(pattern))
    if not found:
        raise LibertyError(f"no Liberty file matches {pattern}")
    return found


def library_of(paths, cell):
    """The one file among paths whose library holds the cell."""
    found = [path for path in paths
             if re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', file_text(path))]
    if not found:
        raise LibertyError(f"{cell}: in none of the Liberty files ({len(paths)} read)")
    if len(found) > 1:
        raise LibertyError(f"{cell}: in more than one Liberty file: {', '.join(found)}")
    return found[0]


def read_corner(pattern, corner):
    """{cell: Cell} from the Liberty files of one corner, each library at its voltage and temperature."""
    cells = {}
    for path in files(pattern):
        library = Library.read(path)
        library.check_corner(corner)
        names = library.cell_names()
        if not names:
            raise LibertyError(f"{path}: no cell group")
        for name in names:
            if name in cells:
                raise LibertyError(f"{name}: in {cells[name].path} and {path}")
            cells[name] = library.cell(name)
    return cells


@lru_cache(maxsize=64)
def _read_cell(cls, key, cell):
    path = key[0]
    content = file_text(path)

    # plain finds first: a pattern search over a kit file takes several times longer
    start = next((found for found in (content.find(f'cell ("{cell}")'), content.find(f"cell ({cell})"))
                  if found >= 0), -1)
    if start < 0:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', content, re.M)
        if not match:
            raise LibertyError(f"{cell}: not in {os.path.basename(path)}")
        start = content.index("cell", match.start())
    body = content[start:_group_end(path, content, start)]
    head = _head(path).rstrip()

    # lines after the header are the cell's, which starts further down the file
    head_lines = head.count("\n") + 1
    cell_line = content.count("\n", 0, start) + 1
    return cls(path, _parse(path, f"{head}\n{body}\n}}\n",
                            lambda line: line if line <= head_lines else cell_line + line - head_lines - 1))


# library

class Library:
    def __init__(self, path, group):
        self.path = path
        self.group = group

    @classmethod
    def read(cls, path):
        return cls(path, _parse(path, file_text(path)))

    @classmethod
    def read_cell(cls, path, cell):
        """The library's header with one cell group, parsed alone; for large files such as the kit's."""
        return _read_cell(cls, stamp(path), cell)

    def attribute(self, name):
        value = self.group[name]
        if value is None:
            raise LibertyError(f"{self.path}: library has no {name}")
        return value

    def number(self, name):
        try:
            return float(text(self.attribute(name)))
        except ValueError:
            raise LibertyError(f"{self.path}: {name} {text(self.attribute(name))} is not a number") from None

    def time_unit(self):
        """Seconds per time unit."""
        written = text(self.attribute("time_unit"))
        match = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", written)
        if not match:
            raise LibertyError(f"{self.path}: time_unit {written} not understood")
        return float(match.group(1)) * TIME_UNITS[match.group(2)]

    def capacitance_unit(self):
        """Farads per capacitance unit."""
        unit = self.attribute("capacitive_load_unit")
        try:
            return float(unit[0]) * CAPACITANCE_UNITS[text(unit[1]).lower()]
        except (TypeError, IndexError, KeyError, ValueError):
            raise LibertyError(f"{self.path}: capacitive_load_unit {unit} not understood") from None

    def check_corner(self, corner):
        for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            if abs(self.number(name) - expected) > 1e-6:
                raise LibertyError(f"{self.path}: {name} {text(self.attribute(name))} "
                                   f"is not that of corner {corner.name}")

    def cell_names(self):
        return [text(g.args[0]) for g in self.group.get_groups("cell")]

    def cell(self, name):
        found = [g for g in self.group.get_groups("cell") if text(g.args[0]) == name]
        if len(found) != 1:
            raise LibertyError(f"{self.path}: {len(found)} cell groups named {name}")
        return Cell(self, found[0])

    def template(self, name, where):
        found = [t for t in self.group.get_groups("lu_table_template") if text(t.args[0]) == name]
        if len(found) != 1:
            raise LibertyError(f"{where}: {len(found)} lu_table_template groups named {name}")
        return found[0]

    def driver_waveform(self, name, where):
        """(slews, voltages, rows) of a normalized_driver_waveform group in library units."""
        chosen = [g for g in self.group.get_groups("normalized_driver_waveform")
                  if (text(g["driver_waveform_name"]) if g["driver_waveform_name"] is not None else None) == name]
        if len(chosen) != 1:
            label = f"'{name}'" if name else "without a name"
            raise LibertyError(f"{where}: {len(chosen)} normalized_driver_waveform groups {label}")
        group = chosen[0]
        label = f"{self.path}: driver waveform '{name}'"
        if not group.args or text(self.template(text(group.args[0]), label)["variable_1"]) != "input_net_transition":
            raise LibertyError(f"{label}: index_1 is not input_net_transition")
        try:
            slews = floats(group["index_1"])
            voltages = floats(group["index_2"])
            rows = [floats(row) for row in group["values"]]
        except (TypeError, ValueError):
            raise LibertyError(f"{label}: index or values missing or not numbers") from None
        if len(rows) != len(slews) or any(len(row) != len(voltages) for row in rows):
            raise LibertyError(f"{label}: {len(rows)} rows for {len(slews)} slews and {len(voltages)} voltages")
        return slews, voltages, rows


class Cell:
    """One cell group; times in ns and capacitances in pF where a method converts."""

    def __init__(self, library, group):
        self.library = library
        self.group = group
        self.path = library.path
        self.name = text(group.args[0])
        self.pins = {text(p.args[0]): p for p in group.get_groups("pin")}

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.path}: {self.name} has no pin {name}")
        return self.pins[name]

    def time_scale(self):
        return self.library.time_unit() / 1e-9

    def capacitance_scale(self):
        return self.library.capacitance_unit() / 1e-12

    def capacitance(self, pin, edge):
        value = self.pin(pin)[f"{edge}_capacitance"]
        if value is None:
            raise LibertyError(f"{self.path}: {self.name} pin {pin} has no {edge}_capacitance")
        try:
            return float(value) * self.capacitance_scale()
        except ValueError:
            raise LibertyError(f"{self.path}: {self.name} pin {pin}: {edge}_capacitance {value} "
                               "is not a number") from None

    def signal_pins(self):
        """{pin: {"direction", "function"}} of the signal pins."""
        return {name: {"direction": text(pin["direction"]),
                       "function": text(pin["function"]) if pin["function"] is not None else None}
                for name, pin in self.pins.items()}

    def pg_pins(self):
        return {text(group.args[0]): text(group["pg_type"]) for group in self.group.get_groups("pg_pin")}

    def timings(self):
        """(pin, group) of every timing group."""
        return [(name, timing) for name, pin in self.pins.items() for timing in pin.get_groups("timing")]

    def arcs(self):
        """{(output, related): set of senses} of the timing groups."""
        found = {}
        for name, timing in self.timings():
            found.setdefault((name, text(timing["related_pin"])), set()).add(text(timing["timing_sense"]))
        return found

    def whens(self):
        """(pin, related, when, sense) of every timing group that carries a when."""
        return [(name, text(timing["related_pin"]), text(timing["when"]), text(timing["timing_sense"]))
                for name, timing in self.timings() if timing["when"] is not None]

    def timing(self, output, related, when=None, sense=None):
        """The conditional group whose when equals the given one, or without a when the default group."""
        found = []
        for group in self.pin(output).get_groups("timing"):
            if group["related_pin"] is None or text(group["related_pin"]) != related:
                continue
            if sense is not None and text(group["timing_sense"]) != sense:
                continue
            written = group["when"]
            if written is None and when is None or \
                    written is not None and when is not None and same_when(text(written), when):
                found.append(group)
        if len(found) != 1:
            label = f"when {when}" if when is not None else " ".join(filter(None, ["default", sense, "group"]))
            raise LibertyError(f"{self.path}: {self.name} {related} -> {output}: {len(found)} timing groups "
                               f"match ({label})")
        return found[0]

    def arc_timing(self, arc, condition):
        if len(arc.conditions) == 1:
            return self.timing(arc.output, arc.related, None, condition.sense)
        return self.timing(arc.output, arc.related, condition.when())

    def raw_table(self, timing, name):
        """(index_1, index_2, values) of one table of a timing group, in library units."""
        groups = timing.get_groups(name)
        where = f"{self.path}: {self.name} {text(timing['related_pin'])} {name}"
        if len(groups) != 1:
            raise LibertyError(f"{where}: {len(groups)} tables")
        table = groups[0]
        try:
            first = floats(table["index_1"])
            second = floats(table["index_2"])
            values = [floats(row) for row in table["values"]]
        except (TypeError, ValueError):
            raise LibertyError(f"{where}: index or values missing or not numbers") from None
        if len(values) != len(first) or any(len(row) != len(second) for row in values) or len(first) < 2 \
                or len(second) < 2:
            raise LibertyError(f"{where}: {len(values)} rows for {len(first)} slews and {len(second)} loads")
        return first, second, values

    def table(self, timing, name):
        """(slews, loads, values) of one table of a timing group in ns and pF."""
        where = f"{self.path}: {self.name} {text(timing['related_pin'])} {name}"
        groups = timing.get_groups(name)
        template = self.library.template(text(groups[0].args[0]), where) if len(groups) == 1 and groups[0].args \
            else None
        if template is not None and (text(template["variable_1"]), text(template["variable_2"])) != TABLE_VARIABLES:
            template = None
        first, second, values = self.raw_table(timing, name)
        if template is None:
            raise LibertyError(f"{where}: template is not input_net_transition by total_output_net_capacitance")
        time, capacitance = self.time_scale(), self.capacitance_scale()
        return ([v * time for v in first], [v * capacitance for v in second],
                [[v * time for v in row] for row in values])

    def lookup(self, timing, out_edge, slew, load):
        """(delay, slew) in ns, bilinear in input slew (ns) and load (pF)."""
        delay = bilinear(*self.table(timing, f"cell_{out_edge}"), slew, load)
        transition = bilinear(*self.table(timing, f"{out_edge}_transition"), slew, load)
        return delay, transition

    def centre(self, timing, out_edge):
        _, _, values = self.table(timing, f"cell_{out_edge}")
        return values[len(values) // 2][len(values[0]) // 2]

    def grid(self):
        """Slew and load index of the cell's first delay table, in library units."""
        for name, timing in self.timings():
            for table in ("cell_rise", "cell_fall"):
                if timing.get_groups(table):
                    first, second, _ = self.raw_table(timing, table)
                    return first, second
        raise LibertyError(f"{self.path}: {self.name} has no delay table")

    def driver_waveform_table(self, pin, edge):
        """(name, slews, voltages, rows) of the pin's driver waveform, in library units."""
        pin_group = self.pin(pin)
        name = None
        for group in (pin_group, self.group):
            for attribute in (f"driver_waveform_{edge}", "driver_waveform"):
                if name is None and group[attribute] is not None:
                    name = text(group[attribute])
        return (name,) + self.library.driver_waveform(name, f"{self.path}: {self.name}/{pin} {edge}")

    def driver_waveform(self, pin, edge, row):
        """(slew, [(time, normalized voltage)]) of row `row` of the pin's driver waveform, in seconds."""
        name, slews, voltages, rows = self.driver_waveform_table(pin, edge)
        label = f"{self.path}: driver waveform '{name}'"
        if len(slews) <= row:
            raise LibertyError(f"{label} has no row {row + 1}")
        points = list(zip(rows[row], voltages))
        if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])) \
                or voltages[0] != 0.0 or voltages[-1] != 1.0:
            raise LibertyError(f"{label} row {row + 1} does not rise monotonically from 0 to 1")
        unit = self.library.time_unit()
        return slews[row] * unit, [(t * unit, v) for t, v in points]
