lavfwatch reference manual
==========================

lavfwatch characterises IHP SG13G2 standard cells in ngspice and writes Liberty
files with LVF sigma tables. It is run by the maintainers of the open PDK and the
engineers of its cell library to learn whether a change to the device models, the
ngspice options or a corner moved the nominal timing or the local variation of the
cells, and by how much.

For each cell of its sample the bench reads the kit's subcircuit, simulates the
truth table and the timing arcs with the kit's models, and writes nominal delay and
transition tables together with their local sigma. These are written for a default
arc of every input and for a conditional arc of every side state of an input that
has more than one. Local variation is modelled as a threshold shift on every
transistor, sized by the kit's mismatch data. The written sigma comes from one of
three estimators, chosen with ``--estimator``: per-device sensitivities, which are
the default, a step of the nmos and the pmos device cluster of each arc and output
edge, or a statistical design of experiments. The estimator runs on a grid that is
refined where the sigma bends. Its tables are checked against a fixed-seed Monte
Carlo reference at the tested points and against direct runs of the same estimator
between the grid entries. Every table value comes from the bench's ngspice runs.
Only the header (units, thresholds, slew derate, operating conditions and table
templates) and the index values of each cell's tables are read from the kit's
Liberty.

The statistical method follows the survey *Statistical Characterization of
Standard Cells for Variation Aware Delay Modeling*. ``lavfwatch study`` runs every
estimator at the tested points of a characterised state, compares each with Monte
Carlo there and, at one point, with 4000 samples, and sets the results beside the
survey's claims (see Estimator study). The baseline state holds six cells, which
are characterised with the sensitivity estimator: sg13g2_inv_8, sg13g2_nor2_2,
sg13g2_o21ai_1, sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_mux2_1. CI characterises
and studies sg13g2_inv_8 and sg13g2_nor2_2, and the release run characterises and
studies all six (see Release run). The parts of the design that are not built yet are listed at the
end of this manual.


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
     - sg13g2_inv_8, sg13g2_nor2_2, sg13g2_o21ai_1, sg13g2_xor2_1,
       sg13g2_a22oi_1, sg13g2_mux2_1
   * - ``[options]``
     - ngspice options written to ``.options`` of every deck, as numbers or words
     - ``reltol = 1e-3``
   * - ``[[edit]]``
     - a replacement of lines of one model file, applied in the state's own kit
       tree (see Model edits)
     - none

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

Model edits
~~~~~~~~~~~

A state can change the device models without a hand-made kit tree. Each
``[[edit]]`` table replaces lines of one file of ``libs.tech/ngspice/models``:

.. code-block:: toml

   [[edit]]
   file = "sg13g2_moslv_parm.lib"
   line = "+ vfbo          = '-0.94312*sg13g2_lv_nmos_vfbo'             vfbl          =  0.013965                    vfbw          = -0.027122"
   replacement = "+ vfbo          = '-0.89312*sg13g2_lv_nmos_vfbo'             vfbl          =  0.013965                    vfbw          = -0.027122"
   matches = 2

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - key
     - meaning
   * - ``file``
     - bare name of a file of the models folder; a name with ``/`` or ``..`` is
       refused
   * - ``line``
     - the whole text of the line, compared with trailing whitespace ignored and
       leading whitespace kept
   * - ``replacement``
     - the new line
   * - ``matches``
     - the number of lines of the file equal to ``line``, every one of which is
       replaced

All four keys are required. A count other than ``matches`` is an error that names
the state, the file and the lines found. The count is part of the edit because the
model cards repeat lines: the nmos ``vfbo`` line above is the same in the
``sg13g2_lv_nmos_psp`` and ``sg13g2_lv_nmos_psp_rf`` cards. Edits are applied in
the order given.

A state with edits runs on a kit tree of its own, ``build/kits/STATE/``. Its
``ihp-sg13g2/libs.tech/ngspice/models`` is a real copy of the named tree's models
folder with the edits applied, and every other entry of ``ihp-sg13g2``,
``libs.tech`` and ``libs.tech/ngspice`` is a link into the named tree. The tree is
removed and built again at the start of every characterisation, so a changed edit
always lands, and two characterisations of one state must not run at once.
``PDK_ROOT`` of every ngspice process of the state names this tree, and every kit
file the bench reads is read through it. ``state.json`` records the tree as
``pdk_root``, the named tree as ``named_root`` and the edits.

Fingerprint
~~~~~~~~~~~

The fingerprint in ``state.json`` records the files that the state's decks load and
a few device figures that move when a model change reaches the simulator.

