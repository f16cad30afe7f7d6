# Tables searched from two start histories

The committed `ecsm/<corner>/` and `lib/<corner>/` files of sg13g2_dllr_1 and sg13g2_lgcp_1 come from the runs below, made on 2026-12-22 after the recovery and removal of RESET_B of sg13g2_dllr_1 and the setup and hold of GATE of sg13g2_lgcp_1 were given their second start history (`doc/characterisation.rst`, Constraints). The other four cells' files were not touched.

## Runs

Each corner ran, in a copy of the project at the commit that enables the histories, with the committed files of c65d341 as the index:

    ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner <corner> --index-from <main> \
        --jobs 2 --out <run> --cache <run>/cache --report <run>/characterization-<corner>.md
    ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner <corner> --update constraints \
        --jobs 2 --out <run> --cache <run>/cache --report <run>/constraint-index-<corner>.md

The first command searches every table on the committed index: the kit's points, then the recorded rounds replayed, as CI's rebuild does. Its delay, capacitance, energy and leakage tables are made again on their committed indexes too. The second grows the constraint indexes where interpolation misses with both histories, and probes every point of the index at its own value plus half of the bound. Each cache started as a copy of the cache of that corner's `--update constraints` run of `reports/constraint-index-<corner>.md`. Its reports are committed as `reports/start-history-<corner>.md` and `reports/start-history-index-<corner>.md`. The five corners started together at 20:48 UTC on one machine with 8 cores, so ten workers shared the cores.

| Corner | Searched (s) | Points simulated | Cache hits | Grown (s) | Points simulated | Cache hits | Points that failed a check | Most probes of one search (limit 20) |
|---|---|---|---|---|---|---|---|---|
| tt | 2603 | 5224 | 198 | 128 | 1358 | 1488 | 0 | 14 |
| ss | 2614 | 5337 | 200 | 130 | 1408 | 1482 | 0 | 14 |
| ff | 2118 | 4190 | 1031 | 155 | 1436 | 1369 | 0 | 13 |
| sf | 2326 | 4348 | 1148 | 141 | 1423 | 1445 | 0 | 14 |
| fs | 2146 | 4293 | 1080 | 160 | 1426 | 1408 | 0 | 13 |

No check between points and no point of an index failed at any corner, so no index grew and the second command changed no table. The ECSM and Liberty files of the runs were copied into the project, and the sample views of ff (sg13g2_lgcp_1) and fs (sg13g2_dllr_1) were written again from them. The fs view came out unchanged.

## What moved

Changes against the files of c65d341, on the same indexes. A point "set by the history" is one whose larger value came from the second history.

