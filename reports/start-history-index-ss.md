# Characterisation run

Made by `ovlet characterize --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner ss --update constraints --jobs 2 --out /work/scratch/h42/out-ss --cache /work/scratch/h42/out-ss/cache --report /work/scratch/h42/out-ss/constraint-index-ss.md` on 2026-12-22 with 2 worker processes, in 130 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dllr_1 | ss | 476 | 956 | 63.9 |
| sg13g2_lgcp_1 | ss | 932 | 526 | 66.3 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|

## Constraint index

Each round probes every table between its points, at each side state, at the interpolated value plus 0.5 of the 5 % or 2 ps bound, and every point of its index at its own value plus as much. A point of the index whose probe fails is searched again from that probe upwards, and its table adds nothing that round. Otherwise a probe that fails adds its off-grid coordinate to the index, and every new point of the grid is searched. A round of a rebuild replays the points that the committed table recorded and runs no check.

| Cell | Table | Round | Grid | Checks | Failed | Added constrained (ns) | Added related (ns) |
|---|---|---|---|---|---|---|---|
| sg13g2_dllr_1 | setup_rising:D rise | 0 | 11 x 4 | 88 | 0 |  |  |
| sg13g2_dllr_1 | setup_rising:D fall | 0 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D rise | 0 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_dllr_1 | hold_rising:D fall | 0 | 4 x 6 | 48 | 0 |  |  |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise | 0 | 10 x 4 | 80 | 0 |  |  |
| sg13g2_dllr_1 | removal_rising:RESET_B rise | 0 | 4 x 12 | 96 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall | 0 | 4 | 4 | 0 |  |  |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall | 0 | 6 | 6 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE rise | 0 | 6 x 4 | 48 | 0 |  |  |
| sg13g2_lgcp_1 | setup_rising:GATE fall | 0 | 12 x 4 | 96 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE rise | 0 | 4 x 9 | 68 | 0 |  |  |
| sg13g2_lgcp_1 | hold_rising:GATE fall | 0 | 4 x 13 | 104 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | 0 | 7 | 7 | 0 |  |  |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | 0 | 6 | 6 | 0 |  |  |

## Notes

- sg13g2_dllr_1: 476 points simulated in 62 s
- sg13g2_lgcp_1: 932 points simulated in 65 s
