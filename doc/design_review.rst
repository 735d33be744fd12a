Design review
=============

The review of the architecture found fifteen failing cases (R1 to R15). Building
the first release found nine more against the plan (N1 to N9), a second review of
the plan raised five cases (C1 to C5), a review of the first release's changes to
the architecture found five more (D1 to D5), and a review of the architecture's
first revision found six (V1 to V6). Reviews of later changes follow, each with
its own letter. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. A case whose
part is not built yet has its row in signoff/pending, named in the last column.

Unit tests are named as ``module::tests::name`` with the module path under src/,
and the tests in tests/FILE.rs as ``FILE::name``. "The baseline run" is
``lavfwatch characterize states/baseline.toml`` with its check.json, and "signoff"
is ``signoff run signoff/sg13g2.toml``. "The runs of 2026-12-20" are
``lavfwatch characterize states/baseline.toml --cells CELL --no-paths`` for
sg13g2_inv_8 and for sg13g2_nor2_2, made from a development build on an 8-core
machine, with their check.json, grid.json and report/benchmark.json.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - An edited model file is answered from the result cache, because the deck
       names the corner library by path and the key misses the file contents.
     - high
     - Each run is cached under the SHA-256 of its one-run deck and control
       program, the ngspice version, ``PDK_ROOT``, ``PDK`` and the fingerprint's
       hash of every model file, the .spiceinit and every OSDI binary.
     - ``cache::edited_corner_parameter_is_simulated_again``,
       ``cache::a_rerun_simulates_only_the_runs_without_a_result``,
       ``simulate::cache::tests::key_changes_with_the_deck_and_the_salt``
   * - R2
     - The 5% standard error of a 200-sample sigma fails a correct build against
       the 15% bound on some seeds, and a fixed seed fails on every run.
     - high
     - Each cell's population is centred and whitened, so its sample mean is
       zero and its sample covariance the identity.
     - ``estimate::sample::tests::mean_zero_and_covariance_identity``, the runs
       of 2026-12-20 (every Monte Carlo item passes)
   * - R3
     - The diff stops with "edit did not reach the simulator" on a mismatch edit
       or a junction capacitance edit that moves no reference current.
     - high
     - The fingerprint holds the mismatch coefficients with their lines, gate
       capacitance at two biases and the sg13g2_inv_1 delays besides the
       reference currents, and marks the files that the corner loads. The diff
       stops only when a loaded file changed, nothing moved and a probe line in
       that file is not refused by ngspice.
     - ``diff::tests::the_stop_rule_asks_only_when_a_loaded_file_changed_and_nothing_moved``,
       ``kit_states::edit_reaches_simulator_through_loaded_files_only``,
       ``kit::fingerprint::tests::kit_files_loaded_at_mos_tt_and_mos_ss``
   * - R4
     - A misspelt option such as ``reltl`` runs without a word and the loose
       options state reports moves against options that never took effect.
     - high
     - The control program prints ngspice's option block and every option of the
       state must appear there at its value. See also N1.
     - ``simulate::ngspice::tests::misspelt_option_fails``,
       ``simulate::ngspice::tests::option_not_in_force_fails``,
       ``second_simulation::option_in_force_after_the_first_analysis``
   * - R5
     - A generator seeded by the job index passes the self-compare, and the
       states' samples differ, so sampling noise is reported as an edit.
     - high
     - The draw depends only on seed, cell, device and sample, and check.json
       holds each cell's population hash, which the diff compares. Runs are
       cached by their own deck, so another job split finds the same keys, and
       the split check runs with ``--no-cache``.
     - ``estimate::sample::tests::draw_order_and_job_split_do_not_matter``,
       ``cache::a_rerun_simulates_only_the_runs_without_a_result`` (one worker
       with 3-run jobs against two workers with 400-run jobs, bit for bit),
       ``diff::tests::different_estimators_grids_or_populations_are_refused``,
       ``.ci/run`` (sg13g2_inv_8 characterised again on one worker with 97-run
       jobs and no cache, libraries compared byte for byte)
   * - R6
     - CI needs 94 minutes of transients on two cores.
     - high
     - One-sided sensitivities on the grid and Monte Carlo at a fixed set of
       tested points. The budget is taken up again under D1 and V4.
     - ``.ci/run``
   * - R7
     - The time step decides accuracy and cost: a 10 ps step errs 0.60 ps on a
       fast delay.
     - high
     - The largest step of a table run is the smallest of a tenth of the input's
       full ramp, a twentieth of the output's transition in the probe run and
       5 ps. See N2, D3 and V1 for the other two bounds.
     - ``simulate::thresholds::tests::table_step_follows_the_shortest_of_ramp_output_and_cap``,
       ``second_simulation::step_rule_against_a_fine_step``
   * - R8
     - The 7 by 7 template misses the between-point bound, and inv_8 has its own
       load index to 2.4 pF.
     - high
     - Each cell takes the index of its own kit tables, and the nominal grid
       gains the geometric mean of the first two loads. The tables are written on
       each input's sigma grid, which holds the nominal grid (see N3). The nominal
       refinement then adds values wherever a cell's nominal centre misses half
       the bound (Q1).
     - ``kit::liberty::tests::index_of_inv_8_scales_with_drive``,
       ``cells::grids::tests::written_grid_of_inv_8``,
       ``estimate::refine::tests::a_nominal_centre_just_past_half_the_bound_splits_and_just_inside_does_not``,
       ``nominal_between::inv_8_nominal_tables_between_entries_against_direct_runs``,
       signoff (arcs, between points)
   * - R9
     - All-nmos and all-pmos clusters dilute the switching devices, so the
       cluster sigma is low by construction.
     - medium
     - The clusters hold the devices on conducting paths from the switching stage
       outputs, per output edge (see Review of the estimators, E2). The literal
       variant is kept beside them in the study, and is 21% to 96% low on the
       sample cells studied.
     - ``cells::clusters::tests``, the estimator study (reference manual,
       Estimator study)
   * - R10
     - Tested points defined by index no longer bound the last interval once the
       grid gains a value.
     - medium
     - Points are defined by value. The inside point lies one third of the way
       through a kit interval, and the last-interval point one third of the way
       through the sigma grid's last interval, which is asserted.
     - ``estimate::grid::tests::points_of_the_x1_kit_index``,
       ``estimate::grid::tests::inside_point_of_a_two_value_axis``
   * - R11
     - The survey's tail claim lies below the numerical floor at 200 samples.
     - medium
     - The tail point runs 4000 samples, and every tail verdict is judged
       against the numerical floor of the same runs at half the step (see Review
       of the estimators, E4).
     - ``estimate::study::tests::tail_verdicts_at_their_limits``, the tail point
       of the estimator study
   * - R12
     - A deck without ``.temp`` runs at 27 C.
     - medium
     - Every deck carries ``.temp`` and every job checks the analysis
       temperature that ngspice reports.
     - ``second_simulation::deck_runs_at_the_state_temperature``
   * - R13
     - ``reset`` after ``alterparam`` undoes earlier ``alter`` commands, so dead
       sources give a zero sigma that passes.
     - medium
     - No deck uses ``reset`` or ``alterparam``, and a sigma of exactly zero fails
       the estimate and the check.
     - ``estimate::tests::zero_sensitivity_sigma_fails``,
       ``estimate::check::tests::zero_sigma_fails_the_item``,
       ``second_simulation::dead_shift_sources_fail_the_zero_sigma_rule``
   * - R14
     - ``mos_tt_mismatch`` as a corner draws the kit's own mismatch into every
       nominal deck.
     - medium
     - Only mos_tt, mos_ss, mos_ff, mos_sf and mos_fs are accepted.
     - ``state::tests::mismatch_section_is_refused``
   * - R15
     - A test pinned to 12.63 mV for an a22oi_1 nmos would fail correct code.
     - low
     - The value is 0.0039 / sqrt(0.74 * 0.13) = 12.57 mV.
     - ``kit::mismatch::tests::sigma_of_an_a22oi_1_nmos``

