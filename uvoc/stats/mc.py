import hashlib
import json
import os
import time
from dataclasses import dataclass

import numpy

from .. import decks, kit, report
from ..char import bench, measure, stage, twin
from ..char.plan import char_folder, lib_folder, read_cell_list
from ..liberty import read
from ..logic import cell as cell_module
from . import derates

BUILD = "build"
CORNER = "tt_025C_1v80"
SIX = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__xnor2_1",
       "sky130_fd_sc_hd__nand3b_4", "sky130_fd_sc_hd__o2bb2ai_1", "sky130_fd_sc_hd__fa_1")
MIN_FIT_DEPTHS = 4


class McError(Exception):
    pass


def parse_depths(text):
    """'1..D' as the list of chain depths 1 to D; a chain is measured after every stage."""
    first, dots, last = text.partition("..")
    try:
        low, high = int(first), int(last)
    except ValueError:
        raise McError(f"--depth {text}: expected 1..D with a whole number D") from None
    if not dots or low != 1 or high < 1:
        raise McError(f"--depth {text}: expected 1..D with D at least 1")
    return list(range(low, high + 1))


def deck_seed(seed, index, stream=()):
    """The .option seed of deck number index under --seed: from numpy's SeedSequence, so that two
    values of --seed share no deck seed, kept within ngspice's positive 31-bit range. Another stream
    (the fresh ring run's) draws apart from uvoc mc's under the same seed."""
    sequence = numpy.random.SeedSequence([seed, index], spawn_key=tuple(stream))
    state = sequence.generate_state(1, dtype=numpy.uint32)[0]
    return int(state) & 0x7FFFFFFF or 1


# plan

@dataclass
class Chain:
    condition: object
    arc: object
    depths: list

    @property
    def stages(self):
        return self.depths[-1]


@dataclass
class CellPlan:
    view: object
    cases: list
    chain: object
    parts: list

    @property
    def devices(self):
        return len(self.view.subckt.devices)


def bench_copies(view):
    return 2 + bench.FANOUT * len(view.logic.outputs)


def chain_copies(stages):
    # driver, the stages, and one more stage as the last load
    return stages + 2


def largest_depth(devices, limit=stage.DECK_DEVICES):
    return limit // devices - 2


def check_chain(name, devices, stages, limit=stage.DECK_DEVICES):
    """A chain of the given depth must fit one deck; else stop, naming the largest depth that does."""
    size = chain_copies(stages) * devices
    if size > limit:
        raise McError(f"{name}: a chain of {stages} stages holds {size} transistors, more than {limit} in one deck; "
                      f"the largest depth that fits is {largest_depth(devices, limit)}")
    return size


def plan_cases(view, liberty, twins):
    """One case per arc, sense and input edge, at the slowest condition of that sense."""
    cases = []
    for arc in view.arcs:
        for sense in sorted(arc.senses):
            conditions = [c for c in arc.conditions if c.sense == sense]
            timings = [(c, liberty.arc_timing(arc, c)) for c in conditions]
            for in_edge in bench.EDGES:
                out_edge = stage.output_edge(in_edge, sense)
                condition, timing = bench.slowest([(liberty.centre(t, out_edge), (c, t)) for c, t in timings])
                load = bench.FANOUT * liberty.capacitance(arc.related, out_edge)
                source = twins[(arc.related, in_edge)]
                twin_timing = liberty.arc_timing(view.arc(source.output, source.related), source.condition)
                twin_delay, twin_slew = liberty.lookup(twin_timing, in_edge, twin.RAMP_NS,
                                                       liberty.capacitance(arc.related, in_edge))
                delay, slew = liberty.lookup(timing, out_edge, max(twin_slew, 0.0), load)
                stop = stage.START_NS + twin.RAMP_NS + 2 * (abs(twin_delay) + abs(twin_slew) + abs(delay)
                                                              + abs(slew)) + 0.1
                cases.append(bench.Case(view.name, arc, condition, in_edge, timing, source, load, stop))
    return cases


