irstage reference manual
========================

Design
------

irstage characterises sky130A standard cells as multi-port current source models (MCSM) in ngspice, times each cell driving a capacitive load with the project's transient solver, and writes the results as NLDM Liberty. The model follows "A Multi-port Current Source Model for Multiple Input Switching Effects in CMOS Library Cells" (Amin et al., DAC 2006). A cell model has a port on each signal pin and on each inner net of the netlist. The current and the charge into a port are sums over device-group tables, and a group table has at most three voltage axes (gate, drain and source) because the body sits at its rail.

The release characterises six cells at the tt corner (sky130_fd_sc_hd__inv_4, nand2_1, nor3_1, a22oi_1, mux2i_1 and einvp_1), checks every model against ngspice, at unseen voltage points for its currents and over a full swing for its pin capacitance, and writes the Liberty of all six (``LIB_CELLS`` in the Makefile). Every part of the plan that is not built yet has a row of its own in signoff/pending.

Data flows in one direction through these steps:

============ ========================= ========================================= ==============================================
step         code                      input                                     output
============ ========================= ========================================= ==============================================
netlist      ``irstage.cells``         cells/sky130/CELL.spice                   flattened cell with pins, inner ports and device groups
characterise ``irstage.characterise``  cells, corner, kit device models          current and charge tables per group and leakage per input vector in build/CORNER/mcsm/CELL.npz
check        ``irstage.checks``        model file, netlist, kit device models    current and pin-capacitance errors in build/CORNER/checks/CELL.json
solve        ``irstage.solver``        model file, input ramps, load capacitor   threshold crossings of a batch of cases
measure      ``irstage.timing``        crossings, kit Liberty thresholds         delay and output slew at each index point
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

``python -m irstage COMMAND --corner CORNER CELL...`` runs one command on the named cells.

================ ==========================================================================================
command          action
================ ==========================================================================================
``characterise`` characterises the cells together, their ngspice runs in one pool, and writes BUILD/CORNER/mcsm/CELL.npz
``liberty``      writes BUILD/CORNER/irstage_CORNER.lib from the models
``check``        runs the current and pin-capacitance checks on the built models and writes BUILD/CORNER/checks/CELL.json
``study``        sets the sample count of every device group from the development draw and writes cells/sky130/samples.toml
``report``       writes reports/characterisation.md from the models, checks and sample study of BUILD
``stage``        times stage cases with the solver, and with ``--transistor`` or ``--gate`` in ngspice too
================ ==========================================================================================

=============== =============== ===============================================
option          default         meaning
=============== =============== ===============================================
``--corner``    required        corner name from the table above
``--build``     build           build folder (BUILD)
``--jobs``      CPUs allowed    parallel ngspice processes or Liberty workers; the default is the number of CPUs in the process's affinity mask, so taskset is honoured
``--reuse``     off             ``study`` only: take a study model already built from the same netlist at the same count, whatever code made it
``--timing``    required        ``report`` only: build folder whose models each ran alone on two workers, for the wall times
``--run``       required        ``report`` only: the run that the report names as the source of its figures
=============== =============== ===============================================

