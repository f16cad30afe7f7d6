# Review cases on Miller factor, clock-gate setup and internal energy

Three cases raised against the plan were run as ngspice transients of the kit's netlists of sg13g2_dfrbp_2 and sg13g2_lgcp_1. Every deck uses the tt corner (`mos_tt`), 1.2 V, 25 °C, `reltol=1e-4 chgtol=1e-16` and `num_threads=1`. Input edges are straight ramps whose 20 % to 80 % time is the stated slew (0.1 ns for clock, data and gate pins). Delays run from the input's 50 % crossing to the output's 50 % crossing. No number was taken from the kit's Liberty files.

Every deck was run from a scratch folder that holds a copy of the kit's `.spiceinit` (`$REPO` is the clone):

```
mkdir -p /tmp/review && cd /tmp/review
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b $REPO/tests/cases/review/<deck>.sp > <deck>.log 2>&1
```

Raw files, logs and the sweep table are written to the scratch folder. Each deck was also run once more in the scratch folder with the time step halved (0.5 ps), the clock-gate sweep at six of its points (1000, 92, 90, 71, 70 and 69 ps). No crossing moved by more than 0.15 ps (the largest move was at the 70 ps point of the clock-gate sweep, the others moved by less than 0.01 ps) and no supply charge by more than 0.001 fC.

## Summary

| Case | Deck | Run time | Result |
|---|---|---|---|
| 1 Miller factor with a fast neighbour | `tests/cases/review/miller_factor.sp` | 54 s | holds in direction, overstated in size |
| 2 Clock-gate setup without a delay limit | `tests/cases/review/gate_setup.sp` | 139 s | holds |
| 3 Event energy counted on Q and Q_N | `tests/cases/review/internal_energy.sp` | 22 s | holds |

## Case 1: Miller factor with a fast neighbour

Nine copies of sg13g2_dfrbp_2 share one reset, one data line held high and one rising clock edge, and each drives its own load on Q (Q_N open). The coupled victims have 10 fF to ground and 10 fF to a neighbour node. The neighbour is an ideal 20 ps ramp (33.3 ps from rail to rail) that starts at 2.328 ns, the time at which the victim with a quiet neighbour (20 fF lumped) leaves 2 % of the swing. That time was taken from a first run of the same deck, and the final run reproduces it. The falling neighbour ends at 2.361 ns, 36 ps before the victim's 50 % crossing. The mirror neighbour is a B-source equal to VDD minus the victim.

| Q load | CLK to Q rise (ps) | Matching C_eff (fF) | Effective k |
|---|---|---|---|
| 0 fF lumped (k = -1) | 252.63 | | |
| 10 fF lumped (k = 0) | 274.72 | | |
| 20 fF lumped (k = 1) | 289.87 | | |
| 30 fF lumped (k = 2) | 304.09 | | |
| 40 fF lumped (k = 3) | 318.08 | | |
| 50 fF lumped | 331.99 | | |
| 10 + 10 fF, mirror neighbour | 304.09 | 30.0 | 2.00 |
| 10 + 10 fF, fast falling neighbour | 314.21 | 37.2 | 2.72 |
| 10 + 10 fF, fast rising neighbour | 268.03 | 7.0 | -0.30 |

C_eff is read from the lumped delays by linear interpolation, and k follows from C_eff = 10 fF + k · 10 fF. The mirror neighbour reproduces the 30 fF lumped delay to 0.01 ps. The victim with the falling neighbour is pulled to -76 mV at 2.347 ns before it rises.

Holds in direction but not in size, because with a fast opposite neighbour k = 2 gives a delay 10.1 ps (3.2 %) short while the effective factor is 2.72 rather than 3, and a fast same-direction neighbour gives -0.30 rather than -1.

With the same-direction neighbour, k = 0 is 6.7 ps long and k = -1 is 15.4 ps short. The charge argument assumes that the pull-up alone supplies the coupled charge. The victim dips to -76 mV as the neighbour falls, which indicates that the pull-down transistor still conducts at the start of motion and part of the coupled charge is drawn through VSS instead (the current split was not measured). Note that the 10.1 ps error falls inside the plan's 5 % bound only because the 253 ps intrinsic delay of this cell dominates. The load-dependent part of the delay is 51.5 ps with k = 2 against 61.6 ps measured, 16 % short. The plan's direct-run comparison drives neighbours that are quiet, equal or mirrored, so it cannot show this error. Only the realistic case, with a second cell as neighbour, can.

## Case 2: Clock-gate setup without a delay limit

One sg13g2_lgcp_1 drives 10 fF on GCLK. The first clock pulse (rising at 1 ns) is blocked with GATE low. GATE then rises ahead of the second clock rising edge (50 % crossing at 4.083 ns), and the separation is the time from GATE's 50 % crossing to that of CLK. A `.control` loop sweeps the separation (1000, 500, 200, 150 ps, then 120 to 72 ps in 2 ps steps, then 71 to 60 ps in 1 ps steps) and writes one line per point to `gate_setup.txt` in the scratch folder. Push-out is taken against the point with GATE 1 ns early.

