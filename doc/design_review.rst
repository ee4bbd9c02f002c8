Design review table
===================

Each finding of the first release's design review has a row here, with the case
that failed, how serious it was, what we changed and which test or run covers it.
The second review of the plan (cases R1 to R5), the review of the kit leakage
change (DR10 to DR14, and DR19), the repairs after a new user's run of the
first release (F1 to F6), the repairs after the flavours and the faster release
were tried (F7 to F18), and the review of the next release (DR17, DR18, DR21, L1 from the L and SL
release runs, and C1 to C7 from the FF and SS release runs) and the review of the corner
landings (P1 to P10, with DR26) follow in their own tables. Figures
name the run that made them; the runs are listed in ``reports/summary.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Every combination of inputs and stored bit was taken as a leakage state.
       DHLx1 with CLK=1, D=1, Q=0 cannot be written, and a forced QN passed the
       output check under the same ``when``.
     - high
     - States come from the cell's function (``cell/states.py``): a transparent
       latch holds no free bit, an asserted clear or preset forces it, and the
       clock gate's latch follows ENA|SE while CLK is low.
     - ``tests/test_states.py`` holds all six cells to the kit's ``when`` sets
       (8, 8, 6, 12, 32, 20) and simulates every write sequence. Leakage is
       measured in every state of DFFHQNx1; the other five cells are pending
       (``utmost-fin:liberty:<cell>/tt/present``).
   * - DR2
     - A transient at abstol 1e-16 stalled, and "Timestep too small ... aborted"
       passed a case-sensitive log filter.
     - high
     - Tolerances are set per deck. Transients run at ngspice's defaults. Log
       lines are matched without case, "aborted" and "no such command" included.
       The device and leakage ops run at gmin 1e-18 and abstol 1e-13, not 1e-16:
       at 1e-16 the pmos_rvt op at 22 nm, NFIN 4 (off) went through gmin and
       source stepping into a transient op that did not end.
     - ``tests/test_engine.py`` (an aborted transient raises with deck and log,
       each pattern in upper and lower case);
       ``tests/test_gates.py::test_device_deck_abstol_does_not_move_the_currents``
       (1e-13 against 1e-16 within 1e-9, where 1e-16 converges);
       ``tests/test_cell_gates.py::test_slowest_point_measures_settled_edges``
       runs the slowest point of the grid.
   * - DR3
     - ``MN7=bulge_end`` moves the cell's leakage by 0.89 pW against a
       tolerance of 9.32 pW (run 20261220-000804-31bfc2 of the release
       library), so the cell gate could not fail and the drawn-L fault had no
       case.
     - high
     - Every cell report gives the largest shift (sliced against drawn) beside
       the tolerance. The three-fin case ``MN11=short_three_fin`` (near 17 nm,
       M11 off with the full supply across it when QN is high) is the second
       gated case and the fault case.
     - ``tests/test_cell_gates.py::test_drawn_length_fault_case``, which asserts
       the shift first; planted fault ``drawn_length``. The whole-cell case
       ``all=neck:7`` (every device with its own neck contour) is gated too, and
       ``::test_leakage_shift_exceeds_tolerance`` holds both cases to a shift
       above the tolerance.
   * - DR4
     - With the Ion and Ioff tables swapped, a root search found no sign change
       and raised, so the fault was never caught on values.
     - medium
     - The core solve is a bounded least squares in log current that returns its
       best point with both residuals. ``equivalent()`` raises above 1e-6.
     - ``tests/test_equivalent.py::test_solve_core_recovers_point`` and
       ``tests/test_gates.py::test_device_gate_over_every_case``, both on the
       core solve; planted faults ``swapped_tables`` and
       ``swapped_tables_device_gate``.
   * - DR5
     - A contour on a grid node gave g(L) = 0 exactly, and a bracket search
       reported no root or two roots.
     - medium
     - The least-squares solve has no bracket.
     - ``tests/test_equivalent.py::test_rectangle_at_drawn_length`` (20.0 nm
       gives 20.0 nm and NFIN 1) and ``::test_rectangle_off_grid`` (20.1 nm for
       Le, Lon and Loff).
   * - DR6
     - beta from fins 2 and 4 is 8/3 of beta from fins 1 and 3, so the report
       would quote a curvature term as an edge offset.
     - medium
     - The tables keep the two-count fit. ``report/beta.py`` adds the quadratic
       fit over NFIN 1 to 4 and the spread over fin pairs.
     - ``tests/test_gates.py::test_beta_pairs_follow_curvature`` (the 8/3 ratio
       within 5%, and the intercept of a second simulation, the table sweep,
       within 1%); figures in ``reports/summary.md``.
   * - DR7
     - A um contour read as nm failed on a range check, not on values.
     - medium
     - The reader converts units and nothing else. The span is checked where the
       tables are read.
     - ``tests/test_contour.py::test_um_reads_as_metres``; planted fault
       ``um_read_as_nm``.
   * - DR8
     - A 5x5 subset of the kit's own grid spends 41 to 80% of signoff's
       between-point bound on interpolation.
     - medium
     - The claim is gated by our own test at grid points, equivalent against
       sliced with the same deck. Liberty interpolation is checked against the
       netlist's own runs at the middle of every grid cell, within 1.5%; the
       5 x 5 grid meets it, so it has gained no points yet.
     - ``tests/test_cell_gates.py::test_cell_gate_equivalent_against_sliced``
       and ``::test_interpolation_at_grid_cell_middles`` (a miss must be listed
       as ``project:interpolation_check:<cell>``); ``tests/test_interpolation.py``
       tests the interpolation off the grid in both axes and in the last
       interval. Signoff's ``arcs`` check simulates one point between grid
       points per table.
   * - DR9
     - A 1.2 ns transient was too short for the slowest point, and the first edge
       after a ``uic`` start read 203 ps where a settled one read 265 ps (design
       review, DR9).
     - medium
     - The period follows the slowest point of the grid. Three clock edges
       capture 1, 0 and 1, so every edge switches the output, and only the second
       and third are tabled. The first is measured for the record only; ``.ic``
       on QN did not hold the slave latch in the constraint decks, so we do not
       rely on it for a tabled edge.
     - ``tests/test_cell_gates.py::test_slowest_point_measures_settled_edges``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Row
     - Case
     - Status
     - Covered by
   * - R1
     - Flops get no setup, hold or other constraint arcs, so OpenSTA checks
       nothing at D.
     - Held for the plan: with the first Liberty OpenSTA gave an infinite slack
       at capture/D. Fixed. For DFFHQNx1 and DFFLQNx2, ``cell/constraints.py``
       bisects the D-to-clock interval (1 ps) until the flop stores the bit
       within a 10% clock-to-output pushout, on a 3 x 3 grid of D and CLK
       transitions, and the clock's high and low pulse the same way. The other
       four cells use one trial for every constrained pin: the cell is written
       into the state before the edge, the pin and the clock move, and the trial
       passes when the output takes the level the function gives, within the
       pushout where it switches and never past half the supply where it must
       hold still. That gives setup and hold of the latch's D at CLK's fall, of
       ENA and SE at the clock gate's CLK rise, of D, SI and SE on the scan flop,
       and recovery and removal of SETN and RESETN. Pulse widths of CLK, SETN and
       RESETN follow the same pattern. Signoff found SETN's removal on
       DFFASRHQNx1's whole-cell variant at least 2 ps short (CI log of
       2026-12-20T02:03:38Z): its trials start from the DC state, and ours
       then started after a written transient. Ours now start from the DC
       state too: one transient writes the state, the nodes near a rail at its
       end seed the op, and the op must hold the output's level. On that
       variant the removal at CLK 20 ps and SETN 5 ps went from 30 ps to 33 ps
       in the table (run 20261220-050206-0849ae), and signoff's cell works at
       35 ps (CI log of 2026-12-20T07:00:17Z, 6 cores). A trial whose
       transient meets a time step too small runs once more with Gear
       integration. ICGx2's CLK high
       pulse is built as well: GCLK follows it, so the pulse passes when GCLK
       rises within the pushout and comes within 10% of VDD. Signoff does not
       simulate that pulse or DFFASRHQNx1's SETN-to-QN rise, so
       ``tests/test_unsimulated_arcs.py`` holds both at one point with a deck
       of its own.
     - ``tests/test_path.py::test_setup_check_fails_at_a_short_period`` (the
       two-flop path fails setup at 60 ps and meets it at 1 ns),
       ``::test_missing_setup_check_raises``, ``tests/test_mapping.py`` (the
       mapped counter fails setup at 40 ps),
       ``tests/test_cell_gates.py::test_setup_table_entry_against_trials`` and
       ``tests/test_constraints.py``; signoff ``arcs`` simulates the setup,
       hold, recovery, removal and pulse widths at one grid point, all but
       ICGx2's CLK high pulse and DFFASRHQNx1's SETN-to-QN rise, which its
       note leaves out (pending rows ``project:icg_high_pulse_simulated`` and
       ``project:asr_setn_rise_simulated``, held by
       ``tests/test_unsimulated_arcs.py``). The planted faults
       ``swapped_constraint_edges`` and ``swapped_pulse_levels`` are caught by
       ``tests/test_written_tables.py::test_written_constraint_tables_follow_the_records``,
       which holds the written tables to the measurement records (DR13).
       Signoff's ``arcs`` adds the rule itself: its own trials, on the
       unpatched library, against our tables. ``swapped_check_slews`` is
       caught by the spot run of DHLx1 against the committed library
       (``tests/test_release.py``). DHLx1 gets the high pulse only: the latch stores
       at the end of its open phase, and the kit's table has the high pulse
       only as well.
   * - R2
     - CI builds and gates one of the six cells.
     - Held for the plan. Fixed. The release library holds all six cells, drawn
       and with a whole-cell distortion, from ``scripts/release.sh``. CI builds
       the DFFHQNx1 cases and DFFLQNx2 drawn whole, and carries the other cells
       over from the committed library. ``utmost-fin spot`` measures their
       leakage states, every arc at two grid points (20 ps and 2.88 fF, and
       the grid's corner at 80 ps and 11.52 fF, ``spot.GRID_POINTS``) and the
       first constraint of each pin at one slew pair again. For a carried
       variant it measures the equivalent and the sliced netlist at the same
       points, which gives the cell gate there. Signoff simulates every cell
       of the built library, and the kit leakage rule is taken per cell over
       its drawn states (DR10).
     - ``tests/test_release.py`` (each carried cell against its sample points,
       and ``::test_carried_variant_at_its_sample_points``, the cell gate of
       each carried variant at them), ``tests/test_spot.py``,
       ``tests/test_cell_gates.py::test_kit_leakage_rule_per_cell``;
       signoff ``liberty``, ``arcs`` and ``reference`` on all 14 cells; planted
       faults ``carried_cell_dropped`` and ``swapped_check_slews``. The cell
       gate over the whole grid of the carried variants runs in
       ``scripts/release.sh`` only.
   * - R3
     - Latch D-to-Q and set/reset-to-output arcs are missing.
     - Held for the plan. Fixed. ``cell/arcs.py`` derives the arcs from each
       cell's function: an input edge is an arc wherever, with the other inputs
       held, the function moves the output. That gives DHLx1's D to Q
       (combinational) besides CLK to Q, DFFASRHQNx1's SETN and RESETN to QN
       (clear and preset), and the clock gate's CLK to GCLK. The Liberty writer
       fails when the measured arcs differ from the derived ones, and each table
       takes the slowest side state.
     - ``tests/test_arcs.py``, ``tests/test_liberty.py::test_cell_group_missing_arc_raises``;
       signoff ``arcs`` (the slowest side state of each table); planted fault
       ``slowest_side_dropped``
   * - R4
     - No check covers pin capacitance, so a CLK value wrong by a factor of 2
       passes.
     - Fixed for a factor of 2. D at CLK low and CLK at D low are charged
       through 5 kOhm in a second deck and agree with the Liberty rise and fall
       within 1%. Signoff's ``arcs`` also compares capacitance within a factor
       of 1.35. D's rise and fall differ by 3%, so a swapped edge fails there.
       CLK's differ by 0.24% at most over the six cells, so a swap of CLK's
       edges alone is not caught.
     - ``tests/test_cell_gates.py::test_pin_capacitance_against_resistor_charge``
       (D and CLK); pending row
       ``project:capacitance_clk_swap``
   * - R5
     - Tables stop at 80 ps and 11.52 fF, and the Liberty sets no limit there.
     - Fixed. ``max_transition`` on inputs and ``max_capacitance`` on outputs
       are written at the last index.
     - ``tests/test_path.py::test_max_capacitance_limit`` and
       ``::test_max_transition_limit`` (OpenSTA reports a violation just past
       each limit and none just inside)

Review of the kit leakage change
--------------------------------

Our drawn leakage reads 22 to 32% below the kit's tables in every state, and the
kit's own INVBUF and SIMPLE cells read -27.4% with the same models and deck
(``reports/kit_offset.md``), so the rule is applied per cell: a cell whose median
error over its drawn states exceeds 25% keeps its timing, constraints and pin
capacitances, and its leakage groups are left out of the library, in the drawn
cell and every variant. The review of that change gave rows DR10 to DR14.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - With its leakage groups removed, a cell reads as zero leakage in
       OpenSTA, because the kit header sets ``default_cell_leakage_power : 0``.
     - high
     - Our header never carries ``default_cell_leakage_power``. One comment
       line in the header names the cells whose leakage groups are left out,
       with their medians, and says why. The ``cell`` and ``library`` commands
       print the same line, and the pending stage of CI prints the cells with
       their median and run.
     - ``tests/test_leakage_rule.py::test_written_library_follows_the_rule``
       (24.9% and 25.1% each way around the kit, the header line and no
       default) and ``::test_the_kit_header_sets_a_zero_default``;
       ``tests/test_cell_gates.py::test_kit_leakage_rule_per_cell`` on the
       built library (no leakage group in a left-out cell or any of its
       variants, the header line, a row in ``signoff/pending`` per cell);
       signoff ``liberty`` reads the written library in OpenSTA and Yosys.
   * - DR11
     - With no leakage groups, signoff compares no leakage for these cells,
       and a bug that halves the leakage product would pass, because the
       equivalent and the sliced cell carry it alike into the claim gate.
     - high
     - ``cell/leakage_check.py`` simulates the lowest and the highest state of
       every cell of the built library and of each variant's sliced netlist
       with a deck of its own. A transient writes the state with 500 ps
       vectors, a second transient starts from every node of its end, holds
       the inputs for 100 us and is read over its last tenth, with VDD at
       0 V and VSS at -0.7 V. No op and no ``.nodeset`` is used, so the state
       is set another way than in the characterisation. The bound is 2% or
       0.5 pW; the two extreme states of every released cell are 21% or more
       apart (DHLx1 the closest, run 20261220-171430-0dd73e), so a swap
       fails, and so does a factor of 2.
     - ``tests/test_leakage_check.py``: the bound just inside and just past
       2% and 0.5 pW, the two states swapped, a missing result, a hold that
       stops early; ``::test_characterised_extremes_against_a_held_transient``
       (DFFHQNx1, measured afresh) and
       ``::test_second_leakage_simulation_of_the_built_library`` (every cell
       of the CI build, from ``utmost-fin leakcheck``); planted fault
       ``halved_leakage``. Release run: see ``reports/release.md``. The gap
       that signoff saw on the sliced variants is the supply frame:
       ``reports/leakage_frames.md`` reads the worst states both ways, and
       in the ground frame our op, the held transient and signoff's own deck
       agree with our Liberty (run 20261220-170729-305840).
   * - DR12
     - A cell could lose its leakage groups with no pending row, or keep them
       under a stale row, and spot runs compared leakage with a library that
       no longer holds it.
     - medium
     - Every build writes ``leakage_groups.json`` beside its library: each
       cell left out, with corner, median and run. ``scripts/check_pending.py
       --left-out`` fails CI when that set and the ``leakage_groups`` rows
       differ either way. Spot runs compare leakage with the release run's
       committed cell report (``reports/cells/TT/leakage/``), and a carried
       cell whose report is missing fails the build.
     - ``tests/test_check_pending.py`` (one row too many, one too few, a
       missing or garbled set); ``tests/test_release.py::test_spot_without_the_committed_report_fails``;
       ``tests/test_spot.py::test_leakage_comes_from_the_committed_report``;
       ``tests/test_leakage_rule.py::test_carried_cell_without_a_committed_report_fails``
       and ``::test_carried_cell_with_groups_that_the_rule_drops_fails``.
   * - DR13
     - CI took 51 minutes on 2 cores against a budget of 45, and the next
       release multiplies the work.
     - high
     - The constraint searches of a table run in one job and each starts
       from the value before it, on the 1 ps grid of the full bracket, which
       halves their transients without moving a value where passing is
       monotonic. The two planted faults that swapped table edges and pulse
       levels are caught by ``tests/test_written_tables.py`` (the built
       tables against their records) instead of a second full run of
       signoff's ``arcs``. A carried variant's spot writes its netlists, so
       the separate ``--netlists-only`` runs are gone, and the CI sample
       leaves the EGL variants unmeasured, which nothing in CI reads.
     - A fresh-clone CI run on 2 cores (``taskset -c 0,1``) with its stage
       times: 2147 s at commit d328cbc (set-up 69 s, sample 1510 s, pytest
       178 s, signoff 390 s with 87 s of faults, green), against 3321 s at
       commit b2685c3 (set-up 78 s, sample 1927 s, pytest 137 s, signoff
       1179 s with 816 s of faults). Commits c820ca3 and 151a79b, before the
       EGL variants went, took 2427 s and 2649 s.
   * - DR14
     - The constraint-start test asked for agreement within 0.5 ps at the one
       point that was measured to differ by more than 2 ps.
     - medium
     - Every trial of every cell starts from the op of its written state,
       DFFHQNx1 and DFFLQNx2 included. The repeat test runs SETN's removal
       on DFFASRHQNx1 with all=neck:7 in a new worker and in one that first
       ran other cells, another written state and a Gear option. The
       old-against-new difference is a figure of its own: 30 ps after the
       write against 33 ps from the op, because the node between M22, M21
       and M20 sits at 0.30 V after the write and reaches the op's 0.70 V
       only after about 10 us.
     - ``tests/test_constraint_start.py::test_constraint_point_repeats_in_a_fresh_engine_and_after_other_jobs``
       (and the committed table at that point within 1% or 0.5 ps);
       ``reports/constraint_start.md`` (run 20261220-195117-d1ba49); signoff
       ``arcs`` simulates the removal of the released variant.
   * - DR19
     - With the installed OSDI (BSIM-CMG 111) the leakage offset is
       permanent, so the ``leakage_groups`` rows cannot clear and no release
       can be cut, while the plan still expected corners to win their
       groups back.
     - medium
     - The rule stays: no release is cut while a row stands. Each row now
       gives the model version as its reason and cites the note "The kit's
       leakage tables and the BSIM-CMG version", and says that it stands
       while the OSDI is 111. The README gives the model version as the one
       reason the release is blocked. Our leakage now counts the inputs held
       high, as the kit does, and the medians moved from 26.4-27.8% to
       25.6-27.5% (runs 20261220-213022-2ddf56 to 20261220-213416-6fdd83,
       and the same again in the release run of DR17), so every TT row
       stands.
     - The CI rule that the rows and the build's left-out set agree
       (``scripts/check_pending.py``, ``tests/test_check_pending.py``).

Repairs after the first release was tried
-----------------------------------------

A new user's run of the first release, from a fresh clone, with bad inputs and
with contours from families that our generator does not use, gave these rows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The sliced contour ``double_bulge_three_fin`` (nine slices on one
       source) stopped ``utmost-fin equiv`` in its Ids-Vgs sweep at Vds
       0.7 V and Vgs 0.06 V with NaN currents, before Le and NFINe were
       printed.
     - medium
     - The op at that bias fails under Sparse 1.3 from a cold start and
       from the solution at the point before it (a ``dc`` sweep) alike, and
       converges a few microvolts away, so the start was not the cause and
       a ``dc`` sweep does not help. The sweep stays one op per point, and a
       failed op is now solved once more with KLU, with the same circuit and
       tolerances. A point that still fails, or reads NaN, is an error that
       names its Vds and Vgs, and Le, NFINe and the device gate are printed
       before the sweeps.
     - ``tests/test_transfer_sweep.py``: every committed case (42, the new
       one included) sweeps 36 finite points at 0.7 V and 50 mV, sliced and
       equivalent; KLU and Sparse agree within 1e-6 at Vgs 0.04 and 0.08 V
       on that contour; a scripted failure names its bias, a NaN is an
       error; the sweep's end points are the device gate's off and on
       currents within 1e-9.
   * - F2
     - A contour named ``../../etc/x`` ended ``utmost-fin equiv`` in a
       FileNotFoundError after its simulations. The output path was built
       from the name, so a name with enough ``../`` could point outside
       ``--out``.
     - high
     - The contour reader takes only a Liberty identifier of at most 60
       characters (a letter or underscore, then letters, digits and
       underscores), and the flavour must be one of the kit's, since it
       names a folder too. The error names the file and the field. The
       writer refuses the same names, and ``--name`` takes ASCII only.
     - ``tests/test_contour.py::test_bad_name``, ``::test_good_name`` and
       ``::test_bad_name_is_not_written``;
       ``tests/test_cli.py::test_contour_name_leaving_out_fails_first`` (exit
       1, nothing written under ``--out``).
   * - F3
     - ``utmost-fin cell DFFHQNx1_ASAP7_75t_R --corner XX --netlists-only``
       wrote ``build/netlists/XX/`` and exited 0, and ``--jobs 0`` was
       accepted.
     - medium
     - Every command checks its corner and flavour against the kit, its
       cell against the characterised cells and ``--name`` before it writes
       anything (exit 1). ``--jobs`` takes a positive count (exit 2 from
       the parser).
     - ``tests/test_cli.py``: ``--corner XX`` and ``--flavour nokit`` with
       ``--netlists-only``, ``--corner nokit`` on every command, an unknown
       cell for ``cell`` and ``spot``, a bad tag, ``--jobs`` of 0, -1, x and
       1.5, and ``--jobs 1`` accepted.
   * - F4
     - The README's own ``cell`` example ran 3.5 minutes on 6 cores without
       a line, and SDFHx1 runs far longer.
     - low
     - ``jobs.run`` takes a ``Progress``: jobs done of jobs total by kind
       (leakage states, delay edges, constraint tables, capacitance runs)
       with the time so far, on stderr, at most one line every 5% of the
       jobs. ``cell``, ``spot`` and ``leakcheck`` print it. Results are
       collected as they finish, and the first job that fails cancels the
       ones not started.
     - ``tests/test_progress.py`` (since F16 the lines follow the expected
       time, not the jobs): kinds are counted apart, results keep their
       order, a failure raises.
   * - F5
     - Our leakage read I(VDD) alone, while the kit's tables count the
       inputs held high too (INVx1 with A high meets the kit only with the
       input's current added).
     - medium
     - Leakage is 0.7 V times the current that VDD and the inputs held high
       deliver, in the characterisation, the second leakage simulation and
       the kit comparison. A cached record of the older reading has its
       leakage states measured again and keeps the rest, and a committed
       report or library of the older reading is refused. Every released
       cell and variant was measured again (runs 20261220-213022-2ddf56 to
       20261220-213416-6fdd83); no cell meets 25%, so none got its groups
       back (DR19).
     - ``tests/test_leakage_sources.py`` (one DFFHQNx1 state against a hand
       sum of its source currents, and the inputs' share above 1%);
       ``tests/test_kit_offset.py::test_inverter_leakage_meets_the_note``
       (35.41 and 38.80 pW); ``tests/test_characterise.py::test_a_cached_record_of_an_older_leakage_reading_measures_leakage_only``;
       ``tests/test_leakage_rule.py`` (a report or record of the older
       reading fails).
   * - F6
     - ``cell/characterise.py`` and ``cell/liberty.py`` imported each other
       for the grid constants, and ``report/kit_compare.py`` and
       ``report/kit_offset.py`` for the INVx1 leakage op.
     - low
     - The grid constants and the measurement versions are in
       ``cell/grid.py``, and the INVx1 op is in ``report/kit_offset.py``.
     - ``tests/test_imports.py``: no import circle in the package, imports
       inside functions counted, on a planted three-module circle and a
       module that does not parse.

Repairs after the flavours and the faster release were tried
-------------------------------------------------------------

A new user's run of the L and SL flavours and of the faster release run,
from a fresh clone, with 136 bad inputs, 90 contours from families our
generator does not use and SDFHx1_ASAP7_75t_L with all 32 devices distorted,
gave these rows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - ``utmost-fin equiv lvt_contour.json --flavour SL`` exited 0 with the
       LVT tables, its record held no flavour, and an rvt and an lvt contour
       of the same name both wrote ``build/equiv/TT/<name>.json``.
     - medium
     - A contour whose flavour is not ``--flavour``'s is refused before
       anything is written, with the file and the field named, as ``cell``
       refuses it. The record holds the run, command, contour, flavour and
       corner, and goes to ``build/equiv/<corner>/<flavour>/<name>.json``.
     - ``tests/test_inputs.py::test_an_lvt_contour_under_another_flavour``
       and ``::test_equiv_records_of_two_flavours_are_kept_apart`` (the
       same name in rvt and lvt gives two records with their flavours and
       different Le).
   * - F8
     - The cache key of a cell record hashed the netlist, the model card and
       the measurement version, but not the OSDI or the ngspice library, so
       a new ``bsimcmg.osdi`` would have been served from the cache. The
       hold after a settled delay edge went from 50 to 20 ps at measurement
       version 14 without a new version.
     - high
     - The key holds the model card, the OSDI and the ngspice library by
       content (``kit.libngspice()`` finds the file that the dynamic loader
       maps), and so does the release stamp. The version stays at 14.
       ``tests/test_arcs.py::test_where_a_run_stops_moves_no_value`` runs
       a DHLx1 edge with a hold of 1 s against the short runs and finds
       equal delays and slews, but a run that stops before 100 ps starts
       on ngspice's finer first step, which moved 6 LVT and 7 SLVT values
       by at most 1.2% when those libraries were built again (the listed
       miss ``test_where_a_run_stops_moves_no_value_of_a_fast_lvt_edge``,
       pending row ``project:delay_stop_first_step``). A garbled cache
       record is an error that names it.
     - ``tests/test_characterise.py::test_a_changed_model_or_engine_file_misses_the_cache``
       (OSDI, ngspice library and model card each change the key) and
       ``::test_a_garbled_cache_record_is_an_error_naming_it``.
   * - F9
     - ``cell ... --carry missing.lib`` ran the whole cell (247 s on one
       core) before it said that the library was missing, and ``spot
       --against`` a missing, cut or other-flavour library measured first.
     - medium
     - Every file a command reads is opened and parsed before its first
       job: the contour and its flavour, the libraries of ``--carry``,
       ``--against`` and ``--library`` (parsed whole with liberty-parser,
       their library group named for the corner and flavour), the committed
       cell reports that the carried cells and the spot comparison need, the
       cell records under ``--out`` and the table records.
     - ``tests/test_inputs.py``: a missing, cut, other-flavour and folder
       library for each of the three options, a carried cell without its
       committed report, each refused with nothing written under ``--out``.
   * - F10
     - Tracebacks on an ``--out`` that is a file, lies under one, or cannot
       take a file, or whose ``equiv`` folder is a file; on a truncated or
       non-object cell, cache or table record; on a contour of 100k nested
       brackets; on ``tables --l-span 0.8:inf`` and ``0.8:1e9`` (a 596 GiB
       allocation); on ``cell --name`` of 300 characters; on ``cell --carry``
       a folder; and on ``scripts/release.sh tt RVT`` and ``nokit`` (``tt
       rvt`` itself reached the configuration check at the commit before).
     - medium
     - ``--out`` and every folder that the command writes under it are made
       and tried with a probe file before the first job. Records are read
       by one reader that names the file and what is wrong. The span must be
       finite, within 0.5 to 3 times the drawn L (``--help`` says so), and
       ``--name`` at most 60 characters. ``release.sh`` normalises its
       corner and flavour once (``python -m utmost_fin.release names``) and
       takes the default only for a missing argument, where an empty one
       started a whole TT build. An error ends the command with one
       ``utmost-fin:`` line and exit 1.
     - ``tests/test_inputs.py`` (every command with each kind of bad
       folder; a read-only folder is raised where the probe file is made,
       since CI runs as root and chmod does not stop root), garbled records
       for ``cell``, ``library`` and ``equiv``; ``tests/test_tables.py``
       (spans just past each limit, the widest taken);
       ``tests/test_release_script.py`` (``tt rvt``, ``tt RVT``, ``Tt R``
       and no arguments give the same configuration as ``TT rvt``;
       ``nokit`` and an empty corner exit 1 with nothing built).
   * - F11
     - ``utmost-fin library --out <empty folder>`` wrote a library of 0
       cells and said that every cell keeps its leakage groups, exit 0.
       ``leakcheck --library`` a Liberty file cut at 60% passed 6 of 6,
       because the cell names were found by a pattern.
     - medium
     - A library of no cell is an error. ``leakcheck`` parses the library
       whole before anything is simulated.
     - ``tests/test_inputs.py::test_a_library_of_no_cell_is_an_error``,
       ``tests/test_leakage_check.py::test_a_cut_library_fails_before_anything_is_simulated``
       and ``::test_a_library_of_another_flavour_fails``.
   * - F12
     - Ctrl-C during ``cell`` or ``spot`` with ``--jobs 1`` printed
       "Exception ignored on calling ctypes callback" and the run went on.
     - medium
     - The engine holds SIGINT back while it is inside libngspice, which
       cannot be stopped within an analysis, and raises it once ngspice
       returns; callbacks keep what they raise, and the three callbacks that
       nothing used are no longer registered. Pool workers take SIGINT only
       inside a job. On Ctrl-C the main process sets a stop event, passes
       SIGINT to the workers, cancels the jobs not started and shuts the
       pool down, and the command exits 130. Reports and records are written
       to a temporary file and renamed.
     - ``tests/test_interrupt.py``: SIGINT from inside ngspice with one
       worker and with two, SIGINT to the main process alone (the one case
       that the old pool let run to its end), the workers' signal states, a
       failing callback and SIGINT while ignored.
   * - F13
     - ``reports/releases/TT_slvt.md`` named runs 045246 to 045257 as the
       runs that built the cells, while five of the six were measured in
       043215 to 043613, a run that stopped; the summary printed each
       record's own run, which may only have read its results from the
       cache.
     - medium
     - The summary has a table of each cell and variant with the run that
       measured it, and the run that measured its leakage where that
       differs; the old table now says that it lists the runs that wrote the
       records. A record without its measuring run is an error. The RVT
       summaries got the table from their build folders' records; the LVT
       and SLVT build folders are not on the machine, so theirs comes with
       their next release run (pending row
       ``project:release_summary_runs_lvt_slvt``).
     - ``tests/test_release_run.py::test_each_cell_and_variant_names_its_own_measuring_run``,
       ``::test_leakage_measured_again_is_named_beside_the_timing_run``,
       ``::test_a_drawn_cell_read_by_two_records_is_listed_once_per_measuring_run``
       and ``::test_a_record_without_its_measuring_run_fails``.
   * - F14
     - Row R2 cited the pending row ``project:cell_gate_ci_carried_flops``,
       which is gone, and said that spot measures every arc at one grid
       point; row R1 said that signoff's ``arcs`` simulates every pulse
       width, against the row ``project:icg_high_pulse_simulated``, and did
       not say which test catches the swapped constraint edges and pulse
       levels. ``tests/faults/halved_leakage.patch`` applied only with fuzz 2
       at an offset of 9 lines.
     - low
     - R1 and R2 say what runs now. The patch was written again against
       today's source.
     - ``tests/test_fault_patches.py``: every planted fault takes ``git
       apply --check`` and starts with its deliberate-bug line, every patch
       is a signoff fault, and a patch of lines that are gone fails.
   * - F15
     - The README did not say what the machine must hold, how a bare
       contour name is found, or why the leakage groups are left out, which
       ``make run`` prints.
     - low
     - The README says so near its top.
     - The README's sections "What the machine must hold" and its first
       section.
   * - F16
     - ``cell`` on one core printed its first progress line after 101 s,
       and "23%" of the jobs came at 65% of the time.
     - low
     - A first line when the jobs start, with their count by kind, then at
       most one line every 5% of the expected time, with the time so far
       and the time left: each kind's mean seconds per job so far times its
       jobs left, summed and divided by the workers. A kind with none done
       takes the mean of all done. The last line is at 100%, and no earlier
       line rounds up to it.
     - ``tests/test_progress.py``: the first line before any job, a run
       of no job, steps just under and just over 5%, two kinds of unequal
       means in both orders, a kind with none done, the workers sharing the
       time left, and bad seconds, worker counts, units and job indices.
   * - F17
     - DFFHQNx1 with every device long and tapered (``tests/cases/long_taper``,
       each device from +5% of the drawn L at one end of its gate to +30% at
       the other, the long end picked per device by seed 15): the sliced
       netlist's leakage op in (CLK * !D * !QN) finds QN at 0.700 V from the
       nodes near a rail and again with KLU, although the write leaves QN
       low. The error named only the subcircuit, which every variant shares.
     - high
     - The start from every written node (C2) holds QN at 0 V: 129.32 pW
       against the equivalent's 129.46 pW (run 20261221-130740-33427f). A
       state that no op or hold keeps is still an error, and the errors of
       leakage, holds, writes, delay runs, constraint searches, capacitance
       and the second leakage simulation now name the variant, for example
       ``DFFHQNx1_ASAP7_75t_R__long_taper (sliced)``. The contours
       come from ``python -m utmost_fin.device.taper tests/cases/long_taper``.
     - ``tests/test_long_taper.py::test_sliced_cell_holds_the_state_that_the_first_starts_flip``
       (the near-rail start and KLU still leave QN high, then the state
       holds and agrees with the equivalent within the leakage gate);
       ``tests/test_measure.py`` (the hold's limits just inside and just
       past, each failure naming the variant).
   * - F18
     - No whole-cell case moved an arc past the cell gate's tolerance
       (``all=neck:7`` 4.0 ps against 6.0 ps, SDFHx1_ASAP7_75t_L 1.6 ps
       against 4.0 ps), so the arc gate could not fail, and the drawn-L
       fault failed on leakage only.
     - medium
     - The long tapered case is in the CI sample, in its own folder so that
       it stays out of the library that signoff compares with the release.
       It moves CLK to QN (rise delay at 80 ps and 11.52 fF) by 9.61 ps
       against a tolerance of 6.43 ps, and its equivalent stays within
       0.56% of the sliced cell (run 20261221-130740-33427f); its report
       shows the shift beside the tolerance. ``largest_shift`` refuses records of different points,
       as ``compare`` does.
     - ``tests/test_long_taper.py::test_long_taper_moves_arcs_past_their_tolerance``
       (the shift first), ``::test_long_taper_passes_the_cell_gate``; planted
       fault ``drawn_length_arcs`` (the equivalent at drawn L missed the
       sliced cell by -7.13% there, in a scratch copy with the patch
       applied); ``tests/test_measure.py`` (largest
       shift in both orders, and records of different points).

Review of the next release
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - Nine libraries did not fit the budgets: the release run of the TT RVT
       library took about 90 minutes on 8 cores, and the next release needs
       nine libraries and then doubles the delay work.
     - high
     - The release run takes a corner and a flavour, builds into its own
       folder, runs signoff with the library's own configuration and
       commits a summary with its source stamp and verdict, and a library
       signed off for the current sources is not built again. Measurement
       version 12 starts trials 20 ps after their op and ends each delay
       run when its own point has settled. Version 13 writes each delay
       edge once and starts its 25 points from the written node voltages
       (``.ic``), stops a delay run once its output has settled, starts
       each constraint search from the values before it, starts a
       variant's search as soon as the drawn cell's search of the same
       table has ended, and starts the capacitance ramps 20 ps after the
       op. No delay or slew moved by more than 0.01 ps, and no
       constraint, pin capacitance or leakage state moved. One library
       took 16.1 and 19.2 minutes against 20 in two runs of version 13.
       Version 14 (L1) doubled DFFASRHQNx1's pulse trials, and its first
       run took 20.3 minutes. A delay run now holds its settled output
       for 20 ps, not 50, before it stops, which moved no value, and the
       run at 3be5773, whose measurement code is the final one, took 16.4 minutes. The 7 x 7 tables of
       the next release are not timed yet.
     - ``bench/release_time.py`` on 8 cores: 54.6 minutes before (commit
       3c5f8a9, without signoff, cell runs 20261220-221939-2b794e to
       20261220-230033-a6c0e7), 34.7 minutes with version 12 (commit
       9692a87, cell runs 20261220-233235-8f9004 to
       20261220-235442-dfa5ce), and with version 13 16.1 minutes (commit
       20d076d, cell runs 20261221-021547-0118ab to
       20261221-022446-1e7b4a) and 19.2 minutes (commit b1baab7, cell
       runs 20261221-023318-8245d6 to 20261221-024238-36f960), with
       version 14 20.3 minutes (commit d5c5150, cell runs
       20261221-041149-242bbb to 20261221-042253-1898a4, the committed
       library, ``reports/releases/TT_rvt.md``) and 16.4 minutes (commit
       3be5773, cell runs 20261221-050127-17772a to
       20261221-051035-e40f39, the same library), signoff included; ``tests/test_release_run.py``,
       ``tests/test_release_time.py``, ``tests/test_arcs.py`` (restart
       against one transient, stop time against full windows),
       ``tests/test_constraints.py`` (where a search starts),
       ``tests/test_progress.py`` (waiting jobs).
   * - DR18
     - One sample configuration for every flavour and corner would fail
       signoff's ``liberty`` check at a corner that has no library holding
       its cells.
     - medium
     - One signoff configuration per flavour, holding that flavour's
       corners. ``signoff/release_rvt.toml`` judges the RVT libraries of TT,
       FF and SS in one run: ``scripts/release.sh CORNER rvt`` builds its
       corner's library and runs signoff once every corner of the
       configuration has its library, then writes each corner's summary.
       ``release_lvt.toml`` and ``release_slvt.toml`` hold TT, FF and SS in
       the same way (the TT-only configurations of the first LVT and SLVT
       libraries are gone). CI runs ``signoff/sample_rvt.toml`` at ff and
       ss, and ``sample_lvt.toml`` and ``sample_slvt.toml`` at tt, ff and
       ss, each whole, on sample libraries (DR21), beside
       ``signoff/utmost-fin.toml`` at tt.
     - ``reports/releases/TT_rvt.md``, ``FF_rvt.md`` and ``SS_rvt.md``, one
       run of ``release_rvt.toml`` ending in SIGNOFF PASS; the three LVT
       and the three SLVT summaries, one run of ``release_lvt.toml`` and
       one of ``release_slvt.toml``, each ending in SIGNOFF PASS; CI's
       first run with ``sample_rvt.toml``, on a fresh clone of ab01512 on
       2 cores, green in 1199 s, the sample configuration's stage 52 s
       (``SIGNOFF PASS sample_rvt``); ``tests/test_libraries.py``,
       ``tests/test_release_script.py`` (every corner of a flavour reaches
       the flavour's configuration).
   * - DR21
     - Sample configurations that read the committed libraries would make
       signoff judge about 100 cell-corners in CI, some 26 minutes on 2
       cores.
     - high
     - Each flavour's sample configuration reads a sample library per
       corner that holds only DFFHQNx1 drawn and with ``all=neck:7``,
       written by ``python -m utmost_fin.release sample`` from the
       committed library: 4 cell-corners for RVT (ff, ss) and 6 each for
       LVT and SLVT (tt, ff, ss). The whole libraries are judged by their
       release runs, and ``tests/test_libraries.py`` requires a release
       summary ending in SIGNOFF PASS of its flavour's configuration for
       each of the nine.
     - ``tests/test_libraries.py`` (the sample library holds the
       committed text of the two cells; each sample configuration reads
       its flavour's sample libraries); CI on a fresh clone of c27ad15 on
       2 cores, green in 2007 s, the three sample configurations' stages
       64, 81 and 103 s (SIGNOFF PASS sample_rvt, sample_lvt and
       sample_slvt).
   * - C1
     - At FF, ngspice's op stopped after its 100 Newton iterations and the
       gmin and source stepping that follow, in the write of the sliced
       DFFLQNx2 with ``all=neck:7`` before CLK fall to QN rise ("Transient
       op failed"), in the leakage op of the sliced ICGx2 with
       ``all=neck:7`` in (CLK * ENA * SE * !GCLK) (singular matrix), in
       one of its capacitance runs, and in the kit offset op of the kit's
       HB4xp67 in (!A * !Y). KLU and Gear failed in the first two.
     - medium
     - A write, leakage op, capacitance run or kit offset op that fails is
       loaded again and run once more with ``itl1=1000``
       (``measure.load_and_run``), and a constraint trial gets that as its
       fourth run. A run that passed before does not move.
     - ``tests/test_corner_runs.py`` (both cases at FF, and the retry on a
       stand-in engine); the FF release run.
   * - C2
     - The same ICGx2 state at FF then converged with GCLK high, from the
       nodes within 5% of a rail and again with KLU, although the write
       left GCLK low.
     - medium
     - The leakage op tries a third start, seeded with every node of the
       written state, where the first two miss the state; a state that
       still does not hold is an error.
     - ``tests/test_corner_runs.py``: the sliced ICGx2 holds the state at
       FF within the cell gate of its equivalent, and a state that no start
       holds fails; ``tests/test_leakage_sources.py``.
   * - C5
     - The sliced DFFASRHQNx1 with ``all=neck:7`` at FF in (CLK * D * RESETN
       * !SETN * !QN) stopped in every op start (near-rail seeds, more
       iterations, KLU, every written node), and so did the second leakage
       simulation's write with VDD at 0 V. The sliced SDFHx1 with
       ``all=neck:7`` at FF in (!CLK * !D * !SE * SI * QN) converged in every
       start to QN low, although its write left QN high.
     - medium
     - Where no op holds the state, it is read as the second leakage
       simulation reads one: a Gear transient from every written node
       (``uic``) holds the inputs for 100 us and the currents are the means
       over its last tenth, which must have settled within 0.25%, with each
       output within 10% of its rail. The first state read 131.08 pW against
       131.54 pW for its equivalent's op, the second 190.96 pW against
       191.20 pW. The second
       leakage simulation writes such a state with VSS at 0 V and moves its
       nodes down by Vdd before the hold (131.12 pW there).
     - ``tests/test_corner_runs.py`` (the first state against its
       equivalent, a hold whose output leaves its rail, the order of the
       starts); the FF release run.
   * - C7
     - The sliced SDFHx1 with ``all=neck:7`` at FF found no op at the start
       of the write before CLK rise to QN rise (D=0 SE=0 SI=0, stored 1),
       with more iterations too.
     - medium
     - A write whose op fails twice starts without one (``uic``): every
       node at 0 V and the sources at their first levels. The write runs a
       full clock cycle, and each user checks the state it leaves (the
       edge's output level, the leakage op's outputs, the trial's op).
     - ``tests/test_corner_runs.py`` (that write leaves QN low, and the
       order of the three runs on a stand-in engine); the FF release run.
   * - C6
     - The sliced DFFASRHQNx1 with ``all=neck:7`` at FF found no op for a
       capacitance run of RESETN, with more iterations too.
     - low
     - Pin capacitance is measured on the variants that go into Liberty
       (drawn and equivalent) only. Nothing read the sliced or EGL
       variants' capacitance.
     - ``tests/test_characterise.py``; the FF release run.
   * - C3
     - nmos_rvt at FF, 24.5 nm and NFIN 2 (off) failed Newton, gmin and
       source stepping, and ngspice's transient way to the op then either
       gave 0.25% above the line through NFIN 4 and 200 or ran for
       minutes, depending on the point before. The glitch made
       alpha_on/alpha_off non-monotonic below its real peak and gave
       bulge_nmos_f1_s1 two false solutions beside its own.
     - medium
     - Device ops run without the transient way (``optran 1 1 1 0 0 0``),
       and a failed op is solved with KLU, which meets the line there. The
       TT and SS tables did not move by a bit. The FF nmos ratio still
       peaks at 27.0 nm, inside the span, which ``reports/corners.md``
       states with the cases that would have a second solution (none).
     - ``tests/test_corner_runs.py``: NFIN 2, 4 and 200 give one current
       per fin within 1e-5 at that point; ``tests/test_corners_report.py``
       for the second solutions.
   * - C4
     - At FF a delay run of the drawn DFFASRHQNx1 (SETN rise to QN rise
       with CLK, D and RESETN low, 5 ps) stopped on a time step too small
       as SETN began to rise, after other jobs in the same worker; alone it
       ran.
     - medium
     - A delay run that stops so runs again from a fresh load in the order
       of the constraint trials (Gear, half the step, more iterations), and
       the next point of its edge loads the deck afresh.
     - ``tests/test_corner_runs.py`` (the retries on a stand-in engine);
       the FF release run.
   * - L1
     - Signoff found SETN's low pulse width on DFFASRHQNx1_ASAP7_75t_L
       short in the first LVT release run: the table gave 22 ps at 5 ps,
       and the cell still failed at 24 ps from CLK=1 D=0. Our SETN and
       RESETN pulses were measured with CLK low only.
     - medium
     - Measurement version 14 takes SETN's and RESETN's pulse widths over
       every level of CLK and D, and the table takes the widest. All three
       TT libraries were built again with it. The LVT table now gives 29,
       34 and 52 ps at 5, 20 and 80 ps.
     - The release runs of version 14 (``reports/releases/``), each ending
       in SIGNOFF PASS; ``tests/test_constraints.py``.

Review of the corner landings
-----------------------------

A review of the FF and SS landings and of the repairs F7 to F18, by reading the change, by running
the commands as a new user would and by 296 bad inputs, found the faults below (P1 to P10). They
were repaired before any library is built on the full tables, because those builds carry their
records (DR25).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``scripts/release.sh`` built its own corner, then signed off the
       other corners' folders as they stood and wrote every summary with
       today's stamp. ``reports/releases/TT_rvt.md`` and ``SS_rvt.md``
       carry the stamp of ab01512 and say ``release.sh TT rvt`` and
       ``SS rvt`` wrote them, while the FF run did, from libraries of cell
       runs before ``cell/measure.py`` changed in deac070, 3ea7078 and
       6cae1f5.
     - high
     - A build folder records the stamp and the command of its build in
       ``build.json`` when the build begins, and marks it built at its end,
       which fails if the sources moved meanwhile. A summary takes the stamp
       and command from that record, and ``release summary`` refuses a
       folder whose record names other sources than today's, naming the
       folder and both stamps. ``release.sh`` empties and rebuilds its own
       corner's folder when it is stale and refuses another corner's. The
       two RVT summaries say who wrote them and whose stamp they carry.
     - ``tests/test_release_run.py::test_a_folder_built_from_other_sources_is_refused_by_the_summary``,
       ``::test_a_build_records_its_sources_and_command_when_it_begins_and_ends``,
       ``::test_sources_that_change_during_a_build_are_refused_at_its_end``,
       ``::test_command_state_begin_and_built``.
   * - P2
     - ``reports/release_ss_slvt.md`` lists the runs of a second SS build
       while ``liberty/utmost_fin_SEQ_SLVT_SS.lib`` names the cell runs of
       the first, and the README's SLVT SS row joined the second build's
       figures to the first signoff run's verdict.
     - medium
     - The library's header lists every cell record it was written from,
       with its run (``Cell records read``), and ``release summary``
       refuses a folder whose records are not exactly those. The SLVT SS
       report and row say which build each figure comes from, until the
       full-tables rebuild replaces both.
     - ``tests/test_release_run.py::test_cell_records_of_another_build_are_refused``
       (a record the header does not name, a run that differs, a named record
       that is missing), ``::test_a_library_whose_header_names_no_records_is_refused``.
   * - P3, DR26
     - For a state that only a hold holds, the characterisation and the
       second leakage simulation read it with the same function
       (``measure.hold_state``). The two FF states read so, the sliced
       DFFASRHQNx1 at its lowest and the sliced SDFHx1 at its highest, are
       the extremes that ``leakcheck`` checks, so a 3% bias there passed the
       2% check and the 5% cell gate. The TT test of DFFHQNx1 drawn, op
       against hold, catches such a bias whether or not the second
       simulation reads another way, so it could not serve as the fault's
       test (DR26).
     - high
     - The second leakage simulation writes the state, holds it with a Gear
       transient of its own for 100 us and reads it by an op from every node
       of the hold's end (KLU, Newton alone, up to 1000 iterations). Every
       node of the op must stay within 20 mV of the hold's end and every
       output at its rail. Where Newton does not converge (the sliced
       DFFASRHQNx1 at FF), ngspice's means over the hold's last tenth are
       read, with 0.25% drift at most, and each row records its reading.
       It calls nothing of ``hold_state`` or ``tail_mean``. On the committed
       TT and FF RVT libraries all 44 states agree each, worst +0.29% and
       -0.28% (runs 20261221-235243-86fc03 and 20261221-235323-1c9a00).
     - Planted fault ``biased_hold`` (``hold_state`` reads 3% high) and its
       test ``tests/test_leakage_check.py::test_a_state_only_a_hold_holds_against_the_second_simulation``:
       the sliced DFFHQNx1 with ``all=bulge:6`` at FF, whose two extreme
       states the characterisation reads from a hold, the smallest case
       found (DHLx1 with ``all=neck:1`` to ``20`` and ``all=bulge:1`` to
       ``10`` at FF has none). With the bias, the test passed on the code
       before the repair (5d18d77: +0.028% and -0.040%) and fails with it
       (-2.857% by op, -2.902% by the hold's means); without the bias it
       passes (+0.058%, +0.011%). 22 s on one core. The limit tests in
       ``tests/test_leakage_check.py`` (a node 19.9 and 20.1 mV away, drift
       0.24% and 0.26%, a missing or garbled node, an output off its rail).
   * - P4
     - The cache key left out what a variant's kind measures. The corner
       report's ``corner_equivalent`` is the FF library's ``equivalent``
       netlist, so a ``cell`` run after the report took a cached record
       without ``capacitance_ff`` and ``checks``; a cached record without
       ``pin_pulses`` gave a library without CLK's ``min_pulse_width``
       group, with exit 0.
     - high
     - The key holds the kind, the corner, the flavour and the set of
       measurements the kind needs (drawn and equivalent: leakage, delay
       grid, constraints, pulse widths and pin capacitance; the others
       leakage and the delay grid). A cached record that lacks any of them,
       or holds one empty where the cell has some, is measured again. The
       writer refuses a record without the constraints or pulse widths that
       its cell has.
     - ``tests/test_filed_records.py::test_a_cached_record_without_a_measurement_its_kind_needs_is_measured_again``
       (capacitance, checks, pulse widths), ``::test_the_cache_key_holds_the_kind_corner_and_flavour``,
       ``::test_what_each_kind_needs``. The reported sequence was run into
       one scratch folder: ``python -m utmost_fin.report.corners --flavour
       rvt`` (run 20261221-235750-49ab9f), then ``utmost-fin cell
       DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --corner FF --no-egl``
       (run 20261221-235818-026ab8), which measured the drawn and
       equivalent variants with their constraints, pulse widths and
       capacitance (44 jobs), took the sliced record from the report's
       cache, and wrote both cells with CLK's ``min_pulse_width``.
   * - P5
     - Records were filed by corner only. After ``make run`` an LVT
       ``cell`` into the same ``--out`` simulated for 145 s and then stopped
       on the RVT records, a record saying FF or lvt inside ``cells/TT``
       went into the TT RVT library, SS SLVT tables copied into
       ``tables/TT/rvt`` were used (Ioff estimate 2.5e-8 A where 5.8e-11 A
       is right), and a missing ``nmos.json`` went unnoticed.
     - high
     - Everything under ``--out`` is filed by corner and flavour (tables,
       equivalents, netlists, cell records and their cache, libraries,
       spot and second leakage records, sample libraries). Every cell record,
       cached record and table record read is checked against the corner,
       flavour and kind of its folder and command before the first job, and
       a table without its record is an error.
     - ``tests/test_filed_records.py::test_rvt_then_lvt_into_one_out_both_write_their_libraries``,
       ``::test_a_cell_record_of_another_corner_or_flavour_in_the_folder_fails``,
       ``::test_a_result_of_another_kind_or_cell_fails``,
       ``::test_tables_of_another_corner_and_flavour_fail``,
       ``::test_tables_without_their_record_fail``,
       ``::test_a_cached_record_of_another_kind_corner_or_flavour_fails``.
   * - P6
     - NaN or -1e9 in a cell record or its cache went into the library
       with exit 0, and ``--carry`` copied "abc", "nan" or -1e30 from a
       carried cell verbatim.
     - high
     - The writer takes only finite numbers from a record, a NaN on one
       side of a constraint included (``max`` would drop it), and every
       library's text is parsed and checked before it replaces the file: a
       value that is not a finite number, or a delay, slew, capacitance,
       leakage or pulse width below zero, is an error naming the cell, the
       group and the index. Setup, hold, recovery and removal may be
       negative. ``--carry`` checks the carried library so before the first
       job.
     - ``tests/test_liberty_numbers.py`` (each kind of value, just past
       zero, a carried attribute and table value, and the earlier library
       kept).
   * - P7
     - ``python -m utmost_fin.release sample ... x/keep.lib`` destroyed a
       file ``x/keep.tmp`` of the user's, and a target that was a folder
       left ``folder.tmp`` behind. The library, netlist, table and spot
       writers named their temporary files so, and the table PNG,
       ``paths.py``, ``mapping.py`` and the report modules wrote their final
       files directly.
     - medium
     - One writer (``files.write_bytes`` and ``write_text``) writes a
       temporary file of a name no other file has in the target's folder,
       renames it over the target and removes it when the write fails; a
       target that is a folder is refused. Every file the package writes
       goes through it, figures and CSV included; the one exception is the
       timing log that ``UTMOST_FIN_TIMING`` names, to which each run
       appends a line.
     - ``tests/test_files.py`` (``keep.tmp`` survives, a folder target
       leaves nothing, a failed write or rename keeps the earlier file, and a
       search of the package for writes outside the writer).
   * - P8
     - The note "The kit's leakage tables and the BSIM-CMG version" gave
       35.86 and 266.8 pW for INVx1 with A low at FF and SS, where the
       project's deck reads 37.17 and 268.3 pW; the note now gives those.
     - low
     - The test follows the note, and its two listed misses are gone.
     - ``tests/test_kit_offset.py::test_inverter_at_the_other_corners_meets_the_note``.
   * - P9
     - The release and sample configurations set ``itl1=1000`` and the
       README said that a run which converged within 100 Newton iterations
       cannot move under it, with no test to hold that.
     - low
     - A test measures one delay point (CLK rise to QN fall at 20 ps and
       2.88 fF) and one leakage state ((CLK * !D * QN)) of DFFHQNx1 drawn
       at FF under ``itl1=100`` and ``itl1=1000``, reading the limit back
       from ngspice's option listing after every analysis: the same
       analyses ran, and 47.301 ps, 25.482 ps and 132.452 pW agree to the
       bit (a run of the test on 2026-12-21; tests record no run id).
     - ``tests/test_newton_limit.py``.
   * - P10
     - pmos_rvt at FF, NFIN 1, off, found no op at places between 20.8715
       and 20.8753 nm with any solver or stepping: the model joins source
       and drain to the channel through about 1 mOhm, so one unit in the
       last place of the internal source node at 0.77 V moves the current
       by 1.1e-13 A, above what abstol 1e-13 allows at 5 pA.
       ``utmost-fin equiv --corner FF`` on ``[[20.875, 20.875]]`` stopped
       with "ngspice command 'op' failed", naming no contour, slice or L.
     - medium
     - A device op that fails with Sparse and KLU runs again with every
       terminal lowered by half the source voltage, where that step is
       5.6e-14 A, and reads the model's own drain current (``ideff``); at
       20.870 and 20.876 nm it gives the normal op's current within 5e-15
       (probe runs of 2026-12-21 outside the repository, with no run id;
       the test holds it to a relative 1e-13).
       Sweeps also run without ngspice's transient way to an op. An op that
       still fails is one line naming the contour, the device (sliced or
       equivalent), the bias and each slice (``fins[i][j]``) with its L.
       The tables of every corner and flavour and the currents of all 138
       committed cases at TT, FF and SS were the same to the byte before and
       after the change.
     - ``tests/test_corner_runs.py::test_an_op_in_the_window_is_solved_with_the_terminals_centred``,
       ``::test_the_window_contour_at_ff``, ``::test_a_failed_op_is_run_again_centred_and_put_back``
       and the error-line tests on a stand-in engine.
