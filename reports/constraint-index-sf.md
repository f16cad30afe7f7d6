# Characterisation run

Made by `ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner sf --update constraints --jobs 4 --out /work/scratch/upd-sf --cache /work/scratch/upd-sf/cache --report /work/scratch/upd-sf/constraint-index-sf.md` on 2026-12-22 with 4 worker processes, in 8483 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dlhq_1 | sf | 194 | 1884 | 31.9 |
| sg13g2_lgcp_1 | sf | 214 | 2040 | 36.3 |
| sg13g2_dfrbpq_1 | sf | 412 | 4373 | 135.8 |
| sg13g2_dfrbp_2 | sf | 1968 | 2742 | 767.7 |
| sg13g2_dllr_1 | sf | 1957 | 1242 | 550.9 |
| sg13g2_sdfrbp_1 | sf | 14569 | 8719 | 6960.3 |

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
| sg13g2_dlhq_1 | setup_falling:D rise |  | 8 | 123.8 | 354.7 | 5.9 | 7 | 0.63 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 32 | -91.3 | 173.7 | 5.1 | 8 | 0.96 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -464.4 | -73.4 | 6.5 | 7 | 0.73 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 32 | -131.4 | 114.6 | 5.9 | 9 | 0.92 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 2 | 121.4 | 207.2 | 5.5 | 6 | 0.87 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 20 | -11.5 | 180.7 | 5.0 | 6 | 0.95 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 32 | -228.9 | 191.4 | 4.9 | 6 | 0.90 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -486.6 | -31.5 | 6.7 | 8 | 0.92 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 28 | -127.7 | 220.1 | 5.2 | 9 | 0.96 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 3 | 120.6 | 199.1 | 6.3 | 9 | 0.43 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 3 | 104.8 | 228.9 | 4.7 | 5 | 0.79 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 3 | 116.5 | 240.2 | 6.0 | 7 | 0.69 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 24 | -109.9 | 401.2 | 5.0 | 7 | 0.83 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 36 | -255.2 | 447.3 | 5.1 | 6 | 0.84 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -579.6 | 101.3 | 11.0 | 13 | 0.99 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -394.3 | 124.1 | 5.1 | 6 | 0.74 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 20 | -205.7 | 263.7 | 4.8 | 7 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 20 | -423.4 | 237.7 | 12.1 | 14 | 0.99 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | -100.0 | 404.1 | 4.9 | 6 | 0.94 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 12 | -622.9 | 11.1 | 6.6 | 8 | 0.99 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 3 | 132.1 | 228.4 | 6.3 | 7 | 0.51 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 3 | 180.4 | 241.5 | 5.7 | 6 | 0.40 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 123.9 | 305.5 | 8.2 | 9 | 0.95 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 171.2 | 475.9 | 6.5 | 8 | 0.35 |
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 24 | -107.7 | 405.3 | 5.0 | 7 | 0.88 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 36 | -253.1 | 457.9 | 5.1 | 6 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -593.9 | -47.5 | 12.5 | 15 | 0.90 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -357.8 | 0.7 | 4.8 | 6 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 20 | -186.7 | 263.2 | 4.8 | 6 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 20 | -429.7 | 235.6 | 12.1 | 15 | 0.95 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -97.9 | 408.8 | 4.9 | 7 | 0.88 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 12 | -631.1 | 7.1 | 6.7 | 8 | 0.97 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 3 | 181.8 | 242.9 | 5.7 | 6 | 0.41 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 133.7 | 312.8 | 7.8 | 9 | 0.71 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 174.5 | 485.7 | 6.0 | 8 | 0.94 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 28 | -191.8 | 397.8 | 5.1 | 6 | 0.96 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 8 | 104.1 | 187.9 | 5.5 | 6 | 0.77 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 32 | -420.0 | 190.6 | 6.1 | 9 | 0.99 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -199.2 | -59.5 | 6.7 | 8 | 0.93 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 20 | -307.6 | 237.9 | 5.2 | 6 | 0.79 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 28 | -249.0 | 311.3 | 5.5 | 9 | 1.00 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 2 | 152.9 | 224.9 | 4.5 | 5 | 0.62 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 136.4 | 322.1 | 6.5 | 8 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 20 | -27.3 | 429.7 | 5.1 | 7 | 0.93 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 20 | -32.9 | 409.6 | 5.2 | 8 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 28 | -160.3 | 425.2 | 4.6 | 6 | 0.93 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 28 | -159.7 | 424.6 | 5.1 | 7 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -568.9 | 17.6 | 10.6 | 11 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -512.1 | 45.1 | 5.8 | 7 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -537.5 | 23.3 | 9.6 | 11 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -473.6 | 51.5 | 4.9 | 6 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 28 | -305.5 | 166.1 | 4.9 | 6 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 28 | -385.6 | 138.2 | 10.2 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 28 | -314.9 | 163.5 | 4.9 | 6 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 28 | -383.7 | 137.1 | 10.4 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 20 | -27.5 | 429.6 | 5.1 | 7 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 20 | -33.0 | 409.6 | 5.2 | 8 | 0.88 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 28 | -160.3 | 425.2 | 4.7 | 6 | 0.89 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 28 | -159.7 | 424.6 | 5.1 | 7 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -569.1 | 18.1 | 10.6 | 11 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -512.0 | 45.0 | 5.7 | 7 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -537.7 | 23.1 | 9.6 | 11 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -473.8 | 51.3 | 4.9 | 6 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 28 | -305.6 | 166.1 | 4.9 | 6 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 28 | -385.8 | 138.2 | 10.4 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 28 | -314.9 | 163.3 | 4.9 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 28 | -382.8 | 136.7 | 10.2 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 20 | -22.4 | 431.7 | 5.2 | 7 | 0.95 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 20 | -117.6 | 440.8 | 7.8 | 12 | 0.90 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 28 | -166.5 | 405.1 | 8.9 | 13 | 0.82 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 28 | -8.8 | 376.4 | 5.3 | 10 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 20 | -551.6 | 13.6 | 11.7 | 13 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 20 | -507.8 | 41.8 | 8.6 | 14 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 20 | -460.3 | 131.1 | 4.8 | 6 | 0.85 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 20 | -521.9 | 103.1 | 9.6 | 11 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 28 | -292.8 | 158.8 | 4.9 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 28 | -360.6 | 131.5 | 10.2 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 28 | -319.7 | -15.6 | 11.9 | 15 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 28 | -257.8 | 13.1 | 8.5 | 14 | 0.91 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | -97.9 | 408.5 | 4.9 | 7 | 0.99 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -626.8 | 87.3 | 6.4 | 8 | 1.00 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 1 | 236.1 | 236.1 | 6.0 | 6 | 0.47 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 3 | 181.4 | 242.2 | 5.7 | 6 | 0.47 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 128.1 | 310.5 | 7.5 | 9 | 0.36 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 172.8 | 482.3 | 6.0 | 8 | 0.31 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound, and every point of its index at its own value plus as much. A point of the index whose probe fails is searched again from that probe upwards, and its table adds nothing that round. Otherwise a probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise | 0 | 4 x 4 | 32 | 4 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dlhq_1 | hold_falling:D fall | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 1 | 8 x 4 | 64 | 11 | 0.0583007, 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dlhq_1 | hold_falling:D fall | 1 | 4 x 8 | 64 | 13 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 | 32 | 10 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 6 x 4 | 48 | 3 | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 | 64 | 6 | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 | 64 | 7 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 2 | 9 x 4 | 68 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.0980015, 0.26748 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 3 | 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 1 | 8 x 4 | 64 | 7 | 0.182741, 0.39192, 0.70302, 1.07634, 1.5741 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 1 | 4 x 7 | 56 | 1 |  | 0.0583007 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 1 | 0.39192 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 2 | 13 x 4 | 104 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 2 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 2 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 0 | 4 | 4 | 3 | 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 1 | 7 x 4 | 56 | 4 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 1 | 8 x 4 | 64 | 7 | 0.182741, 0.39192, 0.70302, 1.07634, 1.5741 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.182741 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 1 | 0.39192 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 1 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 2 | 13 x 4 | 104 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 13 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 10 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 13 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 | 64 | 5 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 4 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 | 48 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 | 64 | 1 | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 5 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D fall | 2 | 4 x 8 | 60 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 5 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 14 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 0 | 4 x 4 | 32 | 5 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 0 | 4 x 4 | 32 | 14 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 0 | 4 x 4 | 32 | 11 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 0 | 4 x 4 | 32 | 6 |  | 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 0 | 4 x 4 | 32 | 11 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 1 | 0.26748 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 3 | 0.26748, 0.88968, 1.8852 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 1 | 8 x 4 | 64 | 5 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 1 | 7 x 4 | 56 | 3 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 1 | 8 x 4 | 64 | 4 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 1 | 7 x 4 | 56 | 2 | 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 1 | 8 x 4 | 64 | 3 | 0.0583007, 0.182741, 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 1 | 4 x 7 | 56 | 2 |  | 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 1 | 4 x 8 | 64 | 3 |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 1 | 0.39192 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 1 | 5 | 5 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 1 | 0.182741 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 2 | 4 x 11 | 88 | 0 |  |  |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 2 | 8 x 4 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 2 | 8 | 8 | 0 |  |  |

## Notes

- sg13g2_dlhq_1: 194 points simulated in 31 s
- sg13g2_lgcp_1: 214 points simulated in 36 s
- sg13g2_dfrbpq_1: 412 points simulated in 135 s
- sg13g2_dfrbp_2: 1968 points simulated in 767 s
- sg13g2_dllr_1: 1957 points simulated in 550 s
- sg13g2_sdfrbp_1: 14569 points simulated in 6960 s
