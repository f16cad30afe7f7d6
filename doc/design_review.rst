Design review
=============

The findings below come from a review of the plan made before any design work, in which each pass hunted one kind of failure, from a second reading that raised three more cases, and from the review of the coupled-net delay change (findings 10 to 14) from the review of the stage mode (findings 15 to 17) and from the review of the next release (findings 18 to 22). This table records each finding against the design as it stands. Where the part is not built yet, the last column names the row of ``signoff/pending`` that holds it. Test names refer to files under ``tests/``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 35 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The time step did not resolve the output edge.
     - sg13g2_dfrbp_2 at tt, CLK slew 2.5074 ns, 1 fF, ``tmax`` of a twentieth of the input ramp: Q slew 83 ps against 21 ps converged.
     - high
     - Every deck runs with ``reltol=1e-5 chgtol=1e-16`` and its family's ``tmax`` (20 ps for flop and latch clock arcs). One point of every table (largest slew, smallest load) is repeated with ``tmax`` halved; if a crossing moves by more than 0.2 ps the whole table runs again at the halved step, at most twice, and is then refused. Output crossings are read from a cubic spline through the samples around them, because straight-line interpolation between samples moved by up to 0.6 ps between repeats on the Q_N edge.
     - ``test_spice.py::test_halved_tmax_moves_no_crossing_at_review_point``, ``test_spice.py::test_default_charge_tolerance_misses_the_fast_edge``, ``test_run_helpers.py`` (the halving), the repeat of every table in ``reports/characterization-<corner>.md``
   * - 2
     - Constraint probes that fail to store aborted the search, latches have no push-out plateau, and the power-up state of sg13g2_dlhq_1 depends on the corner.
     - dfrbp_2 setup probe at 90 ps with no Q edge; dlhq_1 setup with push-out gave 556 ps; dlhq_1 holds 1 at tt and 0 at ss with GATE low.
     - high
     - Every delay and constraint deck writes the opposite state with a full cycle or the reset before each measured edge, and the measurement refuses an edge whose output does not start at the rail that its sequence wrote. A probe's outcome is data, and each kind of constraint has its own pass criterion: push-out for flop setup, recovery and pulse width, kept value and excursion for flop hold and removal, the stored value and D to Q push-out for the latch (``doc/characterisation.rst``, Constraints).
     - ``test_spice.py::test_latch_state_is_preset_at_tt_and_ss``, ``test_constraints.py``, ``test_search.py``; sign-off ``arcs`` on the setup, hold, recovery, removal and pulse items of both cells
   * - 3
     - A ``clear`` arc on Q_N vanished in OpenSTA without a message.
     - RESET_B to Q_N written as ``clear`` with rise tables only: no arc in ``report_lib_cell``.
     - high
     - RESET_B to Q is ``clear`` and RESET_B to Q_N is ``preset`` with ``negative_unate``. OpenSTA's arc list of each written library must equal the characterised list.
     - ``test_opensta.py::test_opensta_lists_exactly_the_characterised_arcs``, ``test_opensta.py::test_clear_arc_on_q_n_would_vanish``
   * - 4
     - Sign-off would see 2 of the 30 cell-corners.
     - Only the two sample cells at tt were built and committed.
     - high
     - Sign-off judges the committed ``lib/`` files of all six cells at all five corners (30 cell-corners), and ``[[rebuilt]]`` holds the CI rebuild of the fixed sample to its views in ``lib/sample/``.
     - sign-off ``liberty``, ``arcs`` and ``rebuilt``
   * - 5
     - The CI sample overran its slot.
     - About 2,700 runs for both cells' full constraint tables, 22 minutes on two cores against 12.
     - medium
     - CI rebuilds the sample on the index of the committed files and skips the midpoint rounds, which the offline run makes. Constraint tables use the kit's 4 × 4 index, and each search starts from the table's finished points and is narrowed by the ITP method to a bracket of 1 ps within 20 probes. The sample holds six cell-corners with two to four tables each (``doc/characterisation.rst``, Sign-off). The time on two cores is measured and recorded.
     - ``reports/ci-budget.md``, ``reports/characterization-<corner>.md`` (probes per search)
   * - 6
     - The 3D crossover could never meet the domain rule.
     - Both lines leave the box, so their totals doubled with the box.
     - medium
     - The crossing's excess is reported beside the 2D per-length values, and the domain rule is applied to the excess. The excess is taken against the same line alone in the same box on the same grid. The grid is graded from every face, a box centred on the crossing is solved as a quarter, and the solver is preconditioned conjugate gradients with 32-bit indices. The convergence study runs offline, and CI solves one coarse case (``doc/wire.rst``, Crossover).
     - ``test_wire_cross.py``, ``reports/crossover.md``
   * - 7
     - The load grid stopped at half the rated load, and the slew grid above the clock gate's edges.
     - dfrbp_2 is rated to 0.6 pF; lgcp_1 drives 13 ps edges at ff.
     - medium
     - The load index runs to each pin's ``max_capacitance`` in the kit and the slew index starts at 0.01 ns.
     - ``test_grid.py``; the committed ``lib/tt`` files, sg13g2_lgcp_1 among them
   * - 8
     - The cache key missed inputs that change results.
     - A new OSDI file, a changed cell netlist or a changed measurement kept every key.
     - medium
     - The key hashes the point deck with the cell's subcircuit written into it, the corner section, ``.spiceinit``, every model and OSDI file it reads, the ngspice version and library digest, and the measurement definition. Records are written by atomic rename. The build of the doubled-length fault (``make fault-q-driver``) runs from an empty cache of its own.
     - ``test_cache.py``, ``test_faults.py``; sign-off ``faults``
   * - 9
     - Width is degenerate in a capacitance-only search.
     - Widening the Q-net raises both capacitances at every spacing.
     - low
     - Not built yet.
     - pending ``front:nsga2``

