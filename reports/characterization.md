# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner tt --jobs 7 --out . --report reports/characterization.md` on 2026-12-20 with 7 worker processes, in 63 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | tt | 0 | 4454 | 7.8 |
| sg13g2_dlhq_1 | tt | 0 | 1246 | 3.6 |
| sg13g2_dfrbpq_1 | tt | 0 | 2188 | 4.3 |
| sg13g2_sdfrbp_1 | tt | 0 | 15649 | 23.3 |
| sg13g2_dllr_1 | tt | 0 | 4621 | 7.4 |
| sg13g2_lgcp_1 | tt | 43 | 986 | 16.3 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.758 | 1.263, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 8 | 0.332 | 0.01, 0.01245 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 1.764 | 0.3294, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 8 | 1.029 | 0.3294, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | CLK->Q_N | 2 | 8 x 9 | 0.595 | 0.0186, 0.006725 |  | [0.006725] |
| sg13g2_dfrbp_2 | CLK->Q_N | 3 | 8 x 10 | 0.372 | 0.174, 0.0038625 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.268 | 0.01, 0.0239 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.253 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.12 | 0.3294, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 8 | 0.919 | 0.174, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2 | 8 x 9 | 0.615 | 1.263, 0.006725 |  | [0.006725] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 3 | 8 x 10 | 0.302 | 2.5074, 0.0038625 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.602 | 0.01, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.501 | 0.0186, 0.01245 |  | [0.01245] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2 | 8 x 9 | 0.411 | 1.263, 0.006725 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.653 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 8 | 0.533 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dlhq_1 | GATE->Q | 2 | 8 x 9 | 0.281 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.515 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 8 | 0.449 | 2.5074, 0.0066 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 0.71 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 8 | 0.625 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dfrbpq_1 | CLK->Q | 2 | 8 x 9 | 0.254 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.369 | 2.5074, 0.0122 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.308 | 1.263, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 0.96 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 8 | 0.787 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_sdfrbp_1 | CLK->Q | 2 | 8 x 9 | 0.235 | 1.8852, 0.0066 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 1.629 | 0.174, 0.0122 |  | [0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 8 | 1.139 | 0.174, 0.0066 |  | [0.0066] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 2 | 8 x 9 | 0.486 | 0.174, 0.0038 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.671 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.334 | 1.263, 0.0066 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.448 | 1.263, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 0.862 | 0.174, 0.0122 |  | [0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 8 | 0.838 | 0.3294, 0.0066 |  | [0.0066] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 2 | 8 x 9 | 0.433 | 0.3294, 0.0038 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.474 | 0.01, 0.0122 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.458 | 0.01, 0.0122 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.44 | 2.5074, 0.0122 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.44 | 0.01, 0.0122 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.426 | 2.5074, 0.0122 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 2.938 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 8 x 8 | 1.698 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2 | 8 x 9 | 0.483 | 2.5074, 0.0038 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 1.803 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 8 x 8 | 1.163 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 2 | 8 x 9 | 0.473 | 1.263, 0.0038 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.411 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 8 | 0.72 | 1.263, 0.0066 |  | [0.0066] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 2 | 8 x 9 | 0.329 | 2.5074, 0.0038 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.502 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 8 | 0.802 | 1.263, 0.0066 |  | [0.0066] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 2 | 8 x 9 | 0.309 | 1.8852, 0.0122 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 1.76 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 8 | 1.231 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 2 | 8 x 9 | 0.541 | 2.5074, 0.0038 |  | [0.0038] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 3 | 8 x 10 | 0.265 | 1.8852, 0.18 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 1.085 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 8 | 0.386 | 2.5074, 0.0066 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 0.987 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 8 x 8 | 0.79 | 2.5074, 0.0066 |  | [0.0066] |
| sg13g2_lgcp_1 | CLK->GCLK | 2 | 8 x 9 | 0.397 | 1.263, 0.0038 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps).

| Cell | Arc | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 2.5074 | 0.001 | 0.0909 |
| sg13g2_dfrbp_2 | CLK->Q_N | 2.5074 | 0.001 | 0.1508 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2.5074 | 0.001 | 0.1069 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 2.5074 | 0.001 | 0.1583 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 2.5074 | 0.001 | 0.1393 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 2.5074 | 0.001 | 0.1778 |
| sg13g2_dlhq_1 | GATE->Q | 2.5074 | 0.001 | 0.0721 |
| sg13g2_dlhq_1 | D->Q | 2.5074 | 0.001 | 0.0575 |
| sg13g2_dfrbpq_1 | CLK->Q | 2.5074 | 0.001 | 0.0862 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 2.5074 | 0.001 | 0.0569 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 2.5074 | 0.001 | 0.1795 |
| sg13g2_sdfrbp_1 | CLK->Q | 2.5074 | 0.001 | 0.148 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 2.5074 | 0.001 | 0.1478 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 2.5074 | 0.001 | 0.0875 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 2.5074 | 0.001 | 0.185 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 2.5074 | 0.001 | 0.1436 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 2.5074 | 0.001 | 0.1688 |
| sg13g2_dllr_1 | GATE_N->Q | 2.5074 | 0.001 | 0.1181 |
| sg13g2_dllr_1 | GATE_N->Q_N | 2.5074 | 0.001 | 0.135 |
| sg13g2_dllr_1 | D->Q | 2.5074 | 0.001 | 0.0609 |
| sg13g2_dllr_1 | D->Q_N | 2.5074 | 0.001 | 0.066 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2.5074 | 0.001 | 0.0808 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 2.5074 | 0.001 | 0.075 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 2.5074 | 0.001 | 0.0986 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 2.5074 | 0.001 | 0.0839 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 2.5074 | 0.001 | 0.0873 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 2.5074 | 0.001 | 0.065 |
| sg13g2_lgcp_1 | CLK->GCLK | 2.5074 | 0.001 | 0.0986 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 56 | !CLK&!D 28, !CLK&D 28 | 0.609 | fall, 1.263, 0.078 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 25, CLK&D 31 | 0.038 | fall, 0.01, 0.078 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 80 | !CLK&!D 40, !CLK&D 40 | 0.594 | rise, 1.263, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 31, CLK&D 41 | 0.044 | rise, 0.01, 0.01245 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 26, !CLK&D 30 | 0.298 | fall, 1.263, 0.0234 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 28, CLK&D 28 | 0.041 | fall, 0.01, 0.001 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 22, !SCE&SCD 48, SCE&!D 11, SCE&D 63 | 0.075 | fall, 0.01, 0.0122 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 23, !SCE&SCD 43, SCE&!D 13, SCE&D 65 | 0.084 | rise, 0.01, 0.0122 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 64 | !CLK&!D&!SCD&!SCE 8, !CLK&D&!SCD&!SCE 15, !CLK&!D&SCD&!SCE 8, !CLK&D&SCD&!SCE 5, !CLK&!D&!SCD&SCE 9, !CLK&D&!SCD&SCE 8, !CLK&!D&SCD&SCE 3, !CLK&D&SCD&SCE 8 | 0.503 | fall, 1.263, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 56 | CLK&!D&!SCD&!SCE 7, CLK&D&!SCD&!SCE 10, CLK&!D&SCD&!SCE 8, CLK&D&SCD&!SCE 6, CLK&!D&!SCD&SCE 6, CLK&D&!SCD&SCE 8, CLK&!D&SCD&SCE 6, CLK&D&SCD&SCE 5 | 0.044 | fall, 0.0966, 0.0648 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 9, !CLK&D&!SCD&!SCE 11, !CLK&!D&SCD&!SCE 6, !CLK&D&SCD&!SCE 8, !CLK&!D&!SCD&SCE 13, !CLK&D&!SCD&SCE 8, !CLK&!D&SCD&SCE 9, !CLK&D&SCD&SCE 8 | 0.521 | rise, 1.263, 0.0234 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 56 | CLK&!D&!SCD&!SCE 8, CLK&D&!SCD&!SCE 9, CLK&!D&SCD&!SCE 9, CLK&D&SCD&!SCE 8, CLK&!D&!SCD&SCE 7, CLK&D&!SCD&SCE 6, CLK&!D&SCD&SCE 6, CLK&D&SCD&SCE 3 | 0.048 | rise, 0.01, 0.001 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 72 | GATE_N&!D 58, GATE_N&D 14 | 0.024 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 72 | GATE_N&!D 51, GATE_N&D 21 | 0.031 | rise, 1.263, 0.0066 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -34.4 | 577.1 | 5.9 | 8 | 0.96 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -166.1 | 635.0 | 6.6 | 12 | 0.92 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -492.3 | 39.4 | 7.7 | 11 | 0.95 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -303.4 | 67.1 | 6.2 | 9 | 0.82 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -315.2 | 213.8 | 7.0 | 10 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -585.0 | 184.1 | 8.6 | 13 | 0.97 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -25.7 | 618.7 | 6.1 | 9 | 0.97 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -542.4 | 29.9 | 7.8 | 12 | 0.92 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 142.9 | 641.0 | 7.5 | 10 | 0.98 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 139.2 | 443.5 | 9.8 | 13 | 0.68 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 107.2 | 646.9 | 7.8 | 10 | 0.44 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 114.2 | 874.4 | 7.8 | 9 | 0.72 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 94.0 | 371.5 | 7.4 | 12 | 0.96 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -210.4 | 275.6 | 7.6 | 12 | 0.87 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -370.2 | -14.3 | 7.1 | 11 | 0.99 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -269.8 | 228.6 | 8.3 | 12 | 0.99 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 76.4 | 463.9 | 8.8 | 11 | 1.00 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | -36.9 | 569.2 | 5.9 | 8 | 0.93 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -168.7 | 619.8 | 6.3 | 10 | 0.72 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -484.0 | 42.7 | 7.7 | 11 | 0.94 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -321.9 | 63.8 | 6.2 | 8 | 0.90 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -326.0 | 217.5 | 6.6 | 11 | 0.99 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -578.9 | 186.0 | 8.6 | 13 | 0.97 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | -27.4 | 606.8 | 6.0 | 9 | 0.86 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -534.3 | 33.7 | 7.8 | 12 | 0.93 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 82.2 | 579.0 | 8.8 | 10 | 0.77 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 137.5 | 442.2 | 9.5 | 13 | 0.62 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 82.6 | 622.9 | 8.8 | 10 | 0.33 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 110.5 | 858.2 | 8.2 | 10 | 0.35 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 42.9 | 518.2 | 5.9 | 9 | 1.00 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 39.4 | 500.0 | 6.0 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | -64.1 | 564.1 | 6.2 | 9 | 0.71 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | -60.1 | 571.5 | 6.3 | 10 | 0.79 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -485.0 | -38.4 | 7.8 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -429.8 | -13.4 | 5.7 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -467.1 | -34.6 | 7.8 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -401.0 | -8.6 | 5.7 | 10 | 0.76 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -447.8 | 113.2 | 5.9 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -540.4 | 82.1 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -467.5 | 107.5 | 6.1 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -547.7 | 78.2 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 42.8 | 518.1 | 5.9 | 9 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 39.6 | 500.0 | 6.0 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | -64.1 | 564.1 | 6.2 | 8 | 0.73 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | -60.0 | 571.6 | 6.2 | 9 | 0.64 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -485.0 | -38.2 | 7.8 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -429.7 | -13.1 | 5.7 | 11 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -467.1 | -34.6 | 7.8 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -401.3 | -8.8 | 5.6 | 9 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -448.0 | 113.3 | 6.1 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -540.4 | 82.0 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -467.5 | 107.4 | 6.0 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -548.0 | 77.7 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 47.0 | 528.1 | 5.8 | 8 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | -27.9 | 546.4 | 6.3 | 9 | 0.83 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -53.9 | 546.8 | 6.1 | 8 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 79.2 | 482.0 | 6.1 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -494.9 | -42.3 | 7.7 | 12 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -439.7 | -16.3 | 5.8 | 11 | 0.82 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -436.6 | 77.1 | 5.7 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -522.1 | 46.0 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -442.3 | 102.6 | 5.6 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -522.5 | 71.6 | 8.4 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -449.5 | -74.3 | 7.6 | 12 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -389.2 | -48.1 | 5.3 | 10 | 0.60 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | -25.2 | 615.9 | 6.1 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -538.8 | 30.2 | 7.8 | 12 | 0.93 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 109.4 | 613.2 | 7.8 | 8 | 0.81 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 139.6 | 442.8 | 9.5 | 12 | 0.70 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 94.5 | 637.5 | 9.2 | 10 | 0.83 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 113.4 | 867.6 | 7.5 | 9 | 0.78 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -120.9 | 365.2 | 7.0 | 11 | 0.94 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 97.8 | 350.0 | 6.6 | 9 | 0.80 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -357.9 | 130.8 | 8.0 | 11 | 0.95 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -316.3 | -64.4 | 6.9 | 11 | 0.98 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -230.7 | 199.8 | 5.9 | 10 | 0.95 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -182.2 | 260.3 | 7.8 | 11 | 1.00 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 116.3 | 475.1 | 7.8 | 9 | 0.90 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 86.1 | 570.8 | 8.8 | 10 | 0.77 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | 62.4 | 450.5 | 5.9 | 9 | 0.86 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -140.3 | 314.4 | 6.6 | 11 | 0.95 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -386.7 | -34.0 | 7.7 | 12 | 0.90 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -255.7 | 157.6 | 7.8 | 12 | 0.82 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 67.3 | 483.4 | 10.0 | 14 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 57.0 | 471.3 | 8.8 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 100.0 | 492.9 | 9.8 | 11 | 0.90 |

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
- sg13g2_dfrbp_2: 0 points simulated in 5 s
- sg13g2_dlhq_1: constraint searches: 68 in 67 rounds
- sg13g2_dlhq_1: 0 points simulated in 2 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 71 rounds
- sg13g2_dfrbpq_1: 0 points simulated in 2 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 69 rounds
- sg13g2_sdfrbp_1: 0 points simulated in 22 s
- sg13g2_dllr_1: constraint searches: 104 in 66 rounds
- sg13g2_dllr_1: 0 points simulated in 5 s
- sg13g2_lgcp_1: constraint searches: 76 in 63 rounds
- sg13g2_lgcp_1: 43 points simulated in 14 s
