Design review findings
======================

This table follows the findings R1 to R10 of the design review of the kosmorad plan, R11 to R18 of its second round, after the sizing engine landed, R19 to R23 of its third round, before the arrays, R24 to R28 of its fourth round, before kr_base, kr_ppass and the crossings, and R35 of its fifth round, before the comparison of the strategies. Each row gives the failing case that the review worked, its severity, what the project does about it, and the test or run that now covers it. A finding whose test comes with a later step names that step. The steps are the project's issues: Step 1 draws kr_miller, Step 2 writes the bit-cell benches, Step 3 the sizing engine, Step 4 the arrays, Step 4b the array benches, Step 5 the reduced model, Step 7 the crossings study, Step 8 kr_base and Step 9 kr_ppass, and the repair of the array benches' time step came after Step 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bit lines on the vertical edges, mirrored about them, join the BLB of neighbouring columns, so a 4x4 block has five met2 tracks for eight bit lines.
     - high
     - BL and BLB run on met2 inside the outline, 0.180 um from the vertical edges. Only the rails, the tap strips and the word line cross the vertical edges, and the mirrored neighbour shares them.
     - ``tests/test_geometry.py::test_every_column_keeps_its_own_bit_lines`` (Step 1). In ``signoff run``, lvs matches kr_miller_4x4, kr_miller_8x8 and kr_miller_16x16 against schematics with a BL and a BLB port for every column, and ``tests/test_array.py::test_bit_line_labels_lie_on_separate_columns`` finds each bit-line label on a met2 piece of its own. The planted fault ``bitline_join_layout`` bridges BLB0 and BLB1 on met2 in the 4x4 layout, and lvs fails it with "the ports BLB0 and BLB1 are shorted" (Step 4). The pattern row writes and reads every column of the extracted 8x8 with the checkerboard and its inverse in ``signoff run`` (Step 4b).
   * - R2
     - A capm inset by 0.42 um is clean in a lone cell but breaks capm.2b (1.2 um between mirrored bottom plates) and capm.11 (1.34 um from capm to other met3) in every array.
     - high
     - The geometry function keeps the capm 0.74 um from every edge and the QB met3 landing 1.34 um from the capm, and refuses a capm that does not fit. The layout generator and the first cut both take the capm from it.
     - ``tests/test_geometry.py``, with insets of 0.735 and 0.745 um and landing gaps of 1.335 and 1.345 um (Step 1); drc of kr_miller in ``signoff run``. Once, in a scratch folder outside CI, a mirrored 4x4 of the committed cell was clean in the KLayout deck and Magic's full rules, and the same array with the capm moved 5 nm toward an edge failed capm.2b and capm.11. In CI, ``signoff run`` holds drc of kr_miller_4x4, kr_miller_8x8 and kr_miller_16x16 in Magic's full rules and ``sky130A_mr.drc``, where capm.11 and capm.2b are held on met3, and ``make kit-rules`` runs the kit's full deck on each array (Step 4).
   * - R3
     - The kit's ``sf`` section gives a fast nfet and a slow pfet for these devices, and read SNM falls with temperature, so the first corner set never held the worst read SNM, write margin or critical charge.
     - high
     - The locked corners are chosen by measured skew: sf_hot at 125 °C with low R and C, fs_cold at -40 °C with high R and C. Hold SNM, write margin and critical charge run at both temperatures.
     - ``tests/test_devices.py`` holds the Idsat order of the tt, sf and fs sections for both devices (Step 1). In ``signoff run`` the hold_snm, write_margin, qcrit_q and qcrit_qb rows run at -40 and 125 °C at all five corners, and read_snm runs 40 samples at 125 °C at all five (Step 2). The worst read margin and critical charge fall at sf_hot and the worst write margin at fs_cold, as the finding foresaw.
   * - R4
     - A start state set with ``uic`` on an extracted net reaches only the named piece, so the write bench reports a false margin and the critical-charge bench flips with no charge.
     - high
     - No bench template uses ``uic``. Each bench prints its start state and gives no figure after a bad start. The array benches set all 64 cells of kr_miller_8x8 by ``.ic`` without ``uic``, and their read-out gives no figure when a cell did not start in the stated pattern. The write_time bench sets its far cell to the opposite value by a full write cycle before each timed write, and gives no figure when the cell does not hold that value as the word line rises.
     - ``tests/test_benches.py`` fails on ``uic`` in any rendered or committed deck, and runs a copy of the write deck without its ``.ic`` line on the extracted cell at tt and ss_hot, where it starts with Q at 0 and gives no figure (Step 2). ``signoff run`` measures write and qcrit on the extracted cell at all five corners. ``tests/test_array_benches.py`` fails on ``uic`` in the array decks, and ``tests/test_readout.py`` gives no figure for a cell off its start state and for a far cell that did not start opposite or half way (Step 4b).
   * - R5
     - Dummy cells that hold only extracted wiring miss the pass-gate junction and gate load, so the reduced model's bit-line delay is 20 to 33 % short.
     - high
     - Each dummy cell holds the extracted wiring plus the pass-gate terminal capacitance from a one-device AC run at the corner of the run and at the bit-line bias of the mode, vdd for the read delay and 0 V for the flip. The word-line dummy adds the gate capacitance of both pass gates, the mean over the word line's swing.
     - ``tests/test_reduced.py::test_dummy_column_holds_to_the_extracted_16x16`` holds a dummy column of 16 to an AC run on BL0 and BLB7 of the extracted kr_miller_16x16 within 5 %, with the bit lines at vdd and at 0 V. ``tests/test_flip_rows.py::test_lumped_cell_flips_at_the_count_and_holds_below`` holds the flip count at sf_hot at 125 °C to a lone extracted cell with the model's column lumped on it. The reduced_bl_delay row at every corner in ``signoff run`` (Step 5).
   * - R6
     - The first corner set put the MIM high at ss_hot, the best case for critical charge.
     - medium
     - Critical charge is held at sf_hot with low R and C, and the opposite R and C crossings are in the engine's set. A crossing moves the MIM only, as R17 says.
     - The qcrit rows in ``signoff run``, whose worst figure falls at sf_hot at 125 °C (Step 2). The crossing run stays in ``signoff/pending`` as ``kosmorad:study:crossings``.
   * - R7
     - Nothing bounded the capacitor, and a large MIM slows the write.
     - medium
     - For each candidate the engine sets the capm by a bisection over the drawable capms, which tries the largest first, to the least one whose cell holds a strike of the guarded critical charge at sf, 125 °C, low R and C and 3.0 V. The lone-cell write time at ss_hot is a constraint of the search, held 0.3 ns under the 1.5 ns row for the 8x8 word line.
     - ``tests/test_optimiser.py::test_the_capacitor_search_from_the_largest_comes_back_within_the_write_time`` runs the search on the committed widths, from the largest capm of the list down to the committed one, and holds the committed capm's write time under both the bound and the largest capm's (Step 3). The write_time row on the extracted 8x8 comes with Step 4.
   * - R8
     - The agreement study held figures that the engine does not predict, and a wiring-free prediction of critical charge is about 19 % low.
     - medium
     - Agreement covers only the rows in ``agreement_rows`` of the acceptance file, read per corner from ``spec/values.csv``. The evaluation netlist carries the drain and source geometry of the layout and the wiring of the last extraction, lumped per net in ``design/wiring.toml``.
     - ``tests/test_agreement.py`` with a zero, a missing figure or section and values just inside and just past 15 % in both orders, and ``make agree`` in CI after ``signoff run`` (Step 3). ``tests/test_evaluation.py`` holds the critical charge of the evaluation netlist at tt within 8 % of the extracted cell's, while the plain schematic is further off.
   * - R9
     - The narrow_pulldown fault cannot always be planted, because the kit has no model under 0.42 um.
     - medium
     - ``make narrow-pulldown`` searches the pull-down width that fails the read row at the worst read corner of the committed design point. Under 0.42 um the fault would stay a listed miss. For the committed point it found 0.61 um.
     - ``tests/test_narrow.py`` runs the search on a case just past the limit, a case with no legal width, and a committed width that already fails. The narrow_pulldown fault is caught by spec:read_snm in ``signoff run`` (Step 2). The design point refuses any width under 0.42 um, in ``tests/test_design.py``.
   * - R10
     - The first sizing budget bought only two or three generations of differential evolution over seven variables.
     - medium
     - Lengths are held at 0.5 um, the capacitor has its own search, and the evolution runs over three widths with a population of 30 and deferred updating. It stops when the best area has not moved for three generations, counting only generations after the first feasible candidate (R16), and a pattern search on the 5 nm grid then refines the best.
     - ``tests/test_optimiser.py`` runs the search on a model cell with two seeds, both of which reach its optimum, and holds the stop rule and the budget. ``make size`` logs evaluations, generations, best area and wall time. The report Sizing runs of kr_miller gives the runs of both seeds on the committed inputs, which reached 13.731 um2 each in 730 s and 522 s (Step 3).
   * - R11
     - The butterfly script took the widest gap on each side of the diagonal without asking that the lobe be closed, so a pair of read curves that crosses once, a cell that the read upsets, still gave two positive lobes and passed the read row.
     - high
     - A lobe counts only as a run of one sign between two crossings of the curves. A span end closes a run only where the curves meet there within 1 mV, so a pair with one crossing gives 0 mV on its open side. The sizing decks take the margin from the same function.
     - ``tests/test_butterfly.py``: ``test_a_pair_that_crosses_once_gives_zero``, ``test_a_pair_just_bistable_keeps_its_small_lobes`` with its margin worked by hand, ``test_a_pair_that_meets_only_at_a_corner_gives_zero`` in both orders, ``test_curves_that_stop_short_of_their_corner_meet_within_a_millivolt`` on either side of the limit, and ``test_the_extracted_cell_closes_its_widest_gaps``, which holds the hold and read margins of the extracted kr_miller at the ten places of each equal to the old widest gaps, also with a tenth of the 1 mV meeting limit. The read row of kr_base and kr_ppass comes with those cells.
   * - R12
     - The bench fixture drove the word line at 0 for hold and qcrit and at vdd for read, and the write printed vdd less the trip. On kr_ppass's active-low WLB, hold would measure a read, qcrit would strike with the pass gates on, and a flip at WLB = 163 mV would print 3137 mV and pass.
     - high
     - The design point's ``[word_line]`` table gives the asserted and deasserted levels as shares of vdd and the write ramp's end, and ``design.load`` refuses a point whose table is missing or differs from its cell's. The fixture takes those levels, and the write margin is the distance from the asserted level to the flip.
     - ``tests/test_word_line.py``: ``test_each_deck_holds_the_word_line_of_its_cell`` renders the hold, read, write, qcrit and leakage decks of kr_miller, kr_base and kr_ppass and checks each bench's levels, ``test_the_sizing_deck_sets_each_bench_to_the_levels_of_its_cell`` does the same for the sizing deck, and ``test_the_margin_is_the_distance_from_the_asserted_level_for_both_polarities`` and the two refusal tests hold the margin line and the table (Step 9). In ``signoff run signoff/ppass.toml`` the hold, read, write and qcrit rows of the extracted kr_ppass run with those decks.
   * - R13
     - With 0.5 um lengths no kr_ppass within 35 um2 meets both its write and its read row, and a longer pull-up was thought to open a window.
     - high
     - The engine searches the pull-up's length for kr_ppass, and its geometry function draws it. A cell with no feasible point keeps its rows pending with the best figure and the evidence.
     - ``kosmorad size --cell kr_ppass`` (report Sizing of kr_ppass, Attempts) ran its first attempt with 0.5 um lengths, whose nearest candidate at 24.049 um2 writes 30.9 % short at sf_hot, -40 °C and 3.3 V, and its second with the pull-up's length searched, whose nearest at 35.999 um2 still writes 11.3 % short there. ``tests/test_reach.py::test_each_attempt_space_stays_inside_the_area_at_its_bounds`` holds the searched bounds, and ``ppass:spec:write_margin`` and ``ppass:spec:cell_area`` in ``signoff/pending`` carry the best figures (Step 9).
   * - R14
     - The drawn cell broke three foundry rules that neither sign-off deck holds. capm.10 found edges of poly, diffusion, li and met1 under the capm. The thick-oxide n+ diffusion sat 0.34 um from the n-well against the 0.43 um of hvdifftap.18 and .24. The p-tap strip ran to the edges of hvi, which hvdifftap.22 asks to enclose it by 0.18 um.
     - high
     - The tip implant check grew into the kit-rule check, ``make kit-rules``, which holds the hvntm rules, hvdifftap.18, .20, .21 to .24 and capm.10, with a ``tool:`` row for each group. The n-well now starts 0.43 um above the n-diffusion, which costs no height, because the contact rows already keep the p-diffusion 0.505 um inside it. The p-tap strip sits 0.18 um inside hvi and is 0.29 um tall, which adds 0.16 um to the height. The MIM then moved over a zone of flat ground between the pull-ups and the n-tap strip, as tall as the capm, where only met2 crosses. The pull-up sources reach the n-tap on met2, the QB landing sits over the devices 1.34 um below the capm, and the geometry function trades the capm's length against the height.
     - ``tests/test_kitrules.py`` holds each distance rule at its limit and 5 nm short, capm islands of each of the six layers, a poly line across a capm, a capm inside and beside a met1 plate, the open and failing rows of the pending list, and the committed cell alone and mirrored in a 2x2 block. The fault ``nwell_spacing`` puts the n-well back at 0.34 um and ``signoff run`` finds the check failing on it. ``tests/test_kitrules.py`` also finds no edge of the six layers in the committed cell's zone. Once, in a scratch folder outside CI, the kit's ``sky130A.lydrc`` with its front-end rules on found the same 16 capm.10 edges as the check on the cell before the zone, and none after it. In the same folder a mirrored 4x4 of the cell with the zone passed ``signoff``'s drc and the kit-rule check.
   * - R15
     - The Monte Carlo kept one spread a corner, so a read row at two temperatures lost the spread of the first one.
     - medium
     - The spreads and the read drops of the sizing engine are keyed by corner and temperature, and each read place takes the drop of its own temperature. The engine takes its rows from the locked table of the cell that it sizes, bounds the write time only where that table has a write_time row, and measures a stretch row without guarding it.
     - ``tests/test_montecarlo.py::test_each_temperature_of_a_corner_keeps_its_own_spread`` with a read row at -40 and 125 °C, once with the colder spread worse and once with the hotter. ``tests/test_optimiser.py::test_a_read_at_minus_40_takes_the_cold_drop`` and ``test_each_place_takes_the_drop_of_its_corner_and_temperature`` in both orders, which also holds that a crossing takes the drop of its corner. ``tests/test_optimiser.py::test_the_base_table_guards_neither_critical_charge_nor_a_write_time``, ``test_a_stretch_row_never_enters_the_constraints`` and ``test_a_row_without_a_guard_band_is_refused`` on kr_base's table, and the kr_base sizing run of Step 8 (README, kr_base).
   * - R16
     - The stop rule was fed the best feasible area, which is infinite until a candidate is feasible, so three generations with none stopped the evolution, and the run then blamed the Monte Carlo, which never ran.
     - medium
     - No generation counts toward the stop rule while nothing is feasible. A run that ends with nothing feasible fails with "no feasible candidate", naming the nearest candidate and its three worst misses.
     - ``tests/test_optimiser.py``: ``test_no_generation_counts_toward_the_stop_while_nothing_is_feasible``, ``test_a_narrow_feasible_corner_is_found``, which finds the ratio-3.8 model cell at 0.42/1.6/0.42 um with seeds 1 and 2, and ``test_a_search_with_nothing_feasible_runs_on_and_names_the_nearest``, an impossible ratio of 5 that fails with the nearest candidate 23.8 % short.
   * - R17
     - The plan and the README said that the R and C crossings move the MIM and the wiring. The kit's R and C files move the MIM, while the lumped wiring of the engine and the extracted wiring of ``signoff`` keep their nominal values.
     - medium
     - The README and R6 say that a crossing moves only the MIM. The crossings study runs the critical charge of the extracted kr_miller with every wiring capacitor scaled by 0.85 and 1.15 and the MIM as extracted.
     - The wiring part of ``make crossings`` (Step 7), at sf_hot and at sf, 3.0 V and 125 °C. The least figure was 35.31 fC at QB with the wiring at 0.85 and 3.0 V, 3.0 % under the figure at its extracted value. ``tests/test_crossings.py`` scales a netlist of 6 fF of wiring beside a MIM both ways.
   * - R18
     - The read row names its five corners, so a study configuration that adds crossing corners never runs its Monte Carlo there, and a miss there could not be listed, because the lock admits only locked pending rows.
     - low
     - The study runs the read Monte Carlo at each crossing with ``signoff sim signoff/crossings.toml read --corner NAME --samples 40 --at temp=TEMP``, and a miss keeps ``kosmorad:study:crossings`` in ``signoff/pending``.
     - The read part of ``make crossings`` (Step 7), 40 samples at each of the 22 crossings at its own temperature. The least mean less 3 sigma was 204.9 mV at sf, 3.0 V and 125 °C, and 207.0 mV at 3.6 V, against 200 mV.
   * - R19
     - Mirrored columns put bit lines of the same kind 0.36 um apart. An inner bit line carries about 1.0 fF of wiring a cell, 0.40 fF of it to the neighbouring column, against 0.74 fF in the lone cell, so dummies built from the lone cell make the reduced model's read 12 to 16 % fast and its flip count too high.
     - high
     - ``kosmorad.reduced.wiring`` takes the dummy wiring from the extracted kr_miller_4x4, with the outer BL, the inner BL, the inner BLB and the word line apart, and the model holds the coupling as a capacitor to the neighbouring line. The far-corner cell stores the value that it reads through its inner line BLB15, in the reduced bench and in the flip study.
     - ``tests/test_reduced.py::test_inner_lines_carry_the_coupling_of_the_array`` and ``test_model_couples_the_inner_line_to_its_neighbour``, with the dummy column test of R5 on an outer and an inner line (Step 5).
   * - R20
     - Each cell keeps its own VDD rail 0.33 um inside its top edge, so a mirrored pair of rows shares only its n-well, and the pairs of rows sit in n-wells of their own. As tiled, the 4x4 has two VDD nets, the 8x8 four and the 16x16 eight, and VSS is joined only through the substrate.
     - high
     - Each array has a VSS spine and a VDD spine on met2 at each side, and every VDD and VSS rail runs out on met1 to the spines of its net with two via cuts or more on each crossing. The supply ports are labelled on the left spines only, so lvs can match the arrays only if the rails join the right spines as well.
     - ``tests/test_array.py::test_every_rail_is_on_its_spine`` finds a via on both spines of its net for each of the N VDD rails and the N/2 + 1 VSS rails of each array, and ``test_no_via_on_a_spine_lies_outside_a_rail_of_its_net`` finds none elsewhere. lvs of the three arrays in ``signoff run`` with one VDD and one VSS port (Step 4). Once, in a scratch copy outside CI with the via cuts left out, lvs failed all three arrays, with the pull-ups of each pair of rows on a well net of their own and the pull-downs on the untied substrate.
   * - R21
     - A cell that no bench sets starts at the balance point of its two states. An unset 8x8 draws 3.7 mA at ff_cold, and when a word line rises every unset cell of the row pulls both of its bit lines.
     - medium
     - The write_time and pattern benches set every cell of kr_miller_8x8 by ``.ic`` without ``uic``, to the checkerboard and to the inverse checkerboard, print Q less QB of all 64 cells before the first word line rises, and give no figure when a cell is not within 80 % of the supply of its stated state. The reduced bench sets all 256 cells of the extracted kr_miller_16x16 and the model's four real cells in the same way and checks them before the word line rises. The model's dummy bit lines are ports that the bench precharges and releases with the real ones.
     - ``tests/test_array_benches.py::test_every_cell_starts_in_the_stated_pattern`` and ``tests/test_readout.py::test_a_cell_off_its_start_state_gives_no_figure``. In ``signoff run`` every run of both benches started with all 64 cells in their pattern (Step 4b). ``tests/test_reduced.py::test_full_deck_sets_every_cell_without_uic`` and ``test_read_out_refuses_a_cell_off_its_start``, and in ``signoff run`` every run of the reduced bench started with all 256 cells of the full array in the checkerboard (Step 5).
   * - R22
     - The kit's full deck takes 15 to 21 s a layout, and each of the four kit-rule faults would run it on every array again, about 5.6 min of ``signoff run``.
     - low
     - ``make kit-rules`` runs the full deck on each built layout once, and the kit-rule faults ``hvntm_cut``, ``hvntm_edge``, ``nwell_spacing`` and ``npc_enclosure`` run it as ``make kit-rules CELLS=kr_miller``, on the lone cell that their patches change. CI is timed on 2 cores as well as 8.
     - The four ``[[fault]]`` entries in ``signoff/miller.toml``. In ``signoff run`` each ran the deck on kr_miller alone, in 4 to 6 s, on the clean copy and on the faulty one. The CI time on 2 cores is given in the closing note of each step that adds flows.
   * - R23
     - ``.ci/run`` called ``make kit-rules`` under ``set -e`` without keeping its status, so one hit ended CI before ``signoff run`` and ``signoff/pending`` was never printed.
     - low
     - ``.ci/run`` keeps the status of ``make kit-rules`` as it does for ``make agree`` and ``signoff run``, and prints the pending list whatever they return.
     - ``.ci/run``, read once after the change. In a clone with the ``npc_enclosure`` patch applied, the part of ``.ci/run`` from ``make build`` on ran past the failing check through ``signoff run`` and ``make agree`` to the printed pending list, and ended with status 1.
   * - R24
     - R13's window gives its read margin only as a nominal figure. Mismatch takes it to 173.9 mV at fs and 125 °C, and along the 35 um2 edge the write at sf and -40 °C and the read at fs and 125 °C or at ff and -40 °C are never met together.
     - high
     - kr_ppass's table holds the read row at both temperatures, and its engine runs the read Monte Carlo at every corner and temperature of that table, guarding fs at 125 °C and ff at -40 °C with the others. The engine records three attempts.
     - ``design/kr_ppass.toml`` holds the three attempts, and the report Sizing of kr_ppass gives them with the figures of ``signoff run signoff/ppass.toml`` at all ten places. The extracted point, 47.207 um2, meets the read row by 0.8 mV at fs_cold and 125 °C and misses the write row by 8.4 mV at sf_hot and -40 °C, and the report Pass-gate and pull-down contest of kr_ppass shows each 10 % step of either device trading the two rows (Step 9).
   * - R25
     - A sizing run with no feasible candidate ended with an error and no design point, so kr_ppass would have had no netlist, layout or bench, and its drc, lvs, pex and lef items could never have cleared.
     - high
     - Where no attempt is feasible within the table, the engine searches with the area bound lifted to 80 um2 and writes the smallest point that meets every other binding row, marked out of reach on its area row, or else the least-violating drawn candidate with every missed row marked. ``kosmorad size`` refuses to write a marked point over a feasible one and names the case that it wrote.
     - ``tests/test_reach.py`` runs the engine on model tables: ``test_a_contest_that_no_size_meets_writes_the_least_violating_point_with_its_misses`` and ``test_a_contest_met_only_above_the_area_row_writes_the_lifted_point_marked_on_area`` check the point, its marks and its three records, ``test_the_written_point_gives_back_its_case_marks_and_attempts`` reads them back, and ``test_a_marked_point_never_replaces_a_feasible_one`` holds the refusal. In CI, ``signoff run signoff/ppass.toml`` passes drc, lvs and pex of kr_ppass's drawn point (Step 9).
   * - R26
     - A pattern run of the extracted 8x8 at a 10 ps step takes about 10 min a corner with the default solver, and with the dead_cell fault the pattern row runs at every corner twice, so CI would not fit 60 minutes on 2 cores.
     - high
     - ``signoff/miller.toml`` names ``klu`` in its ``[spice]`` options, and the project's own runs of the array decks add the same option. The array benches print every 50 ps, half the locked 100 ps edge, and R35 gives their largest internal steps.
     - ``make step-check`` ran both array benches at 10 ps and 50 ps at ss_hot once (Step 4b), and ran every array bench at 10 ps and at its own largest step once after the repair (README, Checks of the array benches). The closing note of each step that adds flows gives the CI time on 2 cores (Step 4b), and ``.ci/run`` prints the seconds since its start at each stage.
   * - R27
     - Every candidate ran the capacitor search and counted as feasible only with a capm, and the geometry knew only kr_miller, so a cell without a MIM could not be sized.
     - medium
     - The capacitor search runs only for a cell with a capacitor and a binding critical-charge row, and a candidate without a capm is feasible when it meets every guarded row. Each cell in ``kosmorad.cells`` has its own geometry function, ``geometry.bitcell`` for kr_miller and ``geometry.base_cell`` for kr_base, each holding the gate lengths that it draws.
     - ``tests/test_optimiser.py::test_a_model_cell_without_a_capacitor_is_sized_as_drawn`` and ``test_a_candidate_without_a_capm_is_feasible_unless_its_capacitor_search_missed``, ``tests/test_design.py`` for a kr_base point with and without a capacitor, the ``kr_base`` tests of ``tests/test_geometry.py`` and ``tests/test_layout.py``, and ``make size CELL=kr_base`` (Step 8).
   * - R28
     - The kr_ppass write bench ramped WLB from vdd to 0 V, but many pMOS-pass sizes flip only below 0 V, so most of the search space gave no figure instead of a failing one.
     - medium
     - The ramp continues to -vdd/2 at the same slope, and a cell that flips below 0 V prints a negative margin.
     - ``tests/test_word_line.py``: ``test_the_write_ramp_keeps_one_slope_whatever_its_swing`` renders the kr_ppass write deck, ``test_a_flip_below_0_v_prints_a_negative_margin`` runs it at kr_miller's widths with pMOS pass gates, and ``test_a_negative_write_margin_misses_the_400_mv_row`` holds that margin against the row (Step 9).
   * - R35
     - CI on 2 cores took 46.4 min with the arrays alone, because the pattern bench held its largest internal step to the 50 ps print step and the dead_cell fault runs the pattern row at five corners one after another. kr_base and kr_ppass would take CI past 60 min.
     - high
     - Each array bench takes its largest internal step from ``kosmorad.benches.timestep`` and prints every 50 ps as before. The write_time and pattern benches step at 1 ns at most. The reduced bench keeps 50 ps, because its delays moved by more than 1 % at 250 ps and longer.
     - ``make step-check`` holds every array bench at its own step to a run at 10 ps at ss_hot, bit errors equal and the least split, the write time and both reduced delays within 1 %, and ran once after the repair (README, Checks of the array benches). ``tests/test_array_benches.py::test_the_decks_print_at_half_the_locked_edge_and_step_at_their_own_largest_step`` and ``tests/test_reduced.py::test_read_deck_prints_at_half_the_locked_edge_and_steps_at_the_bench_step`` hold each ``tran`` line, and ``test_two_figures_just_past_one_percent_apart_fail_in_both_orders`` the comparison. The CI time on 2 cores by stage is in the README (Continuous integration).
