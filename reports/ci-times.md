# CI times on two cores

The figures come from one run of .ci/run on 2026-12-20, on a clean clone of commit fa7a9ac with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all (Intel Xeon at 2.0 GHz), and nothing else of this project ran on it. An ngspice process took 8.4 to 10.0 s to load the tt section of the combined device models on this machine after the run, against 2.65 s on the machine of the runs before commit 37d04f8, so every step that starts many ngspice processes ran two to three times as long as there.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 63 s | 3 min |
| lib (characterise six cells, Liberty of two, tt only) | 517 s | 6 min + 2 min a corner |
| accuracy (current and pin-capacitance checks of six cells) | 123 s | counted with characterisation |
| stage (102 stage cases: solver, ngspice on the cell netlists, and the playback) | 279 s | 6 min for stage, playback and alternatives |
| test (984 tests, two pytest-xdist workers) | 229 s | 2 min |
| signoff run, with the nand2_vout_reversed and mis_offset_flipped faults | 152 s | 10 min for three corners |

The whole run took 1363 s. Characterisation (489.4 s of the lib step) and the tests (229 s) are over their lines, and both stand in signoff/pending with these figures. The run of commit 37d04f8 on this machine took 475.8 s and 205 s (910 tests) for the same two. On the earlier machine the same steps of commit a0d8bde took 216.0 s and 94 s (631 tests then). A run of commit 8cdd22d on this machine, with the first 58 stage cases and with other work of this project on the other cores, took 437 s for lib, 122 s for the checks, 95 s for the stage gate and 166 s for the tests.

## Characterisation at tt

| cell | groups | DC points | charge lines | ngspice time |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 6,464 | 24 | 36.8 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 455,660 | 225 | 88.4 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 881,844 | 366 | 129.4 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 1,843,130 | 788 | 277.1 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 1,850,542 | 816 | 268.9 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 1,072,789 | 482 | 173.5 s |

The six cells took 489.4 s of wall time on two cores against the 6-minute line; the ngspice time is the sum of each cell's processes. einvp_1's groups now take 9 samples (reports/characterisation.md), which added 214,418 DC points and 116 charge lines to its 5-sample build. The 44 ngspice processes each load the device models once, at 8.4 to 10.0 s each about 185 to 220 s of the wall time on this machine.

## Liberty at tt

The Liberty still holds inv_4 and nand2_1, solved in two processes at once, in 21 s.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound | wall time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.0 fF | 1319 ps | 0.41 | 8 s |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 | 21 s |

## Stage gate at tt

The 102 cases of tests/cases/stages/gate.toml and gate-more.toml were solved in 28.7 s, in 12 batches on two workers, and run at transistor level in 103.0 s, in 26 ngspice processes of up to six cases. All 102 lay within the stage bound. The playback then solved them again at its tolerance in 57.4 s and played them back in 87.5 s, table files included, one ngspice process a case; all 102 lay within the playback bound. The step took 279 s against its 6-minute line, which the alternatives study will share. reports/stage.md gives every case with its error and the solver's time beside ngspice's, and reports/playback.md every case's playback.
