import argparse
import json
import os
import sys

from . import decks, kit, netlist
from .logic import arcs as arcs_module
from .logic import ccc
from .logic import cell as cell_module

BUILD = "build"


def read_cell_list(path):
    try:
        with open(path) as handle:
            names = [line.split("#")[0].strip() for line in handle]
    except OSError as error:
        raise kit.KitError(f"cannot read cell list: {error}") from None
    names = [kit.full_name(n) for n in names if n]
    if not names:
        raise kit.KitError(f"{path}: no cells")
    return names


def command_arcs(args):
    views = [cell_module.load(cell, args.netlist) for cell in args.cells]
    errors = cell_module.dc_truth_table(views, os.path.join(BUILD, "arcs", "dc"))
    failed = bool(errors)
    for view in views:
        cell_module.write_json(view, os.path.join(BUILD, "arcs"))
        if args.json:
            print(json.dumps(view.to_json(), indent=1))
            continue
        print(f"cell {view.name}")
        print(f"  inputs  {' '.join(view.logic.inputs)}")
        for output, function in view.functions.items():
            print(f"  {output} = {function}")
        for arc in view.arcs:
            print(f"  arc {arc.related} -> {arc.output} {arc.sense}")
            for condition in arc.conditions:
                print(f"    when {condition.when() or '1'} {condition.sense}")
        for finding in view.findings:
            print(f"  finding {finding.kind}: {finding.text}")
    for error in errors:
        print(f"dc: {error}", file=sys.stderr)
    if args.check:
        for view in views:
            if any(f.kind in ("function", "arc-set", "pins") for f in view.findings):
                failed = True
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvoc", description="sky130 standard-cell characterisation")
    commands = parser.add_subparsers(dest="command", required=True)

    arcs = commands.add_parser("arcs", help="derive logic and arcs from the transistor netlist")
    arcs.add_argument("cells", nargs="+", metavar="CELL")
    arcs.add_argument("--check", action="store_true", help="exit non-zero on a function or arc-set difference")
    arcs.add_argument("--json", action="store_true")
    arcs.add_argument("--netlist", metavar="FILE")
    arcs.set_defaults(handler=command_arcs)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, netlist.NetlistError, ccc.LogicError, arcs_module.ExpressionError,
            decks.SimulationError) as error:
        print(f"uvoc {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
