Characterisation
================

Ovlet simulates each arc of a cell with ngspice on the kit's transistor netlist, stores the output waveform as ECSM crossing times, and derives NLDM delay and slew tables from them. The flow for one cell and corner is:

#. The kit is read. The cell must have a ``.SUBCKT`` in the kit's CDL, or the run stops before any simulation. Units, thresholds and ``slew_derate_from_library`` come from the shipped Liberty of the corner through liberty-parser, the load index and ``max_capacitance`` from the same cell there, and the area from the kit's LEF.
#. For each arc a side state is chosen, the grid is simulated, and points are added where interpolation misses.
#. One point of every table is repeated with ``tmax`` halved.
#. Pin capacitances are measured.
#. ``ecsm/<corner>/<cell>.json`` and ``lib/<corner>/<cell>.lib`` are written.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Section of ``cornerMOSlv.lib``
     - Supply (V)
     - Temperature (°C)
     - Liberty header taken from
   * - tt
     - ``mos_tt``
     - 1.20
     - 25
     - ``sg13g2_stdcell_typ_1p20V_25C``
   * - ss
     - ``mos_ss``
     - 1.08
     - 125
     - ``sg13g2_stdcell_slow_1p08V_125C``
   * - ff
     - ``mos_ff``
     - 1.32
     - -40
     - ``sg13g2_stdcell_fast_1p32V_m40C``
   * - sf
     - ``mos_sf``
     - 1.20
     - 25
     - ``sg13g2_stdcell_typ_1p20V_25C``
   * - fs
     - ``mos_fs``
     - 1.20
     - 25
     - ``sg13g2_stdcell_typ_1p20V_25C``

Only tt is characterised so far.

Decks
-----

Each arc family has a deck template in ``ovlet/decks/``. The cell's subcircuit is copied into the deck from the kit's SPICE netlist, so the deck that ngspice reads is complete apart from the corner section. Every deck runs with ``reltol=1e-4 chgtol=1e-16``. The measured output carries the load and the other output is left open.

.. list-table::
   :header-rows: 1

   * - Template
     - Arcs
     - Sequence
   * - ``flop_clock.sp``
     - CLK to Q and Q_N, rise and fall
     - reset, capture 1 on the first clock edge, capture 0 on the second
   * - ``flop_reset.sp``
     - RESET_B to Q (``clear``) and Q_N (``preset``)
     - reset, capture 1 with a clock edge, set the side state, assert RESET_B
   * - ``latch_gate.sp``
     - GATE to Q, rise and fall
     - store 0 with a full gate pulse, open on D high, close, open on D low
   * - ``latch_data.sp``
     - D to Q through the open latch
     - open the latch on D low, then move D up and down
   * - ``pin_cap.sp``
     - input capacitance
     - the pin rises and falls while the other inputs keep every output still

The edge that a table indexes is a straight ramp whose 20 % to 80 % time is the table's slew. Other edges take 20 ps. After each edge the deck waits 0.5 ns plus 4 ns times the load over the pin's ``max_capacitance`` (scaled by 1.8 at ss), so the 98 % crossing lies well inside the window.

The reset of sg13g2_dfrbp_2 is slower with CLK low for fast RESET_B edges and with CLK high for slow ones (281 against 254 ps at 10 ps and 1 fF, 652 against 772 ps at 2.5 ns). Each clock level therefore has its own timing group with ``when`` and ``sdf_cond``. Within a group the data level that is slower at the grid's corners is taken. The two data levels differ by at most 0.5 ps.

Simulation
----------

``ovlet/spice/ngspice.py`` binds ``libngspice.so`` with ctypes and uses ``ngSpice_Init``, ``ngSpice_Circ``, ``ngSpice_Command``, ``ngGet_Vec_Info`` and the output and exit callbacks. A worker is one process. Its first job claims a run folder ``build/run/w<N>`` by a lock file, copies the kit's ``.spiceinit`` there, changes into it, sets ``PDK=ihp-sg13g2`` and ``OMP_NUM_THREADS=1``, loads the library and sets ``num_threads=1``. A job is a list of points of one deck. The worker loads the deck once, and for each point sets the PWL sources and the load with ``alter``, runs ``tran`` with ``tmax`` of 20 ps, reads the vectors and destroys the plot. A point whose deck differs in anything other than source values and capacitances reloads the circuit.