Suspected and not shown by the first review
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 40

   * - Case
     - Fix, or the reason for none
     - Covered by
   * - A worker whose ngspice called its exit callback stays alive with a dead library.
     - The worker reports the job as failed and leaves at its next job, and the local pool is replaced and the job sent again, at most three times.
     - ``test_spice.py::test_worker_replaced_after_ngspice_exit``
   * - A Dask executor skips a pool initialiser, and ``PDK`` names another kit on this machine.
     - Each process sets itself up in its first job and sets ``PDK=ihp-sg13g2`` explicitly.
     - ``test_spice.py::test_worker_sets_its_own_kit``
   * - Per-cell Liberty files that share a library name draw OpenSTA warning 1140.
     - Each file's library is named ``ovlet_<cell>_<corner>``.
     - ``test_opensta.py::test_opensta_lists_exactly_the_characterised_arcs`` (no warning)
   * - Crowding distance divides zero by zero on a front of identical vectors.
     - Not built yet.
     - pending ``front:nsga2``
   * - Sign-off's test 30 % short of a constraint may not serve constraints near zero.
     - Not shown. Sign-off judges one point of each constraint table, and none of the points it took lies near zero (the nearest was 148 ps), although the tables hold such values (1.9 ps for the hold of D falling on sg13g2_dlhq_1, 3.3 ps for the hold of D rising on sg13g2_dfrbp_2).
     - not exercised

Cases of the second reading
---------------------------

Each case was run as a short ngspice transient at tt, and each held. The decks are in ``tests/cases/review/`` and the figures in ``reports/review-cases.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 35

   * - #
     - Case and what the run showed
     - Rule for the part
     - Covered by
   * - 1
     - The Miller factor of 2 understates the delay when the opposite neighbour switches faster than the victim. With a 20 ps neighbour edge on sg13g2_dfrbp_2 Q (10 fF to ground, 10 fF coupling) the effective factor was 2.72 and the delay 10.1 ps longer than with k = 2. A fast same-direction neighbour gave k = -0.30, not 0.
     - The factor follows the neighbour's arrival and slew, from its swing up to the victim's crossing, between -1 and 3. A direct run with a faster, cell-driven neighbour in both directions comes with the calculator.
     - The Miller mode (k of 1, 0 or 2) for still neighbours, and the stage mode for ramps and cell-driven neighbours, which simulates the output side and so needs no factor (``doc/dcalc.rst``). The 20 ps ramps and the cell-driven cases of ``make coupled-net`` in ``reports/coupled-net.md``.
   * - 2
     - Clock-gate setup has no delay limit. On sg13g2_lgcp_1 GCLK still passed at a GATE-to-CLK separation of 70 ps with CLK to GCLK 113 % late and its pulse 146 ps short. A 10 % push-out limit is met at 91.6 ps.
     - An enabling GATE probe also needs CLK to GCLK within 10 % of its value with ample margin (GATE early by a fixed amount) and a full-width GCLK pulse. The probe ends with CLK still high, so a pulse cut short shows as GCLK falling back from the rail.
     - ``probes.gate_probe`` judged by ``constraints.judge``; ``test_gate_setup.py`` holds the setup of GATE rising at the table's first point to a batch ngspice run within 1.5 ps
   * - 3
     - Internal energy of a cell with Q and Q_N is counted twice. A capture of 1 on sg13g2_dfrbp_2 took 30.67 fJ, of which 7.21 fJ is clock-only; full-event tables on both outputs and the CLK pin add up to 68.55 fJ.
     - The output tables hold the event energy less the clock-pin energy, split between Q and Q_N, and OpenSTA's total for a toggling cell is checked against the supply energy of one ngspice run. That check also showed that a D edge with the clock high costs its energy at the next falling clock edge, which the D table for that state now holds.
     - ``test_power_sta.py``, ``test_energy_leakage.py``; sign-off ``arcs`` energy items

