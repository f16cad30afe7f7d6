# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --corner tt --jobs 8 --cache /tmp/offline-cache --out . --report reports/characterization.md` on 2026-12-19 with 8 worker processes, in 225 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | tt | 1173 | 1026 | 186.1 |
| sg13g2_dlhq_1 | tt | 379 | 282 | 38.5 |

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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.374 | 0.01, 0.0239 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.308 | 0.01, 0.0239 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 0.948 | 0.0966, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 8 | 0.958 | 0.0966, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2 | 8 x 9 | 0.668 | 0.6408, 0.006725 |  | [0.006725] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 3 | 8 x 10 | 0.368 | 0.0186, 0.0038625 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.624 | 0.01, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.529 | 0.0186, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2 | 8 x 9 | 0.408 | 2.5074, 0.006725 |  |  |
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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2.5074 | 0.001 | 0.0768 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 2.5074 | 0.001 | 0.1374 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2.5074 | 0.001 | 0.1332 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2.5074 | 0.001 | 0.1623 |
| sg13g2_dlhq_1 | GATE->Q | 2.5074 | 0.001 | 0.0721 |
| sg13g2_dlhq_1 | D->Q | 2.5074 | 0.001 | 0.0575 |

## Side states

Side state taken for each conditional arc, and the largest delay spread between the side states at the grid's corners.

| Cell | Arc | Side state | Spread (ps) |
|---|---|---|---|
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | !CLK&!D | 0.466 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | CLK&!D | 0.038 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | !CLK&!D | 0.439 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | CLK&!D | 0.024 |

## Notes

- sg13g2_dfrbp_2: RESET_B->Q when !CLK: side state !CLK&!D is not the slowest at (0.01, 0.001)
- sg13g2_dfrbp_2: RESET_B->Q when !CLK: side state !CLK&!D is not the slowest at (0.01, 0.6)
- sg13g2_dfrbp_2: RESET_B->Q when CLK: side state CLK&!D is not the slowest at (2.5074, 0.001)
- sg13g2_dfrbp_2: RESET_B->Q when CLK: side state CLK&!D is not the slowest at (2.5074, 0.6)
- sg13g2_dfrbp_2: RESET_B->Q_N when !CLK: side state !CLK&!D is not the slowest at (0.01, 0.001)
- sg13g2_dfrbp_2: RESET_B->Q_N when !CLK: side state !CLK&!D is not the slowest at (0.01, 0.6)
- sg13g2_dfrbp_2: RESET_B->Q_N when CLK: side state CLK&!D is not the slowest at (2.5074, 0.001)
- sg13g2_dfrbp_2: RESET_B->Q_N when CLK: side state CLK&!D is not the slowest at (2.5074, 0.6)
- sg13g2_dfrbp_2: 1173 points simulated in 183 s
- sg13g2_dlhq_1: 379 points simulated in 36 s