Findings of the first release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - N1
     - ``.options`` take effect at the first analysis, so an option block printed
       before it shows ngspice's defaults. With reltol 1e-4 in the state the
       block still read 0.001, and the R4 check passed on the baseline only
       because the baseline asked for the default.
     - high
     - Every control program runs one operating point before it prints the
       option block.
     - ``second_simulation::option_in_force_after_the_first_analysis``
   * - N2
     - A 50 ps step leaves about 0.5 ps of noise in a one-sigma sensitivity of a
       slow transition. inv_8 fall transition at 2.11 ns and 2.11 pF gave 2.79 ps
       against a Monte Carlo sigma of 2.21 ps, and the sensitivity jumped between
       2.31 ps and 3.36 ps along the slew axis. reltol 1e-4 changed nothing, and
       a 10 ps step gave a smooth 3.28 ps to 2.23 ps.
     - high
     - The largest step is capped, now at 5 ps (see V1).
     - ``simulate::thresholds::tests::table_step_follows_the_shortest_of_ramp_output_and_cap``,
       ``simulate::thresholds::tests::probe_edge_of_the_largest_kit_load``, the
       runs of 2026-12-20 (half-step items)
   * - N3
     - The transition sigma has narrow valleys where one device's sensitivity
       passes through a minimum. For nor2_2 fall transition the nmos sensitivity
       falls from 3.8 ps to 0.22 ps and rises again inside one kit slew interval,
       so the inside point read 0.652 ps from the nominal grid against a Monte
       Carlo sigma of 0.155 ps. At slew midpoints the interpolation error reached
       5.2 times the bound with the kit spacing and 2.1 times with the slew
       intervals split in three.
     - high
     - Each input's sigma grid starts as the nominal grid and is split at the
       centre of every grid cell whose centre sigma misses the bilinear value of
       its corners by more than half the bound, in up to three rounds. Both the
       nominal and the sigma tables are written on it. See D2 for the gate
       between its entries.
     - ``estimate::grid::tests::valley_just_past_half_the_bound_splits_and_just_inside_does_not``,
       ``estimate::grid::tests::rounds_stop_a_table_that_keeps_missing``, the
       runs of 2026-12-20 (sigma grids of 17 by 20 and 19 by 20)
   * - N4
     - A ``compose`` line of 400 run values is cut short (the vector ended at 196
       values) and ngspice only warns.
     - medium
     - Each run vector is written one indexed ``let`` a value. The strict parser
       failed the job on the warnings.
     - every job of the baseline run
   * - N5
     - ngspice takes a vector of one element for a scalar, so a job of one run
       fails on ``run_id[run]``.
     - medium
     - Every run vector holds at least two elements.
     - ``second_simulation::one_run_job_runs``
   * - N6
     - ngspice separates some ``Reference value`` progress lines with a bare
       carriage return, which the parser read as one unknown line.
     - low
     - The parser splits lines at carriage returns too.
     - ``simulate::ngspice::tests::progress_lines_split_by_carriage_return_pass``
   * - N7
     - ABC refuses a Liberty library with fewer than three cell functions, so
       ``abc -liberty`` cannot map onto inv_8 and nor2_2 alone.
     - medium
     - Such a library is mapped with ``abc -g NOR`` and a techmap, generated from
       the library's own functions, onto its inverter and nor2. Three or more
       functions take ``abc -liberty``.
     - ``paths::mapping::tests::two_functions_take_gate_route``,
       ``paths::mapping::tests::library_without_nor_fails``,
       ``paths::mapping::tests::route_by_function_count``, the baseline run
       (mapping)
   * - N8
     - The operating point of sg13g2_mux2_1 at A0=1 A1=0 S=1 converges only
       through gmin stepping, whose notes the strict parser refused.
     - low
     - The two gmin stepping notes are known messages; a failed stepping prints
       other lines and fails.
     - ``simulate::ngspice::tests::gmin_stepping_notes_pass_and_other_notes_fail``,
       ``cells::truth::tests::simulated_truth_of_mux2_1``
   * - N9
     - The arc deck divided the table slew by ``slew_derate_from_library``
       instead of multiplying, which matters only for a derate other than 1.
     - low
     - One threshold reader serves the arc and chain decks, with the time
       between the slew thresholds equal to the table slew times the derate.
     - ``simulate::thresholds::tests::full_ramp_with_derate_and_other_fall_thresholds``

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - C1
     - The diff never compares pin capacitance, so a 10% rise of every input
       capacitance, which slows real paths, is reported as no change.
     - high
     - The diff compares each input pin's rise, fall and mean capacitance with a
       verdict of its own, and a pin that moved counts as a move of its cell.
     - ``diff::tests::a_capacitance_change_alone_is_a_move``
   * - C2
     - The job key leaves out cornerMOSlv.lib itself, so an edited corner
       ``.param`` is answered from the cache.
     - high
     - The fingerprint hashes every file of the models folder, cornerMOSlv.lib
       included, and the cache key holds those hashes. The bench generates no
       section file in this release.
     - ``cache::edited_corner_parameter_is_simulated_again`` (a ``.param`` of the
       mos_tt section edited in place under the same ``PDK_ROOT``)
   * - C3
     - The diff stops with an error on a model edit that truly moves nothing.
     - medium
     - Before stopping, the diff puts an undefined parameter into the loaded part
       of the file in a copy of the after state's kit tree and stops only if
       ngspice still loads a deck there.
     - ``kit_states::edit_reaches_simulator_through_loaded_files_only``,
       ``kit_states::comment_only_change_leaves_the_reference_bit_identical``,
       ``diff::tests::the_stop_rule_asks_only_when_a_loaded_file_changed_and_nothing_moved``
   * - C4
     - The Monte Carlo check touches a few table entries only, none at a fast
       slew or a small load.
     - high
     - Monte Carlo runs at up to five tested points of each input, among them
       the fastest and the slowest slew at the smallest load and the worst
       unseen point. Between the tested points the unseen-point gate checks every
       grid cell against a direct sensitivity run (see D2).
     - ``estimate::grid::tests::points_of_the_x1_kit_index``,
       ``estimate::check::tests::worst_unseen_point_in_either_order``, the runs
       of 2026-12-20 (Monte Carlo and unseen-point items)
   * - C5
     - The diff accepts two run folders made with different sigma estimators
       and reports the estimator's error as a kit change.
     - medium
     - check.json records the estimator of the Liberty sigma, and the diff
       refuses folders whose estimators, nominal grids or populations differ.
     - ``diff::tests::different_estimators_grids_or_populations_are_refused``

