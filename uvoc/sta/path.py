import itertools
import json
import os
import re
from dataclasses import dataclass, field

from .. import decks, kit, report
from ..liberty import read
from ..logic import cell as cell_module
from . import runner
from .verilog import read_verilog

TOLERANCE = 0.10
LOAD = 5e-15
SLEW_ROW = 2
MAX_INPUTS = 16
SEARCH = 10
RETRIES = 2
BUILD = os.path.join("build", "path")
EDGES = ("rise", "fall")
MARK = {"^": "rise", "v": "fall"}


class PathError(Exception):
    pass


# the design's nets

@dataclass
class Netlist:
    design: object
    views: dict
    drivers: dict
    readers: dict
    order: list

    def value(self, net, values):
        return net if isinstance(net, int) else values[net]

    def evaluate(self, inputs):
        """Every net's level for levels of all primary inputs, from the cells' functions."""
        values = dict(inputs)
        for instance in self.order:
            logic = self.views[instance.cell].logic
            bits = "".join(str(self.value(instance.pins[p], values)) for p in logic.inputs)
            index = int(bits, 2) if bits else 0
            for output in logic.outputs:
                net = instance.pins.get(output)
                if isinstance(net, str):
                    values[net] = logic.table(output)[index]
        return values

    def cone(self, nets):
        """Primary inputs in the fan-in of the nets, in the design's order."""
        found, stack, seen = set(), list(nets), set()
        while stack:
            net = stack.pop()
            if net in seen or isinstance(net, int):
                continue
            seen.add(net)
            if net in self.design.inputs:
                found.add(net)
                continue
            instance, _ = self.drivers[net]
            stack += [instance.pins[p] for p in self.views[instance.cell].logic.inputs]
        return [net for net in self.design.inputs if net in found]


def connect(design, views):
    drivers, readers = {}, {}
    for instance in design.instances:
        logic = views[instance.cell].logic
        for pin, net in instance.pins.items():
            if pin not in logic.inputs and pin not in logic.outputs:
                raise PathError(f"{instance.name}: {instance.cell} has no signal pin {pin}")
            if pin in logic.outputs:
                if not isinstance(net, str):
                    raise PathError(f"{instance.name}.{pin}: an output is tied to a constant")
                if net in design.inputs:
                    raise PathError(f"net {net} is driven twice: by the input port and by {instance.name}.{pin}")
                if net in drivers:
                    first = drivers[net]
                    raise PathError(f"net {net} is driven twice: by {first[0].name}.{first[1]} "
                                    f"and by {instance.name}.{pin}")
                drivers[net] = (instance, pin)
            elif isinstance(net, str):
                readers.setdefault(net, []).append((instance, pin))
        missing = [p for p in logic.inputs if p not in instance.pins]
        if missing:
            raise PathError(f"{instance.name}: input {', '.join(missing)} left open")
    for net, found in readers.items():
        if net not in drivers and net not in design.inputs:
            raise PathError(f"net {net} is driven by nothing (read by {found[0][0].name}.{found[0][1]})")
    for net in design.outputs:
        if net not in drivers:
            raise PathError(f"output {net} is driven by no cell")

    # cells in an order where every input is known before it is read
    order, placed, waiting = [], set(design.inputs), list(design.instances)
    while waiting:
        ready = [i for i in waiting
                 if all(not isinstance(i.pins[p], str) or i.pins[p] in placed for p in views[i.cell].logic.inputs)]
        if not ready:
            raise PathError(f"combinational loop through {', '.join(i.name for i in waiting)}")
        for instance in ready:
            order.append(instance)
            placed.update(n for p, n in instance.pins.items() if p in views[instance.cell].logic.outputs)
        waiting = [i for i in waiting if i not in ready]
    return Netlist(design, views, drivers, readers, order)


# paths

@dataclass
class Point:
    pin: str
    edge: str
    arrival: float
    slew: float


@dataclass
class Stage:
    instance: object
    view: object
    pin: str
    output: str
    in_edge: str
    out_edge: str
    condition: object = None

    @property
    def input_net(self):
        return self.instance.pins[self.pin]

    @property
    def output_net(self):
        return self.instance.pins[self.output]


@dataclass
class Path:
    launch: str
    edge: str
    endpoint: str
    end_edge: str
    stages: list
    points: list

    @property
    def nets(self):
        return [self.launch] + [stage.output_net for stage in self.stages]

    def label(self):
        return " ".join([self.launch] + [f"{s.instance.name}/{s.output}" for s in self.stages])


