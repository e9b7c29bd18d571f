import argparse
import json
import os
import sys

import numpy

from .. import kit, report
from ..char import measure
from ..char import plan as plan_module
from . import derates, lvf, lvf_proofs, lvf_verdict

class LvfReportError(Exception):
    pass


def short(name):
    return name.split("__")[-1]


def cell_figures(corner, name):
    """Median and largest sigma/mean of delay and slew over the groups, edges and sigma points of one cell,
    with the effort of its LVF runs."""
    folder = plan_module.char_folder(corner, name)
    try:
        rows, header = lvf.read_sigmas(os.path.join(folder, lvf.SIGMAS))
        effort = lvf.read_effort(folder)
    except (lvf.LvfError, derates.StatsError) as error:
        raise LvfReportError(f"{name} at {corner.name}: {error}") from None
    if (header["samples"], header["seed"]) != (effort["samples"], effort["seed"]):
        raise LvfReportError(f"{name} at {corner.name}: sigma.csv holds {header['samples']} samples of seed "
                             f"{header['seed']}, lvf.json {effort['samples']} of seed {effort['seed']}")
    if not effort["runs"]:
        raise LvfReportError(f"{name} at {corner.name}: lvf.json records no run with its CPU time")
    delays = [(row["delay_sigma_ns"] / row["delay_mean_ns"], row) for row in rows if row["delay_mean_ns"] > 0]
    slews = [row["transition_sigma_ns"] / row["transition_mean_ns"] for row in rows]
    if not delays:
        raise LvfReportError(f"{name} at {corner.name}: no sigma point with a positive mean delay")
    largest, where = max(delays, key=lambda pair: pair[0])
    groups = {(row["output"], row["related"], row["when"], row["out_edge"]) for row in rows}
    return {"cell": name, "groups": len(groups), "points": len(rows), "positive": len(delays),
            "samples": header["samples"], "seed": header["seed"],
            "delay_median": float(numpy.median([ratio for ratio, _ in delays])), "delay_largest": largest,
            "largest_at": (where["related"], where["output"], where["when"], where["out_edge"], where["slew_ns"],
                           where["load_pf"], where["delay_mean_ns"]),
            "slew_median": float(numpy.median(slews)), "slew_largest": max(slews),
            "cpu_s": sum(run["ngspice_cpu_s"] for run in effort["runs"]),
            "wall_s": sum(run["wall_s"] for run in effort["runs"]),
            "measured": sum(run["measured"] for run in effort["runs"]), "commit": effort["commit"],
            "command": effort["command"]}


def where(place):
    related, output, when, out_edge, slew, load, mean = place
    return f"{related}->{output} when {when or '1'} {out_edge}, {slew:g} ns, {load:g} pF, mean {1000 * mean:.3g} ps"


def proof_records(corner, name):
    try:
        found = {kind: lvf_proofs.read_record(corner, name, kind) for kind in ("points", "bench_point")}
    except lvf_proofs.ProofError as error:
        raise LvfReportError(str(error)) from None
    try:
        found["chain"] = lvf_proofs.read_record(corner, name, "chain")
    except lvf_proofs.ProofError as error:
        if "has not been run" not in str(error):
            raise LvfReportError(str(error)) from None
    return found


def corner_verdict(corner, kept):
    """{cell: verdict} of the cells of a corner's library, which must be the cells judged, and whose
    without_sigma.txt must list exactly those that the verdict leaves out."""
    if not kept:
        return {}, None
    try:
        saved = lvf_verdict.read_verdict(corner)
        found = saved["cells"]
        listed = lvf.read_without_sigma(plan_module.lib_folder(corner))
    except (lvf_verdict.VerdictError, lvf.LvfError) as error:
        raise LvfReportError(str(error)) from None
    if set(found) != set(kept):
        raise LvfReportError(f"the verdict at {corner.name} judged {', '.join(sorted(map(short, found)))}, the library "
                             f"holds {', '.join(sorted(map(short, kept)))}")
    left = {cell for cell, entry in found.items() if not entry["sigma_tables"]}
    if left != listed:
        names = [", ".join(sorted(map(short, group))) or "no cell" for group in (listed, left)]
        raise LvfReportError(f"{lvf.WITHOUT_SIGMA} at {corner.name} lists {names[0]}, the verdict leaves out "
                             f"{names[1]}")
    return found, saved


def percent(value):
    return f"{100 * value:+.1f}%"


def verdict(row):
    return lvf_proofs.result(row)


