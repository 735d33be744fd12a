Design review
=============

The review of the architecture found fifteen failing cases (R1 to R15). Building
the first release found nine more against the plan (N1 to N9), a second review of
the plan raised five cases (C1 to C5), and a review of the first release's changes
to the architecture found five more (D1 to D5). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A
case whose part is not built yet has its row in signoff/pending, named in the last
column.

Tests are named as ``module::tests::name`` for unit tests in src/ and
``second_simulation::name`` for tests/second_simulation.rs. "The baseline run" is
``lavfwatch characterize states/baseline.toml`` with its check.json, and "signoff"
is ``signoff run signoff/sg13g2.toml``.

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
     - Not built yet. This release has no result cache, so every
       characterisation simulates every job and no old result is reused.
     - pending row ``plan:state:result_cache``
   * - R2
     - The 5% standard error of a 200-sample sigma fails a correct build against
       the 15% bound on some seeds, and a fixed seed fails on every run.
     - high
     - Each cell's population is centred and whitened, so its sample mean is
       zero and its sample covariance the identity.
     - ``sample::tests::mean_zero_and_covariance_identity``, the baseline run
       (every tested point passes)
   * - R3
     - The diff stops with "edit did not reach the simulator" on a mismatch edit
       or a junction capacitance edit that moves no reference current.
     - high
     - Not built yet (fingerprint and diff).
     - pending row ``plan:state:fingerprint``
   * - R4
     - A misspelt option such as ``reltl`` runs without a word and the loose
       options state reports moves against options that never took effect.
     - high
     - The control program prints ngspice's option block and every option of the
       state must appear there at its value. See also N1.
     - ``ngspice::tests::misspelt_option_fails``,
       ``ngspice::tests::option_not_in_force_fails``,
       ``second_simulation::option_in_force_after_the_first_analysis``
   * - R5
     - A generator seeded by the job index passes the self-compare, and the
       states' samples differ, so sampling noise is reported as an edit.
     - high
     - The draw depends only on seed, cell, device and sample, and check.json
       holds each cell's population hash. The checks across states and job
       splits are not built yet.
     - ``sample::tests::draw_order_and_job_split_do_not_matter``,
       ``plan::tests::job_split_leaves_every_run_unchanged``, pending row
       ``plan:crn:checks``
   * - R6
     - CI needs 94 minutes of transients on two cores.
     - high
     - One-sided sensitivities on the grid and a fixed number of tested points.
       The measured CI time is given in the closing note of each release.
     - ``.ci/run``
   * - R7
     - The time step decides accuracy and cost: a 10 ps step errs 0.60 ps on a
       fast delay.
     - high
     - The largest step is a tenth of the input's full ramp, between 3 ps and
       10 ps. See N2 for the upper bound.
     - ``deck::tests::largest_step_limits``,
       ``second_simulation::largest_step_rule_against_half_picosecond_step``
   * - R8
     - The 7 by 7 template misses the between-point bound, and inv_8 has its own
       load index to 2.4 pF.
     - high
     - Each cell takes the index of its own kit tables, and the nominal grid
       gains the geometric mean of the first two loads. signoff's check between
       points passes on this grid, so no other value was added.
     - ``kit::liberty::tests::index_of_inv_8_scales_with_drive``,
       ``grids::tests::written_grid_of_inv_8``, signoff (arcs, between points)
   * - R9
     - All-nmos and all-pmos clusters dilute the switching devices, so the
       cluster sigma is low by construction.
     - medium
     - Not built yet (cluster estimator).
     - pending row ``plan:estimator:cluster``
   * - R10
     - Tested points defined by index no longer bound the last interval once the
       grid gains a value.
     - medium
     - Points are defined by value. The last point lies in the last interval of
       the sigma grid, which is asserted.
     - ``estimate::tests::tested_points_of_the_x1_index``,
       ``estimate::tests::tested_points_follow_the_written_grid``,
       ``estimate::tests::bad_indices_fail``
   * - R11
     - The survey's tail claim lies below the numerical floor at 200 samples.
     - medium
     - Not built yet (estimator study).
     - pending row ``plan:study:estimators``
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
       ``check::tests::zero_sigma_fails_the_item``,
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
     - ``mismatch::tests::sigma_of_an_a22oi_1_nmos``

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
     - The largest step is capped at 10 ps.
     - ``deck::tests::largest_step_limits``, the baseline run
   * - N3
     - The transition sigma has narrow valleys where one device's sensitivity
       passes through a minimum. For nor2_2 fall transition the nmos sensitivity
       falls from 3.8 ps to 0.22 ps and rises again inside one kit slew interval,
       so the inside point read 0.652 ps from the nominal grid against a Monte
       Carlo sigma of 0.155 ps. At slew midpoints the interpolation error reached
       5.2 times the bound with the kit spacing and 2.1 times with the slew
       intervals split in three.
     - high
     - The sigma tables carry their own index: every interval of the nominal
       grid split in three, evenly on a log scale (19 by 22 for both cells). The
       nominal tables keep the nominal grid. Off the tested points the sigma is
       not checked against Monte Carlo, and D2 found a miss there.
     - the baseline run (inside point 0.308 ps and 0.244 ps against 0.151 ps and
       0.111 ps), pending row ``plan:check:monte_carlo_every_entry``; see D2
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
     - ``ngspice::tests::progress_lines_split_by_carriage_return_pass``
   * - N7
     - ABC refuses a Liberty library with fewer than three cell functions, so
       ``abc -liberty`` cannot map onto inv_8 and nor2_2 alone.
     - medium
     - Such a library is mapped with ``abc -g NOR`` and a techmap, generated from
       the library's own functions, onto its inverter and nor2. Three or more
       functions take ``abc -liberty``.
     - ``mapping::tests::two_functions_take_gate_route``,
       ``mapping::tests::library_without_nor_fails``,
       ``mapping::tests::route_by_function_count``, the baseline run (mapping)
   * - N8
     - The operating point of sg13g2_mux2_1 at A0=1 A1=0 S=1 converges only
       through gmin stepping, whose notes the strict parser refused.
     - low
     - The two gmin stepping notes are known messages; a failed stepping prints
       other lines and fails.
     - ``ngspice::tests::gmin_stepping_notes_pass_and_other_notes_fail``,
       ``truth::tests::simulated_truth_of_mux2_1``
   * - N9
     - The arc deck divided the table slew by ``slew_derate_from_library``
       instead of multiplying, which matters only for a derate other than 1.
     - low
     - One threshold reader serves the arc and chain decks, with the time
       between the slew thresholds equal to the table slew times the derate.
     - ``deck::tests::full_ramp_with_derate_and_other_fall_thresholds``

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
     - Not built yet. The diff must compare each pin's rise, fall and mean
       capacitance with a verdict per pin.
     - pending row ``plan:diff:report``
   * - C2
     - The job key leaves out cornerMOSlv.lib itself, so an edited corner
       ``.param`` is answered from the cache.
     - high
     - Not built yet. The fingerprint and the key must hash cornerMOSlv.lib and
       every generated section file.
     - pending rows ``plan:state:fingerprint``, ``plan:state:result_cache``
   * - C3
     - The diff stops with an error on a model edit that truly moves nothing.
     - medium
     - Not built yet. Before stopping, the diff must plant an invalid line in the
       loaded part of the file in a scratch kit tree and stop only if ngspice
       still loads the deck.
     - pending row ``plan:state:fingerprint``
   * - C4
     - The Monte Carlo check touches a few table entries only, none at a fast
       slew or a small load.
     - high
     - Monte Carlo also runs at the fastest and the slowest slew at the smallest
       load, two grid entries. N3 confirms that entries between the tested
       points can miss. Monte Carlo at every written entry is not built.
     - ``estimate::tests::tested_points_of_the_x1_index``, the baseline run,
       pending row ``plan:check:monte_carlo_every_entry``
   * - C5
     - The diff accepts two run folders made with different sigma estimators
       and reports the estimator's error as a kit change.
     - medium
     - Not built yet. Each run folder must record its estimator and the diff
       must refuse folders whose estimators differ.
     - pending row ``plan:diff:report``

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
     - Not fixed in this release, whose CI fits. The budget must be worked out
       again from measured figures before the other four cells are added.
     - ``.ci/run``, pending row ``plan:budget:later_releases``
   * - D2
     - Between the entries of the sigma grid the transition valleys still miss:
       nor2_2 A to Y fall transition at 1.4159 ns and 0.2755 pF reads 1.062 ps
       against a Monte Carlo sigma of 0.625 ps, one of 396 midpoints probed by
       the reviewer. The miss is pessimistic.
     - medium
     - Not fixed. No tested point lies there, so the sigma check does not see
       it. Monte Carlo at every written entry, and a probe of the cells whose
       corners differ in the sign of a sensitivity, are not built.
     - pending row ``plan:check:monte_carlo_every_entry``
   * - D3
     - The step followed the input ramp alone, so above 0.06 ns slew a 25 ps
       output edge at 1 fF was integrated in 10 ps steps. nor2_2 A to Y fall
       transition sigma at 0.0966 ns and 1 fF read 0.362 ps against 0.065 ps at a
       quarter of the step, and Monte Carlo at the same step carried the same
       noise, so the check passed.
     - medium
     - A probe run at every entry measures the output edges, and the step is a
       tenth of the shortest input ramp or output edge, between 3 ps and 10 ps.
       Monte Carlo runs at half the step of the table runs, so the check sees a
       step error. The same entry now reads 0.070 ps.
     - ``deck::tests::step_follows_the_shortest_edge``,
       ``plan::tests::monte_carlo_runs_at_half_the_step_of_the_table_runs``,
       the baseline run
   * - D4
     - Input ramps applied ``slew_derate_from_library`` while the measured output
       transitions were written without it, which matters for a derate other
       than 1.
     - low
     - Transitions are divided by the derate as they are collected.
     - ``pool::tests::transitions_are_divided_by_the_slew_derate``
   * - D5
     - The README said every sigma is checked against Monte Carlo, and the
       manual gave the timed path a 50 ps step and required equal rise and fall
       slew spans.
     - low
     - Both documents now say what the code does.
     - README.md, doc/manual.rst
