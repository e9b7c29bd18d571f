"""reports/release.md from the release run: signoff's verdict and figures per corner, the errors
against the kit's tables, the documents' bench and the characterisation effort."""
import argparse
import json
import os
import sys

from . import report
from .report import ReportError

BUILD = "build"
NAME = "release"
RUN_KEYS = ("points_planned", "points_measured", "ngspice_cpu_s", "wall_s", "workers")


def read_runs(corner):
    """Every char run of a corner (runs.jsonl), summed: a run resumed or split by --plan adds up."""
    path = os.path.join(BUILD, "char", corner, "runs.jsonl")
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    runs = []
    for number, line in enumerate(lines, 1):
        try:
            run = json.loads(line)
            run = {key: run[key] for key in RUN_KEYS}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{path}:{number}: not a run record ({error})") from None
        if not all(isinstance(run[key], (int, float)) for key in RUN_KEYS):
            raise ReportError(f"{path}:{number}: a count or time is not a number")
        runs.append(run)
    if not runs:
        raise ReportError(f"{path}: no run")
    measured = sum(run["points_measured"] for run in runs)
    cpu = sum(run["ngspice_cpu_s"] for run in runs)
    return {"runs": len(runs), "points_planned": runs[-1]["points_planned"], "points_measured": measured,
            "ngspice_cpu_s": cpu, "cpu_s_per_point": cpu / measured if measured else None,
            "wall_s": sum(run["wall_s"] for run in runs), "workers": sorted({run["workers"] for run in runs})}


def corner_items(signoff_report, corner):
    return [item for item in signoff_report["checks"]["arcs"]["items"] if item["name"].split("/")[1:2] == [corner]]


def corner_arcs(signoff_report, corner):
    """Worst delay and slew errors of one corner's arcs items, on and between grid points."""
    items = corner_items(signoff_report, corner)
    if not items:
        raise ReportError(f"signoff report has no arcs item at {corner}")
    worst = report.arc_figures({"checks": {"arcs": {"items": items}}})
    for kind in ("delay", "slew"):
        for place in ("on", "between"):
            if (kind, place) not in worst:
                raise ReportError(f"signoff report has no {kind} item {place} grid points at {corner}")
    return worst


def corner_shipped(signoff_report, corner):
    """A corner is shipped when signoff judged arcs of it; a corner left out has no lib."""
    return bool(corner_items(signoff_report, corner))


def corner_median(signoff_report, corner):
    figures = signoff_report.get("figures", {})
    name = f"kit_median_error_{corner}_plain_pct"
    if name not in figures:
        raise ReportError(f"signoff report has no figure {name}")
    value = figures[name]
    value = value.get("value") if isinstance(value, dict) else value
    if not isinstance(value, (int, float)):
        raise ReportError(f"signoff report: figure {name} is not a number")
    return value


def read_bench(corner):
    path = os.path.join(BUILD, "bench", corner, "bench.json")
    try:
        with open(path) as handle:
            found = json.load(handle)
        arcs, limit = found["arcs"], found["limit"]
        for item in arcs:
            float(item["delay_error"]), float(item["slew_error"]), bool(item["passed"])
        for key in ("cell", "output", "max_capacitance_pf", "slew_ns", "error", "passed"):
            limit[key]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"cannot read the documents' bench at {corner} from {path}: {error!r}") from None
    if not arcs:
        raise ReportError(f"{path}: no arc in the documents' bench at {corner}")
    return found, arcs, limit


def bench_misses(arcs):
    """{cell: (arcs and edges over 10%, worst delay error, worst slew error)} of a corner's bench."""
    misses = {}
    for item in arcs:
        if item["passed"]:
            continue
        count, delay, slew = misses.get(item["cell"], (0, 0.0, 0.0))
        misses[item["cell"]] = (count + 1, max(delay, item["delay_error"], key=abs),
                                max(slew, item["slew_error"], key=abs))
    return misses


def leave_out(corner, cells):
    """Split the characterised cells of a corner into shipped and left out by the documents' bench,
    and write both lists beside the corner's Liberty."""
    misses = bench_misses(read_bench(corner)[1])
    unknown = sorted(set(misses) - set(cells))
    if unknown:
        raise ReportError(f"the bench at {corner} names cells that were not characterised: {', '.join(unknown)}")
    folder = os.path.join(BUILD, "lib", corner)
    with open(os.path.join(folder, "shipped.txt"), "w") as handle:
        handle.writelines(f"{cell}\n" for cell in cells if cell not in misses)
    lines = [f"{cell}/{corner}: {count} of its arcs and edges over 10%, worst of those: delay {100 * delay:+.2f}%, "
             f"slew {100 * slew:+.2f}%" for cell, (count, delay, slew) in sorted(misses.items())]
    with open(os.path.join(folder, "left_out.txt"), "w") as handle:
        handle.writelines(f"{line}\n" for line in lines)
    return lines


