# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-21, in a fresh clone of commit e8e9ca5 ("Build and play back only CLK to Q for the ECSM fault, and record the SPEF findings in the design review") in `/work/ci-17`, started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at 06:14:45 UTC. At the same time a fresh clone of the commit before issue 17, 02e12f8, ran the same way on cores 2 and 3 (`/work/ci-old`, started 06:14:53), so that both were timed on the same host under the same load. No other simulation ran on the machine's other four cores. The step times are the differences between the `==` time stamps that `make test` prints.

| Step | Budget | e8e9ca5 | 02e12f8, same host |
|---|---|---|---|
| Install (fresh virtual environment) | 3 min | 2 min 13 s | 1 min 12 s |
| Unit and simulation tests | 3 min | 9 min 21 s (1,341 tests) | 7 min 2 s (1,256 tests) |
| Fixed sample, empty cache (six cell-corners) | 30 min | 40 min 42 s | 40 min 7 s |
| Unseen-point check of the sample's clock arcs, empty cache (`make unseen`) | 8 min | 10 min 28 s | 9 min 11 s |
| Coupled-net comparison with the OpenSTA cases, empty cache (`make coupled-net`, 218 cases, 195 direct runs) | 8 min | 3 min 54 s | 3 min 38 s (182 cases) |
| ECSM playback of the sample's delay arcs, empty cache (`make playback`, 72 points, 136 runs) | 5 min | 3 min 3 s | |
| Sign-off, whole, with the planted faults (`signoff run signoff/ovlet.toml`) | 20 min | 19 min 7 s (4 faults) | 20 min 45 s (2 faults) |
| Pending list | | under 1 s | under 1 s |
| Whole run | under 60 min, aiming at 50 | 88 min 48 s | 81 min 56 s |

Both runs overran the 60 minutes, and the commit before this issue overran by about as much as this one. The host ran about 4.4 times slower than in the previous record (f92866e, 19 min 16 s in all): there the fixed sample took 9 min 4 s and the unit tests 1 min 45 s, and here the same steps of 02e12f8 took 40 min 7 s and 7 min 2 s. The cause was not found. The host's eight cores reported 1995 MHz throughout, and nothing else ran on cores 0 and 1. Issue 17 added 6 min 52 s to the whole run on this host: the playback step, 12 more direct runs and 18 OpenSTA reads in the coupled-net step, two more planted faults in sign-off, and 85 more tests. Scaled by the same factor, that is about 1 min 34 s at the speed of the previous record, which would have given about 21 minutes in all.

Sign-off judged 30 cell-corners: lock 3 of 3, rebuilt 6 of 6, liberty 110 of 110, reference 3 of 3 (tt, ss and ff; the kit ships no Liberty for sf and fs), logic 45 of 45 (346 s), arcs 1394 of 1402 (733 s) and faults 4 of 4 (412 s), with the verdict SIGNOFF OPEN. The eight open `arcs` items are the energy items of `signoff/pending` whose reason starts with `tool:`. Each fault failed its named item:

| Fault | Caught by |
|---|---|
| `miller_opposite_zero` | `make check-miller` printed `outside 5 % or 2 ps` |
| `spef_coupling_in_pf` | `make check-opensta` printed `sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet: report_net gives a net capacitance` |
| `q_driver_length_doubled` | `arcs:sg13g2_dfrbp_2/tt/delay/CLK-Q/rise`, 608.1 ps against 492.9 ps in ngspice |
| `ecsm_rise_fall_swapped` | `make check-playback-flop` printed `sg13g2_dfrbp_2 tt CLK->Q rise centre` |

The builds of the Q driver fault and of the ECSM fault each characterise CLK to Q of sg13g2_dfrbp_2 again at tt from an empty cache.

## Fixed sample

Each cell is rebuilt at one corner, with the tables listed in `doc/characterisation.rst` (Sign-off). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds. Its constraint tables are searched to a bracket of 1 ps. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The times of e8e9ca5's run, with those of the previous record (f92866e) for comparison:

| Corner | Cell | e8e9ca5 | f92866e |
|---|---|---|---|
| tt | sg13g2_dfrbp_2 | 8 min 30 s | 119 s |
| tt | sg13g2_sdfrbp_1 | 9 min 43 s | 128 s |
| ss | sg13g2_dlhq_1 | 5 min 59 s | 76 s |
| ff | sg13g2_lgcp_1 | 5 min 9 s | 64 s |
| sf | sg13g2_dfrbpq_1 | 6 min 50 s | 94 s |
| fs | sg13g2_dllr_1 | 4 min 31 s | 60 s |

The coupled-net comparison solves its two cross-sections once, runs its direct runs on both cores and then integrates the waveform mode in one process. Its report in CI is `build/coupled/coupled-net.md`, and the committed `reports/coupled-net.md` is the same comparison run by `make coupled-net-report`.

The tables outside the sample are left out of the CI rebuild: among them the scan flop's four reset groups, 1,984 points in eight side states, and its 624 constraint searches. They are judged by sign-off's `arcs` check in every CI run and by the offline unseen-point run of `reports/characterization.md`.
