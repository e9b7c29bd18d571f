import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import decks, kit, report
from ..logic import cell as cell_module
from ..stats import derates, mc, proofs
from . import build, sta

BUILD = "build"
SEED_OFFSET = 1000
STREAM = (1,)
STOP_MARGIN = 0.05


def ring_seeds(seed, samples):
    """Deck seeds of the fresh ring run: --seed + 1000 in a stream of its own, so that they share none
    with uvoc mc's, whose fresh chain run also takes --seed + 1000."""
    return [mc.deck_seed(seed + SEED_OFFSET, index, STREAM) for index in range(samples)]


def check_seeds(seeds, folder):
    """Stop when a deck seed of the ring run is also one of a uvoc mc run under folder."""
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, name, "seeds.json")
        if not os.path.isfile(path):
            continue
        try:
            with open(path) as handle:
                used = set(json.load(handle)["deck_seeds"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise build.RingError(f"{path}: cannot read the deck seeds ({error!r})") from None
        shared = sorted(used & set(seeds))
        if shared:
            raise build.RingError(f"deck seeds {shared[:3]} of the ring run are also deck seeds of {path}")


def ring_samples(view, corner, stages, side, seeds, folder, jobs, stop_ns=None):
    """(periods in ns, ngspice usage) of a fresh Monte Carlo run of the ring, one process a sample."""
    usage = {}

    def one(item):
        index, seed = item
        spent = {}
        period, _ = build.simulate_ring(view, corner, stages, side, os.path.join(folder, f"s{index:03d}"), seed=seed,
                                        stop_ns=stop_ns, usage=spent)
        return period, spent

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        found = list(pool.map(one, enumerate(seeds)))
    for _, spent in found:
        for part, seconds in spent.items():
            usage[part] = usage.get(part, 0.0) + seconds
    return [period for period, _ in found], usage


def compare(periods, ring_derate, cell, stages):
    """Rows (kind, predicted, measured, difference, excess error, passed) of the ring derate at depth N
    against the early and late derate of the measured periods."""
    measured = derates.derate(periods)
    tables = derates.read_ring(ring_derate)
    if cell not in tables:
        raise build.RingError(f"{ring_derate} has no ring derate of {cell}")
    rows = []
    for kind, value in (("early", measured.early), ("late", measured.late)):
        if stages not in tables[cell][kind]:
            raise build.RingError(f"{ring_derate} has no {kind} ring derate of {cell} at depth {stages}")
        predicted = tables[cell][kind][stages]
        rows.append((kind, predicted, value) + proofs.derate_agreement(predicted, value))
    return measured, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.ring.derate",
                                     description="ring derate of uvoc mc against a fresh Monte Carlo run of the ring")
    parser.add_argument("cell")
    parser.add_argument("--stages", type=int, required=True)
    parser.add_argument("--side", default="")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--mc", required=True, help="the uvoc mc run folder whose ring_derate.txt is checked")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        corner = kit.parse_corner(args.corner)
        view = cell_module.load(kit.full_name(args.cell), None, corner=corner.name)
        plan = build.ring_plan(view, args.stages, build.parse_side(args.side))
        path = os.path.join(args.mc, "ring_derate.txt")
        seed = derates.read_header(path)["seed"]
        seeds = ring_seeds(seed, args.samples)
        check_seeds(seeds, os.path.dirname(os.path.normpath(args.mc)))
        prediction = sta.predict_period(view.name, args.stages, plan.related, plan.output, plan.side, corner,
                                        folder=os.path.join(BUILD, "ring", corner.name, "derate_sta"))

        # the nominal ring sets the samples' stop time, a sample that misses a crossing doubles it
        folder = os.path.join(BUILD, "ring", corner.name, f"mc_{view.name.split('__')[-1]}_{args.stages}")
        nominal, crossings = build.simulate_ring(view, corner, args.stages, plan.side, os.path.join(folder, "nominal"),
                                                 stop_ns=build.first_stop(args.stages, prediction.period))
        periods, usage = ring_samples(view, corner, args.stages, plan.side, seeds, folder, args.jobs,
                                      stop_ns=crossings[-1] * (1 + STOP_MARGIN))
        measured, rows = compare(periods, path, view.name, args.stages)
    except (build.RingError, derates.StatsError, proofs.ProofError, kit.KitError, decks.SimulationError) as error:
        print(f"ring derate: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m uvoc.ring.derate"] + list(sys.argv[1:] if argv is None else argv))
    lines = ["# Ring derate against a fresh Monte Carlo run", "", f"Generated by `{command}`.", "",
             f"Fresh Monte Carlo run of the {args.stages}-stage {view.name} ring ({args.side or 'no side'}) at "
             f"{corner.name}: {args.samples} samples, deck seeds from seed {seed} + {SEED_OFFSET} in the ring's own "
             f"stream, at commit {report.commit()}. Period mean {1000 * measured.mean_ns:.2f} ps, sigma "
             f"{1000 * measured.sigma_ns:.3f} ps (nominal ring {1000 * nominal:.2f} ps). "
             f"The ring derate of `{path}` at depth {args.stages} scales every cell delay, so OpenSTA's derated "
             f"period is its period ({1000 * prediction.period:.2f} ps) times the derate.", "",
             "| derate | ring_derate.txt | fresh run | difference | excess error | derated period (ps) | result |",
             "|---|---|---|---|---|---|---|"]
    misses = 0
    for kind, predicted, value, difference, share, passed in rows:
        misses += not passed
        lines.append(f"| {kind} | {predicted:.4f} | {value:.4f} | {difference:+.4f} | {100 * share:+.1f}% "
                     f"| {1000 * predicted * prediction.period:.2f} | {'pass' if passed else 'miss'} |")
    lines += ["", f"ngspice CPU a sample: {mc.usage_text(usage, args.samples)}; wall {time.time() - started:.0f} s."]
    report.publish(lines, args.output)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