def render(corners, signoff_report, verdict_line, command, run_commit):
    lines = ["# Release run", "",
             f"Generated by `python -m uvoc.release` from the run of `{command}` at commit {run_commit}.", "",
             f"Verdict of `signoff run signoff/{NAME}.toml`: `{verdict_line}`", "",
             "Errors are signoff's: each table against its own ngspice run, at one grid point and one point "
             "between grid points per table; the kit median is the median error of delays and slews against the "
             "kit's tables of the same corner.", "",
             "| corner | delay, on grid | delay, between | slew, on grid | slew, between | kit median |",
             "|---|---|---|---|---|---|"]
    shipped = [corner for corner in corners if corner_shipped(signoff_report, corner)]
    for corner in corners:
        if corner not in shipped:
            lines.append(f"| {corner} | left out of the release, no lib in signoff/{NAME}.toml | | | | |")
            continue
        worst = corner_arcs(signoff_report, corner)
        cells = [f"{worst[(kind, place)][0]:.2f}%" for kind in ("delay", "slew") for place in ("on", "between")]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {corner_median(signoff_report, corner):.1f}% |")

    lines += ["", "## Effort", "",
              "Summed over every `uvoc char` run of the corner (a resumed or split run adds up). CPU is ngspice's "
              "own time.", "",
              "| corner | runs | points | measured | CPU (s) | CPU a point (s) | wall (s) | workers |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        runs = read_runs(corner)
        per_point = f"{runs['cpu_s_per_point']:.3f}" if runs["cpu_s_per_point"] is not None else "-"
        lines.append(f"| {corner} | {runs['runs']} | {runs['points_planned']} | {runs['points_measured']} "
                     f"| {runs['ngspice_cpu_s']:.0f} | {per_point} | {runs['wall_s']:.0f} "
                     f"| {', '.join(str(w) for w in runs['workers'])} |")

    lines += ["", "## Documents' bench and max_capacitance", "",
              "Worst errors of the table lookup against the whole bench (bound 10%), and the output slew of a "
              "second simulation at the written max_capacitance of one output (bound 5% of "
              "default_max_transition where an arc sets the limit).", "",
              "| corner | bench arcs | worst delay | worst slew | max_capacitance pin | load (fF) | output slew (ps) "
              "| error | result |", "|---|---|---|---|---|---|---|---|---|"]
    left = []
    for corner in corners:
        _, arcs, limit = read_bench(corner)
        left += [(corner, cell, found) for cell, found in sorted(bench_misses(arcs).items())]
        delay = max(arcs, key=lambda item: abs(item["delay_error"]))["delay_error"]
        slew = max(arcs, key=lambda item: abs(item["slew_error"]))["slew_error"]
        passed = all(item["passed"] for item in arcs)
        lines.append(f"| {corner} | {len(arcs)}, {'pass' if passed else 'miss'} | {100 * delay:+.2f}% "
                     f"| {100 * slew:+.2f}% | {limit['cell'][len('sky130_fd_sc_hd__'):]} {limit['output']} "
                     f"| {1000 * limit['max_capacitance_pf']:.3f} | {1000 * limit['slew_ns']:.1f} "
                     f"| {100 * limit['error']:+.2f}% | {'pass' if limit['passed'] else 'miss'} |")

    lines += ["", "## Cells left out", ""]
    if left:
        lines += ["A cell whose documents' bench misses 10% at a corner is left out of that corner's library and "
                  "stands in `signoff/pending` as `release:liberty:CELL/CORNER/present`.", "",
                  "| corner | cell | bench arcs over 10% | worst delay | worst slew |", "|---|---|---|---|---|"]
        lines += [f"| {corner} | {cell[len('sky130_fd_sc_hd__'):]} | {count} | {100 * delay:+.2f}% | {100 * slew:+.2f}% |"
                  for corner, cell, (count, delay, slew) in left]
    else:
        lines.append("None: every cell passes the documents' bench at every corner.")

    lines += ["", "## Errors against the kit's tables", ""]
    for corner in shipped:
        path = os.path.join(BUILD, "signoff", NAME, "models", f"reference.{corner}.csv")
        lines += [f"    {line}" if line else "" for line in report.histogram_lines(corner, path,
                                                                                    report.read_reference(path))]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.release")
    parser.add_argument("--corners", metavar="C,...", help="write reports/release.md for these corners")
    parser.add_argument("--leave-out", metavar="CORNER",
                        help="write shipped.txt and left_out.txt of a corner from its bench, for the cells of --cells")
    parser.add_argument("--cells", action="append", metavar="FILE")
    parser.add_argument("--signoff-log", default=os.path.join(BUILD, f"signoff-{NAME}.log"))
    parser.add_argument("--command", default="scripts/release")
    parser.add_argument("--output", default=os.path.join("reports", "release.md"))
    args = parser.parse_args(argv)
    if args.leave_out:
        from . import cli, kit

        try:
            if not args.cells:
                parser.error("--leave-out needs --cells")
            cells = cli.read_cell_list(args.cells)
            for line in leave_out(args.leave_out, cells):
                print(f"left out: {line}")
        except (ReportError, kit.KitError) as error:
            print(f"release: {error}", file=sys.stderr)
            return 2
        return 0
    if not args.corners:
        parser.error("give --corners or --leave-out")
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    try:
        signoff_report = report.load(os.path.join(BUILD, "signoff", NAME, "report.json"))
        text = render(corners, signoff_report, report.verdict(args.signoff_log), args.command, report.commit())
    except (ReportError, OSError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
