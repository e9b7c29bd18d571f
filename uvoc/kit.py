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

_chosen = None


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


@dataclass(frozen=True)
class Kit:
    name: str
    netlist: str
    liberties: str
    lef: str


def _layouts(name):
    """The two layouts of a kit: under the PDK's libs.ref with a SPICE netlist and plain Liberty (hd),
    or beside the PDK with a CDL netlist and gzipped Liberty (hdll)."""
    reference = os.path.join(pdk_path(), "libs.ref", name)
    beside = os.path.join(os.path.dirname(pdk_path()), name)
    return (Kit(name, os.path.join(reference, "spice", f"{name}.spice"),
                os.path.join(reference, "lib", f"{name}__*.lib"), os.path.join(reference, "lef", f"{name}.lef")),
            Kit(name, os.path.join(beside, "cdl", f"{name}.cdl"),
                os.path.join(beside, "nldm", f"{name}__*.lib.gz"), os.path.join(beside, "lef", f"{name}_merged.lef")))


def _liberty_files(found):
    files = {}
    prefix, suffix = found.liberties.split("*")
    for path in glob.glob(found.liberties):
        stem = os.path.basename(path)[len(os.path.basename(prefix)):-len(suffix)]
        match = _CORNER.match(stem)
        if match and match.group(1) in PROCESSES:
            files[stem] = path
    return files


@lru_cache(maxsize=4)
def _kits(pdk):
    found = {}
    folders = [os.path.join(pdk, "libs.ref"), os.path.dirname(pdk)]
    names = sorted({name for folder in folders if os.path.isdir(folder) for name in os.listdir(folder)})
    for name in names:
        for layout in _layouts(name):
            if name not in found and os.path.isfile(layout.netlist) and _liberty_files(layout):
                found[name] = layout
    return found


def kits():
    """{name: Kit} of every cell library found on disk with a netlist and kit Liberty."""
    return _kits(pdk_path())


def kit_of(name):
    found = kits()
    if name not in found:
        raise KitError(f"no kit {name} under {os.path.dirname(pdk_path())}; kits found: "
                       f"{', '.join(sorted(found)) or 'none'}")
    return found[name]


def select(name):
    """Make a kit the one that commands use; None goes back to sky130_fd_sc_hd."""
    global _chosen
    if name is not None:
        kit_of(name)
    _chosen = name


def library():
    return _chosen or LIBRARY


def adopt(cells):
    """Select the kit that full cell names carry where no kit was chosen, and refuse a cell of another
    kit than the chosen one."""
    named = {}
    for cell in cells:
        owner = library_of(cell)
        if owner:
            named.setdefault(owner, []).append(cell)
    if _chosen is None and len(named) == 1:
        select(next(iter(named)))
    others = {owner: found for owner, found in named.items() if owner != library()}
    if others:
        listed = "; ".join(f"{', '.join(found)} of {owner}" for owner, found in sorted(others.items()))
        raise KitError(f"cells of another kit than {library()}: {listed}")


def library_of(cell):
    """The kit whose name a cell name starts with, or None."""
    owner, separator, _ = cell.partition("__")
    return owner if separator and owner in kits() else None


def short_name(cell):
    return cell.split("__", 1)[1] if library_of(cell) else cell


def twin_of(cell):
    """The cell of the same short name in the chosen kit."""
    return full_name(short_name(cell))


def build_folder(path):
    """A build folder of the chosen kit: the folder itself for sky130_fd_sc_hd, a folder named after
    the kit inside it for any other."""
    return path if library() == LIBRARY else os.path.join(path, library())


def library_path(*parts):
    return os.path.join(pdk_path(), "libs.ref", LIBRARY, *parts)


def spice_netlist():
    return library_path("spice", f"{LIBRARY}.spice")


def kit_for(cell=None):
    """The kit whose name a cell carries, else the chosen one."""
    return kit_of(cell and library_of(cell) or library())


def netlist_path(cell=None):
    return kit_for(cell).netlist


def combined_models():
    return os.path.join(pdk_path(), "libs.tech", "combined", "sky130.lib.spice")


def lef_path(cell=None):
    return kit_for(cell).lef


def full_name(cell):
    return cell if library_of(cell) else f"{library()}__{cell}"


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


def kit_liberties(kit_name=None):
    """{kit corner: path} of a kit's Liberty files, of the chosen kit by default."""
    return _liberty_files(kit_of(kit_name or library()))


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


def header_corner(corner, kit_name=None):
    """Name of the kit Liberty that gives a corner its header and its grid."""
    return nearest_kit_corner(corner, sorted(kit_liberties(kit_name)))


def header_liberty(corner, kit_name=None):
    return kit_liberties(kit_name)[header_corner(corner, kit_name)]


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
    text = _lef_text(lef_path(cell))
    start = text.find(f"MACRO {cell}\n")
    if start < 0:
        raise KitError(f"{cell}: not in the LEF")
    match = re.compile(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;").search(text, start)
    end = text.find(f"END {cell}", start)
    if not match or (end >= 0 and match.start() > end):
        raise KitError(f"{cell}: LEF macro has no SIZE")
    return float(match.group(1)), float(match.group(2))