def path_of(netlist, points):
    """Stages of one OpenSTA path, given as its points from the input port to the output port."""
    design = netlist.design
    instances = {instance.name: instance for instance in design.instances}
    if len(points) < 4 or len(points) % 2:
        raise PathError(f"OpenSTA path of {len(points)} points: {' '.join(p.pin for p in points)}")
    first, last = points[0], points[-1]
    if first.pin not in design.inputs or last.pin not in design.outputs:
        raise PathError(f"OpenSTA path from {first.pin} to {last.pin} is not from an input to an output port")
    stages = []
    for into, out in zip(points[1:-1:2], points[2:-1:2]):
        if "/" not in into.pin or "/" not in out.pin:
            raise PathError(f"OpenSTA path steps from {into.pin} to {out.pin}")
        name, pin = into.pin.rsplit("/", 1)
        other, output = out.pin.rsplit("/", 1)
        if name != other or name not in instances:
            raise PathError(f"OpenSTA path steps from {into.pin} to {out.pin}")
        instance = instances[name]
        view = netlist.views[instance.cell]
        if pin not in view.logic.inputs or output not in view.logic.outputs:
            raise PathError(f"OpenSTA path goes through {into.pin} to {out.pin}, not an input to an output")
        stages.append(Stage(instance, view, pin, output, into.edge, out.edge))
    nets = [first.pin] + [stage.output_net for stage in stages]
    for stage, net in zip(stages, nets):
        if stage.input_net != net:
            raise PathError(f"OpenSTA path enters {stage.instance.name}.{stage.pin} from {stage.input_net}, "
                            f"not from {net}")
    if nets[-1] != last.pin:
        raise PathError(f"OpenSTA path ends at {last.pin}, its last stage drives {nets[-1]}")
    return Path(first.pin, first.edge, last.pin, last.edge, stages, points)


def _level(edge, after):
    return int((edge == "rise") == after)


def sensitise(netlist, path, delay=lambda stage, condition, edge: 0.0):
    """The levels of the other primary inputs under which the launch switches every stage of the path
    and every side input holds one level, or switches only where it is an earlier net of the path
    itself, which has settled when the path's edge arrives. Side levels are those after the launch.
    The vector also gives each stage's edges. Of several vectors, the one whose conditional groups
    give the greatest summed delay, the first in binary order on a tie. Returns (vector, conditions,
    output edges, forced side pins, levels before, levels after), or None for a false path."""
    sides = [stage.instance.pins[p] for stage in path.stages for p in stage.view.logic.inputs if p != stage.pin]
    cone = [net for net in netlist.cone(sides) if net != path.launch]
    if len(cone) > MAX_INPUTS:
        raise PathError(f"path {path.label()}: {len(cone)} inputs decide its side inputs, "
                        f"at most {MAX_INPUTS} are enumerated")
    held = {net: 0 for net in netlist.design.inputs if net != path.launch}
    nets = path.nets
    best = None
    for bits in itertools.product((0, 1), repeat=len(cone)):
        vector = dict(held, **dict(zip(cone, bits)))
        before = netlist.evaluate(dict(vector, **{path.launch: _level(path.edge, False)}))
        after = netlist.evaluate(dict(vector, **{path.launch: _level(path.edge, True)}))
        conditions, edges, forced = [], [], {}
        for index, stage in enumerate(path.stages):
            logic = stage.view.logic
            side = {p: netlist.value(stage.instance.pins[p], after) for p in logic.inputs if p != stage.pin}
            moving = [p for p in side if netlist.value(stage.instance.pins[p], before) != side[p]]
            if any(stage.instance.pins[p] not in nets[:index] for p in moving):
                break
            if before[stage.output_net] == after[stage.output_net]:
                break
            edge = "rise" if after[stage.output_net] else "fall"
            condition = next((c for c in stage.view.arc(stage.output, stage.pin).conditions if c.side == side), None)
            if condition is None:
                break
            conditions.append(condition)
            edges.append(edge)
            forced.update({f"{stage.instance.name}/{p}": side[p] for p in moving})
        else:
            score = sum(delay(stage, condition, edge)
                        for stage, condition, edge in zip(path.stages, conditions, edges))
            if best is None or score > best[0]:
                best = (score, vector, conditions, edges, forced, before, after)
    return None if best is None else best[1:]


