# Characterisation run

Made by `ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner tt --update constraints --jobs 4 --out /work/scratch/upd --cache /work/scratch/upd/cache --report /work/scratch/upd/constraint-index-tt.md` on 2026-12-22 with 4 worker processes, in 7663 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dlhq_1 | tt | 0 | 1984 | 4.9 |
| sg13g2_lgcp_1 | tt | 1132 | 479 | 172.4 |
| sg13g2_dfrbpq_1 | tt | 2509 | 1132 | 683.9 |
| sg13g2_dfrbp_2 | tt | 2499 | 1132 | 886.6 |
| sg13g2_dllr_1 | tt | 1740 | 1418 | 449.0 |
| sg13g2_sdfrbp_1 | tt | 8935 | 7131 | 5466.4 |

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
| sg13g2_dlhq_1 | setup_falling:D rise |  | 8 | 123.1 | 259.2 | 5.6 | 7 | 0.82 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 32 | -182.1 | 249.3 | 5.1 | 8 | 0.97 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 12 | -358.2 | -66.6 | 6.3 | 7 | 0.87 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 32 | -234.6 | 194.7 | 6.0 | 9 | 1.00 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 3 | 114.8 | 321.1 | 5.7 | 6 | 0.92 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 8 | 87.5 | 171.8 | 6.0 | 6 | 0.83 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 32 | -116.3 | 280.2 | 5.1 | 6 | 0.86 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -378.0 | -37.1 | 6.6 | 8 | 0.99 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 32 | -246.5 | 139.9 | 5.4 | 9 | 0.98 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 3 | 113.1 | 178.3 | 7.0 | 9 | 0.96 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 2 | 114.2 | 183.0 | 5.0 | 5 | 0.56 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 2 | 128.1 | 192.1 | 6.0 | 7 | 0.78 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 20 | -7.3 | 363.7 | 5.0 | 6 | 0.95 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 24 | -135.6 | 542.6 | 5.0 | 6 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 24 | -474.7 | 25.2 | 10.6 | 12 | 0.99 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 24 | -316.2 | 47.2 | 4.9 | 6 | 0.99 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 20 | -334.9 | 183.7 | 4.7 | 6 | 0.98 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 20 | -550.0 | 150.4 | 11.6 | 14 | 0.98 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 20 | 0.5 | 364.9 | 5.0 | 6 | 0.95 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -509.3 | 16.4 | 6.6 | 8 | 0.89 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 125.1 | 369.9 | 5.5 | 7 | 0.85 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 1 | 204.4 | 204.4 | 5.0 | 5 | 0.49 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 135.0 | 392.3 | 7.8 | 8 | 0.86 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 181.9 | 558.3 | 6.2 | 7 | 0.76 |
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 20 | -5.3 | 366.9 | 5.1 | 6 | 0.95 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 24 | -132.9 | 554.2 | 5.0 | 6 | 0.90 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 24 | -482.8 | 22.1 | 11.6 | 14 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 24 | -299.2 | 51.1 | 4.9 | 6 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 20 | -319.0 | 182.3 | 4.8 | 7 | 0.96 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 20 | -556.2 | 148.3 | 11.9 | 14 | 0.96 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 20 | 2.6 | 368.8 | 5.0 | 6 | 0.98 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -517.9 | 12.8 | 6.6 | 8 | 0.91 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 1 | 205.4 | 205.4 | 4.0 | 4 | 0.60 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 143.8 | 400.8 | 7.8 | 9 | 0.60 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 186.1 | 568.6 | 5.5 | 6 | 0.92 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 32 | -104.4 | 327.0 | 5.1 | 7 | 0.90 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 8 | 123.8 | 288.0 | 5.4 | 6 | 0.87 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 32 | -323.1 | 112.6 | 6.1 | 9 | 0.97 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -308.4 | -68.0 | 6.2 | 8 | 0.97 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 20 | -209.1 | 165.2 | 5.1 | 6 | 0.82 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 36 | -164.8 | 236.9 | 5.2 | 8 | 0.98 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 145.8 | 394.9 | 6.0 | 7 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 73.3 | 390.6 | 5.3 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 69.4 | 377.3 | 4.9 | 6 | 0.85 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 20 | -37.3 | 413.2 | 4.9 | 6 | 0.84 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 20 | -33.3 | 421.9 | 4.9 | 6 | 0.85 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 12 | -463.2 | -55.6 | 10.2 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 12 | -416.3 | -28.7 | 5.6 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 12 | -445.4 | -51.8 | 9.0 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 12 | -387.7 | -24.6 | 5.2 | 6 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 28 | -421.8 | 81.6 | 5.0 | 6 | 0.89 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 28 | -505.6 | 46.1 | 10.5 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 28 | -441.5 | 76.1 | 5.2 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 28 | -513.0 | 42.4 | 10.6 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 73.2 | 390.5 | 5.3 | 6 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 69.6 | 377.3 | 5.0 | 6 | 0.89 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 20 | -37.2 | 413.2 | 4.8 | 6 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 20 | -33.2 | 422.0 | 4.9 | 6 | 0.90 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 12 | -463.4 | -55.1 | 10.2 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 12 | -416.3 | -28.9 | 5.6 | 7 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 12 | -445.5 | -52.0 | 9.0 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 12 | -387.8 | -24.8 | 5.2 | 6 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 28 | -422.0 | 81.7 | 5.0 | 6 | 0.90 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 28 | -505.9 | 46.2 | 10.5 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 28 | -441.6 | 76.2 | 5.2 | 7 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 28 | -513.3 | 42.4 | 10.7 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 12 | 76.6 | 391.8 | 5.7 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 12 | 4.3 | 421.3 | 6.8 | 10 | 0.62 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 8 | -26.6 | 309.2 | 8.9 | 13 | 0.73 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 8 | 110.9 | 314.6 | 5.6 | 7 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 20 | -473.1 | -59.5 | 11.1 | 13 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 20 | -425.4 | -31.9 | 7.3 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 20 | -410.6 | 45.4 | 4.8 | 7 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 20 | -487.6 | 9.9 | 10.2 | 13 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 28 | -416.3 | 71.0 | 5.1 | 7 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 28 | -488.0 | 36.1 | 10.1 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 28 | -427.6 | -91.4 | 11.5 | 15 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 28 | -375.6 | -64.0 | 7.5 | 11 | 0.88 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 20 | 2.7 | 368.8 | 4.8 | 6 | 0.91 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -513.4 | 12.8 | 6.6 | 8 | 0.90 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 2 | 215.7 | 387.4 | 5.5 | 6 | 0.99 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 138.9 | 397.9 | 8.5 | 9 | 0.49 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 184.9 | 564.9 | 5.8 | 6 | 0.92 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound. A probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dlhq_1 | hold_falling:D fall | 0 | 4 x 4 | 32 | 15 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 1 | 8 x 4 | 64 | 6 | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 1 | 4 x 6 | 48 | 1 |  | 0.0583007 |
| sg13g2_dlhq_1 | hold_falling:D fall | 1 | 4 x 8 | 64 | 6 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 1 | 7 | 7 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 2 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 2 | 4 x 11 | 88 | 1 |  | 0.140371 |
| sg13g2_dlhq_1 | hold_falling:D fall | 3 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 | 32 | 11 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 | 64 | 7 | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 | 64 | 5 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 1 | 8 x 4 | 64 | 3 | 0.39192, 0.70302 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 2 | 0.182741, 0.39192 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 1 | 8 x 4 | 64 | 3 | 0.39192, 0.70302 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 2 | 0.182741, 0.39192 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 15 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 | 64 | 7 | 0.0583007, 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 4 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 | 64 | 2 | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 9 |  | 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 11 | 88 | 1 |  | 0.140371 |
| sg13g2_dllr_1 | hold_rising:D fall | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 2 | 4 x 13 | 104 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 3 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 5 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 11 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 0 | 4 x 4 | 32 | 5 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 0 | 4 x 4 | 32 | 11 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 1 | 4 x 8 | 64 | 1 |  | 0.70302 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 2 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |

## Notes

- sg13g2_dlhq_1: 0 points simulated in 2 s
- sg13g2_lgcp_1: 1132 points simulated in 170 s
- sg13g2_dfrbpq_1: 2509 points simulated in 682 s
- sg13g2_dfrbp_2: 2499 points simulated in 884 s
- sg13g2_dllr_1: 1740 points simulated in 448 s
- sg13g2_sdfrbp_1: 8935 points simulated in 5464 s
