import os
import re
import shutil
import signal
import subprocess
from collections import namedtuple

from .. import kit, netlist
from ..char.measure import Workers

OUTPUT = os.path.join("build", "extract")
HEADER = "* extracted by uvoc extract from the kit's mag view; do not edit"
DONE = "uvoc extract: script done"
BOX = "uvoc extract: box"

# without local, magic writes the .ext files beside the kit's own view.
# resistor tee splits each resistor in two halves around its body node, which otherwise keeps the body's
# capacitors on a node with no DC path and leaves ngspice with a singular matrix at the operating point.
SCRIPT = """\
load {view}
select top cell
units microns
puts "{box} [box values]"
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no lumped
extract no length
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice resistor tee on
ext2spice subcircuits top on
ext2spice merge none
ext2spice -o {raw}
puts "{done}"
quit -noprompt
"""

_PROBLEM = re.compile(r"error|couldn't|could not|cannot|can't|unrecognized|no such|not found|nothing here"
                      r"|creating new cell", re.I)

Count = namedtuple("Count", "pins transistors resistors capacitors femtofarads")


class ExtractError(Exception):
    pass


def view_path(cell):
    return kit.library_path("mag", f"{cell}.mag")


def rcfile():
    pdk = kit.pdk_path()
    return os.path.join(pdk, "libs.tech", "magic", os.path.basename(pdk) + ".magicrc")


def kit_pins(cell):
    try:
        return netlist.read_cell(kit.spice_netlist(), cell).pins
    except netlist.NetlistError as error:
        raise ExtractError(f"{cell}: kit netlist: {error}") from None


def _complaint(log, script):
    """The first line of Magic's log, after the script starts, that reads like a complaint."""
    lines = [line.strip() for line in log.splitlines()]
    start = next((i for i, line in enumerate(lines) if f'"{script}" from command line' in line), -1)
    rest = [line for line in lines[start + 1:] if line]
    return next((line for line in rest if _PROBLEM.search(line)), None), (rest[-1] if rest else "empty log")


