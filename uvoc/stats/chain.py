import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass

from .. import kit
from ..char import twin, waveform
from ..liberty import read
from ..logic import cell as cell_module
from ..ring import sta as ring_sta
from ..ring.build import RingError
from ..sta import runner
from . import derates, lvf_proofs, proofs

BUILD = os.path.join("build", "chain_sta")
EDGES = ("rise", "fall")
KINDS = ("late", "early")
TOP = "chain"
INPUT = "s_in"
QUANTILE = derates.SIGMAS


class ChainError(Exception):
    pass


@dataclass
class Arrival:
    """Arrival from the input of stage 1 to the output of the last stage, in ns."""
    mean: float
    late: float
    early: float

    @property
    def sigma(self):
        return (self.late - self.early) / (2 * QUANTILE)

    def derate(self, kind):
        return getattr(self, kind) / self.mean


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage_names(depth):
    return [f"x{k}" for k in range(depth + 2)]


def write_netlist(path, cell, depth, related, output, side):
    """The chain of uvoc mc: a driver stage x0 from the input port, the stages x1 to xD, and x(D+1) as the
    last load with its output open. Stage k drives ch_k, and ch_D is the output port."""
    lines = [f"module {TOP} ({INPUT}, ch_{depth});", f"  input {INPUT};", f"  output ch_{depth};",
             "  wire " + ", ".join(f"ch_{k}" for k in range(depth)) + ";"]
    held = [f".{pin}(1'b{value})" for pin, value in side.items()]
    for k, name in enumerate(stage_names(depth)):
        pins = [f".{related}({INPUT if k == 0 else f'ch_{k - 1}'})"] + held
        if k <= depth:
            pins.append(f".{output}(ch_{k})")
        lines.append(f"  {cell} {name} ({', '.join(pins)});")
    lines.append("endmodule")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


_POINT = re.compile(r"^point (rise|fall) (max|min) (\S+) (rise|fall) (\S+) (\S+)$")
_WHEN = re.compile(r"^when_(\S+) (\S+)$")


def read_report(text, depth, output, kinds):
    """{"when": {stage: when}, "arrival": {(launch, kind): [ns at ch_0 .. ch_D]},
    "slew": {(launch, kind): [ns ...]}} from chain.tcl's lines; every line must be understood."""
    stages = stage_names(depth)
    outputs = {f"x{k}/{output}": k for k in range(depth + 1)}
    whens, arrivals, slews = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        when, point = _WHEN.match(line), _POINT.match(line)
        if when and when.group(1) in stages:
            if when.group(1) in whens:
                raise ChainError(f"{when.group(1)}: OpenSTA leaves more than one timing group enabled")
            whens[when.group(1)] = when.group(2)
            continue
        if not point:
            raise ChainError(f"OpenSTA report line {number} is garbled: '{line}'")
        launch, kind, pin, edge, arrival, slew = point.groups()
        if kind not in kinds:
            raise ChainError(f"OpenSTA report line {number}: a {kind} path in a run that asks for {' and '.join(kinds)}")
        if pin not in outputs:
            continue
        k = outputs[pin]
        if edge != (launch if k % 2 == 0 else other(launch)):
            raise ChainError(f"OpenSTA times the {launch} launch to a {edge} edge at {pin}, through {k + 1} "
                             "inverting stages")
        try:
            values = float(arrival) * 1e9, float(slew) * 1e9
        except ValueError:
            raise ChainError(f"OpenSTA report line {number}: '{arrival}' or '{slew}' is not a number") from None
        if not all(math.isfinite(v) for v in values) or values[0] <= 0 or values[1] <= 0:
            raise ChainError(f"OpenSTA report line {number}: arrival and slew must be positive times")
        found = arrivals.setdefault((launch, kind), {})
        if k in found:
            raise ChainError(f"OpenSTA report gives {pin} twice for the {launch} launch ({kind})")
        found[k] = values[0]
        slews.setdefault((launch, kind), {})[k] = values[1]
    missing = [name for name in stages if name not in whens]
    if missing:
        raise ChainError(f"OpenSTA report has no timing group of {', '.join(missing)}")
    for launch in EDGES:
        for kind in kinds:
            found = arrivals.get((launch, kind), {})
            if sorted(found) != list(range(depth + 1)):
                raise ChainError(f"OpenSTA report has no {kind} path of the {launch} launch through every stage")
    return {"when": whens,
            "arrival": {key: [values[k] for k in range(depth + 1)] for key, values in arrivals.items()},
            "slew": {key: [values[k] for k in range(depth + 1)] for key, values in slews.items()}}


