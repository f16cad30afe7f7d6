Coupled-net delay
=================

``ovlet delay`` with a wire gives the delay and output slew of a cell arc that drives a victim net coupled to two neighbour lines. The capacitances of the net come from the field solver, and the behaviour of the driver comes from the ECSM table of the arc at tt. A neighbour that is still, follows the victim or mirrors it is handled by the Miller mode, which reads the table at an effective load. A neighbour that moves as a ramp with its own arrival and slew, or a neighbour line driven by a second cell, is handled by the stage mode, which simulates the output side of the cell at transistor level and takes the front of the cell from recorded waveforms. The code is in ``ovlet/dcalc/``. Inside the package loads are in pF and times in ns, as in the ECSM files, and the command prints fF and ps.

Net
---

The victim is a straight line on one metal, given by layer, length, width and spacing, with one neighbour line on each side at the same spacing. The neighbours are named ``left`` and ``right``. Width and spacing default to the minimum of the layer. ``wire_net`` in ``ovlet/dcalc/net.py`` runs the solver of ``ovlet cap`` (``doc/wire.rst``) on this three-line cross-section and multiplies the ground and coupling capacitances per length (aF/µm) by the length.

The capacitance of the receiving pin is either given with ``--pin-cap`` in pF or read with ``--receiver CELL/PIN`` from Ovlet's Liberty of that cell, ``lib/<corner>/<cell>.lib`` in the folder that holds the models folder. ``ovlet delay`` takes the ``capacitance`` of the pin. The reader can return ``rise_capacitance`` or ``fall_capacitance`` when it is given an edge, but the command does not pass one.

The quiet total C_tot of the net is the pin capacitance, the ground capacitance of the wire and both couplings. The wire resistance is the ``RPSQ`` of the layer in the ITF times the length over the width. Metal2 has 0.088 Ω per square, so 100 µm at 0.2 µm is 44 Ω. The wire is treated as a lumped capacitance, and its resistance enters only the product R_wire × C_eff, which every result reports. A result is flagged when that product exceeds 1 % of the cell delay.

Miller mode
-----------

Each neighbour is quiet, switches the same way as the victim or switches opposite to it, which gives a Miller factor k of 1, 0 or 2. A neighbour that is not given is quiet. The cell is taken to drive

.. code-block:: text

   C_eff = C_pin + C_ground + Σ k_i C_couple,i

and the delay, the slew and the crossing of every fraction are read from the ECSM table at (input slew, C_eff) by its bilinear interpolation. A point off the grid of the table is refused, and so is a ramp neighbour.

Stage mode
----------

The ECSM table records how the output moves into a plain load, and it says nothing about how the cell answers a neighbour that pushes the output off those trajectories. The stage mode therefore keeps the output side of the cell at transistor level. Each output has a cut, a set of internal nodes named in the cell table (``CellSpec.cuts`` in ``ovlet/characterize/cells.py``). ``region`` in ``ovlet/dcalc/cut.py`` takes from the kit netlist every transistor of the output's connected part once the cut nodes, the rails and the input pins are taken out, with the lines exactly as the netlist writes them. The reduced deck (``ovlet/decks/stage.sp``, built by ``stage_point`` in ``ovlet/dcalc/stage.py``) holds that subcircuit and drives each cut node, and each input pin that the region touches, with a PWL source of its recorded waveform. The output drives the victim net, any other output inside the region drives its own load, and each neighbour node is an ideal source (quiet, equal, mirror or ramp) or the output of a second cell's reduced deck. A ``.nodeset`` of every inside node from the recording puts the latches of the region in the recorded state. One ngspice run of the reduced deck for each edge, through the libngspice session and result cache of the characterisation, gives the victim's crossings, each fraction taking its last crossing in the window as in the direct runs.

Cuts
   Each cut was chosen by ``ovlet check cuts`` (``make cuts``, report ``reports/cuts.md``). For each candidate cut one deck holds a quiet cell at the recordings' victim load, the whole cell driving the coupled net, and the reduced deck driving a copy of that net with its cut nodes copied from the quiet cell by voltage-controlled sources, so the cut's own error is seen apart from the recordings. The cases are the coupling geometry at 0.0966 ns input slew with both lines ramps of 10, 20 or 100 ps, the same way or opposite, before, during or after the victim's edge, and for a cell with two outputs a 20 ps ramp on the other output's own net. The cut taken is the one with the fewest transistors whose worst delay and slew errors lie within 1 %, leaving the rest of the 5 % bound to the recordings. The check fails when the cell table names another cut or another swing. The committed report was written on 2026-12-21 from the result cache of two earlier runs of the same study that day, which simulated its 1152 decks on 8 workers (912 of them in 699 s, then the 10 ps cases).

