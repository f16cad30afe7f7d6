# CI time on two cores

The figures come from runs of `.ci/run` on 2026-12-21 and 2026-12-22, each in a fresh clone of main under `/work`, started as `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`. The step times are the differences between the `==` time stamps that `make test` prints. The budgets of the steps add up to the 45 minutes that the whole run must stay under.

| Run | Commit | Cores | Other load on the machine | Whole run | Result |
|---|---|---|---|---|---|
| before the sample shrank | 56e4b13 (the lock with the 1.5 V corners, nothing else changed since 18accad) | 0 and 1 | ngspice runs of other work on cores 2 to 7 throughout | 56 min 51 s | exit 0, SIGNOFF OPEN |
| after the sample shrank, before the four-load recordings | ce37837 | 6 and 7 | the recording run on cores 0, 1, 4 and 5 | 37 min 52 s | exit 0, SIGNOFF OPEN |
| after the sample shrank | f9a55d3 | 0 and 1 | none of this project's | 35 min 18 s | exit 0, 1,743 tests passed, coupled-net 0 problems, SIGNOFF OPEN, faults 4 of 4 |
| with the 3D crossover | 3c4fefe | 0 and 1 | the crossover command's end-to-end run on core 6 for the first 12 minutes | 24 min 13 s | exit 0, 1,789 tests passed, coupled-net 0 problems, SIGNOFF OPEN, faults 4 of 4 |
| with the grown constraint indexes | 1bac3d2 | 0 and 1 | `ovlet check constraints` at the five corners on cores 2 to 7 throughout | 28 min 50 s | exit 0, 1,830 tests passed, coupled-net 0 problems, SIGNOFF OPEN, faults 4 of 4 |
| with the two start histories | 8bfe02d | 0 and 1 | `signoff run signoff/ovlet.toml --only arcs` on cores 2 to 7 for the first 9 minutes | 31 min 53 s | exit 0, 1,849 tests passed, coupled-net 0 problems, SIGNOFF OPEN, faults 4 of 4 |
| this record, the sample at one delay arc a cell | 693da9e | 0 and 1 | none of this project's | 29 min 17 s | exit 0, 1,849 tests passed, coupled-net 0 problems, SIGNOFF OPEN, faults 4 of 4 |

| Step | Budget | 693da9e | 8bfe02d | 1bac3d2 | 3c4fefe | f9a55d3 | 56e4b13 |
|---|---|---|---|---|---|---|---|
| Install (fresh virtual environment) | 2 min | 29 s | 34 s | 26 s | 27 s | 42 s | 39 s |
| Unit and simulation tests | 6 min | 4 min 45 s (1,849 tests) | 5 min 41 s (1,849 tests) | 4 min 20 s (1,830 tests) | 4 min 5 s (1,789 tests) | 5 min 10 s (1,743 tests) | 4 min 24 s (1,563 tests) |
| Fixed sample, empty cache | 11 min | 10 min 51 s (five cell-corners) | 12 min 13 s (five cell-corners) | 9 min 35 s (five cell-corners) | 6 min 3 s (five cell-corners) | 9 min 20 s (five cell-corners) | 25 min 6 s (six cell-corners) |
| Unseen-point check of the sample's clock arcs, empty cache (`make unseen`) | 4 min | 1 min 48 s | 1 min 44 s | 1 min 55 s | 1 min 39 s | 2 min 45 s (five arcs) | 6 min 3 s (six arcs) |
| Rebuild of one arc's stage recordings (`make recordings-rebuild`) | 1 min | 12 s | 20 s | 15 s | 11 s | 18 s (32 runs) | 13 s (24 runs) |
| Coupled-net comparison with the OpenSTA cases, empty cache (`make coupled-net`) | 5 min | 2 min 15 s | 2 min 27 s | 2 min 35 s | 2 min 28 s | 3 min 13 s (295 cases) | 3 min 25 s (250 cases) |
| ECSM playback of the listed delay arcs, empty cache (`make playback`) | 2 min | 1 min 2 s | 1 min 3 s | 1 min 10 s | 1 min 2 s | 1 min 23 s | 1 min 55 s |
| Sign-off, whole, with the planted faults (`signoff run signoff/ovlet.toml`) | 14 min | 7 min 55 s | 7 min 50 s | 8 min 34 s | 8 min 18 s | 12 min 26 s | 15 min 6 s |
| Pending list | | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s |
| Whole run | under 45 min | 29 min 17 s | 31 min 53 s | 28 min 50 s | 24 min 13 s | 35 min 18 s | 56 min 51 s |

The crossover adds 36 tests to the unit step (`tests/test_wire_cross.py` and the crossover cases of `tests/test_wire_cli.py`), which took 8 s together in the work tree. Its coarse solve in CI, Metal1 under Metal2 at mesh level 0, takes under a second. Every step of 3c4fefe ran faster than the same step of f9a55d3, sign-off by 4 min 8 s, with the same sample and the same items. The run of f9a55d3 had no other work of this project on the machine, so the difference is not explained by this project's load, and the budgets stay as they were.

The run of 56e4b13 shared the machine with other simulation work on six cores, and its sign-off took 2 min 40 s longer than the one of f9a55d3, which had the machine to itself. Its other steps moved by less than a minute each between runs, so the 21 min 33 s between the two records comes mostly from the smaller sample (15 min 46 s) and the unseen check of its clock arcs (3 min 18 s).

