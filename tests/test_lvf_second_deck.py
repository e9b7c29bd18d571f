import glob
import json
import os
import re
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from uvoc import report as uvoc_report
from uvoc.liberty import read
from uvoc.logic import cell as cell_module
from uvoc.stats import lvf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tests", "cases", "lvf", "sigma_deck.sp")
CORNER = os.environ.get("UVOC_LVF_CORNER", "tt_025C_1v80")
SPLIT = os.path.join(ROOT, "build", "lib", CORNER)
RECORD = os.path.join(ROOT, "build", "lvf", CORNER, "second_deck.json")

SAMPLES = 100
SEEDS = [628000 + k for k in range(SAMPLES)]
PROCESSES = 2
TOLERANCE = 0.30
# the bound plus three standard errors of two 100-sample estimates
LEAST_RATIO = 1.6
OFFSET_NS = 0.1
SIGMA_TABLES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall")
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; source scripts/install first")
    netlist = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    models = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    for path in (netlist, models):
        if not os.path.isfile(path):
            pytest.fail(f"kit file {path} is missing")
    return netlist, models


def subckt(netlist, cell):
    """(pins, text) of the cell's subcircuit in the kit netlist."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt {cell}\s+(.*?)$.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split(), match.group(0)


def section(models, name):
    """The parameters and continuous model files of one section of the combined models; its discrete-device
    includes are left out, which the standard cells do not use."""
    with open(models) as handle:
        text = handle.read()
    match = re.search(rf"^\.lib {name}\s*$(.*?)^\.endl {name}", text, re.M | re.S)
    if not match:
        pytest.fail(f"{models} holds no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and "continuous/" in line:
            name = line.split(None, 1)[1].strip("\"'")
            lines.append(f".include {os.path.join(os.path.dirname(models), name)}")
    if not any("MC_MM_SWITCH=1" in line for line in lines):
        pytest.fail(f"section {name} of {models} does not switch mismatch on")
    return "\n".join(lines)


def number(group, name):
    return float(read.text(group[name]))


def candidates(path):
    """Every (ratio, group, point) of one written cell, for groups that carry one condition's own sigma:
    conditional groups, and default groups of arcs that have no conditional group."""
    library = read.Library.read(path)
    found = []
    for name in library.cell_names():
        cell = library.cell(name)
        timings = cell.timings()
        conditional = {(pin, read.text(t["related_pin"])) for pin, t in timings if t["when"] is not None}
        for pin, timing in timings:
            related = read.text(timing["related_pin"])
            if timing["when"] is None and (pin, related) in conditional:
                continue
            if not all(timing.get_groups(table) for table in SIGMA_TABLES):
                continue
            slews, loads, rise = cell.raw_table(timing, SIGMA_TABLES[0])
            _, _, fall = cell.raw_table(timing, SIGMA_TABLES[1])
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    if min(rise[i][j], fall[i][j]) <= 0:
                        continue
                    ratio = max(rise[i][j] / fall[i][j], fall[i][j] / rise[i][j])
                    found.append((ratio, {"path": path, "cell": name, "output": pin, "related": related,
                                          "when": read.text(timing["when"]) if timing["when"] is not None else "",
                                          "sense": read.text(timing["timing_sense"]), "slew": slew, "load": load,
                                          "point": (i, j), "sigma": {"rise": rise[i][j], "fall": fall[i][j]}}))
    return found


def side_values(chosen):
    """The side pins of the group: from its when, or from the netlist's one condition of the arc."""
    if chosen["when"]:
        side = {}
        for literal in chosen["when"].split("&"):
            literal = literal.strip()
            side[literal.lstrip("!")] = 0 if literal.startswith("!") else 1
        return side
    arc = cell_module.load(chosen["cell"], corner=CORNER).arc(chosen["output"], chosen["related"])
    if len(arc.conditions) != 1:
        pytest.fail(f"{chosen['cell']} {chosen['related']}->{chosen['output']}: a default group of several conditions")
    return dict(arc.conditions[0].side)


