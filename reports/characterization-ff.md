# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner ff --jobs 2 --out build/corners/ff --cache build/cache --report build/corners/ff/characterization-ff.md` on 2026-12-21 with 2 worker processes, in 10757 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | ff | 540 | 3798 | 109.2 |
| sg13g2_dlhq_1 | ff | 72 | 1082 | 10.4 |
| sg13g2_dfrbpq_1 | ff | 265 | 1879 | 60.6 |
| sg13g2_sdfrbp_1 | ff | 12805 | 3072 | 6359.9 |
| sg13g2_dllr_1 | ff | 3406 | 1048 | 2514.3 |
| sg13g2_lgcp_1 | ff | 873 | 82 | 1702.5 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.607 | 0.6408, 0.0239 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 9 | 0.224 | 0.0576, 0.0068411 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 1.671 | 0.3294, 0.0239 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 9 | 0.354 | 0.0576, 0.001 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.621 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.564 | 2.5074, 0.0268206 |  | [0.0268206] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2 | 8 x 9 | 0.196 | 2.5074, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.316 | 2.5074, 0.0068411 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.499 | 0.01, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.33 | 0.0966, 0.0127868 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.764 | 0.0966, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.247 | 0.9519, 0.001 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.731 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 9 | 0.373 | 0.0576, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.556 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 8 | 0.395 | 0.0576, 0.001 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 0.782 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 9 | 0.29 | 0.0576, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.308 | 2.5074, 0.0122 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.263 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 1.048 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 9 | 0.259 | 0.0576, 0.001 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 1.732 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 9 | 0.364 | 0.0576, 0.001 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.588 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.249 | 2.5074, 0.0066 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.393 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.497 | 0.0966, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.234 | 0.0186, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.645 | 0.0186, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.248 | 0.9519, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.467 | 2.5074, 0.0048374 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.455 | 2.5074, 0.0122 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.48 | 0.01, 0.0048374 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.439 | 2.5074, 0.0122 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 2.896 | 2.5074, 0.0048374 | [0.0423882, 0.0576] | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 10 x 9 | 0.673 | 2.5074, 0.0085187 |  | [0.0085187] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2 | 10 x 10 | 0.372 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 1.913 | 2.5074, 0.0122 | [0.0423882, 0.0576] | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 10 x 9 | 0.371 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.299 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 9 | 0.41 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.317 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 9 | 0.385 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 1.937 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 9 | 0.327 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 0.901 | 2.5074, 0.0122 |  | [0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 8 | 0.244 | 1.8852, 0.001 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 1.152 | 1.263, 0.0048374 | [0.0423882, 0.0576] | [0.0048374, 0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 10 x 9 | 0.328 | 1.8852, 0.001 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0137 |
| sg13g2_dfrbp_2 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0176 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0159 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.019 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0178 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0212 |
| sg13g2_dlhq_1 | GATE->Q | 20 | 2.5074 | 0.001 | 0.0148 |
| sg13g2_dlhq_1 | D->Q | 20 | 2.5074 | 0.001 | 0.011 |
| sg13g2_dfrbpq_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0151 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0157 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0234 |
| sg13g2_sdfrbp_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.015 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0201 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0166 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0189 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0177 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0239 |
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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 72 | !CLK&!D 72, !CLK&D 0 | 0.238 | fall, 1.263, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 28, CLK&D 28 | 0.021 | fall, 0.01, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 72 | !CLK&!D 72, !CLK&D 0 | 0.238 | rise, 1.263, 0.216 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 36, CLK&D 36 | 0.022 | rise, 0.01, 0.6 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 56, !CLK&D 0 | 0.125 | fall, 1.263, 0.18 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 28, CLK&D 28 | 0.025 | fall, 0.01, 0.039 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 33, !SCE&SCD 43, SCE&!D 32, SCE&D 36 | 0.004 | fall, 1.263, 0.001 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 28, !SCE&SCD 51, SCE&!D 33, SCE&D 32 | 0.004 | rise, 1.263, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 64 | !CLK&!D&!SCD&!SCE 17, !CLK&D&!SCD&!SCE 0, !CLK&!D&SCD&!SCE 15, !CLK&D&SCD&!SCE 0, !CLK&!D&!SCD&SCE 18, !CLK&D&!SCD&SCE 14, !CLK&!D&SCD&SCE 0, !CLK&D&SCD&SCE 0 | 0.195 | fall, 1.263, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 56 | CLK&!D&!SCD&!SCE 12, CLK&D&!SCD&!SCE 7, CLK&!D&SCD&!SCE 12, CLK&D&SCD&!SCE 6, CLK&!D&!SCD&SCE 3, CLK&D&!SCD&SCE 1, CLK&!D&SCD&SCE 6, CLK&D&SCD&SCE 9 | 0.022 | fall, 0.01, 0.0648 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 18, !CLK&D&!SCD&!SCE 0, !CLK&!D&SCD&!SCE 12, !CLK&D&SCD&!SCE 0, !CLK&!D&!SCD&SCE 23, !CLK&D&!SCD&SCE 19, !CLK&!D&SCD&SCE 0, !CLK&D&SCD&SCE 0 | 0.207 | rise, 1.263, 0.108 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 72 | CLK&!D&!SCD&!SCE 15, CLK&D&!SCD&!SCE 9, CLK&!D&SCD&!SCE 15, CLK&D&SCD&!SCE 9, CLK&!D&!SCD&SCE 2, CLK&D&!SCD&SCE 4, CLK&!D&SCD&SCE 8, CLK&D&SCD&SCE 10 | 0.022 | rise, 0.01, 0.3 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 100 | GATE_N&!D 81, GATE_N&D 19 | 0.013 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 72 | GATE_N&!D 54, GATE_N&D 18 | 0.003 | rise, 0.3294, 0.0122 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -34.2 | 403.0 | 6.3 | 9 | 0.90 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -130.4 | 440.9 | 6.3 | 13 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -334.6 | 36.0 | 7.3 | 12 | 0.98 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -211.6 | 51.7 | 6.2 | 8 | 0.99 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -227.5 | 159.9 | 7.0 | 11 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -401.1 | 143.4 | 8.0 | 12 | 0.97 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -28.2 | 465.7 | 5.9 | 9 | 0.95 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -406.0 | 30.3 | 7.2 | 12 | 0.98 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 92.9 | 462.8 | 8.0 | 9 | 0.61 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 91.6 | 278.3 | 9.0 | 11 | 1.00 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 73.0 | 468.4 | 8.8 | 11 | 0.97 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 76.9 | 612.8 | 8.0 | 9 | 0.87 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 61.6 | 259.2 | 6.8 | 10 | 0.95 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -151.4 | 175.0 | 7.1 | 11 | 0.94 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -258.3 | -4.7 | 6.5 | 10 | 0.96 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -171.6 | 166.1 | 7.7 | 11 | 0.99 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 50.5 | 292.9 | 7.2 | 9 | 0.81 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | -35.7 | 393.9 | 6.2 | 9 | 1.00 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -132.1 | 427.1 | 6.4 | 12 | 0.98 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -327.5 | 37.5 | 7.2 | 12 | 0.99 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -222.0 | 49.4 | 6.1 | 9 | 0.81 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -231.6 | 164.3 | 6.6 | 10 | 0.82 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -396.0 | 144.1 | 8.0 | 12 | 0.97 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | -29.6 | 453.0 | 5.9 | 9 | 1.00 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -399.1 | 32.1 | 7.2 | 12 | 0.98 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 55.9 | 417.1 | 8.5 | 10 | 0.81 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 89.6 | 277.7 | 9.2 | 11 | 0.99 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 55.3 | 446.8 | 8.5 | 11 | 0.96 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 74.4 | 601.4 | 8.5 | 10 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 18.5 | 355.6 | 6.1 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 15.5 | 347.1 | 6.1 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | -66.3 | 390.3 | 5.9 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | -63.3 | 390.8 | 5.9 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -334.3 | -16.8 | 7.1 | 11 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -300.8 | -2.6 | 5.8 | 10 | 0.38 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -325.8 | -13.4 | 7.1 | 11 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -283.5 | 1.0 | 5.6 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -319.3 | 96.8 | 6.1 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -376.1 | 78.8 | 7.8 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -329.2 | 93.0 | 6.2 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -376.7 | 76.0 | 7.8 | 11 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 18.4 | 355.6 | 6.1 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 15.5 | 347.1 | 6.1 | 9 | 0.96 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | -66.4 | 390.3 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | -63.2 | 390.9 | 5.9 | 8 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -333.9 | -16.1 | 7.1 | 11 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -300.8 | -2.5 | 5.8 | 9 | 0.36 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -325.8 | -13.4 | 7.1 | 11 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -283.6 | 0.9 | 5.6 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -319.5 | 96.9 | 6.1 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -376.1 | 78.8 | 7.8 | 11 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -329.3 | 92.9 | 6.2 | 10 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -376.7 | 76.0 | 7.8 | 11 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 21.4 | 350.7 | 6.0 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | -41.0 | 365.8 | 6.1 | 10 | 0.85 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -59.2 | 358.9 | 5.9 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 41.6 | 308.7 | 5.8 | 8 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -328.8 | -19.4 | 7.1 | 11 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -296.0 | -4.6 | 5.9 | 11 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -301.5 | 71.6 | 6.0 | 10 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -352.2 | 53.6 | 7.8 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -297.5 | 89.5 | 6.1 | 10 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -345.0 | 71.6 | 7.8 | 10 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -287.5 | -40.1 | 7.1 | 10 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -250.6 | -25.1 | 5.4 | 8 | 0.87 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | -28.1 | 462.3 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -402.8 | 29.6 | 7.2 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 73.7 | 441.9 | 8.8 | 10 | 0.77 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 91.1 | 277.9 | 9.2 | 12 | 1.00 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 63.6 | 459.5 | 8.5 | 11 | 0.76 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 76.2 | 607.9 | 7.8 | 9 | 0.97 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -71.5 | 254.4 | 6.9 | 11 | 1.00 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 65.3 | 270.1 | 6.7 | 10 | 0.78 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -250.6 | 78.2 | 7.4 | 10 | 0.99 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -201.0 | -49.4 | 6.5 | 10 | 0.98 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -143.8 | 154.8 | 6.1 | 10 | 0.89 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -140.8 | 161.3 | 6.8 | 11 | 0.93 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 73.9 | 343.2 | 7.5 | 9 | 0.81 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 58.2 | 361.6 | 8.2 | 10 | 0.95 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | 57.6 | 315.9 | 6.0 | 11 | 1.00 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -86.5 | 197.3 | 6.6 | 12 | 0.93 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -272.6 | -29.8 | 7.1 | 12 | 0.92 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -155.3 | 98.2 | 6.9 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 47.8 | 345.9 | 9.2 | 13 | 0.85 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 40.6 | 323.2 | 9.0 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 64.8 | 348.0 | 8.2 | 10 | 0.98 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dfrbp_2 | !CLK&!D&!RESET_B | 1191.5 |
| sg13g2_dfrbp_2 | !CLK&D&!RESET_B | 1171.5 |
| sg13g2_dfrbp_2 | CLK&!D&!RESET_B | 1247.4 |
| sg13g2_dfrbp_2 | CLK&D&!RESET_B | 1227.3 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&!Q | 1292.4 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&Q | 1377.1 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&!Q | 1390.7 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&Q | 1411.9 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&!Q | 1349.8 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&Q | 1411.1 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&!Q | 1434.5 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&Q | 1456.0 |
| sg13g2_dlhq_1 | GATE&!D | 817.5 |
| sg13g2_dlhq_1 | GATE&D | 693.2 |
| sg13g2_dlhq_1 | !GATE&!D&!Q | 743.5 |
| sg13g2_dlhq_1 | !GATE&!D&Q | 666.3 |
| sg13g2_dlhq_1 | !GATE&D&!Q | 755.8 |
| sg13g2_dlhq_1 | !GATE&D&Q | 653.4 |
| sg13g2_dfrbpq_1 | !CLK&!D&!RESET_B | 893.6 |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B | 873.6 |
| sg13g2_dfrbpq_1 | CLK&!D&!RESET_B | 949.5 |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B | 929.4 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&!Q | 994.5 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&Q | 1015.2 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&!Q | 1092.8 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | 1050.0 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&!Q | 1051.9 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | 1049.2 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&!Q | 1136.6 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&Q | 1094.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&!RESET_B | 1482.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&!RESET_B | 1535.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&!RESET_B | 1424.7 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&!RESET_B | 1481.6 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&!RESET_B | 1428.2 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&!RESET_B | 1478.1 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&!RESET_B | 1535.6 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&!RESET_B | 1589.0 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&!RESET_B | 1538.3 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&!RESET_B | 1591.7 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&!RESET_B | 1480.6 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&!RESET_B | 1537.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&!RESET_B | 1484.1 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&!RESET_B | 1534.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&!RESET_B | 1591.4 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&!RESET_B | 1644.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&!Q | 1583.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&Q | 1668.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&!Q | 1636.7 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&Q | 1721.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&!Q | 1525.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&Q | 1610.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&!Q | 1700.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&Q | 1722.0 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&!Q | 1647.4 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&Q | 1668.7 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&!Q | 1579.0 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&Q | 1663.7 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&!Q | 1754.8 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&Q | 1776.0 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&!Q | 1808.2 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&Q | 1829.4 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&!Q | 1640.7 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&Q | 1702.0 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&!Q | 1694.1 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&Q | 1755.4 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&!Q | 1583.0 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&Q | 1644.3 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&!Q | 1744.6 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&Q | 1766.1 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&!Q | 1691.2 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&Q | 1712.8 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&!Q | 1636.4 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&Q | 1697.7 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&!Q | 1798.6 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&Q | 1820.1 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&!Q | 1852.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&Q | 1873.5 |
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

- sg13g2_dfrbp_2: constraint searches: 144 in 67 rounds
- sg13g2_dfrbp_2: 540 points simulated in 108 s
- sg13g2_dlhq_1: constraint searches: 68 in 62 rounds
- sg13g2_dlhq_1: 72 points simulated in 10 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 67 rounds
- sg13g2_dfrbpq_1: 265 points simulated in 60 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 65 rounds
- sg13g2_sdfrbp_1: 12805 points simulated in 6359 s
- sg13g2_dllr_1: constraint searches: 104 in 62 rounds
- sg13g2_dllr_1: 3406 points simulated in 2514 s
- sg13g2_lgcp_1: constraint searches: 76 in 61 rounds
- sg13g2_lgcp_1: 873 points simulated in 1702 s
