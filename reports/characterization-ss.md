# Characterisation run

Made by `ovlet characterize --cell sg13g2_dfrbp_2 --cell sg13g2_dlhq_1 --cell sg13g2_dfrbpq_1 --cell sg13g2_sdfrbp_1 --cell sg13g2_dllr_1 --cell sg13g2_lgcp_1 --corner ss --jobs 2 --out build/corners/ss --cache build/cache --report build/corners/ss/characterization-ss.md` on 2026-12-21 with 2 worker processes, in 11171 s of wall time.

| Cell | Corner | Points simulated | Cache hits | Seconds |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | ss | 564 | 3965 | 111.2 |
| sg13g2_dlhq_1 | ss | 96 | 1116 | 10.7 |
| sg13g2_dfrbpq_1 | ss | 322 | 1873 | 73.0 |
| sg13g2_sdfrbp_1 | ss | 13354 | 3840 | 6480.1 |
| sg13g2_dllr_1 | ss | 3429 | 1152 | 2708.9 |
| sg13g2_lgcp_1 | ss | 876 | 96 | 1786.6 |

## Index refinement

Worst interpolation error at the midpoints, as a share of the 5 % or 2 ps bound, and the points each round added.

| Cell | Arc | Round | Grid | Worst share | At (ns, pF) | Added slews | Added loads |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 0 | 8 x 7 | 0.768 | 2.5074, 0.0239 |  | [0.0239] |
| sg13g2_dfrbp_2 | CLK->Q | 1 | 8 x 8 | 0.67 | 2.5074, 0.0048888 |  | [0.0048888] |
| sg13g2_dfrbp_2 | CLK->Q | 2 | 8 x 9 | 0.278 | 1.263, 0.0143944 |  |  |
| sg13g2_dfrbp_2 | CLK->Q_N | 0 | 8 x 7 | 1.932 | 0.6408, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | CLK->Q_N | 1 | 8 x 9 | 0.388 | 0.6408, 0.0153706 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.93 | 2.5074, 0.0068411 |  | [0.0068411] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 1 | 8 x 8 | 0.7 | 2.5074, 0.0178931 |  | [0.0178931, 0.0268206] |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 2 | 8 x 10 | 0.377 | 0.174, 0.0039206 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.471 | 2.5074, 0.0068411 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.628 | 0.6408, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.305 | 0.0186, 0.0127868 |  |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.894 | 0.01, 0.0068411 |  | [0.0068411, 0.0239] |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 1 | 8 x 9 | 0.293 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | GATE->Q | 0 | 8 x 7 | 0.956 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | GATE->Q | 1 | 8 x 9 | 0.272 | 1.8852, 0.001 |  |  |
| sg13g2_dlhq_1 | D->Q | 0 | 8 x 7 | 0.867 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dlhq_1 | D->Q | 1 | 8 x 9 | 0.239 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | CLK->Q | 0 | 8 x 7 | 1.071 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dfrbpq_1 | CLK->Q | 1 | 8 x 9 | 0.258 | 1.8852, 0.001 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.495 | 2.5074, 0.0048374 |  |  |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.408 | 2.5074, 0.0048374 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q | 0 | 8 x 7 | 1.354 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q | 1 | 8 x 9 | 0.244 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | CLK->Q_N | 0 | 8 x 7 | 2.058 | 0.3294, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | CLK->Q_N | 1 | 8 x 9 | 0.309 | 0.6408, 0.0085187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 0 | 8 x 7 | 0.927 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 1 | 8 x 9 | 0.205 | 1.8852, 0.001 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 0 | 8 x 7 | 0.578 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 1 | 8 x 8 | 0.272 | 2.5074, 0.0106393 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 0 | 8 x 7 | 1.489 | 0.6408, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 1 | 8 x 9 | 0.269 | 0.6408, 0.0029187 |  |  |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 0 | 8 x 7 | 0.766 | 0.0186, 0.0048374 |  | [0.0048374] |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 1 | 8 x 8 | 0.296 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q | 0 | 8 x 7 | 0.576 | 0.174, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q | 1 | 8 x 8 | 0.238 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | GATE_N->Q_N | 0 | 8 x 7 | 0.676 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | GATE_N->Q_N | 1 | 8 x 8 | 0.272 | 0.174, 0.0106393 |  |  |
| sg13g2_dllr_1 | D->Q | 0 | 8 x 7 | 0.643 | 0.0186, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | D->Q | 1 | 8 x 8 | 0.22 | 1.8852, 0.001 |  |  |
| sg13g2_dllr_1 | D->Q_N | 0 | 8 x 7 | 0.666 | 2.5074, 0.0048374 |  | [0.0048374] |
| sg13g2_dllr_1 | D->Q_N | 1 | 8 x 8 | 0.27 | 2.5074, 0.0106393 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 0 | 8 x 7 | 2.338 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 1 | 8 x 9 | 0.45 | 2.5074, 0.0085187 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 0 | 8 x 7 | 1.723 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 1 | 8 x 9 | 0.352 | 1.8852, 0.039 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 0 | 8 x 7 | 1.316 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 1 | 8 x 9 | 0.443 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 0 | 8 x 7 | 1.459 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 1 | 8 x 9 | 0.366 | 2.5074, 0.0021994 |  |  |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 0 | 8 x 7 | 1.828 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 1 | 8 x 9 | 0.362 | 0.2517, 0.001 |  |  |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 0 | 8 x 7 | 1.015 | 2.5074, 0.0122 |  | [0.0048374, 0.0122] |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 1 | 8 x 9 | 0.289 | 2.5074, 0.0021994 |  |  |
| sg13g2_lgcp_1 | CLK->GCLK | 0 | 8 x 7 | 0.992 | 2.5074, 0.0048374 |  | [0.0048374, 0.0122] |
| sg13g2_lgcp_1 | CLK->GCLK | 1 | 8 x 9 | 0.337 | 1.8852, 0.0234 |  |  |

