Design review table
===================

Every finding of the design review is listed with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Tests are named as in ``tests/``, and runs are the parts of
``tests/run``. A part that is not built yet is covered by its row in ``signoff/pending``, which states the
rule that the part must meet.

Severity is one of three grades.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - grade
     - meaning
   * - high
     - a wrong model can ship, or a check cannot fail
   * - medium
     - a run stops or overruns its budget, and nothing wrong ships
   * - low
     - time or effort only

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The twin cannot reach the smallest index slews (a221oi_1 at 10 ps and no load gives 42 ps rising), so
       the load search for the 0.01 ns row fails and every arc is left out.
     - medium
     - Index slews below the twin's zero-load slew take the zero-load shape scaled in time. A failed search
       names the pin, the edge and the slew reached.
     - ``test_twin.py::test_below_reach_is_scaled``, ``test_above_reach_is_searched``,
       ``test_search_reach`` (0.9% and 1.1% above the zero-load slew), ``test_search_not_converging``.
       The char run marks scaled rows in ``waveforms.json``.
   * - R2
     - A waveform sampled at 0 and 1 misses its end points (inv_1 at 5 fF undershoots to -64 mV and never
       reaches 1.8 V).
     - high
     - Shapes are sampled between 2% and 98% on their own edge, undershoot is clipped and the end segments
       are extended to 0 and 1. A replayed row must give its index slew within 1%.
     - ``test_waveform.py::test_shape_clips_undershoot_and_extends_ends``, ``test_shape_needs_half_swing``,
       ``test_shape_needs_settling``; ``test_twin.py::test_replayed_slew`` on every measured row.
   * - R3
     - The complementarity check over free CCC inputs stops mux2i_2 as not static CMOS.
     - medium
     - CCCs are composed first and only vectors reachable from the primary inputs are checked.
     - ``test_logic.py::test_mux_select``, ``test_mux_internal_select_bar``; the ``arcs --check`` part.
   * - R4
     - ``abc -liberty`` fails on the six cells alone (no inverter or buffer), on one-cell files and with
       several ``-liberty`` files in one call.
     - high
     - inv_1, buf_1 and nand2_1 are characterised with the six, and one library per corner is written for
       synthesis beside the split files.
     - The nine cells in signoff's ``[library] cells``, signed off in the signoff part.
       ``test_map.py::test_design_maps_on_corner_library`` (adder4, mux4 and compare4 map on
       ``build/lib/tt_025C_1v80.lib`` to our cells only), ``test_library_without_inverter_fails_in_abc``
       (Yosys' "ABC failed" error on the corner library without inv_1 and buf_1); the mapping part;
       ``test_liberty.py::test_corner_library_holds_the_split_cell_groups``.
   * - R5
     - Split files share the kit header's library name, and OpenSTA warns "library already exists" when a
       corner's files are read together.
     - medium
     - Each split file is named ``CELL__CORNER``.
     - signoff's ``liberty`` check in the signoff part; ``test_path.py::test_same_library_name_warns`` and the
       timed-path part, which fail on any OpenSTA warning; ``test_liberty.py::test_split_files_are_named_cell_and_corner``.
   * - R6
     - Resuming by point identity reuses stale points (the doubled-length A2 copy finds every clean point), a
       stage change reuses twin points, and a line cut short reads as a valid number.
     - high
     - Every point carries the hash of all that its deck is built from, and lines are written whole with a
       checksum.
     - ``test_keys.py::test_netlist_changes_key``, ``test_changed_netlist_reuses_no_point``,
       ``test_stage_changes_key``, ``test_temperature_changes_key``; ``test_store.py``;
       ``test_tables.py::test_stale_point``. The planted fault ``a221oi_1_a2_length`` re-measures every
       a221oi_1 point of its copy and is caught by signoff's ``arcs`` check in the signoff part.
   * - R7
     - 64 conditions, two edges, about 13 slews and a refined grid at a 1 ps step come to 2.3 to 2.9 CPU
       hours, beyond the 60 minutes of CI on two cores.
     - medium
     - Grids are refined outside CI and committed. The largest step is 10 ps for every row. Every part prints
       its wall time.
     - ``test_step.py`` (an xnor2_1 row at 10 ps against 0.5 ps, 0.5% on delay and 1% on slew); the wall
       times in ``build/ci-times.log`` and ``reports/tt_025C_1v80.md``.
   * - R8
     - A 10-sample six-cell Monte Carlo deck of about 30,700 transistors needs about 28 GB and hours of
       setup.
     - medium
     - A deck holds at most 500 transistors.
     - ``stage.DECK_DEVICES``, which ``Bench.render`` enforces and the grid run meets by splitting its loads.
       The Monte Carlo packing is ``spec:mc:one-sample-per-deck``.
   * - R9
     - A six-cell, 100-sample Monte Carlo takes about 90 CPU minutes, beyond the CI share.
     - medium
     - CI runs Monte Carlo on the ring's cell only, and the six-cell run is a release run with a report.
     - ``spec:mc:pocv``, ``spec:mc:aocv``.
   * - R10
     - The A2 fault rebuilds the whole library, about 9 minutes on two cores for a221oi_1's 21 conditions
       alone.
     - low
     - The fault's build characterises a221oi_1 alone from the changed netlist.
     - ``tests/faults/a221oi_1_a2_length`` runs ``uvoc char --cell sky130_fd_sc_hd__a221oi_1 --netlist FILE``
       on the changed copy; its time is part of the signoff part's wall time.
   * - R11
     - A derate bound of 0.02 alone passes a table with sigma halved or almost doubled (1.011 and 1.041
       against 1.023 at depth 11).
     - high
     - A bound of 30% on the excess (derate - 1) is added, and one arc's sigma is compared with a second
       seed within 30%.
     - ``spec:ring:derate``, ``spec:mc:pocv-second-deck``.
   * - R12
     - Without ``.option seed`` an inv_1 delay under ``tt_mm`` changed from run to run, and ``reset`` drew
       new mismatch within one sample.
     - high
     - Each deck sets ``.option seed``, and the loop switches sources with ``alter`` and never resets.
     - ``spec:mc:pocv``, ``spec:mc:seed-sequence``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Rise and fall sigma of 4% each, nearly independent, give a late derate of 1.085 at depth 1 from the
       two-edge sum, where a path carrying one edge needs 1.12, and the ring check passes on the same sum.
     - high
     - Derates are taken per launch edge and the worse is written to ``aocv.txt``. The two-edge figure is
       the separate ring derate, and a single-edge chain is checked against fresh Monte Carlo.
     - ``uvoc/stats/derates.py`` (``aocv_tables``, ``ring_tables``), ``tests/test_derates.py`` (worse edge in
       both orders, ring derate below the single-edge one); CI part "mc, fresh chain to an unseen depth" and
       ``python -m uvoc.stats.proofs --fresh`` (xnor2_1, depth 11, seed 1007 against seed 7).
   * - P2
     - Only tt is in the lock and in CI, so an ss table 15% wrong between points could ship.
     - high
     - ``signoff/release.toml`` includes the lock and lists eighteen corners (the fifteen of the user's
       command and the kit-only tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95, thirteen of them declared
       ``unlike_kit`` with their reason), and must give SIGNOFF PASS on the release build before a corner is
       published. ``scripts/release`` runs it after characterising every corner, and ``reports/release.md``
       gives its verdict and figures.
     - ``scripts/release``. Its run at 32b4514 (``reports/release.md``) gives SIGNOFF OPEN: ss_100C_1v60
       is left out by its kit median and 43 cells of the other corners by the documents' bench, each a
       ``release:liberty`` row, so no corner counts as released yet.
   * - P3
     - 12% of parasitic delay on silicon reads as S = -0.48 on typical silicon when the rings are simulated
       without wiring.
     - high
     - Each row of ``periods.csv`` names the ring's extracted netlist, and no S is given without one. The
       rings of ``tests/fixtures/locate/`` are laid out and extracted by ``make_rings.sh``.
     - ``test_locate.py::test_row_without_netlist_gets_no_s`` and ``test_committed_rings``; the locate part
       of ``tests/run``; ``reports/locate.md`` (plain against extracted periods).
   * - P4
     - Two seeds share the deck and the statistics code, so a doubled sigma doubles in both.
     - high
     - One arc with unequal rise and fall sigma is simulated by a separately written deck, and the test
       takes each edge's sigma from the raw delays.
     - ``tests/test_mc_second_deck.py``: its own deck and seeds for xnor2_1 A to Y when !B, each edge's
       sigma from the raw delays within 30% of ``pocv.csv`` and nearer its own edge's row.
   * - P5
     - A corrected measure statement leaves every key unchanged, so Liberty is written from old delays.
     - high
     - The key hashes the whole rendered deck, the ngspice version and the model files, and ``write``
       refuses a stale key.
     - ``test_keys.py``, ``test_tables.py::test_stale_point``.
   * - S1
     - xnor2_1 at ss_n40C_1v60 on the tt grid would declare 0.0696 pF, where its output slew is 3.4 ns
       against a top slew index of 1.5 ns.
     - high
     - A grid per cell and kit Liberty, and ``max_capacitance`` where the slowest arc reaches
       ``default_max_transition`` at the smallest index slew, held by a second simulation.
     - ``test_grid.py::test_grid_file_per_kit_corner``, ``test_grid.py::test_grids_garbled_entry``,
       ``test_tables.py`` (the ``max_capacitance`` cases and the rule on the kit's xnor2_1 tables at
       ss_n40C_1v60), ``test_liberty.py::test_area_and_max_capacitance``; the second simulation in
       ``uvoc bench`` at every corner of the release run and at tt_025C_1v80 in CI.
   * - S2
     - The user's own ``uvoc mc`` command writes no derate, because chains were built only for cells named
       with ``--chain``.
     - medium
     - Every cell is chained on its slowest inverting condition by default.
     - ``tests/test_mc.py::test_user_command_chains_every_cell_to_depth_ten``; the release run of the
       user's command (``reports/mc_tt_025C_1v80.md``).
   * - S3
     - ``--depth 1..1`` leaves the fit undetermined, ``1..2`` misses depth 11 by about 37%, and fa_1 with 13
       stages needs 504 transistors.
     - medium
     - A fit needs four depths with a and b not negative, depths beyond D are refused without one, and the
       planner names the largest depth that fits.
     - ``tests/test_derates.py`` (fits on three and four depths, negative coefficients held at 0),
       ``tests/test_mc.py`` (three depths refuse a fitted depth and four accept it, a chain of 500
       transistors accepted and 501 refused with the largest depth named).
   * - S4
     - Five 100-sample runs packed to 500 transistors spend about 15 minutes in setup alone.
     - medium
     - One sample per deck, and within a sample one deck per bench and one for the chain, chosen by the
       measured time of a trial deck (README, Monte Carlo).
     - CI parts "mc, ..." print their wall time; at dc6c58e they took 801 s on two cores against 10 minutes,
       which stands as ``spec:mc:ci-budget``.
   * - S5
     - numpy's solver gave S not exactly -1 in 2,251 of 10,000 random cases, and a swap of sf and fs
       leaves S at -1, 0 and 1.
     - medium
     - Cramer's rule per quadrant, rows for K exactly -1 and 1, and a planted swap of sf and fs.
     - ``test_locate.py::test_corner_rings_are_exact`` (3,000 random pairs of ring kinds) and
       ``test_planted_skew_swap_fails_the_k_rows``; the corner-ring rows of the locate part of ``tests/run``.
   * - L1
     - Deck seeds of ``--seed`` plus the deck index make a run under seed 8 repeat 96 of the 100 samples of
       seed 7, so the second-seed check cannot fail.
     - high
     - Deck seeds come from numpy's ``SeedSequence`` of the seed and the deck index.
     - ``tests/test_mc.py::test_seeds_7_and_8_share_no_deck_seed``.
   * - L2
     - ``mc --corner ss_n40C_1v60`` would draw mismatch on the tt models.
     - high
     - The section is ``PROCESS_mm``.
     - ``tests/test_mc.py::test_deck_draws_mismatch_from_the_mm_section_with_its_seed`` (tt_mm and ss_mm
       parameters in the rendered deck).

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The hdll CDL's ``sa``, ``sb`` and ``sd`` feed the length-of-diffusion terms of the models. Without them
       an hdll inv_1 at tt with 5 fF moved from 44.1 to 46.6 ps falling and from 81.1 to 72.5 ps rising.
     - high
     - Keep ``sa``, ``sb`` and ``sd`` and hash them into the point keys, drop only ``area``, ``perim`` and
       ``topography``, and hold one cell's mapped device lines against lines written from the CDL.
     - ``test_cdl.py::test_nand2_mapped_lines_equal_the_hand_written_ones`` (``sa``, ``sb`` and ``sd`` kept),
       ``test_mapped_devices_are_the_size_the_cdl_gives`` (ngspice currents with and without them);
       ``test_signoff_netlist.py::test_signoff_simulates_the_device_lines_that_uvoc_characterises`` on the deck
       of signoff's ``logic`` check in the hdll part of ``tests/run``.
   * - T2
     - At 1ffff7f the Monte Carlo parts took 796 s against 10 minutes, and a fresh 100-sample ring run at
       about 25 CPU-s a sample would take about 20 minutes on two cores.
     - medium
     - Ring and Monte Carlo decks run trapezoidal integration with ``trtol=3`` and device bypass at a 10 ps
       largest step, chosen against the characterisation settings at a 0.5 ps step. The fresh ring run
       takes its stop time from the nominal ring and is a CI part.
     - ``tests/test_sample_step.py`` (3- and 11-stage xnor2_1 ring periods within 0.1%, depth-11 chain
       arrivals and bench delays within 0.5%); CI parts "mc, ..." and "ring derate against a fresh
       100-sample ring run" print their wall times.
   * - T3
     - nand2_1 at fs_085C_1v80 passes the bench with a two-part receiver model (4.1%), but OpenSTA 3.1
       ignores receiver capacitance under every delay calculator, so its users would still see -20.3% on
       the slew.
     - high
     - No receiver model. The bench judges the NLDM pin capacitance that OpenSTA reads, and cells that
       miss stay out of their corner's library with their error.
     - ``uvoc bench`` at every corner of ``scripts/release`` and at tt_025C_1v80 in CI; the
       ``release:liberty`` rows of ``signoff/pending``.
   * - T4
     - signoff's ``parasitics = "c"`` extracts the kit GDS itself, and other extractions differ by more than
       the 5% of its arcs check, so every extracted table would fail.
     - high
     - uvoc's own Magic extraction is signed off with signoff's ``extracted`` key, which matches it against
       the kit netlist and simulates that netlist. ``uvoc extract`` checks only the pin list.
     - ``signoff run signoff/extracted.toml`` in the extracted-flavour part of ``tests/run``;
       ``test_extract.py``; the release of the flavour stands in ``signoff/pending`` until it has run at
       every corner.
   * - T5
     - An OpenSTA 3.1 script that reports a plain arrival and then switches to POCV mode ends with a
       segmentation fault (exit 139).
     - medium
     - The POCV run is its own ``sta`` process with the mode set first, the mean comes from a plain run,
       and a run ended by a signal fails.
     - ``uvoc/sta/chain.tcl``; ``test_chain_sta.py::test_planted_pocv_switch_after_an_update_ends_by_a_signal``
       (on this machine OpenSTA ended by signal 11, on the CI machine by signal 6) and
       ``test_lvf_proofs.py::test_opensta_ended_by_a_signal_fails_the_proof``.
   * - T6
     - Supply corners beyond the kit would refine the grid that their kit corner shares with CI.
     - medium
     - Such a corner refines a grid entry of its own, keyed by the corner, and the grid file marks it as
       the corner's own.
     - ``test_grid.py::test_own_entry_leaves_the_kit_entry_byte_for_byte``; the
       grids under ss_n40C_1v28 refined at ss_n40C_1v20 (``tests/cases/grid_ss_n40C_1v20.txt``).

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - LVF on xnor2_1 is 72 sigma points a sample (4 conditions, 2 edges, 9 points); 100 samples at about
       0.12 s a point take 12 to 14 minutes on two loaded cores against a share of 5, which puts CI at 64 to
       66 minutes.
     - medium
     - CI writes LVF for inv_1 (18 points a sample) with its own fresh 11-stage chain run, and the xnor2_1
       chain proof is a release run.
     - The LVF parts of ``tests/run`` (inv_1, 100 samples, its own fresh 11-stage chain run); the xnor2_1
       chain proof in ``scripts/release``.
   * - V2
     - Yosys's ABC refuses a library that holds xnor2_1 alone ("Library with only 1 cell classes cannot be
       used"), on a mixed and on an XNOR-only design.
     - medium
     - CI's library at tt_025C_1v40 holds xnor2_1, inv_1 and nand2_1.
     - The supply part of ``tests/run``, which maps the tt_025C_1v40 library of
       ``tests/cases/supply_ci.txt`` (with buf_1, because ABC stops in ``&nf`` on a library without a
       buffer) before the bench leaves cells out; the case of a library that cannot map stands as
       ``test_map.py::test_library_without_inverter_fails_in_abc``.
   * - V3
     - LVF written for one cell only breaks the equality of the corner library with its split files, and a
       sign-off that runs before Monte Carlo lets tables added later ship unsigned.
     - high
     - A cell holds the sigma tables of all its groups or of none, the corner library carries what the split
       files do, and ``uvoc mc --lvf`` runs before the final ``write`` and ``signoff run``.
     - ``test_check_sigma.py::test_a_cell_carries_sigma_tables_exactly_where_it_has_an_lvf_run`` and
       ``test_a_cell_whose_proof_misses_is_written_without_tables``; the equality of the corner library
       with the split files is ``test_liberty.py::test_corner_library_holds_the_split_cell_groups``; the
       order of ``mc --lvf``, ``write`` and ``signoff run`` in ``tests/run`` and ``scripts/release``.
   * - V4
     - The bench-point sigmas of xnor2_1 differ by 1.02 to 1.36 times between edges, so with 30% bounds and
       about 10% noise on two 100-sample estimates a swapped edge passes in three of its four groups, and
       an inverting chain alternates edges, so the chain proof cannot see it either.
     - high
     - The per-edge check takes the group and point whose edges differ most and fails unless they differ by
       at least 1.6 times (fa_1 A to SUM at !B&CIN is 1.61 times at the bench point).
     - ``test_lvf_second_deck.py::test_sigma_per_edge_against_a_separate_deck``, its own part of
       ``tests/run`` and a step of ``scripts/release`` at each LVF corner.
   * - V5
     - sf and fs at 1.40 V planned at 25 C have no corner of the same temperature at 1.80 V to pair with,
       and a supply proof read from libraries has no delay for cells that a corner leaves out (inv_1,
       mux2i_2, nand2_1 and nand3b_4 at ss_n40C_1v60).
     - medium
     - sf and fs low-supply corners at 27 C, and delays read from the stored points.
     - ``test_supply.py::test_delay_falls_with_rising_supply_on_the_release_build`` (``pytest -m release``
       in ``scripts/release``); ``test_release.py::test_supply_order_with_one_equal_pair_fails`` and
       ``test_supply_groups_hold_two_supplies_or_more``.
   * - V6
     - The README gave ``default_max_transition`` as 1.5 ns in every kit file, while the ss files at lower
       supplies give 5.0 or 10 ns.
     - low
     - The README's Grids section gives the values that the kit files hold.
     - ``test_kit.py::test_default_max_transition_of_the_kit_headers`` (10 ns at ss_100C_1v40, 5 ns at
       ss_n40C_1v28, 1.5 ns at ss_n40C_1v60 and ff_n40C_1v56); ``test_liberty.py::test_area_and_max_capacitance``
       holds the written value to the header's; the README's Grids section.
   * - V7
     - signoff refuses a configuration that includes the limits files of two kits, so an hdll configuration
       that included the hd limits could not run.
     - medium
     - ``signoff/hdll.toml`` and ``signoff/release_hdll.toml`` include only ``signoff/hdll.limits.toml``,
       which is copied from the lock unchanged.
     - ``signoff lock``; ``signoff run signoff/hdll.toml`` in the hdll part of ``tests/run`` and
       ``signoff/release_hdll.toml`` in the hdll release (``reports/release_hdll.md``).
   * - V8
     - An hd cell set beside its hdll twin at different slews or loads compares the grids, not the cells.
     - low
     - The delays are taken at the hd grid's middle point, interpolated in the hdll table at the same load and
       the same 20 to 80% edge (hdll's ``slew_derate_from_library`` is 0.75, hd's 1).
     - ``reports/release_hdll.md``; ``test_twins.py`` (the interpolation off the grid in both axes and in the
       last interval, and the twin read at the same edge in its own derate).

Found after the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - 3-stage rings on unrun side states: 30 of 45 over 10%, up to +29.44%.
     - high
     - All 45 benched; three capacitance rules fail the bench, so misses are listed.
     - ``test_ring_report.py``; CI part "3-stage rings".
   * - F2
     - Fanout-1 chains of nand2_1 and inv_1 from a 10 ps input: +10.14% and +10.70%.
     - high
     - No capacitance rule keeps the bench, so both cells leave the shipped tt library.
     - ``test_release.py`` chain tests; CI part "fanout-1 chains".
   * - F3
     - The README and bench report claimed every arc benched; only the slower sense of a non-unate pin is.
     - low
     - Both say so, and name xnor2_1 B to Y's falling-output miss on the other sense.
     - The README's Documents' bench section; ``reports/bench_tt_025C_1v80.md``.