The run of 1bac3d2 rebuilds the sample's constraint tables on their grown indexes. Against the kit's 16 points an edge, the setup of D of sg13g2_dfrbp_2 at tt has 36 rising and 40 falling, the hold of D of sg13g2_dlhq_1 at ss 24 and 56, the setup of GATE of sg13g2_lgcp_1 at ff 24 and 36, the recovery of RESET_B of sg13g2_dfrbpq_1 at sf 32, and the setup of D of sg13g2_dllr_1 at fs 48 and 24. Its sample took 3 min 32 s longer than that of 3c4fefe and stays within its 11 minutes. The rest of the run moved by less than 30 s a step.

The run of 8bfe02d searches the setup of GATE of sg13g2_lgcp_1 at ff from two start histories (`reports/start-history.md`), and that cell's sample took 2 min 10 s against 1 min 10 s. Its sample took 12 min 13 s, past its 11 minutes. Sign-off's `arcs` check ran on cores 2 to 7 for the first 9 minutes of that run, during the unit step and the sample of tt and ss, and the sample of sg13g2_dfrbp_2 at tt took 4 min 22 s against 3 min 26 s with the same tables. The sample then shrank to its stated content, one clock arc and one constraint table a cell (693da9e): CLK to Q_N of sg13g2_dfrbp_2 at tt (33 s in the run of 8bfe02d) and GATE_N to Q_N of sg13g2_dllr_1 at fs (21 s) left it, and sign-off's `arcs` check still judges both in every run. The run of 693da9e, with no other work of this project on the machine, took 10 min 51 s for the sample, 9 s inside its budget. The samples of sg13g2_dlhq_1 and sg13g2_dfrbpq_1, whose tables did not change, took 24 s and 17 s longer than in the run of 1bac3d2. Any further table in the sample needs the sample to shrink first.

## Fixed sample

The sample rebuilds one cell at each corner, with its clock arc, one constraint table and the capacitance, leakage and pin energy that every run makes (`doc/characterisation.rst`, Sign-off). sg13g2_sdfrbp_1 is no longer rebuilt in CI. Its tables are judged by sign-off's `arcs` check in every CI run, its pin energy by `tests/test_power_sta.py`, and its clock arcs by the offline unseen-point run of `reports/characterization.md`.

| Corner | Cell | Tables at 693da9e | 693da9e | 8bfe02d | Tables at 1bac3d2 and f9a55d3 | 1bac3d2 | f9a55d3 | Tables at 56e4b13 | 56e4b13 |
|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_2 | CLK to Q, setup of D | 3 min 8 s | 4 min 22 s | CLK to Q and Q_N, setup of D | 3 min 26 s | 3 min 25 s | CLK to Q and Q_N, RESET_B to Q, setup of D | 5 min 7 s |
| tt | sg13g2_sdfrbp_1 | not rebuilt | | | | | | CLK to Q in four states, pulse width of CLK | 5 min 26 s |
| ss | sg13g2_dlhq_1 | GATE to Q, hold of D | 1 min 53 s | 1 min 51 s | the same | 1 min 29 s | 1 min 27 s | GATE and D to Q, setup and hold of D | 3 min 29 s |
| ff | sg13g2_lgcp_1 | CLK to GCLK, setup of GATE from two start histories | 2 min 14 s | 2 min 10 s | CLK to GCLK, setup of GATE from one history | 1 min 10 s | 1 min 6 s | CLK to GCLK, setup and hold of GATE | 3 min 35 s |
| sf | sg13g2_dfrbpq_1 | CLK to Q, recovery of RESET_B | 1 min 23 s | 1 min 21 s | the same | 1 min 6 s | 1 min 11 s | CLK to Q, RESET_B to Q, recovery and removal of RESET_B | 4 min 42 s |
| fs | sg13g2_dllr_1 | GATE_N to Q, setup of D | 2 min 13 s | 2 min 29 s | GATE_N to Q and Q_N, setup of D | 2 min 24 s | 2 min 11 s | GATE_N to Q and Q_N, D to Q, setup of D | 2 min 47 s |

At 8bfe02d the samples of tt and fs still held CLK to Q_N and GATE_N to Q_N, as at 1bac3d2.

## Sign-off

Sign-off of f9a55d3 judged 30 cell-corners and the three 1.5 V corners that have no Liberty yet: lock 3 of 3, rebuilt 5 of 5, liberty 110 of 113 (the three corners without Liberty, each on `signoff/pending`), reference 3 of 3, logic 45 of 45 (175 s), arcs 1397 of 1402 (466 s) and faults 4 of 4 (279 s), with the verdict SIGNOFF OPEN. The five open `arcs` items are the `tool:` rows of `signoff/pending`. Each fault failed its named item:

| Fault | Caught by |
|---|---|
| `miller_opposite_zero` | `make check-miller` exited with 2 and printed `outside 5 % or 2 ps` |
| `spef_coupling_in_pf` | `make check-opensta` exited with 2 and printed `sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet: report_net gives a net capacitance` |
| `q_driver_length_doubled` | `arcs:sg13g2_dfrbp_2/tt/delay/CLK-Q/rise`, 608.1 ps against 492.9 ps in ngspice |
| `ecsm_rise_fall_swapped` | `make check-playback-flop` exited with 2 and printed `sg13g2_dfrbp_2 tt CLK->Q rise centre` |

## Room left

The run of f9a55d3 left 9 min 42 s to the 45 minutes and 24 min 42 s to the 60 minutes. The run of 3c4fefe left 20 min 47 s and 35 min 47 s, the run of 1bac3d2 left 16 min 10 s and 31 min 10 s, and the run of 693da9e, timed from its first to its last time stamp, left 15 min 43 s and 30 min 43 s. The smallest of these records is the one to plan with. The three 1.5 V corners add a cell-corner each to the sample, about 1 to 3.5 minutes each at today's tables, three unseen-point runs of 25 to 40 s, and 18 more cell-corners to sign-off, about 7 minutes if they run as fast as the five written corners. The resistive matrix is not measured yet.
