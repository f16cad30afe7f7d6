# Ovlet

Ovlet characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes ECSM crossing-time tables and NLDM Liberty that OpenSTA and Yosys read: delay and slew, setup, hold, recovery, removal and pulse width, internal power and leakage. Every number in its models comes from its own ngspice runs on the kit's transistor netlists. Its own two-dimensional field solver gives the capacitance per length of wire cross-sections on the kit's layer stack. From those capacitances and the ECSM tables it gives the delay of a flop or latch output into a wire with switching neighbours, and CI compares that delay with direct ngspice runs. The reference manual is in `doc/`.

## Set-up

Both commands run from a clone on a machine with the tools listed below, and each makes its own virtual environment under `build/`.

```
make demo
```

characterises `sg13g2_dfrbp_2` CLK to Q at tt, writes `build/demo/lib/tt/sg13g2_dfrbp_2.lib` and `build/demo/ecsm/tt/sg13g2_dfrbp_2.json`, and prints the delay and output slew at 0.1 ns input slew and 0.01 pF load.

```
make test
```

runs the unit and simulation tests, rebuilds the fixed sample (one cell at each corner) from an empty cache, checks the sample's clock arcs at unseen points, rebuilds one arc's stage recordings, runs the coupled-net comparison with OpenSTA's, plays back the delay arcs of every cell at tt, runs `signoff run signoff/ovlet.toml` (with the planted faults) and prints `signoff/pending`. This is what `.ci/run` calls.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 with `venv` | the package and its tests |
| ngspice 45 shared library (`/usr/local/lib/libngspice.so`) | every simulation |
| `ngspice` | the second, independent batch runs of the tests |
| OpenSTA (`sta`) | reading the written Liberty in the tests, and timing the coupled net's SPEF in the coupled-net comparison |
| Yosys | reading each written Liberty and mapping flops and latches to it in the tests |
| `patch` | applying the planted fault in a test |
| `signoff` | the project's sign-off, which judges the committed Liberty against fresh ngspice runs |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | netlists, device models, Liberty headers, LEF and the layer stack (`sg13g2_typ.itf`) |
| Triangle (the `triangle` Python package, installed into the virtual environment) | meshing wire cross-sections |
| PyAMG (the `pyamg` Python package, installed into the virtual environment) | the multigrid preconditioner of the 3D crossover solve |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every cell, corner, arc and part that is not built or not met yet.

## Commands

| Command | Does |
|---|---|
| `ovlet` | the default job of `make demo` |
| `ovlet characterize --cell C --corner K` | simulate a cell's arcs, constraints, energy and leakage and write `ecsm/K/C.json` and `lib/K/C.lib` under `--out`, showing the progress on standard error; `--arc` (such as `CLK->Q` or `setup_rising:D`) limits the arcs and constraints, `--update energy:D` makes only that pin's energy groups again and `--update constraints` grows the index of every constraint table where interpolation misses and searches again any point of the index whose own probe fails, each writing into the model already under `--out` and keeping the rest of the file, and `--quiet` hides the progress |
| `ovlet liberty --cell C --corner K` | write `lib/K/C.lib` under `--out` again from `K/C.json` in `--models`; `--arc` and `--lib-dir` write a view with some tables only |
| `ovlet delay --cell C --arc CLK->Q --slew S --load L` | delay and output slew from the table in `K/C.json` in `--models` |
| `ovlet delay --cell C --arc CLK->Q --slew S --layer Metal2 --length L --receiver sg13g2_dfrbp_2/D --neighbour left=opposite` | delay and output slew into a line with a neighbour line on each side, from the field solver and the ECSM table (Miller mode) or a transistor-level run of the cell's output side driven by its stage recordings (stage mode). Each `--neighbour` is `quiet`, `same`, `opposite`, a ramp such as `left=fall,0.2,0.3` (arrival and slew in ns) or the left line driven by a second cell such as `left=sg13g2_dlhq_1:GATE->Q,opposite,0.1`, and `--width`, `--spacing`, `--pin-cap`, `--edge`, `--mode` and `--other-load` are optional. `--spef FILE` also writes the net as SPEF in fF, for which `--receiver` is needed |
| `ovlet record --cell C --corner K` | run the whole cell at every input slew of its tables and four loads of its other outputs and write the waveforms of each output's cut nodes to `ecsm/K/C.stage.json`; `--arc` records some arcs and replaces them in the file, `--compare` rebuilds and compares with the committed file instead, and `--spread --report FILE` adds the cut's spread over the victim's own load |
| `ovlet check cuts signoff/pending` | run every candidate cut of every output in one deck with the whole cell and fail where the cell table's cut is not the one with the fewest transistors within 1 %; `--report` writes `reports/cuts.md` |
| `ovlet cap --layer Metal2` | Maxwell matrix, ground and coupling per length in aF/µm of a line with neighbours on a layer of the stack; `--width`, `--spacing`, `--neighbours`, `--upper` with `--offset` for a line on the layer above, or `--file` for a cross-section in TOML; `--length` adds totals in fF and the resistance |
| `ovlet cap --report reports/wire-capacitance.md` | write the report of the solver's closed forms, convergence, the routing layers and the comparison with the first reference document |
| `ovlet cap --file crossover.toml` | two lines crossing on adjacent layers, from `[lower]` and `[upper]` tables: each line's per-length value, the excess that the crossing adds to its self-capacitance, and the coupling; `--level N` solves one mesh level only |
| `make crossover-report` | the offline 3D convergence study, `reports/crossover.md`, and the converged values in `tests/cases/crossover_converged.json` |
| `ovlet check pending signoff/pending` | refuse a pending list that names an accuracy gate |
| `ovlet check coupled-net signoff/pending` | compare the coupled-net delay with direct ngspice runs, and OpenSTA's delay on the written SPEF with both, and fail on a missed bound or on a refusal with no pending row. `--kinds` and `--geometry` narrow it, and `--report` writes the report |
| `ovlet check unseen signoff/pending --corner K` | compare the written ECSM and NLDM delay and slew with direct ngspice runs at points that no characterisation simulated, and fail on an error above 5 % or 2 ps or on a cell, corner or arc that the written files lack with no pending row. `--cell`, `--arc` and `--points` narrow it, and `--csv` writes every comparison |
| `ovlet check constraints signoff/pending --corner K` | search every constraint and pulse-width table of the written Liberty at points off its index (the geometric midpoint of the first interval, the midpoint of the last and the two mixed points) and fail where the table lies more than 5 % or 2 ps below the search. `--cell` narrows it and `--csv` writes every comparison |
| `ovlet playback --cell C --arc CLK->Q` | play back the ECSM waveform of each delay arc at three unseen points into D of sg13g2_dfrbp_2 and a kit inverter, and compare every crossing of the net and the receiver's delay with a direct ngspice run of the cell into the same net; it fails on an error above 5 % or 2 ps. `--corner`, `--csv` and `--report` as for the checks |
| `ovlet report --signoff build/signoff/ovlet --unseen FILE.csv --run TEXT` | write histograms of the error of the delay, slew and constraint tables against the kit's tables, sign-off's ngspice runs and the direct runs at unseen points, a Markdown table per corner and source in `--out` (default `reports/errors.md`) and a PNG a corner beside it. `--unseen` is repeatable, at least one source must be given, and `--run` names the runs that made the inputs |

