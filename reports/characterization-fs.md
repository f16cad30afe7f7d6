# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner fs --jobs 2 --out build/corners/fs --cache build/cache --report build/corners/fs/characterization-fs.md` on 2026-12-21 with 2 worker processes, in 10715 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | fs | 636 | 3991 | 120.8 |
| sg13g2_dlhq_1 | fs | 103 | 1116 | 12.4 |
| sg13g2_dfrbpq_1 | fs | 281 | 1861 | 64.2 |
| sg13g2_sdfrbp_1 | fs | 12737 | 3072 | 6199.8 |
| sg13g2_dllr_1 | fs | 3436 | 1488 | 2607.3 |
| sg13g2_lgcp_1 | fs | 849 | 96 | 1710.4 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.717 | 2.5074, 0.0239 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 9 | 0.297 | 2.5074, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 2.122 | 0.3294, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 9 | 0.417 | 0.3294, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.901 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.575 | 2.5074, 0.0178931 |  | [0.0178931, 0.0268206] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2 | 8 x 10 | 0.285 | 2.5074, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.526 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 1 | 8 x 8 | 0.335 | 2.5074, 0.0268206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.48 | 0.174, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.285 | 0.174, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.772 | 0.0966, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.244 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.8 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 9 | 0.362 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.671 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 8 | 0.258 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 0.92 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 9 | 0.318 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.35 | 2.5074, 0.0122 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.313 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 1.17 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 9 | 0.295 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 2.276 | 0.3294, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 9 | 0.349 | 0.3294, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.664 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 9 | 0.172 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.456 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.302 | 0.0966, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.25 | 0.174, 0.0021994 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.653 | 0.01, 0.0048374 |  | [0.0048374] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.246 | 0.9519, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.618 | 0.3294, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q | 1 | 8 x 8 | 0.224 | 0.01, 0.0106393 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.483 | 2.5074, 0.0048374 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.673 | 0.01, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | D->Q | 1 | 8 x 9 | 0.24 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.472 | 2.5074, 0.0048374 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 3.098 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 8 x 9 | 0.719 | 2.5074, 0.0085187 |  | [0.0085187] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2 | 8 x 10 | 0.403 | 2.5074, 0.0519 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 2.02 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 8 x 9 | 0.36 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.339 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 9 | 0.569 | 2.5074, 0.0021994 |  | [0.0021994] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 2 | 8 x 10 | 0.394 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.406 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 9 | 0.474 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 2.013 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 9 | 0.353 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 1.05 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 9 | 0.322 | 1.8852, 0.001 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 1.243 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 8 x 9 | 0.411 | 1.8852, 0.001 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0165 |
| sg13g2_dfrbp_2 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0182 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0133 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0216 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0156 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0226 |
| sg13g2_dlhq_1 | GATE->Q | 20 | 2.5074 | 0.001 | 0.0163 |
| sg13g2_dlhq_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0169 |
| sg13g2_dfrbpq_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0148 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0164 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0157 |
| sg13g2_sdfrbp_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0159 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0216 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0161 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0205 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0146 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0196 |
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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 80 | !CLK&!D 61, !CLK&D 19 | 0.377 | fall, 1.263, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 64 | CLK&!D 40, CLK&D 24 | 0.017 | fall, 0.174, 0.36 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 72 | !CLK&!D 57, !CLK&D 15 | 0.383 | rise, 1.263, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 45, CLK&D 27 | 0.015 | rise, 0.01, 0.6 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 31, !CLK&D 25 | 0.138 | fall, 2.5074, 0.18 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 35, CLK&D 21 | 0.022 | fall, 0.01, 0.18 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 30, !SCE&SCD 28, SCE&!D 29, SCE&D 57 | 0.006 | fall, 1.263, 0.108 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 22, !SCE&SCD 37, SCE&!D 32, SCE&D 53 | 0.003 | rise, 1.263, 0.108 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 72 | !CLK&!D&!SCD&!SCE 10, !CLK&D&!SCD&!SCE 4, !CLK&!D&SCD&!SCE 12, !CLK&D&SCD&!SCE 5, !CLK&!D&!SCD&SCE 12, !CLK&D&!SCD&SCE 20, !CLK&!D&SCD&SCE 2, !CLK&D&SCD&SCE 7 | 0.269 | fall, 1.263, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 56 | CLK&!D&!SCD&!SCE 14, CLK&D&!SCD&!SCE 1, CLK&!D&SCD&!SCE 9, CLK&D&SCD&!SCE 3, CLK&!D&!SCD&SCE 4, CLK&D&!SCD&SCE 8, CLK&!D&SCD&SCE 5, CLK&D&SCD&SCE 12 | 0.019 | fall, 0.0186, 0.0648 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 9, !CLK&D&!SCD&!SCE 2, !CLK&!D&SCD&!SCE 19, !CLK&D&SCD&!SCE 5, !CLK&!D&!SCD&SCE 12, !CLK&D&!SCD&SCE 20, !CLK&!D&SCD&SCE 1, !CLK&D&SCD&SCE 4 | 0.308 | rise, 1.263, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 64 | CLK&!D&!SCD&!SCE 14, CLK&D&!SCD&!SCE 1, CLK&!D&SCD&!SCE 8, CLK&D&SCD&!SCE 4, CLK&!D&!SCD&SCE 6, CLK&D&!SCD&SCE 12, CLK&!D&SCD&SCE 3, CLK&D&SCD&SCE 16 | 0.018 | rise, 0.01, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 80 | GATE_N&!D 66, GATE_N&D 14 | 0.016 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 63, GATE_N&D 17 | 0.005 | rise, 0.0966, 0.001 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | 58.0 | 460.9 | 6.6 | 10 | 0.82 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -42.3 | 759.6 | 6.0 | 10 | 0.96 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -379.6 | -47.8 | 7.5 | 11 | 0.95 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -247.9 | -16.4 | 6.4 | 9 | 0.84 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -455.7 | 107.0 | 6.8 | 10 | 0.95 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -708.0 | 67.5 | 8.1 | 13 | 0.98 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | 66.5 | 499.1 | 6.2 | 10 | 0.87 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -424.7 | -56.6 | 7.4 | 12 | 0.94 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 144.7 | 437.8 | 7.0 | 8 | 0.97 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 141.8 | 667.4 | 9.8 | 11 | 0.67 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 109.4 | 882.7 | 7.5 | 10 | 0.42 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 122.3 | 1101.4 | 7.8 | 10 | 0.18 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 80.1 | 266.5 | 7.0 | 10 | 0.97 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -318.1 | 385.4 | 7.8 | 9 | 0.93 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -264.8 | 87.6 | 7.6 | 11 | 0.98 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -380.8 | 338.2 | 8.9 | 14 | 0.86 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 77.5 | 270.9 | 8.5 | 10 | 0.93 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | 57.0 | 454.7 | 6.5 | 10 | 0.55 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -45.7 | 742.7 | 5.9 | 10 | 0.98 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -371.0 | -45.1 | 7.5 | 11 | 0.93 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -256.3 | -21.7 | 6.2 | 9 | 0.91 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -465.6 | 111.4 | 6.4 | 10 | 0.92 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -701.4 | 69.4 | 8.1 | 13 | 0.97 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | 65.3 | 488.7 | 5.8 | 10 | 0.88 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -415.4 | -53.6 | 7.4 | 12 | 0.92 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 81.4 | 382.5 | 8.2 | 10 | 0.82 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 140.9 | 666.1 | 10.0 | 12 | 0.86 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 86.4 | 856.8 | 8.5 | 11 | 0.93 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 118.8 | 1084.8 | 7.2 | 10 | 0.86 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 134.4 | 408.2 | 5.6 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 132.5 | 399.1 | 5.7 | 10 | 0.86 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | 62.3 | 671.7 | 5.7 | 8 | 0.90 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | 70.2 | 697.3 | 5.6 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -374.3 | -124.1 | 7.2 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -325.3 | -95.3 | 5.4 | 9 | 0.76 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -366.0 | -122.4 | 7.2 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -305.7 | -92.1 | 5.5 | 9 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -557.7 | 4.6 | 5.4 | 8 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -647.4 | -37.1 | 7.8 | 12 | 0.87 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -590.9 | -4.8 | 5.4 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -672.9 | -44.8 | 7.8 | 12 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 134.2 | 408.2 | 5.6 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 132.7 | 399.1 | 5.7 | 10 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | 62.2 | 671.7 | 5.7 | 8 | 0.90 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | 70.3 | 697.4 | 5.6 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -374.3 | -123.2 | 7.2 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -325.2 | -95.1 | 5.4 | 9 | 0.76 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -365.7 | -122.0 | 7.2 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -305.8 | -92.3 | 5.5 | 9 | 0.87 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -558.0 | 4.7 | 5.4 | 8 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -647.6 | -37.0 | 7.7 | 12 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -591.0 | -4.9 | 5.4 | 8 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -672.9 | -45.4 | 7.8 | 12 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 137.9 | 415.8 | 5.6 | 10 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | 101.1 | 449.9 | 5.9 | 13 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | 77.1 | 673.1 | 5.7 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 173.1 | 592.4 | 5.5 | 10 | 0.90 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -382.0 | -126.9 | 7.2 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -333.0 | -98.0 | 5.5 | 10 | 0.74 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -336.9 | -33.6 | 5.4 | 9 | 0.57 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -425.7 | -75.9 | 7.8 | 12 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -566.9 | -10.0 | 5.3 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -649.1 | -51.8 | 7.7 | 12 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -559.0 | -162.5 | 7.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -505.7 | -132.8 | 5.8 | 11 | 0.98 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | 67.5 | 496.8 | 6.2 | 10 | 0.87 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -420.6 | -56.5 | 7.4 | 12 | 0.92 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 110.2 | 414.0 | 7.5 | 8 | 0.78 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 142.4 | 666.6 | 9.8 | 11 | 0.53 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 97.6 | 872.2 | 8.2 | 11 | 0.47 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 120.8 | 1095.2 | 7.2 | 10 | 0.91 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -25.5 | 263.9 | 6.4 | 11 | 0.93 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 98.0 | 547.6 | 6.8 | 11 | 0.83 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -253.9 | 33.7 | 7.8 | 12 | 0.93 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -502.0 | -83.3 | 7.4 | 11 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -129.8 | 95.8 | 6.2 | 11 | 0.88 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -76.1 | 155.5 | 7.4 | 13 | 0.98 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 125.0 | 689.4 | 7.2 | 12 | 0.91 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 89.9 | 786.8 | 8.8 | 10 | 0.77 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | 84.3 | 437.2 | 6.1 | 9 | 1.00 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -30.6 | 435.7 | 6.3 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -298.4 | -50.0 | 7.6 | 12 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -376.1 | 59.4 | 7.9 | 12 | 0.94 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 65.0 | 263.2 | 9.2 | 13 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 61.0 | 702.0 | 9.8 | 12 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 107.0 | 694.2 | 9.0 | 13 | 0.91 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dfrbp_2 | !CLK&!D&!RESET_B | 588.2 |
| sg13g2_dfrbp_2 | !CLK&D&!RESET_B | 601.0 |
| sg13g2_dfrbp_2 | CLK&!D&!RESET_B | 614.6 |
| sg13g2_dfrbp_2 | CLK&D&!RESET_B | 627.4 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&!Q | 683.0 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&Q | 731.5 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&!Q | 786.6 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&Q | 710.8 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&!Q | 724.0 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&Q | 729.2 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&!Q | 757.1 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&Q | 700.8 |
| sg13g2_dlhq_1 | GATE&!D | 421.3 |
| sg13g2_dlhq_1 | GATE&D | 366.7 |
| sg13g2_dlhq_1 | !GATE&!D&!Q | 390.7 |
| sg13g2_dlhq_1 | !GATE&!D&Q | 421.5 |
| sg13g2_dlhq_1 | !GATE&D&!Q | 360.9 |
| sg13g2_dlhq_1 | !GATE&D&Q | 343.1 |
| sg13g2_dfrbpq_1 | !CLK&!D&!RESET_B | 407.2 |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B | 420.0 |
| sg13g2_dfrbpq_1 | CLK&!D&!RESET_B | 433.7 |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B | 446.5 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&!Q | 502.1 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&Q | 551.5 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&!Q | 605.6 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | 530.7 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&!Q | 543.1 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | 549.2 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&!Q | 576.2 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&Q | 520.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&!RESET_B | 712.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&!RESET_B | 710.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&!RESET_B | 735.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&!RESET_B | 711.7 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&!RESET_B | 712.9 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&!RESET_B | 733.8 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&!RESET_B | 754.2 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&!RESET_B | 753.0 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&!RESET_B | 738.4 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&!RESET_B | 737.2 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&!RESET_B | 761.5 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&!RESET_B | 738.1 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&!RESET_B | 739.3 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&!RESET_B | 760.2 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&!RESET_B | 780.7 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&!RESET_B | 779.5 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&!Q | 806.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&Q | 855.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&!Q | 805.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&Q | 854.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&!Q | 829.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&Q | 878.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&!Q | 897.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&Q | 821.5 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&!Q | 898.5 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&Q | 822.7 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&!Q | 828.6 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&Q | 877.2 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&!Q | 939.8 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&Q | 864.0 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&!Q | 938.6 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&Q | 862.8 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&!Q | 847.8 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&Q | 853.1 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&!Q | 846.6 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&Q | 851.9 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&!Q | 870.8 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&Q | 876.1 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&!Q | 867.8 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&Q | 811.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&!Q | 869.0 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&Q | 812.7 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&!Q | 869.6 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&Q | 874.9 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&!Q | 910.4 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&Q | 854.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&!Q | 909.1 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&Q | 852.8 |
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

- sg13g2_dfrbp_2: constraint searches: 144 in 69 rounds
- sg13g2_dfrbp_2: 636 points simulated in 120 s
- sg13g2_dlhq_1: constraint searches: 68 in 71 rounds
- sg13g2_dlhq_1: 103 points simulated in 12 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 69 rounds
- sg13g2_dfrbpq_1: 281 points simulated in 64 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 66 rounds
- sg13g2_sdfrbp_1: 12737 points simulated in 6199 s
- sg13g2_dllr_1: constraint searches: 104 in 65 rounds
- sg13g2_dllr_1: 3436 points simulated in 2607 s
- sg13g2_lgcp_1: constraint searches: 76 in 68 rounds
- sg13g2_lgcp_1: 849 points simulated in 1710 s
