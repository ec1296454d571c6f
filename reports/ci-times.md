# CI times on two cores

The figures come from one run of .ci/run on 2026-12-21, on a clean clone of commit c9ad24d with a copy of the shared folder beside it, an empty HOME, CI=true and `taskset -c 0,1`, so every step saw two cores and the commands' default worker count was 2. The machine had 8 cores in all (Intel Xeon at 2.1 GHz). The solver benchmark of reports/solver-speed.md ran on four other cores during the run, and nothing else of this project did. The run passed and took 1378 s.

## Steps

Each step is judged by the plan's line for it. The projection is the three-corner total of that line's part: steps per corner taken three times at their tt cost, the playback once, and the sign-off's faults once with its other checks three times.

| step | measured at tt | line on two cores | projected, three corners | judged |
|---|---|---|---|---|
| install (virtual environment, packages, first compile of the solver's kernel) | 82 s | 1.5 min | 82 s | within |
| unit tests (1182 tests, two pytest-xdist workers) | 205 s (202.6 s in pytest) | 2 min | 205 s | over |
| characterise six cells | 412.6 s | 4 min a corner | 1238 s | over |
| model checks (current and pin capacitance of six cells) | 111 s | 1.5 min a corner | 333 s | over |
| Liberty of six cells | 45 s | 2 min a corner | 135 s | within |
| stage gate and light-load cases (246 cases, solver and transistor level) | 180 s (solver 1.9 s, ngspice 178.0 s) | 1.5 min a corner | 540 s | over |
| playback of the same cases, and the alternatives study (not built) | 126 s (solver 2.0 s, ngspice 123.9 s) | 3 min, tt only | 126 s | within |
| OpenSTA, Yosys, SDF, Icarus and paths | not built | 5 min | 300 s by its line | not built |
| signoff run with the nand2_vout_reversed and mis_offset_flipped faults | 208 s (faults 201 s) | 6 min for three corners | 222 s | within |

The projected total is 3181 s, 53.0 min, against the 44.5 minutes that the lines add up to and the 60 of the CI limit. The four steps over their lines stand in signoff/pending with these figures. The stage step (307 s) holds the gate, the light-load cases and their playback; the light-load cases are development cases and run there because no other step times them against ngspice.

## Characterisation at tt

| cell | groups | inside count | DC points | charge lines | ngspice time |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 9 | 6,656 | 28 | 29.5 s |
| sky130_fd_sc_hd__nand2_1 | 4 | 9 | 554,098 | 289 | 69.2 s |
| sky130_fd_sc_hd__nor3_1 | 6 | 9 | 1,123,958 | 482 | 130.4 s |
| sky130_fd_sc_hd__a22oi_1 | 8 | 9 | 2,294,194 | 1,028 | 217.6 s |
| sky130_fd_sc_hd__mux2i_1 | 10 | 9 | 2,301,810 | 1,060 | 235.0 s |
| sky130_fd_sc_hd__einvp_1 | 6 | 17 | 1,207,673 | 762 | 135.9 s |

The six cells took 412.6 s of wall time on two cores; the ngspice time is the sum of each cell's processes, 817.6 s. The run of commit a0d59bb, with every group at 5 samples and einvp_1 at 9, took 415.1 s and 822.6 s.

## Liberty at tt

`irstage liberty` wrote the six cells in 45 s on two workers, the kernel having been compiled in the install step. reports/liberty.md gives each cell's index, largest load, worst arc against the sign-off's ngspice runs and kit median from this run.

| cell | slews | loads | largest load | largest output slew | worst interpolation, share of the arc bound |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | 16 | 17 | 491.5 fF | 1320 ps | 0.42 |
| sky130_fd_sc_hd__nand2_1 | 15 | 13 | 124.9 fF | 1348 ps | 0.49 |
| sky130_fd_sc_hd__nor3_1 | 16 | 13 | 42.0 fF | 1385 ps | 0.39 |
| sky130_fd_sc_hd__a22oi_1 | 15 | 13 | 61.6 fF | 1362 ps | 0.47 |
| sky130_fd_sc_hd__mux2i_1 | 15 | 13 | 61.9 fF | 1366 ps | 0.43 |
| sky130_fd_sc_hd__einvp_1 | 18 | 14 | 63.9 fF | 1371 ps | 0.50 |

einvp_1's disable arc with A high is left out, as signoff/pending lists it, with 1.09 of the arc bound.

## Stage gate at tt

The 144 gate cases of tests/cases/stages/gate.toml, gate-more.toml and gate-light.toml and the 102 light-load cases of light.toml were solved in 1.9 s on two workers and run at transistor level in 178.0 s, in 50 ngspice processes of up to six cases. All 246 lay within the stage bound, the worst gate132 at 0.76. The playback solved them again at its tolerance in 2.0 s and played them back in 123.9 s, one ngspice process a case, table files included; all 246 lay within the playback bound, the worst gate98 at 0.05. reports/stage.md gives every gate case with its error and the solver's time beside ngspice's, and reports/playback.md every gate case's playback.
