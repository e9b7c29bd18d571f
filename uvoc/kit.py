import glob
import os
import re
from dataclasses import dataclass
from functools import lru_cache

from liberty.parser import parse_liberty

LIBRARY = "sky130_fd_sc_hd"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_VDD = {"tt": 1.80, "sf": 1.80, "fs": 1.80, "ss": 1.60, "ff": 1.95}
HEADER_PROCESS = {"sf": "tt", "fs": "tt"}


class KitError(Exception):
    pass


def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk)
    if not os.path.isdir(path):
        raise KitError(f"no kit at {path}")
    return path


def library_path(*parts):
    return os.path.join(pdk_path(), "libs.ref", LIBRARY, *parts)


def spice_netlist():
    return library_path("spice", f"{LIBRARY}.spice")


def combined_models():
    return os.path.join(pdk_path(), "libs.tech", "combined", "sky130.lib.spice")


def lef_path():
    return library_path("lef", f"{LIBRARY}.lef")


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


_CORNER = re.compile(r"^([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)$")


def parse_corner(name, vdd=None):
    match = _CORNER.match(name)
    if not match:
        raise KitError(f"corner '{name}': expected PROCESS_TEMP_VOLTAGE such as tt_025C_1v80")
    process, negative, temp, volts, decimals = match.groups()
    if process not in PROCESSES:
        raise KitError(f"corner '{name}': unknown process '{process}'")
    temp = -float(temp) if negative else float(temp)
    named = float(f"{volts}.{decimals}")
    return Corner(name, process, temp, vdd if vdd is not None else named)


def corner_name(process, temp, vdd):
    temp_text = f"n{abs(int(temp)):02d}" if temp < 0 else f"{int(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{temp_text}C_{volts}"


def kit_liberties():
    found = {}
    for path in glob.glob(library_path("lib", f"{LIBRARY}__*.lib")):
        stem = os.path.basename(path)[len(LIBRARY) + 2:-4]
        match = _CORNER.match(stem)
        if match and match.group(1) in PROCESSES:
            found[stem] = path
    return found


def nearest_kit_corner(corner, names):
    """The kit corner among names that serves a corner: same process (sf and fs: tt), nearest
    temperature, then nearest voltage."""
    process = HEADER_PROCESS.get(corner.process, corner.process)
    candidates = []
    for name in names:
        kit_corner = parse_corner(name)
        if kit_corner.process == process:
            candidates.append((abs(kit_corner.temp - corner.temp), abs(kit_corner.vdd - corner.vdd), name))
    if not candidates:
        raise KitError(f"corner {corner.name}: no kit Liberty of process {process}")
    return min(candidates)[2]


def header_corner(corner):
    """Name of the kit Liberty that gives a corner its header and its grid."""
    return nearest_kit_corner(corner, sorted(kit_liberties()))


def header_liberty(corner):
    return kit_liberties()[header_corner(corner)]


def same_as_kit(corner):
    path = kit_liberties().get(corner.name)
    if path is None:
        return None
    kit_corner = parse_corner(corner.name)
    if kit_corner.vdd != corner.vdd:
        return None
    return path


@lru_cache(maxsize=8)
def _liberty_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None


def _group_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        char = text[position]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise KitError("unbalanced braces in Liberty")


@lru_cache(maxsize=64)
def kit_cell(path, cell):
    """One cell group of a kit Liberty, parsed."""
    text = _liberty_text(path)
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        start = text.find(f"cell ({cell})")
    if start < 0:
        raise KitError(f"{cell}: not in {os.path.basename(path)}")
    body = text[start:_group_end(text, start)]
    try:
        library = parse_liberty("library (kit) {\n" + body + "\n}\n")
    except Exception as error:
        raise KitError(f"{cell}: cannot parse kit Liberty: {error}") from None
    return library.get_groups("cell")[0]


_ATTRIBUTE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.+?)\s*;\s*$", re.M)


@lru_cache(maxsize=8)
def kit_header(path):
    """Library-level simple attributes that precede the first cell."""
    text = _liberty_text(path)
    head = text[:text.find("\n    cell (")]
    attributes = {}
    depth = 0
    for line in head.splitlines():
        if depth == 1:
            match = _ATTRIBUTE.match(line)
            if match:
                attributes[match.group(1)] = match.group(2).strip('"')
        depth += line.count("{") - line.count("}")
    needed = ["time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
              "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library", "default_max_transition", "leakage_power_unit",
              "pulling_resistance_unit"]
    cap = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
    if cap:
        attributes["capacitive_load_unit"] = (float(cap.group(1)), cap.group(2))
    missing = [name for name in needed if name not in attributes]
    if missing:
        raise KitError(f"{os.path.basename(path)}: header lacks {', '.join(missing)}")
    for name in needed:
        if name.endswith("_pct_rise") or name.endswith("_pct_fall") or name in ("slew_derate_from_library",
                                                                                  "default_max_transition"):
            try:
                float(attributes[name])
            except ValueError:
                raise KitError(f"{os.path.basename(path)}: {name} is not a number") from None
    return attributes


def pg_pins(cell_group):
    pins = {}
    for group in cell_group.get_groups("pg_pin"):
        pins[str(group.args[0]).strip('"')] = str(group["pg_type"]).strip('"')
    return pins


def liberty_text(value):
    """A parsed Liberty attribute or argument as plain text."""
    if isinstance(value, list):
        value = value[0]
    return str(value).strip('"')


def liberty_floats(value):
    return [float(x) for x in liberty_text(value).replace("\\", "").split(",") if x.strip()]


def kit_grid(cell_group):
    """Slew and load index of the cell's first delay table."""
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in ("cell_rise", "cell_fall"):
                groups = timing.get_groups(table)
                if groups:
                    table_group = groups[0]
                    return liberty_floats(table_group["index_1"]), liberty_floats(table_group["index_2"])
    raise KitError(f"{cell_group.args[0]}: no delay table")


def kit_pins(cell_group):
    """Signal pins with direction, function and kit capacitance."""
    pins = {}
    for pin in cell_group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        function = pin["function"]
        pins[name] = {
            "direction": str(pin["direction"]).strip('"'),
            "function": str(function).strip('"') if function is not None else None,
        }
    return pins


def kit_arcs(cell_group):
    """{(output, related): set of senses} from the kit's timing groups."""
    arcs = {}
    for pin in cell_group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            sense = str(timing["timing_sense"]).strip('"')
            arcs.setdefault((name, related), set()).add(sense)
    return arcs


def kit_whens(cell_group):
    whens = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if timing["when"] is not None:
                whens.append((str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                              str(timing["when"]).strip('"')))
    return whens


def lef_size(cell):
    """(width, height) in microns from the LEF SIZE statement."""
    text = _liberty_text(lef_path())
    start = text.find(f"MACRO {cell}\n")
    if start < 0:
        raise KitError(f"{cell}: not in the LEF")
    match = re.compile(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;").search(text, start)
    end = text.find(f"END {cell}", start)
    if not match or (end >= 0 and match.start() > end):
        raise KitError(f"{cell}: LEF macro has no SIZE")
    return float(match.group(1)), float(match.group(2))