# liberty

def net_load(netlist, libraries, net, edge, load):
    """OpenSTA's load on a net: the edge's capacitance of every pin it drives, and the port load."""
    total = load if net in netlist.design.outputs else 0.0
    for instance, pin in netlist.readers.get(net, []):
        total += libraries[instance.cell].capacitance(pin, edge) * 1e-12
    return total


def group_delay(libraries, stage, condition, edge, slew, load):
    """Delay in seconds of the arc's group for one condition and output edge, bilinear in input slew
    and load."""
    cell = libraries[stage.instance.cell]
    arc = stage.view.arc(stage.output, stage.pin)
    timing = cell.arc_timing(arc, condition)
    delay, _ = cell.lookup(timing, edge, slew * 1e9, load * 1e12)
    return delay * 1e-9


# OpenSTA

def _settings(files, verilog, design, slew, load):
    return {"UVOC_STA_LIBERTY": "\n".join(os.path.abspath(f) for f in files),
            "UVOC_STA_VERILOG": os.path.abspath(verilog),
            "UVOC_STA_TOP": design.name,
            "UVOC_STA_SLEW": f"{slew * 1e9:.9g}",
            "UVOC_PATH_LOAD": f"{load * 1e12:.9g}"}


_LINE = re.compile(r"^(path|point|cond|end)\b ?(.*)$")


def read_paths(output, where):
    """Paths printed by path.tcl: each a list of points and the conditions of its enabled groups."""
    paths, current, conds = [], None, {}
    for line in output.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        try:
            if kind == "path":
                current = {"launch": fields[0], "points": [], "conds": {}}
                paths.append(current)
            elif kind == "point":
                pin, mark, arrival, slew = fields
                current["points"].append(Point(pin, MARK[mark], float(arrival), float(slew)))
            elif kind == "cond":
                name, text = rest.split(" ", 1) if " " in rest else (rest, "")
                conds.setdefault(name, []).append(text.strip())
        except (ValueError, KeyError, TypeError, IndexError):
            raise PathError(f"unread OpenSTA line '{line}'; see {where}") from None
    for entry in paths:
        entry["conds"] = conds
    return paths


def worst_paths(files, verilog, design, slew, load, count, folder):
    """OpenSTA's worst paths of each launch edge, without a vector, worst first."""
    settings = dict(_settings(files, verilog, design, slew, load), UVOC_PATH_COUNT=str(count))
    output = runner.run("path.tcl", settings, folder, "worst")
    return read_paths(output, os.path.join(folder, "worst.log"))


def case_path(files, verilog, design, slew, load, path, vector, forced, folder):
    """OpenSTA's arrival on the path with the other inputs, and side pins on the path's own earlier
    nets, set by set_case_analysis."""
    through = []
    for stage in path.stages:
        through += [f"{stage.instance.name}/{stage.pin} {stage.in_edge}",
                    f"{stage.instance.name}/{stage.output} {stage.out_edge}"]
    settings = dict(_settings(files, verilog, design, slew, load),
                    UVOC_PATH_CASES="\n".join([f"port {net} {level}" for net, level in vector.items()]
                                              + [f"pin {pin} {level}" for pin, level in forced.items()]),
                    UVOC_PATH_FROM=path.launch, UVOC_PATH_LAUNCH=path.edge,
                    UVOC_PATH_TO=path.endpoint, UVOC_PATH_EDGE=path.end_edge,
                    UVOC_PATH_THROUGH="\n".join(through))
    output = runner.run("path.tcl", settings, folder, "case")
    found = read_paths(output, os.path.join(folder, "case.log"))
    if len(found) != 1:
        raise PathError(f"OpenSTA gave {len(found)} paths for {path.label()} under the vector; "
                        f"see {os.path.join(folder, 'case.log')}")
    return found[0]


def _literals(cond):
    """{pin: level} of an OpenSTA condition that is one product of literals."""
    text = cond.replace("(", "").replace(")", "").replace(" ", "")
    if not text:
        return {}
    literals = {}
    for literal in text.split("*"):
        if not re.fullmatch(r"!?\w+", literal):
            raise PathError(f"OpenSTA condition {cond} is not a product of pins")
        literals[literal.lstrip("!")] = 0 if literal.startswith("!") else 1
    return literals