def slowest_inverting(view, liberty):
    """(arc, condition) of the cell's slowest negative-unate condition, by rise plus fall delay."""
    candidates = []
    for arc in view.arcs:
        for condition in arc.conditions:
            if condition.sense != "negative_unate":
                continue
            timing = liberty.arc_timing(arc, condition)
            candidates.append((liberty.centre(timing, "rise") + liberty.centre(timing, "fall"), (arc, condition)))
    if not candidates:
        raise McError(f"{view.name}: no inverting condition to chain")
    return max(candidates, key=lambda pair: pair[0])[1]


def plan_cell(name, corner, liberty, depths, chained, with_arcs=True):
    folder = char_folder(corner, name)
    view = cell_module.load(name, None, corner=corner.name)
    twins, _ = bench.read_records(view, folder)
    cases = plan_cases(view, liberty, twins) if with_arcs else []
    chain = None
    if chained:
        arc, condition = slowest_inverting(view, liberty)
        chain = Chain(condition, arc, depths)
        check_chain(name, len(view.subckt.devices), chain.stages)

    # a deck per bench and one for the chain: idle instances cost every transient their evaluation
    pairs = []
    for case in cases:
        key = (case.arc.related, case.twin.output)
        if key not in pairs:
            pairs.append(key)
    if pairs and bench_copies(view) * len(view.subckt.devices) > stage.DECK_DEVICES:
        raise McError(f"{name}: one bench holds more than {stage.DECK_DEVICES} transistors")
    parts = [([pair], False) for pair in pairs] + ([([], True)] if chain else [])
    return CellPlan(view, cases, chain, parts)


# decks

class McDeck(bench.Deck):
    def __init__(self, view, corner, header, seed, sample, options=decks.SAMPLE_OPTIONS,
                 max_step_ns=decks.SAMPLE_MAX_STEP_NS):
        super().__init__(view, corner, header)
        self.seed = seed
        self.sample = sample
        self.options = options
        self.max_step_ns = max_step_ns

    def add_chain(self, chain):
        related = chain.arc.related
        self.sources.append("ch_ramp")

        def stage_pin(k):
            def connect(pin):
                if pin == related:
                    return "n_ch_ramp" if k == 0 else f"ch_{k - 1}"
                if pin in self.view.logic.inputs:
                    return "vpwr" if chain.condition.side[pin] else "vgnd"
                return f"ch_{k}" if pin == chain.arc.output else f"ch_{k}_{pin.lower()}"
            return connect

        for k in range(chain_copies(chain.stages)):
            self.instance(stage_pin(k))

    def chain_row(self, name, chain, launch, stop):
        settings = {source: self.constant(0.0) for source in self.sources}
        settings["ch_ramp"] = self.ramp(stage.other_edge(launch))
        level = self.thresholds[launch].delay * self.vdd
        measures = []
        edge = launch
        for d in range(1, chain.stages + 1):
            edge = stage.other_edge(edge)
            out_level = self.output_levels[edge] * self.vdd
            measures.append(f"{name}_a{d} trig v(ch_0) val={level:.6g} {launch}=1 "
                            f"targ v(ch_{d}) val={out_level:.6g} {edge}=1")
        return {"name": name, "sources": list(settings.items()), "stop": stop * 1e-9, "trace": None, "probes": [],
                "measures": measures}

    def render(self, rows, purpose):
        if self.devices() > stage.DECK_DEVICES:
            raise McError(f"{self.view.name}: {len(self.copies)} instances hold {self.devices()} transistors, "
                          f"more than {stage.DECK_DEVICES} in one deck")
        models = decks.model_lines(f"{self.corner.process}_mm", [self.view.subckt])
        rows = [dict(row, step=self.max_step_ns * 1e-9, max_step=self.max_step_ns * 1e-9) for row in rows]
        return decks.stage_deck(f"mc {self.view.name} sample {self.sample}", options=self.options, seed=self.seed,
                                usage=True, models=models, temp=self.corner.temp, vdd=self.vdd, cell=self.view.name,
                                cell_text=self.view.subckt.text, inputs=self.sources, copies=self.copies, rows=rows)


