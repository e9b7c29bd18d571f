import csv
import math
from typing import NamedTuple

import numpy

SIGMAS = 3.0
FIT_DEPTHS = 4
EDGES = ("rise", "fall")
ARC_FIELDS = ("cell", "related", "output", "when", "in_edge", "out_edge")
POCV_COLUMNS = ARC_FIELDS + ("samples", "mean_ns", "sigma_ns", "sigma_over_mean")
CHAIN_FIELDS = ("cell", "related", "output", "when", "launch", "depth")
CHAIN_COLUMNS = CHAIN_FIELDS + ("samples", "mean_ns", "sigma_ns", "stage_sigma_ns")
HEADER_KEYS = ("corner", "samples", "seed", "command")
AOCV_VERSION = "1.0"
OCVM_VERSION = "4.0"
AOCV_KEYS = ("object_type", "rf_type", "delay_type", "derate_type", "object_spec", "depth", "table")
OCVM_KEYS = ("ocvm_type", "object_type", "rf_type", "delay_type", "object_spec", "coefficient")


class StatsError(Exception):
    pass


class Derate(NamedTuple):
    mean_ns: float
    sigma_ns: float
    sigma_over_mean: float
    early: float
    late: float


class Fit(NamedTuple):
    a: float
    b: float

    def ratio(self, depth):
        return self.a / math.sqrt(depth) + self.b


def summary(values):
    """(mean, sigma, sigma/mean) with the sample standard deviation (ddof=1)."""
    try:
        data = numpy.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise StatsError("a value is not a number") from None
    if data.size < 2:
        raise StatsError(f"need at least two values, got {data.size}")
    if not numpy.all(numpy.isfinite(data)):
        raise StatsError("a value is not finite")
    mean = float(numpy.mean(data))
    if not mean > 0.0:
        raise StatsError(f"mean {mean!r} is not positive")
    sigma = float(numpy.std(data, ddof=1))
    return mean, sigma, sigma / mean


def derate(values):
    """Derate of (mean ± 3 sigma) / mean over the values."""
    mean, sigma, ratio = summary(values)
    early, late = 1.0 - SIGMAS * ratio, 1.0 + SIGMAS * ratio
    check_derate(early, late, "derate")
    return Derate(mean, sigma, ratio, early, late)


def check_derate(early, late, where):
    if not (math.isfinite(early) and math.isfinite(late)):
        raise StatsError(f"{where}: derate is not finite")
    if early > 1.0:
        raise StatsError(f"{where}: early derate {early!r} is above 1")
    if late < 1.0:
        raise StatsError(f"{where}: late derate {late!r} is below 1")

    # a sigma/mean above 1/3 leaves mean - 3 sigma at or below zero, which no timer can apply
    if early <= 0.0:
        raise StatsError(f"{where}: early derate {early!r} is not positive")


# samples

def split_keys(sample, index):
    parts = {"arc": {}, "chain": {}}
    for key, value in sample.items():
        if isinstance(key, tuple) and len(key) == len(ARC_FIELDS):
            parts["arc"][key] = value
        elif isinstance(key, tuple) and len(key) == 2:
            parts["chain"][key] = value
        else:
            raise StatsError(f"sample {index}: key {key!r} is neither an arc nor a chain")
    return parts


def gather(samples, kind):
    """Values per key over the samples, where every sample holds exactly the keys of sample 0."""
    if len(samples) < 2:
        raise StatsError(f"need at least two samples, got {len(samples)}")
    tables = [split_keys(sample, index)[kind] for index, sample in enumerate(samples)]
    keys = list(tables[0])
    gathered = {key: [] for key in keys}
    for index, table in enumerate(tables):
        for key in keys:
            if key not in table:
                raise StatsError(f"sample {index} has no value for {key!r}")
            gathered[key].append(table[key])
        for key in table:
            if key not in gathered:
                raise StatsError(f"sample {index} holds {key!r}, which sample 0 does not")
    return gathered