| Corner | Table | Grid | First point before (ps) | First point now (ps) | Largest rise (ps) | Largest fall (ps) | Points set by the history |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dllr_1 recovery_rising:RESET_B | 9 x 4 | -8.88 | 6.07 | 14.95 | 0.00 | 31 of 36 |
| ss | sg13g2_dllr_1 recovery_rising:RESET_B | 10 x 4 | -13.74 | 12.89 | 26.63 | 0.00 | 40 of 40 |
| ff | sg13g2_dllr_1 recovery_rising:RESET_B | 9 x 4 | -6.35 | 0.35 | 9.15 | 0.43 | 25 of 36 |
| sf | sg13g2_dllr_1 recovery_rising:RESET_B | 9 x 4 | -8.32 | 3.95 | 14.45 | 0.00 | 31 of 36 |
| fs | sg13g2_dllr_1 recovery_rising:RESET_B | 10 x 4 | -10.12 | 6.77 | 16.90 | 0.00 | 40 of 40 |
| tt | sg13g2_dllr_1 removal_rising:RESET_B | 4 x 13 | 32.81 | 32.81 | 4.07 | 0.26 | 5 of 52 |
| ss | sg13g2_dllr_1 removal_rising:RESET_B | 4 x 12 | 54.42 | 54.42 | 1.99 | 0.03 | 2 of 48 |
| ff | sg13g2_dllr_1 removal_rising:RESET_B | 4 x 12 | 20.92 | 20.92 | 5.05 | 0.00 | 7 of 48 |
| sf | sg13g2_dllr_1 removal_rising:RESET_B | 4 x 11 | 32.12 | 32.12 | 4.84 | 0.00 | 7 of 44 |
| fs | sg13g2_dllr_1 removal_rising:RESET_B | 4 x 14 | 33.28 | 33.28 | 2.72 | 0.70 | 4 of 56 |
| tt | sg13g2_lgcp_1 setup_rising:GATE rise | 6 x 4 | 92.38 | 94.54 | 2.68 | 0.00 | 7 of 24 |
| ss | sg13g2_lgcp_1 setup_rising:GATE rise | 6 x 4 | 148.30 | 152.61 | 4.31 | 0.00 | 13 of 24 |
| ff | sg13g2_lgcp_1 setup_rising:GATE rise | 6 x 4 | 63.00 | 63.82 | 1.48 | 0.02 | 8 of 24 |
| sf | sg13g2_lgcp_1 setup_rising:GATE rise | 9 x 4 | 93.54 | 95.77 | 2.53 | 0.00 | 9 of 36 |
| fs | sg13g2_lgcp_1 setup_rising:GATE rise | 7 x 4 | 92.00 | 93.75 | 2.19 | 0.00 | 9 of 28 |
| tt | sg13g2_lgcp_1 setup_rising:GATE fall | 12 x 4 | 54.41 | 54.41 | 0.95 | 0.02 | 3 of 48 |
| ss | sg13g2_lgcp_1 setup_rising:GATE fall | 12 x 4 | 81.84 | 81.84 | 0.00 | 0.00 | 0 of 48 |
| ff | sg13g2_lgcp_1 setup_rising:GATE fall | 9 x 4 | 34.14 | 34.14 | 0.08 | 0.00 | 8 of 36 |
| sf | sg13g2_lgcp_1 setup_rising:GATE fall | 12 x 4 | 45.78 | 45.78 | 0.00 | 0.00 | 0 of 48 |
| fs | sg13g2_lgcp_1 setup_rising:GATE fall | 8 x 4 | 62.50 | 62.50 | 0.03 | 0.00 | 2 of 32 |
| tt | sg13g2_lgcp_1 hold_rising:GATE rise | 4 x 8 | -52.34 | -52.34 | 2.33 | 0.00 | 28 of 32 |
| ss | sg13g2_lgcp_1 hold_rising:GATE rise | 4 x 9 | -86.72 | -85.94 | 3.44 | 0.00 | 36 of 36 |
| ff | sg13g2_lgcp_1 hold_rising:GATE rise | 4 x 8 | -36.72 | -35.94 | 2.11 | 0.00 | 30 of 32 |
| sf | sg13g2_lgcp_1 hold_rising:GATE rise | 4 x 8 | -56.25 | -56.25 | 1.80 | 0.00 | 30 of 32 |
| fs | sg13g2_lgcp_1 hold_rising:GATE rise | 4 x 8 | -50.00 | -49.22 | 2.46 | 0.00 | 31 of 32 |
| tt | sg13g2_lgcp_1 hold_rising:GATE fall | 4 x 12 | -40.62 | -38.28 | 3.67 | 0.00 | 48 of 48 |
| ss | sg13g2_lgcp_1 hold_rising:GATE fall | 4 x 13 | -59.06 | -54.89 | 4.90 | 0.00 | 51 of 52 |
| ff | sg13g2_lgcp_1 hold_rising:GATE fall | 4 x 14 | -25.00 | -23.44 | 2.37 | 0.38 | 48 of 56 |
| sf | sg13g2_lgcp_1 hold_rising:GATE fall | 4 x 11 | -32.03 | -29.69 | 3.96 | 0.00 | 43 of 44 |
| fs | sg13g2_lgcp_1 hold_rising:GATE fall | 4 x 12 | -48.44 | -46.66 | 2.58 | 0.00 | 47 of 48 |

The falls are points where the search of the kind's own sequence ended elsewhere in its bracket of at most 1 ps, because a point of a grown index starts from the table's interpolated value and that value moved. Every other table of both cells came out the same as before, to the 1 fs that the files hold, but for one: the RESET_B pulse width of sg13g2_dllr_1 at sf moved by 1 fs at its first slew (81.438 to 81.437 ps).

## Checks of the written files

- `tests/test_start_history.py`, on the copied files: all 30 tables (six a corner) pass at their first point from both histories. On the files of c65d341, 7 of them had failed (commit cc84e1d).
- `tests/test_gate_setup.py`: the second, hand-written deck's limit of GATE rising at tt, 0.0186 ns, is 92.38 ps after one clock pulse and 94.57 ps from the idle clock; the table gives 94.54 ps.
- `ovlet check constraints signoff/pending --corner <corner> --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --jobs 6`, at the five corners, on cores 2 to 7 from an empty cache: 48 points a corner, 454 to 487 probes, 37 to 48 s a corner, and no point optimistic beyond the bound. Over the 24 points a corner of the six tables above, the worst was the setup of GATE rising, at 0.279 of the bound at tt (0.042695 and 1.8852 ns: 97.08 ps written, 98.45 ps searched), and between 0.199 and 0.264 at the other corners.
