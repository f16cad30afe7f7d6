Characterisation
================

Ovlet simulates each arc of a cell with ngspice on the kit's transistor netlist, stores the output waveform as ECSM crossing times, and derives NLDM delay and slew tables from them. The flow for one cell and corner is:

#. The kit is read. The cell must have a ``.SUBCKT`` in the kit's CDL, or the run stops before any simulation. Units, thresholds and ``slew_derate_from_library`` come from the shipped Liberty of the corner through liberty-parser, the load index and ``max_capacitance`` from the same cell there, and the area from the kit's LEF.
#. Each arc's grid is simulated in every side state that its ``when`` allows, each point takes the slowest of them, and points are added where interpolation misses.
#. One point of every table is repeated with ``tmax`` halved.
#. Pin capacitances are measured.
#. Leakage is taken at the operating point of every input and state combination.
#. The energy of each input pin that switches with no output change is measured over the slew index, and the internal energy of each output arc follows from the supply charge of its delay points.
#. Every constraint point is searched.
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
   * - ``pin_power.sp``
     - energy of an input pin with no output change
     - as ``pin_cap.sp``, at each slew of the index, with the supply charge measured
   * - ``leakage.sp``, ``leakage_op.sp``
     - leakage of one state
     - a transient sets the state and reads every node; an operating point with still inputs starts from those nodes
   * - ``constraint.sp``
     - setup, hold, recovery, removal and pulse width probes
     - per constraint kind, in the table under Constraints

The edge that a table indexes is a straight ramp whose 20 % to 80 % time is the table's slew. Other edges take 20 ps. After each edge the deck waits 0.5 ns plus 4 ns times the load over the pin's ``max_capacitance`` (scaled by 1.8 at ss), so the 98 % crossing lies well inside the window. A point whose output has not reached the other rail when its window closes runs again with that settling time doubled, at most twice, and the report names the points that needed it. None of the committed tables did, while the planted fault's weakened cell did at 22 points.

The reset of sg13g2_dfrbp_2 is slower with CLK low for fast RESET_B edges and with CLK high for slow ones (281 against 254 ps at 10 ps and 1 fF, 652 against 772 ps at 2.5 ns). Each clock level therefore has its own timing group with ``when`` and ``sdf_cond``. Within a group every point is simulated with D low and with D high. At each point and output edge the table takes the data level whose output crosses the delay threshold later, with that level's whole waveform, so the delay, the slew and the supply energy of a point all come from one state. The ECSM file records the state taken at each point (``states``, a row a slew), and the refinement midpoints and the halved ``tmax`` repeat run in every state too. A state that fails to simulate fails the table; the other state is never used in its place. The characterisation report gives, per arc, the points each state won, the largest spread between the states and the points where that spread exceeds the 5 % or 2 ps bound. In the run that made the committed files (reports/characterization.md, 7 workers) the two data levels differ by at most 0.62 ps (RESET_B to Q with CLK low, at 1.263 ns and 0.6 pF), no point comes near the bound, and each level is the slower one at some points of every group.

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

Charges and mean powers are integrals of the source's branch current over a window. With trapezoidal integration a source current alternates from one time point to the next while the trapezoid between two points stays right, so the running integral over the samples is taken and interpolated at the window's ends. Interpolating the current itself was up to 20 times off on a 1 ns leakage window.

Index and refinement
--------------------

The slew index is the kit's seven points and 0.01 ns. The load index is the kit's points of that pin, up to its ``max_capacitance``. The midpoint of every interval on each axis is simulated on every grid line of the other axis, and the bilinear estimate there is compared with the simulation for all 11 crossing times and the slew. Where the error exceeds half of the bound (5 % or 2 ps, whichever is larger) the midpoint joins the index. This repeats at most three more times, and a table that still misses is refused.

The offline run (``make characterize``) makes the committed files and ``reports/characterization.md``. CI rebuilds the fixed sample with ``--index-from .``, which takes each table's index from the committed ECSM file and skips the midpoint rounds.

Constraints
-----------

