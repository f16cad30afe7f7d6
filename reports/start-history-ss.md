# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner ss --index-from /work/main --jobs 2 --out /work/scratch/h42/out-ss --cache /work/scratch/h42/out-ss/cache --report /work/scratch/h42/out-ss/characterization-ss.md` on 2026-12-22 with 2 worker processes, in 2614 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | ss | 2995 | 118 | 1135.0 |
| sg13g2_lgcp_1 | ss | 2342 | 82 | 1479.0 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.0291 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0308 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0205 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.0203 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.055 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0586 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0086 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.0115 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0631 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0575 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0755 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 72 | GATE_N&!D 67, GATE_N&D 5 | 0.029 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 72 | GATE_N&!D 67, GATE_N&D 5 | 0.004 | rise, 0.01, 0.3 | 0 |

## Constraint searches

Each point of the kit's index starts from the table's finished points, a point added to the index starts from the table's interpolated value, and a point searched again starts from its failed probe. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise |  | 44 | -175.0 | 531.6 | 5.5 | 9 | 0.84 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 24 | 135.5 | 492.7 | 6.2 | 9 | 0.87 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 48 | -516.3 | 191.4 | 7.1 | 11 | 0.98 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 24 | -477.3 | -91.2 | 7.3 | 12 | 0.91 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 40 | -347.8 | 271.0 | 5.8 | 10 | 0.94 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | reopened | 40 | -339.0 | 293.2 | 5.3 | 12 | 0.99 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 48 | -240.1 | 398.1 | 6.7 | 13 | 0.99 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | reopened | 48 | -259.8 | 400.0 | 6.6 | 13 | 0.90 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 183.1 | 662.4 | 7.0 | 9 | 0.74 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 6 | 128.9 | 844.0 | 7.7 | 10 | 0.78 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 24 | 82.7 | 650.2 | 6.0 | 9 | 0.80 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | idle | 24 | 82.8 | 653.3 | 6.1 | 9 | 0.88 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 48 | -212.2 | 459.9 | 5.6 | 10 | 0.94 |
| sg13g2_lgcp_1 | setup_rising:GATE fall | idle | 48 | -213.0 | 451.7 | 5.4 | 11 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 36 | -558.0 | -45.7 | 7.4 | 13 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise | idle | 36 | -555.9 | -44.5 | 7.3 | 13 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 52 | -379.8 | 236.0 | 6.2 | 12 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | idle | 52 | -376.7 | 236.0 | 6.3 | 12 | 0.96 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 7 | 105.2 | 698.1 | 8.7 | 14 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 6 | 82.8 | 671.4 | 8.0 | 11 | 0.80 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 6 | 153.1 | 674.7 | 8.3 | 11 | 0.78 |

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound, and every point of its index at its own value plus as much. A point of the index whose probe fails is searched again from that probe upwards, and its table adds nothing that round. Otherwise a probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 |  |  | 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 |  |  | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 |  |  | 0.182741, 0.70302 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 |  |  | 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 |  |  | 0.39192, 0.70302, 1.07634, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 7 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302, 1.07634, 1.5741 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 2239.2 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 2031.7 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 2097.2 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 2507.7 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 2332.3 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 2616.9 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 2124.8 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 2390.8 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 2600.8 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 2583.2 |
| sg13g2_lgcp_1 | !CLK&!GATE | 1598.2 |
| sg13g2_lgcp_1 | !CLK&GATE | 1847.9 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 1641.0 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 2122.6 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 1716.5 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 1914.5 |

## Notes

- sg13g2_dllr_1: constraint searches: 136 in 70 rounds
- sg13g2_dllr_1: 2995 points simulated in 1133 s
- sg13g2_lgcp_1: constraint searches: 140 in 70 rounds
- sg13g2_lgcp_1: 2342 points simulated in 1478 s