The corner, the cell netlists (found under cells/sky130 of the package's checkout, whatever the working folder), the kit and the write access to the build folders are checked before any run. A failure of the project's own checks, of ngspice or of a file ends the command with one line on stderr naming the file or key, and exit status 1. Ctrl-C stops the ngspice processes and the Liberty workers, starts no further chunk, and ends with exit status 130. ``liberty`` prints one line per cell as it ends. ``--help`` lists every option with its default, the known corners and the known cells.

``check`` refuses a model whose netlist hash or code hash differs from the current ones. It exits 1 when a cell misses a bound, unless the cell stands in signoff/pending under the key ``irstage:model:CELL/CORNER``, and it also exits 1 when a cell so listed passes, so that a stale row cannot stay. ``report`` refuses a timing model that was not made with ``--jobs 2`` and one cell in the run.

Cells
-----

The cells are the project's netlists in cells/sky130, built from sky130_fd_pr devices with the device types, widths and lengths of the kit cell of the same name. Each netlist holds one subcircuit per stage and a top subcircuit that carries the kit's cell name and pin order and instantiates the stages. Widths and lengths are written in micrometres, because the kit's model library sets ``.option scale`` to 1 um.

======= ============== ====== ======================== ============= ==============================================
cell    inputs         output function                 stages        inner ports
======= ============== ====== ======================== ============= ==============================================
inv_4   A              Y      ``!A``                   xinv          none
nand2_1 A, B           Y      ``!(A&B)``               xnand         xnand.sn
nor3_1  A, B, C        Y      ``!(A|B|C)``             xnor          xnor.pab, xnor.pbc
a22oi_1 A1, A2, B1, B2 Y      ``!(A1&A2 | B1&B2)``     xaoi          xaoi.sna, xaoi.snb, xaoi.sp
mux2i_1 A0, A1, S      Y      ``!(A0&!S | A1&S)``      xinv, xmux    S_N, xmux.sn0, xmux.sn1, xmux.sp0, xmux.sp1
einvp_1 A, TE          Z      ``!A`` when TE high      xinv, xdriver TE_N, xdriver.sn, xdriver.sp
======= ============== ====== ======================== ============= ==============================================

mux2i_1 and einvp_1 are two stages each. An inverter of the select or enable drives S_N or TE_N, which gates the second stage and is a model port like every series-stack node. Z of einvp_1 floats while TE is low. In a22oi_1 the n stacks have A2 and B2 next to ground and the p network has A1 and A2 next to the supply. The select devices of mux2i_1 and the enable devices of einvp_1 sit next to the rails.

Reading and flattening
~~~~~~~~~~~~~~~~~~~~~~

``read_cell(path, cell)`` joins continuation lines, drops comments and parses the subcircuits. Control cards outside a subcircuit are skipped, while an element outside a subcircuit, a dot card inside one, subcircuit parameters, repeated ports, a second definition and a missing or mismatched ``.ends`` all fail with the file and line.

Every element must be an ``X`` instance. An instance of a model whose name starts with ``sky130_fd_pr__`` and contains ``fet`` is a device with four nodes (drain, gate, source, body) and positive ``w`` and ``l``. Its other parameters are kept and passed into the group decks. Any other instance is a subcircuit and is expanded in place, with its inner nets named by the instance path (``xnand.sn``). Nets of the top subcircuit keep their own names (``S_N``, ``TE_N``). Each instance in the top subcircuit is a stage.

The flattened cell must satisfy these rules, and the reader raises ``NetlistError`` when one is broken:

* A rail (VPWR, VPB, VGND, VNB) that is used is a pin.
* The body of each device is on a rail, and each model is an nfet or a pfet.
* Each pin touches a device, and each inner net touches at least two device terminals.

A signal pin that reaches no channel terminal is an input, and one that reaches a channel is an output. The inner ports are the nets that are not pins, sorted by name.

Device groups
~~~~~~~~~~~~~

Devices that share all terminals form a group, so parallel fingers are one group. The key is the model, the gate, the body and the unordered pair of channel nets. A group is named by polarity, gate and the two channel nets in sorted order, and where two groups would share a name the model and body are appended. The group's terminals are its gate and channel nets without the rails, in that order, and they are the axes of its tables. The rails it touches are recorded beside them.

======= ========================== ===================== ========= =======
cell    group                      axes                  rails     devices
======= ========================== ===================== ========= =======
inv_4   ``n_A_VGND_Y``             A, Y                  VGND, VNB 4
inv_4   ``p_A_VPWR_Y``             A, Y                  VPWR, VPB 4
nand2_1 ``n_A_Y_xnand.sn``         A, Y, xnand.sn        VNB       1
nand2_1 ``n_B_VGND_xnand.sn``      B, xnand.sn           VGND, VNB 1
nand2_1 ``p_A_VPWR_Y``             A, Y                  VPWR, VPB 1
nand2_1 ``p_B_VPWR_Y``             B, Y                  VPWR, VPB 1
nor3_1  ``n_A_VGND_Y``             A, Y                  VGND, VNB 1
nor3_1  ``n_B_VGND_Y``             B, Y                  VGND, VNB 1
nor3_1  ``n_C_VGND_Y``             C, Y                  VGND, VNB 1
nor3_1  ``p_A_VPWR_xnor.pab``      A, xnor.pab           VPWR, VPB 1
nor3_1  ``p_B_xnor.pab_xnor.pbc``  B, xnor.pab, xnor.pbc VPB       1
nor3_1  ``p_C_Y_xnor.pbc``         C, Y, xnor.pbc        VPB       1
a22oi_1 ``n_A1_Y_xaoi.sna``        A1, Y, xaoi.sna       VNB       1
a22oi_1 ``n_A2_VGND_xaoi.sna``     A2, xaoi.sna          VGND, VNB 1
a22oi_1 ``n_B1_Y_xaoi.snb``        B1, Y, xaoi.snb       VNB       1
a22oi_1 ``n_B2_VGND_xaoi.snb``     B2, xaoi.snb          VGND, VNB 1
a22oi_1 ``p_A1_VPWR_xaoi.sp``      A1, xaoi.sp           VPWR, VPB 1
a22oi_1 ``p_A2_VPWR_xaoi.sp``      A2, xaoi.sp           VPWR, VPB 1
a22oi_1 ``p_B1_Y_xaoi.sp``         B1, Y, xaoi.sp        VPB       1
a22oi_1 ``p_B2_Y_xaoi.sp``         B2, Y, xaoi.sp        VPB       1
mux2i_1 ``n_A0_Y_xmux.sn0``        A0, Y, xmux.sn0       VNB       1
mux2i_1 ``n_A1_Y_xmux.sn1``        A1, Y, xmux.sn1       VNB       1
mux2i_1 ``n_S_N_VGND_xmux.sn0``    S_N, xmux.sn0         VGND, VNB 1
mux2i_1 ``n_S_S_N_VGND``           S, S_N                VGND, VNB 1
mux2i_1 ``n_S_VGND_xmux.sn1``      S, xmux.sn1           VGND, VNB 1
mux2i_1 ``p_A0_Y_xmux.sp0``        A0, Y, xmux.sp0       VPB       1
mux2i_1 ``p_A1_Y_xmux.sp1``        A1, Y, xmux.sp1       VPB       1
mux2i_1 ``p_S_N_VPWR_xmux.sp1``    S_N, xmux.sp1         VPWR, VPB 1
mux2i_1 ``p_S_S_N_VPWR``           S, S_N                VPWR, VPB 1
mux2i_1 ``p_S_VPWR_xmux.sp0``      S, xmux.sp0           VPWR, VPB 1
einvp_1 ``n_A_Z_xdriver.sn``       A, Z, xdriver.sn      VNB       1
einvp_1 ``n_TE_TE_N_VGND``         TE, TE_N              VGND, VNB 1
einvp_1 ``n_TE_VGND_xdriver.sn``   TE, xdriver.sn        VGND, VNB 1
einvp_1 ``p_A_Z_xdriver.sp``       A, Z, xdriver.sp      VPB       1
einvp_1 ``p_TE_N_VPWR_xdriver.sp`` TE_N, xdriver.sp      VPWR, VPB 1
einvp_1 ``p_TE_TE_N_VPWR``         TE, TE_N              VPWR, VPB 1
======= ========================== ===================== ========= =======

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

``kit_cell(cell)`` reads the cell from the kit's SPICE netlist of its library with the same reader. ``compare_with_kit(own, kit)`` returns a list of differences, which is empty when the two agree. It compares pin names and order, inputs and outputs, the device count per model, width and length (rounded to 1e-6 um), and the devices gated by each pin. When all of these agree it also searches for a renaming of the inner nets that maps one device list onto the other, by colour refinement and backtracking. A search that passes 200,000 steps is reported as a difference. Inner net names of the kit play no part.

tests/test_cells.py compares each of the six cells with the kit's netlist at run time and requires no difference. For the four later cells it also checks the stages, the inner ports and the terminals of every group, and for mux2i_1 and einvp_1 that S_N and TE_N are driven by the first stage alone and read only by gates of the second.

Characterisation
----------------

``characterise_cells(cell_names, corner_name, build="build", jobs=None, inside=None, netlists=None, log=print)`` characterises several cells in one pool of ngspice runs, so that no core waits on a single cell. ``inside`` is one sample count for every group, or None for the counts of cells/sky130/samples.toml, and ``netlists`` maps a cell to a netlist other than its own. ``characterise(cell_name, corner_name, build="build", jobs=None, inside=None, netlist=None, log=print)`` does the same for one cell.

The runs come in two rounds. The first holds each cell's range probe, refinement lines and leakage operating points, which need nothing from one another. The second holds the DC sweeps and charge lines, whose axes follow from the first round. Each round starts its chunks longest first, by an estimate from their point and line counts. The code hash is taken before the first run, so an edit made while ngspice runs cannot pass for the code that ran. The model files are saved when both rounds are done.

Range probe
~~~~~~~~~~~

The probe is a transistor-level transient of the whole cell at the fastest index slew, with the smallest index load on each output. Each switching input ramps from rail to rail in the time that the kit header's slew thresholds give the fastest slew, starting at 20 ps, and the run continues 300 ps past the ramp at a fixed 0.05 ps step. The cases are:

* Each input alone, rising and falling, under each side state that makes it switch an output.
* A pin that the output function lacks (TE of einvp_1) alone, rising and falling, under every state of the other inputs.
* Each pair of inputs switching together in the same direction, under each state of the other inputs for which the pair switches the output. Only neighbouring pins were paired at first, and mux2i_1 with A0 and S together then went 21 mV past the probed range (design review table, R56).

Each output and each inner port is recorded. The table range runs from the lower of ground and the lowest probed voltage less 0.2 V, to the higher of the supply and the highest probed voltage plus 0.2 V. The probed extremes and the range are kept in the model file.

Grids
~~~~~

Each current axis starts from a base axis. Ground and the supply are samples of it, and the group's inside count spans them evenly. Beyond each rail the base axis continues at Vdd/16 whatever the count, until it covers the range, with at least two samples beyond each rail and an even count on each side, so a count chosen inside the rails leaves the overshoot band alone. Gate axes are built the same way as drain and source axes, because a single sample beyond a rail missed the current of an overshooting gate by 2.4% of peak (design review table, R22). The solver never extrapolates, and a voltage outside the table range stops it with an error.

Inside the rails the base axis is then refined from measured interpolation error. Linear interpolation along the base step overestimates a device's current near its threshold, where the current is most convex in gate-source voltage, and a slow input edge crosses the output threshold with both devices in that region (see the design review table, R34). Each group therefore first runs refinement lines in ngspice: every terminal is swept from ground to the supply at the fine step, with the other terminals held at every base sample inside the rails. The fine step cuts each base step into ceil(128 / (count - 1)) parts (``fine_count``), so it is Vdd/128 at 5, 9 and 17 samples. An interval of the base axis is halved wherever linear interpolation along any of its lines misses any terminal or rail current by more than 0.15 mV times the group's largest slope dI/dV over the lines, and halving repeats down to the fine step. At 0.3 mV inv_4 at ss missed the quasi-static bound (design review table, R37). The tolerance is an input-referred voltage, because the quasi-static check below judges the model in the same terms. Every axis of a group is refined this way, source and drain axes included, and the number of samples inserted on each axis is kept in the model file.

Sample counts
~~~~~~~~~~~~~

The inside count of each group (samples from ground to the supply, rails included) is read from cells/sky130/samples.toml, which holds a table per corner and cell (``[tt.sky130_fd_sc_hd__nand2_1]``) with one odd count of at least 3 per group name. A missing file, cell or group, or a count that breaks this rule, stops the run before any ngspice run. The file is part of the code hash.

``irstage study`` (irstage/samples.py) writes the file and keeps the counts of cells and corners that it did not study. It characterises the named cells with every group at 5, 9 and 17 samples in turn (13 samples refined to Vdd/132 and cost more DC points than 17, so it is not a candidate), under BUILD/CORNER/study/insideN, and runs the current check on the development draw and the pin-capacitance check on each model. It also solves the development stage cases (tests/cases/stages/tried.toml, development.toml and light.toml) on the models of each count, against one transistor-level run of them, and times the enable edges of the three-state cells (TE rising with A at either level, at 150 ps and 500 ps into 0.6 fF and at 1.23 ns into 0.5 fF) against ngspice runs of the cell's netlist in which Z starts at the rail opposite its driven level. A group takes the smallest count at which its own current error, the cell's current error and the cell's worst capacitance case all lie within half their bounds, and at which every development stage case that the cell drives, and every enable edge, lies within three quarters of its bound (the stage bound, and the arc bound for the enable edges). The other half of the current and capacitance bounds is left to the gate draw and to the sum of several groups at a pin. The stage and enable figures are the same kind of figure as the gate's and the sign-off's, on other points, and a quarter of their bound is left to those points, because at 5 samples nand2_1's development cases reached 0.99 of the bound while its Liberty missed by 1.04 at nearby points (design review R103). The light-load cases in light.toml switch every input of every cell but einvp_1's TE on both edges at 36, 150 and 500 ps into 0.5 fF and 0.6 fF, inside the lightest index cell of every cell, and every pair of nand2_1 and a22oi_1 at 120 ps and offsets of 25 ps, because an output there is loaded mostly by its own capacitance, which the charge grid sets. A point that the model cannot settle, or a capacitance case without a model figure or still settling in ngspice, counts as a miss at that count, and a group that meets the rule at no count stops the study. The figures go to BUILD/CORNER/study/samples.json with the code hashes of the models they came from, and the counts in use with their errors are in reports/characterisation.md. Note that the count mostly sets the charge grid, whose held axes take every second inside sample, and the points at which the refinement lines are held. Inside the rails the current grid is set by the refinement tolerance, so the count moves the current error little, while the capacitance error grows as the count falls.

DC current
~~~~~~~~~~

Each terminal and rail of the group is driven by a voltage source, and the devices are placed directly in the deck with their parameters. Refined axes are not evenly spaced, which a ``.dc`` sweep cannot step, so each terminal source is in series with a sample map: a B source whose voltage is ``pwl`` of an index source, mapping index k to sample k of the axis and index -1 to 0 V. One ``.dc`` statement sweeps the index sources of the axes after the first, the last axis innermost, in steps of one. A ``foreach`` loop steps the first axis (the gate) by altering its own source. Outside the DC sweep every index sits at -1, so the charge lines drive the terminals through their own sources alone. The currents of all terminal and rail sources are written with the terminal voltages, and the current signs are reversed so that the tables hold current into the group. Every written terminal voltage is checked against its grid sample when the file is read, which catches a wrong sweep order or a wrong map.

Charge lines
~~~~~~~~~~~~

A charge line ramps one terminal along its charge axis while the others are held. The ramp starts the axis's smallest spacing below it and ends the same spacing above it, so the end samples lie away from the turning points. It holds for 100 steps, rises in 400 ps, falls in 400 ps and holds for 100 steps, with 400 steps a ramp (``RAMP_STEPS``). Lines of 50 ps differed by up to 2% from slower ones, and the difference shrinks as the ramp slows. At 400 ps and 1000 steps a ramp, two lines four times apart in speed agreed within 0.25% (runs of 2026-12-19, design review table, R23). That comparison was not repeated at 400 steps, where the test below holds the lines to 0.5%. The transient starts from the DC point of the first value, and the output is linearised to the step so that the rising and falling samples sit at equal voltages.

BSIM4 charges are quasi-static, so at equal voltage the DC current cancels between the two halves of the ramp, and half the difference of rising and falling current is the displacement current. Dividing it by the ramp rate gives dQ/dV, which is integrated over voltage by the trapezoid rule and read at the axis samples, for each terminal and rail.

The charge grid is built from the base axes, not the refined ones, because capacitance varies far more smoothly than current. It keeps the last base axis whole and thins the earlier axes to the ends, ground, the supply and every second sample counted from ground. The lines are:

1. Lines along the last axis, at each point of the thinned grid of the earlier axes.
2. For each earlier axis, from the second last to the first, lines along it at each thinned point of the axes before it, with the later axes at 0 V.

Each line is taken relative to its sample nearest 0 V, and the charge at a grid point is the sum of one line per axis, so each charge table is zero with all terminals at 0 V. Tests ramp lines of nand2_1's groups in T and in 4T and require the same charge within 0.5% for every terminal, and compare the pin charge of the settled model with the integrated pin current of the whole cell in ngspice.

Leakage
~~~~~~~

Leakage is not read from the tables, because subthreshold current changes tenfold in about 90 mV and interpolation across a grid cell is far off. ``irstage.leakage`` runs one ngspice ``op`` of the whole cell per input vector, every input at a rail and the first input the most significant, all in one deck (leakage.sp). The current drawn from each rail source is stored in the model file with its state, positive where the source delivers current into the cell. A missing, garbled or reordered row, or an input more than 1 uV off its level, fails the run.

A test compares the operating point with a second simulation at one state of inv_4 (A low) and one of a22oi_1 (A1 and B1 low, A2 and B2 high). The second simulation is a transient that switches every input into the state from the opposite level in 100 ps, holds it to 20 ns, and averages each rail current with ``.meas`` from 10 ns to the end. The average from 15 ns must agree with it within 0.1% of the largest rail current, or the run has not settled. The supply power and every rail current above 1% of the largest must agree within the ``leakage_pct`` bound of spec/limits.toml. A second test repeats the operating points of inv_4 with tolerances a hundred times tighter and requires the same currents within 0.1% of the largest.

The leakage decks run at a gmin of 1e-16 S (``LEAKAGE_GMIN``) instead of ngspice's default, because at 1e-12 S the conductance across the junctions carries most of the current: with A low, inv_4 at tt drew 7.69 pA from VPWR, of which 7.24 pA left through VNB across the drain junctions of the four n devices, against 0.49 pA with gmin at 1e-18 S (scratch runs of leakage.sp on the current netlist). At 1e-15 S the smallest state of a22oi_1 (every input low) still moved by 5.2% against 1e-17 S, and at 3e-16 S and 1e-17 S the operating point of einvp_1 with its output floating failed gmin stepping. A test requires every state's power of inv_4 and a22oi_1 to move by less than the ``leakage_pct`` bound when gmin drops a hundredfold, and another compares the leakage stored in the inv_4 model file with the second simulation.

ngspice runs
~~~~~~~~~~~~

Each deck is filled from a template in irstage/decks, and a template field without a value fails. Every deck but the leakage decks sets ``gmin`` to ``irstage.ngspice.GMIN``, 1e-12 S, which is ngspice's default and the value of the sign-off's decks. ngspice places it across every device junction, so the tables hold it too, and the solver adds no conductance of its own. The transient decks use Gear integration, because the trapezoidal method can ring on the currents of nodes held by ideal sources.

=============== ============================================ ===========================================================
deck            options                                      use
=============== ============================================ ===========================================================
probe.sp        ``reltol=1e-4``                              range probe, which needs only the voltage extremes, and the range adds a margin to them
group.sp        ``reltol=3e-5 abstol=1e-12 vntol=1e-7``      refinement lines, DC sweeps and charge lines, where the charge is half the small difference of two currents that are large at most points
leakage.sp      ``reltol=1e-6 abstol=1e-16 vntol=1e-9``      leakage, whose currents are a few pA, far below the default abstol of 1 pA
cell_points.sp  ``reltol=1e-6 abstol=1e-14 vntol=1e-8``      current check of the whole cell, also with ``itl1=500 itl2=500``
group_points.sp ``reltol=1e-6 abstol=1e-14 vntol=1e-8``      current check of the device groups, also with ``itl1=500 itl2=500``
pin_charge.sp   ``reltol=1e-5``                              pin-capacitance check
arc.sp          ``reltol=1e-5``                              transistor-level reference for the solver
transfer.sp     ``reltol=1e-6 abstol=1e-14 vntol=1e-8``      quasi-static check
=============== ============================================ ===========================================================

Each run folder holds a ``.spiceinit`` with ``ngbehavior=hsa`` and ``ng_nomodcheck``, the mode that the kit's spinit sets for the combined models, and ``num_threads=1``. ``OMP_NUM_THREADS`` is also set to 1, because parallel runs come from the process pool. ``wr_singlescale`` writes one time column, and ``appendwrite`` lets the lines and loop passes of a chunk append to one file.

A chunk is one ngspice process in batch mode. Loading the device models costs about as much as the whole sweep of a small group, so the groups of up to two terminals share one run per round, and a three-terminal group has runs of its own. A cell has these chunks:

===================== ====== ===============================================================
chunk                 round  contents
===================== ====== ===============================================================
CELL.probe            first  range probe
CELL.leakage          first  one operating point per input vector
CELL.refine           first  refinement lines of every group of up to two terminals
CELL.GROUP.refine     first  refinement lines of one three-terminal group
CELL.groups           second DC sweeps and charge lines of every group of up to two terminals
CELL.GROUP            second DC sweep and charge lines of one three-terminal group
===================== ====== ===============================================================

In a shared run each group is placed on nets of its own, prefixed ``g0_``, ``g1_`` and so on, and its output files carry the same prefix. A run of a single group keeps its names unprefixed. When its lines are done, a group's terminals go back to 0 V and stay there while the later groups of the run are ramped. Chunks run in a pool of ``--jobs`` workers, each in a folder under build/CORNER/runs that is deleted and rewritten on each run, and the pool records each chunk's wall time. A folder keeps deck.sp, the ngspice log ngspice.out and the text outputs (probe.txt, leakage.txt, refineK.txt, dc.txt, charge.txt).

A run fails with ``SpiceError`` naming the deck when ngspice is missing, when its log holds a known failure message (which is read before the exit status, so the first error line of the log is reported), when it exits non-zero (reporting the last lines of the log), or when an output file is missing, has a different row or column count from the one planned, or holds a non-numeric or non-finite value. The failure messages include errors, timestep too small, singular matrix, failed gmin or source stepping, no convergence, unknown subcircuits, models, parameters or commands, and element lines that ngspice ignored, since ngspice exits 0 after many of them. No value is ever filled in for a failed run, and no model file is written.

Model file
~~~~~~~~~~

The model of a cell is saved as build/CORNER/mcsm/CELL.npz, a NumPy archive with a JSON header. It is written to a temporary file and renamed, so an interrupted run leaves the previous file intact. Model files are build output and are never committed.

=================== ===============================================================================
entry               contents
=================== ===============================================================================
``header``          JSON text as a byte array, with the format name ``irstage-mcsm-3``, cell, corner, supply, temperature, inputs, outputs, inner ports, rails, groups (name, terminals, rails, devices, table names), netlist hash, code hash, table range, sample record, irstage version and leakage (per input vector, the state and the current drawn from each rail, in A)
``gN_axisK``        axis K of the current grid of group N (V)
``gN_qaxisK``       axis K of the charge grid of group N (V)
``gN_I_NAME``       DC current into group N at terminal or rail NAME (A)
``gN_Q_NAME``       charge of group N at terminal or rail NAME (C)
=================== ===============================================================================

The netlist hash is the first 16 hex digits of the SHA-256 of the netlist file. The code hash is taken the same way over everything that decides a model's tables, so a model built by other code is known as such. It covers cells.py, characterise.py, index.py, leakage.py, liberty.py, logic.py, model.py, ngspice.py, spec.py and timing.py (which the range probe and the grids read), the deck templates group.sp, leakage.sp and probe.sp, and cells/sky130/samples.toml. The checks' own decks decide no table and are left out.

==================== ===============================================================================
sample record        contents
==================== ===============================================================================
``inside``           inside count per group
``inserted``         samples inserted by refinement, per group and axis
``dc_points``        DC points over all groups
``charge_lines``     charge lines over all groups
``runs``             ngspice runs of the cell
``probe``            lowest and highest probed voltage per port
``ngspice_seconds``  wall time of the cell's own ngspice runs, summed
``seconds``          wall time of the whole run, every cell in it
``jobs``             worker count
``cells_in_run``     cells characterised in the same run
==================== ===============================================================================

``load(path)`` raises ``ModelError`` on a missing file, a file that is not an archive, another format name or a missing entry. ``reusable(path, netlist)`` returns a model only when both hashes match, which is the rule by which the tests reuse a built model.

Interpolation
-------------

``Table(axes, values, names, label)`` interpolates multilinearly on a rectilinear grid. Trailing dimensions of ``values`` beyond the grid are interpolated together, so one table holds all terminals of a group. Each axis needs at least two finite, strictly ascending samples, the values must be finite and fit the axes, and there must be one name per axis.

``evaluate(points)`` returns the values and their gradients for a batch of points. The gradient is exact inside each grid cell. On a grid line it is the gradient of the cell above, and at the last sample that of the last cell. A point outside the grid raises ``OutOfTable``, whose message names the instance, cell and group, the port and its voltage, and the axis range.

Solver
------

A ``Circuit`` holds cell instances, resistors, grounded or floating capacitors and piecewise-linear voltage sources, which hold their last value. A port that is not connected becomes a separate node named after the instance and port. Resistors must be positive, capacitors must not be negative and source times must not descend. The circuit is solved as a batch. All members share the topology, while element values, sources, time and step size are kept per member.

The tables of every model in use are stacked once into one array of axes and one of values, which all circuits of the process index. A circuit's layout holds one row per table of each instance: its kind, its axis count, where its axes and values begin, its grid strides and the circuit node of each axis. One compiled function (``irstage.kernel``, numba) evaluates every table of every instance at a member's node voltages in one pass, finding each cell by bisection and taking the value and exact gradient by nested linear interpolation, and stamps the resistors and capacitors. ``Circuit.evaluate`` applies it to a batch of rows, and the DC solve uses it so. The transient integrates each member in turn, start to end, in another compiled function, so no member waits on another and a batch costs its members' steps and no more. numba compiles both functions on their first call, which took 31.8 s in a process of its own in the run of reports/solver-speed.md and 40 to 60 s in earlier CI runs on a 2.0 GHz Xeon, and keeps them in irstage/__pycache__; ``solver.warm()`` loads or compiles them before a pool forks its workers, so each worker has them.

Each node that no source drives obeys KCL. The current into the elements at a node is the sum of the group currents, the resistor currents and the time derivative of the group and capacitor charges. Integration uses BDF2 with variable steps, and the first step is backward Euler. Each step is solved by Newton iteration on the node voltages with the exact Jacobian of the tables, the conductance matrix plus the BDF2 coefficient times the capacitance matrix. The Newton start is a linear extrapolation of the last two points.

A step is accepted when Newton converges, the local truncation error is within its tolerance and no node moves more than 1.5 times the step move limit. The error estimate is a third of the largest difference between the solved and the extrapolated voltages, and it is not checked on the first step. A rejected step is halved. After acceptance the step is multiplied by the least of 2, 0.9 (tolerance / error)^(1/3) and 0.9 times the move limit over the node move, kept below the largest step, and cut at each source breakpoint. A member ends when it passes its stop time, or when its sources have reached their last points and each watched node has changed more slowly than the settling rate over three steps in a row, each at least half the largest step. One slow step is not enough, because a node also moves slowly at the top of a Miller bump. Without a watch list, all solved nodes are watched. With an empty watch list a member runs to its stop time, which must then be given, and ``transient(..., longest=...)`` lowers the largest step of one run.

Each member gathers as it goes: the last rising and the last falling time through each level asked for (``levels``, pairs of node and voltage, interpolated linearly between accepted steps as ``crossing`` does on a waveform), the lowest, highest and final voltage of each node, its end time, and for each node the charge and energy that the elements on it took. The charge is the trapezoid integral of the table and resistor current plus the change of the table and capacitor charge, and the energy the trapezoid integral of voltage times that current plus the charge changes times the mean voltage of each step. Each table also holds its group's rails after its terminals, evaluated at accepted steps only, so a run gathers the charge that each rail of each instance gives its groups in the same way (``Result.rails`` and ``rail_charges``). A record of every step (``record=True``, the default) keeps the times and all node voltages for ``waveform``, and is refused when batch times steps times nodes would pass ``RECORD_BYTES``. The Liberty, the stage timing and the pin-capacitance check run without it, so their memory grows with the batch alone. When members fail, the error named is that of the member that failed after the fewest tried steps, which a batch run in step would meet first.

``solve_dc(circuit, guess, t=0.0, members=None)`` gives the operating point by Newton iteration with the same tables. Each iteration moves every node by at most 0.2 V and keeps it inside the range that every table on it covers. A node between two devices that are off carries picoamperes, so Newton from a plain guess takes volt-sized steps there. A temporary shunt from every solved node to its starting guess therefore leads such a node to its operating point. It starts at 1e-3 S, falls by a decade to 1e-15 S and is then removed, with up to 200 iterations at each value, and a member has converged when its largest update is below 1e-9 V. A singular matrix (a node without a DC path) and a member that has not converged without the shunt raise ``SolverError``, naming the member and node where known.

Neither analysis adds a conductance to ground of its own, because the tables already hold ngspice's gmin across every junction. A further 1e-12 S to ground pulled the floating p-stack nodes of nor3_1 with A and C high and B low from 1.799 V to 1.207 V (DC solves on the tt model with both values).

=================== ================ =========================================================
constant            value            use
=================== ================ =========================================================
FIRST_STEP          0.05 ps          first time step
LARGEST_STEP        10 ps            largest time step
NEWTON_ITERATIONS   30               iterations before a step is rejected
NEWTON_TOLERANCE    1e-7 V           largest update at convergence
NEWTON_LIMIT        0.5 V            largest update per iteration
LTE_TOLERANCE       2e-4 V           local truncation error per step
STEP_VOLTS          0.01             step move limit as a share of the supply
HALVINGS            40               successive halvings before the run fails
MAX_STEPS           6000             accepted steps per member, past which the run fails
RECORD_BYTES        256 MiB          largest record of every step of a batch
SETTLED_RATE        1e6 V/s          settling rate of watched nodes
SETTLED_STEPS       3                slow steps in a row that end a run
DC_LIMIT            0.2 V            largest move of one node in one DC iteration
DC_ITERATIONS       200              DC iterations at each shunt value
DC_TOLERANCE        1e-9 V           largest DC update at convergence
DC_SHUNTS           1e-3 to 1e-15 S  shunt values toward the guess, a decade apart, before none
=================== ================ =========================================================

``SolverError`` is raised when Newton fails at the operating point, when the step is halved too often (naming the member and time), when a member takes more than its steps, and on a singular matrix in the transient (a node without a path). A node that leaves a table raises ``OutOfTable`` as ``Table.evaluate`` does.

Model checks
------------

Each model is held to two bounds of spec/limits.toml against ngspice runs of the project's netlist. The runs use the kit's device models at the model's corner, and a model of another netlist or supply is refused.

================================ ===================================================== =====================================
check                            figure                                                bound
================================ ===================================================== =====================================
current at unseen points         worst current error over the cell points and over     2% of the cell's peak output current (``current_unseen_pct_of_peak``)
                                 the points of each group
pin capacitance                  worst capacitance error over every case               5% of the ngspice figure or 0.1 fF, whichever is larger (``pin_capacitance_pct``, ``pin_capacitance_ff``)
================================ ===================================================== =====================================

Current at unseen points
~~~~~~~~~~~~~~~~~~~~~~~~

``irstage.currents.check_cell(cell_model, netlist, run_dir, jobs=None, seed=GATE_SEED)`` compares currents at voltage points that no table sample shares. The points are drawn with NumPy's default generator, seeded with the seed and the CRC-32 of the cell name, so each cell has points of its own and a rerun has the same ones. The gate draw (seed 5011) passes or fails a model. The development draw (seed 8123) is the one that the sample study uses, so the counts are never set on the gate points.

Every coordinate lies strictly inside the rails and at least a quarter of the local interval away from every sample of every current axis of that port, over all groups. It is rounded to 1 uV before it enters a deck, and a value that misses is drawn again, up to 1000 times. The draw holds 200 points on the pins (inputs and outputs) and 200 on the terminals of each group. Each set also gets 50 band points with one coordinate beyond a rail, inside the table range, whose error is reported beside the bound and not held to it.

The cell points hold the pins at the drawn voltages and leave the inner nodes free. In ngspice (cell_points.sp) each pin source is a B source that maps one index source to the drawn values, and a single ``.dc`` sweep steps the index over every point. In the model the inner ports are settled by ``solve_dc`` from half the supply, and a point that fails in its batch is solved again alone, so that it gets a reason of its own. The group points hold every terminal of a group. All groups of the cell are placed on nets of their own in one deck (group_points.sp) and compared with their tables directly. ngspice must hold every voltage within 1 nV of its drawn value, and its rows must come in index order.

The peak output current is the largest current into an output over every input vector with the output held at ground and at the supply, from the same ngspice run as the cell points. The bound applies to the worst point of the cell set and to that of each group set. A point that the model cannot settle, or a group point outside its table, fails the check.

Pin capacitance
~~~~~~~~~~~~~~~

``irstage.pincap.check_cell(cell_model, netlist, run_dir, jobs=None)`` measures the capacitance of each input over its full swing, in every state of the other inputs, rising and falling apart. The Z pin of einvp_1 is measured in the same way with TE low, in both states of A. ngspice (pin_charge.sp) ramps the pin rail to rail in 1 ns, from 0.1 ns, with the other inputs held and the outputs unloaded, and ``.meas`` integrates the current of the pin's source to 20 ns. For its own cases Z is driven through 1 mOhm from its source, and otherwise it is left on 1e18 Ohm. The capacitance is the charge over the swing, so a falling case is positive too. The pin must sit within 1 mV of its rail at both ends of the run.

The charge taken over the last 2 ns must stay within 2% of the case's bound, or the case fails as unsettled. It is not held to zero, because a stack node charged through a source follower still creeps after 100 ns (nand2_1 A rising with B low).

The model runs the same ramp in the solver from a DC start to 20 ns, with steps of at most 100 ps and no early end. Its charge is the change of the pin's table charge plus the time integral of the pin's table current. The current term carries the charge that a disabled output passes through a device that is on to the inner node behind it. Cases that drive the same nodes are solved as one batch, and a batch that fails is solved again case by case. A case that the solver cannot finish is a miss with its reason.

Check command
~~~~~~~~~~~~~

``irstage check`` runs both checks on each named cell, in run folders under build/CORNER/runs/checks, and writes build/CORNER/checks/CELL.json. The file holds the seed, the peak and where it flows, the worst point and every unsettled point of the cell set, of the band and of each group, every capacitance case with its model and ngspice figures, error, bound and tail, and the time taken. The log gives one line for the cell and one per group of the current check, each capacitance case that is over its bound, unsettled or without a figure, and one summary line for the capacitance check. The cell line ends in ``passed`` or in ``failed, over the bound:`` with the sets that missed.

``make accuracy`` runs the check on every cell of ``CELLS``, and .ci/run runs it after ``make lib``. reports/characterisation.md gives the errors measured in the run that it names.

The planted fault tests/faults/nand2_vout_reversed.patch, marked on its first line as a deliberate test bug, reverses every nand2_1 current table along Y and leaves the axis ascending. Its ``[[fault]]`` entry in signoff/irstage.toml characterises nand2_1 again with the patch applied, runs ``irstage check`` on it and expects ``failed, over the bound``, so the fault must fail by the bound and not by a crash. A test reverses the tables of the built nand2_1 model in memory and requires the check to fail with a worst error over the bound.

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

On the tt models of commit dc1a8c2, with 17 samples inside the rails on every group, the worst errors were 0.30 mV for inv_4 A, 0.41 mV for nand2_1 A and 0.30 mV for nand2_1 B, at either output level (a scratch run of the test's body). With the refinement switched off in a copy of the code (the base axes alone) the test gave 4.27, 8.33 and 4.29 mV and failed.

Liberty
-------

``build(corner_name, cell_names, build_dir="build", jobs=1)`` reads each model, checks that its supply is the corner's and that its netlist hash is that of the cell's netlist, checks that the output folder is writable, solves the cells in a pool of ``--jobs`` worker processes and writes build/CORNER/irstage_CORNER.lib with the library name irstage_CORNER. The pool's tasks are pieces of cells, not whole cells, so a cell with many arc cases cannot hold one worker while another idles: a cell's largest load and, for a three-state cell, its disable pull, then for each index round the members of each arc case in batches of at most ``LARGEST_BATCH`` (1000, and ``DISABLE_BATCH``, 200, for disable arcs, which keep a record), then its pin capacitances. The parent keeps each cell's index and starts its next round once every task of the round has come back. Each worker loads a model once. Each cell's line is printed as it ends, and the library keeps the cells in the order given. The first failing task or a Ctrl-C stops the pool. ``cell_view`` makes one cell's view the same way in a single process.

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

The largest load of a cell follows from a 1.5 ns limit on the output slew, from the cell's model at the corner being written. All combinational and enable arc cases are solved at the fastest index slew into a 50 fF trial load, and the largest load is 0.9 times the trial load times the ratio of the limit to the slowest output slew, on the assumption that output slew grows in proportion to load. After the full tables are solved, a cell whose output slew passes the limit by more than 0.1% fails the build.

Each cell's index is then refined where linear interpolation between index points would miss. Every case is solved at the middle of every slew interval, of every load interval and of every grid cell, and the difference from the mean of the neighbouring table entries is taken as a share of the sign-off's arc bound (5% or 2 ps, from signoff/irstage.limits.toml). Where a share passes 0.5, the middle of that slew or load interval becomes an index point, a cell's centre counting against the direction whose edges miss more, and the check runs again on the new points, at most four rounds. The other half of the bound is left to the model. Solved points are kept, so a round solves only what is new. An index that still misses after four rounds fails the build, naming the case that misses most, and so does a solved value that is not finite. An arc listed in signoff/pending as ``liberty-arc:CELL/CORNER:PIN-OUTPUT@WHEN/TIMING_TYPE`` (``@always`` for a cell without side inputs) is solved on the index but does not refine it. Once the index holds, its own worst share is taken, and the arc is left out of the library while that share passes 0.5. A listed arc that interpolates within 0.5 fails the build, because its row must be removed, and so does a row that names no arc of the cell. Each table states its own ``index_1`` and ``index_2``, and each distinct pair of indices has its own ``lu_table_template`` with those indices, named by its size (``delay_template_16x17``, with a suffix where two pairs share a size). ABC's Liberty reader stops on an assertion (sclLiberty.c, ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)``) when a table's index length differs from its template's, and a test has yosys-abc read the written library.

Arcs and pins
~~~~~~~~~~~~~

The output pin holds one ``timing`` group per input and per side state that makes the input switch the output, leaving out the states that turn a three-state output off. It carries ``timing_sense`` for that state, ``timing_type`` combinational, ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``, and a ``when`` and ``sdf_cond`` for the state. The B arc of nand2_1, for example, has ``when : "A"`` and ``sdf_cond : "A == 1'b1"``. A single-input cell has neither. A pin can have side states of both senses: S of mux2i_1 is non-unate as a pin, and its arc with ``when : "A0&!A1"`` is positive_unate while the one with ``when : "!A0&A1"`` is negative_unate.

A three-state output (Z of einvp_1) has ``three_state : "!TE"`` and its capacitance with the driver off: the largest charge that a 2 ns ramp of Z over its swing draws through the pin with TE low, among the levels of A, divided by the supply, from a solver run that ends 18 ns after the ramp or once settled. The charge is taken from a run rather than from the settled charge of the Z port, because the device gated by A stays on and Z charges the inner stack node behind it: 1.60 fF for einvp_1 at tt, of which the Z port holds 0.85 fF. Its timing tables are indexed by the capacitor on Z alone, while OpenSTA adds Z's own capacitance to the load at which it reads them, so OpenSTA times every einvp_1 arc slow, most at the lightest loads, and does not agree with the solver for einvp_1. Its enable pin has a ``three_state_enable`` group (positive_unate, TE rising) and a ``three_state_disable`` group (negative_unate, TE falling) per side state. As in OpenSTA, the rise tables of an enable arc are Z to 1 and of a disable arc 0 to Z, so the enable arc with ``when : "!A"`` and the disable arc with ``when : "A"`` fill the rise tables, and the other two the fall tables.

An enable arc starts with the output held at the rail opposite the level it is driven to for the DC solution alone, as an initial condition holds a node, because a disabled output sits wherever leakage leaves it. It is then measured as a combinational arc. A disable arc loads the output with its capacitor and with a resistor to that opposite rail, and starts from the operating point with the driver on. Its delay runs from the enable pin's threshold to the last time the current out of the cell at the output falls through a tenth of its enabled value, which the solver takes as minus the tables' current into the cell at the output and the derivative of the cell's charge there, along a record of the run. Its transition is the output's move under the pull, between the slew thresholds of the move from its enabled level to the pulled rail. A disable arc without a pull has no end and fails.

The pull is chosen per cell and corner. After the driver turns off, the pull still draws the output's own charge C_own through the pin. With a load C_load beside it, the pin current starts at C_own / (C_own + C_load) of its enabled value and decays with R (C_own + C_load), so it stays above a tenth for R (C_own + C_load) ln(10 C_own / (C_own + C_load)), which is largest, (10 / e) R C_own, at C_load = (10 / e - 1) C_own. The pull is the resistance that holds this to the floor of the arc bound (2 ps), R = 0.2 e ps / C_own, 0.34 kOhm for einvp_1 at tt, so the end point marks the driver's turn-off. The driver then runs saturated against the pull, far from its rail, and its current follows its gates alone. Under a weak pull it would run in its linear region near its rail, where its current follows the output that the pull and the load move: at 82.7 kOhm, which leaves every enabled output within 10% of its rail, the end point at a 10 ps slew came 307 ps after TE's threshold into 0.5 fF and 76 ps into 50 fF, not monotonic in load, and the index could not be refined. tests/test_threestate.py compares both disable arcs at a 10 ps TE slew into 5 fF with ngspice, which measures the pin current through a 0 V source at Z and the output's move with its own ``meas`` statements on the cell's netlist.

=========== ===================================================================================
pin         attributes
=========== ===================================================================================
input       ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` (all equal), ``max_transition`` at the largest slew
output      ``function``, ``max_capacitance`` at the cell's largest load, the timing groups; a three-state output also ``three_state`` and its capacitance
both        ``related_power_pin`` VPWR, ``related_ground_pin`` VGND
VPWR        ``pg_type`` primary_power, ``related_bias_pin`` VPB
VGND        ``pg_type`` primary_ground, ``related_bias_pin`` VNB
VPB, VNB    ``pg_type`` nwell and pwell, ``physical_connection`` device_layer
=========== ===================================================================================

The pin capacitance is the largest settled charge change from ``pin_charge`` among the side states in which the pin switches an output, divided by the supply. Those states hold the Miller charge and leave no inner node floating. A data pin of a three-state cell is measured with the output off instead (A of einvp_1 with TE low), and an enable pin in the states in which it turns the output on and off. Rise and fall carry the same value, because the settled charge does not depend on the direction. The writer refuses non-finite values, tables of the wrong shape, negative transitions, indices that are not strictly ascending or start below zero, and unknown directions, senses or supply pin types. Negative delays are written as they are. Index and table values are written in the header's units with 10 significant digits.

Stage check
-----------

``python -m irstage stage [--transistor | --gate] [--playback] [--report RUN] [--only NAME]... CASE...`` reads stage case files and times every case. A case is a driver cell with one or more switching inputs, an RC net from its output to a far end, a lumped load and receivers at the far end. The corner is named by the case, and the models are read from BUILD/CORNER/mcsm, where their netlist and code hashes must match. The command prints delay and slew at the driver's output and at the far end. With ``--transistor`` it runs the same stages in ngspice and prints both forms with the worst error. ``--gate`` does the same, writes BUILD/stage/gate.json and exits 1 when a case misses the stage bound. ``--report RUN`` runs every case batched and alone in both forms, the two-input cases again at zero offset in ngspice, checks every slew and total load against the index found from the models and against the development cases, and writes reports/stage.md and its figures to BUILD/stage/report.json. ``--playback`` plays every case back in ngspice on the models' own tables beside the solver, and with ``--gate`` also judges the playback and writes BUILD/stage/playback.json. ``--playback --report RUN`` writes reports/playback.md and its figures to BUILD/stage/playback-report.json instead of the stage report.

``python -m irstage speed --run RUN [--before LIBRARY WHENCE] CASE...`` is the solver's benchmark. It solves the stage cases in one process on one core, batched by structure and then one case a batch, and runs them in ngspice in the gate's chunks. It does the same with nand2_1's first arc case over the index of BUILD/tt/irstage_tt.lib. It then runs, one after another, the tasks of the first index round of every cell that the Liberty's pool would hand its workers, reached through the tasks that come before them (the cell's largest load and a three-state output's pull), and measures with Python's tracemalloc the peak memory of the largest batch of the cell with most ports. It also compiles the kernel once in a process of its own with an empty numba cache. ngspice's transient time is the ``rusage trantime`` figure that each process prints before it quits. With ``--before`` the command writes the library of LIBRARY's cells from the build's models to BUILD/speed/irstage_tt.lib and sets every timing table value of it against LIBRARY, written from the same models by the code that WHENCE names. It writes reports/solver-speed.md and its figures to BUILD/speed/speed.json.

Case files
~~~~~~~~~~

A case file holds one ``[[case]]`` table per case, and case names are unique across the files of one command. Times are in ps, capacitances in fF and resistances in ohms.

==================== ===================================================================================
key                  meaning
==================== ===================================================================================
``name``             case name
``corner``           corner name
``driver``           driver cell
``output``           driver output, optional for a cell with one output
``input``            array of ``{ pin, edge, slew_ps, offset_ps }``; edge is rise or fall, the first input's offset is 0
``side``             level 0 or 1 of every driver input that does not switch
``net``              ``{ kind = "none" }``, ``{ kind = "pi", c1_ff, r_ohm, c2_ff }`` or ``{ kind = "ladder", r_ohm, c_ff, sections }``
``load_ff``          lumped capacitance at the far end, 0 or more
``receiver``         optional array of ``{ cell, pin, side, load_ff }``: a cell whose pin is on the far end, its other inputs held at the side levels and its output loaded by load_ff
==================== ===================================================================================

A ladder has ``sections`` equal pi sections of the total resistance and capacitance, each a series resistance R/N with C/2N at both ends, so that the inner nodes carry C/N. A pi model puts C1 at the driver and C2 at the far end. A missing or garbled key, an unknown cell, pin or corner, an input that switches twice, a side level other than 0 or 1, a case whose output does not switch, and a driver whose side levels turn a three-state output off end the command with one line that names the file, the case and the key.

Arrivals and delay
~~~~~~~~~~~~~~~~~~

The offset of an input is the time from the first input's threshold crossing to its own, so a positive offset means a later input. Each input is a saturated ramp from rail to rail whose slew is taken between the library's slew thresholds. The first input crosses its threshold at a reference time, which is 20 ps past the largest of each input's ramp share before its threshold plus the magnitude of its offset, so that no ramp starts before zero whatever the offsets' signs. The solver's sources are placed by ``solver_sources`` and the transistor deck's by ``deck_arrivals``, which share no code.

Delay runs from the controlling input's threshold crossing to the output threshold. The controlling input is found by applying the inputs in the order of their arrivals and taking the one after which the output holds its final value. That is the later of inputs that must all switch and the earlier of inputs that each suffice, so the delay does not fall toward zero as the offset grows. The solver's delay is taken from the crossing time that the case gives, not from its own sources, so a fault in its stimulus shows as an error. Slew is the time between the slew thresholds divided by the slew derate. Both are measured at the driver's output and at the far end, which are the same node when there is no net.

Solver form
~~~~~~~~~~~

The cases that share a corner, a driver, its output, a net kind with its section count and the receivers' cells and pins form one circuit and are solved as one batch, whose element values, sources and side levels differ per member. The driver's inputs and the receivers' side inputs are sources, every other node is solved, and the receivers' outputs are loaded by their capacitors. The run starts from the DC operating point and ends once the sources have stopped and the driver's output, the far end and the receivers' outputs have settled.

Transistor form
~~~~~~~~~~~~~~~

Each chunk of up to six cases with one structure is one ngspice process (deck template stage.sp), with the project's cell netlists, ``reltol=1e-5`` and gear integration. Every case alters the input sources, net elements, loads and receiver side levels, runs its transient to a settling time with a largest step of 1/4000 of it, and measures with ``.meas``: each switching input's threshold crossing, and delay and slew at both ends. A case fails when two inputs cross more than 10 fs away from the case's offset apart, sign included, or when an input crosses more than 10 fs away from where the case puts it. The measured crossings of the gate lay within 0.5 fs, because ``.meas`` finds a ramp's crossing exactly between its breakpoints. A missing measurement, a slew that comes out zero or negative, and a crossing reported for an input that does not switch fail too. Chunks start largest first.

Playback form
~~~~~~~~~~~~~

The playback proves that the solver integrates the model, apart from whether the model is accurate. Each case is one ngspice process (deck template playback.sp) with the circuit of the transistor deck, but every cell is a subcircuit of its group tables, written by ``playback.cell_subcircuit`` under BUILD/CORNER/playback/CELL-DIGEST, where DIGEST is the first 16 hex digits of the SHA-256 of the model file, playback.py and playback.sp, so that new code never reads old tables. Folders of a cell with another digest are removed, table files are written once, and each subcircuit file, which names its tables by their paths, is written again on every run. A group's current into each terminal is an XSPICE table2D or table3D source (``order=2``), and each terminal's charge is a table voltage in fC across a 1 fF capacitor, whose current a 0 V source senses and an F source copies into the terminal. Table values are written to 17 significant digits, which give every double back exactly.

ngspice's table models interpolate the value multilinearly, but take each derivative in sample steps and divide it by the mean of the two neighbouring steps, which is the slope only on an evenly spaced axis. On the refined axes that Jacobian stopped Newton at the first time point. Each table axis therefore reads a node that a behavioural ``pwl`` source holds at the port voltage's sample number, and the tables' axes are the sample numbers 0, 1, 2 and so on. The value stays exactly multilinear in the port voltages and every derivative is exact.

ngspice loads every table again for each transient, at about 1 us a value, so a case gets a process of its own, and three cuts shrink the tables without changing a value that the run reaches. A pin driven by a source (every input of the driver and the receivers' held pins) gets no current or charge sources, because nothing could move with them. A pin held at a rail keeps the rail's sample and its two neighbours on its axes. Every other axis keeps the span of voltages that the solver reached on its node, extended down to ground, widened by ``SPAN_MARGIN`` (50 mV), rounded out to a multiple of ``SPAN_STEP`` (0.25 V) so that cases share their files, and one sample beyond each end. The span reaches ground because gmin stepping, by which ngspice finds the operating point, draws every node toward 0 V first; kept axes that began at 1.35 V and above on mux2i_1's p-stack nodes gave a singular matrix in eight gate cases. A playback that leaves the kept samples fails the range check below.

The deck runs at ``reltol=1e-5`` with a largest step of 0.1 ps. Three further options are needed. ``chgtol=1e-20`` makes ngspice's truncation error test see the table charges, which lie below its default of 1e-14 C. ``abstol=1e-8`` holds the sensed charge currents to about what the voltage tolerance of 1 uV gives at the largest step (1 fF over 0.1 ps is 0.01 S), because the default of 1 pA could not be met at a table's kink and ended runs with timestep too small. ``noopiter`` goes straight to gmin stepping for the operating point, because a stack node between two devices that are off (mux2i_1's xmux.sp0) gave a singular matrix on the first attempt, which the project's ngspice runner treats as a failure.

The solver's side runs with a local truncation error of 1e-5 of the supply (``stage.TIGHT_TOLERANCE``) and its own largest step of 10 ps; reports/playback.md gives the move of the first and of the longest case of each driver at finer steps. The playback runs to ``STOP_SHARE`` (1.1) times the later of the inputs' end and the solver's last output crossing of any threshold at the driver output and far end, plus ``STOP_MARGIN`` (50 ps). At that time, or at the solver's end where that comes first, every table-read node's voltage in the playback must lie within ``STATE_VOLTS`` (1 mV) of the solver's, so that nothing after the stop can differ, and the playback's lowest and highest voltage of each such node must lie inside the range that every kept table on it covers, because ngspice's table models hold the edge value outside it instead of failing.

The bound is the specification's playback bound, 1% of each of the four playback figures with no floor, together with the state check. The input crossings are measured and checked as in the transistor form. A case whose ngspice run fails, whose measurement is missing, or whose node leaves its tables is a miss that names the case and the cause, and the other cases run on.

Gate
~~~~

The gate's 144 cases were drawn from the tt models by ``python -m irstage.stagedraw`` in three parts, each file saying in its first line how it was made. tests/cases/stages/gate.toml holds the first 58 (seed 8801). For every cell, one case lies inside each of the four outermost cells of the Liberty index (slowest and fastest slew, lightest and heaviest load) on no net. The others drive the cell's net, a pi model or a ladder, into receivers from the six cells, and cover every input pin on both edges with the corner cases. nand2_1 has A and B rising together and falling together, and a22oi_1 the same for A1 with A2 and for A1 with B1, each at three offsets drawn from -60 ps to 60 ps. tests/cases/stages/gate-more.toml holds 44 more (``--more``, seed 8802), drawn after a review found that the first part put one edge only into each outermost cell and two of a22oi_1's six pairs only: every outermost cell of every cell on the other edge, the four remaining pairs of a22oi_1 at three offsets each, and for nand2_1 and a22oi_1 a pair inside each outermost cell at an offset within 5 ps of zero. Every slew and total load (lumped load, net and receiver pin capacitances) lies more than 2% away from every index point, every index midpoint and every value of the development cases (tests/cases/stages/development.toml, drawn with seed 4409 and ``--development``, which draws fewer offsets of each pair, and tests/cases/stages/tried.toml). tests/cases/stages/gate-light.toml holds 42 more (``--light-gate``, seed 8803), drawn from the models of 9 samples a group (einvp_1 17) after light.toml had set those counts, because no case of the first two parts had a middle slew into the lightest load cell: every input of every cell on both edges and every pair of nand2_1 and a22oi_1 on both edges at an offset drawn from -60 ps to 60 ps, each slew drawn from 20 ps to 800 ps and each load inside the lightest index cell, clear of the development cases of light.toml too. Two values of the first two parts lie within a margin of light.toml's, which came after them: gate03's load (0.588 fF) within 2% of 0.6 fF, and gate98's offset (-20.21 ps) within 1 ps of light04's. gate93's total load (7.415 fF) lies within 2% of a midpoint of a22oi_1's index from today's models (7.552 fF). reports/stage.md names every such value of its run. TE of einvp_1 switches in no gate case: stage cases of the three-state arcs stand in signoff/pending (plan:stage:three-state). The first two files were drawn from the models of 5 samples a group. Every index and pin capacitance of the models enters the draw, so a draw from today's models gives other cases, and the committed files stay as drawn.

The bound is the specification's stage bound, 5% of the ngspice figure or 2 ps, whichever is larger, on all four figures of every case. ``make stage`` runs the light-load development cases of tests/cases/stages/light.toml under the same bound and rules, although they are no unseen points, because no gate case has a middle slew into the lightest load cell. A case that misses fails ``make stage`` unless it stands in signoff/pending as ``stage:gate:CASE`` with its measured error; a case so listed that passes fails too. ``make stage`` also plays every gate case back, and a case whose playback misses its bound fails in the same way unless it stands as ``stage:playback:CASE``. A case whose driver or receiver has a model listed as a miss at its corner is left out and named. A row that names a case of no file in the run, or a case so left out, fails the gate. The solver prints each case as its batch ends and ngspice each chunk as it ends.

Sign-off and CI
---------------

signoff/irstage.toml configures the external signoff tool. It includes the locked signoff/irstage.limits.toml with the kind, kit, corners and limits, lists the tt library, names the six library cells of the plan, gives the netlist path cells/sky130/{cell}.spice and holds the planted faults nand2_vout_reversed and mis_offset_flipped as ``[[fault]]`` entries. The second flips the sign of the arrival offset in ``solver_sources`` alone and runs the stage gate on three nand2_1 cases with both inputs switching, which must fail by the bound. A run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that each failure stands in signoff/pending.

Each row of signoff/pending is a key of two or three colon-separated parts and a reason. Keys starting with ``irstage:liberty:`` name parts that the signoff tool checks, and keys starting with ``plan:`` name parts of the project's plan. A key ``irstage:model:CELL/CORNER`` names a model that misses a bound of the model checks, with its measured error as the reason. A key ``stage:gate:CASE`` names a case of the files that ``make stage`` runs (the gate and light.toml) that misses the stage bound, ``stage:playback:CASE`` one whose playback misses the playback bound, and ``stage:development:CASE`` or ``stage:review:CASE`` a case of the development or review files that does (tests/cases/stages/development.toml and review.toml, run by hand), each with its measured error. A key ``liberty-arc:CELL/CORNER:ARC`` names an arc left out of the Liberty because it misses, with its measured error. A key ``ci:time:STEP`` names a CI step over its budget line, with its measured time and the run that measured it. ``irstage check`` reads these rows. ``irstage.pending.read(path)`` fails on a missing file, a row without a reason, a garbled key or a repeated key. No accuracy gate may stand on the list. A row whose key has a part arcs, reference, kit-median, unseen-points or timed-paths is a gate, and a test fails when one is present. A second test requires that each cell named in a pending Liberty row is one of the library cells. The specification's bounds stand in spec/limits.toml, which is locked, and ``spec.limit(section, key)`` reads one and fails on a missing or non-numeric entry.

================= ===============================================================
make target       action
================= ===============================================================
``lib``           ``models``, then write the library of ``LIB_CELLS`` (the six cells) for each of ``CORNERS`` (tt)
``models``        characterise ``CELLS`` (the six cells) for each of ``CORNERS``
``accuracy``      ``irstage check`` on ``CELLS`` for each of ``CORNERS``, on the models already built
``stage``         ``irstage stage --gate --playback`` on tests/cases/stages/gate.toml, gate-more.toml, gate-light.toml and light.toml, on the models already built
``test``          ``pytest -q`` on all tests, one pytest-xdist worker per CPU (or ``JOBS``)
``check``         ``lib``, then the tests marked ``ngspice``
``signoff``       ``lib``, then ``signoff run signoff/irstage.toml``
``plots``         exits 1, because plots are not built
``clean``         removes build
================= ===============================================================

The targets that run Python first make the virtual environment .venv with Python 3.11, install the package into it, and compile the solver's kernel into numba's cache beside its source. ``JOBS`` sets the worker count; when it is empty the command's own default applies, the CPUs in the process's affinity mask.

.ci/run works from a clean state and fails on the first error.

==== ===============================================================================
step action
==== ===============================================================================
1    set ``PDK_ROOT`` and ``PDK`` if unset, check for ngspice, sta, yosys, yosys-abc, signoff, make and python3.11, try apt-get for make, ngspice and yosys when one is missing, and stop if any is still missing
2    check that the kit exists, then remove .venv and build
3    ``make .venv/installed``, ``make lib``, ``make accuracy``, ``make stage`` and ``make test``, each timed
4    print signoff/pending
5    run ``signoff run signoff/irstage.toml``, print the step times, and fail unless the last line is SIGNOFF PASS or SIGNOFF OPEN
==== ===============================================================================

The tests that run ngspice are marked ``ngspice`` and need the kit. They reuse the tt models in build only when both the stored netlist hash and the stored code hash match, and otherwise characterise the cells they need in a temporary folder. They reuse build/tt/irstage_tt.lib when it holds the six cells from current models and is newer than the package and signoff/pending, and otherwise write it again. tests/test_faults.py applies each planted fault with ``patch --dry-run`` and requires its first line to begin with "Deliberate test bug" and one ``[[fault]]`` entry per patch. The Liberty tests write small libraries with the kit header and have OpenSTA, Yosys and yosys-abc read them. OpenSTA runs tcl/read_lib.tcl, which fails on any warning, and the ABC test fails on an assertion, a non-zero exit, a file it cannot open, or its refusal of a library with fewer than three cell classes. ABC skips three-state cells, so it reads five of the six. tests/test_mapping.py has Yosys map tests/cases/designs/mux_of_gates.v onto the written library with ``abc -liberty`` and the script ``+strash;map;topo``, because ABC's default mapper stops with status B on a library without a buffer. The mapping fails unless Yosys exits 0, the netlist holds only cells of the library and at least one, a SAT proof finds the netlist equal to the design, and the library has three or more function classes, counted as ABC counts them: cells that are neither three-state, sequential nor ``dont_use``, grouped by input count and truth table in pin order.

``irstage liberty-report --lib LIB --signoff REPORT_JSON --reference CSV --log LIBERTY_LOG --run RUN`` writes reports/liberty.md from a written library, the sign-off's report.json and models/reference.CORNER.csv of that library, and the output of the ``irstage liberty`` run that wrote it. It fails when a cell of the library has no arc items, reference rows or log line, when the median over the CSV differs from report.json's by more than 0.01 points, or when the log's index sizes differ from the library's.