## Halved time step

Largest move of any crossing when the point is repeated with tmax halved (limit 0.2 ps). A table that misses runs again whole at the halved step, so it has a row for each step.

| Cell | Arc | tmax (ps) | Slew (ns) | Load (pF) | Moved (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0222 |
| sg13g2_dfrbp_2 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0259 |
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0836 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0252 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0891 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0308 |
| sg13g2_dlhq_1 | GATE->Q | 20 | 2.5074 | 0.001 | 0.0226 |
| sg13g2_dlhq_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0184 |
| sg13g2_dfrbpq_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.022 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0227 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0227 |
| sg13g2_sdfrbp_1 | CLK->Q | 20 | 2.5074 | 0.001 | 0.0216 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 20 | 2.5074 | 0.001 | 0.0225 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 20 | 2.5074 | 0.001 | 0.0561 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 20 | 2.5074 | 0.001 | 0.0223 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 20 | 2.5074 | 0.001 | 0.0555 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 20 | 2.5074 | 0.001 | 0.0241 |
| sg13g2_dllr_1 | GATE_N->Q | 20 | 2.5074 | 0.001 | 0.0291 |
| sg13g2_dllr_1 | GATE_N->Q_N | 20 | 2.5074 | 0.001 | 0.0308 |
| sg13g2_dllr_1 | D->Q | 20 | 2.5074 | 0.001 | 0.0205 |
| sg13g2_dllr_1 | D->Q_N | 20 | 2.5074 | 0.001 | 0.0203 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 10 | 2.5074 | 0.001 | 0.055 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N | 10 | 2.5074 | 0.001 | 0.0586 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 10 | 2.5074 | 0.001 | 0.0086 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N | 10 | 2.5074 | 0.001 | 0.0115 |
| sg13g2_dllr_1 | RESET_B->Q when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0631 |
| sg13g2_dllr_1 | RESET_B->Q_N when !GATE_N&D | 5 | 2.5074 | 0.001 | 0.0575 |
| sg13g2_lgcp_1 | CLK->GCLK | 5 | 2.5074 | 0.001 | 0.0755 |

## Side states

Each point of a conditional arc takes the side state, among those its when allows, whose output crosses its delay threshold last; every state is simulated at every point. The table gives the points each state won, the largest delay spread between the states and where it lies, and the points where that spread exceeds the 5 % or 2 ps bound.

| Cell | Arc | Points | Points won | Largest spread (ps) | At (edge, ns, pF) | Points over the bound |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | RESET_B->Q when !CLK | 80 | !CLK&!D 22, !CLK&D 58 | 0.514 | fall, 2.5074, 0.001 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q when CLK | 56 | CLK&!D 42, CLK&D 14 | 0.037 | fall, 0.0186, 0.078 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when !CLK | 72 | !CLK&!D 20, !CLK&D 52 | 0.539 | rise, 2.5074, 0.6 | 0 |
| sg13g2_dfrbp_2 | RESET_B->Q_N when CLK | 72 | CLK&!D 54, CLK&D 18 | 0.034 | rise, 0.0186, 0.078 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when !CLK | 56 | !CLK&!D 14, !CLK&D 42 | 0.266 | fall, 0.174, 0.001 | 0 |
| sg13g2_dfrbpq_1 | RESET_B->Q when CLK | 56 | CLK&!D 42, CLK&D 14 | 0.043 | fall, 0.0186, 0.3 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q | 144 | !SCE&!SCD 35, !SCE&SCD 42, SCE&!D 21, SCE&D 46 | 0.008 | fall, 0.0966, 0.039 | 0 |
| sg13g2_sdfrbp_1 | CLK->Q_N | 144 | !SCE&!SCD 26, !SCE&SCD 52, SCE&!D 21, SCE&D 45 | 0.006 | rise, 0.174, 0.0648 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when !CLK | 72 | !CLK&!D&!SCD&!SCE 11, !CLK&D&!SCD&!SCE 14, !CLK&!D&SCD&!SCE 3, !CLK&D&SCD&!SCE 15, !CLK&!D&!SCD&SCE 4, !CLK&D&!SCD&SCE 2, !CLK&!D&SCD&SCE 9, !CLK&D&SCD&SCE 14 | 0.376 | fall, 2.5074, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q when CLK | 64 | CLK&!D&!SCD&!SCE 20, CLK&D&!SCD&!SCE 1, CLK&!D&SCD&!SCE 6, CLK&D&SCD&!SCE 3, CLK&!D&!SCD&SCE 8, CLK&D&!SCD&SCE 14, CLK&!D&SCD&SCE 4, CLK&D&SCD&SCE 8 | 0.039 | fall, 0.0186, 0.18 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when !CLK | 72 | !CLK&!D&!SCD&!SCE 12, !CLK&D&!SCD&!SCE 12, !CLK&!D&SCD&!SCE 3, !CLK&D&SCD&!SCE 16, !CLK&!D&!SCD&SCE 5, !CLK&D&!SCD&SCE 1, !CLK&!D&SCD&SCE 8, !CLK&D&SCD&SCE 15 | 0.445 | rise, 2.5074, 0.3 | 0 |
| sg13g2_sdfrbp_1 | RESET_B->Q_N when CLK | 64 | CLK&!D&!SCD&!SCE 20, CLK&D&!SCD&!SCE 1, CLK&!D&SCD&!SCE 3, CLK&D&SCD&!SCE 3, CLK&!D&!SCD&SCE 7, CLK&D&!SCD&SCE 18, CLK&!D&SCD&SCE 4, CLK&D&SCD&SCE 8 | 0.04 | rise, 0.0186, 0.18 | 0 |
| sg13g2_dllr_1 | RESET_B->Q when GATE_N | 72 | GATE_N&!D 67, GATE_N&D 5 | 0.029 | fall, 2.5074, 0.0648 | 0 |
| sg13g2_dllr_1 | RESET_B->Q_N when GATE_N | 72 | GATE_N&!D 67, GATE_N&D 5 | 0.004 | rise, 0.01, 0.3 | 0 |

## Constraint searches

Each point starts from the table's finished points and is narrowed by the ITP method to a bracket of at most 1 ps within 20 probes. The value is the passing end of that bracket. Timed kinds run one more probe with ample margin as the push-out reference, which the counts leave out.

| Cell | Table | Side | Points | Least (ps) | Greatest (ps) | Probes (mean) | Probes (most) | Widest bracket (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | setup_rising:D rise |  | 16 | -9.7 | 844.0 | 6.4 | 9 | 0.88 |
| sg13g2_dfrbp_2 | setup_rising:D fall |  | 16 | -207.8 | 887.5 | 6.4 | 9 | 0.93 |
| sg13g2_dfrbp_2 | hold_rising:D rise | !Q | 16 | -732.8 | 23.4 | 8.2 | 12 | 0.99 |
| sg13g2_dfrbp_2 | hold_rising:D rise | Q | 16 | -424.3 | 80.4 | 6.3 | 10 | 0.91 |
| sg13g2_dfrbp_2 | hold_rising:D fall | !Q | 16 | -412.1 | 295.5 | 6.9 | 11 | 0.97 |
| sg13g2_dfrbp_2 | hold_rising:D fall | Q | 16 | -824.6 | 235.7 | 8.9 | 12 | 0.99 |
| sg13g2_dfrbp_2 | recovery_rising:RESET_B rise |  | 16 | 4.9 | 877.0 | 6.1 | 8 | 0.94 |
| sg13g2_dfrbp_2 | removal_rising:RESET_B rise |  | 16 | -774.2 | 8.6 | 8.2 | 12 | 0.97 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK rise |  | 4 | 225.0 | 894.6 | 7.8 | 10 | 0.77 |
| sg13g2_dfrbp_2 | min_pulse_width:CLK fall |  | 4 | 229.4 | 665.7 | 9.8 | 11 | 0.55 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | !CLK | 4 | 169.3 | 908.1 | 7.8 | 9 | 0.34 |
| sg13g2_dfrbp_2 | min_pulse_width:RESET_B fall | CLK | 4 | 173.4 | 1266.5 | 8.2 | 10 | 0.72 |
| sg13g2_dlhq_1 | setup_falling:D rise |  | 16 | 138.4 | 542.8 | 7.4 | 11 | 0.97 |
| sg13g2_dlhq_1 | setup_falling:D fall |  | 16 | -283.9 | 415.1 | 7.1 | 11 | 1.00 |
| sg13g2_dlhq_1 | hold_falling:D rise |  | 16 | -539.7 | -37.0 | 7.3 | 12 | 0.96 |
| sg13g2_dlhq_1 | hold_falling:D fall |  | 16 | -405.1 | 308.1 | 8.8 | 12 | 0.92 |
| sg13g2_dlhq_1 | min_pulse_width:GATE rise |  | 4 | 121.9 | 697.5 | 7.5 | 9 | 0.66 |
| sg13g2_dfrbpq_1 | setup_rising:D rise |  | 16 | -12.5 | 834.6 | 6.4 | 9 | 0.94 |
| sg13g2_dfrbpq_1 | setup_rising:D fall |  | 16 | -211.5 | 871.6 | 6.5 | 10 | 0.82 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | !Q | 16 | -721.3 | 28.7 | 8.2 | 12 | 0.97 |
| sg13g2_dfrbpq_1 | hold_rising:D rise | Q | 16 | -464.3 | 73.4 | 6.2 | 10 | 0.98 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | !Q | 16 | -431.7 | 296.0 | 6.8 | 11 | 0.87 |
| sg13g2_dfrbpq_1 | hold_rising:D fall | Q | 16 | -814.8 | 240.1 | 9.0 | 12 | 0.97 |
| sg13g2_dfrbpq_1 | recovery_rising:RESET_B rise |  | 16 | 2.1 | 864.9 | 6.1 | 8 | 0.95 |
| sg13g2_dfrbpq_1 | removal_rising:RESET_B rise |  | 16 | -762.8 | 14.8 | 8.2 | 12 | 0.97 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK rise |  | 4 | 128.9 | 819.7 | 8.5 | 11 | 0.78 |
| sg13g2_dfrbpq_1 | min_pulse_width:CLK fall |  | 4 | 226.0 | 662.2 | 9.0 | 10 | 0.97 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 130.0 | 886.6 | 7.8 | 9 | 0.82 |
| sg13g2_dfrbpq_1 | min_pulse_width:RESET_B fall | CLK | 4 | 168.1 | 1244.9 | 8.0 | 11 | 0.92 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | !SCD | 16 | 117.1 | 788.5 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:D rise | SCD | 16 | 111.7 | 759.2 | 5.9 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | !SCD | 16 | -43.7 | 816.6 | 6.1 | 9 | 0.93 |
| sg13g2_sdfrbp_1 | setup_rising:D fall | SCD | 16 | -38.6 | 832.9 | 6.2 | 9 | 0.76 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&!Q | 16 | -731.6 | -102.8 | 8.1 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | !SCD&Q | 16 | -631.7 | -50.8 | 5.8 | 12 | 0.91 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&!Q | 16 | -702.2 | -97.1 | 8.1 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:D rise | SCD&Q | 16 | -590.6 | -43.5 | 5.6 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&!Q | 16 | -630.6 | 133.2 | 5.9 | 10 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | !SCD&Q | 16 | -773.9 | 72.1 | 8.5 | 12 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&!Q | 16 | -659.5 | 125.7 | 6.1 | 10 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:D fall | SCD&Q | 16 | -790.8 | 66.9 | 8.4 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | !D | 16 | 116.7 | 788.3 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD rise | D | 16 | 111.9 | 759.2 | 5.9 | 9 | 0.97 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | !D | 16 | -43.9 | 817.2 | 6.1 | 9 | 0.94 |
| sg13g2_sdfrbp_1 | setup_rising:SCD fall | D | 16 | -38.4 | 833.0 | 6.2 | 9 | 0.77 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&!Q | 16 | -731.5 | -102.5 | 8.1 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | !D&Q | 16 | -631.6 | -50.4 | 5.8 | 11 | 0.68 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&!Q | 16 | -702.2 | -97.1 | 8.1 | 12 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD rise | D&Q | 16 | -591.0 | -43.7 | 5.6 | 9 | 0.98 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&!Q | 16 | -631.2 | 133.3 | 5.9 | 10 | 0.74 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | !D&Q | 16 | -773.9 | 72.5 | 8.5 | 12 | 0.97 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&!Q | 16 | -659.5 | 125.3 | 6.0 | 10 | 0.87 |
| sg13g2_sdfrbp_1 | hold_rising:SCD fall | D&Q | 16 | -790.8 | 67.1 | 8.8 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | !D&SCD | 16 | 123.1 | 814.8 | 5.8 | 8 | 0.93 |
| sg13g2_sdfrbp_1 | setup_rising:SCE rise | D&!SCD | 16 | 12.5 | 822.1 | 6.2 | 9 | 0.81 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | !D&SCD | 16 | -29.9 | 817.6 | 6.1 | 9 | 0.87 |
| sg13g2_sdfrbp_1 | setup_rising:SCE fall | D&!SCD | 16 | 173.3 | 754.5 | 5.7 | 8 | 0.96 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&!Q | 16 | -757.5 | -108.8 | 8.1 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | !D&SCD&Q | 16 | -656.9 | -55.2 | 5.8 | 11 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&!Q | 16 | -642.3 | 76.9 | 5.8 | 11 | 1.00 |
| sg13g2_sdfrbp_1 | hold_rising:SCE rise | D&!SCD&Q | 16 | -780.0 | 16.0 | 8.9 | 14 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&!Q | 16 | -643.2 | 118.5 | 5.8 | 9 | 0.95 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | !D&SCD&Q | 16 | -774.7 | 58.2 | 8.8 | 12 | 0.94 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&!Q | 16 | -697.5 | -158.5 | 7.9 | 12 | 0.99 |
| sg13g2_sdfrbp_1 | hold_rising:SCE fall | D&!SCD&Q | 16 | -591.6 | -104.0 | 5.4 | 8 | 0.91 |
| sg13g2_sdfrbp_1 | recovery_rising:RESET_B rise |  | 16 | 5.6 | 875.1 | 6.0 | 8 | 0.98 |
| sg13g2_sdfrbp_1 | removal_rising:RESET_B rise |  | 16 | -769.2 | 8.8 | 8.2 | 12 | 0.97 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK rise |  | 4 | 172.2 | 864.4 | 7.8 | 8 | 0.35 |
| sg13g2_sdfrbp_1 | min_pulse_width:CLK fall |  | 4 | 229.7 | 663.7 | 9.0 | 10 | 0.71 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | !CLK | 4 | 149.4 | 900.8 | 7.8 | 9 | 0.48 |
| sg13g2_sdfrbp_1 | min_pulse_width:RESET_B fall | CLK | 4 | 171.5 | 1258.1 | 7.8 | 10 | 0.99 |
| sg13g2_dllr_1 | setup_rising:D rise |  | 16 | -175.0 | 531.6 | 6.2 | 9 | 0.80 |
| sg13g2_dllr_1 | setup_rising:D fall |  | 16 | 135.5 | 492.7 | 6.5 | 9 | 0.72 |
| sg13g2_dllr_1 | hold_rising:D rise |  | 16 | -516.3 | 191.4 | 8.6 | 11 | 0.98 |
| sg13g2_dllr_1 | hold_rising:D fall |  | 16 | -477.3 | -91.2 | 7.4 | 12 | 0.91 |
| sg13g2_dllr_1 | recovery_rising:RESET_B rise |  | 16 | -347.8 | 271.0 | 6.1 | 10 | 0.83 |
| sg13g2_dllr_1 | removal_rising:RESET_B rise |  | 16 | -240.1 | 398.1 | 8.5 | 13 | 0.99 |
| sg13g2_dllr_1 | min_pulse_width:GATE_N fall |  | 4 | 183.1 | 662.4 | 7.0 | 9 | 0.74 |
| sg13g2_dllr_1 | min_pulse_width:RESET_B fall |  | 4 | 128.9 | 844.0 | 8.2 | 10 | 0.78 |
| sg13g2_lgcp_1 | setup_rising:GATE rise |  | 16 | 82.7 | 650.2 | 6.2 | 9 | 0.61 |
| sg13g2_lgcp_1 | setup_rising:GATE fall |  | 16 | -212.2 | 459.9 | 6.4 | 10 | 0.94 |
| sg13g2_lgcp_1 | hold_rising:GATE rise |  | 16 | -558.0 | -45.7 | 8.4 | 13 | 0.98 |
| sg13g2_lgcp_1 | hold_rising:GATE fall |  | 16 | -379.8 | 236.0 | 8.1 | 12 | 0.92 |
| sg13g2_lgcp_1 | min_pulse_width:CLK rise | GATE | 4 | 105.2 | 698.1 | 11.0 | 14 | 1.00 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | GATE | 4 | 82.8 | 671.4 | 9.2 | 11 | 0.80 |
| sg13g2_lgcp_1 | min_pulse_width:CLK fall | !GATE | 4 | 153.1 | 674.7 | 9.8 | 11 | 0.78 |

## Leakage

Power of every source at the DC operating point of each state.

| Cell | State | Leakage (pW) |
|---|---|---|
| sg13g2_dfrbp_2 | !CLK&!D&!RESET_B | 2857.8 |
| sg13g2_dfrbp_2 | !CLK&D&!RESET_B | 2893.2 |
| sg13g2_dfrbp_2 | CLK&!D&!RESET_B | 2731.1 |
| sg13g2_dfrbp_2 | CLK&D&!RESET_B | 2766.5 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&!Q | 2949.1 |
| sg13g2_dfrbp_2 | !CLK&!D&RESET_B&Q | 3701.3 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&!Q | 3584.4 |
| sg13g2_dfrbp_2 | !CLK&D&RESET_B&Q | 3459.4 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&!Q | 2853.3 |
| sg13g2_dfrbp_2 | CLK&!D&RESET_B&Q | 3422.9 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&!Q | 3351.2 |
| sg13g2_dfrbp_2 | CLK&D&RESET_B&Q | 3560.0 |
| sg13g2_dlhq_1 | GATE&!D | 1839.8 |
| sg13g2_dlhq_1 | GATE&D | 1597.7 |
| sg13g2_dlhq_1 | !GATE&!D&!Q | 1631.6 |
| sg13g2_dlhq_1 | !GATE&!D&Q | 1374.7 |
| sg13g2_dlhq_1 | !GATE&D&!Q | 2106.9 |
| sg13g2_dlhq_1 | !GATE&D&Q | 1548.8 |
| sg13g2_dfrbpq_1 | !CLK&!D&!RESET_B | 2140.4 |
| sg13g2_dfrbpq_1 | !CLK&D&!RESET_B | 2175.7 |
| sg13g2_dfrbpq_1 | CLK&!D&!RESET_B | 2013.7 |
| sg13g2_dfrbpq_1 | CLK&D&!RESET_B | 2049.1 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&!Q | 2231.7 |
| sg13g2_dfrbpq_1 | !CLK&!D&RESET_B&Q | 2668.3 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&!Q | 2867.0 |
| sg13g2_dfrbpq_1 | !CLK&D&RESET_B&Q | 2426.5 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&!Q | 2135.9 |
| sg13g2_dfrbpq_1 | CLK&!D&RESET_B&Q | 2390.0 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&!Q | 2633.7 |
| sg13g2_dfrbpq_1 | CLK&D&RESET_B&Q | 2527.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&!RESET_B | 2993.1 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&!RESET_B | 3261.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&!RESET_B | 3070.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&!RESET_B | 3766.2 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&!RESET_B | 3498.3 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&!RESET_B | 3338.3 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&!RESET_B | 3161.8 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&!RESET_B | 3429.7 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&!RESET_B | 2866.4 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&!RESET_B | 3134.3 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&!RESET_B | 2943.7 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&!RESET_B | 3639.5 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&!RESET_B | 3371.6 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&!RESET_B | 3211.6 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&!RESET_B | 3035.1 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&!RESET_B | 3303.0 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&!Q | 3084.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&!SCE&RESET_B&Q | 3836.5 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&!Q | 3352.3 |
| sg13g2_sdfrbp_1 | !CLK&!D&!SCD&SCE&RESET_B&Q | 4104.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&!Q | 3161.7 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&!SCE&RESET_B&Q | 3913.8 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&!Q | 4457.4 |
| sg13g2_sdfrbp_1 | !CLK&!D&SCD&SCE&RESET_B&Q | 4332.4 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&!Q | 4189.5 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&!SCE&RESET_B&Q | 4064.5 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&!Q | 3429.6 |
| sg13g2_sdfrbp_1 | !CLK&D&!SCD&SCE&RESET_B&Q | 4181.7 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&!Q | 3853.0 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&!SCE&RESET_B&Q | 3728.0 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&!Q | 4120.9 |
| sg13g2_sdfrbp_1 | !CLK&D&SCD&SCE&RESET_B&Q | 3995.9 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&!Q | 2988.6 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&!SCE&RESET_B&Q | 3558.1 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&!Q | 3256.5 |
| sg13g2_sdfrbp_1 | CLK&!D&!SCD&SCE&RESET_B&Q | 3826.0 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&!Q | 3065.9 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&!SCE&RESET_B&Q | 3635.4 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&!Q | 4224.2 |
| sg13g2_sdfrbp_1 | CLK&!D&SCD&SCE&RESET_B&Q | 4433.0 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&!Q | 3956.3 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&!SCE&RESET_B&Q | 4165.1 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&!Q | 3333.8 |
| sg13g2_sdfrbp_1 | CLK&D&!SCD&SCE&RESET_B&Q | 3903.4 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&!Q | 3619.8 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&!SCE&RESET_B&Q | 3828.6 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&!Q | 3887.7 |
| sg13g2_sdfrbp_1 | CLK&D&SCD&SCE&RESET_B&Q | 4096.5 |
| sg13g2_dllr_1 | !D&!GATE_N&!RESET_B | 2239.2 |
| sg13g2_dllr_1 | !D&GATE_N&!RESET_B | 2031.7 |
| sg13g2_dllr_1 | D&!GATE_N&!RESET_B | 2097.2 |
| sg13g2_dllr_1 | D&GATE_N&!RESET_B | 2507.7 |
| sg13g2_dllr_1 | !D&!GATE_N&RESET_B | 2332.3 |
| sg13g2_dllr_1 | D&!GATE_N&RESET_B | 2616.9 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&!Q | 2124.8 |
| sg13g2_dllr_1 | !D&GATE_N&RESET_B&Q | 2390.8 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&!Q | 2600.8 |
| sg13g2_dllr_1 | D&GATE_N&RESET_B&Q | 2583.2 |
| sg13g2_lgcp_1 | !CLK&!GATE | 1598.2 |
| sg13g2_lgcp_1 | !CLK&GATE | 1847.9 |
| sg13g2_lgcp_1 | CLK&!GATE&!GCLK | 1641.0 |
| sg13g2_lgcp_1 | CLK&!GATE&GCLK | 2122.6 |
| sg13g2_lgcp_1 | CLK&GATE&!GCLK | 1716.5 |
| sg13g2_lgcp_1 | CLK&GATE&GCLK | 1914.5 |

## Notes

- sg13g2_dfrbp_2: constraint searches: 144 in 74 rounds
- sg13g2_dfrbp_2: 564 points simulated in 110 s
- sg13g2_dlhq_1: constraint searches: 68 in 70 rounds
- sg13g2_dlhq_1: 96 points simulated in 10 s
- sg13g2_dfrbpq_1: constraint searches: 144 in 74 rounds
- sg13g2_dfrbpq_1: 322 points simulated in 72 s
- sg13g2_sdfrbp_1: constraint searches: 624 in 73 rounds
- sg13g2_sdfrbp_1: 13354 points simulated in 6480 s
- sg13g2_dllr_1: constraint searches: 104 in 70 rounds
- sg13g2_dllr_1: 3429 points simulated in 2708 s
- sg13g2_lgcp_1: constraint searches: 76 in 70 rounds
- sg13g2_lgcp_1: 876 points simulated in 1786 s
