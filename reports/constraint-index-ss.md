# Characterisation run

Made by `ovlet characterize --cell sg13g2_dlhq_1 --cell sg13g2_lgcp_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_dfrbp_2 --cell sg13g2_dllr_1 --cell sg13g2_sdfrbp_1 --corner ss --update constraints --jobs 4 --out /work/scratch/upd --cache /work/scratch/upd/cache --report /work/scratch/upd/constraint-index-ss.md` on 2026-12-22 with 4 worker processes, in 6786 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dlhq_1 | ss | 1091 | 466 | 177.9 |
| sg13g2_lgcp_1 | ss | 1212 | 486 | 160.5 |
| sg13g2_dfrbpq_1 | ss | 2629 | 1118 | 737.5 |
| sg13g2_dfrbp_2 | ss | 2315 | 1121 | 784.2 |
| sg13g2_dllr_1 | ss | 1634 | 737 | 431.1 |
| sg13g2_sdfrbp_1 | ss | 7376 | 6973 | 4494.7 |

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
| sg13g2_dlhq_1 | setup_falling:D rise |  | 8 | 168.9 | 344.8 | 5.4 | 6 | 0.88 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 32 | -251.4 | 372.4 | 5.0 | 7 | 0.90 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 8 | -515.9 | -106.8 | 6.8 | 7 | 0.90 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 40 | -369.0 | 285.1 | 5.9 | 9 | 1.00 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 2 | 251.2 | 456.7 | 6.0 | 6 | 0.50 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 8 | 112.7 | 242.4 | 5.4 | 6 | 0.83 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 32 | -182.9 | 408.4 | 5.3 | 7 | 0.91 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 20 | -548.3 | -48.0 | 6.6 | 8 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 36 | -363.8 | 204.4 | 5.5 | 9 | 0.98 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 3 | 154.5 | 435.6 | 5.7 | 6 | 0.27 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 2 | 246.2 | 432.3 | 5.5 | 6 | 0.26 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 2 | 264.0 | 451.4 | 5.5 | 6 | 0.68 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 12 | 18.3 | 516.1 | 4.9 | 6 | 0.85 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 20 | -176.3 | 759.8 | 5.0 | 6 | 1.00 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 24 | -711.1 | 5.2 | 12.0 | 13 | 1.00 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 24 | -455.8 | 52.0 | 4.7 | 6 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 32 | -441.7 | 250.3 | 4.9 | 6 | 0.94 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 32 | -804.2 | 187.9 | 12.8 | 15 | 0.99 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 12 | 34.1 | 524.0 | 5.1 | 6 | 1.00 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -733.6 | -8.6 | 6.8 | 8 | 0.99 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 2 | 277.1 | 513.4 | 6.0 | 6 | 0.80 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 1 | 456.0 | 456.0 | 5.0 | 5 | 0.28 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 3 | 174.4 | 556.0 | 8.3 | 9 | 0.58 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 3 | 241.6 | 777.2 | 5.7 | 7 | 0.71 |
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 12 | 21.1 | 520.3 | 4.8 | 6 | 0.73 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 20 | -172.4 | 771.8 | 5.2 | 6 | 0.94 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 20 | -722.5 | -0.4 | 12.9 | 15 | 0.90 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 20 | -404.8 | 59.4 | 5.0 | 7 | 0.97 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 24 | -414.9 | 251.7 | 4.9 | 6 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 24 | -791.5 | 183.7 | 13.1 | 15 | 0.95 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 12 | 36.9 | 528.5 | 5.0 | 6 | 0.98 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -743.9 | -14.9 | 6.9 | 8 | 0.98 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 1 | 458.1 | 458.1 | 5.0 | 5 | 0.27 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 2 | 304.2 | 561.1 | 9.0 | 9 | 0.28 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 2 | 410.9 | 788.5 | 6.0 | 6 | 0.44 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 28 | -140.2 | 475.5 | 5.1 | 7 | 0.84 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 8 | 167.0 | 357.8 | 5.5 | 7 | 0.87 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 32 | -478.2 | 160.1 | 6.4 | 9 | 0.98 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 8 | -454.0 | -107.0 | 7.0 | 8 | 0.86 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 24 | -321.9 | 227.1 | 4.9 | 6 | 0.77 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 32 | -204.8 | 357.4 | 5.8 | 10 | 0.93 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 2 | 319.2 | 565.6 | 6.5 | 7 | 0.28 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 8 | 214.3 | 591.7 | 5.5 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 8 | 205.7 | 574.6 | 5.5 | 6 | 0.69 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 12 | 46.5 | 607.9 | 4.6 | 5 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 12 | 52.8 | 620.3 | 5.2 | 6 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 12 | -702.8 | -230.3 | 10.9 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 12 | -612.0 | -149.0 | 5.8 | 7 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 12 | -673.7 | -224.6 | 10.8 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 12 | -570.7 | -140.8 | 5.4 | 6 | 0.87 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 20 | -600.1 | 88.8 | 5.1 | 6 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 20 | -735.9 | 20.1 | 11.4 | 13 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 20 | -629.0 | 80.4 | 5.5 | 7 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 20 | -752.1 | 15.1 | 11.5 | 13 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 8 | 214.1 | 591.6 | 5.5 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 8 | 206.2 | 574.6 | 5.4 | 6 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 12 | 46.5 | 607.9 | 4.7 | 6 | 0.68 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 12 | 52.9 | 620.4 | 5.2 | 6 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 12 | -703.2 | -229.7 | 10.9 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 12 | -611.4 | -148.1 | 5.4 | 7 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 12 | -674.1 | -225.0 | 10.8 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 12 | -571.1 | -141.1 | 5.4 | 6 | 0.65 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 20 | -600.6 | 88.9 | 5.1 | 6 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 20 | -735.7 | 20.2 | 11.3 | 13 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 20 | -629.1 | 80.2 | 5.4 | 7 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 20 | -752.9 | 14.6 | 11.6 | 13 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 8 | 156.1 | 447.3 | 5.5 | 7 | 0.84 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 8 | 47.7 | 514.4 | 6.9 | 9 | 0.89 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 8 | 2.2 | 467.2 | 8.5 | 11 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 8 | 208.1 | 495.5 | 5.5 | 6 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 20 | -728.7 | -132.3 | 12.2 | 15 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 20 | -637.1 | -76.2 | 7.7 | 11 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 20 | -612.3 | 32.7 | 5.2 | 7 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 20 | -741.3 | -36.1 | 11.4 | 14 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 24 | -612.9 | 74.2 | 5.0 | 7 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 24 | -736.7 | 6.0 | 11.2 | 13 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 24 | -668.8 | -182.7 | 13.2 | 15 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 24 | -572.0 | -125.8 | 8.2 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 12 | 37.3 | 529.3 | 5.2 | 6 | 0.94 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -739.7 | -14.4 | 6.9 | 8 | 0.99 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 1 | 530.7 | 530.7 | 6.0 | 6 | 0.08 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 1 | 457.1 | 457.1 | 5.0 | 5 | 0.25 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 2 | 301.5 | 560.3 | 8.0 | 8 | 0.63 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 2 | 409.7 | 784.9 | 6.0 | 6 | 0.60 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound. A probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | setup_falling:D rise | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 0 | 4 x 4 | 32 | 15 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748 |
| sg13g2_dlhq_1 | hold_falling:D fall | 0 | 4 x 4 | 32 | 14 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_dlhq_1 | setup_falling:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 1 | 8 x 4 | 64 | 7 | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_dlhq_1 | hold_falling:D rise | 1 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 1 | 4 x 8 | 64 | 7 |  | 0.182741, 0.39192, 0.70302, 1.07634, 1.5741, 2.1963 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dlhq_1 | setup_falling:D fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_dlhq_1 | hold_falling:D fall | 2 | 4 x 14 | 112 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 | 32 | 14 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 | 64 | 6 | 0.39192, 0.70302, 1.07634, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 7 | 56 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 | 64 | 6 |  | 0.182741, 0.39192, 0.70302, 1.07634, 1.5741 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 7 | 7 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 2 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 2 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 2 | 4 x 13 | 104 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.88968 |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 3 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbpq_1 | setup_rising:D rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 1 | 8 x 4 | 64 | 1 | 0.70302 |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 4 |  | 0.0426946, 0.182741, 0.70302, 1.5741 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | 1 | 7 | 7 | 0 |  |  |
| sg13g2_dfrbpq_1 | setup_rising:D fall | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D rise | 2 | 4 x 10 | 76 | 0 |  |  |
| sg13g2_dfrbpq_1 | hold_rising:D fall | 2 | 4 x 12 | 92 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 0 | 4 x 4 | 32 | 9 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 1.8852 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 0 | 4 x 4 | 32 | 7 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.88968 |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_dfrbp_2 | setup_rising:D rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 1 | 8 x 4 | 64 | 1 | 0.70302 |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 1 | 4 x 7 | 56 | 2 |  | 0.0426946, 0.0583007 |
| sg13g2_dfrbp_2 | hold_rising:D fall | 1 | 4 x 8 | 64 | 2 |  | 0.182741, 0.70302 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dfrbp_2 | setup_rising:D fall | 2 | 9 x 4 | 72 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D rise | 2 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_dfrbp_2 | hold_rising:D fall | 2 | 4 x 10 | 80 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 13 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 6 | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 16 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 12 | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 15 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 | 64 | 7 | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 | 64 | 5 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 | 64 | 2 | 0.182741, 0.70302 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 8 |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D rise | 2 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 2 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 2 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 0 | 4 x 4 | 32 | 5 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 0 | 4 x 4 | 32 | 4 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 0 | 4 x 4 | 32 | 10 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 0 | 4 x 4 | 32 | 5 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 0 | 4 x 4 | 32 | 4 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 0 | 4 x 4 | 32 | 4 |  | 0.0980015, 0.26748 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 0 | 4 x 4 | 32 | 10 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 0 | 4 x 4 | 32 | 7 | 0.0980015, 0.26748 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 0 | 4 x 4 | 32 | 6 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 0 | 4 x 4 | 32 | 9 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 | 32 | 5 | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 0 | 4 x 4 | 32 | 8 |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 0 | 4 | 4 | 1 | 0.88968 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 0 | 4 | 4 | 1 | 0.88968 |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 0 | 4 | 4 | 2 | 0.26748, 0.88968 |  |
| sg13g2_sdfrbp_1 | setup_rising:D rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 1 | 6 x 4 | 48 | 1 | 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 1 | 4 x 6 | 48 | 1 |  | 0.182741 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 1 | 4 x 8 | 64 | 1 |  | 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 1 | 6 x 4 | 48 | 1 | 0.39192 |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 1 | 4 x 6 | 48 | 1 |  | 0.182741 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 1 | 4 x 8 | 64 | 1 |  | 0.70302 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | 1 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 1 | 4 x 8 | 64 | 1 |  | 1.5741 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 1 | 4 x 8 | 64 | 2 |  | 0.70302, 1.5741 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise | 1 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise | 1 | 4 x 8 | 64 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise | 1 | 5 | 5 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall | 1 | 5 | 5 | 0 |  |  |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | 1 | 6 | 6 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:D fall | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D rise | 2 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:D fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | 2 | 7 x 4 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | 2 | 4 x 7 | 56 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | 2 | 4 x 9 | 72 | 0 |  |  |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | 2 | 4 x 10 | 80 | 0 |  |  |

## Notes

- sg13g2_dlhq_1: 1091 points simulated in 175 s
- sg13g2_lgcp_1: 1212 points simulated in 159 s
- sg13g2_dfrbpq_1: 2629 points simulated in 736 s
- sg13g2_dfrbp_2: 2315 points simulated in 783 s
- sg13g2_dllr_1: 1634 points simulated in 429 s
- sg13g2_sdfrbp_1: 7376 points simulated in 4493 s
