import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from uvoc.stats.derates import StatsError, read_pocv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "mc", "tt_025C_1v80", "seed7")
POCV = os.path.join(RUN, "pocv.csv")
CELL = "sky130_fd_sc_hd__xnor2_1"

SAMPLES = 100
SEEDS = [424242 + k for k in range(SAMPLES)]
PROCESSES = 2
TOLERANCE = 0.30

VDD = 1.8
RAMP_START = 50e-12
RAMP_TIME = 10e-12
STEP = 1e-12
MAX_STEP = 5e-12
STOP = 1.5e-9

# pin order of the kit subcircuit: A B VGND VNB VPB VPWR Y
INSTANCES = [("xtwin", "ramp", "a_in", "0"), ("xcell", "a_in", "y", "0")] + [
    (f"xload{k}", "y", f"open{k}", "0") for k in range(3)]


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; source scripts/install first")
    netlist = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    models = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    for path in (netlist, models):
        if not os.path.isfile(path):
            pytest.fail(f"kit file {path} is missing")
    return netlist, models


def subckt_text(netlist):
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"{netlist} holds no subcircuit {CELL}")
    return match.group(0)


def section_lines(models):
    """The tt_mm section's parameters and continuous model files; its legacy discrete-device includes
    (corners/, rescap/) are left out because they take about ten seconds to load and the cell uses none."""
    with open(models) as handle:
        text = handle.read()
    match = re.search(r"^\.lib tt_mm\s*$(.*?)^\.endl tt_mm", text, re.M | re.S)
    if not match:
        pytest.fail(f"{models} holds no tt_mm section")
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and "continuous/" in line:
            name = line.split(None, 1)[1].strip("\"'")
            lines.append(f".include {os.path.join(os.path.dirname(models), name)}")
    if not any("models_fet" in line for line in lines) or not any("MC_MM_SWITCH=1" in line for line in lines):
        pytest.fail(f"the tt_mm section of {models} lacks the FET models or the mismatch switch")
    return "\n".join(lines)


def ramp(falling):
    low, high = (VDD, 0.0) if falling else (0.0, VDD)
    return f"0 {low} {RAMP_START:g} {low} {RAMP_START + RAMP_TIME:g} {high}"


def deck(seed, cell_text, models):
    half = VDD / 2
    lines = [f"* {CELL} A to Y with B low, twin driven, fanout 3, mismatch seed {seed}",
             f".option seed={seed}",
             section_lines(models),
             cell_text,
             ".temp 25",
             f"vsupply vdd 0 {VDD}",
             f"vramp ramp 0 pwl({ramp(falling=True)})"]
    for name, pin_a, pin_y, pin_b in INSTANCES:
        lines.append(f"{name} {pin_a} {pin_b} 0 0 vdd vdd {pin_y} {CELL}")

    # the twin inverts, so a falling ramp gives the cell a rising A
    lines += [".control",
              f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
              f"meas tran delay_rise trig v(a_in) val={half} rise=1 targ v(y) val={half} fall=1",
              f"alter @vramp[pwl] = [ {ramp(falling=False)} ]",
              f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
              f"meas tran delay_fall trig v(a_in) val={half} fall=1 targ v(y) val={half} rise=1",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, seed, cell_text, models):
    """(rise, fall) delay in seconds of one mismatch sample, from its own ngspice process."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write(deck(seed, cell_text, models))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    delays = []
    for edge in ("rise", "fall"):
        found = re.findall(rf"^delay_{edge}\s*=\s*(\S+)", result.stdout, re.M)
        value = float(found[0]) if len(found) == 1 and re.fullmatch(r"[-+0-9.eE]+", found[0]) else None
        if value is None or not value > 0.0:
            pytest.fail(f"seed {seed}: no {edge} delay measured (ngspice exit {result.returncode}, see {log})")
        delays.append(value)
    return tuple(delays)


def simulate_all(folder, seeds, cell_text, models):
    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = [pool.submit(simulate, os.path.join(folder, f"run{k:03d}_{seed}"), seed, cell_text, models)
                for k, seed in enumerate(seeds)]
        return [job.result() for job in jobs]


def pocv_rows():
    if not os.path.isfile(POCV):
        pytest.fail(f"{POCV} is missing; run uvoc mc --samples 100 --seed 7 first")
    try:
        rows = read_pocv(POCV)
    except StatsError as error:
        pytest.fail(f"{POCV}: {error}")
    found = {}
    for row in rows:
        if (row["cell"], row["related"], row["output"], row["when"]) == (CELL, "A", "Y", "!B"):
            found[row["in_edge"]] = row
    missing = [edge for edge in ("rise", "fall") if edge not in found]
    if missing:
        pytest.fail(f"{POCV} has no row for {CELL} A -> Y when !B, in_edge {' and '.join(missing)}")
    for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        if found[in_edge]["out_edge"] != out_edge:
            pytest.fail(f"{POCV}: {CELL} A -> Y when !B in_edge {in_edge} gives out_edge "
                        f"{found[in_edge]['out_edge']}, the arc inverts")
    return found


def deck_seeds():
    where = os.path.join(RUN, "seeds.json")
    if not os.path.isfile(where):
        return set()
    with open(where) as handle:
        return set(json.load(handle).get("deck_seeds", []))


@pytest.mark.built
def test_pocv_sigma_against_a_separate_deck(tmp_path):
    rows = pocv_rows()
    shared = sorted(set(SEEDS) & deck_seeds())
    assert not shared, f"seeds {shared} are also deck seeds of {RUN}"
    netlist, models = kit_paths()
    cell_text = subckt_text(netlist)

    # the seed must fix the draw, and another seed must change it
    first, again, second = simulate_all(tmp_path / "seed_check", [SEEDS[0], SEEDS[0], SEEDS[1]], cell_text, models)
    assert first == again, f"seed {SEEDS[0]} gave {first} and then {again}"
    assert first[0] != second[0] and first[1] != second[1], \
        f"seeds {SEEDS[0]} and {SEEDS[1]} gave {first} and {second}"

    delays = [first, second] + simulate_all(tmp_path / "samples", SEEDS[2:], cell_text, models)
    measured = {}
    for index, edge in enumerate(("rise", "fall")):
        values = numpy.array([sample[index] for sample in delays]) * 1e9
        measured[edge] = (float(numpy.mean(values)), float(numpy.std(values, ddof=1)))
    report = "; ".join(f"A {edge}: mean {mean:.6f} ns sigma {sigma:.6f} ns here, mean {rows[edge]['mean_ns']:.6f} ns "
                       f"sigma {rows[edge]['sigma_ns']:.6f} ns in pocv.csv" for edge, (mean, sigma) in measured.items())
    print(report)

    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mean, sigma = measured[edge]
        expected = rows[edge]["sigma_ns"]
        assert abs(sigma - expected) <= TOLERANCE * expected, \
            f"A {edge}: sigma {sigma:.6f} ns is not within 30% of {expected:.6f} ns ({report})"

        # the two edges' sigma_ns lie within about 7% of each other, too close for 100 samples to tell
        # apart, so a swapped edge is caught by sigma/mean, which differs about 2.4 times between them
        ratio = sigma / mean
        assert abs(ratio - rows[edge]["sigma_over_mean"]) < abs(ratio - rows[other]["sigma_over_mean"]), \
            f"A {edge}: sigma/mean {ratio:.5f} is nearer the {other} row ({report})"
