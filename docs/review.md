# Review table

Each finding of the design review is listed with the test or run that covers it, or with the row of `signoff/pending` that stands for the part not yet built. Test names are those of `tests/`, and the runs are the parts of `tests/run`.

| id | finding | covered by |
|---|---|---|
| R1 | The twin cannot produce the smallest index slews. | `test_twin.py::test_below_reach_is_scaled`, `test_above_reach_is_searched`, `test_search_reach` (targets 0.9% and 1.1% above the zero-load slew), `test_search_not_converging` (a failed search names the pin, the edge and the slew reached). The char run marks scaled rows in `waveforms.json`. |
| R2 | A waveform cannot be sampled at 0 and 1. | `test_waveform.py::test_shape_clips_undershoot_and_extends_ends`, `test_shape_needs_half_swing`, `test_shape_needs_settling`. Every table row measures the slew of its replayed source, and `test_twin.py::test_replayed_slew` holds it to 1% of the index slew. |
| R3 | The complementarity check fails mux2i_2. | `test_logic.py::test_mux_select`, `test_mux_internal_select_bar`; the `arcs --check` part of the run on the six cells. |
| R4 | Yosys cannot map with the libraries written. | `spec:cell:sky130_fd_sc_hd__inv_1`, `spec:cell:sky130_fd_sc_hd__buf_1`, `spec:cell:sky130_fd_sc_hd__nand2_1`, `spec:mapping`. `uvoc write` already writes the corner library `build/lib/CORNER.lib` beside the split files. |
| R5 | Split files share one library name. | Each split file is named `CELL__CORNER`; signoff's `liberty` check (OpenSTA complaints) in the signoff part; `test_path.py::test_same_library_name_warns` and the timed-path part, which fail on any OpenSTA warning. |
| R6 | Resuming by point identity reuses stale points. | `test_keys.py::test_netlist_changes_key`, `test_changed_netlist_reuses_no_point`, `test_stage_changes_key`, `test_temperature_changes_key`; `test_store.py` (lines cut short or with a wrong checksum are rejected); `test_tables.py::test_stale_point` (`write` refuses a point whose key is not current). The fault that depends on it is `spec:fault:a221oi_1_a2_length`. |
| R7 | CI overruns 60 minutes on two cores. | Grids are refined by `uvoc grid` outside CI and committed; the largest step is 10 ps or a tenth of the slew; every part of `tests/run` and `.ci/run` prints its wall time, and `reports/tt_025C_1v80.md` holds them. |
| R8 | Monte Carlo decks of 10 samples do not fit. | Every deck is held to 500 transistors (`stage.DECK_DEVICES`), which the grid run meets by splitting its loads. The Monte Carlo packing is `spec:mc:pocv`. |
| R9 | A six-cell, 100-sample Monte Carlo cannot run in CI. | `spec:mc:pocv`, `spec:mc:aocv`. |
| R10 | The A2 fault rebuilds the whole cell. | `spec:fault:a221oi_1_a2_length`. `uvoc char --cell sky130_fd_sc_hd__a221oi_1 --netlist FILE` already characterises one cell from a copied netlist. |
| R11 | The 0.02 derate bound cannot catch a factor-2 sigma. | `spec:ring:derate`, `spec:mc:pocv-second-deck`. |
| R12 | Monte Carlo seeds and resets. | `spec:mc:pocv`. |

## Second review of the plan

These cases were raised on the plan and the specification without simulation. Each is entered here where it held for the plan.

| case | finding | state |
|---|---|---|
| 1 | An AOCV table from the rise-plus-fall chain delay is optimistic by about a factor of 1.4 for a path that carries one edge through each stage, and the ring check cannot see it because the ring period is the same two-edge sum. | Not built yet. `spec:mc:aocv` requires the derate per launch edge with the worse one written, and `spec:mc:aocv-single-edge` a single-edge chain against fresh Monte Carlo. |
| 2 | With only tt in the locked limits and in CI, a corner library that misses its bound could ship. | Not built yet. `spec:release-signoff` requires a release configuration that includes the lock, lists every shipped corner and passes on the release build before a corner is published. |
| 3 | `locate` compares silicon rings with rings simulated without wiring, which biases S slow. | Not built yet. `spec:locate` requires each measured ring to name its extracted netlist, and no S without one. |
| 4 | A second-seed comparison of POCV sigma cannot catch a factor of 2 or a swapped edge, because both runs share the deck and the statistics code. | Not built yet. `spec:mc:pocv-second-deck` requires a separately written deck and sigmas computed in the test from raw delays. |
| 5 | A point key without the deck template, options, thresholds and simulator version reuses stale results after a template change. | Fixed. The key hashes the whole rendered deck of the point's row (template, options, measure statements, altered sources), the ngspice version and the model files; `write` refuses a point whose key is not current (`test_keys.py`, `test_tables.py::test_stale_point`). |
