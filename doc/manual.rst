lavfwatch reference manual
==========================

lavfwatch characterises IHP SG13G2 standard cells in ngspice and writes Liberty
files with LVF sigma tables. It is run by the maintainers of the open PDK and the
engineers of its cell library to learn whether a change to the device models, the
ngspice options or a corner moved the nominal timing or the local variation of the
cells, and by how much.

For each cell of its sample the bench reads the kit's subcircuit, simulates the
truth table and the timing arcs with the kit's models, and writes nominal delay and
transition tables together with their local sigma. Local variation is modelled as a
threshold shift on every transistor, sized by the kit's mismatch data. The written
sigma comes from per-device sensitivities, and each sigma is checked against a
fixed-seed Monte Carlo reference at the tested points. Every table value comes from
the bench's ngspice runs. Only the header (units, thresholds, slew derate,
operating conditions and table templates) and the index values of each cell's
tables are read from the kit's Liberty.

The statistical method follows the survey *Statistical Characterization of
Standard Cells for Variation Aware Delay Modeling*. This release characterises
sg13g2_inv_8 and sg13g2_nor2_2 in the baseline state with the sensitivity
estimator. The parts of the design that are not built yet are listed at the end of
this manual.


Kit state
---------

A kit state is a TOML file in ``states/``. It names the kit tree, the corner, the
supply, the temperature, the ngspice options, the kit Liberty whose header is used
and the cell sample. The default state is ``states/baseline.toml``. An unknown key
is an error.

.. list-table::
   :header-rows: 1
   :widths: 18 58 24

   * - key
     - meaning
     - baseline
   * - ``name``
     - state name, used for the run folder (letters, digits, ``_`` and ``-``)
     - ``baseline``
   * - ``pdk_root``
     - folder that holds ``ihp-sg13g2``. ``$NAME`` and ``${NAME}`` are expanded
       from the environment, and an unset variable is an error.
     - ``$PDK_ROOT``
   * - ``corner``
     - section of ``cornerMOSlv.lib``, one of mos_tt, mos_ss, mos_ff, mos_sf and
       mos_fs
     - ``mos_tt``
   * - ``vdd``
     - supply in volts, above 0 and below 2
     - ``1.2``
   * - ``temperature``
     - temperature in degrees Celsius, from -60 to 200
     - ``25``
   * - ``header``
     - kit Liberty in ``libs.ref/sg13g2_stdcell/lib/`` whose header and cell
       indices are read
     - ``sg13g2_stdcell_typ_1p20V_25C``
   * - ``liberty_corner``
     - corner name in the Liberty paths and in signoff
     - ``tt``
   * - ``cells``
     - the cell sample, at least one cell
     - sg13g2_inv_8, sg13g2_nor2_2
   * - ``[options]``
     - ngspice options written to ``.options`` of every deck, as numbers or words
     - ``reltol = 1e-3``

Corner sections whose names contain ``_mismatch`` or ``_stat`` are refused, because
they draw the kit's random mismatch into every deck. The header's ``nom_voltage``
and ``nom_temperature``, and the voltage and temperature of its default operating
conditions, must equal the state's ``vdd`` and ``temperature``.

Every ngspice process of a state runs with ``PDK_ROOT`` set to the state's
``pdk_root``, ``PDK`` set to ``ihp-sg13g2`` and ``OMP_NUM_THREADS`` set to 1. A copy
of the kit's ``libs.tech/ngspice/.spiceinit`` is placed beside each deck.
``cornerMOSlv.lib`` includes its model files by bare name, and ngspice finds them
through the source path that ``.spiceinit`` builds from ``PDK_ROOT``. A kit tree
other than the one ``PDK_ROOT`` names must therefore be given as the state's
``pdk_root``, not by an absolute ``.lib`` path.


Stages and run folder
---------------------