Findings of the review of the coupled-net delay change
------------------------------------------------------

The review of the coupled-net delay change worked the method first planned, a per-fraction equivalent load, on the table of sg13g2_dfrbp_2 CLK to Q rising at tt (input slew 0.0966 ns, 19.2 fF to ground, 30 fF of coupling) against direct ngspice runs with an ideal ramp on the neighbour. That method was replaced by an integration of the current of the table, and that in turn by the stage mode described in ``doc/dcalc.rst``, which simulates the output side of the cell. The rows below record each finding against the stage mode.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 35 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 10
     - The swing of the neighbour was counted from the input's 50 % crossing, before the output moves, while the holding transistor of the cell absorbs that charge.
     - Opposite neighbour at 0.10 ns with 20 ps slew: direct 50 % crossing 0.3329 ns (quiet 0.3296 ns), method 0.4124 ns (+24 %), and an equivalent load of 1549 fF at 2 %.
     - high
     - The holding transistors are simulated in the reduced deck, so a neighbour that moves before the output does is absorbed by them as in the cell.
     - The ``before`` cases of the stage-mode matrix in ``reports/coupled-net.md`` (``make coupled-net``).
   * - 11
     - Refusing any equivalent load outside the table refused cases that have a valid answer.
     - At 2 % an opposite swing gives C_g + 51 C_c, outside the table for any coupling above 11.8 fF, and a same-direction swing makes it negative.
     - high
     - No equivalent load is formed. The stage mode drives the victim net from transistors, and refuses only a victim that goes further beyond a rail than its cut was measured at, or a slew or load outside its recordings, never clamping either.
     - ``make coupled-net``; ``tests/test_stage_mode.py`` for the refusals
   * - 12
     - An opposite neighbour gave several solutions for one fraction.
     - Neighbour at 0.34 ns: roots 0.3133, 0.3302 and 0.3946 ns at 40 %, so the slew was 0.202 or 0.123 ns (direct 0.191 or 0.106 ns).
     - medium
     - One waveform is simulated, and each fraction takes its last crossing, in the model and in the direct run alike.
     - ``test_measure.py::test_last_crossing_takes_the_third_of_three``, ``test_dcalc_direct.py::test_drawn_dip_is_measured_at_the_last_crossings``, ``test_dcalc_direct.py::test_ramp_against_the_edge_is_measured_at_its_last_crossings``
   * - 13
     - A per-fraction load spreads the Miller charge over the whole edge, so the slew misses even where the delay holds.
     - Same-direction neighbour at 0.26 ns with 20 ps slew: slew −16 %, 98 % crossing −13.5 %, delay within 0.7 ps.
     - high
     - The output stage is simulated, so once the neighbour stops the rest of the edge sees the plain total capacitance.
     - The ``during`` and ``after`` cases of the stage-mode matrix in ``reports/coupled-net.md`` (``make coupled-net``).
   * - 14
     - OpenSTA 3.1.0 takes any non-zero ``-coupling_reduction_factor`` as 1.
     - 30 fF of coupling: ``report_net`` gave 47.5 fF at factors 0.5, 1 and 2, and ``report_dcalc`` 0.2860 ns at 1 and 2 against about 0.332 ns at k = 2.
     - medium
     - ``ovlet/dcalc/spef.py`` writes a coupling entry for a quiet neighbour only and k C_c on ground for the other factors. The OpenSTA comparison reads the net capacitance back with ``report_net`` (within 0.1 % of Ovlet's C_eff) before it compares delay and slew. Read back on 2026-12-21, the SPEF of the coupling geometry gave 28.17 fF at factors 0.5, 1 and 2 and 3.47 fF at 0, so the tool's behaviour still stands.
     - the ``opensta`` class of ``make coupled-net``, ``tests/test_spef.py``

Suspected and not shown by the review of the coupled-net delay change
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 40

   * - Case
     - Fix, or the reason for none
     - Covered by
   * - A SPEF may or may not include the receiving pin in the net capacitance (OpenSTA reported 17.5 fF without ``-pin_cap_included``).
     - Shown, with another cause. With no resistor to the receiver's pin, OpenSTA 3.1.0 never reaches that pin from the driver and leaves its capacitance out with or without ``-pin_cap_included``. The writer joins the pin with a 0 Ω resistor and says in ``*DESIGN_FLOW`` whether the pin is included, and the comparison passes ``-pin_cap_included`` when it is.
     - ``tests/test_spef.py`` (read back in both units, with and without the pin), the ``opensta`` class of ``make coupled-net``
   * - Falling victims and sg13g2_dlhq_1 were not run.
     - Both edges of sg13g2_dfrbp_2 CLK to Q and of sg13g2_dlhq_1 GATE to Q are in the comparison matrix.
     - ``make coupled-net``, ``reports/coupled-net.md``
   * - Metal2 lines longer than about 250 µm raise the resistance flag while the comparison still treats the wire as lumped.
     - The wire stays lumped, and a result whose R_wire × C_eff exceeds 1 % of the cell delay is flagged. The comparison uses 100 µm of Metal2, where the product stays below 1 % of the delay, and one pair of cases on Metal3 at 250 µm, where it reaches 1.77 % and both are flagged while the direct runs treat the wire as lumped too (``reports/coupled-net.md``, Worst errors).
     - the Metal3 cases of ``make coupled-net``; the resistive wire itself is not exercised

Findings of the review of the stage mode
----------------------------------------

The waveform mode, a current taken from the table's trajectories, refused 64 of the 144 ideal-ramp cases and 13 of the 14 cell-driven ones of its own matrix. The plan replaced it by a current-source model of the output stage, which a review worked on sg13g2_dfrbp_2 at tt with a quiet cell, the coupled cell and the output transistors alone, driven by an exact copy of the quiet cell's internal node, in one deck. The stage mode as built keeps the output side at transistor level, with the cut chosen by the same kind of harness (``ovlet check cuts``, ``reports/cuts.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 35 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 15
     - A fixed waveform on the output stage's input misses the slew for a fast neighbour switching the same way.
     - Q falling, a 20 ps same-direction neighbour halfway between the 2 % and 50 % crossings: slew 27.63 against 31.08 ps (−11.1 %), Q_N −11.9 %. net1 moves up to 100 mV from its recording through the stage's gate-drain capacitance.
     - high
     - The cut moves back so that the stage's input is simulated. In the cut study the one-stage cut net1 of Q missed the slew by up to −57.7 % (falling, opposite 20 ps ramps after the 50 % crossing), net5 by up to +1.11 % once a neighbour on Q_N's net moved, and the cut taken for Q of sg13g2_dfrbp_2 (net4, clkpos and clkneg, 16 transistors, Q_N inside) stays within +0.11 % on delay and +0.32 % on slew. The table version with constant capacitances is not used.
     - ``make cuts`` (``reports/cuts.md``), the stage-mode classes of ``make coupled-net``
   * - 16
     - The recorded waveform assumed that Q_N carries the quiet total, and the comparison hid it because the direct runs load Q_N the same way.
     - Q rising with Q_N open: 290.1 ps against 273.8 ps with Q_N at 28.17 fF. A 20 ps neighbour on Q_N's own net moved Q by about 8 ps.
     - high
     - The recordings are indexed by the load of the other outputs (open, the table's middle and largest load) and looked up at it, ``--other-load`` gives it with the tables' convention as default, and the cut of Q keeps Q_N in the reduced deck, so a neighbour on Q_N's net acts through the transistors.
     - the cases with Q_N open and with a neighbour on Q_N's net in ``make coupled-net``; ``tests/test_dcalc_cli.py::test_stage_mode_reads_the_other_load``
   * - 17
     - The plan's faster kit buffer as a neighbour could not be computed, because no kit buffer is characterised.
     - The cell-driven row named a buffer with no recording or table in the project.
     - medium
     - The fastest neighbour is sg13g2_lgcp_1 GCLK, already characterised, beside sg13g2_dfrbp_2 and sg13g2_dlhq_1.
     - the clock-gate cases of the cell-driven class of ``make coupled-net``

Findings of the review of the next release
------------------------------------------

The review of the next release worked the plan's resistive loads with effective capacitance, the high-voltage sections and the 1.5 V corners, statistical wire variation, a proposed change of the internal-power rule and the Dask executor, from the committed tables, the kit's files and one OpenSTA run of a one-flop design on the kit's Liberty. The proposed power rule was dropped. Except for finding 20, whose rule is the one already built, none of these parts is built yet, and each stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 35 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 18
     - Long lines fall outside the ECSM load range, so most of the planned resistive matrix would be refused.
     - Metal2 at minimum width and spacing (264 aF/µm, 0.44 Ω/µm): sg13g2_dlhq_1 reaches its 0.3 pF table at 1.13 mm, where R·C is 0.15 of its delay, and at 2 mm y1 is 531 fF.
     - high
     - Not built yet. The matrix is to run up to each cell's largest table load and report the R·C ratio reached; isolated Metal2 lines driven by sg13g2_dfrbp_2 (0.6 pF) reach a ratio near 2 at about 8 mm.
     - pending ``release:pi-load``
   * - 19
     - The side-state pruning as first written dropped nothing, and eight corners nearly fill the CI budget.
     - The largest side-state spread is 0.539 ps, so every state stayed within a quarter of the bound; eight corners scale a 40 min two-core CI to about 57 min.
     - medium
     - Not built yet. Interior points are to run only the slowest state where the measured spread stays under a quarter of the bound, with the spread counted in the error budget, and an eight-corner CI is to be measured on two cores before the corners land. The fixed sample was shrunk in this release to leave that room (``reports/ci-budget.md``).
     - pending ``release:corner-cost`` and ``ovlet:liberty:<corner>/present`` of the three 1.5 V corners
   * - 20
     - Charging the master's update to CLK groups with ``when`` on D and Q, as the kit does, makes OpenSTA charge it on a fixed share of clock cycles.
     - OpenSTA 3.1.0 gave each of the kit's CLK state groups a duty of 0.125 at D activities of 0.01, 0.1 and 0.5; at 0.01 the update is charged 50 times too often (CLK energy 29.64 against 26.11 fJ a cycle).
     - medium
     - The built rule stays: the update is charged to the data pin's group for the closed clock level, and the clock group holds a cycle with D equal to Q. The scan flop's data pins name SCE in their ``when``, so a pin that the mux does not pass is charged its own edges only.
     - ``test_power_sta.py`` (every toggle pattern of the three flops at the five corners, the scan flop's data pins in both mux states)
   * - 21
     - A Dask worker with several threads runs two jobs in one ngspice engine.
     - ``dask worker`` starts one thread a core; a second job's circuit replaces the first before its ``tran``, and the wrong crossings are cached under the first job's key.
     - high
     - Not built yet. Set-up is to refuse a worker with more than one thread, with a test that shows the refusal.
     - pending ``release:dask-executor``
   * - 22
     - The CI check of the Dask executor could pass on cached points.
     - After the process pool has run a table, a Dask run finds every point in the cache and submits nothing.
     - medium
     - Not built yet. The Dask run is to have an empty cache of its own and simulate exactly the table's points.
     - pending ``release:dask-executor``

Faults found after the reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 7 35 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 23
     - Constraint tables were optimistic between the kit's index points.
     - sg13g2_dfrbp_2 removal at ss, 0.098 ns: −190.1 ps written, −178.3 ps searched.
     - high
     - Each constraint index grows where interpolation misses; an index point failing its own probe is searched again.
     - ``test_constraint_offgrid.py``, ``test_constraint_refine.py``
   * - 24
     - Latch recovery and clock-gate enable tables held from one start history only.
     - sg13g2_dllr_1 recovery at tt, first point: −8.88 ps written; reopening the latch in reset pushes out 16.8 %.
     - medium
     - Searched from both histories, taking the larger.
     - ``test_start_history.py``
   * - 25
     - The second cell's line crossings were headed "by its own edge".
     - Left line at 367.73 ps from the victim's input, 267.73 ps after the latch's GATE edge.
     - low
     - Heading and the manual's sentence on the line's loads reworded.
     - ``test_dcalc_cli.py``

Suspected and not shown by the review of the next release
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 40

   * - Case
     - Fix, or the reason for none
     - Covered by
   * - A thicker line may grow into the oxide above it.
     - Not built yet. The plan takes the thickness change on the top face, so the oxide above thins, and the plate checks are to cover both directions.
     - pending ``release:wire-variation``
   * - A clock group with no ``when`` beside state groups may be counted twice by OpenSTA.
     - Not shown. Ovlet writes one clock group with no ``when`` and no state groups, and OpenSTA's total for each toggled flop is held to ngspice's supply power.
     - ``test_power_sta.py``
   * - The charge before the 2 % crossing, which the table does not hold, may move the first effective capacitance.
     - Not built yet.
     - pending ``release:pi-load``
