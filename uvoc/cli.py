import argparse
import os
import sys

from . import decks, kit, netlist, report
from .char import bench, measure, plan, run, store, tables, twin, waveform, write
from .extract import magic
from .liberty import check, read
from .logic import arcs as arcs_module
from .logic import ccc
from .logic import cell
from .ring import build as ring_build
from .ring import locate as ring_locate
from .ring import run as ring_run
from .sta import path, runner, verilog
from .stats import derates, lvf, mc as mc_module

ERRORS = (kit.KitError, netlist.NetlistError, ccc.LogicError, arcs_module.ExpressionError, decks.SimulationError,
          measure.MeasureError, store.StoreError, tables.TableError, twin.SearchError, waveform.WaveformError,
          check.CheckError, read.LibertyError, magic.ExtractError, bench.BenchError, path.PathError, verilog.VerilogError,
          runner.StaError, ring_build.RingError, ring_locate.LocateError, mc_module.McError, derates.StatsError, lvf.LvfError,
          report.ReportError)


def joined_values(argv):
    """--temps -40,27,85 as --temps=-40,27,85, and --vdd likewise: argparse takes a value that starts
    with '-' and is not a single number for an option."""
    result = []
    index = 0
    while index < len(argv):
        if argv[index] in ("--temps", "--vdd") and index + 1 < len(argv) and argv[index + 1].startswith("-"):
            result.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
            continue
        result.append(argv[index])
        index += 1
    return result


def library_option(parser):
    parser.add_argument("--library", metavar="KIT",
                        help=f"cell library of the kit, found under $PDK_ROOT (default {kit.LIBRARY})")


def grids_option(parser):
    parser.add_argument("--grids", metavar="FILE", help="grid file (default uvoc/grids/KIT.json)")


