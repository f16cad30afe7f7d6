Coupled-net delay
=================

``ovlet delay`` with a wire gives the delay and output slew of a cell arc that drives a victim net coupled to two neighbour lines. The capacitances of the net come from the field solver, and the behaviour of the driver comes from the ECSM table of the arc at tt. A neighbour that is still, follows the victim or mirrors it is handled by the Miller mode, which reads the table at an effective load. A neighbour that moves as a ramp with its own arrival and slew is handled by the waveform mode, which integrates the victim's waveform against a current taken from the table. The code is in ``ovlet/dcalc/``. Inside the package loads are in pF and times in ns, as in the ECSM files, and the command prints fF and ps.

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

Waveform mode
-------------

Each load C of the table defines a trajectory, the crossing time plotted against the share u of the swing, and along that trajectory the cell delivers the current C du/dt. At the input slew the crossing times are interpolated in slew. Between two loads of the index the crossing time at a given level is taken as linear in the load, as in the bilinear interpolation of the table, and between fractions a monotone cubic (PCHIP) through the crossing times gives dT/du. At a point (t, u) the load whose trajectory passes through it is found between the two loads whose trajectories lie either side, and the current I(t, u) is that load divided by its dT/du. The victim then follows

.. code-block:: text

   C_tot du/dt = I(t, u) + Σ c_i du_i/dt

where c_i is the coupling to neighbour i and u_i is the share of its swing, counted in the sense of the victim. A ramp neighbour moves linearly between 0 and 100 % of its swing, centred on its arrival. A neighbour given as same or opposite instead of as a ramp takes its coupling off C_tot or counts it twice. With every neighbour quiet the victim follows the trajectory of the table at C_tot, so the mode then gives the crossings of the table at that load.

Start of the integration
   At light loads a kick of the output stage delays the first crossings. Q of sg13g2_dfrbp_2 rising at 0.0966 ns input slew crosses 2 % at 231.3 ps with 1 fF and at 227.9 ps with 23.9 fF, so the trajectories cross and the current is no function of (t, u) there. The integration therefore starts at the first fraction from which every heavier load crosses every level later. At 0.0966 ns this is 10 % for two arcs of sg13g2_dfrbp_2 (CLK to Q rising, and RESET_B to Q with CLK low) and 2 % for every other arc of sg13g2_dfrbp_2 and sg13g2_dlhq_1. The start time is the crossing of that fraction which the table gives at C_tot.

Held phase
   Before the start the coupled charge is taken to flow through the transistor that holds the victim at its starting rail. The waveform there is the trajectory of the table at C_tot plus an offset that follows C_tot du/dt = −G u + push, where push is the current coupled in by the ramps and G is the holding conductance. G is read from the table of the other edge. Across the last interval (90 % to 98 %) of its heaviest load the current divided by the mean distance to the rail gives the conductance. A neighbour that has settled well before the start therefore counts as quiet at its new level, and one still moving leaves an offset from which the integration starts. With the offset set to zero (``held_offsets`` returning zeros, a run of the comparison against the same direct runs that is not kept in the report) the first miss came at strength 0.269 with 60 ideal-ramp cases answered below it, against 0.477 and 80 with the offset.

Current outside the fractions
   Below the start level the current of that level is taken, because the driver is still in saturation there. Above 98 % the current falls in proportion to what is left of the swing.

Crossings
   Each fraction takes the last upward crossing, in the sense of the victim, of the integrated waveform, as the direct runs do. Fractions below the start level take their crossings from the held waveform.

Effective Miller factor
   For each ramp k = 1 − Δu_i / Δu, where Δu_i is the move of the neighbour and Δu that of the victim, both in the sense of the victim, from the 2 % crossing of the table at C_tot to the 50 % crossing of the victim. A quiet neighbour gives 1, one equal to the victim 0 and a mirror 2. The C_eff of the R_wire × C_eff product is formed with these factors.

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
     - ``NAME=quiet``, ``NAME=same`` or ``NAME=opposite``, or a ramp ``NAME=rise,ARRIVAL,SLEW`` or ``NAME=fall,ARRIVAL,SLEW``, given at most once for each of ``left`` and ``right``
     - quiet
   * - ``--mode``
     - ``miller`` or ``waveform``
     - ``waveform`` when a neighbour is a ramp, else ``miller``

