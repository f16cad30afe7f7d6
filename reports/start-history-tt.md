# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner tt --index-from /work/main --jobs 2 --out /work/scratch/h42/out-tt --cache /work/scratch/h42/out-tt/cache --report /work/scratch/h42/out-tt/characterization-tt.md` on 2026-12-22 with 2 worker processes, in 2603 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | tt | 3024 | 120 | 1114.6 |
| sg13g2_lgcp_1 | tt | 2200 | 78 | 1488.7 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.012 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0123 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0141 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.0143 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.0463 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0497 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0048 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.0058 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0333 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0422 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0854 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 80 | GATE_N&!D 67, GATE_N&D 13 | 0.02 | fall, 2.5074, 0.18 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 59, GATE_N&D 21 | 0.006 | rise, 0.0966, 0.18 | 0 |

## Constraint searches

Each point of the kit's index starts from the table's finished points, a point added to the index starts from the table's interpolated value, and a point searched again starts from its failed probe. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise |  | 48 | -120.9 | 365.2 | 5.7 | 11 | 0.90 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 24 | 97.8 | 349.0 | 6.2 | 9 | 0.87 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 48 | -357.9 | 130.8 | 6.8 | 11 | 0.97 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 32 | -316.7 | -64.4 | 6.6 | 11 | 0.97 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 36 | -230.7 | 199.7 | 5.4 | 10 | 0.97 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | reopened | 36 | -231.3 | 214.3 | 5.3 | 10 | 0.91 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 52 | -182.3 | 260.2 | 6.0 | 11 | 0.98 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | reopened | 52 | -196.0 | 264.3 | 6.1 | 13 | 0.99 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 116.4 | 475.2 | 8.0 | 10 | 0.91 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 8 | 86.1 | 570.7 | 7.4 | 10 | 0.91 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 24 | 62.5 | 450.5 | 5.9 | 9 | 0.88 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | idle | 24 | 62.6 | 452.4 | 6.0 | 9 | 0.84 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 48 | -139.9 | 314.3 | 5.6 | 11 | 0.99 |
| sg13g2_lgcp_1 | setup_rising:GATE fall | idle | 48 | -139.8 | 308.5 | 5.5 | 11 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 32 | -387.0 | -34.4 | 7.1 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise | idle | 32 | -384.9 | -33.5 | 7.2 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 48 | -255.4 | 157.6 | 6.1 | 12 | 0.99 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | idle | 48 | -252.9 | 157.9 | 6.1 | 12 | 0.99 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 7 | 67.2 | 483.3 | 8.7 | 14 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 6 | 57.0 | 471.3 | 7.5 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 6 | 100.0 | 494.3 | 8.5 | 11 | 0.96 |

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
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 |  |  | 0.0583007, 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 |  |  | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 |  |  |  | 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 |  |  | 0.182741 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 2 | 4 x 11 |  |  |  | 0.140371 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 |  |  | 0.182741 |  |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 459.6 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 435.7 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 454.1 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 502.4 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 477.3 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 532.1 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 453.5 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 497.7 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 520.1 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 515.7 |
| sg13g2_lgcp_1 | !CLK&!GATE | 357.9 |
| sg13g2_lgcp_1 | !CLK&GATE | 353.1 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 358.2 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 423.8 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 371.7 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 388.7 |

## Notes

- sg13g2_dllr_1: constraint searches: 136 in 66 rounds
- sg13g2_dllr_1: 3024 points simulated in 1113 s
- sg13g2_lgcp_1: constraint searches: 140 in 64 rounds
- sg13g2_lgcp_1: 2200 points simulated in 1488 s
