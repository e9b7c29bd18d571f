import argparse
import bisect
import csv
import json
import math
import os
import re
import statistics
import subprocess
import sys

from uvoc import kit

BUILD = "build"
BIN_EDGES = (5, 10, 15, 20, 25)
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
               "rise_constraint": "constraint", "fall_constraint": "constraint"}
REFERENCE_COLUMNS = ("cell", "table", "own_ps", "kit_ps")


class ReportError(Exception):
    pass


def compare(value, reference, tolerance):
    """Relative error of a value against its simulated reference, and whether it is within the tolerance."""
    if not reference > 0 or not math.isfinite(reference) or not math.isfinite(value):
        raise ValueError(f"values must be finite and the reference positive (value {value}, reference {reference})")
    error = (value - reference) / reference
    return error, abs(error) <= tolerance


def publish(lines, output=None):
    """Print a report and, when a path is given, write it there too."""
    text = "\n".join(lines) + "\n"
    print(text)
    if output:
        with open(output, "w") as handle:
            handle.write(text)


def table_after(text, heading, what):
    """Lines of the first markdown table under a heading, header and rule included."""
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise ReportError(f"no {what} in the report") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table or line.startswith("#"):
            break
    if len(table) < 3:
        raise ReportError(f"the {what} has no row")
    return table


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def arc_error(item):
    """Relative error (percent) and absolute error (ps) of a table value outside the ngspice range."""
    table = item["table_ps"]
    low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
    if low <= table <= high:
        return 0.0, 0.0
    nearest = low if table < low else high
    return 100.0 * abs(table - nearest) / abs(nearest), abs(table - nearest)


def arc_figures(report):
    """Worst delay and slew errors on and between grid points, from signoff's arcs items."""
    worst = {}
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        kind = parts[2]
        place = "between" if parts[-1] == "between" else "on"
        percent, picoseconds = arc_error(item)
        key = (kind, place)
        if key not in worst or percent > worst[key][0]:
            worst[key] = (percent, picoseconds, item["name"])
    return worst


def kit_median(report):
    figures = report.get("figures", {})
    return {name: value for name, value in figures.items() if name.startswith("kit_median_error")}


def reference_path(corner):
    return os.path.join(BUILD, "signoff", "uvoc", "models", f"reference.{corner}.csv")


