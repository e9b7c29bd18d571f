import argparse
import json
import math
import os
import sys

from .. import kit, report
from ..char import measure
from ..char import plan as plan_module
from . import lvf, lvf_proofs

PENDING = os.path.join("signoff", "pending")
VERDICT = "verdict.json"
TRANSITION_ROW = "lvf:transition-sigma-between-indices"
BOUND = f"{100 * lvf_proofs.TOLERANCE:g}%"
CHAIN_BOUND = "0.02 and 30% of the excess"


class VerdictError(Exception):
    pass


def read_pending(path=PENDING):
    """{key: reason} of the pending list; a row without its reason or a key given twice stops."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise VerdictError(f"cannot read {path}: {error}") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise VerdictError(f"{path}:{number}: {fields[0]} has no reason")
        if fields[0] in rows:
            raise VerdictError(f"{path}:{number}: {fields[0]} is listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def pending_key(name, cell, corner):
    # signoff reads a row whose first field names one of its configurations as that configuration's
    return f"lvf:{name}:{cell}/{corner}"


def record(corner, cell, kind, required=True):
    try:
        return lvf_proofs.read_record(corner, cell, kind)
    except lvf_proofs.ProofError as error:
        if not required and "has not been run" in str(error):
            return None
        raise VerdictError(str(error)) from None


def checked_rows(found, label):
    """The rows of a proof's figures; each must carry its result, and the recorded count of misses must be
    the rows' own."""
    misses = 0
    for row in found["rows"]:
        if not isinstance(row, dict) or not isinstance(row.get("passed"), bool) \
                or not isinstance(row.get("bounded", True), bool):
            raise VerdictError(f"{label}: a row without its result")
        misses += row.get("bounded", True) and not row["passed"]
    if misses != found["misses"]:
        raise VerdictError(f"{label}: {found['misses']} misses recorded, its rows give {misses}")
    return found["rows"]


def ps(value):
    return f"{1000 * value:.3f} ps"


def femtofarads(load):
    return f"{1000 * load:.4g} fF"


def worst_side(row):
    """(error, OpenSTA sigma) of the late or the early sigma of a row between the indices, whichever is
    further off."""
    return max(((row["error"], row["sta_sigma_ns"]), (row["early_error"], row["sta_early_sigma_ns"])),
               key=lambda pair: abs(pair[0]))


def points_figure(row, found):
    error, sigma = worst_side(row)
    part = "delay" if row["part"] == "delay" else "slew"
    return (f"{part} sigma between the indices, {row['related']}->{row['output']} when {row['when'] or '1'} "
            f"{row['out_edge']} output, {row['place']} ({row['slew_ns']:g} ns, {femtofarads(row['load_pf'])}): "
            f"OpenSTA {ps(sigma)} against {ps(row['fresh_sigma_ns'])} fresh (seed {found['seed']}), "
            f"{100 * error:+.1f}%")


def bench_figure(row, found):
    return (f"delay sigma at the bench point, {lvf_proofs.proof_label(row)} ({row['slew_ns']:.4g} ns, "
            f"{femtofarads(row['load_pf'])}): tables {ps(row['lvf_sigma_ns'])} against {ps(row['pocv_sigma_ns'])} "
            f"in pocv.csv (seed {found['seed']}), {100 * row['error']:+.1f}%")


def deck_figure(row, found):
    return (f"delay sigma against the separately written deck, {found['related']}->{found['output']} when "
            f"{found['when'] or '1'} {row['out_edge']} output ({found['slew_ns']:g} ns, "
            f"{femtofarads(found['load_pf'])}): {ps(row['lvf_sigma_ns'])} written against "
            f"{ps(row['deck_sigma_ns'])}, {100 * row['error']:+.1f}%")


