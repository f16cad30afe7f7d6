# Stage recordings

The recordings of every delay arc of the six cells at the five corners were made by two runs of the same code, with 8 workers each on 2026-12-21:

- `ovlet record --corner tt --jobs 8 --cache /tmp/rec/cache_tt --run-root /tmp/rec/tt --spread --report /tmp/rec/tt.md`
- `ovlet record --corner ss --corner ff --corner sf --corner fs --jobs 8 --cache /tmp/rec/cache_all --run-root /tmp/rec/all --spread --report /tmp/rec/corners.md`

Both started from empty caches. This file joins their two reports. `make recordings` makes all five corners in one run.

## Cost

Runs of the whole cell and wall time of each cell at each corner. An arc with several side states is recorded in each state.

| corner | cell | arc edges | runs | wall s |
|---|---|---|---|---|
| tt | sg13g2_dfrbp_2 | 8 | 240 | 50 |
| tt | sg13g2_dlhq_1 | 4 | 16 | 5 |
| tt | sg13g2_dfrbpq_1 | 4 | 40 | 11 |
| tt | sg13g2_sdfrbp_1 | 8 | 960 | 305 |
| tt | sg13g2_dllr_1 | 14 | 288 | 47 |
| tt | sg13g2_lgcp_1 | 2 | 8 | 4 |
| ss | sg13g2_dfrbp_2 | 8 | 240 | 50 |
| ss | sg13g2_dlhq_1 | 4 | 16 | 5 |
| ss | sg13g2_dfrbpq_1 | 4 | 40 | 10 |
| ss | sg13g2_sdfrbp_1 | 8 | 960 | 228 |
| ss | sg13g2_dllr_1 | 14 | 288 | 45 |
| ss | sg13g2_lgcp_1 | 2 | 8 | 4 |
| ff | sg13g2_dfrbp_2 | 8 | 240 | 47 |
| ff | sg13g2_dlhq_1 | 4 | 16 | 6 |
| ff | sg13g2_dfrbpq_1 | 4 | 40 | 12 |
| ff | sg13g2_sdfrbp_1 | 8 | 960 | 246 |
| ff | sg13g2_dllr_1 | 14 | 312 | 55 |
| ff | sg13g2_lgcp_1 | 2 | 10 | 5 |
| sf | sg13g2_dfrbp_2 | 8 | 240 | 51 |
| sf | sg13g2_dlhq_1 | 4 | 16 | 6 |
| sf | sg13g2_dfrbpq_1 | 4 | 40 | 12 |
| sf | sg13g2_sdfrbp_1 | 8 | 960 | 240 |
| sf | sg13g2_dllr_1 | 14 | 300 | 57 |
| sf | sg13g2_lgcp_1 | 2 | 8 | 5 |
| fs | sg13g2_dfrbp_2 | 8 | 240 | 53 |
| fs | sg13g2_dlhq_1 | 4 | 16 | 7 |
| fs | sg13g2_dfrbpq_1 | 4 | 40 | 12 |
| fs | sg13g2_sdfrbp_1 | 8 | 960 | 249 |
| fs | sg13g2_dllr_1 | 14 | 288 | 57 |
| fs | sg13g2_lgcp_1 | 2 | 8 | 6 |

## Spread over the victim's own load

Each cut node is recorded with the victim at its smallest, the recordings' (20 fF) and its largest table load, the other outputs at the recordings' load, on the first arc of each output at the middle slew of the index. The spread is the largest difference between the three at any time, in mV per volt of vdd.

