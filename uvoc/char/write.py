import glob
import json
import os

from .. import kit
from ..liberty import writer
from ..stats import lvf
from . import measure, tables
from .plan import (characterised, corner_library, lib_folder, library_name, named_corners, read_cell_list,
                   stored_plan)


def write_corner(corner, cells, grids, flavour="plain"):
    contexts = []
    supplies = {}
    omitted_all = []
    limits = {}
    folder = lib_folder(corner, flavour)
    os.makedirs(folder, exist_ok=True)
    without = lvf.read_without_sigma(folder)
    stray = sorted(without - set(cells))
    if stray:
        raise lvf.LvfError(f"{os.path.join(folder, lvf.WITHOUT_SIGMA)} lists {', '.join(stray)}, which this write "
                           f"does not write")
    for cell in cells:
        plan, omitted = stored_plan(corner, cell, grids, flavour)
        sigmas = None if cell in without else lvf.stored_sigmas(plan, omitted)
        timings = tables.assemble(plan, plan.store.points, omitted, sigmas)
        capacitance = tables.capacitances(plan, plan.capacitance_rows()[0], plan.store.points)
        width, height = kit.lef_size(plan.view.name)
        transition = float(plan.header["default_max_transition"])
        found = tables.output_limits(plan, timings, transition)
        for output, (load, label) in found.items():
            limits[f"{cell}/{output}"] = {"max_capacitance_pf": load, "default_max_transition_ns": transition,
                                          "related": label and label[0], "when": label and label[1],
                                          "out_edge": label and label[2]}
        context = writer.cell_context(plan, timings, capacitance, width * height,
                                      {output: load for output, (load, label) in found.items()},
                                      sigmas[1] if sigmas else None)
        library = writer.library_context(library_name(plan.view.name, corner, flavour), corner, plan.header,
                                         plan.view.supplies)
        with open(os.path.join(folder, f"{plan.view.name}.lib"), "w") as handle:
            handle.write(writer.render(library, [context]))
        contexts.append(context)
        supplies.update(plan.view.supplies)
        omitted_all += [f"{cell}/{corner.name}/{related}-{output}" for output, related in sorted(omitted)]
    if contexts:
        library = writer.library_context(library_name(f"uvoc_{kit.library()}", corner, flavour), corner,
                                         kit.kit_header(kit.header_liberty(corner)), supplies)
        with open(corner_library(corner, flavour), "w") as handle:
            handle.write(writer.render(library, contexts))
    # a cell left out of this write must not stay behind in the split folder
    for path in glob.glob(os.path.join(folder, "*.lib")):
        if os.path.basename(path)[:-4] not in cells:
            os.remove(path)
    with open(os.path.join(folder, "limits.json"), "w") as handle:
        json.dump(limits, handle, indent=1)
    with open(os.path.join(folder, "omitted.txt"), "w") as handle:
        handle.writelines(f"{item}\n" for item in omitted_all)
    for item in omitted_all:
        print(f"omitted from the library: {item}")
    for cell in sorted(without):
        print(f"written without sigma tables ({lvf.WITHOUT_SIGMA}): {cell}")
    print(f"write {corner.name}{'' if flavour == 'plain' else f' {flavour}'}: {len(contexts)} cells")
    return 0


def command(args):
    grids = measure.load_grids(args.grids)
    for corner in named_corners(args.corner, args.vdd):
        cells = read_cell_list(args.cells) if args.cells else characterised(corner, args.flavour)
        kit.adopt(cells)
        code = write_corner(corner, cells, grids, args.flavour)
        if code:
            return code
    return 0
