import json
import os
import re
import time
from dataclasses import dataclass

from .. import decks, kit, report
from ..liberty import read
from ..logic import arcs
from . import measure, plan as plan_module, stage, twin, waveform

TOLERANCE = 0.10
FANOUT = 3
STOP_RETRIES = 2
CAPACITANCE = "sky130_fd_sc_hd__xnor2_1:A"
LIMIT = "sky130_fd_sc_hd__xnor2_1:Y"
LIMIT_TOLERANCE = 0.05
EDGES = ("rise", "fall")


class BenchError(Exception):
    pass


def compare(lookup, bench, tolerance=TOLERANCE):
    """Relative error of a table value against the bench, and whether it is within the tolerance."""
    try:
        return report.compare(lookup, bench, tolerance)
    except ValueError as error:
        raise BenchError(str(error)) from None


def slowest(candidates):
    """The item of the (centre delay, item) pair with the largest delay."""
    if not candidates:
        raise BenchError("no condition to choose from")
    return max(candidates, key=lambda pair: pair[0])[1]


# characterisation records

@dataclass
class Twin:
    related: str
    edge: str
    output: str
    condition: object

    @property
    def ramp_edge(self):
        return stage.input_edge(self.edge, self.condition.sense)


def _condition(view, output, related, when, where):
    try:
        arc = view.arc(output, related)
    except KeyError:
        raise BenchError(f"{where}: {view.name} has no arc {related} -> {output}") from None
    for condition in arc.conditions:
        if condition.when() == (when or ""):
            return condition
    raise BenchError(f"{where}: {view.name} {related} -> {output} has no condition {when}")


def read_records(view, folder):
    """The twin of every input pin and edge, and the probes, from the characterisation run."""
    where = os.path.join(folder, "waveforms.json")
    try:
        with open(where) as handle:
            saved = json.load(handle)
    except FileNotFoundError:
        raise BenchError(f"{view.name}: no characterisation ({where} is missing)") from None
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{where}: {error}") from None
    twins = {}
    try:
        for record in saved["waveforms"]:
            if not record.get("output"):
                raise BenchError(f"{where}: {record['pin']} {record['edge']} has no twin output")
            condition = _condition(view, record["output"], record["pin"], record["condition"], where)
            twins[(record["pin"], record["edge"])] = Twin(record["pin"], record["edge"], record["output"], condition)
        probes = [dict(p) for p in saved["probes"]]
        for probe in probes:
            probe["condition"] = view.arc(probe["output"], probe["related"]).conditions[probe["condition_index"]]
            float(probe["delay"])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise BenchError(f"{where}: garbled record ({error!r})") from None
    missing = [f"{pin} {edge}" for pin in view.logic.inputs for edge in EDGES if (pin, edge) not in twins]
    if missing:
        raise BenchError(f"{where}: no twin for {', '.join(missing)}")
    return twins, probes


# bench cases

@dataclass
class Case:
    cell: str
    arc: object
    condition: object
    in_edge: str
    timing: object
    twin: Twin
    load: float
    stop: float

    @property
    def out_edge(self):
        return stage.output_edge(self.in_edge, self.condition.sense)

    def label(self):
        return f"{self.cell} {self.arc.related}->{self.arc.output} when {self.condition.when() or '1'} {self.in_edge}"


def plan_cases(view, liberty, twins):
    """One case per output, related pin and input edge, at the slowest condition over both senses."""
    written = set(liberty.arcs())
    derived = {(arc.output, arc.related) for arc in view.arcs}
    extra = sorted(written - derived)
    if extra:
        raise BenchError(f"{liberty.path}: {view.name} has timing groups for {extra} that the netlist does not give")
    cases = []
    for arc in view.arcs:
        timings = [(condition, liberty.arc_timing(arc, condition)) for condition in arc.conditions]
        for in_edge in EDGES:
            candidates = [(liberty.centre(timing, stage.output_edge(in_edge, condition.sense)), (condition, timing))
                          for condition, timing in timings]
            condition, timing = slowest(candidates)
            out_edge = stage.output_edge(in_edge, condition.sense)
            load = FANOUT * liberty.capacitance(arc.related, out_edge)

            # stop time from the tables, doubled when a crossing is missed
            source = twins[(arc.related, in_edge)]
            twin_timing = liberty.arc_timing(view.arc(source.output, source.related), source.condition)
            twin_delay, twin_slew = liberty.lookup(twin_timing, in_edge, twin.RAMP_NS,
                                                   liberty.capacitance(arc.related, in_edge))
            delay, slew = liberty.lookup(timing, out_edge, max(twin_slew, 0.0), load)
            stop = stage.START_NS + twin.RAMP_NS + 3 * (abs(twin_delay) + abs(twin_slew) + abs(delay) + abs(slew)) + 0.1
            cases.append(Case(view.name, arc, condition, in_edge, timing, source, load, stop))
    return cases


