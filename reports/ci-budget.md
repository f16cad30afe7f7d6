# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Describe the four new cells' decks, constraints, energy states and Liberty groups in the manual", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. The machine's other six cores ran no simulation during the run. The commits after it change no deck (the rendered decks of all six cells were compared before and after the one that touches the decks) and no figure.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 36 s |
| Unit and simulation tests (623) | 3 min | 1 min 3 s |
| Fixed sample, empty cache | 30 min | 19 min 17 s |
| Sign-off, whole, with the planted fault (`signoff run signoff/ovlet.toml`) | 20 min | 3 min 52 s |
| Pending list | | 2 s |
| Whole run | under 60 min, aiming at 50 | 24 min 50 s |

The fixed sample of each cell is listed in `doc/characterisation.rst`. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds.

| Cell | Points | Seconds | Core-seconds a point |
|---|---|---|---|
| sg13g2_dfrbp_2 | 1,023 | 303 | 0.59 |
| sg13g2_dlhq_1 | 424 | 74 | 0.35 |
| sg13g2_dfrbpq_1 | 493 | 131 | 0.53 |
| sg13g2_sdfrbp_1 | 850 | 394 | 0.93 |
| sg13g2_dllr_1 | 734 | 175 | 0.48 |
| sg13g2_lgcp_1 | 347 | 69 | 0.40 |
| All | 3,871 | 1,147 | 0.59 |

Sign-off judged six cell-corners: rebuilt 6 of 6, logic 9 of 9, arcs 280 of 280, faults 1 of 1, and the four other corners open on `signoff/pending`. Its `faults` check took 117 s, most of it the fault's build, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache.

The reset arcs of the scan flop, RESET_B to Q_N of the latch and the constraint tables outside the sample are left out. The scan flop's four reset groups alone hold 1,984 points (248 grid points in eight side states each), some 15 minutes on two cores at that cell's rate, and its constraint tables hold 624 searches.