``lavfwatch characterize`` runs the stages below in one process. The run folder is
``build/runs/STATE/``, where ``build`` is the ``--build`` folder. Nothing under
``build/`` is committed. Result, record and library files are written under a
temporary name and renamed when complete. No result is reused from an earlier run,
so every run simulates every job.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - stage
     - does
     - writes
   * - state
     - resolves the state, reads the mismatch lines, asks ngspice for its version
     - ``state.json``
   * - cells
     - reads each cell from the kit and simulates its truth table
     - ``cells.json``, ``cells/CELL/``
   * - probe
     - reads the header thresholds and runs one nominal transient at every entry
       of the sigma grid and every tested point, whose output edges set the step
       of that entry
     - ``results/CELL.arcK.probeN.json``
   * - plan
     - draws the Monte Carlo populations and splits the runs into jobs
     - ``jobs/plan.json``
   * - simulate
     - runs every job in the worker pool
     - ``jobs/``, ``results/``, ``report/benchmark.json``
   * - estimate and write
     - builds the nominal and sigma tables and writes the Liberty
     - ``lib/``
   * - check
     - sigma check, then the timed path and the mapping
     - ``check.json``, ``report/path/``, ``report/map/``

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - file
     - holds
   * - ``state.json``
     - the resolved state, the two mismatch coefficients with the file, line
       number and text each was read from, and the ngspice version
   * - ``cells.json``
     - for each cell its pins, area, truth table, function, devices with their
       sigma, simulated and default arcs, kit index, nominal and sigma grids, and
       the kit and bench netlists
   * - ``cells/CELL/``
     - the truth-table deck ``truth.sp`` with its ``.spiceinit``, and
       ``ngspice.out`` and ``ngspice.err`` of its session
   * - ``jobs/plan.json``
     - every job with its runs, each run with its purpose, slew, load and device
       shifts
   * - ``jobs/JOB/deck.sp``
     - the deck and control program of one job
   * - ``jobs/workerN/``
     - the run folder of worker N, with ``.spiceinit`` and the deck,
       ``ngspice.out`` and ``ngspice.err`` of its last job
   * - ``results/JOB.json``
     - measured values of every run of one job, in SI units
   * - ``lib/CORNER/CELL.lib``
     - the library of one cell, written only when the cell passes the sigma check
   * - ``lib/CORNER.lib``
     - the merged library of every cell that passed, for Yosys and OpenSTA
   * - ``lib/CORNER/CELL.sens.csv``
     - one row for each default arc, table kind and nominal grid entry, with the
       nominal value and the local sigma in ns
   * - ``check.json``
     - the sigma check of each cell with its device sigma and population hash, the
       cells written and left out, and the timed path and mapping reports
   * - ``report/benchmark.json``
     - workers, cores, wall time, and for each cell its jobs, transients and core
       seconds
   * - ``report/path/``
     - ``sta/`` with the chain netlist, the Tcl script, its path report and
       output, and ``spice/`` with the chain deck and its ngspice output
   * - ``report/map/``
     - ``yosys/`` with the design, the script, the techmap when one is used, the
       log, ``stat.json`` and ``mapped.v``, and ``sta/`` with the Tcl script and
       the path report

The deck templates, the Tcl scripts and the mapping case in ``tests/cases/map/``
are compiled into the binary, so an edit to one of them takes effect after the
next ``cargo build``.


Cells
-----

Ports and devices
~~~~~~~~~~~~~~~~~

The subcircuit is read from ``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``
of the state's kit tree, with continuation lines joined. A cell name that the
netlist does not hold is an error that names the netlist. The inputs and outputs
are the ``input`` and ``output`` declarations of the cell's module in
``libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v``, and the subcircuit's ports
must be these pins together with VDD and VSS. The area is the SIZE of the cell's
macro in ``libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``, in square
micrometres.

Each line of the subcircuit body must be a comment or an instance of sg13_lv_nmos
or sg13_lv_pmos with drain, gate, source and bulk nodes. Its parameters may be
``w``, ``l``, ``ng``, ``m``, ``ad``, ``as``, ``pd`` and ``ps``. ``w`` and ``l`` are
required, and ``m`` is 1 when absent. Any other line or parameter fails the cell.

Truth table and function
~~~~~~~~~~~~~~~~~~~~~~~~

The truth table is simulated, not read. One ngspice session, rendered from
``templates/truth.sp``, runs a DC operating point for every input vector. An output
above 90% of vdd reads 1, one below 10% reads 0, and a level between them fails the
cell. A cell may have at most five inputs.