The arrival of a ramp is its 50 % crossing in ns after the 50 % crossing of the victim's input, and may be negative. Its slew, which must be positive, is measured between the slew thresholds of the library (20 % and 80 %).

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
     - the load the table was read at in the Miller mode, the load formed with the effective factors in the waveform mode
   * - ``k left``, ``k right``
     - Miller factor of each neighbour, effective in the waveform mode
   * - ``R C_eff ps``
     - R_wire × C_eff, marked ``over 1 % of the delay`` when flagged

Below these the crossings of all eleven fractions are printed for each edge. A refusal ends the command with one line on standard error and exit status 1, and an option that does not fit ends it with status 2.

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour left=opposite
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, miller mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=opposite
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     299.83     91.22    40.517     2.00     1.00       1.783
     fall     265.08     71.72    40.517     2.00     1.00       1.783
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  229.86  245.83  259.95  273.01  286.15  299.83  314.52  331.01  351.17  381.27  444.17
        fall  206.08  219.25  231.59  242.86  253.90  265.08  276.66  289.09  303.31  322.59  359.10

A falling ramp on the left line, with its 50 % crossing 0.2 ns after that of the input and a slew of 0.3 ns, against the rising edge of Q:

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour left=fall,0.2,0.3 --edge rise
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, waveform mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=fall,0.2,0.3
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     288.18     73.49    31.147     1.24     1.00       1.370
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  231.39  244.47  256.15  266.78  277.30  288.18  299.86  313.09  329.64  356.42  448.27

Without ``--edge`` the same command prints no result, because on the falling edge of Q the ramp moves the same way and holds the victim ahead of the lightest load:

.. code-block:: text

   ovlet: fall edge: waveform mode refused: at 0.2048 ns the victim, at 4.7 % of its swing, is lighter than the table's lightest load (1 fF) while neighbour left (left=fall,0.2,0.3) moves; the trajectory left the table's load range

Refusals
--------

The waveform mode refuses two kinds of case, each listed on ``signoff/pending`` with its measured error.

The strength of a ramp is its coupling over C_tot times the quiet 20 % to 80 % slew of the victim at C_tot over the slew of the ramp, and the strengths of all ramps are summed. Above 0.36 the mode refuses. In the comparison on the committed tt tables the weakest ramp that missed 5 % or 2 ps had a strength of 0.370 (sg13g2_dfrbp_2 CLK to Q rising, ground geometry, 20 ps ramps switching the same way before the edge, slew −5.83 %), and 0.354 was the strongest below it, which met its bound. The limit was 0.4 on the earlier tables, characterised at ``reltol=1e-4``, where that case left the table's load range and was refused for it. The refused range is row ``delay:waveform-strength``.

A trajectory that leaves the load range of the table is refused with the time, the share of the swing and the neighbours then moving, and is never clamped. These cases are row ``delay:waveform-load-range``.

The Miller mode and the waveform mode also refuse an input slew off the table, a C_eff or C_tot outside its loads, and a neighbour that the net does not have.

Neighbour driven by a cell
--------------------------

When the neighbour line is driven by a second cell, its ramp depends on the victim as much as the victim depends on it. ``pair`` in ``ovlet/dcalc/mutual.py`` computes both nets in the waveform mode, each with the other as a ramp whose arrival and slew come from the result of the other. The first ramp of the neighbour is read from its own table at its quiet total. The rounds repeat until neither 50 % crossing moves by more than 0.2 ps. A pair that has not settled after 6 rounds is refused under the key ``delay:pair-settling``, which has no row on ``signoff/pending``, so such a case fails the comparison.

Comparison with direct runs
---------------------------

``ovlet check coupled-net signoff/pending`` runs both modes against direct ngspice runs of the kit netlists. ``ovlet/dcalc/direct.py`` renders the decks ``coupled_flop_clock.sp`` and ``coupled_latch_gate.sp`` of ``ovlet/decks/``, and ``ovlet/dcalc/driven.py`` renders ``coupled_two_cells.sp`` for the cell-driven cases. The victim output drives ``cground`` (ground of the wire plus the pin) and a capacitor to each neighbour node. A quiet neighbour node is a 0 V source, an equal one a VCVS that follows the output, a mirror a VCVS that gives VDD minus the output, and a ramp a PWL source. The crossings are measured with ``edge_times(..., last=True)`` of ``ovlet/spice/measure.py``, which takes the last crossing of each fraction in the window.