class Deck:
    """Benches of one cell in one ngspice deck, each a ramp, a twin, the cell and its fanout."""

    def __init__(self, view, corner, header):
        self.view = view
        self.corner = corner
        self.vdd = corner.vdd
        self.thresholds = {edge: waveform.Thresholds.from_header(header, edge) for edge in EDGES}
        self.output_levels = {edge: float(header[f"output_threshold_pct_{edge}"]) / 100 for edge in EDGES}
        self.benches = []
        self.sources = []
        self.copies = []

    def devices(self):
        return len(self.copies) * len(self.view.subckt.devices)

    def instance(self, connect):
        nodes = []
        for pin in self.view.subckt.pins:
            nodes.append(self.view.rail(pin) if pin in self.view.supplies else connect(pin))
        self.copies.append({"nodes": nodes, "load": 0.0, "outputs": []})

    def add_bench(self, related, twin_output):
        """Ramp, twin, the cell under test and FANOUT copies on each of its outputs; returns its index."""
        index = len(self.benches)
        tag = f"b{index}"
        inputs, outputs = self.view.logic.inputs, self.view.logic.outputs
        sides = [p for p in inputs if p != related]
        ramp = f"{tag}_ramp"
        self.sources += [ramp] + [f"{tag}_t_{p.lower()}" for p in sides] + [f"{tag}_c_{p.lower()}" for p in sides]
        driven = f"{tag}_in"

        def twin_pin(pin):
            if pin == related:
                return f"n_{ramp}"
            if pin in inputs:
                return f"n_{tag}_t_{pin.lower()}"
            return driven if pin == twin_output else f"{tag}_t_{pin.lower()}"

        def cell_pin(pin):
            if pin == related:
                return driven
            if pin in inputs:
                return f"n_{tag}_c_{pin.lower()}"
            return f"{tag}_y_{pin.lower()}"

        self.instance(twin_pin)
        self.instance(cell_pin)
        for output in outputs:
            for k in range(FANOUT):
                def load_pin(pin, output=output, k=k):
                    if pin == related:
                        return f"{tag}_y_{output.lower()}"
                    if pin in inputs:
                        return f"n_{tag}_c_{pin.lower()}"
                    return f"{tag}_l{k}_{output.lower()}_{pin.lower()}"
                self.instance(load_pin)
        self.benches.append((related, twin_output))
        return index

    def level(self, bit):
        return self.vdd if bit else 0.0

    def constant(self, level):
        return f"0 {level:.6g} 1 {level:.6g}"

    def ramp(self, edge):
        times, levels = twin.ramp()
        points = waveform.pwl(times, levels, self.vdd, edge == "rise", stage.START_NS)
        return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)

    def row(self, name, bench, case, stop):
        """Every source of the deck set for one case; the other benches stay at rest."""
        tag = f"b{bench}"
        related = case.arc.related
        settings = {source: self.constant(0.0) for source in self.sources}
        settings[f"{tag}_ramp"] = self.ramp(case.twin.ramp_edge)
        for pin in self.view.logic.inputs:
            if pin == related:
                continue
            settings[f"{tag}_t_{pin.lower()}"] = self.constant(self.level(case.twin.condition.side[pin]))
            settings[f"{tag}_c_{pin.lower()}"] = self.constant(self.level(case.condition.side[pin]))
        node_in = f"{tag}_in"
        node_out = f"{tag}_y_{case.arc.output.lower()}"
        return {"name": name, "sources": list(settings.items()), "step": stage.MAX_STEP_NS * 1e-9,
                "stop": stop * 1e-9, "max_step": stage.MAX_STEP_NS * 1e-9, "trace": None, "probes": [],
                "measures": self.measures(name, node_in, case.in_edge, node_out, case.out_edge)}

    def _slew_levels(self, edge):
        low, high = self.thresholds[edge].lower * self.vdd, self.thresholds[edge].upper * self.vdd
        return (low, high) if edge == "rise" else (high, low)

    def measures(self, name, node_in, in_edge, node_out, out_edge, slews=True):
        lines = []
        if slews:
            first, second = self._slew_levels(in_edge)
            lines.append(f"{name}_in trig v({node_in}) val={first:.6g} {in_edge}=1 "
                         f"targ v({node_in}) val={second:.6g} {in_edge}=1")
        lines.append(f"{name}_d trig v({node_in}) val={self.thresholds[in_edge].delay * self.vdd:.6g} {in_edge}=1 "
                     f"targ v({node_out}) val={self.output_levels[out_edge] * self.vdd:.6g} {out_edge}=1")
        if slews:
            first, second = self._slew_levels(out_edge)
            lines.append(f"{name}_s trig v({node_out}) val={first:.6g} {out_edge}=1 "
                         f"targ v({node_out}) val={second:.6g} {out_edge}=1")
        return lines

    def render(self, rows, purpose):
        if self.devices() > stage.DECK_DEVICES:
            raise BenchError(f"{self.view.name}: {len(self.copies)} instances hold {self.devices()} transistors, "
                             f"more than {stage.DECK_DEVICES} in one deck")
        return decks.stage_deck(f"stage {self.view.name} {purpose}",
                                models=decks.model_lines(self.corner.process, [self.view.subckt]),
                                temp=self.corner.temp, vdd=self.vdd, cell=self.view.name,
                                cell_text=self.view.subckt.text, inputs=self.sources, copies=self.copies, rows=rows)

    def run(self, folder, name, rows, purpose, usage=None):
        """Values of a session, run again with doubled stop times for rows that miss a measure."""
        pending = {row["name"]: row for row in rows}
        values = {}
        for attempt in range(STOP_RETRIES + 1):
            deck = self.render(list(pending.values()), purpose)
            found = decks.run(folder, deck, f"{name}.sp" if attempt == 0 else f"{name}_{attempt}.sp", usage)
            for row_name, row in list(pending.items()):
                wanted = [m.split()[0] for m in row["measures"]]
                values.update({w: found[w] for w in wanted if w in found})
                if all(w in found for w in wanted):
                    del pending[row_name]
                else:
                    row["stop"] *= 2
            if not pending:
                return values
        return values

    def derate(self, edge):
        return self.thresholds[edge].derate