def _logical(text):
    lines = []
    for raw in text.splitlines():
        # magic flags floating substrate nodes with a trailing $ comment
        line = re.sub(r"\s\$.*$", "", raw).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def _top(text, cell):
    """Ports and body lines of the cell's own subcircuit in Magic's output."""
    ports = None
    body = []
    for line in _logical(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if head == ".ends":
            return ports, body
        if not head.startswith(".") and not line.startswith("*"):
            body.append(line)
    return None, body


def canonical(body):
    """Device lines as Magic wrote them, then the capacitors sorted by their nodes and value and numbered
    again. Magic lists the capacitors in another order on every run, and the netlist's text is part of
    every point key, so an unsorted netlist would be measured again after each extraction."""
    devices = [line for line in body if not line.upper().startswith("C")]
    capacitors = []
    for line in body:
        if line.upper().startswith("C"):
            words = line.split()
            capacitors.append((*sorted(words[1:3]), *words[3:]))
    return devices + [f"C{index} {' '.join(fields)}" for index, fields in enumerate(sorted(capacitors))]


def _box(cell, log, log_path):
    """Width and height of the layout in microns, as Magic printed them."""
    match = re.search(rf"^{re.escape(BOX)} (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    try:
        left, bottom, right, top = (float(value) for value in match.groups())
    except (AttributeError, ValueError):
        raise ExtractError(f"{cell}: magic printed no layout box (log {log_path})") from None
    if right <= left or top <= bottom:
        raise ExtractError(f"{cell}: magic printed an empty layout box {left} {bottom} {right} {top} (log {log_path})")
    return right - left, top - bottom


def _check(cell, text, box):
    try:
        found = netlist.find_subckt(text, cell, extracted=True)
    except netlist.NetlistError as error:
        raise ExtractError(f"{cell}: extracted netlist: {error}") from None
    if found is None or not found.devices:
        raise ExtractError(f"{cell}: the extracted netlist holds no transistors")

    # magic has written the width of a bent resistor as a new value on every run, negative or far too large
    width, height = box
    lines = text.splitlines()
    for resistor in found.resistors:
        if resistor.width * resistor.length > width * height:
            raise ExtractError(f"{cell}: resistor {resistor.name} of {resistor.width:g} x {resistor.length:g} um "
                               f"does not fit in the layout of {width:g} x {height:g} um: "
                               f"{lines[resistor.line - 1]}")
    return found


def extract_cell(cell, folder, output=OUTPUT):
    cell = kit.full_name(cell)
    view = view_path(cell)
    if not os.path.isfile(view):
        raise ExtractError(f"{cell}: no mag view at {view}")
    program = shutil.which("magic")
    if program is None:
        raise ExtractError(f"{cell}: magic is not on PATH")

    # clear an earlier run's files, which would otherwise hide a failed run
    os.makedirs(folder, exist_ok=True)
    raw = f"{cell}.spice"
    script = f"{cell}.tcl"
    log_name = f"{cell}.log"
    for name in (raw, f"{cell}.ext", log_name):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, script), "w") as handle:
        handle.write(SCRIPT.format(view=view, raw=raw, box=BOX, done=DONE))

    # run
    command = [program, "-dnull", "-noconsole", "-rcfile", rcfile(), script]
    with open(os.path.join(folder, log_name), "w") as log_handle:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log_handle,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log_name), errors="replace") as handle:
        log = handle.read()
    log_path = os.path.join(folder, log_name)
    if result.returncode < 0:
        try:
            name = signal.Signals(-result.returncode).name
        except ValueError:
            name = f"signal {-result.returncode}"
        raise ExtractError(f"{cell}: magic was ended by {name} (log {log_path})")
    complaint, last = _complaint(log, script)
    if result.returncode != 0 or DONE not in log or complaint:
        raise ExtractError(f"{cell}: magic failed (exit {result.returncode}): {complaint or last} (log {log_path})")

    # read the raw output
    try:
        with open(os.path.join(folder, raw)) as handle:
            text = handle.read()
    except OSError:
        text = ""
    if not text.strip():
        raise ExtractError(f"{cell}: magic wrote no netlist (log {log_path})")
    ports, body = _top(text, cell)
    if ports is None:
        raise ExtractError(f"{cell}: no subcircuit {cell} in magic's output {os.path.join(folder, raw)}")
    body = canonical(body)
    box = _box(cell, log, log_path)

    # check the devices, then the ports against the kit
    def assemble(pins):
        return "\n".join([HEADER, f".subckt {cell} {' '.join(pins)}", *body, ".ends"]) + "\n"

    _check(cell, assemble(ports), box)
    pins = kit_pins(cell)
    if set(ports) != set(pins):
        raise ExtractError(f"{cell}: extracted ports {' '.join(ports)} differ from the kit netlist's pins "
                           f"{' '.join(pins)}")
    written = assemble(pins)
    _check(cell, written, box)

    # write
    os.makedirs(output, exist_ok=True)
    path = os.path.join(output, f"{cell}.sp")
    with open(path, "w") as handle:
        handle.write(written)
    return path


def count(path):
    with open(path) as handle:
        text = handle.read()
    try:
        names = netlist.subckt_names(text)
        if not names:
            raise ExtractError(f"{path}: no subcircuit")
        found = netlist.find_subckt(text, names[0], extracted=True)
    except netlist.NetlistError as error:
        raise ExtractError(f"{path}: {error}") from None
    capacitors = [line.split() for line in _logical(text) if line[0] in "cC"]
    total = sum(netlist.spice_number(words[3]) for words in capacitors)
    return Count(len(found.pins), len(found.devices), len(found.resistors), len(capacitors), total * 1e15)


def command(args):
    cells = list(dict.fromkeys(kit.full_name(cell) for cell in args.cells))
    jobs = args.jobs or os.cpu_count() or 1
    workers = Workers(min(jobs, len(cells)))

    def job(cell):
        return lambda worker: extract_cell(cell, os.path.join(OUTPUT, "work", f"w{worker}"))

    paths = workers.run([job(cell) for cell in cells])
    for cell, path in zip(cells, paths):
        found = count(path)
        print(f"extract {cell}: {found.transistors} transistors, {found.resistors} resistors, "
              f"{found.capacitors} capacitors, {found.femtofarads:.3f} fF in all ({path})")
    return 0
