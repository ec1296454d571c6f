# CI times on two cores

The figures come from one run of .ci/run on 2026-12-20, on a clean clone of commit 5e07e37 with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all (Intel Xeon at 2.0 GHz). During the lib step the solver benchmark of reports/solver-speed.md ran on four of the other cores, ngspice processes among them; from the accuracy step on nothing else of this project ran. An ngspice process took 5.9 to 6.6 s to load the tt section of the combined device models on this machine with nothing else running, after the run, and 8.4 to 10.0 s after the run of commit fa7a9ac.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 81 s | 3 min |
| lib (characterise six cells, Liberty of two, tt only) | 656 s | 6 min + 2 min a corner |
| accuracy (current and pin-capacitance checks of six cells) | 139 s | counted with characterisation |
| stage (102 stage cases: solver, ngspice on the cell netlists, and the playback) | 262 s | 6 min for stage, playback and alternatives |
| test (1035 tests, two pytest-xdist workers) | 258 s | 2 min |
| signoff run, with the nand2_vout_reversed and mis_offset_flipped faults | 253 s | 10 min for three corners |

The whole run took 1649 s. Characterisation (593.1 s of the lib step, beside the benchmark) and the tests (256 s within the step) are over their lines, and both stand in signoff/pending with these figures. The run of commit fa7a9ac, with nothing else running, took 489.4 s and 229 s (984 tests) for the same two, and the run of commit 37d04f8 475.8 s and 205 s (910 tests). On the earlier machine the same steps of commit a0d8bde took 216.0 s and 94 s (631 tests then).

The signoff step took 253 s against 152 s in the run of fa7a9ac. Its faults check runs the stage command in fresh copies of the project, and numba compiles the solver's kernel again in each copy, because its cache lives beside the source: three gate cases took 56.3 s of solver time in one such copy (its log under build/signoff/irstage/faults).

## Characterisation at tt

| cell | groups | DC points | charge lines | ngspice time |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 6,464 | 24 | 41.3 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 455,660 | 225 | 106.4 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 881,844 | 366 | 161.2 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 1,843,130 | 788 | 339.5 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 1,850,542 | 816 | 327.6 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 1,072,789 | 482 | 198.3 s |

The six cells took 593.1 s of wall time on two cores against the 6-minute line; the ngspice time is the sum of each cell's processes. The characterisation code did not change; only the code hash in each model's header did, because timing.py is among the files it covers. The six models that this code built on this machine outside CI were the same, array for array, as those of commit 2f3d180.

## Liberty at tt

The Liberty still holds inv_4 and nand2_1. In the CI run `irstage liberty` took 53 s on two workers, of which the first compile of the solver's kernel took most: numba compiled it in the parent before the pool started, and reports/solver-speed.md measures that compile at 60.7 s on one core of a loaded machine. With the compiled kernel in numba's cache, the same command on the same models, `taskset -c 0,1` and `--jobs 2`, run twice each with nothing else running:

| code | time in the command | process wall time | peak resident memory |
|---|---|---|---|
| commit 2f3d180, a table at a time through the compiled interpolation, every step recorded, a pool of whole cells | 21 s | 22.5 to 22.9 s | 828 MiB |
| commit 5e07e37, one compiled pass over every table, each member integrated in one compiled loop, a pool of arc cases | 4 to 5 s | 6.5 to 6.7 s | 201 MiB |

The two libraries differ by at most 3.3e-9 of any table value (nand2_1; inv_4's are equal).

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.0 fF | 1319 ps | 0.41 |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 |

## Stage gate at tt

The 102 cases of tests/cases/stages/gate.toml and gate-more.toml were solved in 2.9 s on two workers (28.7 s in the run of fa7a9ac), and run at transistor level in 130.4 s (103.0 s then), in 26 ngspice processes of up to six cases. All 102 lay within the stage bound. The playback then solved them again at its tolerance in 2.3 s (57.4 s then) and played them back in 123.3 s (87.5 s then), table files included, one ngspice process a case; all 102 lay within the playback bound. The ngspice parts took longer than in the run of fa7a9ac with no change to their decks or code. The step took 262 s against its 6-minute line, which the alternatives study will share. reports/stage.md gives every case with its error and the solver's time beside ngspice's, and reports/playback.md every case's playback.