def check_groups(path, conds):
    """Each stage under the vector must take exactly the group of its condition."""
    for stage in path.stages:
        condition = stage.condition
        found = conds.get(stage.instance.name, [])
        single = len(stage.view.arc(stage.output, stage.pin).conditions) == 1
        expected = {} if single else condition.side
        if len(found) != 1 or _literals(found[0]) != expected:
            raise PathError(f"{stage.instance.name}: OpenSTA takes the groups {found or 'none'} under the "
                            f"vector, the vector gives {condition.when() if not single else 'the default group'}")


# ngspice

def _nodes(nets):
    nodes = {}
    for net in nets:
        node = "n" + re.sub(r"[^a-z0-9]", "_", net.lower())
        if node in nodes.values():
            raise PathError(f"net {net} takes the ngspice node {node} of another net")
        nodes[net] = node
    return nodes


def deck_context(netlist, path, before, after):
    """Instances, tied pins and loads of the deck: every cell that drives or loads a path net."""
    design = netlist.design
    nets = path.nets
    included = [instance for instance in design.instances
                if any(instance.pins.get(p) in nets for p in instance.pins)]
    driven = {net for instance in included for pin, net in instance.pins.items()
              if pin in netlist.views[instance.cell].logic.outputs}
    live = set(nets) | driven
    nodes = _nodes(sorted(n for n in live if isinstance(n, str)))
    rows, held = [], []
    for instance in included:
        view = netlist.views[instance.cell]
        connections = []
        for pin in view.subckt.pins:
            net = instance.pins.get(pin)
            if pin in view.supplies:
                connections.append(view.rail(pin))
            elif isinstance(net, int):
                connections.append("vpwr" if net else "vgnd")
            elif net in live:
                connections.append(nodes[net])
            else:
                connections.append("vpwr" if after[net] else "vgnd")
                if before[net] != after[net]:
                    held.append(f"{instance.name}.{pin}")
        rows.append({"name": f"x{instance.name.lower()}", "nodes": connections, "cell": instance.cell})
    loads = [nodes[net] for net in design.outputs if net in live]
    return rows, nodes, loads, held


def simulate(netlist, path, corner, libraries, before, after, load, slew, folder, estimate):
    """ngspice arrival, stage delays and slews of one path, in seconds."""
    rows, nodes, loads, held = deck_context(netlist, path, before, after)
    first = libraries[path.stages[0].instance.cell]
    slew_row, points = first.driver_waveform(path.stages[0].pin, path.edge, _row(first, path, slew))
    vdd = corner.vdd
    start = 100e-12
    step = min(10e-12, slew_row / 10)
    levels = [vdd * (level if path.edge == "rise" else 1 - level) for _, level in points]
    source = [(0.0, levels[0])] + [(start + time - points[0][0], level) for (time, _), level in zip(points, levels)]

    def threshold(cell, kind, edge):
        return vdd * libraries[cell].library.number(f"{kind}_threshold_pct_{edge}") / 100

    measures = []
    last = path.stages[-1].instance.cell
    measures.append({"name": "arrival", "trig": nodes[path.launch], "targ": nodes[path.endpoint],
                     "trig_level": threshold(path.stages[0].instance.cell, "input", path.edge),
                     "trig_edge": path.edge, "targ_edge": path.end_edge,
                     "targ_level": threshold(last, "output", path.end_edge)})
    for index, stage in enumerate(path.stages):
        cell = stage.instance.cell
        out = nodes[stage.output_net]
        measures.append({"name": f"delay_{index}", "trig": nodes[stage.input_net], "targ": out,
                         "trig_level": threshold(cell, "input", stage.in_edge), "trig_edge": stage.in_edge,
                         "targ_level": threshold(cell, "output", stage.out_edge), "targ_edge": stage.out_edge})
        lower, upper = threshold(cell, "slew_lower", stage.out_edge), threshold(cell, "slew_upper", stage.out_edge)
        first_level, second_level = (lower, upper) if stage.out_edge == "rise" else (upper, lower)
        measures.append({"name": f"slew_{index}", "trig": out, "targ": out, "trig_level": first_level,
                         "targ_level": second_level, "trig_edge": stage.out_edge, "targ_edge": stage.out_edge})

    crossings = [{"index": i, "node": nodes[stage.output_net],
                  "level": threshold(stage.instance.cell, "output", stage.out_edge)}
                 for i, stage in enumerate(path.stages)]
    cells = sorted({row["cell"] for row in rows})
    subckts = [netlist.views[c].subckt for c in cells]
    final = vdd if path.end_edge == "rise" else 0.0
    window = max(3 * estimate, 1e-9)
    for _ in range(RETRIES + 1):
        end = start + window
        deck = decks.render("path.sp.j2", title=f"{netlist.design.name} {path.label()}",
                            models=decks.model_lines(corner.process, subckts), temp=corner.temp, vdd=vdd,
                            subckts=[subckt.text for subckt in subckts], instances=rows, launch=nodes[path.launch], source=source,
                            loads=loads, load=load, measures=measures, crossings=crossings,
                            endpoint=nodes[path.endpoint],
                            step=step, stop=end + 10 * step, start=start, end=end)
        values = decks.run(folder, deck)
        before_level, after_level = values.get("before"), values.get("after")
        if before_level is None or after_level is None:
            raise PathError(f"{folder}: ngspice gave no output level around the launch")
        if abs(before_level - (vdd - final)) > 0.1 * vdd:
            raise PathError(f"{folder}: output at {before_level:.3f} V before the launch, "
                            f"expected {vdd - final:.2f} V")
        wanted = ["arrival"] + [f"{kind}_{i}" for i in range(len(path.stages)) for kind in ("delay", "slew")]
        if abs(after_level - final) <= 0.1 * vdd and all(name in values for name in wanted):
            check_crossings(values, [stage.output_net for stage in path.stages], folder)
            derates = [libraries[s.instance.cell].library.number("slew_derate_from_library") for s in path.stages]
            return {"arrival": values["arrival"],
                    "delays": [values[f"delay_{i}"] for i in range(len(path.stages))],
                    "slews": [values[f"slew_{i}"] / derate for i, derate in enumerate(derates)],
                    "held": held, "slew": slew_row}
        window *= 2
    raise PathError(f"{folder}: the path did not settle within {window / 2 * 1e9:.2f} ns "
                    f"after {RETRIES} doublings of the window")


