import argparse
import glob
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

from liberty.parser import parse_liberty

from . import decks, kit
from .logic import cell as cell_module

TOLERANCE = 0.10
LOAD = 0.010e-12
SLEW_ROW = 2
RETRIES = 2
BUILD = os.path.join("build", "path")
SCRIPT = os.path.join(os.path.dirname(__file__), "sta", "path.tcl")
EDGES = ("rise", "fall")


class PathError(Exception):
    pass


def compare(sta, spice, tolerance=TOLERANCE):
    """Relative error of the STA arrival against ngspice, and whether it is within the tolerance."""
    if not spice > 0 or not math.isfinite(spice) or not math.isfinite(sta):
        raise ValueError(f"arrivals must be finite and the ngspice one positive (sta {sta}, ngspice {spice})")
    error = (sta - spice) / spice
    return error, abs(error) <= tolerance


# structural verilog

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


_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bB][0-9a-zA-Z]+)|(\S)")


def _strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def _tokens(path, text):
    tokens = []
    line = 1
    previous = 0
    for match in _TOKEN.finditer(text):
        line += text.count("\n", previous, match.start())
        previous = match.start()
        name, constant, other = match.groups()
        if name:
            tokens.append(("name", name, line))
        elif constant:
            if constant not in ("1'b0", "1'b1"):
                raise PathError(f"{path}:{line}: constant {constant}: only 1'b0 and 1'b1 are read")
            tokens.append(("constant", int(constant[-1]), line))
        else:
            tokens.append(("symbol", other, line))
    return tokens


class _Reader:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def fail(self, expected):
        if self.position < len(self.tokens):
            _, value, line = self.tokens[self.position]
            raise PathError(f"{self.path}:{line}: expected {expected}, found '{value}'")
        raise PathError(f"{self.path}: expected {expected}, found the end of the file")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def line(self):
        return self.peek()[2]

    def symbol(self, value):
        kind, found, _ = self.peek()
        if kind != "symbol" or found != value:
            self.fail(f"'{value}'")
        self.position += 1

    def name(self, what="a name"):
        kind, found, _ = self.peek()
        if kind != "name":
            self.fail(what)
        self.position += 1
        return found

    def names(self):
        found = [self.name()]
        while self.peek()[:2] == ("symbol", ","):
            self.position += 1
            found.append(self.name())
        self.symbol(";")
        return found

    def connection(self):
        kind, value, _ = self.peek()
        if kind not in ("name", "constant"):
            self.fail("a net or 1'b0/1'b1")
        self.position += 1
        return value


