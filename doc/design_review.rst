Design review table
===================

Each finding of the plan's design review is listed with the case that fails without its fix, its severity, the fix in irstage, and the test or run that covers it. Where the part is not built yet, the pending row that holds it is named instead. R17 and R18 come from a second reading of the plan and the specification.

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
     - Every axis extends to the range found by a transistor-level probe at the fastest index slew and the smallest index load, plus 0.2 V. Channel axes carry at least two samples beyond each rail and gate axes one. Leaving the table raises an error that names the port and the voltage.
     - tests/test_stage.py (every arc of both cells at 5 ps and 0.5 fF; an input driven past the table raises), tests/test_characterise.py (axes hold the probed range), tests/test_tables.py (points just past each end raise). ss and ff: pending rows irstage:liberty:ss/present and irstage:liberty:ff/present.
   * - R2
     - inv_4 leakage with A low read from the interpolated supply table gives -52 pA against 7.7 pA from ngspice.
     - high
     - Ground and the supply are samples of every axis. Leakage is to come from one ngspice operating point per when state, so the Liberty carries no leakage until then.
     - tests/test_characterise.py (rails on every axis). Leakage: pending row plan:characterisation:leakage.
   * - R3
     - Charge lines of 5-D stages at 13 samples need about 31,000 lines per stage and corner, and many ngspice processes each pay the model loading.
     - high
     - Groups of at most three terminals, lines along the last axis at every held point of a charge grid that keeps every second inside sample, one family along each earlier axis, and one ngspice process per group for its DC sweep and all its lines.
     - tests/test_characterise.py (a line ramped in T and in 4T agrees within 0.5%), reports/ci-times.md (point and line counts and wall time on two cores).
   * - R4
     - 13 uniform samples give 2.06% (inv_4) and 2.10% (nand2_1) of peak current at ff, over the 2% bound.
     - medium
     - Every group starts at 17 inside samples. Counts per group from measured error wait for the current check.
     - Pending rows plan:characterisation:sample-counts and plan:characterisation:current-check.
   * - R5
     - One a22oi_1 instance exported as tent-weighted slices is 1,690 table3D instances, and eight playback cases take 10 minutes.
     - high
     - Not built yet. Every group table is at most 3-D, so each becomes one table3D instance.
     - Pending row plan:stage:playback.
   * - R6
     - nand2_1 with both inputs falling and B ahead by the cell delay gives a delay from A of 0 to 4 ps, below what a 1% bound can resolve.
     - medium
     - Not built yet. Delay is to be measured from the controlling input.
     - Pending row plan:stage:mis-offsets.
   * - R7
     - Icarus keeps the specify defaults for COND entries, rejects INTERCONNECT without -ginterconnect and reads a 1 ps TIMESCALE wrongly.
     - high
     - Not built yet.
     - Pending rows plan:datasheet:sdf and plan:datasheet:icarus.
   * - R8
     - ABC's default mapper fails with status B on a library without a buffer while Yosys exits 0.
     - high
     - Not built yet. The mapping is to use the classic script.
     - Pending row plan:datasheet:yosys.
   * - R9
     - A CCS vector with its time index doubled and its values halved keeps its charge, so a charge check alone passes it.
     - medium
     - Not built yet.
     - Pending rows plan:liberty:ccs and plan:faults:ccs_time_doubled.
   * - R10
     - einvp_1 with TE low and 5 fF on Z sits where leakage leaves it, so neither enable nor disable arc crosses a threshold.
     - high
     - Not built yet. Enable arcs start at the opposite rail, disable arcs use a pull to the opposite rail (see R17).
     - Pending row irstage:liberty:sky130_fd_sc_hd__einvp_1/tt/present.
   * - R11
     - A sign flip planted in shared case code moves the solver, playback and transistor deck alike, so nothing fails.
     - medium
     - Not built yet.
     - Pending row plan:faults:mis_offset_flipped.
   * - R12
     - Reversing the vout axis array makes it descend, so every point raises and the fault is counted as a crash.
     - medium
     - A descending axis is refused as garbled input when a table is made. The planted fault itself is not built yet.
     - tests/test_tables.py (descending and repeated axes refused). Pending row plan:faults:nand2_vout_reversed.
   * - R13
     - A pin-only nand2_1 model puts the delays from B, next to ground, 5 to 12% fast.
     - critical
     - The stack node is a port of the model, and each port's current and charge are sums of device-group tables of at most 3-D.
     - tests/test_stage.py (B rising and falling against transistor-level ngspice at three slew and load points off the Liberty index, 5% or 2 ps), signoff arcs on both cells.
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
     - The disable arc is to start from the DC-settled output and end when the current at the Z pin has fallen to 10% of its enabled value, in the solver and the transistor run alike. That end point measured +14.5 ps to +389 ps after TE's crossing. The pull resistance must be chosen with the cell, because 5 kOhm moves the enabled level past half the supply.
     - reports/einvp-disable-study.md. Pending row irstage:liberty:sky130_fd_sc_hd__einvp_1/tt/present.
   * - R18
     - Sample counts set from the error at the committed unseen points, and then gated on the same points, must pass by construction and leave other points unreported.
     - medium
     - Sample counts are to be chosen on a separate development draw, and the committed gate draw only passes or fails. A new gate draw is made if a gate draw ever shapes a grid.
     - Pending row plan:characterisation:current-check.
   * - R19
     - nand2_1 at tt, group n_A_Y_xnand.sn: Y ramped with A at 1.8 V and the stack node at 0.9 V gives charges up to 1.7% of the Y charge swing and 3.8% of the stack node's away from the table, which was assembled through the stack node at 0 V. With A at 0 V, a loop of four lines with Y from -1.125 V to -0.45 V and the stack node from 0 V to 0.9 V closes with 0.0045 fC on Y (1.9% of the 0.24 fC line). Each of its lines gives the same charge at reltol 3e-5 and 1e-7, and the lines along the stack node also with 400 ps and 1.6 ns ramps. The charges of the kit's devices are therefore not path independent where the drain junction is forward biased, and the method adds nothing measurable. The gate charge is path independent within 0.01%. Measured on 2026-12-19 with the lines of the covering test and of that loop.
     - low
     - None, because the fault lies in the device model beyond the rails. The charge tables answer to the pin-capacitance bound of the specification, and the assembly reproduces a line on its own path within 0.1%.
     - tests/test_characterise.py (a line off the assembly's path within the pin-capacitance bound, and a line on it within 0.1%).
   * - R20
     - nand2_1 pin A at tt: the mean over side states of the settled charge over the swing, about 1.74 fF, is 15% below the 2.056 fF seen whenever A switches Y (B high). With B low the stack node floats, and its DC state is one that leakage reaches only after microseconds.
     - medium
     - The pin capacitance is the largest settled charge over the swing among the side states in which the pin switches an output, so the Miller charge is in and no floating inner node is. Rise and fall carry the same value, because the settled charge of a state function does not depend on the direction. Rise and fall over a real input ramp, which differ by the Miller charge that arrives after the edge, are left to the pin-capacitance check.
     - tests/test_characterise.py (pin charge of inv_4 A and of nand2_1 A and B against the integrated pin current of the whole cell in ngspice), signoff arcs (capacitance). Rise and fall apart: pending row plan:characterisation:pin-capacitance.
   * - R21
     - einvp_1 with 5 kOhm and 5 fF on Z: the 10% point of the total current at Z comes 4 to 12 ps after the 10% point of the driver's channel current (17.7 ps against 10.7 ps at a 10 ps TE slew), so a solver that used one and a transistor run that used the other would miss 5% or 2 ps.
     - medium
     - Not built yet. The end point is the total current at the Z pin, the table current plus the charge derivative at Z in the solver and the current of a 0 V source at Z in the transistor run, and the one-point comparison is made at a 10 ps TE slew, where the two definitions lie furthest apart.
     - Pending row irstage:liberty:sky130_fd_sc_hd__einvp_1/tt/present.
   * - R22
     - An nfet_01v8 of 0.65/0.15 at tt with 0.9 V on its drain and its gate overshooting to 2.326 V: interpolating between gate samples at 1.8 V and 2.745 V is off by 7.0 uA, 2.4% of its 296 uA peak, while inside the rails the worst is 0.44%.
     - medium
     - Gate axes take the channel step beyond the rails too, so every axis of a group is the same uniform axis. nand2_1 went from 28,120 to 54,760 DC points (wall times in reports/ci-times.md).
     - tests/test_characterise.py (axes hold the rails and the probed range). Points beyond the rails in the current check: pending row plan:characterisation:current-check.
   * - R23
     - Charge lines of 50 ps: a line of nand2_1's pull-up with its gate on and Y ramped differed by 2.0% between T and 4T and by 2.4% from a line eight times slower, so the 0.5% test passed only on the lines it happened to pick.
     - low
     - Lines ramp in 400 ps with 1000 steps each way, which costs the same steps as before. Over 20 lines of nand2_1's four groups ramped in 400 ps, 800 ps, 1.6 ns and 3.2 ns on 2026-12-19, the worst difference between T and 4T was 0.22% and from the slowest line 0.25%. The test now covers the pull-up lines and compares every terminal apart.
     - tests/test_characterise.py (T against 4T on lines of both kinds of group).
   * - R24
     - A largest load found at tt and used at ss would give nand2_1 a 1.81 ns output slew and inv_4 1.77 ns, over the 1.5 ns limit.
     - low
     - The largest load is found for each cell from its model at the corner being written, and a table over the limit fails the build.
     - irstage.library.cell_view (the build fails on an output slew over the limit). ss and ff: pending rows irstage:liberty:ss/present and irstage:liberty:ff/present.
   * - R25
     - nand2_1 with A high and B low: the DC state of the model puts the stack node at 1.443 V against 1.409 V in ngspice, because the subthreshold currents are interpolated between 0.1125 V samples. Forced at transistor level, that start moves B rising delays by 0.05 to 0.22 ps (at most 0.49%).
     - low
     - None yet, because the effect is within the bounds. The leakage operating points, once built, can give the start state of the inner ports.
     - tests/test_stage.py (B input against transistor level). Pending row plan:characterisation:leakage.
   * - R26
     - inv_4 pin A at tt: the charge tables gave 7.86 fF over the swing, and the integrated gate current of the cell in ngspice 8.22 fF. Lines along every axis but the last ramp over the full axis but were read as if they ramped over the thinned charge axis, whose padding is twice as wide, so their voltages were misplaced.
     - high
     - A line ramps over the axis it is read on. The tables now give 8.224 fF, and nand2_1 2.056 fF (A) and 2.024 fF (B).
     - tests/test_characterise.py (pin charge against a cell transient; the earlier line tests shared the fault and could not show it).
   * - R27
     - nand2_1, B rising in 5 ps with A high, solved as one batch over all index loads: one member stopped at the top of the Miller bump, where the output moves slowly for one step, so its output never crossed 50% and the Liberty build failed.
     - high
     - A member ends only after three steps in a row that are slow and at least half the largest step long.
     - tests/test_stage.py (every member of that batch ends with the output settled at ground).
   * - R28
     - inv_4 at tt with 14 geometric slews: at 1.23 ns, between the index slews of 967 ps and 1.5 ns, and 12.3 fF, the delay interpolated from the table missed the solver's own delay by 2.7 ps against an allowance of 2.1 ps (5% of 42.6 ps). Signoff's single point between index points per table did not fall there.
     - medium
     - Each cell's index is refined until linear interpolation at the middle of every slew interval, load interval and grid cell stays within half the arc bound, against the solver. inv_4 now has 16 slews and 18 loads, and its worst centre is at 0.43 of the bound.
     - tests/test_library.py (refinement just inside and just past the share, either case or table, a load bow, a kink that never converges, a value that is not finite).
