Design review
=============

The plan records one review of its design before any code, and a second review of the plan and the specification followed. This
page keeps the cases that held, with what covers each one. The fifteen findings of the first review are
entered here as their parts are built.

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
       stay within the table bound of their Liberty values, and a port-0 write reads back. Not built yet,
       pending row ``plan:min-period:tables-at-period``.
   * - 3
     - No gate reads the delays in the SDF, since the wrapper row runs on the Liberty alone.
     - yes, by reading
     - Rule for the SDF part: a second OpenSTA run with the SDF annotated compares access and reset per port
       and edge with the calculator within 1 ps. Not built yet, pending row ``plan:sdf:annotated-values``.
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