``files`` holds the SHA-256 of every file of the models folder, keyed by its path
below ``ihp-sg13g2``, and of ``libs.tech/ngspice/.spiceinit`` and every
``libs.tech/ngspice/osdi/*.osdi``. A model file is marked ``loaded`` when the corner
section of ``cornerMOSlv.lib`` reads it. The section is followed through its
``.include FILE`` lines, which read a file whole, and its ``.lib FILE SECTION``
lines, which read one section of a file. Dot commands are matched without regard to
case, file names must be bare names of the models folder, and a file that cannot be
read is an error. At mos_tt and mos_ss the loaded files are ``cornerMOSlv.lib``,
``sg13g2_moslv_mod.lib`` and ``sg13g2_moslv_parm.lib``. The ``.spiceinit`` and the
OSDI binaries are always marked loaded.

``reference`` holds the figures of one deck rendered from
``templates/fingerprint.sp`` and run with the state's ``PDK_ROOT``, corner,
temperature, options and supply. The devices are the kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` with w = 1 um and l = 0.13 um. Every figure must be finite and
positive, and is printed with six significant digits.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - figure
     - condition
     - installed kit, mos_tt, 25 C, 1.2 V
   * - ``nmos_drain_current_a``, ``pmos_drain_current_a``
     - \|Vgs\| = \|Vds\| = vdd, current into the nmos drain and out of the pmos
       drain
     - 401.136 uA, 211.696 uA
   * - ``nmos_gate_capacitance_off_f``, ``pmos_gate_capacitance_off_f``
     - Vgs = 0 with drain, source and bulk on the source rail, from an AC run at
       1 MHz as -Im(I)/(2 pi f)
     - 1.31241 fF, 1.08423 fF
   * - ``nmos_gate_capacitance_on_f``, ``pmos_gate_capacitance_on_f``
     - \|Vgs\| = vdd, otherwise as above
     - 2.00271 fF, 1.64193 fF
   * - ``inv_1_rise_delay_s``, ``inv_1_fall_delay_s``
     - sg13g2_inv_1 as the bench builds it, driven by a 50 ps ramp from 0 to vdd
       into 10 fF, 50% to 50%, each edge from its operating point, named by the
       output edge
     - 50.0881 ps, 43.8402 ps

``ngspice`` holds the version line of ``ngspice --version``.

A loaded file can change with no figure moving. Whether such a change reaches
ngspice is decided by a probe. The state's kit tree is copied to a scratch folder as
for an edit, and the line ``.param lavfwatch_probe = lavfwatch_probe_undefined`` is
put into the part of the file that the corner reads: after the header of the first
section read, or at the top of a file read whole or not read at all. A deck with one
lv nmos and one lv pmos is then loaded there. The change reaches ngspice when
ngspice refuses this deck for the undefined parameter, and does not when the deck
runs. Any other outcome is an error. An include of a missing file cannot serve as
the probe, because ngspice reads the include lines of every section of a library
file, also of sections the corner never calls. Such an include in
``sg13g2_moslv_mismatch.lib`` was refused at mos_tt.


Stages and run folder
---------------------

``lavfwatch characterize`` runs the stages below in one process. The run folder is
``build/runs/STATE/``, where ``build`` is the ``--build`` folder. Nothing under
``build/`` is committed. Result, record and library files are written under a
temporary name and renamed when complete. A transient that the result cache holds is
taken from it, and every other transient is simulated (see Result cache).

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - stage
     - does
     - writes
   * - state
     - resolves the state, builds its kit tree when it has edits, reads the
       mismatch lines and takes the fingerprint
     - ``state.json``, ``fingerprint/``
   * - cells
     - reads each cell from the kit, simulates its truth table, traces the
       clusters of every arc, plans the timed paths and the mapping route, and
       draws its Monte Carlo population
     - ``cells.json``, ``cells/CELL/``
   * - sigma grid
     - runs a probe and the nominal run at every entry of each input's sigma grid,
       and the estimator's runs of each output edge at the entries that the grid
       simulates for that edge (see Index grids)
     - ``jobs/``, ``results/``, and ``grid.json`` once the last round has run
   * - filled corners of round N
     - after the entries of the grid that round N left, runs the estimator's runs
       of the edge at every filled entry that is a corner of a piece of that edge,
       and simulates those whose filled sigma missed; repeats until none misses
     - ``jobs/``, ``results/``
   * - centres of round N
     - runs a probe, the nominal run and the estimator's runs of the piece's edge
       at the centre of every piece that round N looks at, and splits the pieces
       that missed
     - ``jobs/``, ``results/``
   * - refinement round N
     - simulates the entries that the splits of round N added or turned from
       filled into simulated
     - ``jobs/``, ``results/``
   * - nominal centres of round N
     - runs a probe and the nominal run at the centre of every grid cell that
       nominal round N looks at
     - ``jobs/``, ``results/``
   * - nominal sides of round N
     - runs a probe and the nominal run at the four side midpoints of every cell
       whose nominal centre missed, and splits those cells
     - ``jobs/``, ``results/``
   * - nominal round N
     - runs a probe and the nominal run at every entry that the nominal splits of
       round N added
     - ``jobs/``, ``results/``
   * - global sensitivities
     - runs the nominal run with the supply, the temperature and the corner
       stepped at every entry of every simulated arc's final sigma grid (see
       Global sensitivities)
     - ``corner_step.lib`` (written before the first pass), ``jobs/``,
       ``results/``
   * - unseen points
     - runs the estimator's runs of one output edge at the unseen point of every
       piece of that edge and, where the tested points are decided in this state,
       its runs of both edges for every arc at the inside and last-interval
       points
     - ``jobs/``, ``results/``
   * - write
     - builds the nominal and sigma tables, writes each cell's library, reads it
       back and judges the unseen-point gate
     - ``lib/CORNER/CELL.lib``
   * - worst unseen points
     - where the tested points are decided in this state, runs the estimator's
       runs of both edges for every side state at the worst unseen point of each
       default arc, then places the tested points
     - ``jobs/``, ``results/``, ``grid.json`` again
   * - tested points
     - runs the estimator at the table step and at half of it, and the Monte
       Carlo samples, at every tested point. With the cluster estimator it also
       steps each member of the estimator's clusters alone there, for the
       additivity check.
     - ``jobs/``, ``results/``
   * - check
     - judges the Monte Carlo and half-step checks and, with the cluster
       estimator, the additivity check of its clusters, removes the files of a cell
       that missed, and writes the merged library and the sensitivity tables
     - ``check.json``, ``lib/CORNER.lib``, ``lib/CORNER/CELL.sens.csv``
   * - paths
     - times every planned chain whose cells were all written, then maps the
       merged library, left out with ``--no-paths``
     - ``report/path/``, ``report/map/``, ``check.json`` again

The centres and refinement stages repeat round by round until no piece is left to
look at or the round limit is reached. The three nominal stages then repeat round by
round until no nominal centre misses (see Index grids). With ``--sigma-grid`` the
sigma grid stage simulates the given grids and no round follows. A characterisation that takes its
tested points from a grid file, with ``--sigma-grid`` or as the after state of a
watch, runs no worst unseen points stage and no full sensitivity runs at the inside
and last-interval points. ``lavfwatch study`` runs later on the finished run
folder and writes ``study/`` (see Estimator study).

Each stage that simulates does so in a pass, and every round is a pass of its own.
A pass writes its jobs to ``jobs/`` and their results to ``results/``, and then
rewrites ``report/benchmark.json``, so a characterisation that is stopped leaves the
figures of its finished passes.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - file
     - holds
   * - ``state.json``
     - the resolved state (``state``), the two mismatch coefficients with the
       file, line number and text each was read from (``mismatch``), the ngspice
       version (``ngspice``) and the fingerprint (``fingerprint``)
   * - ``fingerprint/``
     - the fingerprint deck ``deck.sp`` with its ``.spiceinit``, and
       ``ngspice.out`` and ``ngspice.err`` of its session
   * - ``cells.json``
     - for each cell its pins, area, truth table, function, devices with their
       sigma, simulated and default arcs, the clusters of every simulated arc
       (``clusters``, a pair for the input rising, transient 0, and a pair for the
       input falling, transient 1) and the literal clusters (``literal``), kit index
       and nominal grid, and the kit and bench netlists
   * - ``cells/CELL/``
     - the truth-table deck ``truth.sp`` with its ``.spiceinit``, and
       ``ngspice.out`` and ``ngspice.err`` of its session
   * - ``grid.json``
     - for each cell the sigma grid record of every input and the tested points of
       every simulated arc (see below)
   * - ``jobs/JOB/deck.sp``
     - the deck and control program of one job
   * - ``jobs/workerN/``
     - the run folder of worker N, with ``.spiceinit`` and the deck,
       ``ngspice.out`` and ``ngspice.err`` of its last job, and during a job the
       waveform files of the transients not yet measured
   * - ``results/JOB.json``
     - measured values of every transient of one job, in SI units
   * - ``lib/CORNER/CELL.lib``
     - the library of one cell, written before the checks and removed when the
       cell misses one
   * - ``lib/CORNER.lib``
     - the merged library of every cell that passed, for Yosys and OpenSTA
   * - ``lib/CORNER/CELL.sens.csv``
     - for a cell that passed, one row for each written arc, table kind and table
       entry, with the arc's ``when`` (empty for a default arc), the nominal value
       and the local sigma in ns, and the supply, temperature and corner
       sensitivities (see Global sensitivities)
   * - ``corner_step.lib``
     - the state's corner section stepped by 0.1 towards mos_ss, loaded by the
       corner sensitivity runs
   * - ``check.json``
     - the estimator of the Liberty sigma, for each cell its device sigma,
       population hash and sample count, the tested points of every simulated arc
       and every check item, then the cells written and left out, every planned
       chain with its cells and its timed path report, and the mapping report
   * - ``report/benchmark.json``
     - the last stage simulated (``stage``, ``done`` once every stage has run),
       workers, cores, wall time and transients simulated, and for each cell its
       jobs, transients simulated, transients taken from the cache
       (``cached_transients``), core-seconds, core-seconds a transient, wall time
       and ``stages`` (see below)
   * - ``report/path/CHAIN/``
     - for each chain timed, ``sta/`` with the chain netlist, the Tcl script, its
       path report and output, and ``spice/`` with the chain deck and its ngspice
       output
   * - ``report/map/``
     - ``yosys/`` with the design, the script, the techmap when one is used, the
       log, ``stat.json`` and ``mapped.v``, and ``sta/`` with the Tcl script and
       the path report
   * - ``study/``
     - written by ``lavfwatch study``: the report ``study.json`` and
       ``study.md``, and the study's own truth-table sessions, fingerprint,
       ``jobs/`` and ``results/``

``grid.json`` holds one record for each cell, with the keys below. Slews are in ns
and loads in pF.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - key
     - holds
   * - ``inputs``
     - one record for each input of the cell, with ``sigma``, ``centres``,
       ``corners`` and ``nominal_centres``
   * - ``sigma``
     - the sigma grid: ``grid`` with the present ``slews`` and ``loads``,
       ``earlier_grids`` with the grid of every earlier round (the nominal grid
       first), ``start_round`` and ``own_rounds`` (the round whose grid this
       state started from and the sigma rounds it ran), ``sources``,
       ``next_round`` (the pieces of each edge that a further round would look at)
       and ``nominal_rounds`` (the rounds whose grid the nominal refinement made)
   * - ``sources``
     - for the ``rise`` and the ``fall`` edge, one item for each grid entry, slew
       by slew, with ``slew``, ``load`` and ``source``. A source is
       ``"simulated"`` or ``{"filled": {"round": R, "cell": {"slews": [S0, S1],
       "loads": [L0, L1]}}}``, the cell of the grid of round R whose bilinear
       value the entry takes (round 0 is the nominal grid).
   * - ``centres``
     - every centre looked at in this state, with its ``round``, ``edge``
       (``Rise`` or ``Fall``), ``slew``, ``load``, miss ratio ``ratio``, the
       simulated ``arc`` and the ``kind`` that gave the ratio, and the centre's
       sigma ``sigma_ps`` and the bilinear value ``bilinear_ps`` in ps
   * - ``corners``
     - the filled corners of the last check of this state and every corner a check
       simulated, each with the sigma ``round`` count at the check, ``edge``,
       ``slew``, ``load``, miss ratio ``ratio``, the ``arc`` and ``kind`` that gave
       it, the direct sigma ``sigma_ps`` and the filled sigma ``filled_ps`` in ps,
       and ``simulated``
   * - ``nominal_centres``
     - every nominal centre looked at in this state, with its nominal ``round``,
       ``slew``, ``load``, miss ratio ``ratio``, the ``arc`` and ``kind`` that gave
       it, the centre's nominal value ``nominal_ps`` and the bilinear value
       ``bilinear_ps`` in ps, and for a centre that missed ``sides``, the miss
       ratios of its slew sides and of its load sides
   * - ``tested``
     - the tested points of every simulated arc in the cell's order, each as the
       arc's label and its list of (slew, load) points

``stages`` in ``report/benchmark.json`` gives the transients and core-seconds of
each stage, with the probes and the table runs apart (``sigma grid, probe``,
``sigma grid, table``) and the rounds of one stage added together (``centres of
round, table``, ``refinement round, table``).

Beside ``runs/``, the build folder holds ``cache/`` with one file for each
transient simulated (see Result cache), ``kits/STATE/`` with the kit tree of a state
that has model edits, and ``diffs/BEFORE-AFTER/`` with the reports of ``diff`` and
``watch``.

``report/benchmark.json`` counts transients, and a run holds one or two of them
(see Simulation engine). The core time of a job is its wall time with the deck load
included, because ngspice runs on one thread. ``check.json`` is written before the
timed paths and the mapping, again after the timed paths and again after the
mapping.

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

Each operating point also reports the voltage of every internal net, which is every
net of a device that is not a port of the subcircuit. ngspice names such a net
inside the cell's instance, so the deck prints ``v(xdut.NET)``. An input vector that
lacks a net, or that reports a name which is neither an output nor an internal net,
fails the cell. The same 10% and 90% rule gives each net its level, and a net
between the two has none. The levels serve only the tracing of the clusters.

The Liberty function of each output is the minimal sum of products of its table,
with the fewest terms and then the fewest literals, written in the form ``!A&!B``.
An input that changes no output fails the cell.

Arcs
~~~~

For each input and output, the side states are the levels of the other inputs for
which toggling the input toggles the output. Each side state gives one simulated
arc. Its sense is positive_unate when the output follows the input and
negative_unate otherwise.

Each input has one default arc, which is written without ``when``. Its sense is the
common sense of its side states, or non_unate when they disagree. Its nominal and
sigma tables are, entry by entry, the largest of its side states' tables. The
nominal and the sigma tables are taken separately (``default_tables`` in
``src/estimate/mod.rs``), so the delay and the sigma of one entry may come from
different side states.

An input with two or more side states also gets one conditional arc for each side
state, which holds that side state's own tables. Each is written as a timing group
of its own with ``when`` and ``sdf_cond``, and the conditional arcs of an input are
placed before its default arc. ``when`` is the side state in Liberty syntax, its
levels joined with ``&`` in the order of the cell's inputs (``A1&!A2``).
``sdf_cond`` is the same state in the kit's form (``(A1 == 1'b1 && A2 == 1'b0)``).
An input with one side state gets its default arc only.

Every simulated arc is checked against the simulated truth table when the cell is
built, and the Liberty writer checks every conditional arc against it again. An arc
fails when toggling its input at its side state leaves the output unchanged, or
when its sense differs from the one that the truth table gives. An input that
toggles no output fails the cell (``check_arc`` and ``cell_arcs`` in
``src/cells/logic.rs``).

.. list-table::
   :header-rows: 1
   :widths: 17 13 28 10 11 10 11

   * - cell
     - inputs
     - function
     - devices
     - simulated arcs
     - default arcs
     - conditional arcs
   * - sg13g2_inv_8
     - A
     - ``!A``
     - 2
     - 1
     - 1
     - 0
   * - sg13g2_nor2_2
     - A, B
     - ``!A&!B``
     - 4
     - 2
     - 2
     - 0
   * - sg13g2_o21ai_1
     - A1, A2, B1
     - ``!A1&!A2|!B1``
     - 6
     - 5
     - 3
     - 3
   * - sg13g2_xor2_1
     - A, B
     - ``A&!B|!A&B``
     - 10
     - 4
     - 2
     - 4
   * - sg13g2_a22oi_1
     - A1, A2, B1, B2
     - ``!A1&!B1|!A1&!B2|!A2&!B1|!A2&!B2``
     - 8
     - 12
     - 4
     - 12
   * - sg13g2_mux2_1
     - A0, A1, S
     - ``A0&!S|A1&S``
     - 12
     - 6
     - 3
     - 6
   * - total
     -
     -
     - 42
     - 30
     - 15
     - 25

sg13g2_inv_8 and sg13g2_nor2_2 have one side state for each input, so they have no
conditional arc. In sg13g2_o21ai_1, B1 has three side states and A1 and A2 one
each. The default arcs of sg13g2_xor2_1 and the S arc of sg13g2_mux2_1 are
non_unate, and their conditional arcs are positive_unate and negative_unate.

Clusters
~~~~~~~~

Every simulated arc has an nmos and a pmos cluster for each output edge, which the
cluster estimator steps (see Estimators). They are traced in
``src/cells/clusters.rs`` from the levels of the truth-table session at the two DC
operating points of the arc, its input at 0 and at 1 with the other inputs at its
side state. The input rising ends at the point with the input at 1, and the input
falling at the point with the input at 0.

A stage output is a net, other than a supply, on a drain or source of at least one
nmos and at least one pmos. A stage output switches when its level differs between
the two points, and the arc's output must be one of the switching stage outputs. At
each point an nmos conducts when its gate is at 1 and a pmos when its gate is at 0.
The conducting nmos of a point are those on a path of conducting nmos from a
switching stage output to VSS, and the conducting pmos likewise those on such paths
to VDD. A path passes through no supply and no other stage output. A conducting
device that reaches no rail, such as a pmos of a series stack whose other pmos is
off, is left out.

For each edge and device type the cluster holds the conducting devices at the point
after the edge or, where no device of that type conducts there, those at the point
before it. In a cell of one stage only one type conducts at each point, so both
edges take the union of the two points and have the same clusters. This holds for
sg13g2_inv_8, sg13g2_nor2_2, sg13g2_o21ai_1 and sg13g2_a22oi_1. In a cell of more
than one stage, such as sg13g2_mux2_1 and sg13g2_xor2_1, both types conduct at each
point. Each edge then keeps the devices of every switching stage that drive its new
levels and leaves out those that held the old ones. A union of the two points would
put the pull-down of one stage and that of the next into one nmos cluster, although
each lies on the path of the opposite edge (Design review, E2). The architecture
speaks of the switching stage's output, and every stage whose output switches is
the bench's reading of it. The literal clusters of a cell, which the study also
reports, hold every nmos and every pmos of the cell and serve both edges.

Each cluster has one threshold sigma, that of a single device with the cluster's
whole gate area::

   sigma_c = A / sqrt(sum over the cluster of m * w * l * 1e12)

with A the nmos or pmos mismatch coefficient (see Local variation model). The cells
stage fails when a gate or a stage output has no level at one of the two points,
when the arc's output does not switch, or when no device of one type conducts at
either point, which would leave a cluster empty.

.. list-table:: Clusters held by unit tests
   :header-rows: 1
   :widths: 34 22 22 22

   * - arc
     - nmos cluster
     - pmos cluster
     - sigma_c, nmos and pmos
   * - sg13g2_inv_8 A->Y
     - XN0
     - XP0
     - each device's own
   * - sg13g2_nor2_2 A->Y (B=0)
     - XN0
     - XP0, XP1
     - 8.891 mV, 2.883 mV
   * - sg13g2_nor2_2, literal
     - XN0, XN1
     - XP0, XP1
     - 6.287 mV, 2.883 mV
   * - sg13g2_o21ai_1 B1->Y (A1=1 A2=0)
     - XN1, XN2
     - XP2
     -
   * - sg13g2_o21ai_1 B1->Y (A1=0 A2=1)
     - XN0, XN1
     - XP2
     -
   * - sg13g2_o21ai_1 B1->Y (A1=1 A2=1)
     - XN0, XN1, XN2
     - XP2
     -
   * - sg13g2_mux2_1 A0->X (A1=1 S=0), input rising
     - XN1, XN2
     - XP5
     -
   * - sg13g2_mux2_1 A0->X (A1=1 S=0), input falling
     - XN5
     - XP1, XP2
     -

Each cluster of a cell of one stage in the table serves both edges, which the tests
assert. sg13g2_inv_8 has one device of each type, so its clusters are single devices
and its cluster steps simulate the transients of its sensitivity runs.

Index grids
~~~~~~~~~~~

The kit index of a cell is the slew and load index of its delay tables in the
state's header Liberty, and the four delay tables of the cell must agree on it. The
kit scales the load index with the cell, so sg13g2_inv_8 reaches 2.4 pF and the
other five cells of the sample reach 0.3 pF.

The nominal grid holds every kit value and one more load at the geometric mean of
the first two, rounded to five significant digits so that a Liberty file holds it
exactly (0.013682 pF for sg13g2_inv_8 and 0.0048374 pF for the other five). The
added load is needed because the first load interval of the kit index is too wide
for the bound between entries, 5% or 2 ps, whichever is larger. In the architecture
review's run of sg13g2_a22oi_1 at 2.5074 ns and 12.2 fF, the simulated rise delay
was 442.8 ps against 405.0 ps interpolated from the kit index (Design review, R8).
The nominal grid is 7 slews by 8 loads. It is where every grid starts, and the grid
that the diff requires two folders to share. The points of the written tables are
placed by the two refinements below: the sigma refinement where the sigma bends,
then the nominal refinement where the nominal tables bend.

Each input has a sigma grid, which every arc of that input shares. The nominal and
the sigma tables of those arcs are both written on it, so the default arc takes its
entry-by-entry largest without interpolation. The sigma grid starts as the nominal
grid and is refined by pieces where the sigma bends. The transition sigma has narrow
valleys where the sensitivity of one device changes sign, and bilinear interpolation
between the entries of the nominal grid misses them.

Every entry of the nominal tables is simulated, with a probe and one nominal run at
the table step. The sigma is kept for each output edge apart: the rise edge holds
the ``cell_rise`` and ``rise_transition`` sigma, and the fall edge the
``cell_fall`` and ``fall_transition`` sigma. For each edge a sigma entry is either
simulated or filled. A simulated entry has the sensitivity runs of its edge, which
are the nominal run and one run for each device with only the transient that gives
the edge. A filled entry takes the bilinear value of the cell of the previous
round's grid that holds it, and an entry on the side between two cells takes the
cell with the smaller values. Entries are filled round by round, so the corners of a
cell are known before the entries filled from it. Every entry of the nominal grid is
simulated for both edges.

A piece of an edge is the coarsest cell of any round's grid that holds no entry
simulated for that edge other than its four corners. The edge's tables are one
bilinear surface on each piece, and every cell of the present grid lies in exactly
one piece of each edge.

The refinement runs in rounds. Round 1 looks at every cell of the nominal grid, for
both edges. A later round looks at the pieces that the previous round's splits made
or changed. The centre of a piece is the geometric mean of its two slews and of its
two loads, each rounded to five significant digits so that a Liberty file holds it
exactly. Every arc of the input gets a probe, the nominal run and the sensitivity
runs of the piece's edge at the centre. The centre takes its own probe's step and
stop, as an entry does, so its runs are the same whether the point is looked at as a
centre or simulated as an entry, and a state gives the same values in any run order.

A piece misses when, for any arc of the input and either kind of its edge, the
direct sensitivity sigma at the centre differs from the bilinear value of the
piece's four corners by more than half the sigma bound of the centre's sigma (see
Sigma checks). The miss ratio is that difference as a share of half the bound, the
largest over the arcs and the two kinds, so a piece misses at a ratio above 1.

The misses of both edges are taken worst first. Each adds its centre slew and its
centre load to the grid, each only when the value lies strictly inside the piece, is
not a grid value yet and its axis is below its limit. A split simulates five points
of the piece for its edge, the centre and the midpoints of its four sides, also
where they were filled entries before. Points that are not grid entries, because the
limit kept a centre value out, are left out. A miss counts as a split when at least
one of its points is a new entry or was filled for its edge. This is so when the miss
added its centre values, when another miss of the round added them (the pieces of
the two edges are often one rectangle), and when its centre lies on rows and columns
that earlier splits filled, as it can in a handed piece. Every other entry that the
new values add is filled from the previous round's grid, and every entry that was
there keeps its source unless a split or the check of filled corners below
simulates it. The tables therefore change only inside the split pieces and around
the corners the check simulates, and a split of one edge leaves the other edge
filled at its new entries.

The refinement stops after a round that leaves no piece to look at, as a round that
changes no entry does, and after four rounds at most. Each axis gains at most 24
values over all rounds.

Filling keeps a split local. Simulating every entry of the new slews and loads would
simulate a whole row and column of the grid for a valley that touches a few pieces.
The centre alone is not enough, because a valley can cross a piece's sides away from
its centre, so a split simulates the midpoints of the sides as well.

A filled entry takes the bilinear value of a cell of an earlier grid. While that
cell lies within one piece, the entry is a point of the piece's surface. A later
split that simulates points inside the cell cuts it, and the entry becomes a corner
of the smaller pieces around it, which STA reads directly and interpolates into every
lookup around it. Its value is then the coarse cell's interpolation across whatever
valley the split found: in the mos_ss state of sg13g2_inv_8 one such corner read
0.834 ps where a direct run gives 0.263 ps (Design review, Q2). Every filled corner
of a piece of each edge is therefore checked after each pass of entries, before the
next round's centres: every arc of the input gets the estimator's runs of that edge
at the entry, the same runs the entry would have if it were simulated. An entry
whose filled sigma differs from the direct sigma by more than half the sigma bound
of the direct sigma, for any arc and either kind of the edge, is simulated from then
on. That changes the filled values around it and may cut further pieces, so the
check repeats until it simulates nothing, and the pieces that a simulated corner cut
or bounds are looked at by the next round, if one is left. Simulating every filled
corner instead would spread along whole rows and columns: on the grids of that
watch it simulated every entry of the fall edge.

Each piece of each edge has one unseen point, one third of the way across the piece
on both axes in log coordinates, from its smallest slew and load. The refinement
looks only at centres and simulates only entries, so it never simulates there. The
unseen-point gate checks the edge's sigma tables at these points (see Sigma checks),
so it holds every piece, including those that no round looked at. Every corner of a
piece is a simulated entry or a filled corner within half the bound of the direct
sigma, so the written entries themselves are held too. No value of an unseen point
enters a table. ``grid.json`` records the sigma grid of every input
with the source of every entry and every centre looked at (see Stages and run
folder).

``--sigma-grid FILE`` takes the sigma grids and the tested points of every cell
from a ``grid.json`` written by an earlier characterisation, as they are. Their
entries are simulated as their sources say, no refinement round runs, neither sigma
nor nominal, and the tested points are not chosen again. The file must hold a grid
for every input of every cell characterised and for no other input, each grid must
hold the cell's nominal grid, and the tested points must be given for every
simulated arc of the cell, by its label and in the cell's order. Each grid record is checked when the file is read. The grid
of every round must hold the grid of the round before it and end at the same values,
the rounds run and the values added must lie within the limits, and every filled
entry must name the cell of the grid of the round before the one that added it.

The after state of a watch starts from the before state's ``grid.json``, with its
grids, the source of every entry and the tested points. It then runs a refinement of
its own, with its own four rounds and 24 added values an axis, counted from the
handed grids, and then a nominal refinement of its own on its final grid, because
its nominal values are its own. Its round 1 looks at every handed piece of both
edges, because a model change can move a valley of the transition sigma into a piece
that passed in the before state. Its splits add entries that the before state lacks and may simulate
entries that the before state filled. Its tested points stay those of the before
state. A state characterised alone decides its own grid.

The nominal tables are written on the sigma grid, and every nominal entry is
simulated, but the sigma refinement places values only where the sigma bends. The
delay of sg13g2_inv_8 is concave in slew over the first slew interval, 0.0186 to
0.0966 ns, and in load from 0.0506 to 0.1872 pF, and on the grid that the sigma
refinement left its written tables read up to 10% low there (Design review, Q1). The
nominal refinement therefore runs after the last sigma round of a state, on the
grid that round left.

Its round 1 looks at every cell of that grid. Every arc of the input gets a probe
and a nominal run at the cell's centre, the same centre as a sigma piece's, so a
centre that the sigma refinement already ran costs nothing. A cell misses when, for
any of the four kinds of any judged arc, the centre's nominal value differs from the
bilinear value of the cell's four corners by more than half the bound between
entries, 5% of the centre's value or 2 ps, whichever is larger. The judged arcs are
the simulated arcs of the input and its default arcs of two or more side states,
whose tables are the entry-by-entry largest of their states and bend where two
states cross, at their own values. The miss ratio is that difference as a share of
half the bound.

A cell that misses gets the same runs at the midpoints of its four sides, at the
centre slew on its two loads and at the centre load on its two slews. The miss ratio
of a side is its midpoint's difference from the linear value of the side's two
corners, as a share of half the bound, and each axis takes the larger ratio of its
two sides over the arcs and kinds. The cell adds the centre value of the axis whose
sides miss more (the slew at a tie), and also of the other axis when its sides
exceed a ratio of 1 themselves. A value is added once, only inside the cell, and
only while its axis has fewer than 24 values added by the state's nominal rounds;
the misses are taken worst first. A miss none of whose chosen values is a grid value
after the round, because the limit kept them out, adds the centre value of its other
axis instead. A miss that can add neither stops the characterisation with the cell,
input and centre named, because its tables would be written past the bound.

Adding a value adds a whole row or column to the grid. Every new entry gets its
probe and nominal run, and its sigma is filled for both edges from the cell of the
previous grid that holds it, so the sigma tables and their pieces do not change. A
nominal round is a round of the grid's record, listed in ``nominal_rounds``, and
does not count against the four sigma rounds or their 24 values an axis. The next
nominal round looks at every cell of the new grid that the previous grid did not
hold, and the refinement ends after a round in which no centre misses. Every cell of
the written grid has then had its centre looked at, and none misses half the bound.
The side midpoints choose the axis so that a concave load interval adds one load
rather than one slew for every slew interval it crosses: on the baseline watch of
sg13g2_inv_8, splitting both axes of every miss grew the grid from 18 by 22 to 36 by
29, choosing the axis to 21 by 25.

The global sensitivities and the written tables then cover every entry of the final
grid. ``tests/nominal_between.rs`` reads the two libraries of the README's watch and
compares them with direct runs between entries: CI runs the rows of
``tests/cases/nominal_between/inv_8.csv``, and a second test, run by hand, the middle
and the geometric centre of every cell.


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
is one slew, load and set of device shifts of that arc. It is simulated as one or
two transients, each from its own DC operating point. In the first transient the
input rises and in the second it falls, and each transient has its own largest step
and stop time. Probes, nominal runs, full sensitivity and design runs at the table
step and at half of it, and Monte Carlo samples hold both transients. The
sensitivity runs of one output edge, at a centre, at an unseen point or at an entry
simulated for that edge alone, step each device in a run of one transient, the one
that gives that edge, and their nominal run holds both. A cluster run, and a run
that steps one member of a cluster alone, always holds the one transient whose
clusters it steps.

The deck is rendered from ``templates/arc.sp``. It contains the title line,
``.lib cornerMOSlv.lib CORNER``, the bench copy of the subcircuit, ``.temp`` with
the state's temperature, ``.options`` with the state's options and ``noinit``, the
supplies, a pulse source on the switching input, DC sources at the side levels on
the other inputs, one instance of the cell and a load capacitor on the output.
``.temp`` is always written, because ngspice otherwise runs at 27 C. A deck holds
one copy of the cell, because copies sharing one transient differed from a
single-copy run in the fifth digit (Design review, V6), and a run must give the
same values in any job.

Each job runs in one ngspice session, so its deck is loaded once. The control
program sets ``num_threads=1`` and ``filetype=binary``, runs one operating point and
then prints the option block with ``option``, because the deck's options are in
force only once an analysis has run. The run values are set up as vectors
(``run_id``, ``run_load``, ``run_with_rise`` and ``run_with_fall`` for the
transients that each run holds, ``run_rise`` and ``run_fall`` for the two full
ramps, ``run_step_rise``, ``run_stop_rise``, ``run_step_fall`` and
``run_stop_fall``, and one ``shift_DEVICE`` for each device), one element to a
line, because ngspice cuts a long ``compose`` line short. Every vector holds at
least two elements, because ngspice takes a vector of one element for a scalar. The
ramp, step and stop of a transient that a run does not hold read zero, so the deck of
a run of one transient does not depend on the other transient's edge.

A loop then takes the runs in turn. It sets the load and every shift source with
``alter``. For each transient that the run holds it sets the input pulse, which
starts its ramp at 20 ps, and runs ``tran`` with the transient's largest step as
print step and largest step. It then writes the output waveform into the worker's
folder with ``write wave.ID.T v(OUT)``, integrates the input source's current over
the ramp with ``meas``, prints one tagged line and destroys the transient's vectors.
ID is the run's number in the job, and T is 0 for the transient in which the input
rises and 1 for the one in which it falls. Every ``tran`` computes its own operating
point with the input at its starting level. The tagged lines of one run are::

   lavf RUN_ID 0 rise_current=V
   lavf RUN_ID 1 fall_current=V

The bench reads each waveform file as the tagged line of its transient arrives,
takes the transient's delay, transition, settle time and final level from it (see
Measurements) and deletes it. ngspice's output reaches the bench in blocks, well
after the transient that it reports, so each transient writes a file of its own. No
waveform is kept.

A rest between the two edges is no substitute for the second operating point. In
sg13g2_nor2_2 the pmos stack node settles over nanoseconds, long after the output,
and the rise delay at 18.6 ps and 1 fF read 34.19 ps after a 5 ns rest against
35.16 ps from the operating point (Design review, V5). A run does not use ``reset``
or ``alterparam``, which reload the circuit and silently undo earlier ``alter``
commands.

Passes and jobs
~~~~~~~~~~~~~~~

The bench simulates in passes. A pass is given the points it needs and what each
point needs. This is one nominal run (an entry whose sigma is filled for both
edges), the sensitivity runs of one output edge, the sensitivity runs of both edges
(the nominal run and one run for each device stepped by its sigma), the same at half
the step, the 200 Monte Carlo samples or, in the study, the 4000 samples of the tail
point. The pass first runs a probe at every point that needs one and has none (see
Step and stop time), and then every transient that the characterisation does not
hold yet. The transients that several needs ask of one run are simulated in one
run, so a point that two stages or both edges need is simulated once.

The runs of a pass are cut into jobs of one simulated arc each. The job size is the
pass's run count divided by twice the worker count, rounded up, and at most
``--job-size``, whose default and largest value is 400 runs. Jobs are named
``CELL.arcK.probeN.P`` and ``CELL.arcK.runsN.P``, where K indexes the cell's
simulated arcs in ``cells.json``, N counts the passes and P the jobs of the arc in
the pass. ``report/benchmark.json`` counts the probes and the table runs of a pass
under the name of its stage.

Step and stop time
~~~~~~~~~~~~~~~~~~

The probe of a point is a nominal run whose step follows the input ramp alone and
whose stop leaves the output time to settle. Its output edges set the step and stop
time of every other run at that point, for each transient separately. Every grid
entry and every centre looked at has a probe. The probes of the nominal grid's
entries come first, and a probe off the nominal grid stops at twice the latest table
stop of the four corners of the nominal grid cell that holds it, counted from the
start of the input, or at the probe rule where that is shorter. The settling time
grows with slew and load, so the corners bound it, and the stop depends on the point
and the nominal grid alone, whatever the order in which points are looked at. A
point between the entries of the sigma grid (an unseen point, or a tested point off
the grid) takes no probe. It takes the shortest step and the latest stop of the four
corners of the present grid's cell that holds it, edge by edge, because the output
transition and the settling time grow with slew and load. A point on the side
between two cells takes the cell with the smaller values. The level check of every
run holds a point that settles later than its corners. In the table below, the ramp
is the transient's full input ramp, the output transition is the time between the
output's slew thresholds in the probe, and the settle time is the probe's last
crossing of 98% or 2% of the supply.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - runs
     - largest step
     - stop time
   * - probe
     - the smaller of ramp / 10 and 10 ps
     - 20 ps + 1.5 ramp + 0.3 ns + 15 ns times the load over the largest kit load,
       or off the nominal grid, where shorter, 20 ps + the larger of 1.5 ramp and
       2 (latest corner stop - 20 ps)
   * - nominal and sensitivity
     - the smallest of ramp / 10, output transition / 20 and 10 ps
     - 20 ps + the larger of the ramp and 1.25 (settle time - 20 ps)
   * - half-step and Monte Carlo
     - half the step of the sensitivity runs
     - the stop of the sensitivity runs
   * - tail point of the study
     - half and a quarter of the step of the sensitivity runs
     - the stop of the sensitivity runs

Every stop time is then moved forward to 0.37 of a step past a whole number of
steps after the end of the input ramp. Once the output has settled, ngspice takes
equal steps from the ramp's end, and a stop on that grid left a last step of
6e-24 s that failed with "Timestep too small" (a probe of sg13g2_inv_8 at 1.263 ns
and 0.864 pF with a 5 ps step). The fraction of 0.37 stays clear of the grid at half
and a quarter of the step too. A deck is refused when a step lies outside 0.1 ps to
10 ps.

The limits come from the following runs.

* With 6 ns in place of the 15 ns of the probe stop, a probe of sg13g2_o21ai_1 at
  18.6 ps and 0.18 pF ended with its rising output, pulled up through two series
  pmos, still 2.05% short of its rail.
* The 10 ps cap relies on the cubic crossings (see Measurements). At sg13g2_inv_8
  2.5074 ns and 1 fF, where the rule gives 9.31 ps, the fall and rise transition
  sigma read 0.0948 ps and 0.0659 ps, against 0.0943 ps and 0.0750 ps at 0.5 ps
  and finer steps. Both differences lie well inside a quarter of the 0.3 ps floor.
  The cap brings a transient to 0.61 to 0.63 of its time at a 5 ps cap with linear
  crossings. Run side by side on one worker for 21 runs each, a transient of
  sg13g2_nor2_2 A at 0.4112 ns and 0.07683 pF took 0.030 s at steps of 8.75 ps and
  10 ps against 0.048 s at 5 ps, and one of sg13g2_inv_8 at 2.5074 ns and 1 fF took
  0.043 s against 0.071 s.
* A step of a twelfth of the output transition left 0.08 ps of step error in the
  fall transition sigma of sg13g2_nor2_2 at 0.3294 ns and 8 fF, more than a quarter
  of the 0.3 ps floor, so the step is at most a twentieth.

A sensitivity is the difference of two runs, so it is more sensitive to the step
than the value itself. The half-step check of every tested point (see Checks)
measures what the step leaves, and the Monte Carlo runs take half the step so that
the Monte Carlo check sees a step error too. The test
``second_simulation::step_rule_against_a_fine_step`` runs sg13g2_inv_8 at
0.0186 ns and 1 fF at its rule steps of 0.286 ps and 0.360 ps and again at 0.1 ps.
Its sensitivity sigma must agree within a quarter of the 0.3 ps floor for every
kind, and it agreed within 0.0001 ps.

Workers and output
~~~~~~~~~~~~~~~~~~

The worker count is ``--jobs``, by default the number of cores. Each worker has its
own run folder ``jobs/workerN`` and runs one ngspice process at a time. A
characterisation first takes ``runs/STATE/lock`` with its process id, and a second
process on the same state is refused while the first runs, because the two would
share the workers' folders and the state's kit tree. A lock whose process is gone is
taken over. It then removes the outputs of any earlier run of the state (state.json,
cells.json, check.json, grid.json, ``lib/``, ``report/``, ``results/`` and
``jobs/``), so that a run stopped part way leaves no earlier tables beside its own
state. A grid file given with ``--sigma-grid`` is read before, so it may lie in the
run folder. ``report/benchmark.json`` gives for each cell the transients taken from
the cache. ``lavfwatch benchmark`` refuses a cell that took some of its transients
from the cache, because its cost is not that of a characterisation. A cell that took
every transient from the cache, as the cells of the release run that earlier runs had
simulated, is left out of the run's entry and named under ``cells_from_cache``, and a
run whose every cell came from the cache is refused. After the first failed job no further job is
started, and the error names the cell, the arc with its side state, the job, the run
and the run folder. A progress bar on standard error counts finished transients. The
bench sets no time limit, and ngspice's iteration limits bound every run.

The output parser is strict. Every line of standard output must be a tagged line of
one transient, a line ``binary raw file "wave.ID.T"`` that reports a waveform file,
a line of the option block, an analysis temperature line or one of a fixed list of
known ngspice messages. Standard error may hold only the two notes of dynamic gmin
stepping. Waveform files that a failed job left in a worker's folder are deleted
before its next job starts. The job fails on any of the following:

* any other line, or a non-zero exit status
* a tagged line that names no transient, with a missing, non-numeric or
  non-finite value, or a transient printed twice
* a waveform file without its tagged line, a tagged line without its waveform file,
  a waveform file written twice or left in the folder after the session
* a waveform file that is not a real transient plot of time and the output
  voltage, that holds a value that is not finite or a time that does not increase,
  or whose measurements fail (see Measurements)
* a state option that is missing from the printed block or not at its requested
  value, since ngspice ignores a misspelt option without a word
* an analysis at another temperature than the state's
* a transient of the job that is missing or lacks a measurement, or a printed
  transient that the job does not hold

No failed run gets a default value.

Result cache
~~~~~~~~~~~~

Every transient that passes its job's checks is kept in ``BUILD/cache``, one file a
transient, holding what the bench measured and ngspice printed for it. The file is
named by the transient's key, the SHA-256 of the following:

* the deck and control program that would simulate that transient alone, in a run
  of one transient
* the ngspice version, ``PDK_ROOT`` and ``PDK``
* the fingerprint's hash of every file of the models folder, cornerMOSlv.lib
  included, of the .spiceinit and of every OSDI binary
* the measurement thresholds and ``slew_derate_from_library`` of the header, the 2%
  settle band and the 20 ps start of the input ramp
* the interpolation of the transient's crossings, cubic or linear
* a hash of the text of the bench's crossing module, which reads the waveform files
  and takes the measurements
* a version of the key, raised when a cached value changes its meaning outside the
  deck

Before a job starts, each of its transients is looked up by key. A job whose
transients are all held is not simulated, and the rest of a job is simulated as one
deck, each run with the transients that the cache lacks. Cached values go through
the same checks and unit conversions as fresh ones, and the job's result file is
written as if every transient had been simulated. The step rule is part of the deck,
so a changed step misses the cache. A model file edited in place under the same
``PDK_ROOT`` misses it too (``tests/cache.rs`` edits a ``.param`` of the mos_tt
section of a copied cornerMOSlv.lib and finds every transient simulated again).

The crossings are taken by the bench and not in the deck, so a change of a
threshold or of the crossing code leaves every deck as it is and changes the key
instead. The test ``cache::a_changed_threshold_is_simulated_again`` moves
``output_threshold_pct_fall`` from 50% to 45%. The deck stayed the same, the key
changed, every transient was simulated again, and ``cell_fall`` moved from
101.629 ps to 107.515 ps.

A transient has one key whether its run holds the other transient or not, so the
sensitivity runs of one edge are answered by runs of both. The test
``cache::a_transient_alone_matches_it_beside_the_other`` checks that a run of one
transient gives the values of that transient in a run of two, bit for bit. Values
are stored as text in Rust's shortest exact form and not as JSON numbers, because
serde_json read 933 of 2,000 random doubles back one unit in the last place off,
and a table step taken from a cached probe then differs from a fresh one.

Keys are per transient and not per job, so a rerun with another worker count, job
size or cell selection finds the transients it shares with an earlier run. This
relies on a transient giving the same values in any job, which CI checks on
sg13g2_inv_8 (see Common random numbers). A characterisation that was stopped part
way and started again simulates only the transients without a result, because each
job's transients are filed as the job ends. ``--no-cache`` reads no cached transient
and still files the new ones. The benchmark counts only the transients simulated,
and each pass reports how many of its transients came from the cache.


Measurements
------------

The thresholds are read from the header of the state's kit Liberty. These are
``input_threshold_pct_rise`` and ``_fall``, ``output_threshold_pct_rise`` and
``_fall``, the four slew thresholds and ``slew_derate_from_library``. A missing or
garbled attribute, or one given twice, fails the characterisation.

The input ramp is straight and starts at 20 ps in both transients. The time between
the slew thresholds is the table slew times ``slew_derate_from_library``, so the
full 0% to 100% time of the ramp is that time divided by the share of the swing
between the thresholds, for the rising and the falling ramp separately. The input
rises from 0 to vdd in the first transient and falls in the second, so a
negative_unate arc sees its output fall in the first.

Each transient gives the measurements of its output edge. The bench takes them from
the transient's waveform file, except the input current, which ngspice integrates.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - measurement
     - taken as
   * - ``cell_rise``, ``cell_fall``
     - from the input crossing its input threshold to the output's first crossing
       of its output threshold in the direction of its edge
   * - ``rise_transition``, ``fall_transition``
     - between the output's first crossings of its lower and upper slew thresholds
       in the direction of its edge, divided by ``slew_derate_from_library`` as the
       Liberty table holds it
   * - ``rise_current``, ``fall_current``
     - the integral of the input source's current over the rising or the falling
       ramp, which is the charge into the switching input with its sign reversed
   * - ``rise_settle``, ``fall_settle``
     - the last crossing, in either direction, of 98% of vdd by a rising output or
       of 2% of vdd by a falling one
   * - ``rise_level``, ``fall_level``
     - the output level at the stop time, the last sample of the waveform

The delay and transition crossings of every table run (nominal, sensitivity,
half-step and Monte Carlo) are cubic. Time is taken as a cubic of voltage through the
two samples on each side of the crossing, and the crossing is its value at the
threshold. The delay and transition crossings of a probe, and every settle crossing,
are linear, on a straight line between the two samples on either side. The input
crossing is exact, because the ramp is straight, and it is computed from the ramp. A
cubic crossing fails its run when it lacks two samples on either side, when its four
samples are not strictly monotone, or when it falls outside the interval between
its two middle samples.

A linear crossing moves with the time points that ngspice chooses, and a
sensitivity, the difference of two runs, sees that movement. On a logistic edge
sampled at 10 ps, with 83 ps from 20% to 80%, the unit test
``cubic_crossing_of_a_logistic_edge_beats_linear_interpolation`` finds linear
crossings off by up to 0.25 ps at 20% and 80% and cubic ones by about 0.02 ps. A
probe's step follows the input ramp alone and leaves one or two samples on a fast
output edge, and near the rail the output flattens and bends where the ramp ends.
A cubic can swing out of its interval in both places, so probes and settle
crossings are linear. Neither value enters a table, because the probe sets only the
step and stop of the table runs, and the settle time only the stop.

The test ``second_simulation::nor2_2_cubic_crossings_at_the_rule_step_match_a_fine_step``
simulates sg13g2_nor2_2 A with B = 0 at 18.6 ps and 1 fF through the bench, at its
rule steps of 0.531 ps and 1.001 ps, and a hand deck of the same two edges measured
by ``meas`` at a 0.1 ps step. Every bench value must lie within 0.05 ps of the fine
step, a tolerance fixed before the run.

.. list-table:: sg13g2_nor2_2 A with B = 0, 18.6 ps, 1 fF, values in ps
   :header-rows: 1
   :widths: 34 33 33

   * - measurement
     - bench, cubic, rule step
     - ``meas``, 0.1 ps
   * - ``cell_fall``
     - 19.7705
     - 19.7717
   * - ``fall_transition``
     - 10.3411
     - 10.3384
   * - ``cell_rise``
     - 35.1554
     - 35.1563
   * - ``rise_transition``
     - 19.9299
     - 19.9294

At the rule step, ``meas`` read 10.3492 ps for the fall transition and 19.9331 ps
for the rise transition.

A run fails when the output level at the stop time is not within 2% of vdd of its
final rail, when a crossing cannot be taken, when a transition is not positive, or
when the input charge has the wrong sign on its ramp. A failed run is never patched.
The settle times of the probe set the stop times of the other runs at its point.

Input pin capacitance is the charge into the pin over its full ramp divided by
vdd, for the rising and the falling ramp separately. It is taken from the nominal
run of the input's first simulated arc at the middle kit slew and the smallest
load, so the other inputs stand at a sensitising side state. The Liberty
``capacitance`` is the mean of the two.


Estimators
----------

Write z for a vector of standard normal variables, one for each device, so that
device i is shifted by sigma_i z_i. D(z) is a delay or transition at one point and
one output edge, and e_i is the unit vector of device i. An estimator takes its runs
at the point and gives the sigma of D. It also predicts D for any sample of z, and
the study compares these predictions with the simulated samples.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - estimator
     - runs a point
     - sigma
   * - ``sensitivity``
     - n + 1
     - sqrt of the sum over i of g_i squared, with g_i = D(e_i) - D(0)
   * - ``cluster``
     - 3
     - sqrt(G_N squared + G_P squared), with G_c the change of D when every
       device of cluster c of the edge is shifted by sigma_c
   * - ``cluster_literal``
     - 3
     - the same, with every nmos and every pmos of the cell as the two clusters
   * - ``doe``
     - 2n + 1
     - standard deviation of the fitted quadratic surface over the cell's 200
       Monte Carlo samples
   * - Monte Carlo
     - 200
     - sample standard deviation of D over the cell's population

n is the number of devices. The runs a point include the nominal run D(0). Each run
holds both output edges, except the cluster runs, which hold one transient each. The
four cluster runs of a point, the nmos and the pmos cluster for the input rising and
for the input falling, count as two runs. An estimated sigma of exactly zero fails,
because it means that no shift source acted, and so does one that is not finite.

Sensitivity
~~~~~~~~~~~

Each device is stepped by one sigma in a run of its own, and the devices are taken
as independent, as in Section III (Sensitivity Characterization) of the survey.
Section V (Methods to Reduce SA Simulations) names the method's weakness, which is
a response assumed linear in every parameter. The Monte Carlo check measures how
much that costs at the tested points. The prediction of a sample is D(0) plus the
sum of g_i z_i.

Cluster
~~~~~~~

The cluster estimator gives the devices of one cluster a common variable, after the
clustering approach in Section V of the survey, which maps a cell onto an
inverter-like pair of one nmos and one pmos. A cluster run shifts every device of
the nmos or pmos cluster of one output edge of the arc (see Clusters) by the
cluster's sigma_c, in a run of the transient that gives that edge. A point takes the
nominal run and four runs of one transient, counted as three runs whatever the size
of the cell. The prediction of a sample is D(0) + G_N z_N + G_P z_P. The variable
z_c of a cluster is the mean shift of its devices, weighted by gate area, divided by
sigma_c. Its variance is exactly one, because the shift of each device has the
variance A squared over its area.

The variant ``cluster_literal`` takes every nmos and every pmos of the cell as the
two clusters, which is the survey's description read literally. It dilutes the
switching devices with devices that do not conduct (Design review, R9). The study
reports it beside the traced clusters, and it writes no library.

The additivity check holds each cluster step against its members, each stepped
alone by sigma_c, wherever cluster runs are judged (see Cluster additivity).

Design of experiments
~~~~~~~~~~~~~~~~~~~~~

The design of experiments follows the statistical DoE of Section VI (Statistical
Design of Experiments) of the survey and is built in ``src/estimate/design.rs``. It
takes the covariance of the variables, finds its principal axes u_k and variances
lambda_k, and runs the centre and the 2n points at plus and minus alpha
sqrt(lambda_k) u_k. With alpha = sqrt(n + 1/2) the centre and the 2n points have
equal weights. The surface::

   D = c + sum over k of (b_k t_k + q_k t_k^2),   t_k = u_k . x

in the principal coordinates passes exactly through the 2n + 1 values, with
b_k = (D+ - D-) / (2h) and q_k = (D+ + D- - 2c) / (2h^2) for h = alpha
sqrt(lambda_k).
Written in the device shifts x it is a full quadratic, with cross terms wherever
the axes are rotated.

The threshold shifts of the devices are independent, so their covariance is
diagonal with sigma_i squared on the diagonal. A covariance whose off-diagonal
entries are all exactly zero is not decomposed. Its axes are then exactly the unit
vectors, ordered by falling variance and, where variances are equal, by device, so
each design point shifts one device by plus or minus alpha sigma_i (3.54 sigma for
the twelve devices of sg13g2_mux2_1) and the surface has no cross terms. Any other
covariance is decomposed by a symmetric eigen solver, and each axis is signed so
that its largest component is positive. The covariance must be positive definite,
with its smallest variance above n times the machine epsilon times its largest.
The unit test
``estimate::design::tests::rotated_quadratic_is_fitted_exactly_and_gives_its_sigma``
fits a quadratic with cross terms under a rotated covariance and recovers it and
its sigma exactly.

The sigma is the standard deviation of the surface over the cell's 200 Monte Carlo
samples, which are the samples that the Monte Carlo check simulates, so that a
comparison with Monte Carlo measures the surface's error and not sampling noise. The
same surface gives the mean shift and the skewness that the study reports. The
prediction of a sample is the surface at its shifts.

Monte Carlo
~~~~~~~~~~~

Monte Carlo is the reference, as in Section IV (Monte Carlo Simulation) of the
survey. Each cell has one population, which holds one row of z for each sample. The
value for sample s of device d of cell c is a standard normal draw from a ChaCha20
stream keyed by the SHA-256 of the seed, c, d and s, and the seed is a constant in
``src/estimate/sample.rs``. The population is then centred and whitened through the
Cholesky factor of its sample covariance, so its sample mean is zero and its sample
covariance is the identity. Without whitening, the 5% standard error of a sigma from
this many samples made a correct build fail the Monte Carlo check on one seed in six
in the architecture review's draws (Design review, R2), and with a fixed seed such a
failure repeats on every run. The population depends only on the seed, the cell
name, its device names and the sample count, so every job split and run order sees
the same samples. Its SHA-256 is written to ``check.json``. The Monte Carlo sigma
uses the sample count less one as divisor, and a value of exactly zero fails.

Liberty estimator
~~~~~~~~~~~~~~~~~

``--estimator`` of ``characterize`` and ``watch`` names the estimator of the written
sigma: ``sensitivity``, which is the default, ``cluster`` or ``doe``.
``cluster_literal`` is refused there. The chosen estimator gives every simulated
sigma entry of the grids, every centre that the refinement looks at, every unseen
point, the direct sigma by which the tested points are placed, and both sides of
the half-step check. Wherever this manual speaks of the sensitivity runs of a point,
the nominal run and the runs of the chosen estimator take their place.
``check.json`` records the estimator as ``estimator``, and the diff refuses two
folders whose estimators differ (see Diff report).

With the cluster estimator the tested points also get a run for each member of the
arc's clusters, stepped alone by its cluster's sigma, and the check stage judges the
additivity of the estimator's own clusters, the traced ones, at every tested point
(see Cluster additivity). A miss stops the characterisation with "cluster additivity
failed on CELL" and the items that missed. The CI sample characterised with
``--estimator cluster --no-paths`` (build ccc38de, 2026-12-21) passed every
additivity item. sg13g2_inv_8 passed every gate, and sg13g2_nor2_2 missed the
Monte Carlo gate at 2 of 40 items, both B->Y (A=0) cell_rise at 2.2366 ns (9.961 ps
against 12.197 ps at 0.28750 pF, error 2.236 ps against a limit of 1.830 ps), so
that run left the cell out and failed, as the cluster rows of the study below lead
one to expect.

The baseline state and CI are characterised with the sensitivity estimator. The
figures of each estimator, and a characterisation of the CI sample with the design
of experiments, are given under Estimator study.

Transients a point
~~~~~~~~~~~~~~~~~~

Each point costs the following transients, for an estimator of r runs besides its
nominal run: n for the sensitivity estimator, 2 for the cluster estimator and 2n for
the design of experiments. The r runs of a point are 2r transients, two in each run
or, for the cluster estimator, four runs of one transient. A probe, a nominal run and
a Monte Carlo sample are two transients each.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - point
     - transients
   * - grid entry with its sigma filled for both edges
     - 4, a probe and the nominal run
   * - grid entry simulated for one edge, centre looked at for one edge
     - 4 + r, a probe, the nominal run and one transient for each run of the
       estimator
   * - grid entry simulated for both edges, centre looked at for both edges
     - 4 + 2r
   * - unseen point of one edge
     - 2 + r, the nominal run and one transient for each run of the estimator,
       with no probe
   * - tested point
     - 404 + 4r, the nominal run and the r runs at the table step and at half the
       step, and 200 Monte Carlo samples, with a probe only where the point is a
       grid entry. The cluster estimator adds one transient for each member of
       the clusters of each edge, 4 for sg13g2_inv_8.

A point that several needs reach simulates each transient once. A centre that a
split turns into an entry keeps its probe and runs, and a tested point on a grid
entry shares the entry's probe and the estimator's runs.


Tested points
-------------

Monte Carlo runs at the tested points of each input. The tested points are decided
in the state that decides the sigma grid, after its unseen-point gate, and are
written into ``grid.json``. A characterisation given the grids with ``--sigma-grid``
and the after state of a watch take them from ``grid.json`` as they are, so both
states of a watch run Monte Carlo at the same points.

The worst side state of the input, the one whose nominal delay (the larger of
``cell_rise`` and ``cell_fall``) is largest at the inside point, gets all five
points below. Every other side state gets the inside point, and also each of the
other four points where its direct sigma is the largest of the input's states for
at least one kind, because the default table takes its value there from that state
(Design review, F1). The side state of the worst unseen item gets Monte Carlo at
that point as well (F2). Every side state has the estimator's runs of both edges at
the inside, last-interval and worst unseen points before the points are placed, and
the fastest and slowest points are entries of the nominal grid, which are simulated
for both edges. The points are defined by value. On an axis of the kit index with k
values v_0 to v_k-1, m is the integer part of k / 2.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - point
     - slew
     - load
   * - inside
     - one third of the way from kit slew v_m to v_m+1, in log coordinates
     - one third of the way from kit load v_m to v_m+1, in log coordinates
   * - last interval
     - one third of the way between the sigma grid's last two slews, in log
       coordinates
     - one third of the way between the sigma grid's last two loads, in log
       coordinates
   * - fastest
     - smallest slew
     - smallest load
   * - slowest
     - largest slew
     - smallest load
   * - worst unseen
     - the slew of the unseen point with the largest error against its limit,
       over every written arc of the input and output and both edges, the
       last-interval point left out
     - the load of the same point

The last-interval point lies one third into the last cell of the sigma grid. Where
that cell is a piece of its own, the point is also the piece's unseen point, and the
worst unseen point is taken among the others. The characterisation fails unless the
last-interval point lies inside the last interval on both axes. The fastest and
slowest points are grid entries at the smallest load, where the output edge is
shortest for the fastest and the slowest input. A point that appears twice in the
list is kept once.

Every tested point gets the estimator's runs at the table step, the same at half
the step, and the 200 samples of the cell's population at half the step. Each of
these runs holds both transients, except the cluster runs, so every sample serves
all four kinds. With the cluster estimator every tested point also gets a run of one
transient at the table step for each member of the clusters of each edge, stepped
alone by its cluster's sigma.

The inside, fastest and slowest points follow from the kit index alone. The
last-interval and worst unseen points follow from the sigma grid and the gate.
``grid.json`` and ``check.json`` list every tested point of every simulated arc.

.. list-table::
   :header-rows: 1

   * - cell
     - inside
     - fastest
     - slowest
   * - sg13g2_inv_8
     - 0.4112 ns, 0.6146 pF
     - 0.0186 ns, 0.001 pF
     - 2.5074 ns, 0.001 pF
   * - the other five cells
     - 0.4112 ns, 0.07683 pF
     - 0.0186 ns, 0.001 pF
     - 2.5074 ns, 0.001 pF


Global sensitivities
--------------------

Every entry of every nominal delay and transition table has three global
sensitivities beside its local sigma. Each is a one-sided difference of a nominal run
at the table step with one condition stepped, against the entry's own nominal run.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - sensitivity
     - step
     - unit
     - column of ``CELL.sens.csv``
   * - supply
     - vdd + 2%, rounded to the nanovolt (1.224 V at 1.2 V)
     - ps per 10 mV
     - ``supply_ps_per_10mv``
   * - temperature
     - + 5 K
     - ps per K
     - ``temperature_ps_per_k``
   * - corner
     - c + 0.1
     - ps per unit c
     - ``corner_ps_per_c``

The corner variable c moves every ``.param`` of the state's corner section along the
line from mos_tt (c = 0) to mos_ss (c = 1). Before the first pass the bench reads the
``.param`` lines of cornerMOSlv.lib in the state's kit tree and writes
``corner_step.lib`` into the run folder. Its one section, ``corner_step``, sets each
parameter of the state's section to its own value plus 0.1 times its mos_ss value
minus its mos_tt value, and then includes the same model files as the state's
section. A state at mos_ff is therefore stepped by exactly the step of a state at
mos_tt. Every section of the file is read strictly, the mismatch and statistical
sections too. A parameter that the state's section sets and mos_tt or mos_ss lacks,
or one that mos_tt or mos_ss sets and the state's section lacks, a value that is not
a number, or any line of a section that is not a ``.param``, ``.include``, ``.lib``
or comment line stops the run. A run of the corner step is a deck of its own, which
loads the file from its worker's folder with ``.lib corner_step.lib corner_step``
and names the file's SHA-256 in a comment, so a changed step is a new cache key.

A deck sets one supply, temperature and corner for all of its runs, so the runs of
each step go into jobs of their own. They use the probe, the table step and stop
time, the settle check and the strict parsing of the entry's nominal run. The
supply step moves the supply source, the input levels and the measurement
thresholds together, and the temperature step is checked against the temperature
that ngspice reports. A missing or garbled stepped run fails the characterisation.
A default arc's sensitivity is the change of its own table: entry by entry and kind
by kind, the largest stepped value of its side states less the largest nominal
value, over the step. Away from a crossing of two side states this is the
sensitivity of the side state that the nominal table takes. Near one the stepped
table may take the other state, and the sensitivity follows the table.

The test ``global_sensitivities_of_nor2_2_against_full_runs`` holds each sensitivity
of sg13g2_nor2_2 A->Y (B=0) at 0.4112 ns and 0.076829 pF against a full nominal run
at vdd + 0.1 V, at 75 C and at mos_ss. Those runs write no Liberty, because the kit
ships no header at 1.3 V or 75 C and a state must match its header. The prediction
is the sensitivity times the move (10 steps of 10 mV, 50 K and c = 1), and it must
lie within a third of the full run's change. A sensitivity twice too large, half too
small or of the wrong sign misses that bound. Its run of 2026-12-21 gave the
following changes in ps, full run first and prediction second.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - move
     - ``cell_rise``
     - ``cell_fall``
     - ``rise_transition``
     - ``fall_transition``
   * - 1.2 V to 1.3 V
     - -44.94, -49.77 (+10.8%)
     - -29.61, -31.56 (+6.6%)
     - -33.48, -38.33 (+14.5%)
     - -5.38, -5.63 (+4.7%)
   * - 25 C to 75 C
     - -6.17, -4.14 (-33.0%)
     - -4.30, -5.29 (+22.9%)
     - +9.60, +11.19 (+16.6%)
     - +9.18, +8.55 (-6.8%)
   * - mos_tt to mos_ss
     - +82.06, +74.76 (-8.9%)
     - +39.84, +39.27 (-1.4%)
     - +65.78, +56.33 (-14.4%)
     - +10.29, +7.24 (-29.7%)

The error is the prediction's miss as a share of the full run's change. Every item
lies within its bound, the temperature step of ``cell_rise`` with the least margin
(33.0% against 33.3%), because the delay bends over 50 K. Note that both delays of
this entry fall as the temperature rises while both transitions grow.

The test ``stepped_runs_match_full_runs_at_the_stepped_conditions`` runs states at
the stepped conditions themselves, 1.224 V and 30 C, at the same entry. The nominal
value plus the sensitivity times its step must give the full run's value within 0.01
ps. In its run of 2026-12-21 the delays and rise transitions agreed within 0.0002
ps, and the fall transitions within 0.0049 ps (supply) and 0.0025 ps
(temperature), where the full run's own probe gives it another step and stop time.


Liberty output
--------------

Each cell is written as a whole library, ``lib/CORNER/CELL.lib`` named
``CELL_CORNER``, so that OpenSTA and signoff can read it alone. The merged library
``lib/CORNER.lib``, named ``lavfwatch_STATE_CORNER``, holds every cell that passed
its checks.

The header is taken from the state's kit Liberty. It holds ``delay_model``, the
units, the delay and slew thresholds, ``slew_derate_from_library`` and the nominal
process, temperature and voltage in the kit's order. After these come
``voltage_map`` lines for VDD and VSS, the default ``operating_conditions`` group,
and every ``lu_table_template`` of the kit. A template is added for each table size
that the kit lacks, named after the kit's delay template with the size replaced
(``TIMING_DELAY_7x8ds1`` for a grid of 7 slews by 8 loads), because ABC stops on
an assertion when a table's index length differs from that of its template.

Each cell contains the following:

* ``area``, and ``pg_pin`` groups for VDD (``primary_power``) and VSS
  (``primary_ground``)
* each input pin with ``related_power_pin``, ``related_ground_pin``,
  ``max_transition`` at the largest slew, ``capacitance``, ``rise_capacitance``
  and ``fall_capacitance``
* each output pin with ``related_power_pin``, ``related_ground_pin``,
  ``max_capacitance`` at the largest load and ``function``
* one ``timing`` group for each written arc, default or conditional, with
  ``related_pin``, then ``when`` and ``sdf_cond`` on a conditional arc, then
  ``timing_sense`` and ``timing_type : combinational``. The conditional arcs of an
  input come before its default arc.

A timing group holds ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition``, and ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``,
``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` with
``sigma_type : early_and_late``. All eight tables are written on the sigma grid of
the arc's input, because some consumers pair each nominal table with its sigma
table. Every table carries its own ``index_1`` and ``index_2``, and the writer
refuses an arc whose eight tables do not share one index that holds the nominal
grid. Values are in the header's units, sigma too, with six significant digits. No
power or leakage is written.

The characterisation reads each cell's library back and finds the timing group of
every written arc by its pin, related pin and ``when``. A library with a group
missing or given twice, or with a group of no written arc, is refused.


Checks
------

Sigma checks
~~~~~~~~~~~~

Three checks judge the sigma. Each compares a sigma with a reference sigma, and the
sigma bound is taken from the reference::

   |sigma - sigma_ref| <= max(0.15 * sigma_ref, 0.3 ps)

.. list-table::
   :header-rows: 1
   :widths: 14 28 30 28

   * - check
     - judged
     - reference
     - where
   * - ``monte_carlo``
     - every sigma table of every written arc
     - the Monte Carlo sigma of the arc's side states simulated at the point
     - every tested point of the arc's side states
   * - ``unseen``
     - the two sigma tables of each output edge of every written arc
     - the direct sigma of that edge of the arc's side states at the point, by
       the estimator
     - the unseen point of every piece of that edge of the input's sigma grid
   * - ``half_step``
     - the estimator's sigma at the table runs' step
     - the estimator's sigma at half that step, within a quarter of the bound
     - every tested point of every side state

A conditional arc is judged against the reference of its own side state. A default
arc is judged against the largest reference, kind by kind, among its side states
simulated at the point. The written tables are read back from the cell's Liberty
file and interpolated bilinearly at the point, as OpenSTA reads them. The Monte
Carlo and half-step checks cover the four kinds ``cell_rise``, ``cell_fall``,
``rise_transition`` and ``fall_transition`` at every point, and the unseen-point
gate covers the two kinds of the edge whose piece holds the point. An item with a
sigma of exactly zero on either side fails, because it means that no shift source
acted. A point without a reference fails the characterisation.

The Monte Carlo check measures the error of the estimator and of the interpolation
at the tested points. The unseen-point gate holds the tables against a direct
simulation between their entries, where the transition valleys lie, and it
reaches every piece that Monte Carlo does not. A written entry is either simulated
or filled; a filled entry inside a piece lies on the surface that the unseen point
judges, and a filled entry at a piece's corner has been checked against a direct run
by the refinement and kept only within half the bound (see Index grids). A grid taken
with ``--sigma-grid`` is not checked again; its corners were checked by the run that
decided it, in that run's state. The half-step check measures the
error that the step leaves in the estimate.

``check.json`` holds one list of items for each cell. Each item holds the check,
the arc, the side state that gave the reference, the kind, the point, both sigmas
in ps, the limit, the error and the verdict. A Monte Carlo or unseen-point item
names the written arc it judges, ``B1->Y when A1&!A2`` for a conditional arc and
``B1->Y`` for a default arc. A half-step item names the default arc of its side
state.

A cell with a failed item of any check is left out. Its ``CELL.lib`` and
``CELL.sens.csv`` are removed, it is missing from the merged library, and
``check.json`` lists it under ``left_out``. The characterisation then fails unless
``signoff/pending`` holds a row ``NAME:liberty:CELL/CORNER/present`` for the cell.

Cluster additivity
~~~~~~~~~~~~~~~~~~

A cluster run must move every device of its cluster. The additivity check holds the
sensitivity of a cluster against the sum of the sensitivities of its members, each
stepped alone by the cluster's sigma, both per volt of gate shift. For cluster c of
one output edge and its member i, with G_c the change of D in the cluster run and
h_i the change of D when device i alone is shifted by sigma_c, both at the table
step and in the transient of that edge::

   |G_c / sigma_c - S_c| <= max(0.05 |S_c|, 5 ps/V),   S_c = sum over i in c of h_i / sigma_c

Both sides take the same step on every device. They differ only by the interaction
of the members, and not by the bend of each device's response with its step. The
floor of 5 ps/V is 0.05 ps for a step of 10 mV. The check covers the nmos and the
pmos cluster for every kind at every tested point of every simulated arc. The study
judges the traced and the literal clusters, 16 items a point, and a
characterisation the clusters of its estimator, 8 items a point. A value that is
not a number fails (``judge_additivity`` and ``additivity_items`` in
``src/estimate/study.rs``).

The check runs in a characterisation with the cluster estimator (see Liberty
estimator), in the study (see Estimator study) and in the test
``sigma_checks::nor2_2_cluster_additivity`` of the planted cluster fault (see
Sign-off). No miss leaves a cell out. A miss stops the characterisation, and the
study writes its report first and then fails, with every item that missed.

Conditional arcs
~~~~~~~~~~~~~~~~

The test ``o21ai_1_b1_arc_when_a1_and_not_a2_matches_that_side_state_alone`` in
``tests/second_simulation.rs`` checks that a conditional arc holds its own side
state. It builds sg13g2_o21ai_1 and has the bench simulate the B1 arc whose ``when``
is ``A1&!A2`` at 0.0966 ns and 0.0234 pF. It then runs the hand deck
``tests/cases/second_simulation/o21ai_1_b1.sp``, one B1 edge of the kit netlist from
its operating point with the bench's step and stop time, once for each of the three
side states of B1. The hand deck writes its output waveform, and its delays are
taken from it with the bench's cubic crossing. The bench's delays must lie within
0.02 ps of the hand deck of their own side state and further than that from both
others, so a swapped condition fails the test. When the test was added (commit c10c864) it printed the following
delays in ps.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - delay
     - bench, ``A1&!A2``
     - hand deck, A1=1, A2=0
     - hand deck, A1=0, A2=1
     - hand deck, A1=1, A2=1
   * - ``cell_fall``
     - 162.736
     - 162.736
     - 151.945
     - 126.925
   * - ``cell_rise``
     - 136.399
     - 136.399
     - 135.637
     - 135.258

Timed paths
~~~~~~~~~~~

A timed path is a chain of sample cells from ``in`` to ``out``. The four chains
are defined in ``src/paths/chain.rs``, and the side inputs of every stage are tied
so that the stage switches.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - chain
     - stages, from ``in`` to ``out``
   * - ``inv_nor``
     - sg13g2_inv_8 A, sg13g2_nor2_2 A with B=0, sg13g2_inv_8 A, sg13g2_nor2_2 B
       with A=0
   * - ``o21ai``
     - sg13g2_inv_8 A, sg13g2_o21ai_1 B1 with A1=1 and A2=0, sg13g2_nor2_2 A with
       B=0, sg13g2_o21ai_1 A1 with A2=0 and B1=1
   * - ``complex``
     - sg13g2_a22oi_1 A1 with A2=1, B1=0 and B2=0, sg13g2_mux2_1 A0 with A1=0 and
       S=0, sg13g2_xor2_1 A with B=0, sg13g2_mux2_1 S with A0=0 and A1=1,
       sg13g2_xor2_1 B with A=1
   * - ``a22oi_xor2``
     - sg13g2_a22oi_1 B1 with A1=0, A2=1 and B2=1, sg13g2_xor2_1 A with B=1,
       sg13g2_a22oi_1 A2 with A1=1, B1=1 and B2=0, sg13g2_xor2_1 B with A=0

The fourth chain times sg13g2_a22oi_1 and sg13g2_xor2_1 without sg13g2_mux2_1, so
that a run that leaves sg13g2_mux2_1 out still times them. It enters both cells in
side states that ``complex`` does not use, and it inverts, so its output falls on the
rising input. The test ``side_inputs_of_the_a22oi_xor2_chain_by_hand`` holds its
levels against those worked out from Y = !(A1&A2 | B1&B2) and X = A^B.

Each chain is driven by a 0.1 ns input transition and loaded with 0.05 pF. The
bench writes its Verilog netlist from the stages, and a unit test compares it with
``tests/cases/chain/CHAIN.v``. OpenSTA times the chain from the merged library with
``tcl/timed_path.tcl``, once for each input edge. One ngspice run of the same chain
of kit netlists, rendered from ``templates/chain.sp``, gives both edges from a
straight ramp up and down with 5 ns rests. Its largest step is a tenth of the
shorter full input ramp, between 3 ps and 10 ps, and its output must lie within 2%
of vdd of its rail before the falling ramp and at the stop time. The chain passes
when each OpenSTA delay lies within 10% of the ngspice delay.

A characterisation plans its chains and the mapping route once its cells are read
and their truth tables simulated, before the first transient. It plans every chain
whose cells are all among the cells it characterises. When no chain can be built
from its cells, when one of its cells lies on no chain of the run, or when Yosys
has no route onto its cells, it stops at once with a message that names each chain
and its cells. Such cells can be characterised with ``--no-paths``. Each stage is
held against the simulated truth table of its cell, so a side input that does not
sensitise its stage, or a sense that the table contradicts, also stops the run. A
chain is timed after the checks when every one of its cells was written, and a
chain with a cell left out is reported as not timed. The run fails when a written
cell lies on no timed chain, and when no cell was written or the mapping did not
run, because then no path was judged.

The ignored test ``timed_path_on_kit_liberty`` in ``src/paths/chain.rs`` times the
chains on the kit's own Liberty, as a probe of OpenSTA's handling of
conditional arcs. It is not run by ``cargo test``. Its runs of 2026-12-20 and, for
``a22oi_xor2``, 2026-12-21 gave the following errors of OpenSTA against ngspice, as
a share of the ngspice delay.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - chain
     - rising input
     - falling input
   * - ``inv_nor``
     - +8.84%
     - +10.45%
   * - ``o21ai``
     - -1.06%
     - +0.67%
   * - ``complex``
     - +1.47%
     - +4.15%
   * - ``a22oi_xor2``
     - +4.41%
     - +3.48%

The kit's own tables miss the 10% bound on the falling edge of ``inv_nor``.

Mapping
~~~~~~~

Yosys maps ``tests/cases/map/cmp4.v`` onto the cells of the merged library alone
with ``tests/cases/map/map.tcl``. ABC refuses a Liberty library with fewer than
three cell functions. A library of three or more functions, such as that of the
release run, is mapped by ``abc -liberty``. A smaller one, such as the two-cell
library of the CI sample, is mapped by ABC onto NOR and NOT gates, and a techmap
then puts the library's least-area two-input nor and inverter in their place. No
internal cell may remain, and Yosys runs quiet, so any message fails the step.
OpenSTA then times the mapped design with ``tcl/mapped.tcl``. Any line beside its
result line, such as a warning, a setup problem or a limit violation, fails the
step. The mapping passes when every mapped cell is a cell of the library and the
worst path is positive.

Common random numbers
~~~~~~~~~~~~~~~~~~~~~

A before and an after state are compared with common random numbers: each cell's
Monte Carlo population depends only on the fixed seed, the cell name, its device
names and the sample count, and a transient's values depend only on its own deck.
Three checks hold this.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - check
     - where
   * - the population hash of each cell is the same in both states
     - the diff refuses two folders whose hashes differ (see Diff report)
   * - a run gives the same values in any job split
     - ``tests/cache.rs`` runs three points of sg13g2_inv_8 on two workers with
       400-run jobs and again on one worker with 3-run jobs, and compares every
       value bit for bit. ``.ci/run`` characterises sg13g2_inv_8 once more from the
       nominal grid with ``--no-cache --jobs 1 --job-size 97`` and compares its
       library and sensitivity table byte for byte with those of the baseline run
       (2 workers, 400-run jobs).
   * - a state compared with itself flags nothing
     - the diff's own test. In CI, the before state of the watch, answered from
       the cache, must write the same inv_8 library and sensitivity table, byte for
       byte, as the baseline run of both cells, and so must a characterisation of
       sg13g2_inv_8 given the baseline run's grid and tested points, whose every
       transient the cache answers because a centre's runs have the key of the same
       point as an entry

Sign-off
~~~~~~~~

signoff judges the written libraries against its own ngspice runs, OpenSTA and
Yosys, and the project writes no check of its own for what signoff judges. The
configuration ``signoff/sg13g2.toml`` has kind ``models`` and kit ``ihp-sg13g2``,
includes the locked ``signoff/sg13g2.limits.toml``, names the per-cell libraries of
the CI sample (sg13g2_inv_8 and sg13g2_nor2_2) at corner tt, and holds the planted
faults. ``signoff/sg13g2-release.toml`` includes the same limits and names the six
per-cell libraries of the release run (see Release run). It plants no fault.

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
is a deliberate test bug. signoff applies it to a copy of the project and its
build, runs the entry's command and expects the named failure.

The estimator and writer faults do not run a whole characterisation. They run
``cargo test --release --quiet --test sigma_checks TEST -- --ignored`` with one of
the four tests of ``tests/sigma_checks.rs`` that are marked ignored, which a plain
``cargo test`` leaves out, so that CI runs each under signoff alone, once as it is
and once with each fault. Each sigma check test simulates a 4 by 3 grid made of the
kit values around the inside point, with the point added on both axes, writes the
tables and reads them back. The additivity test simulates the inside point alone.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - test
     - judges
   * - ``inv_8_sigma_against_monte_carlo``, ``nor2_2_sigma_against_monte_carlo``
     - every written arc against Monte Carlo at the inside point
   * - ``o21ai_1_b1_conditional_arcs_at_unseen_points``
     - the three conditional arcs and the default arc of sg13g2_o21ai_1 B1
       against direct sensitivity runs of each side state at the six unseen
       points of the grid, as the unseen-point gate does
   * - ``o21ai_1_b1_conditional_arcs_against_monte_carlo``
     - the same arcs against Monte Carlo at the inside point; run by a plain
       ``cargo test`` and by no fault
   * - ``nor2_2_cluster_additivity``
     - the additivity of both clusters, traced and literal, of both arcs of
       sg13g2_nor2_2 at the inside point, 32 items (see Cluster additivity)

sg13g2_o21ai_1 is not in the CI sample, so these tests are how CI judges conditional
arcs. The unseen-point test needs no Monte Carlo and took about 2 minutes on 2 cores
under signoff on 2026-12-20, against about 4 for the Monte Carlo test. A miss fails
a test with "sigma check failed on CELL", and a miss of the additivity test with
"cluster additivity failed on CELL". The study of the CI sample judged the same 32
items at the inside point of sg13g2_nor2_2, and every one passed (see Estimator
study). For A->Y (B=0) ``cell_rise`` the pmos cluster (XP0 XP1) gave 868.02 ps/V
against 867.54 ps/V summed over its devices stepped alone, with a limit of 43.38
ps/V.

The verdict fault runs the unit test
``a_miss_fails_the_run_unless_its_cell_and_corner_are_listed`` of
``src/characterize.rs``, which must fail with "verdict passed a cell with a missed
item".

The length fault characterises sg13g2_inv_8 with ``--no-paths`` on the sigma grids
and tested points of the baseline run, given as ``--sigma-grid
build/runs/baseline/grid.json``, into a build folder of its own, because a
characterisation clears its run folder first, and copies the inv_8 library into
the baseline's folder beside the nor2_2 library.
signoff's arcs check must fail on it.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - fault
     - change
     - must fail
   * - sensitivity_half_step
     - the first device of each cell has its sensitivity divided by twice its step
     - the sigma check test of sg13g2_inv_8
   * - rise_fall_sigma_swapped
     - the writer swaps the rise and fall sigma tables
     - the sigma check test of sg13g2_nor2_2
   * - sigma_in_picoseconds
     - every sigma is written 1000 times too large
     - the sigma check test of sg13g2_inv_8
   * - inv_8_length_doubled
     - the bench copy of sg13g2_inv_8 doubles the length of its nmos XN0
     - signoff's arcs check
   * - conditional_tables_swapped
     - the writer puts the tables of an input's last side state under the
       ``when`` of its first, and the other way round
     - the unseen-point test of sg13g2_o21ai_1 B1
   * - default_takes_the_smallest_state
     - a default arc takes the smallest of its side states' tables
     - the unseen-point test of sg13g2_o21ai_1 B1
   * - verdict_lets_misses_pass
     - the verdict lets a sigma miss pass unless the pending list names its
       cell, the reverse of the rule
     - the verdict unit test
   * - cluster_one_device
     - a cluster run shifts only the first device of its cluster
     - the additivity test of sg13g2_nor2_2, whose pmos clusters hold two
       devices


Diff report
-----------

``lavfwatch diff BEFORE AFTER`` compares two run folders, and ``lavfwatch watch
BEFORE AFTER`` characterises two states and then compares them. The before value
is the reference of every change.

Two folders are compared only when each cell both hold has the same nominal grid
(``slews`` and ``loads`` in ``cells.json``) and the same population hash, and when
both libraries took their sigma from the same estimator (``estimator`` in
``check.json``). Otherwise the diff stops and names every difference, because a
change of grid, of Monte Carlo samples or of estimator would be reported as a change
of the kit. The sigma grids may differ. The diff reads ``grid.json`` of both folders
to learn which sigma entries each simulated.

Every table of every written arc that both folders hold is compared entry by entry,
conditional arcs by their ``when``, and so are the rise, fall and mean capacitance
of every input pin. A capacitance change slows real paths while a bench driven by an
ideal ramp shows no delay moving, so a pin is judged on its own. Nominal delay and
transition entries are compared at every entry whose index values both folders
hold. A sigma entry is compared only where both folders simulated it for the output
edge of its table. A sigma entry that either folder filled is listed as filled and
not compared, because a filled value is an interpolation: at a piece's corner it may
differ from a direct run by half the sigma bound, and inside a piece it lies on a
surface that the unseen-point gate judges at one point only, while the diff's sigma
limit is far below the sigma bound. An entry moved when its change
exceeds the limit of its kind. A table is flagged when one of its entries moved, and
an arc when one of its tables did. A cell, arc, pin or entry held by one folder only
is listed as such, with whether the other run left the cell out or never
characterised it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - kind
     - moved when
   * - delay, transition
     - \|after - before\| > max(1% of before, 0.5 ps)
   * - sigma
     - \|after - before\| > max(5% of before, 0.1 ps)
   * - pin capacitance
     - \|after - before\| > 1% of before
   * - supply sensitivity
     - \|after - before\| > max(1% of before, 0.5 ps / supply step), where the
       step is 2% of vdd in 10 mV (0.2083 ps/10mV at 1.2 V)
   * - temperature sensitivity
     - \|after - before\| > max(1% of before, 0.1 ps/K), 0.5 ps over the 5 K step
   * - corner sensitivity
     - \|after - before\| > max(1% of before, 5 ps/c), 0.5 ps over the step of 0.1

The diff reads the global sensitivities (see Global sensitivities) from the last
three columns of ``lib/CORNER/CELL.sens.csv`` and compares them as three more kinds
at every entry that both folders hold. Their
limit is the delay limit over the step, so that the floor is a change of 0.5 ps in
the difference of the two runs. The supply step is taken from the before state, as
every limit takes the before value. An entry whose sensitivity is positive in one
state and negative in the other is marked ``sign_changed`` and listed in
``report.md`` whether it moved or not.

The file is read strictly. It must have the header with all eleven columns, eleven
fields in every row, finite numbers, and exactly one row for each entry of each
written table. A missing file, another header, a short row, a garbled number or a
row that matches no entry stops the diff with the file and the line. A folder
written before the three columns existed stops it with the message that the folder
has no global sensitivities, and must be characterised again.

The states' differences come from the two ``state.json`` files: corner, supply,
temperature, options, header, the mismatch lines and values, the ngspice version,
every fingerprint file that changed with whether the corner loads it, and every
reference figure with both values. A reference figure or mismatch coefficient counts
as moved on any difference, because ngspice prints the same figure for the same
models.

When a loaded file changed and no entry, pin capacitance, reference figure or
mismatch coefficient moved, the diff asks whether the change reached ngspice, by the
probe described under Fingerprint, run on the after state's kit tree in
``OUT/probe``. It stops with "edit did not reach the simulator" only when the probe
says it did not. A change such as a comment then gives a normal report in which
nothing moved. A changed file that the corner does not load is listed as not loaded
and never stops the diff.

The report folder, by default ``build/diffs/BEFORE-AFTER``, holds:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - file
     - contents
   * - ``report.md``
     - arcs moved per cell and table kind, for each kind the entries compared and
       moved and the largest change, the number of sigma entries not compared
       because they were filled and of entries held by one folder alone, the
       states' differences, the moved entries with both values and the change, the
       global sensitivities that changed sign, and the Monte Carlo sigma at each
       tested point before and after
   * - ``report.json``
     - every compared entry and pin with both values, the change, the relative
       change and the verdict, for each table the entries held by one folder alone
       (``only_before``, ``only_after``) and the sigma entries filled in either
       folder (``filled``), in the summary their counts (``entries_only_before``,
       ``entries_only_after``, ``entries_filled``), the largest change of each kind
       (``largest``) and the sign changes of each sensitivity (``sign_changes``),
       and all of the above
   * - ``histogram_delay.png``, ``histogram_transition.png``,
       ``histogram_sigma.png``, ``histogram_capacitance.png``,
       ``histogram_supply.png``, ``histogram_temperature.png``,
       ``histogram_corner.png``
     - the relative change of every compared entry of the kind, drawn with
       plotters. The text uses DejaVu Sans from the system (Debian package
       fonts-dejavu-core), and the diff fails when the font is missing.

Both states of a watch take ``--cells`` or else the before state's sample.
``watch`` characterises the before state and checks it as ``characterize`` does.
It then characterises the after state from the before state's ``grid.json``, whose
grids the after state refines further and whose tested points it takes as they are
(see Index grids), and checks it. ``--sigma-grid`` cannot be given to a watch. The
after state runs its own unseen-point gate, at the unseen points of its own pieces.
The watch then checks that the after state kept every entry of the before state's
grids with the same source, or simulated where the before state filled it, and the
before state's tested points. It writes the diff to ``BUILD/diffs/BEFORE-AFTER``.
Every nominal entry of the before state is therefore compared, and so is every
sigma entry that both states simulated. CI watches sg13g2_inv_8 from the baseline
to ``states/mos_ss.toml``, which takes the mos_ss models at the typical header's
1.2 V and 25 C and writes Liberty corner tt.


Estimator study
---------------

``lavfwatch study STATE`` compares every estimator with Monte Carlo on a state that
has been characterised. It reads ``grid.json`` of the run folder
``build/runs/STATE/``, and of its ``cells.json`` only the devices and arcs, and it
takes the folder's lock, so it cannot run beside a characterisation of the same
state. It builds each cell again, with truth-table sessions of its own, and fails
when the devices, their sigma or the arcs differ from those of ``cells.json``. It
studies every cell of ``grid.json``, or those given with ``--cells``.

At every tested point of every simulated arc the study runs all four estimators
(sensitivity, cluster, cluster_literal and doe) at the table step, the sensitivity
and design runs at half the step, each member of the traced and the literal clusters
stepped alone by its cluster's sigma, and the 200 Monte Carlo samples. The
characterisation has simulated most of these runs, so the cache answers them, and
the study simulates mainly the cluster, member and design runs. It removes an
earlier ``study/`` folder first, writes ``study/study.json`` with every item and
``study/study.md`` with the tables below, and prints one line for each cell and
estimator.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - figure
     - meaning
   * - sigma error
     - \|estimate - Monte Carlo sigma\| at one tested point and kind, in ps
   * - relative error
     - the sigma error over the Monte Carlo sigma
   * - within the sigma bound
     - a sigma error within max(15%, 0.3 ps) of the Monte Carlo sigma, the bound
       of the sigma checks
   * - tail error
     - the largest \|(predicted - its nominal) - (simulated - nominal at half
       step)\| over the samples that lie beyond two Monte Carlo sigma of the Monte
       Carlo mean. The prediction is the estimator's (see Estimators) from its runs
       at the table step, and each value is taken from its own nominal run.
   * - tail floor
     - for the sensitivity and design items, the change of the tail error when
       the estimator's runs are repeated at half the step (``tail_floor_ps``)
   * - mean shift, skewness
     - of the Monte Carlo samples against the nominal run at half the step, and of
       the design's surface over the same samples against its nominal run
   * - runs a point, runs
     - the estimator's runs at one point, and those times the tested points of
       every simulated arc

For each cell and estimator the study gives the items within the sigma bound, the
median and the largest sigma error, the largest relative error and the largest tail
error. A point at which no Monte Carlo sample lies beyond two sigma fails the study.
The study also judges the additivity of every cluster at every tested point (see
Cluster additivity). It writes its report before it fails on a miss.

Tail point
~~~~~~~~~~

Two hundred samples cannot resolve the survey's tail claim (Design review, R11), so
the study adds one point with 4000 samples: sg13g2_nor2_2 A->Y (B=0) at its inside
point, 0.4112 ns and 0.076829 pF. The samples come from a population of their own,
drawn and whitened as the cell's population of 200 is (see Monte Carlo), and are
simulated at half the table step and again at a quarter of it, each time with a
nominal run at the same step. Every estimator, at the table step and at half of it,
predicts the same 4000 samples from its runs at the point.

The study takes the 0.135% and 99.865% quantiles, three sigma either side of a
normal distribution, of Monte Carlo and of each estimator's predictions. Each
quantile is a deviation from its own nominal run and is interpolated linearly
between the order statistics at (N - 1) p. The error of an estimator is its distance
from Monte Carlo at the coarser step. The numerical floor of a kind and quantile is
the largest change of the Monte Carlo, sensitivity or design value when the step is
halved, which are the values that the tail claim compares. The cluster values are
reported beside them and take no part in the floor. Each quantile gets a verdict of
the tail claim by the rule below, with this floor.

``--no-tail-point`` leaves the tail point out. Without it the study fails on a run
folder that does not hold sg13g2_nor2_2. CI leaves the tail point out.

The survey's claims
~~~~~~~~~~~~~~~~~~~

The study sets its figures beside four claims of the survey. Three are judged by the
rules below, and the run overhead is reported as a figure.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - claim
     - rule
   * - the cluster method within 12% of Monte Carlo (Section V)
     - held when the largest relative error of the cluster estimator, and
       separately of the literal variant, over every tested point and kind is at
       most 12%
   * - the statistical DoE about two orders of magnitude better than sensitivity
       analysis in the tail response (Section VI)
     - held only when the largest tail error of the sensitivity estimator is at
       least 10^1.5 (31.6) times the larger of the design's tail error and the
       floor, the ratio nearer 100 than 10 on a log scale. It does not hold when the
       design's error lies above the floor and the ratio is not reached, and is
       otherwise not resolved. The floor of a cell is the largest tail floor of its
       sensitivity and design items. At the tail point the same rule is applied to
       the quantile errors, kind by kind and quantile by quantile, with the floor of
       the kind and quantile.
   * - the statistical DoE twice the overhead of sensitivity analysis (Section VI)
     - a figure, not judged: the design's runs a point over those of the
       sensitivity estimator. Both counts include the nominal run, and (2n + 1) /
       (n + 1) lies below two for every n, so a verdict would be fixed by
       construction.
   * - the statistical DoE 10 times fewer runs than Monte Carlo for a complex cell
       and 100 times fewer for a simple one (Section VI)
     - held when 4000 over the design's runs a point reaches 10, or 100 for a
       simple cell. 4000 samples is the Monte Carlo of the survey's Figure 1, and
       the ratio to this study's 200 samples is given beside it. A simple cell has
       at most four devices, as the four-transistor gates of Section IV (Monte
       Carlo Simulation).

Results
~~~~~~~

The figures below are those of the study of the release run (see Release run),
``study states/baseline.toml`` with commit 3984473 on its run folder, with the tail
point, on 2026-12-21 on the 8-core machine of the Budget section. It simulated
7,110 transients, all of sg13g2_xor2_1 and sg13g2_a22oi_1, and took the other 59,930
and the 16,012 of the tail point from the cache, where the three studies of the
table below had filed them. Those studies ran with builds of commit bda0a4c or later
on the four other cells, and their figures for those cells are the figures below.
Each took every run of its characterisation from the cache. The commits 3933354 and
ccc38de change none of the figures.

.. list-table:: Earlier studies of 2026-12-21
   :header-rows: 1
   :widths: 22 50 28

   * - run folder
     - characterisation, then study
     - transients the study simulated
   * - the CI sample
     - ``characterize states/baseline.toml --cells sg13g2_inv_8 sg13g2_nor2_2``
       with commit 5b14258, every transient from the cache of the CI run of
       commit b631002, then ``study states/baseline.toml``
     - 40 of sg13g2_inv_8 and 264 of sg13g2_nor2_2, with the 16,012 of the tail
       point and every other transient from the cache
   * - sg13g2_o21ai_1
     - its run of commit b631002 (see Release run), then ``study --no-tail-point``
     - 806, with 9,048 from the cache
   * - sg13g2_mux2_1
     - its run of commit b631002 (see Release run), then ``study --no-tail-point``
     - 2,380, with 15,652 from the cache

.. list-table:: Estimators against Monte Carlo at every tested point, errors in ps
   :header-rows: 1
   :widths: 15 15 8 7 10 9 10 12 14

   * - cell
     - estimator
     - runs a point
     - runs
     - within the sigma bound
     - median error
     - largest error
     - largest relative error
     - largest tail error
   * - sg13g2_inv_8
     - sensitivity
     - 3
     - 15
     - 20 of 20
     - 0.003
     - 0.066
     - 8.6%
     - 0.632
   * - sg13g2_inv_8
     - cluster
     - 3
     - 15
     - 20 of 20
     - 0.003
     - 0.066
     - 8.6%
     - 0.632
   * - sg13g2_inv_8
     - cluster_literal
     - 3
     - 15
     - 20 of 20
     - 0.003
     - 0.066
     - 8.6%
     - 0.632
   * - sg13g2_inv_8
     - doe
     - 5
     - 25
     - 20 of 20
     - 0.000
     - 0.002
     - 3.1%
     - 0.065
   * - sg13g2_nor2_2
     - sensitivity
     - 5
     - 50
     - 40 of 40
     - 0.020
     - 0.065
     - 13.5%
     - 0.987
   * - sg13g2_nor2_2
     - cluster
     - 3
     - 30
     - 37 of 40
     - 0.028
     - 2.347
     - 19.3%
     - 20.585
   * - sg13g2_nor2_2
     - cluster_literal
     - 3
     - 30
     - 22 of 40
     - 0.316
     - 7.827
     - 42.2%
     - 63.260
   * - sg13g2_nor2_2
     - doe
     - 9
     - 90
     - 40 of 40
     - 0.001
     - 0.038
     - 7.4%
     - 0.316
   * - sg13g2_o21ai_1
     - sensitivity
     - 7
     - 133
     - 76 of 76
     - 0.059
     - 0.551
     - 11.1%
     - 5.191
   * - sg13g2_o21ai_1
     - cluster
     - 3
     - 57
     - 52 of 76
     - 0.308
     - 13.153
     - 95.1%
     - 71.205
   * - sg13g2_o21ai_1
     - cluster_literal
     - 3
     - 57
     - 13 of 76
     - 1.752
     - 13.159
     - 96.3%
     - 86.097
   * - sg13g2_o21ai_1
     - doe
     - 13
     - 247
     - 76 of 76
     - 0.002
     - 0.180
     - 4.0%
     - 0.544
   * - sg13g2_mux2_1
     - sensitivity
     - 13
     - 390
     - 120 of 120
     - 0.040
     - 0.358
     - 22.3%
     - 5.565
   * - sg13g2_mux2_1
     - cluster
     - 3
     - 90
     - 62 of 120
     - 0.368
     - 13.371
     - 80.6%
     - 82.271
   * - sg13g2_mux2_1
     - cluster_literal
     - 3
     - 90
     - 21 of 120
     - 3.640
     - 22.378
     - 79.4%
     - 110.104
   * - sg13g2_mux2_1
     - doe
     - 25
     - 750
     - 120 of 120
     - 0.009
     - 0.104
     - 5.6%
     - 1.610
   * - sg13g2_xor2_1
     - sensitivity
     - 11
     - 220
     - 80 of 80
     - 0.085
     - 0.606
     - 7.8%
     - 6.900
   * - sg13g2_xor2_1
     - cluster
     - 3
     - 60
     - 59 of 80
     - 0.399
     - 14.154
     - 78.9%
     - 65.269
   * - sg13g2_xor2_1
     - cluster_literal
     - 3
     - 60
     - 11 of 80
     - 3.798
     - 22.320
     - 80.4%
     - 106.917
   * - sg13g2_xor2_1
     - doe
     - 21
     - 420
     - 80 of 80
     - 0.012
     - 0.273
     - 1.1%
     - 1.058
   * - sg13g2_a22oi_1
     - sensitivity
     - 9
     - 369
     - 164 of 164
     - 0.059
     - 0.770
     - 10.7%
     - 8.282
   * - sg13g2_a22oi_1
     - cluster
     - 3
     - 123
     - 101 of 164
     - 0.368
     - 8.411
     - 71.2%
     - 68.358
   * - sg13g2_a22oi_1
     - cluster_literal
     - 3
     - 123
     - 21 of 164
     - 1.769
     - 17.547
     - 80.3%
     - 106.162
   * - sg13g2_a22oi_1
     - doe
     - 17
     - 697
     - 164 of 164
     - 0.004
     - 0.126
     - 1.1%
     - 1.163

The six cells have 5, 10, 19, 30, 20 and 41 tested points, so Monte Carlo took
1,000, 2,000, 3,800, 6,000, 4,000 and 8,200 runs at 200 a point. sg13g2_inv_8 has one device of each
type, so its clusters, traced and literal, are its two devices, and its cluster
figures equal its sensitivity figures.

The design of experiments was within the sigma bound at every tested point of the
six cells, at 2n + 1 runs a point against n + 1 for the sensitivity estimator. Its
largest error was 0.273 ps (sg13g2_xor2_1 B->X (A=1) ``cell_fall`` at 1.9951 ns and
0.21341 pF). The sensitivity estimator was within the bound at every tested point as
well, but its relative errors reach 22.3%, which the 0.3 ps floor of the bound
covers. The traced clusters were outside the bound at 3, 24, 58, 21 and 63 items of
the five cells with more than two devices, in the order of the table, and the
literal clusters at 18, 63, 99, 69 and 143. The largest error of the traced
clusters, 14.154 ps, lies at sg13g2_xor2_1 B->X (A=0) ``cell_fall`` at 2.5074 ns and
0.001 pF.

At the slowest point of sg13g2_mux2_1, 2.5074 ns and 0.001 pF, the
``rise_transition`` sigma of A0->X when A1&!S came closest to its limit in the
characterisation of the cell, and so did that of the default arc A0->X, which takes
this side state there (see Release run). The samples are skewed, and the linear
estimators fall short of Monte Carlo.

.. list-table:: sg13g2_mux2_1 A0->X (A1=1 S=0) rise_transition at 2.5074 ns and 0.001 pF
   :header-rows: 1
   :widths: 28 24 24 24

   * - source
     - sigma, ps
     - mean shift, ps
     - skewness
   * - Monte Carlo
     - 1.256
     - -0.393
     - -1.18
   * - sensitivity
     - 0.976
     -
     -
   * - cluster
     - 0.509
     -
     -
   * - cluster_literal
     - 0.760
     -
     -
   * - doe
     - 1.212
     - -0.387
     - -0.56

The survey's claims came out as follows. A figure is the largest relative error for
the cluster claims, the ratio of the largest tail errors with the cell's floor for
the tail claim, the ratio of runs a point for the overhead and 4000 over the
design's runs a point for the last claim.

.. list-table:: The survey's claims, by cell
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - claim
     - sg13g2_inv_8
     - sg13g2_nor2_2
     - sg13g2_o21ai_1
     - sg13g2_mux2_1
     - sg13g2_xor2_1
     - sg13g2_a22oi_1
   * - cluster within 12%
     - 8.6%, held
     - 19.3%, did not hold
     - 95.1%, did not hold
     - 80.6%, did not hold
     - 78.9%, did not hold
     - 71.2%, did not hold
   * - literal clusters within 12%
     - 8.6%, held
     - 42.2%, did not hold
     - 96.3%, did not hold
     - 79.4%, did not hold
     - 80.4%, did not hold
     - 80.3%, did not hold
   * - DoE two orders of magnitude better in the tail
     - 9.7, floor 0.035 ps, did not hold
     - 3.1, floor 0.016 ps, did not hold
     - 9.6, floor 0.008 ps, did not hold
     - 3.5, floor 0.017 ps, did not hold
     - 6.5, floor 0.008 ps, did not hold
     - 7.1, floor 0.011 ps, did not hold
   * - DoE twice the runs of sensitivity analysis
     - 1.67, a figure, not judged
     - 1.80, a figure, not judged
     - 1.86, a figure, not judged
     - 1.92, a figure, not judged
     - 1.91, a figure, not judged
     - 1.89, a figure, not judged
   * - DoE 100 (simple) or 10 (complex) times fewer runs than a Monte Carlo of
       4000 samples
     - simple, 800, held
     - simple, 444, held
     - complex, 308, held
     - complex, 160, held
     - complex, 190, held
     - complex, 235, held
   * - the same against this study's 200 samples
     - 40
     - 22
     - 15
     - 8
     - 10
     - 12

The design's largest tail error lies above the cell's floor in every cell, so
each tail claim is resolved.

The tail point was run on the CI sample's folder, and the study of the release run
took its 16,012 transients from the cache with the same values. Its values are deviations in ps
from each one's own nominal run, Monte Carlo at half the table step and the
estimators at the table step.

.. list-table:: Tail point, sg13g2_nor2_2 A->Y (B=0) at 0.4112 ns and 0.076829 pF, 4000 samples, ps
   :header-rows: 1
   :widths: 16 10 12 11 10 12 9 9 11

   * - kind
     - quantile
     - Monte Carlo
     - sensitivity error
     - cluster error
     - cluster_literal error
     - doe error
     - floor
     - tail claim
   * - ``cell_rise``
     - 0.135%
     - -7.7376
     - 0.1414
     - 0.3192
     - 0.3135
     - 0.0088
     - 0.0011
     - did not hold
   * - ``cell_rise``
     - 99.865%
     - 7.6288
     - 0.0326
     - 0.4097
     - 0.4434
     - 0.0085
     - 0.0006
     - did not hold
   * - ``cell_fall``
     - 0.135%
     - -14.4922
     - 0.0430
     - 0.0427
     - 4.2868
     - 0.0052
     - 0.0003
     - did not hold
   * - ``cell_fall``
     - 99.865%
     - 14.9557
     - 0.0244
     - 0.0254
     - 4.3871
     - 0.0049
     - 0.0003
     - did not hold
   * - ``rise_transition``
     - 0.135%
     - -4.6705
     - 0.1742
     - 0.0047
     - 0.0034
     - 0.0047
     - 0.0011
     - held
   * - ``rise_transition``
     - 99.865%
     - 4.7052
     - 0.0726
     - 0.4850
     - 0.4803
     - 0.0136
     - 0.0013
     - did not hold
   * - ``fall_transition``
     - 0.135%
     - -0.3254
     - 0.3029
     - 0.2952
     - 0.0830
     - 0.0390
     - 0.0091
     - did not hold
   * - ``fall_transition``
     - 99.865%
     - 0.9041
     - 0.2780
     - 0.2637
     - 0.4762
     - 0.0347
     - 0.0088
     - did not hold

The design's error lies above the floor at every quantile, so every claim at the
tail point is resolved. The design of experiments came closest to Monte Carlo at
seven of the eight quantiles, and the literal clusters at the low
``rise_transition`` quantile. The errors of the design were 3.8 to 37 times smaller
than those of the sensitivity estimator, and the claim held only where the ratio was
37.

Additivity
~~~~~~~~~~

.. list-table:: Cluster additivity in the studies
   :header-rows: 1
   :widths: 16 9 9 12 54

   * - cell
     - items
     - passed
     - largest share of its limit
     - at
   * - sg13g2_inv_8
     - 80
     - 80
     - 0.00
     - every item, since each cluster is one device
   * - sg13g2_nor2_2
     - 160
     - 160
     - 0.10
     - A->Y (B=0) ``rise_transition``, pmos cluster (XP0 XP1, traced and
       literal), 2.5074 ns, 0.001 pF
   * - sg13g2_o21ai_1
     - 304
     - 304
     - 0.16
     - B1->Y (A1=1 A2=0) ``rise_transition``, literal pmos cluster, 0.0186 ns,
       0.001 pF
   * - sg13g2_mux2_1
     - 480
     - 478
     - 1.17
     - A1->X (A0=1 S=1) ``rise_transition``, literal nmos cluster, 2.5074 ns,
       0.001 pF
   * - sg13g2_xor2_1
     - 320
     - 320
     - 0.14
     - B->X (A=1) ``rise_transition``, traced pmos cluster, 2.5074 ns, 0.001 pF
   * - sg13g2_a22oi_1
     - 656
     - 656
     - 0.48
     - B2->Y (A1=0 A2=1 B1=1) ``rise_transition``, traced pmos cluster, 0.80343
       ns, 0.031523 pF

Both studies of sg13g2_mux2_1, alone and in the release run, failed the additivity
check on the same 2 of 480 items. Both are of the literal nmos cluster, all six nmos
of the cell, at the slowest tested point, 2.5074 ns and 0.001 pF.

.. list-table:: Additivity misses of sg13g2_mux2_1, literal nmos cluster at 2.5074 ns and 0.001 pF, ps/V
   :header-rows: 1
   :widths: 40 20 20 20

   * - arc and kind
     - cluster
     - sum of its devices stepped alone
     - limit
   * - A0->X (A1=1 S=0) ``rise_transition``
     - 143.91
     - 152.40
     - 7.62
   * - A1->X (A0=1 S=1) ``rise_transition``
     - 143.01
     - 151.89
     - 7.59

At equal steps the two sides differ only by the interaction of the members, here
devices of both stages stepped together. Every traced cluster of the cell passed,
the worst at 0.04 of its limit. The equal steps follow a run on A0->X (A1=1 S=0)
``cell_fall`` at 2.5074 ns and 0.3 pF, in which a step of XN2, XN5 and XN1 together
was additive within 0.3 ps/V when each device alone was stepped by the same sigma
(Design review, E3). The check is not eased, and the miss stands in
``signoff/pending`` as ``plan:study:additivity:sg13g2_mux2_1``.

Design of experiments as the Liberty estimator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI sample was characterised with ``--estimator doe --no-paths --jobs 2`` and no
cache on 2026-12-21, with commit 5b14258, and passed every check. The run took 798 s
of wall time on 2 workers.

.. list-table:: CI sample with the design of experiments
   :header-rows: 1
   :widths: 16 14 12 12 16 16 14

   * - cell
     - sigma grid
     - transients
     - core-seconds
     - Monte Carlo
     - unseen points
     - half step
   * - sg13g2_inv_8
     - 17 by 22
     - 7,654
     - 276
     - 20 of 20 (0.48)
     - 506 of 506 (0.48)
     - 20 of 20 (0.02)
   * - sg13g2_nor2_2
     - 20 by 23 (A and B)
     - 22,976
     - 1,209
     - 40 of 40 (0.47)
     - 1,056 of 1,056 (0.45)
     - 40 of 40 (0.04)

The transients are 1.24 and 1.30 times those of the sensitivity estimator on the
same cells (see Budget). The release run writes the sensitivity estimate, which
passed every check on all six cells (see Release run).


Budget
------

The cost of a characterisation is its number of transients times the core time of
one transient. Every run writes both, cell by cell, to report/benchmark.json, and
rewrites the file after every pass, so that a stopped run leaves its figures. A run
holds one or two transients, and one ngspice process runs on one core, so a job's
wall time is its core time. The file also gives the wall time of the whole run,
counted from the start of the sigma grid stage, and the wall time of each cell,
during which at least one job of that cell ran. Cells share the workers, so the
wall times of the cells overlap and add up to more than that of the run.

The runs below were made on 2026-12-21 on one 8-core machine with ``--no-cache
--no-paths``. In the side-by-side runs the build before the piece refinement (commit
1ea3191) and this build (commit 4533576) characterised sg13g2_nor2_2 and
sg13g2_o21ai_1 at the same time, each with ``--jobs 3`` on three cores of its own,
while a CI run held the other two. Core time a transient varies with the load of the
machine: sg13g2_nor2_2 took 825 to 1,194 core-seconds for the same 17,650
transients in six runs of this revision's builds, so only runs made side by side are
compared.

.. list-table:: Side-by-side runs
   :header-rows: 1
   :widths: 18 18 14 14 16 20

   * - cell
     - build
     - transients
     - core-seconds
     - seconds a transient
     - checks
   * - sg13g2_nor2_2
     - 1ea3191
     - 23,740
     - 2,277
     - 0.096
     - all pass
   * - sg13g2_nor2_2
     - 4533576
     - 17,650
     - 1,194
     - 0.068
     - all pass
   * - sg13g2_o21ai_1
     - 1ea3191
     - 65,128
     - 8,795
     - 0.135
     - 2 of 6,924 unseen-point items and 1 of 100 Monte Carlo items missed
   * - sg13g2_o21ai_1
     - 4533576
     - 63,050
     - 5,334
     - 0.085
     - all pass

This build needed 0.52 of the earlier build's core-seconds for sg13g2_nor2_2 and
0.61 for sg13g2_o21ai_1, short of the 0.40 that the revision set out to reach, and
the shortfall stands in signoff/pending. Nearly all of the gain is the cost of a
transient. Runs of 21 transients side by side on one worker each (sg13g2_nor2_2 A at
0.4112 ns and 0.07683 pF, sg13g2_inv_8 at 2.5074 ns and 1 fF) took 0.61 to 0.63 of
the earlier build's time with the 10 ps cap and cubic crossings. The transients fell
by a quarter for sg13g2_nor2_2 and by 3% for sg13g2_o21ai_1. Filled entries leave 15%
to 25% of the sigma entries of sg13g2_nor2_2 simulated, but every entry still takes a
probe and a nominal run. One unseen point a piece gives sg13g2_nor2_2 560 unseen
points, where one a cell would give 2,016 (two inputs and two edges of 504 cells
each). Against that, the refinement now runs
four rounds with 24 values an axis (sg13g2_o21ai_1 B1 reached 31 by 32 against 19
by 20), looks at the halves of the neighbours of every split, and probes every
centre. The shorter stop of the probes off the nominal grid lowered their cost a
transient from 0.104 to 0.080 core-seconds in two runs of sg13g2_nor2_2 alone (commits
5471665 and 0d7dfc3), and the two runs took 1,084 and 1,088 core-seconds in all.

report/benchmark.json gives the transients and core-seconds of each stage. In the
side-by-side run of this build they fell as follows.

.. list-table:: Core-seconds by stage, side-by-side run of commit 4533576
   :header-rows: 1
   :widths: 40 30 30

   * - stage
     - sg13g2_nor2_2
     - sg13g2_o21ai_1
   * - nominal grid, probes and runs
     - 72 (6%)
     - 338 (6%)
   * - centres, probes and runs
     - 251 (21%)
     - 1,431 (27%)
   * - new entries of the rounds, probes and runs
     - 258 (22%)
     - 1,268 (24%)
   * - unseen points
     - 148 (12%)
     - 1,018 (19%)
   * - tested points, Monte Carlo and half step
     - 465 (39%)
     - 1,279 (24%)

A watch costs more than its two characterisations alone would suggest, because the
after state refines the grid it is handed with its own four rounds and 24 values.

.. list-table:: Watches to mos_ss
   :header-rows: 1
   :widths: 30 20 17 17 16

   * - run
     - state
     - transients
     - core-seconds
     - sigma grid
   * - sg13g2_inv_8, ``--jobs 2`` on cores 0 and 1 (commit 6ee488a)
     - baseline
     - 6,184
     - 343
     - 18 by 22
   * - the same
     - mos_ss
     - 11,216
     - 447
     - 31 by 37
   * - sg13g2_nor2_2, ``--jobs 4`` (commit 0d7dfc3)
     - baseline
     - 17,650
     - 825
     - 22 by 25 each
   * - the same
     - mos_ss
     - 46,044
     - 2,680
     - 46 by 49 each
   * - sg13g2_inv_8, ``--jobs 2 --no-cache`` on cores 0 and 1 (commit 94465be)
     - baseline
     - 12,186
     - 184
     - 21 by 25
   * - the same
     - mos_ss
     - 14,028
     - 208
     - 23 by 29

The sg13g2_inv_8 watch of commit 6ee488a took 7 minutes 24 seconds of wall time on 2
cores, and that of commit 94465be 3 minutes 38 seconds, while the side-by-side runs
of the nominal refinement below held the other six cores. The sg13g2_nor2_2 after
state of commit 0d7dfc3 missed one unseen-point item and the watch stopped. With the
check of filled corners (commit 94465be, ``--jobs 2`` on cores 0 and 1, the before
state from the cache of a CI run) the after state refines to 33 by 39 (A) and 33 by
38 (B) in three rounds, passes 48 of 48 Monte Carlo items (0.48), 1,708 of 1,708
unseen points (0.53) and 48 of 48 half-step items (0.03), and took 53,942 transients
and 1,465 core-seconds, 768 s of wall time. report/benchmark.json holds the runs of
commit 94465be as ``watch_inv_8_before_build_94465be``,
``watch_inv_8_mos_ss_after_build_94465be`` and
``watch_nor2_2_mos_ss_after_build_94465be``.

CI characterises sg13g2_inv_8 and sg13g2_nor2_2 (``.ci/run`` passes ``--cells
sg13g2_inv_8 sg13g2_nor2_2``). Its run of commit 44865f2 on a fresh clone, restricted
to 2 cores with ``taskset -c 0,1`` and an empty ``HOME`` on 2026-12-21, with nothing
else running on the machine, took 1,965 s in all and ended with ``SIGNOFF PASS``.

.. list-table:: CI run of commit 44865f2, 2 cores
   :header-rows: 1
   :widths: 60 20

   * - part
     - seconds
   * - build and test build
     - 289
   * - tests
     - 119
   * - characterisation of sg13g2_inv_8 and sg13g2_nor2_2 (6,184 and 17,650
       transients, 215 and 905 core-seconds)
     - 602
   * - signoff, with its seven planted faults in 549 s
     - 555
   * - sg13g2_inv_8 on the baseline's grid and tested points, every transient from
       the cache
     - 2
   * - sg13g2_inv_8 again on one worker with 97-run jobs and no cache (185
       core-seconds)
     - 187
   * - watch of sg13g2_inv_8 to mos_ss, its after state (11,216 transients, 364
       core-seconds)
     - 204

The run of commit 4533576, on the same 2 cores while the side-by-side runs held the
other six, took 2,552 s without the job-split characterisation.

``.ci/run`` now also runs the estimator study of the CI sample, with
``--no-tail-point``, right after signoff, and signoff plants eight faults. The run of
commit df7c231 on a fresh clone, on 2 cores (``taskset -c 0,1``) with an empty
``HOME`` on 2026-12-21, with nothing else running on the machine, took 3,237 s and
ended with ``SIGNOFF PASS``. Its eight planted faults took 1,042 s of that, against
549 s for seven in the run of 44865f2. The run of commit efbb6bd on cores 5 and 6,
while studies and builds held most of the other six, took 3,125 s, so the longer
time is not the load of the machine.

With the global sensitivities the run of commit 9c400f8 on a fresh clone, on 2
cores with an empty ``HOME`` on 2026-12-21 and nothing else running, took 2,503 s
and ended with ``SIGNOFF PASS``, its eight faults in 728 s. The characterisation of
the CI sample took 659 s of wall time for 32,810 transients, the job-split run of
sg13g2_inv_8 237 s for 8,560, and the after state of the watch 348 s for 18,098.
Earlier quiet runs of almost the same tree took 2,433 s and 3,237 s, so the spread
between runs exceeds the 326 core-seconds that the three steps add to the CI sample.
At the slower of those runs with the three steps added, about 7 of CI's 120
core-minutes are left.

The regression job of the architecture's Regressions section is projected from these
runs. A state on sg13g2_inv_8 and sg13g2_nor2_2 costs the after states of both
watches, and a state on sg13g2_inv_8 alone that of the inv_8 watch.

.. list-table:: Projection of CI with the regression job, 2 cores
   :header-rows: 1
   :widths: 60 20

   * - part
     - core-minutes
   * - CI of commit 44865f2, measured
     - 66
   * - nmos edit and slow corner on sg13g2_inv_8 and sg13g2_nor2_2, from the
       after states of the two watches (about 3,130 core-seconds each)
     - 104
   * - mismatch edit and loose options on sg13g2_inv_8, from the inv_8 watch
     - 15
   * - signoff of each regression state, from CI's signoff run without its faults
     - 1
   * - CI with the regression job
     - 186

CI has 120 core-minutes in 60 minutes on 2 cores, so the regression job does not fit
beside the present CI (signoff/pending, ``plan:budget:ci_sample``).

The global sensitivities add three nominal runs, six transients, at every entry of
every simulated arc's sigma grid. Their cost was measured on 2026-12-21 in two runs
side by side on the 8-core machine, each with ``--cells sg13g2_inv_8 sg13g2_nor2_2
--no-cache --no-paths --jobs 2`` on two cores of its own, the build before them
(commit 3984473) and the build that adds them (commit 4f16525).
report/benchmark.json holds both as ``ci_sample_side_by_side_old_build_3984473`` and
``ci_sample_side_by_side_new_build_4f16525``.

.. list-table:: The CI sample with and without the global sensitivities
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - build
     - transients
     - core-seconds
     - wall time
     - ratio of wall times
   * - 3984473, without
     - 23,834
     - 1,164
     - 629 s
     - 1
   * - 4f16525, with
     - 32,810
     - 1,490
     - 808 s
     - 1.29

The 8,976 transients of the three steps cost 326 core-seconds, 0.036 a transient,
because a nominal run needs no device shift and settles early. The release run was
made again with commit d2846a1 on the folder of its run of 2026-12-21 (see Release
run) with ``--jobs 4``. It took every earlier transient from the cache, simulated
the 68,850 transients of the three steps in 5,127 core-seconds and 1,539 s of wall
time, and wrote the same libraries byte for byte. That adds 14% to the 35,644
core-seconds of the release run's transients.

.. list-table:: The three steps in the release run, by cell
   :header-rows: 1
   :widths: 28 24 24 24

   * - cell
     - transients
     - core-seconds
     - share of the cell's other core-seconds
   * - sg13g2_inv_8
     - 2,376
     - 61
     - 27%
   * - sg13g2_nor2_2
     - 6,600
     - 264
     - 28%
   * - sg13g2_o21ai_1
     - 20,472
     - 1,058
     - 26%
   * - sg13g2_xor2_1
     - 6,576
     - 639
     - 10%
   * - sg13g2_a22oi_1
     - 27,594
     - 2,211
     - 17%
   * - sg13g2_mux2_1
     - 5,232
     - 895
     - 8%

The nominal refinement and the check of filled corners (see Index grids) were
measured on 2026-12-21 in three runs side by side on the 8-core machine, each with
``--cells sg13g2_inv_8 sg13g2_nor2_2 --no-cache --no-paths --jobs 2`` on two cores
of its own: the build before them (commit 2a6da4a), the build with the nominal
refinement (commit d541136) and the build that adds the check (commit 94465be).
report/benchmark.json holds them as ``ci_sample_side_by_side_build_COMMIT``. All
three passed every check, and the sigma grids are the same in all three.

.. list-table:: The CI sample with the nominal refinement and the check of filled corners
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - build
     - transients
     - core-seconds
     - wall time
     - ratio of wall times
   * - 2a6da4a, before both
     - 32,810
     - 686
     - 363 s
     - 1
   * - d541136, nominal refinement
     - 42,176
     - 846
     - 449 s
     - 1.24
   * - 94465be, and the check of filled corners
     - 43,056
     - 866
     - 461 s
     - 1.27

The nominal refinement added 2 to 3 slews and 0 to 3 loads an input in two nominal
rounds (sg13g2_inv_8 21 by 25, sg13g2_nor2_2 24 by 25 and 25 by 26). Its centres,
side midpoints and new entries took 7,692 transients and 148 core-seconds, and the
global sensitivities at its new entries 1,674 transients and 16 core-seconds. The
check of filled corners ran the estimator's runs at the filled corners, 880
transients and 16 core-seconds, and simulated none of them in these states
characterised alone. In the after state of a watch it saves more than it costs:
the mos_ss after state of sg13g2_inv_8 took 24,794 transients in the CI run of
d541136 and 14,028 in the watch of 94465be above, because corners that no longer
carry a stale fill give the handed pieces' centres no false misses (3 sigma rounds
with 2 slews and 4 loads added, against 4 rounds with 13 and 15).

The CI run of commit d541136 on a fresh clone, on 2 cores (``taskset -c 0,1``) with
an empty ``HOME`` and nothing else running, took 2,179 s and ended with ``SIGNOFF
PASS``, its eight faults in 680 s. The characterisation of the CI sample took 668 s
for 42,176 transients, the job-split run of sg13g2_inv_8 210 s for 12,030, and the
after state of the watch 234 s for 24,794.

Release run
~~~~~~~~~~~

The release run characterises the whole sample of the baseline state, the six
cells, with the timed paths and the mapping. signoff then judges its libraries, and
the estimator study compares the estimators on its folder. All three are run before
every release, from the project root::

   lavfwatch characterize states/baseline.toml
   signoff run signoff/sg13g2-release.toml
   lavfwatch study states/baseline.toml

The run writes ``build/runs/baseline/`` as every characterisation does (see Stages
and run folder). It holds the per-cell libraries and sensitivity tables of the
cells that passed, the merged library, ``grid.json``, ``check.json`` with the four
chains and the mapping, and ``report/benchmark.json`` with the transients,
core-seconds and wall time of every cell. ``signoff/sg13g2-release.toml`` names the
per-cell libraries of all six cells. A cell that misses a check is left out of the
libraries and stands in ``signoff/pending`` by name with its measured error.

The release run of this build was made on 2026-12-21 on the 8-core machine of the
Budget section, with commit 94465be, ``--jobs 6`` on six cores of its own, no cache
and a build folder of its own. It simulated 443,620 transients in 21,112
core-seconds and 3,782 s of wall time. Every cell passed every check and was
written, the four chains were timed within their bound and the mapping passed.
The run was made again on the same folder with commit 429b757, whose nominal
refinement also judges default arcs of two or more side states. It added one load to
sg13g2_xor2_1 A, simulated the 524 transients of that load's entries and took every
other transient from the cache. The tables below are those of the repeat, and
signoff ran on its folder (see below). The estimator study was not run on it; its
figures below come from the release run of commit 0d35693, made before the nominal
refinement and the check of filled corners with the same sigma grids.

.. list-table:: Release run of commit 94465be and its repeat with commit 429b757, checks by cell
   :header-rows: 1
   :widths: 16 26 14 16 12 16

   * - cell
     - sigma grids, and written grids where the nominal refinement added values
     - Monte Carlo
     - unseen points
     - half step
     - conditional arcs
   * - sg13g2_inv_8
     - 18 by 22, written 21 by 25
     - 20 of 20 (0.62)
     - 510 of 510 (0.48)
     - 20 of 20 (0.12)
     - none, 1 timing group
   * - sg13g2_nor2_2
     - 22 by 25 (A and B), written 24 by 25 (A) and 25 by 26 (B)
     - 40 of 40 (0.49)
     - 1,120 of 1,120 (0.46)
     - 40 of 40 (0.07)
     - none, 2 timing groups
   * - sg13g2_o21ai_1
     - 10 by 13 (A1), 17 by 18 (A2), 31 by 32 (B1); written 11 by 13 (A1) and
       19 by 18 (A2)
     - 96 of 96 (0.68)
     - 4,988 of 4,988 (0.48)
     - 76 of 76 (0.04)
     - 3 beside 3 default arcs
   * - sg13g2_xor2_1
     - 10 by 13 (A), 19 by 22 (B); written 11 by 14 (A) and 21 by 22 (B)
     - 120 of 120 (0.78)
     - 2,568 of 2,568 (0.62)
     - 80 of 80 (0.04)
     - 4 beside 2 default arcs
   * - sg13g2_a22oi_1
     - 21 by 23 (A1), 12 by 17 (A2), 17 by 20 (B1), 22 by 23 (B2); written 19
       by 20 (B1) and 24 by 23 (B2)
     - 244 of 244 (0.65)
     - 8,984 of 8,984 (0.50)
     - 164 of 164 (0.04)
     - 12 beside 4 default arcs
   * - sg13g2_mux2_1
     - 14 by 13 (A0 and A1), 8 by 9 (S)
     - 180 of 180 (0.93)
     - 2,976 of 2,976 (0.50)
     - 120 of 120 (0.02)
     - 6 beside 3 default arcs

The items pass of those judged, with the worst error as a share of its limit in
parentheses. The nominal refinement added slews to nine of the fifteen inputs and
loads to three, in one or two nominal rounds, and left the inputs of sg13g2_mux2_1,
sg13g2_o21ai_1 B1 and sg13g2_a22oi_1 A1 and A2 as the sigma refinement left them
(largest centre 0.41 to 0.91 of half the bound). The check of filled corners
simulated five corners in all, one each in sg13g2_a22oi_1 A1, sg13g2_mux2_1 A0 and
A1, sg13g2_o21ai_1 B1 and sg13g2_xor2_1 A. In the release run of commit 0d35693 a
script compared the sixteen conditional groups of the sg13g2_xor2_1 and
sg13g2_a22oi_1 libraries with the ``when`` and ``sdf_cond`` strings that the tests
``when_and_sdf_cond_of_xor2_1`` and ``when_and_sdf_cond_of_a22oi_1`` work out by hand
from each cell's function; the writer of those strings has not changed since. Only
sg13g2_o21ai_1 B1 reached the 24 added values of an axis, and two of its fall
pieces, at 1.09 and 1.06 of their threshold, could not split. Its unseen points
there passed.

report/benchmark.json holds the run as ``release_build_94465be``.

.. list-table:: Cost of each cell in the release run of commit 94465be
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - cell
     - transients
     - core-seconds
     - seconds a transient
     - wall time, sharing 6 workers
   * - sg13g2_inv_8
     - 12,186
     - 178
     - 0.0146
     - 133 s
   * - sg13g2_nor2_2
     - 30,870
     - 724
     - 0.0235
     - 406 s
   * - sg13g2_o21ai_1
     - 98,144
     - 3,182
     - 0.0324
     - 872 s
   * - sg13g2_xor2_1
     - 55,616
     - 3,256
     - 0.0585
     - 889 s
   * - sg13g2_a22oi_1
     - 180,620
     - 7,394
     - 0.0409
     - 1,422 s
   * - sg13g2_mux2_1
     - 66,184
     - 6,378
     - 0.0964
     - 1,480 s

The core time a transient of this run is about half that of the earlier runs on
the same machine (sg13g2_inv_8 0.0146 core-seconds against 0.0365 in the CI run of
commit 0d35693). CI shows the same drift: the run of commit 3377066 took 1,585 s
while this run held the other six cores, against 2,179 s for commit d541136 alone
earlier that day. Only runs side by side are compared.

The study of the release run of commit 0d35693 gives each estimator's runs a point,
its largest error against Monte Carlo over the cell's tested points in ps, and the
items within the sigma bound (see Estimator study for the rest of its figures).

.. list-table:: Estimators on the release run: runs a point; largest error, ps; items within the bound
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - cell
     - sensitivity
     - cluster
     - cluster_literal
     - doe
   * - sg13g2_inv_8
     - 3; 0.066; 20 of 20
     - 3; 0.066; 20 of 20
     - 3; 0.066; 20 of 20
     - 5; 0.002; 20 of 20
   * - sg13g2_nor2_2
     - 5; 0.065; 40 of 40
     - 3; 2.347; 37 of 40
     - 3; 7.827; 22 of 40
     - 9; 0.038; 40 of 40
   * - sg13g2_o21ai_1
     - 7; 0.551; 76 of 76
     - 3; 13.153; 52 of 76
     - 3; 13.159; 13 of 76
     - 13; 0.180; 76 of 76
   * - sg13g2_xor2_1
     - 11; 0.606; 80 of 80
     - 3; 14.154; 59 of 80
     - 3; 22.320; 11 of 80
     - 21; 0.273; 80 of 80
   * - sg13g2_a22oi_1
     - 9; 0.770; 164 of 164
     - 3; 8.411; 101 of 164
     - 3; 17.547; 21 of 164
     - 17; 0.126; 164 of 164
   * - sg13g2_mux2_1
     - 13; 0.358; 120 of 120
     - 3; 13.371; 62 of 120
     - 3; 22.378; 21 of 120
     - 25; 0.104; 120 of 120

.. list-table:: Timed paths of the repeat with commit 429b757, OpenSTA against ngspice, ns
   :header-rows: 1
   :widths: 14 21 21 21 21

   * - chain
     - rising input, OpenSTA
     - rising input, ngspice
     - falling input, OpenSTA
     - falling input, ngspice
   * - ``inv_nor``
     - 0.3465 (+3.06%)
     - 0.3362
     - 0.1780 (+2.19%)
     - 0.1742
   * - ``o21ai``
     - 0.5253 (-0.23%)
     - 0.5265
     - 0.4096 (+1.53%)
     - 0.4034
   * - ``complex``
     - 0.8162 (+1.90%)
     - 0.8010
     - 0.6717 (+0.17%)
     - 0.6705
   * - ``a22oi_xor2``
     - 0.4771 (+1.01%)
     - 0.4723
     - 0.6659 (+0.55%)
     - 0.6623

Every chain lies within its 10% limit on both edges. Yosys mapped
``tests/cases/map/cmp4.v`` onto the six-cell merged library with ``abc -liberty``
into 11 sg13g2_inv_8, 15 sg13g2_nor2_2, 5 sg13g2_o21ai_1 and 7 sg13g2_xor2_1, and
OpenSTA timed it with a worst path of 0.6201 ns. Neither printed any line beside
its result, which the step would have failed.

``signoff run signoff/sg13g2-release.toml`` on the folder of the repeat, from a
clone of commit 429b757 placed where signoff finds the lock it compares, ended with
``SIGNOFF PASS sg13g2-release``: lock 1 of 1, liberty 22 of 22, logic 6 of 6, arcs
335 of 335 and reference 1 of 1 items passed. The median error against the kit's
tables was 4.40% over 63,440 entries, sg13g2_inv_8 furthest at 7.4%, against a 25%
limit. In the release run of commit 0d35693 it was 4.62% over 59,936 entries. signoff
notes that it simulates no ``ocv_sigma`` entry and compares pin capacitances only
roughly; the sigma is held by the project's own checks above.

sg13g2_mux2_1 is judged again in this run. Under an earlier build its slowest
tested point missed with the sensitivity estimator, 0.946 ps against a Monte Carlo
1.256 ps. With this engine the rise_transition sigma of A0->X when A1&!S at 2.5074
ns and 0.001 pF reads 0.976 ps in the table, a grid entry and so the sensitivity
estimate itself, 0.280 ps off against a 0.300 ps limit. It is the item of the run
closest to its limit, in the run of commit 0d35693 as in that of commit 94465be.
The error is that of the linear estimate, so a finer grid would not reduce it. The
study of the release run of commit 0d35693 finds two estimators within the bound at
every tested point of the cell, the sensitivity estimator and the design of
experiments (see Estimator study). The design gives 1.212 ps at that point, with
a largest error of 0.104 ps over the cell, at 25 runs a point against 13. The
release run writes the sensitivity estimate, the estimator of every cell of the
state, because it passes every check. A design-of-experiments run of sg13g2_mux2_1
has not been made, so its cost is not measured; on the CI sample the design took
1.24 and 1.30 times the transients of the sensitivity estimator (see Design of
experiments as the Liberty estimator).

In the release run of commit 0d35693 sg13g2_o21ai_1 took as many transients as in
the side-by-side run of commit 4533576, at a lower cost a transient (see Budget). Under the build before the piece
refinement its B1 fall_transition sigma when A1&A2 missed at two unseen points,
where the B1 grid had used its 12 added values. In the library of the side-by-side run the table reads
2.103 ps at 1.8843 ns and 0.14549 pF, where the earlier build's direct sensitivity
run gave 1.982 ps, and 2.248 ps at 2.2366 ns and 0.16531 pF against 2.099 ps, both
within their limits of 0.300 ps and 0.315 ps.

The point between entries at which the first release's table read 1.062 ps against
a Monte Carlo 0.625 ps (sg13g2_nor2_2 A to Y fall transition at 1.4159 ns and 0.2755
pF, design review D2) is kept as a named case. The sg13g2_nor2_2 library of the
side-by-side run reads 0.744 ps there, and
``sigma_checks::d2_point_of_nor2_2_against_monte_carlo`` gives 0.664 ps from a
direct sensitivity run and 0.601 ps from Monte Carlo, so the table is 0.143 ps off
against a 0.300 ps limit.

Command line
------------

A first use is the watch of sg13g2_inv_8 from the baseline to the mos_ss models,
which characterises the cell in both states and writes the diff report to
``build/diffs/baseline-mos_ss/``::

   lavfwatch watch states/baseline.toml states/mos_ss.toml --cells sg13g2_inv_8 --no-paths

The commands and their options are::

   lavfwatch characterize STATE [--cells CELL ...] [--jobs N] [--job-size N]
                                [--build DIR] [--no-paths] [--sigma-grid FILE]
                                [--no-cache] [--estimator NAME]
   lavfwatch watch BEFORE AFTER [--cells CELL ...] [--jobs N] [--job-size N]
                                [--build DIR] [--no-paths] [--no-cache]
                                [--estimator NAME]
   lavfwatch study STATE [--build DIR] [--jobs N] [--cells CELL ...]
                         [--no-tail-point]
   lavfwatch diff BEFORE_FOLDER AFTER_FOLDER [--out DIR] [--build DIR]
                                [--expect-unmoved]
   lavfwatch paths STATE [--build DIR]
   lavfwatch benchmark NAME=RUN_FOLDER ... [--out FILE]

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - option
     - meaning
     - default
   * - ``--cells CELL ...``
     - cells to characterise instead of the state's sample. The merged library
       then holds only these, and only the chains made of them are timed. For
       ``study``, the cells of the run folder to study.
     - the sample, or for ``study`` every cell of the run folder
   * - ``--jobs N``
     - worker count, one ngspice process each
     - the number of cores
   * - ``--job-size N``
     - runs a job at most, from 1 to 400
     - 400
   * - ``--build DIR``
     - build folder that holds ``runs/STATE/``
     - ``build``
   * - ``--no-paths``
     - leaves out the timed paths and the mapping, and their planning
     - off
   * - ``--sigma-grid FILE``
     - takes the sigma grids and the tested points of a ``grid.json`` as they
       are, with no refinement round (see Index grids), for ``characterize``
       only
     - refined grids
   * - ``--no-cache``
     - reads no cached transient and simulates every transient again (see
       Result cache)
     - cache read
   * - ``--estimator NAME``
     - estimator of the written sigma, ``sensitivity``, ``cluster`` or ``doe``
       (see Liberty estimator)
     - ``sensitivity``
   * - ``--no-tail-point``
     - leaves the 4000 samples of the tail point out of ``study``
     - tail point run
   * - ``--out DIR``
     - report folder of ``diff``
     - ``BUILD/diffs/BEFORE-AFTER``
   * - ``--expect-unmoved``
     - ``diff`` fails when any entry, pin capacitance or reference figure moved
     - off

``characterize`` prints, for each cell and each of the three sigma checks, the
number of items that passed and the worst error as a share of its limit. A line
follows for each miss, then the summary of each planned chain and of the mapping.
On standard error it reports the mismatch lines, the chains planned, the progress
of every pass with its transients taken from the cache, the size of each sigma grid
with the values added, the rounds run and the entries simulated for each edge, and
the transients simulated and taken from the cache, core-seconds and wall time of
each cell. It exits with an error when a stage fails, when a cell
misses a check and is not on the pending list, when a timed path or the mapping
fails, or when a written cell lies on no timed chain. The pending list is read
from ``signoff/pending`` in the working folder, so the command is run from the
project root.

``study`` prints, for each cell and estimator, the runs a point and in all, the
items within the sigma bound, the median and largest error and the largest tail
error, and then the folder of its report. It exits with an error when the run folder
lacks ``grid.json`` or ``cells.json``, when the devices or arcs of a rebuilt cell
differ from the run's, when the tail point is asked for and the run holds no
sg13g2_nor2_2, when a run fails, and after writing its report when a cluster misses
its additivity check. Its jobs hold at most 400 runs.

``paths`` times the chains and maps the merged library of a state that has already
been characterised, such as a run made with ``--no-paths``. It plans the chains
from the run's ``cells.json`` as ``characterize`` does, times every chain whose
cells were all written, writes ``report/path/`` and ``report/map/``, and rewrites
``check.json`` with the results. It then prints the same summary as
``characterize`` and exits with an error on the same conditions.


Not built in this release
-------------------------

``signoff/pending`` lists every part of the design that is not built yet, one row
each with its reason, and every figure not yet met. The estimators, the additivity
check with its planted fault, the estimator study and the global sensitivities are
built. No slow or fast corner is characterised,
and the four regression states with the tables each must flag are not built. The
command ``run-job`` and the option ``--plan-only`` do not exist yet. CI
characterises and studies sg13g2_inv_8 and sg13g2_nor2_2 only, because the measured
cost of sg13g2_o21ai_1 (see Release run) exceeds what CI's 60 minutes on 2 cores
leave beside them (see Budget). The additivity miss of the study of sg13g2_mux2_1
stands in ``signoff/pending`` (see Estimator study).
