import math
import os
import re
from dataclasses import dataclass

from .. import kit
from ..liberty import read
from ..logic import cell as cell_module
from ..sta import runner
from .build import RingError

BUILD = os.path.join("build", "ring_sta")
SETTLE = 1e-3
ROUNDS = 10
EDGES = ("rise", "fall")
TOP = "ring"


@dataclass
class Prediction:
    """Times in ns and loads in pF. Arrivals are keyed by the launch edge, slews and loads by the edge at the open point."""
    period: float
    arrivals: dict
    slews: dict
    loads: dict
    whens: dict
    runs: int


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def same_when(first, second):
    """Liberty (A&!B) and OpenSTA ((A*!B)) spellings of one condition compare equal."""
    def literals(when):
        return frozenset(part for part in re.split(r"[&*\s()]+", when) if part and part != "1")
    return literals(first) == literals(second)


def expected_when(view, related, output, side):
    """The when of the inverting group that the side values select, "1" when the arc has a single group."""
    inputs = view.logic.inputs
    if related not in inputs:
        raise RingError(f"{view.name}: {related} is not an input (inputs: {', '.join(inputs)})")
    if output not in view.logic.outputs:
        raise RingError(f"{view.name}: {output} is not an output (outputs: {', '.join(view.logic.outputs)})")
    others = sorted(pin for pin in inputs if pin != related)
    if sorted(side) != others or any(value not in (0, 1) for value in side.values()):
        given = " ".join(f"{pin}={value}" for pin, value in side.items()) or "nothing"
        raise RingError(f"{view.name}: the side must tie {', '.join(others) or 'no pin'} to 0 or 1, "
                        f"it gives {given}")
    try:
        arc = view.arc(output, related)
    except KeyError:
        raise RingError(f"{view.name}: no arc {related} -> {output}") from None
    condition = next((c for c in arc.conditions if c.side == dict(side)), None)
    if condition is None or condition.sense != "negative_unate":
        inverting = [c.when() or "1" for c in arc.conditions if c.sense == "negative_unate"]
        held = " ".join(f"{pin}={value}" for pin, value in side.items())
        state = "not sensitised" if condition is None else "not inverting"
        raise RingError(f"{view.name}: {related} -> {output} is {state} with {held}; "
                        f"inverting: {', '.join(inverting) or 'none'}")
    return "1" if len(arc.conditions) == 1 else condition.when()


def write_netlist(path, cell, stages, related, output, side):
    """The ring opened before stage 1: input s0 feeds x1, stage k drives s(k), s(N) is the output."""
    lines = [f"module {TOP} (s0, s{stages});", "  input s0;", f"  output s{stages};",
             "  wire " + ", ".join(f"s{k}" for k in range(1, stages)) + ";"]
    for k in range(1, stages + 1):
        pins = [f".{related}(s{k - 1})"] + [f".{pin}(1'b{value})" for pin, value in side.items()]
        pins.append(f".{output}(s{k})")
        lines.append(f"  {cell} x{k} ({', '.join(pins)});")
    lines.append("endmodule")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return [f"x{k}" for k in range(1, stages + 1)]


_LINE = re.compile(r"^(\w+) (\S+)$")


def read_report(text, instances):
    """{"when": {instance: when}, "arrival": {launch: ns}, "edge": {launch: edge}, "slew": {edge: ns}}."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise RingError(f"OpenSTA report line {number} is garbled: '{line}'")
        found.setdefault(match.group(1), []).append(match.group(2))

    kinds = ("arrival", "edge", "slew")
    expected = [f"when_{name}" for name in instances] + [f"{kind}_{edge}" for kind in kinds for edge in EDGES]
    unknown = [name for name in found if name not in expected]
    if unknown:
        raise RingError(f"OpenSTA report has lines not understood: {', '.join(unknown)}")
    missing = [name for name in expected if name not in found]
    if missing:
        raise RingError(f"OpenSTA report has no {', '.join(missing)}")
    for name, values in found.items():
        if len(values) > 1:
            if name.startswith("when_"):
                raise RingError(f"{name[5:]}: OpenSTA leaves {len(values)} timing groups enabled "
                                f"({', '.join(values)})")
            raise RingError(f"OpenSTA report gives {name} {len(values)} times ({', '.join(values)}); "
                            "both output edges are reached from one launch")

    report = {"when": {name: found[f"when_{name}"][0] for name in instances}, "arrival": {}, "edge": {}, "slew": {}}
    for edge in EDGES:
        value = found[f"edge_{edge}"][0]
        if value not in EDGES:
            raise RingError(f"OpenSTA report: edge_{edge} '{value}' is not rise or fall")
        report["edge"][edge] = value
        for kind in ("arrival", "slew"):
            value = found[f"{kind}_{edge}"][0]
            try:
                seconds = float(value)
            except ValueError:
                raise RingError(f"OpenSTA report: {kind}_{edge} '{value}' is not a number") from None
            if not math.isfinite(seconds) or seconds <= 0:
                raise RingError(f"OpenSTA report: {kind}_{edge} {value} is not a positive time")
            report[kind][edge] = seconds * 1e9
    return report


def run_sta(settings, folder, label):
    """OpenSTA's standard output for one run of ring.tcl."""
    try:
        return runner.run("ring.tcl", settings, folder, f"sta_{label}")
    except runner.StaError as error:
        raise RingError(str(error)) from None


