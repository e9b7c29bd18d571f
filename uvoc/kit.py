import glob
import os
import re
from dataclasses import dataclass
from functools import lru_cache

from .liberty import read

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


def corner_at(process, temp, vdd):
    return Corner(corner_name(process, temp, vdd), process, temp, vdd)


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


def kit_header(path):
    try:
        return read.header(path)
    except read.LibertyError as error:
        raise KitError(str(error)) from None


def kit_cell(path, cell):
    """One cell of a kit Liberty, parsed with the library header alone."""
    try:
        return read.Library.read_cell(path, cell).cell(cell)
    except read.LibertyError as error:
        raise KitError(str(error)) from None


def kit_grid(cell):
    """Slew and load index of the cell's first delay table."""
    try:
        return cell.grid()
    except read.LibertyError as error:
        raise KitError(str(error)) from None


@lru_cache(maxsize=2)
def _lef_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None


def lef_size(cell):
    """(width, height) in microns from the LEF SIZE statement."""
    text = _lef_text(lef_path())
    start = text.find(f"MACRO {cell}\n")
    if start < 0:
        raise KitError(f"{cell}: not in the LEF")
    match = re.compile(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;").search(text, start)
    end = text.find(f"END {cell}", start)
    if not match or (end >= 0 and match.start() > end):
        raise KitError(f"{cell}: LEF macro has no SIZE")
    return float(match.group(1)), float(match.group(2))
