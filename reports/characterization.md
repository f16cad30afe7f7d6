# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --corner tt --jobs 7 --cache /tmp/i11-cache --out . --report reports/characterization.md` on 2026-12-20 with 7 worker processes, in 765 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | tt | 2981 | 1668 | 465.7 |
| sg13g2_dlhq_1 | tt | 975 | 282 | 298.9 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.947 | 2.5074, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 8 | 0.547 | 2.5074, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | CLK->Q | 2 | 8 x 9 | 0.22 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 1.584 | 0.3294, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 8 | 1.097 | 0.3294, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | CLK->Q_N | 2 | 8 x 9 | 0.669 | 0.0186, 0.006725 |  | [0.006725] |
| sg13g2_dfrbp_2 | CLK->Q_N | 3 | 8 x 10 | 0.365 | 0.174, 0.0038625 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.376 | 0.01, 0.0239 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.308 | 0.01, 0.0239 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 0.947 | 0.174, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 8 | 0.955 | 0.174, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2 | 8 x 9 | 0.668 | 0.6408, 0.006725 |  | [0.006725] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 3 | 8 x 10 | 0.332 | 2.5074, 0.0038625 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.624 | 0.01, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.529 | 0.0186, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2 | 8 x 9 | 0.436 | 1.263, 0.006725 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.653 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 8 | 0.533 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dlhq_1 | GATE->Q | 2 | 8 x 9 | 0.281 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.515 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 8 | 0.449 | 2.5074, 0.0066 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps).

| Cell | Arc | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 2.5074 | 0.001 | 0.0896 |
| sg13g2_dfrbp_2 | CLK->Q_N | 2.5074 | 0.001 | 0.1507 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2.5074 | 0.001 | 0.0828 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 2.5074 | 0.001 | 0.1388 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2.5074 | 0.001 | 0.1332 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2.5074 | 0.001 | 0.178 |
| sg13g2_dlhq_1 | GATE->Q | 2.5074 | 0.001 | 0.0721 |
| sg13g2_dlhq_1 | D->Q | 2.5074 | 0.001 | 0.0575 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 56 | !CLK&!D 28, !CLK&D 28 | 0.622 | fall, 1.263, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 17, CLK&D 39 | 0.038 | fall, 0.01, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 80 | !CLK&!D 40, !CLK&D 40 | 0.598 | rise, 1.263, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 31, CLK&D 41 | 0.04 | rise, 0.01, 0.01245 | 0 |

## Constraint searches

Each point is bracketed at 30 % around its neighbour's result and narrowed by regula falsi in at most 8 probes; the value is the passing end of the last bracket. Timed kinds run one more probe with ample margin as the push-out reference.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -34.8 | 577.2 | 7.4 | 8 | 17.76 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -165.7 | 635.0 | 7.7 | 8 | 23.38 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -489.6 | 40.5 | 8.0 | 8 | 10.22 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -303.5 | 67.3 | 6.9 | 8 | 0.82 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -315.2 | 214.9 | 7.5 | 8 | 9.46 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -577.7 | 185.1 | 8.0 | 8 | 11.09 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -25.7 | 618.7 | 7.4 | 8 | 11.40 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -537.4 | 30.8 | 8.0 | 8 | 14.37 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 142.6 | 640.1 | 7.8 | 8 | 13.12 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 139.1 | 445.2 | 7.5 | 8 | 9.91 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 107.0 | 646.9 | 7.0 | 8 | 18.26 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 114.2 | 874.3 | 7.2 | 8 | 3.27 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 93.9 | 371.5 | 7.3 | 8 | 5.85 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -210.4 | 276.3 | 8.0 | 8 | 10.36 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -366.0 | -13.5 | 8.0 | 8 | 10.56 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -268.8 | 233.2 | 8.0 | 8 | 10.08 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 79.0 | 463.8 | 7.8 | 8 | 3.25 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dfrbp_2 | !CLK&!D&!RESET_B | 568.8 |
| sg13g2_dfrbp_2 | !CLK&D&!RESET_B | 567.8 |
| sg13g2_dfrbp_2 | CLK&!D&!RESET_B | 568.0 |
| sg13g2_dfrbp_2 | CLK&D&!RESET_B | 567.0 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&!Q | 596.4 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&Q | 721.9 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&!Q | 707.4 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&Q | 697.4 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&!Q | 600.7 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&Q | 705.5 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&!Q | 676.0 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&Q | 716.1 |
| sg13g2_dlhq_1 | GATE&!D | 360.5 |
| sg13g2_dlhq_1 | GATE&D | 347.3 |
| sg13g2_dlhq_1 | !GATE&!D&!Q | 332.5 |
| sg13g2_dlhq_1 | !GATE&!D&Q | 317.4 |
| sg13g2_dlhq_1 | !GATE&D&!Q | 395.0 |
| sg13g2_dlhq_1 | !GATE&D&Q | 328.7 |

## Notes

- sg13g2_dfrbp_2: constraint searches: 144 in 62 rounds
- sg13g2_dfrbp_2: 2981 points simulated in 464 s
- sg13g2_dlhq_1: constraint searches: 68 in 61 rounds
- sg13g2_dlhq_1: 975 points simulated in 298 s