Review of the first release's changes
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - The sigma grid (418 entries against 56), the 10 ps step and four tested
       points put the six-cell baseline and four regression states at about
       272,000 transients, 130 to 230 core-minutes, against the 65 planned. The
       50 ps step is no way back: it left 162 of 418 fall-transition sigma
       entries of nor2_2 A to Y outside the check's bound against a finer step.
     - high
     - The uniform grid of 418 entries is replaced by the refined sigma grid
       (see N3), and only the worst side state of each input has Monte Carlo at
       all five tested points. The step is capped at 5 ps (see V1). The budget
       is worked out again from measured figures under V4.
     - report/benchmark.json of the runs of 2026-12-20, the reference manual's
       section Budget, the 2-core run of ``.ci/run``
   * - D2
     - Between the entries of the sigma grid the transition valleys still miss:
       nor2_2 A to Y fall transition at 1.4159 ns and 0.2755 pF reads 1.062 ps
       against a Monte Carlo sigma of 0.625 ps, one of 396 midpoints probed by
       the reviewer. The miss is pessimistic.
     - medium
     - The sigma grid is refined at the centres of its cells (see N3), and the
       unseen-point gate checks every sigma table of every written arc at one
       point in every final grid cell, one third of the way across on both axes,
       against a direct sensitivity run with the sigma bound. A miss leaves the
       cell out of the library. The gate takes the direct sensitivity sigma as
       its reference, and at the D2 point that sigma is held against Monte Carlo.
     - ``estimate::check::tests::unseen_gate_just_past_its_bound_fails``,
       ``sigma_checks::d2_point_of_nor2_2_against_monte_carlo``, the runs of
       2026-12-20 (every unseen-point item passes)
   * - D3
     - The step followed the input ramp alone, so above 0.06 ns slew a 25 ps
       output edge at 1 fF was integrated in 10 ps steps. nor2_2 A to Y fall
       transition sigma at 0.0966 ns and 1 fF read 0.362 ps against 0.065 ps at a
       quarter of the step, and Monte Carlo at the same step carried the same
       noise, so the check passed.
     - medium
     - A probe run at every point measures the output edges. The table runs take
       the smallest of a tenth of the input's full ramp, a twentieth of the
       output's transition and 5 ps, each transient its own. Monte Carlo runs at
       half that step, and at every tested point the sensitivity sigma is
       simulated again at half the step and must agree within a quarter of the
       bound.
     - ``simulate::thresholds::tests::table_step_follows_the_shortest_of_ramp_output_and_cap``,
       ``simulate::plan::tests::half_step_and_monte_carlo_runs_take_half_the_step``,
       ``estimate::check::tests::half_step_just_past_a_quarter_of_the_bound_fails``,
       ``second_simulation::step_rule_against_a_fine_step``
   * - D4
     - Input ramps applied ``slew_derate_from_library`` while the measured output
       transitions were written without it, which matters for a derate other
       than 1.
     - low
     - Transitions are divided by the derate as they are collected.
     - ``simulate::pool::tests::transitions_are_divided_by_the_slew_derate``
   * - D5
     - The README said every sigma is checked against Monte Carlo, and the
       manual gave the timed path a 50 ps step and required equal rise and fall
       slew spans.
     - low
     - Both documents now say what the code does.
     - README.md, doc/manual.rst

Review of the first revision
----------------------------

After the first release the architecture was revised: a sigma grid refined at cell
centres with an unseen-point gate, rests set by the probe, copies of the cell in
one deck, a smaller regression sample and a new budget. A review of that revision
found six cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - V1
     - The refinement threshold lies below the step noise of a sensitivity.
       nor2_2 A to Y fall transition at 0.3294 ns and 1 to 8 fF, at the 9.5 to
       10 ps step that the rule then gave, read a sigma of 0.472, 0.210, 0.320,
       0.124 and 0.277 ps against 0.23 ps at every load with a 1 ps step. The
       noise of about 0.24 ps exceeds half the bound at the floor (0.15 ps), so
       the refinement would split on noise and the gate then fail on it.
     - high
     - The table step is at most a twentieth of the output's transition and at
       most 5 ps. A twelfth left 0.08 ps of step error at 0.3294 ns and 8 fF,
       more than a quarter of the floor. At every tested point the sensitivity
       sigma is simulated again at half the step and must agree within a quarter
       of the bound.
     - ``simulate::thresholds::tests::table_step_follows_the_shortest_of_ramp_output_and_cap``,
       ``estimate::check::tests::half_step_just_past_a_quarter_of_the_bound_fails``,
       ``second_simulation::step_rule_against_a_fine_step``, the runs of
       2026-12-20 (half-step items, worst 0.35 and 0.28 of the limit)
   * - V2
     - The unseen-point gate re-tests the refinement's own points. Refinement
       stops only when every last-round centre lies within half the bound of the
       bilinear value, and the gate checked the same centres against the full
       bound, so it passed by construction. The inside Monte Carlo point
       (0.4594 ns, 0.0837 pF) was itself a round-one centre.
     - high
     - The unseen points lie one third of the way across every final grid cell
       on both axes in log coordinates, where the refinement never simulates.
       The inside and last-interval tested points lie one third of the way
       through their intervals.
     - ``estimate::grid::tests::unseen_points_lie_off_every_grid_value_and_every_centre``,
       ``estimate::grid::tests::points_of_the_x1_kit_index``, the runs of
       2026-12-20 (1216 and 2736 unseen-point items)
   * - V3
     - Each state refines its own grid, so the diff refuses every pair. The
       mismatch edit scales every nmos sensitivity by 1.154 and mos_ss moves
       every sigma by tens of percent, so the centres that cross the threshold
       differ between the before and after states.
     - high
     - Every characterisation writes its sigma grids to grid.json, and
       ``--sigma-grid`` takes the grids of such a file as they are, so a second
       state can be characterised on the grids of the first. ``watch`` passes
       the before state's grids on and requires both grid.json files to hold the
       same grids. The diff compares sigma at the entries both folders hold and
       refuses only folders whose nominal grids differ.
     - ``characterize::tests::grid_file_must_hold_every_input_and_the_nominal_grid``,
       ``characterize::tests::watch_states_must_hold_the_same_sigma_grids``,
       ``diff::tests::a_refined_sigma_grid_is_compared_at_the_common_entries``,
       CI's watch of sg13g2_inv_8 from the baseline to mos_ss
   * - V4
     - The budget priced every transient at the cheapest cell's cost. One
       transient at the inside point costs 25 ms (inv_8), 48 ms (nor2_2), 72 ms
       (o21ai_1), 87 ms (a22oi_1), 110 ms (xor2_1) and 152 ms (mux2_1), and 95%
       of the sensitivity runs fall on the last four. The six-cell baseline came
       to about 115 core-minutes instead of 55, and CI to about 78 minutes on
       2 cores.
     - high
     - Side states other than the worst of each input have Monte Carlo at the
       inside point only. report/benchmark.json records the jobs, transients and
       core-seconds of every cell after every pass. The budget's figures are
       kept in the manual. The CI sample's third cell, sg13g2_o21ai_1, is not
       built, and the measured figures put the CI sample and the regression
       states well past 60 minutes on 2 cores.
     - the reference manual's section Budget, the 2-core run of ``.ci/run``,
       pending rows ``plan:cell:sg13g2_o21ai_1`` and ``plan:budget:ci_sample``
   * - V5
     - A rest from the output's settling leaves stack nodes unsettled. In
       sg13g2_nor2_2 A to Y at 18.6 ps and 1 fF the output is within 2% of its
       rail after a 0.03 ns rest, but the pmos stack node net1 is still at
       0.607 V against 0.189 V at the operating point. The rise delay read
       32.47 ps after 0.03 ns, 33.57 ps after 0.3 ns and 34.19 ps after 5 ns,
       against 35.16 ps from the operating point.
     - high
     - Every measured edge starts from its own DC operating point, so a run is
       two transients, as signoff simulates the arc.
     - ``second_simulation::nor2_2_rise_delay_from_the_operating_point`` (bench
       35.1574 ps against 35.1571 ps from a hand deck of one edge from the
       operating point)
   * - V6
     - Copies of the cell in one deck are not bit-identical to single runs. A
       copy's rise transition read 60.4301 ps against 60.4262 ps from a
       single-copy run, and copies grouped by job would break the check that
       different job splits give bit-identical results.
     - medium
     - A deck holds one copy of the cell.
     - ``second_simulation::one_copy_of_the_cell_a_deck_and_a_run_alone_matches_it_in_a_job``,
       ``simulate::plan::tests::job_split_leaves_every_run_unchanged``