def build_parser():
    parser = argparse.ArgumentParser(prog="uvoc", description="sky130 standard-cell characterisation")
    commands = parser.add_subparsers(dest="command", required=True)

    arcs = commands.add_parser("arcs", help="derive logic and arcs from the transistor netlist")
    arcs.add_argument("cells", nargs="+", metavar="CELL")
    arcs.add_argument("--check", action="store_true", help="exit non-zero on a function, arc-set or when difference")
    arcs.add_argument("--json", action="store_true")
    arcs.add_argument("--netlist", metavar="FILE", help="SPICE netlist, or CDL where its name ends in .cdl")
    library_option(arcs)
    arcs.set_defaults(entry=cell.command)

    extract = commands.add_parser("extract", help="extract cells from the kit's Magic views into build/extract")
    extract.add_argument("cells", nargs="+", metavar="CELL")
    extract.add_argument("--jobs", type=int, default=0)
    extract.set_defaults(entry=magic.command)

    char = commands.add_parser("char", help="measure every arc and write Liberty")
    char.add_argument("--cells", action="append", metavar="FILE", help="a cell list; may be given more than once")
    char.add_argument("--cell", action="append", default=[], metavar="NAME")
    char.add_argument("--corners", default="tt", metavar="P,...")
    char.add_argument("--temps", default="25", metavar="T,...")
    char.add_argument("--vdd", metavar="V,...", help="supplies, each a corner of every process and temperature "
                                                   "(default: the process's own)")
    char.add_argument("--stage", choices=measure.STAGES, default="twin")
    char.add_argument("--netlist", metavar="FILE")
    grids_option(char)
    library_option(char)
    char.add_argument("--jobs", type=int, default=0)
    char.add_argument("--plan", action="store_true", help="print one command per job and stop")
    char.add_argument("--no-write", action="store_true")
    char.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                      help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    char.set_defaults(entry=run.char)

    refine = commands.add_parser("grid", help="refine the index grids by measuring interval centres")
    refine.add_argument("--cells", action="append", required=True, metavar="FILE")
    refine.add_argument("--corners", default="tt", metavar="P,...")
    refine.add_argument("--temps", default="25", metavar="T,...")
    refine.add_argument("--vdd", metavar="V,...", help="supplies, each a corner of every process and temperature "
                                                     "(default: the process's own)")
    grids_option(refine)
    library_option(refine)
    refine.add_argument("--jobs", type=int, default=0)
    refine.add_argument("--restart", action="store_true", help="start again from the kit's index, or with --own "
                                                               "from the kit Liberty's entry")
    refine.add_argument("--own", action="store_true",
                        help="refine an entry of each corner's own, keyed by the corner, which uvoc char then takes "
                             "there instead of its kit Liberty's entry")
    refine.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                        help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    refine.set_defaults(entry=run.grid)

    writer = commands.add_parser("write", help="write Liberty from stored points")
    writer.add_argument("--corner", required=True)
    writer.add_argument("--vdd", metavar="V,...", help="one supply for the corner, or several, each a corner of "
                                                     "its process and temperature")
    writer.add_argument("--cells", action="append", metavar="FILE")
    grids_option(writer)
    library_option(writer)
    writer.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                        help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    writer.set_defaults(entry=write.command)

    checker = commands.add_parser("check", help="written tables against the stored points, senses against the arcs")
    checker.add_argument("--corner", required=True)
    checker.add_argument("--vdd", metavar="V,...", help="one supply for the corner, or several, each a corner of "
                                                      "its process and temperature")
    checker.add_argument("--lib", metavar="FOLDER", help="split Liberty files (default build/lib/CORNER, "
                                                         "build/lib/KIT/CORNER for another kit than the default)")
    grids_option(checker)
    library_option(checker)
    checker.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                         help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    checker.set_defaults(entry=check.command)

    timed = commands.add_parser("path", help="OpenSTA's worst paths of mapped designs against ngspice")
    timed.add_argument("--design", action="append", required=True, metavar="FILE.v",
                       help="a mapped structural netlist; repeat for more designs")
    timed.add_argument("--lib", help="Liberty glob (default build/lib/CORNER/*.lib)")
    timed.add_argument("--corner", default="tt_025C_1v80")
    timed.add_argument("--worst", type=int, default=2, metavar="N",
                       help="paths with a sensitising vector timed per launch edge and design")
    timed.add_argument("--load", type=float, default=path.LOAD * 1e15, help="output port load in fF")
    timed.add_argument("--slew", type=float, metavar="PS",
                       help="input slew in ps, which must be a row of the first cell's driver waveform (default: "
                            f"row {path.SLEW_ROW + 1} of the corner's driver waveforms of the pins that the input "
                            "ports drive, which must all hold the same slew there: 53.1329 ps at tt, ff, sf and fs and "
                            "79.3701 ps at ss for the nine cells)")
    timed.add_argument("--report", metavar="FILE.md", help="write the path tables there")
    timed.set_defaults(entry=path.command)

    documents = commands.add_parser("bench", help="documents' bench against table lookup")
    documents.add_argument("--corner", required=True)
    documents.add_argument("--lib", help="Liberty glob (default build/lib/CORNER/*.lib, "
                                         "build/lib/KIT/CORNER/*.lib for another kit than the default)")
    documents.add_argument("--capacitance", metavar="CELL:PIN",
                           help="input whose written capacitance is simulated against the real pin (default: "
                                "xnor2_1:A of the kit where the library holds xnor2_1, else the first input by name "
                                "of the first cell by name whose twin drives from one output)")
    documents.add_argument("--limit", metavar="CELL:PIN",
                           help="output whose max_capacitance is simulated again where an arc sets its limit, "
                                "else the first output by name where one does (default: xnor2_1:Y of the kit where "
                                "the library holds xnor2_1, else the first output by name)")
    library_option(documents)
    documents.add_argument("--name", metavar="NAME",
                           help="record the run as build/bench/CORNER/NAME.json and write no report (default: "
                                "bench.json and reports/bench_CORNER.md)")
    documents.add_argument("--jobs", type=int, default=0)
    documents.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                           help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    documents.set_defaults(entry=bench.command)

    mc = commands.add_parser("mc", help="Monte Carlo of mismatch: POCV sigma and AOCV derates")
    mc.add_argument("--samples", type=int, default=100)
    mc.add_argument("--seed", type=int, required=True)
    mc.add_argument("--depth", help="chain depths, 1..D (default 1..10)")
    mc.add_argument("--corner", default=mc_module.CORNER)
    mc.add_argument("--cells", action="append", metavar="FILE",
                    help="a cell list (default: the six cells, or their twins in the kit)")
    mc.add_argument("--chain", metavar="CELL,...", help="chain only these cells (default: every cell)")
    mc.add_argument("--no-arcs", action="store_true", help="chains only")
    mc.add_argument("--no-chain", action="store_true", help="arcs only")
    mc.add_argument("--extra-depths", default="", metavar="D,...", help="fitted depths beyond D, in aocv.txt")
    mc.add_argument("--name", help="run folder under build/mc/CORNER (default: seedN)")
    mc.add_argument("--jobs", type=int, default=0)
    mc.add_argument("--plan", action="store_true", help="print the decks of one sample and stop")
    mc.add_argument("--lvf", action="store_true",
                    help="sigma of every timing group's delay and transition at the first, middle and last index "
                         "slew and load, for the LVF tables of uvoc write (default cells: those characterised at "
                         "the corner)")
    library_option(mc)
    mc.set_defaults(entry=lambda args: (lvf.command if args.lvf else mc_module.command)(args))

    ring = commands.add_parser(
        "ring", help="ring period in ngspice against OpenSTA",
        description="Builds a ring of N instances of CELL, in which each output drives the related pin of the "
                    "next stage, and compares its period in ngspice with OpenSTA's on the written Liberty of the "
                    "corner. The related pin is the one input that --side leaves open, and the side pins are tied "
                    "to the rails. The side values must equal a condition derived from the netlist under which the "
                    "arc from the related pin is negative unate, otherwise uvoc stops and lists the inverting "
                    "conditions. For a cell with two outputs (fa_1), the output is the first by name whose arc "
                    "from the related pin is negative under the side values, and the other output is left open.")
    ring.add_argument("cell", metavar="CELL")
    ring.add_argument("--stages", type=int, required=True, metavar="N", help="stage count, odd and at least 3")
    ring.add_argument("--side", default="", metavar="PIN=V,...",
                      help="level (0 or 1) of every input but the related pin")
    ring.add_argument("--corner", default="tt_025C_1v80")
    ring.add_argument("--flavour", choices=plan.FLAVOURS, default="plain",
                      help="netlists to simulate: the kit's (plain) or uvoc extract's (extracted)")
    library_option(ring)
    ring.set_defaults(entry=ring_run.command)

    locate = commands.add_parser("locate", help="measured ring periods onto the speed parameter S and the skew K")
    locate.add_argument("periods", metavar="PERIODS.csv")
    locate.add_argument("--report", metavar="FILE", help="also simulate the plain rings and write the report here")
    locate.add_argument("--jobs", type=int, default=0)
    locate.set_defaults(entry=ring_locate.command)

    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(joined_values(argv))
    args.line = " ".join(["uvoc"] + argv)
    try:
        kit.select(getattr(args, "library", None))
        if "grids" in args and args.grids is None:
            args.grids = plan.grids_path()
        return args.entry(args)
    except ERRORS as error:
        print(f"uvoc {args.command}: {error}", file=sys.stderr)
        return 2
    finally:
        kit.select(None)


if __name__ == "__main__":
    sys.exit(main())
