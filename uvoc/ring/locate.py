import csv
import math
import os
from dataclasses import dataclass

from .. import decks, kit, netlist, report
from ..char import measure
from ..logic import cell as cell_module
from . import build

BUILD = os.path.join("build", "locate")
PROCESSES = ("ss", "tt", "ff", "sf", "fs")

# the end of each axis that a corner ring sits at
AXES = {"ss": ("S", -1), "ff": ("S", 1), "sf": ("K", -1), "fs": ("K", 1)}

# (S, K) that the specification gives each corner ring, which the proofs hold the solver to
CORNER_FIGURES = {"ss": (-1.0, 0.0), "tt": (0.0, 0.0), "ff": (1.0, 0.0), "sf": (0.0, -1.0), "fs": (0.0, 1.0)}
PORTS = ("VPWR", "VGND", "Y", "K")
SAME = 1e-9
SLOW_MARGIN = 1.5
COLUMNS = ("ring", "period_ns", "netlist")
OPTIONAL = ("temp", "vdd")


class LocateError(Exception):
    pass


@dataclass
class Row:
    line: int
    ring: str
    cell: str
    stages: int
    side: dict
    period: float
    netlist: str
    temp: float
    vdd: float

    @property
    def kind(self):
        return (self.ring, self.netlist)


# the interpolation of the reference document, Example 6.1

def interpolate(u, low, middle, high):
    """x = xt(1 - |u|) + xs(|u| - u)/2 + xf(|u| + u)/2 along one axis, low at u = -1 and high at u = 1."""
    return middle * (1 - abs(u)) + low * (abs(u) - u) / 2 + high * (abs(u) + u) / 2


def axis_ends(corners):
    """{axis: (period at -1, period at 1)} of one ring kind's corner periods."""
    ends = {"S": [None, None], "K": [None, None]}
    for process, (axis, end) in AXES.items():
        ends[axis][0 if end < 0 else 1] = corners[process]
    return {axis: tuple(pair) for axis, pair in ends.items()}


def check_order(corners, label):
    """The S axis must run from the slowest ring at -1 to the fastest at 1."""
    slow, fast = axis_ends(corners)["S"]
    middle = corners["tt"]
    if not slow > middle > fast:
        listed = ", ".join(f"{p} {corners[p]:.6g} ns" for p in PROCESSES if p in corners)
        raise LocateError(f"{label}: corner periods out of order, the slow end must be slowest and the fast end "
                          f"fastest ({listed})")


def locate_s(period, corners):
    """S of one period on its own ring kind, inverted on the side of tt that the period lies on."""
    slow, fast = axis_ends(corners)["S"]
    middle = corners["tt"]
    if period >= middle:
        found = -((period - middle) / (slow - middle))
    else:
        found = (middle - period) / (middle - fast)
    return found + 0.0


def slopes(corners, s_side, k_side):
    """Change of period from tt to the end of each axis in one quadrant."""
    ends = axis_ends(corners)
    middle = corners["tt"]
    s_slope = middle - ends["S"][0] if s_side < 0 else ends["S"][1] - middle
    k_slope = middle - ends["K"][0] if k_side < 0 else ends["K"][1] - middle
    return s_slope, k_slope


def locate_sk(periods, kinds):
    """(S, K) of two periods of two ring kinds, by Cramer's rule in each quadrant; the period of a kind
    in a quadrant is tt plus a slope times S plus a slope times K. A solution counts in the quadrant
    whose signs it keeps, and two different solutions stop the run: the kinds then fold the plane."""
    first, second = kinds
    found = []
    for s_side in (-1, 1):
        for k_side in (-1, 1):
            a1, b1 = slopes(first, s_side, k_side)
            a2, b2 = slopes(second, s_side, k_side)
            r1, r2 = periods[0] - first["tt"], periods[1] - second["tt"]
            determinant = a1 * b2 - b1 * a2
            if determinant == 0:
                continue
            s = (r1 * b2 - b1 * r2) / determinant
            k = (a1 * r2 - r1 * a2) / determinant
            if s * s_side >= 0 and k * k_side >= 0:
                found.append((s + 0.0, k + 0.0))
    if not found:
        raise LocateError("the two ring kinds give no S and K in any quadrant; their corner periods move alike")
    distinct = [pair for index, pair in enumerate(found)
                if all(abs(pair[0] - other[0]) > SAME or abs(pair[1] - other[1]) > SAME for other in found[:index])]
    if len(distinct) > 1:
        listed = ", ".join(f"S {s:+.4f} K {k:+.4f}" for s, k in distinct)
        raise LocateError(f"the two ring kinds give more than one S and K ({listed}); they weight NMOS and "
                          "PMOS too alike to tell S from K")
    return found[0]