Every constraint table is indexed by the kit's 4 × 4 constraint index of the cell (0.0186, 0.51636, 1.263 and 2.5074 ns), the constrained pin's slew first and the related pin's second. A pulse width is indexed by its own pin's slew. Each point is a search for the smallest value that passes, and each probe of a search is one transient whose outcome (the stored value, the output's 50 % crossing, its excursion from the starting rail and how far it falls back after reaching the other rail) is data and never an error. A probe whose reference edge is missing, or whose outputs do not start at the rails that its sequence wrote, is a deck error and stops the run.

.. list-table::
   :header-rows: 1

   * - Kind
     - Sequence
     - A probe passes when
   * - Flop setup (``setup_rising``)
     - store the opposite value with a full clock cycle, move D, then the measured clock edge
     - every output stores the new value, its clock to output delay is at most 10 % above that of a probe with ample margin, and it falls back by less than 10 % of the swing once there
   * - Flop hold (``hold_rising``)
     - store a value with a full clock cycle, set D, the measured clock edge, then move D away
     - with Q held before the edge: every output keeps its value and moves by less than 10 % of the swing; with Q changing at the edge: as for setup
   * - Recovery (``recovery_rising``)
     - reset from the start with D high, release RESET_B, then the measured clock edge
     - as for setup
   * - Removal (``removal_rising``)
     - reset from the start with D high, the clock edge, then release RESET_B
     - every output keeps the reset value and moves by less than 10 % of the swing
   * - Pulse width (``min_pulse_width``)
     - write the opposite state, then one pulse of the given width
     - as for setup, timed from the pulse's own edge (CLK high, GATE high and RESET_B low from its first edge, CLK low from the rising edge that ends it)
   * - Latch setup (``setup_falling``)
     - store the opposite value with a gate pulse, open, move D, then close the gate
     - Q stores the new value after the gate closes and D to Q is at most 10 % above its value with ample margin
   * - Latch hold (``hold_falling``)
     - store the value with a gate pulse, open, close the gate, then move D away
     - Q still holds the old value when the probe ends

The ample-margin probe puts 1 ns between the two ramps (2 ns plus the ramp for a pulse), and each timed point runs one such probe. Every output of the cell carries 1 fF during a probe. Two tables are searched in more than one side state and take the larger value at each point: the hold of D of sg13g2_dfrbp_2 (Q held and Q changing at the edge) and the RESET_B pulse width (CLK low and high). The ECSM file records the side state that each point took.

A search starts from the result of its neighbouring point: down the first column of the table, then along each row, where the values move less. The first two probes lie 30 % below and above that result (at least 10 ps each way). Where both pass or both fail the bracket is extended towards the limit, by the secant through the two probes nearest it or by the slope that the neighbour's search ended with, whichever is shorter, and by no less than the first bracket's width nor more than twice the last one's. Once a fail lies below a pass, regula falsi (Illinois form) narrows the bracket on the logarithm of the push-out or excursion over its limit, because far from the limit both fall roughly exponentially with the margin. A probe that stores the wrong value has no margin, and the step is then a bisection. A search stops at a bracket of 1 ps or after 8 probes, and its value is the passing end of the last bracket. A search that finds no pass and fail within 8 probes, a pass below a fail, or a pulse that passes at 1 ps raises, and no table is written. The first point of a table starts from a fixed guess per kind.

Energy and leakage
------------------

Liberty's energy unit is the voltage unit squared times the load unit (1 pJ), and the ECSM file holds energies in fJ and leakage in pW.

Leakage is the power of every source (VDD and the inputs) at the DC operating point of each input and state combination. A 3 ns transient writes the state, and every node's voltage at its end seeds ``.nodeset`` of an operating point with the inputs still. After the inputs stop moving, charge left on stacked nodes relaxes for hundreds of ns, so the mean of a transient from 5 to 6 ns was up to 31 times too high (sg13g2_dlhq_1 with GATE high and D low). Each state must hold its outputs within 10 % of the rails. ``cell_leakage_power`` is the mean over the states.

An input pin that switches with no output change rises and falls in the sequence of its capacitance deck, at each slew of the cell's delay index, and its energy is the supply energy over each edge and the 0.5 ns after it, less leakage over that window. D of sg13g2_dfrbp_2 with the clock high is the exception: the master takes the new value only at the next falling clock edge, so each D edge is followed by a 20 ps falling clock edge, and the energy of that edge less the energy of a falling clock edge with nothing to update is added to D's. Without it OpenSTA's total for a toggling flop came out 6.7 % below the supply energy of the same activity. An energy can be negative where an edge couples charge back into the supply through gate overlap (RESET_B rising, about −2.5 fJ, with as much taken on its fall).

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - ``when``
     - State
   * - sg13g2_dfrbp_2
     - CLK
     -
     - RESET_B high, D and Q low
   * - sg13g2_dfrbp_2
     - D
     - ``!CLK`` and ``CLK``
     - RESET_B high, Q low (with the clock high, up to the next falling clock edge)
   * - sg13g2_dfrbp_2
     - RESET_B
     -
     - CLK, D and Q low
   * - sg13g2_dlhq_1
     - GATE
     -
     - D and Q low
   * - sg13g2_dlhq_1
     - D
     - ``!GATE``
     - Q low

The internal energy of an output arc comes from the supply charge of each delay point over its event window, less leakage over the window and less C V² where the output rises and the supply charges the load. An STA tool adds the related pin's own energy on every edge of that pin and each output's energy on each of its transitions, so the related pin's energy at that slew is taken off where its table applies in the event's state (CLK, RESET_B and GATE always, D of the latch never, since its table holds for a closed latch only), and the rest is split equally between the outputs that switch together (Q and Q_N of the flop). A capture on sg13g2_dfrbp_2 then adds up to its supply energy once.

Files
-----

``ecsm/<corner>/<cell>.json`` holds the header units, the fractions, the pin capacitances and one record a table: pin, related pin, ``timing_type``, ``timing_sense``, ``when``, input and output edge, the two indices (ns and pF), the crossing times in ns and, for a conditional arc, the side state taken at each point. Interpolation is bilinear in slew and load on each fraction, after which the times are made monotonic in voltage. A point outside the grid is refused. The file also holds the constraint tables (values in ns, the probes each search took, the side state taken), the energy tables in fJ and the leakage of each state in pW, and ``ovlet liberty`` writes the Liberty from this file alone.

``lib/<corner>/<cell>.lib`` is built from liberty-parser's group and attribute objects. Its library is named ``ovlet_<cell>_<corner>`` so that OpenSTA reads several files together. It carries the kit's units and thresholds, the corner's operating conditions, ``voltage_map``, one template per kind and index size (``lu_table_template`` for delay and constraint tables, ``power_lut_template`` for energy), ``cell_leakage_power`` and a ``leakage_power`` group with ``when`` for each state, ``pg_pin`` for VDD and VSS, the ``ff`` or ``latch`` group, input capacitances, the timing groups and the ``internal_power`` groups.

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
   * - sg13g2_dfrbp_2
     - D to CLK, rise and fall
     - ``setup_rising``, ``hold_rising``
     -
   * - sg13g2_dfrbp_2
     - RESET_B to CLK, rise
     - ``recovery_rising``, ``removal_rising``
     -
   * - sg13g2_dfrbp_2
     - CLK high and low, RESET_B low
     - ``min_pulse_width``
     -
   * - sg13g2_dlhq_1
     - D to GATE, rise and fall
     - ``setup_falling``, ``hold_falling``
     -
   * - sg13g2_dlhq_1
     - GATE high
     - ``min_pulse_width``
     -

A pulse width group sits on its own pin with that pin as ``related_pin``, ``rise_constraint`` for the high pulse and ``fall_constraint`` for the low one.

RESET_B to Q_N is a ``preset`` arc because OpenSTA builds a ``clear`` arc from its fall table only and drops one that has rise tables alone without a message.

Sign-off
--------

``signoff run signoff/ovlet.toml`` judges the committed Liberty against fresh ngspice runs, OpenSTA and Yosys, and the kit's own tables. The configuration includes the locked ``signoff/ovlet.limits.toml`` and adds the tt Liberty files, the ``[[rebuilt]]`` pairs and the planted fault. Only a last line of ``SIGNOFF PASS`` is signed off. Whatever is not built or not met stands on ``signoff/pending``, and ``ovlet check pending`` refuses the list if a row names an accuracy gate.

CI rebuilds a fixed sample from an empty cache: every delay arc (each conditional arc in all its side states), energy, leakage and capacitance of both cells, the setup of D of sg13g2_dfrbp_2 and the hold of D of sg13g2_dlhq_1. The other constraint tables would add about 1,230 probes, some 6 minutes on two cores, which the sample's 12-minute slot leaves out to keep room for slower hosts. ``[[rebuilt]]`` holds the sample to ``lib/sample/tt/``, which ``make characterize`` writes from the committed ECSM files with ``ovlet liberty --arc ... --lib-dir lib/sample`` and which holds the same tables as the sample. The constraint tables outside the sample are judged by sign-off's ``arcs`` check only.

The planted fault ``tests/faults/q_driver_length_doubled.patch`` doubles the channel length of XP16, the pull-up transistor of Q in sg13g2_dfrbp_2, where ``ovlet/kit.py`` loads the netlist. Its build (``make fault-q-driver``) characterises CLK to Q again at tt from an empty cache, and sign-off must fail ``arcs:sg13g2_dfrbp_2/tt/delay/CLK-Q/rise`` on that copy. The Makefile runs the package as ``python -m ovlet.cli`` from the project's root, because the installed console script would import the original tree instead of the patched copy.
