# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Search the constraint tables of all six cells at tt again, and hold one removal point of sg13g2_dfrbpq_1 to a hand-written deck", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. During the run the other cores ran single batch ngspice runs and unit tests, which were not pinned away from cores 0 and 1.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 43 s |
| Unit and simulation tests (709) | 3 min | 1 min 32 s |
| Fixed sample, empty cache | 30 min | 20 min 26 s |
| Sign-off, whole, with the planted fault (`signoff run signoff/ovlet.toml`) | 20 min | 4 min 17 s |
| Pending list | | under 1 s |
| Whole run | under 60 min, aiming at 50 | 26 min 58 s |

The fixed sample of each cell is listed in `doc/characterisation.rst`. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds. Its constraint tables are searched to a bracket of 1 ps. In `reports/characterization.md` those tables took 5.9 to 9.5 probes a point on average, against 6.6 to 8.0 with the earlier search that stopped at 8.

| Cell | Points | Seconds | Core-seconds a point |
|---|---|---|---|
| sg13g2_dfrbp_2 | 973 | 371 | 0.76 |
| sg13g2_dlhq_1 | 414 | 96 | 0.46 |
| sg13g2_dfrbpq_1 | 472 | 135 | 0.57 |
| sg13g2_sdfrbp_1 | 826 | 387 | 0.94 |
| sg13g2_dllr_1 | 686 | 168 | 0.49 |
| sg13g2_lgcp_1 | 327 | 60 | 0.36 |
| All | 3,698 | 1217 | 0.66 |

Sign-off judged six cell-corners: lock 3 of 3, rebuilt 6 of 6, logic 9 of 9, arcs 281 of 281, faults 1 of 1, and the four other corners open on `signoff/pending`. Its `faults` check took 133 s, most of it the fault's build, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache.

The reset arcs of the scan flop, RESET_B to Q_N of the latch and the constraint tables outside the sample are left out. The scan flop's four reset groups alone hold 1,984 points (248 grid points in eight side states each), some 17 minutes on two cores at that cell's rate, and its constraint tables hold 624 searches.
