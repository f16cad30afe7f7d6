# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Load every output of a delay deck with the table's load", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. The machine's other six cores ran no simulation during the run.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 43 s |
| Unit and simulation tests (632) | 3 min | 1 min 13 s |
| Fixed sample, empty cache | 30 min | 21 min 19 s |
| Sign-off, whole, with the planted fault (`signoff run signoff/ovlet.toml`) | 20 min | 3 min 56 s |
| Pending list | | 2 s |
| Whole run | under 60 min, aiming at 50 | 27 min 13 s |

The fixed sample of each cell is listed in `doc/characterisation.rst`. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds.

| Cell | Points | Seconds | Core-seconds a point |
|---|---|---|---|
| sg13g2_dfrbp_2 | 1,015 | 356 | 0.70 |
| sg13g2_dlhq_1 | 424 | 92 | 0.43 |
| sg13g2_dfrbpq_1 | 493 | 150 | 0.61 |
| sg13g2_sdfrbp_1 | 818 | 417 | 1.02 |
| sg13g2_dllr_1 | 710 | 177 | 0.50 |
| sg13g2_lgcp_1 | 347 | 72 | 0.42 |
| All | 3,807 | 1,265 | 0.66 |

The same decks of sg13g2_dlhq_1 and sg13g2_dfrbpq_1 took 74 and 131 s in a two-core run of an earlier commit of this change an hour before, so the host's speed moved by about 15 to 25 % between runs.

Sign-off judged six cell-corners: rebuilt 6 of 6, logic 9 of 9, arcs 280 of 280, faults 1 of 1, and the four other corners open on `signoff/pending`. Its `faults` check took 123 s, most of it the fault's build, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache.

The reset arcs of the scan flop, RESET_B to Q_N of the latch and the constraint tables outside the sample are left out. The scan flop's four reset groups alone hold 1,984 points (248 grid points in eight side states each), some 17 minutes on two cores at that cell's rate, and its constraint tables hold 624 searches.
