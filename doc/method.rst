Method
======

Geknee builds one index grid for each timing arc from dense ngspice samples, and then checks the written table at points that no breakpoint or candidate used. This guide tells you what each step does and how to read its results.

Arcs
----

Cell analysis runs an operating point for every input vector of the cell's plain netlist. An output above 90% of VDD reads 1, below 10% reads 0, and anything between fails the cell. Each ``function`` is the minimal sum of products of the truth table.

An arc is one output, one related pin and one state of the other inputs, and it exists when toggling the pin in that state toggles the output. Every arc gets its own ``when`` and ``sdf_cond``. An arc is single-stage when every transistor gated by its pin lies in the channel-connected component of its output, and multi-stage otherwise.

Decks
-----

Each arc gets one deck from ``decks/arc.sp``. A ``.control`` loop runs both edges of the pin at every point with ``alter``, so the models load once. The deck holds the ngspice version, the SHA-256 of every model file it includes, the model lines of the corner's section, ``.temp`` and the cell's subcircuit, so a change to any of them gives a new deck and a new cache key.

The decks include the kit's continuous models, ``libs.tech/combined/sky130.lib.spice`` at section ``tt``, so the tables hold against those models and not against ``libs.tech/ngspice/sky130.lib.spice``.

============================  ==================================================================
Quantity                      Measured as
============================  ==================================================================
Input ramp                    Linear, with a 0 to 100% time of slew / (0.8 - 0.2) x slew derate
cell_rise, cell_fall          From the pin at 50% of VDD to the output at 50%, the output's last crossing
rise_transition,              The output's last crossings of 20% and 80%, divided by the slew derate
fall_transition
Settling                      The output must end within 2% of its rail. An edge that has not
                              settled is run once more with a doubled window, and then fails
============================  ==================================================================

Each edge starts from the DC operating point of its start state. ``tran`` runs without ``uic``, and the pin holds its start level for the first 10 ps. A weakly held internal node keeps the charge of the last transition long after the edge, so in a running circuit an edge starts anywhere between just after the opposite edge and a long idle. The DC operating point is the long-idle end of that range, and it is the state that sign-off re-simulates first. The report *Start state* gives both ends at two points (section Results), from its run of 2026-12-21 at commit 6c6304e. At mux2i_4 A1 to Y (A0 at 0, S at 1, 0.0572 ns, 0.00091 pF) the rise transition is 53.37 ps when the edge starts 0.25 ns after the end of the opposite edge, 56.53 ps when it starts 20 ns after it and 58.52 ps from DC. At fa_1 A to COUT (!B&CIN, 0.01 ns, 0.0005 pF) cell_rise is 53.16 ps, 76.80 ps and 77.21 ps. The opposite edge of that fa_1 arc has a delay of 221.40 ps, so 0.25 ns after it the output is still 18.5 mV from its rail (section Output at the start of the same report), and the 53.16 ps also reflects the end of that edge, not the held charge alone. At both points the value from DC is that of the arc deck to the report's 0.01 ps. An NLDM table holds one value a point, so this spread is a limit of the model and not of the grid.

The thresholds and the derate come from the shipped tt_025C_1v80 header. The other outputs carry the smallest load of the range, and the side inputs sit at the arc's state. ngspice exits 0 after a failed measurement in a loop, so the parser fails any point whose line is missing, empty or not a number, and names the deck and the point.

Runs and the cache
------------------

The decks run on ``JOBS`` workers (two by default), one ngspice thread each. Every worker of a process has a run folder of its own, ``build/run/<pid>-w<N>``, which is made afresh for the run and removed at its end, so two runs at once never share a folder. A run that is stopped leaves its folders, and the next run removes every folder whose process no longer runs. The log of a failed deck is kept in ``build/run/failed/KEY.log``, with what ngspice wrote to stderr ahead of its output, and the run prints its path and the first error line once.

The cache is ``build/cache/<sha256>.out``, named by the SHA-256 of the deck text. An output is stored only after it has parsed completely, with every point of the deck present and numeric. Its first line is ``sha256`` and the SHA-256 of the rest of the file, which is the raw ngspice output, and the entry is written under a temporary name and renamed. On every read the hash is recomputed and the output parsed again. An entry whose hash line is missing or wrong, or whose output no longer parses, is named on the terminal, moved to ``build/cache/bad/``, and its deck is simulated again. A run whose output lacks a point fails its arc and is never cached, so the next run simulates it again. You can check an entry yourself with ``tail -n +2 ENTRY | sha256sum``, and ``make clean-cache`` empties the cache.

Points
------

The range of an arc is the shipped tt_025C_1v80 range of that cell and pin, at every corner. The first deck holds the candidates and the overlay, and in the ``study`` profile also the shipped audit. The ``ci`` profile leaves the audit out to keep CI within its time.

================  =========================================================================
Set               Placement
================  =========================================================================
Candidates        N geometric slews by N geometric loads, both ends included (``ci``
                  takes 12 slews, its critical-ramp lattice, and 8 loads)
Overlay           M x M points at the geometric centres of M equal steps on each axis
Shipped audit     The shipped 7 x 7 breakpoints of the same cell and pin
Centres           Geometric midpoints of neighbouring breakpoints of the chosen index, off
                  the overlay, and the rows and columns of those that miss the aim
================  =========================================================================

Band decks then add slews around the critical input ramp (see the critical input ramp guide), a follow-up deck simulates any breakpoint that no earlier deck has run, and centre decks run the centres of the chosen index's cells with any rows and columns that they promote (see Centre check).

