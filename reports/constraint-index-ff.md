# Characterisation run

Made by `ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner ff --update constraints --jobs 4 --out /work/scratch/upd-ff --cache /work/scratch/upd-ff/cache --report /work/scratch/upd-ff/constraint-index-ff.md` on 2026-12-22 with 4 worker processes, in 7850 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dlhq_1 | ff | 196 | 1884 | 33.1 |
| sg13g2_lgcp_1 | ff | 249 | 1889 | 47.3 |
| sg13g2_dfrbpq_1 | ff | 422 | 4493 | 143.0 |
| sg13g2_dfrbp_2 | ff | 2128 | 2605 | 879.0 |
| sg13g2_dllr_1 | ff | 1965 | 1230 | 523.8 |
| sg13g2_sdfrbp_1 | ff | 11323 | 14657 | 6224.0 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|

## Constraint searches

Each point of the kit's index starts from the table's finished points, and a point added to the index starts from the table's interpolated value. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise |  | 12 | 75.9 | 218.1 | 5.2 | 7 | 0.73 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 32 | -143.9 | 161.2 | 4.9 | 6 | 0.95 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -252.4 | -45.6 | 5.6 | 7 | 0.87 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 28 | -140.0 | 140.8 | 5.7 | 9 | 0.97 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 86.5 | 217.6 | 5.5 | 7 | 0.75 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 8 | 76.3 | 137.4 | 5.5 | 6 | 0.92 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 20 | -71.2 | 178.7 | 5.1 | 6 | 1.00 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -265.8 | -29.5 | 6.0 | 8 | 0.84 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 40 | -153.8 | 89.9 | 4.9 | 7 | 0.99 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 5 | 61.3 | 127.6 | 6.0 | 9 | 0.75 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 3 | 85.3 | 171.6 | 4.7 | 6 | 0.82 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 3 | 94.1 | 177.6 | 6.7 | 7 | 0.76 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 20 | -10.4 | 258.1 | 5.5 | 8 | 0.97 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 28 | -102.9 | 374.2 | 5.0 | 6 | 0.93 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 24 | -319.4 | 25.0 | 9.9 | 12 | 0.95 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 24 | -220.0 | 36.7 | 4.8 | 6 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 28 | -239.1 | 138.6 | 4.9 | 7 | 0.79 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 28 | -388.4 | 118.7 | 10.9 | 14 | 0.96 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 12 | -6.8 | 155.5 | 5.8 | 8 | 1.00 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -391.7 | -36.5 | 6.4 | 8 | 0.95 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 3 | 96.6 | 155.4 | 6.0 | 7 | 0.64 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 1 | 142.0 | 142.0 | 7.0 | 7 | 0.54 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 3 | 100.2 | 157.4 | 7.0 | 8 | 0.84 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 3 | 141.6 | 229.3 | 7.0 | 8 | 0.42 |
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 20 | -9.4 | 262.3 | 5.5 | 8 | 0.94 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 28 | -101.2 | 384.1 | 5.0 | 6 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 20 | -326.9 | 22.9 | 10.9 | 14 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 20 | -199.6 | 39.1 | 4.8 | 7 | 0.99 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 24 | -229.5 | 135.5 | 4.8 | 6 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 24 | -388.0 | 116.8 | 11.1 | 14 | 0.97 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 12 | -5.6 | 157.5 | 5.8 | 8 | 0.97 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 20 | -399.3 | -10.9 | 6.3 | 8 | 0.97 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 1 | 168.1 | 168.1 | 4.0 | 4 | 0.66 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 1 | 142.7 | 142.7 | 7.0 | 7 | 0.07 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 3 | 107.3 | 163.0 | 7.3 | 8 | 0.63 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 3 | 144.1 | 233.9 | 7.0 | 8 | 0.50 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 28 | -63.0 | 227.0 | 5.1 | 6 | 0.99 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 8 | 88.9 | 260.0 | 5.5 | 6 | 0.67 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 36 | -240.7 | 70.0 | 5.8 | 9 | 0.96 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -194.7 | -49.6 | 5.7 | 7 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 20 | -127.1 | 126.9 | 5.3 | 6 | 0.92 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 32 | -131.4 | 149.9 | 4.9 | 7 | 0.99 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 1 | 125.5 | 125.5 | 5.0 | 5 | 0.24 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 110.2 | 263.7 | 6.2 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 46.0 | 271.3 | 5.7 | 7 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 42.1 | 263.2 | 5.4 | 7 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 24 | -40.0 | 279.8 | 4.8 | 6 | 0.95 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 24 | -37.4 | 283.8 | 5.0 | 6 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 12 | -318.2 | -29.7 | 9.1 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 12 | -292.2 | -15.3 | 5.2 | 7 | 0.75 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 12 | -309.5 | -26.5 | 8.2 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 12 | -274.9 | -11.7 | 4.8 | 5 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 20 | -297.3 | 72.9 | 5.0 | 6 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 20 | -349.3 | 52.9 | 9.2 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 20 | -307.8 | 68.9 | 4.8 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 20 | -350.1 | 49.8 | 9.3 | 11 | 0.93 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 45.9 | 271.2 | 5.7 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 42.2 | 263.2 | 5.4 | 7 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 24 | -40.0 | 279.9 | 4.7 | 6 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 24 | -37.4 | 283.9 | 5.0 | 6 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 12 | -318.3 | -29.8 | 9.1 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 12 | -292.1 | -15.0 | 5.2 | 7 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 12 | -309.6 | -26.6 | 8.2 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 12 | -275.0 | -11.7 | 4.8 | 5 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 20 | -297.4 | 72.9 | 5.0 | 6 | 0.90 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 20 | -349.5 | 52.9 | 9.2 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 20 | -307.8 | 68.8 | 4.8 | 6 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 20 | -349.5 | 49.8 | 9.3 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 45.3 | 263.0 | 5.5 | 7 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | -15.6 | 277.8 | 6.9 | 11 | 0.95 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -51.9 | 199.3 | 8.9 | 14 | 0.90 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 50.9 | 211.0 | 5.6 | 8 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 12 | -298.4 | -32.4 | 10.8 | 13 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 12 | -278.1 | -17.2 | 8.8 | 12 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 12 | -253.8 | 47.6 | 4.4 | 5 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 12 | -292.7 | 27.6 | 8.6 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 20 | -275.9 | 65.5 | 5.0 | 7 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 20 | -318.2 | 45.5 | 9.2 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 20 | -271.3 | -53.2 | 10.4 | 13 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 20 | -242.5 | -37.5 | 7.8 | 14 | 0.71 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 12 | -5.9 | 157.6 | 5.8 | 8 | 0.96 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 24 | -395.5 | 16.3 | 6.1 | 8 | 0.98 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 3 | 102.2 | 281.1 | 4.7 | 5 | 0.84 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 1 | 142.3 | 142.3 | 7.0 | 7 | 0.07 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 3 | 104.2 | 160.5 | 7.7 | 9 | 0.90 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 3 | 143.4 | 232.5 | 7.0 | 8 | 0.45 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound, and every point of its index at its own value plus as much. A point of the index whose probe fails is searched again from that probe upwards, and its table adds nothing that round. Otherwise a probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise | 0 | 4 x 4 | 32 | 4 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dlhq_1 | hold_falling:D fall | 0 | 4 x 4 | 32 | 15 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 1 | 6 x 4 | 48 | 1 | 0.0583007 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 1 | 8 x 4 | 64 | 6 | 0.0426946, 0.0583007, 0.182741, 0.39192 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dlhq_1 | hold_falling:D fall | 1 | 4 x 8 | 64 | 4 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 2 | 12 x 4 | 92 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 2 | 8 | 8 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 | 32 | 13 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 3 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 | 64 | 2 | 0.182741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 | 64 | 8 |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 3 | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 2 | 4 x 14 | 108 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 2 | 9 | 8 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 2 | 6 | 6 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 1 | 8 x 4 | 64 | 5 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 3 |  | 0.0426946, 0.0583007, 0.182741 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 2 | 0.182741 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 2 | 4 x 11 | 84 | 0 |  |  |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 0 | 4 x 4 | 32 | 3 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 1 | 8 x 4 | 64 | 5 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 1 | 4 x 7 | 56 | 4 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 1 | 4 x 8 | 64 | 2 |  | 0.0583007, 0.182741 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 2 | 0.182741 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 1 | 4 x 7 | 56 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 2 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 2 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 4 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 15 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 | 64 | 8 | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 5 |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 | 64 | 2 | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 9 |  | 0.0426946, 0.0583007, 0.182741, 0.39192 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 2 | 11 x 4 | 84 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 13 | 100 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D fall | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 2 | 4 x 12 | 92 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 10 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 3 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 12 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 0 | 4 x 4 | 32 | 10 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 0 | 4 x 4 | 32 | 3 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 0 | 4 x 4 | 32 | 12 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 0 | 4 x 4 | 32 | 8 |  | 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 1 | 6 x 4 | 48 | 2 | 0.0426946, 0.0583007 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 2 | 0.182741 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 1 | 7 | 7 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 2 | 9 x 4 | 72 | 2 | 0.140371 |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 2 | 9 x 4 | 72 | 2 | 0.140371 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 2 | 8 x 4 | 60 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 2 | 7 | 7 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 3 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 3 | 10 x 4 | 80 | 0 |  |  |

Points of the index whose own probe failed and that were searched again:

| Cell | Table | Round | Points of the index (ns) |
|---|---|---|---|
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 0.51636 |

## Notes

- sg13g2_dlhq_1: 196 points simulated in 32 s
- sg13g2_lgcp_1: 249 points simulated in 47 s
- sg13g2_dfrbpq_1: 422 points simulated in 142 s
- sg13g2_dfrbp_2: 2128 points simulated in 878 s
- sg13g2_dllr_1: 1965 points simulated in 523 s
- sg13g2_sdfrbp_1: 11323 points simulated in 6223 s
