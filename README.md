# irstage

irstage characterises sky130A standard cells as multi-port current source models (MCSM), times a cell driving its load with its own solver, and writes Liberty that OpenSTA and Yosys read. Every table and pin value in the Liberty comes from the project's own ngspice runs on the kit's device models (libs.tech/combined) and the project's own cell netlists in cells/sky130. The header (units, thresholds, operating conditions) is read from the kit's Liberty of the same corner, and the area from the kit's LEF. The method follows "A Multi-port Current Source Model for Multiple Input Switching Effects in CMOS Library Cells" (Amin et al., DAC 2006).

The current release characterises six cells at the tt corner (tt_025C_1v80): sky130_fd_sc_hd__inv_4, nand2_1, nor3_1, a22oi_1, mux2i_1 and einvp_1. Every model is checked against ngspice for its currents at unseen voltage points and for its pin capacitance. Stages of a driver, an RC net and receivers, with one or two inputs switching, are timed by the solver and checked against transistor-level ngspice of the same stage, and played back in ngspice on the same tables to check the solver's integration. The Liberty holds all six, with a `when` and `sdf_cond` per side state and einvp_1's three-state enable and disable arcs; one disable arc of einvp_1 is left out while it misses, and signoff/pending names it with its error. OpenSTA times einvp_1 slow, because it adds Z's capacitance to the load at which it reads the tables (see the manual). What the plan holds and is not built yet stands in signoff/pending, one row each.

## Set-up and use

Two commands do all set-up on a fresh machine. The first builds the models and the tt library, the second runs the tests:

    make lib
    make test

`make lib` makes a virtual environment in .venv (Python 3.11, with numpy, scipy, numba, liberty-parser, matplotlib, pytest and pytest-xdist from PyPI; numba compiles the solver's inner loops, the table evaluation and each member's transient, because NumPy alone spent most of a batched solve on call overhead, about 0.8 ms for each small table at each Newton iteration, and pytest-xdist runs the tests in one worker per CPU, because most of their time is ngspice loading the device models), characterises the six cells in ngspice into build/tt/mcsm, and writes build/tt/irstage_tt.lib. `make accuracy` checks the built models against ngspice and writes its figures to build/tt/checks, `make stage` runs the stage gate (tests/cases/stages/gate.toml, gate-more.toml and gate-light.toml) and the light-load development cases (light.toml) against ngspice and plays every case back in ngspice on the models' tables, and writes build/stage/gate.json and build/stage/playback.json, `make check` runs the tests that simulate against the models just built, and `make signoff` runs the sign-off on what was built. CI runs .ci/run, which does all of this from a clean state and prints signoff/pending.

A stage case file (TOML) names the corner, the driver cell, its switching inputs with edge, slew and arrival offset, the side inputs' levels, the net (none, a pi model or an RC ladder), a lumped load at the far end and the receivers. `python -m irstage stage CASE...` prints delay and slew at the driver's output and at the far end, `--transistor` runs the same stages in ngspice and prints both with the error, and `--playback` plays them back in ngspice on the models' own tables beside the solver. reports/stage.md, written by `python -m irstage stage --report RUN`, gives every gate case with its error and the solver's time beside ngspice's, and reports/playback.md, written by `python -m irstage stage --playback --report RUN`, gives every gate case's playback against the solver. reports/liberty.md, written by `python -m irstage liberty-report` from a written library, the sign-off's report of it and the log of `irstage liberty`, gives each cell's index, largest load, worst arc against the sign-off's ngspice runs and kit median. reports/solver-speed.md, written by `python -m irstage speed --run RUN CASE...`, sets the solver's time per stage and per Liberty member, batched and alone, against ngspice's on the same stages.

The sample count of each device group is read from cells/sky130/samples.toml, which `python -m irstage study` writes from measured error. reports/characterisation.md, written by `python -m irstage report`, gives the counts, the errors of both checks and the characterisation times of the run that it names.

## Tools

| tool | used for |
|---|---|
| Python 3.11 | the package and its tests |
| ngspice 45 | characterisation and the transistor-level comparisons |
| OpenSTA (sta) | reading the written Liberty in the tests |
| Yosys and yosys-abc | reading the written Liberty, and mapping a small design onto it, in the tests |
| signoff | the project's sign-off |
| patch | the planted-fault test, which applies each patch with --dry-run |
| the sky130A kit in $PDK_ROOT | device models, the kit's cell netlists, Liberty headers and LEF |

`signoff` is a tool the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout

| path | contents |
|---|---|
| irstage/ | the package: cells, ngspice runner, characterise, leakage, model files, current and pin-capacitance checks, sample study, report, tables, solver, timing, three-state arcs, stage cases and their draw, playback, Liberty writer, command line |
| irstage/decks/ | SPICE deck templates |
| cells/sky130/ | the project's cell netlists and the sample counts (samples.toml) |
| tcl/ | OpenSTA scripts |
| spec/limits.toml | the specification's bounds (locked) |
| signoff/ | irstage.toml, irstage.limits.toml (locked) and pending |
| tests/ | unit tests, cases/ (own inputs, the stage gate's cases among them) and faults/ (planted faults) |
| doc/ | reference manual and the design review table |
| reports/ | short reports, each naming the run that made it |

The reference manual is doc/index.rst.
