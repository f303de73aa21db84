Design review findings
======================

The architecture was read by three reviewers, each hunting one kind of failure (ordinary operation,
limits and mode changes, budgets). A second reading of the plan added four cases (R1 to R4), and
reviews of the changes after the first and second landings added findings 12 to 16 and 17 to 20. The
findings on the ring prediction (21 to 24) wait for it (signoff/pending row ``mission:ring``), and a
review of the corner choice and the lists kept beside each library added findings 25 to 29, and a
miss between grid points finding 30.
This table keeps each finding with its failing case, its severity, what was done, and the test or
run that covers it. A part that is not built yet points at its row in signoff/pending, which also
carries the rule that part must keep.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - 1
     - One setup pass test for every cell: a latch's setup tracks the chosen margin, and a clock gate's
       disabling edge settles on a 1.32 V GCLK runt.
     - high
     - A pass test for each case (``Check::criterion`` in src/characterize/constraint.rs). The clock
       gate's disabling setup and its enabling hold require GCLK to stand within 10% of swing over the
       whole run. Latch setup judges D to Q from the D edge against the transparent latch
       (``Latch::criterion`` in src/characterize/constraint/latch.rs).
     - tests/review.rs: at Ogrin's GATE-fall setup of dlclkp_1 at tt_025C_1v80 and 10 ps slews GCLK
       peaks at most 0.18 V, and 1 ps inside it the test fails. The second bench of each clock-gate
       kind (tests/second_bench.rs). The arcs check of ``signoff run signoff/ogrin.toml``. Latch part:
       tests/review.rs runs the dlxtp_1 setup (rise and fall) at tt_025C_1v80 and 10 ps slews with the
       ample margin and with twice it and allows 0.25 ps between them; the latch second benches and the
       arcs check of ``signoff run signoff/ogrin_seq.toml``.
   * - 2
     - The cache key left out temperature, so two corners that share a process section shared results.
     - high
     - The key hashes every line a job sends (``option temp``, ``option reltol``, every ``alter``,
       ``save`` and ``tran``), the bench text, the subcircuit and model-file hashes, the ngspice version
       and the measurement-code hash. Every job sets the whole state.
     - tests/engine.rs: keys differ for jobs that differ only in temperature; dlclkp_1 CLK to GCLK at
       100 C inside a session against a fresh deck with ``.temp 100``.
   * - 3
     - Seven cells at three corners do not fit 60 min on 2 cores.
     - high
     - Tolerance-controlled transient settings from the step study, warm-started searches,
       ``ogrin characterize --count``, and a CI sample of dlclkp_1 and clkinv_1 at three corners.
     - The count printed before CI characterises; the timed CI run recorded in doc/method.md.
   * - 4
     - Refining the constraint tables to 3 ps costs tens of thousands of transients.
     - high
     - 3 ps against direct searches at unseen points, a fixed number of inserted index values (4 an axis
       for setup and hold, 8 for pulse width, with at most two fresh draws of unseen points after a
       miss there), and a table that still misses is left out and listed with its error.
     - ``refine::tests::bend_past_the_insertion_limit_is_a_listed_miss`` (a 3 x 3 table with a 55 ps
       bend); the refinement figures of every table in the run summary and doc/method.md.
   * - 5
     - A pulse narrower than its ramps gives non-increasing PWL times; ngspice only warns.
     - high
     - The pulse builder keeps the index slope and clips the pulse into a triangle of 50% width W; any
       ngspice warning fails the job; a failed arc is left out on its own.
     - ``measure::pulse`` tests at W = 0.5R, R and 2R; tests/engine.rs (a non-increasing PWL fails);
       the dlclkp_1 CLK pulse-width tables of the CI run at 1.5 ns.
   * - 6
     - Yosys can not map a usual design with the written library.
     - high
     - The design is one inferred latch of each enable polarity and an instantiated dlclkp_1, mapped by
       ``ogrin map`` (src/map.rs) with ``read_liberty -lib``, ``simplemap``, ``dfflibmap -liberty`` and
       ``stat -liberty``. Yosys 0.69 refuses the wide ``$dlatch`` that ``proc`` leaves, so ``simplemap``
       comes before ``dfflibmap``.
     - The unit tests of src/map.rs (a generic latch left, a warning naming a written library, a
       non-zero exit, an unreadable stat, a latch missing), one real Yosys run on the design, and the
       mapping step of the test command on the written libraries of every CI run.
   * - 7
     - The sign-off faults budget left out each fault's rebuild.
     - high
     - The writer fault rewrites the tt library from the cache; the netlist fault re-characterises only
       dlclkp_1 CLK to GCLK at tt (``--cell``, ``--corner``, ``--arc``); cargo's target folder is in
       build/.
     - The timed ``signoff run`` recorded in doc/method.md.
   * - 8
     - Corner ordering flagged every hold table, ties and sign changes.
     - medium
     - Not built yet. The rule (one axis at a time against named corner pairs, hold by magnitude, ties
       within 1 ps never flagged, sign changes reported without a flag) stands with the part.
     - signoff/pending row ``mission:order``.
   * - 9
     - A cache of probed waveforms runs to gigabytes.
     - medium
     - The cache holds crossing times and window figures only, keyed with the measurement-code hash.
     - ``ogrin pending`` in the test command prints the cache size and fails past 100 MB
       (``pending`` tests: 100,000,000 bytes pass, one more fails).
   * - 10
     - The supply current sign put T_j below T_a.
     - low
     - The ring is not built yet. Leakage already takes power as -mean(i(VPWR)) x V_DD and fails a state
       whose power is not positive (src/characterize/statics.rs).
     - signoff/pending row ``mission:ring``; the leakage items of the arcs check.
   * - 11
     - A crossing search from the input's 50% point misses a negative delay.
     - low
     - The output crossing is searched from the start of the input ramp.
     - ``measure::crossing`` negative-delay test; tests/engine.rs (clkinv_1 fall at ff_n40C_1v95, 1.5 ns
       and 0.5 fF, negative and within 2 ps of a direct run).
   * - 12
     - A secant search costs more than bisection on tests that judge a level: GCLK regenerates, so the
       figure is close to a step and the secant goes flat.
     - high
     - Level tests bisect (``Check::judges_pushout``). Pushout tests cut at the secant's root just inside
       its passing side, with a halving whenever two cuts have not halved the bracket
       (``measure::search::search``).
     - ``measure::search`` tests: a step, a gentle slope and a secant that leaves the bracket end within
       0.25 ps on the passing side in no more runs than bisection; misleading figures converge within
       twice its runs; a figure that never crosses fails. The run record's transients a search
       (reports/ci.md).
   * - 13
     - The CI budget does not close with the latches at the measured cost of a search, and the scan
       cells can not enter CI.
     - high
     - Check points cost two transients each, and only a point that does not hold is searched in
       full. A table is checked and refined at its check points alone, each cell once, border
       intervals first. A search starts from what the table's own entries predict, with a half-width
       from that prediction's own error, and tests the guess first. The budget stays 60 min for the
       whole run and 35 min of characterisation on 2 cores. The scan cells and sdlclkp_4 stay out of
       CI. With the latches, a pool slot keeps the worker of each bench it has served.
     - The timed clean-clone run under ``taskset -c 0,1`` in doc/method.md, with ``--count`` printed
       first: the whole run took 39.2 min and the characterisation 20.5 min for 11,596 transients at
       6.2 transients a search (run ci-035d356-2026-12-20-1), against 46.4 and 28.2 min for 17,691
       with the latches first (run ci-ba598a1-2026-12-20).
   * - 14
     - A check that covers every interval of each axis still misses a bend inside one cell (the GATE
       hold at tt, 4.4 ps off at 210 ps and 146 ps).
     - high
     - One check point drawn inside every cell of the final grid and the midpoint of every interval of
       the first and last row and column (the check points of ``refine::refine``).
     - ``refine`` tests: two points inside every cell of a table of unequal intervals, kept when the
       grid gains a value elsewhere; a bend inside one inner cell and one
       inside one edge interval are caught; cells that the border splits are checked as their parts. The
       independent bench's points in tests/cases/bench_points.toml, judged on every CI run by
       ``ogrin pending``.
   * - 15
     - A sign-off that reads build/liberty/*.lib picks up the second library, and CI named one
       configuration.
     - medium
     - Each locked limits file names its corner files exactly. A flow names its libraries, each written
       as build/liberty/NAME__CORNER.lib, and the test command runs ``signoff run`` on signoff/ogrin.toml
       and signoff/ogrin_seq.toml and fails when either fails.
     - The lock check of ``signoff run``; tests/run.sh prints both verdicts, and the latch sense fault
       is among the faults of the ogrin_seq report.
   * - 16
     - A locked cell list can not grow with the scan cells.
     - medium
     - ogrin_seq holds the two latches only; the scan cells and sdlclkp_4 are signed off outside CI in a
       configuration of their own.
     - The lock check of ``signoff run``, which compares every locked file on every run.
   * - 17
     - A library built in parts holds cells of several commits while its sign-off record names one
       run.
     - medium
     - Each written cell names the runs that measured it in comments just inside its group
       (``write::library_text``). A run that measures a cell whole names itself alone, one that
       measures part of it adds itself to the earlier runs, and a filtered run fails before it starts
       where the earlier library names no run for what it keeps. ``write::cell_runs`` reads them back
       and fails on a cell without one. ``ogrin full report`` lists the runs of every library and
       corner. Nothing yet refuses a record whose runs come from more than one commit.
     - The ``write`` unit tests ``each_cell_names_the_runs_that_measured_it`` and
       ``cell_without_a_run_fails``, and ``earlier_library_must_name_the_runs_of_what_is_kept`` in
       src/characterize/mod.rs. The signoff liberty check read a library with these comments with no
       OpenSTA complaint.
   * - 18
     - Deleting a left-out corner from a full configuration leaves its pending row covering nothing.
     - medium
     - ``ogrin full configs`` writes each full configuration from the audit's medians. A corner over
       25% keeps its ``[[corner]]`` with process, supply and temperature and loses only ``lib``, and
       the command prints its NAME_full:liberty:CORNER/present row. The locked corners come from the
       limits file and are not repeated.
     - The ``full`` unit test ``configuration_keeps_every_corner_and_drops_only_the_library``;
       reports/full.md gives each configuration's verdict.
   * - 19
     - The budget of the missing corners was understated, and most ss work would be thrown away.
     - low
     - Every corner is screened first (delay, slew, capacitance and leakage into build/screen), and only
       a corner whose median in the sign-off's reference check is within 25% is refined
       (``full::choose``). Runs record their transients, wall time and workers in costs.json.
     - The ``full`` unit tests ``a_screened_corner_within_the_limit_is_refined_in_either_order`` and
       ``a_report_without_its_reference_figure_fails_naming_it``; reports/full.md gives each corner's
       median, choice, transients and time.
   * - 20
     - One settling allowance for a whole grid lengthens the short transients (29% more analysis time
       over dlclkp_1's tt grid with 5 ns everywhere), and the fixed allowance before it left 453 ps where
       dlxbn_2's Q_N answers 480 ps after the D edge at ss_100C_1v60.
     - low
     - Each cell and corner measures its response at the smallest and largest point of its delay grids,
       and each point's allowance is 1.5 times the line through them at its own ramp and load, never
       below either end (src/characterize/settling.rs). The reference runs of pushout tests take one
       stated margin, 3.00 ns, at every corner.
     - The ``settling`` unit tests ``allowance_scales_by_ramp_and_load_and_keeps_both_ends``,
       ``settled_time_lands_past_the_last_crossing`` and
       ``response_that_never_settles_fails_naming_cell_corner_and_plan``; the audit of all 16 corners
       and the timed CI run recorded in doc/method.md.
   * - 25
     - A corner screened with its delay, capacitance and leakage into build/liberty/ sits at the path
       that signoff/ogrin-full.toml names; the sign-off only notes a missing setup or hold table, so the
       corner would pass before its refinement.
     - high
     - ``characterize --screen`` writes build/screen/NAME__CORNER.lib and signoff/NAME-screen.toml judges
       it; a run filtered by ``--arc`` only merges into a library that a whole run wrote. ``ogrin
       pending`` and ``ogrin record`` check that every table the cell description derives is in the file
       or on its left-out list.
     - ``screening_libraries_are_kept_apart`` and ``a_screening_run_merges_only_into_a_screening_library``
       (src/characterize/mod.rs), ``a_missing_table_that_its_list_does_not_name_fails_pending``
       (src/pending.rs), ``a_library_missing_an_unlisted_table_is_not_recorded`` (src/record.rs).
   * - 26
     - One left-out list a flow, while flows/ci.toml and flows/full.toml write the same library file, so
       a table mended by one flow stayed listed by the other.
     - medium
     - Each library file has its list beside it (build/liberty/NAME__CORNER.left_out.txt), rewritten
       whenever the file is written, by any flow and by a run filtered by ``--corner``; ``pending``,
       ``full report`` and ``record`` read the lists of the files they name, and an audit record keeps
       each cell's run.
     - ``two_flows_over_one_library_leave_the_list_that_matches_the_file`` and
       ``a_run_filtered_by_corner_writes_the_lists_of_its_libraries`` (src/characterize/write.rs),
       ``each_library_is_judged_by_its_own_list`` (src/pending.rs), ``an_audit_of_one_cell_keeps_the_others``
       (src/audit/mod.rs); the CI run of 16d1597 wrote the four lists of its libraries.
   * - 27
     - The sign-off's median covers only the cells the screened file holds, so a corner decided with
       part of its cells could stay out, or be refined, under a figure that no longer holds.
     - medium
     - A median counts only where the screened file holds every cell of the library's list, and the
       choice records the file's hash; until the file is whole and judged the corner is undecided and
       listed, naming the missing cell, and a report that read another version of the file fails.
     - ``a_screening_library_without_a_cell_leaves_the_corner_undecided`` and
       ``a_report_that_read_another_screening_library_fails_naming_both_hashes`` (src/full.rs).
   * - 28
     - The scan budget counted a saving (one state searched, the others settled by one transient) that
       the code already made, so the scan library's cost was underestimated.
     - medium
     - The proposal was dropped. The budget gives the measured cost: 23,018 transients simulated and 205
       taken from the cache for sdlclkp_4 and sdfxtp_1 at tt_025C_1v80 from an empty cache, 75 min on 3
       workers (run scan-28c1587-2026-12-21-1). The state worst at the nearest searched entry is searched
       first, and the run summary counts, per table, the further states searched in full and those
       settled by one transient.
     - ``counts_per_table_add_up`` and
       ``each_entry_searches_first_the_state_worst_at_the_nearest_point_in_both_orders``
       (src/characterize/constraint/mod.rs), ``summary_counts_further_states_per_table``
       (src/characterize/write.rs).
   * - 29
     - Settling the other states by one transient above the first search's pass end could pass a state
       whose boundary lies just above that end, and write the entry short.
     - low
     - The one transient is taken at the pass end itself, and a state that fails there is searched in
       full; the entry is the worst state.
     - ``another_state_just_above_the_pass_end_is_searched_in_full``
       (src/characterize/constraint/mod.rs).
   * - 30
     - A bend peaking off-centre passed both check points of its cell, which missed by 3.34 ps.
     - high
     - Midpoints hold half the bound, bounding a one-signed bend's peak; index limits rose to 12 and 15.
     - ``bend_peaking_off_the_centre_is_bounded_by_half_the_bound_at_the_quarter_points``; case
       setup-fall-35-750.
   * - 31
     - A bend changing sign inside an interval held at its midpoint, and dlclkp_1's low pulse was
       written 11 ps wide.
     - high
     - Every interval and cell holds half the bound at its two quarter points, in place of midpoints,
       centres and drawn points.
     - ``bend_changing_sign_inside_an_interval_is_caught_at_its_quarter_points``; case pulse-low-71.
   * - K
     - The shipped tables sit 16% (tt) and 25 to 34% (ss) from the plain netlist, so a faithful
       ss library would miss the kit-median bound on every landing.
     - high
     - CI corners are tt_025C_1v80, tt_100C_1v80 and ff_n40C_1v95. ss corners are characterised outside
       CI, and a corner that misses is left out and listed with its median.
     - The reference check of ``signoff run signoff/ogrin.toml``. Outside CI each corner is screened
       into build/screen, ``signoff run signoff/NAME-screen.toml --only reference`` gives its median,
       and the corners within 25% are refined and signed off with signoff/NAME-full.toml, the others
       listed with their medians (``full_configs_read_the_screening_report`` and the other tests of
       src/full.rs). The full configurations of reports/full.md were still chosen by the audit's own
       median (run full-87cf5a9-2026-12-20-1).
   * - R1
     - A clock-gate low-pulse width passes although the latch failed to take a disable.
     - high
     - The low-pulse search starts with the latch opposite to GATE, both ways, and judges the CLK rise
       after the pulse: no GCLK movement past 10% of swing when disabling, a full pulse with at most 10%
       pushout when enabling. The table entry is the larger width.
     - tests/review.rs runs both tests at tt_025C_1v80 and 10 ps CLK slew: judging only the GCLK fall
       gives 61.6 ps, judging the next CLK rise gives 157.2 ps (disabling) and 136.6 ps (enabling), so
       the case held and 157.2 ps is written. The pulse item of the arcs check.
   * - R2
     - Slow corners whose own library is left out never get a ring prediction.
     - high
     - Not built yet. The ring must run its transistor and shipped-Liberty columns at every corner and
       leave only the own-Liberty column empty, with the reason and the measured error.
     - signoff/pending row ``mission:ring``.
   * - R3
     - A plain-netlist ring misjudges the shipped corner against silicon.
     - medium
     - Not built yet. The ring adds a C-only extracted transient against which the shipped corner is
       judged; the plain-netlist ring stays the reference of the own-Liberty gate.
     - signoff/pending row ``mission:ring``.
   * - R4
     - One ample-margin run a row gives a wrong reference for latch setup.
     - medium
     - Each kind states the slew its reference depends on (``Plans::reference_slew``), and one run
       serves every entry that shares it. The clock gate takes one ample-margin run for each CLK slew,
       the edge its reference delay starts from. Latch setup takes one for each D slew, since its
       reference is the transparent latch's D to Q.
     - The unit test ``setup_reference_follows_the_data_slew`` in src/characterize/constraint/latch.rs;
       the latch setup second benches (tests/second_bench.rs); tests/review.rs for the ample margin.