Errors
------

The error of a value v against a SPICE value s is given as a percentage of the larger of ``|s|`` and 40 ps::

   error = |v - s| / max(|s|, 0.040 ns) x 100%

The specification's bound (5.0% of SPICE or 2 ps, whichever is larger) is an error of 5.0% at every point, and the optimiser's aim (4.0% or 1.6 ps) is 4.0%. A point's error is the worst of its four tables, because the four tables of an arc share one index.

Index search
------------

The search starts with both ends of each axis and the median critical slew on index_1. At each step it tries every candidate slew and load not yet in the index, interpolates every candidate point that is not a breakpoint, and adds the breakpoint with the lowest worst error. Equal worst errors go to the lower mean error, then to index_1, then to the lower value. The search stops when every candidate point meets the aim. An arc whose search takes every candidate is a miss.

A trial breakpoint changes the interpolation only between its two neighbours in the index, so the search scores again only the candidate rows or columns there. Every other point keeps the score that it has under the index as it stands, and the points are summed in the grid's own order, so the search chooses the same index as one that scores every point at every trial. A full-cache run of the ``ci`` list on commit 22ebd4b's decks gave the same ``results.tsv`` and the same per-cell libraries both ways.

Interpolation follows OpenSTA: bilinear inside the table, the edge interval's linear formula outside it, and a negative transition clipped to 0.

Centre check
------------

The aim is checked only at candidates, and interpolation error peaks near the middle of a table cell, where a sparse index may have no candidate at all. After the follow-up deck, each arc whose search met the aim therefore gets a centre deck. A centre is the geometric midpoint of two neighbouring index_1 breakpoints crossed with that of two neighbouring index_2 breakpoints, and the deck runs every centre of the index that no deck of the arc has run before.

No centre is ever an overlay point. A midpoint within the clash guard (0.01%) of an overlay coordinate, on either axis, is moved toward the lower breakpoint to 0.02% below that coordinate. That is one guard width outside the guard: a move of one guard width from the coordinate itself could leave the centre on the guard's edge, which still counts as a clash, and the six digits of a deck could round it back in. The ``centres_moved`` column of ``results.tsv`` counts the centres moved.

The chosen table is judged at every centre with the aim. When every centre meets it, the arc goes on to validation. Each centre that misses adds its slew to the candidate slews and its load to the candidate loads, a deck runs the new rows and columns of the candidate grid, and the search starts again from both ends on the larger grid, which now holds the failed centre as a candidate point. The critical ramp that starts the search is found again on the larger grid too. Then the next centre deck judges the new index at its own centres. An arc gets at most three centre decks, a limit by count. An arc whose third centre deck still misses the aim is a miss, and its line in ``misses.txt`` names the worst centre with its error.

Validation
----------

The chosen table is interpolated at every overlay point and compared with SPICE. An arc is written only when every overlay point is within the bound. Otherwise it goes to ``misses.txt`` with its worst error and the point where it occurs, it is left out of the library, and it must stand on ``signoff/pending`` as ``misses:<profile>:<corner>:<arc>`` with that error. A miss is never refitted from the overlay, because that would make the overlay points seen.

Results
-------

``geknee characterise`` writes these files under ``build/<profile>/lib/<corner>/``.

===============  ====================================================================
File             Contents
===============  ====================================================================
``cells/``       One complete Liberty file per cell, with the arcs that passed
``arcs.txt``     Every arc of the cell analysis, as written, miss or failed
``misses.txt``   Each missed arc with its worst error and where it occurs
``overlay/``     The SPICE values at the overlay points of each written arc
``results.tsv``  Stage class, entries, worst and median error, the shipped grid's errors (``-`` without the audit), region, short bands, knees and the width of the narrowest short band in e-folds; the entries after the first search, the centres run, the centre decks, the centres moved off the overlay, the worst centre error of the last centre deck and whether it met the aim, and the worst centre error of the first centre deck
``decks.tsv``    Each deck of each arc, with its points and its CPU time
``run.tsv``      The command, date, commit, tree state, worker count and cache use of the run
``cells.txt``    The cell list of the run, written only when no arc failed
===============  ====================================================================

``geknee merge`` joins the cell files of the cells in ``cells.txt`` into ``geknee_sky130_fd_sc_hd__<corner>.lib``, and takes no other per-cell file, so a cell characterised earlier on its own never lands in the library. ``geknee characterise`` removes the merged library and ``cells.txt`` when it starts, so a run that fails or is stopped leaves no library in place and the merge refuses to run. ``geknee check arcs``, ``check unseen`` and ``check misses`` hold the merged library to the arc list, the overlay and the pending list, ``check bands`` holds the arcs with short critical bands to the pending list, ``check centres`` fails when a written arc's last centre deck missed the aim, ``check gates`` keeps every accuracy gate off the pending list, ``check paths`` holds OpenSTA's arrival over the timed paths of ``config/paths.tcl`` within 10% of ngspice's, and ``sta/dcalc_check.tcl`` compares the interpolation with OpenSTA's ``report_dcalc`` at off-grid points.

Pin capacitance
---------------

Each input's ``rise_capacitance`` and ``fall_capacitance`` are the charge drawn from its source over a 0.05 ns edge divided by the swing, the largest over the side states, and ``capacitance`` is their mean. The plain netlists have no wiring, so these values lie below the shipped ones (about 0.9 times for clkinv_8 and 0.6 times for fa_1 in runs of the pin capacitance suite on 2026-12-19).