def check_crossings(values, nets, folder):
    """Each path net must cross its output threshold once: a second crossing is a glitch, and the
    stage delay measured at the first one would not be the path's."""
    for index, net in enumerate(nets):
        first, last = values.get(f"first_{index}"), values.get(f"last_{index}")
        if first is None or last is None:
            raise PathError(f"{folder}: ngspice found no crossing of {net} at its threshold")
        if last != first:
            raise PathError(f"{folder}: {net} crosses its threshold more than once "
                            f"(at {first * 1e12:.1f} and {last * 1e12:.1f} ps)")


def default_slew(netlist, libraries):
    """Input slew in seconds: row SLEW_ROW of the driver waveform of every pin that an input port drives,
    for both edges. The corner's own rows are taken because another corner's grid holds other slews."""
    found = {}
    for net in netlist.design.inputs:
        for instance, pin in netlist.readers.get(net, []):
            cell = libraries[instance.cell]
            unit = cell.library.time_unit()
            for edge in EDGES:
                _, slews, _, _ = cell.driver_waveform_table(pin, edge)
                if len(slews) <= SLEW_ROW:
                    raise PathError(f"the driver waveform of {cell.name}/{pin} {edge} has {len(slews)} rows, "
                                    f"the default input slew is row {SLEW_ROW + 1}; give --slew")
                found[f"{cell.name}/{pin} {edge}"] = slews[SLEW_ROW] * unit
    if not found:
        raise PathError(f"{netlist.design.name}: no input port drives a cell, so no driver waveform gives "
                        f"the input slew; give --slew")
    first = next(iter(found.values()))
    if any(abs(value - first) > 1e-6 * first for value in found.values()):
        listed = ", ".join(f"{name} {value * 1e12:g} ps" for name, value in found.items())
        raise PathError(f"row {SLEW_ROW + 1} of the driver waveforms that the input ports drive is not one "
                        f"slew ({listed}); give --slew")
    return first


def _row(cell, path, slew):
    """Row of the first stage's driver waveform at the given slew."""
    pin = path.stages[0].pin
    _, slews, _, _ = cell.driver_waveform_table(pin, path.edge)
    unit = cell.library.time_unit()
    for row, value in enumerate(slews):
        if abs(value * unit - slew) <= 1e-6 * slew:
            return row
    raise PathError(f"input slew {slew * 1e12:g} ps is not a row of the driver waveform of "
                    f"{cell.name}/{pin} ({', '.join(f'{s * unit * 1e12:g}' for s in slews)} ps)")