def _library(pattern, cell, corner):
    try:
        found = read.Library.read(read.library_of(read.files(pattern), cell))
        found.check_corner(corner)
        return found.cell(cell)
    except read.LibertyError as error:
        raise RingError(str(error)) from None


def predict_period(cell, stages, related, output, side, corner="tt_025C_1v80", lib_pattern=None, folder=None,
                   runner=run_sta):
    """OpenSTA period of an N-stage ring of cell, as the rise-launch plus the fall-launch arrival."""
    corner = kit.parse_corner(corner) if isinstance(corner, str) else corner
    name = kit.full_name(cell)
    pattern = lib_pattern or os.path.join("build", "lib", corner.name, "*.lib")
    folder = folder or os.path.join(BUILD, corner.name, f"{name.split('__')[-1]}_{stages}")
    side = dict(side)
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"{name}: a ring needs an odd count of at least 3 stages, not {stages}")

    liberty = _library(pattern, name, corner)
    try:
        view = cell_module.load(name, corner=corner.name)
    except kit.KitError as error:
        raise RingError(str(error)) from None
    when = expected_when(view, related, output, side)

    # the open output sees stage 1's related pin, per edge as on every inner net
    loads = {edge: liberty.capacitance(related, edge) for edge in EDGES}

    os.makedirs(folder, exist_ok=True)
    verilog = os.path.join(folder, "ring.v")
    instances = write_netlist(verilog, name, stages, related, output, side)
    settings = {"UVOC_STA_LIBERTY": os.path.abspath(liberty.path),
                "UVOC_STA_VERILOG": os.path.abspath(verilog),
                "UVOC_STA_TOP": TOP,
                "UVOC_STA_INPUT": "s0",
                "UVOC_STA_OUTPUT": f"s{stages}",
                "UVOC_STA_STAGES": " ".join(instances),
                "UVOC_STA_PIN_RELATED": related,
                "UVOC_STA_PIN_OUTPUT": output,
                "UVOC_RING_LOAD_RISE": f"{loads['rise']:.9g}",
                "UVOC_RING_LOAD_FALL": f"{loads['fall']:.9g}"}

    # an ideal edge as the first guess of the loop slew
    slews = {edge: 0.0 for edge in EDGES}
    change = math.inf
    for run in range(1, ROUNDS + 1):
        settings.update({f"UVOC_STA_SLEW_{edge.upper()}": f"{slews[edge]:.9g}" for edge in EDGES})
        report = read_report(runner(settings, folder, run), instances)

        for instance, enabled in report["when"].items():
            if not same_when(enabled, when):
                raise RingError(f"{instance}: OpenSTA times the group when {enabled}, the side values "
                                f"select when {when}")
        for launch in EDGES:
            if report["edge"][launch] != opposite(launch):
                raise RingError(f"OpenSTA times the {launch} launch to a {report['edge'][launch]} output "
                                f"through {stages} inverting stages")

        change = max(abs(report["slew"][edge] - slews[edge]) / report["slew"][edge] for edge in EDGES)
        if change < SETTLE:
            arrivals = report["arrival"]
            return Prediction(arrivals["rise"] + arrivals["fall"], dict(arrivals), dict(slews), loads,
                              report["when"], run)
        slews = dict(report["slew"])
    raise RingError(f"the loop slew did not settle within {ROUNDS} OpenSTA runs "
                    f"(last change {100 * change:.3g}%, {100 * SETTLE:g}% needed)")