Review of the revised engine
----------------------------

The engine that carries the revision departs from the architecture in a few
places: a step of at most a twentieth of the output transition and 5 ps, probe and
stop rules of its own, direct sensitivity runs at the refinement centres, grid
values of five significant digits, and planted faults caught by a short test. One
fresh reviewer read the code against the requirements, with the run data of
2026-12-20 and short ngspice probes of its own, and found six cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - E1
     - The cost breaks the CI budget. Both sigma grids stopped at the refinement
       limit (17 by 20 for sg13g2_inv_8, 19 by 20 for each input of
       sg13g2_nor2_2), against the plan's 90 entries an arc. The nor2_2 run took
       30,020 transients and 2,949 core-seconds, the inv_8 run 9,096 transients
       and 649 core-seconds, against about 30 core-minutes planned for three
       cells. Centres that never became grid entries took 29% of the nor2_2
       runs, and probes 19% of its integration steps.
     - high
     - Points off the grid take the step and stop of their cell's probed
       corners instead of a probe of their own, and a table run stops at 1.25
       times its probe's settling time instead of 1.5. The refinement's limits
       and every gate stand as they were. The figures after the change and the
       projection for the CI sample and the regression states are in the
       reference manual, section Budget. What does not fit stands in
       signoff/pending.
     - ``simulate::plan::tests::edges_inside_a_cell_take_the_shortest_step_and_latest_stop_of_its_corners``,
       report/benchmark.json of each run, the 2-core run of ``.ci/run``
   * - E2
     - The planted estimator and writer faults were caught on a 3 by 3 grid with
       the inside point at its middle entry, which a transposed or reversed
       table leaves in place. The verdict that decides the exit had no test, and
       a check that judged no item passed.
     - medium
     - The fault test's grid is 4 slews by 3 loads with the point at entry
       (2, 1). The verdict fails a cell when any of the three checks judged no
       item, even when the pending list names the cell, and a planted fault
       reverses the verdict's rule.
     - ``sigma_checks::inv_8_sigma_against_monte_carlo``,
       ``characterize::tests::a_miss_fails_the_run_unless_its_cell_and_corner_are_listed``,
       ``characterize::tests::a_check_that_judged_nothing_fails_even_when_listed``,
       planted fault ``verdict_lets_misses_pass``
   * - E3
     - The last-interval point is the unseen point of the last cell, so the worst
       unseen point could coincide with it and an arc had four Monte Carlo
       points instead of five (sg13g2_inv_8, both at 2.36813 ns and 2.02424 pF).
     - low
     - The worst unseen point is taken among the unseen points other than the
       last-interval point.
     - ``estimate::check::tests::worst_unseen_point_in_either_order``
   * - E4
     - At four of the five tested points only the worst side state by delay has
       Monte Carlo, while the default table holds the largest sigma of all side
       states. For sg13g2_o21ai_1 input B1 at 2.5074 ns and 0.13943 pF the rise
       transition sigma of the three side states is 2.364, 2.362 and 2.496 ps,
       and the state chosen by delay is the first. No failing case was found.
     - low
     - Each conditional arc's own table is judged against its own side state's
       Monte Carlo at every point where that state has it. At each of the five
       tested points the states that set the default's largest sigma there also
       get Monte Carlo (review of the conditional arcs, F1).
     - ``estimate::check::tests::largest_sigma_states_in_either_order``,
       check.json of the release run
   * - E5
     - The probe's settling allowance was set at mos_tt. sg13g2_nor4_1 with A
       falling at 18.6 ps, 0.3 pF, mos_ss, 1.08 V and 125 C is still at 1.037 V
       against 1.0584 V at the probe's last step, so the probe fails. The six
       sample cells settle in time at the slow corner.
     - low
     - None in this release, because the slow corners are not built. A probe
       that has not settled must be run again with a longer allowance before
       the slow corners come in.
     - pending row ``plan:corner:slow``
   * - E6
     - A pending row ``NAME:liberty:CELL/CORNER/present`` excused a sigma miss of
       the cell at every corner.
     - low
     - The pending row is matched by cell and corner.
     - ``characterize::tests::a_miss_fails_the_run_unless_its_cell_and_corner_are_listed``

Review of the conditional arcs
------------------------------