# the flow

@dataclass
class Result:
    design: str
    path: object
    first: float
    vector: dict = None
    forced: dict = None
    sta: float = None
    spice: dict = None
    error: float = None
    passed: bool = None
    stages: list = field(default_factory=list)

    @property
    def false(self):
        return self.vector is None


@dataclass
class Search:
    """How far down OpenSTA's list of one launch edge the search for paths with a vector went."""
    design: str
    edge: str
    listed: int
    examined: int
    timed: int
    worst: int
    limit: int
    slew: float

    def note(self):
        if self.timed == self.worst:
            return f"{self.timed} timed of {self.examined} distinct paths examined"
        if self.listed >= self.limit:
            return (f"only {self.timed} of {self.worst} timed: the search stopped at its limit of "
                    f"{self.limit} listed paths")
        return f"only {self.timed} of {self.worst} timed: OpenSTA lists {self.listed}, all examined"


def load_design(verilog, pattern, corner, folder):
    design = read_verilog(verilog, folder)
    files = read.files(pattern)
    cells = sorted({instance.cell for instance in design.instances})
    views = {}
    for cell in cells:
        try:
            views[cell] = cell_module.load(cell, corner=corner.name)
        except kit.KitError as error:
            raise PathError(str(error)) from None
    libraries = {cell: read.Library.read(read.library_of(files, cell)).cell(cell) for cell in cells}
    for cell in libraries.values():
        cell.library.check_corner(corner)
    return design, files, connect(design, views), libraries


def time_design(verilog, pattern, corner_name="tt_025C_1v80", worst=2, load=LOAD, slew=None, folder=None):
    corner = kit.parse_corner(corner_name)
    name = os.path.splitext(os.path.basename(verilog))[0]
    folder = folder or os.path.join(BUILD, corner.name, name)
    design, files, netlist, libraries = load_design(verilog, pattern, corner, folder)
    if slew is None:
        slew = default_slew(netlist, libraries)
    found = worst_paths(files, verilog, design, slew, load, SEARCH * worst, folder)
    if not found:
        raise PathError(f"{verilog}: OpenSTA found no path from an input to an output")
    results = []
    timed = {edge: 0 for edge in EDGES}
    examined = {edge: 0 for edge in EDGES}
    seen = set()
    for number, entry in enumerate(found, 1):
        if timed[entry["launch"]] == worst:
            continue
        path = path_of(netlist, entry["points"])
        if (path.edge, path.label()) in seen:
            continue
        seen.add((path.edge, path.label()))
        examined[entry["launch"]] += 1
        if path.edge != entry["launch"]:
            raise PathError(f"OpenSTA listed a {path.edge} launch among the {entry['launch']} paths")
        slews = {point.pin: point.slew for point in path.points}

        def ranked(stage, condition, edge):
            out = net_load(netlist, libraries, stage.output_net, edge, load)
            return group_delay(libraries, stage, condition, edge, slews[f"{stage.instance.name}/{stage.pin}"], out)

        result = Result(design.name, path, path.points[-1].arrival)
        results.append(result)
        chosen = sensitise(netlist, path, ranked)
        if chosen is None:
            continue
        timed[path.edge] += 1
        vector, conditions, edges, forced, before, after = chosen
        for stage, condition, into, edge in zip(path.stages, conditions, [path.edge] + edges, edges):
            stage.condition, stage.in_edge, stage.out_edge = condition, into, edge
        path.end_edge = edges[-1]
        result.vector = vector
        where = os.path.join(folder, f"path{number}")
        result.forced = forced
        case = case_path(files, verilog, design, slew, load, path, vector, forced, where)
        again = path_of(netlist, case["points"])
        if again.label() != path.label() or [s.out_edge for s in again.stages] != [s.out_edge for s in path.stages]:
            raise PathError(f"OpenSTA under the vector times {again.label()}, not {path.label()}")
        check_groups(path, case["conds"])
        result.sta = again.points[-1].arrival
        result.spice = simulate(netlist, path, corner, libraries, before, after, load, slew, where, result.sta)
        try:
            result.error, result.passed = report.compare(result.sta, result.spice["arrival"], TOLERANCE)
        except ValueError as problem:
            raise PathError(f"{path.label()}: {problem}") from None
        arrivals = {point.pin: point for point in again.points}
        for index, stage in enumerate(path.stages):
            into = arrivals[f"{stage.instance.name}/{stage.pin}"]
            out = arrivals[f"{stage.instance.name}/{stage.output}"]
            fanout = []
            for instance, pin in netlist.readers.get(stage.output_net, []):
                logic = netlist.views[instance.cell].logic
                side = {p: netlist.value(instance.pins[p], after) for p in logic.inputs if p != pin}
                others = " ".join(f"{p}={level}" for p, level in side.items())
                switches = any(before[instance.pins[o]] != after[instance.pins[o]]
                               for o in logic.outputs if isinstance(instance.pins.get(o), str))
                fanout.append({"pin": f"{instance.name}/{pin}", "cell": instance.cell,
                               "capacitance": libraries[instance.cell].capacitance(pin, stage.out_edge) * 1e-12,
                               "side": side, "switches": switches,
                               "state": f"{others} {'switches' if switches else 'held'}".strip()})
            result.stages.append({
                "instance": stage.instance.name, "cell": stage.instance.cell,
                "arc": f"{stage.pin}->{stage.output}", "edges": f"{stage.in_edge}->{stage.out_edge}",
                "when": stage.condition.when() if len(stage.view.arc(stage.output, stage.pin).conditions) > 1
                else "", "sense": stage.condition.sense, "input_slew": into.slew,
                "load": net_load(netlist, libraries, stage.output_net, stage.out_edge, load),
                "port": load if stage.output_net in design.outputs else 0.0, "fanout": fanout,
                "sta_delay": out.arrival - into.arrival, "spice_delay": result.spice["delays"][index],
                "sta_slew": out.slew, "spice_slew": result.spice["slews"][index]})
    searches = [Search(design.name, edge, sum(e["launch"] == edge for e in found), examined[edge], timed[edge],
                       worst, SEARCH * worst, slew) for edge in EDGES]
    return results, searches