def pack(view, benches):
    """Split the benches of a cell, in order, into decks of at most the transistor limit."""
    size = (2 + FANOUT * len(view.logic.outputs)) * len(view.subckt.devices)
    if size > stage.DECK_DEVICES:
        raise BenchError(f"{view.name}: one bench holds {size} transistors, more than {stage.DECK_DEVICES}")
    per_deck = stage.DECK_DEVICES // size
    return [benches[k:k + per_deck] for k in range(0, len(benches), per_deck)]


def simulate_cell(view, corner, header, cases, folder):
    """Bench results of every case of one cell."""
    order = []
    for case in cases:
        key = (case.arc.related, case.twin.output)
        if key not in order:
            order.append(key)
    results = []
    for number, keys in enumerate(pack(view, order)):
        deck = Deck(view, corner, header)
        index = {key: deck.add_bench(*key) for key in keys}
        chosen = [case for case in cases if (case.arc.related, case.twin.output) in index]
        rows = [deck.row(f"r{k}", index[(c.arc.related, c.twin.output)], c, c.stop) for k, c in enumerate(chosen)]
        values = deck.run(folder, f"bench{number}", rows, "documents' bench")
        for k, case in enumerate(chosen):
            name = f"r{k}"
            missing = [part for part in ("in", "d", "s") if f"{name}_{part}" not in values]
            if missing:
                what = {"in": "input slew", "d": "delay", "s": "output slew"}
                raise BenchError(f"{case.label()}: no {', '.join(what[m] for m in missing)} within "
                                 f"{case.stop * 2 ** STOP_RETRIES:.3g} ns (see {folder})")
            input_slew = values[f"{name}_in"] * 1e9 / deck.derate(case.in_edge)
            delay = values[f"{name}_d"] * 1e9
            slew = values[f"{name}_s"] * 1e9 / deck.derate(case.out_edge)
            results.append((case, input_slew, delay, slew))
    return results


WINDOW_FACTORS = [round(0.5 + 0.01 * k, 2) for k in range(151)]


def load_window(lookup, delay, slew, tolerance=TOLERANCE):
    """Least and greatest factor on the lookup load (0.50 to 2.00 in steps of 0.01) at which the
    lookup's delay and slew are both within the tolerance of the bench, or None where no factor is:
    whether any single pin capacitance could serve the arc."""
    passing = []
    for factor in WINDOW_FACTORS:
        lookup_delay, lookup_slew = lookup(factor)
        if compare(lookup_delay, delay, tolerance)[1] and compare(lookup_slew, slew, tolerance)[1]:
            passing.append(factor)
    return [min(passing), max(passing)] if passing else None