`--models` is the folder that holds `<corner>/<cell>.json`. By default it is the committed `ecsm/` beside the package, so `ovlet delay` and `ovlet liberty` give the same answer from any working folder. A cell, corner, arc or model that is not there ends the command with one line on standard error and a non-zero exit status. The line names what is missing and, where Ovlet can make it, the `ovlet characterize` command that does. A simulation that fails also ends the command with one line, which gives the error of the first failed run and the file under the run folder that holds the deck and the log of every failed run.

The progress of `ovlet characterize` is counted per cell and table, in points done of points planned, and points taken from the cache count as done. On a terminal it is a bar with the elapsed time. Elsewhere (a CI log) exactly one line is written when each table ends, such as `sg13g2_dfrbp_2 tt CLK->Q: 312 of 312 points, 41 s`.

`make coupled-net`, part of `make test`, runs the coupled-net comparison from an empty cache, and `make recordings-rebuild`, also part of it, rebuilds the stage recordings of sg13g2_dfrbp_2 CLK to Q at tt and compares them with the committed ones. `make recordings` writes every stage recording at every corner with `reports/stage-recordings.md`, and `make cuts` runs the cut study into `reports/cuts.md`. `make coupled-net-report` writes `reports/coupled-net.md`, and `make check-miller` and `make check-opensta` are the commands of the planted Miller and SPEF faults. `make playback`, part of `make test`, plays back the delay arcs of every cell at tt, and `make fault-ecsm-swap` with `make check-playback-flop` are the build and command of the planted ECSM fault. `doc/dcalc.rst` describes the calculator.

`reports/wire-capacitance.md` is made by `make wire-report`, which runs on one core in about two minutes. `doc/wire.rst` describes the stack, the mesh and the checks.

The committed `ecsm/` and `lib/` files of a corner are made by `make characterize CORNER=K`, and the report of that run is `reports/characterization-K.md`. The same target writes the corner's part of `lib/sample/`, the views of the tables that the fixed sample rebuilds in CI. `make update CELL=C PARTS='energy:D energy:SCD'` makes some parts of a cell's committed models again at every corner and writes its sample view again. `make unseen` is the CI step of the unseen-point check, and `make unseen-all` checks every table of every corner. `reports/characterization.md` gives the runs of every corner and the unseen-point check, and `reports/errors.md` the error histograms made by `ovlet report`. `make fault-q-driver` is the build of the planted fault, which sign-off runs in its own copy of the project.
