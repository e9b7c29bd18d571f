import itertools
from dataclasses import dataclass

import networkx as nx


class LogicError(Exception):
    pass


@dataclass
class Component:
    index: int
    devices: list
    nets: set
    inputs: set
    outputs: list

    def label(self):
        return "CCC(" + ",".join(sorted(d.name for d in self.devices)) + ")"


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    components: list
    order: list
    values: dict

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def table(self, net):
        return self.values[net]


def components(subckt, power, ground):
    supplies = {power, ground}
    parent = list(range(len(subckt.devices)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net = {}
    for i, device in enumerate(subckt.devices):
        for net in (device.drain, device.source):
            if net not in supplies:
                by_net.setdefault(net, []).append(i)
    for members in by_net.values():
        for other in members[1:]:
            parent[find(other)] = find(members[0])

    groups = {}
    for i in range(len(subckt.devices)):
        groups.setdefault(find(i), []).append(subckt.devices[i])
    result = []
    for index, devices in enumerate(sorted(groups.values(), key=lambda ds: ds[0].line)):
        nets = {n for d in devices for n in (d.drain, d.source) if n not in supplies}
        result.append(Component(index, devices, nets, {d.gate for d in devices}, []))
    return result


def _conducts(devices, start, rail, kind, level):
    """True when a chain of on-devices of one kind joins start to rail."""
    graph = nx.MultiGraph()
    for device in devices:
        if device.kind != kind:
            continue
        on = level[device.gate] == (1 if kind == "n" else 0)
        if on:
            graph.add_edge(device.drain, device.source)
    return graph.has_node(start) and graph.has_node(rail) and nx.has_path(graph, start, rail)


def derive(subckt, power, ground, bulks=()):
    """Switch-level logic of a static CMOS cell, composed over its primary inputs."""
    supplies = {power, ground, *bulks}
    parts = components(subckt, power, ground)
    channel_nets = set().union(*(c.nets for c in parts)) if parts else set()
    gate_nets = {d.gate for d in subckt.devices}
    signal_pins = [p for p in subckt.pins if p not in supplies]
    outputs = [p for p in signal_pins if p in channel_nets]
    inputs = [p for p in signal_pins if p not in channel_nets]
    for pin in inputs:
        if pin not in gate_nets:
            raise LogicError(f"{subckt.name}: pin {pin} is connected to nothing")
    for device in subckt.devices:
        if device.gate in (power, ground):
            continue
        if device.gate not in channel_nets and device.gate not in inputs:
            raise LogicError(f"{subckt.name}: gate net {device.gate} of {device.name} is driven by nothing")

    driver = {}
    for part in parts:
        part.outputs = sorted(n for n in part.nets if n in gate_nets or n in outputs)
        for net in part.nets:
            driver[net] = part.index
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(parts)))
    for part in parts:
        for net in part.inputs:
            if net in driver:
                graph.add_edge(driver[net], part.index)
    try:
        order = list(nx.topological_sort(graph))
    except nx.NetworkXUnfeasible:
        cycle = nx.find_cycle(graph)
        nets = sorted({n for a, b in cycle for n in parts[a].outputs if n in parts[b].inputs})
        raise LogicError(f"{subckt.name}: loop through nets {', '.join(nets)}; "
                         "sequential cells are not supported") from None

    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    values = {pin: [] for pin in inputs}
    for part in parts:
        for net in part.outputs:
            values[net] = []
    for vector in vectors:
        level = dict(zip(inputs, vector))
        level[power] = 1
        level[ground] = 0
        for pin, bit in zip(inputs, vector):
            values[pin].append(bit)
        for index in order:
            part = parts[index]
            for net in part.outputs:
                up = _conducts(part.devices, net, power, "p", level)
                down = _conducts(part.devices, net, ground, "n", level)
                if up == down:
                    state = "both networks conduct" if up else "neither network conducts"
                    vec = " ".join(f"{p}={b}" for p, b in zip(inputs, vector))
                    raise LogicError(f"{subckt.name}: not static CMOS: {part.label()} output {net}: "
                                     f"{state} at {vec}")
                level[net] = 1 if up else 0
                values[net].append(level[net])
    values = {net: tuple(bits) for net, bits in values.items()}
    return CellLogic(subckt.name, inputs, outputs, parts, order, values)
