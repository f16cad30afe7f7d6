# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Take the slowest side state at each point of a conditional arc, and record it in the ECSM file", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. The machine's other six cores ran no simulation during the run.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 36 s |
| Unit and simulation tests (357) | 3 min | 0 min 59 s |
| Fixed sample, empty cache | 12 min | 7 min 26 s |
| Sign-off, whole, with the planted fault (`signoff run signoff/ovlet.toml`) | 25 min | 2 min 36 s |
| Pending list | | 2 s |
| Whole run | under 60 min, aiming at 50 | 11 min 39 s |

The fixed sample is every delay arc of both cells at tt (CLK to Q and Q_N, RESET_B to Q and Q_N under each clock level, GATE to Q, D to Q) with their internal power, every input capacitance, input pin energy and leakage state, the setup of D of sg13g2_dfrbp_2 and the hold of D of sg13g2_dlhq_1. Each point of a conditional arc (the four RESET_B groups) is simulated with D low and with D high. It simulated 1,447 points (1,023 for sg13g2_dfrbp_2 in 351 s and 424 for sg13g2_dlhq_1 in 88 s) with two workers, which is 0.61 s of one core a point. The previous run, which simulated the RESET_B groups in one data state and checked the other at the grid's corners only, took 5 min 4 s for 1,195 points. The sample takes each delay table's index from the committed ECSM files and skips the midpoint rounds.

Sign-off judged two cell-corners. Its `faults` check took 121 s, most of it the fault's build, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache (132 points).

The offline run that made the committed files simulated 3,956 points (`reports/characterization.md`), about 1,750 of them constraint probes (counted from its search table, with one ample-margin probe for each timed point), in 12 min 45 s on seven workers. The constraint tables outside the sample would add about 1,230 probes, some 6 minutes on two cores at the sample's rate. They are left out of the sample to keep room in its slot and are judged by sign-off's `arcs` check only.