def arc_table(samples):
    """One row per arc key: the key fields, samples, mean_ns, sigma_ns, sigma_over_mean."""
    rows = []
    for key, delays in sorted(gather(samples, "arc").items()):
        for edge in key[4:]:
            if edge not in EDGES:
                raise StatsError(f"arc {key!r}: edge {edge!r} is not rise or fall")
        try:
            mean, sigma, ratio = summary(delays)
        except StatsError as error:
            raise StatsError(f"arc {key!r}: {error}") from None
        row = dict(zip(ARC_FIELDS, key))
        row.update(samples=len(delays), mean_ns=mean, sigma_ns=sigma, sigma_over_mean=ratio)
        rows.append(row)
    return rows


def chain_arrivals(samples):
    """{cell: {edge: array of samples by depth}} with both launch edges and one depth for each cell."""
    arrivals = {}
    for key, lists in gather(samples, "chain").items():
        cell, edge = key
        if edge not in EDGES:
            raise StatsError(f"chain {key!r}: launch edge {edge!r} is not rise or fall")
        try:
            lengths = {len(values) for values in lists}
        except TypeError:
            raise StatsError(f"chain {key!r}: arrivals are not a list per sample") from None
        if len(lengths) != 1 or 0 in lengths:
            raise StatsError(f"chain {key!r}: samples differ in depth or hold none")
        try:
            data = numpy.asarray(lists, dtype=float)
        except (TypeError, ValueError):
            raise StatsError(f"chain {key!r}: an arrival is not a number") from None
        if not numpy.all(numpy.isfinite(data)):
            raise StatsError(f"chain {key!r}: an arrival is not finite")
        falling = numpy.any(numpy.diff(data, axis=1, prepend=0.0) <= 0.0, axis=1)
        if numpy.any(falling):
            sample = int(numpy.flatnonzero(falling)[0])
            raise StatsError(f"chain {key!r}: arrivals of sample {sample} do not increase from zero")
        arrivals.setdefault(cell, {})[edge] = data
    for cell, edges in arrivals.items():
        missing = [edge for edge in EDGES if edge not in edges]
        if missing:
            raise StatsError(f"chain {cell}: no {missing[0]} launch")
        if edges["rise"].shape != edges["fall"].shape:
            raise StatsError(f"chain {cell}: rise and fall launch differ in depth")
    return arrivals


def depth_derates(data, where):
    result = {}
    for column in range(data.shape[1]):
        try:
            result[column + 1] = derate(data[:, column])
        except StatsError as error:
            raise StatsError(f"{where} depth {column + 1}: {error}") from None
    return result


def chain_derates(samples):
    """{cell: {edge: {depth: Derate}}} of the arrival after each depth, per launch edge."""
    return {cell: {edge: depth_derates(edges[edge], f"chain {cell} {edge}") for edge in EDGES}
            for cell, edges in sorted(chain_arrivals(samples).items())}


def ring_derates(samples):
    """{cell: {depth: Derate}} of the rise-launch plus fall-launch arrival, summed per sample."""
    return {cell: depth_derates(edges["rise"] + edges["fall"], f"ring {cell}")
            for cell, edges in sorted(chain_arrivals(samples).items())}


def worse_edge(per_edge):
    """{depth: {"early": (value, edge), "late": (value, edge)}} from {edge: {depth: (early, late)}}.

    The larger late and the smaller early are picked independently. A tie goes to rise.
    """
    depths = set(per_edge[EDGES[0]])
    if set(per_edge[EDGES[1]]) != depths:
        raise StatsError("rise and fall launch cover different depths")
    result = {}
    for depth in sorted(depths):
        early = min(((per_edge[edge][depth][0], edge) for edge in EDGES), key=lambda item: item[0])
        late = max(((per_edge[edge][depth][1], edge) for edge in EDGES), key=lambda item: item[0])
        result[depth] = {"early": early, "late": late}
    return result


# fit