def entry(liberty, case, input_slew, delay, slew):
    lookup_delay, lookup_slew = liberty.lookup(case.timing, case.out_edge, input_slew, case.load)
    delay_error, delay_ok = compare(lookup_delay, delay)
    slew_error, slew_ok = compare(lookup_slew, slew)
    window = load_window(lambda factor: liberty.lookup(case.timing, case.out_edge, input_slew, factor * case.load),
                         delay, slew)
    return {"cell": case.cell, "related": case.arc.related, "output": case.arc.output,
            "when": case.condition.when(), "twin_when": case.twin.condition.when(), "twin_output": case.twin.output,
            "in_edge": case.in_edge, "out_edge": case.out_edge, "input_slew_ns": input_slew, "load_pf": case.load,
            "bench_delay_ns": delay, "bench_slew_ns": slew, "lookup_delay_ns": lookup_delay,
            "lookup_slew_ns": lookup_slew, "delay_error": delay_error, "slew_error": slew_error,
            "load_window": window, "passed": delay_ok and slew_ok}


# pin capacitance against a capacitor

def capacitance_check(view, liberty, twins, probes, corner, header, pin, folder, states=None, values=None):
    """Twin delay into the real pin, into a capacitor of the written value and into nothing, per edge.
    The pin's copy holds its slowest condition, or the side levels of states[edge]; the capacitor takes
    values[edge] in pF where given."""
    if pin not in view.logic.inputs:
        raise BenchError(f"{view.name} has no input pin {pin}")
    deck = Deck(view, corner, header)
    deck.sources = ["ramp"] + [f"t_{p.lower()}" for p in view.logic.inputs if p != pin] + \
                   [f"c_{p.lower()}" for p in view.logic.inputs if p != pin]
    written = values or {edge: liberty.capacitance(pin, edge) for edge in EDGES}
    outputs = {edge: twins[(pin, edge)].output for edge in EDGES}
    loads = ["pin", "capacitor_rise", "capacitor_fall", "open"]

    def twin_pin(load):
        def connect(p):
            if p == pin:
                return "n_ramp"
            if p in view.logic.inputs:
                return f"n_t_{p.lower()}"
            return f"{load}_{p.lower()}"
        return connect

    for load in loads:
        deck.instance(twin_pin(load))
        if load.startswith("capacitor"):
            edge = load.split("_")[1]
            deck.copies[-1]["load"] = written[edge] * 1e-12
            deck.copies[-1]["outputs"] = [(f"_{load}", f"{load}_{outputs[edge].lower()}")]

    # the copy holds the pin's slowest condition, one of the side states that the written mean covers
    sides = {}
    for edge in EDGES:
        if states is not None:
            sides[edge] = states[edge]
            continue
        chosen = [p for p in probes if p["related"] == pin and p["in_edge"] == edge]
        if not chosen:
            raise BenchError(f"{view.name} {pin} {edge}: no probe in the characterisation record")
        sides[edge] = max(chosen, key=lambda p: p["delay"])["condition"].side
    if outputs["rise"] != outputs["fall"]:
        raise BenchError(f"{view.name} {pin}: the twin drives from {outputs['rise']} rising and from "
                         f"{outputs['fall']} falling, one copy cannot take both")
    driven = f"pin_{outputs['rise'].lower()}"

    def copy_pin(p):
        if p == pin:
            return driven
        if p in view.logic.inputs:
            return f"n_c_{p.lower()}"
        return f"copy_{p.lower()}"
    deck.instance(copy_pin)

    rows = []
    for edge in EDGES:
        source = twins[(pin, edge)]
        settings = {"ramp": deck.ramp(source.ramp_edge)}
        for p in view.logic.inputs:
            if p != pin:
                settings[f"t_{p.lower()}"] = deck.constant(deck.level(source.condition.side[p]))
                settings[f"c_{p.lower()}"] = deck.constant(deck.level(sides[edge][p]))
        measures = []
        for load in ("pin", f"capacitor_{edge}", "open"):
            label = f"{edge}_{load.split('_')[0]}"
            measures += deck.measures(label, "n_ramp", source.ramp_edge, f"{load}_{source.output.lower()}", edge,
                                      slews=False)
        timing = liberty.arc_timing(view.arc(source.output, pin), source.condition)
        delay, slew = liberty.lookup(timing, edge, twin.RAMP_NS, written[edge])
        stop = stage.START_NS + twin.RAMP_NS + 4 * (abs(delay) + abs(slew)) + 0.1
        rows.append({"name": edge, "sources": list(settings.items()), "step": stage.MAX_STEP_NS * 1e-9,
                     "stop": stop * 1e-9, "max_step": stage.MAX_STEP_NS * 1e-9, "trace": None, "probes": [],
                     "measures": measures})
    values = deck.run(folder, "capacitance", rows, "pin capacitance")

    result = []
    for edge in EDGES:
        delays = {}
        for load in ("pin", "capacitor", "open"):
            name = f"{edge}_{load}_d"
            if name not in values:
                raise BenchError(f"{view.name} {pin} {edge}: no twin delay into the {load} (see {folder})")
            delays[load] = values[name] * 1e9
        error, passed = compare(delays["capacitor"], delays["pin"])
        result.append({"cell": view.name, "pin": pin, "edge": edge, "capacitance_pf": written[edge],
                       "twin_when": twins[(pin, edge)].condition.when(),
                       "when": arcs.when_of(sides[edge]),
                       "delay_pin_ns": delays["pin"], "delay_capacitor_ns": delays["capacitor"],
                       "delay_open_ns": delays["open"], "increment_pin_ns": delays["pin"] - delays["open"],
                       "increment_capacitor_ns": delays["capacitor"] - delays["open"],
                       "error": error, "passed": passed})
    return result


