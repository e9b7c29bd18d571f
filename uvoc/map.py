import argparse
import collections
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass

TIMEOUT = 300
BUILD = os.path.join("build", "map")

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
_SEQUENTIAL = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.M)
_ERROR = re.compile(r"^(?:ERROR:.*|ABC:.*\berror\b.*)$", re.M | re.I)


class MapError(Exception):
    pass


@dataclass
class Library:
    path: str
    cells: set
    sequential: bool
    digest: str


def read_library(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MapError(f"cannot read {path}: {error.strerror}") from None
    text = data.decode("utf-8", errors="replace")
    cells = set(_CELL.findall(text))
    if not cells:
        raise MapError(f"{path}: no cell groups")
    return Library(os.path.abspath(path), cells, bool(_SEQUENTIAL.search(text)),
                   hashlib.sha256(data).hexdigest()[:16])


def yosys_errors(log):
    return [line.strip() for line in _ERROR.findall(log)]


def script(design, top, library, netlist):
    lines = [f'read_verilog "{design}"', f"synth -top {top} -flatten"]
    if library.sequential:
        lines.append(f'dfflibmap -liberty "{library.path}"')

    # abc caches the converted library by path and whole-second mtime, so a library rewritten in
    # place can be mapped with its old cells. A -dont_use pattern that matches no cell puts the
    # content hash into the cache key.
    lines += [f'abc -dont_use uvoc_{library.digest} -liberty "{library.path}"',
              "opt_clean",
              f'stat -liberty "{library.path}"',
              f'write_json "{netlist}"',
              f'write_verilog -noattr "{netlist[:-len(".json")]}.v"']
    return "\n".join(lines) + "\n"


def read_netlist(path, top, cells):
    """Mapped cell counts of the top module in a Yosys JSON netlist."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MapError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MapError(f"{path}: not a JSON netlist ({error})") from None

    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not isinstance(modules.get(top), dict):
        raise MapError(f"{path}: no module {top}")
    instances = modules[top].get("cells")
    if not isinstance(instances, dict):
        raise MapError(f"{path}: module {top} has no cell list")

    counts = collections.Counter()
    internal = set()
    foreign = set()
    for name, instance in instances.items():
        kind = instance.get("type") if isinstance(instance, dict) else None
        if not isinstance(kind, str) or not kind:
            raise MapError(f"{path}: instance {name} has no cell type")
        if kind.startswith("$"):
            internal.add(kind)
        elif kind not in cells:
            foreign.add(kind)
        counts[kind] += 1

    if internal:
        raise MapError(f"{path}: internal cells left unmapped: {' '.join(sorted(internal))}")
    if foreign:
        raise MapError(f"{path}: cells not in the library: {' '.join(sorted(foreign))}")
    if not counts:
        raise MapError(f"{path}: {top} mapped to no cells")
    return dict(sorted(counts.items()))


def run_yosys(script_path, folder, log_path, timeout):
    # abc hangs when TERM is unset or dumb and TMPDIR is long, so both are set here
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    try:
        process = subprocess.Popen(["yosys", "-s", os.path.basename(script_path)], cwd=folder,
                                   env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
    except FileNotFoundError:
        raise MapError("yosys is not on PATH") from None

    # yosys-abc runs in the same session, so the whole group goes on a time-out
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        log, _ = process.communicate()
        with open(log_path, "w") as handle:
            handle.write(log)
        raise MapError(f"yosys did not finish within {timeout:g} s; see {log_path}") from None

    with open(log_path, "w") as handle:
        handle.write(log)
    return process.returncode, log


def map_design(design, liberty, folder=BUILD, top=None, timeout=TIMEOUT):
    """Map one design on one Liberty file and return its cell counts by cell name."""
    top = top or os.path.splitext(os.path.basename(design))[0]
    if not os.path.isfile(design):
        raise MapError(f"cannot read {design}")
    library = read_library(liberty)

    os.makedirs(folder, exist_ok=True)
    netlist = os.path.abspath(os.path.join(folder, f"{top}.json"))
    log_path = os.path.join(folder, f"{top}.log")
    script_path = os.path.join(folder, f"{top}.ys")
    if os.path.exists(netlist):
        os.remove(netlist)
    with open(script_path, "w") as handle:
        handle.write(script(os.path.abspath(design), top, library, netlist))

    code, log = run_yosys(script_path, folder, log_path, timeout)
    errors = yosys_errors(log)
    if code != 0 or errors:
        detail = errors[0] if errors else "no ERROR line"
        raise MapError(f"yosys exit {code}: {detail}; see {log_path}")
    if not os.path.exists(netlist):
        raise MapError(f"yosys wrote no netlist {netlist}; see {log_path}")
    return read_netlist(netlist, top, library.cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uvoc.map",
                                     description="Map designs with Yosys abc on one Liberty file.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--output", default=BUILD, help="folder for scripts, logs and netlists")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds per design")
    parser.add_argument("designs", nargs="+", metavar="DESIGN.v",
                        help="one top module each, named as the file")
    args = parser.parse_args(argv)

    failed = False
    for design in args.designs:
        top = os.path.splitext(os.path.basename(design))[0]
        try:
            counts = map_design(design, args.liberty, args.output, top, args.timeout)
        except MapError as error:
            print(f"{top}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{top}: {sum(counts.values())} cells on {os.path.basename(args.liberty)}")
        for cell, count in counts.items():
            print(f"  {cell:<32} {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