def fit_ratio(depths, ratios):
    """Fit sigma/mean = a / sqrt(depth) + b with a >= 0 and b >= 0 by least squares on relative
    residuals, each depth weighted by 1 / (sigma/mean)^2: the sampling error of a sigma from a fixed
    number of samples is proportional to the sigma, so a plain fit lets the noisy shallow depths set
    the extrapolation.

    Returns None when fewer than four distinct depths are given. The unconstrained solution is
    kept when both coefficients are not negative; otherwise the smallest weighted residual among the
    fits with a = 0, with b = 0 and with both at 0 is taken, which is the constrained least squares.
    """
    depth = numpy.asarray(depths, dtype=float)
    y = numpy.asarray(ratios, dtype=float)
    if depth.shape != y.shape or depth.ndim != 1:
        raise StatsError("depths and ratios differ in length")
    if not (numpy.all(numpy.isfinite(depth)) and numpy.all(depth > 0.0)):
        raise StatsError("a depth is not a positive number")
    if not numpy.all(numpy.isfinite(y)) or numpy.any(y <= 0.0):
        raise StatsError("a sigma/mean is not a finite, positive number")
    if len(set(depth.tolist())) < FIT_DEPTHS:
        return None

    weight = 1.0 / y ** 2
    x = 1.0 / numpy.sqrt(depth)

    def residual(pair):
        return float(numpy.sum(weight * (pair[0] * x + pair[1] - y) ** 2))

    candidates = [(0.0, 0.0), (0.0, float(numpy.sum(weight * y) / numpy.sum(weight))),
                  (float(numpy.sum(weight * x * y) / numpy.sum(weight * x * x)), 0.0)]
    root = numpy.sqrt(weight)
    (a, b), *_ = numpy.linalg.lstsq(numpy.column_stack([x, numpy.ones_like(x)]) * root[:, None], y * root,
                                    rcond=None)
    if a >= 0.0 and b >= 0.0:
        candidates.append((float(a), float(b)))
    return Fit(*min(candidates, key=residual))


def derate_at(depth, measured, fit):
    """(early, late) at a depth: measured where there is one, from the fit beyond the largest."""
    if isinstance(depth, bool) or not isinstance(depth, (int, numpy.integer)) or depth < 1:
        raise StatsError(f"depth {depth!r} is not a positive integer")
    if depth in measured:
        return measured[depth].early, measured[depth].late
    deepest = max(measured)
    if depth < deepest:
        raise StatsError(f"depth {depth} was not measured")
    if fit is None:
        raise StatsError(f"depth {depth} is beyond the measured depth {deepest} and there is no fit "
                         f"({len(measured)} depths measured, {FIT_DEPTHS} needed)")
    ratio = fit.ratio(depth)
    early, late = 1.0 - SIGMAS * ratio, 1.0 + SIGMAS * ratio
    check_derate(early, late, f"fitted depth {depth}")
    return early, late


def table_depths(measured, extra_depths):
    depths = set(measured)
    for depth in extra_depths:
        if isinstance(depth, bool) or not isinstance(depth, (int, numpy.integer)) or depth < 1:
            raise StatsError(f"depth {depth!r} is not a positive integer")
        depths.add(int(depth))
    return sorted(depths)


def aocv_tables(samples, extra_depths=()):
    """{cell: table} with the worse launch edge per depth, measured depths and extra fitted depths.

    A table holds depths, measured (the largest measured depth), early and late ({depth: value}),
    early_edge and late_edge ({depth: edge}) and fit ({edge: Fit or None}).
    """
    tables = {}
    for cell, per_edge in chain_derates(samples).items():
        fits, values = {}, {}
        depths = table_depths(per_edge[EDGES[0]], extra_depths)
        for edge in EDGES:
            measured = per_edge[edge]
            fits[edge] = fit_ratio(list(measured), [measured[d].sigma_over_mean for d in measured])
            try:
                values[edge] = {d: derate_at(d, measured, fits[edge]) for d in depths}
            except StatsError as error:
                raise StatsError(f"chain {cell} {edge}: {error}") from None
        worse = worse_edge(values)
        tables[cell] = {
            "depths": depths,
            "measured": max(per_edge[EDGES[0]]),
            "early": {d: worse[d]["early"][0] for d in depths},
            "late": {d: worse[d]["late"][0] for d in depths},
            "early_edge": {d: worse[d]["early"][1] for d in depths},
            "late_edge": {d: worse[d]["late"][1] for d in depths},
            "fit": fits,
        }
    return tables


