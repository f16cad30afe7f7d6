Characterisation
================

Ovlet simulates each arc of a cell with ngspice on the kit's transistor netlist, stores the output waveform as ECSM crossing times, and derives NLDM delay and slew tables from them. The flow for one cell and corner is:

#. The kit is read. The cell must have a ``.SUBCKT`` in the kit's CDL, or the run stops before any simulation. Units, thresholds and ``slew_derate_from_library`` come from the shipped Liberty of the corner through liberty-parser, the load index and ``max_capacitance`` from the same cell there, and the area from the kit's LEF.
#. Each arc's grid is simulated in every side state that its ``when`` allows, each point takes the slowest of them, and points are added where interpolation misses.
#. One point of every table is repeated with ``tmax`` halved, and a table whose crossings move too far is simulated again at the halved step.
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

All six cells are characterised at all five corners, and the committed ``lib/<corner>/`` and ``ecsm/<corner>/`` files of each corner come from one ``ovlet characterize`` run of all six cells, the command of ``make characterize CORNER=<corner>`` with its output in ``build/corners/<corner>``, from where the files were copied unchanged. ``reports/characterization.md`` lists the five runs (date, cores, wall time, points simulated and cache hits) and the unseen-point check of each corner, and ``reports/characterization-<corner>.md`` is the full report of each run.

Decks
-----

Each arc family has a deck template in ``ovlet/decks/``. The cell's subcircuit is copied into the deck from the kit's SPICE netlist, so the deck that ngspice reads is complete apart from the corner section. Every deck runs with ``reltol=1e-5 chgtol=1e-16``, a tenth of sign-off's ``reltol``. At ``reltol=1e-4`` the 2 % and 98 % crossings of slow edges moved by up to 0.3 ps as ``tmax`` went from 20 ps to 10 ps and 5 ps (CLK to Q_N of sg13g2_dfrbp_2 at ss and RESET_B to Q_N at tt, 2.5074 ns and 1 fF), so halving the step never settled them within 0.2 ps. At ``reltol=1e-5`` they moved by 0.06 ps at most, and a run took about 1.5 times as long. Every output of the cell carries the table's load, the measured one and the other alike. The other output's load is no index of the table, yet it moves the delay: CLK to Q of sg13g2_dfrbp_2 at 10 ps and 78 fF was 332.5 ps with Q_N open and 311.8 ps with Q_N loaded as Q (6.2 %), and RESET_B to Q_N of sg13g2_dllr_1 at 329 ps and 23.4 fF 281.8 against 273.5 ps. Sign-off's own decks load both outputs alike, and with Q_N open the table of CLK to Q was 4.2 % above its figure at the grid point it took (640.8 ps, 78 fF), so at 10 ps and 78 fF it would have been over its 5 % bound.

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
     - GATE to Q, GATE_N to Q and Q_N, rise and fall
     - store 0 with a full gate pulse, open on D high, close, open on D low
   * - ``latch_data.sp``
     - D to Q and Q_N through the open latch
     - open the latch on D low, then move D up and down
   * - ``latch_reset.sp``
     - RESET_B to Q (``clear``) and Q_N (``preset``) of the latch
     - release RESET_B, store 1 through the open latch, set the side state, assert RESET_B
   * - ``gate_clock.sp``
     - CLK to GCLK of the clock gate, rise and fall
     - GATE high throughout, one clock pulse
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
   * - ``receiver_cap.sp``
     - capacitance of the playback receivers
     - the net with only the receivers on it ramps up and down (ECSM playback)
   * - ``playback.sp``
     - an ECSM waveform played back into the receivers
     - a reference edge marks the time origin, and the net follows the table's crossing times (ECSM playback)

The flop decks write one source line for each pin of the data function (``next_state``), and the latch decks take the gate's pin and its open level from ``enable``, so the same templates serve sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_sdfrbp_1, and sg13g2_dlhq_1 (GATE) and sg13g2_dllr_1 (GATE_N). A latch with a reset holds RESET_B high in its gate and data decks. The decks of sg13g2_dfrbp_2 and sg13g2_dlhq_1 came through this unchanged byte for byte, apart from the flop hold probes described under Constraints, and ``tests/test_deck_fingerprints.py`` holds every deck of those two cells to ``tests/cases/deck_fingerprints.json`` (written by that test file when run as a script).

The edge that a table indexes is a straight ramp whose 20 % to 80 % time is the table's slew. Other edges take 20 ps. A data, store or reset release edge comes 1 ns ahead of the next edge of the deck. With 0.3 ns the scan flop failed to store D through its mux at ss (it stored with 0.46 ns), and at tt its CLK to Q was pushed out by 0.64 ps against a lead of 1 ns or 3 ns, which agreed. After each edge the deck waits 0.5 ns plus 4 ns times the load over the pin's ``max_capacitance`` (scaled by 1.8 at ss), so the 98 % crossing lies well inside the window. A point whose output has not reached the other rail when its window closes runs again with that settling time doubled, at most twice, and the report names the points that needed it. None of the committed tables did, while the planted fault's weakened cell did at 22 points.

The reset of sg13g2_dfrbp_2 is slower with CLK low for fast RESET_B edges and with CLK high for slow ones (281 against 254 ps at 10 ps and 1 fF, 652 against 772 ps at 2.5 ns). Each clock level therefore has its own timing group with ``when`` and ``sdf_cond``, and so do those of sg13g2_dfrbpq_1 and sg13g2_sdfrbp_1 and the two levels of GATE_N of the latch. Within a group every point is simulated in every state of the data pins (D low and high, or all eight levels of D, SCD and SCE for the scan flop), and the scan flop's CLK arcs in their four states. At each point and output edge the table takes the state whose output crosses the delay threshold last, with that state's whole waveform, so the delay, the slew and the supply energy of a point all come from one state. The ECSM file records the state taken at each point (``states``, a row a slew), and the refinement midpoints and the halved ``tmax`` repeat run in every state too. A state that fails to simulate fails the table, and no other state is used in its place. The characterisation report gives, per arc, the points each state won, the largest spread between the states and the points where that spread exceeds the 5 % or 2 ps bound. In the run that made the committed tt files (``reports/characterization-tt.md``) the states of an arc differ by at most 0.36 ps (RESET_B to Q_N of sg13g2_dfrbp_2 with CLK low, at 2.5074 ns and 0.6 pF), no point comes near the bound, and every state is the slower one at some points of its group. The other corners' reports give the same figures for their runs, with 0.54 ps at most (ss). At ff some states never win: D high in the CLK-low reset groups of sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, and four of the eight states in those of sg13g2_sdfrbp_1 (``reports/characterization-ff.md``), and they are still simulated at every point.

