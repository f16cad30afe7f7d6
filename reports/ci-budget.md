# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-20, in a fresh clone of commit "Add the coupled-net delay calculator with its Miller and waveform modes, checked against direct ngspice runs", started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. While the sample ran, the other six cores ran the whole unit test suite once (pinned to them, for about three minutes). Every cell's sample took longer than in the previous recorded run with the same points, the scan flop most (568 s against 387 s), and the cause was not found.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 48 s |
| Unit and simulation tests (1,089) | 3 min | 2 min 55 s |
| Fixed sample, empty cache | 30 min | 25 min 44 s |
| Coupled-net comparison, empty cache (`make coupled-net`, 182 cases, 183 direct runs) | 8 min | 2 min 32 s |
| Sign-off, whole, with both planted faults (`signoff run signoff/ovlet.toml`) | 20 min | 5 min 32 s |
| Pending list | | under 1 s |
| Whole run | under 60 min, aiming at 50 | 37 min 31 s |

The fixed sample of each cell is listed in `doc/characterisation.rst`. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds. Its constraint tables are searched to a bracket of 1 ps.

| Cell | Points | Seconds | Core-seconds a point |
|---|---|---|---|
| sg13g2_dfrbp_2 | 973 | 397 | 0.82 |
| sg13g2_dlhq_1 | 414 | 88 | 0.43 |
| sg13g2_dfrbpq_1 | 472 | 179 | 0.76 |
| sg13g2_sdfrbp_1 | 826 | 568 | 1.37 |
| sg13g2_dllr_1 | 686 | 217 | 0.63 |
| sg13g2_lgcp_1 | 327 | 85 | 0.52 |
| All | 3,698 | 1534 | 0.83 |

The coupled-net comparison solves its two cross-sections once, runs its direct runs on both cores and then integrates the waveform mode in one process. Its report in CI is `build/coupled/coupled-net.md`, and the committed `reports/coupled-net.md` is the same comparison run by `make coupled-net-report`.

Sign-off judged six cell-corners: lock 3 of 3, rebuilt 6 of 6, reference 1 of 1, logic 9 of 9, arcs 281 of 281, faults 2 of 2, and the four other corners open on `signoff/pending`. Its `faults` check took 162 s. Most of that is the build of the Q driver fault, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache. The Miller fault's command runs the twelve Miller cases of the coupling geometry from an empty cache.

The reset arcs of the scan flop, RESET_B to Q_N of the latch and the constraint tables outside the sample are left out. The scan flop's four reset groups alone hold 1,984 points (248 grid points in eight side states each), some 17 minutes on two cores at that cell's rate in the previous recorded run, and its constraint tables hold 624 searches.
