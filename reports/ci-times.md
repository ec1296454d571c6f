# CI times on two cores

The figures come from one run of .ci/run on 2026-12-21, on a clean clone of commit a0d59bb with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all (Intel Xeon at 2.0 GHz), and nothing else of this project ran during the run.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment, packages and the first compile of the solver's kernel) | 91 s | 3 min |
| lib (characterise six cells, Liberty of six, tt only) | 500 s | 6 min + 2 min a corner |
| accuracy (current and pin-capacitance checks of six cells) | 134 s | counted with characterisation |
| stage (102 stage cases: solver, ngspice on the cell netlists, and the playback) | 225 s | 6 min for stage, playback and alternatives |
| test (1155 tests, two pytest-xdist workers) | 244 s | 2 min |
| signoff run, with the nand2_vout_reversed and mis_offset_flipped faults | 256 s | 10 min for three corners |

The whole run took 1450 s. Characterisation (415.1 s of the lib step) and the tests (241 s within the step) are over their lines, and both stand in signoff/pending with these figures. The run of commit 5e07e37, with the solver benchmark beside it, took 593.1 s and 256 s (1035 tests) for the same two, the run of commit fa7a9ac 489.4 s and 229 s (984 tests), and on the earlier machine the run of commit a0d8bde 216.0 s and 94 s (631 tests then).

The signoff step's faults check runs the stage command in fresh copies of the project, and numba compiles the solver's kernel again in each copy, because its cache lives beside the source (its logs under build/signoff/irstage/faults).

## Characterisation at tt

| cell | groups | DC points | charge lines | ngspice time |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 6,464 | 24 | 31.2 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 455,660 | 225 | 70.2 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 881,844 | 366 | 112.5 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 1,843,130 | 788 | 239.3 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 1,850,542 | 816 | 225.1 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 1,072,789 | 482 | 144.3 s |

The six cells took 415.1 s of wall time on two cores against the 6-minute line; the ngspice time is the sum of each cell's processes.

## Liberty at tt

The Liberty holds the six cells. `irstage liberty` took 78 s on two workers against the 2-minute line. The solver's kernel was compiled in the install step, which took 91 s with it against 81 s without it in the run of commit 5e07e37. In a fresh folder, where the command compiles the kernel itself, a review run of it took 137 s. reports/liberty.md gives each cell's index, largest load, worst arc against the sign-off's ngspice runs and kit median from this run.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.0 fF | 1319 ps | 0.41 |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 |
| sky130_fd_sc_hd__nor3_1 | 16 | 13 | 41.9 fF | 1385 ps | 0.38 |
| sky130_fd_sc_hd__a22oi_1 | 15 | 13 | 61.5 fF | 1361 ps | 0.46 |
| sky130_fd_sc_hd__mux2i_1 | 15 | 13 | 61.7 fF | 1366 ps | 0.42 |
| sky130_fd_sc_hd__einvp_1 | 18 | 14 | 63.9 fF | 1372 ps | 0.50 |

einvp_1's disable arc with A high is left out, as signoff/pending lists it, with 1.05 of the arc bound.

## Stage gate at tt

The 102 cases of tests/cases/stages/gate.toml and gate-more.toml were solved in 2.8 s on two workers and run at transistor level in 122.8 s, in ngspice processes of up to six cases. All 102 lay within the stage bound. The playback then solved them again at its tolerance in 2.3 s and played them back in 94.3 s, table files included, one ngspice process a case; all 102 lay within the playback bound. The step took 225 s against its 6-minute line, which the alternatives study will share. reports/stage.md gives every case with its error and the solver's time beside ngspice's, and reports/playback.md every case's playback.
