Design review
=============

The design of edgeaccess has been through the nine reviews below. The first review, the round after the
first landing and the round at the second review of the plan are recorded in *edgeaccess: design review of the
plan*, and every one of their findings changed the architecture. The second review read the plan and the specification, and the third the changes that added
the whole-macro reads and the setup and hold searches. Each row gives the case in short,
the fix, and the test, run or pending row that covers it. Where a part is not built yet, the row names the
pending row and the issue that will build it.

First review
------------

The first review took place before any code. It looked for three kinds of failure across the whole design:
ordinary operation (O), limits, errors and mode changes (L), and budgets (B). Its cases were worked on small
ngspice decks built from the kit's subcircuits, at tt and 1.8 V unless a row names another corner.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - O1
     - high
     - At tt the data bitline swings almost all the way before ``s_en`` rises. ``dout`` crossed 50% through the
       isolation PMOS 0.85 ns after the wordline, while ``s_en`` arrived at 1.69 ns. A sum of t_sen, sense and
       load would put access about two times too late.
     - The timeline is measured on the path deck first. Access is the earlier of the path before EN and the path
       after EN, and each of the two has a law of its own.
     - ``doc/readpath.md`` gives the measured timeline for each port, with ``dout`` past 50% before ``s_en`` at
       tt. The tables come from path-deck reads, and the ``readpath`` bench compares every ``dout`` table with
       fresh path reads (spec row ``table_misses``).
   * - O2
     - high
     - A path deck that lumps or drops the other cells of the addressed column reads 15-35% fast. Wordline to
       ``dout`` took 673 ps without the 127 cells and 847 ps with them, and on port 1 the taps make the load
       three times larger.
     - The path deck keeps every cell of the addressed row and columns. Only idle lines are cut.
     - ``slicer.path_cells`` keeps every cell of the addressed rows and column, and both replica columns whole
       (``tests/test_slicer.py::test_cut_keeps_rows_and_column``,
       ``test_cut_of_other_port_keeps_the_other_replica``). The ``fullread`` bench compares the calculator with
       committed whole-macro reads of both ports (spec row ``fullread_worst_pct``, 7.7% at tt against 10%), and
       ``doc/readpath.md`` ("Against the whole macro") sets the path deck beside them at the same address.
       Access and both transitions agree within 4.2%. The reset misses by up to 7.6% because the cut drops the
       other bits' selected columns (pending row ``plan:fullread:tt_025C_1v80/cut``).
   * - O3
     - high
     - With the stages split at ``dint_bar`` 50%, the laws depend on each other. ``dint_bar`` to ``dout`` is
       77.5 ps at a dV of 0.16 V and 54.5 ps at 0.8 V (6.9 fF), and ``g*h + p`` fitted at 0.3 V misses by 13.9%.
       A dV sweep up to full swing finds no real crossing above 0.9 V and fits a negative b.
     - The sense stage ends at ``dout`` 50% at C_ref. The load law is t(dV, C) - t(dV, C_ref), with the cross
       term checked. The dV sweep stops at the switching point of the inverter, and b has a lower bound.
     - The sense stage ends at ``dout`` 50% at C_ref, and the load law is taken per interval.
       ``tests/test_o3_grid.py`` runs on the 20-point grid ``tests/cases/o3_grid.csv``, where the pairs kept out
       of the fit lie within 5% or 2 ps of the law. The one miss is the corner of the grid at 0.193 V and 1.72
       fF, by +6.0% (grid made after either history), and it stands as pending row ``plan:load-law:o3-cross-term``.
   * - O4
     - high
     - The reset was timed from ``s_en`` falling, but ``dout`` follows the precharge through the NMOS mux and
       falls 926 ps after ``p_en_bar`` whatever ``s_en`` does. The formula came out about 750 ps short. With csb
       high at the rising edge there is no precharge, and ``dout`` stays at 1.
     - Reset is clk to ``p_en_bar`` plus the precharge stage plus the load law, or it is taken from the path
       deck directly. The reset arc is stated for a selected next cycle.
     - The reset is measured on the path deck directly, from the rising clock edge to ``dout`` falling
       (``read_path.read_path``, ``tests/test_flow.py::test_path_read_hand_values``). The ``readpath`` bench
       checks ``cell_fall`` and ``fall_transition`` at off-grid points (``table_misses``).
   * - O5
     - medium
     - A flop slice with a single flop on the clock buffer gives clk0 to ``clk_buf`` 238.8 ps, against 284.9 ps
       with the real 44 flops and gates. Setup and hold move by 46 ps in the optimistic direction.
     - The flop slice keeps every load of ``clk_buf``, and the bound on the constraints is set from the spread
       after that.
     - ``sequential.slice_cells`` keeps the port's control logic and every instance on its ``clk_buf``
       (``tests/test_sequential.py::test_slice_keeps_the_control_and_every_flop_on_the_clock_buffer``). The
       searches over it differ from the path deck by at most 4.25 ps at the grid's centre, with 2.25 ps of
       spread over a bus's bits (``doc/constraints.md``), which set the bound of spec row
       ``constraint_worst_ps`` (4.25 ps).
   * - L1
     - high
     - The latch remembers the previous read. A 0 read after a 1 came out as 1 at 0.54-1.03 V of bitline
       differential (wordline to EN 0.1-0.3 ns), and it was wrong at ss, at 1.7 V and at 0 C with 16 rows at 0.3
       ns. The rule dV > b took each of these for a valid read.
     - Every read follows a real read of the opposite data and one of the same data. A read is judged by
       ``dout``, dV is taken at the latch, and a read failure is named.
     - Every read of the sense sweep and of the path deck runs once after a read of the opposite data and once
       after a read of the same data, and the worse of the two is kept. A wrong value is a read failure named by
       corner, port, history and wordline-to-EN interval, and it gives no fit or table point.
       ``tests/test_latch.py::test_first_review_deck_is_a_named_read_failure`` runs the deck of this case (read
       0 after 1 and read 1 after 0, wordline 0.3 ns ahead of EN, 128 rows, tt) from
       ``tests/cases/l1_read0_after1.sp`` and ``tests/cases/l1_read1_after0.sp``, which
       ``tests/cases/make_l1_decks.py`` writes. The choice of the worse read is tested by
       ``test_a_failure_after_either_history_fails_the_point`` and
       ``test_worse_read_takes_the_slower_access_and_larger_transitions``. Opposite reads at the further corners
       come with those corners (pending rows ``plan:corner:*``).
   * - L2
     - high
     - The reset arc left out about 0.8 ns (EN falling to ``dint_bar`` 50% takes 0.76-0.81 ns). The fall is a
       slow ramp limited by Vt (0.21-0.54 ns, and 0.52 ns at 1.7 V and 5 fF). A load law fitted on a sharp edge
       therefore gives too small a ``fall_transition`` and too large a ``max_capacitance``, and a limit below
       the zero-load transition gave a negative load.
     - Reset is measured as in O4, and ``max_capacitance`` comes from the measured worse transition. A corner
       that is over the limit already at the smallest load misses and is listed.
     - The reset is measured as in O4. ``max_capacitance`` comes from every measured ``dout`` transition at the
       largest table slew (``model.max_capacitance``, ``model.dout_limits``). A limit below the smallest load's
       transition writes 0 and lists the pin, as the second round's R2 fix says, in place of raising
       (``tests/test_max_capacitance.py::test_tt_rise_is_over_every_limit_tried_at_the_smallest_load``,
       ``test_limit_just_past_the_smallest_load_transition``). At tt both ``dout`` buses are listed
       (``plan:max-capacitance:tt_025C_1v80/*``).
   * - L3
     - medium
     - The TT header copied to the other corners fails the signoff ``liberty`` check ("states voltage 1.8, and
       the corner has 1.7", and likewise at 100 C). None of the shipped libraries has a slew derate.
     - Units and thresholds come from the TT header. The operating conditions of each corner come from the kit's
       library at that PVT and are checked against the lock, and the nom values are written equal to them. A
       derate that is absent is not written.
     - Units and thresholds come from the TT header, and the operating conditions of each corner from the kit's
       library at that PVT (``header.operating_conditions``). ``tests/test_header.py`` covers a present, an
       absent and a garbled header, and the conditions against the shipped libraries
       (``test_conditions_agree_with_shipped``, ``test_conditions_disagreeing_with_shipped_raise``,
       ``test_shipped_without_conditions_raises``). The signoff ``liberty`` check at the further corners comes
       with those corners (pending rows ``plan:corner:*``).
   * - L4
     - high
     - Fault 1 (tail length doubled) moves EN to ``dout`` by 8-15% but the whole arc by only 2-4%, which is
       inside the 5% table bound. The stage law was compared only with its own patched runs, and the fault would
       have passed.
     - Spec row ``stage_misses`` compares each stage law with the path deck on the same interval at the dV of
       the path.
     - Spec row ``stage_misses`` (bench ``stage``) compares the sense law with the path deck with ``s_en``
       driven early, after either history, and each stage load law that the build kept with the path deck at
       its interval. Spec row ``kit_sense_misses`` (bench ``kitsense``) compares the sense amplifier of the
       stage deck with the kit's subcircuit as written in the signed-off netlist. The planted fault
       ``tests/faults/sense_tail_length.patch`` is a ``[[fault]]`` with ``fails = "spec:kit_sense_misses"``.
   * - L5
     - medium
     - A corner that misses cannot be dropped. Signoff then fails with "corner has no lib", the project may add
       only 'tool:' rows to a locked list, and the locked accuracy rows run at that corner.
     - Corners join the lock as they are built. A built corner that misses is listed as
       ``edgeaccess:liberty:<corner>/present`` with its measured error, a row that the lock provides.
     - A built corner that misses is listed as ``edgeaccess:liberty:<corner>/present``. Only tt is built, so the
       case has not come up yet, and the six further corners stand as pending rows ``plan:corner:*``. The
       project does not test how signoff handles a removed lib, because signoff is the tested sign-off tool that
       the project relies on.
   * - B1
     - high
     - Each path-deck worker held 5.4 GB (per-FET model cards, not saved vectors). A pool sized by cores starts
       8 of them (43 GB), and signoff runs the benches of every corner side by side.
     - Big decks take memory slots sized by the measured RSS. CI fills the cache before ``signoff run``, and the
       benches only read it.
     - Path-deck workers take memory slots sized by the measured 0.15 GB (``runs.path_slots``,
       ``tests/test_runs.py::test_path_slots_use_the_largest_rss_in_either_order``, ``test_path_slots_limits``,
       ``test_path_deck_larger_than_memory_fails``). The measurement is in ``doc/budget.md``. Within one CI
       every bench shares one run cache that starts empty, and a job that another process is running is
       awaited and then taken from the cache, so no run is made twice
       (``test_job_claimed_elsewhere_is_awaited_and_taken_from_the_cache``,
       ``test_shared_cache_serves_another_root``).
   * - B2
     - high
     - libngspice reads no ``.spiceinit`` from HOME. Without the kit's ``ngbehavior=hsa`` and ``ng_nomodcheck``,
       768 FETs take 32.8 s to parse instead of 3.3 s, and the results differ from the hsa runs of signoff.
     - ``ngspice.py`` sends the spinit ``set`` lines and ``num_threads=1`` before each circuit, and they are
       part of the cache key.
     - ``ngspice.py`` sends the ``set`` lines of the kit spinit and ``num_threads=1`` before each circuit, and
       they enter the cache key (``tests/test_ngspice.py::test_spinit_set_lines_are_read_back``,
       ``test_missing_spinit_fails``,
       ``tests/test_runs.py::test_key_follows_deck_commands_spinit_and_version``).
   * - B3
     - high
     - Twenty bisection steps in series on a 3-minute path deck make min_period and the pulse widths on two
       clocks alone cost 360 CPU minutes a corner. tt by itself takes 217 minutes on three memory slots.
     - Searches are seeded and use pass/fail pairs, both ports share one run, short windows start from ``.ic``,
       and all pin capacitances come from two runs. A budget table fixes the sample that CI runs.
     - Searches stop after a set number of steps (``runs.bisect``,
       ``tests/test_runs.py::test_bisect_one_step_short_raises``). ``doc/budget.md`` holds the CPU budget that
       CI checks (``edgeaccess budget``, ``tests/test_budget.py``). The constraint searches run every bit of a
       port in one run, each at its own offset, seed the grid from its centre and stop after 16 rounds
       (``tests/test_sequential.py``); at tt they took 857 runs. The period searches probe both ports in one run
       and four points a round, and stop at a pass and a fail 1 ps apart (``period.Search``,
       ``tests/test_period.py``); input capacitance takes two runs, one a port (``capacitance.port_moves``).
   * - B4
     - medium
     - Stage decks grow with the product of pin groups, table points and corners. The flop slice needs 5,040
       runs and the sense sweep 240 runs a corner, and the fault copy runs every sense deck again, which takes
       it past the 60-minute fault build of signoff.
     - The maximum step comes from a convergence run. Constraint searches start from the neighbouring point and
       stop at 0.25 ps, and fault builds remake tt only.
     - The step of the stage deck comes from a convergence run (``tests/test_convergence.py``). CI does not
       rebuild a corner. It refits from the committed runs, and the copy for the fault reuses the committed
       build instead of building it again. The flop slice is not built yet (issue 13).
   * - B5
     - medium
     - Fourteen full-macro reads of more than 40 minutes each at 7.1 GB, two at a time, do not fit in a working
       day, and any change to the deck text makes every record stale.
     - One full-macro transient reads both ports. The deck text is built from the corner, the addresses and a
       fixed stimulus, the reads run as a background batch, and the first read is timed end to end. The compiled
       netlist is the lever if more speed is needed.
     - ``full_read.py`` builds the full deck from the corner, the addresses and the path deck's stimulus, and
       one transient reads both ports. The eight reference runs (four whole-macro, four path-deck) ran as one
       background batch in 12 minutes on 8 workers, and each whole-macro read took 680 to 718 CPU s and 0.72 GB
       (``doc/budget.md``). ``fullread.json`` keeps each run's key and CPU seconds, and the ``fullread`` bench
       fails on a stale key (``tests/test_full_read.py``).

Round after the first landing
-----------------------------

The first landing measured the read path on the path deck, and the plan moved to tables from path reads, a
kit-median gate that leaves missing arcs out, refits in CI from committed measurements, a flop slice and the
whole-macro reads. This round read the requirements, the revised plan and the measured timeline and budget.
Its cases were worked by reading and arithmetic, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - R1
     - high
     - The access arc misses the shipped tables by a median of +463% on port 0 and +524% on port 1, so only the
       reset arc is written. The swap of fault 2 then turns that arc into ``cell_rise``. The ``readpath`` bench
       finds no ``cell_fall`` and raises, and a crash does not count as a catch.
     - ``table_misses`` compares every written table with the path-deck edge given by its timing type and name,
       and a table whose edge the deck does not show is a miss. The wrapper row covers the written arcs.
     - ``benches.compare_tables`` counts a written table whose edge the deck does not show as a miss at every
       point and checks a left-out arc through the calculator
       (``tests/test_benches.py::test_a_table_of_an_edge_the_deck_does_not_show_is_a_miss``,
       ``test_a_left_out_arc_is_checked_through_the_calculator``). Planted fault 2,
       ``tests/faults/dout_rise_fall_swap.patch``, is refitted into the reset-only tt library and must fail
       ``spec:table_misses``. The wrapper row compares every written arc through OpenSTA
       (``wrapper_worst_ps``).
   * - R2
     - high
     - The tt rise is 1.0-1.15 ns at every load against 0.5 ns, and it is not monotone in load. Writing nothing
       leaves STA with no limit, and taking the largest passing load gives 20.67 fF at a 1.13-ns limit even
       though 1.72 fF fails.
     - The limit is the first crossing going up from the smallest load, over every measured edge. When the
       smallest load is already over, 0 is written and the pin is listed.
     - Built as stated (``model.max_capacitance``). ``tests/test_max_capacitance.py`` runs the tt fit at limits of
       1.15, 1.14 and 0.5 ns (all 0, because the rise at 40 ps is 1.18 to 1.32 ns at every load in the committed
       tt model of 2026-12-20, ``errors.md``), checks that a
       tighter limit never gives more in both orders, and that a crossing after a dip is the first one. Both
       ``dout`` buses write 0 and stand on the pending list with their transitions.
   * - R3
     - high
     - At the measured costs tt alone needs about 4,459 CPU s in CI (39 minutes on 2 cores), and the benches of
       each further corner about 2,381 CPU s more. Seven corners would then need about 158 minutes.
     - CI checks a budget in CPU seconds per item and per corner. A further corner gets about 550 CPU s unless a
       path read becomes cheaper.
     - ``doc/budget.md`` gives the CI budget in CPU seconds per item, which ``.ci/run`` holds against the CPU
       seconds the run used (``edgeaccess budget``, ``tests/test_budget.py``). It also gives the measured runs
       of the whole CI on all cores and under ``taskset -c 0,1``.
   * - R4
     - high
     - Fault 1 in a copy is caught only because the refit uses measurements from before the patch while the
       bench builds a patched deck. A real tail-length error rebuilt through every deck would pass every row,
       because ``dout`` leads ``s_en`` at tt.
     - ``stage_misses`` also compares the sense amplifier of the stage deck with the kit's subcircuit
       instantiated as written in ``$SIGNOFF_NETLIST``, and a refit refuses stale keys.
     - The ``kitsense`` bench compares the sense amplifier of the stage deck with the kit's subcircuit as
       written in the signed-off netlist, which the planted fault cannot reach, on its own spec row
       ``kit_sense_misses``. A refit refuses a stale key
       (``tests/test_records.py::test_refit_refuses_a_stale_deck``). The ``[[fault]]`` sense_tail_length has
       ``fails = "spec:kit_sense_misses"``.
   * - R5
     - medium
     - The kit gives ``minimum_period`` 1.791 ns, ``min_pulse_width`` 0.8955 ns, and a flat setup and hold. A
       gate over every arc that both state would leave out min_period (the measured low phase is about 2.1 ns)
       and count a hold 26 ps away from the kit's value as a 46% error.
     - The gate covers delay and transition tables only. Constraint medians are reported beside it, with holds
       in ps and none left out.
     - The kit-median gate compares delay and transition tables only (``shipped.medians``,
       ``tests/test_shipped.py``), and the build leaves out an arc past 25%; at tt both access arcs are left out
       and stand on the pending list. ``errors.md`` reports each written setup and hold table against the
       shipped one as a median difference in ps, with a relative error only where every shipped value is
       positive, and leaves none out (``shipped.constraint_differences``, ``tests/test_shipped.py``). Minimum
       period, pulse widths and pin capacitances are reported beside the shipped ones in ``errors.md`` and are
       never gated on them (``capacitance.report_section``, ``period.report_section``).

Round at the second review of the plan
--------------------------------------

The plan changed for the six further corners, the refit comparison and the layout of the arcs, and one
reviewer who had no part in the change worked these cases by reading and arithmetic. They are recorded in
*edgeaccess: design review of the plan*, section "Round at the second review".

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix in the plan
     - test or run that covers it
   * - D1
     - high
     - Every kit library states ``dout`` as one ``falling_edge`` arc, so the access arc stays out at every
       corner and STA times read data by the reset alone.
     - The case is kept in ``tests/cases`` and named in each left-out access row; the README, the Liberty
       comment and ``doc/wrapper.md`` say what the library times.
     - ``tests/cases/wrapper_4ns.sdc`` and ``wrapper_4ns.tcl``, run by
       ``tests/test_wrapper.py::test_read_data_is_timed_by_the_reset_alone``; the reason of each
       ``plan:shipped-median:*`` access row names the case (``shipped.UNTIMED_ACCESS``); the README, the comment
       that ``report.library_notes`` writes at the top of every Liberty (``test_notes_say_what_the_library_times``)
       and ``doc/wrapper.md`` say what the library times.
   * - D2
     - high
     - At a corner other than tt the keys prove only the inputs of the committed check runs, so a hand-edited
       or stale figure there would pass.
     - A fresh sample of one run of every record kind at every corner, never through a cache, and a test that
       plants a wrong value in a sampled record.
     - Not built yet: only tt is built, and the issue "ss and ff at 1.8 V, 25 C" builds the per-corner sample
       (pending rows ``plan:corner:*``).
   * - D3
     - medium
     - tt's CI at 6,770 CPU s and the further corners do not fit, and a check that adds up prices passes on a
       machine twice as slow while CI runs past the limit.
     - Fault 1 on its own row (``kit_sense_misses``), runs shared within one CI, the fewest check points, and
       a CPU budget per item scaled by the speed measured in the same run.
     - Spec row ``kit_sense_misses`` with the ``[[fault]]`` sense_tail_length; the shared cache
       (``tests/test_runs.py``); ``edgeaccess budget`` with ``tests/test_budget.py``
       (``test_item_just_past_its_scaled_price_fails``, ``test_unequal_speeds_in_both_orders``,
       ``test_missing_measurement_fails``); the CI run measured in ``doc/budget.md``.
   * - D3a
     - high
     - SIGNOFF PASS, then the budget failed on the test step alone (1,000 CPU s against 450 scaled by one path
       read's speed of 2.156 to 970), while the same code's own CI had read 2.617: what ran on the other cores
       decided a landing.
     - Each row is scaled by a yardstick of its own kind measured in the same run: ngspice rows by the fresh
       sample's three path reads, every other row by a fixed Python workload run before the set-up and after the
       tests. The CPU logs of CIs on this machine are kept as cases. No price was raised.
     - ``edgeaccess.yardstick``; ``tests/test_budget.py`` (``test_each_kind_is_scaled_by_its_own_speed``,
       ``test_an_item_of_both_kinds_is_priced_by_each_part``, ``test_missing_yardstick_measurement_fails``,
       ``test_kept_ci_log_passes``, ``test_kept_ci_log_fails_with_the_tests_or_a_large_item_grown_by_half``) with
       the logs in ``tests/cases/ci_logs/``.

Second review
-------------

Each case was read against the design as built at the time of entry. The table gives the case, whether it held,
and the test, run or pending row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40

   * - case
     - failing case, in short
     - held
     - fix, test or run
   * - 1
     - Both ports may read one row on aligned clock edges. The cell's pull-down then serves two bitlines, so
       the access may be slower than any single-port read that the decks and benches take.
     - yes, measured
     - On the path deck at tt (5-ps clock slew, 6.89 fF) access went from 1.913 to 2.074 ns on port 0 and from
       2.217 to 2.344 ns on port 1 when the other port read the same row (``tests/cases/both_ports.csv``, made
       by ``tests/cases/make_both_ports.py``). Every path deck now reads both ports on the same addresses on
       aligned edges, so the Liberty and the ``readpath`` bench take the slower read
       (``tests/test_both_ports.py``). The sweep of the clock offset around alignment stands as pending row
       ``plan:read-arcs:both-ports-offset``.
   * - 2
     - A period or pulse-width search that judges only the read value passes a clock at which ``s_en`` never
       fires, and the tables no longer hold there.
     - yes, by reading
     - Rule for the period checks: a period or pulse width passes only where ``s_en`` fires, access and reset
       stay within the table bound of their Liberty values, and a port-0 write reads back. Built in
       ``period.judge``, which also holds every bit of both ports to its word at the closing edge
       (``tests/test_period.py``: a missing ``s_en``, a wrong bit, access just past 5%); the ``period`` bench
       simulates clk0's passing and failing period runs afresh (spec row ``period_mismatches``).
   * - 3
     - No gate reads the delays in the SDF, since the wrapper row runs on the Liberty alone.
     - yes, by reading
     - Rule for the SDF part: a second OpenSTA run with the SDF annotated compares access and reset per port
       and edge with the calculator within 1 ps. Built in ``sta.write_wrapper`` and the ``wrapper`` bench (spec
       row ``wrapper_worst_ps``, both runs); an arc left unannotated fails, and SDF files with every delay
       halved and with rise and fall swapped each fail (``tests/test_wrapper.py``). At tt only the reset arcs are
       written, so only they are compared.
   * - 4
     - The latch law has no point on the path deck, because ``dout`` passes 50% before ``s_en``, so a stage
       check would pass with no point and miss planted fault 1.
     - yes, measured
     - The path deck at tt shows ``dout`` at 50% 761 ps (port 0) and 584 ps (port 1) before ``s_en``
       (``doc/readpath.md``). Rule for the stage check: a path-deck variant drives ``s_en`` early and compares
       the latch law there, failing on a port with no latch point. Pending row ``plan:stage-check:latch-point``.
   * - 5
     - A committed corner keeps its old Liberty after a model or writer fix because its record key only covers
       the deck text.
     - yes, by reading
     - Each committed ``model.json`` holds every run's figures beside its full cache key. CI runs
       ``edgeaccess keys`` (a run whose deck, commands, spinit lines, ngspice version or model digest changed
       is named), then ``edgeaccess refit``, which refuses a stale key, and compares the refit Liberty
       (``[[rebuilt]]``), model and error report with the committed files. Tests: a one-character change in a
       deck template makes the run stale, a change to the sense fit leaves the keys alone and changes the
       refit report, a change to the writer changes the refit Liberty (``tests/test_records.py``). Only tt is
       built, so pending row ``plan:refit-in-ci:corners`` lists the corners still to join.

Third review
------------

The third review read the requirements, the plan and the changes that added the whole-macro reads, the setup
and hold searches and one worker process a job. It worked its cases by arithmetic on the plan's numbers and on
one small deck of its own (the kit's ``openram_dff`` alone at tt, output unloaded and at 15 fF).

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - R3-O1
     - high
     - The port 1 reset from the path deck is 7.6% later than the whole macro's, which is optimistic for hold
       checks downstream of ``dout``. ``table_misses`` judges the tables against the path deck, so only the 10%
       whole-path gate sees it (7.7%).
     - Take the reset tables from a deck that keeps the cells of all selected columns (about 700 CPU s a point).
     - Not fixed. The ``fullread`` bench holds the reset within 10% (``fullread_worst_pct``), and pending row
       ``plan:fullread:tt_025C_1v80/cut`` states the error and its direction.
   * - R3-O2
     - high
     - The flop slice leaves the flop outputs unloaded, and the bound of ``constraint_worst_ps`` (4.25 ps) is the
       slice-versus-path difference itself, so the row cannot fail on its own record. A 15 fF output load moved
       the flop's own 10% setup by 3 ps in the review's deck.
     - Load each flop output with the gates it drives, and set the bound from the spread and the bisection step.
     - Not fixed (pending row ``plan:setup-hold:slice-load``). The row still fails when the written tables move
       from the record: rise and fall swapped are more than 30 ps off
       (``tests/test_benches.py::test_constraint_with_rise_and_fall_swapped_is_far_off``).
   * - R3-O3
     - medium
     - Every bit of a port moves in the same run, so a bit's verdict may depend on the others'. Nothing excluded a
       window of negative width (setup plus hold of one edge).
     - Confirming runs of all bits at their final offsets, and a window check.
     - The record is refused when any bit's window at any grid point has no width
       (``sequential.check_windows``, ``tests/test_sequential.py::test_a_window_of_no_width_fails``). At tt the
       windows are 5.4 to 35.8 ps. ``edgeaccess fresh`` runs port 0's centre setup rise case with every bit at
       its passing offset and again 0.25 ps earlier (``sequential.fresh_confirm``,
       ``tests/test_sequential.py``); at tt and ff all 46 bits pass and then fail. The other cases are not
       confirmed (pending row ``plan:setup-hold:confirm``).
   * - R3-O4
     - medium
     - On the path deck every input moves the same way, so the captured address is word 0 or 255, both cut rows,
       and ``csb`` or ``web`` may deselect the port or make a write. The centre figure is not taken during a
       read of a kept word.
     - Bisect ``csb`` and ``web`` in their own runs, and move the address between kept words.
     - Not fixed. ``doc/constraints.md`` says how those runs move the inputs, and pending row
       ``plan:setup-hold:path-read`` stands for the fix.
   * - R3-L1
     - high
     - With a fresh process a job, a dead worker is the normal failure, and a pool would hang or name the wrong
       runs.
     - Spawn each job, watch its process, and fail that run by name.
     - The runner spawns each worker itself and names the job of a worker that died
       (``runs.run_pending``, ``tests/test_runs.py::test_every_job_gets_a_fresh_worker`` and the tests of
       failing runs).
   * - R3-L2
     - medium
     - The whole-path gate covers tt, two points and the delays only, while the cut's effect on the reset may
       grow at other corners.
     - A whole-macro read at the off-grid point of every built corner, and both transitions in the gate.
     - Only tt is built. The corners stand on ``signoff/pending`` (``plan:corner:*``), and both transitions of
       the path deck are within 4.2% of the whole macro (``doc/readpath.md``), reported but not gated.
   * - R3-L3
     - medium
     - The round limit might fail a search that would converge after its bracket moves out, and an offset outside
       the stimulus window would test no edge.
     - State the move, prove the limit, and refuse offsets outside the window.
     - A bracket moves out by twice its width, and the end runs do not count against the 16 rounds
       (``test_a_seed_200_ps_off_widens_and_converges_within_the_limits``). ``sequential.data_levels`` refuses an
       offset outside the run's window (``test_an_offset_outside_the_runs_window_is_refused``).
   * - R3-B1
     - high
     - About 430 CPU s are left for six further corners, and the new benches had no row in the budget.
     - Price the new benches and measure the runs again with the new runner.
     - ``doc/budget.md`` holds rows for the ``fullread`` and ``constraints`` benches, and the CI of this change
       was measured under ``taskset -c 0,1`` (``doc/budget.md``). The further corners are not built.
   * - R3-B2
     - medium
     - ``constraints.json`` keeps figures and keys but no reads, so a change to the judge (its 1.10 factor, say)
       would not be seen.
     - Record each bit's final reads and judge them again in the refit.
     - The record carries the judge's and the search's settings, and a record made with others is refused
       (``test_a_record_searched_with_other_settings_is_stale``). The reads are not kept (pending row
       ``plan:setup-hold:refit``).

Review of the arcs' one shape
-----------------------------

This review read the requirements, the plan and the change that gave the four record-making arcs (setup and
hold, clock checks, pin capacitance and the whole-macro reads) one shape and one registry, with one stale-key
check in ``records``. The reviewer had no part in the change and worked the cases by reading the code and by
arithmetic, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - R4-L1
     - high
     - A build after a change that moves access or reset at 5 ps and C_ref loads the committed ``period.json``,
       whose references no longer match, and stops before ``model.json`` is written. ``edgeaccess period`` then
       takes its references from the committed model again, so the next build stops the same way.
     - Write the new model before the records are judged, or let ``period`` take the model that the build made.
     - Not fixed, and it was so before the change. The way round is to set ``period.json`` aside before the
       build, which then writes the new model without clock checks, run ``edgeaccess period``, which takes the
       build folder's model first, and build again with ``--reuse``.
   * - R4-O1
     - high
     - No record kind is simulated afresh in CI apart from one period pair and port 1's capacitance run, so a
       planted value at a non-centre constraint point, or in port 0's capacitances, passes keys, refit and the
       benches.
     - A fresh sample of every record.
     - Partly fixed. ``edgeaccess fresh`` simulates one flop-slice case of the constraint record at every corner
       that has one, with every bit at its passing offset and 0.25 ps earlier; the other cases stand on
       ``plan:setup-hold:refit``. Port 0's capacitance run is not
       repeated because it costs 199 CPU s at the fast kind's prices (``doc/budget.md``).
   * - R4-O2
     - medium
     - A period search could be moved to another 1-ps pair without a probe that bears it out, and the written
       ``min_pulse_width`` and ``minimum_period`` would follow it.
     - Tie each search's ends to the record's probe verdicts.
     - The record is refused when a search's passing end has no passing probe of that port and kind, or its
       failing end no failing one (``tests/test_period.py::test_record_whose_search_no_probe_bears_out_fails``,
       ``test_record_whose_probe_says_otherwise_fails``).
   * - R4-B1
     - high
     - The ``period`` and ``capacitance`` benches simulate at every corner, about 600 CPU s a further corner at
       the fast kind's prices against the 200 that the plan leaves each.
     - Simulate them at tt only, or price them in the budget of each corner.
     - Not fixed, because only tt is built. The corners stand on ``signoff/pending`` (``plan:corner:*``), and
       the issue that builds them prices their benches.
   * - R4-L2
     - low
     - A run name that stands twice in a record passed or failed the key check by the order of its entries.
     - Name every run that stands more than once.
     - ``tests/test_registry.py::test_stale_keys_name_a_run_that_stands_twice_in_either_order``.
   * - R4-L3
     - low
     - A new arc named like a command, a bench or a key of ``model.json`` would replace it silently.
     - Refuse such a name when the registry loads.
     - ``registry.check_names`` (``tests/test_registry.py::test_an_arc_may_not_take_a_name_that_is_taken``,
       ``test_two_arcs_may_not_share_a_record_file``).
   * - R4-O3
     - medium
     - Two parts of the library writing attributes of one pin replaced each other's whole set, and a corner
       without ``constraints.json`` has no input ``max_transition``.
     - Merge by pin, and fail on an attribute that two parts write.
     - ``records.merge_pin_attributes`` (``tests/test_registry.py::test_pin_attributes_of_two_parts_merge_by_pin``,
       ``test_an_attribute_that_two_parts_write_fails_in_either_order``). The input limit still comes from the
       constraint record alone, and every built corner has one.
   * - R4-L4
     - medium
     - A missing record is passed over without a word in ``errors.md`` for setup and hold and the whole-macro
       reads.
     - Say it in the report.
     - ``sequential.report_section`` says that the library has no setup and hold. The whole-macro reads add
       nothing to the library, and their bench refuses a missing record.
   * - R4-O4
     - medium
     - The stage bench's early enables are tt's absolute times, so a further corner may see no latch point.
     - Take the enables from each corner's path timeline.
     - Not fixed. They now stand in the macro's table (``kit.MACROS``) as figures measured at tt, and the corner
       issues take them up.


Review of the corners past tt
-----------------------------

This review read the requirements, the plan and a description of the design for ss_025C_1v80 and ff_025C_1v80:
deck timing by process, the kit's reference library at each corner, the benches' check points replayed by key, the
fresh sample at the other corners and CI pinned to two cores. The reviewer saw no code and worked the cases by
reading and arithmetic. Rows D1 to D3 of the plan's review concern the same work and are answered in the last
rows.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - C1
     - high
     - The constraint record keeps keys but neither reads nor chosen offsets, so a flop-slice run of the fresh
       sample has nothing to run at or compare with, and a hand-edited setup or hold at ss or ff goes unseen.
     - Keep each run's offset, verdict and pushout with its key.
     - Not fixed. It stands on ``plan:setup-hold:refit``, and no constraint record is made at ss or ff yet.
   * - C2
     - high
     - A fresh step that finds nothing to sample at a corner would end and read as a pass.
     - Fail when a committed corner lacks any run of its sample, and plant a wrong value in a sampled run.
     - ``.ci/run`` runs ``fresh`` at every committed corner, and at a corner other than tt it fails without the
       readpath check-point file, without the check point in it, or without the sense job
       (``tests/test_fresh_corners.py::test_a_corner_with_no_check_points_fails_the_fresh_step``). A value moved
       by 0.6 ps in either sense fails the step and one moved by 0.4 ps passes, at every committed corner
       (``test_a_planted_value_in_a_sampled_run_fails_the_fresh_step``).
   * - C3
     - high
     - A period probe or a whole-macro read alone costs more than the 200 CPU s that a further corner may add, so
       one sampled run of every record kind and that price cannot both hold.
     - Take the conflict to the plan's owners and name the unsampled records.
     - Open. No record is made at ss or ff yet, and the corners' pending rows say so.
   * - C4
     - high
     - Moving the sense stage's measured read later at ss gives a latch that still holds the history read more
       time to recover, which can hide a read failure of the kind seen at ss in the first review (case L1).
     - Keep tt's spacing between the two reads and move only what follows the measured read.
     - Tried and not kept. With tt's spacing at ss, dout had not fallen below 10% after a history read of the
       same data when the measured read began (the ss build of 2026-12-21, 12:12 to 12:54, stopped with "no rise
       through 0.18 after 5.1e-09 s"), so the measured read has no defined rising edge. At ss the gap between the
       reads and the measured read's precharge now scale with the path deck's clock, 9 ns against 5 ns
       (``sense_stage.STAGE_TIMINGS``, ``tests/test_stage_timing.py``). A latch that still holds the history at
       that gap is still a read failure, but a shorter gap, as at the corner's minimum period, is not checked,
       and the path deck's 4-ns high phase at ss also precharges longer than a part at its minimum period does.
       "Corners past tt" in the documents says both.
   * - C5
     - medium
     - A deck tail sized for the 50% crossing may cut the far slew threshold, and timing by process gives the
       voltage and temperature corners tt's timing.
     - Raise when an edge's last threshold is not crossed before the stop.
     - A cut edge raises by name (the ss build that stopped with "no fall through 0.18 after 9.335e-09 s"). The
       voltage and temperature corners take their timing when they are built.
   * - C6
     - medium
     - The fresh check point is rebuilt from the header kept in the file that it is compared with, which proves
       only that the file agrees with itself.
     - Build it from signoff's header.
     - Under ``signoff run`` the bench rebuilds every check point from signoff's own header and netlist and
       refuses a key that is not committed, so the kept header must be signoff's. The fresh step then shows
       that ngspice still reads what the file holds.
   * - C7
     - medium
     - Check points are recorded by a separate command and ``sample`` does not check them.
     - ``sample`` refuses a file that does not load.
     - ``sample`` loads every check-point file with its own loader before it copies anything; keys are compared
       by the benches under signoff (``tests/test_checkpoints.py``).
   * - C8
     - medium
     - Whether signoff fails a row whose bench stops is not said.
     - State it.
     - A bench that raises exits with 1 and prints no figure, and signoff fails a row whose bench gave no
       value, as it did in the CI of 5ab8d64 when the ``laws`` bench had not finished.
   * - C9
     - medium
     - At ss one fresh path read alone comes close to 200 CPU s at the fast kind's prices.
     - Price every item of each corner.
     - ``doc/budget.md`` prices the keys, refit and fresh sample of each committed corner, and the budget step
       holds each against the CPU seconds measured in CI. In the CI of d57f2fe the fresh samples of ss and ff
       took about 179 and 116 CPU s at the fast kind's prices, within the 200 that each may add.
   * - C10
     - medium
     - The earlier layout's grid might reach outside our tables, and the source of the header is not said.
     - Compare inside the measured range, and name the header's source.
     - Both shipped grids are 1.25 to 40 ps and 1.72 to 27.56 fF, inside ours. Units, thresholds and
       ``default_max_transition`` come from the macro's own TT library, and the operating conditions from the
       corner, checked against the reference (``tests/test_reference.py``).
   * - C11
     - low
     - A job's first two points may lie far from the fitted floor.
     - Sample near the smallest resolving dV.
     - The fine sweep starts just past the largest failing differential, so its first points are the smallest
       that resolve.
   * - C12
     - low
     - The records are seeded from the corner's own path reads, where the plan scales tt's figure.
     - Follow the plan or say why not.
     - The period search already takes its seeds from the corner's own path timeline, which is what tt's figure
       scaled by the access would estimate. No record is made at ss or ff yet.
   * - C13
     - medium
     - Histograms, signoff's corners, the refit in CI, the dropped-corner row and the build costs are not in the
       description.
     - Cover each.
     - Each committed corner has its histograms and its refit and fresh sample in CI, and ``[[rebuilt]]``
       compares its Liberty. A corner joins signoff's corners when every row holds there, and until then stands
       on ``signoff/pending`` with its misses.
   * - D1
     - high
     - The access arc is left out at every corner and the reset arc has no reference anywhere.
     - Name the wrapper case in each left-out row, and say what the library times.
     - Each left-out access row names the 4-ns wrapper case at tt, and the Liberty's header comment names the
       reference library of its corner.
   * - D2
     - high
     - At a corner other than tt the keys prove only the runs' inputs.
     - A fresh sample of every record kind, and a planted value.
     - In part: the path and sense samples and the planted-value test (C2). The record kinds are open (C1, C3).
   * - D3
     - medium
     - Seven corners priced as tt is do not fit.
     - Replay the benches' check points at the other corners, and hold CI to 4,000 CPU s at the fast kind's
       prices.
     - The check points (``checkpoints.py``) and the speed-scaled budget on two cores.


Review of the latch law's floor
-------------------------------

This review read the requirements, the plan and a description of one change with its measurements: b of the
sense law is no longer held at or above the largest failing dV, which bounds the law's range instead. The
reviewer saw no code and ran no simulation. It found the change sound as a fit but asked for F1, F3, F5 and F6 to
be closed first. F3's run then showed that the latch does slow steeply toward the floor, so the description's
claim that it fails at a moderate delay was withdrawn. b stays free, because the law is refused below its range
and with b at the floor it misses inside the range at ss ("The latch law" in the read-path notes).

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - F1
     - high
     - With b below the floor, the range check is all that keeps the law from timing a read that fails.
     - The law itself refuses any dV outside its fitted range; each caller still checks first and says why.
     - ``tests/test_sense.py``: the committed ss law refuses the floor, the gap, a point just below its range and
       1.01 times its top, and gives the smallest fitted point within 5%. The planted evaluator that always
       raises was not written.
   * - F2
     - medium
     - The floor might come from one history only.
     - A point fails when either history fails, at the larger failing dV (``sense_stage.worse``).
     - ``tests/test_latch.py``, ``test_a_failure_after_either_history_fails_the_point``, in both orders.
   * - F3
     - high
     - That the latch fails at a moderate delay was read off the free law, not measured.
     - Measure between the floor and the smallest fitted point.
     - ``tests/cases/make_latch_gap.py`` (ss, both ports, both histories, 2026-12-21): port 0 resolves at 0.1000 V
       in 235.5 ps against 197.8 ps at 0.1089 V and fails at 0.0955 V, and port 1 likewise. The claim is
       withdrawn. The free law gives 205 ps and the law with b at the floor 279 ps at 0.1000 V, so neither follows
       the gap, which lies outside the range. The read-path notes say that the smallest fitted dV is no margin.
   * - F4
     - medium
     - b is weakly determined, may rest on its arbitrary lower bound, and may not refit alike on another machine.
     - A fit whose b rests on either bound is refused.
     - ``tests/test_sense.py``, a straight line is refused. ff port 0, whose b was already free (-0.320 V),
       refit to the committed figures in the CI of c4190f6 on the record machine. The standard error of b is not
       recorded.
   * - F5
     - medium
     - A free b lets the law turn flat or rise with dV.
     - Sweeps whose delay does not fall, and fits with a at zero or b on a bound, are refused.
     - ``tests/test_sense.py``: rising, flat and straight sweeps refused; every committed law has a > 0, falls
       over its range and lies above its floor.
   * - F6
     - high
     - ff port 1 misses by 5.9% with or without the floor.
     - A denser ff sweep where the delay falls steeply (one fitted point lies below 0.21 V).
     - Not fixed. After the denser sweep of 2026-12-22 the law misses its held-out point at 0.147 V by +6.7%,
       and fitted to all 29 points of that sweep (a refit of the committed ff runs, 2026-12-22) the same law
       still misses there by +5.4%. It stands on ``plan:corner:ff_025C_1v80``.
   * - F7
     - low
     - Which end is held out depends on the count, and the low end is not proved at an unseen point.
     - Both ends are always fitted.
     - ``tests/test_latch.py``, ``test_both_ends_of_the_sweep_are_fitted`` with 7 and 8 points. The build checks
       every held-out point and the ``laws`` bench the two at the ends afresh. No fresh point between the
       smallest fitted and the first held-out one is run.
   * - F8
     - low
     - With no failing point (ff port 0) the range just ends where the sweep stopped.
     - The floor is then empty and the fit is accepted.
     - ``tests/test_latch.py``, ``test_a_sweep_with_no_failure_has_no_floor``. Extending the ff sweep to shorter
       delays is open with F6.

Review of withdrawing what misses at ff
---------------------------------------

This review read the requirements, the plan, the earlier reviews and a description of a change that was built
but not adopted. The change withdrew, on the build's own evidence, a dout figure whose path-deck sweep over the
grid's loads dips or peaks by more than 5% and 2 ps at a grid load, and left out a sense law that misses one of
its own held-out points. At tt, ss and ff it withdrew exactly ff port 0's rise transition (623 ps at 6.89 fF
against 981 ps) and ff port 1's sense law, the two figures that keep ff off signoff, so ff's benches passed in a
replay of its check points. The reviewer saw no code and ran nothing. After its findings the change was dropped
whole, and ff stays on ``plan:corner:ff_025C_1v80``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 32 26 27

   * - id
     - severity
     - failing case, in short
     - fix
     - test or run that covers it
   * - W1
     - high
     - The laws bench runs the held-out points that the build already judged, so a law that would miss is left
       out first and ``law_misses`` cannot fail.
     - Not adopted. A law that misses is counted.
     - The ``laws`` bench at ff, replayed with ``signoff sim`` on 2026-12-22, counts the +6.7% miss.
   * - W2
     - high
     - A port whose only latch points belong to a left-out law passed the stage row's "every port has a latch
       point" rule.
     - Not adopted.
     - ``tests/test_benches.py``, the existing latch-point tests.
   * - W3
     - high
     - Both rules withdraw exactly the figures that missed, chosen after the misses were seen, and an accuracy gate
       never stands on the pending list.
     - Not adopted. ff stays off signoff with its misses on ``plan:corner:ff_025C_1v80``.
     - ``signoff/pending``.
   * - W4
     - high
     - The turn does not track the miss. The +5.7% at 25 ps and 20 fF lies away from the dip, and reads as the
       slew axis being taken at 6.89 fF, inside the dip. A monotone kink or a turn at another slew passes.
     - The reading was run and does not hold: at 25 and 40 ps port 0's rise lies within 1 ps of its reads at 5
       ps at 6.89, 13.78 and 20.67 fF, so the miss comes from a turn inside the 13.78 to 20.67 fF interval. Open
       with W5.
     - ``tests/cases/make_ff_off_reference.py`` (2026-12-22, 10 path reads), ``tests/test_ff_off_reference.py``.
   * - W5
     - medium
     - The plan refines the load grid where a midpoint check misses, and 5.17 fF is the midpoint of 3.45 and 6.89
       fF, which missed by +37.9%.
     - Open with W4.
     - ``plan:read-arcs:ff_025C_1v80/dout0/rise_transition/between-loads``.
   * - W6
     - medium
     - A measuring slip that made a dip, or moved one sweep point, would be withdrawn and not caught.
     - Not adopted.
     - The four planted faults, unchanged.
   * - W7
     - medium
     - A withdrawn transition wrote ``max_capacitance`` 0 in place of the first crossing over every measured
       edge.
     - Not adopted.
     - ``tests/test_max_capacitance.py``.
   * - W8
     - medium
     - A turn in the fall would have withdrawn the reset arc, the only written arc of its bus.
     - Not adopted.
     - None needed.
   * - W9
     - medium
     - model.json did not mark a left-out sense law, and the calculator did not refuse a withdrawn figure.
     - Not adopted.
     - None needed.
   * - W10
     - low
     - Edges of the rules (plateaus, descending or missing loads, an empty held-out set) were not all tested.
     - Not adopted.
     - None needed.
