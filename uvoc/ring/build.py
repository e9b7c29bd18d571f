import os
from dataclasses import dataclass

from .. import decks, kit
from ..logic.arcs import Condition

SETTLE_PERIODS = 3
MEASURED_PERIODS = 5
MARGIN_PERIODS = 2
STAGE_GUESS_NS = 0.1
STOP_DOUBLINGS = 3


class RingError(Exception):
    pass


@dataclass
class RingPlan:
    view: object
    stages: int
    side: dict
    related: str
    output: str
    arc: object
    condition: object

    def stage_nodes(self, k):
        """Subcircuit pin order of stage k (1 to N) in the loop."""
        source = self.stages if k == 1 else k - 1
        nodes = []
        for pin in self.view.subckt.pins:
            if pin in self.view.supplies:
                nodes.append(self.view.rail(pin))
            elif pin == self.related:
                nodes.append(f"s{source}")
            elif pin in self.side:
                nodes.append("vpwr" if self.side[pin] else "vgnd")
            elif pin == self.output:
                nodes.append(f"s{k}")
            else:
                nodes.append(f"s{k}_{pin.lower()}")
        return nodes


def parse_side(text):
    """'PIN=V,...' as {pin: value}; the values are checked against the cell by ring_plan."""
    side = {}
    for item in (text or "").split(","):
        item = item.strip()
        if not item:
            continue
        pin, equals, value = item.partition("=")
        pin, value = pin.strip(), value.strip()
        if not equals or not pin:
            raise RingError(f"--side {text}: expected PIN=V,... such as B=0")
        try:
            level = int(value)
        except ValueError:
            raise RingError(f"--side {text}: {pin}={value} is not a whole number") from None
        if pin in side:
            raise RingError(f"--side {text}: {pin} is given twice")
        side[pin] = level
    return side


def _inverting(arcs):
    """Text of the negative conditions of arcs from one pin, naming the output when there are several."""
    texts = []
    for arc in arcs:
        for condition in arc.conditions:
            if condition.sense == "negative_unate":
                when = condition.when() or "1"
                texts.append(when if len(arcs) == 1 else f"{when} ({arc.output})")
    return ", ".join(texts) or "none"


def ring_plan(view, stages, side):
    """The loop of a cell: the open pin as related pin and the output that inverts under side."""
    if stages % 2 == 0:
        raise RingError(f"{view.name}: {stages} inverting stages latch instead of oscillating, "
                        f"a ring needs an odd count of at least 3")
    if stages < 3:
        raise RingError(f"{view.name}: a ring needs at least 3 stages, not {stages}")
    inputs = view.logic.inputs
    for pin, value in side.items():
        if pin not in inputs:
            raise RingError(f"{view.name}: {pin} is not an input of the cell (inputs: {', '.join(inputs)})")
        if value not in (0, 1):
            raise RingError(f"{view.name}: {pin}={value}, a side value must be 0 or 1")
    open_pins = [pin for pin in inputs if pin not in side]
    if len(open_pins) != 1:
        left = ", ".join(open_pins) or "none"
        raise RingError(f"{view.name}: --side must leave exactly one input open, it leaves {left}")
    related = open_pins[0]

    arcs = sorted((arc for arc in view.arcs if arc.related == related), key=lambda arc: arc.output)
    ordered = {pin: side[pin] for pin in inputs if pin in side}
    if not arcs:
        raise RingError(f"{view.name}: no arc from {related} to an output")
    for arc in arcs:
        for condition in arc.conditions:
            if condition.sense == "negative_unate" and condition.side == ordered:
                return RingPlan(view, stages, ordered, related, arc.output, arc, condition)
    outputs = "/".join(arc.output for arc in arcs)
    when = Condition(ordered, "negative_unate").when() or "1"
    sensitised = any(condition.side == ordered for arc in arcs for condition in arc.conditions)
    state = "not inverting" if sensitised else "not sensitised"
    raise RingError(f"{view.name}: {related} -> {outputs} is {state} when {when}; "
                    f"inverting: {_inverting(arcs)}")


def ring_deck(plan, corner, stop_ns, seed=None, options=decks.SAMPLE_OPTIONS,
              max_step_ns=decks.SAMPLE_MAX_STEP_NS, trace=None):
    view = plan.view
    section = f"{corner.process}_mm" if seed is not None else corner.process
    models = decks.model_lines(section, [view.subckt])
    first = SETTLE_PERIODS + 1
    rises = list(range(first, first + MEASURED_PERIODS + 1))

    # start from .ic on one node: the loop has no stable operating point, and a pulse source
    # would load one stage unlike the others, while .ic is released at t=0
    return decks.render("ring.sp.j2", models=models, temp=corner.temp, vdd=corner.vdd, seed=seed,
                        cell=view.name, cell_text=view.subckt.text, stages=plan.stages,
                        instances=[plan.stage_nodes(k) for k in range(1, plan.stages + 1)],
                        start="s1", start_level=0, probe="s1", half=f"{corner.vdd / 2:.6g}",
                        rises=rises, step=max_step_ns * 1e-9, max_step=max_step_ns * 1e-9, stop=stop_ns * 1e-9,
                        options=options, trace=trace)


def period_of(crossings):
    """Mean interval between consecutive rising crossings, in the unit of the crossings."""
    if len(crossings) < MEASURED_PERIODS + 1:
        raise RingError(f"{len(crossings)} rising crossings, {MEASURED_PERIODS + 1} are needed "
                        f"for {MEASURED_PERIODS} periods")
    intervals = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    if min(intervals) <= 0:
        raise RingError("rising crossings out of order")
    return sum(intervals) / len(intervals)


def first_stop(stages, period_ns=None):
    """Stop time from an expected period, else from a guess of the stage delay."""
    period = period_ns if period_ns else 2 * stages * STAGE_GUESS_NS
    return (SETTLE_PERIODS + MEASURED_PERIODS + MARGIN_PERIODS) * period


def simulate_ring(view, corner, stages, side, folder, seed=None, stop_ns=None, usage=None, **transient):
    """(period in ns, rising crossing times in ns) of the ring, after SETTLE_PERIODS periods."""
    if isinstance(corner, str):
        corner = kit.parse_corner(corner)
    plan = ring_plan(view, stages, side)
    return measure_period(f"{view.name} ring of {stages} at {corner.name}", folder,
                          lambda stop: ring_deck(plan, corner, stop, seed, **transient),
                          stop_ns or first_stop(stages), usage)


def measure_period(label, folder, deck, stop, usage=None):
    """(period in ns, rising crossing times in ns) of a ring deck made by deck(stop in ns), whose stop
    time is doubled until the measured crossings are all there."""
    first = SETTLE_PERIODS + 1
    for attempt in range(STOP_DOUBLINGS + 1):
        if attempt:
            stop *= 2
        values = decks.run(folder, deck(stop), name="ring.sp", usage=usage)
        crossings = []
        for count in range(first, first + MEASURED_PERIODS + 1):
            name = f"rise{count}"
            if name not in values:
                break
            crossings.append(values[name] * 1e9)
        if len(crossings) == MEASURED_PERIODS + 1:
            return period_of(crossings), crossings
    found = len(crossings)
    raise RingError(f"{label}: {found} of {MEASURED_PERIODS + 1} rising "
                    f"crossings after rise {SETTLE_PERIODS} within {stop:g} ns, the stop time after "
                    f"{STOP_DOUBLINGS} doublings (see {os.path.join(folder, 'ring.out')})")