def ring_tables(samples, extra_depths=()):
    """{cell: table} of the two-edge sum: depths, measured, early, late and fit (Fit or None)."""
    tables = {}
    for cell, measured in ring_derates(samples).items():
        fit = fit_ratio(list(measured), [measured[d].sigma_over_mean for d in measured])
        depths = table_depths(measured, extra_depths)
        try:
            values = {d: derate_at(d, measured, fit) for d in depths}
        except StatsError as error:
            raise StatsError(f"ring {cell}: {error}") from None
        tables[cell] = {
            "depths": depths,
            "measured": max(measured),
            "early": {d: values[d][0] for d in depths},
            "late": {d: values[d][1] for d in depths},
            "fit": fit,
        }
    return tables


# files

def format_number(value):
    return format(float(value), ".8g")


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StatsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StatsError(f"{where}: {text!r} is not finite")
    return value


def parse_integer(text, where):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise StatsError(f"{where}: {text!r} is not an integer") from None


def header_lines(header):
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise StatsError(f"header has no {missing[0]}")
    corner, command = str(header["corner"]), str(header["command"])
    if not corner or any(character.isspace() for character in corner):
        raise StatsError(f"corner {corner!r} is empty or holds white space")
    if len(command.strip().splitlines()) != 1:
        raise StatsError("command is empty or spans lines")
    samples, seed = parse_integer(header["samples"], "header"), parse_integer(header["seed"], "header")
    return [f"# corner {corner}", f"# samples {samples}", f"# seed {seed}", f"# command {command.strip()}"]


