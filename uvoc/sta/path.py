import os
import re
from dataclasses import dataclass

from .. import decks, kit, report
from ..liberty import read
from ..logic import cell as cell_module
from . import runner
from .verilog import Instance, read_verilog

TOLERANCE = 0.10
LOAD = 0.010e-12
SLEW_ROW = 2
RETRIES = 2
BUILD = os.path.join("build", "path")
EDGES = ("rise", "fall")


class PathError(Exception):
    pass


def compare(sta, spice, tolerance=TOLERANCE):
    """Relative error of the STA arrival against ngspice, and whether it is within the tolerance."""
    return report.compare(sta, spice, tolerance)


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

def cell_of(paths, name):
    return read.Library.read(read.library_of(paths, name)).cell(name)


def slowest_sides(stages, pattern):
    """Per stage, the side-input values of the arc's slowest conditional group.

    The slowest group has the largest mean of cell_rise and cell_fall at the centre of
    its table. A stage whose arc has no conditional group keeps its own constants.
    """
    paths = read.files(pattern)
    result = {}
    for stage in stages:
        cell = cell_of(paths, stage.instance.cell)
        best = None
        for timing in cell.pin(stage.output).get_groups("timing"):
            if read.text(timing["related_pin"]) != stage.pin or timing["when"] is None:
                continue
            centre = []
            for table in ("cell_rise", "cell_fall"):
                _, _, rows = cell.raw_table(timing, table)
                centre.append(rows[len(rows) // 2][len(rows[0]) // 2])
            mean = sum(centre) / 2
            if best is None or mean > best[0]:
                best = (mean, read.text(timing["when"]))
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

    @property
    def passed(self):
        return all(launch.passed for launch in self.launches)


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


_ARRIVAL = re.compile(r"^arrival (rise|fall) (rise|fall) ([-+0-9.eE]+)\s*$", re.M)


def run_sta(verilog, design, files, slews, load, folder):
    """OpenSTA arrivals {launch: (output edge, seconds)}."""
    settings = {"UVOC_STA_LIBERTY": "\n".join(os.path.abspath(f) for f in files),
                "UVOC_STA_VERILOG": os.path.abspath(verilog),
                "UVOC_STA_TOP": design.name,
                "UVOC_STA_INPUT": design.inputs[0],
                "UVOC_STA_OUTPUT": design.outputs[0],
                "UVOC_STA_SLEW_RISE": f"{slews['rise'] * 1e9:.9g}",
                "UVOC_STA_SLEW_FALL": f"{slews['fall'] * 1e9:.9g}",
                "UVOC_PATH_LOAD": f"{load * 1e12:.9g}"}
    output = runner.run("path.tcl", settings, folder, "sta")
    arrivals = {}
    for launch, edge, value in _ARRIVAL.findall(output):
        if launch in arrivals:
            raise PathError(f"OpenSTA found a path to both output edges for the {launch} launch")
        arrivals[launch] = (edge, float(value) * 1e-9)
    if set(arrivals) != set(EDGES):
        raise PathError(f"OpenSTA gave arrivals for {sorted(arrivals) or 'no launch'}; "
                        f"see {os.path.join(folder, 'sta.log')}")
    return arrivals


def gate(verilog, pattern, corner_name="tt_025C_1v80", folder=None, load=LOAD):
    corner = kit.parse_corner(corner_name)
    folder = folder or os.path.join(BUILD, corner.name)
    design = read_verilog(verilog, folder)
    files = read.files(pattern)
    cells = sorted({instance.cell for instance in design.instances})
    for cell in cells:
        read.library_of(files, cell)
    try:
        views = {cell: cell_module.load(cell, corner=corner.name) for cell in cells}
    except kit.KitError as error:
        raise PathError(str(error)) from None
    stages = trace(design, views)

    first = cell_of(files, stages[0].instance.cell)
    last = first if len(stages) == 1 else cell_of(files, stages[-1].instance.cell)
    for cell in (first, last):
        cell.library.check_corner(corner)
    thresholds = {f"input_threshold_pct_{e}": first.library.number(f"input_threshold_pct_{e}") for e in EDGES}
    thresholds.update({f"output_threshold_pct_{e}": last.library.number(f"output_threshold_pct_{e}")
                       for e in EDGES})
    rows = {edge: first.driver_waveform(stages[0].pin, edge, SLEW_ROW) for edge in EDGES}

    arrivals = run_sta(verilog, design, files, {e: rows[e][0] for e in EDGES}, load, folder)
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
    return Outcome(launches)


def command(args):
    pattern = args.lib or os.path.join("build", "lib", args.corner, "*.lib")
    outcome = gate(args.verilog, pattern, args.corner, load=args.load * 1e-15)
    for launch in outcome.launches:
        print(f"{launch.edge:4} -> {launch.output_edge:4}  sta {launch.sta * 1e12:9.2f} ps  "
              f"ngspice {launch.spice * 1e12:9.2f} ps  error {launch.error * 100:+6.2f}%  "
              f"{'ok' if launch.passed else 'over 10%'}")
    print("PASS" if outcome.passed else "FAIL")
    return 0 if outcome.passed else 1
