# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner fs --index-from /work/main --jobs 2 --out /work/scratch/h42/out-fs --cache /work/scratch/h42/out-fs/cache --report /work/scratch/h42/out-fs/characterization-fs.md` on 2026-12-22 with 2 worker processes, in 2146 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | fs | 2377 | 808 | 936.1 |
| sg13g2_lgcp_1 | fs | 1916 | 272 | 1209.9 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.014 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0138 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0146 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.0146 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.0441 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0471 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0058 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.006 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0351 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0379 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0894 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 80 | GATE_N&!D 66, GATE_N&D 14 | 0.016 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 63, GATE_N&D 17 | 0.005 | rise, 0.0966, 0.001 | 0 |

## Constraint searches

Each point of the kit's index starts from the table's finished points, a point added to the index starts from the table's interpolated value, and a point searched again starts from its failed probe. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise |  | 48 | -25.5 | 263.9 | 5.5 | 11 | 0.97 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 24 | 98.0 | 547.6 | 6.3 | 11 | 0.89 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 44 | -253.9 | 33.7 | 6.8 | 12 | 0.93 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 32 | -502.0 | -76.2 | 6.9 | 11 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 40 | -129.8 | 95.8 | 5.7 | 11 | 0.91 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | reopened | 40 | -125.1 | 110.7 | 5.3 | 10 | 0.93 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 56 | -76.1 | 159.5 | 5.8 | 13 | 0.98 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | reopened | 56 | -90.3 | 161.0 | 5.8 | 13 | 0.97 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 125.0 | 689.4 | 7.2 | 12 | 0.91 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 7 | 89.9 | 786.8 | 7.6 | 10 | 0.77 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 28 | 84.3 | 437.2 | 5.7 | 9 | 1.00 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | idle | 28 | 84.2 | 436.8 | 5.6 | 8 | 0.91 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 32 | -30.6 | 435.7 | 5.8 | 12 | 0.98 |
| sg13g2_lgcp_1 | setup_rising:GATE fall | idle | 32 | -31.2 | 431.6 | 5.8 | 11 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 32 | -298.4 | -41.7 | 7.0 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise | idle | 32 | -297.4 | -41.1 | 6.9 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 48 | -376.1 | 59.4 | 6.3 | 12 | 0.99 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | idle | 48 | -374.4 | 59.9 | 6.3 | 12 | 0.99 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 8 | 65.0 | 263.2 | 8.0 | 13 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 7 | 61.0 | 702.0 | 7.7 | 12 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 7 | 107.0 | 728.5 | 8.4 | 13 | 0.91 |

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
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 |  |  | 0.0426946, 0.0583007, 0.182741, 0.39192 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 |  |  | 0.182741, 0.39192 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 |  |  |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 6 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 |  |  |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 7 x 4 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 |  |  |  | 0.0583007, 0.182741, 0.39192, 0.70302 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 7 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 4 |  |  | 0.26748 |  |

Points of the index whose own probe failed and that were searched again:

| Cell | Table | Round | Points of the index (ns) |
|---|---|---|---|
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 1.263; 2.5074 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 483.9 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 461.7 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 497.7 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 440.4 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 559.7 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 529.4 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 537.6 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 574.9 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 516.2 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 511.4 |
| sg13g2_lgcp_1 | !CLK&!GATE | 342.7 |
| sg13g2_lgcp_1 | !CLK&GATE | 406.7 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 388.7 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 420.4 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 451.0 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 440.5 |

## Notes

- sg13g2_dllr_1: constraint searches: 136 in 65 rounds
- sg13g2_dllr_1: 2377 points simulated in 935 s
- sg13g2_lgcp_1: constraint searches: 140 in 68 rounds
- sg13g2_lgcp_1: 1916 points simulated in 1209 s