The Liberty function of each output is the minimal sum of products of its table,
with the fewest terms and then the fewest literals, written in the form ``!A&!B``.
An input that changes no output fails the cell.

Arcs
~~~~

For each input and output, the side states are the levels of the other inputs for
which toggling the input toggles the output. Each side state gives one simulated
arc. Its sense is positive_unate when the output follows the input and
negative_unate otherwise.

Each input also has one default arc, which is written without ``when``. Its sense
is the common sense of its side states, or non_unate when they disagree. Its
nominal and sigma tables are, entry by entry, the largest of its side states'
tables. One function takes the largest for both kinds of table.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs
     - function
     - devices
     - simulated arcs
     - default arcs
   * - sg13g2_inv_8
     - A
     - ``!A``
     - 2
     - 1
     - 1
   * - sg13g2_nor2_2
     - A, B
     - ``!A&!B``
     - 4
     - 2
     - 2

Both cells have one side state for each input, so every default arc is its
simulated arc.

Index grids
~~~~~~~~~~~

The nominal tables are written on the nominal grid. Its slews and loads are the
index values of the cell's delay tables in the state's header Liberty, and the four
delay tables of the cell must agree on them. The kit scales the load index with the
cell, so sg13g2_inv_8 reaches 2.4 pF and sg13g2_nor2_2 reaches 0.3 pF. The nominal
grid adds one load at the geometric mean of the first two, because the first load
interval of the kit index is too wide for signoff's between-point bound. On
sg13g2_a22oi_1 at 2.5074 ns and 12.2 fF, the simulated rise delay was 442.8 ps
against 405.0 ps interpolated from the kit index. The nominal grid is 7 slews by 8
loads.

The simulation and the sigma tables use the sigma grid, which splits every
interval of the nominal grid in three, evenly on a log scale. It is 19 slews by 22
loads and contains every value of the nominal grid, from which the nominal tables
take their entries. The transition sigma has narrow valleys where one device's
sensitivity passes through zero, such as the sg13g2_nor2_2 fall transition near
0.52 ns and 0.084 pF. Bilinear interpolation on the nominal grid misses them, which
is why the sigma tables need the finer grid.


Local variation model
---------------------

Every transistor's gate is driven through a DC voltage source that the bench
inserts into its copy of the subcircuit. The device's gate terminal moves to a new
node ``g_DEVICE``, and the source ``VSH_DEVICE`` is placed between the original gate
net and that node. A positive source value weakens the device. For an nmos the
internal gate lies below the net by the shift, and for a pmos it lies above, which
matches the sign of PSP's ``delvto`` on both device types. In sg13g2_nor2_2 the
inserted lines for input A are::

   VSH_XN0 A g_XN0 dc 0
   VSH_XP0 g_XP0 A dc 0

The rest of the netlist is the kit's, line for line, so with every source at zero
the bench simulates the netlist that signoff simulates.

The standard deviation of each device's shift, in volts, is the kit's mismatch
expression for ``delvto`` in ``sg13g2_moslv_mod_mismatch.lib``::

   sigma = A / sqrt(m * w * l * 1e12)

with w and l in metres. A is the ``.param`` value of ``sg13g2_lv_nmos_delvto_mm`` or
``sg13g2_lv_pmos_delvto_mm`` in ``sg13g2_moslv_mismatch.lib`` of the state's models
folder, 0.0039 V um and 0.0022 V um in the installed kit. Each name must be set
once, to a positive number. The file, line number and text of both lines are
printed at the start of every run and kept in ``state.json``. An nmos of
sg13g2_a22oi_1 with w = 0.74 um and l = 0.13 um gets 12.57 mV.

The kit's mismatch model also varies mobility, width and length. The bench varies
the threshold only. Its Monte Carlo reference uses the same sources, so the
reference and the estimator share one statistical model.


Simulation engine
-----------------

A job is one deck and one control program for one simulated arc of one cell. A run
is one two-edge transient at one slew, load and set of device shifts, and a job
holds at most 400 runs. The plan puts the nominal and sensitivity runs of an arc
into grid jobs named ``CELL.arcK.gridN`` and its Monte Carlo runs into jobs named
``CELL.arcK.mcN``, where K indexes the cell's simulated arcs in ``cells.json``.