def read_lines(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise StatsError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StatsError(f"{path}: not a text file") from None
    if "\x00" in text:
        raise StatsError(f"{path}: not a text file")
    if text and not text.endswith("\n"):
        raise StatsError(f"{path}: the last line is cut short")
    return text.splitlines()


def parse_header(lines, path):
    header = {}
    for line_number, key in enumerate(HEADER_KEYS, 1):
        line = lines[line_number - 1] if len(lines) >= line_number else ""
        prefix = f"# {key} "
        if not line.startswith(prefix) or not line[len(prefix):].strip():
            raise StatsError(f"{path}:{line_number}: expected the header line '# {key} ...'")
        header[key] = line[len(prefix):].strip()
    header["samples"] = parse_integer(header["samples"], f"{path}:2")
    header["seed"] = parse_integer(header["seed"], f"{path}:3")
    if header["samples"] < 2:
        raise StatsError(f"{path}:2: fewer than two samples")
    return header


def read_header(path):
    """{"corner", "samples", "seed", "command"} from the first four lines of any of the files."""
    return parse_header(read_lines(path), path)


def check_key(values, where):
    for name, value in zip(ARC_FIELDS, values):
        if name != "when" and not value:
            raise StatsError(f"{where}: {name} is empty")
        if any(character.isspace() for character in value):
            raise StatsError(f"{where}: {name} {value!r} holds white space")
    for name in ("in_edge", "out_edge"):
        if values[ARC_FIELDS.index(name)] not in EDGES:
            raise StatsError(f"{where}: {name} is not rise or fall")


# pocv.csv

def write_pocv(path, rows, header):
    lines = header_lines(header)
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(POCV_COLUMNS)
        for index, row in enumerate(rows):
            key = [str(row[name]) for name in ARC_FIELDS]
            check_key(key, f"row {index}")
            if int(row["samples"]) != int(header["samples"]):
                raise StatsError(f"row {index}: {row['samples']} samples, header says {header['samples']}")
            writer.writerow(key + [int(row["samples"])] +
                            [format_number(row[name]) for name in ("mean_ns", "sigma_ns", "sigma_over_mean")])


def read_pocv(path):
    """Rows as written by write_pocv, each a dict of POCV_COLUMNS."""
    lines = read_lines(path)
    header = parse_header(lines, path)
    body = lines[len(HEADER_KEYS):]
    if not body or next(csv.reader([body[0]])) != list(POCV_COLUMNS):
        raise StatsError(f"{path}:{len(HEADER_KEYS) + 1}: expected the column line {','.join(POCV_COLUMNS)}")
    rows, seen = [], set()
    for offset, fields in enumerate(csv.reader(body[1:])):
        where = f"{path}:{len(HEADER_KEYS) + 2 + offset}"
        if len(fields) != len(POCV_COLUMNS):
            raise StatsError(f"{where}: expected {len(POCV_COLUMNS)} columns, got {len(fields)}")
        key = tuple(fields[:len(ARC_FIELDS)])
        check_key(key, where)
        if key in seen:
            raise StatsError(f"{where}: arc {key!r} appears twice")
        seen.add(key)
        row = dict(zip(ARC_FIELDS, key))
        row["samples"] = parse_integer(fields[6], where)
        for name, text in zip(POCV_COLUMNS[7:], fields[7:]):
            row[name] = parse_number(text, where)
        if row["samples"] != header["samples"]:
            raise StatsError(f"{where}: {row['samples']} samples, header says {header['samples']}")
        if not row["mean_ns"] > 0.0 or row["sigma_ns"] < 0.0:
            raise StatsError(f"{where}: mean is not positive or sigma is negative")
        if not math.isclose(row["sigma_over_mean"], row["sigma_ns"] / row["mean_ns"], rel_tol=1e-6, abs_tol=1e-12):
            raise StatsError(f"{where}: sigma_over_mean does not match sigma_ns / mean_ns")
        rows.append(row)
    if not rows:
        raise StatsError(f"{path}: no arcs")
    return rows


# chain.csv

def chain_rows(samples, conditions):
    """Per chained cell, launch edge and depth: the mean and sigma of the arrival, and the sigma of the
    last stage's own share of it (the arrival less that one stage before). conditions gives each cell's
    chained (related, output, when)."""
    rows = []
    for cell, edges in sorted(chain_arrivals(samples).items()):
        if cell not in conditions:
            raise StatsError(f"chain {cell}: its chained condition is not given")
        related, output, when = conditions[cell]
        for launch in EDGES:
            data = edges[launch]
            stages = numpy.diff(data, axis=1, prepend=0.0)
            for column in range(data.shape[1]):
                try:
                    mean, sigma, _ = summary(data[:, column])
                except StatsError as error:
                    raise StatsError(f"chain {cell} {launch} depth {column + 1}: {error}") from None
                rows.append({"cell": cell, "related": related, "output": output, "when": when, "launch": launch,
                             "depth": column + 1, "samples": data.shape[0], "mean_ns": mean, "sigma_ns": sigma,
                             "stage_sigma_ns": float(numpy.std(stages[:, column], ddof=1))})
    return rows


def write_chain(path, rows, header):
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(header_lines(header)) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CHAIN_COLUMNS)
        for index, row in enumerate(rows):
            if int(row["samples"]) != int(header["samples"]):
                raise StatsError(f"row {index}: {row['samples']} samples, header says {header['samples']}")
            writer.writerow([row[name] for name in CHAIN_FIELDS] + [int(row["samples"])]
                            + [format_number(row[name]) for name in CHAIN_COLUMNS[7:]])