def chain_figure(row, found):
    related, output, when = found["condition"]
    return (f"{found['depth']}-stage chain {related}->{output} when {when or '1'}, {row['launch']} launch, "
            f"{row['kind']} derate {row['sta_derate']:.4f} against {row['mc_derate']:.4f} (seed {found['seed']}), "
            f"excess error {100 * row['excess_error']:+.1f}%")


NAMES = {"points": "between the indices", "bench_point": "bench point", "second_deck": "separate deck",
         "chain": "chain"}
PROOFS = {"points": (points_figure, BOUND), "bench_point": (bench_figure, BOUND),
          "second_deck": (deck_figure, BOUND), "chain": (chain_figure, CHAIN_BOUND)}


def misses_of(kind, found, label):
    figure, bound = PROOFS[kind]
    missed = []
    for row in checked_rows(found, label):
        if row.get("bounded", True) and not row["passed"]:
            try:
                text = figure(row, found)
            except (KeyError, TypeError, ValueError) as error:
                raise VerdictError(f"{label}: a missed row cannot be read ({error!r})") from None
            missed.append({"proof": kind, "figure": f"{text} (bound {bound})", "command": found.get("command", ""),
                           "commit": found.get("commit", "")})
    return missed


def judge(corner, cells):
    """{cell: {"sigma_tables", "proofs", "misses"}} at a corner from the proofs' figures under build/lvf: a
    cell keeps its sigma tables only where every proof of its tables passes."""
    try:
        deck = lvf_proofs.read_second_deck(corner)
    except lvf_proofs.ProofError as error:
        raise VerdictError(str(error)) from None
    if deck["cell"] not in cells:
        raise VerdictError(f"the separately written deck at {corner.name} took {deck['cell']}, which is not among "
                           f"the cells judged")
    verdict = {}
    for cell in cells:
        try:
            settings = lvf.read_settings(plan_module.char_folder(corner, cell))
        except lvf.LvfError as error:
            raise VerdictError(str(error)) from None
        if settings is None:
            raise VerdictError(f"{cell}: no LVF run at {corner.name}")
        found = {kind: record(corner, cell, kind) for kind in ("points", "bench_point")}
        chain = record(corner, cell, "chain", required=False)
        if chain is not None:
            found["chain"] = chain
        if deck["cell"] == cell:
            found["second_deck"] = deck
        misses, proofs = [], {}
        for kind, content in found.items():
            missed = misses_of(kind, content, f"{corner.name} {cell} {kind.replace('_', ' ')}")
            proofs[kind] = {"misses": len(missed), "command": content.get("command", ""),
                            "commit": content.get("commit", "")}
            misses += missed
        verdict[cell] = {"sigma_tables": not misses, "proofs": proofs, "misses": misses}
    return verdict


def pending_reason(corner, found, command, commit):
    figures = "; ".join(miss["figure"] for miss in found["misses"])
    return f"sigma tables left out of the {corner} library: {figures} ({command} at {commit})"


def pending_findings(corner, verdict, rows, name, command, commit):
    """A cell left out of LVF must stand on the pending list, and a listed cell that passes must leave it."""
    findings = []
    for cell, found in sorted(verdict.items()):
        key = pending_key(name, cell, corner)
        if not found["sigma_tables"] and key not in rows:
            findings.append(f"left out of LVF but not on the pending list: {key}   "
                            f"{pending_reason(corner, found, command, commit)}")
        elif found["sigma_tables"] and key in rows:
            findings.append(f"{key} passes every LVF proof at {corner} but stands in signoff/pending: remove the row")
    prefix, _, corner_part = pending_key(name, "", corner).partition("/")
    suffix = "/" + corner_part
    for key in sorted(rows):
        if key.startswith(prefix) and key.endswith(suffix) and key[len(prefix):-len(suffix)] not in verdict:
            findings.append(f"{key} stands in signoff/pending, but the cell was not proven at {corner}")
    return findings