The second release writes a conditional arc for every side state of an input that
has two or more, checks every written arc, looks at fewer refinement centres,
plans three timed paths before the first transient and leaves sg13g2_o21ai_1 out
of the CI sample. One fresh reviewer read the change against the architecture,
with the run records of 2026-12-20, and found seven cases. The rows give what was
done in the same release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - F1
     - A default table can be too small and pass. At four of the five tested
       points only the worst side state by delay had Monte Carlo, while the
       default takes its largest sigma from any state. For sg13g2_o21ai_1 B1 at
       2.5074 ns and 0.13943 pF the rise transition sigma is largest for A1&A2,
       which had no Monte Carlo there, so an estimate of that state reading 15%
       low would pass every gate.
     - high
     - At each of the five tested points, the states whose direct sigma is the
       largest for some kind also get Monte Carlo, and the default is judged
       against the largest Monte Carlo among the states that have it.
     - ``estimate::check::tests::largest_sigma_states_in_either_order``,
       check.json of the release run
   * - F2
     - The worst unseen point is taken over every written arc of the input, but
       Monte Carlo there ran on the worst state by delay. On the unrefined
       o21ai_1 grid the worst item was ``B1->Y when A1&A2`` at 1.5874 ns and
       0.12805 pF, and Monte Carlo there ran on A1&!A2 only.
     - medium
     - The worst unseen item names its side state, and that state gets Monte
       Carlo at the point.
     - ``estimate::check::tests::worst_unseen_point_in_either_order``, check.json
       of the release run
   * - F3
     - Looking again only at the quarters of a missed cell leaves a cell whose
       centre passed because a valley and a rise cancelled there. A later split
       elsewhere can turn its centre into a grid entry, so no point inside it is
       looked at before the unseen-point gate.
     - medium
     - Cells cut out of a cell whose centre used more than half of the split
       threshold are looked at again too. A centre that passed by cancellation
       with room to spare is still held only by the unseen-point gate, which a
       miss fails. On sg13g2_nor2_2 the rule gave the same 19 by 20 grids and
       gate results as looking at every new cell, with 21% fewer transients.
     - ``estimate::grid::tests::cells_cut_out_of_a_near_miss_are_looked_at_again``,
       the unseen-point gate of every run
   * - F4
     - The verdict passed a run whose only chain was not timed because a listed
       cell was left out, and a run with every cell left out, in which neither a
       path nor the mapping ran.
     - medium
     - A written cell must lie on a timed chain, and a run that plans paths fails
       when no cell was written or the mapping did not run. A characterisation
       refuses a cell that lies on no chain of its run before the first
       transient.
     - ``characterize::tests::a_written_cell_on_no_timed_path_fails_the_run``,
       ``characterize::tests::paths_are_planned_from_the_cells_and_their_truth_tables``
   * - F5
     - Without sg13g2_o21ai_1, CI writes no conditional arc and no default over
       several states, and no planted fault touches either.
     - medium
     - CI judges the conditional arcs and the default arc of sg13g2_o21ai_1 B1
       against Monte Carlo at the inside point, and against direct sensitivity
       runs at the unseen points of a small grid, on written and read-back
       tables. Two planted faults must fail the second: the tables of an input's
       first and last side states swapped under their ``when``, and a default
       that takes the smallest of its states. The whole cell is characterised by
       the release run alone, because its cost exceeds CI's 120 core-minutes
       (reference manual, Budget).
     - ``sigma_checks::o21ai_1_b1_conditional_arcs_against_monte_carlo``,
       ``sigma_checks::o21ai_1_b1_conditional_arcs_at_unseen_points``, planted
       faults ``conditional_tables_swapped`` and
       ``default_takes_the_smallest_state``, pending row
       ``plan:budget:ci_sample``
   * - F6
     - The manual, the README and the pending list described the first release.
     - medium
     - Brought up to date in the same release.
     - the reference manual, README.md, signoff/pending
   * - F7
     - The chains' side inputs were checked only against hand-written truth
       tables. With every side input tied, OpenSTA enables the conditional arc
       whose ``when`` holds and disables the default, so the chains time one
       conditional arc of each input with several states and never its default.
     - low
     - Each stage is held against the simulated truth table of its cell when the
       paths are planned. The default arcs are judged by the sigma gates and by
       signoff's arcs check, which takes the slowest side state that no
       ``when`` excludes. No chain with untied side inputs is added.
     - ``characterize::tests::paths_are_planned_from_the_cells_and_their_truth_tables``,
       ``paths::chain::tests::every_stage_switches_in_its_own_sense``


Review of the kit states, cache and diff
----------------------------------------

The kit states with model edits, the fingerprint, the result cache, ``watch`` and
``diff`` were read by one reviewer who had no part in them, against the
architecture and the code, with short runs of one cell on copies of an inv_8 watch's
run folders (W1 to W10). Two departures from the architecture were part of the
change under review. The cache key is the one-run deck of each run and not the job
deck, so that a rerun with another job split or cell selection finds the runs it
shares with an earlier one. An ``[[edit]]`` states how many lines it replaces
(``matches``) instead of having to match exactly one line, because the nmos
``vfbo`` line is the same in the ``sg13g2_lv_nmos_psp`` and
``sg13g2_lv_nmos_psp_rf`` cards of sg13g2_moslv_parm.lib, so the review's nmos edit
cannot be written as one unique line. A count that differs from the file still
fails, naming the lines found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - A characterisation stopped part way left the check.json and libraries of
       an earlier run of the same state beside its new state.json, and the diff
       of an nmos edit against it read "No entry moved".
     - high
     - A characterisation removes state.json, cells.json, check.json, grid.json,
       lib/, report/, results/ and jobs/ of its run folder before anything else
       (a given sigma grid is read first), so a stopped run has no check.json and
       the diff refuses it.
     - ``cache::a_stopped_run_leaves_no_outputs_of_an_earlier_run``
   * - W2
     - A .spiceinit or OSDI change that moved nothing made the diff fail,
       because the stop rule probed a file that only model files can be probed
       in.
     - medium
     - Only files of the models folder are probed. A changed .spiceinit or OSDI
       binary is listed as changed and loaded, and the report is written.
     - ``diff::tests::the_stop_rule_asks_only_when_a_loaded_file_changed_and_nothing_moved``
   * - W3
     - ``watch`` without ``--cells`` characterised each state's own cell list and
       failed after both runs when the lists differed.
     - medium
     - Both states take ``--cells`` or else the before state's sample.
     - none beyond CI's watch, which gives ``--cells``
   * - W4
     - A cell, arc or pin written in one folder only did not count as a move, so
       ``--expect-unmoved`` passed a folder that left a cell out.
     - medium
     - Cells, arcs and pins of one folder only count as moved and are counted in
       the summary line. Entries of one folder only do not, because the sigma
       grids of two folders may differ.
     - ``diff::tests::cells_and_arcs_of_one_folder_are_listed``
   * - W5
     - The bench uses its own threshold mismatch formula and reads only A_n and
       A_p. An edit of the ``delvto`` expressions in
       sg13g2_moslv_mod_mismatch.lib is listed as a change of a file that is not
       loaded and moves nothing, and sg13g2_moslv_mismatch.lib, whose
       coefficients the bench reads, is also marked not loaded.
     - medium
     - None in this release. The coefficients themselves are compared as
       mismatch lines with their values. Reading the lv ``delvto`` expressions
       and failing a state whose formula is not the bench's is listed.
     - pending row ``plan:state:mismatch_formula``
   * - W6
     - Run folders do not record the bench build or the hashes of the kit's cell
       netlist, LEF, Verilog and header Liberty, so a diff across two builds or
       across a kit upgrade under one ``PDK_ROOT`` reports their effect as moves
       with no cause listed. A watch, which runs one build, is not affected.
     - medium
     - None in this release; listed.
     - pending row ``plan:state:bench_record``
   * - W7
     - Two processes on one state shared the workers' folders and the kit tree,
       so a deck could be overwritten between its write and its run and its
       values cached under another run's key.
     - medium
     - ``characterize`` and ``paths`` take ``RUN_DIR/lock`` with their process
       id. A second process is refused while the holder runs, and a lock whose
       process is gone is taken over.
     - ``files::tests::a_live_holder_refuses_and_a_dead_one_is_taken_over``
   * - W8
     - benchmark.json of a run answered from the cache showed no transients and
       no cells, and ``lavfwatch benchmark`` accepted it as a cost figure.
     - low
     - Each cell's benchmark gives its runs taken from the cache, and
       ``lavfwatch benchmark`` refuses a run that took any.
     - ``characterize::tests::benchmarks_gather_only_finished_runs``
   * - W9
     - CI's diff of the baseline folder with itself could not fail, and CI's
       watch passes whether or not mos_ss flags the nominal tables.
     - low
     - CI no longer diffs a folder with itself. Since the second revision CI
       characterises sg13g2_inv_8 again on one worker with 97-run jobs and no
       cache and compares the libraries byte for byte. What a regression state
       must flag is checked with the regression states.
     - ``.ci/run``; pending row ``plan:regression:mos_ss``
   * - W10
     - CI's watch rewrote build/runs/baseline while the second characterisation
       read its grid.json.
     - low
     - CI copies the baseline's inv_8 library and sensitivity table aside before
       the watch starts and compares the watch's before state with the copies.
     - ``.ci/run``
   * - W11
     - Found by the byte comparison of the two inv_8 libraries in a CI run of
       commit d86a1ca, after the review. A centre that a refinement round turned into a grid entry kept the
       runs made on the edges of its cell's corners, while a run given the same
       grid probes that entry. Two of the 340 entries of the inv_8 tables then
       differed in the sixth digit between the refined baseline and the run on its
       grid (cell_rise 0.126375 against 0.126362 ns at the fifth slew and third
       load), so a watch's before and after states differed there for a reason
       other than the kit.
     - medium
     - A centre that becomes a grid entry is forgotten and probed and simulated
       again as an entry, so every entry holds the values that a run given the
       grid computes.
     - the two whole characterisations of sg13g2_inv_8 of 2026-12-20; the
       forgetting was replaced by the own probe of every centre (S3)