# max_capacitance

def limit_pin(limits, preferred):
    """The output whose max_capacitance the second simulation checks: the preferred one where an
    arc sets its limit, else the first such output by name, else the preferred one at its top load."""
    if preferred not in limits:
        raise BenchError(f"--limit {preferred}: not among the written outputs")
    if limits[preferred].get("related"):
        return preferred
    reached = sorted(name for name, item in limits.items() if item.get("related"))
    return reached[0] if reached else preferred


def limit_check(corner, cell, output, liberty, item, folder, flavour="plain"):
    """Output slew of a second simulation at the written max_capacitance, against the limit.

    Where an arc sets the limit, its condition and edge are simulated at the smallest index slew
    and the slew must be within 5% of default_max_transition. Where no arc reaches it, every
    condition and edge is simulated at the largest load and none may pass the limit.
    """
    grids = measure.load_grids(plan_module.grids_path())
    stored, _ = plan_module.stored_plan(corner, cell, grids, flavour)
    limit = float(stored.header["default_max_transition"])
    written = liberty.pin(output)["max_capacitance"]
    if written is None:
        raise BenchError(f"{liberty.path}: {cell} {output} has no max_capacitance")
    load = float(written) * liberty.capacitance_scale()
    if abs(load - item["max_capacitance_pf"]) > 1e-6 * item["max_capacitance_pf"]:
        raise BenchError(f"{cell} {output}: max_capacitance {load:g} pF in the Liberty, "
                         f"{item['max_capacitance_pf']:g} pF in limits.json")
    plan = measure.CellPlan(stored.view, corner, stored.header, stored.slews, [load], stored.stage_mode, folder)
    plan.probes, plan.waveforms = stored.probes, stored.waveforms
    plan.rows = []
    for arc in stored.view.arcs:
        if arc.output != output:
            continue
        for index, condition in enumerate(arc.conditions):
            for out_edge in EDGES:
                if item.get("related") and (arc.related, condition.when(), out_edge) != \
                        (item["related"], item["when"], item["out_edge"]):
                    continue
                target = measure.Target(output, index, condition, out_edge)
                plan.rows.append(plan.make_row(arc.related, condition.side, stage.input_edge(out_edge, condition.sense),
                                               0, stored.slews[0], [target]))
    if not plan.rows:
        raise BenchError(f"{cell} {output}: the arc of limits.json is not among the arcs")
    measure.Workers(1).run(plan.row_jobs(plan.rows, lambda count: None))
    if plan.failures:
        raise BenchError(f"{cell} {output}: second simulation at {load:g} pF failed: {plan.failures[0]['reason']}")
    slews = []
    for row in plan.rows:
        point = plan.store.points[row.point_keys[output][0]]
        slews.append((point["transition_ns"], row))
    slew, row = max(slews, key=lambda pair: pair[0])
    error = slew / limit - 1.0
    passed = abs(error) <= LIMIT_TOLERANCE if item.get("related") else slew <= limit
    return {"cell": cell, "output": output, "max_capacitance_pf": load, "limit_ns": limit,
            "set_by_arc": bool(item.get("related")), "related": row.related, "when": row.when(),
            "in_edge": row.in_edge, "input_slew_ns": stored.slews[0], "slew_ns": slew, "error": error,
            "passed": passed}


# command

def _cell_pin(option, text, example):
    cell, colon, pin = (text or "").partition(":")
    if not colon or not re.fullmatch(r"\w+", cell) or not re.fullmatch(r"\w+", pin):
        raise BenchError(f"{option} {text}: give CELL:PIN, as {example}")
    return kit.full_name(cell), pin