.. list-table:: Cuts at tt, from reports/cuts.md
   :header-rows: 1
   :widths: 16 8 22 10 12 16 16

   * - Cell
     - Output
     - Cut
     - Transistors
     - Outputs inside
     - Worst delay
     - Worst slew
   * - sg13g2_dfrbp_2
     - Q
     - net4, clkpos, clkneg
     - 16
     - Q, Q_N
     - +0.11 % (rise, Q_N net same 20 ps before)
     - +0.32 % (fall, Q_N net same 20 ps before)
   * - sg13g2_dfrbp_2
     - Q_N
     - net6, clkpos, clkneg
     - 23
     - Q, Q_N
     - −0.04 % (fall, opposite 20 ps during)
     - −0.21 % (fall, opposite 10 ps after)
   * - sg13g2_dfrbpq_1
     - Q
     - net5
     - 4
     - Q
     - +0.14 % (rise, same 100 ps before)
     - +0.14 % (fall, same 100 ps before)
   * - sg13g2_sdfrbp_1
     - Q
     - net5
     - 4
     - Q
     - +0.22 % (rise, Q_N net same 20 ps before)
     - +0.17 % (rise, same 100 ps before)
   * - sg13g2_sdfrbp_1
     - Q_N
     - net6, clkpos, clkneg
     - 23
     - Q, Q_N
     - −0.02 % (fall, opposite 100 ps after)
     - −0.04 % (fall, opposite 20 ps after)
   * - sg13g2_dlhq_1
     - Q
     - qint, GATE_BB, GATE_B
     - 8
     - Q
     - +0.12 % (rise, same 100 ps before)
     - +0.12 % (fall, same 100 ps before)
   * - sg13g2_dllr_1
     - Q
     - qint, gnb, gnbb
     - 14
     - Q, Q_N
     - +0.07 % (fall, same 100 ps before)
     - +0.12 % (rise, same 100 ps before)
   * - sg13g2_dllr_1
     - Q_N
     - qint_b
     - 4
     - Q_N
     - +0.11 % (fall, Q net same 20 ps before)
     - +0.17 % (fall, same 100 ps before)
   * - sg13g2_lgcp_1
     - GCLK
     - int_GATE
     - 6
     - GCLK
     - +0.03 % (rise, same 100 ps before)
     - +0.03 % (rise, same 100 ps before)

   A one-stage cut (net1 of the flop's Q, qint_b of the latches' Q, net3 of GCLK) misses the slew for a fast neighbour, because its node moves from the recording through the output stage's gate-drain capacitance. Q_N of the flops is one stage from net5, the slave latch's node, so its cut must reach the master latch. A cut that leaves the other output outside the region ignores a neighbour on that output's net, and the study's cases with such a neighbour measure what that costs.

Swing
   The study's 10 ps ramps push the victim up to 0.73 of vdd beyond a rail, further than any case of the comparison. Each cut carries the largest excursion of its study, rounded down to 0.01, and a stage run whose victim (or second cell) goes further beyond a rail is refused, because the cut was not measured there.