The deck is rendered from ``templates/arc.sp``. It contains the title line,
``.lib cornerMOSlv.lib CORNER``, the bench copy of the subcircuit, ``.temp`` with
the state's temperature, ``.options`` with the state's options and ``noinit``, the
supplies, a pulse source on the switching input, DC sources at the side levels on
the other inputs, the cell instance and a load capacitor on the output. ``.temp``
is always written, because ngspice otherwise runs at 27 C.

Each job runs in one ngspice session, so its deck is loaded once. The control
program sets ``num_threads=1``, runs one operating point and then prints the option
block with ``option``, because the deck's options are in force only once an
analysis has run. The run values are set up as vectors (``run_id``, ``run_rise``,
``run_fall``, ``run_rest``, ``run_load``, ``run_tmax`` and one ``shift_DEVICE`` for
each device), one element to a line, because ngspice cuts a long ``compose`` line
short. Every vector holds at least two elements, because ngspice takes a vector of
one element for a scalar. A loop then takes the runs in turn. It sets the input pulse, the load and
every shift source with ``alter``, runs ``tran``, takes the measurements with
``meas``, prints one tagged line and destroys the run's vectors::

   lavf RUN_ID cell_rise=V cell_fall=V rise_transition=V fall_transition=V rise_current=V fall_current=V settle_first=V settle_second=V

A run does not use ``reset`` or ``alterparam``, which reload the circuit and
silently undo earlier ``alter`` commands.

Every run carries its largest transient step. A probe run at each entry uses a
tenth of the shorter full input ramp. The table runs of that entry use a tenth of
the shortest of the full input ramps and the full output edges that the probe
measured, and both steps lie between 3 ps and 10 ps. Monte Carlo runs take half
the step of the table runs at the same point, so that the sigma check also sees an
error of the step. A coarser step moves a fast delay by more than the sigma check's
floor. On sg13g2_a22oi_1 at 18.6 ps slew and 1 fF the delay was off by 0.05 ps at a
3 ps step and by 0.60 ps at a 10 ps step. Above 10 ps, a one-sigma sensitivity of a
slow output transition carries about 0.5 ps of step noise (sg13g2_inv_8 at 2.11 ns
and 2.11 pF), and a step that follows the input ramp alone integrates a fast output
edge after a slow input too coarsely (sg13g2_nor2_2 fall transition sigma at
0.0966 ns and 1 fF read 0.362 ps at 10 ps against 0.065 ps at 2.5 ps).

The first input edge starts at 20 ps. After each ramp the input rests for half the
longer of its two ramps, plus 0.3 ns, plus 6 ns scaled by the run's load over the largest kit
load of the cell. The stop time follows the second rest.

The worker count is ``--jobs``, by default the number of cores. Each worker has its
own run folder ``jobs/workerN`` and runs one ngspice process at a time. After the
first failed job no further job is started, and the error names the cell, the arc
with its side state, the job, the run and the run folder. A progress bar on
standard error counts finished runs. The bench sets no time limit, and ngspice's
iteration limits bound every run.

The output parser is strict. Every line of standard output must be a tagged line, a
line of the option block, an analysis temperature line or one of a fixed list of
known ngspice messages. Standard error may hold only the two notes of dynamic gmin
stepping. The job fails on any of the following:

* any other line, or a non-zero exit status
* a tagged line with a missing, non-numeric or non-finite value, or a run printed
  twice
* a state option that is missing from the printed block or not at its requested
  value, since ngspice ignores a misspelt option without a word
* an analysis at another temperature than the state's
* a run of the job that is missing or lacks a measurement, or a printed run that
  the job does not hold

No failed run gets a default value.


Measurements
------------

The thresholds are read from the header of the state's kit Liberty. These are
``input_threshold_pct_rise`` and ``_fall``, ``output_threshold_pct_rise`` and
``_fall``, the four slew thresholds and ``slew_derate_from_library``. A missing or
garbled attribute, or one given twice, fails the run.