def choose_pins(inputs, limits, capacitance=None, limit=None, usable=lambda cell, pin: True):
    """((cell, pin) of the capacitance check, "cell/output" of the max_capacitance check, notes on the
    defaults taken). inputs maps every cell of the library to its input pins, and limits is limits.json.
    Without an option, xnor2_1 serves where the library holds it, else the first cell by name: its first
    usable input, and its first output by name for limit_pin."""
    notes = []
    preferred_cell, _, preferred_pin = CAPACITANCE.partition(":")
    preferred_cell = kit.twin_of(preferred_cell)
    absent = "" if preferred_cell in inputs else f", {preferred_cell} is not in the library"
    if capacitance is None:
        cell, pin = preferred_cell, preferred_pin
        if absent:
            found = [(c, p) for c in sorted(inputs) for p in sorted(inputs[c]) if usable(c, p)]
            if not found:
                raise BenchError("no input of the library's cells can take the capacitance check; give --capacitance")
            cell, pin = found[0]
        notes.append(f"capacitance checked on {cell}:{pin} (the default{absent})")
    else:
        cell, pin = _cell_pin("--capacitance", capacitance, CAPACITANCE)
        if cell not in inputs or pin not in inputs[cell]:
            names = ", ".join(name.split("__")[-1] for name in sorted(inputs))
            raise BenchError(f"--capacitance {capacitance}: give CELL:PIN of an input of a cell in the Liberty "
                             f"files ({names})")

    held = {key: item for key, item in limits.items() if key.partition("/")[0] in inputs}
    if limit is None:
        preferred = kit.twin_of(LIMIT.partition(":")[0]) + "/" + LIMIT.partition(":")[2]
        if preferred not in held:
            if not held:
                raise BenchError("limits.json names no output of the library's cells")
            preferred = sorted(held)[0]
        chosen = limit_pin(held, preferred)
        notes.append(f"max_capacitance checked on {chosen.replace('/', ':')} (the default{absent})")
    else:
        output = "/".join(_cell_pin("--limit", limit, LIMIT))
        if output not in held:
            raise BenchError(f"--limit {limit}: not among the outputs of the Liberty files in limits.json")
        chosen = limit_pin(held, output)
    return (cell, pin), chosen, notes


def prepare(corner, pattern, flavour="plain"):
    """Everything read and checked before any simulation."""
    liberties = read.read_corner(pattern, corner)
    header = kit.kit_header(kit.header_liberty(corner))
    cells = {}
    for name in sorted(liberties):
        folder = plan_module.char_folder(corner, name, flavour)
        netlist_path = None
        meta = os.path.join(folder, "meta.json")
        if os.path.exists(meta):
            try:
                with open(meta) as handle:
                    netlist_path = json.load(handle).get("netlist")
            except (OSError, json.JSONDecodeError, AttributeError) as error:
                raise BenchError(f"{meta}: {error}") from None
        view = plan_module.load_view(name, netlist_path, flavour, corner.name)
        twins, probes = read_records(view, folder)
        cases = plan_cases(view, liberties[name], twins)
        cells[name] = (view, twins, probes, cases)
    return liberties, header, cells


