# Crossover capacitance

Made by `ovlet cap --crossover-report reports/crossover.md --record tests/cases/crossover_converged.json` (ovlet 0.1.0) on 2026-12-21, OMP_NUM_THREADS=1, on 1 core that the process could use. Each mesh level was solved in a process of its own, one after the other, and its peak resident memory includes about 0.1 GiB of Python and libraries.

Two lines at minimum width cross at right angles on adjacent layers of `sg13g2_typ.itf`. The lower line runs along x and the upper along y, and the box reaches the margin past the crossing on every side and above the upper line. Its sides and top are natural boundaries, so each line runs on as if mirrored there. The box is centred on the crossing and is solved as a quarter between two mirror planes. The excess of a line is its self-capacitance in the box less that of the same line alone in the same box on the same grid, which is the box's length times the line's per-length value. The coupling of two crossing lines has no per-length part, so all of it is excess. A line of length l that crosses the other once has a self-capacitance of l times its per-length value plus its excess.

## Metal1 under Metal2

Domain rule at mesh level 1, the reach of the box past the crossing doubled until no reported value moved by more than 0.5 %:

| Margin (um) | Excess, lower (aF) | Excess, upper (aF) | Coupling (aF) | Change (%) |
|---|---|---|---|---|
| 5.64 | 87.930 | 75.922 | 236.428 |  |
| 11.28 | 76.939 | 67.716 | 250.111 | 14.285 (excess lower) |
| 22.56 | 73.185 | 64.830 | 254.124 | 5.130 (excess lower) |
| 45.12 | 72.494 | 64.309 | 254.870 | 0.953 (excess lower) |
| 90.24 | 72.376 | 64.221 | 254.824 | 0.162 (excess lower) |

Uniform refinement at the accepted margin of 45.12 um:

| Level | Nodes | Elements | Excess, lower (aF) | Excess, upper (aF) | Coupling (aF) | Change (%) | CPU (s) | Peak memory (GiB) | CG iterations |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 14904 | 75582 | 74.857 | 66.468 | 262.208 |  | 0.8 | 0.29 | 15 |
| 1 | 111475 | 604656 | 72.494 | 64.309 | 254.870 | 3.357 (excess upper) | 5.2 | 0.30 | 14 |
| 2 | 861741 | 4837248 | 71.716 | 63.601 | 252.593 | 1.113 (excess upper) | 45.7 | 0.85 | 16 |
| 3 | 6775609 | 38697984 | 71.439 | 63.352 | 251.847 | 0.394 (excess upper) | 589.0 | 5.94 | 23 |

Between the last two levels the largest change is 0.394 % (excess upper), and the changes shrink from level to level. The study's rule, under 0.5 % and shrinking, is met.

Per-length self-capacitance of each line alone, from the 2D solver's converged extraction and from the box's own grid at level 3 (the box's total for the line alone over its length):

| Line | 2D solver (aF/um) | Box grid (aF/um) | Difference (%) | Box length (um) |
|---|---|---|---|---|
| lower | 79.416 | 79.686 | +0.34 | 90.44 |
| upper | 71.104 | 71.255 | +0.21 | 90.40 |

## Metal2 under Metal3

Domain rule at mesh level 1, the reach of the box past the crossing doubled until no reported value moved by more than 0.5 %:

| Margin (um) | Excess, lower (aF) | Excess, upper (aF) | Coupling (aF) | Change (%) |
|---|---|---|---|---|
| 6.08 | 135.721 | 117.427 | 308.445 |  |
| 12.16 | 115.492 | 102.165 | 335.060 | 17.515 (excess lower) |
| 24.32 | 107.537 | 95.783 | 343.084 | 7.398 (excess lower) |
| 48.64 | 105.890 | 94.460 | 344.186 | 1.555 (excess lower) |
| 97.28 | 105.638 | 94.263 | 344.174 | 0.238 (excess lower) |

Uniform refinement at the accepted margin of 48.64 um:

| Level | Nodes | Elements | Excess, lower (aF) | Excess, upper (aF) | Coupling (aF) | Change (%) | CPU (s) | Peak memory (GiB) | CG iterations |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 13932 | 70788 | 109.091 | 97.509 | 354.367 |  | 0.7 | 0.30 | 15 |
| 1 | 104125 | 566304 | 105.890 | 94.460 | 344.186 | 3.228 (excess upper) | 5.2 | 0.30 | 15 |
| 2 | 804609 | 4530432 | 104.824 | 93.451 | 341.009 | 1.080 (excess upper) | 45.0 | 0.75 | 16 |
| 3 | 6325153 | 36243456 | 104.437 | 93.090 | 339.963 | 0.388 (excess upper) | 558.8 | 5.36 | 24 |

Between the last two levels the largest change is 0.388 % (excess upper), and the changes shrink from level to level. The study's rule, under 0.5 % and shrinking, is met.

Per-length self-capacitance of each line alone, from the 2D solver's converged extraction and from the box's own grid at level 3 (the box's total for the line alone over its length):

| Line | 2D solver (aF/um) | Box grid (aF/um) | Difference (%) | Box length (um) |
|---|---|---|---|---|
| lower | 71.104 | 71.269 | +0.23 | 97.48 |
| upper | 63.773 | 63.856 | +0.13 | 97.48 |

## Comparison with Zhu, Lu and Zhu, Table I

Table I of the first reference document (section III.A) gives for its structure (c), crossing lines in one dielectric, the self-capacitance of conductor 1 as 0.736 (semi-empirical), 0.8044 (FEM of the document), 0.818 (measured), with no unit and no dimension. The values below are a comparison only and no bound applies. Ovlet's lines here are 1 um wide and 1 um thick, the lower 1 um above the substrate and the upper 1 um above the lower, in a dielectric of relative permittivity 3.9 with no top plane, as for structures (a) and (b) in `reports/wire-capacitance.md`.

| Ovlet value | Value |
|---|---|
| per-length self-capacitance of line 1, 2D solver (fF/um) | 0.1366 |
| excess self-capacitance of line 1 at the crossing (fF) | 0.1809 |
| coupling of the two lines (fF) | 0.5413 |
| self-capacitance of line 1 over the box's 193.0 um (fF) | 26.5937 |
| margin (um) and mesh level | 96, level 3 |

The last change between mesh levels there was 0.358 % (excess 2).

The whole report took 1947 s of wall time.