def write_verdict(corner, verdict, command):
    """without_sigma.txt beside the corner's Liberty, which uvoc write and uvoc check read, and the
    figures in build/lvf/CORNER/verdict.json."""
    folder = plan_module.lib_folder(corner)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, lvf.WITHOUT_SIGMA)
    with open(path + ".tmp", "w") as handle:
        for cell, found in sorted(verdict.items()):
            if not found["sigma_tables"]:
                handle.write(f"{cell}  # {'; '.join(miss['figure'] for miss in found['misses'])}\n")
    os.replace(path + ".tmp", path)
    saved = os.path.join(lvf_proofs.BUILD, corner.name, VERDICT)
    os.makedirs(os.path.dirname(saved), exist_ok=True)
    with open(saved + ".tmp", "w") as handle:
        json.dump({"corner": corner.name, "command": command, "commit": report.commit(), "cells": verdict}, handle,
                  indent=1)
    os.replace(saved + ".tmp", saved)
    return path, saved


def read_verdict(corner):
    """The saved verdict of a corner: {cell: {"sigma_tables", "misses"}}, with its command and commit."""
    path = os.path.join(lvf_proofs.BUILD, corner.name, VERDICT)
    try:
        with open(path) as handle:
            found = json.load(handle)
        if found["corner"] != corner.name or not isinstance(found["cells"], dict) or not found["cells"]:
            raise ValueError("not the verdict of this corner")
        for cell, entry in found["cells"].items():
            if not isinstance(entry["sigma_tables"], bool) or entry["sigma_tables"] == bool(entry["misses"]):
                raise ValueError(f"{cell}: its tables and its misses disagree")
            for miss in entry["misses"]:
                str(miss["proof"]), str(miss["figure"])
        str(found["command"]), str(found["commit"])
    except FileNotFoundError:
        raise VerdictError(f"{path}: the cells have not been judged") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerdictError(f"{path}: cannot read the verdict ({error!r})") from None
    return found


def print_cells(corner, verdict):
    kinds = ("points", "bench_point", "second_deck", "chain")
    print("| corner | cell | between the indices | bench point | separate deck | chain | sigma tables |")
    print("|---|---|---|---|---|---|---|")
    for cell, found in sorted(verdict.items()):
        results = [("miss" if found["proofs"][kind]["misses"] else "pass") if kind in found["proofs"] else "-"
                   for kind in kinds]
        print(f"| {corner} | {kit.short_name(cell)} | {' | '.join(results)} "
              f"| {'written' if found['sigma_tables'] else 'left out'} |")


# the slew sigma between the indices, a listed miss

def transition_rows(corners, cells):
    """Every slew sigma of the proofs between the indices, for the cells of each corner's library."""
    rows = []
    for corner in corners:
        for cell in sorted(lvf_proofs.shipped(corner, cells) & set(cells)):
            found = record(corner, cell, "points")
            label = f"{corner.name} {cell} points"
            own = [row for row in checked_rows(found, label) if row.get("part") == "transition"]
            if not own:
                raise VerdictError(f"{label}: the proof between the indices gives no slew sigma")
            for row in own:
                try:
                    error, sigma = worst_side(row)
                    if not all(math.isfinite(value) for value in (error, sigma, row["fresh_sigma_ns"])):
                        raise ValueError("a figure is not finite")
                except (KeyError, TypeError, ValueError) as failure:
                    raise VerdictError(f"{label}: a slew sigma cannot be read ({failure!r})") from None
                rows.append(dict(row, corner=corner.name, worst_error=error, worst_sigma_ns=sigma))
    if not rows:
        raise VerdictError("no cell of the list is in the libraries of these corners")
    return rows


