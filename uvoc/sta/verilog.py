import json
import os
import re
import signal
import subprocess
from dataclasses import dataclass, field


class VerilogError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Design:
    name: str
    ports: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)


_PLACE = re.compile(r":(\d+)\.(\d+)-\d+\.\d+$")
_ERROR = re.compile(r"^(?:.*?:(\d+): )?(ERROR: .*)$", re.M)
_IMPLICIT = re.compile(r"^.*?:(\d+): (?:Warning|ERROR): Identifier `\\?(.+?)' is implicitly declared", re.M)


def _place(entry):
    source = entry.get("attributes", {}).get("src", "").split("|")[0]
    match = _PLACE.search(source)
    return (int(match.group(1)), int(match.group(2))) if match else (0, 0)


def _bit_index(entry, position):
    width = len(entry["bits"])
    offset = entry.get("offset", 0)
    return offset + (width - 1 - position if entry.get("upto") else position)


def _port_bit(module, port, position):
    entry = module["netnames"].get(port, {})
    if len(module["ports"][port]["bits"]) == 1:
        return port
    return f"{port}[{_bit_index(entry, position)}]"


def _signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return str(number)


def read_verilog(path, folder):
    """One flat module of library cell instances with named pins, scalar nets and 1'b0/1'b1 constants."""
    try:
        with open(path):
            pass
    except OSError as error:
        raise VerilogError(f"cannot read {path}: {error.strerror}") from None
    source = os.path.abspath(path)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.abspath(os.path.join(folder, "design.json"))
    if any(character in name for name in (source, netlist) for character in '"\n'):
        raise VerilogError(f"{path}: a double quote or newline in {source} or {netlist} cannot be passed to yosys")
    if os.path.exists(netlist):
        os.remove(netlist)

    # read_verilog leaves cells of unknown modules as instances of that type, so no hierarchy pass is run
    script = f'read_verilog -noautowire "{source}"; write_json "{netlist}"'
    log = os.path.join(folder, "yosys.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["yosys", "-q", "-p", script], stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise VerilogError(f"{path}: yosys is not on PATH") from None
    except OSError as error:
        raise VerilogError(f"{path}: yosys cannot be started: {error.strerror}") from None
    with open(log) as handle:
        text = handle.read()

    # failures
    if result.returncode < 0:
        raise VerilogError(f"{path}: yosys was ended by signal {_signal_name(-result.returncode)}, see {log}")
    # a `default_nettype wire in the file overrides -noautowire, so the warning is refused as well
    implicit = _IMPLICIT.search(text)
    if implicit:
        raise VerilogError(f"{path}:{implicit.group(1)}: net {implicit.group(2)} is not declared")
    if result.returncode != 0:
        error = _ERROR.search(text)
        if error is None:
            raise VerilogError(f"{path}: yosys exited with {result.returncode} and no ERROR line, see {log}")
        line, message = error.groups()
        raise VerilogError(f"{path}:{line}: {message}" if line else f"{path}: {message}")
    try:
        with open(netlist) as handle:
            modules = json.load(handle)["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise VerilogError(f"{path}: yosys wrote no readable {netlist}: {error}") from None

    if len(modules) != 1:
        found = f" ({', '.join(modules)})" if modules else ""
        raise VerilogError(f"{path}: {len(modules)} modules{found}, exactly one is read")
    (name, module), = modules.items()
    return _design(path, name, module)


def _design(path, name, module):
    netnames = module["netnames"]
    ports = list(module["ports"])
    for port in ports:
        direction = module["ports"][port]["direction"]
        if direction not in ("input", "output"):
            line = _place(netnames.get(port, {}))[0]
            raise VerilogError(f"{path}:{line}: port {port} is an {direction}, only inputs and outputs are read")

    # cells in file order, since yosys sorts them by name
    cells = sorted(module["cells"].items(), key=lambda item: _place(item[1]))
    for instance, cell in cells:
        where = f"{path}:{_place(cell)[0]}"
        if cell["type"].startswith("$"):
            raise VerilogError(f"{where}: {cell['type']} is not a library cell, the module must hold "
                               f"cell instances only (no assign, operator or gate primitive)")
        for pin, bits in cell["connections"].items():
            if pin.startswith("$"):
                raise VerilogError(f"{where}: {instance} connects its pins by position, every pin must be named")
            if not bits:
                raise VerilogError(f"{where}: {instance}.{pin} is left unconnected")
            if len(bits) > 1:
                raise VerilogError(f"{where}: {instance}.{pin} is bound to {len(bits)} bits, a pin takes one scalar net")
            if bits[0] not in ("0", "1") and isinstance(bits[0], str):
                raise VerilogError(f"{where}: {instance}.{pin}: constant 1'b{bits[0]}: only 1'b0 and 1'b1 are read")

    # one name per bit: a bus bit is named net[index], and of names joined by an assign the port's
    names = {}
    declared = []
    ported = {}
    for net, entry in sorted(netnames.items(), key=lambda item: _place(item[1])):
        if entry.get("hide_name"):
            continue
        where = f"{path}:{_place(entry)[0]}"
        bits = entry["bits"]
        for position, bit in enumerate(bits):
            label = net if len(bits) == 1 else f"{net}[{_bit_index(entry, position)}]"
            if isinstance(bit, str):
                raise VerilogError(f"{where}: net {label} is tied to 1'b{bit} by an assign, "
                                   f"only cell outputs and ports may drive a net")
            if net in module["ports"]:
                if bit in ported:
                    raise VerilogError(f"{where}: ports {ported[bit]} and {label} are joined by an assign")
                ported[bit] = label
            elif bit in names:
                continue
            names.setdefault(bit, label)
            declared.append(label)
    names.update(ported)
    port_bits = {p: [_port_bit(module, p, position) for position in range(len(module["ports"][p]["bits"]))]
                 for p in ports}
    bit_names = [label for p in ports for label in port_bits[p]]

    design = Design(name, bit_names,
                    inputs=[b for p in ports if module["ports"][p]["direction"] == "input" for b in port_bits[p]],
                    outputs=[b for p in ports if module["ports"][p]["direction"] == "output" for b in port_bits[p]],
                    wires=[net for net in declared if net not in bit_names and net in names.values()])
    for instance, cell in cells:
        line = _place(cell)[0]
        pins = {}
        for pin, (bit,) in cell["connections"].items():
            if isinstance(bit, str):
                pins[pin] = int(bit)
            elif bit in names:
                pins[pin] = names[bit]
            else:
                raise VerilogError(f"{path}:{line}: {instance}.{pin}: net is not declared")
        design.instances.append(Instance(cell["type"], instance, pins, line))
    return design