def chain_stop(plan, liberty):
    """Stop time from the tables at a stage's own load; a row that misses a crossing runs again longer."""
    timing = liberty.arc_timing(plan.chain.arc, plan.chain.condition)
    load = max(liberty.capacitance(plan.chain.arc.related, edge) for edge in bench.EDGES)
    stage_delay = max(abs(liberty.lookup(timing, edge, 0.1, load)[0]) for edge in bench.EDGES)
    return stage.START_NS + 0.2 + 1.5 * (plan.chain.stages + 1) * stage_delay


def arc_key(case):
    return (case.cell, case.arc.related, case.arc.output, case.condition.when(), case.in_edge, case.out_edge)


def build_deck(plan, part, corner, header, liberty, seed, sample, **transient):
    """(deck, bench cases, rows) of one sample part, as it is run and as its key hashes it."""
    pairs, with_chain = part
    deck = McDeck(plan.view, corner, header, seed, sample, **transient)
    index = {key: deck.add_bench(*key) for key in pairs}
    cases = [case for case in plan.cases if (case.arc.related, case.twin.output) in index]
    rows = [deck.row(f"r{k}", index[(c.arc.related, c.twin.output)], c, c.stop) for k, c in enumerate(cases)]
    if with_chain:
        deck.add_chain(plan.chain)
        stop = chain_stop(plan, liberty)
        rows += [deck.chain_row(f"c{launch[0]}", plan.chain, launch, stop) for launch in bench.EDGES]
    return deck, cases, rows


def simulate_part(plan, part, corner, header, liberty, seed, sample, folder, usage=None, **transient):
    """The delays of one sample in one deck: {arc key: ns} and {(cell, launch edge): [ns by depth]}."""
    _, with_chain = part
    deck, cases, rows = build_deck(plan, part, corner, header, liberty, seed, sample, **transient)
    values = deck.run(folder, "sample", rows, "mc", usage)
    found = {}
    for k, case in enumerate(cases):
        name = f"r{k}_d"
        if name not in values:
            raise McError(f"sample {sample} (deck seed {seed}): {case.label()}: no delay measured (see {folder})")
        found[arc_key(case)] = values[name] * 1e9
    if with_chain:
        for launch in bench.EDGES:
            arrivals = []
            for d in plan.chain.depths:
                name = f"c{launch[0]}_a{d}"
                if name not in values:
                    raise McError(f"sample {sample} (deck seed {seed}): {plan.view.name} chain, {launch} launch: no "
                                  f"arrival after {d} stages (see {folder})")
                arrivals.append(values[name] * 1e9)
            found[(plan.view.name, launch)] = arrivals
    return found


