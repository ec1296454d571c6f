Design review table
===================

Each finding of the plan's design review is listed with the case that fails without its fix, its severity, the fix in irstage, and the test or run that covers it. Where the part is not built yet, the pending row that holds it is named instead. R17 and R18 come from a second reading of the plan and the specification. R19 to R28 were found while the first two cells were built and reviewed, R29 to R33 come from the review of the changed plan, R34 to R45 from the review of the first landing and the work that followed it, R46 to R57 from the characterisation of the six cells and its review, R58 to R70 from the stage check and its review, R71 to R81 from the playback and its review, R82 to R91 from the solver kernel and its review, R92 to R102 from the Liberty of the six cells and its review, R103 from the light-load misses found after it, and R104 from OpenSTA's reading of einvp_1.

The figures of R1 to R16 come from the plan's design review, which ran scratch ngspice, Yosys and Icarus jobs outside this project, and are quoted from it. Figures marked as a review run come from scratch runs at the review of the first landing (code of 2026-12-19, before commit ba94dea), not from the build. Every other figure names the test, report or commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - inv_4 at tt, 5 ps ramp into 0.5 fF, drives Y to 2.38 V and -0.56 V, outside a table that stops near the rails, so the solver leaves the table at the first index point.
     - critical
     - Every axis extends to the range found by a transistor-level probe at the fastest index slew and the smallest index load, plus 0.2 V, with at least two samples beyond each rail on every axis, gate axes included (R22). Leaving the table raises an error that names the port and the voltage. The probe of the tt build on 2026-12-20 found 2.376 V and -0.558 V for inv_4 (model file of that build).
     - tests/test_stage.py (every arc of both cells at 5 ps and 0.5 fF; an input driven past the table raises), tests/test_characterise.py (axes hold the probed range and the base samples), tests/test_tables.py (points just past each end raise). ss and ff: pending rows irstage:liberty:ss/present and irstage:liberty:ff/present.
   * - R2
     - inv_4 leakage with A low read from the interpolated supply table gives -52 pA against 7.7 pA from ngspice.
     - high
     - Ground and the supply are samples of every axis, the refined ones included. Leakage comes from one ngspice operating point per input vector during characterisation and is stored in the model file, never read from a table. The Liberty carries no leakage_power yet.
     - tests/test_characterise.py (rails on every axis), tests/test_leakage.py (the operating point of one state of inv_4 and of a22oi_1 against a held transient averaged with .meas, within 5%). Liberty: pending row plan:characterisation:leakage.
   * - R3
     - Charge lines of 5-D stages at 13 samples need about 31,000 lines per stage and corner, and many ngspice processes each pay the model loading.
     - high
     - Groups of at most three terminals, lines along the last axis at every held point of a charge grid that keeps every second inside sample, one family along each earlier axis, and few ngspice processes: the groups of up to two terminals of a cell share one for their DC sweeps and lines, and each three-terminal group has one of its own (R40).
     - tests/test_characterise.py (a line ramped in T and in 4T agrees within 0.5%), reports/ci-times.md (point and line counts and wall time on two cores).
   * - R4
     - 13 uniform samples give 2.06% (inv_4) and 2.10% (nand2_1) of peak current at ff, over the 2% bound.
     - medium
     - The base count of each group is chosen by the sample study from the development draw of the unseen-point current check and of the pin-capacitance check, among 5, 9 and 17, as the smallest count whose errors stay within half their bounds, and refinement inserts samples where interpolation error along ngspice lines asks for them (R34). At tt every group took 5: the worst development error at 5 was 0.212% of peak at a group and 0.191% at the cell (both mux2i_1), and the worst capacitance case 0.47 of its bound (einvp_1, against 0.11 at 17), with 0.5 allowed (study run on commit 201460a, reports/characterisation.md). Inside the rails the refinement tolerance sets the current grid, so the count mostly sets the charge grid, and the study's figures barely move with it except for the capacitance. irstage has no ff models yet, so the ff figure is not reproduced here.
     - irstage check in CI (gate draw, every cell), tests/test_samples.py (the choice just inside and past its share, in both orders), reports/characterisation.md. ff: pending row irstage:liberty:ff/present.
   * - R5
     - One a22oi_1 instance exported as tent-weighted slices is 1,690 table3D instances, and eight playback cases take 10 minutes.
     - high
     - Every group table is at most 3-D, so each becomes one table2D or table3D source per terminal for its current and one for its charge, and the tables are cut to what a case can reach (R72, R77).
     - The playback gate in ``make stage``, reports/playback.md, reports/ci-times.md.
   * - R6
     - nand2_1 with both inputs falling and B ahead by the cell delay gives a delay from A of 0 to 4 ps, below what a 1% bound can resolve.
     - medium
     - Delay is measured from the controlling input, found by applying the inputs in the order of their arrivals: the later of inputs that must all switch, the earlier of inputs that each suffice. reports/playback.md gives the smallest delay and the smallest slew of the playback set with 1% of each.
     - tests/test_stage_cases.py (the controlling input of nand2_1 and a22oi_1 pairs in both orders of offset, and the hand case of a falling nand2_1 output with B late by d, whose delay runs from B's crossing d after A's), the stage gate (six nand2_1 and twelve a22oi_1 cases with two inputs switching), reports/playback.md.
   * - R7
     - Icarus keeps the specify defaults for COND entries, rejects INTERCONNECT without -ginterconnect and reads a 1 ps TIMESCALE wrongly.
     - high
     - Not built yet.
     - Pending rows plan:datasheet:sdf and plan:datasheet:icarus.
   * - R8
     - ABC's default mapper fails with status B on a library without a buffer while Yosys exits 0.
     - high
     - The mapping test runs abc -liberty with the classic script (+strash;map;topo) and fails unless Yosys exits 0 and the netlist holds only library cells.
     - tests/test_mapping.py.
   * - R9
     - A CCS vector with its time index doubled and its values halved keeps its charge, so a charge check alone passes it.
     - medium
     - Not built yet.
     - Pending rows plan:liberty:ccs and plan:faults:ccs_time_doubled.
   * - R10
     - einvp_1 with TE low and 5 fF on Z sits where leakage leaves it, so neither enable nor disable arc crosses a threshold.
     - high
     - Enable arcs start with Z held at the opposite rail for the DC solution alone. Disable arcs load Z with a pull to the opposite rail and end on the pin current (R17, R92). A disable case without a pull fails.
     - signoff arcs (enable arcs against ngspice), tests/test_threestate.py (a capacitor-only disable fails, both disable arcs against ngspice at a 10 ps slew).
   * - R11
     - A sign flip planted in shared case code moves the solver, playback and transistor deck alike, so nothing fails.
     - medium
     - The solver's sources are placed by ``solver_sources`` and the transistor deck's by ``deck_arrivals``, which share no code, and the solver's delay runs from the crossing time that the case gives. The transistor run measures each input's crossing with ``.meas`` and fails when two inputs are not the case's offset apart, sign included. The planted fault flips the sign in ``solver_sources`` alone.
     - signoff's faults check (mis_offset_flipped on gate15, gate16 and gate18 fails by 2.43, 1.77 and 3.25 of the bound in a run of the patched copy), tests/test_stage_cases.py (a measured table with the second input's offset reversed fails and names the offset).
   * - R12
     - Reversing the vout axis array makes it descend, so every point raises and the fault is counted as a crash.
     - medium
     - A descending axis is refused as garbled input when a table is made. The planted fault tests/faults/nand2_vout_reversed.patch reverses the current values of nand2_1 along Y in the characteriser and keeps the axis ascending, and its [[fault]] entry runs the current check, which fails with "failed, over the bound" (a copy of the model flipped the same way gave 68.8% of peak at the cell and 114.2% at n_A_Y_xnand.sn, with every point settled).
     - tests/test_tables.py (descending and repeated axes refused), tests/test_currents.py (the flipped model fails by its bound), tests/test_faults.py (the patch applies and says what it is), signoff's faults check.
   * - R13
     - A pin-only nand2_1 model puts the delays from B, next to ground, 5 to 12% fast.
     - critical
     - The stack node is a port of the model, and each port's current and charge are sums of device-group tables of at most 3-D.
     - tests/test_stage.py (B rising and falling against transistor-level ngspice at three slew and load points off the Liberty index, and every arc near the four outermost index cells, 5% or 2 ps), signoff arcs on both cells.
   * - R14
     - nand2_1 with A and B switching together in 5 ps into 0.5 fF reaches 2.545 V on Y and -0.733 V on the stack node, beyond a range probed with single-input edges.
     - high
     - The probe also switches every sensitised pair of inputs together on both edges and records the inner ports.
     - tests/test_characterise.py (the probed range of nand2_1 holds the two-input overshoot), tests/test_stage.py (both inputs together at 5 ps and 0.5 fF stay in the table).
   * - R15
     - Ramping nand2_1's Y with the stack node unheld gives a charge that depends on the ramp speed (2.916 fC at 100 ps, 3.014 fC at 1.6 ns).
     - medium
     - Every terminal of a group is held by a source during its charge lines. The pin-only model is to be built from the group tables in Python.
     - tests/test_characterise.py (T against 4T within 0.5%). Pin-only model: pending row plan:study:alternatives.
   * - R16
     - The plan quoted 0.6% where the prototype gave -1.40% and +1.46%.
     - low
     - Figures in the documents name the run that made them.
     - reports/ci-times.md and reports/einvp-disable-study.md name their runs.
   * - R17
     - einvp_1 at tt with TE high and a 5 kOhm pull to the opposite rail settles Z at 0.992 V (A high) and 0.305 V (A low), so a point 10% of the supply from the rail is passed before TE moves, and a point 10% from the settled level comes up to 677 ps before TE's 50% crossing at a 1.5 ns slew, while the driver still carries 76% of its current.
     - high
     - The disable arc starts from the DC-settled output and ends when the current at the Z pin has fallen to 10% of its enabled value, in the solver and the transistor run alike. The pull is chosen per cell from the output's own capacitance (R92, R98), 0.34 kOhm for einvp_1 at tt.
     - reports/einvp-disable-study.md, tests/test_threestate.py.
   * - R18
     - Sample counts set from the error at the committed unseen points, and then gated on the same points, must pass by construction and leave other points unreported.
     - medium
     - Sample counts are to be chosen on a separate development draw, and the committed gate draw only passes or fails. A new gate draw is made if a gate draw ever shapes a grid.
     - tests/test_samples.py, tests/test_currents.py (the current check on its gate draw).
   * - R19
     - nand2_1 at tt, group n_A_Y_xnand.sn: Y ramped with A at 1.8 V and the stack node at 0.9 V gives charges up to 1.7% of the Y charge swing and 3.8% of the stack node's away from the table, which was assembled through the stack node at 0 V. With A at 0 V, a loop of four lines with Y from -1.125 V to -0.45 V and the stack node from 0 V to 0.9 V closes with 0.0045 fC on Y (1.9% of the 0.24 fC line). Each of its lines gives the same charge at reltol 3e-5 and 1e-7, and the lines along the stack node also with 400 ps and 1.6 ns ramps. The charges of the kit's devices are therefore not path independent where the drain junction is forward biased, and the method adds nothing measurable. The gate charge is path independent within 0.01%. Measured on 2026-12-19 with the lines of the covering test and of that loop.
     - low
     - None, because the fault lies in the device model beyond the rails. The charge tables answer to the pin-capacitance bound of the specification, and the assembly reproduces a line on its own path within 0.1%.
     - tests/test_characterise.py (a line off the assembly's path within the pin-capacitance bound, and a line on it within 0.1%).
   * - R20
     - nand2_1 pin A at tt: the mean over side states of the settled charge over the swing, about 1.74 fF, is 15% below the 2.056 fF seen whenever A switches Y (B high). With B low the stack node floats, and its DC state is one that leakage reaches only after microseconds.
     - medium
     - The pin capacitance is the largest settled charge over the swing among the side states in which the pin switches an output, so the Miller charge is in and no floating inner node is. Rise and fall carry the same value, because the settled charge of a state function does not depend on the direction. Rise and fall over a real input ramp, which differ by the Miller charge that arrives after the edge, are left to the pin-capacitance check.
     - tests/test_characterise.py (pin charge of inv_4 A and of nand2_1 A and B against the integrated pin current of the whole cell in ngspice), signoff arcs (capacitance). Rise and fall apart: the pin-capacitance check (tests/test_pincap.py).
   * - R21
     - einvp_1 with 5 kOhm and 5 fF on Z: the 10% point of the total current at Z comes 4 to 12 ps after the 10% point of the driver's channel current (16.9 ps against 10.5 ps at a 10 ps TE slew, reports/einvp-disable-study.md), so a solver that used one and a transistor run that used the other would miss 5% or 2 ps.
     - medium
     - The end point is the total current at the Z pin, minus the table current and charge derivative of the cell at Z in the solver and the current of a 0 V source at Z in the transistor run, and the one-point comparison is made at a 10 ps TE slew into 5 fF for both levels of A.
     - tests/test_threestate.py (against ngspice, and the cell's pin current against the pull's and the load's by KCL).
   * - R22
     - An nfet_01v8 of 0.65/0.15 at tt with 0.9 V on its drain and its gate overshooting to 2.326 V: interpolating between gate samples at 1.8 V and 2.745 V is off by 7.0 uA, 2.4% of its 296 uA peak, while inside the rails the worst is 0.44% (review run).
     - medium
     - Gate axes take the channel step beyond the rails too, so every axis of a group is the same uniform axis. nand2_1 went from 28,120 to 54,760 DC points (model files before and after commit ba94dea).
     - tests/test_characterise.py (axes hold the rails and the probed range). Points beyond the rails: the band draw of the current check (tests/test_currents.py, reports/characterisation.md).
   * - R23
     - Charge lines of 50 ps: a line of nand2_1's pull-up with its gate on and Y ramped differed by 2.0% between T and 4T and by 2.4% from a line eight times slower, so the 0.5% test passed only on the lines it happened to pick.
     - low
     - Lines ramp in 400 ps. Over 20 lines of nand2_1's four groups ramped in 400 ps, 800 ps, 1.6 ns and 3.2 ns on 2026-12-19 with 1000 steps each way, the worst difference between T and 4T was 0.22% and from the slowest line 0.25%. The test now covers the pull-up lines and compares every terminal apart. The steps were later cut to 400 each way: every charge table of nand2_1 rebuilt that way differed from the 1000-step tables by at most 0.09% of its largest value (scratch run of 2026-12-20), and the T and 4T comparison was not repeated apart from the test.
     - tests/test_characterise.py (T against 4T on lines of both kinds of group).
   * - R24
     - A largest load found at tt and used at ss would give nand2_1 a 1.81 ns output slew and inv_4 1.77 ns, over the 1.5 ns limit (review run with ss models made for the review, which irstage does not build yet).
     - low
     - The largest load is found for each cell from its model at the corner being written, and a table over the limit fails the build.
     - irstage.library.cell_view (the build fails on an output slew over the limit). ss and ff: pending rows irstage:liberty:ss/present and irstage:liberty:ff/present.
   * - R25
     - nand2_1 with A high and B low: the DC state of the model puts the stack node at 1.443 V against 1.409 V in ngspice, because the subthreshold currents are interpolated between 0.1125 V samples. Forced at transistor level, that start moves B rising delays by 0.05 to 0.22 ps (at most 0.49%) (review run).
     - low
     - None yet, because the effect is within the bounds. The leakage operating points, once built, can give the start state of the inner ports.
     - tests/test_stage.py (B input against transistor level). Pending row plan:characterisation:leakage.
   * - R26
     - inv_4 pin A at tt: the charge tables gave 7.86 fF over the swing, and the integrated gate current of the cell in ngspice 8.22 fF. Lines along every axis but the last ramp over the full axis but were read as if they ramped over the thinned charge axis, whose padding is twice as wide, so their voltages were misplaced.
     - high
     - A line ramps over the axis it is read on. The 7.86 fF came from the build before commit ba94dea. The tt models of 2026-12-20 give 8.224 fF against 8.226 fF from the cell transient, and nand2_1 2.056 fF against 2.056 fF (A) and 2.024 fF against 2.022 fF (B) (tests/test_reference.py, written Liberty values).
     - tests/test_characterise.py (pin charge against a cell transient; the earlier line tests shared the fault and could not show it), tests/test_reference.py (the written capacitance of every input pin).
   * - R27
     - nand2_1, B rising in 5 ps with A high, solved as one batch over all index loads: one member stopped at the top of the Miller bump, where the output moves slowly for one step, so its output never crossed 50% and the Liberty build failed.
     - high
     - A member ends only after three steps in a row that are slow and at least half the largest step long.
     - tests/test_stage.py (every member of that batch ends with the output settled at ground).
   * - R28
     - inv_4 at tt with 14 geometric slews: at 1.23 ns, between the index slews of 967 ps and 1.5 ns, and 12.3 fF, the delay interpolated from the table missed the solver's own delay by 2.7 ps against an allowance of 2.1 ps (5% of 42.6 ps), in the build before commit f304e67. Signoff's single point between index points per table did not fall there.
     - medium
     - Each cell's index is refined until linear interpolation at the middle of every slew interval, load interval and grid cell stays within half the arc bound, against the solver. In the tt build of 2026-12-20 inv_4 has 16 slews and 17 loads, with its worst centre at 0.43 of the bound, and nand2_1 15 slews and 13 loads at 0.50 (lines printed by irstage liberty).
     - tests/test_library.py (refinement just inside and just past the share, either case or table, a load bow, a kink that never converges, a value that is not finite).
   * - R29
     - OpenSTA's ccs_ceff times the NLDM tables unless the net is a pi model with resistance, and its CCS path stops with "VDD not defined" because the kit's voltage maps name no VDD, so a report_checks stand-in would compare the solver with its own NLDM values.
     - high
     - Not built yet. The library is to carry voltage_map (VDD, supply), report_dcalc is to run on a SPEF net inside the table ranges, and a test is to require the delay to change when the CCS groups are stripped.
     - Pending rows plan:liberty:ccs and plan:liberty:dcalc.
   * - R30
     - At the slowest index slew the 2 ps floor allows 1.44 mV of input shift at tt, while nand2_1 A rising missed by about 8.8 mV, and no check had a bound that would change the grid.
     - high
     - The quasi-static check has the stage bound at the slowest ramp as its bound, and the stage test puts its corner points inside the outermost index cells. The cause and its fix are in R34.
     - tests/test_quasistatic.py, tests/test_stage.py (every arc near the four outermost index cells).
   * - R31
     - At 19 ms a member, six cells' 52 arc cases at about 675 first-round points take 339 s a corner on two cores against a 120 s line.
     - high
     - Every table of every instance is stacked into one array and evaluated in one compiled pass, and each member is integrated start to end in one compiled loop (numba), so a member costs about 1 to 4 ms of one core. The Liberty's pool takes a cell's arc cases as tasks, in batches of at most 1000 members, so no cell holds one core alone.
     - reports/solver-speed.md (the first index round of all six cells, per cell and in all), reports/ci-times.md (irstage liberty before and after), tests/test_library.py (the pool gives the serial views).
   * - R32
     - The solver keeps every node of every member over up to 6,000 steps, so a22oi_1's 16,200 members would need about 1.6 GiB with one node.
     - medium
     - A run gathers the crossings of its levels, the extremes and final voltages, the charge and energy at each node and the charge of each rail in the time loop. The Liberty, the stage timing and the pin-capacitance check keep no record, a record is refused past 256 MiB, and the Liberty's batches hold at most 1000 members.
     - reports/solver-speed.md (peak memory of one batch), tests/test_kernel.py (gathered figures against the record and by hand, the record just past its bound).
   * - R33
     - ABC skips three-state cells and refuses fewer than three function classes while returning 0, so a library of inv_4, nand2_1 and einvp_1 would skip the mapping silently.
     - medium
     - ABC's refusal of fewer than three classes is a failure in the test that has yosys-abc read the written library, and the mapping test counts classes as ABC does, three-state, sequential and dont_use cells left out, and fails below three.
     - tests/test_liberty.py (a two-class library fails the ABC check), tests/test_mapping.py (the count against ABC's at 2, 3 and 5 classes; two classes fail, three pass).
   * - R34
     - nand2_1 A rising with B high at tt, 1.4 ns into 0.6 fF: the solver gave -26.78 ps against -15.21 ps from the transistor run, and the Liberty at 1.5 ns and 0.5 fF -39.63 ps against -27.42 ps (review at commit ac12e2b). Falling inputs stayed within the bound. Cause: linear interpolation along the 0.1125 V gate step overestimates a device's current between samples near its threshold, where the current is most convex (inv_4's pull-down with Y at 0.9 V read 34% high at the middle of 0.675 to 0.7875 V, review run), and a slow rising edge crosses 50% with the input 50 to 100 mV past the switching point, where both devices read high. Measured here with the base axes alone (refinement off in a copy, 2026-12-20): the quasi-static check gave 4.27 mV for inv_4 A, 8.33 mV for nand2_1 A and 4.29 mV for nand2_1 B against 1.44 to 3.27 mV, and at 1435.6 ps into 0.52 fF the solver gave -33.43 ps against -21.65 ps for nand2_1 A, -11.19 ps against -4.56 ps for B and -84.47 ps against -79.49 ps for inv_4 A (tests/test_quasistatic.py and tests/test_stage.py).
     - high
     - Every current axis is refined inside the rails from measured error: refinement lines in ngspice sweep each terminal at an eighth of the base step, and a base interval is halved while linear interpolation along any line misses by more than a tolerance times the group's largest slope, 0.3 mV at first and 0.15 mV after R37. Non-uniform axes are swept through sample maps. Linear interpolation stays the method and no bound changed. At 0.3 mV the tt models of 2026-12-20 gave quasi-static errors of 0.79, 0.89 and 0.78 mV and a worst corner point of -22.53 ps against -21.65 ps (nand2_1 A rising at 1435.6 ps into 0.52 fF). At 0.15 mV (commit dc1a8c2) they give 0.30, 0.41 and 0.30 mV, the worst of the 30 corner points of both cells is nand2_1 B falling at 1435.6 ps into 0.52 fF with a transition of 151.83 ps against 152.98 ps (0.15 of the bound), and the Liberty at 1.5 ns and 0.5 fF gives -27.67 ps against -27.41 ps for nand2_1 A and -85.88 ps against -85.77 ps for inv_4 A. nand2_1's DC grid grew from 54,760 to 634,681 points with the charge lines unchanged (wall times in reports/ci-times.md).
     - tests/test_quasistatic.py (output current referred to the input, 150 mV either side of the switching point), tests/test_stage.py (every arc near the four outermost index cells and near the middle), tests/test_refinement.py (the halving rule by hand, just inside and just past the tolerance, the worst line in either order), tests/test_characterise.py (the axes built).
   * - R35
     - Tests that passed with their fix undone (review at commit ac12e2b): the axes test passed with gate axes of the old shape; the tests reused a built model whenever the netlist hash matched, so a sign flip in the DC assembly passed two model tests; the written pin capacitance was never compared with ngspice, and signoff compares it only within a factor of 1.35; max_capacitance had no check; and the transistor runs were measured with the solver's own timing code, so measuring 10 to 90% inside it still passed the B-input test.
     - high
     - The axes test asserts the axes the code builds (base samples, refinement only inside the rails on the fine step, the counts recorded). Model files carry a hash of the characterisation code and deck templates, and a model is reused only when both hashes match. The written capacitance of every input pin is compared with the integrated ngspice pin current over the swing, 5% or 0.1 fF. The slowest arc at 5 ps into the largest load gives 1295.9 ps in the solver and 1295.6 ps in ngspice for inv_4, and 1326.3 and 1326.1 ps for nand2_1, within the 1.5 ns limit and above 80% of it (tests/test_reference.py, 2026-12-20). The transistor runs are measured by ngspice ``meas`` statements, and a hand calculation on piecewise-linear waveforms with unequal thresholds and a derate of 0.5 checks both measurements.
     - tests/test_characterise.py, tests/test_model.py (reuse rule), tests/test_reference.py (written pin capacitance, max_capacitance), tests/test_timing.py (hand calculation through timing.measure and through ngspice), each tried once with its fix undone in a copy.
   * - R36
     - yosys-abc stopped on an assertion in its Liberty reader (sclLiberty.c:1255, Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)) because the one delay_template had 14 by 18 points while the inv_4 tables had 16 by 18 and the nand2_1 tables 15 by 13 (review at commit ac12e2b).
     - high
     - One lu_table_template per distinct pair of indices, with the tables' own indices.
     - tests/test_liberty.py (yosys-abc reads a four-cell library with three index sizes; a library with a shared template fails the same check on the assertion).
   * - R37
     - With a refinement tolerance of 0.3 mV times the group's largest slope, inv_4 A at ss missed the quasi-static bound: 1.353 mV at 0.676 V against 1.280 mV (review run of the refinement, with ss models built for the review). The largest slope comes from the drain axis in triode, several times the cell's own slope where it switches, so the rule allowed about 3.1 mV at ss.
     - medium
     - The tolerance is 0.15 mV. At ss inv_4 then gives 0.359 mV (review run), and at tt the worst is 0.408 mV for nand2_1 A against 1.44 mV (scratch run of the test's body on the tt models of 2026-12-20). nand2_1's DC grid grew from 287,720 to 634,681 points. Only tt is built, so the check runs at tt, and at each further corner when its models are built.
     - tests/test_quasistatic.py, tests/test_refinement.py. ss and ff: pending rows irstage:liberty:ss/present and irstage:liberty:ff/present.
   * - R38
     - The quasi-static check held the output at half the supply, which is always a base sample, so it could not see the interpolation along the output axis: dropping the output refinement left nand2_1 A unchanged at 0.886 mV (review run).
     - medium
     - The output is also held between samples, at 0.48125 of the supply, off the fine step. At tt the two levels give 0.408 and 0.402 mV for nand2_1 A (scratch run of the test's body).
     - tests/test_quasistatic.py.
   * - R39
     - Refinement lines hold the other terminals on base samples only, so the gate-source cross term of a stacked device is not measured: in n_A_Y_xnand.sn with Y at 0.9 V the worst current error between stack-node samples was 0.197 uA against 0.092 uA on them, under the 0.212 uA tolerance of the time (review run).
     - low
     - None, because the measured error lies within the tolerance. The quasi-static check settles the stack node between samples, so a larger cross term would show there.
     - tests/test_quasistatic.py.
   * - R40
     - The refinement adds one ngspice process per group and the refined DC sweep of nand2_1's three-terminal group took 10.9 s against 4.75 s on one core (review run), with a22oi_1 and mux2i_1 still to come.
     - medium
     - Loading the device models takes about 2.65 s of every ngspice process, about what a two-terminal group's whole sweep costs, while each further device in a deck adds about 10 us to every DC point (scratch runs of 2026-12-20). So the groups of up to two terminals of a cell share one refinement run and one run for their DC sweeps and charge lines, each three-terminal group keeps its own two runs, and the runs of every cell are pooled in two rounds, longest first. Six cells take 44 ngspice processes instead of 114.
     - reports/ci-times.md, tests/test_characterise.py (a packed run gives the same tables as a single group's run).
   * - R41
     - Changing the largest slope to the least, or to the first axis's, still passed the tests, and the axes test accepted any refined gate sample between 0.3 V and 1.5 V.
     - low
     - A hand case gives one axis a straight current of 20 A/V, which alone sets a tolerance that refines nothing, with that axis first and last. The axes test runs the refinement of nand2_1's n_B_VGND_xnand.sn afresh in ngspice and requires the model's axes exactly. Both new tests failed with the pick changed.
     - tests/test_refinement.py, tests/test_characterise.py.
   * - R42
     - The quasi-static bound took 5% of the model's own delay, so a worse model loosened its own bound (inv_4: -85.88 ps from the model against -79.49 ps from ngspice, review run).
     - low
     - The delays at the slowest slew and smallest load come from transistor runs.
     - tests/test_quasistatic.py.
   * - R43
     - A fixed band of 150 mV either side of the switching point does not reach every slow crossing: at ss, nand2_1 B falling crosses 50% with the input 179 mV from its switching point (review run).
     - low
     - The band is the larger of 150 mV and each edge's transistor-level delay at the slowest slew times the ramp rate, plus 20 mV.
     - tests/test_quasistatic.py (a band under 150 mV is refused).
   * - R44
     - The quasi-static cases come from the cell's function, which for einvp_1 is !A without TE, so TE would never be swept and A would be swept with Z three-stated. The test also passed with no cases at all.
     - low
     - Cases are refused for a cell whose function lacks one of its inputs, and the test requires two results for every switching input and side state.
     - tests/test_quasistatic.py.
   * - R45
     - group_chunk without charge axes thinned the refined, uneven current axes. Each solver instance also copies its tables, which the refinement made larger (nand2_1's three-terminal current table from 1.2 MB to 6.7 MB at 0.3 mV, review run).
     - low
     - group_chunk takes its charge axes, and charge_grid builds them from the base axis. Table memory belongs to the solver's memory bound.
     - tests/test_characterise.py (charge lines through charge_grid). Memory: reports/solver-speed.md.
   * - R46
     - The DC solve scaled its whole Newton update to its largest entry, so a stack node between two devices that are off ran off its table while the gate node barely moved: 176 of 200 points of mux2i_1 and 74 of 200 of einvp_1 did not settle in the current check.
     - high
     - solve_dc limits each node's step, keeps every node inside the span its tables cover, and steps a temporary shunt toward the starting guess from 1e-3 S down to 0. Every DC start (current check, pin capacitance, quasi-static check, pin charge, stage solver) uses it. A solve that does not converge still raises.
     - tests/test_solver.py (a node between two devices that are off settles from three guesses; a node with no operating point raises), tests/test_currents.py (every point of a two-stage cell settles; 93 of 200 were off the table with the old solve).
   * - R47
     - The solver added 1e-12 S from every node to ground as if it were ngspice's gmin, but ngspice puts gmin across each junction and the group tables already hold it. A floating p-stack node of nor3_1 (B low, A and C high) settled at 1.2066 V against 1.7992 V in ngspice, and the pin charge of B was 16.5% low.
     - high
     - The solver adds no conductance to ground of its own. ngspice's gmin stays at its default of 1e-12 S in every deck, as the sign-off's decks use it.
     - tests/test_solver.py (the nor3_1 node against an ngspice operating point within 2 mV; it failed at 1.2066 V with the old shunt).
   * - R48
     - Pin charge with every node DC-settled at both ends cannot meet a ramp that leaves a node floating: nor3_1 B with A and C high took 1.783 fF rising and 1.433 fF falling in ngspice, and einvp_1 Z with the driver off missed by up to 47%.
     - high
     - The capacitance check runs the same ramp on the model in the solver and takes the change of table charge plus the integral of the pin's table current, rise and fall apart. The Liberty's pin capacitance keeps the DC-settled charge of the sensitising states, where no node floats.
     - tests/test_pincap.py (series capacitors by hand, rise and fall apart at a clamped node, a disabled output), irstage check in CI.
   * - R49
     - Most of the stored leakage was ngspice's gmin across reverse-biased junctions, not device current: 7.24 of 7.69 pA of inv_4 with A low, 15.6 times the device leakage, and the second simulation ran at the same gmin, so it agreed and could not see it.
     - high
     - The leakage operating points and the second simulation run at a gmin of 1e-16 S. At 1e-15 S the smallest a22oi_1 state still moved by 5.2% against 1e-17 S, and einvp_1 with its output floating failed gmin stepping at 3e-16 S and 1e-17 S (scratch runs of 2026-12-20). inv_4 now stores 0.89 pW with A low and 10.9 pW with A high.
     - tests/test_leakage.py (every state of inv_4 and a22oi_1 moves by less than 5% when gmin drops a hundredfold, which fails at 1e-12 S; the leakage stored in the inv_4 model file against the held transient).
   * - R50
     - Beyond the rails the current error is far larger than inside them: up to 31.4% of peak at the cell (mux2i_1) and 20.9% at a group (einvp_1 n_TE_VGND_xdriver.sn) on the band draw, from forward-biased junction current interpolated over the 0.1125 V outer step.
     - medium
     - None in this issue. The band is reported beside the gate figure and is not bound by the specification. The step beyond the rails no longer follows the inside count, so the sample study cannot coarsen it. Fast edges into light loads, where nodes overshoot, are held by the stage check.
     - reports/characterisation.md (band error per group). Stage check: the stage gate (make stage, reports/stage.md).
   * - R51
     - When one chunk failed, a chunk that the failure had stopped could end first, and run_chunks raised its "not started, the run was stopped" instead of the cause. The CI run of commit 3da2bfb failed test_first_failing_chunk_stops_the_others this way.
     - medium
     - The runs keep the first failure before they stop the others, and run_chunks raises it whichever future ends first. An interrupt is still raised as itself.
     - tests/test_ngspice.py (the stopped chunk made to end first; the test fails with the old collection).
   * - R52
     - The sample study chose the smallest candidate for every group, because inside the rails the refinement tolerance sets the current grid and the count moved the current error little (nand2_1's three-terminal group had 47 x 70 x 70 samples inside the rails at 9 and 49 x 75 x 75 at 17), while 13 samples refined to Vdd/132 and cost more DC points than 17.
     - medium
     - The candidates are 5, 9 and 17, which refine to the same Vdd/128 lattice, and the manual says that the count mostly sets the charge grid and the refinement lines' held points. At 5 the capacitance error rose to 0.47 of its bound on einvp_1, the figure that decided the choice.
     - reports/characterisation.md (errors at every count), tests/test_samples.py.
   * - R53
     - A smaller count also coarsens the charge grid (held steps of 0.9 V inside the rails at 5 samples), and the pin capacitance over the full swing is the only charge figure the study weighs. The half-swing receiver capacitance, which the plan holds the charge grid to, is not built.
     - medium
     - None in this issue. The pending row of the receiver capacitance says that the chosen counts must be held to its bound when it is built. tests/test_stage.py (every arc of inv_4 and nand2_1 near the index corners against transistor level) passed on the models with 5 samples.
     - Pending row plan:liberty:receiver-capacitance.
   * - R54
     - The study's reuse took models whatever code made them, so the committed counts came from models of three code hashes.
     - medium
     - The study writes the code hashes of its models into samples.json. The counts in use come from the study of commit 034119a, whose models at 5, 9 and 17 samples share one code hash (ec88bbecfb057981), the ones at 5 and 9 reused from an earlier run of the same code.
     - reports/characterisation.md (names the study run).
   * - R55
     - A check in which no point settled printed "failed, over the bound: cell none settled", which the fault entry's text matches, so a crash of every point would have counted as a catch.
     - medium
     - A miss by the bound and unsettled points are worded apart ("failed, over the bound" and "failed, unsettled").
     - tests/test_currents.py (an unsettled run does not print the fault's text; it failed with the old wording), signoff's faults check (the fault fails at 61.0% of peak).
   * - R56
     - The range probe switched neighbouring pins only, and mux2i_1 with A0 and S switching together drove its p-stack node to 2.546 V, above the probed 2.525 V.
     - low
     - Every sensitised pair of inputs is probed. The tt build of commit 621377d probed 2.546 V for mux2i_1.
     - tests/test_samples.py (every pair of mux2i_1; it failed with the neighbouring pairs).
   * - R57
     - A model miss listed in signoff/pending needed no measured error, and the Liberty build did not leave a listed cell out.
     - low
     - A row irstage:model:CELL/CORNER must hold a figure, and the Liberty build refuses a listed cell.
     - tests/test_cli.py.
   * - R58
     - The solver took 7 to 12 s a stage case alone, 27 ms a step for a22oi_1 with no net (262 steps), because each of its 16 tables cost 0.54 ms a call in NumPy, and the 49 development cases kept two cores busy for over 4 minutes before ngspice started.
     - high
     - Each table's multilinear interpolation runs in a kernel compiled with numba, 7.8 us a call against 251 us. The development cases then solved in 30 s on two cores with the same delays and slews to 0.001 ps. Evaluating every group together stays with the solver speed work.
     - tests/test_tables.py (the compiled kernel against a plain NumPy evaluation kept in the tests, off the grid, in the last interval and on the edges; nine kernel faults planted in a scratch copy were each caught), reports/stage.md (time), reports/solver-speed.md.
   * - R59
     - With the reference time taken from the signed offsets, a flipped offset would start the second ramp before zero, the solver would refuse the descending source times, and the planted fault would end in a crash, which is no catch.
     - medium
     - The reference time allows for the magnitude of every offset, so a ramp starts at 20 ps or later whatever the sign.
     - tests/test_stage_cases.py (no ramp starts before zero for offsets of either sign up to 60 ps and slews from 5 ps to 1.5 ns, in both forms), signoff's faults check.
   * - R60
     - The case reader crashed with a TypeError on an edge or net kind written as an array, named a receiver's missing side level or load as if it were the case's own, did not name the files of a repeated case name, and reported a reversed offset as two crossing times.
     - low
     - Each is a one-line error naming the file, the case and the full key, and the offset check runs before the crossing-time check.
     - tests/test_stage_cases.py (each test failed on the first reader as a strict expected failure).
   * - R61
     - TE of einvp_1 switches no logic value, so neither the single-input draw nor the controlling-input rule gives it a stage case, and the enable and disable edges have no definition yet.
     - medium
     - TE is left out of the gate and listed. Its cases come with the einvp_1 three-state arcs and their 10% current rule.
     - Pending row plan:stage:three-state.
   * - R62
     - einvp_1's slow edges into light loads missed the stage bound: gate81 (A falling at 1058 ps into 0.579 fF, slew 136.03 ps against 127.57 ps) at 1.33, the development case dev46 (A rising at 1205 ps into 0.684 fF, delay -13.38 ps against -15.47 ps) at 1.05, and four falling cases of the review's run at 1.12 to 1.22. The quasi-static check of einvp_1 A, with the output held from 0.2 to 0.8 of the supply, stayed within 0.94 mV against its 1.77 mV bound, so the DC tables were not the cause. With every group at 9 samples gate81 came to 0.26 and gate55 to 0.49, and at 17 to 0.07 and 0.10, so the cause lay in the charge grid of 5 samples (R53).
     - high
     - The sample study also solves the development stage cases at each count and holds a cell's groups to the smallest count at which every development case that the cell drives lies within the stage bound. In the study run whose counts cells/sky130/samples.toml now holds, the worst development stage case of each cell at 5, 9 and 17 samples was: inv_4 0.71, 0.30 and 0.05; nand2_1 0.71, 0.42 and 0.11; nor3_1 0.68, 0.27 and 0.38; a22oi_1 0.61, 0.43 and 0.26; mux2i_1 0.86, 0.65 and 0.16; einvp_1 1.05, 0.55 and 0.10 of the stage bound. einvp_1's groups went to 9 samples and the others stayed at 5, whose characterisation cost 221 s against 256 s at 9 for the six cells on four workers. einvp_1's development cases, dev46 among them, came within 0.55 of the bound at 9 samples. The rule and the counts changed again with R103.
     - tests/test_samples.py (a stage figure just past the share and at it, a missing stage figure, the worst case of each driver in both orders), the stage gate (gate55, gate81), reports/characterisation.md (the counts in use).
   * - R63
     - The first part of the gate put one edge only into each outermost index cell (every slow, light case rising, every heavy one falling), so no slow falling input into a light load was drawn, and einvp_1's such cases missed (R62).
     - high
     - A second part, drawn with its own seed, puts every outermost cell of every cell on the other edge. Nothing of the first part was changed or dropped.
     - tests/test_stage_gate.py (coverage of the committed set), the stage gate (tests/cases/stages/gate-more.toml).
   * - R64
     - Only two of a22oi_1's six input pairs were drawn, and every two-input case sat on a wired net in mid-range. In the review's run a22oi_1 with B1 and B2 falling at 5.6 and 6.1 ps, 0.7 ps apart, into 0.62 fF gave a slew of 42.50 ps against 40.27 ps, 1.10 of the bound, and R14's point (both at 5 ps into 0.5 fF, together) 1.11.
     - high
     - The second part draws the four other pairs at three offsets each, and for nand2_1 and a22oi_1 a pair inside each outermost index cell at an offset within 5 ps of zero. The review's probes are committed as tests/cases/stages/review.toml and run by hand. R14's point lies on index points, so it stays out of the gate. On the models of 9 samples a group all 32 lie within the bound, the three a22oi_1 probes with B1 and B2 falling together at 5 to 6.3 ps into 0.5 to 0.66 fF at 0.36 and 0.37 of it (R103).
     - The stage gate (tests/cases/stages/gate-more.toml), reports/stage.md, tests/cases/stages/review.toml run by hand.
   * - R65
     - The reader took einvp_1 with TE low as a driver, and the solver's "waveform never falls through 0.9 V" then named no case.
     - medium
     - A driver state that turns a three-state output off is refused with a line naming the file, the case and the key, and a solver failure names the cases of its batch.
     - tests/test_stage_cases.py (driver_disabled).
   * - R66
     - The crossing check allowed 0.1% of each ramp, up to 2.5 ps, while the gate's measured crossings lay within 0.5 fs, so with the deck's offset sign flipped nand2_1 with both inputs falling at 1400 ps and 1 ps apart passed it.
     - low
     - The check allows 10 fs, on the offset between inputs and on each input's own crossing.
     - tests/test_stage_cases.py (a crossing 1% past 10 fs fails and 1% inside passes, on either input).
   * - R67
     - The solver cached each group's node numbers by the node count alone, so an instance added after an evaluation on the same nodes carried no current (two inv_4 in parallel gave 7.44e-5 A, not 1.49e-4 A).
     - low
     - Each group's node numbers are found once, as its instance is added, and nodes are only ever appended, so no cache can go stale.
     - tests/test_stage.py (an instance added after an evaluation doubles the output current).
   * - R68
     - A row stage:gate:CASE for a case that a listed model leaves out, or for a case of no file in the run, was never judged, so the gate passed with a row that said nothing.
     - low
     - Either fails the gate.
     - tests/test_stage_gate.py.
   * - R69
     - The corner cases of the first part take the same cell, pin, edge and outermost cell as the development cases, for example gate04 2.2% in slew and 5.8% in load from dev04, and the margin avoids the midpoints of the Liberty's first refinement round only.
     - low
     - None. Every value keeps the 2% margin from the development cases and from the index and its first midpoints, and the second part's corners take the other edge, which the development draw did not use.
     - tests/test_stage_gate.py (slews and offsets against the development cases), reports/stage.md (loads against the index of the run's models).
   * - R70
     - The gate printed nothing while ngspice ran, about 90 s, and the report's ratios came from walls rounded to 0.1 s.
     - low
     - Each chunk is printed as it ends with its cases, and the walls are kept unrounded.
     - tests/test_stage_gate.py (the time table against hand division).
   * - R71
     - gate01 (inv_4 A rising at 5.4 ps into 0.58 fF) played back on the tables' own voltage axes stopped with "Timestep too small; initial timepoint". ngspice's table models take each derivative in sample steps and divide it by the mean of the neighbouring steps, which is not the slope on the refined axes, and with the charge capacitors the wrong Jacobian kept Newton from converging.
     - high
     - Each table axis reads a node that a behavioural pwl source holds at the port's sample number, and the tables run over sample numbers, so values stay multilinear in the port voltages and every derivative is exact.
     - tests/test_playback.py (the unit stages within the bound; with the mapping undone, once, this test failed on an ngspice error, and the off-grid reads of table2D and table3D against irstage's Table).
   * - R72
     - A chunk of six a22oi_1 cases took 53 s, 37 s of it in loading the tables, because ngspice loads every table model again for each transient, at about 1 us a value.
     - high
     - One case a process, no current or charge sources on a pin that a source drives, a held pin's axis cut to its rail sample and two neighbours, and the table files written once in a pool.
     - tests/test_playback.py (the cut keeps the rail sample; a driven pin has no sources), the playback gate in ``make stage``, reports/playback.md (times).
   * - R73
     - With ngspice's default abstol of 1 pA and chgtol of 1e-14 C, two gate decks ended with "Timestep too small" at an input breakpoint, with the charge sense source of a receiver's stack node named (a22oi_1 into nor3_1, and nor3_1 into a22oi_1 and nand2_1). The sensed charge current moves by 1 fF over the step times any voltage change, far more than 1 pA.
     - high
     - abstol of 1e-8 A, about the voltage tolerance of 1 uV through 1 fF over 0.1 ps, and chgtol of 1e-20 C so that the truncation error test sees the table charges. A review run found abstol of 1e-8 and 1e-10 A to give the same figures within 0.0075%.
     - The playback gate in ``make stage`` (every gate case).
   * - R74
     - The operating point of gate46 and gate48 (mux2i_1) gave "singular matrix" at xmux.sp0, a stack node between two devices that are off, before gmin stepping found it, and the runner fails on that line.
     - medium
     - ``noopiter``, so ngspice starts with gmin stepping.
     - The playback gate in ``make stage``.
   * - R75
     - gate21 (nor3_1 B rising at 1388 ps) compared node voltages at the playback's stop, 2616 ps, with the solver's at its own end, 2379 ps, where the solver had stopped on its settled outputs. xnor.pbc, still discharging through the C device, differed by 31.6 mV.
     - medium
     - The state is compared at the stop or at the solver's end, whichever comes first; gate21 then differed by 4.4 uV.
     - The playback gate in ``make stage``.
   * - R76
     - The solver at a largest step of 0.1 ps took 22 to 49 s a case (gate09, gate15, gate26) against 1 to 2 s at 10 ps, and the long cases need more than its 30,000 steps.
     - medium
     - The solver's side of the playback keeps its largest step of 10 ps and takes a truncation error of 1e-5 of the supply, ngspice's reltol. On the four cases the largest step of 0.1 ps moved a figure by at most 0.004% (gate09 delay, 29.1018 against 29.1029 ps, development runs).
     - reports/playback.md (the first case of each driver at 0.1 ps and the longest at 1 ps).
   * - R77
     - The review's run of ``irstage stage --gate --playback`` on two cores, with other work on the machine's other cores, took 6 min 35 s (solver 32.6 s, transistor 122.5 s, solver at the playback's tolerance 81.2 s, playback 156.2 s), over the stage line before the alternatives study exists.
     - high
     - Every axis other than a held pin's keeps the span that the solver reached on its node, extended down to ground, widened by 50 mV, rounded out to 0.25 V, and one sample beyond each end; the range check fails a playback that leaves it. Without the extension to ground, gmin stepping drew mux2i_1's p-stack nodes out of kept axes that began at 1.35 V and above, and eight gate cases failed with a singular matrix.
     - reports/ci-times.md (the stage step on two cores), tests/test_playback.py (spans and cuts).
   * - R78
     - A playback deck that failed (timestep too small at the default abstol, or a measurement out of interval in a deck whose load was tripled in the playback alone) stopped the whole set, named the run folder and not the case, and a row stage:playback:CASE could not cover it.
     - medium
     - Each case's run failure, missing measurement or node out of its tables is a miss of that case, named with its cause, and the other cases run on. The playback's stop stays with the solver, so a playback too slow to reach its crossing is such a miss.
     - tests/test_playback.py (a failed run and a short row are misses; an output past its tables is a miss), tests/test_ngspice.py (run_chunks keeps going past a failure in either order).
   * - R79
     - With CHARGE_FARADS changed to 1.05e-15 and the playback folder of an earlier run kept, gate01, gate19 and gate55 passed at 0.03, 0.01 and 0.01 of the bound; a fresh folder gave 3.86, 3.69 and 44.12. Files were written with mode 0600, subcircuit files kept the paths of a moved build, and old folders stayed.
     - medium
     - The folder's digest covers the model file, playback.py and playback.sp, other folders of a cell are removed, subcircuit files are written on every run, and files take the mode of the umask.
     - tests/test_playback.py (folders of other digests removed, mode, written once unless asked again).
   * - R80
     - With the charge of nand2_1's xnand.sn scaled by 1.5 in the playback alone, gate10 passed with its timing at 0.30 of the bound and its state 14.0 mV from the solver's, under the 18 mV then allowed (1% of the supply), while the worst honest state was 0.058 mV.
     - low
     - The state bound is 1 mV.
     - tests/test_playback.py (the state just past 1 mV fails).
   * - R81
     - The finer-step evidence took the first case of each driver, whose playbacks stop at 87 to 125 ps, where the largest step of 10 ps never applies.
     - low
     - reports/playback.md also solves the case of each driver with the longest playback at 1 ps; at 0.1 ps those need more than 30,000 steps. A review run found a move of at most 0.0074% there (gate62 slew at 1 ps).
     - reports/playback.md.
   * - R82
     - The playback keeps a record of every step at up to 30,000 steps, so 90 cases of one stage structure asked for 309 MiB and were refused by the record bound that the Liberty's batches made necessary (review run).
     - medium
     - The playback solves at most 24 cases a batch, which fits the bound up to 45 nodes a stage.
     - tests/test_playback.py (the largest gate structure fits, 25 cases would not, the solve passes the size).
   * - R83
     - The library comparison divided by each earlier value, so a value of 0 gave NaN, which hid a 50% change elsewhere in the same table (review run).
     - medium
     - A value of 0 fails the comparison.
     - tests/test_speed.py (a zero value refused, changes of known share found in either order).
   * - R84
     - The speed report named the code that wrote the earlier library and the library that it was compared with, and checked neither (review run: a file set against itself was reported as the earlier code's).
     - medium
     - The benchmark writes the library of the same cells from the build's models itself, and the earlier library's origin is given on the command line with the file.
     - reports/solver-speed.md.
   * - R85
     - The kernel takes about 30 to 40 s to compile with an empty numba cache, and each pool worker compiled it again.
     - medium
     - ``solver.warm()`` loads or compiles the kernel in the parent before a pool forks, numba keeps it in irstage/__pycache__, and the benchmark measures the first compile in a process of its own. The builtins min and max and whole-array copies in the kernel were replaced, which took the compile from 46 s to 37 s; leaving the member evaluation uninlined saved about 18 s more but cost 60% of the run time, so it stays inlined.
     - reports/solver-speed.md (first compile), reports/ci-times.md.
   * - R86
     - numba's builtin max drops a NaN, so a member whose source ended at NaN took 12 steps to a NaN output without an error, where the NumPy solver halved its step until it failed (review run).
     - low
     - The kernel's larger and smaller of two values return NaN when either is NaN, so such a step is never accepted, and sources, resistors and capacitors must be finite.
     - tests/test_kernel.py (a NaN put into a compiled source halves to the limit, and the test failed with the builtins put back, tried once; non-finite sources and elements refused).
   * - R87
     - The table arena is keyed by the model object, so a model edited in place after its first solve kept its old tables (review run: 1.8806 V before and after scaling inv_4's currents by 4).
     - low
     - Stacking makes the model's axes and tables read-only, so an edit after a solve fails.
     - tests/test_kernel.py (an edit after a solve raises).
   * - R88
     - build no longer calls cell_view, so a test that guarded the build against an unwritable folder through cell_view guarded nothing, and the pool's refinement rounds were tested only with fakes that never refine (review).
     - low
     - The guard is on the pool, and a test runs two cells whose index grows along both axes through the pool and serially, in both orders. The stage test that read a record now reads the gathered extremes and final voltage, because the Liberty's measurement keeps no record.
     - tests/test_cli.py, tests/test_library.py.
   * - R89
     - The speed report judged the cost per member on nand2_1 alone (1.8 ms) while mux2i_1 costs about 5 ms, and did not state ngspice's step settings (review).
     - low
     - The report gives the first index round of all six cells, each case's members in batches as the pool's tasks take them, and states ngspice's largest step.
     - reports/solver-speed.md, tests/test_speed.py (ratios, cost and library change by hand, each just past its goal).
   * - R90
     - The gathered energies were those of circuit nodes, while internal power needs the charge that each rail gives, which no table of the arena held (review).
     - low
     - Each table carries its group's rails after its terminals, evaluated at accepted steps only, and a run gathers the charge each rail of each instance gives.
     - tests/test_kernel.py (supply charge into a capacitor by hand, rail charge of random tables against the record and the NumPy tables).
   * - R91
     - Members integrated one after another named a different failing member than a batch run in step: the 100 ps ramp failed at 101 ps and was named before the 1 fs ramp that fails first.
     - low
     - The member named is the one that failed after the fewest tried steps.
     - tests/test_solver.py, tests/test_kernel.py (both member orders; the test failed with the first failing member named instead, tried once).
   * - R92
     - einvp_1 at tt, disable arc of A low at a 10 ps TE slew: under an 82.7 kOhm pull, which leaves each enabled output within 10% of its rail, the pin current's end point came 307 ps after TE's threshold into 0.5 fF and 76 ps into 50 fF, and its index missed interpolation by 19.65 of the arc bound after four rounds. The pull drains the output's own charge through the pin after the driver is off, and a driver in its linear region follows the output that the pull moves.
     - high
     - The pull is chosen from the output's own capacitance so that the drain of that charge lasts at most 2 ps past the driver's turn-off (R98 gives the rule). With 1.02 kOhm the same arc measured 63.0 to 64.0 ps at the fastest slew over every load, and with the 0.34 kOhm of R98 62.4 to 62.8 ps.
     - tests/test_threestate.py (the pull by hand; both disable arcs against ngspice at 10 ps), the six-cell build (index within 0.50 of the bound).
   * - R93
     - einvp_1 disable arc of A high: where its end point meets the end of the TE ramp (TE slews of 12 to 30 ps), the TE gate charge stops flowing, the pin current steps up, and the last fall through a tenth jumps by 2 to 3.4 ps. Under 0.34 kOhm ngspice gives 12.73 ps at a 15 ps slew into 2 fF and 10.69 ps at 16 ps, and the solver 12.70 ps and 10.75 ps.
     - medium
     - None in the end point, which the issue fixes. The arc is left out of the Liberty and listed as liberty-arc:sky130_fd_sc_hd__einvp_1/tt:TE-Z@A/three_state_disable with its miss, 1.09 of the arc bound on the index that the other arcs refine (1.73 at 1.02 kOhm when it refined the index itself). A listed arc is solved on the index but does not refine it, and the build fails when a listed arc interpolates within the share or names no arc.
     - tests/test_library.py (a stepped arc left out when listed, failing when not listed, a stale row and an unknown row failing).
   * - R94
     - A disable arc with cell_rise or cell_fall alone: OpenSTA warns "missing fall_transition" (Warning 1210), which fails the sign-off's liberty check, and the kit's scalar transition of 0 is refused by its table check (a slew of zero or less).
     - medium
     - A disable arc's transition is the output's move under the pull, between the slew thresholds of its move from the enabled level to the pulled rail, measured in the solver and in ngspice alike.
     - tests/test_liberty.py (OpenSTA's warning on a disable arc without its transition), tests/test_threestate.py (an exponential's 20 to 80% time by hand in both senses, and against ngspice).
   * - R95
     - The sign-off does not simulate three_state_disable arcs (its note "entry types that are not simulated"), so a disable table could be of any size.
     - medium
     - tests/test_threestate.py runs both disable arcs at one point in ngspice with the cell's netlist, its own measures and the same pull, and holds delay and transition to the arc bound.
     - tests/test_threestate.py.
   * - R96
     - Six cells in the Liberty step on two cores: 73 to 98 s of solving with the kernel compiled, and 35 to 60 s more for numba's first compile, past the 2-minute line (137 s in a fresh folder at review).
     - medium
     - The kernel compiles when the virtual environment is made, into numba's cache beside the source.
     - reports/ci-times.md.
   * - R97
     - einvp_1 at tt, Z with TE low: its capacitance from the settled charge of the Z port was 0.852 fF, while ngspice's charge through the pin over a 2 ns ramp gave 1.600 fF (A low) and 1.270 fF (A high); the device gated by A stays on, and Z charges the stack node behind it, 0.752 fF more (review).
     - high
     - The output's capacitance is the charge that a 2 ns ramp of Z draws through the pin in a solver run, 1.604 fF.
     - tests/test_threestate.py (against ngspice's charge through the pin, within the pin-capacitance bound).
   * - R98
     - The pull rule of R92 bounded the drain of the output's own charge by ln(10) R C_own, which holds with no load; with C_load beside C_own it lasts R (C_own + C_load) ln(10 C_own / (C_own + C_load)), up to 3.68 R C_own at C_load = 2.68 C_own, 3.65 ps with the capacitance of R97 (review).
     - medium
     - R = 0.1 e times the floor over C_own, so the worst load drains for exactly the floor: 0.34 kOhm.
     - tests/test_threestate.py (the pull by hand, and the drain at the worst load and at half and twice it).
   * - R99
     - No stage gate case switches TE, and the test that every pin of the gate switches on both edges leaves TE out, so the three-state arcs have no stage case (review).
     - medium
     - None yet: stage cases of the three-state arcs stand in signoff/pending as plan:stage:three-state. The disable arcs are compared with ngspice by tests/test_threestate.py and the enable arcs by the sign-off.
     - Pending row plan:stage:three-state.
   * - R100
     - The gate's corner cases were tested to lie in the outermost slew cells, and nothing tested their loads against the outermost load cells (review).
     - low
     - A test reads each cell's largest load from the written library and requires corner cases in its lightest and heaviest index cells.
     - tests/test_stage_gate.py.
   * - R101
     - A listed arc's row could state a miss that the build no longer measures (a row said 1.73 while the build printed 1.00), and a row of a misspelt corner (``/TT``) was skipped (review).
     - low
     - The build fails unless a listed arc's row states the share it measures, to two decimals, and a row of a corner that the limits do not name fails.
     - tests/test_library.py (a row with another figure and one with none fail), tests/test_pending.py (an unknown corner fails).
   * - R102
     - reports/liberty.md gave each cell the time its view was done, which in a shared pool is the library's time for every cell, and said nothing of an arc left out (review).
     - low
     - The report gives the library's wall time alone and a column of the arcs left out, each with its miss from the log.
     - tests/test_report.py.
   * - R103
     - a22oi_1 A1 rising, 167.2 ps into 0.5 fF: slew 42.30 ps against 38.92 ps (1.69), three charge samples inside the rails.
     - high
     - Study sees light-load cases and enable edges, at 0.75 of their bounds.
     - make stage (light.toml, gate-light.toml), tests/test_threestate.py.
   * - R104
     - OpenSTA times einvp_1 A falling at 20 ps into 0.5 fF at 60.37 ps against the table's 32.56 ps (models of ae278c8), reading the load plus Z's 1.60 fF.
     - medium
     - Tables unchanged; the manual and README say so.
     - signoff/pending (plan:liberty:dcalc).
