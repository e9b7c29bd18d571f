import csv
import hashlib
import json
import os
import sys
import threading
import time
from dataclasses import dataclass

import numpy

from .. import decks, kit, report
from ..char import measure, stage, store, tables
from ..char import plan as plan_module
from . import derates, mc

SETTINGS = "lvf.json"
SAMPLES = "samples.csv"
SIGMAS = "sigma.csv"
WITHOUT_SIGMA = "without_sigma.txt"

# a stream of its own, so that no deck of uvoc mc or of the fresh ring run shares a seed with these
STREAM = 2
SIGMA_COLUMNS = ("output", "related", "when", "in_edge", "out_edge", "slew_index", "load_index", "slew_ns",
                 "load_pf", "samples", "delay_mean_ns", "delay_sigma_ns", "transition_mean_ns", "transition_sigma_ns")


class LvfError(Exception):
    pass


def sigma_indices(count):
    """The first, middle and last index of a grid axis of count values."""
    if count < 3:
        raise LvfError(f"a sigma table needs three index values, the grid has {count}")
    return [0, count // 2, count - 1]


def cell_stream(cell):
    """A number of the cell's name, so that a cell draws the same samples in any list of cells."""
    return int(hashlib.sha256(cell.encode()).hexdigest()[:8], 16)


def sample_seed(seed, sample, cell, stream=STREAM):
    return mc.deck_seed(seed, sample, (stream, cell_stream(cell)))


@dataclass
class Point:
    row: object
    load_index: int
    load: float
    stop: float

    def label(self, cell):
        return (f"{cell} {self.row.related} when {self.row.when()} {self.row.in_edge}, slew {self.row.slew:g} ns "
                f"load {self.load:g} pF")


class CellSamples:
    """The sigma points of one characterised cell: its nominal rows at the first, middle and last index
    slew, each at the first, middle and last index load on one copy of the cell, one sample a deck.
    Other (slew index, load index) pairs, a subset of the conditions {(output, related, condition index)},
    another store and seed stream serve the proofs' fresh runs."""

    def __init__(self, plan, omitted=(), pairs=None, conditions=None, store_path=None, stream=STREAM, kind="lvf"):
        self.plan = plan
        self.cell = plan.view.name
        self.slew_indices = sigma_indices(len(plan.slews))
        self.load_indices = sigma_indices(len(plan.loads))
        self.pairs = list(pairs) if pairs else [(i, j) for i in self.slew_indices for j in self.load_indices]
        self.stream = stream
        self.kind = kind
        self.bench = stage.Bench(plan.view, plan.corner, f"{plan.corner.process}_mm", plan.header)
        self.store = store.PointStore(store_path or os.path.join(plan.folder, SAMPLES))
        self.points = []
        for row in plan.rows:
            loads = [j for i, j in self.pairs if i == row.slew_index]
            if not loads:
                continue
            targets = [t for t in row.targets if (t.output, row.related) not in omitted
                       and (conditions is None or (t.output, row.related, t.condition_index) in conditions)]
            if not targets:
                continue
            if len(targets) < len(row.targets):
                row = measure.Row(row.related, row.side, row.in_edge, row.slew_index, row.slew, row.times, row.stop,
                                  targets)
            for j in loads:
                load = plan.loads[j]
                stop = max(plan.stop_estimate(row.times, row.related, t.out_edge, load) for t in targets)
                self.points.append(Point(row, j, load, stop))

    def seed(self, seed, sample):
        return sample_seed(seed, sample, self.cell, self.stream)

    def deck_row(self, name, point, stop):
        row = point.row
        built = self.bench.row(name, row.related, row.side, row.in_edge, [(t.output, t.out_edge) for t in row.targets],
                               row.times, self.plan.levels, 1, stop)
        built["load"] = point.load * 1e-12
        return built

    def deck(self, seed, pending, sample):
        """The deck of one sample over (number, point, stop) entries; a row is named after its point's number."""
        rows = [self.deck_row(f"p{k}", point, stop) for k, point, stop in pending]
        return self.bench.render_single(rows, f"sample {sample}", seed=seed, usage=True, kind=self.kind)

    def deck_key(self, seed, sample):
        """Hash of the whole deck of one sample as first run, the ngspice version and the model files."""
        return self.bench.digest(self.deck(seed, [(k, p, p.stop) for k, p in enumerate(self.points)], sample))

    @staticmethod
    def point_key(deck_key, number, output):
        return hashlib.sha256(f"{deck_key}:{number}:{output}".encode()).hexdigest()

    def stored(self, seed, sample):
        key = self.deck_key(seed, sample)
        return all(self.point_key(key, k, t.output) in self.store.points
                   for k, point in enumerate(self.points) for t in point.row.targets)

    def measure(self, seed, sample, folder, usage=None):
        """Delay and transition of every point of one sample, as store lines under the keys of its deck.

        A row without an output crossing runs again at twice its stop time, at most twice, in a deck of
        the same copy and seed, which draws the same mismatch."""
        key = self.deck_key(seed, sample)
        pending = [(k, point, point.stop) for k, point in enumerate(self.points)]
        lines = []
        for attempt in range(measure.STOP_RETRIES + 1):
            if not pending:
                break
            name = "sample.sp" if attempt == 0 else f"sample_{attempt}.sp"
            values = decks.run(folder, self.deck(seed, pending, sample), name, usage)
            retry = []
            for k, point, stop in pending:
                self.plan._check_input_slew(values, f"p{k}", point.row)
                found = {t.output: self.bench.results(values, f"p{k}", t.output, t.out_edge, 1)[0]
                         for t in point.row.targets}
                if any(value is None for value in found.values()):
                    retry.append((k, point, 2 * stop))
                    continue
                for output, (delay, transition) in found.items():
                    lines.append({"key": self.point_key(key, k, output), "kind": "sample", "cell": self.cell,
                                  "output": output, "related": point.row.related, "when": point.row.when(),
                                  "edge": point.row.in_edge, "slew_index": point.row.slew_index,
                                  "load_index": point.load_index, "slew_ns": point.row.slew, "load_pf": point.load,
                                  "delay_ns": delay, "transition_ns": transition, "capacitance_pf": 0.0})
            pending = retry
        if pending:
            k, point, stop = pending[0]
            raise LvfError(f"{point.label(self.cell)}: sample {sample} (deck seed {seed}): no output crossing within "
                           f"{stop / 2:.3g} ns (see {folder})")
        return lines

    def values(self, seed, samples):
        """{(output, related, condition index, out_edge): {(slew index, load index): [(delay, transition) per
        sample]}} from the stored samples of a run; a sample missing for the current deck stops it."""
        keys = [self.deck_key(self.seed(seed, sample), sample) for sample in range(samples)]
        gathered = {}
        for k, point in enumerate(self.points):
            for target in point.row.targets:
                values = []
                for sample, key in enumerate(keys):
                    found = self.store.points.get(self.point_key(key, k, target.output))
                    if found is None:
                        raise LvfError(f"{self.cell} {point.row.related}->{target.output} when {point.row.when()} "
                                       f"{point.row.in_edge}, slew {point.row.slew:g} ns load {point.load:g} pF: "
                                       f"sample {sample} is not stored for the current deck")
                    values.append((found["delay_ns"], found["transition_ns"]))
                group = (target.output, point.row.related, target.condition_index, target.out_edge)
                gathered.setdefault(group, {})[(point.row.slew_index, point.load_index)] = values
        return gathered

    def sigmas(self, seed, samples):
        """{(output, related, condition index, out_edge): Sigma} from the stored samples of a run."""
        result = {}
        shape = (len(self.slew_indices), len(self.load_indices))
        for group, by_point in self.values(seed, samples).items():
            placed = {(self.slew_indices.index(i), self.load_indices.index(j)): values
                      for (i, j), values in by_point.items()}
            result[group] = tables.Sigma.from_samples(placed, shape, f"{self.cell} {group[1]}->{group[0]}")
        return result


# settings of a cell's run

def write_settings(folder, samples, seed, command, run=None):
    """lvf.json; the effort of earlier runs under the same seed is kept, because their samples still count."""
    runs = []
    try:
        earlier = read_effort(folder)
    except LvfError:
        earlier = None
    if earlier and earlier["seed"] == seed:
        runs = earlier["runs"]
    if run is not None:
        runs = runs + [run]
    with open(os.path.join(folder, SETTINGS + ".tmp"), "w") as handle:
        json.dump({"samples": samples, "seed": seed, "command": command, "commit": report.commit(), "runs": runs},
                  handle)
    os.replace(os.path.join(folder, SETTINGS + ".tmp"), os.path.join(folder, SETTINGS))


def read_effort(folder):
    """The whole lvf.json of a cell, with the samples measured, ngspice CPU and wall time of each run."""
    path = os.path.join(folder, SETTINGS)
    settings = read_settings(folder)
    if settings is None:
        raise LvfError(f"{path}: no LVF run")
    with open(path) as handle:
        saved = json.load(handle)
    runs = saved.get("runs", [])
    for run in runs if isinstance(runs, list) else [None]:
        values = [run.get(name) for name in ("measured", "ngspice_cpu_s", "wall_s")] if isinstance(run, dict) else []
        if len(values) != 3 or any(isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0 for v in values):
            raise LvfError(f"{path}: a run record {run!r} lacks its samples measured, ngspice CPU or wall time")
    return {"samples": settings[0], "seed": settings[1], "command": saved.get("command", ""),
            "commit": saved.get("commit", ""), "runs": runs}


def read_settings(folder):
    """(samples, seed) of the cell's LVF run, or None where it has none."""
    path = os.path.join(folder, SETTINGS)
    if not os.path.exists(path):
        return None
    try:
        with open(path) as handle:
            saved = json.load(handle)
        samples, seed = saved["samples"], saved["seed"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LvfError(f"{path}: cannot read the run settings ({error!r})") from None
    if any(isinstance(v, bool) or not isinstance(v, int) for v in (samples, seed)) or samples < 2:
        raise LvfError(f"{path}: samples {samples!r} and seed {seed!r} must be whole numbers, two samples or more")
    return samples, seed


def read_without_sigma(folder):
    """The cells that without_sigma.txt in a Liberty folder lists, which are written and held without sigma
    tables; none where the file is missing. One cell a line, '#' starts a comment."""
    path = os.path.join(folder, WITHOUT_SIGMA)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        return set()
    except (OSError, UnicodeDecodeError) as error:
        raise LvfError(f"cannot read {path}: {error}") from None
    cells = set()
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if len(fields) > 1:
            raise LvfError(f"{path}:{number}: one cell a line, found '{line.strip()}'")
        if fields:
            if kit.full_name(fields[0]) in cells:
                raise LvfError(f"{path}:{number}: {fields[0]} is listed twice")
            cells.add(kit.full_name(fields[0]))
    return cells


def stored_sigmas(plan, omitted=()):
    """The sigma tables of a characterised cell, or None where it has no LVF run."""
    settings = read_settings(plan.folder)
    if settings is None:
        return None
    cell = CellSamples(plan, omitted)
    cell.store.load(strict=True)
    return cell.sigmas(settings[1], settings[0]), (cell.slew_indices, cell.load_indices)


# sigma.csv

def condition_when(plan, output, related, index):
    return plan.view.arc(output, related).conditions[index].when()


def write_sigmas(path, plan, sigmas, indices, header):
    slew_indices, load_indices = indices
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(derates.header_lines(header)) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SIGMA_COLUMNS)
        for (output, related, index, out_edge), sigma in sorted(sigmas.items()):
            when = condition_when(plan, output, related, index)
            sense = plan.view.arc(output, related).conditions[index].sense
            in_edge = stage.input_edge(out_edge, sense)
            for i, slew_index in enumerate(slew_indices):
                for j, load_index in enumerate(load_indices):
                    writer.writerow([output, related, when, in_edge, out_edge, slew_index, load_index,
                                     derates.format_number(plan.slews[slew_index]),
                                     derates.format_number(plan.loads[load_index]), header["samples"]]
                                    + [derates.format_number(m[i, j]) for m in (sigma.delay_mean, sigma.delay,
                                                                                sigma.transition_mean,
                                                                                sigma.transition)])


def read_sigmas(path):
    """The rows of sigma.csv with their numbers, after its header lines; a garbled file stops."""
    lines = derates.read_lines(path)
    header = derates.parse_header(lines, path)
    body = lines[len(derates.HEADER_KEYS):]
    if not body or next(csv.reader([body[0]])) != list(SIGMA_COLUMNS):
        raise LvfError(f"{path}:{len(derates.HEADER_KEYS) + 1}: expected the column line {','.join(SIGMA_COLUMNS)}")
    rows = []
    for number, fields in enumerate(csv.reader(body[1:]), len(derates.HEADER_KEYS) + 2):
        if len(fields) != len(SIGMA_COLUMNS):
            raise LvfError(f"{path}:{number}: expected {len(SIGMA_COLUMNS)} fields, got {len(fields)}")
        row = dict(zip(SIGMA_COLUMNS, fields))
        try:
            for name in ("slew_index", "load_index", "samples"):
                row[name] = int(row[name])
            for name in SIGMA_COLUMNS[7:]:
                if name != "samples":
                    row[name] = float(row[name])
        except ValueError:
            raise LvfError(f"{path}:{number}: a number cannot be read") from None
        values = [row[name] for name in SIGMA_COLUMNS[7:] if name != "samples"]
        if not all(numpy.isfinite(values)) or row["delay_sigma_ns"] < 0 or row["transition_sigma_ns"] < 0 \
                or row["samples"] != header["samples"] or row["in_edge"] not in ("rise", "fall") \
                or row["out_edge"] not in ("rise", "fall"):
            raise LvfError(f"{path}:{number}: a value is not finite, a sigma is negative, an edge is unknown or the "
                           f"sample count is not the header's {header['samples']}")
        rows.append(row)
    if not rows:
        raise LvfError(f"{path}: no sigma rows")
    return rows, header


# command

def settings(args):
    given = [name for name, value in (("--depth", args.depth), ("--chain", args.chain), ("--no-arcs", args.no_arcs),
                                      ("--no-chain", args.no_chain), ("--extra-depths", args.extra_depths),
                                      ("--name", args.name)) if value]
    if given:
        raise LvfError(f"--lvf takes no {', '.join(given)}")
    if args.samples < 2:
        raise LvfError(f"--samples {args.samples}: a sigma needs two samples or more")
    corner = kit.parse_corner(args.corner)
    cells = plan_module.read_cell_list(args.cells) if args.cells else None
    return corner, cells


def command(args):
    started = time.time()
    corner, cells = settings(args)
    if cells is None:
        cells = plan_module.characterised(corner)
    grids = measure.load_grids(plan_module.GRIDS)
    prepared = {}
    for name in cells:
        plan, omitted = plan_module.stored_plan(corner, name, grids)
        cell = prepared[name] = CellSamples(plan, omitted)
        cell.store.load(strict=False)
        for note in cell.store.rejected:
            print(f"note: {note}: line rejected, its sample is measured again", file=sys.stderr)
        if cell.store.rejected:
            cell.store.compact()
    if args.plan:
        for name, cell in prepared.items():
            print(f"{name}: {len(cell.points)} sigma points a sample, one deck a sample, "
                  f"{len(cell.plan.view.subckt.devices)} transistors")
        return 0

    lock = threading.Lock()
    usage = {}
    progress = measure.Progress(f"mc --lvf {corner.name}",
                                args.samples * sum(len(cell.points) for cell in prepared.values()))
    clock = measure.Clock()
    effort = {}

    def job(name, sample, measured):
        def work(worker):
            cell = prepared[name]
            seed = cell.seed(args.seed, sample)
            if not cell.stored(seed, sample):
                spent = {}
                lines = cell.measure(seed, sample, os.path.join(cell.plan.folder, "lvf", f"w{worker}"), spent)
                with lock:
                    cell.store.append(lines)
                    measured.append(sample)
                    for part, seconds in spent.items():
                        usage[part] = usage.get(part, 0.0) + seconds
            progress(len(cell.points))
        return work

    # one cell after another, so that the CPU of each cell's ngspice processes is its own
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    for name in cells:
        measured = []
        workers.run([job(name, sample, measured) for sample in range(args.samples)])
        effort[name] = dict(clock.lap(), measured=len(measured))
    spent = {"ngspice_cpu_s": sum(e["ngspice_cpu_s"] for e in effort.values())}

    header = {"corner": corner.name, "samples": args.samples, "seed": args.seed, "command": args.line}
    for name, cell in prepared.items():
        sigmas = cell.sigmas(args.seed, args.samples)
        write_sigmas(os.path.join(cell.plan.folder, SIGMAS), cell.plan, sigmas,
                     (cell.slew_indices, cell.load_indices), header)
        write_settings(cell.plan.folder, args.samples, args.seed, args.line, effort[name])
        delays = numpy.concatenate([s.delay.ravel() for s in sigmas.values()])
        ratios = numpy.concatenate([(s.delay / s.delay_mean)[s.delay_mean > 0] for s in sigmas.values()])
        print(f"{name}: {len(sigmas)} groups and edges at {len(cell.points)} points a sample, delay sigma "
              f"{1000 * delays.min():.3f} to {1000 * delays.max():.3f} ps, median sigma/mean "
              f"{numpy.median(ratios):.4f} where the mean delay is positive, {effort[name]['measured']} samples "
              f"measured in {effort[name]['ngspice_cpu_s']:.1f} s of ngspice CPU")
    print(f"mc --lvf {corner.name}: {args.samples} samples of {len(cells)} cells, {time.time() - started:.0f} s, "
          f"ngspice CPU {spent['ngspice_cpu_s']:.1f} s")
    print(f"ngspice CPU a sample: {mc.usage_text(usage, args.samples) if usage else 'all samples stored'}")
    return 0