Simulation
----------

``ovlet/spice/ngspice.py`` binds ``libngspice.so`` with ctypes and uses ``ngSpice_Init``, ``ngSpice_Circ``, ``ngSpice_Command``, ``ngGet_Vec_Info`` and the output and exit callbacks. A worker is one process. Its first job claims a run folder ``build/run/w<N>`` by a lock file, copies the kit's ``.spiceinit`` there, changes into it, sets ``PDK=ihp-sg13g2`` and ``OMP_NUM_THREADS=1``, loads the library and sets ``num_threads=1``. A job is a list of points of one deck. The worker loads the deck once, and for each point sets the PWL sources and the load with ``alter``, runs ``tran`` with the table's ``tmax``, reads the vectors and destroys the plot. A point whose deck differs in anything other than source values and capacitances reloads the circuit.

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

The slew index is the kit's seven points and 0.01 ns. The load index is the kit's points of that pin, up to its ``max_capacitance``. The midpoint of every interval on each axis is simulated on every grid line of the other axis, and so is the geometric midpoint of an interval whose ends differ by more than 3 to 1. The bilinear estimate there is compared with the simulation for all 11 crossing times and the slew. Where the error exceeds half of the bound (5 % or 2 ps, whichever is larger) the probe joins the index. This repeats at most five more times, and a table that still misses is refused. The geometric probes were added because the bound is relative and the tables bend most at their low end. With arithmetic midpoints alone, RESET_B to Q of sg13g2_dfrbp_2 with CLK low at ss kept the kit's first load interval (1 fF to 46.8 fF), and at 24 ps and 4.8 fF its fall slew came out 4.99 % (0.997 of the bound) below a direct run.