def read_verilog(path):
    """One flat module of cell instances with named connections and 1'b0/1'b1 constants."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PathError(f"cannot read {path}: {error.strerror}") from None
    reader = _Reader(path, _tokens(path, _strip_comments(text)))
    if reader.name("'module'") != "module":
        reader.position -= 1
        reader.fail("'module'")
    design = Design(reader.name("a module name"), [])
    reader.symbol("(")
    design.ports = [reader.name("a port")]
    while reader.peek()[:2] == ("symbol", ","):
        reader.position += 1
        design.ports.append(reader.name("a port"))
    reader.symbol(")")
    reader.symbol(";")
    while True:
        line = reader.line()
        word = reader.name("a declaration, an instance or 'endmodule'")
        if word == "endmodule":
            break
        if word in ("input", "output", "wire"):
            getattr(design, {"input": "inputs", "output": "outputs", "wire": "wires"}[word]).extend(reader.names())
            continue
        if word in ("inout", "assign", "reg", "module"):
            reader.position -= 1
            reader.fail("a cell instance")
        instance = Instance(word, reader.name("an instance name"), {}, line)
        reader.symbol("(")
        while True:
            reader.symbol(".")
            pin = reader.name("a pin name")
            if pin in instance.pins:
                raise PathError(f"{path}:{line}: {instance.name}: pin {pin} connected twice")
            reader.symbol("(")
            instance.pins[pin] = reader.connection()
            reader.symbol(")")
            if reader.peek()[:2] != ("symbol", ","):
                break
            reader.position += 1
        reader.symbol(")")
        reader.symbol(";")
        design.instances.append(instance)
    if reader.peek()[0] is not None:
        reader.fail("the end of the file")
    _check_declarations(path, design)
    return design


def _check_declarations(path, design):
    declared = design.inputs + design.outputs + design.wires
    duplicates = sorted({net for net in declared if declared.count(net) > 1})
    if duplicates:
        raise PathError(f"{path}: declared twice: {', '.join(duplicates)}")
    if sorted(design.ports) != sorted(design.inputs + design.outputs):
        raise PathError(f"{path}: the port list and the input/output declarations differ")
    names = [instance.name for instance in design.instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PathError(f"{path}: instance names used twice: {', '.join(repeated)}")
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if isinstance(net, str) and net not in declared:
                raise PathError(f"{path}:{instance.line}: {instance.name}.{pin}: net {net} is not declared")


# path through the cells

@dataclass
class Stage:
    instance: Instance
    view: object
    pin: str
    output: str
    sense: str


def trace(design, views):
    """The stages from the single input port to the single output port, each sensitised by its constants."""
    if len(design.inputs) != 1 or len(design.outputs) != 1:
        raise PathError(f"{design.name}: a timed path needs exactly one input and one output port")
    readers = {}
    drivers = {}
    for instance in design.instances:
        view = views[instance.cell]
        signals = set(view.logic.inputs) | set(view.logic.outputs)
        for pin, net in instance.pins.items():
            if pin not in signals:
                raise PathError(f"{instance.name}: {instance.cell} has no signal pin {pin}")
            if pin in view.logic.outputs and not isinstance(net, str):
                raise PathError(f"{instance.name}.{pin}: an output is tied to a constant")
            if isinstance(net, str):
                table = drivers if pin in view.logic.outputs else readers
                table.setdefault(net, []).append((instance, pin))
        missing = [pin for pin in view.logic.inputs if pin not in instance.pins]
        if missing:
            raise PathError(f"{instance.name}: input {', '.join(missing)} left open")
    for net, found in drivers.items():
        if len(found) > 1 or net in design.inputs:
            raise PathError(f"net {net} has more than one driver")

    stages = []
    net = design.inputs[0]
    while net != design.outputs[0]:
        found = readers.get(net, [])
        if len(found) != 1:
            raise PathError(f"net {net} must feed exactly one cell input, it feeds {len(found)}")
        instance, pin = found[0]
        if any(stage.instance is instance for stage in stages):
            raise PathError(f"{instance.name}: the path loops")
        view = views[instance.cell]
        sides = {p: v for p, v in instance.pins.items() if p in view.logic.inputs and p != pin}
        loose = [p for p, v in sides.items() if isinstance(v, str)]
        if loose:
            raise PathError(f"{instance.name}: side input {', '.join(loose)} is not tied to a constant")
        onward = [p for p in view.logic.outputs
                  if isinstance(instance.pins.get(p), str)
                  and (instance.pins[p] == design.outputs[0] or instance.pins[p] in readers)]
        if len(onward) != 1:
            raise PathError(f"{instance.name}: exactly one output must carry the path on")
        output = onward[0]
        stages.append(Stage(instance, view, pin, output, _sense(instance, view, pin, output, sides)))
        net = instance.pins[output]
    left = [instance.name for instance in design.instances if not any(s.instance is instance for s in stages)]
    if left:
        raise PathError(f"not on the path from {design.inputs[0]} to {design.outputs[0]}: {', '.join(left)}")
    return stages


def _sense(instance, view, pin, output, sides):
    levels = []
    for bit in (0, 1):
        assignment = dict(sides, **{pin: bit})
        index = int("".join(str(assignment[p]) for p in view.logic.inputs), 2)
        levels.append(view.logic.table(output)[index])
    if levels[0] == levels[1]:
        held = " ".join(f"{p}={v}" for p, v in sides.items())
        raise PathError(f"{instance.name}: {held} does not sensitise {pin} -> {output}")
    return "positive_unate" if levels[1] else "negative_unate"


def output_edge(stages, launch):
    inversions = sum(stage.sense == "negative_unate" for stage in stages)
    return launch if inversions % 2 == 0 else ("fall" if launch == "rise" else "rise")


# liberty

def liberty_files(pattern):
    files = sorted(glob.glob(pattern))
    if not files:
        raise PathError(f"no Liberty file matches {pattern}")
    return files


def library_of(files, cell):
    """The one file among files whose library holds the cell."""
    found = []
    for path in files:
        with open(path) as handle:
            text = handle.read()
        if re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text):
            found.append(path)
    if not found:
        raise PathError(f"{cell}: in none of the Liberty files ({len(files)} read)")
    if len(found) > 1:
        raise PathError(f"{cell}: in more than one Liberty file: {', '.join(found)}")
    return found[0]


_UNIT = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}


@dataclass
class Library:
    path: str
    group: object

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise PathError(f"cannot read {path}: {error.strerror}") from None
        try:
            return cls(path, parse_liberty(text))
        except Exception as error:
            raise PathError(f"{path}: cannot parse Liberty: {error}") from None

    def attribute(self, name):
        value = self.group[name]
        if value is None:
            raise PathError(f"{self.path}: library has no {name}")
        return value

    def time_unit(self):
        match = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", kit.liberty_text(self.attribute("time_unit")))
        if not match:
            raise PathError(f"{self.path}: time_unit {kit.liberty_text(self.attribute('time_unit'))} not understood")
        return float(match.group(1)) * _UNIT[match.group(2)]

    def waveform(self, cell, pin, edge):
        """(slew, [(time, normalized voltage)]) of the pin's driver waveform row SLEW_ROW, in seconds."""
        cell_group = next((g for g in self.group.get_groups("cell") if kit.liberty_text(g.args[0]) == cell), None)
        if cell_group is None:
            raise PathError(f"{self.path}: no cell {cell}")
        pin_group = next((g for g in cell_group.get_groups("pin") if kit.liberty_text(g.args[0]) == pin), None)
        if pin_group is None:
            raise PathError(f"{self.path}: {cell} has no pin {pin}")
        name = None
        for group in (pin_group, cell_group):
            for attribute in (f"driver_waveform_{edge}", "driver_waveform"):
                if name is None and group[attribute] is not None:
                    name = kit.liberty_text(group[attribute])
        chosen = []
        for group in self.group.get_groups("normalized_driver_waveform"):
            label = group["driver_waveform_name"]
            if (kit.liberty_text(label) if label is not None else None) == name:
                chosen.append(group)
        if len(chosen) != 1:
            label = f"'{name}'" if name else "without a name"
            raise PathError(f"{self.path}: {cell}/{pin} {edge}: {len(chosen)} normalized_driver_waveform "
                            f"groups {label}")
        group = chosen[0]
        template = next((t for t in self.group.get_groups("lu_table_template")
                         if kit.liberty_text(t.args[0]) == kit.liberty_text(group.args[0])), None)
        if template is None or kit.liberty_text(template["variable_1"]) != "input_net_transition":
            raise PathError(f"{self.path}: driver waveform '{name}': index_1 is not input_net_transition")
        slews = kit.liberty_floats(group["index_1"])
        voltages = kit.liberty_floats(group["index_2"])
        rows = [kit.liberty_floats(row) for row in group["values"]]
        if len(slews) <= SLEW_ROW or len(rows) != len(slews) or any(len(r) != len(voltages) for r in rows):
            raise PathError(f"{self.path}: driver waveform '{name}' has no row {SLEW_ROW + 1} or a ragged table")
        times = rows[SLEW_ROW]
        points = list(zip(times, voltages))
        if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])) \
                or voltages[0] != 0.0 or voltages[-1] != 1.0:
            raise PathError(f"{self.path}: driver waveform '{name}' row {SLEW_ROW + 1} does not rise "
                            f"monotonically from 0 to 1")
        unit = self.time_unit()
        return slews[SLEW_ROW] * unit, [(t * unit, v) for t, v in points]