The input ramp is straight. The time between the slew thresholds is the table slew
times ``slew_derate_from_library``, so the full 0% to 100% time of the ramp is that
time divided by the share of the swing between the thresholds, for the rising and
the falling ramp separately. One transient gives both output edges. The input ramps up, rests, ramps down and rests
again, and a negative_unate arc sees its output fall first.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - measurement
     - taken as
   * - ``cell_rise``, ``cell_fall``
     - from the input crossing its input threshold to the output crossing its
       output threshold
   * - ``rise_transition``, ``fall_transition``
     - the output between its lower and upper slew thresholds, divided by
       ``slew_derate_from_library`` as the Liberty table holds it
   * - ``rise_current``, ``fall_current``
     - the integral of the input source's current over the rising and over the
       falling ramp
   * - ``settle_first``, ``settle_second``
     - the output level at the start of the falling ramp and one largest step
       before the stop time

A run fails when the output is not within 2% of vdd of its rail at either settle
time, when a transition is not positive, or when the input charge has the wrong
sign on either ramp.

Input pin capacitance is the charge into the pin over its full ramp divided by
vdd, for the rising and the falling ramp separately. It is taken from the nominal
run of the input's first simulated arc at the middle kit slew and the smallest
load, so the other inputs stand at a sensitising side state. The Liberty
``capacitance`` is the mean of the two.


Estimators
----------

Write z for a vector of standard normal variables, one for each device, so that
device i is shifted by sigma_i z_i. D(z) is a delay or transition at one point and
one output edge, and e_i is the unit vector of device i.

.. list-table::
   :header-rows: 1
   :widths: 16 26 16 42

   * - estimator
     - where
     - runs a point
     - sigma
   * - sensitivity
     - every entry of the sigma grid
     - n + 1
     - sqrt of the sum over i of g_i squared, with g_i = D(e_i) - D(0)
   * - Monte Carlo
     - the tested points
     - 200
     - sample standard deviation of D over the cell's population

The Liberty sigma is the sensitivity estimate. Each device is stepped by one sigma
in a run of its own, and the devices are taken as independent, as in Section III
(Sensitivity Characterization) of the survey. Section V (Methods to Reduce SA
Simulations) names the method's weakness, which is a response assumed linear in
every parameter. The sigma check against Monte Carlo measures how much that costs at
the tested points. A sensitivity sigma of exactly zero fails, because it means that
no shift source acted.

Monte Carlo is the reference, as in Section IV (Monte Carlo Simulation) of the
survey. Each cell has one population, which holds one row of z for each sample. The
value for sample s of device d of cell c is a standard normal draw from a ChaCha20
stream keyed by the SHA-256 of the seed, c, d and s, and the seed is a constant in
``src/sample.rs``. The population is then centred and whitened through the Cholesky
factor of its sample covariance, so its sample mean is zero and its sample
covariance is the identity. Without whitening, the 5% standard error of a sigma from
this many samples made a correct build fail the sigma check on one seed in six, and
with a fixed seed such a failure repeats on every run. The population depends only
on the seed, the cell name, its device names and the sample count, so every job
split and run order sees the same samples. Its SHA-256 is written to ``check.json``.
The Monte Carlo sigma uses the sample count less one as divisor, and a value of
exactly zero fails.

At the default job size an arc needs the following runs.

.. list-table::
   :header-rows: 1

   * - cell
     - probe runs an arc
     - grid runs an arc
     - Monte Carlo runs an arc
   * - sg13g2_inv_8
     - 422
     - 1254
     - 800
   * - sg13g2_nor2_2
     - 422
     - 2090
     - 800


Tested points
-------------

Monte Carlo runs at four tested points for every simulated arc, and gives both
output edges at each. The points are defined by value. On an axis with kit index
values v_0 to v_k, m is the integer part of k / 2.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - point
     - slew
     - load
   * - inside
     - geometric mean of the kit slews v_m and v_m+1
     - geometric mean of the kit loads v_m and v_m+1
   * - last interval
     - geometric mean of the sigma grid's last two slews
     - geometric mean of the sigma grid's last two loads
   * - fastest
     - smallest slew of the grid
     - smallest load
   * - slowest
     - largest slew of the grid
     - smallest load

The check asserts that the last-interval point lies inside the last interval of
the sigma grid on both axes. The fastest and slowest points are grid entries at the
smallest load, where the output edge is shortest for the fastest and the slowest
input.

