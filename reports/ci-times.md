# CI times on two cores

The figures come from one run of .ci/run on 2026-12-20, on a clean clone of commit 37d04f8 with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all (Intel Xeon at 2.0 GHz), and nothing else of this project ran on it beyond a few seconds of unit tests in a scratch copy. An ngspice process took 6.7 to 7.5 s to load the combined device models on this machine during and after the run, against 2.65 s on the machine of the earlier runs, so every step that starts many ngspice processes ran about twice as long as there.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 64 s | 3 min |
| lib (characterise six cells, Liberty of two, tt only) | 505 s | 6 min + 2 min a corner |
| accuracy (current and pin-capacitance checks of six cells) | 158 s | counted with characterisation |
| stage (102 stage cases, solver and ngspice) | 143 s | 6 min for stage, playback and alternatives |
| test (910 tests, two pytest-xdist workers) | 205 s | 2 min |
| signoff run, with the nand2_vout_reversed and mis_offset_flipped faults | 100 s | 10 min for three corners |

The whole run took 1175 s. Characterisation (475.8 s of the lib step) and the tests (205 s) are over their lines, and both stand in signoff/pending with these figures. On the earlier machine the same steps of commit a0d8bde took 216.0 s and 94 s (631 tests then). A run of commit 8cdd22d on this machine, with the first 58 stage cases and with other work of this project on the other cores, took 437 s for lib, 122 s for the checks, 95 s for the stage gate and 166 s for the tests.

## Characterisation at tt

| cell | groups | DC points | charge lines | ngspice time |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 6,464 | 24 | 34.9 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 455,660 | 225 | 79.0 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 881,844 | 366 | 127.1 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 1,843,130 | 788 | 285.0 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 1,850,542 | 816 | 232.2 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 1,072,789 | 482 | 187.2 s |

The six cells took 475.8 s of wall time on two cores against the 6-minute line; the ngspice time is the sum of each cell's processes. einvp_1's groups now take 9 samples (reports/characterisation.md), which added 214,418 DC points and 116 charge lines to its 5-sample build. The 44 ngspice processes each load the device models once, about 150 s of the wall time on this machine.

## Liberty at tt

The Liberty still holds inv_4 and nand2_1, solved in two processes at once, in 22 s.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound | wall time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.0 fF | 1319 ps | 0.41 | 8 s |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 | 22 s |

## Stage gate at tt

The 102 cases of tests/cases/stages/gate.toml and gate-more.toml were solved in 34.8 s, in 12 batches on two workers, and run at transistor level in 106.4 s, in 26 ngspice processes of up to six cases. All 102 lay within the stage bound. reports/stage.md gives every case with its error and the solver's time beside ngspice's.
