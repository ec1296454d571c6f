irstage reference manual
========================

Design
------

irstage characterises sky130A standard cells as multi-port current source models (MCSM) in ngspice, times each cell driving a capacitive load with the project's transient solver, and writes the results as NLDM Liberty. The model follows "A Multi-port Current Source Model for Multiple Input Switching Effects in CMOS Library Cells" (Amin et al., DAC 2006). A cell model has a port on each signal pin and on each inner net of the netlist. The current and the charge into a port are sums over device-group tables, and a group table has at most three voltage axes (gate, drain and source) because the body sits at its rail.

The release builds sky130_fd_sc_hd__inv_4 and sky130_fd_sc_hd__nand2_1 at the tt corner. Parts of the plan that are not built yet are listed one per row in signoff/pending.

Data flows in one direction through these steps:

============ ========================= ========================================= ==============================================
step         code                      input                                     output
============ ========================= ========================================= ==============================================
netlist      ``irstage.cells``         cells/sky130/CELL.spice                   flattened cell with pins, inner ports and device groups
characterise ``irstage.characterise``  cell, corner, kit device models           current and charge tables per group in build/CORNER/mcsm/CELL.npz
solve        ``irstage.solver``        model file, input ramps, load capacitor   node waveforms of a batch of cases
measure      ``irstage.timing``        waveforms, kit Liberty thresholds         delay and output slew at each index point
Liberty      ``irstage.library``       measurements, kit Liberty header, kit LEF build/CORNER/irstage_CORNER.lib
sign-off     signoff                   library, netlists                         verdict of the signoff tool
============ ========================= ========================================= ==============================================

Kit and corners
~~~~~~~~~~~~~~~

The kit is found under ``$PDK_ROOT/$PDK`` (``PDK`` defaults to sky130A), and a missing kit or file stops the run with its path. Device models are loaded with ``.lib`` from libs.tech/combined/sky130.lib.spice using the corner's process section. The Liberty header, the LEF and the reference netlists come from libs.ref/sky130_fd_sc_hd.

Corners are read from signoff/irstage.limits.toml. Each is paired with the kit Liberty of the same corner, whose header supplies the thresholds and units.

====== ======= ====== =========== ==================
corner process supply temperature kit Liberty
====== ======= ====== =========== ==================
tt     tt      1.80 V 25 C        tt_025C_1v80
ss     ss      1.60 V 100 C       ss_100C_1v60
ff     ff      1.95 V -40 C       ff_n40C_1v95
====== ======= ====== =========== ==================

Command line
~~~~~~~~~~~~

``python -m irstage characterise`` builds the model files and ``python -m irstage liberty`` writes the library from them. Both take a list of cell names and the options below.

=============== =============== ===============================================
option          default         meaning
=============== =============== ===============================================
``--corner``    required        corner name from the table above
``--build``     build           build folder
``--jobs``      CPUs allowed    parallel ngspice processes or Liberty workers; the default is the number of CPUs in the process's affinity mask, so taskset is honoured
=============== =============== ===============================================