.. list-table::
   :header-rows: 1

   * - cell
     - inside
     - last interval
     - fastest
     - slowest
   * - sg13g2_inv_8
     - 0.4594 ns, 0.6693 pF
     - 2.2366 ns, 2.2041 pF
     - 0.0186 ns, 0.001 pF
     - 2.5074 ns, 0.001 pF
   * - sg13g2_nor2_2
     - 0.4594 ns, 0.0837 pF
     - 2.2366 ns, 0.2755 pF
     - 0.0186 ns, 0.001 pF
     - 2.5074 ns, 0.001 pF


Liberty output
--------------

Each cell is written as a whole library, ``lib/CORNER/CELL.lib`` named
``CELL_CORNER``, so that OpenSTA and signoff can read it alone. The merged library
``lib/CORNER.lib``, named ``lavfwatch_STATE_CORNER``, holds every cell that passed
the sigma check.

The header is taken from the state's kit Liberty. It holds ``delay_model``, the
units, the delay and slew thresholds, ``slew_derate_from_library`` and the nominal
process, temperature and voltage in the kit's order. After these come
``voltage_map`` lines for VDD and VSS, the default ``operating_conditions`` group,
and every ``lu_table_template`` of the kit. A template is added for each grid size
that the kit lacks, named after the kit's delay template with the size replaced
(``TIMING_DELAY_7x8ds1`` and ``TIMING_DELAY_19x22ds1``), because ABC stops on an
assertion when a table's index length differs from that of its template.

Each cell contains the following:

* ``area``, and ``pg_pin`` groups for VDD (``primary_power``) and VSS
  (``primary_ground``)
* each input pin with ``related_power_pin``, ``related_ground_pin``,
  ``max_transition`` at the largest slew, ``capacitance``, ``rise_capacitance``
  and ``fall_capacitance``
* each output pin with ``related_power_pin``, ``related_ground_pin``,
  ``max_capacitance`` at the largest load and ``function``
* one ``timing`` group for each default arc, with ``related_pin``,
  ``timing_sense`` and ``timing_type : combinational``