| Separation (ps) | CLK to GCLK (ps) | Push-out (ps) | Push-out (%) | GCLK high width (ps) | GCLK peak (V) |
|---|---|---|---|---|---|
| 1000 | 129.11 | 0 | 0 | 990.5 | 1.235 |
| 500 | 128.83 | -0.28 | -0.2 | 990.8 | 1.235 |
| 200 | 127.10 | -2.00 | -1.6 | 992.5 | 1.235 |
| 120 | 130.39 | 1.28 | 1.0 | 989.2 | 1.235 |
| 100 | 136.49 | 7.38 | 5.7 | 983.1 | 1.235 |
| 94 | 140.14 | 11.03 | 8.5 | 979.5 | 1.235 |
| 92 | 141.66 | 12.55 | 9.7 | 977.9 | 1.235 |
| 90 | 143.38 | 14.28 | 11.1 | 976.2 | 1.235 |
| 86 | 147.72 | 18.61 | 14.4 | 971.9 | 1.235 |
| 80 | 158.77 | 29.66 | 23.0 | 960.8 | 1.235 |
| 76 | 173.66 | 44.56 | 34.5 | 945.9 | 1.235 |
| 72 | 209.09 | 79.98 | 61.9 | 910.5 | 1.235 |
| 71 | 230.52 | 101.42 | 78.6 | 889.1 | 1.235 |
| 70 | 274.76 | 145.65 | 112.8 | 844.8 | 1.235 |
| 69 | no pulse | | | | 0.0013 |
| 60 | no pulse | | | | 0.0012 |

GCLK first fails to pass at 69 ps. Every passing point gives a full pulse, and every failing point stays below 1.4 mV, so no probe sees a glitch anywhere near 10 % of the swing. The blocked first pulse stays below 1.2 mV in every run.

Holds, because the plan's criterion accepts the 70 ps point, where GCLK rises 145.7 ps (113 %) late and its high pulse is 146 ps short.

The setup search would therefore settle between 69 and 70 ps. A 10 % push-out limit (142.0 ps) is crossed at a separation of 91.6 ps (interpolated between 92 and 90 ps), which is 22 ps more setup. Note that the reference itself depends on how early GATE arrives. It is 2 ps shorter at 200 ps than at 1 ns, so the ample-margin point must be fixed before a push-out limit is applied.

## Case 3: Event energy counted on Q and Q_N

One sg13g2_dfrbp_2 with 10 fF on Q and on Q_N is reset, then clocked three times (CLK slew 0.1 ns): at 2 ns with D = Q = 0, at 7 ns capturing a 1 (Q rises in 265.2 ps, Q_N falls in 208.3 ps), and at 11 ns with D = Q = 1. The supply charge of VDD is integrated over 1.5 ns from the start of each clock ramp, and leakage is the mean supply current from 12.5 to 13.0 ns (CLK high, Q = 1, the state after the capture), 5.00 nA. The load share is the C·V² of 14.4 fJ drawn from VDD to charge the 10 fF on Q. The 10 fF on Q_N discharges into VSS and draws nothing from VDD in this event.

| CLK rising edge | Supply charge (fC) | Supply energy (fJ) | Leakage (fJ) | Load share (fJ) | Internal energy (fJ) |
|---|---|---|---|---|---|
| D = Q = 0, no output change | 6.015 | 7.218 | 0.009 | 0 | 7.209 |
| capture of 1 (Q rises, Q_N falls) | 37.567 | 45.080 | 0.009 | 14.400 | 30.671 |
| D = Q = 1, no output change | 6.022 | 7.227 | 0.009 | 0 | 7.218 |

An STA tool adds the CLK pin's internal energy on every clock edge and each output's internal energy on every output transition. If the CLK to Q and CLK to Q_N tables each held the whole event and the CLK pin held the clock-only energy, the capture would be counted as follows.

| Table | Energy added (fJ) |
|---|---|
| CLK pin, clock-only | 7.21 |
| CLK to Q, whole event | 30.67 |
| CLK to Q_N, whole event | 30.67 |
| Sum | 68.55 |
| Event from the supply | 30.67 |

Holds, because the sum is 2.24 times the event (37.9 fJ over).

A single output table holding the whole event would still count the clock part twice (37.88 fJ against 30.67 fJ, 23 % over). The tables add up to the event only if the output tables together hold the event less the clock-only energy, for example 11.73 fJ each on Q and Q_N. The plan defines the energy of each output arc and of the clock pin but gives no rule for dividing one event between two outputs and the clock pin.

## Not run

The Miller case was run for one neighbour start time and one CLK slew, and for sg13g2_dfrbp_2 only. The clock-gate sweep covers GATE rising only (no GATE falling, no hold) at one CLK slew. A lumped reference below 0 fF (a controlled source giving -10 fF) was tried in a first version of `tests/cases/review/miller_factor.sp` and dropped, because the net node capacitance became negative and the transient stopped. It is not needed, since no effective k fell below -1. Other corners, other cells and the other Liberty conventions for the load share (half of C·V² per transition measured on both supplies) were not run.