def run(args, corner, cells, chained, depths):
    liberties = read.read_corner(os.path.join(lib_folder(corner), "*.lib"), corner)
    missing = [name for name in cells if name not in liberties]
    if missing:
        raise McError(f"no written Liberty at {corner.name} for {', '.join(missing)}; run uvoc char first")
    header = kit.kit_header(kit.header_liberty(corner))
    plans = {name: plan_cell(name, corner, liberties[name], depths, name in chained, not args.no_arcs)
             for name in cells}
    if not args.no_arcs and not any(plan.cases for plan in plans.values()):
        raise McError("no arc to measure")

    jobs = []
    for sample in range(args.samples):
        for name in cells:
            for number, part in enumerate(plans[name].parts):
                jobs.append((len(jobs), sample, name, number, part))
    base = os.path.join(kit.build_folder(os.path.join(BUILD, "mc")), corner.name, args.name)
    raw = os.path.join(base, "raw")
    os.makedirs(raw, exist_ok=True)
    results = {}
    progress = measure.Progress(f"mc {corner.name} {args.name}", len(jobs))

    def job(item):
        index, sample, name, number, part = item
        seed = deck_seed(args.seed, index)

        def work(worker):
            folder = os.path.join(base, f"w{worker}")
            stored = os.path.join(raw, f"{sample:04d}_{name}_{number}.json")
            plan = plans[name]
            key = deck_key(plan, part, corner, header, liberties[name], seed, sample)

            # resume: a stored deck result is reused only when the deck text is the same
            found, usage = None, {}
            if os.path.exists(stored):
                try:
                    with open(stored) as handle:
                        saved = json.load(handle)
                except (OSError, json.JSONDecodeError):
                    saved = None
                if saved and saved.get("key") == key:
                    found = {tuple(entry): value for entry, value in saved["values"]}
                    usage = saved.get("usage", {})
            if found is None:
                found = simulate_part(plan, part, corner, header, liberties[name], seed, sample, folder, usage)
                with open(stored + ".tmp", "w") as handle:
                    json.dump({"key": key, "seed": seed, "usage": usage,
                               "values": [[list(entry), value] for entry, value in found.items()]}, handle)
                os.replace(stored + ".tmp", stored)
            results[(sample, name, number)] = (seed, found, usage)
            progress(1)
        return work

    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    workers.run([job(item) for item in jobs])

    samples, seeds, usage = [], [], {}
    for sample in range(args.samples):
        merged = {}
        for name in cells:
            for number in range(len(plans[name].parts)):
                seed, found, spent = results[(sample, name, number)]
                seeds.append(seed)
                merged.update(found)
                for part, seconds in spent.items():
                    usage[part] = usage.get(part, 0.0) + seconds
        samples.append(merged)
    return samples, seeds, plans, usage


def deck_key(plan, part, corner, header, liberty, seed, sample):
    """Hash of the rendered deck of one sample part, the ngspice version and the model files."""
    deck, _, rows = build_deck(plan, part, corner, header, liberty, seed, sample)
    digest = hashlib.sha256(deck.render(rows, "mc").encode())
    digest.update(decks.ngspice_version().encode())
    digest.update(decks.models_digest(f"{corner.process}_mm", [plan.view.subckt]).encode())
    return digest.hexdigest()


def usage_text(usage, samples):
    """Setup and transient seconds a sample, as its decks' ngspice reported them when they ran."""
    parts = [f"{part} {usage[part] / samples:.2f} s" for part in decks.USAGE_PARTS if part in usage]
    return ", ".join(parts) if parts else "not reported by these decks"


def write_outputs(folder, samples, header, chained, extra_depths, library, conditions=None):
    files = {}
    if any(len(key) == 6 for key in samples[0]):
        rows = derates.arc_table([{k: v for k, v in s.items() if len(k) == 6} for s in samples])
        derates.write_pocv(os.path.join(folder, "pocv.csv"), rows, header)
        derates.write_ocvm(os.path.join(folder, "pocv.ocvm"), rows, header, library)
        files["pocv"] = rows
    if chained:
        chains = [{k: v for k, v in s.items() if len(k) == 2} for s in samples]
        aocv = derates.aocv_tables(chains, extra_depths)
        ring = derates.ring_tables(chains, extra_depths)
        derates.write_aocv(os.path.join(folder, "aocv.txt"), aocv, header, library)
        derates.write_ring(os.path.join(folder, "ring_derate.txt"), ring, header)
        derates.write_chain(os.path.join(folder, "chain.csv"), derates.chain_rows(chains, conditions or {}), header)
        files["aocv"], files["ring"] = aocv, ring
    return files


def check_extra(depths, extra):
    """Depths beyond the last measured one take the fit, which needs MIN_FIT_DEPTHS depths."""
    if extra and extra[0] <= depths[-1]:
        raise McError(f"--extra-depths must lie beyond the last measured depth {depths[-1]}")
    if extra and len(depths) < MIN_FIT_DEPTHS:
        raise McError(f"depths {', '.join(map(str, extra))} beyond {depths[-1]} need a fit, which needs "
                      f"{MIN_FIT_DEPTHS} depths or more; 1..{depths[-1]} gives {len(depths)}")
    return extra