def read_limits(corner, flavour="plain"):
    path = os.path.join(plan_module.lib_folder(corner, flavour), "limits.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def run(corner, pattern, capacitance, limit, jobs, flavour="plain"):
    liberties, header, cells = prepare(corner, pattern, flavour)
    base = os.path.join(plan_module.flavour_folder("bench", flavour), corner.name)
    outcome = {}
    limits = read_limits(corner, flavour)

    # the twin of a capacitance pin must drive from one output on both edges
    def usable(cell, pin):
        twins = cells[cell][1]
        return twins[(pin, "rise")].output == twins[(pin, "fall")].output

    inputs = {name: list(view.logic.inputs) for name, (view, _, _, _) in cells.items()}
    (cap_cell, cap_pin), chosen, notes = choose_pins(inputs, limits, capacitance, limit, usable)
    for note in notes:
        print(f"bench {corner.name}: {note}")
    limit_cell, _, limit_output = chosen.partition("/")

    def cell_job(name):
        def job(worker):
            view, _, _, cases = cells[name]
            found = simulate_cell(view, corner, header, cases, os.path.join(base, name))
            outcome[name] = [entry(liberties[name], *item) for item in found]
        return job

    def capacitance_job(worker):
        view, twins, probes, _ = cells[cap_cell]
        outcome["capacitance"] = capacitance_check(view, liberties[cap_cell], twins, probes, corner, header,
                                                   cap_pin, os.path.join(base, "capacitance"))

    def limit_job(worker):
        outcome["limit"] = limit_check(corner, limit_cell, limit_output, liberties[limit_cell],
                                       limits[f"{limit_cell}/{limit_output}"], os.path.join(base, "limit"), flavour)

    workers = measure.Workers(jobs)
    workers.run([capacitance_job, limit_job] + [cell_job(name) for name in cells])
    arcs = [item for name in cells for item in outcome[name]]
    return arcs, outcome["capacitance"], outcome["limit"]


def worst(item):
    return max(abs(item["delay_error"]), abs(item["slew_error"]))


def percent(value):
    return f"{100 * value:+.2f}%"


def picoseconds(value):
    return f"{1000 * value:.2f}"


def short(item):
    return (f"{kit.short_name(item['cell'])} {item['related']} -> {item['output']} "
            f"when {item['when'] or '1'}, {item['in_edge']}/{item['out_edge']}")


def window_text(window):
    return "none" if window is None else f"{window[0]:.2f} to {window[1]:.2f}"


def render_report(corner, arcs, capacitance, limit, command, run_commit, wall):
    misses = sum(not item["passed"] for item in arcs)
    lines = [f"# Documents' bench at {corner}", "",
             f"Written by `{command}` at commit {run_commit}, in {wall:.0f} s of wall time.", "",
             "For each output, related pin and input edge of the written Liberty, the slowest condition over both "
             "senses is simulated whole in the bench of the reference document, so a non-unate pin is benched on "
             "its slower sense only: a 10 ps ramp drives the twin, the twin drives the related pin of the cell, and "
             f"the output is loaded by {FANOUT} copies of the cell through the same pin. The cell holds the side "
             "values of that condition. The table lookup is taken from the matching timing group at the "
             f"measured input slew and at {FANOUT} times the written pin capacitance. An arc passes when the "
             f"lookup is within {100 * TOLERANCE:.0f}% of the bench for delay and output slew. "
             f"{misses} of {len(arcs)} arcs and edges miss. The load window is the range of factors on the lookup "
             "load (0.50 to 2.00) at which both would pass: a window without 1.00 means that another pin "
             "capacitance could serve the arc, and none means that no single one can.", "",
             "| figure | worst error | arc |", "|---|---|---|"]
    for kind in ("delay", "slew"):
        item = max(arcs, key=lambda entry: abs(entry[f"{kind}_error"]))
        lines.append(f"| {kind} | {percent(item[f'{kind}_error'])} | {short(item)} |")
    lines += ["", "| cell | arc | when | edges (in/out) | input slew (ps) | load (fF) | delay, bench (ps) "
              "| delay, table (ps) | error | slew, bench (ps) | slew, table (ps) | error | load window | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in sorted(arcs, key=worst, reverse=True):
        lines.append(f"| {kit.short_name(item['cell'])} | {item['related']} -> {item['output']} "
                     f"| {item['when'] or '1'} | {item['in_edge']}/{item['out_edge']} "
                     f"| {picoseconds(item['input_slew_ns'])} | {1000 * item['load_pf']:.2f} "
                     f"| {picoseconds(item['bench_delay_ns'])} | {picoseconds(item['lookup_delay_ns'])} "
                     f"| {percent(item['delay_error'])} | {picoseconds(item['bench_slew_ns'])} "
                     f"| {picoseconds(item['lookup_slew_ns'])} | {percent(item['slew_error'])} "
                     f"| {window_text(item['load_window'])} | {'pass' if item['passed'] else 'over 10%'} |")
    cell, pin = capacitance[0]["cell"], capacitance[0]["pin"]
    lines += ["", "## Pin capacitance", "",
              f"The twin of {cell} pin {pin} drives the real pin of one copy (sides held at the pin's slowest "
              "condition), a capacitor of the written value and no load. The twin delay into the "
              f"capacitor must be within {100 * TOLERANCE:.0f}% of the delay into the pin. The increments over the "
              "unloaded twin show how much of the delay the load accounts for.", "",
              "| edge | capacitance (fF) | into pin (ps) | into capacitor (ps) | unloaded (ps) | increment, pin (ps) "
              "| increment, capacitor (ps) | error | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for item in capacitance:
        lines.append(f"| {item['edge']} | {1000 * item['capacitance_pf']:.3f} | {picoseconds(item['delay_pin_ns'])} "
                     f"| {picoseconds(item['delay_capacitor_ns'])} | {picoseconds(item['delay_open_ns'])} "
                     f"| {picoseconds(item['increment_pin_ns'])} | {picoseconds(item['increment_capacitor_ns'])} "
                     f"| {percent(item['error'])} | {'pass' if item['passed'] else 'over 10%'} |")
    lines += ["", "## max_capacitance", ""]
    if limit["set_by_arc"]:
        lines.append(f"The written max_capacitance of {limit['cell']} {limit['output']} is the load at which its "
                     f"slowest arc ({limit['related']} -> {limit['output']} when {limit['when'] or '1'}, "
                     f"{limit['in_edge']} in) reaches default_max_transition at the smallest index slew. A second "
                     f"simulation of that arc at that load must give an output slew within "
                     f"{100 * LIMIT_TOLERANCE:.0f}% of the limit.")
    else:
        lines.append(f"No arc of {limit['cell']} {limit['output']} reaches default_max_transition within the load "
                     "index, so its max_capacitance is the largest load index. Every condition and edge is simulated "
                     "again at that load and the smallest index slew, and the slowest output slew must not pass the "
                     "limit.")
    lines += ["", "| max_capacitance (fF) | input slew (ps) | output slew (ps) | limit (ps) | error | result |",
              "|---|---|---|---|---|---|",
              f"| {1000 * limit['max_capacitance_pf']:.3f} | {picoseconds(limit['input_slew_ns'])} "
              f"| {picoseconds(limit['slew_ns'])} | {picoseconds(limit['limit_ns'])} | {percent(limit['error'])} "
              f"| {'pass' if limit['passed'] else 'miss'} |"]
    return "\n".join(lines) + "\n"


def command(args):
    started = time.time()
    if args.name is not None and not re.fullmatch(r"\w+", args.name):
        raise BenchError(f"--name {args.name}: give a plain word, as shipped")
    corner = kit.parse_corner(args.corner)
    pattern = args.lib or os.path.join(plan_module.lib_folder(corner, args.flavour), "*.lib")
    arcs, capacitance, limit = run(corner, pattern, args.capacitance, args.limit, args.jobs or os.cpu_count() or 1,
                                   args.flavour)
    wall = time.time() - started

    run_commit = report.commit()
    folder = os.path.join(plan_module.flavour_folder("bench", args.flavour), corner.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{args.name or 'bench'}.json"), "w") as handle:
        json.dump({"corner": corner.name, "command": args.line, "commit": run_commit, "tolerance": TOLERANCE,
                   "fanout": FANOUT, "wall_s": round(wall, 1), "arcs": arcs, "capacitance": capacitance,
                   "limit": limit},
                  handle, indent=1)
    label = corner.name if args.flavour == "plain" else f"{corner.name}, {args.flavour} flavour"
    if kit.library() != kit.LIBRARY:
        label = f"{label}, {kit.library()}"
    if args.name is None:
        text = render_report(label, arcs, capacitance, limit, args.line, run_commit, wall)
        os.makedirs("reports", exist_ok=True)
        name = f"bench_{corner.name}" if args.flavour == "plain" else f"bench_{args.flavour}_{corner.name}"
        if kit.library() != kit.LIBRARY:
            name = f"bench_{kit.library()}_{name[len('bench_'):]}"
        with open(os.path.join("reports", f"{name}.md"), "w") as handle:
            handle.write(text)

    for item in sorted(arcs, key=worst, reverse=True):
        print(f"{item['cell']} {item['related']}->{item['output']} when {item['when'] or '1'} "
              f"{item['in_edge']}/{item['out_edge']}  delay {1000 * item['bench_delay_ns']:.2f} ps "
              f"{100 * item['delay_error']:+.2f}%  slew {1000 * item['bench_slew_ns']:.2f} ps "
              f"{100 * item['slew_error']:+.2f}%  {'ok' if item['passed'] else 'over 10%'}")
    for item in capacitance:
        print(f"capacitance {item['cell']} {item['pin']} {item['edge']}: twin {1000 * item['delay_pin_ns']:.2f} ps "
              f"into the pin, {1000 * item['delay_capacitor_ns']:.2f} ps into {1000 * item['capacitance_pf']:.3f} fF, "
              f"{1000 * item['delay_open_ns']:.2f} ps unloaded, error {100 * item['error']:+.2f}%")
    print(f"max_capacitance {limit['cell']} {limit['output']}: {1000 * limit['max_capacitance_pf']:.3f} fF, "
          f"output slew {1000 * limit['slew_ns']:.2f} ps against {1000 * limit['limit_ns']:.2f} ps, "
          f"error {100 * limit['error']:+.2f}%  {'ok' if limit['passed'] else 'miss'}")
    passed = all(item["passed"] for item in arcs + capacitance + [limit])
    print(f"bench {corner.name}: {len(arcs)} arcs and edges, {wall:.0f} s, {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1
