# Characterisation runs

The committed `ecsm/<corner>/` and `lib/<corner>/` files of sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dfrbpq_1 and sg13g2_sdfrbp_1 come from the five runs below, one a corner, each of all six cells, and their constraint tables were then grown by the runs of Constraint index below. Those of sg13g2_dllr_1 and sg13g2_lgcp_1 were made again on the same indexes, with their recovery, removal, setup and hold of GATE searched from two start histories, by the runs of `reports/start-history.md`. Each run is the command of `make characterize CORNER=<corner>` with its output in `build/corners/<corner>` and its cache in `build/cache`:

    ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 \
        --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner <corner> --jobs 2 --out build/corners/<corner> \
        --cache build/cache --report build/corners/<corner>/characterization-<corner>.md

Its ECSM and Liberty files and its report were then copied into `ecsm/<corner>/`, `lib/<corner>/` and `reports/characterization-<corner>.md`, and `cmp` found every copy equal to its source on 2026-12-21. The sample views in `lib/sample/<corner>/` were written from the copied ECSM files by `ovlet liberty --lib-dir lib/sample`, as `make characterize` does.

The five runs started together on 2026-12-20 at 23:08 UTC on one machine with 8 cores, each with 2 worker processes, so ten workers shared the eight cores, one ngspice thread each. The wall times are therefore those of a loaded machine. The five runs shared one cache, which already held the points of an earlier start of the same decks (22:22 to 23:08 UTC, stopped when the geometric midpoints were added to the index refinement), and a point found in the cache counts as a hit and is not simulated again.

| Corner | Finished (UTC) | Worker processes | Wall time (s) | Points simulated | Cache hits | Report |
|---|---|---|---|---|---|---|
| tt | 2026-12-21 02:16 | 2 | 11256 | 18355 | 11705 | `reports/characterization-tt.md` |
| ss | 2026-12-21 02:15 | 2 | 11171 | 18641 | 12042 | `reports/characterization-ss.md` |
| ff | 2026-12-21 02:08 | 2 | 10757 | 17961 | 10961 | `reports/characterization-ff.md` |
| sf | 2026-12-21 02:41 | 2 | 12766 | 18779 | 11628 | `reports/characterization-sf.md` |
| fs | 2026-12-21 02:07 | 2 | 10715 | 18042 | 11624 | `reports/characterization-fs.md` |

The points and hits are the sums of each report's cell table, and the wall time is the run's own.

## Time step, side states and searches

Taken from the five reports' tables:

| Corner | Tables run again at a halved tmax | Largest move at the halved tmax (ps, limit 0.2) | Largest spread between side states (ps) | Most probes of one constraint search (limit 20) |
|---|---|---|---|---|
| tt | 0 | 0.0854 (sg13g2_lgcp_1 CLK->GCLK) | 0.364 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 14 |
| ss | 0 | 0.0891 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 0.539 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 14 |
| ff | 0 | 0.0395 (sg13g2_lgcp_1 CLK->GCLK) | 0.238 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 13 |
| sf | 0 | 0.0847 (sg13g2_lgcp_1 CLK->GCLK) | 0.339 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 14 |
| fs | 0 | 0.0894 (sg13g2_lgcp_1 CLK->GCLK) | 0.383 (sg13g2_dfrbp_2 RESET_B->Q_N when !CLK) | 14 |

No side-state spread came near the 5 % or 2 ps bound at any point.

## Constraint index

The constraint and pulse-width tables were then grown where interpolation misses (`doc/characterisation.rst`, Constraint index), keeping every point of the runs above. Each corner ran

    ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 \
        --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner <corner> --update constraints --jobs 4 \
        --out <copy of ecsm/ and lib/> --cache <cache> --report constraint-index-<corner>.md

on 2026-12-22, and its ECSM and Liberty files and its report were copied into `ecsm/<corner>/`, `lib/<corner>/` and `reports/constraint-index-<corner>.md`. The sample view of each corner was written again from the copied files. The tt and ss runs came first, before the points of the index were probed at their own values. They shared one cache with an earlier start of all five corners and with a trial of sg13g2_dlhq_1 at tt. The ff, sf and fs runs probe the points of the index too. Each found its points of an earlier start of the same corner in its own cache, so those count as cache hits. At fs the cache also held two earlier runs of sg13g2_lgcp_1 alone, the first refused without and the second finished with the points of the index probed, and they simulated every point that the run below took from the cache for that cell. The five runs of the second day shared the 8 cores, from three to five at a time.

| Corner | Worker processes | Wall time (s) | Points simulated | Cache hits | Most rounds | Most probes of one search | Points of the index searched again | Report |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 7663 | 16815 | 13276 | 3 | 15 | not probed in this run | `reports/constraint-index-tt.md` |
| ss | 4 | 6786 | 16257 | 10901 | 2 | 15 | not probed in this run | `reports/constraint-index-ss.md` |
| ff | 4 | 7850 | 16283 | 26758 | 3 | 14 | 1 (low CLK pulse of sg13g2_lgcp_1 at 0.51636 ns) | `reports/constraint-index-ff.md` |
| sf | 4 | 8483 | 19314 | 21000 | 2 | 15 | none | `reports/constraint-index-sf.md` |
| fs | 4 | 7573 | 15665 | 18863 | 2 | 15 | 2 (low CLK pulse of sg13g2_lgcp_1 at 1.263 and 2.5074 ns) | `reports/constraint-index-fs.md` |

At fs the low CLK pulse of sg13g2_lgcp_1 rose from 0.473088 to 0.48643 ns at a slew of 1.263 ns and from 0.701958 to 0.728501 ns at 2.5074 ns, and at ff from 0.171661 to 0.177603 ns at 0.51636 ns. Each is now won by GATE low.