The corner, the cell netlists (found under cells/sky130 of the package's checkout, whatever the working folder), the kit and the write access to the build folders are checked before any run. A failure of the project's own checks, of ngspice or of a file ends the command with one line on stderr naming the file or key, and exit status 1. Ctrl-C stops the ngspice processes and the Liberty workers, starts no further chunk, and ends with exit status 130. ``liberty`` prints one line per cell as it ends. ``--help`` lists every option with its default, the known corners and the known cells.

Cells
-----

The cells are the project's netlists in cells/sky130, built from sky130_fd_pr devices with the device types, widths and lengths of the kit cell of the same name. Each netlist holds one subcircuit per stage and a top subcircuit that carries the kit's cell name and pin order and instantiates the stages. Widths and lengths are written in micrometres, because the kit's model library sets ``.option scale`` to 1 um.

Reading and flattening
~~~~~~~~~~~~~~~~~~~~~~

``read_cell(path, cell)`` joins continuation lines, drops comments and parses the subcircuits. Control cards outside a subcircuit are skipped, while an element outside a subcircuit, a dot card inside one, subcircuit parameters, repeated ports, a second definition and a missing or mismatched ``.ends`` all fail with the file and line.

Every element must be an ``X`` instance. An instance of a model whose name starts with ``sky130_fd_pr__`` and contains ``fet`` is a device with four nodes (drain, gate, source, body) and positive ``w`` and ``l``. Its other parameters are kept and passed into the group decks. Any other instance is a subcircuit and is expanded in place, with its inner nets named by the instance path (``xnand.sn``). Each instance in the top subcircuit is a stage.

The flattened cell must satisfy these rules, and the reader raises ``NetlistError`` when one is broken:

* A rail (VPWR, VPB, VGND, VNB) that is used is a pin.
* The body of each device is on a rail, and each model is an nfet or a pfet.
* Each pin touches a device, and each inner net touches at least two device terminals.

A signal pin that reaches no channel terminal is an input, and one that reaches a channel is an output. The inner ports are the nets that are not pins, sorted by name.

Device groups
~~~~~~~~~~~~~

Devices that share all terminals form a group, so parallel fingers are one group. The key is the model, the gate, the body and the unordered pair of channel nets. A group is named by polarity, gate and the two channel nets in sorted order, and where two groups would share a name the model and body are appended. The group's terminals are its gate and channel nets without the rails, in that order, and they are the axes of its tables. The rails it touches are recorded beside them.

================================= ================== ================ =========
cell and group                    axes               rails            devices
================================= ================== ================ =========
inv_4 ``n_A_VGND_Y``              A, Y               VGND, VNB        4
inv_4 ``p_A_VPWR_Y``              A, Y               VPWR, VPB        4
nand2_1 ``n_A_Y_xnand.sn``        A, Y, xnand.sn     VNB              1
nand2_1 ``n_B_VGND_xnand.sn``     B, xnand.sn        VGND, VNB        1
nand2_1 ``p_A_VPWR_Y``            A, Y               VPWR, VPB        1
nand2_1 ``p_B_VPWR_Y``            B, Y               VPWR, VPB        1
================================= ================== ================ =========

The inputs are A for inv_4 and A, B for nand2_1, the output is Y, and the only inner port is the n-stack node ``xnand.sn`` of nand2_1.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

``kit_cell(cell)`` reads the cell from the kit's SPICE netlist of its library with the same reader. ``compare_with_kit(own, kit)`` returns a list of differences, which is empty when the two agree. It compares pin names and order, inputs and outputs, the device count per model, width and length (rounded to 1e-6 um), and the devices gated by each pin. When all of these agree it also searches for a renaming of the inner nets that maps one device list onto the other, by colour refinement and backtracking. A search that passes 200,000 steps is reported as a difference. Inner net names of the kit play no part.

Characterisation
----------------

``characterise(cell_name, corner_name, build="build", jobs=None, inside=17, netlist=None, log=print)`` probes the voltage range of the cell, sets the axes of each group, runs one ngspice deck per group, assembles the tables and saves the model file.

Range probe
~~~~~~~~~~~

The probe is a transistor-level transient of the whole cell at the fastest index slew, with the smallest index load on each output. Each switching input ramps from rail to rail in the time that the kit header's slew thresholds give the fastest slew, starting at 20 ps, and the run continues 300 ps past the ramp at a fixed 0.05 ps step. The cases are:

* Each input alone, rising and falling, under each side state that makes it switch an output.
* Each pair of neighbouring inputs in pin order switching together in the same direction, under each state of the other inputs for which the pair switches the output.

Each output and each inner port is recorded. The table range runs from the lower of ground and the lowest probed voltage less 0.2 V, to the higher of the supply and the highest probed voltage plus 0.2 V. The probed extremes and the range are kept in the model file.

Grids
~~~~~

Each current axis starts from a base axis. Ground and the supply are samples of it, and 17 samples span them evenly (spacing Vdd/16). The base axis continues at the same spacing beyond each rail until it covers the range, with at least two samples beyond each rail and an even count on each side. Gate axes are built the same way as drain and source axes, because a single sample beyond a rail missed the current of an overshooting gate by 2.4% of peak (design review table, R22). The solver never extrapolates, and a voltage outside the table range stops it with an error.

Inside the rails the base axis is then refined from measured interpolation error. Linear interpolation along the base step overestimates a device's current near its threshold, where the current is most convex in gate-source voltage, and a slow input edge crosses the output threshold with both devices in that region (see the design review table, R34). Each group therefore first runs refinement lines in ngspice: every terminal is swept from ground to the supply at an eighth of the base step, with the other terminals held at every base sample inside the rails. An interval of the base axis is halved wherever linear interpolation along any of its lines misses any terminal or rail current by more than 0.15 mV times the group's largest slope dI/dV over the lines, and halving repeats down to the fine step. At 0.3 mV inv_4 at ss missed the quasi-static bound (design review table, R37). The tolerance is an input-referred voltage, because the quasi-static check below judges the model in the same terms. Every axis of a group is refined this way, source and drain axes included, and the samples inserted on each axis are kept in the model file. The refinement lines run in the same pool as the range probe, on which they do not depend.

The current axes of nand2_1 at tt carry 32 inserted samples on the gate and 58 on each channel axis of its stacked three-terminal group and 19 to 37 on each two-terminal group, and its DC grid grew from 54,760 to 634,681 points, with the charge lines unchanged (model files of the tt build of commit dc1a8c2).

DC current
~~~~~~~~~~

Each terminal and rail of the group is driven by a voltage source, and the devices are placed directly in the deck with their parameters. Refined axes are not evenly spaced, which a ``.dc`` sweep cannot step, so each terminal source is in series with a sample map: a B source whose voltage is ``pwl`` of an index source, mapping index k to sample k of the axis and index -1 to 0 V. One ``.dc`` statement sweeps the index sources of the axes after the first, the last axis innermost, in steps of one. A ``foreach`` loop steps the first axis (the gate) by altering its own source. Outside the DC sweep every index sits at -1, so the charge lines drive the terminals through their own sources alone. The currents of all terminal and rail sources are written with the terminal voltages, and the current signs are reversed so that the tables hold current into the group. Every written terminal voltage is checked against its grid sample when the file is read, which catches a wrong sweep order or a wrong map.

Charge lines
~~~~~~~~~~~~

A charge line ramps one terminal along its charge axis while the others are held. The ramp starts one spacing of that axis below it and ends one spacing above it, so the end samples lie away from the turning points. It holds for 100 steps, rises in 400 ps, falls in 400 ps and holds for 100 steps, with 1000 steps a ramp. Lines of 50 ps differed by up to 2% from slower ones, and the difference shrinks as the ramp slows, so at 400 ps two lines four times apart in speed agree within 0.25% (runs of 2026-12-19, design review table, R23). The transient starts from the DC point of the first value, and the output is linearised to the step so that the rising and falling samples sit at equal voltages.

BSIM4 charges are quasi-static, so at equal voltage the DC current cancels between the two halves of the ramp, and half the difference of rising and falling current is the displacement current. Dividing it by the ramp rate gives dQ/dV, which is integrated over voltage by the trapezoid rule and read at the axis samples, for each terminal and rail.

The charge grid is built from the base axes, not the refined ones, because capacitance varies far more smoothly than current. It keeps the last base axis whole and thins the earlier axes to the ends, ground, the supply and every second sample counted from ground. The lines are:

1. Lines along the last axis, at each point of the thinned grid of the earlier axes.
2. For each earlier axis, from the second last to the first, lines along it at each thinned point of the axes before it, with the later axes at 0 V.

Each line is taken relative to its sample nearest 0 V, and the charge at a grid point is the sum of one line per axis, so each charge table is zero with all terminals at 0 V. Tests ramp lines of nand2_1's groups in T and in 4T and require the same charge within 0.5% for every terminal, and compare the pin charge of the settled model with the integrated pin current of the whole cell in ngspice.

ngspice runs
~~~~~~~~~~~~

Each deck is filled from a template in irstage/decks, and a template field without a value fails. All decks set ``gmin=1e-12``, the same value the solver uses, and Gear integration, because the trapezoidal method can ring on the currents of nodes held by ideal sources.

============ ============================================ ===========================================================
deck         options                                      reason
============ ============================================ ===========================================================
probe.sp     ``reltol=1e-4``                              only the voltage extremes are needed, and the range adds a margin to them
group.sp     ``reltol=3e-5 abstol=1e-12 vntol=1e-7``      the charge is half the small difference of two currents that are large at most points
arc.sp       ``reltol=1e-5``                              transistor-level reference for the solver
============ ============================================ ===========================================================

Each run folder holds a ``.spiceinit`` with ``ngbehavior=hsa`` and ``ng_nomodcheck``, the mode that the kit's spinit sets for the combined models, and ``num_threads=1``. ``OMP_NUM_THREADS`` is also set to 1, because parallel runs come from the process pool. ``wr_singlescale`` writes one time column, and ``appendwrite`` lets the lines and loop passes of a chunk append to one file.

A chunk is one ngspice process in batch mode. The probe of a cell is one chunk, each group's refinement lines are one chunk, and each group's DC sweep and charge lines are one chunk, named CELL.probe, CELL.GROUP.refine and CELL.GROUP. Chunks run in a pool of ``--jobs`` workers, each in a folder under build/CORNER/runs that is deleted and rewritten on each run. A folder keeps deck.sp, the ngspice log ngspice.out and the text outputs (probe.txt, dc.txt, charge.txt).

A run fails with ``SpiceError`` naming the deck when ngspice is missing, when its log holds a known failure message (which is read before the exit status, so the first error line of the log is reported), when it exits non-zero (reporting the last lines of the log), or when an output file is missing, has a different row or column count from the one planned, or holds a non-numeric or non-finite value. The failure messages include errors, timestep too small, singular matrix, failed gmin or source stepping, no convergence, unknown subcircuits, models, parameters or commands, and element lines that ngspice ignored, since ngspice exits 0 after many of them. No value is ever filled in for a failed run, and no model file is written.

Model file
~~~~~~~~~~

The model of a cell is saved as build/CORNER/mcsm/CELL.npz, a NumPy archive with a JSON header. It is written to a temporary file and renamed, so an interrupted run leaves the previous file intact. Model files are build output and are never committed.

=================== ===============================================================================
entry               contents
=================== ===============================================================================
``header``          JSON text as a byte array, with the format name ``irstage-mcsm-2``, cell, corner, supply, temperature, inputs, outputs, inner ports, rails, groups (name, terminals, rails, devices, table names), netlist hash, code hash, table range, sample record and irstage version
``gN_axisK``        axis K of the current grid of group N (V)
``gN_qaxisK``       axis K of the charge grid of group N (V)
``gN_I_NAME``       DC current into group N at terminal or rail NAME (A)
``gN_Q_NAME``       charge of group N at terminal or rail NAME (C)
=================== ===============================================================================

The netlist hash is the first 16 hex digits of the SHA-256 of the netlist file. The code hash is the same over the code that decides a model's tables (cells.py, characterise.py, index.py, liberty.py, logic.py, model.py, ngspice.py, solver.py, spec.py and timing.py, which the range probe and the grids read) and the deck templates, so a model built by other code is known as such. The sample record holds the inside sample count, the samples inserted per group and axis, the DC point and charge line counts, the probed extremes per port, the wall time and the job count. ``load(path)`` raises ``ModelError`` on a missing file, a file that is not an archive, another format name or a missing entry. ``reusable(path, netlist)`` returns a model only when both hashes match, which is the rule by which the tests reuse a built model.

Interpolation
-------------

``Table(axes, values, names, label)`` interpolates multilinearly on a rectilinear grid. Trailing dimensions of ``values`` beyond the grid are interpolated together, so one table holds all terminals of a group. Each axis needs at least two finite, strictly ascending samples, the values must be finite and fit the axes, and there must be one name per axis.

``evaluate(points)`` returns the values and their gradients for a batch of points. The gradient is exact inside each grid cell. On a grid line it is the gradient of the cell above, and at the last sample that of the last cell. A point outside the grid raises ``OutOfTable``, whose message names the instance, cell and group, the port and its voltage, and the axis range.

Solver
------

A ``Circuit`` holds cell instances, resistors, grounded or floating capacitors and piecewise-linear voltage sources, which hold their last value. A port that is not connected becomes a separate node named after the instance and port. Resistors must be positive, capacitors must not be negative and source times must not descend. The circuit is solved as a batch. All members share the topology, while element values, sources, time and step size are kept per member.

Each node that no source drives obeys KCL. The current into the elements at a node is the sum of the group currents, the resistor currents and the time derivative of the group and capacitor charges. Integration uses BDF2 with variable steps, and the first step is backward Euler. Each step is solved by Newton iteration on the node voltages with the exact Jacobian of the tables, the conductance matrix plus the BDF2 coefficient times the capacitance matrix. The Newton start is a linear extrapolation of the last two points.

A step is accepted when Newton converges, the local truncation error is within its tolerance and no node moves more than 1.5 times the step move limit. The error estimate is a third of the largest difference between the solved and the extrapolated voltages, and it is not checked on the first step. A rejected step is halved. After acceptance the step is multiplied by the least of 2, 0.9 (tolerance / error)^(1/3) and 0.9 times the move limit over the node move, kept below the largest step, and cut at each source breakpoint. A member ends when it passes its stop time, or when its sources have reached their last points and each watched node has changed more slowly than the settling rate over three steps in a row, each at least half the largest step. One slow step is not enough, because a node also moves slowly at the top of a Miller bump. Without a watch list, all solved nodes are watched.

``solve_dc(circuit, guess, t=0.0)`` gives the operating point by Newton iteration with the same tables, at most 200 iterations, each update scaled to at most 0.2 V, converged when the largest update is below 1e-9 V. Both analyses add gmin from each node to ground.

=================== ============= =========================================================
constant            value         use
=================== ============= =========================================================
GMIN                1e-12 S       conductance from each node to ground
FIRST_STEP          0.05 ps       first time step
LARGEST_STEP        10 ps         largest time step
NEWTON_ITERATIONS   30            iterations before a step is rejected
NEWTON_TOLERANCE    1e-7 V        largest update at convergence
NEWTON_LIMIT        0.5 V         largest update per iteration
LTE_TOLERANCE       2e-4 V        local truncation error per step
STEP_VOLTS          0.01          step move limit as a share of the supply
HALVINGS            40            successive halvings before the run fails
MAX_STEPS           6000          time points stored per member, past which the run fails
SETTLED_RATE        1e6 V/s       settling rate of watched nodes
SETTLED_STEPS       3             slow steps in a row that end a run
=================== ============= =========================================================

``SolverError`` is raised when Newton fails at the operating point, when the step is halved too often (naming the member and time), and when the stored points run out.

Timing measurement
------------------

Thresholds and the slew derate are read from the header of the corner's kit Liberty. An input ramp of slew *s* runs from rail to rail in *s* times the derate divided by the gap between the slew thresholds of its edge as a fraction of the swing, which is *s* / 0.6 for 20% and 80% and a derate of 1. The ramp starts at time zero.

The delay runs from the input's threshold crossing, taken from the ramp, to the output's last crossing of its threshold in the switching direction. The slew is the time between the output's last crossings of the lower and upper slew thresholds, divided by the derate.

``measure_edges(model, output, cases, slews, loads, thresholds)`` solves all cases over all slew and load pairs as one batch. A case names the switching input, the levels of the other inputs and the input edge. The output drives a grounded load capacitor, and the side inputs are held at their rails. A case that leaves an input unset or does not switch the output raises ``SolverError``. The start is the DC point from a guess with the inputs at their levels, the output at its logic value and the inner ports at half the supply. The transient watches the output only. The result holds a delay and a slew table of shape (slews, loads) per case.

``pin_charge(model, pin, state, vdd)`` settles the model with the pin at ground and at the supply, the other inputs held, and returns the difference of the pin charge between the two.

``transistor_arcs(cell_name, corner_name, output, cases, thresholds, run_dir, netlist=None, jobs=None)`` measures the same delays and slews in ngspice on the project's netlist, with the same ramps, the load on the named output and 1 fF on any other, at a fixed step of 1/4000 of the stop time. The measurement is ngspice's own: ``meas tran`` statements in the deck's control block take the input's last threshold crossing, the delay from it to the output's last crossing of its threshold, and the time between the output's last crossings of the slew thresholds, and append one row per case to measured.txt. The transition is divided by the derate in Python. Nothing of the solver's measurement code is shared, so a fault there shows as a difference. A measurement that fails names its case, and the run gives no number. The input crossing is checked against the computed time and fails when it lies further away than the larger of 0.1% of the ramp and 0.05 ps.

The tests compare the solver with it within the ``[stage]`` transistor bound of spec/limits.toml (5% or 2 ps, whichever is larger): on the B input of nand2_1 at three slew and load points at least 5% away from every index point, and on every arc of both cells a tenth of the way (in log) into each of the four outermost cells of the starting index and near the middle of the range, more than 2% from every index point and every midpoint that refinement may add.

Quasi-static check
~~~~~~~~~~~~~~~~~~

A slow input into a light load moves the output along the DC transfer curve, so the delay there rests on the DC current tables. ``irstage.quasistatic`` holds the output at half the supply, a current sample, and again at 0.48125 of the supply, between samples, and sweeps each switching input, in each side state, through a band either side of its switching point (the input at which the output current changes sign, found by an ngspice sweep from rail to rail) in 2 mV steps. The band is the larger of 150 mV and the input's travel between its threshold and the output's at the slowest index slew into the smallest load, from transistor runs, plus 20 mV. The model's output current comes from a DC solve with the inner ports settled, and ngspice's from a ``.dc`` of the whole cell (deck transfer.sp, reltol 1e-6). The error is referred to the input: the current difference divided by the model's slope in input voltage. The bound is what the stage bound allows at the slowest index slew, the larger of 2 ps and 5% of the transistor-level delay at 1.5 ns and 0.5 fF times the ramp rate, the tighter of the two input edges (1.44 mV at tt where the 2 ps floor decides). The switching point itself is no test, because it lies next to a gate sample where the interpolation error is zero.

On the tt models of commit dc1a8c2 the worst errors were 0.30 mV for inv_4 A, 0.41 mV for nand2_1 A and 0.30 mV for nand2_1 B, at either output level (a scratch run of the test's body). With the refinement switched off in a copy of the code (the base axes alone) the test gave 4.27, 8.33 and 4.29 mV and failed.

Liberty
-------

``build(corner_name, cell_names, build_dir="build", jobs=1)`` reads each model, checks that its supply is the corner's and that its netlist hash is that of the cell's netlist, checks that the output folder is writable, solves the cells in a pool of up to ``--jobs`` worker processes and writes build/CORNER/irstage_CORNER.lib with the library name irstage_CORNER. Each cell's line is printed as it ends, and the library keeps the cells in the order given. The first failing cell or a Ctrl-C stops the pool.

Header and area
~~~~~~~~~~~~~~~

The header is parsed with liberty-parser from the kit Liberty of the corner, up to its first cell. It must hold the time, voltage and capacitive load units, the nine threshold and derate attributes and at least one operating condition. A missing or garbled entry fails. The written library copies the technology, delay model, bus naming style, nominal conditions, units, thresholds, the ``default_`` attributes, the voltage maps, the operating conditions and, when present, the normalized driver waveform with its template, which each cell then names as its rise and fall driver waveform. The wire-load defaults are dropped, and so are ``default_arc_mode`` and ``default_constraint_arc_mode``, which are legal only under the kit's ``define`` statements. No table value is read from a kit file.

The cell area is the width times the height of the cell's ``SIZE`` in the kit LEF, and a missing, repeated or garbled macro fails.

Index
~~~~~

======== ======= ======================================================
index    points  spacing
======== ======= ======================================================
slew     14      geometric from 5 ps to 1.5 ns to start with
load     13      geometric from 0.5 fF to the largest load of the cell to start with
======== ======= ======================================================

The largest load of a cell follows from a 1.5 ns limit on the output slew, from the cell's model at the corner being written. All arc cases are solved at the fastest index slew into a 50 fF trial load, and the largest load is 0.9 times the trial load times the ratio of the limit to the slowest output slew, on the assumption that output slew grows in proportion to load. After the full tables are solved, a cell whose output slew passes the limit by more than 0.1% fails the build.

Each cell's index is then refined where linear interpolation between index points would miss. Every case is solved at the middle of every slew interval, of every load interval and of every grid cell, and the difference from the mean of the neighbouring table entries is taken as a share of the sign-off's arc bound (5% or 2 ps, from signoff/irstage.limits.toml). Where a share passes 0.5, the middle of that slew or load interval becomes an index point, a cell's centre counting against the direction whose edges miss more, and the check runs again on the new points, at most four rounds. The other half of the bound is left to the model. Solved points are kept, so a round solves only what is new. An index that still misses after four rounds, or a solved value that is not finite, fails the build. Each table states its own ``index_1`` and ``index_2``, and each distinct pair of indices has its own ``lu_table_template`` with those indices, named by its size (``delay_template_16x17``, with a suffix where two pairs share a size). ABC's Liberty reader stops on an assertion (sclLiberty.c, ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)``) when a table's index length differs from its template's, and a test has yosys-abc read the written library.

Arcs and pins
~~~~~~~~~~~~~

The output pin holds one ``timing`` group per input and per side state that makes the input switch the output. It carries ``timing_sense`` for that state, ``timing_type`` combinational, ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``, and a ``when`` and ``sdf_cond`` for the state. The B arc of nand2_1, for example, has ``when : "A"`` and ``sdf_cond : "A == 1'b1"``. A single-input cell has neither.

=========== ===================================================================================
pin         attributes
=========== ===================================================================================
input       ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` (all equal), ``max_transition`` at the largest slew
output      ``function``, ``max_capacitance`` at the cell's largest load, the timing groups
both        ``related_power_pin`` VPWR, ``related_ground_pin`` VGND
VPWR        ``pg_type`` primary_power, ``related_bias_pin`` VPB
VGND        ``pg_type`` primary_ground, ``related_bias_pin`` VNB
VPB, VNB    ``pg_type`` nwell and pwell, ``physical_connection`` device_layer
=========== ===================================================================================

The pin capacitance is the largest settled charge change from ``pin_charge`` among the side states in which the pin switches an output, divided by the supply. Those states hold the Miller charge and leave no inner node floating. Rise and fall carry the same value, because the settled charge does not depend on the direction. The writer refuses non-finite values, tables of the wrong shape, negative transitions, indices that are not strictly ascending or start below zero, and unknown directions, senses or supply pin types. Negative delays are written as they are. Index and table values are written in the header's units with 10 significant digits.

Sign-off and CI
---------------

signoff/irstage.toml configures the external signoff tool. It includes the locked signoff/irstage.limits.toml with the kind, kit, corners and limits, lists the tt library, names the six library cells of the plan and gives the netlist path cells/sky130/{cell}.spice. A run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that each failure stands in signoff/pending.

Each row of signoff/pending is a key of two or three colon-separated parts and a reason. Keys starting with ``irstage:`` name checks of the signoff tool, and keys starting with ``plan:`` name parts of the project's plan. ``irstage.pending.read(path)`` fails on a missing file, a row without a reason, a garbled key or a repeated key. No accuracy gate may stand on the list. A row whose key has a part arcs, reference, kit-median, unseen-points or timed-paths is a gate, and a test fails when one is present. A second test requires that each cell named in a pending Liberty row is one of the library cells. The specification's bounds stand in spec/limits.toml, which is locked, and ``spec.limit(section, key)`` reads one and fails on a missing or non-numeric entry.

================= ===============================================================
make target       action
================= ===============================================================
``lib``           characterise ``CELLS`` and write the library for each of ``CORNERS`` (tt)
``models``        characterise only
``test``          ``pytest -q`` on all tests, one pytest-xdist worker per CPU (or ``JOBS``)
``check``         ``lib``, then the tests marked ``ngspice``
``signoff``       ``lib``, then ``signoff run signoff/irstage.toml``
``plots``         exits 1, because plots are not built
``clean``         removes build
================= ===============================================================

The targets that run Python first make the virtual environment .venv with Python 3.11 and install the package into it. ``JOBS`` sets the worker count; when it is empty the command's own default applies, the CPUs in the process's affinity mask.

.ci/run works from a clean state and fails on the first error.

==== ===============================================================================
step action
==== ===============================================================================
1    set ``PDK_ROOT`` and ``PDK`` if unset, check for ngspice, sta, yosys, yosys-abc, signoff, make and python3.11, try apt-get for make, ngspice and yosys when one is missing, and stop if any is still missing
2    check that the kit exists, then remove .venv and build
3    ``make .venv/installed``, ``make lib`` and ``make test``, each timed
4    print signoff/pending
5    run ``signoff run signoff/irstage.toml``, print the step times, and fail unless the last line is SIGNOFF PASS or SIGNOFF OPEN
==== ===============================================================================

The tests that run ngspice are marked ``ngspice`` and need the kit. They reuse the tt models in build only when both the stored netlist hash and the stored code hash match, and otherwise characterise both cells in a temporary folder. The Liberty tests write small libraries with the kit header and have OpenSTA, Yosys and yosys-abc read them. OpenSTA runs tcl/read_lib.tcl, which fails on any warning, and the ABC test fails on an assertion, a non-zero exit, a file it cannot open, or its refusal of a library with fewer than three cell classes.