# report

def _ps(value):
    return f"{value * 1e12:.1f}"


def to_json(result):
    path = result.path
    return {"design": result.design, "launch": path.launch, "edge": path.edge, "endpoint": path.endpoint,
            "end_edge": path.end_edge, "path": path.label(), "first": result.first,
            "false": result.false, "vector": result.vector, "forced": result.forced, "sta": result.sta,
            "spice": result.spice, "error": result.error, "passed": result.passed, "stages": result.stages}


def path_lines(entry):
    """Markdown of one path: its vector, arrivals and stage table."""
    head = f"### {entry['design']}: {entry['launch']} {entry['edge']} to {entry['endpoint']} {entry['end_edge']}"
    lines = [head, "", f"Path: `{entry['path']}`. OpenSTA without a vector: {_ps(entry['first'])} ps.", ""]
    if entry["false"]:
        return lines + ["No vector holds the side inputs of this path; it is false and was not simulated.", ""]
    vector = " ".join(f"{net}={level}" for net, level in entry["vector"].items()) or "no other input"
    spice = entry["spice"]
    lines += [f"Vector: `{vector}`.", "",
              f"Arrival: OpenSTA {_ps(entry['sta'])} ps, ngspice {_ps(spice['arrival'])} ps, "
              f"error {entry['error'] * 100:+.2f}% ({'within' if entry['passed'] else 'over'} 10%).", ""]
    if entry["forced"]:
        lines += [f"Side pins on earlier nets of the path, set for OpenSTA at their level after the launch: "
                  f"{', '.join(f'{pin}={level}' for pin, level in entry['forced'].items())}.", ""]
    if spice["held"]:
        lines += [f"Tied at their level after the launch though they switch in the design: "
                  f"{', '.join(spice['held'])}.", ""]
    lines += ["| stage | cell | arc | edges | when | slew in (ps) | load (fF) | fanout pins and states "
              "| delay OpenSTA | delay ngspice | error | slew OpenSTA | slew ngspice | error |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for stage in entry["stages"]:
        fanout = "; ".join(f"{f['pin']} {f['capacitance'] * 1e15:.2f} fF, {f['state']}" for f in stage["fanout"])
        if stage["port"]:
            fanout = "; ".join(filter(None, [fanout, f"port {stage['port'] * 1e15:.2f} fF"]))
        cell = stage["cell"].split("__")[-1]
        delay = (stage["sta_delay"] - stage["spice_delay"]) / stage["spice_delay"]
        slew = (stage["sta_slew"] - stage["spice_slew"]) / stage["spice_slew"]
        lines.append(f"| {stage['instance']} | {cell} | {stage['arc']} | {stage['edges']} | {stage['when'] or '-'} "
                     f"| {_ps(stage['input_slew'])} | {stage['load'] * 1e15:.2f} | {fanout} "
                     f"| {_ps(stage['sta_delay'])} | {_ps(stage['spice_delay'])} | {delay * 100:+.1f}% "
                     f"| {_ps(stage['sta_slew'])} | {_ps(stage['spice_slew'])} | {slew * 100:+.1f}% |")
    return lines + [""]


def render(entries, searches, corner, command, run_commit):
    lines = [f"# Timed paths at {corner}", "",
             f"Generated by `{command}` at commit {run_commit}.", "",
             "| design | launch | input slew (ps) | paths listed by OpenSTA | search |", "|---|---|---|---|---|"]
    lines += [f"| {s.design} | {s.edge} | {s.slew * 1e12:g} | {s.listed} | {s.note()} |" for s in searches]
    lines += ["",
             "| design | launch | endpoint | through | OpenSTA (ps) | ngspice (ps) | error | result |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        start = f"{entry['launch']} {entry['edge']}"
        end = f"{entry['endpoint']} {entry['end_edge']}"
        through = " ".join(pin.split("/")[0] for pin in entry["path"].split()[1:])
        if entry["false"]:
            lines.append(f"| {entry['design']} | {start} | {end} | {through} | {_ps(entry['first'])} | | | false path |")
            continue
        lines.append(f"| {entry['design']} | {start} | {end} | {through} | {_ps(entry['sta'])} "
                     f"| {_ps(entry['spice']['arrival'])} "
                     f"| {entry['error'] * 100:+.2f}% | {'pass' if entry['passed'] else 'over 10%'} |")
    lines.append("")
    for entry in entries:
        lines += path_lines(entry)
    return lines


def command(args):
    corner = kit.parse_corner(args.corner)
    pattern = args.lib or os.path.join("build", "lib", corner.name, "*.lib")
    entries, searches = [], []
    for verilog in args.design:
        slew = None if args.slew is None else args.slew * 1e-12
        results, found = time_design(verilog, pattern, corner.name, args.worst, args.load * 1e-15, slew)
        if slew is None:
            print(f"{found[0].design}: input slew {found[0].slew * 1e12:g} ps, row {SLEW_ROW + 1} of the driver "
                  f"waveforms at {corner.name}")
        for result in results:
            entry = to_json(result)
            entries.append(entry)
            if result.false:
                print(f"{entry['design']}: {entry['path']}: false path, not simulated")
                continue
            print(f"{entry['design']}: {entry['launch']} {entry['edge']} -> {entry['endpoint']} {entry['end_edge']}  "
                  f"sta {_ps(result.sta)} ps  ngspice {_ps(result.spice['arrival'])} ps  "
                  f"error {result.error * 100:+6.2f}%  {'ok' if result.passed else 'over 10%'}")
            for stage in result.stages:
                error = (stage["sta_delay"] - stage["spice_delay"]) / stage["spice_delay"]
                print(f"    {stage['instance']:>8} {stage['cell'].split('__')[-1]:<10} {stage['arc']:<9} "
                      f"{stage['edges']:<10}  sta {_ps(stage['sta_delay']):>7} ps  "
                      f"ngspice {_ps(stage['spice_delay']):>7} ps  {error * 100:+6.1f}%")
        for search in found:
            print(f"{search.design}: {search.edge} launch: {search.note()}")
        searches += found
    os.makedirs(os.path.join(BUILD, corner.name), exist_ok=True)
    with open(os.path.join(BUILD, corner.name, "paths.json"), "w") as handle:
        json.dump({"paths": entries, "search": [vars(s) for s in searches]}, handle, indent=1)
    if args.report:
        line = " ".join(["uvoc path"] + [f"--design {d}" for d in args.design]
                        + [f"--lib '{pattern}' --corner {corner.name} --worst {args.worst}",
                           f"--load {args.load:g}"] + ([] if args.slew is None else [f"--slew {args.slew:g}"]))
        text = "\n".join(render(entries, searches, corner.name, line, report.commit())) + "\n"
        with open(args.report, "w") as handle:
            handle.write(text)
    missed = [e for e in entries if not e["false"] and not e["passed"]]
    print("PASS" if not missed else f"FAIL: {len(missed)} paths over 10%")
    return 1 if missed else 0
