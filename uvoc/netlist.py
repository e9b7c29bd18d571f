import re
from dataclasses import dataclass, field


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


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    text: str = ""
    parasitics: int = 0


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


def find_subckt(text, cell, extracted=False):
    """The named subcircuit of a SPICE text, with its devices read. An extracted netlist may also hold
    capacitors and instances of the kit's other devices (the poly resistor of a tie cell), which are
    counted as parasitics; a cell netlist holds transistors only."""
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
                body = [line]
            continue
        if current is None:
            continue
        body.append(line)
        if head == ".ends":
            current.text = "\n".join(body) + "\n"
            return current
        if head.startswith("."):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if head[0] in "xm" and (not extracted or nodes and device_kind(nodes[-1])):
            current.devices.append(_device(words, number))
        elif extracted and head[0] in "xc":
            current.parasitics += 1
        else:
            raise NetlistError(f"line {number}: {words[0]}: only transistors are read"
                               + (", with capacitors and kit devices in an extracted netlist" if extracted else ""))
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


def read_cell(path, cell, extracted=False):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist: {error}") from None
    found = find_subckt(text, cell, extracted)
    if found is None:
        raise NetlistError(f"{cell}: no such subcircuit in {path}")
    return found


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