def slowest_sides(stages, pattern):
    """Per stage, the side-input values of the arc's slowest conditional group.

    The slowest group has the largest mean of cell_rise and cell_fall at the centre of
    its table. A stage whose arc has no conditional group keeps its own constants.
    """
    files = liberty_files(pattern)
    result = {}
    for stage in stages:
        library = Library.read(library_of(files, stage.instance.cell))
        cell_group = next(g for g in library.group.get_groups("cell") if kit.liberty_text(g.args[0]) == stage.instance.cell)
        pin_group = next((g for g in cell_group.get_groups("pin") if kit.liberty_text(g.args[0]) == stage.output), None)
        if pin_group is None:
            raise PathError(f"{stage.instance.cell}: no pin {stage.output} in {library.path}")
        best = None
        for timing in pin_group.get_groups("timing"):
            if kit.liberty_text(timing["related_pin"]) != stage.pin or timing["when"] is None:
                continue
            centre = []
            for table in ("cell_rise", "cell_fall"):
                rows = [kit.liberty_floats(row) for row in timing.get_groups(table)[0]["values"]]
                centre.append(rows[len(rows) // 2][len(rows[0]) // 2])
            mean = sum(centre) / 2
            if best is None or mean > best[0]:
                best = (mean, kit.liberty_text(timing["when"]))
        if best is None:
            result[stage.instance.name] = {p: v for p, v in stage.instance.pins.items()
                                           if p in stage.view.logic.inputs and p != stage.pin}
            continue
        sides = {}
        for literal in best[1].split("&"):
            literal = literal.strip()
            sides[literal.lstrip("!")] = 0 if literal.startswith("!") else 1
        result[stage.instance.name] = sides
    return result


# simulation

@dataclass
class Launch:
    edge: str
    output_edge: str
    sta: float
    spice: float
    error: float
    passed: bool


@dataclass
class Outcome:
    launches: list
    warnings: list

    @property
    def passed(self):
        return not self.warnings and all(launch.passed for launch in self.launches)


def _nodes(design, suffix):
    nodes = {}
    for net in design.inputs + design.outputs + design.wires:
        node = f"{net.lower()}_{suffix}"
        if node in nodes.values():
            raise PathError(f"net {net} collides with another net in ngspice, which ignores case")
        nodes[net] = node
    return nodes


def _deck_stages(stages, nodes, suffix):
    rows = []
    for stage in stages:
        view = stage.view
        instance = stage.instance
        connections = []
        for pin in view.subckt.pins:
            net = instance.pins.get(pin)
            if pin in view.supplies:
                connections.append(view.rail(pin))
            elif net is None:
                connections.append(f"{instance.name.lower()}_{pin.lower()}_{suffix}")
            elif isinstance(net, str):
                connections.append(nodes[net])
            else:
                connections.append("vpwr" if net else "vgnd")
        rows.append({"name": f"x{instance.name.lower()}_{suffix}", "nodes": connections, "cell": instance.cell})
    return rows


def simulate(design, stages, corner, rows, thresholds, load, folder, estimate):
    """ngspice delay of both launches, from the input's threshold crossing to the output's."""
    vdd = corner.vdd
    step = min(10e-12, min(row[0] for row in rows.values()) / 10)
    start = 100e-12
    subckts = []
    for stage in stages:
        if stage.view.subckt.text not in subckts:
            subckts.append(stage.view.subckt.text)

    # Each launch gets its own copy of the path, so both start from an operating point. A second
    # edge on one copy meets internal nodes still drifting by leakage (path6 fall moved by up to 17 ps).
    launches = []
    for edge in EDGES:
        nodes = _nodes(design, edge)
        points = rows[edge][1]
        levels = [vdd * (level if edge == "rise" else 1 - level) for _, level in points]
        source = [(0.0, levels[0])] + [(start + time - points[0][0], level)
                                       for (time, _), level in zip(points, levels)]
        edge_out = output_edge(stages, edge)
        launches.append({"edge": edge, "output_edge": edge_out, "stages": _deck_stages(stages, nodes, edge),
                         "input": nodes[design.inputs[0]], "output": nodes[design.outputs[0]], "source": source,
                         "input_level": vdd * thresholds[f"input_threshold_pct_{edge}"] / 100,
                         "output_level": vdd * thresholds[f"output_threshold_pct_{edge_out}"] / 100})

    window = max(3 * estimate, 1e-9)
    for _ in range(RETRIES + 1):
        end = start + window
        deck = decks.render("path.sp.j2", design=design.name,
                            models=decks.model_lines(corner.process, [stage.view.subckt for stage in stages]),
                            temp=corner.temp, vdd=vdd, subckts=subckts, launches=launches, load=load,
                            step=step, stop=end + 10 * step, start=start, end=end)
        values = decks.run(folder, deck)
        settled = True
        for launch in launches:
            edge = launch["edge"]
            final = vdd if launch["output_edge"] == "rise" else 0.0
            before, after = values.get(f"before_{edge}"), values.get(f"after_{edge}")
            if before is None or after is None:
                raise PathError(f"{folder}: ngspice gave no output level around the {edge} launch")
            if abs(before - (vdd - final)) > 0.1 * vdd:
                raise PathError(f"output at {before:.3f} V before the {edge} launch, expected {vdd - final:.2f} V")
            if f"delay_{edge}" not in values or abs(after - final) > 0.1 * vdd:
                settled = False
        if settled:
            return {edge: values[f"delay_{edge}"] for edge in EDGES}
        window *= 2
    raise PathError(f"{folder}: the output did not settle within {window / 2 * 1e9:.2f} ns "
                    f"after {RETRIES} doublings of the window")


_WARNING = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)
_ARRIVAL = re.compile(r"^arrival (rise|fall) (rise|fall) ([-+0-9.eE]+)\s*$", re.M)


def sta_warnings(text):
    return [match.group(0).strip() for match in _WARNING.finditer(text)]


def run_sta(verilog, design, files, slews, load, folder):
    """OpenSTA arrivals {launch: (output edge, seconds)} and every warning or error line it printed."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ,
                       UVOC_PATH_LIBERTY="\n".join(os.path.abspath(f) for f in files),
                       UVOC_PATH_VERILOG=os.path.abspath(verilog),
                       UVOC_PATH_TOP=design.name,
                       UVOC_PATH_INPUT=design.inputs[0],
                       UVOC_PATH_OUTPUT=design.outputs[0],
                       UVOC_PATH_SLEW_RISE=f"{slews['rise'] * 1e9:.9g}",
                       UVOC_PATH_SLEW_FALL=f"{slews['fall'] * 1e9:.9g}",
                       UVOC_PATH_LOAD=f"{load * 1e12:.9g}")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT],
                                cwd=folder, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not on PATH") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "sta.log"), "w") as handle:
        handle.write(output)
    warnings = sta_warnings(output)
    arrivals = {}
    for launch, edge, value in _ARRIVAL.findall(result.stdout):
        if launch in arrivals:
            raise PathError(f"OpenSTA found a path to both output edges for the {launch} launch")
        arrivals[launch] = (edge, float(value) * 1e-9)
    if result.returncode != 0 or set(arrivals) != set(EDGES):
        detail = warnings[0] if warnings else f"exit {result.returncode}"
        raise PathError(f"OpenSTA gave arrivals for {sorted(arrivals) or 'no launch'} ({detail}); "
                        f"see {os.path.join(folder, 'sta.log')}")
    return arrivals, warnings


def gate(verilog, pattern, corner_name="tt_025C_1v80", folder=None, load=LOAD):
    corner = kit.parse_corner(corner_name)
    folder = folder or os.path.join(BUILD, corner.name)
    design = read_verilog(verilog)
    files = liberty_files(pattern)
    cells = sorted({instance.cell for instance in design.instances})
    for cell in cells:
        library_of(files, cell)
    try:
        views = {cell: cell_module.load(cell, corner=corner.name) for cell in cells}
    except kit.KitError as error:
        raise PathError(str(error)) from None
    stages = trace(design, views)

    first = Library.read(library_of(files, stages[0].instance.cell))
    last = first if len(stages) == 1 else Library.read(library_of(files, stages[-1].instance.cell))
    for library in (first, last):
        for attribute, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            if abs(float(library.attribute(attribute)) - expected) > 1e-6:
                raise PathError(f"{library.path}: {attribute} {library.attribute(attribute)} "
                                f"is not that of corner {corner.name}")
    thresholds = {f"input_threshold_pct_{e}": float(first.attribute(f"input_threshold_pct_{e}")) for e in EDGES}
    thresholds.update({f"output_threshold_pct_{e}": float(last.attribute(f"output_threshold_pct_{e}"))
                       for e in EDGES})
    rows = {edge: first.waveform(stages[0].instance.cell, stages[0].pin, edge) for edge in EDGES}

    arrivals, warnings = run_sta(verilog, design, files, {e: rows[e][0] for e in EDGES}, load, folder)
    for launch in EDGES:
        if arrivals[launch][0] != output_edge(stages, launch):
            raise PathError(f"OpenSTA times the {launch} launch to a {arrivals[launch][0]} output, "
                            f"the cell functions give {output_edge(stages, launch)}")
    estimate = max(value for _, value in arrivals.values())
    delays = simulate(design, stages, corner, rows, thresholds, load, folder, estimate)

    launches = []
    for launch in EDGES:
        edge, sta = arrivals[launch]
        try:
            error, passed = compare(sta, delays[launch])
        except ValueError as problem:
            raise PathError(f"{launch} launch: {problem}") from None
        launches.append(Launch(launch, edge, sta, delays[launch], error, passed))
    return Outcome(launches, warnings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvoc path", description="OpenSTA arrival against ngspice on a timed path")
    parser.add_argument("--verilog", default=os.path.join("tests", "cases", "path6.v"))
    parser.add_argument("--lib", help="Liberty glob (default build/lib/CORNER/*.lib)")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--load", type=float, default=LOAD * 1e15, help="output load in fF")
    args = parser.parse_args(argv)
    pattern = args.lib or os.path.join("build", "lib", args.corner, "*.lib")
    try:
        outcome = gate(args.verilog, pattern, args.corner, load=args.load * 1e-15)
    except (PathError, kit.KitError, decks.SimulationError, OSError) as error:
        print(f"path: {error}", file=sys.stderr)
        print("FAIL")
        return 2
    for launch in outcome.launches:
        print(f"{launch.edge:4} -> {launch.output_edge:4}  sta {launch.sta * 1e12:9.2f} ps  "
              f"ngspice {launch.spice * 1e12:9.2f} ps  error {launch.error * 100:+6.2f}%  "
              f"{'ok' if launch.passed else 'over 10%'}")
    for warning in outcome.warnings:
        print(f"sta: {warning}")
    print("PASS" if outcome.passed else "FAIL")
    return 0 if outcome.passed else 1


if __name__ == "__main__":
    sys.exit(main())