def settings(args):
    """(args, corner, cells, chained cells, depths, extra depths) of a command line, checked."""
    args.name = args.name or f"seed{args.seed}"
    args.depth = args.depth or "1..10"
    if args.samples < 2:
        raise McError(f"--samples {args.samples}: a sigma needs two samples or more")
    corner = kit.parse_corner(args.corner)
    depths = parse_depths(args.depth)
    cells = read_cell_list(args.cells) if args.cells else [kit.twin_of(name) for name in SIX]
    kit.adopt(cells)
    chained = [kit.full_name(c.strip()) for c in args.chain.split(",") if c.strip()] if args.chain else list(cells)
    if args.no_chain:
        chained = []
    unknown = [c for c in chained if c not in cells]
    if unknown:
        raise McError(f"--chain names cells not in the run: {', '.join(unknown)}")
    if args.no_arcs and not chained:
        raise McError("--no-arcs with no chain leaves nothing to measure")
    try:
        extra = sorted({int(d) for d in args.extra_depths.split(",") if d.strip()})
    except ValueError:
        raise McError(f"--extra-depths {args.extra_depths}: expected whole numbers") from None
    return args, corner, cells, chained, depths, check_extra(depths, extra)


def command(args):
    started = time.time()
    args, corner, cells, chained, depths, extra = settings(args)
    if args.plan:
        liberties = read.read_corner(os.path.join(lib_folder(corner), "*.lib"), corner)
        for name in cells:
            if name not in liberties:
                raise McError(f"no written Liberty at {corner.name} for {name}")
            plan = plan_cell(name, corner, liberties[name], depths, name in chained, not args.no_arcs)
            for pairs, with_chain in plan.parts:
                copies = len(pairs) * bench_copies(plan.view) + (chain_copies(plan.chain.stages) if with_chain
                                                                  else 0)
                what = f"the chain to depth {depths[-1]}" if with_chain else f"the bench of {pairs[0][0]}"
                print(f"{name}: deck of {what}, {copies * plan.devices} transistors")
        return 0
    samples, seeds, plans, usage = run(args, corner, cells, chained, depths)
    folder = os.path.join(kit.build_folder(os.path.join(BUILD, "mc")), corner.name, args.name)
    header = {"corner": corner.name, "samples": args.samples, "seed": args.seed, "command": args.line}
    library = f"{kit.library()}__{corner.name}"
    conditions = {name: (plan.chain.arc.related, plan.chain.arc.output, plan.chain.condition.when())
                  for name, plan in plans.items() if plan.chain}
    files = write_outputs(folder, samples, header, chained, extra, library, conditions)
    with open(os.path.join(folder, "seeds.json"), "w") as handle:
        json.dump({"seed": args.seed, "deck_seeds": seeds, "commit": report.commit()}, handle)
    for row in files.get("pocv", []):
        print(f"{row['cell']} {row['related']}->{row['output']} when {row['when'] or '1'} {row['in_edge']}/"
              f"{row['out_edge']}  mean {1000 * row['mean_ns']:.2f} ps  sigma {1000 * row['sigma_ns']:.3f} ps  "
              f"sigma/mean {row['sigma_over_mean']:.4f}")
    for cell, table in files.get("aocv", {}).items():
        print(f"{cell} aocv late " + " ".join(f"{d}:{table['late'][d]:.4f}" for d in table["depths"]))
        print(f"{cell} aocv early " + " ".join(f"{d}:{table['early'][d]:.4f}" for d in table["depths"]))
    print(f"mc {corner.name} {args.name}: {args.samples} samples, {len(seeds)} decks, {time.time() - started:.0f} s")
    print(f"ngspice CPU a sample: {usage_text(usage, args.samples)}")
    return 0