In the direct runs the other output of the flop (Q_N) carries the load at which the model reads the table, which is C_eff in the Miller mode and C_tot in the waveform mode. The tables were made with both outputs at the table load, and Q moves with the load on Q_N (``doc/characterisation.rst``, Decks). Q rising into 3.47 fF took 257.7 ps with Q_N at the same load and 244.2 ps with Q_N at the 28.2 fF quiet total (section Load on Q_N of ``reports/coupled-net.md``).

The cases use Metal2 lines 100 µm long at the minimum width of 0.2 µm, the receiving pin D of sg13g2_dfrbp_2 (1.72 fF) and an input slew of 0.0966 ns, which is a grid slew of both tables.

.. list-table:: Geometries
   :header-rows: 1

   * - Geometry
     - Spacing (µm)
     - Ground (fF)
     - Coupling, both sides (fF)
     - C_tot (fF)
   * - coupling
     - 0.21
     - 1.75
     - 24.70
     - 28.17
   * - ground
     - 4
     - 5.48
     - 1.91
     - 9.11

.. list-table:: Cases and bounds
   :header-rows: 1
   :widths: 18 62 8 12

   * - Class
     - Cases
     - Count
     - Bound
   * - Miller
     - sg13g2_dfrbp_2 CLK to Q and sg13g2_dlhq_1 GATE to Q, both edges, both geometries, both neighbours quiet, same or opposite
     - 24
     - 5 % or 2 ps
   * - Waveform, ideal ramps
     - the same arcs, edges and geometries, both neighbours ramps of 20, 100 or 300 ps, the same way or opposite, arriving before (at the victim's quiet 2 % crossing), during (halfway from 2 % to 50 %) or after (halfway from 50 % to 90 %)
     - 144
     - 5 % or 2 ps
   * - Waveform, cell-driven
     - sg13g2_dfrbp_2 CLK to Q, both edges, the left line driven by a second sg13g2_dfrbp_2 on the same clock (same way or opposite, with no extra load or 0.1 pF) or by sg13g2_dlhq_1 opening 0.1 ns before, with or 0.1 ns after the clock (opposite)
     - 14
     - 10 % or 2 ps

A case is met when its delay and its slew both lie within the bound. ``reports/coupled-net.md`` lists every case and, for a refused one, what the waveform mode gives with the strength limit lifted. The committed report was made by ``make coupled-net-report`` with 8 workers (183 direct runs, 72 s wall).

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
     - −0.52 % (sg13g2_dfrbp_2 CLK to Q rising, coupling, same)
     - −3.59 % (sg13g2_dfrbp_2 CLK to Q falling, ground, same)
   * - Waveform, ideal ramps
     - 80
     - 64
     - −3.13 % (sg13g2_dlhq_1 GATE to Q rising, coupling, opposite 300 ps during)
     - −5.22 %, or −1.84 ps (sg13g2_dfrbp_2 CLK to Q rising, ground, same 100 ps during)
   * - Waveform, cell-driven
     - 1
     - 13
     - −0.55 % (rising, flop opposite with 0.1 pF)
     - +1.14 % (the same case)

Of the refused ideal-ramp cases 54 lie above the strength limit and 10 leave the load range. Of the cell-driven cases 12 lie above the strength limit and 1 leaves the load range.

``make coupled-net`` runs the whole matrix from an empty cache as part of ``make test``. It fails on an answered case outside its bound, on a refused case whose row is missing from ``signoff/pending``, and on a refusal row of ``signoff/pending`` under which no case is refused, because that row must then be dropped. The planted fault ``miller_opposite_zero`` sets the factor of an opposite neighbour to 0, and ``make check-miller``, which runs the Miller cases of the coupling geometry, fails on it.

Limits
------

- The waveform mode refuses strong ramps and trajectories that leave the load range of the table (``delay:waveform-strength``, ``delay:waveform-load-range``).
- The wire is lumped. Its resistance is reported and flagged, and it does not enter the delay.
- Only the two neighbour lines of one three-line cross-section couple to the victim.
- The tables of all five corners are written, and the comparison runs at tt only.
- The model assumes that the other output of the cell carries the load at which the table is read.
- In the waveform mode the crossings of fractions below the start level are those of the held waveform, which is the quiet trajectory plus an offset.
