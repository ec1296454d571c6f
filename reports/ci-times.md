# CI times on two cores

The figures come from one run of .ci/run on 2026-12-20, on a clean clone of commit 621377d with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all, and two of the others were characterising the cells one at a time for reports/characterisation.md during the run. Earlier runs on this machine varied by about a quarter from run to run.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 44 s | 3 min |
| lib (characterise six cells, Liberty of two, tt only) | 270 s | 6 min + 2 min a corner |
| accuracy (current and pin-capacitance checks of six cells) | 65 s | counted with characterisation: 303 s with it, against 6 min |
| test (631 tests, two pytest-xdist workers) | 83 s | 2 min |
| signoff run, with the nand2_vout_reversed fault | 47 s | 10 min for three corners |

The run on commit 1ebbdb1, with the cells at 9 inside samples and its test files before two ngspice tests were cut, took 327 s for lib and 138 s for the tests, over the 2-minute line. A later run of the same kind on commit 67f0fa1, with nothing else of this project on the machine, took 238 s for lib (195.1 s of it characterising), 92 s for the checks and 122 s for the tests, again over the 2-minute line; the test of unsettled current-check points then spent 14 s in iterations that cannot converge, and it now runs with fewer of them (1 s).

## Characterisation at tt

The six cells are characterised in one command. Every cell's range probe, refinement lines and leakage operating points run in a first round, and all DC sweeps and charge lines in a second, each round's ngspice processes started longest first on the two workers. The groups of up to two terminals of a cell share one process a round, and each three-terminal group has one for its refinement lines and one for its DC sweep and charge lines. Every process loads the combined device models once.

| cell | groups | DC points | charge lines | probe edges | ngspice runs | ngspice time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 6,464 | 24 | 2 | 4 | 14.2 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 455,660 | 225 | 6 | 6 | 39.3 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 881,844 | 366 | 12 | 8 | 78.0 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 1,843,130 | 788 | 60 | 12 | 148.4 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 1,850,542 | 816 | 20 | 12 | 138.5 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 858,371 | 366 | 10 | 8 | 54.9 s |

The six cells took 238.1 s of wall time on two cores against the 6-minute line; the ngspice time is the sum of each cell's processes. Each cell's wall time alone on two cores, beside the reference's figures, is in reports/characterisation.md.

## Liberty at tt

The Liberty still holds inv_4 and nand2_1, solved in two processes at once. Each index starts at 14 slews by 13 loads and is refined until linear interpolation between index points stays within half the arc bound.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound | wall time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.0 fF | 1319 ps | 0.41 | 7 s |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 | 29 s |
