# Wire capacitance

Made by `ovlet cap --report reports/wire-capacitance.md` (ovlet 0.1.0) on 2026-12-20, one process, OMP_NUM_THREADS=1. Every value below is the finest of a uniform refinement in which no reported value moved by more than 0.5 % from the level before, with natural sides and top placed so that doubling their distance moved no value by more than 0.5 %.

## SG13G2 routing layers

A line at minimum width with one neighbour on each side at minimum spacing, on the stack of `sg13g2_typ.itf` over the grounded substrate. Ground and coupling are those of the middle line, and the isolated line has no neighbour. The resistance is the ITF's `RPSQ` over the width.

| Layer | Width (um) | Spacing (um) | Thickness (um) | Bottom (um) | Ground (aF/um) | Coupling left (aF/um) | Coupling right (aF/um) | Total (aF/um) | Isolated line (aF/um) | Resistance (ohm/um) | Level | Elements | CPU of the level (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.16 | 0.18 | 0.42 | 1.480 | 20.51 | 121.45 | 121.45 | 263.41 | 79.42 | 0.688 | 1 | 90684 | 1.1 |
| Metal2 | 0.2 | 0.21 | 0.49 | 2.400 | 17.46 | 123.50 | 123.50 | 264.46 | 71.10 | 0.440 | 1 | 87316 | 1.2 |
| Metal3 | 0.2 | 0.21 | 0.49 | 3.430 | 15.06 | 124.46 | 124.46 | 263.98 | 63.77 | 0.440 | 1 | 92528 | 1.1 |
| Metal4 | 0.2 | 0.21 | 0.49 | 4.460 | 13.65 | 125.03 | 125.03 | 263.71 | 59.12 | 0.440 | 1 | 143472 | 2.4 |
| Metal5 | 0.2 | 0.21 | 0.49 | 5.490 | 12.66 | 125.43 | 125.43 | 263.53 | 55.74 | 0.440 | 1 | 152920 | 2.7 |

## Stack against the LEF

Bottom of each routing layer above the substrate as read from the ITF, beside the `HEIGHT` of `sg13g2_tech.lef`. Measured from Metal1's bottom, the two agree to within 0.12 um on every routing layer. The LEF's heights start 0.55 um above the ITF's substrate, and its metal thicknesses differ from the ITF's.

| Layer | ITF bottom (um) | LEF HEIGHT (um) | ITF above Metal1 (um) | LEF above Metal1 (um) | ITF thickness (um) | LEF THICKNESS (um) |
|---|---|---|---|---|---|---|
| Metal1 | 1.480 | 0.930 | 0.000 | 0.000 | 0.42 | 0.4 |
| Metal2 | 2.400 | 1.880 | 0.920 | 0.950 | 0.49 | 0.45 |
| Metal3 | 3.430 | 2.880 | 1.950 | 1.950 | 0.49 | 0.45 |
| Metal4 | 4.460 | 3.880 | 2.980 | 2.950 | 0.49 | 0.45 |
| Metal5 | 5.490 | 4.880 | 4.010 | 3.950 | 0.49 | 0.45 |
| TopMetal1 | 6.830 | 6.160 | 5.350 | 5.230 | 2 | 2 |
| TopMetal2 | 11.630 | 11.160 | 10.150 | 10.230 | 3 | 3 |

## Comparison with Zhu, Lu and Zhu, Table I

Table I of the first reference document (section III.A) gives measured self-capacitances of Wong et al. for its structures (a) and (b), without a unit and without the structures' dimensions. The values below are a comparison only and no bound applies. Ovlet's values are in fF/um for dimensions chosen here:

- (a): three lines 1.0 um wide and 1.0 um thick at 1.0 um spacing, 1.0 um above the substrate, under a grounded plane at 3.0 um, in a dielectric of relative permittivity 3.9. The value is the self-capacitance (Maxwell diagonal) of the middle line, conductor 2.
- (b): two lines 1.8 um wide and 1.0 um thick, the lower 1.0 um above the substrate and the upper 1.0 um above it, in a dielectric of relative permittivity 3.9 with no top plane. The width follows from the document's statement that the lines overlap for 0 > d > -1.8. d runs from the lower line's right edge to the upper line's left edge. The document does not say which line its values belong to, so both are given, with the lower line's ground capacitance.

| Structure | Measured | FEM of the document | Ovlet, self of line 2 (fF/um) | Level |
|---|---|---|---|---|
| (a) | 0.233 | 0.214 | 0.2113 | 3 |

| Structure | Measured | FEM of the document | Ovlet, self of line 1 (fF/um) | Ovlet, self of line 2 (fF/um) | Ovlet, ground of line 1 (fF/um) | Level |
|---|---|---|---|---|---|---|
| (b) d=0 | 0.105 | 0.119 | 0.2044 | 0.1289 | 0.1404 | 2 |
| (b) d=0.4 | 0.12 | 0.132 | 0.1968 | 0.1226 | 0.1419 | 2 |
| (b) d=0.8 | 0.128 | 0.139 | 0.1904 | 0.1175 | 0.1434 | 2 |
| (b) d=-0.4 | 0.086 | 0.107 | 0.2125 | 0.1357 | 0.1392 | 2 |

As d grows and the overlap falls, Ovlet's self-capacitance of line 1 falls, that of line 2 falls and the ground capacitance of line 1 rises. The measured values rise, while the document's text says that self-capacitance falls as the overlap falls.

## Closed forms

The solver's tests hold the first four cases to 2 % of their closed forms and the last to 10 % of the fit. The plates have side walls at their edges, so there is no fringe and linear elements are exact. The round wires are polygons of 96 sides. The two-wire value is the coupling plus half a wire's ground capacitance, inside a grounded shell of radius 200. The line over a plane is compared with the empirical fit of Sakurai and Tamaru, for a line 1 um wide and thick, 1 um above the plane in a dielectric of 3.9.

| Case | Ovlet (aF/um) | Closed form (aF/um) | Error (%) |
|---|---|---|---|
| plates 2 um wide, 0.5 um of permittivity 3.9 | 138.125 | 138.125 | +0.0000 |
| plates 2 um wide, 0.3 um of 3.9 under 0.2 um of 7.0 | 167.861 | 167.861 | +0.0000 |
| coaxial line, radii 1 and 3 um, permittivity 2.0 | 101.866 | 101.278 | +0.5804 |
| two wires of radius 1 um, 4 um apart, level 1 | 21.299 | 21.122 | +0.8379 |
| line over a plane, against the fit | 136.597 | 136.399 | +0.1456 |

## Convergence

The Metal2 lines of the first table at the margin the domain rule took (23.12 um), at mesh levels 0 to 3 of uniform refinement. Change is the largest relative move of any reported value from the level before.

| Level | Elements | Nodes | Ground, line | Coupling, line to left | Coupling, left to right | Ground, left | Change (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 0 | 21829 | 11204 | 17.460 | 124.058 | 14.271 | 38.212 |  | 0.33 |
| 1 | 87316 | 44239 | 17.464 | 123.500 | 14.243 | 38.130 | 0.453 (coupling line right) | 1.28 |
| 2 | 349264 | 175796 | 17.465 | 123.346 | 14.236 | 38.109 | 0.125 (coupling line right) | 6.71 |
| 3 | 1397056 | 700858 | 17.465 | 123.304 | 14.234 | 38.103 | 0.034 (coupling line right) | 48.71 |

Values in aF/um. `ovlet cap --layer Metal2` reports level 1. On one core its solve of that level took 1.49 s of CPU time, the levels up to it 1.84 s and the domain rule's solves before them 5.28 s.

The whole report took 154 s of wall time.
