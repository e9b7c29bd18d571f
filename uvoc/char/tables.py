import math
from dataclasses import dataclass, field

import numpy as np

from . import stage


class TableError(Exception):
    pass


@dataclass
class Timing:
    related: str
    sense: str
    when: str = ""
    sdf_cond: str = ""
    tables: dict = field(default_factory=dict)


def row_matrix(plan, rows, output, points):
    """Delay and transition matrices (slew by load) of one output, condition and input edge."""
    delay = np.full((len(plan.slews), len(plan.loads)), np.nan)
    transition = np.full_like(delay, np.nan)
    for row in rows:
        for j, key in enumerate(row.point_keys[output]):
            point = points.get(key)
            if point is None:
                raise TableError(f"{plan.view.name} {row.related}->{output} when {row.when()} "
                                 f"{row.in_edge} slew {row.slew:g} load {plan.loads[j]:g}: not measured for the "
                                 "current deck (stale or missing point)")
            delay[row.slew_index, j] = point["delay_ns"]
            transition[row.slew_index, j] = point["transition_ns"]
    if np.isnan(delay).any():
        raise TableError(f"{plan.view.name}: incomplete table")
    return delay, transition


def slowest(candidates):
    """Per point, the delay and the transition of the candidate with the largest delay."""
    delays = np.stack([c[0] for c in candidates])
    transitions = np.stack([c[1] for c in candidates])
    pick = np.argmax(delays, axis=0)
    rows, cols = np.indices(pick.shape)
    return delays[pick, rows, cols], transitions[pick, rows, cols]


def assemble(plan, points, omitted=()):
    """Default and conditional timing groups of every arc that was measured whole."""
    by_condition = {}
    for row in plan.rows:
        for target in row.targets:
            key = (target.output, row.related, target.condition_index, row.in_edge)
            by_condition.setdefault(key, []).append(row)
    timings = {output: [] for output in plan.view.logic.outputs}
    for arc in plan.view.arcs:
        if (arc.output, arc.related) in omitted:
            continue
        measured = {}
        for index, condition in enumerate(arc.conditions):
            for in_edge in ("rise", "fall"):
                rows = by_condition[(arc.output, arc.related, index, in_edge)]
                measured[(index, stage.output_edge(in_edge, condition.sense))] = row_matrix(plan, rows, arc.output,
                                                                                            points)
        for sense in sorted(arc.senses):
            group = Timing(arc.related, sense)
            for out_edge in ("rise", "fall"):
                candidates = [measured[(i, out_edge)] for i, c in enumerate(arc.conditions) if c.sense == sense]
                group.tables[out_edge] = slowest(candidates)
            timings[arc.output].append(group)
        if len(arc.conditions) > 1:
            for index, condition in enumerate(arc.conditions):
                group = Timing(arc.related, condition.sense, condition.when(), condition.sdf_cond())
                for out_edge in ("rise", "fall"):
                    group.tables[out_edge] = measured[(index, out_edge)]
                timings[arc.output].append(group)
    return timings


def capacitances(plan, rows, points):
    """Rise and fall capacitance of every input pin, the mean over the side states measured.

    A pin capacitance carries no condition, and a load pin can sit in any state that lets it
    switch its cell, so no one state stands for the others.
    """
    found = {}
    for row in rows:
        point = points.get(row.key)
        if point is None:
            raise TableError(f"{plan.view.name} {row.related} {row.in_edge} when {row.when()}: input capacitance "
                             "not measured for the current deck")
        found.setdefault(row.related, {}).setdefault(row.in_edge, []).append(point["capacitance_pf"])
    return {pin: {edge: math.fsum(values) / len(values) for edge, values in edges.items()}
            for pin, edges in found.items()}


def limit_load(loads, transitions, limit):
    """The load at which a transition curve over the load index first reaches limit, or None."""
    if len(loads) != len(transitions) or len(loads) < 2:
        raise TableError("a load index and a transition row of equal length, two or more")
    if any(not math.isfinite(t) for t in transitions):
        raise TableError("a transition row holds a value that is not a number")
    if transitions[0] >= limit:
        raise TableError(f"the output slew at the smallest load, {transitions[0]:g} ns, is already at or past "
                         f"the limit of {limit:g} ns")
    for j in range(1, len(loads)):
        if transitions[j] >= limit:
            t0, t1 = transitions[j - 1], transitions[j]
            return loads[j - 1] + (limit - t0) / (t1 - t0) * (loads[j] - loads[j - 1])
    return None


def max_capacitance(loads, curves, limit):
    """An output's max_capacitance and the curve that sets it.

    curves maps a label to the output transitions at the smallest index slew over the load
    index. The limit is the least load at which any curve reaches limit; where none does, it
    is the largest load index and the label is None.
    """
    found = []
    for label, transitions in curves.items():
        load = limit_load(loads, list(transitions), limit)
        if load is not None:
            found.append((load, label))
    if not found:
        return loads[-1], None
    return min(found, key=lambda item: item[0])


def output_limits(plan, timings, limit):
    """{output: (max_capacitance, (related, when, out_edge) or None)} from the written groups.

    Every condition of an arc is a labelled curve: a conditional group stands for its own,
    and the default group of a single-condition arc for the only one.
    """
    limits = {}
    conditions = {(arc.output, arc.related): len(arc.conditions) for arc in plan.view.arcs}
    for output, groups in timings.items():
        curves = {}
        for group in groups:
            if not group.when and conditions[(output, group.related)] > 1:
                continue
            for out_edge in ("rise", "fall"):
                curves[(group.related, group.when, out_edge)] = group.tables[out_edge][1][0]
        if not curves:
            raise TableError(f"{plan.view.name} {output}: no timing group to set max_capacitance")
        limits[output] = max_capacitance(plan.loads, curves, limit)
    return limits