The time step limit ``tmax`` is 20 ps, or 5 ps and 10 ps for the families whose outputs follow a slow input closely (the clock gate, and the latch's reset assertion and release). The point of largest slew and smallest load is then repeated in every side state with ``tmax`` halved. If any crossing moves by more than 0.2 ps, the whole table, refinement included, is simulated again at the halved step and repeated at half of that, at most twice. A table that still moves is refused. The step each table took is written to the ECSM file as ``tmax_ps``, and a run with ``--index-from`` takes it from there. A table of a file written before ``tmax_ps`` was recorded ran at its family's step. The report lists every repeat with its step, and the notes name each table that ran again.

The offline run of a corner (``make characterize CORNER=<corner>``) makes its committed files and ``reports/characterization-<corner>.md``. CI rebuilds the fixed sample with ``--index-from .``, which takes each delay table's index from the committed ECSM file and skips the midpoint rounds, and replays the recorded rounds of each constraint table.

Unseen points
-------------

``ovlet check unseen`` compares the written tables with direct runs at points that no characterisation simulated. Every point a run simulates has its slew or its load on the final index, because the refinement probes midpoints on the grid lines and only ever adds points, so a point off both index lines is unseen. Each delay table gets three kinds of point:

.. list-table::
   :header-rows: 1

   * - Kind
     - Points
   * - ``centre``
     - the centre of every cell of the grid
   * - ``last``
     - three quarters of the way along the last slew interval at every load midpoint, and along the last load interval at every other slew midpoint
   * - ``list``
     - eight points drawn evenly in log slew and log load, from a generator seeded with 1481 and a hash of the cell, corner and arc

Every point is simulated in every side state that the arc's ``when`` allows, with the table's own deck and ``tmax``, and the slowest state at the delay threshold is taken, as in the table. The ECSM estimate (bilinear on each fraction, then monotonic) and the NLDM estimate (bilinear on the delay and slew tables read back from the written Liberty) are compared with the direct run for delay and slew on both output edges. A comparison misses when its error exceeds 5 % of the direct value or 2 ps, whichever is larger. Any miss fails the command, and so does a cell, corner or arc of the specification that the written files lack while ``signoff/pending`` has no row for it (``ovlet:liberty:<cell>/<corner>/present`` for a cell, ``arcs:<cell>/<corner>/<arc>`` for an arc). ``--csv`` writes every comparison.

``make unseen`` runs the check in CI from an empty cache on the clock arc of each cell of the fixed sample, at the corner where the sample rebuilds it. ``make unseen-all`` runs every table of every cell and corner.

In the offline runs of every table at the five corners (``reports/characterization.md``, 2026-12-21) no comparison was outside the bound, and the worst was 0.660 of it: ECSM delay of sg13g2_dllr_1 D to Q falling at ff, -4.91 ps (-3.30 %) at 0.0576 ns and 12.2 fF. ``ovlet report`` turns those runs' CSV files, with sign-off's ``reference.<corner>.csv`` and the ngspice values of its ``arcs`` items, into histograms of the error per arc and corner (``reports/errors.md`` and a PNG a corner beside it). Sign-off's kit median per corner is copied into the same report from its ``report.json``.

Constraints
-----------

Every constraint table starts from the kit's 4 × 4 constraint index of the cell (0.0186, 0.51636, 1.263 and 2.5074 ns), the constrained pin's slew first and the related pin's second, and its index then grows where interpolation misses (Constraint index, below). A pulse width is indexed by its own pin's slew. Each point is a search for the smallest value that passes, and each probe of a search is one transient whose outcome (the stored value, the output's 50 % crossing, its excursion from the starting rail and how far it falls back after reaching the other rail) is data and never an error. A probe whose reference edge is missing, or whose outputs do not start at the rails that its sequence wrote, is a deck error and stops the run.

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
   * - Latch setup (``setup_falling``, ``setup_rising`` for GATE_N)
     - store the opposite value with a gate pulse, open, move D, then close the gate
     - every output stores the new value after the gate closes and D to output is at most 10 % above its value with ample margin
   * - Latch hold (``hold_falling``, ``hold_rising`` for GATE_N)
     - store the value with a gate pulse, open, close the gate, then move D away
     - every output still holds the old value when the probe ends
   * - Latch recovery (``recovery_rising``)
     - reset from the start with the latch open on D high, release RESET_B, then close the gate; and, reopened, reset from the start with the latch closed on D low, D rises, the latch opens, and RESET_B is released 7 ns later, then the gate closes
     - every output stores 1 (Q) and RESET_B to output is at most 10 % above its value with ample margin
   * - Latch removal (``removal_rising``)
     - reset from the start with the latch open on D high, close the gate, then release RESET_B; and, reopened, as for recovery with the gate closing 7 ns after the latch opens, then RESET_B released
     - every output keeps the reset value and moves by less than 10 % of the swing
   * - Latch reset pulse width (``min_pulse_width``)
     - store 1 with a gate pulse, then one RESET_B low pulse with the latch closed
     - as for setup, timed from the pulse's falling edge
   * - Clock gate setup and hold (``setup_rising``, ``hold_rising`` of GATE)
     - a clock pulse with the old enable, or, idle, CLK low with the old enable from the operating point; then GATE moves before (setup) or after (hold) the measured clock edge, and CLK stays high to the end
     - where the enable at the edge is high, GCLK rises at most 10 % later than with ample margin and falls back by less than 10 % of the swing before the probe ends, so the pulse has its full width; where it is low, GCLK moves by less than 10 % of the swing
   * - Clock gate pulse width (``min_pulse_width`` of CLK), GATE held high
     - GATE high from the start, so the open latch holds 1, then one CLK pulse of the given width (high from CLK low, low from CLK high)
     - GCLK leaves its rail and comes within 10 % of the other one before it returns, GCLK ends where it started, and the latch's node ``int_GATE`` still holds 1 when the probe ends
   * - Clock gate low pulse width, GATE falling
     - GATE high with CLK low, CLK rises, GATE falls 0.3 ns later while the latch is closed, then one CLK low pulse of the given width
     - ``int_GATE`` and GCLK store 0, GCLK falls at most 10 % later than with an ample pulse, and it stays within 10 % of the swing from 0 once CLK is high again

The ample-margin probe puts 1 ns between the two ramps (2 ns plus the ramp for a pulse), and each timed point runs one such probe. Every output of the cell carries 1 fF during a probe. Where a hold probe first stores the value that the edge will change, the data pins move back to the probe's levels while the clock of that cycle is still high, 0.3 ns after its rising edge, so the master's input has settled when it opens. With the move 0.15 ns after the falling edge, the scan flop's mux had not settled by the measured edge and the ample-margin probe failed to store.

A probe is timed against the ample-margin probe whenever its outputs must move, and judged by excursion where they must stay. Tables searched in more than one side state take the larger value at each point, and the ECSM file records the side state that each point took:

* the hold of a flop's data pin, with Q held and with Q changing at the edge;
* the RESET_B pulse width of a flop, with CLK low and high;
* D and SCD of sg13g2_sdfrbp_1 (with SCE low and high, as the pin needs) with the other data input at either level;
* SCE of sg13g2_sdfrbp_1 with D and SCD apart both ways, so that the select pin is searched storing either level;
* the low CLK pulse of sg13g2_lgcp_1, with GATE held high and with GATE falling before the pulse. The second case sets every point of the committed table (100.0 ps at the first slew, where the first case gives 57.0 ps).

A latch's stacks hold floating nodes whose charge depends on how the inputs reached their levels, and that charge outlasts the probe. Some tables are therefore also searched from a second start history, each probe against an ample-margin probe of its own history, and they take the larger value in the same way. The ECSM label names the history where it set the point:

* the recovery and removal of RESET_B of sg13g2_dllr_1, also ``reopened``: in reset the latch closes on D low, D rises, and the latch opens 7 ns before the measured edges;
* the setup and hold of GATE of sg13g2_lgcp_1, also ``idle``: CLK low with the old enable from the operating point, with no clock pulse first.

In the runs of ``reports/start-history.md`` the reopened latch set 167 of the 188 points of the recovery tables at the five corners, and it raised the first point by 6.7 ps (ff) to 26.6 ps (ss). At tt that point went from −8.88 to 6.07 ps. In the removal tables it set 25 of 248 points and moved none by more than 5.1 ps. The idle clock set most points of the hold of GATE, at most 4.9 ps higher, and 7 to 13 points of the setup of GATE rising, at most 4.3 ps higher. It raised no point of the setup of GATE falling by more than 0.95 ps. ``tests/test_start_history.py`` probes each of these tables at its first point, at the Liberty's value plus 5 % or 2 ps, from both histories at the five corners.

The clock gate's setup of GATE rising at the table's first point is held to a second, hand-written deck in batch ngspice (``tests/cases/second_run_gate_setup.sp``). Its own limit is bisected to 0.25 ps from each history, one clock pulse with GATE low first or CLK idle low from the operating point, and the larger must lie within 1.5 ps of the committed value. On 2026-12-22 the second run gave 92.38 ps after the pulse and 94.57 ps from the idle clock, where the table now gives 94.54 ps.

Sign-off simulates the clock gate's low CLK pulse from CLK high with GATE low, which is the second case above, and notes the high pulse as not simulated because no input sequence it allows shows it. The high pulse at the table's first slew is therefore held to ``tests/cases/second_run_gate_pulse.sp``, whose limit, bisected to 0.25 ps, must lie within 2 ps of the committed value (67.23 ps at 18.6 ps in the run of ``reports/characterization-tt.md``).

The removal of RESET_B of sg13g2_dfrbpq_1 at the table's first point is held the same way to ``tests/cases/second_run_removal.sp``, whose limit must lie within 2 ps of the committed value. The flop is held in reset from the operating point with D high, CLK rises and RESET_B is released, and the probe passes while Q stays within 10 % of the swing from 0 and ends there.

A search starts from the table's finished points and ends with a bracket of at most 1 ps, whose passing end is the committed value. Inside the table, a point waits for the one before it along its row and the one above it, and its first guess moves from the point before it by what the row above moved over the same step. Along the first row and column the last two points are extrapolated linearly in slew, and the second point of a line starts at the first. The first point of a table starts from a fixed guess per kind. Inside the table this guess missed the value committed before the change by 2.8 ps (median of 360 points), where the neighbour's value alone missed by 59 ps.

The first probe lies at the guess and the second one step towards the limit, a quarter of the change that the guess assumes (at least 5 ps, and 50 ps at a table's first point). The step doubles until a fail lies below a pass, and a search whose probes would move more than 5 ns from the guess raises. The bracket is then narrowed with the ITP method (interpolate, truncate, project; I. F. D. Oliveira and R. H. C. Takahashi, ACM Transactions on Mathematical Software 47, 2020). Its regula falsi step works on the logarithm of the push-out, excursion or swing over its limit, is pulled towards the middle by a fifth of the bracket squared over the first bracket, and is kept within the interval that lets the search finish in at most one probe more than bisection would. A probe that stores the wrong value, or an output that lost its value, has no margin, and the step is then a bisection.

The previous search narrowed a 30 % bracket with regula falsi in Illinois form and stopped after 8 probes, taking the passing end of whatever bracket it had, and most points reached that count first with brackets of up to 36 ps. Its hold and removal searches of sg13g2_dfrbpq_1 at tt were run again with their probe histories kept (80 searches, 646 ngspice runs with the ample-margin references), and they show the cause. A hold or removal probe either keeps Q within about 0.1 % of its rail (a margin of 4.4 to 6.3) or loses it outright (an excursion of the whole swing, −2.3 every time), so the margin says nothing about the distance to the limit. Regula falsi between two such plateaus lands about a third of the way in from the failing end, and with a limit near the passing end it crept up from the failing side by a third of the bracket per probe. In the same run of its setup, recovery and CLK pulse-width searches (56 searches, 468 runs) the probes had usable margins once they stored, but those that did not store had none, and where the 30 % bracket missed the limit most of the 8 probes went on extending it.

A search that reaches its limit of 20 probes without a bracket of 1 ps raises, as does a pass below a fail or a pulse that passes at 1 ps, and no table is written. The limit was set from the most that any search of the six cells at tt took when the search was written (14, for the high CLK pulse of sg13g2_lgcp_1 at 0.51636 ns), with a margin of six. In the runs of all five corners (``reports/characterization-<corner>.md``) no search took more than 14 either, and in the growth of the tt and ss tables (``reports/constraint-index-<corner>.md``) none took more than 15. Each report also gives the probes of every table (mean and most) and its widest final bracket.

Constraint index
~~~~~~~~~~~~~~~~

STA reads a constraint table bilinearly between its points (a pulse width linearly), and the limits bend most over the kit's first interval, 0.0186 to 0.51636 ns. Once the kit's points are searched, each table is probed at the positions that the delay tables use: the midpoint of every interval and, where its ends differ by more than 3 to 1, its geometric midpoint, on every grid line of the other axis. At each position one probe a side state runs at the interpolated value plus half of the bound (5 % or 2 ps, whichever is larger), and a timed kind runs its ample-margin probe beside it. A probe that fails shows that the table is optimistic there by more than half of the bound, and its position joins that axis of the index. Each point of the index is probed the same way at its own value plus half of the bound. Where such a probe fails, the pass rule is not monotone there, and the point's search stopped on a short run of passing values below failing ones. The clock gate's low CLK pulse with GATE low at fs is such a case, because the bump in GCLK's fall as the slow clock turns back up counts only once GCLK has come within 10 % of its rail. In probes run on 2026-12-22 at a CLK slew of 0.983 ns, a pulse of 0.41 ns passed with GCLK turning at 14 % of the swing before its bump, and one of 0.415 ns failed with it turning at 10 %. Such a point is searched again from its failed probe upwards, and its table adds no position in that round. Every new point of the grid is then searched in every side state, starting from the interpolated value with a first step of the bound. This repeats at most five more times, and a table that still misses is refused. A table that lies above its limit between points is safe, so only this side is probed.

The ECSM file records the points each round added or searched again (``rounds``, with ``again`` for the latter). CI's rebuild with ``--index-from`` searches the kit's points, replays those rounds with no probe between points, and refuses a table whose rounds do not give the committed index. Each added point therefore starts from the same guess as in the run that made it.

``ovlet characterize --update constraints`` grows the index of every constraint table of a model already under ``--out``, from the points the file holds, and writes nothing else of the file again. A whole characterisation grows it the same way after its searches. The committed tables at all five corners are grown this way (``reports/characterization.md``).

``tests/test_constraint_offgrid.py`` holds twelve tables of the written Liberty to searches at points on no index line: the geometric midpoint of the first interval on both axes, the midpoint of the last, or one of the two mixed points. Each point is searched in every side state from the Liberty's value, and the largest value is the limit. A point fails when the Liberty lies below it by more than 5 % or 2 ps. ``ovlet check constraints`` (``make constraints-all``) runs the same comparison at all four points of every table of every cell and corner.

Energy and leakage
------------------

Liberty's energy unit is the voltage unit squared times the load unit (1 pJ), and the ECSM file holds energies in fJ and leakage in pW.

Leakage is the power of every source (VDD and the inputs) at the DC operating point of each input and state combination. A 3 ns transient writes the state, and every node's voltage at its end seeds ``.nodeset`` of an operating point with the inputs still. After the inputs stop moving, charge left on stacked nodes relaxes for hundreds of ns, so the mean of a transient from 5 to 6 ns was up to 31 times too high (sg13g2_dlhq_1 with GATE high and D low). Each state must hold its outputs within 10 % of the rails. ``cell_leakage_power`` is the mean over the states.

An input pin that switches with no output change rises and falls in the sequence of its capacitance deck, at each slew of the cell's delay index, and its energy is the supply energy over each edge and the 0.5 ns after it, less leakage over that window. D of sg13g2_dfrbp_2 with the clock high is the exception: the master takes the new value only at the next falling clock edge, so each D edge is followed by a 20 ps falling clock edge, and the energy of that edge less the energy of a falling clock edge with nothing to update is added to D's. The same holds for D of sg13g2_dfrbpq_1, D of sg13g2_sdfrbp_1 with SCE low and SCD with SCE high. Without it OpenSTA's total for a toggling sg13g2_dfrbp_2 came out 6.7 % below the supply energy of the same activity. An energy can be negative where an edge couples charge back into the supply through gate overlap (RESET_B rising, about −2.5 fJ, with as much taken on its fall).

The scan flop's D and SCD name SCE in the ``when`` of every energy group, so the update is charged only to the pin that the mux passes. D has ``!CLK&!SCE`` and ``CLK&!SCE``, measured with SCE low like D of the plain flop, and ``SCE``, measured with SCE high. SCD has ``!CLK&SCE`` and ``CLK&SCE`` with SCE high, and ``!SCE`` with SCE low. A pin that the mux does not pass moves nothing beyond the mux, so its group holds the pin's own edges only. At tt D's ``SCE`` group is −1.76 to −1.93 fJ rising and 2.39 to 2.55 fJ falling over the slew index, and SCD's ``!SCE`` group −1.92 to −2.00 fJ and 2.52 to 2.61 fJ, against 15 to 29 fJ where the mux passes the pin. One group serves both clock levels, because such an edge measured with CLK low and with CLK high (after a rising edge that stores SCD or D low) differed by at most 0.043 fJ over the slew index at the five corners, which is 2.9 % of the group at ss and less than 0.3 % of an edge that the mux passes. SCE's own groups name only the clock and are measured with D and SCD apart, so OpenSTA charges an update for each SCE edge also where D equals SCD. With SCE moved once a clock period and D and SCD both low, OpenSTA's total from these groups is 83.8 % to 87.0 % above the supply power in ngspice at the five corners, and the case stands on ``signoff/pending`` as ``cases:power-sta/sg13g2_sdfrbp_1/SCE-equal-data`` until SCE's groups name D and SCD.

The energy groups of a pin must not overlap, and characterisation refuses a cell where two groups of a pin apply in one combination of the pins that their ``when`` names. A pin that is no arc's related pin has its energy nowhere else, so its groups must also cover every such combination (the four levels of CLK and SCE for D and SCD of the scan flop). D of the latches and CLK of the clock gate have groups for part of the states only, since their other edges are charged to their arcs.

``tests/test_power_sta.py`` moves a data pin once a clock period and holds OpenSTA's total power to the supply power in ngspice within 4 % at every corner. The pins are D of the two plain flops, and D and SCD of the scan flop, each both where the mux passes it (the outputs toggle) and where it passes the other pin (the outputs stay low). In the run on 2026-12-21 with SCE in the groups the totals were 0.9 % to 1.4 % below the supply power with the outputs toggling and 2.4 % to 2.6 % above it with the outputs still, in all thirty cases. With groups that named only the clock the two still cases were 94 % to 96 % above it. Sign-off's ``arcs`` check judges one ``when`` group of each pin at each corner, and takes the range that ngspice gives for the pin's own edges over the states that ``when`` allows. Every ``when CLK`` group of a flop's D, and the ``CLK&!SCE`` and ``CLK&SCE`` groups of the scan flop's D and SCD, hold the master's update as well, so such a group differs from sign-off's definition by that update whenever sign-off takes it. In the sign-off run of 2026-12-21 on the models with SCE in the groups (``signoff run signoff/ovlet.toml --only arcs,liberty``) it took the groups below, at 10 ps and 1 fF, rise plus fall. The five failed items stand on ``signoff/pending`` as ``tool:`` rows with these figures.

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - tt
     - ss
     - ff
     - sf
     - fs
   * - sg13g2_dfrbp_2 D
     - ``!CLK`` 18.24 (0.342 to 18.36), passed
     - ``CLK`` 14.88 (0.2852 to 2.74), failed
     - ``CLK`` 22.81 (0.4353 to 3.701), failed
     - ``CLK`` 18.44 (0.3282 to 3.197), failed
     - ``CLK`` 18.52 (0.3599 to 3.216), failed
   * - sg13g2_dfrbpq_1 D
     - ``!CLK`` 18.24 (0.3421 to 18.36), passed
     - ``CLK`` 14.86 (0.2853 to 2.74), failed
     - ``!CLK`` 22.67 (0.4325 to 22.83), passed
     - ``!CLK`` 18.23 (0.3258 to 18.36), passed
     - ``!CLK`` 18.26 (0.3584 to 18.38), passed
   * - sg13g2_sdfrbp_1 D
     - ``!CLK&!SCE`` 36.91 (17.02 to 37.88), passed
     - ``SCE`` 0.5196 (0.298), passed
     - ``SCE`` 0.777 (0.3481), passed
     - ``SCE`` 0.6005 (0.8386), passed
     - ``!CLK&!SCE`` 36.82 (16.95 to 37.92), passed
   * - sg13g2_sdfrbp_1 SCD
     - ``!CLK&SCE`` 36.93 (17.55 to 37.46), passed
     - ``!SCE`` 0.4994 (0.4568), passed
     - ``!CLK&SCE`` 45.98 (21.77 to 46.59), passed
     - ``!CLK&SCE`` 37.03 (17.61 to 37.41), passed
     - ``!SCE`` 0.6231 (0.4954), passed
   * - sg13g2_sdfrbp_1 SCE
     - ``!CLK`` 45.02 (6.642 to 50.3), passed
     - ``!CLK`` 35.54 (5.299 to 39.97), passed
     - ``CLK`` 56.22 (8.229 to 44.07), passed
     - ``CLK`` 45.24 (6.603 to 35.31), passed
     - ``CLK`` 45.3 (6.685 to 35.5), passed

Each cell gives the group, Ovlet's energy in fJ and, in parentheses, ngspice's range in fJ.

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
   * - sg13g2_dfrbpq_1
     - CLK, D, RESET_B
     - as sg13g2_dfrbp_2
     - as sg13g2_dfrbp_2
   * - sg13g2_sdfrbp_1
     - CLK, RESET_B
     -
     - as sg13g2_dfrbp_2, with SCD and SCE low
   * - sg13g2_sdfrbp_1
     - D
     - ``!CLK&!SCE`` and ``CLK&!SCE``
     - as D of sg13g2_dfrbp_2, with SCD and SCE low
   * - sg13g2_sdfrbp_1
     - D
     - ``SCE``
     - SCE high, CLK, SCD and Q low
   * - sg13g2_sdfrbp_1
     - SCD
     - ``!CLK&SCE`` and ``CLK&SCE``
     - as D of sg13g2_dfrbp_2, with D low and SCE high
   * - sg13g2_sdfrbp_1
     - SCD
     - ``!SCE``
     - CLK, D, SCE and Q low
   * - sg13g2_sdfrbp_1
     - SCE
     - ``!CLK`` and ``CLK``
     - D low and SCD high (with the clock high, up to the next falling clock edge)
   * - sg13g2_dllr_1
     - GATE_N
     -
     - RESET_B high, D and Q low
   * - sg13g2_dllr_1
     - D
     - ``GATE_N``
     - RESET_B high, Q low
   * - sg13g2_dllr_1
     - RESET_B
     -
     - D and Q low, latch closed
   * - sg13g2_lgcp_1
     - CLK
     - ``!GATE``
     - GATE and GCLK low
   * - sg13g2_lgcp_1
     - GATE
     - ``!CLK`` and ``CLK``
     - GCLK low (with CLK high, the latch closed on GATE low)

The internal energy of an output arc comes from the supply charge of each delay point over its event window, less leakage over the window and less C V² for each output that rises in the event, since the supply charges its load (one of Q and Q_N in every event of the two-output cells). An STA tool adds the related pin's own energy on every edge of that pin and each output's energy on each of its transitions, so the related pin's energy at that slew is taken off where its table applies in the event's state (CLK of the flops, RESET_B, GATE and GATE_N always, D of the latches never, since its table holds for a closed latch only, and CLK of the clock gate never, since its table holds with GATE low only), and the rest is split equally between the outputs that switch together (Q and Q_N of the flop). A capture on sg13g2_dfrbp_2 then adds up to its supply energy once.

Files
-----

``ecsm/<corner>/<cell>.json`` holds the header units, the fractions, the pin capacitances and one record a table: pin, related pin, ``timing_type``, ``timing_sense``, ``when``, input and output edge, the two indices (ns and pF), the crossing times in ns, the ``tmax`` of its runs in ps and, for a conditional arc, the side state taken at each point. Interpolation is bilinear in slew and load on each fraction, after which the times are made monotonic in voltage. A point outside the grid is refused. The file also holds the constraint tables (values in ns, the probes each search took, the side state taken and the index points that each refinement round added), the energy tables in fJ and the leakage of each state in pW, and ``ovlet liberty`` writes the Liberty from this file alone.

``ovlet characterize --update energy:<pin>`` makes the energy groups of one input pin again and writes them into the model that ``ecsm/<corner>/<cell>.json`` under ``--out`` already holds. The groups take the place of the pin's old ones, and every other record of the file is written back as it was read, byte for byte. The run takes the slew index from the file's delay tables and the leakage from its states, as a whole characterisation does, so a group made again by an unchanged deck comes out equal to the last digit. A file that is missing or cannot be read, that does not name its generator or that lacks a group to be kept is refused, and nothing is written. Only a pin that is no arc's related pin can be updated (D of the three flops, SCD and SCE of the scan flop and GATE of the clock gate), because an arc's output energy is taken less its related pin's energy. The generator line keeps the command that made the file and adds the update (``generated by ovlet characterize --cell sg13g2_sdfrbp_1 --corner tt (ovlet 0.1.0), pin energy of D and SCD updated by ovlet characterize --cell sg13g2_sdfrbp_1 --corner tt --update energy:D --update energy:SCD (ovlet 0.1.0)``), and the Liberty is then written from the file with that line, as after a whole run. ``make update CELL=<cell> PARTS='energy:D energy:SCD'`` runs the update at every corner and writes the cell's sample view again. The committed models of sg13g2_sdfrbp_1 took SCE into the groups of D and SCD this way, from an empty cache, with 48 points in 22 to 27 s on two workers a corner, against 6,200 to 7,600 s for the whole cell (``reports/characterization-<corner>.md``).

``lib/<corner>/<cell>.lib`` is built from liberty-parser's group and attribute objects. Its library is named ``ovlet_<cell>_<corner>`` so that OpenSTA reads several files together. It carries the kit's units and thresholds, the corner's operating conditions, ``voltage_map``, one template per kind and index size (``lu_table_template`` for delay and constraint tables, ``power_lut_template`` for energy), ``cell_leakage_power`` and a ``leakage_power`` group with ``when`` for each state, ``pg_pin`` for VDD and VSS, the ``ff``, ``latch`` or ``statetable`` group, input capacitances, the timing groups and the ``internal_power`` groups.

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
   * - sg13g2_dfrbpq_1
     - as sg13g2_dfrbp_2 without Q_N
     -
     -
   * - sg13g2_sdfrbp_1
     - as sg13g2_dfrbp_2, with SCD and SCE to CLK, rise and fall
     - as sg13g2_dfrbp_2, and ``setup_rising``, ``hold_rising``
     -
   * - sg13g2_dllr_1
     - GATE_N to Q and Q_N
     - ``falling_edge``
     - ``non_unate``
   * - sg13g2_dllr_1
     - D to Q, D to Q_N
     - ``combinational``
     - ``positive_unate``, ``negative_unate``
   * - sg13g2_dllr_1
     - RESET_B to Q and Q_N, when GATE_N and when !GATE_N
     - ``clear``, ``preset``
     - ``positive_unate``, ``negative_unate``
   * - sg13g2_dllr_1
     - RESET_B released to Q and Q_N, when !GATE_N&D
     - ``combinational_rise``, ``combinational_fall``
     - ``positive_unate``, ``negative_unate``
   * - sg13g2_dllr_1
     - D and RESET_B to GATE_N, GATE_N low, RESET_B low
     - ``setup_rising``, ``hold_rising``, ``recovery_rising``, ``removal_rising``, ``min_pulse_width``
     -
   * - sg13g2_lgcp_1
     - CLK to GCLK
     - ``combinational``
     - ``positive_unate``
   * - sg13g2_lgcp_1
     - GATE to CLK, rise and fall
     - ``setup_rising``, ``hold_rising``
     -
   * - sg13g2_lgcp_1
     - CLK high and low
     - ``min_pulse_width``
     -

A pulse width group sits on its own pin with that pin as ``related_pin``, ``rise_constraint`` for the high pulse and ``fall_constraint`` for the low one.

RESET_B to Q_N is a ``preset`` arc because OpenSTA builds a ``clear`` arc from its fall table only and drops one that has rise tables alone without a message. For the same reason the release of the latch's reset is written as ``combinational_rise`` (Q) and ``combinational_fall`` (Q_N): a plain ``combinational`` group with one edge's tables is dropped too.

The scan flop's ``ff`` group has ``next_state : "(D&!SCE)|(SCD&SCE)"``, its data pins carry ``nextstate_type`` (``data``, ``scan_in``, ``scan_enable``), and a ``test_cell`` holds the flop without its mux, with ``signal_type`` on SCD, SCE, Q and Q_N. OpenSTA reads the roles back from it. Yosys maps no plain flop to the scan flop, because ``dfflibmap`` does not take a muxed ``next_state``.

The latch with GATE_N has ``enable : "!GATE_N"`` and ``clear : "!RESET_B"``. OpenSTA 3.1.0 takes the sense of a latch's D to output arc from ``data_in`` alone, so it lists D to Q_N as rise to rise and fall to fall although Q_N's function is ``IQN`` and the group is ``negative_unate``. The file is written as the standard has it, and the difference stands as a listed case in ``signoff/pending``.

The clock gate has ``clock_gating_integrated_cell : "latch_posedge"``, an internal pin ``int_GATE`` and a ``statetable`` with the latch open while CLK is low. GCLK carries ``clock_gate_out_pin`` and ``state_function : "CLK&int_GATE"`` with no ``function``, so that logic mapping never takes the cell for an AND gate, CLK carries ``clock_gate_clock_pin`` and GATE ``clock_gate_enable_pin``.

Sign-off
--------

``signoff run signoff/ovlet.toml`` judges the committed Liberty of all five corners against fresh ngspice runs, OpenSTA and Yosys, and the kit's own tables at tt, ss and ff. The configuration includes the locked ``signoff/ovlet.limits.toml`` and adds the Liberty files of each corner, the ``[[rebuilt]]`` pairs and the planted faults. Only a last line of ``SIGNOFF PASS`` is signed off. Whatever is not built or not met stands on ``signoff/pending``, and ``ovlet check pending`` refuses the list if a row names an accuracy gate.

CI rebuilds a fixed sample from an empty cache. One cell is rebuilt at each corner, with its clock arc, one constraint table, and the capacitance, leakage and pin energy that every run makes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Tables of the sample
   * - tt
     - sg13g2_dfrbp_2
     - CLK to Q, setup of D
   * - ss
     - sg13g2_dlhq_1
     - GATE to Q, hold of D
   * - ff
     - sg13g2_lgcp_1
     - CLK to GCLK, setup of GATE
   * - sf
     - sg13g2_dfrbpq_1
     - CLK to Q, recovery of RESET_B
   * - fs
     - sg13g2_dllr_1
     - GATE_N to Q, setup of D

The other tables, and sg13g2_sdfrbp_1 as a whole, are left out to keep the whole CI run under 45 minutes on two cores (``reports/ci-budget.md``), since three more corners and the resistive matrix are still to come. ``[[rebuilt]]`` holds the sample to ``lib/sample/<corner>/``, which ``make characterize CORNER=<corner>`` writes from the committed ECSM files with ``ovlet liberty --arc ... --lib-dir lib/sample`` and which holds the same tables as the sample. ``make unseen`` then checks the clock arc of each sampled cell at its unseen points. The tables outside the sample are judged by sign-off's ``arcs`` check and by the offline run of the unseen-point check.

The planted fault ``tests/faults/q_driver_length_doubled.patch`` doubles the channel length of XP16, the pull-up transistor of Q in sg13g2_dfrbp_2, where ``ovlet/kit.py`` loads the netlist. Its build (``make fault-q-driver``) characterises CLK to Q again at tt from an empty cache, and sign-off must fail ``arcs:sg13g2_dfrbp_2/tt/delay/CLK-Q/rise`` on that copy. The Makefile runs the package as ``python -m ovlet.cli`` from the project's root, because the installed console script would import the original tree instead of the patched copy.

ECSM playback
-------------

``ovlet playback`` checks that the ECSM waveforms hold when they drive a real receiver. At points that no characterisation simulated, the interpolated waveform of a table is played back by a voltage source into a net that carries two receivers, and the same cell is simulated directly into that net. The crossings of the net and the delay through a receiver must agree between the two runs.

The net carries D of a second sg13g2_dfrbp_2 and A of the kit inverter sg13g2_inv_1. Both subcircuits come from the kit's SPICE netlist, and each is defined once in a deck, also when the driver is sg13g2_dfrbp_2 itself.

.. list-table::
   :header-rows: 1

   * - Receiver
     - Pins
     - Load
   * - sg13g2_dfrbp_2
     - D on the net, CLK on VSS, RESET_B on VDD
     - 1 fF on Q and on Q_N
   * - sg13g2_inv_1
     - A on the net
     - 4 fF on Y (node ``rcv_y``)

With its clock low the flop's master follows D and its slave holds, as in a flop that receives data between clock edges.

The receivers' capacitance is measured at each corner and edge in ``receiver_cap.sp``. A source ramps the net up and down with a 0.1 ns slew and nothing else on it, and the capacitance is the charge the source delivers over each edge and the 0.5 ns after it, divided by VDD, as for pin capacitance. At tt it is 5.469 fF rising and 5.470 fF falling. A batch ngspice run of the same receivers (``tests/cases/second_run_receiver_cap.sp``, with ``.meas ... integ``) must agree within 3 %, and gives 5.457 and 5.471 fF. A point of load L puts a capacitor of L less the mean of the two values on the net, and a load that does not exceed the receivers' capacitance is refused. Each edge's table is then read at the capacitor plus the receivers' capacitance of that edge, which is the total that edge sees.

Each delay table is played back at three points, none of them on an index line. The slew midpoint is that of the middle slew interval, and the low load is the midpoint of the lowest interior load interval that is at least twice the receivers' capacitance, so the net's own capacitor carries at least half of the load there.

.. list-table::
   :header-rows: 1

   * - Kind
     - Slew
     - Load
   * - ``centre``
     - slew midpoint
     - low load
   * - ``last-slew``
     - three quarters of the way along the last slew interval
     - low load
   * - ``last-load``
     - slew midpoint
     - three quarters of the way along the last load interval

A table with fewer than four points on an axis has no interior cell, and a table without an interior load interval at twice the receivers' capacitance can't be placed. Both fail the command.

The direct run is the table's own deck at the point (input slew s, load L), with the output's capacitor cut to L less the receivers' capacitance and the receivers on the output. Every other output carries L, as in the tables. One run gives both edges, and the runs of every arc of a cell go to the workers as one batch. Conditional arcs run every side state that their ``when`` allows and take the state whose output crosses its delay threshold last, as the tables do. The run measures the output's crossing at every fraction and the inverter output's 50 % crossing, both from the input's 50 % crossing.

The playback run (``playback.sp``) drives the net from a PWL source through the table's 11 crossing times at that point, interpolated bilinearly and then made monotonic. The source starts at its first rail, and its first and last segments (2 % to 10 % and 90 % to 98 %) are carried straight on to 0 % and 100 %, after which it holds the other rail. A falling edge reaches fraction f at (1 − f) VDD. A reference source rises in 20 ps, and its 50 % crossing is the table's time origin, so both runs are measured the same way. The net's capacitor is in the playback deck too, although it does not change the voltage that an ideal source sets. A waveform whose times do not rise strictly with the fraction is refused. Both runs use the table's ``tmax``.

Each point compares the net's crossing at all 11 fractions and the receiver delay (the inverter output's 50 % crossing less the net's 50 % crossing) between playback and the direct run. A comparison misses when the difference exceeds 5 % of the direct value or 2 ps, whichever is larger. The command prints the worst comparison of each arc and edge as a share of that bound, and a last line with the points, comparisons, misses, runs simulated and wall time. It exits with 1 on any miss (each printed on standard error with ``outside 5 % or 2 ps``), on a missing or unreadable model, on an arc that the model lacks, and on any run that fails.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--cell``
     - cell, repeatable
     - all six
   * - ``--arc``
     - delay arc such as ``CLK->Q``, repeatable
     - every delay arc of the cell
   * - ``--corner``
     - corner, repeatable
     - tt
   * - ``--models-root``
     - folder that holds ``ecsm/`` (only the ECSM files are read)
     - the committed files beside the package
   * - ``--jobs``
     - worker processes
     - one a core
   * - ``--cache``
     - result cache folder
     - ``$OVLET_CACHE`` or ``build/cache``
   * - ``--run-root``
     - folder of the run folders
     - ``build/playback``
   * - ``--csv``
     - file that receives every comparison
     -
   * - ``--report``
     - file that receives the Markdown section of the run
     -

The run of ``make coupled-net-report`` on 2026-12-21 played back every delay arc of the six cells at tt from an empty cache with 6 workers: 120 points and 1440 comparisons from 331 runs in 201 s. No comparison was outside the bound. The worst was 0.80 of it, the 98 % crossing of CLK to GCLK of sg13g2_lgcp_1 falling at the centre point (0.2517 ns, 17.8 fF), where playback came 11.15 ps (3.98 %) early. In every arc and edge the worst net crossing is the 90 % or 98 % crossing, where playback comes earlier than the direct run, and it lies at the centre point except for RESET_B to Q with CLK high of the three flops (at the last-slew point). The worst receiver delay was 0.43 of the bound (GATE_N to Q_N and D to Q_N of sg13g2_dllr_1 falling, +0.94 ps on 43.44 ps). The section of ``reports/coupled-net.md`` gives the worst comparison of every arc and edge.

``make playback``, a step of ``make test``, plays back the delay arcs listed as ``PLAYBACK_<cell>`` in the Makefile, the clock arcs and most data and reset arcs of all six cells, at tt from an empty cache, both edges at the three points. ``make coupled-net-report`` plays back every delay arc of the six cells at tt and adds the section of that run to ``reports/coupled-net.md``. ``make check-playback-flop`` plays back CLK to Q of sg13g2_dfrbp_2 at tt. The planted fault ``tests/faults/ecsm_rise_fall_swapped.patch`` swaps the rise and fall crossing times of every table of sg13g2_dfrbp_2 with both output edges where ``write_models`` writes the ECSM file. Its build (``make fault-ecsm-swap``) characterises CLK to Q again at tt from an empty cache, and ``make check-playback-flop`` must then fail on the item ``sg13g2_dfrbp_2 tt CLK->Q rise centre``. The unseen-point check of ``make unseen`` reads the same file and fails on it too.