def transition_verdict(rows, listed, some=False):
    """(exit code, lines): a slew sigma over 30% passes only as the listed miss, and the listed row must
    leave the pending list once every slew sigma is within 30%, unless the corners are some of the
    release's only."""
    over = [row for row in rows if not row["passed"]]
    if not over:
        lines = [f"slew sigma between the indices: all {len(rows)} within {BOUND}"]
        if listed and some:
            return 0, lines + [f"{TRANSITION_ROW} stays in signoff/pending for the corners not run here"]
        if listed:
            return 1, lines + [f"{TRANSITION_ROW} passes everywhere but stands in signoff/pending: remove the row"]
        return 0, lines
    worst = max(over, key=lambda row: abs(row["worst_error"]))
    lines = [f"slew sigma between the indices: {len(over)} of {len(rows)} over {BOUND}, worst "
             f"{100 * worst['worst_error']:+.1f}% ({worst['corner']} {kit.short_name(worst['cell'])} "
             f"{worst['out_edge']} output, {worst['place']})"]
    if listed:
        return 0, lines + [f"listed miss: {TRANSITION_ROW}"]
    return 1, lines + [f"the slew sigma misses {BOUND} and {TRANSITION_ROW} is not in signoff/pending"]


def print_transition(rows):
    print("| corner | cell | group | place | output | OpenSTA (ps) | fresh (ps) | error | within 30% |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {kit.short_name(row['cell'])} | {row['related']}->{row['output']} when "
              f"{row['when'] or '1'} | {row['place']} | {row['out_edge']} | {1000 * row['worst_sigma_ns']:.3f} "
              f"| {1000 * row['fresh_sigma_ns']:.3f} | {100 * row['worst_error']:+.1f}% "
              f"| {'yes' if row['passed'] else 'no'} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.stats.lvf_verdict",
                                     description="Which cells keep their LVF sigma tables, from the proofs' figures, "
                                                 "held against signoff/pending")
    commands = parser.add_subparsers(dest="step", required=True)
    cells = commands.add_parser("cells", help="judge the cells of a corner and write without_sigma.txt")
    cells.add_argument("--corner", required=True)
    cells.add_argument("--cells", action="append", metavar="FILE", required=True)
    cells.add_argument("--name", default="release", help="the prefix of the pending rows (default release)")
    cells.add_argument("--command", default="scripts/release", help="the run that the pending rows name")
    cells.add_argument("--pending", default=PENDING)
    transition = commands.add_parser("transition", help="the slew sigma between the indices, a listed miss")
    transition.add_argument("--corners", required=True, metavar="C,...")
    transition.add_argument("--cells", action="append", metavar="FILE", required=True)
    transition.add_argument("--pending", default=PENDING)
    transition.add_argument("--some", action="store_true",
                            help="the corners are some of the release's, so a pass here leaves the listed row")
    args = parser.parse_args(argv)
    line = "python -m uvoc.stats.lvf_verdict " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        rows = read_pending(args.pending)
        names = plan_module.read_cell_list(args.cells)
        if args.step == "transition":
            corners = [kit.parse_corner(name.strip()) for name in args.corners.split(",") if name.strip()]
            found = transition_rows(corners, names)
            print_transition(found)
            code, lines = transition_verdict(found, TRANSITION_ROW in rows, args.some)
            print("\n".join(lines))
            return code
        corner = kit.parse_corner(args.corner)
        verdict = judge(corner, names)
        paths = write_verdict(corner, verdict, line)
        findings = pending_findings(corner.name, verdict, rows, args.name, args.command, report.commit())
    except (VerdictError, kit.KitError, measure.MeasureError) as error:
        print(f"lvf verdict: {error}", file=sys.stderr)
        return 2
    print_cells(corner.name, verdict)
    left = sorted(cell for cell, found in verdict.items() if not found["sigma_tables"])
    for cell in left:
        print(f"left out of LVF: {cell}/{corner.name}: {'; '.join(m['figure'] for m in verdict[cell]['misses'])}")
    for finding in findings:
        print(finding)
    print(f"lvf verdict {corner.name}: {len(verdict) - len(left)} of {len(verdict)} cells keep their sigma tables, "
          f"{len(findings)} pending-list findings, {paths[0]} and {paths[1]}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
