# CI times on two cores

The figures come from one run of .ci/run on 2026-12-19, on a clean clone of commit f304e67 with a copy of the shared folder beside it, an empty HOME, and `taskset -c 0,1`, so every step saw two cores (`nproc` gave 2, and make passed `--jobs 2`). The machine had 8 cores in all.

## Steps

| step | wall time | budget on two cores |
|---|---|---|
| install (virtual environment and packages) | 37 s | 3 min |
| lib (characterise and Liberty, tt only) | 101 s | 6 min + 2 min a corner |
| test (236 tests) | 76 s | 2 min |
| signoff run | 3 s | 10 min for three corners |

## Characterisation at tt

Each cell runs one ngspice process for its range probe and then one for each device group, two at a time. Every ngspice process loads the combined device models once.

| cell | groups | DC points | charge lines | probe edges | wall time |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 2,178 | 36 | 2 | 13.8 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 54,760 | 441 | 6 | 28.7 s |

The reference gives about 10 s for an inverter and under a minute for a two-input cell on a 3 GHz machine (A Multi-port Current Source Model, slide 18, Characterization Complexity). The ratios are 1.4 for inv_4 and at most 0.48 for nand2_1. The reference's models have no inner ports and fewer samples, so the ratio compares cost and not method.

## Liberty at tt

The two cells are solved in two processes at once. Each index starts at 14 slews by 13 loads and is refined until linear interpolation between index points stays within half the arc bound.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound | wall time |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 18 | 491.1 fF | 1322 ps | 0.43 | 15 s |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.7 fF | 1349 ps | 0.48 | 56 s |