Recordings
   ``ovlet record`` runs the whole cell in the characterisation's own testbench at every input slew of the table's slew index and at four loads of the other outputs (open, the third load of the table's load index, its middle and its largest load), with the victim at 20 fF, and keeps the waveforms of the cut nodes and of the input pins the region touches. An arc with several side states takes at each point the state whose victim crosses its middle last, as the tables do. Each waveform is kept from 50 ps before the input ramp to the end of the edge's window, in ns from the input's 50 % crossing, reduced to the points that keep every sample within 0.03 % of vdd, and written as whole steps of 10 fs and 1e-4 of vdd. The files are ``ecsm/<corner>/<cell>.stage.json`` (format ``ovlet-stage-recordings``, version 2, with the command that made them). Each arc of a cell with two outputs also carries its c0 at every input slew (see Interpolation), so a file holds everything its lookup needs. A file of another version, or one whose c0 is missing, garbled, or not positive and finite, is refused with one line that names the file. The 30 files of the six cells at the five corners hold 6.4 MB. ``make recordings`` writes all of them and ``reports/stage-recordings.md``, which gives the runs, time and spread of the committed ones. In CI ``make recordings-rebuild`` rebuilds sg13g2_dfrbp_2 CLK to Q at tt and fails when any sample moves by more than 2 mV per volt of vdd.

Interpolation
   Between recordings the stage mode interpolates linearly in input slew. Between two loads C of the other output it interpolates linearly in u = C / (C + c0), where c0 is the other output's intrinsic slew divided by its slew per pF. ``ovlet record`` takes c0 from the other output's own ECSM table at the same corner, input pin and condition and at the opposite edge, at each input slew of the index, from the slews at the first and third loads of that table. For sg13g2_dfrbp_2 CLK to Q at tt and 0.0966 ns, c0 is 10.22 fF for Q falling and 14.85 fF for Q rising. Each slew's row of recordings is blended with its own c0. Each waveform is resampled at 1000 equal steps of its cumulative voltage travel, so two monotonic edges blend into the edge whose crossing time at every level is the weighted blend of theirs, as in the bilinear interpolation of an ECSM table, and flat stretches keep their length. A slew or load outside the recorded index is refused, never clamped.

   The cut nodes depend on the other output's edge rate, and strongly so at light loads. In sg13g2_dfrbp_2 the cut node net4 reaches net5 through the slave latch's transmission gate, and net5 drives the large output inverter of Q_N, which kicks it back with a strength set by Q_N's edge rate, roughly 1 / (C + c0). Take Q falling at 0.0966 ns into the coupling geometry, with the left line falling at 0.215 ns with a 20 ps slew and the right line quiet. Direct runs give an output slew of 49.38 ps with Q_N open, 41.82 ps with Q_N at the quiet total of 28.17 fF, 40.24 ps at 78 fF and 39.42 ps at 600 fF. A straight line in C from open to 78 fF puts the slew at 28.17 fF at 46.08 ps, and one in u at 41.79 ps. The first recordings were made at open, 78 fF and 600 fF and blended linearly in C, which put net4 19.3 mV above a recording made at 28.17 fF. For this case the stage mode gave 226.69 ps and 43.04 ps against 225.99 ps and 41.82 ps of the direct run (slew +2.9 %), and for its rising mirror (left line rising at 0.2563 ns) a slew of 39.72 ps against 37.42 ps (+6.15 %, outside the bound). A recording made at exactly 28.17 fF gave the direct figures within 0.02 ps. The same blend gave sg13g2_dllr_1 GATE_N to Q_N, whose cut leaves Q outside the reduced deck, slew errors of +5.97 % rising and +7.70 % falling with one moving line the same way. With the third load and the blend in u the stage mode gives 225.94 ps and 41.85 ps for the case (slew +0.09 %), 260.62 ps and 37.53 ps for the mirror against 260.57 ps and 37.42 ps (+0.29 %), and the latch within 0.02 %.

Other outputs
   ``--other-load`` gives the load on the other outputs. Its default is the tables' convention, every output at the net's quiet total, and the command prints which was used. Q of sg13g2_dfrbp_2 rising takes 290.1 ps with Q_N open and 273.8 ps with Q_N at the 28.17 fF quiet total, so the recordings are looked up at that load. An other output inside the region drives its load in the reduced deck, and one outside reaches the victim only through the recordings.

Second cell
   A neighbour line driven by a second cell is a second reduced deck in the same run, from that cell's own recordings at its input slew and offset, with its own ground in the three-line cross-section, the receiving pin and its coupling to the right line, held quiet, and no line beyond it. Both victims and their coupling are solved together, so there is no outer iteration.

Neighbour moving before the edge
   A neighbour can be halfway through its swing when the victim's input edge starts, and the victim is then still recovering from its push. The state of the victim is therefore checked where the cell's own sequence set it, at the start of the first neighbour ramp when that lies before the input ramp, and the crossings are searched from there, in the stage runs and in the direct runs alike. A fraction that the push crossed for the last time before the edge takes that crossing, which can lie before the input's 50 % crossing. For sg13g2_lgcp_1 falling at 0.0402 ns into 139.2 µm of Metal4 with a falling neighbour at −0.098 ns and 0.182 ns, GCLK is below 90 % of vdd when the input ramp starts and its 2 % and 10 % crossings come at −234 and −38 ps. The stage mode gives 136.03 ps and 124.87 ps, a direct run 136.04 ps and 124.86 ps.

Quiet check
   With every neighbour quiet and the other outputs at the tables' convention the stage mode must give the ECSM table's crossings at the total load within 1 % or 1 ps, at every fraction. ``tests/test_stage_quiet.py`` checks it at a grid point (0.0966 ns, 23.9 fF) and off the grid (0.13 ns, 35 fF) for sg13g2_dfrbp_2 CLK to Q, and off the grid (0.13 ns, 18 fF) for sg13g2_dlhq_1 GATE to Q and sg13g2_lgcp_1 CLK to GCLK, both edges, and holds the same runs to the whole cell at the same point within the same bound. Every case meets the whole cell. sg13g2_lgcp_1 GCLK falling misses the table by 1.3 % at 2, 10 and 20 %, where the whole cell agrees with the stage mode within 0.02 ps, so the miss is the table's bilinear interpolation at that point. It stands on ``signoff/pending`` as ``cases:stage-quiet/sg13g2_lgcp_1/CLK->GCLK/fall``.

The command
-----------

``--cell``, ``--arc`` and ``--slew`` (ns) are required, as for a lumped load. ``--layer`` selects the wire.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Option
     - Meaning
     - Default
   * - ``--load``
     - lumped load in pF, for the delay without a wire, and refused together with ``--layer``
     - none
   * - ``--edge``
     - output edge, ``rise`` or ``fall``
     - both
   * - ``--layer``
     - metal of the victim line, such as ``Metal2``
     - none
   * - ``--length``
     - line length in µm
     - required with ``--layer``
   * - ``--width``
     - line width in µm
     - minimum width of the layer
   * - ``--spacing``
     - spacing to both neighbours in µm
     - minimum spacing of the layer
   * - ``--receiver``
     - receiving pin as ``CELL/PIN``, read from Ovlet's Liberty
     - one of ``--receiver`` and ``--pin-cap`` is required
   * - ``--pin-cap``
     - receiving pin capacitance in pF
     - as above
   * - ``--neighbour``
     - ``NAME=quiet``, ``NAME=same`` or ``NAME=opposite``, a ramp ``NAME=rise,ARRIVAL,SLEW`` or ``NAME=fall,ARRIVAL,SLEW``, or the left line driven by a second cell ``left=CELL:ARC,same,OFFSET[,SLEW]`` or ``left=CELL:ARC,opposite,OFFSET[,SLEW]``, given at most once for each of ``left`` and ``right``
     - quiet
   * - ``--mode``
     - ``miller`` or ``stage``
     - ``stage`` when a neighbour is a ramp or a second cell, else ``miller``
   * - ``--other-load``
     - stage mode: load in pF on the other outputs of the cell, as ``PF`` for all of them or ``PIN=PF``, and on a second cell's as ``left.PIN=PF``, repeatable
     - the net's quiet total, the tables' convention
   * - ``--cache``, ``--run-root``
     - stage mode: result cache and run folders
     - ``$OVLET_CACHE`` or ``build/cache``, ``build/delay``

The arrival of a ramp is its 50 % crossing in ns after the 50 % crossing of the victim's input, and may be negative. Its slew, which must be positive, is measured between the slew thresholds of the library (20 % and 80 %). A second cell's offset is its input's 50 % crossing after the victim's, and its input slew defaults to the victim's. With ``same`` its output edge follows the victim's, and with ``opposite`` it makes the other edge. The stage mode takes unconditional arcs and the recordings of the corner under the models folder.

.. list-table:: Result columns
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Value
   * - ``delay ps``
     - crossing of the output threshold (50 %) after the input's 50 % crossing
   * - ``slew ps``
     - 20 % to 80 % time times ``slew_derate_from_library``
   * - ``C_eff fF``
     - the load the table was read at in the Miller mode, ``-`` in the stage mode
   * - ``k left``, ``k right``
     - Miller factor of each neighbour in the Miller mode, ``-`` in the stage mode
   * - ``R C_eff ps``
     - R_wire × C_eff (the quiet total in the stage mode), marked ``over 1 % of the delay`` when flagged

Below these the crossings of all eleven fractions are printed for each edge. A refusal ends the command with one line on standard error and exit status 1, and an option that does not fit ends it with status 2. When a run of ngspice fails, the line gives its error and the file under the run root (``--run-root``) that holds the deck and the log of every failed run.

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour left=opposite
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, miller mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=opposite
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     299.85     91.11    40.517     2.00     1.00       1.783
     fall     265.02     71.54    40.517     2.00     1.00       1.783
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  229.96  245.89  259.99  273.05  286.18  299.85  314.51  330.96  351.10  381.23  444.26
        fall  206.10  219.23  231.55  242.81  253.85  265.02  276.60  288.97  303.08  322.30  359.23

A falling ramp on the left line, with its 50 % crossing 0.2 ns after that of the input and a slew of 0.3 ns, in the stage mode (run on 2026-12-21 with the committed recordings):

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour left=fall,0.2,0.3
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, stage mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=fall,0.2,0.3
     other output Q_N: 28.167 fF (the tables' convention, the net's quiet total)
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     293.12     72.85         -        -        -       1.239
     fall     247.49     52.01         -        -        -       1.239
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  238.43  250.16  261.48  271.91  282.32  293.12  304.74  317.88  334.33  360.69  455.94
        fall  195.68  211.40  222.13  231.03  239.34  247.49  255.75  264.43  274.14  286.89  307.66
     the stage mode reads no C_eff; R C_eff uses the net's quiet total

The left line driven by sg13g2_dlhq_1, whose GATE opens 0.1 ns after the victim's clock and whose Q moves opposite to the victim, both reduced decks in one run:

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour 'left=sg13g2_dlhq_1:GATE->Q,opposite,0.1'
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, stage mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=sg13g2_dlhq_1:GATE->Q,opposite,0.1
     other output Q_N: 28.167 fF (the tables' convention, the net's quiet total)
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     279.67     89.38         -        -        -       1.239
     fall     247.55     49.98         -        -        -       1.239
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  228.02  240.79  251.15  259.98  269.06  279.67  293.22  311.53  340.53  411.51  484.50
        fall  204.43  214.87  224.28  232.49  240.15  247.55  255.04  263.33  274.27  296.63  452.28
     crossings of the left line, driven by sg13g2_dlhq_1, after the victim's input's 50 % crossing, ps:
        fall  313.69  323.15  334.51  345.59  356.60  367.73  379.23  391.60  406.05  427.29  478.33
        rise  312.66  321.99  333.68  345.61  357.98  371.04  385.23  401.40  421.63  452.93  520.83
     the stage mode reads no C_eff; R C_eff uses the net's quiet total

SPEF
----

``ovlet delay ... --spef FILE`` also writes the victim net as IEEE 1481 SPEF, so that a static timing analyser can time the same net. ``--spef`` needs ``--receiver``, because the file names the receiving pin. The writer is ``ovlet/dcalc/spef.py``.

The net is written as a lumped capacitance in fF. The ground part of the wire sits on the driver's output pin, and each neighbour with a Miller factor of 1 (quiet) has a ``*CAP`` coupling entry between that pin and the neighbour's net, named ``left`` or ``right``. A neighbour with any other factor is written decoupled, with k times its coupling added to the ground part, because OpenSTA 3.1.0 takes every non-zero ``-coupling_reduction_factor`` as 1. Read back on 2026-12-21 with factors 0.5, 1 and 2, the SPEF of the coupling geometry (24.70 fF of coupling) gave 28.17 fF of net capacitance each time, and 3.47 fF with factor 0. A ramp neighbour keeps its coupling entry, since its factor is not a constant.

.. list-table:: Contents of the written SPEF
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Written as
   * - units
     - ``*T_UNIT 1 NS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM``
   * - pin capacitance
     - ``*DESIGN_FLOW "PIN_CAP NONE"``, because the analyser takes the receiving pin's capacitance from its Liberty; the writer can also include it (``PIN_CAP INPUT_ONLY``) on the receiver's pin node
   * - design and nets
     - ``*DESIGN "coupled_<cell>_<output>"``, the victim ``victim``, the driver instance ``driver`` and the receiver instance ``receiver``, as in ``ovlet/tcl/coupled_net.v``
   * - ``*CONN``
     - the driver's output (``O``) and the receiver's input (``I``), each with its cell
   * - ``*CAP``
     - the ground part on the driver's pin, then one coupling entry per quiet neighbour
   * - ``*RES``
     - one 0 Ω resistor from the driver's pin to the receiver's pin
   * - comments
     - the arc, the mode, the wire, the neighbours and the wire resistance that is left out

The 0 Ω resistor is needed because OpenSTA reduces a net from its driver through resistors. In a run of 2026-12-21 with the receiver's pin unconnected, OpenSTA 3.1.0 left its pin capacitance out of the load (26.45 fF instead of 28.17 fF for the coupling geometry) with or without ``-pin_cap_included``. With the resistor it adds the pin capacitance from the Liberty, or leaves it out when ``read_spef -pin_cap_included`` is given. The wire's own resistance is not written, since release one treats the wire as lumped.

The first example above with ``--spef build/victim.spef`` adds the line ``wrote build/victim.spef: 38.796 fF on net victim, without the receiving pin (sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib)`` and writes:

.. code-block:: text

   *SPEF "IEEE 1481-1998"
   *DESIGN "coupled_sg13g2_dfrbp_2_Q"
   *DATE "Mon Dec 21 05:41:41 2026"
   *VENDOR "ovlet"
   *PROGRAM "ovlet delay"
   *VERSION "0.1.0"
   *DESIGN_FLOW "PIN_CAP NONE"
   *DIVIDER /
   *DELIMITER :
   *BUS_DELIMITER [ ]
   *T_UNIT 1 NS
   *C_UNIT 1 FF
   *R_UNIT 1 OHM
   *L_UNIT 1 HENRY

   // sg13g2_dfrbp_2 CLK->Q, miller mode, Metal2, width 0.2 um, spacing 0.21 um, length 100 um
   // neighbours: left=opposite
   // lumped: the wire's 44.00 ohm is not written, and the 0 ohm resistor joins the receiving pin
   // the receiver's pin capacitance is not included

   *D_NET victim 38.7963
   *CONN
   *I driver:Q O *D sg13g2_dfrbp_2
   *I receiver:D I *D sg13g2_dfrbp_2
   *CAP
   1 driver:Q 26.4463
   2 driver:Q right 12.35
   *RES
   1 driver:Q receiver:D 0
   *END

Refusals
--------

The Miller mode refuses an input slew off the table, a C_eff outside its loads and a ramp neighbour. The stage mode refuses an input slew or other-output load outside the recordings, a recording made with another cut than the cell table names, a neighbour on an output that its cut leaves outside the reduced deck, and a victim or second cell that goes further beyond a rail than its cut was measured at. Both modes refuse a neighbour that the net does not have. Each refusal names the case and is never clamped. A refused case of the comparison must stand on ``signoff/pending`` under ``delay:stage-recording-range`` or ``delay:stage-swing``.

Comparison with direct runs
---------------------------

``ovlet check coupled-net signoff/pending`` runs both modes against direct ngspice runs of the kit netlists. ``ovlet/dcalc/direct.py`` renders the decks ``coupled_flop_clock.sp``, ``coupled_latch_gate.sp`` and ``coupled_gate_clock.sp`` of ``ovlet/decks/``, and ``ovlet/dcalc/driven.py`` renders ``coupled_two_cells.sp`` for the cell-driven cases. The victim output drives ``cground`` (ground of the wire plus the pin) and a capacitor to each neighbour node. A quiet neighbour node is a 0 V source, an equal one a VCVS that follows the output, a mirror a VCVS that gives VDD minus the output, and a ramp a PWL source. For the case with a neighbour on Q_N's net, Q_N drives a copy of the victim's net whose left line is a ramp. The crossings are measured with ``edge_times(..., last=True)`` of ``ovlet/spice/measure.py``, which takes the last crossing of each fraction in the window, from the start of the victim's input ramp or of an earlier neighbour ramp. The direct runs and the stage runs of a comparison go to the workers as one batch.

In the direct runs the other output of the flop (Q_N) carries the load at which the model reads the table, which is C_eff in the Miller mode and C_tot in the stage mode, unless the case leaves it open. The tables were made with both outputs at the table load, and Q moves with the load on Q_N (``doc/characterisation.rst``, Decks). Q rising into 3.47 fF took 257.7 ps with Q_N at the same load and 244.2 ps with Q_N at the 28.2 fF quiet total (section Load on Q_N of ``reports/coupled-net.md``).

The cases use Metal2 lines 100 µm long at the minimum width of 0.2 µm, the receiving pin D of sg13g2_dfrbp_2 (1.72 fF) and an input slew of 0.0966 ns, which is a grid slew of both tables, unless a case names its own. One case pair uses Metal3 at 250 µm.

.. list-table:: Geometries
   :header-rows: 1

   * - Geometry
     - Wire
     - Ground (fF)
     - Coupling, both sides (fF)
     - C_tot (fF)
   * - coupling
     - Metal2, 100 µm, spacing 0.21 µm
     - 1.75
     - 24.70
     - 28.17
   * - ground
     - Metal2, 100 µm, spacing 4 µm
     - 5.48
     - 1.91
     - 9.11
   * - metal3
     - Metal3, 250 µm, spacing 0.21 µm
     - 3.77
     - 62.23
     - 67.72

.. list-table:: Cases and bounds
   :header-rows: 1
   :widths: 18 62 8 12

   * - Class
     - Cases
     - Count
     - Bound
   * - Miller
     - sg13g2_dfrbp_2 CLK to Q and sg13g2_dlhq_1 GATE to Q, both edges, the coupling and ground geometries, both neighbours quiet, same or opposite
     - 24
     - 5 % or 2 ps
   * - Stage, ideal ramps
     - the same arcs, edges and geometries, both neighbours ramps of 20, 100 or 300 ps, the same way or opposite, arriving before (at the victim's quiet 2 % crossing), during (halfway from 2 % to 50 %) or after (halfway from 50 % to 90 %), 144 cases; input slews of 0.0143 and 1.8852 ns, in the first and the last interval of the slew index, with 20 ps ramps during the edge, 16 cases; sg13g2_dfrbp_2 CLK to Q, both edges, on Metal3 at 250 µm (opposite), with Q_N open (same and opposite), and with the victim's lines quiet and a 20 ps ramp on Q_N's own net, 8 cases
     - 168
     - 5 % or 2 ps
   * - Stage, neighbour in mid-swing
     - sg13g2_dfrbp_2 CLK to Q, sg13g2_dlhq_1 GATE to Q and sg13g2_lgcp_1 CLK to GCLK, both edges, the coupling geometry, both neighbours ramps of 20, 100 or 300 ps, the same way or opposite, with their 50 % crossing at the start of the victim's input ramp
     - 36
     - 5 % or 2 ps
   * - Stage, one moving line
     - sg13g2_dfrbp_2 CLK to Q and sg13g2_dllr_1 GATE_N to Q_N, both edges, the coupling geometry, the left line a 20 ps ramp the same way or opposite arriving during the edge and the right line quiet, 8 cases; sg13g2_dfrbp_2 CLK to Q falling with the left line falling at 0.215 ns, 1 case. The cut of Q_N of sg13g2_dllr_1 leaves Q outside the reduced deck, so Q's load reaches that victim only through the recordings.
     - 9
     - 5 % or 2 ps
   * - Stage, cell-driven
     - sg13g2_dfrbp_2 CLK to Q, both edges, the left line driven by a second sg13g2_dfrbp_2 on the same clock (same way or opposite, with no extra load or 0.1 pF), by sg13g2_dlhq_1 opening 0.1 ns before, with or 0.1 ns after the clock (opposite), or by sg13g2_lgcp_1 GCLK, its clock 0.1 or 0.2 ns after the victim's (same way or opposite), both decks in one run
     - 22
     - 5 % or 2 ps

A case is met when its delay and its slew both lie within the bound. ``reports/coupled-net.md`` lists every case with the model, the direct run, the error and the CPU time of the stage run, the cut table and the recordings used. The committed report was made by ``make coupled-net-report JOBS=4`` on cores 2, 3, 6 and 7 on 2026-12-21, with the recordings of the four-load index (507 direct and stage runs with the OpenSTA cases, 115 s wall). Its 235 stage runs took 0.03 to 1.93 s of CPU each in their transients.

.. list-table:: Worst errors in reports/coupled-net.md
   :header-rows: 1
   :widths: 12 8 8 36 36

   * - Class
     - Answered
     - Refused
     - Worst delay error
     - Worst slew error
   * - Miller
     - 24
     - 0
     - +0.30 % (sg13g2_dfrbp_2 CLK to Q rising, ground, opposite)
     - −0.66 % (sg13g2_dfrbp_2 CLK to Q falling, ground, same)
   * - Stage, ideal ramps
     - 168
     - 0
     - −0.75 % (sg13g2_dfrbp_2 CLK to Q falling, coupling, input 1.8852 ns, opposite 20 ps during)
     - −2.28 % (sg13g2_dfrbp_2 CLK to Q falling, coupling, input 1.8852 ns, same 20 ps during)
   * - Stage, neighbour in mid-swing
     - 36
     - 0
     - +0.11 % (sg13g2_dlhq_1 GATE to Q falling, same 300 ps)
     - −0.06 % (sg13g2_dlhq_1 GATE to Q rising, opposite 300 ps)
   * - Stage, one moving line
     - 9
     - 0
     - +0.03 % (sg13g2_dfrbp_2 CLK to Q rising, left line opposite 20 ps during)
     - +0.29 % (sg13g2_dfrbp_2 CLK to Q rising, left line same 20 ps during)
   * - Stage, cell-driven
     - 22
     - 0
     - +0.05 % (rising, latch opening 0.1 ns after the clock)
     - +0.21 % (rising, latch opening 0.1 ns after the clock)

The worst slew error of the ideal ramps is 0.44 ps, under the 2 ps floor, at the last interval of the slew index. It grew from −1.52 % with the three-load recordings to −2.28 %, and its cause was not looked into.

``make coupled-net`` runs the whole matrix from an empty cache as part of ``make test``. It fails on an answered case outside its bound, on a refused case whose row is missing from ``signoff/pending``, and on a refusal row of ``signoff/pending`` under which no case is refused, because that row must then be dropped. The planted fault ``miller_opposite_zero`` sets the factor of an opposite neighbour to 0, and ``make check-miller``, which runs the Miller cases of the coupling geometry, fails on it.

OpenSTA
-------

``ovlet check coupled-net`` with the class ``opensta`` (part of the default) times every Miller case of the matrix with OpenSTA, for the victims sg13g2_dfrbp_2 CLK to Q, sg13g2_dfrbp_2 CLK to Q_N and sg13g2_dlhq_1 GATE to Q, both edges, both geometries and quiet, same and opposite neighbours (36 cases). For each case the SPEF is written by the writer above. ``ovlet/tcl/coupled_dcalc.tcl`` reads the written Liberty of the driving and receiving cells at tt, the netlist ``ovlet/tcl/coupled_net.v`` and the SPEF, sets the input slew on the driver's input port and runs ``report_net`` on the victim and ``report_dcalc`` on the driver's arc. Each case must meet three bounds.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Against
     - Bound
   * - total capacitance of ``report_net``, at both ends of its range (rise and fall pin capacitance)
     - Ovlet's C_eff, pin included
     - 0.1 %
   * - delay and slew of ``report_dcalc``
     - Ovlet's Miller mode
     - 5 % or 2 ps
   * - delay and slew of ``report_dcalc``
     - the direct run of the same case
     - 5 % or 2 ps

The comparison fails when OpenSTA is missing, ends with an error, prints any line that starts with ``Warning`` or ``Error``, or leaves out a section or figure of its report, and when a SPEF has no readable ``*C_UNIT`` or ``PIN_CAP`` in its header. The SPEF files and OpenSTA's logs are kept under ``opensta/`` in the run folder. ``make check-opensta`` runs the coupling geometry alone and is the command of the planted fault ``spef_coupling_in_pf``, which writes each coupling entry in pF under the fF header. OpenSTA then reads 3.49 fF for the 28.17 fF net, and the item ``sg13g2_dfrbp_2 CLK->Q rise, coupling, quiet`` fails on its net capacitance.

Limits
------

- The wire is lumped. Its resistance is reported and flagged, and it does not enter the delay.
- Only the two neighbour lines of one three-line cross-section couple to the victim, and a second cell drives the left line only.
- The comparison runs at tt only. The stage recordings are written for every corner.
- The Miller mode assumes that the other output of the cell carries the load at which the table is read. The stage mode takes that load as an input.
- The stage mode takes unconditional arcs from the command line, and a second cell's output edge follows or mirrors the victim's.
- A stage run costs one ngspice transient of the reduced deck for each edge, 0.2 to 3 s of one core in the comparison.