def read_reference(path):
    """(cell, kind, error in percent of the kit value) for each row of signoff's comparison with the kit."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise ReportError(f"{path}:1: empty, no header")
        missing = [name for name in REFERENCE_COLUMNS if name not in header]
        if missing:
            raise ReportError(f"{path}:1: header lacks {', '.join(missing)}")
        column = {name: header.index(name) for name in REFERENCE_COLUMNS}
        prefix = kit.library() + "__"
        rows = []
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(header):
                raise ReportError(f"{where}: {len(fields)} fields, the header has {len(header)}")
            cell, table = fields[column["cell"]], fields[column["table"]]
            if not re.fullmatch(re.escape(prefix) + r"[a-z0-9]+(_[a-z0-9]+)*", cell):
                raise ReportError(f"{where}: cell '{cell}' is not of the form {prefix}NAME")
            if table not in TABLE_KINDS:
                raise ReportError(f"{where}: unknown table '{table}'")
            try:
                own, theirs = float(fields[column["own_ps"]]), float(fields[column["kit_ps"]])
            except ValueError:
                raise ReportError(f"{where}: own_ps or kit_ps is not a number") from None
            if not (math.isfinite(own) and math.isfinite(theirs)):
                raise ReportError(f"{where}: own_ps or kit_ps is not finite")
            if theirs == 0:
                raise ReportError(f"{where}: kit value 0 leaves the relative error undefined")
            rows.append((cell[len(prefix):], TABLE_KINDS[table], 100.0 * abs(own - theirs) / abs(theirs)))
    if not rows:
        raise ReportError(f"{path}:2: no rows after the header")
    return rows


def bin_index(error):
    # an error on an edge counts in the lower bin (5.0 is in 0-5), so the top bin holds only errors above 25%
    return bisect.bisect_left(BIN_EDGES, error)


def bin_counts(errors):
    counts = [0] * (len(BIN_EDGES) + 1)
    for error in errors:
        counts[bin_index(error)] += 1
    return counts


def histogram_lines(corner, path, rows):
    """Fixed-width table of error bins and medians, one block per cell and one for all cells."""
    cells = {}
    for cell, kind, error in rows:
        cells.setdefault(cell, {}).setdefault(kind, []).append(error)
    everything = {}
    for kinds in cells.values():
        for kind, errors in kinds.items():
            everything.setdefault(kind, []).extend(errors)
    blocks = [(cell, cells[cell]) for cell in sorted(cells)] + [("all cells", everything)]

    labels = [f"{low}-{high}" for low, high in zip((0,) + BIN_EDGES, BIN_EDGES)] + [f">{BIN_EDGES[-1]}"]
    width = max(len(name) for name, _ in blocks)
    lines = [f"errors against the kit's tables at {corner}, {len(rows)} rows of {path}",
             "absolute error in percent of the kit value, an error on a bin edge counts in the lower bin", "",
             f"{'cell':<{width}}  {'kind':<10}" + "".join(f"{label:>7}" for label in labels) + f"{'median':>9}"]
    for name, kinds in blocks:
        # constraints are kept out of all because signoff judges them apart from delays and slews
        entries = [("delay", kinds.get("delay", [])), ("slew", kinds.get("slew", [])),
                   ("all", kinds.get("delay", []) + kinds.get("slew", []))]
        if "constraint" in kinds:
            entries.append(("constraint", kinds["constraint"]))
        for index, (kind, errors) in enumerate(entries):
            median = f"{statistics.median(errors):8.2f}%" if errors else f"{'-':>9}"
            lines.append(f"{name if index == 0 else '':<{width}}  {kind:<10}"
                         + "".join(f"{count:>7}" for count in bin_counts(errors)) + median)
    return lines


def verdict(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    for line in reversed(lines):
        if line.startswith("SIGNOFF "):
            return line
    raise ReportError(f"{path}: no verdict line")


def parse_times(path):
    times = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"== (.+): (\d+) s(?:, exit (\d+)| on .*)?", line.strip())
            if match:
                times.append((match.group(1), int(match.group(2))))
    return times


def parse_path(path):
    """The path lines of uvoc path's output: one per timed or false path."""
    launches = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"^\S+: .*( sta .* ngspice |: false path)", line):
                launches.append(line.strip())
    return launches


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        # the reports that a run writes are not changes to what it ran
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def render(corner, signoff_report, verdict_line, stats, path_lines, times, command, run_commit, kit_lines):
    lines = [f"# Characterisation at {corner}", "",
             f"Generated by `python -m uvoc.report {corner}` from the run of `{command}` at commit {run_commit}.",
             "", f"Verdict: `{verdict_line}`", ""]
    worst = arc_figures(signoff_report)
    lines += ["| figure | worst error | absolute | item |", "|---|---|---|---|"]
    for kind in ("delay", "slew"):
        for place in ("on", "between"):
            if (kind, place) not in worst:
                raise ReportError(f"signoff report has no {kind} item {place} grid points")
            percent, picoseconds, name = worst[(kind, place)]
            label = f"{kind}, {'on' if place == 'on' else 'between'} grid points"
            lines.append(f"| {label} | {percent:.2f}% | {picoseconds:.2f} ps | `{name}` |")
    for name, value in kit_median(signoff_report).items():
        number = value["value"] if isinstance(value, dict) else value
        lines.append(f"| {name} | {number:.1f}% | | |")
    lines += ["", "| characterisation | value |", "|---|---|"]
    for key in ("points_planned", "points_measured", "ngspice_cpu_s", "cpu_s_per_point", "wall_s", "workers"):
        lines.append(f"| {key.replace('_', ' ')} | {stats.get(key)} |")
    if path_lines:
        lines += ["", "Timed path (OpenSTA arrival against ngspice):", ""]
        lines += [f"    {line}" for line in path_lines]
    if times:
        lines += ["", "| CI part | wall time |", "|---|---|"]
        lines += [f"| {name} | {seconds} s |" for name, seconds in times]
    lines += ["", "## Errors against the kit's tables", ""]
    lines += [f"    {line}" if line else "" for line in kit_lines]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.report")
    parser.add_argument("corner")
    parser.add_argument("--signoff-log", default=os.path.join(BUILD, "signoff.log"))
    parser.add_argument("--path-log", default=os.path.join(BUILD, "path.log"))
    parser.add_argument("--times", default=os.path.join(BUILD, "ci-times.log"))
    parser.add_argument("--command", default="tests/run")
    parser.add_argument("--output")
    parser.add_argument("--reference", help="signoff's comparison with the kit (default: its models folder)")
    parser.add_argument("--histograms", action="store_true", help="print the error histograms against the kit only")
    args = parser.parse_args(argv)
    reference = args.reference or reference_path(args.corner)
    try:
        kit_lines = histogram_lines(args.corner, reference, read_reference(reference))
        if args.histograms:
            print("\n".join(kit_lines))
            return 0
        signoff_report = load(os.path.join(BUILD, "signoff", "uvoc", "report.json"))
        stats = load(os.path.join(BUILD, "char", args.corner, "stats.json"))
        text = render(args.corner, signoff_report, verdict(args.signoff_log), stats,
                      parse_path(args.path_log) if os.path.exists(args.path_log) else [],
                      parse_times(args.times) if os.path.exists(args.times) else [],
                      args.command, commit(), kit_lines)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    output = args.output or os.path.join("reports", f"{args.corner}.md")
    with open(output, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
