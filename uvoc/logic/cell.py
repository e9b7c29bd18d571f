import dataclasses
import json
import os
import sys
import tempfile
from dataclasses import dataclass, field

from .. import decks, kit, netlist
from . import arcs as arcs_module
from . import ccc

DC_TOLERANCE = 0.10


@dataclass
class Finding:
    kind: str
    text: str


@dataclass
class CellView:
    name: str
    subckt: object
    supplies: dict
    logic: object
    arcs: list
    functions: dict
    findings: list = field(default_factory=list)

    @property
    def power(self):
        return next(p for p, t in self.supplies.items() if t == "primary_power")

    @property
    def ground(self):
        return next(p for p, t in self.supplies.items() if t == "primary_ground")

    def rail(self, pin):
        kind = self.supplies[pin]
        return "vpwr" if kind in ("primary_power", "nwell") else "vgnd"

    def arc(self, output, related):
        for arc in self.arcs:
            if arc.output == output and arc.related == related:
                return arc
        raise KeyError((output, related))

    def to_json(self):
        pins = {p: "input" for p in self.logic.inputs}
        pins.update({p: "output" for p in self.logic.outputs})
        return {
            "cell": self.name,
            "pins": pins,
            "functions": self.functions,
            "arcs": [
                {
                    "output": a.output,
                    "related_pin": a.related,
                    "sense": a.sense,
                    "conditions": [{"when": c.when(), "sense": c.sense, "side": c.side} for c in a.conditions],
                }
                for a in self.arcs
            ],
        }


