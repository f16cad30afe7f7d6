# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner tt --jobs 2 --out build/corners/tt --cache build/cache --report build/corners/tt/characterization-tt.md` on 2026-12-21 with 2 worker processes, in 11256 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | tt | 564 | 3936 | 120.4 |
| sg13g2_dlhq_1 | tt | 96 | 1113 | 11.2 |
| sg13g2_dfrbpq_1 | tt | 360 | 1808 | 82.3 |
| sg13g2_sdfrbp_1 | tt | 12971 | 3072 | 6594.8 |
| sg13g2_dllr_1 | tt | 3512 | 1680 | 2704.4 |
| sg13g2_lgcp_1 | tt | 852 | 96 | 1742.9 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.754 | 1.263, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 8 | 0.628 | 2.5074, 0.0048888 |  | [0.0048888] |
| sg13g2_dfrbp_2 | CLK->Q | 2 | 8 x 9 | 0.261 | 0.6408, 0.0143944 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 2.015 | 0.3294, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 9 | 0.387 | 0.3294, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.78 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.609 | 2.5074, 0.0178931 |  | [0.0178931, 0.0268206] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2 | 8 x 10 | 0.248 | 2.5074, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.405 | 2.5074, 0.0068411 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.635 | 0.174, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.296 | 0.3294, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.836 | 0.174, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.28 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.842 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 9 | 0.282 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.69 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 9 | 0.245 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 0.956 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 9 | 0.255 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.352 | 2.5074, 0.0122 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.304 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 1.204 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 9 | 0.235 | 1.8852, 0.0048374 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 2.151 | 0.3294, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 9 | 0.333 | 0.3294, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.665 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 9 | 0.197 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.437 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.464 | 0.174, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.279 | 0.3294, 0.0021994 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.729 | 0.01, 0.0048374 |  | [0.0048374] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.281 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.505 | 0.01, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q | 1 | 8 x 8 | 0.232 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.549 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q_N | 1 | 8 x 8 | 0.269 | 0.6408, 0.0106393 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.559 | 0.01, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | D->Q | 1 | 8 x 8 | 0.229 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.537 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | D->Q_N | 1 | 8 x 8 | 0.267 | 1.263, 0.0106393 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 2.944 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 8 x 9 | 0.71 | 2.5074, 0.0085187 |  | [0.0085187] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2 | 8 x 10 | 0.352 | 2.5074, 0.0519 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 1.961 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 8 x 9 | 0.352 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.433 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 9 | 0.552 | 2.5074, 0.0021994 |  | [0.0021994] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 2 | 8 x 10 | 0.395 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.52 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 9 | 0.472 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 2.11 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 9 | 0.341 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 1.073 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 9 | 0.325 | 2.5074, 0.0021994 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 1.302 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 8 x 9 | 0.318 | 1.8852, 0.039 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0157 |
| sg13g2_dfrbp_2 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0166 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.013 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0187 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0161 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.02 |
| sg13g2_dlhq_1 | GATE->Q | 20 | 2.5074 | 0.001 | 0.0191 |
| sg13g2_dlhq_1 | D->Q | 20 | 2.5074 | 0.001 | 0.017 |
| sg13g2_dfrbpq_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0172 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.013 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0243 |
| sg13g2_sdfrbp_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0167 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0225 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0125 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0188 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0128 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0227 |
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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 80 | !CLK&!D 40, !CLK&D 40 | 0.36 | fall, 2.5074, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 35, CLK&D 21 | 0.021 | fall, 0.01, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 72 | !CLK&!D 35, !CLK&D 37 | 0.364 | rise, 2.5074, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 45, CLK&D 27 | 0.021 | rise, 0.01, 0.6 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 21, !CLK&D 35 | 0.147 | fall, 2.5074, 0.108 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 35, CLK&D 21 | 0.027 | fall, 0.01, 0.3 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 28, !SCE&SCD 46, SCE&!D 41, SCE&D 29 | 0.004 | fall, 0.6408, 0.0122 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 23, !SCE&SCD 47, SCE&!D 44, SCE&D 30 | 0.004 | rise, 0.3294, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 72 | !CLK&!D&!SCD&!SCE 7, !CLK&D&!SCD&!SCE 15, !CLK&!D&SCD&!SCE 12, !CLK&D&SCD&!SCE 6, !CLK&!D&!SCD&SCE 7, !CLK&D&!SCD&SCE 10, !CLK&!D&SCD&SCE 7, !CLK&D&SCD&SCE 8 | 0.264 | fall, 2.5074, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 56 | CLK&!D&!SCD&!SCE 5, CLK&D&!SCD&!SCE 5, CLK&!D&SCD&!SCE 5, CLK&D&SCD&!SCE 3, CLK&!D&!SCD&SCE 7, CLK&D&!SCD&SCE 18, CLK&!D&SCD&SCE 8, CLK&D&SCD&SCE 5 | 0.024 | fall, 0.01, 0.0234 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 9, !CLK&D&!SCD&!SCE 15, !CLK&!D&SCD&!SCE 10, !CLK&D&SCD&!SCE 10, !CLK&!D&!SCD&SCE 6, !CLK&D&!SCD&SCE 9, !CLK&!D&SCD&SCE 5, !CLK&D&SCD&SCE 8 | 0.306 | rise, 2.5074, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 64 | CLK&!D&!SCD&!SCE 4, CLK&D&!SCD&!SCE 6, CLK&!D&SCD&!SCE 10, CLK&D&SCD&!SCE 6, CLK&!D&!SCD&SCE 7, CLK&D&!SCD&SCE 19, CLK&!D&SCD&SCE 10, CLK&D&SCD&SCE 2 | 0.024 | rise, 0.01, 0.3 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 80 | GATE_N&!D 67, GATE_N&D 13 | 0.02 | fall, 2.5074, 0.18 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 59, GATE_N&D 21 | 0.006 | rise, 0.0966, 0.18 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -34.7 | 577.1 | 6.0 | 8 | 0.97 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -166.1 | 635.1 | 6.5 | 11 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -492.3 | 38.8 | 7.7 | 11 | 0.95 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -302.3 | 66.9 | 6.1 | 9 | 0.88 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -315.0 | 213.9 | 7.0 | 11 | 0.96 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -585.4 | 184.1 | 8.6 | 13 | 0.97 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -25.5 | 618.5 | 6.1 | 9 | 0.98 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -542.4 | 30.3 | 7.8 | 12 | 0.92 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 142.8 | 641.0 | 7.5 | 10 | 1.00 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 139.2 | 443.4 | 9.8 | 13 | 0.67 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 107.3 | 647.1 | 7.8 | 10 | 0.45 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 114.3 | 875.0 | 7.8 | 9 | 0.73 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 94.0 | 371.4 | 7.3 | 12 | 0.89 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -209.6 | 275.8 | 7.4 | 12 | 0.76 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -370.2 | -14.3 | 7.1 | 11 | 0.99 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -269.8 | 228.6 | 8.3 | 12 | 0.99 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 75.9 | 464.0 | 8.8 | 10 | 0.16 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | -36.6 | 569.2 | 5.9 | 8 | 0.95 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -168.8 | 619.9 | 6.2 | 9 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -484.3 | 42.7 | 7.7 | 11 | 0.94 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -321.0 | 63.5 | 6.2 | 8 | 0.85 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -325.9 | 216.5 | 6.6 | 11 | 0.96 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -578.8 | 186.1 | 8.6 | 13 | 0.97 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | -27.4 | 606.8 | 6.1 | 9 | 0.96 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -534.3 | 33.7 | 7.8 | 12 | 0.93 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 82.2 | 579.0 | 8.8 | 10 | 0.77 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 137.5 | 442.3 | 9.5 | 13 | 0.62 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 82.6 | 623.2 | 9.0 | 10 | 0.34 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 110.6 | 858.9 | 8.0 | 10 | 0.35 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 43.1 | 518.1 | 5.9 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 39.6 | 500.0 | 6.0 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | -64.2 | 564.1 | 6.2 | 8 | 0.53 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | -60.3 | 571.6 | 6.2 | 8 | 0.73 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -485.2 | -38.4 | 7.8 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -429.9 | -13.5 | 5.6 | 9 | 0.53 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -467.3 | -34.6 | 7.8 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -401.1 | -8.8 | 5.5 | 9 | 0.60 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -448.0 | 113.4 | 5.8 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -540.4 | 82.0 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -467.7 | 107.8 | 5.9 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -547.7 | 78.1 | 8.2 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 42.9 | 518.0 | 5.9 | 8 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 39.7 | 500.0 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | -64.2 | 564.2 | 6.2 | 8 | 0.52 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | -60.1 | 571.6 | 6.2 | 8 | 0.55 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -485.0 | -38.2 | 7.8 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -429.7 | -13.3 | 5.6 | 10 | 0.59 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -467.3 | -34.3 | 7.8 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -401.3 | -8.9 | 5.6 | 9 | 0.62 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -448.2 | 113.4 | 5.8 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -540.4 | 82.0 | 8.2 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -467.7 | 107.7 | 5.9 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -547.8 | 78.2 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 47.0 | 527.7 | 5.8 | 8 | 0.83 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | -28.1 | 546.3 | 6.2 | 9 | 0.78 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -54.0 | 546.8 | 6.1 | 8 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 79.3 | 481.9 | 5.9 | 9 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -494.9 | -42.3 | 7.7 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -439.7 | -16.4 | 5.8 | 12 | 0.57 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -436.5 | 77.1 | 5.6 | 10 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -521.6 | 45.9 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -442.5 | 102.7 | 5.8 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -522.5 | 72.1 | 8.2 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -449.5 | -74.3 | 7.6 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -389.1 | -48.2 | 5.3 | 10 | 0.69 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | -25.0 | 615.8 | 6.2 | 9 | 0.85 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -538.6 | 30.3 | 7.8 | 12 | 0.92 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 109.4 | 613.3 | 8.0 | 9 | 0.78 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 139.6 | 442.6 | 9.8 | 12 | 0.68 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 94.5 | 637.7 | 9.0 | 10 | 0.90 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 113.5 | 868.2 | 7.5 | 9 | 0.76 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -120.9 | 365.2 | 6.9 | 11 | 0.88 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 97.8 | 349.0 | 6.6 | 9 | 0.84 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -357.9 | 130.8 | 8.0 | 11 | 0.95 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -316.7 | -64.4 | 6.9 | 11 | 0.96 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -230.7 | 199.7 | 5.9 | 10 | 0.95 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -182.3 | 260.2 | 7.8 | 11 | 0.93 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 116.4 | 475.2 | 8.0 | 10 | 0.91 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 86.1 | 570.7 | 8.8 | 10 | 0.77 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | 62.5 | 450.5 | 5.9 | 9 | 0.88 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -139.9 | 314.3 | 6.6 | 11 | 0.95 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -387.0 | -34.4 | 7.7 | 12 | 0.89 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -255.4 | 157.6 | 7.8 | 12 | 0.82 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 67.2 | 483.3 | 10.0 | 14 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 57.0 | 471.3 | 8.8 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 100.0 | 494.3 | 9.8 | 11 | 0.96 |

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
| sg13g2_dfrbpq_1 | !CLK&!D&!RESET_B | 413.6 |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B | 412.7 |
| sg13g2_dfrbpq_1 | CLK&!D&!RESET_B | 412.9 |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B | 411.9 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&!Q | 441.2 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&Q | 531.1 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&!Q | 552.2 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | 506.6 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&!Q | 445.6 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | 514.7 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&!Q | 520.9 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&Q | 525.2 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&!RESET_B | 661.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&!RESET_B | 693.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&!RESET_B | 655.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&!RESET_B | 708.2 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&!RESET_B | 676.7 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&!RESET_B | 686.6 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&!RESET_B | 672.8 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&!RESET_B | 704.3 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&!RESET_B | 660.7 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&!RESET_B | 692.2 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&!RESET_B | 654.3 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&!RESET_B | 707.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&!RESET_B | 675.9 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&!RESET_B | 685.8 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&!RESET_B | 672.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&!RESET_B | 703.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&!Q | 689.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&Q | 814.5 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&!Q | 720.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&Q | 846.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&!Q | 682.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&Q | 808.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&!Q | 847.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&Q | 837.8 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&!Q | 816.3 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&Q | 806.3 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&!Q | 714.2 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&Q | 839.7 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&!Q | 812.4 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&Q | 802.4 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&!Q | 843.9 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&Q | 833.9 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&!Q | 693.4 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&Q | 798.2 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&!Q | 724.9 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&Q | 829.7 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&!Q | 687.0 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&Q | 791.8 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&!Q | 816.5 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&Q | 856.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&!Q | 784.9 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&Q | 825.0 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&!Q | 718.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&Q | 823.3 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&!Q | 781.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&Q | 821.1 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&!Q | 812.6 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&Q | 852.6 |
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

- sg13g2_dfrbp_2: constraint searches: 144 in 71 rounds
- sg13g2_dfrbp_2: 564 points simulated in 120 s
- sg13g2_dlhq_1: constraint searches: 68 in 66 rounds
- sg13g2_dlhq_1: 96 points simulated in 11 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 71 rounds
- sg13g2_dfrbpq_1: 360 points simulated in 82 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 69 rounds
- sg13g2_sdfrbp_1: 12971 points simulated in 6594 s
- sg13g2_dllr_1: constraint searches: 104 in 66 rounds
- sg13g2_dllr_1: 3512 points simulated in 2704 s
- sg13g2_lgcp_1: constraint searches: 76 in 63 rounds
- sg13g2_lgcp_1: 852 points simulated in 1742 s