def render(corners, cells, command, run_commit):
    lines = ["# LVF sigma tables", "",
             f"Written by `python -m uvoc.stats.lvf_report` at commit {run_commit} from the stored runs of "
             f"`{command}`. Each figure below comes from the project's own ngspice runs and OpenSTA 3.1.", ""]
    figures, records, decks, verdicts, judged = {}, {}, {}, {}, {}
    commits = set()
    for corner in corners:
        kept = lvf_proofs.shipped(corner, cells)
        verdicts[corner.name], judged[corner.name] = corner_verdict(corner, kept & set(cells))
        for name in cells:
            figures[(corner.name, name)] = cell_figures(corner, name)
            figures[(corner.name, name)]["shipped"] = name in kept
            commits.add(figures[(corner.name, name)]["commit"])
            if name in kept:
                records[(corner.name, name)] = proof_records(corner, name)
                commits.update(record["commit"] for record in records[(corner.name, name)].values())
        try:
            decks[corner.name] = lvf_proofs.read_second_deck(corner)
        except lvf_proofs.ProofError as error:
            raise LvfReportError(str(error)) from None
        commits.add(decks[corner.name].get("commit", "not recorded"))

    misses = sum(record["misses"] for found in records.values() for record in found.values()) + \
        sum(deck["misses"] for deck in decks.values())
    lines += [f"The LVF runs and proofs were last run at commit{'s' if len(commits) > 1 else ''} "
              f"{', '.join(sorted(commits))}, where a sample stored under the key of the same deck is taken from the "
              f"store and not measured again. Bounded figures missed: {misses}. A cell whose tables miss a proof "
              f"at a corner is written there without sigma tables, and stands in `signoff/pending` by name.", "",
              "## Sigma over mean", "",
              "Per cell and corner, over every timing group, edge and sigma point: the delay sigma over the mean "
              "delay where the mean delay is positive, and the slew sigma over the mean slew. The CPU time is the "
              "ngspice CPU of the `uvoc mc --lvf` runs that measured the samples. A cell that the documents' bench "
              "leaves out of a corner's library ships no tables there and has no proofs below.", "",
              "| corner | cell | in the library | sigma tables | groups and edges | samples (seed) "
              "| delay sigma/mean, median | largest | largest at | slew sigma/mean, median | largest | ngspice CPU (s) | wall time (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for name in cells:
            f = figures[(corner.name, name)]
            tables = "-" if not f["shipped"] else \
                "written" if verdicts[corner.name][name]["sigma_tables"] else "left out"
            lines.append(f"| {corner.name} | {short(name)} | {'yes' if f['shipped'] else 'left out'} | {tables} "
                         f"| {f['groups']} | {f['samples']} ({f['seed']}) "
                         f"| {f['delay_median']:.4f} | {f['delay_largest']:.4g} | {where(f['largest_at'])} "
                         f"| {f['slew_median']:.4f} "
                         f"| {f['slew_largest']:.4f} | {f['cpu_s']:.1f} | {f['wall_s']:.1f} |")
    total = sum(f["cpu_s"] for f in figures.values())
    lines += ["", f"The samples took {total:.1f} s of ngspice CPU in all. Where the mean delay nears zero (a slow "
              "input into a light load), sigma over mean grows without bound, so the largest is given with its "
              "point and mean delay.", ""]

    left = [(corner, name, miss) for corner in corners for name, entry in sorted(verdicts[corner.name].items())
            for miss in entry["misses"]]
    lines += ["## Cells without sigma tables", ""]
    if left:
        lines += ["A cell holds the tables of all its groups or of none, so a cell whose tables miss any proof at a "
                  "corner is written at that corner without them (`without_sigma.txt` beside the split files, which "
                  "`uvoc write` and `uvoc check` read).", "",
                  "| corner | cell | proof | figure | run |", "|---|---|---|---|---|"]
        lines += [f"| {corner.name} | {short(name)} | {lvf_verdict.NAMES.get(miss['proof'], miss['proof'])} "
                  f"| {miss['figure']} "
                  f"| `{miss['command']}` at {miss['commit']} |" for corner, name, miss in left]
    else:
        lines.append("None: every cell of the libraries passes every proof of its tables.")
    lines.append("")

    chains = [(corner, name, records[(corner.name, name)]["chain"]) for corner in corners for name in cells
              if "chain" in records.get((corner.name, name), {})]
    lines += ["## Chain in POCV mode", ""]
    if chains:
        lines += ["OpenSTA's late and early arrival of the 11-stage chain against the fresh Monte Carlo run of that "
                  "chain, per launch edge. Bound: 0.02 of the derate and 30% of its excess. The chain is timed on the "
                  "library as written with every cell's tables, before the tables of a cell whose proofs miss are "
                  "removed.", ""]
        for corner, name, chain in chains:
            if not verdicts[corner.name][name]["sigma_tables"]:
                lines += [f"At {corner.name}, {short(name)} is written without sigma tables, so its chain proof was "
                          f"run on tables that the shipped library does not carry.", ""]
        lines += ["| corner | chain | fresh run | launch | arrival | derate, OpenSTA | derate, Monte Carlo "
                  "| difference | excess error | result |", "|---|---|---|---|---|---|---|---|---|---|"]
        for corner, name, chain in chains:
            related, output, when = chain["condition"]
            for row in chain["rows"]:
                lines.append(f"| {corner.name} | {short(name)} {related}->{output} when {when or '1'} "
                             f"| seed {chain['seed']}, {chain['samples']} samples | {row['launch']} | {row['kind']} "
                             f"| {row['sta_derate']:.4f} | {row['mc_derate']:.4f} | {row['difference']:+.4f} "
                             f"| {percent(row['excess_error'])} | {'pass' if row['passed'] else 'miss'} |")
    else:
        lines.append("No chain proof was run at these corners.")

    lines += ["", "## Between the indices", "",
              "OpenSTA's sigma on one stage at a grid point halfway through the first and through the last "
              "interval of both sigma axes, against a fresh 100-sample run there. The delay sigma is bounded by "
              f"30%. The slew sigma is given beside it and is not bounded, and a slew sigma over 30% stands in "
              f"`signoff/pending` as the listed miss `{lvf_verdict.TRANSITION_ROW}`.", "",
              "| corner | cell | group | place | slew (ns) | load (pF) | output | table | OpenSTA (ps) | fresh (ps) "
              "| error | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for name in cells:
            if (corner.name, name) not in records:
                continue
            for row in records[(corner.name, name)]["points"]["rows"]:
                lines.append(f"| {corner.name} | {short(name)} | {row['related']}->{row['output']} when "
                             f"{row['when'] or '1'} | {row['place']} | {row['slew_ns']:g} | {row['load_pf']:g} "
                             f"| {row['out_edge']} | {row['part']} | {1000 * row['sta_sigma_ns']:.3f} "
                             f"| {1000 * row['fresh_sigma_ns']:.3f} | {percent(row['error'])} | {verdict(row)} |")

    lines += ["", "## Bench point", "",
              "The delay sigma of the tables at the documents' bench point of each arc and edge against "
              "`pocv.csv` of a `uvoc mc` run. Bound: 30%.", "",
              "| corner | arc and edge | run | slew (ns) | load (pF) | LVF (ps) | pocv.csv (ps) | error | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for name in cells:
            if (corner.name, name) not in records:
                continue
            bench = records[(corner.name, name)]["bench_point"]
            for row in bench["rows"]:
                lines.append(f"| {corner.name} | {lvf_proofs.proof_label(row)} | seed {bench['seed']} "
                             f"| {row['slew_ns']:.4g} | {row['load_pf']:.4g} | {1000 * row['lvf_sigma_ns']:.3f} "
                             f"| {1000 * row['pocv_sigma_ns']:.3f} | {percent(row['error'])} | "
                             f"{'pass' if row['passed'] else 'miss'} |")

    lines += ["", "## Separately written deck", "",
              "The group and sigma point whose two edges' delay sigmas differ most, over the cells that carry sigma "
              "tables in the corner's library as written before any are removed, against 100 samples of a deck written apart from uvoc's deck code "
              "(`tests/cases/lvf/sigma_deck.sp`). The edges must differ by 1.6 times or more. Bound: 30%.", "",
              "| corner | group | slew (ns) | load (pF) | edges apart | output | deck (ps) | LVF (ps) | error "
              "| result |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        deck = decks[corner.name]
        for row in deck["rows"]:
            lines.append(f"| {corner.name} | {short(deck['cell'])} {deck['related']}->{deck['output']} when "
                         f"{deck['when'] or '1'} | {deck['slew_ns']:g} | {deck['load_pf']:g} | {deck['ratio']:.3f} "
                         f"| {row['out_edge']} | {1000 * row['deck_sigma_ns']:.3f} | {1000 * row['lvf_sigma_ns']:.3f} "
                         f"| {percent(row['error'])} | {'pass' if row['passed'] else 'miss'} |")

    lines += ["", "## Runs", "", "| figures | command | commit |", "|---|---|---|"]
    for corner in corners:
        for name in cells:
            f = figures[(corner.name, name)]
            lines.append(f"| {corner.name} {short(name)} samples | `{f['command']}` | {f['commit']} |")
            for kind, record in sorted(records.get((corner.name, name), {}).items()):
                lines.append(f"| {corner.name} {short(name)} {kind.replace('_', ' ')} | `{record['command']}` "
                             f"| {record['commit']} |")
        deck = decks[corner.name]
        lines.append(f"| {corner.name} separate deck | `{deck.get('command', 'not recorded')}` "
                     f"| {deck.get('commit', 'not recorded')} |")
        if judged[corner.name]:
            lines.append(f"| {corner.name} sigma tables written or left out | `{judged[corner.name]['command']}` "
                         f"| {judged[corner.name]['commit']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.stats.lvf_report")
    parser.add_argument("--corners", required=True, metavar="C,...")
    parser.add_argument("--cells", action="append", metavar="FILE", required=True)
    parser.add_argument("--command", required=True, help="the command whose runs the report holds")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        corners = [kit.parse_corner(name.strip()) for name in args.corners.split(",") if name.strip()]
        cells = plan_module.read_cell_list(args.cells)
        text = render(corners, cells, args.command, report.commit())
    except (LvfReportError, kit.KitError, measure.MeasureError) as error:
        print(f"lvf report: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"lvf report: {len(cells)} cells at {len(corners)} corners, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