def waveform(library, cell, pin, edge, slew, vdd):
    """The PWL text of the pin's written driver waveform row at the slew, offset by OFFSET_NS."""
    name, slews, levels, rows = library.cell(cell).driver_waveform_table(pin, edge)
    matching = [k for k, value in enumerate(slews) if abs(value - slew) <= 1e-9 * slew]
    if len(matching) != 1:
        pytest.fail(f"{cell} {pin} {edge}: driver waveform {name} has no row at {slew} ns")
    times = rows[matching[0]]
    start = 0.0 if edge == "rise" else vdd
    points = [f"0 {start:g}"] + [f"{(OFFSET_NS + t) * 1e-9:.9g} {(level if edge == 'rise' else 1 - level) * vdd:.9g}"
                                 for t, level in zip(times, levels)]
    return " ".join(points), times[-1]


def build_deck(chosen, seed, netlist, models):
    library = read.Library.read(chosen["path"])
    header = library.group
    vdd, temp = number(header, "nom_voltage"), number(header, "nom_temperature")
    process = CORNER.split("_")[0]
    pins, text = subckt(netlist, chosen["cell"])
    side = side_values(chosen)
    outputs = [pin for pin, group in library.cell(chosen["cell"]).signal_pins().items() if group["direction"] == "output"]
    nodes = []
    for pin in pins:
        if pin in POWER:
            nodes.append(POWER[pin])
        elif pin == chosen["related"]:
            nodes.append("in")
        elif pin in side:
            nodes.append("vdd" if side[pin] else "0")
        elif pin in outputs:
            nodes.append(f"out_{pin.lower()}")
        else:
            pytest.fail(f"{chosen['cell']} pin {pin} is neither related, side, output nor supply")

    # negative: a falling input gives the rising output
    edges = {}
    for out_edge in ("rise", "fall"):
        edges[out_edge] = out_edge if chosen["sense"] == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
    values = {"title": f"{chosen['cell']} {chosen['related']} to {chosen['output']} when {chosen['when'] or '1'}, "
                       f"seed {seed}",
              "seed": seed, "models": section(models, f"{process}_mm"), "cell": text, "temp": f"{temp:g}",
              "vdd": f"{vdd:g}", "output": f"out_{chosen['output'].lower()}",
              "instance": f"xcell {' '.join(nodes)} {chosen['cell']}",
              "loads": "\n".join(f"cload_{pin.lower()} out_{pin.lower()} 0 {chosen['load'] * 1e-12:.9g}"
                                 for pin in outputs)}
    ends = []
    for place, out_edge in (("first", "rise"), ("second", "fall")):
        in_edge = edges[out_edge]
        wave, end = waveform(library, chosen["cell"], chosen["related"], in_edge, chosen["slew"], vdd)
        ends.append(end)
        values.update({f"{place}_wave": wave, f"{place}_in": in_edge, f"{place}_out": out_edge,
                       f"{place}_in_level": f"{number(header, f'input_threshold_pct_{in_edge}') / 100 * vdd:.9g}",
                       f"{place}_out_level": f"{number(header, f'output_threshold_pct_{out_edge}') / 100 * vdd:.9g}"})
    # stop time from the nominal tables at the point, whose slew and load are grid values
    cell = library.cell(chosen["cell"])
    timing = cell.timing(chosen["output"], chosen["related"], chosen["when"] or None,
                         None if chosen["when"] else chosen["sense"])
    longest = 0.0
    for out_edge in ("rise", "fall"):
        slews, loads, delays = cell.raw_table(timing, f"cell_{out_edge}")
        _, _, transitions = cell.raw_table(timing, f"{out_edge}_transition")
        i = min(range(len(slews)), key=lambda k: abs(slews[k] - chosen["slew"]))
        j = min(range(len(loads)), key=lambda k: abs(loads[k] - chosen["load"]))
        longest = max(longest, abs(delays[i][j]) + transitions[i][j])
    values["stop"] = f"{(OFFSET_NS + max(ends) + 4 * longest + 0.2) * 1e-9:.9g}"
    with open(TEMPLATE) as handle:
        return string.Template(handle.read()).substitute(values)