Review of the second revision
-----------------------------

The second revision simulates a split cell alone and fills the rest of its new rows
and columns, places one unseen point in every piece, measures crossings by cubic
interpolation at a step of up to 10 ps, and hands the before state's entries and
tested points to the after state of a watch. Its review found four cases (S1 to S4)
before it was built. Building it found seven more (G1 to G7), and one reviewer
with no part in the build read the built change against the architecture and the
code, with watches of sg13g2_nor2_2 to mos_ss of its own (T1 to T6). "The nor2_2
watch" is ``lavfwatch watch states/baseline.toml states/mos_ss.toml --cells
sg13g2_nor2_2 --no-paths --no-cache`` from builds of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - The after state of a watch kept the before state's filled entries where
       its own valley lay: the sg13g2_nor2_2 A fall-transition piece 1.263 to
       1.7796 ns by 0.18 to 0.2324 pF read 0.730 ps against 0.143 ps at its unseen
       point in mos_ss.
     - high
     - The after state starts from the before state's grid, sources and tested
       points (``SigmaGrid::handed``), looks in its first round at the centre of
       every piece it was handed and refines with four rounds and 24 added values
       of its own. A watch ends with a check that the after state kept every
       entry of the before state and its tested points. The nor2_2 watch
       missed at one point until the check of filled corners (T1, Q2).
     - ``estimate::sigma_grid::tests::a_handed_grid_keeps_its_entries_and_looks_at_every_piece``,
       ``estimate::sigma_grid::tests::a_handed_piece_whose_centre_misses_splits``,
       ``estimate::refine::tests::the_after_state_holds_the_before_entries_and_tested_points``,
       CI's watch of sg13g2_inv_8 to mos_ss, the nor2_2 watch of commit
       94465be
   * - S2
     - CI with four regression states on two cells does not fit 60 minutes on 2
       cores.
     - high
     - The engine changes were measured first (reference manual, Budget). An
       after state costs more than its before state, because it refines the
       handed grid further (T2), so the regression job does not fit beside the
       present CI.
     - report/benchmark.json; pending rows ``plan:budget:ci_sample`` and
       ``plan:regression:mos_ss``
   * - S3
     - A centre's runs depended on whether it was looked at as a centre or
       simulated as an entry, so one state wrote values that differed with the
       run order.
     - medium
     - A centre is probed before its runs, as an entry is, and a run of one
       transient has the key of that transient in a run of two. The forgetting of
       W11 is gone with it.
     - ``cache::a_transient_alone_matches_it_beside_the_other``,
       ``.ci/run`` (inv_8 characterised again on the refined run's grid and
       tested points, every run from the cache, libraries compared byte for byte)
   * - S4
     - The result cache did not cover the bench's own crossing measurement.
     - medium
     - A transient's key holds its one-transient deck, every threshold,
       ``SETTLE``, ``START``, the interpolation and a hash of the crossing
       module's source text.
     - ``cache::a_changed_threshold_is_simulated_again``,
       ``simulate::cache::tests``
   * - G1
     - Cubic crossings failed on real waveforms in two places: at a probe, whose
       step follows the ramp alone (sg13g2_inv_8 at 0.0966 ns and 1 fF put its 20%
       crossing 10 ps before its interval; 18 probe transients of three cells over
       the kit grid), and at the 98% or 2% settle crossing, where the output
       flattens near the rail (once in 2,940 table transients, sg13g2_nor2_2 B at
       0.174 ns and 1 fF).
     - high
     - Probe runs and settle crossings are taken linearly, as ``meas`` took them.
       Neither enters a table: they set the step and stop of the table runs.
       Delays and transitions of every other run are cubic, and the
       interpolation is part of the key.
     - ``simulate::crossing::tests::the_settle_crossing_is_linear_where_a_cubic_swings_out``,
       ``simulate::crossing::tests::linear_timing_reads_the_straight_line_between_samples``,
       ``second_simulation::step_rule_against_a_fine_step``
   * - G2
     - In round 1 every nominal cell is a piece of both edges. Where a cell
       missed on both, the worse miss added both centre values and the other
       found them present, so read literally it added nothing and its edge was
       filled at its own split.
     - medium
     - A miss splits when its centre slew or load was added in the round by any
       miss, and simulates its five points for its own edge.
     - ``estimate::sigma_grid::tests::a_cell_missing_on_both_edges_simulates_both``,
       ``estimate::sigma_grid::tests::worst_first_across_both_edges_when_the_values_run_out``
   * - G3
     - A piece whose centre lies on filled lines could not split: the filled row
       and column of other splits cross every cell of their intervals at its
       centre, so a handed piece crossed by both had a filled entry at its centre
       and added no value.
     - high
     - A split simulates its five points also where they were filled entries.
       The pieces and the filled values are derived from the present sources, so
       the table stays one bilinear surface on every piece.
     - ``estimate::sigma_grid::tests::a_handed_piece_centred_on_a_filled_entry_splits_by_simulating_it``,
       ``estimate::sigma_grid::tests::a_handed_centre_on_a_filled_line_simulates_its_two_midpoints``
   * - G4
     - The planted half-step fault divided the first device's sensitivity in
       the sigma of both edges, while the tables came from the sigma of one edge,
       so the fault would not have reached a table.
     - high
     - Both sigmas are taken by one loop of one-sigma steps, which the fault
       patches.
     - signoff's fault ``sensitivity_half_step``
   * - G5
     - serde_json read back 933 of 2,000 random doubles one unit in the last
       place off, so a probe answered from the cache gave another step than a
       fresh one.
     - medium
     - Cached values are stored as exact text.
     - ``cache::a_rerun_simulates_only_the_runs_without_a_result``
   * - G6
     - Two second simulations compared the bench's cubic crossing with the
       hand deck's linear ``meas`` at the same coarse step, which differ by more
       than their 0.02 ps tolerance (sg13g2_o21ai_1 B1 cell_rise 136.3657 ps
       against 136.4020 ps, 136.3990 ps at a 0.1 ps step).
     - low
     - The hand decks write their waveform and are measured by the bench's own
       cubic crossing, so the tests hold the deck, side state and edge to 0.02 ps
       and ``second_simulation::nor2_2_cubic_crossings_at_the_rule_step_match_a_fine_step``
       holds the crossing against a 0.1 ps step.
     - ``second_simulation::o21ai_1_b1_arc_when_a1_and_not_a2_matches_that_side_state_alone``,
       ``second_simulation::mos_ss_change_of_inv_8_delays_matches_direct_runs_of_both_states``
   * - G7
     - A probe transient cost about 2.7 times a table transient, because its
       allowance for settling ran two to four times as long as the output took.
     - low
     - A probe off the nominal grid stops at twice the latest table stop of the
       corners of its nominal cell, which are probed first, or at the nominal
       rule where that is shorter. It depends on the point and the nominal grid
       alone, so S3 holds. The refinement probes cost 0.080 core-seconds a
       transient against 0.104 in two runs of sg13g2_nor2_2 alone on 4 workers,
       but the two runs took 1,084 and 1,088 core-seconds in all, so no gain of
       the whole run could be told from the spread of a shared machine.
     - ``simulate::plan::tests::a_probe_off_the_nominal_grid_waits_for_its_corners_and_runs_twice_the_latest``,
       ``simulate::thresholds::tests::probe_inside_a_nominal_cell_runs_twice_its_latest_corner``
   * - T1
     - The nor2_2 watch fails on a correct build. The after state grows both
       inputs from 22 by 25 to 46 by 49 and reaches 24 added values on both axes;
       in round 3 the input A fall piece 1.4992 to 1.5649 ns by 0.20452 to
       0.20781 pF misses at 1.13 and cannot split, and its unseen point reads
       0.465 ps against 0.164 ps direct, 0.301 ps against a 0.300 ps limit.
     - high
     - Not fixed in this revision. A miss left out at the value limit is
       recorded in grid.json and printed, so the reason shows before the gate
       fails. The remedy belongs to the regression job's design: one grid
       refined where either state misses, or a limit that does not charge a
       local split with a whole row and column. Since the check of filled
       corners (Q2) the watch passes.
     - ``estimate::sigma_grid::tests::a_miss_left_out_at_the_value_limit_is_recorded``;
       the nor2_2 watch of commit 94465be
   * - T2
     - An after state costs far more than its before state: the nor2_2 after
       state took 46,044 transients and 3,405 core-seconds against 17,650 and
       about 1,000, most of it the probe and nominal runs of filled entries on
       its 46 by 49 grid. The inv_8 after state took 11,216 transients against
       6,184.
     - high
     - Not fixed in this revision; the figures are in the reference manual's
       Budget and project the regression job.
     - pending rows ``plan:budget:ci_sample`` and ``plan:regression:mos_ss``
   * - T3
     - The after state's last-interval tested point left the last interval of
       its refined grid, and nothing checked it (nor2_2 A at 2.2366 ns and
       0.29368 pF against a last interval of 2.4022 to 2.5074 ns by 0.29762 to
       0.3 pF).
     - medium
     - An after state whose refinement changed an input's last interval tests
       the arcs tested at the handed point at the new last-interval point too,
       and every run checks that some arc of each input is tested inside its
       grid's last interval. The diff lists the new point as tested in the after
       state only.
     - ``estimate::gates::tests::an_after_state_that_split_its_last_interval_tests_the_new_one_too``
   * - T4
     - A piece that kept its rectangle while a split simulated one of its filled
       corners was not looked at again; with a narrow dip at that corner its
       centre ratio went from 0.00 to 1.27 unseen.
     - low
     - A round also looks at every piece that has a corner turned from filled to
       simulated.
     - ``estimate::sigma_grid::tests::a_handed_piece_centred_on_a_filled_entry_splits_by_simulating_it``
   * - T5
     - A probe's linear transition reads up to 17% above the table run's, so the
       table step is up to 17% shorter than the rule gives (sg13g2_inv_8 at a
       70.65 ps ramp and 3.7 fF, 0.649 ps against 0.555 ps).
     - low
     - None: the step errs on the short side, which costs time and no accuracy.
     - none
   * - T6
     - The waveform files of a failed job stayed in the worker's folder.
     - low
     - A failed pass clears the waveform files of every worker's folder.
     - none (the error path was not provoked by a test)


