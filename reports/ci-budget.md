# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-21, in a fresh clone of commit f92866e ("List the scan flop's data power when the mux passes the other pin as a measured miss") in `/work/ci-5`, started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at 03:34:58 UTC. The step times are the differences between the `==` time stamps that `make test` prints. No other simulation ran on the machine's other six cores during the run.

| Step | Budget | Measured |
|---|---|---|
| Install (fresh virtual environment) | 3 min | 0 min 16 s |
| Unit and simulation tests (1,256) | 3 min | 1 min 45 s |
| Fixed sample, empty cache (six cell-corners, 3,637 points) | 30 min | 9 min 4 s |
| Unseen-point check of the sample's clock arcs, empty cache (`make unseen`, 478 points, 712 direct runs) | 8 min | 2 min 25 s |
| Coupled-net comparison, empty cache (`make coupled-net`, 182 cases, 183 direct runs) | 8 min | 0 min 44 s |
| Sign-off, whole, with both planted faults (`signoff run signoff/ovlet.toml`) | 20 min | 5 min 2 s |
| Pending list | | under 1 s |
| Whole run | under 60 min, aiming at 50 | 19 min 16 s |

The previous record (2026-12-20, commit b31d92b, sample of all six cells at tt) took 37 min 31 s, with 25 min 44 s for a sample of 3,698 points at 0.83 core-seconds a point. This run's sample has about as many points and took 0.30 core-seconds a point, although every deck now runs at `reltol=1e-5`, which took about 1.5 times as long as `reltol=1e-4` when the two were compared on the same decks. The cause of the difference between the two records was not found. In the previous run the other six cores ran the unit tests for about three minutes; in this one they were idle. A host as slow as that record would take about 2.8 times as long for the simulation steps, about 54 minutes in all.

## Fixed sample

Each cell is rebuilt at one corner, with the tables listed in `doc/characterisation.rst` (Sign-off). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds. Its constraint tables are searched to a bracket of 1 ps. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states).

| Corner | Cell | Points | Seconds | Core-seconds a point |
|---|---|---|---|---|
| tt | sg13g2_dfrbp_2 | 713 | 119 | 0.33 |
| tt | sg13g2_sdfrbp_1 | 536 | 128 | 0.48 |
| ss | sg13g2_dlhq_1 | 698 | 76 | 0.22 |
| ff | sg13g2_lgcp_1 | 592 | 64 | 0.22 |
| sf | sg13g2_dfrbpq_1 | 613 | 94 | 0.31 |
| fs | sg13g2_dllr_1 | 485 | 60 | 0.25 |
| All | | 3,637 | 541 | 0.30 |

## Sign-off

Sign-off judged 30 cell-corners: lock 3 of 3, rebuilt 6 of 6, liberty 110 of 110, reference 3 of 3 (tt, ss and ff; the kit ships no Liberty for sf and fs), logic 45 of 45 (70 s), arcs 1394 of 1402 (193 s) and faults 2 of 2 (109 s), with the verdict SIGNOFF OPEN. The eight open `arcs` items are the energy items of `signoff/pending` whose reason starts with `tool:`. The `faults` check spends most of its time on the build of the Q driver fault, which characterises CLK to Q of sg13g2_dfrbp_2 again from an empty cache.

The coupled-net comparison solves its two cross-sections once, runs its direct runs on both cores and then integrates the waveform mode in one process. Its report in CI is `build/coupled/coupled-net.md`, and the committed `reports/coupled-net.md` is the same comparison run by `make coupled-net-report`.

The tables outside the sample are left out of the CI rebuild: among them the scan flop's four reset groups, 1,984 points in eight side states, and its 624 constraint searches. They are judged by sign-off's `arcs` check in every CI run and by the offline unseen-point run of `reports/characterization.md`.
