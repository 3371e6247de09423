Design review
=============

Before design work, failing cases were worked through the plan by reading it against the specification alone, and a second reading of the plan added four more cases. The table gives each failing case, its severity, the fix (or the reason for none) and the test or run that covers it. A part that is not built yet points to its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each corner took its ranges and audit points from its own shipped Liberty, so the decks of an arc at 25 C and 100 C differed in their loads, and dropping the temperature from the cache key could never be caught.
     - serious
     - Every corner takes its ranges and audit points from tt_025C_1v80, so two decks of an arc differ only in ``.temp``. The pool suite runs a clkinv_8 deck at 25 C and at 100 C on an emptied cache with (1.5 ns, 0.0005 pF) among its points.
     - ``deck-1.1``; ``pool-1.1`` (the point moved by 82.3 ps in the suite's runs of 2026-12-19); the ``cache_temperature`` fault
   * - 2
     - Per-state arcs leave the kit median little margin (23.9% against 25 in the first review's scratch library of per-state plain values, mux2i_4 at 27.6%).
     - serious
     - Kept, because the specification asks for a ``when`` per side state. Sign-off reports ``kit_median_error_tt_plain_pct`` at every run, and a cell that pushes it over is left out and listed.
     - Sign-off's reference check at every landing, and the ``kit-median`` stage that prints the figure in CI's log; the first-set report. With all ten cells of the first and basic sets, mux2i_4 included, the figure was 19.17% (row 56)
   * - 3
     - A uniform index has breakpoints that no deck simulated, so the uniform fault would have crashed instead of breaching the bound.
     - serious
     - A follow-up deck simulates every breakpoint that no deck has run, before any table is written.
     - The ``uniform_index`` fault (in sign-off's fault run in CI of commit 5991873 on 2026-12-19, every fa_1 arc missed, from 10.05% to 19.50%, with every point simulated); ``optimise-2.3``
   * - 4
     - The 2 ps floor was both the aim and the bound, and the numerics rule contradicted its own figure.
     - serious
     - The aim is 4.0% or 1.6 ps. The deck's settings must meet 0.5% or 0.2 ps against a 0.1 ps step at the table corners of every cell of the ``ci`` list, which the numerics study reran for the first and basic sets (4,112 values, worst 0.66 of the allowance).
     - ``optimise-1.2``; the numerics study's report and ``numerics.test``
   * - 5
     - The CI budget counted only the main job.
     - serious
     - ``.ci/run`` prints each stage's wall time, and the budget is checked at every landing.
     - CI's log; the table in the Run time section of the user guide *Geknee*
   * - 6
     - Profiles shared build folders, the misses file and pending rows, so a miss of the study could be neither listed nor left off.
     - serious
     - Everything but the cache and the run folders lies under ``build/<profile>/``, and miss rows carry the profile.
     - ``flow-1.1``; ``check-2.3``
   * - 7
     - The cache held parsed values, so a parser fix never reached cached decks. ngspice 45 exits 0 after a failed ``.measure`` in a loop.
     - moderate
     - The cache holds raw ngspice output and is parsed on every read. An empty or non-numeric field fails the point.
     - ``measure-2.1`` to ``measure-2.8``; ``pool-1.3``, ``pool-2.4``
   * - 8
     - Band midpoints could land on overlay coordinates (N = 9 with M = 8 puts every first-round midpoint there).
     - moderate
     - N and M are chosen so that no candidate, half point, quarter point or shipped breakpoint lies within 0.01% of an overlay coordinate, and the flow refuses any deck point that does.
     - ``deck-3.1``, ``deck-3.2``
   * - 9
     - The 64 x 64 study does not fit one session.
     - moderate
     - The study runs by cell list and resumes from the cache.
     - Not built yet (``geknee:study``)
   * - 10
     - The Yosys mapping check would never run, because ABC needs a buffer and a two-input gate beside the first set.
     - moderate
     - The basic set is characterised with the first set. ABC needs a buffer and a two-input gate, and the first set holds neither, which the Mapping section of the user guide *Geknee* explains from ABC's own messages.
     - ``bin/geknee check mapping`` in ``make checks``; the mapping suite. Mapping at tt_100C_1v80 is not built yet (``geknee:mapping``)

Second reading
--------------

Each case was checked against the plan and, where it is built, with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The study chooses its own tables from finer candidates and checks those, so an error between the ``ci`` library's breakpoints that the 8 x 8 overlay misses is never seen in the library that users receive.
     - moderate
     - The study must also interpolate the ``ci`` library's tables at its 64 x 64 SPICE points, and leave out and list every ``ci`` arc that misses there. The rule stands in the study's pending row.
     - Not built yet (``geknee:study``)
   * - 12
     - An arc whose simulation or parse fails had no table and no worst error, so it could vanish from the library while every check passed.
     - serious
     - ``geknee characterise`` exits 1 when any arc fails. Every arc from cell analysis is written to ``arcs.txt`` as written, miss or failed, and the arcs check fails on a failed arc and on any difference between the written arcs and the library.
     - ``flow-2.1`` (an emptied deck output), ``check-3.1`` to ``check-3.3``; ``make checks``
   * - 13
     - The chord distance over the delay at each point depends on the spacing and is drawn to small delays, so the critical ramp could sit where delay bends little.
     - moderate
     - Held on the built decks: in the comparison run that the critical input ramp guide names, the chord figure put the critical ramp at 0.951 ns, the last inner candidate, at all 228 loads of the 19 arcs. The suggested second divided difference was built first and then replaced (row 15).
     - ``optimise-3.1`` to ``optimise-3.3``; the comparison table of the critical input ramp guide
   * - 14
     - The 100 C library holds only clkinv_8 and fa_1, which ABC cannot map with, and the plan maps only the 25 C library.
     - moderate
     - The mapping check must run on every corner's merged library, so the 100 C sample needs the basic set. The rule stands in the mapping row.
     - Not built yet (``geknee:mapping``, ``geknee:tt_100C_1v80``)

Changes made while building
---------------------------

Building the first two cells changed the plan in four places. Those changes were read against the specification, the plan and a list of the changes alone, and clkinv_8 and fa_1 arcs were worked through them in short ngspice runs, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Change
     - Reason
   * - 12 candidates per axis in the ``ci`` profile, not 10
     - With 10, clkinv_8 missed the bound at one overlay point (5.05%, 2.28 ps) although every candidate met the aim, in a run of 2026-12-19 with the earlier deck settings (trtol=0.15).
   * - The bend of the critical input ramp is the change of slope per e-fold of slew
     - The plan's chord distance over the delay favoured the widest intervals, and the second divided difference alone, which the second reading suggested, grows as 1/s² on a geometric axis (row 15).
   * - Where two breakpoints leave the same worst error, the one with the lower mean error is added
     - Adding a slew cannot lower a worst error that lies on the load axis, so many trials tie exactly. The plan's own order (index_1 first, then the lower value) still breaks the remaining ties.
   * - An arc whose search takes every candidate on both axes is a miss
     - With every candidate in the index no candidate point is left to test, so the aim would be met by default. The row on the pending list gives the overlay's worst error and says that the search ran out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The second divided difference grows as 1/s² on a geometric slew axis, so in the review's ngspice runs it peaked at the first inner slew (0.0158 ns) at every load of fa_1 A to COUT, whose delay bends near 0.24 ns, and each band deck narrows the band further toward 0.01 ns.
     - serious
     - The bend is s x \|D2\|, the change of slope per e-fold of slew. In the review's runs it peaked at 0.243 ns at every load of fa_1 A to COUT and moved with load on clkinv_8, and 0.243 ns is its most common critical slew in the comparison run that the critical input ramp guide names. A load whose greatest bend is under 0.02 has no critical ramp.
     - ``optimise-3.6`` (a knee on a geometric axis), ``optimise-3.7``; the critical input ramp guide
   * - 16
     - By the review's arithmetic (1,000 points a minute, as the plan's budget assumes), the first set, the basic set and the 100 C sample reach 47.6 to 52.7 minutes with band points, against the budget of 45.
     - moderate
     - Recomputed with the first and basic sets (row 58). The shipped audit moved to the study profile, the index search was made twice as fast with the same choices, and the uniform fault builds fa_1 alone.
     - CI's log at every landing; the table in the Run time section of the user guide *Geknee*
   * - 17
     - In the review's computation, at 64 x 64 the overlay clash guard refuses the study's uniform audit, whose loads fall within 0.01% of an overlay load for o311ai_2, mux2i_4, a2111oi_1 and nor2_1.
     - minor
     - The study must move a clashing uniform point off the overlay by one guard width and report that it did. The rule stands in the study's pending row.
     - Not built yet (``geknee:study``)
   * - 18
     - The definition left three cases open: an even count of critical slews, two runs above half the peak, and a flat delay.
     - minor
     - The median is the lower median, the band is the run that holds the peak, and a bend under 0.02 gives no critical ramp.
     - ``optimise-3.7`` to ``optimise-3.9``
   * - 19
     - An arc whose search takes every candidate is listed even when it meets the bound on the overlay.
     - minor
     - Kept, because such an arc was never held to the aim at any candidate point. Its row gives the overlay's worst error and says that the search ran out. No arc of clkinv_8 or fa_1 took every candidate in the CI run of commit 5991873.
     - ``optimise-4.4``, ``optimise-4.5``
   * - 20
     - Each edge is retried once with a doubled window inside the deck when its output has not settled, but no edge of clkinv_8 or fa_1 needed it in the ``ci`` run, and the review found none in 12 arcs of the first set, so no run exercises it.
     - minor
     - A deck with a short window (1.5 ns after the ramp, at 1.5 ns and the largest load) must retry both edges and agree with a long window, and a window that is still short must fail the point.
     - ``deck-4.1``, ``deck-4.2``

Repairs after the first landing
-------------------------------

A run with bad input, as a new user would make it, and a read of the project against its rules found rows 21 to 26, a reading of the changed plan against the specification alone found row 27, and a probe of the built repairs in scratch clones found rows 28 to 33. Each fix is built with the test that covers it. The old behaviour of rows 21 to 23 was shown by planting each case on the pool of the first landing (commit da1fe81) in scratch runs of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - One digit changed in a cached value (``rise 0 1.16218E-11`` to ``E-10`` in the clkinv_8 first deck) went into cell_fall of the written library, the grid grew to fit the spike, and ``check arcs``, ``check unseen`` and ``check misses`` all passed.
     - serious
     - An entry is stored only after its output has parsed completely, and its first line holds the SHA-256 of the rest. The hash is recomputed and the output parsed on every read, and a bad entry is named, moved to ``build/cache/bad/`` and simulated again.
     - ``pool-1.3``, ``pool-2.1``; the ``cache_unchecked`` fault
   * - 22
     - An entry cut to half its lines failed every rerun, without naming the cache file and without simulating again.
     - moderate
     - As row 21. An entry whose hash holds but whose output no longer parses is moved aside as well.
     - ``pool-2.2``, ``pool-2.4``
   * - 23
     - Two runs at once shared ``build/run/w0``, and a 0-byte output was cached as a success, which failed every later run until the entry was removed.
     - serious
     - Each worker of a process has its own run folder, ``build/run/<pid>-w<N>``, made afresh and removed at the end of the run. An output that lacks a point fails its deck and is never cached.
     - ``pool-2.3`` (an empty entry), ``pool-2.5``, ``pool-2.6`` (two processes on one cache, the second starting 0.4 s into the first)
   * - 24
     - The merge took every per-cell file, so a cell characterised earlier on its own landed in the library that ``make`` wrote.
     - moderate
     - ``characterise`` writes the run's cell list to ``cells.txt`` when no arc failed, and the merge takes only those cells.
     - ``flow-3.1``, ``flow-3.2``
   * - 25
     - A failed characterisation left the earlier merged library in place.
     - moderate
     - ``characterise`` removes the merged library and ``cells.txt`` when it starts, so a failed or stopped run leaves no library and the merge refuses to run.
     - ``flow-2.1``
   * - 26
     - The timed-path gate stood on the pending list as not built while CI passed, though timed paths are an accuracy gate.
     - serious
     - The gate is built. ``make checks`` times every path of ``config/paths.tcl`` in OpenSTA and in ngspice and fails when any path, slew or edge is more than 10% apart, and ``geknee check gates`` fails when the pending list holds a row for the overlay points (``check unseen``), the timed paths or the kit median.
     - ``paths-3.1`` (a one-stage path at grid points against the table entries), ``paths-4.2`` (the path deck against the arc deck), ``paths-5.1`` to ``paths-6.5``, ``check-4.1`` to ``check-4.5``; the ``path_edge`` fault; ``make checks`` in CI
   * - 27
     - If an arc of a timed path stood on the list as a miss, it would be left out of the library, OpenSTA would find no path, and the gate, which can never be pending, would keep CI red with no code change.
     - serious
     - Each stage of a path lists versions (the other side state, or the input ramp driving the next stage directly). The check times the first version whose arcs are all written, names each arc it went around, and fails only when no version of a path is complete.
     - ``paths-2.2`` to ``paths-2.6``
   * - 28
     - The timed-path check went around any arc that the library lacked, so a path passed with its clkinv_8 stage dropped after only fa_1 had been characterised, and no row said why.
     - serious
     - A version is passed over only when its arc stands on the pending list as a miss of the corner, or its cell as absent from the library, and the note names that row. Any other missing arc fails the check.
     - ``paths-2.2`` to ``paths-2.8``, ``paths-6.5``
   * - 29
     - The gate-row check matched a few exact spellings, so ``geknee:paths``, ``geknee:timedpaths``, ``geknee:median``, ``hd_tt_025C:reference/tt``, ``misses:timed-paths`` and ``tests:kit-median`` stood on the list while CI passed.
     - serious
     - Every field of a key is compared without case or punctuation against the start of a gate word, ``misses:`` and ``tests:`` rows must have their own shape, and a key with an empty field is refused.
     - ``check-4.1`` to ``check-4.5``
   * - 30
     - An error while a finished run was collected (``sha256sum`` failing while its output was stored) was raised inside the event loop, and the pool waited for ever.
     - moderate
     - Collecting and starting a run are caught, and each failure becomes a failed result that names the deck, so the pool goes on.
     - ``pool-3.1``, ``pool-3.2``
   * - 31
     - An entry copied onto another deck's name (the 100 C output under the 25 C key) was taken as a hit, and an entry that was a named pipe or a directory hung or stopped the run.
     - moderate
     - The hash line also holds the deck's own key, which must equal the entry's name, and an entry that is not a plain file is named and moved aside unopened.
     - ``pool-2.7`` to ``pool-2.9``
   * - 32
     - ``check unseen`` read every overlay file, so a file left by an earlier run of another cell list failed the check.
     - moderate
     - The check reads the overlay files of the cells in ``cells.txt``, as the merge does.
     - ``check-1.6``
   * - 33
     - A cell listed twice was characterised twice and then broke the merge.
     - minor
     - ``characterise`` refuses a cell listed twice before anything runs.
     - ``flow-3.3``

Gaps in the own checks
----------------------

A run as a new user would make it, a read of the project against its rules and a draw of 24 planted single changes to ``lib/geknee/*.tcl`` (seed 20261219, each applied to a copy and run against ``tests/all.tcl``) found the cases below. Each planted change of rows 45 to 53 stood on the pending list as a row of its own until its test was in, and each of their tests was run on a copy with the change applied and failed there, except row 51, which is equivalent. The tests of rows 38 and 39 failed on a copy of the code as it was. Those of rows 40 to 42 failed on copies with the case planted: the truth levels moved to 0.89, 0.91, 0.09 and 0.11 or ``>`` turned to ``>=``, the guard at 1e-5 and 1e-2, and a direct ``open $file w`` in the writer. Rows 43 and 44 test routines that the code as it was did not have.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Case
     - Severity
     - Fix
     - Covered by
   * - 34
     - An error of the command line (an unknown corner, a missing kit, a merge before any run) ended in a Tcl stack trace, and a usage error printed several lines with exit 2.
     - serious
     - Every error is one ``geknee:`` line on stderr with exit 1. A longer message is cut to its first line, and its whole text and stack go to ``build/error.txt``. ``geknee help`` prints the usage.
     - ``cli-1.1`` to ``cli-2.11``
   * - 35
     - The first ``make`` printed nothing for about ten of its thirteen minutes.
     - moderate
     - The pool prints one line as each deck ends, with decks and points done against the batch's totals, and one line for the cache hits of a batch. Truth-table, pin-capacitance and timed-path decks have their lines too.
     - ``pool-4.1`` to ``pool-4.7``
   * - 36
     - A run did not say what it had written, and an error about the job count named ``-jobs``, which users never type.
     - moderate
     - ``characterise`` and ``merge`` end with one line of arcs written, missed and failed, and ``merge`` names the library. Errors about a setting name ``JOBS``, ``CELLS``, ``CORNER`` or ``PROFILE``, and ``CELLS`` takes a cell list or a cell's full name.
     - ``cli-1.6`` to ``cli-1.13``, ``cli-3.1`` to ``cli-3.4``
   * - 37
     - ``run.tsv`` held no commit, so a report regenerated later named the wrong one, and the kit median was read from whatever sign-off report lay in ``build/``.
     - moderate
     - ``run.tsv`` records the commit and whether the tree was clean, and the run prints both. The kit median is read only from a report whose inputs hold the library with the SHA-256 that it has now.
     - ``cli-3.4``, ``cli-4.1`` to ``cli-4.6``, ``check-6.1`` to ``check-6.3``
   * - 38
     - ``check misses`` took a row that said 17.12% for a miss of 7.12%, because it looked for the text anywhere in the row.
     - serious
     - The first percentage of the row's reason is compared with the measured error as a number.
     - ``check-2.5``, ``check-2.6``
   * - 39
     - The flow dropped coordinates equal to an overlay coordinate before its clash test, so a band or follow-up point exactly on the overlay was let through.
     - serious
     - A batch's overlay points are passed apart from its other points, and only they are exempt. Every other coordinate is tested, first-deck candidates and shipped breakpoints included.
     - ``flow-4.1`` to ``flow-4.3``
   * - 40
     - No test lay just past the truth table's 90% and 10% levels, so ``>`` turned to ``>=`` there survived.
     - minor
     - Cases at 2.0 V, where both levels are exact in binary, lie at, just above and just below each level.
     - ``cell-truth-edge-*``
   * - 41
     - The suites passed with the 0.01% overlay guard at 1e-5 or 1e-2.
     - moderate
     - Coordinates 0.99e-4 and 1.01e-4 away from an overlay coordinate, on both sides, must and must not clash.
     - ``deck-3.3``
   * - 42
     - ``liberty-4.7`` passed with a direct ``open $file w`` in place of the write and rename, and a failed write left its temporary file and an open channel behind.
     - moderate
     - The write fails after the file is opened in the test. One writer, ``geknee::replace_file``, serves the Liberty writer, the flow's result files and the cache, and removes its temporary file when the write fails.
     - ``liberty-4.7``
   * - 43
     - The coverage rule of the critical input ramp was not applied. Bands were counted, and eight arcs with short bands stood in one pending row.
     - moderate
     - A band that ends at the top of the slew range is a knee there, covered by two slews inside it besides the end slew. Every other band, one that starts at the first slew included, needs three slews strictly inside. Every band with fewer than three slews inside gets midpoints, knees included. Each arc whose bands stay short after two band decks stands on the list as ``bands:ci:<corner>:<arc>`` with its count of loads, which ``check bands`` compares as a number. A scratch run with up to five band decks showed that more decks do not cover sharp knees (Critical input ramp, Short bands).
     - ``optimise-3.11``, ``optimise-3.12``, ``check-5.1`` to ``check-5.4``
   * - 44
     - The arc deck's ramp scale had no test with a derate other than 1.0.
     - minor
     - One routine, ``geknee::deck::ramp_scale``, gives the ramp of the arc and pin-capacitance decks, and a made-up header tests it.
     - ``deck-5.1``, ``pincap-5.1``
   * - 45
     - Planted: ``lindex $loads end`` to ``end-1`` in an arc's range moved the top load and ``max_capacitance`` down a breakpoint.
     - moderate
     - A test pins both arcs' ranges to the first and last shipped breakpoints of both axes.
     - ``deck-1.5``
   * - 46
     - Planted: ``>= 0.5 * $peak`` to ``>`` in the upward widening of a band.
     - minor
     - Bends of exactly half the peak, exact in binary, lie above and below a peak.
     - ``optimise-6.2``
   * - 47
     - Planted: ``$slew < $high`` to ``<=`` in the band count, so the upper edge slew counted as inside.
     - moderate
     - A band with two slews inside and slews on both edges must be short.
     - ``optimise-3.11``, ``optimise-3.12``
   * - 48
     - Planted: ``< 3`` to ``<= 3`` in the bend, so three slews were refused.
     - minor
     - Three slews must give one bend, and two must be refused.
     - ``optimise-6.1``
   * - 49
     - Planted: ``||`` to ``&&`` in the reader's table test, so a table that lacked one index or variable was read.
     - moderate
     - A table without each one of index_1, index_2, variable_1 and variable_2 must fail.
     - ``liberty-6.15`` to ``liberty-6.18``
   * - 50
     - Planted: ``>= 0`` to ``> 0`` in the comment writer, so comment text that begins with ``*/`` was written.
     - minor
     - ``*/`` at the start, middle or end of a comment must fail, in the writer and the merge.
     - ``liberty-4.9``
   * - 51
     - Planted: a word token's end position to ``end-1`` in the Liberty reader.
     - none
     - Equivalent, so no test. A token's end is read only for the last token of a statement, which is always ``;``, ``}`` or ``)``, never a word, and reader errors give line numbers counted from token starts. The parse of the kit's tt library and of every Liberty case was byte-identical with and without the change.
     - The comparison of the two parses, not committed
   * - 52
     - Planted: ``(upper - lower)`` to ``(upper + lower)`` in the pin-capacitance ramp.
     - moderate
     - The ramp in the deck text is compared with a hand calculation on the kit's header and on a made-up one.
     - ``pincap-5.1``
   * - 53
     - Planted: ``* derate`` to ``/ derate`` in the pin-capacitance ramp, which the kit's derate of 1.0 hid.
     - moderate
     - The made-up header has a derate of 0.5 and 30% and 70% thresholds.
     - ``pincap-5.1``
   * - 54
     - The knee rule was first built to give a knee at the range end no midpoints once two slews lay inside it (builds of commits b9a57b2 and 9fe0013 on 2026-12-20, the first also taking a band from the first slew as a knee). clkinv_8 then lacked one band slew (0.480 ns), and the greedy search chose 8 x 11 breakpoints that missed at one overlay point (5.41%, 2.17 ps, cell_fall at 1.09669 ns and 0.00594847 pF), although every candidate met the aim. With that slew the arc is 9 x 10 and passes at 3.33%.
     - moderate
     - The plan gives midpoints to every band with fewer than three slews inside and uses the knee rule only for what counts as short, which is how it is built now. This reading was chosen after that overlay result had been seen, so the overlay is not unseen for this one choice. One candidate slew deciding between 3.33% and 5.41% shows that the aim's margin does not always cover the points between candidates. The study's 64 x 64 overlay measures that margin, and its pending row names this case.
     - ``optimise-3.12``, and the builds of commits b9a57b2 and 9fe0013, not committed
   * - 55
     - The progress line of a deck was printed inside the event loop with no catch of its own, so an error while printing it stopped the worker and left the pool waiting for ever. A copy of commit 4748937 without the catch hung in the pool suite until a 120 s time-out.
     - moderate
     - A progress line that cannot be printed is named on stderr, and the pool goes on.
     - ``pool-4.8``

The first and basic sets
------------------------

Adding a2111oi_1, o311ai_2, mux2i_4, xor3_1 and the basic set (71 arcs in all) found the cases below, in the characterisation run of 2026-12-20 07:36 UTC (``bin/geknee characterise -cells ci -j 6`` on commit 0b04091 with the tree modified), its sign-off run and the CI runs that the Run time section of the user guide *Geknee* names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - Two of the three a2111oi_1 D1 to Y arcs miss the bound on one overlay point each, 5.01% (2.01 ps) with ``!A1&!A2&!B1&!C1`` and 5.10% (2.04 ps) with ``!A1&A2&!B1&!C1``, both on cell_fall at 1.09669 ns and 0.00181842 pF, with indices of 10 x 8. The third state passes at 4.97%. Every candidate met the aim. The overlay slew lies between the last two candidate slews, 0.951185 and 1.5 ns, where the aim has no point.
     - moderate
     - At first none: the arcs were left out of the library and stood on the pending list with their errors, and a refit from the overlay is refused (row 4). The centre check (row 72) now judges the index between candidates, and both arcs are written.
     - ``check misses``; row 72
   * - 57
     - The uniform fault's build characterised the whole ``ci`` list again in the fault's copy. With 71 arcs its follow-up decks and index searches made the five faults take 633 s of one sign-off run.
     - moderate
     - The fault builds fa_1 alone, which holds the arc that the fault must name. In the copy, ``check misses`` names every fa_1 arc that the uniform index breaks, the named arc among them, and leaves out the rows of cells that the copy did not characterise (row 62). The faults took 96 s of sign-off in the CI run of commit 63ff225.
     - The ``uniform_index`` fault, whose time CI's sign-off stage gives
   * - 58
     - The index search printed nothing for minutes and took 254 s of serial Tcl over the 71 arcs, in a scratch run of 2026-12-20 (``-cells ci -j 2 -build``) that took every deck from a copy of the 07:36 run's cache (344 s in all).
     - moderate
     - A line is printed as each arc's search ends. A table lookup places each coordinate once and the points are scored inline, which brought the search to 121 s (204 s in all) in a second such run on the same cache, whose result and Liberty files were byte-identical to the first's. The ``swap_index`` fault now swaps the placement, through which every lookup goes.
     - The table and optimise suites; the ``swap_index`` fault; the two cached runs, not committed
   * - 59
     - Yosys 0.69 keeps a Liberty-to-SCL cache under ``TMPDIR``, keyed by the library's path and reused while it is no older than the library in whole seconds. A library replaced at the same path was mapped with the cells of the earlier one.
     - moderate
     - Every Yosys run of the mapping check gets a short folder of its own in ``/tmp`` as ``TMPDIR``, which also keeps ABC from hanging on a long ``TMPDIR``.
     - ``mapping-1.4``
   * - 60
     - The timed-path case that goes around a listed carry arc ran the whole check on the real path list with a made-up library of two cells, so the new path through the other cell kinds failed it (CI run of commit e569efd).
     - minor
     - The case takes the ``carry4`` path of the real list alone.
     - ``paths-6.5``

Repairs from the third review
-----------------------------

The first and basic sets were measured from outside the project: ``.ci/run`` on a clean clone pinned to two cores, a run of random off-grid points, timed paths through every cell kind, a cache with bad entries, two runs at once, a random draw of planted bugs, a run with bad input as a new user would make it, and a read of the project against its rules. The cases below are what those runs and reads found, and each fix was shown in a scratch run of 2026-12-20 on the commit that built it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - OpenSTA 3.1.0 merges into a pin's slew the slews of arcs that constants disable, both the arcs of a tied side input and the arcs of the path's own pin whose ``when`` is false. A path through a stage whose disabled arc is slower hands the next stage a slew that no waveform has, and a path through three first-set cells came out 11.6% above ngspice. OpenSTA's change "dcalc: no slew merge for constant disabled arcs" fixes it, and the installed build predates it.
     - serious
     - ``sta/paths.tcl`` disables every arc from a tied input to the cell's outputs and every arc that the constants disable, so each stage passes on the slew of the path's own arc. The timed paths before and after are in the Timed paths section of the user guide *Geknee*.
     - ``paths-3.6``, ``paths-3.7``; the ``dead_arc_slew`` fault
   * - 62
     - The ``uniform_index`` fault builds fa_1 alone, and ``check misses`` then failed on the two a2111oi_1 rows, whose cell the run did not hold, so the fault's command failed on a clean build too.
     - moderate
     - ``check misses`` and ``check bands`` judge only the rows of the cells in the run's ``cells.txt``, count the rows of other cells, and fail without a readable cell list. On a clean fa_1 build the command passes, and with the patch it names the fault's arc.
     - ``check-2.7`` to ``check-2.11``, ``check-5.5`` to ``check-5.7``, ``cli-2.12``
   * - 63
     - ``check gates`` took only test names of the form ``suite-1.2``, so a failing case of the cell, kit or first-set suite (``cell-truth-edge-high-exact``, ``kit-open``, ``first_set-1.1``) could never be listed as a miss.
     - moderate
     - A listed test name may have word parts and dotted numbers after its suite, whose file must exist.
     - ``check-4.5``, ``check-4.6``
   * - 64
     - ``geknee::flow::shown`` with its test turned round passed every suite, because ``cli-5.1`` takes both path forms.
     - minor
     - ``shown`` is tested directly with paths inside and outside the working folder, the folder itself and a sibling whose name starts with it.
     - ``flow-5.1``
   * - 65
     - ``make PROFILE=study`` failed every point with "did not settle within 2% of its rail", while the deck's log held the cause (``compose: too many args.``), and the log's path was never printed.
     - moderate
     - The study profile is refused in one line until it is built. ngspice's stderr is kept apart, and each failed deck prints its log's path and the first error line once.
     - ``cli-1.17``, ``pool-5.1`` to ``pool-5.3``
   * - 66
     - dfxtp_1, conb_1 and decap_3 failed only after the merged library had been removed, with messages about the shipped Liberty or the netlist.
     - moderate
     - A sequential cell, a three-state cell (ebufn_1, whose analysis failed on its floating output), a tie cell and a cell with no output are refused before anything is removed, in one line that names the kind, read from the kit's netlist and the cell's groups in the shipped Liberty.
     - ``cli-1.18``, ``kit-shape-1`` to ``kit-shape-3``, ``cell-kind-*``
   * - 67
     - A run stopped with Ctrl-C left its run folders until ``make clean``.
     - minor
     - A run removes, when it starts, the folders of processes that no longer run, and names each one.
     - ``pool-6.1``, ``cli-3.5``
   * - 68
     - A ``-build`` folder inside the checkout made every later run record the tree as modified. A run pinned to two cores recorded 8 cores. ``make CELLS=...`` after a full run replaced the library without saying so.
     - minor
     - The build folder is left out of the tree state unless git tracks a file in it. ``run.tsv`` records the cores of the process's affinity mask, from ``nproc``. The merge says how many cells the library held before the run and holds now, and the ``CELLS`` row of the guide says what the own checks then do.
     - ``cli-4.7``, ``cli-3.5`` to ``cli-3.8``
   * - 69
     - ``sta/dcalc_check.tcl`` printed a FAIL verdict when ``sta`` was missing.
     - minor
     - A missing tool or library means that the check cannot run, in one line with exit 1.
     - ``dcalc-1.5``, ``dcalc-1.6``
   * - 70
     - The guide and this table called the overlay points unseen, although the overlay result chose N = 12 and the knee rule (row 54).
     - minor
     - The Own checks section of the guide says what the overlay is unseen by and which checks steered no choice of the method.
     - The changed text

The centre check
----------------

The review of the changed plan (its row 21) and the two a2111oi_1 D1 misses of row 56 led to the centre check of the index search. Working on it found the other cases below. The runs named are ``.ci/run`` on clean clones with an empty HOME, before (commit e14bd10) and after (commit 53fa011), and a scratch run of 2026-12-20 that took the decks of the first search from a copy of the cache of the run before.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 71
     - Centres could land on overlay points. With N = 17 and M = 64 every overlay slew is an odd eighth step, so the centre of 0.01 ns and the quarter-step band slew 0.0108144 ns is 0.0103992 ns, an overlay slew, and the flow's guard would stop the run. With N = 12 and M = 8 a promoted eighth-step centre (0.0118628 ns) next to 0.0157698 ns gives 0.0136775 ns, an overlay slew.
     - serious
     - A centre within the clash guard (0.01%) of an overlay coordinate on either axis is moved toward the lower breakpoint to 0.02% below it, one guard width outside the guard, so no centre is an overlay point. ``results.tsv`` counts the centres moved. The deck suite's clash test takes any two coordinates of an axis as neighbours, adds every centre to the coordinates as a promoted row or column would, and finds no clash through the third round on the ranges of the clkinv_8 and fa_1 arcs in the ``ci`` and ``study`` profiles (row 94). Constraint grids have no clash case yet, because no constraint arc is built.
     - ``deck-3.4`` to ``deck-3.10``; the ``centres_moved`` column (0 in the run after, where no centre fell within the guard)
   * - 72
     - The aim is checked only at candidates, and interpolation error peaks near the middle of a table cell. Both a2111oi_1 D1 arcs of row 56 met the aim at every candidate and missed the bound between the last two candidate slews.
     - serious
     - Each arc whose search met the aim gets a centre deck at the centres of its index's cells. A centre that misses the aim adds its slew and load to the candidate axes, a deck runs the new rows and columns, and the search starts again on the larger grid, in at most three centre decks an arc. An arc whose last centre deck misses is a miss naming its worst centre, and ``check centres`` fails on a written arc whose last centre deck missed. In the run after, the two arcs are written with 11 x 9 indices, at 3.33% and 3.32% on the overlay and 3.81% and 3.76% at the centres of their second centre deck.
     - ``optimise-8.1`` to ``optimise-8.5``, ``flow-6.1``, ``flow-6.2``, ``check-7.1`` to ``check-7.15``; the ``centre_skipped`` fault; the Centre check section of the user guide *Geknee*
   * - 73
     - Every optimiser case had cell_rise as the worst table, so a planted change that read cell_rise alone in ``assess`` and ``bends`` passed all 29 cases.
     - moderate
     - Cases in which cell_fall, then each transition, is the worst, and in which cell_fall bends more than cell_rise, each in both orders, and a search that needs a breakpoint for cell_fall alone. Under the planted change all six fail.
     - ``optimise-7.1`` to ``optimise-7.6``
   * - 74
     - A random draw of planted bugs turned ``worst <= 1.0`` in the written-or-missed decision into ``< 1.0`` with every suite passing.
     - moderate
     - The decision is a procedure of its own, ``geknee::flow::verdict``, with a case at exactly the bound, one just past it, and the misses of a centre deck and of a search out of candidates.
     - ``flow-6.3``
   * - 75
     - The figures of ``results.tsv`` went through ``expr``'s ``?:``, which gives 3.80 back as 3.8. ``check centres`` refused such a worst centre error in the scratch run. The shipped grid's columns had the same form, in the ``study`` profile only.
     - minor
     - The figures go through ``geknee::flow::figure``, which keeps the text.
     - ``flow-6.5``; ``check-7.8``
   * - 76
     - The characterisation was one procedure of 118 lines and would have grown by two phases.
     - minor
     - One procedure a phase (analyse, first decks, band decks, search, follow-up decks, centre decks, validation), each taking and returning the arcs' states. Before the centre phase was added, a cached run of the ``ci`` list gave files identical to those of commit e14bd10, except the date, tree state and wall time of ``run.tsv``.
     - The cached run on commit c528733, not committed
   * - 77
     - The ``uniform_index`` fault's build of fa_1 runs the centre decks too, and every centre of its evenly spaced indices misses the aim, so the build promotes 1,224 points in its first round alone. Sign-off's seven faults took 483 s in the run after, against 105 s for six before, and the whole run 2,299 s against the project's budget of 2,700 s (2,566 s and 2,716 s in two more runs of the same code, commits 031b04f and 204e8f1, whose decks took 0.159 s and 0.163 s of CPU a point against 0.140). The run of 204e8f1 was over the budget, and the runs of commits 668c542 and 05b50c5 took 2,692 s and 2,589 s, with the faults at 555 s and 441 s.
     - moderate
     - None in this issue. The fault still builds fa_1 alone (row 57), which holds the arc that it must name. The budget stands on the pending list as ``geknee:ci-budget``, and the Run time section of the user guide gives each run's time.
     - The sign-off stage's time in CI's log

A critical band that converges
------------------------------

The third review of the plan (*Design review of the first plan*, section Third review, row 22) and the eleven arcs whose bands stayed short led to the total-bend definition of the critical input ramp guide. Building it found the other cases below. The runs named are ``.ci/run`` on clean clones with an empty HOME, before (commit d38a5aa) and after (commit 88f9075), and the band convergence report of commit de0c545.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 78
     - The plan's new critical ramp was not a simulated slew (review row 22): on clkinv_8 the half-bend point fell at 0.0357 ns (0.0005 pF) and 0.1295 ns (0.0263 pF), so the search could not start from it, and bands spread between interval middles could never reach the range ends.
     - serious
     - The ramp is the simulated slew nearest the half-bend point in ln s, equal distances going to the lower slew, and each band edge is rounded outward to a simulated slew, so a band that reaches the middle of the first or last interval reaches the range end. On clkinv_8 at 0.0005 pF the half-bend point now falls at 0.0314 ns on the slews of the first and band decks, and the ramp is the band midpoint 0.0312296 ns (a scratch run of those decks from the convergence report's cache, not committed).
     - ``optimise-3.8`` (the half-bend point just below, at and just above the middle of two slews), ``optimise-3.13`` (a band at each range end); ``optimise-3.6``
   * - 79
     - With the bend taken as s times the second divided difference, each band deck sharpened the peak at a sharp knee and the band narrowed again, so eleven arcs (63 loads) stayed short after the two band decks in the run before.
     - serious
     - The bend is the change of slope across a slew, from first differences, spread in ln s between interval middles, and the band is the shortest stretch holding half the total bend. In the run after, two arcs (nand2_1 A to Y and B to Y, one load each, 0.342 e-fold wide) stay short and stand on the list with their widths, which ``results.tsv`` gives as ``short_band_efolds``.
     - ``optimise-3.6``, ``optimise-3.7``, ``optimise-6.2`` (the same total on a finer grid), ``optimise-7.4``, ``optimise-7.5``, ``flow-6.6``; ``check bands`` in both runs
   * - 80
     - The new band and the band on 64 dense slews lie apart at 68 of the 228 loads of clkinv_8 and fa_1, against the rule of every load with a ramp. At each of them the dense band lies between 0.01 and 0.118 ns, where neighbouring dense delays differ by about 1 ps or less and the noise of the slopes adds to the bend (the dense total is a median 2.68 times that of the ``ci`` slews there).
     - moderate
     - None in this issue, because the definition is the plan's and a rule for the noise would change it. The loads are listed in the report and the figure stands on ``signoff/pending`` as ``geknee:band-convergence``. The earlier definition lies apart at 89 loads on the same decks.
     - The band convergence report; ``optimise-3.15`` and ``optimise-3.16`` for the comparison it makes
   * - 81
     - The bend read its samples without a check. A missing sample or text failed with a message from ``expr``, and an Inf sample was taken as a bend of Inf. Tcl's ``string is double`` takes NaN and Inf as numbers.
     - minor
     - ``bends`` refuses a missing delay and any sample that is not a finite number, naming the table and the point, in one line.
     - ``optimise-6.1``
   * - 82
     - The convergence report needs the earlier definition's band decks, which the flow no longer builds.
     - minor
     - The earlier definition stays in the optimiser as ``peak_critical`` with its old cases, and the flow's band-deck phase takes the definition as an argument, the flow's own by default.
     - ``optimise-9.1`` to ``optimise-9.7``, removed with the definition (row 87)

A critical band on a fixed lattice
----------------------------------

The fifth review of the plan (*Design review of the first plan*, section Fifth review, rows 27 to 30) measured the bend on a fixed lattice of 12 slews, less the turn that an error within the numerics rule could make. Building it found the other cases below. The runs named are the CI runs of commits 88f9075 (before) and 834c9c8 (after), on clean clones with an empty HOME, and the band convergence report of commit b7d3b98.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 83
     - Noise set the band at heavy loads (review row 27): on clkinv_8 at 0.672217 pF raw bends of 0.009 to 0.026 between 0.0158 and 0.0618 ns put the band at the smallest slews, where a run with a 0.1 ps step finds none.
     - serious
     - A bend counts only by what it exceeds the turn that an error of max(0.5% of the delay, 0.2 ps) at its lattice slew could make. On the first decks of the run after (read from the cache by a scratch script, not committed), clkinv_8 at 0.672217 pF keeps one bend, 0.026 at 0.951 ns, and its band runs from 0.6032 to 1.5 ns, or 0.7574 to 1.5 ns once the band decks have run. At the three heaviest loads of every clkinv_8 and fa_1 arc the band overlaps the band of the lattice simulated with the reference settings, 50 loads of 50.
     - ``optimise-10.3`` (a raw bend just under and just over its allowance, on both terms), ``optimise-10.6`` (seeded noise of 0.2 ps on 64 slews); the band convergence report, reference settings
   * - 84
     - The dense check compared the lattice with itself (review row 28), and a kink between two lattice slews could fall out of a band that the band decks narrowed.
     - moderate
     - A stretch that holds half the bend alone is the whole band. The report finds the half-bend point on 64 dense slews with the lattice shifted by a quarter, a half and three quarters of a step, and requires each within half a step of the band on the ``ci`` slews: 213 loads of 213 with a ramp on both grids pass, and 8 near the floor have a ramp on one grid only.
     - ``optimise-10.5`` (a kink at 0.046 ns through both band decks), ``optimise-3.14``, ``optimise-3.16``, ``optimise-3.17``; the band convergence report, shifted lattices
   * - 85
     - Whether a band was short hung on the sixth digit of a midpoint (review row 30).
     - moderate
     - A simulated slew within 1e-5 in ln s of a band edge counts as on it.
     - ``optimise-10.4`` (slews 0.8e-5 and 1.2e-5 inside each edge)
   * - 86
     - The plan's review counted 103 loads short before any band deck and 2,184 band-deck points on the first decks. The run after, which follows the plan's rules, counted 485 short loads of 836 with a ramp, 175 of them two lattice steps wide once rounded with one slew inside, and ran 132 band decks of 7,332 points against 50 decks of 2,508 before, about 24% of all its points.
     - moderate
     - None in this issue, because the coverage rule and the band decks are the plan's. The allowance removes most of the bend at the small slews, so what is left gathers in fewer stretches. No load stays short after the band decks. The cost stands in the budget row of ``signoff/pending``, which the issue on the cost of an arc owns.
     - ``decks.tsv`` of the CI run after; the Run time section of the user guide *Geknee*
   * - 87
     - The convergence report kept the earlier definitions (row 82), which the report no longer needs once it judges the lattice by its own two tests.
     - minor
     - The peak of s times the second divided difference and the total bend of every simulated slew are removed from the optimiser with their cases. The critical input ramp guide keeps their figures with the runs that made them.
     - The critical input ramp guide, section Other definitions
   * - 88
     - Figures of the band had no test: the convergence verdict "apart", the least, median and greatest ratio of the report, its refusal of a failed deck, and the critical region's lowest and highest band edge.
     - minor
     - A case each, with unequal values in both orders and a hand-made table.
     - ``optimise-3.17`` and ``optimise-3.18`` (within, apart on both sides, one ramp, none), ``optimise-10.8``, ``flow-6.7``, ``optimise-10.7``
   * - 89
     - The method guide gave the start-state spread of two weakly held nodes from the plan, not from a run of this project.
     - minor
     - The report *Start state* measures both points 0.25 ns and 20 ns after the opposite edge and from DC. At mux2i_4 A1 to Y the rise transition is 53.37 ps and 56.53 ps after the opposite edge and 58.52 ps from DC. At fa_1 A to COUT the edge 0.25 ns after the opposite one gives 53.16 ps against 77.21 ps from DC, because the opposite edge's delay is 221.40 ps and the output is still 18.5 mV from its rail there.
     - ``start_state-5.2`` (a second simulation of the DC start with the arc deck at one point, to 0.2 ps), ``start_state-1.1`` to ``start_state-4.3``

Repairs from the fourth review
------------------------------

The fourth review of commit 6385a9f ran the project as a new user would, drew 24 planted one-token bugs at random in ``lib/geknee`` (seed 20261221) and read the own checks against the project's rules. The rows below are its faults and those found while mending them. The damaged inputs were run through ``bin/geknee`` on copies of a complete ``ci`` build of the tree before commit d63c2a6, made with the decks of the cache, whose library is byte for byte that of the CI run of commit d63c2a6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 90
     - ``check bands`` passed on a ``results.tsv`` that had lost 59 of its 71 rows, and ``check unseen`` passed with an arc's overlay cut from 64 points to 2.
     - serious
     - Both checks hold their input to the run's arc list. The bands and centres checks share one comparison that counts the rows against the written and missed arcs and names the first arc without a row and the first row of no such arc. The unseen check requires the overlay of every written arc and of no other, each on the profile's full grid of M by M distinct points (64 in ``ci``).
     - ``check-1.8`` to ``check-1.11``, ``check-5.8`` to ``check-5.10``
   * - 91
     - ``check centres`` judged written arcs only, so a missed arc whose row gave the figures of a written one passed.
     - moderate
     - A missed arc's row must allow a miss under the flow's own verdict, reading each two-decimal figure as covering half a hundredth, and ``centre_met`` must agree with the worst centre error.
     - ``check-7.16`` to ``check-7.20``
   * - 92
     - ``centre_decks`` counted a round whose centres were all simulated before as a deck.
     - minor
     - The flow counts rounds and decks apart. ``results.tsv`` gains ``centre_rounds``, the limit of three applies to rounds, and the first-set report gives both. In the CI run of commit d63c2a6 the 71 arcs had 87 rounds and 87 decks, so no round of that run found its centres simulated before.
     - ``flow-6.8``, ``check-7.5``, ``first_set-1.6``, ``first_set-1.7``
   * - 93
     - A planted change of the loop of centre rounds from ``&&`` to ``||`` survived, because no case looked past the last round.
     - minor
     - Cases count the rounds that the flow announces after an arc meets the aim in round 2, for an arc whose centres were all simulated before, and for limits of 1 to 4 rounds on an arc that always misses.
     - ``flow-6.1``, ``flow-6.8``, ``flow-6.9``
   * - 94
     - The deck suite's clash test paired a centre only with the two ends of the pair that gave it, while the guide and row 71 said that it covered every promoted row and column through the third centre deck.
     - moderate
     - The test takes any two coordinates of an axis as neighbours and adds every centre to the coordinates, as a promoted row or column would, through three rounds, on both axes of the clkinv_8 and fa_1 ranges in ``ci`` and ``study``. No centre clashes. The same closure finds pairs of coordinates one unit of the sixth digit apart whose centre is one of their ends, 177 and 859 in rounds 2 and 3 of ``ci``.
     - ``deck-3.4``; ``deck-3.11``, a listed miss on ``signoff/pending``
   * - 95
     - ``geknee merge`` with a per-cell file deleted, or with ``cells.txt`` cut to 3 cells, wrote a partial library, exited 0 and reported all 71 arcs.
     - serious
     - The merge holds ``cells.txt`` to the cells of ``arcs.txt``, requires the per-cell library of each cell with a written arc, writes the library under a temporary name, and takes it only when it holds every written arc and no other.
     - ``cli-3.10``, ``cli-3.11``
   * - 96
     - Two runs in one build folder overwrote each other, and a library was removed when a run started, so a run that failed or was stopped left none.
     - serious
     - A run and a merge take a lock on the build folder, and a second one is refused in one line that names the first. A run never removes the library. ``run.tsv`` records whether the run is going, completed or failed, and the merge writes the library's SHA-256 into it. The own checks refuse the results of a run that did not complete and a library that the record does not name.
     - ``cli-3.12``, ``cli-3.13``, ``flow-2.1``
   * - 97
     - ``sta/dcalc_check.tcl`` printed a FAIL verdict on a usage error and when ``sta`` crashed.
     - moderate
     - Both, and output that cannot be parsed, give one "cannot run" line with exit 1.
     - ``dcalc-1.9`` to ``dcalc-1.14``, ``dcalc-2.12``
   * - 98
     - Smaller faults of the command line: ``help`` left out ``check centres``, an empty make variable named the option only, ``kit-median`` at a corner without a sign-off configuration asked for sign-off and ignored ``-build``, a garbled ``run.tsv`` was repeated back, a job count of 20 digits was called not a whole number, and ``check mapping`` on a library without a buffer or a two-input gate gave ABC's error.
     - minor
     - Each gives one line that names its cause. A job count above the cores that the process may use is refused.
     - ``cli-1.16``, ``cli-1.19``, ``cli-2.10``, ``cli-3.9``, ``cli-5.4``, ``mapping-5.1`` to ``mapping-5.6``
   * - 99
     - Planted changes survived in the Liberty reader (``||`` to ``&&`` where it passes over groups of a timing group other than tables) and in the recorded wall time (``-`` to ``+``).
     - minor
     - A case reads a timing group that holds receiver capacitance and OCV sigma groups, and another refuses an attribute with the name of a table kind. A run's recorded wall time is held between a pause planted in the run and the time that the command took.
     - ``liberty-7.2`` to ``liberty-7.4``, ``cli-3.14``
   * - 100
     - The numerics suite wrote ``reports/numerics.md`` in the tree.
     - minor
     - The report script takes ``-output FILE``, and the suite runs it in a temporary folder.
     - ``numerics-3.1`` to ``numerics-3.3``

The cost of an arc
------------------

Halving the cost of an arc (the plan's Budgets section) measured where the time of a run goes and which settings the method's rules allow. The rows below are what those measurements found. The runs named are full-cache runs of the ``ci`` list on the decks of the CI run of commit 22ebd4b, scratch ``ci`` runs of 2026-12-21 in copies of the tree, the numerics study and the critical-band comparison of commit ae5eebe, and the CI runs that the Run time section of the user guide *Geknee* names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 101
     - The cache key of a deck came from tcllib's SHA-256 in pure Tcl, 0.17 s for a deck of 31 kB, taken twice a deck. A full-cache run on a loaded machine took 273 s with the Tcl hash and 151 s with ``sha256sum``.
     - serious
     - The key comes from ``sha256sum``, as the hashes of cache entries and model files already did, and gives the same keys, so every cached deck is still found. tcllib is no longer needed.
     - ``pool-1.3``; a full-cache run that found all 342 decks of the CI run of commit 22ebd4b
   * - 102
     - The index search scored every candidate point at every trial breakpoint, 255 s of the 411 s of a full-cache ``make`` on commit d63c2a6, with the workers idle meanwhile.
     - serious
     - A trial scores again only the rows or columns between its two neighbours in the index, through a grid form of the interpolator, and sums the scores in the grid's own order, so it chooses the same index.
     - ``optimise-4.7``, ``table-8.1`` to ``table-8.4``; full-cache runs before and after gave the same ``results.tsv`` and per-cell libraries, and the 87 searches took 94 s against 414 s on the same loaded machine
   * - 103
     - The ``uniform_index`` fault built all 18 arcs of fa_1 to catch one, most of sign-off's 470 s of faults, and a user who mends one arc had to rerun its cell.
     - moderate
     - ``bin/geknee characterise -arcs KEY,...`` (``make ARCS=...``) characterises only the named arcs of the named cells. The fault builds only the arc that its ``says`` line names.
     - ``flow-8.1``, ``flow-8.2``, ``cli-1.20``; the ``uniform_index`` fault
   * - 104
     - The planted faults of the pool and the timed paths ran their whole suites, three times each with the clean runs.
     - minor
     - ``tests/all.tcl -match TESTS`` runs only the tests named, counts the rest as not chosen and fails when a chosen test is skipped or none matches. Each fault runs the tests that its ``says`` line names.
     - ``runner-1.1`` to ``runner-1.3``; each fault caught its test alone in a copy of the tree
   * - 105
     - The trapezoidal method passed the numerics rule (0.73 of the allowance) and cut the Newton iterations a point by a quarter, but moved two critical bands of the ``ci`` list.
     - moderate
     - Not taken. clkinv_8 at 0.327081 pF moved from 0.4803 to 0.7574 ns to 0.7574 to 1.5 ns, which only touch, and xor3_1 B-X (!A&C) at 0.151072 pF gained a ramp (total bend 0.015 against 0.022). ``trtol=0.05`` with the gear method passed the numerics rule (0.94) and moved no band, and the deck takes it.
     - ``reports/settings_bands.tcl``; the numerics study
   * - 106
     - A garbled ``-try`` value of the numerics study ended in a Tcl stack instead of one line.
     - minor
     - It is one line with exit 1.
     - ``numerics-3.4``
   * - 107
     - With 8 candidate loads clkinv_8 keeps a short critical band at 0.252885 pF, a load that the centre check promoted after the band decks had run. Band decks run only before the centre rounds, so no band deck covers a promoted load.
     - minor
     - Listed on ``signoff/pending`` as a shortfall of the coverage rule, with the band and its width. The 8 loads met the search's own figures (every arc met the aim at its centres within three centre decks, and the entries fell by 0.6%), so they stay. A band deck after promotion is not built.
     - ``bin/geknee check bands``; the CI run of commit ae5eebe

The model file
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 108
     - No guide named the model file behind the tables, and the kit's two ``sky130.lib.spice`` files include different transistor models at ``tt``.
     - minor
     - The guide *Method*, section Decks, names the combined file.
     - The guide *Method*, section Decks
