# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-19, in a fresh clone of commit "Name the generating command in the model files and time each CI step", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. Another job ran on the machine's other six cores during part of the run.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 53 s |
| Unit and simulation tests (153) | 3 min | 0 min 46 s |
| Fixed sample, empty cache | 12 min | 4 min 1 s |
| Sign-off, whole (`signoff run signoff/ovlet.toml`) | 25 min | 0 min 31 s |
| Pending list | | 2 s |
| Whole run | under 60 min, aiming at 50 | 6 min 13 s |

The fixed sample is both cells' arcs at tt: CLK to Q and Q_N, RESET_B to Q and Q_N under each clock level for sg13g2_dfrbp_2, GATE to Q and D to Q for sg13g2_dlhq_1, and every input capacitance. It simulated 581 points (441 for sg13g2_dfrbp_2 in 195.7 s and 140 for sg13g2_dlhq_1 in 42.9 s) with two workers, which is 0.82 s of one core a point. The sample takes each table's index from the committed ECSM files and skips the midpoint rounds. The offline run that made those files simulated 1,552 points (`reports/characterization.md`), and would take about 11 minutes on two cores at the same rate.

Sign-off judged two cell-corners (sg13g2_dfrbp_2 and sg13g2_dlhq_1 at tt) with no constraint, power or leakage table, so its time will grow with the library.