def read_chain(path):
    """Rows as written by write_chain, each a dict of CHAIN_COLUMNS."""
    lines = read_lines(path)
    header = parse_header(lines, path)
    body = lines[len(HEADER_KEYS):]
    if not body or next(csv.reader([body[0]])) != list(CHAIN_COLUMNS):
        raise StatsError(f"{path}:{len(HEADER_KEYS) + 1}: expected the column line {','.join(CHAIN_COLUMNS)}")
    rows, seen = [], set()
    for offset, fields in enumerate(csv.reader(body[1:])):
        where = f"{path}:{len(HEADER_KEYS) + 2 + offset}"
        if len(fields) != len(CHAIN_COLUMNS):
            raise StatsError(f"{where}: expected {len(CHAIN_COLUMNS)} columns, got {len(fields)}")
        row = dict(zip(CHAIN_COLUMNS, fields))
        for name in ("cell", "related", "output"):
            if not row[name] or any(character.isspace() for character in row[name]):
                raise StatsError(f"{where}: {name} {row[name]!r} is empty or holds white space")
        if row["launch"] not in EDGES:
            raise StatsError(f"{where}: launch {row['launch']!r} is not rise or fall")
        row["depth"] = parse_integer(row["depth"], where)
        row["samples"] = parse_integer(row["samples"], where)
        for name in CHAIN_COLUMNS[7:]:
            row[name] = parse_number(row[name], where)
        if row["depth"] < 1:
            raise StatsError(f"{where}: depth {row['depth']} is not positive")
        if row["samples"] != header["samples"]:
            raise StatsError(f"{where}: {row['samples']} samples, header says {header['samples']}")
        if not row["mean_ns"] > 0.0 or row["sigma_ns"] < 0.0 or row["stage_sigma_ns"] < 0.0:
            raise StatsError(f"{where}: mean is not positive or a sigma is negative")
        key = (row["cell"], row["launch"], row["depth"])
        if key in seen:
            raise StatsError(f"{where}: {row['cell']} {row['launch']} launch at depth {row['depth']} appears twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise StatsError(f"{path}: no chains")
    return rows


# pocv.ocvm

def write_ocvm(path, rows, header, library="*"):
    """POCV coefficient (sigma/mean) per cell, arc and output edge; the arc is named in a comment."""
    lines = header_lines(header) + [f"version: {OCVM_VERSION}"]
    for index, row in enumerate(rows):
        key = [str(row[name]) for name in ARC_FIELDS]
        check_key(key, f"row {index}")
        arc = " ".join(f"{name}={value}" for name, value in zip(ARC_FIELDS[1:], key[1:]))
        lines += [
            "",
            f"# arc {key[0]} {arc}",
            "ocvm_type: pocvm",
            "object_type: lib_cell",
            f"rf_type: {row['out_edge']}",
            "delay_type: cell",
            f"object_spec: {library}/{row['cell']}",
            f"coefficient: {format_number(row['sigma_over_mean'])}",
        ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def key_value_blocks(lines, start, path):
    """(line number, {key: value}, comments) per block of 'key: value' lines split by blank lines."""
    blocks, current, comments, first = [], {}, [], None
    for line_number, line in enumerate(lines[start:], start + 1):
        text = line.strip()
        if not text:
            if current or comments:
                blocks.append((first, current, comments))
            current, comments, first = {}, [], None
            continue
        if first is None:
            first = line_number
        if text.startswith("#"):
            comments.append(text[1:].strip())
            continue
        key, colon, value = text.partition(":")
        key = key.strip()
        if not colon or not key or any(character.isspace() for character in key):
            raise StatsError(f"{path}:{line_number}: expected 'key: value', got {text!r}")
        if key in current:
            raise StatsError(f"{path}:{line_number}: {key} appears twice in one block")
        current[key] = value.strip()
    if current or comments:
        blocks.append((first, current, comments))
    return blocks


def check_version(lines, path, version):
    line = lines[len(HEADER_KEYS)] if len(lines) > len(HEADER_KEYS) else ""
    if line.strip() != f"version: {version}":
        raise StatsError(f"{path}:{len(HEADER_KEYS) + 1}: expected 'version: {version}'")


def check_block_keys(block, keys, line_number, path):
    if set(block) != set(keys):
        missing = sorted(set(keys) - set(block))
        extra = sorted(set(block) - set(keys))
        raise StatsError(f"{path}:{line_number}: block lacks {missing} or holds unknown {extra}")


def spec_cell(spec, line_number, path):
    library, slash, cell = spec.rpartition("/")
    if not slash or not library or not cell:
        raise StatsError(f"{path}:{line_number}: object_spec {spec!r} is not LIB/CELL")
    return cell


def read_ocvm(path):
    """Entries as dicts of ARC_FIELDS, rf_type and coefficient, in the order of the file."""
    lines = read_lines(path)
    parse_header(lines, path)
    check_version(lines, path, OCVM_VERSION)
    entries, seen = [], set()
    for line_number, block, comments in key_value_blocks(lines, len(HEADER_KEYS) + 1, path):
        check_block_keys(block, OCVM_KEYS, line_number, path)
        fixed = {"ocvm_type": "pocvm", "object_type": "lib_cell", "delay_type": "cell"}
        for key, value in fixed.items():
            if block[key] != value:
                raise StatsError(f"{path}:{line_number}: {key} is {block[key]!r}, expected {value}")
        arcs = [comment for comment in comments if comment.startswith("arc ")]
        if len(arcs) != 1:
            raise StatsError(f"{path}:{line_number}: expected one '# arc' comment")
        words = arcs[0].split()
        if len(words) != len(ARC_FIELDS) + 1:
            raise StatsError(f"{path}:{line_number}: the arc comment does not name an arc")
        entry = {"cell": words[1]}
        for name, word in zip(ARC_FIELDS[1:], words[2:]):
            label, equals, value = word.partition("=")
            if label != name or not equals:
                raise StatsError(f"{path}:{line_number}: the arc comment lacks {name}=")
            entry[name] = value
        key = tuple(entry[name] for name in ARC_FIELDS)
        check_key(key, f"{path}:{line_number}")
        if spec_cell(block["object_spec"], line_number, path) != entry["cell"]:
            raise StatsError(f"{path}:{line_number}: object_spec does not name the cell of the arc")
        if block["rf_type"] != entry["out_edge"]:
            raise StatsError(f"{path}:{line_number}: rf_type is not the output edge of the arc")
        if key in seen:
            raise StatsError(f"{path}:{line_number}: arc {key!r} appears twice")
        seen.add(key)
        entry["rf_type"] = block["rf_type"]
        entry["coefficient"] = parse_number(block["coefficient"], f"{path}:{line_number}")
        if entry["coefficient"] < 0.0:
            raise StatsError(f"{path}:{line_number}: coefficient is negative")
        entries.append(entry)
    if not entries:
        raise StatsError(f"{path}: no entries")
    return entries


# aocv.txt

def fit_text(fit, measured):
    if fit is None:
        return f"none ({measured} depths, {FIT_DEPTHS} needed)"
    return f"a {format_number(fit.a)} b {format_number(fit.b)}"


def write_aocv(path, tables, header, library="*"):
    lines = header_lines(header) + [f"version: {AOCV_VERSION}"]
    for cell, table in sorted(tables.items()):
        depths = table["depths"]
        for kind in ("early", "late"):
            lines += [""]
            lines += [f"# fit {edge} launch: {fit_text(table['fit'][edge], table['measured'])}" for edge in EDGES]
            lines += [
                f"# measured to depth {table['measured']}, fitted beyond",
                f"# launch edge: {' '.join(table[kind + '_edge'][d] for d in depths)}",
                "object_type: lib_cell",
                "rf_type: rise fall",
                "delay_type: cell",
                f"derate_type: {kind}",
                f"object_spec: {library}/{cell}",
                f"depth: {' '.join(str(d) for d in depths)}",
                f"table: {' '.join(format_number(table[kind][d]) for d in depths)}",
            ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def depth_row(text, where):
    depths = [parse_integer(word, where) for word in text.split()]
    if not depths or depths[0] < 1 or any(b <= a for a, b in zip(depths, depths[1:])):
        raise StatsError(f"{where}: depths are not positive and increasing")
    return depths


def derate_row(depths, text, kind, where):
    values = [parse_number(word, where) for word in text.split()]
    if len(values) != len(depths):
        raise StatsError(f"{where}: {len(values)} values for {len(depths)} depths")
    for depth, value in zip(depths, values):
        if kind == "early" and not 0.0 < value <= 1.0:
            raise StatsError(f"{where}: early derate {value!r} at depth {depth} is not in (0, 1]")
        if kind == "late" and value < 1.0:
            raise StatsError(f"{where}: late derate {value!r} at depth {depth} is below 1")
    return dict(zip(depths, values))


def complete(result, path):
    if not result:
        raise StatsError(f"{path}: no tables")
    for cell, kinds in result.items():
        for kind in ("early", "late"):
            if kind not in kinds:
                raise StatsError(f"{path}: {cell} has no {kind} table")
        if list(kinds["early"]) != list(kinds["late"]):
            raise StatsError(f"{path}: {cell} early and late differ in depth")
    return result


def read_aocv(path):
    """{cell: {"early": {depth: value}, "late": {depth: value}}}."""
    lines = read_lines(path)
    parse_header(lines, path)
    check_version(lines, path, AOCV_VERSION)
    result = {}
    for line_number, block, _ in key_value_blocks(lines, len(HEADER_KEYS) + 1, path):
        check_block_keys(block, AOCV_KEYS, line_number, path)
        fixed = {"object_type": "lib_cell", "rf_type": "rise fall", "delay_type": "cell"}
        for key, value in fixed.items():
            if " ".join(block[key].split()) != value:
                raise StatsError(f"{path}:{line_number}: {key} is {block[key]!r}, expected {value}")
        kind = block["derate_type"]
        if kind not in ("early", "late"):
            raise StatsError(f"{path}:{line_number}: derate_type {kind!r} is not early or late")
        cell = spec_cell(block["object_spec"], line_number, path)
        if kind in result.get(cell, {}):
            raise StatsError(f"{path}:{line_number}: a second {kind} table for {cell}")
        depths = depth_row(block["depth"], f"{path}:{line_number}")
        result.setdefault(cell, {})[kind] = derate_row(depths, block["table"], kind, f"{path}:{line_number}")
    return complete(result, path)


# ring_derate.txt

def write_ring(path, tables, header):
    lines = header_lines(header)
    for cell, table in sorted(tables.items()):
        depths = table["depths"]
        lines += [
            "",
            f"# fit rise plus fall launch: {fit_text(table['fit'], table['measured'])}",
            f"# measured to depth {table['measured']}, fitted beyond",
            f"cell {cell}",
            f"depth {' '.join(str(d) for d in depths)}",
            f"early {' '.join(format_number(table['early'][d]) for d in depths)}",
            f"late {' '.join(format_number(table['late'][d]) for d in depths)}",
        ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_ring(path):
    """{cell: {"early": {depth: value}, "late": {depth: value}}} of the two-edge sum."""
    lines = read_lines(path)
    parse_header(lines, path)
    rows = []
    for line_number, line in enumerate(lines[len(HEADER_KEYS):], len(HEADER_KEYS) + 1):
        if line.strip() and not line.lstrip().startswith("#"):
            rows.append((line_number, line.split()))
    if len(rows) % 4:
        raise StatsError(f"{path}: blocks of cell, depth, early and late rows are incomplete")

    result = {}
    for start in range(0, len(rows), 4):
        block = rows[start:start + 4]
        for (line_number, words), label in zip(block, ("cell", "depth", "early", "late")):
            if words[0] != label:
                raise StatsError(f"{path}:{line_number}: expected a {label} row")
        (cell_line, cell_words), (depth_line, depth_words) = block[:2]
        if len(cell_words) != 2:
            raise StatsError(f"{path}:{cell_line}: expected 'cell NAME'")
        cell = cell_words[1]
        if cell in result:
            raise StatsError(f"{path}:{cell_line}: {cell} appears twice")
        depths = depth_row(" ".join(depth_words[1:]), f"{path}:{depth_line}")
        result[cell] = {}
        for (line_number, words), kind in zip(block[2:], ("early", "late")):
            result[cell][kind] = derate_row(depths, " ".join(words[1:]), kind, f"{path}:{line_number}")
    return complete(result, path)
