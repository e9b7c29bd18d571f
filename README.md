# uvoc

uvoc characterises sky130 standard cells (sky130_fd_sc_hd) for the ring-oscillator bench. It reads a cell's transistor netlist from the kit, derives the cell's logic and timing arcs from the transistors, measures every arc in ngspice and writes Liberty that OpenSTA and Yosys read. Every number in the written Liberty comes from uvoc's own ngspice runs. The kit Liberty is read for its header, its index grids, its functions and its arc list, and for comparison, but none of its tables is copied.

The arcs come from the switch-level view of the netlist. Transistors are grouped into channel-connected components, each component's pull-up and pull-down networks are evaluated at every primary input vector in topological order, and a component that does not have exactly one network conducting at a reachable vector stops the run. The Boolean difference of each output with respect to each input gives one sensitising `when` condition per minterm of the other inputs, each with its own sense. The function and arc set are compared with the kit Liberty, and a DC truth table is run in ngspice.

Each input pin is driven by its own twin: the same cell, switched through the pin's slowest condition by a 10 ps ramp, with its load searched until its output slew is within 1% of each index slew. Index slews below the twin's reach take its zero-load shape scaled in time. The shapes are written as `normalized_driver_waveform` groups, and every table point is measured with an ideal PWL source that replays the row, so that a Liberty reader sees the waveform at which the point was measured. One transient holds one copy of the cell for every load of a row. Points are stored in `points.csv` under a key that hashes the whole rendered deck of their row (netlist, models, options, waveform, measure statements), the ngspice version and the model files, so a changed template, netlist or corner is measured afresh.

A cell with two outputs (fa_1) carries the same load on both, and one transient measures every output that its side values sensitise.

The default timing group of an arc carries, at each point, the delay and slew of its slowest condition. Conditional groups carry `when` and `sdf_cond`. Each cell is written to its own library, `build/lib/CORNER/CELL.lib`, named `CELL__CORNER`, and all cells of a corner also go to `build/lib/CORNER.lib`.

## Set-up

The kit must be at `$PDK_ROOT/sky130A`, and ngspice 45, OpenSTA (`sta`), Yosys and `signoff` must be on the path. uvoc needs Python 3.11 with numpy, scipy, networkx, sympy, jinja2, liberty-parser and pytest, all served by PyPI.

```
python3.11 -m venv .venv && .venv/bin/pip install -e . && . .venv/bin/activate
uvoc char --cells tests/cases/six.txt --corners tt --temps 25
tests/run
```

The second line is the main job: it characterises the six cells of the first release at tt_025C_1v80 and writes their Liberty. The third line runs the tests, the characterisation and the sign-off, and is what `.ci/run` calls after the install.

## Commands

| command | reads | writes |
|---|---|---|
| `uvoc arcs CELL... [--check] [--json] [--netlist FILE]` | kit netlist, kit Liberty | `build/arcs/CELL.json`, report on stdout |
| `uvoc grid --cells FILE` | kit index grids | `uvoc/grids/sky130_fd_sc_hd.json` (committed) |
| `uvoc char --cells FILE --corners P,... --temps T,... [--stage twin\|ramp] [--jobs N] [--plan]` | arcs, grids | `build/char/CORNER/CELL/points.csv`, then Liberty |
| `uvoc write --corner CORNER` | stored points | `build/lib/CORNER/CELL.lib`, `build/lib/CORNER.lib` |
| `uvoc path --verilog FILE --lib GLOB` | a structural netlist, written Liberty | OpenSTA arrivals against ngspice |

`uvoc arcs --check` exits 1 on a function or arc-set difference with the kit and 0 on condition findings alone. Bad input (an unknown cell, a garbled netlist, a cell that is not static CMOS, a loop) exits 2 with the reason. `uvoc char --plan` prints one command per cell and corner, which a cluster scheduler can run, and `uvoc write` merges their points.

## Sign-off

The project's sign-off is `signoff run signoff/uvoc.toml`, a tool that the project needs and does not write. Its configuration includes the locked limits in `signoff/uvoc.limits.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. What is not built or not met yet stands in `signoff/pending`, one row each with its reason, and CI prints that list. An accuracy check (the kit median, the points between the grid, the timed path) may not stand on it.

## Measurement settings

| setting | value |
|---|---|
| models | the section of `libs.tech/combined/sky130.lib.spice`, its `.param` and `continuous/` lines |
| transient | Gear integration, `trtol=0.15`, `chgtol=1e-16`, largest step 10 ps |
| delay | input to output crossing at the kit's `*_threshold_pct_*` |
| slew | between the slew thresholds, divided by `slew_derate_from_library` |
| deck size | at most 500 transistors |
| workers | one ngspice process and run folder each, one thread |

The legacy discrete models of a section (RF devices, SONOS, capacitors) are left out because they take about ten seconds to load and no standard cell uses them. The continuous FET models, which the cells use, are the same files.

The largest step is 10 ps for every row, also for input slews below 100 ps, because the points of the replayed waveform are breakpoints that resolve the input edge. `tests/test_step.py` holds the delays and slews of an xnor2_1 row at 10 ps and 200 ps input slew within 0.5% and 1% of the same row at a 0.5 ps largest step. The default charge tolerance (`chgtol=1e-14`) is larger than the charge on a light output node, so it is lowered to keep the step control active on fast edges.

## Results

`reports/tt_025C_1v80.md` holds the figures of the last CI-style run: the sign-off verdict, the worst delay and slew errors on and between grid points against signoff's own ngspice runs, the median error against the kit's tables, the timed-path errors, the points measured with their CPU time, and the wall time of each part. It is written by `python -m uvoc.report tt_025C_1v80` and names the command and commit of its run. `liberty/` holds one written library as a sample.