| corner | cell | arc | edge | node | slew ns | victim loads pF | spread mV/V |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_2 | CLK->Q | rise | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.45 |
| tt | sg13g2_dfrbp_2 | CLK->Q | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.89 |
| tt | sg13g2_dfrbp_2 | CLK->Q | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.65 |
| tt | sg13g2_dfrbp_2 | CLK->Q | fall | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.51 |
| tt | sg13g2_dfrbp_2 | CLK->Q | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.91 |
| tt | sg13g2_dfrbp_2 | CLK->Q | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.72 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.6 | 5.50 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.13 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 4.41 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.6 | 4.29 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.72 |
| tt | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 2.45 |
| tt | sg13g2_dlhq_1 | GATE->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 8.05 |
| tt | sg13g2_dlhq_1 | GATE->Q | rise | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.17 |
| tt | sg13g2_dlhq_1 | GATE->Q | rise | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.95 |
| tt | sg13g2_dlhq_1 | GATE->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.38 |
| tt | sg13g2_dlhq_1 | GATE->Q | fall | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.95 |
| tt | sg13g2_dlhq_1 | GATE->Q | fall | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.90 |
| tt | sg13g2_dfrbpq_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 9.03 |
| tt | sg13g2_dfrbpq_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 8.65 |
| tt | sg13g2_sdfrbp_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 6.93 |
| tt | sg13g2_sdfrbp_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.03 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.58 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.10 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.78 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.04 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.77 |
| tt | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 1.89 |
| tt | sg13g2_dllr_1 | GATE_N->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.33 |
| tt | sg13g2_dllr_1 | GATE_N->Q | rise | gnb | 0.3294 | 0.001, 0.02, 0.3 | 0.82 |
| tt | sg13g2_dllr_1 | GATE_N->Q | rise | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 0.71 |
| tt | sg13g2_dllr_1 | GATE_N->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 5.28 |
| tt | sg13g2_dllr_1 | GATE_N->Q | fall | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.51 |
| tt | sg13g2_dllr_1 | GATE_N->Q | fall | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.29 |
| tt | sg13g2_dllr_1 | GATE_N->Q_N | rise | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 4.86 |
| tt | sg13g2_dllr_1 | GATE_N->Q_N | fall | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 6.81 |
| tt | sg13g2_lgcp_1 | CLK->GCLK | rise | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 7.02 |
| tt | sg13g2_lgcp_1 | CLK->GCLK | fall | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 4.45 |
| ss | sg13g2_dfrbp_2 | CLK->Q | rise | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.23 |
| ss | sg13g2_dfrbp_2 | CLK->Q | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 1.02 |
| ss | sg13g2_dfrbp_2 | CLK->Q | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.50 |
| ss | sg13g2_dfrbp_2 | CLK->Q | fall | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.23 |
| ss | sg13g2_dfrbp_2 | CLK->Q | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 1.25 |
| ss | sg13g2_dfrbp_2 | CLK->Q | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.86 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.6 | 5.02 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 4.27 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 4.10 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.6 | 3.93 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.18 |
| ss | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 2.21 |
| ss | sg13g2_dlhq_1 | GATE->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.33 |
| ss | sg13g2_dlhq_1 | GATE->Q | rise | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.32 |
| ss | sg13g2_dlhq_1 | GATE->Q | rise | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.86 |
| ss | sg13g2_dlhq_1 | GATE->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 6.74 |
| ss | sg13g2_dlhq_1 | GATE->Q | fall | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.61 |
| ss | sg13g2_dlhq_1 | GATE->Q | fall | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.73 |
| ss | sg13g2_dfrbpq_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 8.09 |
| ss | sg13g2_dfrbpq_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.75 |
| ss | sg13g2_sdfrbp_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 6.44 |
| ss | sg13g2_sdfrbp_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 6.18 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.25 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 2.63 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.83 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.3 | 2.97 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.64 |
| ss | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 1.50 |
| ss | sg13g2_dllr_1 | GATE_N->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 6.41 |
| ss | sg13g2_dllr_1 | GATE_N->Q | rise | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.17 |
| ss | sg13g2_dllr_1 | GATE_N->Q | rise | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 0.96 |
| ss | sg13g2_dllr_1 | GATE_N->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 4.63 |
| ss | sg13g2_dllr_1 | GATE_N->Q | fall | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.41 |
| ss | sg13g2_dllr_1 | GATE_N->Q | fall | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.29 |
| ss | sg13g2_dllr_1 | GATE_N->Q_N | rise | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 4.42 |
| ss | sg13g2_dllr_1 | GATE_N->Q_N | fall | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 5.91 |
| ss | sg13g2_lgcp_1 | CLK->GCLK | rise | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 6.09 |
| ss | sg13g2_lgcp_1 | CLK->GCLK | fall | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 3.78 |
| ff | sg13g2_dfrbp_2 | CLK->Q | rise | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.67 |
| ff | sg13g2_dfrbp_2 | CLK->Q | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.89 |
| ff | sg13g2_dfrbp_2 | CLK->Q | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.71 |
| ff | sg13g2_dfrbp_2 | CLK->Q | fall | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.88 |
| ff | sg13g2_dfrbp_2 | CLK->Q | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 1.04 |
| ff | sg13g2_dfrbp_2 | CLK->Q | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.89 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.6 | 5.76 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.49 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 5.13 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.6 | 4.80 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.67 |
| ff | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 3.87 |
| ff | sg13g2_dlhq_1 | GATE->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 9.26 |
| ff | sg13g2_dlhq_1 | GATE->Q | rise | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.44 |
| ff | sg13g2_dlhq_1 | GATE->Q | rise | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 1.46 |
| ff | sg13g2_dlhq_1 | GATE->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 8.49 |
| ff | sg13g2_dlhq_1 | GATE->Q | fall | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 2.17 |
| ff | sg13g2_dlhq_1 | GATE->Q | fall | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 1.22 |
| ff | sg13g2_dfrbpq_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 10.14 |
| ff | sg13g2_dfrbpq_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 9.98 |
| ff | sg13g2_sdfrbp_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.75 |
| ff | sg13g2_sdfrbp_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.96 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.90 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.64 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 3.16 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.40 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.51 |
| ff | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.86 |
| ff | sg13g2_dllr_1 | GATE_N->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.72 |
| ff | sg13g2_dllr_1 | GATE_N->Q | rise | gnb | 0.3294 | 0.001, 0.02, 0.3 | 0.64 |
| ff | sg13g2_dllr_1 | GATE_N->Q | rise | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 0.80 |
| ff | sg13g2_dllr_1 | GATE_N->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 6.12 |
| ff | sg13g2_dllr_1 | GATE_N->Q | fall | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.70 |
| ff | sg13g2_dllr_1 | GATE_N->Q | fall | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.32 |
| ff | sg13g2_dllr_1 | GATE_N->Q_N | rise | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 5.33 |
| ff | sg13g2_dllr_1 | GATE_N->Q_N | fall | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 7.58 |
| ff | sg13g2_lgcp_1 | CLK->GCLK | rise | int_GATE | 0.174 | 0.001, 0.02, 0.3 | 7.57 |
| ff | sg13g2_lgcp_1 | CLK->GCLK | fall | int_GATE | 0.174 | 0.001, 0.02, 0.3 | 4.85 |
| sf | sg13g2_dfrbp_2 | CLK->Q | rise | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.76 |
| sf | sg13g2_dfrbp_2 | CLK->Q | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.91 |
| sf | sg13g2_dfrbp_2 | CLK->Q | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.70 |
| sf | sg13g2_dfrbp_2 | CLK->Q | fall | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.47 |
| sf | sg13g2_dfrbp_2 | CLK->Q | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.87 |
| sf | sg13g2_dfrbp_2 | CLK->Q | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.64 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.6 | 4.74 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 4.56 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 4.50 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.6 | 4.59 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.34 |
| sf | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 2.85 |
| sf | sg13g2_dlhq_1 | GATE->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 8.82 |
| sf | sg13g2_dlhq_1 | GATE->Q | rise | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.45 |
| sf | sg13g2_dlhq_1 | GATE->Q | rise | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 1.03 |
| sf | sg13g2_dlhq_1 | GATE->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.27 |
| sf | sg13g2_dlhq_1 | GATE->Q | fall | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.76 |
| sf | sg13g2_dlhq_1 | GATE->Q | fall | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.96 |
| sf | sg13g2_dfrbpq_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 9.56 |
| sf | sg13g2_dfrbpq_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 8.12 |
| sf | sg13g2_sdfrbp_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.32 |
| sf | sg13g2_sdfrbp_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 6.66 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.41 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 2.98 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.99 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.32 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.43 |
| sf | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.14 |
| sf | sg13g2_dllr_1 | GATE_N->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.20 |
| sf | sg13g2_dllr_1 | GATE_N->Q | rise | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.23 |
| sf | sg13g2_dllr_1 | GATE_N->Q | rise | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.06 |
| sf | sg13g2_dllr_1 | GATE_N->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 5.42 |
| sf | sg13g2_dllr_1 | GATE_N->Q | fall | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.42 |
| sf | sg13g2_dllr_1 | GATE_N->Q | fall | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.07 |
| sf | sg13g2_dllr_1 | GATE_N->Q_N | rise | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 5.03 |
| sf | sg13g2_dllr_1 | GATE_N->Q_N | fall | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 6.49 |
| sf | sg13g2_lgcp_1 | CLK->GCLK | rise | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 6.99 |
| sf | sg13g2_lgcp_1 | CLK->GCLK | fall | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 3.87 |
| fs | sg13g2_dfrbp_2 | CLK->Q | rise | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.15 |
| fs | sg13g2_dfrbp_2 | CLK->Q | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 0.95 |
| fs | sg13g2_dfrbp_2 | CLK->Q | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.58 |
| fs | sg13g2_dfrbp_2 | CLK->Q | fall | net4 | 0.3294 | 0.001, 0.02, 0.6 | 3.77 |
| fs | sg13g2_dfrbp_2 | CLK->Q | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 1.01 |
| fs | sg13g2_dfrbp_2 | CLK->Q | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 0.42 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.6 | 6.08 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.62 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 4.18 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.6 | 3.41 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.6 | 5.97 |
| fs | sg13g2_dfrbp_2 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.6 | 2.49 |
| fs | sg13g2_dlhq_1 | GATE->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.76 |
| fs | sg13g2_dlhq_1 | GATE->Q | rise | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 1.26 |
| fs | sg13g2_dlhq_1 | GATE->Q | rise | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 0.98 |
| fs | sg13g2_dlhq_1 | GATE->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.88 |
| fs | sg13g2_dlhq_1 | GATE->Q | fall | GATE_BB | 0.3294 | 0.001, 0.02, 0.3 | 2.09 |
| fs | sg13g2_dlhq_1 | GATE->Q | fall | GATE_B | 0.3294 | 0.001, 0.02, 0.3 | 1.01 |
| fs | sg13g2_dfrbpq_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 8.52 |
| fs | sg13g2_dfrbpq_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 9.15 |
| fs | sg13g2_sdfrbp_1 | CLK->Q | rise | net5 | 0.3294 | 0.001, 0.02, 0.3 | 6.70 |
| fs | sg13g2_sdfrbp_1 | CLK->Q | fall | net5 | 0.3294 | 0.001, 0.02, 0.3 | 7.25 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | rise | net6 | 0.3294 | 0.001, 0.02, 0.3 | 3.63 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.21 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | rise | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 2.73 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | fall | net6 | 0.3294 | 0.001, 0.02, 0.3 | 2.75 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkpos | 0.3294 | 0.001, 0.02, 0.3 | 3.99 |
| fs | sg13g2_sdfrbp_1 | CLK->Q_N | fall | clkneg | 0.3294 | 0.001, 0.02, 0.3 | 1.75 |
| fs | sg13g2_dllr_1 | GATE_N->Q | rise | qint | 0.3294 | 0.001, 0.02, 0.3 | 7.12 |
| fs | sg13g2_dllr_1 | GATE_N->Q | rise | gnb | 0.3294 | 0.001, 0.02, 0.3 | 1.14 |
| fs | sg13g2_dllr_1 | GATE_N->Q | rise | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 1.06 |
| fs | sg13g2_dllr_1 | GATE_N->Q | fall | qint | 0.3294 | 0.001, 0.02, 0.3 | 5.26 |
| fs | sg13g2_dllr_1 | GATE_N->Q | fall | gnb | 0.3294 | 0.001, 0.02, 0.3 | 0.81 |
| fs | sg13g2_dllr_1 | GATE_N->Q | fall | gnbb | 0.3294 | 0.001, 0.02, 0.3 | 0.62 |
| fs | sg13g2_dllr_1 | GATE_N->Q_N | rise | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 4.66 |
| fs | sg13g2_dllr_1 | GATE_N->Q_N | fall | qint_b | 0.3294 | 0.001, 0.02, 0.3 | 6.98 |
| fs | sg13g2_lgcp_1 | CLK->GCLK | rise | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 6.80 |
| fs | sg13g2_lgcp_1 | CLK->GCLK | fall | int_GATE | 0.3294 | 0.001, 0.02, 0.3 | 4.94 |
