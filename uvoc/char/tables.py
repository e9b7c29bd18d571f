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
    sigmas: dict = field(default_factory=dict)


@dataclass
class Sigma:
    """Standard deviations of a group's delay and transition at the sigma points, with their means."""
    delay: np.ndarray
    transition: np.ndarray
    delay_mean: np.ndarray
    transition_mean: np.ndarray

    @classmethod
    def from_samples(cls, by_point, shape, label):
        """From {(i, j): [(delay, transition) per sample]}; a point without samples stays empty and is refused."""
        found = [np.full(shape, np.nan) for _ in range(4)]
        for (i, j), values in by_point.items():
            try:
                data = np.asarray(values, dtype=float)
            except (TypeError, ValueError):
                raise TableError(f"{label}: a sample at point ({i}, {j}) is not a number") from None
            if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
                raise TableError(f"{label}: point ({i}, {j}) needs two or more finite samples of delay and transition")
            found[0][i, j], found[1][i, j] = np.std(data, axis=0, ddof=1)
            found[2][i, j], found[3][i, j] = np.mean(data, axis=0)
        sigma = cls(*found)
        sigma.check(shape, label)
        return sigma

    def check(self, shape, label):
        for name, matrix in (("delay", self.delay), ("transition", self.transition),
                             ("delay mean", self.delay_mean), ("transition mean", self.transition_mean)):
            if np.shape(matrix) != shape:
                raise TableError(f"{label}: {name} sigma table is {np.shape(matrix)}, expected {shape}")
            missing = np.argwhere(~np.isfinite(matrix))
            if len(missing):
                raise TableError(f"{label}: {name} sigma table has no value at point {tuple(missing[0].tolist())}")
        for name, matrix in (("delay", self.delay), ("transition", self.transition)):
            negative = np.argwhere(matrix < 0)
            if len(negative):
                raise TableError(f"{label}: {name} sigma is negative at point {tuple(negative[0].tolist())}")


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


def slowest_sigma(delays, sigmas):
    """Per point, the sigmas of the candidate with the largest nominal delay there, as the default group's
    nominal entries are picked."""
    pick = np.argmax(np.stack(delays), axis=0)
    rows, cols = np.indices(pick.shape)

    def chosen(name):
        return np.stack([getattr(sigma, name) for sigma in sigmas])[pick, rows, cols]

    return Sigma(chosen("delay"), chosen("transition"), chosen("delay_mean"), chosen("transition_mean"))


def assemble(plan, points, omitted=(), sigmas=None):
    """Default and conditional timing groups of every arc that was measured whole. With sigmas, a pair of
    {(output, related, condition index, out_edge): Sigma} and the slew and load indices of the sigma
    points, every group carries its sigma tables, and a group without one is refused."""
    by_condition = {}
    for row in plan.rows:
        for target in row.targets:
            key = (target.output, row.related, target.condition_index, row.in_edge)
            by_condition.setdefault(key, []).append(row)
    timings = {output: [] for output in plan.view.logic.outputs}
    if sigmas is not None:
        stored, (slew_indices, load_indices) = sigmas
        points_grid = np.ix_(slew_indices, load_indices)
        shape = (len(slew_indices), len(load_indices))

    def sigma_of(arc, index, out_edge):
        key = (arc.output, arc.related, index, out_edge)
        label = f"{plan.view.name} {arc.related}->{arc.output} when {arc.conditions[index].when() or '1'} {out_edge}"
        if key not in stored:
            raise TableError(f"{label}: no sigma table, and a cell holds the sigma tables of all its groups or none")
        stored[key].check(shape, label)
        return stored[key]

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
                chosen = [i for i, c in enumerate(arc.conditions) if c.sense == sense]
                candidates = [measured[(i, out_edge)] for i in chosen]
                group.tables[out_edge] = slowest(candidates)
                if sigmas is not None:
                    group.sigmas[out_edge] = slowest_sigma([delay[points_grid] for delay, _ in candidates],
                                                           [sigma_of(arc, i, out_edge) for i in chosen])
            timings[arc.output].append(group)
        if len(arc.conditions) > 1:
            for index, condition in enumerate(arc.conditions):
                group = Timing(arc.related, condition.sense, condition.when(), condition.sdf_cond())
                for out_edge in ("rise", "fall"):
                    group.tables[out_edge] = measured[(index, out_edge)]
                    if sigmas is not None:
                        group.sigmas[out_edge] = sigma_of(arc, index, out_edge)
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
