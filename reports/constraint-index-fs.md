# Characterisation run

Made by `ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner fs --update constraints --jobs 4 --out /work/scratch/upd-fs --cache /work/scratch/upd-fs/cache --report /work/scratch/upd-fs/constraint-index-fs.md` on 2026-12-22 with 4 worker processes, in 7573 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dlhq_1 | fs | 181 | 1776 | 28.4 |
| sg13g2_lgcp_1 | fs | 0 | 2105 | 1.3 |
| sg13g2_dfrbpq_1 | fs | 870 | 3775 | 276.2 |
| sg13g2_dfrbp_2 | fs | 2706 | 1866 | 1103.3 |
| sg13g2_dllr_1 | fs | 2054 | 1226 | 528.0 |
| sg13g2_sdfrbp_1 | fs | 9854 | 8115 | 5635.4 |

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
| sg13g2_dlhq_1 | setup_falling:D rise |  | 8 | 103.8 | 161.5 | 5.9 | 7 | 0.92 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 24 | -288.5 | 330.9 | 5.2 | 7 | 0.80 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 8 | -242.8 | -59.8 | 6.8 | 8 | 0.79 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 32 | -343.9 | 276.6 | 6.0 | 9 | 0.98 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 5 | 107.2 | 278.9 | 5.2 | 6 | 0.78 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 12 | 107.6 | 360.1 | 5.2 | 6 | 0.95 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -1.0 | 250.7 | 5.4 | 6 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -262.9 | -41.9 | 6.5 | 8 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 32 | -373.0 | 57.4 | 5.5 | 9 | 0.99 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 105.3 | 228.6 | 6.8 | 9 | 0.71 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 3 | 207.1 | 701.9 | 5.0 | 5 | 0.34 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 3 | 216.5 | 728.5 | 7.7 | 8 | 0.76 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 12 | 84.5 | 325.0 | 5.7 | 7 | 0.70 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -11.0 | 427.0 | 5.1 | 6 | 0.90 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 24 | -361.7 | -44.1 | 10.8 | 14 | 0.93 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 24 | -244.5 | -20.5 | 5.0 | 6 | 0.92 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 24 | -466.7 | 103.8 | 4.8 | 6 | 0.96 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 24 | -676.0 | 60.9 | 11.5 | 13 | 0.98 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 8 | 91.6 | 206.8 | 5.9 | 7 | 0.97 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 20 | -401.6 | -52.6 | 6.5 | 8 | 0.97 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 117.6 | 302.1 | 5.8 | 7 | 0.87 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 145.1 | 477.2 | 8.2 | 9 | 0.59 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 192.6 | 639.6 | 5.5 | 6 | 1.00 |
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 12 | 85.5 | 327.1 | 5.6 | 7 | 0.81 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -7.6 | 433.7 | 5.1 | 6 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 24 | -370.5 | -47.4 | 11.3 | 15 | 0.97 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 24 | -236.0 | -15.8 | 5.0 | 7 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 24 | -454.6 | 102.0 | 4.6 | 6 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 24 | -681.6 | 58.4 | 11.5 | 13 | 0.94 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 8 | 92.7 | 207.6 | 5.9 | 7 | 0.75 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 20 | -415.5 | -55.6 | 6.5 | 8 | 1.00 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 1 | 324.6 | 324.6 | 5.0 | 5 | 0.88 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 3 | 152.7 | 487.4 | 8.7 | 9 | 0.55 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 3 | 196.5 | 650.7 | 6.0 | 7 | 0.83 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 32 | -15.7 | 252.4 | 5.1 | 7 | 0.97 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 8 | 130.9 | 387.8 | 5.4 | 6 | 0.89 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 28 | -221.7 | 32.8 | 6.3 | 9 | 0.90 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -421.8 | -76.2 | 6.4 | 8 | 0.97 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 24 | -109.2 | 89.1 | 4.8 | 6 | 1.00 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 40 | -66.7 | 159.5 | 5.1 | 9 | 0.92 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 3 | 153.7 | 264.5 | 6.0 | 7 | 0.65 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 8 | 164.0 | 275.9 | 6.1 | 8 | 0.88 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 8 | 161.5 | 271.9 | 5.5 | 7 | 0.70 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 8 | 90.1 | 322.5 | 4.9 | 5 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 8 | 97.6 | 333.3 | 5.1 | 6 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 8 | -354.9 | -133.9 | 9.8 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 8 | -313.9 | -99.5 | 5.0 | 5 | 0.63 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 8 | -345.4 | -132.0 | 8.5 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 8 | -294.5 | -96.3 | 5.1 | 6 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 24 | -534.3 | -1.3 | 5.1 | 6 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 24 | -616.0 | -46.1 | 10.1 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 24 | -567.3 | -11.0 | 6.1 | 7 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 24 | -641.6 | -54.2 | 10.9 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 8 | 163.8 | 275.8 | 6.1 | 8 | 0.88 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 8 | 161.6 | 271.9 | 5.8 | 7 | 0.68 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 8 | 90.2 | 322.4 | 4.9 | 5 | 0.86 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 8 | 97.7 | 333.4 | 5.1 | 6 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 8 | -355.0 | -134.1 | 9.8 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 8 | -313.9 | -99.5 | 4.9 | 5 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 8 | -345.6 | -132.1 | 8.5 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 8 | -294.6 | -96.4 | 5.1 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 24 | -534.5 | -1.2 | 5.1 | 6 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 24 | -616.3 | -46.0 | 10.1 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 24 | -567.4 | -11.1 | 6.1 | 7 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 24 | -641.0 | -54.1 | 10.9 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 8 | 166.1 | 275.7 | 6.5 | 9 | 0.83 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 8 | 130.5 | 339.4 | 5.8 | 8 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 8 | 106.5 | 333.9 | 7.2 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 8 | 207.7 | 322.3 | 5.9 | 7 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -362.3 | -126.6 | 10.8 | 13 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -321.1 | -97.4 | 7.0 | 12 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -313.1 | -39.4 | 5.0 | 8 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -393.9 | -84.8 | 10.5 | 13 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -543.4 | -15.9 | 5.2 | 7 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -617.4 | -60.7 | 10.2 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -539.7 | -161.9 | 10.8 | 14 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -494.3 | -132.1 | 7.0 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 8 | 92.9 | 209.0 | 5.6 | 6 | 0.74 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -406.6 | -56.0 | 6.6 | 8 | 0.98 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 2 | 194.0 | 315.9 | 5.5 | 6 | 0.91 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 148.8 | 483.7 | 8.0 | 8 | 0.48 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 195.1 | 646.5 | 5.8 | 7 | 0.75 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound, and every point of its index at its own value plus as much. A point of the index whose probe fails is searched again from that probe upwards, and its table adds nothing that round. Otherwise a probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dlhq_1 | hold_falling:D fall | 0 | 4 x 4 | 32 | 14 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 0 | 4 | 4 | 4 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 1 | 8 x 4 | 64 | 3 | 0.182741, 0.39192 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 1 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 1 | 4 x 8 | 64 | 5 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 1 | 8 | 8 | 1 | 0.182741 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 2 | 9 | 9 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 2 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 7 x 4 | 56 | 3 | 0.182741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 | 64 | 5 |  | 0.0583007, 0.182741, 0.39192, 0.70302 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 2 | 8 | 8 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 2 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 10 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 10 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 2 |  | 0.182741, 0.39192 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 1 |  | 0.0583007 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 0 | 4 x 4 | 32 | 10 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 0 | 4 | 4 | 1 | 0.88968 |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 1 | 7 x 4 | 56 | 1 | 0.182741 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 1 | 4 x 8 | 64 | 3 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 1 | 4 x 8 | 64 | 2 |  | 0.182741, 0.39192 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 1 | 4 x 7 | 56 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 2 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 16 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 | 64 | 9 | 0.0426946, 0.0583007, 0.182741, 0.39192 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 | 64 | 4 | 0.182741, 0.39192 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 15 |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 2 | 12 x 4 | 92 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D fall | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 2 | 4 x 14 | 108 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 2 | 7 | 7 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 5 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 0 | 4 x 4 | 32 | 5 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 1 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 2 |  | 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 1 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 1 | 4 x 8 | 64 | 2 |  | 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 1 | 4 x 7 | 56 | 1 |  | 0.0583007 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 2 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |

Points of the index whose own probe failed and that were searched again:

| Cell | Table | Round | Points of the index (ns) |
|---|---|---|---|
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 1.263; 2.5074 |

## Notes

- sg13g2_dlhq_1: 181 points simulated in 27 s
- sg13g2_lgcp_1: 0 points simulated in 1 s
- sg13g2_dfrbpq_1: 870 points simulated in 275 s
- sg13g2_dfrbp_2: 2706 points simulated in 1102 s
- sg13g2_dllr_1: 2054 points simulated in 527 s
- sg13g2_sdfrbp_1: 9854 points simulated in 5635 s
