# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner sf --index-from /work/main --jobs 2 --out /work/scratch/h42/out-sf --cache /work/scratch/h42/out-sf/cache --report /work/scratch/h42/out-sf/characterization-sf.md` on 2026-12-22 with 2 worker processes, in 2326 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | sf | 2367 | 777 | 986.1 |
| sg13g2_lgcp_1 | sf | 1981 | 371 | 1339.5 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.0126 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0114 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0183 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.016 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.0429 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0508 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0077 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.0055 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0327 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0421 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0847 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 90 | GATE_N&!D 74, GATE_N&D 16 | 0.02 | fall, 2.5074, 0.18 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 60, GATE_N&D 20 | 0.004 | rise, 0.0966, 0.0234 | 0 |

## Constraint searches

Each point of the kit's index starts from the table's finished points, a point added to the index starts from the table's interpolated value, and a point searched again starts from its failed probe. Each is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise |  | 44 | -224.6 | 463.1 | 5.9 | 10 | 0.96 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 24 | 80.6 | 216.4 | 6.3 | 11 | 0.84 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 48 | -456.8 | 234.8 | 6.9 | 13 | 0.99 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 32 | -206.9 | 27.4 | 7.0 | 11 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 36 | -331.8 | 297.6 | 5.5 | 11 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | reopened | 36 | -334.2 | 312.1 | 5.5 | 10 | 0.98 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 44 | -282.7 | 361.5 | 6.4 | 14 | 1.00 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | reopened | 44 | -296.1 | 366.4 | 6.2 | 11 | 0.96 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 6 | 106.4 | 268.6 | 6.0 | 8 | 0.62 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 8 | 81.4 | 368.0 | 7.9 | 10 | 0.94 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 36 | -20.3 | 555.1 | 5.3 | 10 | 0.95 |
| sg13g2_lgcp_1 | setup_rising:GATE rise | idle | 36 | -20.5 | 557.5 | 5.2 | 9 | 0.98 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 48 | -249.1 | 196.9 | 5.6 | 11 | 0.90 |
| sg13g2_lgcp_1 | setup_rising:GATE fall | idle | 48 | -249.3 | 190.7 | 5.6 | 11 | 0.99 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 32 | -495.8 | 52.7 | 7.1 | 12 | 1.00 |
| sg13g2_lgcp_1 | hold_rising:GATE rise | idle | 32 | -494.3 | 53.2 | 7.1 | 12 | 1.00 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 44 | -142.6 | 264.8 | 6.2 | 14 | 0.96 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | idle | 44 | -139.3 | 265.0 | 6.3 | 13 | 0.96 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 7 | 70.0 | 696.9 | 7.3 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 7 | 53.0 | 246.6 | 7.3 | 13 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 7 | 91.4 | 276.6 | 7.1 | 10 | 0.78 |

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
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 |  |  | 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_dllr_1 | setup_rising:D rise | 1 | 8 x 4 |  |  | 0.182741, 0.39192, 0.70302 |  |
| sg13g2_dllr_1 | hold_rising:D rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |
| sg13g2_dllr_1 | hold_rising:D fall | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 1 | 8 x 4 |  |  | 0.182741 |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 1 | 7 |  |  | 0.182741 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 4 x 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 4 x 4 |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 4 |  |  |  | 0.0980015, 0.26748, 0.88968, 1.8852 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 4 |  |  | 0.0980015, 0.26748 |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 4 |  |  | 0.0980015, 0.26748, 0.88968 |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 1 | 6 x 4 |  |  | 0.0426946, 0.0583007, 0.182741 |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 1 | 8 x 4 |  |  | 0.182741, 0.39192, 0.70302, 1.5741 |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 1 | 4 x 6 |  |  |  | 0.0426946, 0.0583007 |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 1 | 4 x 8 |  |  |  | 0.182741, 0.39192, 0.70302 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 1 | 6 |  |  | 0.182741 |  |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 863.9 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 814.7 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 840.8 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 1076.3 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 841.3 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 1061.2 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 792.0 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 897.6 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 1053.7 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 1038.6 |
| sg13g2_lgcp_1 | !CLK&!GATE | 704.4 |
| sg13g2_lgcp_1 | !CLK&GATE | 635.7 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 666.9 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 856.4 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 646.0 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 714.9 |

## Notes

- sg13g2_dllr_1: constraint searches: 136 in 69 rounds
- sg13g2_dllr_1: 2367 points simulated in 985 s
- sg13g2_lgcp_1: constraint searches: 140 in 67 rounds
- sg13g2_lgcp_1: 1981 points simulated in 1338 s