def simulate(folder, seed, deck):
    """(rise, fall) output delay in seconds of one mismatch sample, from its own ngspice process."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, "sigma.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "sigma.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    delays = []
    for name in ("delay_first", "delay_second"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        value = float(found[0]) if len(found) == 1 and re.fullmatch(r"[-+0-9.eE]+", found[0]) else None
        if value is None:
            pytest.fail(f"seed {seed}: no {name} measured (ngspice exit {result.returncode}, see {log})")
        delays.append(value)
    return tuple(delays)


def chosen_group():
    files = sorted(glob.glob(os.path.join(SPLIT, "*.lib")))
    if not files:
        pytest.fail(f"no written Liberty under {SPLIT}")
    found = [entry for path in files for entry in candidates(path)]
    if not found:
        pytest.fail(f"no written Liberty under {SPLIT} carries sigma tables")
    ratio, chosen = max(found, key=lambda pair: pair[0])
    return ratio, chosen, len(found)


@pytest.mark.built
def test_sigma_per_edge_against_a_separate_deck(tmp_path):
    ratio, chosen, count = chosen_group()
    label = (f"{chosen['cell']} {chosen['related']}->{chosen['output']} when {chosen['when'] or '1'} at "
             f"{chosen['slew']:g} ns and {chosen['load']:g} pF")
    assert ratio >= LEAST_RATIO, (f"the two edges' sigmas differ at most {ratio:.3f} times ({label}, {count} groups "
                                  f"and points), less than {LEAST_RATIO}: take another cell's group")

    table = lvf.read_settings(os.path.join(ROOT, "build", "char", CORNER, chosen["cell"]))
    assert table is not None, f"{chosen['cell']} has sigma tables but no LVF run at {CORNER}"
    drawn = {lvf.sample_seed(table[1], sample, chosen["cell"]) for sample in range(table[0])}
    assert not drawn & set(SEEDS), f"seeds {sorted(drawn & set(SEEDS))} also drew samples of the tables"

    netlist, models = kit_files()

    # the seed must fix the draw, and another seed must change it
    with ThreadPoolExecutor(PROCESSES) as pool:
        check = list(pool.map(lambda item: simulate(tmp_path / f"check{item[0]}", item[1],
                                                    build_deck(chosen, item[1], netlist, models)),
                              enumerate([SEEDS[0], SEEDS[0], SEEDS[1]])))
        assert check[0] == check[1], f"seed {SEEDS[0]} gave {check[0]} and then {check[1]}"
        assert check[0][0] != check[2][0] and check[0][1] != check[2][1], \
            f"seeds {SEEDS[0]} and {SEEDS[1]} gave {check[0]} and {check[2]}"
        delays = check[:1] + check[2:] + list(pool.map(
            lambda item: simulate(tmp_path / f"run{item[0]:03d}", item[1], build_deck(chosen, item[1], netlist, models)),
            enumerate(SEEDS[2:])))

    rows = []
    for index, out_edge in enumerate(("rise", "fall")):
        values = numpy.array([sample[index] for sample in delays]) * 1e9
        sigma = float(numpy.std(values, ddof=1))
        written = chosen["sigma"][out_edge]
        error = (written - sigma) / sigma
        rows.append({"out_edge": out_edge, "deck_mean_ns": float(numpy.mean(values)), "deck_sigma_ns": sigma,
                     "lvf_sigma_ns": written, "error": error, "passed": abs(error) <= TOLERANCE})
    report = "; ".join(f"{row['out_edge']}: sigma {1000 * row['deck_sigma_ns']:.3f} ps here (mean "
                       f"{1000 * row['deck_mean_ns']:.2f} ps), {1000 * row['lvf_sigma_ns']:.3f} ps written, "
                       f"{100 * row['error']:+.1f}%" for row in rows)
    print(f"{label}, edges {ratio:.3f} times apart: {report}")
    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    with open(RECORD, "w") as handle:
        json.dump({"proof": "second_deck", "corner": CORNER, "cell": chosen["cell"], "related": chosen["related"],
                   "output": chosen["output"], "when": chosen["when"], "slew_ns": chosen["slew"],
                   "load_pf": chosen["load"], "ratio": ratio, "samples": SAMPLES, "seeds": [SEEDS[0], SEEDS[-1]],
                   "rows": rows, "misses": sum(not row["passed"] for row in rows),
                   "command": f"UVOC_LVF_CORNER={CORNER} python -m pytest tests/test_lvf_second_deck.py",
                   "commit": uvoc_report.commit()}, handle, indent=1)
    for row in rows:
        assert row["passed"], f"{label}, {row['out_edge']}: {report}"