A timing group holds ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` on the nominal grid. It also holds ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and
``ocv_sigma_fall_transition`` with ``sigma_type : early_and_late`` on the sigma
grid. Every table carries its own ``index_1`` and ``index_2``. Values are in the
header's units, sigma too, with six significant digits. No power, leakage or
conditional arc is written.


Checks
------

Sigma check
~~~~~~~~~~~

The sigma check judges each default arc, each of the four table kinds and each
tested point. The written sigma tables are read back from the cell's Liberty file
and interpolated bilinearly at the tested point, as OpenSTA reads them. The result
is compared with the Monte Carlo sigma of the side state whose Monte Carlo sigma is
largest at that point and kind. An item passes when

::

   |sigma_lib - sigma_MC| <= max(0.15 * sigma_MC, 0.3 ps)

and neither sigma is zero. Each item in ``check.json`` holds the arc, the side
state, the kind, the point, both sigmas, the limit, the error and the verdict.

A cell with a failed item is left out. Its Liberty file is removed, it is missing
from the merged library, and ``check.json`` lists it under ``left_out``. The run
then fails unless ``signoff/pending`` holds a row
``NAME:liberty:CELL/CORNER/present`` for the cell.

Timed path
~~~~~~~~~~

The timed path is a chain of sample cells from ``in`` to ``out``: sg13g2_inv_8 at
A, sg13g2_nor2_2 at A with B low, sg13g2_inv_8 at A, and sg13g2_nor2_2 at B with A
low. It is driven by a 0.1 ns input transition and loaded with 0.05 pF. OpenSTA
times it from the merged library with ``tcl/timed_path.tcl``, once for each input
edge. One ngspice run of the same chain of kit netlists, rendered from
``templates/chain.sp``, gives both edges from a straight ramp up and down with 5 ns
rests. Its largest step is that of a probe run, and its output must pass the
same settle check. The path passes when each OpenSTA delay lies within 10% of the ngspice
delay.

Mapping
~~~~~~~

Yosys maps ``tests/cases/map/cmp4.v`` onto the cells of the merged library alone
with ``tests/cases/map/map.tcl``. ABC refuses a Liberty library with fewer than
three cell functions. A library with enough functions is mapped by
``abc -liberty``. A smaller one, such as this release's two-cell library, is
mapped by ABC onto NOR and NOT gates, and a techmap then puts the library's
least-area two-input nor and inverter in their place. No internal cell may remain,
and Yosys runs quiet, so any message fails the step. OpenSTA then times the mapped
design with ``tcl/mapped.tcl``. Any line beside its result line, such as a
warning, a setup problem or a limit violation, fails the step. The mapping passes
when every mapped cell is a cell of the library and the worst path is positive.

Sign-off
~~~~~~~~

signoff judges the written libraries against its own ngspice runs, OpenSTA and
Yosys, and the project writes no check of its own for what signoff judges. The
configuration ``signoff/sg13g2.toml`` has kind ``models`` and kit ``ihp-sg13g2``,
includes the locked ``signoff/sg13g2.limits.toml``, and names the two per-cell
libraries of the baseline at corner tt.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - check
     - judges
   * - logic
     - the outputs against the Liberty function for every input vector
   * - liberty
     - that OpenSTA and Yosys read the library, and that pins, area, voltage and
       temperature agree with the kit's other views
   * - arcs
     - each nominal table at a grid point and between points against ngspice,
       within 5% or 2 ps, and the pin capacitance
   * - reference
     - the median error of delays and slews against the kit's tables, at most 25%
       for plain netlists

Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that
every failing item stands in ``signoff/pending`` with its reason.

Each planted fault is a patch in ``tests/faults/`` that opens with a note saying it
is a deliberate test bug. signoff applies it to a copy of the project, runs the
entry's command and expects the named failure.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - fault
     - change
     - must fail
   * - sensitivity_half_step
     - the first device of each cell has its sensitivity divided by twice its step
     - sigma check on sg13g2_inv_8
   * - rise_fall_sigma_swapped
     - the writer swaps the rise and fall sigma tables
     - sigma check on sg13g2_nor2_2
   * - sigma_in_picoseconds
     - every sigma is written 1000 times too large
     - sigma check on sg13g2_inv_8
   * - inv_8_length_doubled
     - the bench copy of sg13g2_inv_8 doubles the length of its nmos XN0
     - signoff's arcs check


Command line
------------

::

   lavfwatch characterize STATE [--cells CELL ...] [--jobs N] [--job-size N]
                                [--build DIR] [--no-paths]
   lavfwatch paths STATE [--build DIR]

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - option
     - meaning
     - default
   * - ``--cells CELL ...``
     - cells to characterise instead of the state's sample. The merged library
       then holds only these.
     - the sample
   * - ``--jobs N``
     - worker count, one ngspice process each
     - the number of cores
   * - ``--job-size N``
     - runs a job at most, no more than the engine's limit
     - the limit
   * - ``--build DIR``
     - build folder that holds ``runs/STATE/``
     - ``build``
   * - ``--no-paths``
     - leaves out the timed path and the mapping
     - off

``characterize`` prints one line for each cell with the number of sigma items that
passed, a line for each miss, and the timed path and mapping summaries. It exits
with an error when a stage fails, when a cell misses the sigma check and is not on
the pending list, or when the timed path or the mapping fails. The pending list is
read from ``signoff/pending`` in the working folder, so the command is run from the
project root.

``paths`` runs the timed path and the mapping on the merged library of a state
that has already been characterised, writes ``report/path/`` and ``report/map/``,
and exits with an error when either fails. It does not rewrite ``check.json``.


Not built in this release
-------------------------

``signoff/pending`` lists every part of the design that is not built yet, one row
each with its reason. In this release the bench does not characterise
sg13g2_a22oi_1, sg13g2_mux2_1, sg13g2_xor2_1 or sg13g2_o21ai_1, writes no
conditional arc with ``when`` and ``sdf_cond``, and has neither the cluster
estimator nor the design of experiments. It runs no estimator study and takes no
supply, temperature or corner sensitivity. The baseline is the only state, on the
installed kit at mos_tt, and no slow or fast corner is characterised. There is no
state fingerprint, no result cache, no diff report, no check of
common random numbers across states and job splits, and no regression state. The
commands ``study``, ``diff``, ``watch`` and ``run-job`` and the options
``--estimator``, ``--no-cache`` and ``--plan-only`` do not exist yet.
