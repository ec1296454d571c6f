# CI times on two cores

The figures come from one run of .ci/run on 2026-12-20, on a clean clone of commit 90adcfe with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all. Two earlier runs of the same kind, on commits dc1a8c2 and 4c9b520, took 25 to 26 s to install, 75 s for lib and 78 to 91 s for the tests (91 s before the tests ran in two pytest-xdist workers, 78 s after), so the times vary by about a quarter from run to run on this machine.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 33 s | 3 min |
| lib (characterise and Liberty, tt only) | 94 s | 6 min + 2 min a corner |
| test (468 tests, two pytest-xdist workers) | 92 s | 2 min |
| signoff run | 2 s | 10 min for three corners |

## Characterisation at tt

Each cell runs one ngspice process for its range probe and one for the refinement lines of each device group, then one for each group's DC sweep and charge lines, two at a time. Every ngspice process loads the combined device models once.

| cell | groups | DC points | charge lines | probe edges | wall time |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 7,062 | 36 | 2 | 11.7 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 634,681 | 441 | 6 | 44.2 s |

Before the current axes were refined (commit f304e67, the run of 2026-12-19) the same cells took 13.8 s and 28.7 s with 2,178 and 54,760 DC points.

The reference gives about 10 s for an inverter and under a minute for a two-input cell on a 3 GHz machine (A Multi-port Current Source Model, slide 18, Characterization Complexity). The ratios are 1.2 for inv_4 and at most 0.74 for nand2_1. The reference's models have no inner ports and fewer samples, so the ratio compares cost and not method.

## Liberty at tt

The two cells are solved in two processes at once. Each index starts at 14 slews by 13 loads and is refined until linear interpolation between index points stays within half the arc bound.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound | wall time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.8 fF | 1321 ps | 0.42 | 8 s |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1349 ps | 0.49 | 37 s |