# periods.csv

def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LocateError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LocateError(f"{where}: {what} '{text}' is not a number")
    return value


def parse_ring(text, where):
    """CELL:STAGES:SIDE as (cell, stages, side), the cell from the kit."""
    parts = text.split(":")
    if len(parts) != 3:
        raise LocateError(f"{where}: ring '{text}' is not CELL:STAGES:SIDE")
    name, stages_text, side_text = (part.strip() for part in parts)
    try:
        stages = int(stages_text)
    except ValueError:
        raise LocateError(f"{where}: ring '{text}': {stages_text} stages is not a whole number") from None
    if stages < 3 or stages % 2 == 0:
        raise LocateError(f"{where}: ring '{text}': a ring needs an odd count of at least 3 stages")
    cell = kit.full_name(name)
    try:
        kit.kit_cell(kit.kit_liberties()["tt_025C_1v80"], cell)
    except kit.KitError:
        raise LocateError(f"{where}: ring '{text}': {cell} is not a cell of the kit") from None
    try:
        side = build.parse_side(side_text)
    except build.RingError as error:
        raise LocateError(f"{where}: ring '{text}': {error}") from None
    return cell, stages, side


def read_periods(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise LocateError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise LocateError(f"{path}: empty")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    unknown = [name for name in header if name not in COLUMNS + OPTIONAL]
    if missing or unknown or len(set(header)) != len(header):
        raise LocateError(f"{path}: header {','.join(header)}: needs {','.join(COLUMNS)} and may add "
                          f"{','.join(OPTIONAL)}, each once")
    folder = os.path.dirname(os.path.abspath(path))
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not any(field.strip() for field in fields):
            continue
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise LocateError(f"{where}: {len(fields)} fields, the header has {len(header)}")
        values = {name: field.strip() for name, field in zip(header, fields)}
        cell, stages, side = parse_ring(values["ring"], where)
        period = _number(values["period_ns"], "period_ns", where)
        if period <= 0:
            raise LocateError(f"{where}: period_ns {values['period_ns']} is not positive")
        path_text = values["netlist"]
        netlist_path = os.path.normpath(os.path.join(folder, path_text)) if path_text else ""
        if netlist_path and not os.path.isfile(netlist_path):
            raise LocateError(f"{where}: netlist {path_text} not found (looked for {netlist_path})")
        temp = _number(values["temp"], "temp", where) if values.get("temp") else 25.0
        vdd = _number(values["vdd"], "vdd", where) if values.get("vdd") else kit.DEFAULT_VDD["tt"]
        if vdd <= 0:
            raise LocateError(f"{where}: vdd {values['vdd']} is not positive")
        rows.append(Row(number, values["ring"], cell, stages, side, period, netlist_path, temp, vdd))
    if not rows:
        raise LocateError(f"{path}: no rows")
    return rows


# corner rings

def read_ring(path):
    """The one subcircuit of an extracted ring, with its ports checked."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LocateError(f"cannot read {path}: {error.strerror}") from None
    try:
        names = netlist.subckt_names(text)
    except netlist.NetlistError as error:
        raise LocateError(f"{path}: {error}") from None
    if len(names) != 1:
        raise LocateError(f"{path}: {len(names)} subcircuits, an extracted ring is one")
    try:
        subckt = netlist.find_subckt(text, names[0], extracted=True)
    except netlist.NetlistError as error:
        raise LocateError(f"{path}: {error}") from None
    if sorted(pin.upper() for pin in subckt.pins) != sorted(PORTS):
        raise LocateError(f"{path}: subcircuit {subckt.name} has ports {' '.join(subckt.pins)}, "
                          f"a ring needs {' '.join(PORTS)}")
    if not subckt.devices:
        raise LocateError(f"{path}: subcircuit {subckt.name} has no transistors")
    return subckt


def ring_deck(subckt, stages, corner, stop_ns):
    nodes = [pin.lower() for pin in subckt.pins]
    first = build.SETTLE_PERIODS + 1
    return decks.render("ring.sp.j2", models=decks.model_lines(corner.process, [subckt]), temp=corner.temp,
                        vdd=corner.vdd, seed=None, cell=subckt.name, cell_text=subckt.text, stages=stages,
                        instances=[nodes], start="k", start_level=0, probe="y", half=f"{corner.vdd / 2:.6g}",
                        rises=list(range(first, first + build.MEASURED_PERIODS + 1)),
                        step=decks.SAMPLE_MAX_STEP_NS * 1e-9, max_step=decks.SAMPLE_MAX_STEP_NS * 1e-9,
                        stop=stop_ns * 1e-9, options=decks.SAMPLE_OPTIONS, trace=None)


def first_stop(row):
    """Stop time for a slow corner ring: half as long again as the measured period."""
    return build.first_stop(row.stages, SLOW_MARGIN * row.period)


def extracted_jobs(row, folder, found):
    """One job a corner that simulates the row's extracted ring into found[(kind, temp, vdd)][process]."""
    subckt = read_ring(row.netlist)
    key = (row.kind, row.temp, row.vdd)
    periods = found.setdefault(key, {})
    jobs = []
    for process in PROCESSES:
        def job(worker, process=process):
            at = kit.corner_at(process, row.temp, row.vdd)
            label = f"{os.path.basename(row.netlist)} at {at.name}"
            periods[process], _ = build.measure_period(
                label, os.path.join(folder, f"w{worker}"),
                lambda stop: ring_deck(subckt, row.stages, at, stop), first_stop(row))
        jobs.append(job)
    return jobs


def plain_jobs(row, folder, found):
    """The same ring of the kit's plain cell netlists, at every corner."""
    view = cell_module.load(row.cell)
    plan = build.ring_plan(view, row.stages, row.side)
    periods = found.setdefault((row.kind, row.temp, row.vdd), {})
    jobs = []
    for process in PROCESSES:
        def job(worker, process=process):
            periods[process], _ = build.simulate_ring(view, kit.corner_at(process, row.temp, row.vdd), plan.stages,
                                                      plan.side, os.path.join(folder, f"w{worker}"),
                                                      stop_ns=first_stop(row))
        jobs.append(job)
    return jobs


# figures

def proofs(kinds):
    """(corner ring, figure, found, expected) of S on each kind's own corner rings and of S and K by
    the first two kinds together; every found value must equal its expected one exactly."""
    rows = []
    for label, corners in kinds:
        for process in ("ss", "tt", "ff"):
            rows.append((process, f"S of {label}", locate_s(corners[process], corners), CORNER_FIGURES[process][0]))
    if len(kinds) >= 2:
        (_, first), (_, second) = kinds[:2]
        for process in PROCESSES:
            s, k = locate_sk((first[process], second[process]), (first, second))
            rows.append((process, "S of both kinds", s, CORNER_FIGURES[process][0]))
            rows.append((process, "K of both kinds", k, CORNER_FIGURES[process][1]))
    return rows


def row_figures(rows, extracted):
    """Per row its S on its own kind, or why it has none; and (S, K) of every pair of rows of two kinds
    at one temperature and supply."""
    figures = []
    for row in rows:
        if not row.netlist:
            figures.append((row, None, "no S: the row names no extracted netlist"))
            continue
        corners = extracted[(row.kind, row.temp, row.vdd)]
        s = locate_s(row.period, corners)
        figures.append((row, s, "outside the kit's corners" if abs(s) > 1 else ""))
    pairs = []
    located = [row for row in rows if row.netlist]
    for index, first in enumerate(located):
        for second in located[index + 1:]:
            if first.kind == second.kind or (first.temp, first.vdd) != (second.temp, second.vdd):
                continue
            kinds = (extracted[(first.kind, first.temp, first.vdd)], extracted[(second.kind, second.temp, second.vdd)])
            try:
                pairs.append((first, second, *locate_sk((first.period, second.period), kinds), ""))
            except LocateError as error:
                pairs.append((first, second, None, None, f"no S and K: {error}"))
    return figures, pairs


def render(rows, extracted, plain, proof_rows, figures, pairs, command, run_commit):
    lines = ["# Location of S", "",
             f"Written by `{command}` at commit {run_commit}.", "",
             "Each ring kind's extracted netlist is simulated at the five process corners at the row's temperature "
             "and supply, and beside it the same stages built from the kit's plain cell netlists, without the "
             "output buffer, the tie cell and any wiring. S is the speed parameter of "
             "the reference document (Example 6.1): -1 at ss, 0 at tt and 1 at ff, interpolated linearly on each "
             "side of tt. K is the skew: -1 at sf and 1 at fs. Two ring kinds of different NMOS and PMOS weight "
             "give S and K together.", ""]
    kinds = sorted({row.kind for row in rows if row.netlist}, key=lambda kind: [r.kind for r in rows].index(kind))
    for kind in kinds:
        row = next(r for r in rows if r.kind == kind)
        key = (kind, row.temp, row.vdd)
        lines += [f"## {row.ring}", "",
                  f"Extracted netlist `{os.path.relpath(row.netlist)}` at {row.temp:g} C and {row.vdd:g} V.", "",
                  "| corner | plain (ps) | extracted (ps) | extracted / plain | fs / sf |", "|---|---|---|---|---|"]
        for process in PROCESSES:
            p, e = plain[key][process], extracted[key][process]
            ratio = extracted[key]["fs"] / extracted[key]["sf"] if process == "tt" else None
            lines.append(f"| {process} | {1000 * p:.2f} | {1000 * e:.2f} | {e / p:.3f} | "
                         f"{'' if ratio is None else f'{ratio:.4f}'} |")
        lines.append("")
    lines += ["## S and K at the corner rings", "",
              "Each corner ring's own extracted period is located again; the figures must equal the corner's "
              "values exactly.", "", "| corner ring | figure | found | expected | result |", "|---|---|---|---|---|"]
    for process, figure, found, expected in proof_rows:
        lines.append(f"| {process} | {figure} | {found!r} | {expected!r} | {'pass' if found == expected else 'FAIL'} |")
    lines += ["", "## Rows of the periods file", "", "| line | ring | period (ns) | S | note |", "|---|---|---|---|---|"]
    for row, s, note in figures:
        lines.append(f"| {row.line} | {row.ring} | {row.period:g} | {'' if s is None else f'{s:+.4f}'} | {note} |")
    if pairs:
        lines += ["", "| lines | S | K | note |", "|---|---|---|---|"]
        for first, second, s, k, note in pairs:
            figures_text = "| | " if s is None else f"| {s:+.4f} | {k:+.4f} "
            lines.append(f"| {first.line} and {second.line} {figures_text}| {note} |")
    else:
        lines += ["", "K needs rows of a second ring kind with different NMOS and PMOS weight."]
    return "\n".join(lines) + "\n"


def command(args):
    rows = read_periods(args.periods)
    workers = measure.Workers(args.jobs or os.cpu_count() or 1)
    extracted, plain, jobs, seen = {}, {}, [], set()
    for row in rows:
        key = (row.kind, row.temp, row.vdd)
        if not row.netlist or key in seen:
            continue
        seen.add(key)
        label = f"{row.cell.split('__')[-1]}_{row.stages}_{len(seen)}"
        jobs += extracted_jobs(row, os.path.join(BUILD, label, "extracted"), extracted)
        if args.report:
            jobs += plain_jobs(row, os.path.join(BUILD, label, "plain"), plain)
    workers.run(jobs)

    kinds, ordered = [], set()
    for row in rows:
        key = (row.kind, row.temp, row.vdd)
        if row.netlist and key not in ordered:
            ordered.add(key)
            check_order(extracted[key], f"{row.ring} ({os.path.basename(row.netlist)})")
            kinds.append((row.ring, extracted[key]))
    proof_rows = proofs(kinds)
    figures, pairs = row_figures(rows, extracted)

    for label, corners in kinds:
        print(f"{label}: " + ", ".join(f"{p} {1000 * corners[p]:.2f} ps" for p in PROCESSES))
    for row, s, note in figures:
        print(f"line {row.line} {row.ring} {row.period:g} ns: " + (note if s is None else f"S {s:+.4f}"
                                                                   + (f" ({note})" if note else "")))
    for first, second, s, k, note in pairs:
        print(f"lines {first.line} and {second.line}: " + (note if s is None else f"S {s:+.4f}, K {k:+.4f}"))
    if not pairs:
        print("K needs rows of a second ring kind with different NMOS and PMOS weight")
    failed = [item for item in proof_rows if item[2] != item[3]]
    for process, figure, found, expected in failed:
        print(f"corner ring {process}: {figure} {found!r}, expected exactly {expected!r}")
    if args.report:
        text = render(rows, extracted, plain, proof_rows, figures, pairs, args.line, report.commit())
        os.makedirs(os.path.dirname(args.report) or ".", exist_ok=True)
        with open(args.report, "w") as handle:
            handle.write(text)
    print(f"locate: {len(proof_rows)} corner-ring figures, {len(failed)} not exact, "
          f"{'PASS' if not failed else 'FAIL'}")
    return 1 if failed else 0