Review of the estimators
------------------------

The estimators revision adds the two-cluster estimator with its literal variant,
the statistical design of experiments, ``--estimator`` for the written sigma, the
estimator study with its tail point, and the planted cluster fault. One reviewer
with no part in the build read the built change (b631002 to 5b14258) against the
architecture, the survey and the code, and ran characterisations, studies and
probes of its own on all six sample cells (E1 to E5). The fixes were made in
bda0a4c and the studies run again on them (reference manual, Estimator study).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - ``characterize --estimator cluster`` always failed at the check stage,
       because the additivity check there judged the literal clusters, whose runs
       the tested points never planned ("every nmos cluster stepped ... no run of
       the output rise edge" on sg13g2_inv_8).
     - high
     - A characterisation judges the clusters of its own estimator alone and
       plans their member runs at the tested points.
     - ``simulate::plan::tests::each_estimator_plans_its_runs_and_shifts``; a
       cluster characterisation end to end is not run by any test
   * - E2
     - In a cell of two stages the union of both operating points put the first
       stage's pull-down and the second stage's pull-down into one nmos cluster,
       although each lies on the transition path of the opposite edge. At
       sg13g2_xor2_1 A->X (B=0), 0.4112 ns and 0.0768 pF, the cluster sigma read
       31% to 36% low against Monte Carlo, and per-edge clusters within 4.2%.
     - high
     - Each output edge takes, for each device type, the devices that conduct
       at the operating point after the edge, or those before it where none of
       that type conducts after. For a cell of one stage this is the union, so
       sg13g2_inv_8, sg13g2_nor2_2 and sg13g2_o21ai_1 kept their clusters. A
       cluster run now holds the one transient of its edge, at the same
       transient count. On sg13g2_mux2_1 the cluster estimator came within the
       sigma bound at 62 of 120 items, against 23 before. The architecture's
       "the switching stage's output" is read as every stage whose output
       switches.
     - ``cells::clusters::tests::mux2_1_a0_to_x_at_a1_high_s_low``,
       ``cells::clusters::tests::an_edge_takes_the_devices_that_conduct_after_it_or_else_before``
   * - E3
     - The additivity check failed a correct bench: the device sensitivities were
       one-sided steps at each device's own sigma and the cluster step was at the
       smaller cluster sigma, so the bend of each device's response entered one
       side only. sg13g2_mux2_1 missed 19 of 480 items. A run on A0->X (A1=1
       S=0) at 2.5074 ns and 0.3 pF gave 352.55 ps/V for the cluster and 352.27
       ps/V for its three devices stepped alone at the cluster sigma, against
       378.7 ps/V at their own sigma.
     - medium
     - Each member is stepped alone by its cluster's sigma at the tested points,
       and the check compares the cluster with the sum of those steps. The limit
       is unchanged. sg13g2_mux2_1 now misses 2 of 480 items, both of the
       literal cluster of all six nmos at the slowest point, where devices of
       both stages interact; they stand in signoff/pending. The planted fault is
       caught as before.
     - ``estimate::study::tests::additivity_of_a_whole_cluster_passes_and_of_half_of_it_fails``,
       ``sigma_checks::nor2_2_cluster_additivity`` under signoff; pending row
       ``plan:study:additivity:sg13g2_mux2_1``
   * - E4
     - The tail verdicts ignored the floor: the per-cell claim had none, and at
       the tail point a design error below the floor could still give "held".
       The floor also took the cluster rows.
     - medium
     - Held only when the sensitivity error reaches 10^1.5 times the larger of
       the design's error and the floor, not held only when the design's error
       lies above the floor, otherwise not resolved. The study runs the
       sensitivity and design runs at half the step at every tested point, and
       each floor comes from the Monte Carlo, sensitivity and design values
       alone.
     - ``estimate::study::tests::tail_verdicts_at_their_limits``
   * - E5
     - Two run-count claims had verdicts fixed by construction: (2n + 1) / (n + 1)
       is below two for every n, and the ratio to Monte Carlo followed the
       bench's 200 samples.
     - low
     - The run overhead is reported as a figure without a verdict, and the
       ratio to Monte Carlo is judged against the survey's 4000 samples, with
       the ratio to 200 given beside it.
     - ``estimate::study::tests::the_design_meets_monte_carlo_on_a_quadratic_response``


Review of the global sensitivities
----------------------------------

The global sensitivities revision adds the supply, temperature and corner
sensitivities of every nominal entry, the stepped corner section, their columns in
``CELL.sens.csv`` and their comparison in the diff. One reviewer with no part in the
build read the change (16cae23 to 4f16525) and the code it calls, and ran the unit
and integration tests, characterisations of sg13g2_inv_8 and sg13g2_nor2_2 fresh,
from the cache of 16cae23 and on one worker with 97-run jobs, a watch to mos_ss, the
diff on fresh, cached and old folders, and full runs of sg13g2_nor2_2 from 20 C to
75 C and from 1.176 V to 1.3 V (G1 to G8). The reviewer found no defect in what the
change computes. The reviewer ran no cell with two or more side states. The fixes
were made in d536afd.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - The cost of the three steps was in no document. They add 2,376 transients
       to the 6,184 of sg13g2_inv_8 and 6,600 to the 17,650 of sg13g2_nor2_2.
     - medium
     - The Budget section gives the side-by-side runs of the CI sample and the
       release run's three steps cell by cell, and the README the release run's
       new total.
     - ``ci_sample_side_by_side_old_build_3984473`` and
       ``ci_sample_side_by_side_new_build_4f16525`` in report/benchmark.json
   * - G2
     - The second source passes the temperature step of ``cell_rise`` at 33.0%
       against its 33.3% bound, because the delay bends over 50 K (secants of
       -0.073, -0.083, -0.088 and -0.123 ps/K from 25 C to 20, 30, 35 and 75 C),
       and it would pass a supply sensitivity 1.2 times too large on three of
       four kinds.
     - low
     - The bound is not eased or tightened. A second test runs states at the
       stepped conditions themselves, 1.224 V and 30 C, and holds the nominal
       value plus the sensitivity times its step to the full run within 0.01 ps.
     - ``stepped_runs_match_full_runs_at_the_stepped_conditions``, largest
       difference 0.0049 ps
   * - G3
     - The stage table of the manual put the global sensitivities before the
       refinement rounds, where the code runs them after the last round on the
       final grid.
     - low
     - The row is moved.
     - reference manual, Stages and run folder
   * - G4
     - A parameter that mos_tt and mos_ss set and the state's section lacks was
       left out of the stepped section without an error. The kit's five sections
       all set the same 36 parameters, so no run was affected.
     - low
     - Such a parameter stops the run.
     - ``kit::corner_step::tests::parameter_of_mos_tt_and_mos_ss_missing_from_the_own_section_fails``
   * - G5
     - A default arc took the sensitivity of the side state with the largest
       nominal value, which near a crossing of two side states is not the change
       of the written table: at 100.0 ps with 50 ps/c against 99.9 ps with 80
       ps/c the table moves by 79 ps/c and 50 ps/c was written.
     - low
     - A default arc's sensitivity is the change of its own table, the largest
       stepped value less the largest nominal value over the step.
     - ``estimate::tests::default_global_follows_its_own_table``
   * - G6
     - The manual said that only ``.param``, include and comment lines are
       accepted in a section, while ``.lib`` lines are too, and did not say that
       every section of the file is read strictly.
     - low
     - The manual names the accepted lines and the strict reading of every
       section.
     - reference manual, Global sensitivities
   * - G7
     - The diff held its own copies of the three steps.
     - low
     - The diff takes the steps from the run kinds of the bench.
     - ``diff`` unit tests of the limits
   * - G8
     - The corner step module opened with a summary comment, and the deck module
       had a double blank line.
     - low
     - Both removed.
     - none

Findings of later runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - Q1
     - sg13g2_inv_8 nominal tables missed 5% or 2 ps between entries, up to 1.61
       of the bound; nothing placed nominal points.
     - high
     - A nominal refinement splits cells whose centre misses half the bound.
     - ``nominal_between::inv_8_nominal_tables_between_entries_against_direct_runs``
   * - Q2
     - A filled entry at a piece's corner kept a coarse cell's fill: inv_8 mos_ss
       fall-transition sigma 0.834 ps against 0.263 ps direct.
     - high
     - Filled corners are checked against direct runs and simulated past half the
       bound.
     - ``sigma_entries::inv_8_sigma_entries_against_direct_runs``