def chain_arrival(plain, late, early, quantile=QUANTILE):
    """The arrival from ch_0 to ch_D of OpenSTA's arrivals at both ends (plain run, and the max and min
    paths of the POCV run). OpenSTA adds the stage sigmas as a root sum of squares, so the chain's
    variance is the variance at its end less that at ch_0, where the driver stage's own sigma sits."""
    for where, values in (("the input of stage 1", 0), ("the last output", 1)):
        if not late[values] >= plain[values] >= early[values]:
            raise ChainError(f"OpenSTA at {where}: late {late[values]:.6g}, mean {plain[values]:.6g} and early "
                             f"{early[values]:.6g} ns are out of order")
    mean = plain[1] - plain[0]
    if not mean > 0:
        raise ChainError(f"OpenSTA's chain arrival {mean:.6g} ns is not positive")
    variances = []
    for bound in (late, early):
        variance = ((bound[1] - plain[1]) / quantile) ** 2 - ((bound[0] - plain[0]) / quantile) ** 2
        if variance < 0:
            raise ChainError(f"OpenSTA's sigma at the last output is below that at the input of stage 1")
        variances.append(variance)
    return Arrival(mean, mean + quantile * math.sqrt(variances[0]), mean - quantile * math.sqrt(variances[1]))


def sampled_arrival(mean, sigma, quantile=QUANTILE):
    if not mean > 0 or not sigma >= 0 or not math.isfinite(mean + sigma):
        raise ChainError(f"Monte Carlo mean {mean!r} must be positive and sigma {sigma!r} not negative")
    return Arrival(mean, mean + quantile * sigma, mean - quantile * sigma)


def run_sta(settings, folder, label):
    try:
        return runner.run("chain.tcl", settings, folder, f"sta_{label}")
    except runner.StaError as error:
        raise ChainError(str(error)) from None


def predict(cell, related, output, when, depth, corner, lib_pattern=None, folder=None, run=run_sta):
    """OpenSTA's arrivals of the chain of uvoc mc per launch edge: {launch: Arrival}, with the plain run's
    report."""
    name = kit.full_name(cell)
    pattern = lib_pattern or os.path.join("build", "lib", corner.name, "*.lib")
    folder = folder or os.path.join(BUILD, corner.name, f"{name.split('__')[-1]}_{depth}")
    try:
        liberty = read.Library.read(read.library_of(read.files(pattern), name))
        liberty.check_corner(corner)
        view = cell_module.load(name, corner=corner.name)
        arc = view.arc(output, related)
    except (read.LibertyError, kit.KitError, KeyError) as error:
        raise ChainError(f"{name}: {error}") from None
    conditions = [c for c in arc.conditions if c.when() == when]
    if len(conditions) != 1:
        raise ChainError(f"{name} {related} -> {output} has no condition '{when}'")
    side = dict(conditions[0].side)
    try:
        expected = ring_sta.expected_when(view, related, output, side)
    except RingError as error:
        raise ChainError(str(error)) from None

    # the 10 ps ramp of the driver stage, as a slew between the library's thresholds
    header = kit.kit_header(kit.header_liberty(corner))
    slews = {}
    for edge in EDGES:
        thresholds = waveform.Thresholds.from_header(header, edge)
        slews[edge] = (thresholds.upper - thresholds.lower) * twin.RAMP_NS / thresholds.derate

    os.makedirs(folder, exist_ok=True)
    verilog = os.path.join(folder, "chain.v")
    write_netlist(verilog, name, depth, related, output, side)
    settings = {"UVOC_STA_LIBERTY": os.path.abspath(liberty.path), "UVOC_STA_VERILOG": os.path.abspath(verilog),
                "UVOC_STA_TOP": TOP, "UVOC_STA_INPUT": INPUT, "UVOC_STA_OUTPUT": f"ch_{depth}",
                "UVOC_STA_SLEW_RISE": f"{slews['rise']:.9g}", "UVOC_STA_SLEW_FALL": f"{slews['fall']:.9g}",
                "UVOC_STA_STAGES": " ".join(stage_names(depth)), "UVOC_STA_PIN_RELATED": related,
                "UVOC_STA_PIN_OUTPUT": output}

    # the POCV run is a process of its own: the mean comes from the plain run
    plain = read_report(run(dict(settings, UVOC_STA_POCV_QUANTILE=""), folder, "plain"), depth, output, ("max",))
    pocv = read_report(run(dict(settings, UVOC_STA_POCV_QUANTILE=f"{QUANTILE:g}"), folder, "pocv"), depth, output,
                       ("max", "min"))
    for report in (plain, pocv):
        for stage, enabled in report["when"].items():
            if not ring_sta.same_when(enabled, expected):
                raise ChainError(f"{stage}: OpenSTA times the group when {enabled}, the chain holds when {expected}")
    found = {}
    for launch in EDGES:
        means = plain["arrival"][(launch, "max")]
        ends = (0, depth)
        found[launch] = chain_arrival([means[k] for k in ends], [pocv["arrival"][(launch, "max")][k] for k in ends],
                                      [pocv["arrival"][(launch, "min")][k] for k in ends])
    return found, plain, pocv


