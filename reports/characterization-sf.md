# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner sf --jobs 2 --out build/corners/sf --cache build/cache --report build/corners/sf/characterization-sf.md` on 2026-12-21 with 2 worker processes, in 12766 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | sf | 556 | 3857 | 115.9 |
| sg13g2_dlhq_1 | sf | 96 | 1098 | 11.4 |
| sg13g2_dfrbpq_1 | sf | 397 | 1812 | 87.7 |
| sg13g2_sdfrbp_1 | sf | 13227 | 3072 | 7612.9 |
| sg13g2_dllr_1 | sf | 3655 | 1693 | 3088.6 |
| sg13g2_lgcp_1 | sf | 848 | 96 | 1849.7 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.757 | 1.263, 0.0239 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 9 | 0.312 | 0.3294, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 1.914 | 0.3294, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 9 | 0.348 | 0.3294, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.663 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.665 | 1.263, 0.0178931 |  | [0.0178931, 0.0268206] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2 | 8 x 10 | 0.214 | 2.5074, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.29 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.849 | 0.174, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.348 | 0.0966, 0.0127868 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.976 | 0.01, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.331 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.825 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 9 | 0.229 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.701 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 9 | 0.322 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 0.938 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 9 | 0.213 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.352 | 2.5074, 0.0122 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.315 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 1.174 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 9 | 0.26 | 2.5074, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 1.98 | 0.3294, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 9 | 0.306 | 0.3294, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.67 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 9 | 0.232 | 1.8852, 0.0048374 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.424 | 2.5074, 0.0122 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.712 | 0.3294, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.315 | 0.0186, 0.0021994 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.819 | 0.0186, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.333 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.586 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q | 1 | 8 x 8 | 0.286 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.597 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | GATE_N->Q_N | 1 | 8 x 9 | 0.255 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.585 | 0.01, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | D->Q | 1 | 8 x 8 | 0.295 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.585 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | D->Q_N | 1 | 8 x 9 | 0.257 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 2.779 | 2.5074, 0.0048374 | [1.8852] | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 9 x 9 | 0.688 | 2.5074, 0.0085187 |  | [0.0085187] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 2 | 9 x 10 | 0.401 | 0.9519, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 1.908 | 2.5074, 0.0048374 | [1.8852] | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 9 x 9 | 0.402 | 0.9519, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.481 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 9 | 0.52 | 2.5074, 0.0021994 |  | [0.0021994] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 2 | 8 x 10 | 0.399 | 1.8852, 0.0048374 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.597 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 9 | 0.455 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 2.185 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 9 | 0.361 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 1.091 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 9 | 0.352 | 2.5074, 0.0021994 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 1.288 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 8 x 9 | 0.493 | 1.8852, 0.001 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 20 | 2.5074 | 0.001 | 0.018 |
| sg13g2_dfrbp_2 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0225 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0142 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0132 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0153 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0157 |
| sg13g2_dlhq_1 | GATE->Q | 20 | 2.5074 | 0.001 | 0.0208 |
| sg13g2_dlhq_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0166 |
| sg13g2_dfrbpq_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0192 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0138 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0151 |
| sg13g2_sdfrbp_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0182 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0245 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0133 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0138 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0176 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0156 |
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
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 80 | !CLK&!D 30, !CLK&D 50 | 0.335 | fall, 2.5074, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 35, CLK&D 21 | 0.033 | fall, 0.0186, 0.0468 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 72 | !CLK&!D 27, !CLK&D 45 | 0.339 | rise, 2.5074, 0.1296 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 45, CLK&D 27 | 0.034 | rise, 0.0186, 0.6 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 21, !CLK&D 35 | 0.147 | fall, 2.5074, 0.3 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 35, CLK&D 21 | 0.04 | fall, 0.0186, 0.108 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 44, !SCE&SCD 34, SCE&!D 33, SCE&D 33 | 0.005 | fall, 0.0966, 0.001 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 40, !SCE&SCD 35, SCE&!D 34, SCE&D 35 | 0.006 | rise, 0.0966, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 72 | !CLK&!D&!SCD&!SCE 4, !CLK&D&!SCD&!SCE 15, !CLK&!D&SCD&!SCE 6, !CLK&D&SCD&!SCE 9, !CLK&!D&!SCD&SCE 8, !CLK&D&!SCD&SCE 9, !CLK&!D&SCD&SCE 12, !CLK&D&SCD&SCE 9 | 0.26 | fall, 2.5074, 0.001 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 56 | CLK&!D&!SCD&!SCE 17, CLK&D&!SCD&!SCE 6, CLK&!D&SCD&!SCE 13, CLK&D&SCD&!SCE 2, CLK&!D&!SCD&SCE 3, CLK&D&!SCD&SCE 2, CLK&!D&SCD&SCE 7, CLK&D&SCD&SCE 6 | 0.035 | fall, 0.0186, 0.039 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 2, !CLK&D&!SCD&!SCE 18, !CLK&!D&SCD&!SCE 7, !CLK&D&SCD&!SCE 8, !CLK&!D&!SCD&SCE 11, !CLK&D&!SCD&SCE 7, !CLK&!D&SCD&SCE 13, !CLK&D&SCD&SCE 6 | 0.288 | rise, 2.5074, 0.18 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 72 | CLK&!D&!SCD&!SCE 26, CLK&D&!SCD&!SCE 10, CLK&!D&SCD&!SCE 12, CLK&D&SCD&!SCE 5, CLK&!D&!SCD&SCE 3, CLK&D&!SCD&SCE 4, CLK&!D&SCD&SCE 7, CLK&D&SCD&SCE 5 | 0.035 | rise, 0.01, 0.3 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 90 | GATE_N&!D 74, GATE_N&D 16 | 0.02 | fall, 2.5074, 0.18 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 80 | GATE_N&!D 60, GATE_N&D 20 | 0.004 | rise, 0.0966, 0.0234 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -138.4 | 692.8 | 6.8 | 10 | 0.96 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -284.5 | 508.8 | 6.4 | 9 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -603.5 | 142.2 | 8.4 | 13 | 0.94 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -372.7 | 170.1 | 6.1 | 10 | 1.00 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -174.0 | 320.9 | 7.0 | 11 | 0.99 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -460.6 | 297.9 | 8.9 | 13 | 0.93 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | -128.3 | 734.5 | 6.8 | 10 | 0.85 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -657.0 | 131.7 | 8.1 | 12 | 0.98 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 139.6 | 835.0 | 7.8 | 9 | 0.33 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 136.3 | 246.2 | 8.5 | 10 | 0.92 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 105.0 | 414.9 | 7.5 | 9 | 0.63 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 105.7 | 650.1 | 8.0 | 10 | 0.26 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 90.0 | 526.5 | 7.1 | 10 | 0.78 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -105.0 | 172.9 | 7.4 | 12 | 0.94 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -481.0 | -73.8 | 6.9 | 11 | 0.92 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -165.3 | 122.5 | 7.9 | 12 | 0.85 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 74.9 | 655.7 | 8.2 | 10 | 0.81 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | -140.4 | 683.0 | 6.9 | 10 | 0.86 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -286.6 | 494.9 | 6.6 | 9 | 0.71 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -595.1 | 145.7 | 8.4 | 13 | 1.00 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -399.2 | 167.0 | 6.1 | 9 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -185.8 | 322.4 | 6.6 | 10 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -454.0 | 299.8 | 8.9 | 13 | 0.93 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | -130.4 | 721.6 | 6.6 | 10 | 0.95 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -648.7 | 135.3 | 8.2 | 12 | 0.97 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 82.2 | 770.2 | 8.5 | 10 | 0.77 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 133.8 | 244.4 | 8.5 | 10 | 0.93 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 78.6 | 393.7 | 8.2 | 10 | 0.83 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 102.2 | 634.2 | 7.5 | 9 | 0.30 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | -58.0 | 626.1 | 6.3 | 10 | 0.89 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | -63.7 | 594.3 | 6.3 | 10 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | -186.7 | 446.3 | 6.1 | 9 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | -185.8 | 443.8 | 6.0 | 9 | 0.93 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -593.0 | 62.0 | 8.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -526.8 | 87.4 | 5.6 | 9 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -561.2 | 68.2 | 8.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -487.2 | 94.4 | 5.4 | 8 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -334.7 | 224.4 | 6.4 | 9 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -422.2 | 200.3 | 8.7 | 12 | 0.89 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -343.6 | 221.8 | 6.4 | 9 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -419.2 | 199.1 | 8.9 | 12 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | -58.2 | 626.1 | 6.3 | 10 | 0.89 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | -63.6 | 594.3 | 6.3 | 10 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | -186.7 | 446.4 | 6.2 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | -185.7 | 443.9 | 6.0 | 9 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -593.0 | 62.9 | 8.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -526.7 | 87.7 | 5.7 | 9 | 0.89 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -561.2 | 68.2 | 8.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -487.4 | 94.3 | 5.4 | 8 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -334.9 | 224.5 | 6.4 | 9 | 0.88 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -422.2 | 200.3 | 8.9 | 12 | 0.89 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -343.7 | 221.7 | 6.4 | 9 | 0.84 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -419.2 | 199.1 | 8.9 | 12 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | -53.9 | 636.8 | 6.5 | 11 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | -151.8 | 636.0 | 6.1 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -180.2 | 421.7 | 6.2 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | -24.7 | 376.4 | 6.7 | 11 | 0.82 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -603.8 | 57.6 | 8.3 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -537.4 | 84.4 | 5.2 | 8 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -531.2 | 188.9 | 6.2 | 9 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -611.2 | 165.0 | 8.7 | 12 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -321.5 | 217.2 | 6.6 | 10 | 0.92 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -397.1 | 193.6 | 8.8 | 12 | 0.86 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -343.1 | 28.8 | 8.2 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -272.8 | 55.8 | 5.4 | 8 | 0.85 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | -128.0 | 731.4 | 6.6 | 11 | 0.93 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -653.7 | 131.7 | 8.1 | 12 | 0.97 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 108.6 | 806.6 | 8.8 | 11 | 0.78 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 136.3 | 245.3 | 8.5 | 10 | 0.91 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 91.4 | 407.3 | 8.0 | 9 | 0.87 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 104.3 | 643.7 | 7.5 | 9 | 0.93 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -224.6 | 463.1 | 7.3 | 10 | 0.77 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 80.6 | 216.4 | 6.7 | 11 | 0.84 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -456.8 | 234.8 | 8.6 | 13 | 0.79 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -206.9 | 27.4 | 7.2 | 11 | 0.99 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -331.8 | 297.6 | 6.4 | 11 | 0.99 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -282.7 | 361.5 | 8.3 | 14 | 0.98 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 106.4 | 268.6 | 6.8 | 8 | 0.51 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 81.4 | 368.0 | 9.2 | 10 | 0.86 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | -20.3 | 555.1 | 5.9 | 10 | 0.92 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -249.1 | 196.9 | 7.0 | 11 | 0.75 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -495.8 | 52.7 | 7.6 | 12 | 0.95 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -142.6 | 264.8 | 8.1 | 14 | 0.95 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 70.0 | 696.9 | 8.0 | 11 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 53.0 | 246.6 | 9.2 | 13 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 91.4 | 276.6 | 8.0 | 10 | 0.78 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dfrbp_2 | !CLK&!D&!RESET_B | 1078.5 |
| sg13g2_dfrbp_2 | !CLK&D&!RESET_B | 1067.6 |
| sg13g2_dfrbp_2 | CLK&!D&!RESET_B | 1034.1 |
| sg13g2_dfrbp_2 | CLK&D&!RESET_B | 1023.3 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&!Q | 1062.3 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&Q | 1462.6 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&!Q | 1342.5 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&Q | 1414.1 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&!Q | 1019.0 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&Q | 1407.7 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&!Q | 1263.8 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&Q | 1482.6 |
| sg13g2_dlhq_1 | GATE&!D | 639.7 |
| sg13g2_dlhq_1 | GATE&D | 653.5 |
| sg13g2_dlhq_1 | !GATE&!D&!Q | 588.4 |
| sg13g2_dlhq_1 | !GATE&!D&Q | 492.0 |
| sg13g2_dlhq_1 | !GATE&D&!Q | 848.0 |
| sg13g2_dlhq_1 | !GATE&D&Q | 630.4 |
| sg13g2_dfrbpq_1 | !CLK&!D&!RESET_B | 810.2 |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B | 799.3 |
| sg13g2_dfrbpq_1 | CLK&!D&!RESET_B | 765.8 |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B | 755.0 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&!Q | 794.0 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&Q | 1059.4 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&!Q | 1074.2 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | 1010.8 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&!Q | 750.7 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | 1004.4 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&!Q | 995.5 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&Q | 1079.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&!RESET_B | 1186.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&!RESET_B | 1306.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&!RESET_B | 1155.2 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&!RESET_B | 1386.9 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&!RESET_B | 1266.8 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&!RESET_B | 1275.3 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&!RESET_B | 1186.9 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&!RESET_B | 1307.0 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&!RESET_B | 1141.8 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&!RESET_B | 1261.9 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&!RESET_B | 1110.8 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&!RESET_B | 1342.6 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&!RESET_B | 1222.4 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&!RESET_B | 1230.9 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&!RESET_B | 1142.5 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&!RESET_B | 1262.6 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&!Q | 1170.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&Q | 1570.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&!Q | 1290.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&Q | 1690.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&!Q | 1139.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&Q | 1539.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&!Q | 1661.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&Q | 1733.4 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&!Q | 1541.7 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&Q | 1613.3 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&!Q | 1259.2 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&Q | 1659.5 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&!Q | 1461.7 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&Q | 1533.3 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&!Q | 1581.9 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&Q | 1653.5 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&!Q | 1126.7 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&Q | 1515.3 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&!Q | 1246.8 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&Q | 1635.4 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&!Q | 1095.7 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&Q | 1484.4 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&!Q | 1583.1 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&Q | 1801.9 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&!Q | 1463.0 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&Q | 1681.8 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&!Q | 1215.9 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&Q | 1604.5 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&!Q | 1383.0 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&Q | 1601.8 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&!Q | 1503.2 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&Q | 1721.9 |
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

- sg13g2_dfrbp_2: constraint searches: 144 in 72 rounds
- sg13g2_dfrbp_2: 556 points simulated in 115 s
- sg13g2_dlhq_1: constraint searches: 68 in 66 rounds
- sg13g2_dlhq_1: 96 points simulated in 11 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 72 rounds
- sg13g2_dfrbpq_1: 397 points simulated in 87 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 74 rounds
- sg13g2_sdfrbp_1: 13227 points simulated in 7612 s
- sg13g2_dllr_1: constraint searches: 104 in 69 rounds
- sg13g2_dllr_1: 3655 points simulated in 3088 s
- sg13g2_lgcp_1: constraint searches: 76 in 67 rounds
- sg13g2_lgcp_1: 848 points simulated in 1849 s
