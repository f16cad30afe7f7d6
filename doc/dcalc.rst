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
     rise     299.85     91.11    40.517     2.00     1.00       1.783
     fall     265.02     71.54    40.517     2.00     1.00       1.783
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  229.96  245.89  259.99  273.05  286.18  299.85  314.51  330.96  351.10  381.23  444.26
        fall  206.10  219.23  231.55  242.81  253.85  265.02  276.60  288.97  303.08  322.30  359.23

A falling ramp on the left line, with its 50 % crossing 0.2 ns after that of the input and a slew of 0.3 ns:

.. code-block:: text

   $ ovlet delay --cell sg13g2_dfrbp_2 --arc 'CLK->Q' --slew 0.0966 --layer Metal2 --length 100 \
         --receiver sg13g2_dfrbp_2/D --neighbour left=fall,0.2,0.3
   sg13g2_dfrbp_2 CLK->Q at tt, input slew 0.0966 ns, waveform mode
   net: Metal2, width 0.2 um, spacing 0.21 um, length 100 um, receiving pin sg13g2_dfrbp_2/D from lib/tt/sg13g2_dfrbp_2.lib
     ground 1.746 fF  pin 1.720 fF  coupling left 12.350 fF  coupling right 12.350 fF  total 28.167 fF  resistance 44.00 ohm
     neighbours: left=fall,0.2,0.3
     edge   delay ps   slew ps  C_eff fF   k left  k right  R C_eff ps
     rise     287.83     73.59    31.124     1.24     1.00       1.369
     fall     248.27     52.02    25.797     0.81     1.00       1.135
     crossings after the input's 50 % crossing, ps:
     fraction    0.02     0.1     0.2     0.3     0.4     0.5     0.6     0.7     0.8     0.9    0.98
        rise  231.49  244.33  255.66  266.38  276.93  287.83  299.50  312.71  329.26  356.07  448.43
        fall  204.79  212.37  223.02  231.82  240.10  248.27  256.56  265.29  275.04  287.78  308.83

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

A case is met when its delay and its slew both lie within the bound. ``reports/coupled-net.md`` lists every case and, for a refused one, what the waveform mode gives with the strength limit lifted. The committed report was made by ``make coupled-net-report`` with 6 workers on 2026-12-21 (195 direct runs with the OpenSTA cases, 129 s wall).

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
   * - Waveform, ideal ramps
     - 77
     - 67
     - −3.12 % (sg13g2_dlhq_1 GATE to Q rising, coupling, opposite 300 ps during)
     - +3.56 % (sg13g2_dfrbp_2 CLK to Q falling, ground, same 20 ps during)
   * - Waveform, cell-driven
     - 1
     - 13
     - −0.73 % (rising, flop opposite with 0.1 pF)
     - +1.47 % (the same case)

Of the refused ideal-ramp cases 66 lie above the strength limit and 1 leaves the load range. All 13 refused cell-driven cases lie above the strength limit.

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

- The waveform mode refuses strong ramps and trajectories that leave the load range of the table (``delay:waveform-strength``, ``delay:waveform-load-range``).
- The wire is lumped. Its resistance is reported and flagged, and it does not enter the delay.
- Only the two neighbour lines of one three-line cross-section couple to the victim.
- The tables of all five corners are written, and the comparison runs at tt only.
- The model assumes that the other output of the cell carries the load at which the table is read.
- In the waveform mode the crossings of fractions below the start level are those of the held waveform, which is the quiet trajectory plus an offset.
