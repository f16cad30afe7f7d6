# CI time on two cores

The figures come from one run of `.ci/run` on 2026-12-21, in a fresh clone of commit e30d081 ("Replace the waveform mode by the stage mode") in `/work/ci23a`, started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at 11:33 UTC. Other jobs used cores 2 to 7 meanwhile: a CI run of the same commit on six cores (11:33 to 12:20, 46 min 43 s, SIGNOFF OPEN), the regeneration of `reports/coupled-net.md` (12:28 to 12:33) and a CI run of the next commit (from 12:33). The step times are the differences between the `==` time stamps that `make test` prints. The last column is the record of e8e9ca5 on the same host, made the same way.

| Step | Budget | e30d081 | e8e9ca5 |
|---|---|---|---|
| Install (fresh virtual environment) | 3 min | 58 s | 2 min 13 s |
| Unit and simulation tests | 3 min | 7 min 54 s (1,550 tests) | 9 min 21 s (1,341 tests) |
| Fixed sample, empty cache (six cell-corners) | 30 min | 39 min 40 s | 40 min 42 s |
| Unseen-point check of the sample's clock arcs, empty cache (`make unseen`) | 8 min | 7 min 55 s | 10 min 28 s |
| Rebuild of one arc's stage recordings (`make recordings-rebuild`, 24 runs) | 1 min | 15 s | |
| Coupled-net comparison with the OpenSTA cases, empty cache (`make coupled-net`, 250 cases, 417 direct and stage runs) | 8 min | 3 min 19 s | 3 min 54 s (218 cases, 195 direct runs) |
| ECSM playback of the sample's delay arcs, empty cache (`make playback`, 72 points) | 5 min | 1 min 42 s | 3 min 3 s |
| Sign-off, whole, with the planted faults (`signoff run signoff/ovlet.toml`) | 20 min | 13 min 25 s (4 faults) | 19 min 7 s (4 faults) |
| Pending list | | under 1 s | under 1 s |
| Whole run | under 60 min, aiming at 50 | 75 min 8 s | 88 min 48 s |

The run overran the 60 minutes, as every run on this host has since the previous session, which found the host about 4.4 times slower than in the record of f92866e (19 min 16 s in all) without finding the cause. This run was 13 min 40 s shorter than e8e9ca5's on the same host, although the commits since added 209 tests, and issue 23 added the recordings rebuild, 32 more comparison cases and 190 stage runs. The steps that it did not change (install, the fixed sample, the unseen check, the playback and sign-off) account for most of the difference, so the host was faster than in that run, and the figures of the two runs do not give the cost of the change on their own. The coupled-net step, which now also runs the reduced decks, took 35 s less than before.

Sign-off judged 30 cell-corners: lock 3 of 3, rebuilt 6 of 6, liberty 110 of 110, reference 3 of 3 (tt, ss and ff; the kit ships no Liberty for sf and fs), logic 45 of 45 (173 s), arcs 1394 of 1402 (507 s) and faults 4 of 4 (297 s), with the verdict SIGNOFF OPEN. The eight open `arcs` items are the energy items of `signoff/pending` whose reason starts with `tool:`. Each fault failed its named item:

| Fault | Caught by |
|---|---|
| `miller_opposite_zero` | `make check-miller` exited with 2 and printed `outside 5 % or 2 ps` |
| `spef_coupling_in_pf` | `make check-opensta` exited with 2 and printed `sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet: report_net gives a net capacitance` |
| `q_driver_length_doubled` | `arcs:sg13g2_dfrbp_2/tt/delay/CLK-Q/rise`, 608.1 ps against 492.9 ps in ngspice |
| `ecsm_rise_fall_swapped` | `make check-playback-flop` exited with 2 and printed `sg13g2_dfrbp_2 tt CLK->Q rise centre` |

The builds of the Q driver fault and of the ECSM fault each characterise CLK to Q of sg13g2_dfrbp_2 again at tt from an empty cache.

## Fixed sample

Each cell is rebuilt at one corner, with the tables listed in `doc/characterisation.rst` (Sign-off). The sample took each delay table's index from the committed ECSM files and skipped the midpoint rounds. Its constraint tables are searched to a bracket of 1 ps. Every point of a conditional arc is simulated in each of its side states, and so is every point of the scan flop's CLK arcs (four states). The times of e30d081's run, with those of e8e9ca5 on the same host and of the previous record (f92866e):

| Corner | Cell | e30d081 | e8e9ca5 | f92866e |
|---|---|---|---|---|
| tt | sg13g2_dfrbp_2 | 8 min 46 s | 8 min 30 s | 119 s |
| tt | sg13g2_sdfrbp_1 | 9 min 4 s | 9 min 43 s | 128 s |
| ss | sg13g2_dlhq_1 | 6 min 22 s | 5 min 59 s | 76 s |
| ff | sg13g2_lgcp_1 | 5 min 26 s | 5 min 9 s | 64 s |
| sf | sg13g2_dfrbpq_1 | 6 min 41 s | 6 min 50 s | 94 s |
| fs | sg13g2_dllr_1 | 3 min 21 s | 4 min 31 s | 60 s |

The coupled-net comparison solves its three cross-sections once and sends its direct runs and its stage runs to both cores as one batch. Its report in CI is `build/coupled/coupled-net.md`, and the committed `reports/coupled-net.md` is the same comparison run by `make coupled-net-report`.

The tables outside the sample are left out of the CI rebuild: among them the scan flop's four reset groups, 1,984 points in eight side states, and its 624 constraint searches. They are judged by sign-off's `arcs` check in every CI run and by the offline unseen-point run of `reports/characterization.md`.