A failed point (an ngspice error, a missing crossing, an output that does not start or end at a rail) comes back with its error. The run then stops with the deck and the log tail, and no table is written. After ngspice's exit callback the worker reports its job as failed and leaves at its next job; the local pool is replaced and the lost points sent again, at most three times.

Results are cached in ``build/cache`` (or ``$OVLET_CACHE``), one JSON record a key, written by atomic rename. The key is a SHA-256 of the point deck, the ``tran`` and measurement request, the corner section, ``.spiceinit``, every model and OSDI file that the corner reads, the ngspice version with the library's digest, and the measurement definition (fractions, thresholds and ``MEASURE_VERSION``).

Measurement
-----------

Times run from the input's 50 % crossing. For each output edge the crossing time at 11 fractions of the swing (0.02, 0.1, 0.2 … 0.9, 0.98) is stored, where a falling edge reaches fraction f at (1 − f) VDD, so times grow with f for both senses. Source crossings are interpolated linearly between samples. Output crossings are taken from a cubic spline through the six samples around the crossing, because straight-line interpolation was up to 0.6 ps off on fast edges and made the halved-``tmax`` repeat fail on noise.

Delay is the crossing at the output threshold of the header (50 %). Slew is the time from the lower to the upper slew threshold (20 % to 80 %) times ``slew_derate_from_library``.

Pin capacitance is the charge drawn from the pin's source over its edge and the 0.5 ns after it, divided by VDD, with a 0.1 ns input slew. Liberty ``capacitance`` is the mean of the rise and fall values.

Index and refinement
--------------------

The slew index is the kit's seven points and 0.01 ns. The load index is the kit's points of that pin, up to its ``max_capacitance``. The midpoint of every interval on each axis is simulated on every grid line of the other axis, and the bilinear estimate there is compared with the simulation for all 11 crossing times and the slew. Where the error exceeds half of the bound (5 % or 2 ps, whichever is larger) the midpoint joins the index. This repeats at most three more times, and a table that still misses is refused.

The offline run (``make characterize``) makes the committed files and ``reports/characterization.md``. CI rebuilds the fixed sample with ``--index-from .``, which takes each table's index from the committed ECSM file and skips the midpoint rounds.

Files
-----

``ecsm/<corner>/<cell>.json`` holds the header units, the fractions, the pin capacitances and one record a table: pin, related pin, ``timing_type``, ``timing_sense``, ``when``, input and output edge, the two indices (ns and pF) and the crossing times in ns. Interpolation is bilinear in slew and load on each fraction, after which the times are made monotonic in voltage. A point outside the grid is refused.

``lib/<corner>/<cell>.lib`` is built from liberty-parser's group and attribute objects. Its library is named ``ovlet_<cell>_<corner>`` so that OpenSTA reads several files together. It carries the kit's units and thresholds, the corner's operating conditions, ``voltage_map``, one ``lu_table_template`` per index size, ``pg_pin`` for VDD and VSS, the ``ff`` or ``latch`` group, input capacitances and the timing groups.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - ``timing_type``
     - ``timing_sense``
   * - sg13g2_dfrbp_2
     - CLK to Q, CLK to Q_N
     - ``rising_edge``
     - ``non_unate``
   * - sg13g2_dfrbp_2
     - RESET_B to Q, when CLK and when !CLK
     - ``clear``
     - ``positive_unate``
   * - sg13g2_dfrbp_2
     - RESET_B to Q_N, when CLK and when !CLK
     - ``preset``
     - ``negative_unate``
   * - sg13g2_dlhq_1
     - GATE to Q
     - ``rising_edge``
     - ``non_unate``
   * - sg13g2_dlhq_1
     - D to Q
     - ``combinational``
     - ``positive_unate``

RESET_B to Q_N is a ``preset`` arc because OpenSTA builds a ``clear`` arc from its fall table only and drops one that has rise tables alone without a message.

Sign-off
--------

``signoff run signoff/ovlet.toml`` judges the committed Liberty against fresh ngspice runs, OpenSTA and Yosys, and the kit's own tables. The configuration includes the locked ``signoff/ovlet.limits.toml`` and adds the tt Liberty files and the ``[[rebuilt]]`` pairs. Only a last line of ``SIGNOFF PASS`` is signed off. Whatever is not built or not met stands on ``signoff/pending``, and ``ovlet check pending`` refuses the list if a row names an accuracy gate.
