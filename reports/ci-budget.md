# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Characterise the constraint, power and leakage tables of both cells at tt", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. The machine's other six cores were idle during the run.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 32 s |
| Unit and simulation tests (338) | 3 min | 0 min 47 s |
| Fixed sample, empty cache | 12 min | 5 min 4 s |
| Sign-off, whole, with the planted fault (`signoff run signoff/ovlet.toml`) | 25 min | 2 min 17 s |
| Pending list | | 1 s |
| Whole run | under 60 min, aiming at 50 | 8 min 42 s |

The fixed sample is every delay arc of both cells at tt (CLK to Q and Q_N, RESET_B to Q and Q_N under each clock level, GATE to Q, D to Q) with their internal power, every input capacitance, input pin energy and leakage state, the setup of D of sg13g2_dfrbp_2 and the hold of D of sg13g2_dlhq_1. It simulated 1,195 points (771 for sg13g2_dfrbp_2 in 227 s and 424 for sg13g2_dlhq_1 in 74 s) with two workers, which is 0.50 s of one core a point. The sample takes each delay table's index from the committed ECSM files and skips the midpoint rounds.

Sign-off judged two cell-corners. Its `faults` check took 112 s, most of it the fault's build, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache (132 points).

The offline run that made the committed files simulated 3,394 points (`reports/characterization.md`), about 1,750 of them constraint probes (counted from its search table, with one ample-margin probe for each timed point), in 13 min 31 s on six workers. The constraint tables outside the sample would add about 1,230 probes, some 5 minutes on two cores at the sample's rate. They are left out of the sample to keep room in its slot and are judged by sign-off's `arcs` check only.