def sampled(rows, depth):
    """{cell: (related, output, when, {launch: Arrival}, {launch: sigma of the stages taken apart})} of a fresh
    run's chain.csv at one depth."""
    cells = {}
    for row in rows:
        entry = cells.setdefault(row["cell"], {"condition": (row["related"], row["output"], row["when"]),
                                               "rows": {}})
        if entry["condition"] != (row["related"], row["output"], row["when"]):
            raise ChainError(f"{row['cell']}: chain.csv names two chained conditions")
        entry["rows"][(row["launch"], row["depth"])] = row
    result = {}
    for cell, entry in cells.items():
        arrivals, apart = {}, {}
        for launch in EDGES:
            wanted = [(launch, d) for d in range(1, depth + 1)]
            missing = [d for key, d in zip(wanted, range(1, depth + 1)) if key not in entry["rows"]]
            if missing:
                raise ChainError(f"{cell}: chain.csv has no {launch} launch at depth {missing[0]}")
            row = entry["rows"][(launch, depth)]
            arrivals[launch] = sampled_arrival(row["mean_ns"], row["sigma_ns"])
            apart[launch] = math.sqrt(math.fsum(entry["rows"][key]["stage_sigma_ns"] ** 2 for key in wanted))
        result[cell] = entry["condition"] + (arrivals, apart)
    return result


def compare(predicted, measured):
    """[(launch, kind, predicted derate, measured derate, difference, excess error, passed)] per launch edge."""
    rows = []
    for launch in EDGES:
        for kind in KINDS:
            one, two = predicted[launch].derate(kind), measured[launch].derate(kind)
            try:
                rows.append((launch, kind, one, two) + proofs.derate_agreement(one, two))
            except proofs.ProofError as error:
                raise ChainError(f"{launch} launch, {kind}: {error}") from None
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.stats.chain",
                                     description="OpenSTA in POCV mode on the LVF tables against a fresh Monte Carlo "
                                                 "run of the same chain")
    parser.add_argument("--fresh", required=True, help="run folder of uvoc mc --no-arcs with the depth")
    parser.add_argument("--depth", type=int, default=11)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--lib", help="Liberty glob (default build/lib/CORNER/*.lib)")
    args = parser.parse_args(argv)
    started = time.time()
    misses = 0
    try:
        corner = kit.parse_corner(args.corner)
        path = os.path.join(args.fresh, "chain.csv")
        header = derates.read_header(path)
        if header["corner"] != corner.name:
            raise ChainError(f"{path} is a run at {header['corner']}, not {corner.name}")
        if args.depth < 1:
            raise ChainError(f"--depth {args.depth} is not positive")
        for cell, (related, output, when, measured, apart) in sorted(sampled(derates.read_chain(path),
                                                                             args.depth).items()):
            predicted, _, _ = predict(cell, related, output, when, args.depth, corner, args.lib)
            short = cell.split("__")[-1]
            print(f"{short} {related}->{output} when {when or '1'}, {args.depth} stages, against {args.fresh} "
                  f"({header['samples']} samples, seed {header['seed']})")
            print("| launch | mean, OpenSTA (ps) | mean, Monte Carlo (ps) | sigma, OpenSTA (ps) | sigma, Monte Carlo "
                  "(ps) | Monte Carlo stages apart (ps) |")
            print("|---|---|---|---|---|---|")
            for launch in EDGES:
                print(f"| {launch} | {1000 * predicted[launch].mean:.2f} | {1000 * measured[launch].mean:.2f} "
                      f"| {1000 * predicted[launch].sigma:.3f} | {1000 * measured[launch].sigma:.3f} "
                      f"| {1000 * apart[launch]:.3f} |")
            print("| launch | arrival | OpenSTA (ps) | Monte Carlo (ps) | derate, OpenSTA | derate, Monte Carlo "
                  "| difference | excess error | result |")
            print("|---|---|---|---|---|---|---|---|---|")
            rows = []
            for launch, kind, one, two, difference, share, passed in compare(predicted, measured):
                misses += not passed
                print(f"| {launch} | {kind} | {1000 * getattr(predicted[launch], kind):.2f} "
                      f"| {1000 * getattr(measured[launch], kind):.2f} | {one:.4f} | {two:.4f} | {difference:+.4f} "
                      f"| {100 * share:+.1f}% | {'pass' if passed else 'miss'} |")
                rows.append({"launch": launch, "kind": kind, "sta_mean_ns": predicted[launch].mean,
                             "mc_mean_ns": measured[launch].mean, "sta_sigma_ns": predicted[launch].sigma,
                             "mc_sigma_ns": measured[launch].sigma, "sta_derate": one, "mc_derate": two,
                             "difference": difference, "excess_error": share, "passed": passed})
            lvf_proofs.record(corner, cell, "chain", {
                "proof": "chain", "command": "python -m uvoc.stats.chain " + " ".join(argv if argv is not None
                                                                                      else sys.argv[1:]),
                "run": args.fresh, "samples": header["samples"], "seed": header["seed"], "depth": args.depth,
                "condition": [related, output, when], "rows": rows, "misses": sum(not row["passed"] for row in rows)})
    except (ChainError, derates.StatsError, kit.KitError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 2
    print(f"chain: {misses} miss{'es' if misses != 1 else ''}, {time.time() - started:.1f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