The same command then ran again at tt and ss on the committed files, so that every point of their indexes was probed at its own value plus half of the bound. No probe between points or at a point of the index failed, and neither run changed a table (`reports/constraint-index-tt-check.md` and `reports/constraint-index-ss-check.md`). At tt a first start of that run was stopped during sg13g2_sdfrbp_1, and its cache gave the other five cells.

The largest grown tables are the removal of RESET_B of sg13g2_dllr_1 at tt and fs (4 × 13 and 4 × 14), the hold of D falling of sg13g2_dlhq_1 at ss (4 × 14), the hold of GATE falling of sg13g2_lgcp_1 at ff (4 × 14) and the setup of D falling of sg13g2_dfrbpq_1 at sf (13 × 4). `tests/test_constraint_offgrid.py` found none of its twelve points optimistic beyond the bound on the grown files.

`ovlet check constraints signoff/pending --corner <corner> --jobs 6` then ran at the five corners on the committed files of 1bac3d2 on 2026-12-22, on six cores beside the two-core CI run of `reports/ci-budget.md`. It searched the four off-index points of each of the 54 tables a corner (two for a pulse width), 188 points a corner, and found none optimistic beyond the bound. The worst point of each corner lay in the last interval of a pulse width. The tables of sg13g2_dllr_1 and sg13g2_lgcp_1 were checked again on their new files (`reports/start-history.md`), and none was optimistic beyond the bound there either.

| Corner | Probes simulated | Seconds | Worst point | Liberty (ps) | Search (ps) | Share of the bound |
|---|---|---|---|---|---|---|
| tt | 2346 | 357 | sg13g2_dlhq_1 min_pulse_width:GATE rise at 1.8852 ns | 415.5 | 423.2 | 0.367 |
| ss | 2410 | 368 | sg13g2_dfrbp_2 min_pulse_width:RESET_B fall at 1.8852 ns | 1100.6 | 1121.6 | 0.373 |
| ff | 2276 | 383 | sg13g2_dfrbpq_1 min_pulse_width:CLK fall at 1.8852 ns | 255.2 | 260.0 | 0.368 |
| sf | 2364 | 403 | sg13g2_dllr_1 min_pulse_width:RESET_B fall at 1.8852 ns | 357.0 | 364.8 | 0.428 |
| fs | 2332 | 401 | sg13g2_lgcp_1 min_pulse_width:CLK rise at 1.8852 ns | 254.5 | 260.8 | 0.488 |

## Unseen points

Every delay table of every cell and corner, checked by one run a corner of

    ovlet check unseen signoff/pending --corner <corner> --models-root build/corners/<corner> \
        --cache build/unseen-all/cache --run-root build/unseen-all/<corner> --csv build/unseen-all/<corner>.csv

on 2026-12-21, against the files of the runs above (the same bytes as the committed ones). The ff and fs runs started at 02:10 UTC and the tt and ss runs at 02:20, all four while the sf characterisation was still running, and their logs do not record their worker counts. The sf run started at 02:49 was stopped part way; it was started again at 02:57 with `--jobs 6`, found the first start's points in the shared cache and so simulated fewer direct runs. The bound is 5 % of the direct value or 2 ps, whichever is larger, and the share is the worst error over that bound.

| Corner | Unseen points | Comparisons | Direct runs simulated | Seconds | Outside the bound | Worst comparison | Share of the bound |
|---|---|---|---|---|---|---|---|
| tt | 2104 | 12032 | 5188 | 1392 | 0 | sg13g2_dllr_1 RESET_B->Q when !GATE_N&D, ECSM slew rise, -2.10 ps (-2.88 %) at 1.8852 ns, 2.9187 fF | 0.575 |
| ss | 2096 | 12000 | 5220 | 1445 | 0 | sg13g2_dllr_1 RESET_B->Q when !GATE_N, NLDM slew fall, -2.77 ps (-2.91 %) at 1.8852 ns, 2.9187 fF | 0.581 |
| ff | 2096 | 11912 | 5184 | 1386 | 0 | sg13g2_dllr_1 D->Q, ECSM delay fall, -4.91 ps (-3.30 %) at 0.0576 ns, 12.2 fF | 0.660 |
| sf | 2147 | 12268 | 2368 | 219 | 0 | sg13g2_dllr_1 RESET_B->Q when !GATE_N&D, NLDM slew rise, -2.10 ps (-2.90 %) at 1.8852 ns, 2.9187 fF | 0.580 |
| fs | 2096 | 11936 | 5188 | 1411 | 0 | sg13g2_dllr_1 RESET_B->Q when GATE_N, NLDM slew fall, -2.29 ps (-2.92 %) at 1.8852 ns, 2.9187 fF | 0.585 |

No cell, arc or corner missed, so none is left out of the written library. The histograms of these errors by arc are in `reports/errors.md`.

## Kit median

Sign-off's median error of the delays and slews against the kit's own tables, from `signoff run signoff/ovlet.toml --only reference,arcs` (signoff 1.6c) on 2026-12-21 at 02:54 UTC, on the Liberty files of commit d022bbc. The kit ships Liberty for tt, ss and ff only, so sf and fs have no kit median.

| Corner | Kit median, delays and slews (%, limit 25) | Kit median, constraints (%) |
|---|---|---|
| tt | 2.38 | 6.35 |
| ss | 2.18 | 6.53 |
| ff | 2.50 | 7.49 |

In the same run sign-off's `arcs` check passed 1394 of its 1402 items at the five corners. The eight that failed are the rise plus fall energy of D or SCD in the `when CLK` group, which stand on `signoff/pending` as `tool:` rows with their reason.