def load(cell, netlist_path=None, corner="tt_025C_1v80"):
    """Read a cell, derive its logic and arcs, and compare them with the kit Liberty."""
    name = kit.full_name(cell)
    owner = kit.library_of(name)
    path = netlist_path or kit.netlist_path(name)
    liberty = kit.kit_liberties(owner).get(corner) or kit.header_liberty(kit.parse_corner(corner), owner)
    try:
        kit_group = kit.kit_cell(liberty, name)
    except kit.KitError:
        if netlist_path is None:
            raise kit.KitError(f"{name}: unknown cell (not in the kit Liberty)") from None
        kit_group = None
    subckt = netlist.read_cell(path, name)
    supplies = kit_group.pg_pins() if kit_group is not None else {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    power = next(p for p, t in supplies.items() if t == "primary_power")
    ground = next(p for p, t in supplies.items() if t == "primary_ground")
    bulks = [p for p, t in supplies.items() if t in ("nwell", "pwell")]
    logic = ccc.derive(subckt, power, ground, bulks)
    arcs = arcs_module.arcs_of(logic)
    functions = {o: arcs_module.function_string(logic.inputs, logic.table(o)) for o in logic.outputs}
    view = CellView(name, subckt, supplies, logic, arcs, functions)
    if kit_group is not None:
        view.findings = compare_with_kit(view, kit_group)
    return view


def with_netlist(view, path):
    """The view simulated from an extracted netlist of the cell, whose pins must be the view's in order;
    the logic and arcs stay those of the kit netlist."""
    subckt = netlist.read_cell(path, view.name, extracted=True)
    if subckt.pins != view.subckt.pins:
        raise netlist.NetlistError(f"{path}: {view.name} has pins {' '.join(subckt.pins)}, the kit netlist "
                                   f"{' '.join(view.subckt.pins)}")
    return dataclasses.replace(view, subckt=subckt)


def compare_with_kit(view, kit_group):
    findings = []
    pins = kit_group.signal_pins()
    for pin, info in pins.items():
        direction = "output" if pin in view.logic.outputs else "input" if pin in view.logic.inputs else None
        if direction != info["direction"]:
            findings.append(Finding("pins", f"{pin}: kit says {info['direction']}, netlist gives {direction}"))
        if info["function"]:
            if pin not in view.logic.outputs:
                continue
            try:
                table = arcs_module.evaluate(info["function"], view.logic.inputs)
            except arcs_module.ExpressionError as error:
                findings.append(Finding("function", f"{pin}: kit function unreadable: {error}"))
                continue
            if table != view.logic.table(pin):
                findings.append(Finding("function", f"{pin}: kit '{info['function']}' differs from "
                                                    f"derived '{view.functions[pin]}'"))
    kit_arcs = kit_group.arcs()
    mine = {(a.output, a.related): a.senses for a in view.arcs}
    for key in sorted(set(kit_arcs) | set(mine)):
        ours, theirs = mine.get(key, set()), kit_arcs.get(key, set())
        if ours != theirs:
            findings.append(Finding("arc-set", f"{key[1]} -> {key[0]}: derived {sorted(ours) or 'none'}, "
                                               f"kit {sorted(theirs) or 'none'}"))
    written = {}
    for output, related, when, sense in kit_group.whens():
        written.setdefault((output, related), []).append((when, sense))
    for arc in view.arcs:
        if (arc.output, arc.related) in written:
            findings += compare_whens(view, arc, written[(arc.output, arc.related)])
            continue
        for condition in arc.conditions:
            if condition.side:
                findings.append(Finding("not-in-kit", f"{arc.related} -> {arc.output} when "
                                                      f"{condition.when()} ({condition.sense})"))
    return findings


def compare_whens(view, arc, written):
    """Findings of kind when between the conditions of an arc and the kit's whens of the same arc,
    each a sense and a truth table over the cell's inputs."""
    inputs = view.logic.inputs
    label = f"{arc.related} -> {arc.output}"
    derived = {(c.sense, arcs_module.evaluate(c.when() or "1", inputs)): c.when() or "1" for c in arc.conditions}
    kit_side = {}
    findings = []
    for when, sense in written:
        try:
            kit_side[(sense, arcs_module.evaluate(when, inputs))] = when
        except arcs_module.ExpressionError as error:
            findings.append(Finding("when", f"{label}: kit when unreadable: {error}"))
    for key in sorted(set(kit_side) - set(derived), key=lambda key: (kit_side[key], key[0])):
        findings.append(Finding("when", f"{label}: kit when {kit_side[key]} ({key[0]}) is no derived condition"))
    for key in sorted(set(derived) - set(kit_side), key=lambda key: (derived[key], key[0])):
        findings.append(Finding("when", f"{label} when {derived[key]} ({key[0]}): derived, not in the kit"))
    return findings


def dc_truth_table(views, folder, section="tt", temp=25.0, vdd=1.8):
    """Operating points of every cell at every input vector, in one ngspice session."""
    cells = []
    for index, view in enumerate(views):
        nodes = {}
        for pin in view.subckt.pins:
            nodes[pin] = view.rail(pin) if pin in view.supplies else f"n{index}_{pin.lower()}"
        cells.append({"index": index, "name": view.name, "text": view.subckt.text, "pins": view.subckt.pins,
                      "nodes": nodes, "inputs": view.logic.inputs, "view": view})
    count = max(2 ** len(c["inputs"]) for c in cells)
    steps = []
    for step in range(count):
        sources, probes = [], []
        for cell in cells:
            vectors = cell["view"].logic.vectors()
            if step >= len(vectors):
                continue
            for position, bit in enumerate(vectors[step]):
                sources.append((f"v{position}_{cell['index']}", vdd if bit else 0))
            for output in cell["view"].logic.outputs:
                probes.append((f"s{step}_c{cell['index']}_{output.lower()}", cell["nodes"][output]))
        steps.append({"sources": sources, "probes": probes})
    models = decks.model_lines(section, [view.subckt for view in views])
    deck = decks.render("dc.sp.j2", models=models, temp=temp, vdd=vdd,
                        cells=cells, steps=steps)
    values = decks.run(folder, deck)
    errors = []
    for cell in cells:
        view = cell["view"]
        for step, vector in enumerate(view.logic.vectors()):
            for output in view.logic.outputs:
                name = f"s{step}_c{cell['index']}_{output.lower()}"
                if name not in values:
                    raise decks.SimulationError(f"{view.name}: no operating point for {name}")
                expected = view.logic.table(output)[step] * vdd
                level = values[name]
                if abs(level - expected) > DC_TOLERANCE * vdd:
                    vec = " ".join(f"{p}={b}" for p, b in zip(view.logic.inputs, vector))
                    errors.append(f"{view.name}: {output} = {level:.3f} V at {vec}, expected {expected:.2f} V")
    return errors


def write_json(view, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{view.name}.json")
    text = json.dumps(view.to_json(), indent=1) + "\n"

    # write aside and rename, so a concurrent reader sees the old file or the new one
    partial = f"{path}.{os.getpid()}.tmp"
    try:
        with open(partial, "w") as handle:
            handle.write(text)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return path


def command(args):
    """uvoc arcs: derive, simulate and compare the arcs of each cell."""
    names = [kit.full_name(cell) for cell in args.cells]
    kit.adopt(names)
    views = [load(name, args.netlist) for name in names]

    # each run gets its own deck folder, so two runs from one checkout do not share a deck
    os.makedirs(os.path.join("build", "arcs"), exist_ok=True)
    folder = tempfile.mkdtemp(prefix="dc-", dir=os.path.join("build", "arcs"))
    errors = dc_truth_table(views, folder)
    failed = bool(errors)
    for view in views:
        write_json(view, os.path.join("build", "arcs"))
        if args.json:
            print(json.dumps(view.to_json(), indent=1))
            continue
        print(f"cell {view.name}")
        print(f"  inputs  {' '.join(view.logic.inputs)}")
        for output, function in view.functions.items():
            print(f"  {output} = {function}")
        for arc in view.arcs:
            print(f"  arc {arc.related} -> {arc.output} {arc.sense}")
            for condition in arc.conditions:
                print(f"    when {condition.when() or '1'} {condition.sense}")
        for finding in view.findings:
            print(f"  finding {finding.kind}: {finding.text}")
    for error in errors:
        print(f"dc: {error}", file=sys.stderr)
    if args.check:
        for view in views:
            if any(f.kind in ("function", "arc-set", "pins", "when") for f in view.findings):
                failed = True
    return 1 if failed else 0
