import re
from dataclasses import dataclass, field


# short CDL model names of the kits' cells and the combined models' subcircuits they stand for
CDL_MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}

# kept in their CDL order; the models take no topography, area or perim
CDL_KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd")
CDL_DROPPED = ("topography", "area", "perim")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    params: tuple
    line: int


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    model: str
    width: float
    length: float
    line: int


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    text: str = ""
    parasitics: int = 0
    resistors: list = field(default_factory=list)


def _logical_lines(text):
    """Join '+' continuations; yield (first line number, text)."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def subckt_names(text):
    """Names of the subcircuits of a SPICE text, in order."""
    return [line.split()[1] for _, line in _logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]


def device_kind(model):
    lower = model.lower()
    if "nfet" in lower:
        return "n"
    if "pfet" in lower:
        return "p"
    return None


def find_subckt(text, cell, extracted=False, cdl=False):
    """The named subcircuit of a SPICE text, with its devices read. An extracted netlist may also hold
    capacitors and instances of the kit's other devices (the poly resistor of a tie cell), which are
    counted as parasitics, and resistors of a model (the metal resistors that Magic writes as R lines),
    which are read; a cell netlist holds transistors only. In a CDL text every transistor is an M line,
    which becomes an instance of the combined models' subcircuit, and the subcircuit's text holds the
    instances."""
    current = None
    opened = 0
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if words[1] == cell:
                current = Subckt(cell, [w for w in words[2:] if "=" not in w])
                opened = number
                body = [" ".join([".subckt", cell] + current.pins) if cdl else line]
            continue
        if current is None:
            continue
        if head == ".ends":
            body.append(f".ends {cell}" if cdl else line)
            current.text = "\n".join(body) + "\n"
            return current
        if cdl and head[0] == "m":
            device, instance = _cdl_device(words, number, line)
            current.devices.append(device)
            body.append(instance)
            continue
        body.append(line)
        if head.startswith("."):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if cdl:
            raise NetlistError(f"line {number}: {words[0]}: only transistors are read: {line}")
        if head[0] in "xm" and (not extracted or nodes and device_kind(nodes[-1])):
            current.devices.append(_device(words, number))
        elif extracted and head[0] in "xc":
            current.parasitics += 1
        elif extracted and head[0] == "r" and not _is_number(nodes[-1] if nodes else ""):
            current.resistors.append(_resistor(words, number, line))
        else:
            raise NetlistError(f"line {number}: {words[0]}: only transistors are read"
                               + (", with capacitors, resistors of a model and kit devices in an extracted netlist"
                                  if extracted else "") + f": {line}")
    if current is not None:
        raise NetlistError(f"line {opened}: subcircuit {cell} has no .ends")
    return None


def _device(words, number):
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if len(nodes) != 5:
        raise NetlistError(f"line {number}: {words[0]}: expected drain gate source bulk model, "
                           f"got {len(nodes)} fields")
    drain, gate, source, bulk, model = nodes
    kind = device_kind(model)
    if kind is None:
        raise NetlistError(f"line {number}: {words[0]}: model {model} is neither nfet nor pfet")
    values = []
    for item in params:
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: {words[0]}: bad parameter '{item}'")
        values.append((key.lower(), value))
    return Device(words[0], drain, gate, source, bulk, model, kind, tuple(values), number)


def _cdl_device(words, number, line):
    """(device, instance line) of one CDL transistor, which keeps its nodes, the parameters that the
    models read in their order, and its name with the M turned into an X."""
    def refuse(reason):
        return NetlistError(f"line {number}: {words[0]}: {reason}: {line}")

    nodes = [w for w in words[1:] if "=" not in w]
    if len(nodes) != 5:
        raise refuse(f"expected drain gate source bulk model, got {len(nodes)} fields")
    *terminals, short = nodes
    if short not in CDL_MODELS:
        raise refuse(f"unknown model {short} (known: {', '.join(CDL_MODELS)})")
    kept, seen = [], set()
    for item in words[len(nodes) + 1:]:
        key, equal, value = item.partition("=")
        key = key.lower()
        if not equal or not key or not value:
            raise refuse(f"bad parameter '{item}'")
        if key in seen:
            raise refuse(f"{key} given twice")
        seen.add(key)
        if key in CDL_DROPPED:
            continue
        if key not in CDL_KEPT:
            raise refuse(f"unknown parameter {key}")
        try:
            size = spice_number(value)
        except ValueError:
            raise refuse(f"bad parameter '{item}'") from None
        if key in ("m", "w", "l", "mult") and size <= 0:
            raise refuse(f"{key} is not positive")
        if size < 0:
            raise refuse(f"{key} is negative")
        kept.append((key, value))
    for key in ("w", "l"):
        if key not in seen:
            raise refuse(f"no {key}")
    model = CDL_MODELS[short]
    name = "X" + words[0][1:]
    instance = " ".join([name, *terminals, model] + [f"{key}={value}" for key, value in kept])
    return Device(name, *terminals, model, device_kind(model), tuple(kept), number), instance


def _is_number(text):
    try:
        spice_number(text)
    except ValueError:
        return False
    return True


def _resistor(words, number, line):
    def refuse(reason):
        return NetlistError(f"line {number}: {words[0]}: {reason}: {line}")

    nodes = [w for w in words[1:] if "=" not in w]
    if len(nodes) != 3:
        raise refuse(f"expected two nets and a model, got {len(nodes)} fields")
    first, second, model = nodes
    if "res" not in model.lower():
        raise refuse(f"model {model} is not a resistor")
    values = {}
    for item in words[1:]:
        if "=" not in item:
            continue
        key, _, value = item.partition("=")
        key = key.lower()
        if key in values:
            raise refuse(f"{key} given twice")
        try:
            if not key:
                raise ValueError(item)
            values[key] = spice_number(value)
        except ValueError:
            raise refuse(f"bad parameter '{item}'") from None
    for key in ("w", "l"):
        if key not in values:
            raise refuse(f"no {key}")
        if values[key] <= 0:
            raise refuse(f"{key} is not positive")
    return Resistor(words[0], first, second, model, values["w"], values["l"], number)


def read_cell(path, cell, extracted=False):
    """A cell of a netlist file; a file named .cdl is read as CDL."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist: {error}") from None
    cdl = path.lower().endswith(".cdl")
    try:
        found = find_subckt(text, cell, extracted, cdl)
    except NetlistError as error:
        if not cdl:
            raise
        raise NetlistError(f"{path}: {error}") from None
    if found is None:
        raise NetlistError(f"{cell}: no such subcircuit in {path}")
    return found


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
