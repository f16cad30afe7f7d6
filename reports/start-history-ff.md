# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner ff --index-from /work/main --jobs 2 --out /work/scratch/h42/out-ff --cache /work/scratch/h42/out-ff/cache --report /work/scratch/h42/out-ff/characterization-ff.md` on 2026-12-22 with 2 worker processes, in 2118 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | ff | 2230 | 793 | 861.7 |
| sg13g2_lgcp_1 | ff | 1960 | 238 | 1256.7 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.0094 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0099 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0097 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.0096 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.0178 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0187 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0073 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.0057 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0172 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0214 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0395 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 100 | GATE_N&!D 81, GATE_N&D 19 | 0.013 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 72 | GATE_N&!D 54, GATE_N&D 18 | 0.003 | rise, 0.3294, 0.0122 | 0 |

## Constraint searches

Each point of the kit's index starts from the table's finished points, a point added to the index starts from the table's interpolated value, and a point searched again starts from its failed probe. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise |  | 44 | -71.5 | 254.4 | 5.7 | 11 | 1.00 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 24 | 65.3 | 270.1 | 6.3 | 10 | 0.78 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 52 | -250.6 | 78.2 | 6.3 | 10 | 0.99 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 32 | -201.0 | -49.4 | 6.1 | 10 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 36 | -143.8 | 154.8 | 5.4 | 10 | 0.98 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | reopened | 36 | -148.3 | 163.9 | 5.3 | 11 | 1.00 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 48 | -140.8 | 161.3 | 5.6 | 11 | 0.99 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | reopened | 48 | -149.6 | 166.3 | 5.6 | 13 | 1.00 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 5 | 73.9 | 343.2 | 7.0 | 9 | 0.81 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 8 | 58.2 | 361.6 | 7.2 | 10 | 0.95 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 24 | 57.6 | 315.9 | 5.9 | 11 | 1.00 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | idle | 24 | 57.5 | 317.0 | 5.5 | 8 | 0.81 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 36 | -86.5 | 197.3 | 5.8 | 12 | 1.00 |
| sg13g2_lgcp_1 | setup_rising:GATE fall | idle | 36 | -86.7 | 193.2 | 5.7 | 11 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 32 | -272.6 | -29.1 | 6.5 | 12 | 0.92 |
| sg13g2_lgcp_1 | hold_rising:GATE rise | idle | 32 | -271.3 | -29.1 | 6.5 | 12 | 0.94 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 56 | -155.3 | 98.2 | 5.5 | 11 | 1.00 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | idle | 56 | -153.8 | 98.5 | 5.6 | 11 | 0.99 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 9 | 47.8 | 345.9 | 7.4 | 13 | 0.85 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 7 | 40.6 | 323.2 | 7.1 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 7 | 64.8 | 348.0 | 7.6 | 10 | 0.98 |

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
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 |  |  | 0.26748 |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 |  |  | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 |  |  |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 |  |  | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 |  |  |  | 0.0426946, 0.0583007, 0.182741, 0.39192 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 |  |  |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 |  |  |  | 0.0426946, 0.0583007, 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 |  |  | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 1 | 4 |  |  | 0.0980015, 0.26748 |  |

Points of the index whose own probe failed and that were searched again:

| Cell | Table | Round | Points of the index (ns) |
|---|---|---|---|
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 0.51636 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 1021.6 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 969.4 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 908.5 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 1003.3 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 1079.9 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 1055.9 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 1027.7 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 1006.9 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 1061.7 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 1016.4 |
| sg13g2_lgcp_1 | !CLK&!GATE | 764.6 |
| sg13g2_lgcp_1 | !CLK&GATE | 773.5 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 779.7 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 824.0 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 823.6 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 843.4 |

## Notes

- sg13g2_dllr_1: constraint searches: 136 in 62 rounds
- sg13g2_dllr_1: 2230 points simulated in 860 s
- sg13g2_lgcp_1: constraint searches: 140 in 61 rounds
- sg13g2_lgcp_1: 1960 points simulated in 1256 s
