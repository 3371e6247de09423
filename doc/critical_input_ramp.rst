Critical input ramp
===================

The slides of *Non-Linear Delay Table Optimization* mark a critical input ramp but never define it. Geknee defines it as the region where the slope of delay against input slew changes most, measured so that the region stays in place as slews are added, and makes the index search cover that region.

Definition
----------

The bend is measured on a fixed lattice of slews, because a bend between simulated slews a picosecond apart is mostly measurement noise, and a measure that takes every simulated slew would change each time slews are added. The lattice of an arc is the 12 geometric slews L(0) < L(1) < ... < L(11) across its slew range, 0.01 to 1.5 ns for every sky130_fd_sc_hd arc, a step of 0.456 in ln s. In the ``ci`` profile they are the candidate slews. At one load c and for one delay table D, the value at a lattice slew is read from the simulated slews by linear interpolation in s, as a table lookup does, so it equals the simulated value where a simulated slew lies on the lattice. The slope of lattice interval k is

   m(k) = (D(k+1) - D(k)) / (L(k+1) - L(k))

and the raw bend at an inner lattice slew L(k) is the change of slope across it, | m(k) - m(k-1) |, in ns per ns.

Every delay of the deck may be off by e(k) = max(0.5% of D(k), 0.2 ps), the numerics rule (see the report *Numerics study*), and an error of e(k) at L(k) alone turns the slope there by

   e(k) x ( 1 / (L(k) - L(k-1)) + 1 / (L(k+1) - L(k)) )

so the bend b(k) is the raw bend less that turn, and never below zero. The arc's bend at L(k) is the larger of the values for cell_rise and cell_fall. The change of slope happens between the middles of the two intervals, so b(k) is spread evenly in ln s over the stretch of L(k), from the middle of the lattice interval below to the middle of the one above. The total bend T of the load is the sum of all b(k). A load whose total bend is under 0.02 has a straight delay against slew and no critical ramp.

1. The half-bend point of a load is the point in ln s below which half of T lies. The critical input ramp is the simulated slew nearest to it in ln s, equal distances going to the lower slew, because only a simulated slew can start an index.
2. The critical band of a load is the shortest stretch of ln s that holds half of T. When the stretch of one lattice slew holds half of T alone, the band is that whole stretch, so that a kink between two lattice slews stays inside it. Each edge is then rounded outward to the nearest simulated slew, and a simulated slew within 1e-5 in ln s of an edge counts as on it, because deck values carry six digits and the band decks put their midpoints on the edges. A band that reaches the middle of the first or last lattice interval is rounded to the range end, and the rule for a knee at the range end then applies. Equal widths go to the lower stretch.
3. The arc's critical region runs from the lowest to the highest band edge over all loads. The median critical slew is the lower median of the ramps over the loads that have one.

Added slews change the measure only through the interpolated lattice values. In the ``ci`` profile the lattice is simulated, so the midpoints of the band decks and the rows that centre decks promote move no bend, only the rounding of the band's edges (``optimise-6.2``). A kink between two lattice slews turns the two lattice slopes around it, and the stretch that holds it keeps it inside the band through both band decks (``optimise-10.5``). Noise of up to 0.2 ps on 64 dense slews leaves the band around the half-bend point of the noiseless curve (``optimise-10.6``).

The allowance weighs most at the small slews, where the lattice is finest (0.0058 ns between its first two slews). On the smooth knee of ``optimise-3.6`` it removes 63% of the raw bend at 0.001 pF, and a delay 0.09 ns longer at 0.01 pF loses its ramp. A bend that counts is therefore one that a deck within the numerics rule cannot have made.

The optimiser suite holds the cases: the lattice and its shifts (``optimise-10.1``), a lattice slew read between simulated slews (``optimise-10.2``), a raw bend just under and just over its allowance, on the 0.5% term and on the 0.2 ps floor (``optimise-10.3``), a band edge just inside and just outside the rounding tolerance (``optimise-10.4``), a knee on a geometric axis (``optimise-3.6``), a total just under and just past the floor (``optimise-3.7``), the half-bend point just below, at and just above the middle between two simulated slews (``optimise-3.8``), a band reaching each range end (``optimise-3.13``), a stretch that holds half the bend alone (``optimise-3.14``), cell_rise and cell_fall each with the larger bend at a different slew, in both orders (``optimise-7.4`` and ``optimise-7.5``), the region's lowest and highest edge in both orders (``optimise-10.7``), and a missing or garbled sample, which fails (``optimise-6.1``).

Coverage
--------

The index search covers the region in two ways.

1. Every band should hold at least three simulated slews strictly inside it. Where a band holds fewer, the flow adds the geometric midpoints of the slews that span it, at every candidate load, in a band deck, and then finds the bands again on all slews. A band whose upper edge is the last slew of the range is a knee at the range end, and two simulated slews strictly inside it besides the end slew cover it, so it does not count as short. It still gets midpoints while it holds fewer than three. A band that starts at the first slew needs three. At most two band decks are run for an arc. A band that is still short after that is counted per arc in the ``short_bands`` column of ``results.tsv``, the width of the arc's narrowest short band in e-folds is given in ``short_band_efolds``, and the arc stands on ``signoff/pending`` as ``bands:<profile>:<corner>:<arc>``, with the count of loads as the first word of its reason. ``bin/geknee check bands`` fails when an arc with a short band is not listed with its count, or when a row stands for an arc without one. The search goes on with the slews it has. The ``knee_loads`` column counts the loads whose band is a knee at the range end.
2. The optimiser starts index_1 with the two ends of the range and the median critical slew, when the arc has one.

The band midpoints join the candidates, so the optimiser can choose them and the aim is checked at them. ``results.tsv`` gives each arc's region.

In the ``ci`` profile the lattice is the candidates, and every band is at least one lattice step wide, because a stretch that holds half the bend alone is taken whole. The first band deck puts midpoints on the edges of such a band and the second puts quarter points inside it, so it holds three slews after two band decks, and a wider band holds them after one. A band can therefore stay short only where the candidates are not the lattice, as in the ``study`` profile.

Short bands
-----------

The table compares three definitions over the whole ``ci`` list at tt_025C_1v80, each in a CI run on a fresh clone with an empty cache: the peak of s times the second divided difference (commit d38a5aa), the total bend of first differences over every simulated slew (commit 88f9075) and the lattice of this guide (commit 834c9c8).

==========================================  ===============  ===============  ===============
Figure                                      Peak (d38a5aa)   Total bend       Lattice
                                                             (88f9075)        (834c9c8)
==========================================  ===============  ===============  ===============
Arcs with a short band                      11               2                0
Loads with a short band                     63               2                0
Band decks and their points                 56, 2,256        50, 2,508        132, 7,332
Band-deck points of clkinv_8 and fa_1       576              96               1,728
==========================================  ===============  ===============  ===============

No band stays short, and the band decks cost almost three times the points. On the first decks alone, 485 of the 836 loads with a ramp have a short band (counted on the cached first decks of the same deck text by a scratch script, not committed): 175 bands span two lattice steps once rounded, with one slew inside, and 310 span three steps, with two inside. Another 67 of three steps are knees at the range end, which two slews cover, and 284 span four steps or five. Every arc gets a first band deck (71 decks, 4,452 points), and the bands of two steps need the second (61 decks, 2,880 points). The allowance removes most of the bend at the smallest slews, where the lattice is finest, so what is left gathers in fewer stretches and the bands are narrower in steps. The region of every fa_1 arc now starts at 0.0975 ns or above and reaches 1.5 ns.

Convergence
-----------

A definition is accepted only when its band stays in place as slews are added and as the deck's settings tighten. The report *Band convergence* (written by ``reports/band_convergence.tcl``) holds the band that the flow finds on the ``ci`` slews, the candidates with the midpoints of the flow's own band decks, to two tests, at every candidate load of the 19 arcs of clkinv_8 and fa_1.

1. Shifted lattices. A dense deck an arc runs 64 geometric slews at the candidate loads. On them the half-bend point is found with the lattice shifted by a quarter, a half and three quarters of a step, each shifted lattice keeping both range ends. All three must lie within half a lattice step, in ln s, of the band on the ``ci`` slews. Half a step is the lattice's own resolution, and a band that reaches a range end has its half-bend point near its inner edge, so a point just outside such a band is no disagreement.
2. Reference settings. At the three heaviest candidate loads of each arc, the 12 lattice slews are simulated with the reference settings of the numerics study (a maximum step of 0.1 ps). The band found on them must overlap the band on the ``ci`` slews.

A load with a ramp on one grid and not on the other sits near the floor of 0.02 and is counted apart, with its totals. The committed report comes from the generator's run at commit ae5eebe with a clean tree, with the 8 candidate loads of the ``ci`` profile and trtol=0.05. It ran 93 decks and took 36 reference decks from the cache, which a scratch run of the same deck builder had simulated that day. The cache keys each deck by its text, so the report reads the same decks.

========================  ======================  ======  ======  ====================  =================
Test                      Loads with a ramp on    Pass    Fail    Ramp on one grid      No ramp on
                          both grids                              only                  either
========================  ======================  ======  ======  ====================  =================
Shifted lattices          138                     138     0       7                     7
Reference settings        50                      50      0       0                     7
========================  ======================  ======  ======  ====================  =================

The lattice definition is therefore accepted by both tests, and ``geknee:band-convergence`` has left the pending list. The seven loads with a ramp on one grid only are the heaviest load (0.15565 pF) of seven fa_1 SUM arcs, whose totals lie between 0.013 and 0.032. The totals of the shifted lattices are a median 1.00 times those of the ``ci`` slews at the loads that pass (0.70 to 1.14), so the bend no longer grows as slews are added. The run of commit b7d3b98, with 12 candidate loads and trtol=0.03, passed 213 of 213 and 50 of 50 loads. Under the total bend of every simulated slew the dense total was a median 2.68 times the ``ci`` total at the loads whose bands lay apart (see Other definitions).

Other definitions
-----------------

Before the lattice, the bend was the change of slope across every simulated slew, with the allowance left out (commits 747b33a to 6385a9f). Where the slope turns one way only the bends add up to the change of slope over the range whatever the slews, but measurement noise of size e adds about 2e/h at a slew with spacing h. In that definition's convergence report, at commit de0c545, its band on the ``ci`` slews and the band on 64 dense slews overlapped at 160 of 228 loads and lay apart at 68. At every one of the 68 the dense band lay between 0.01 and 0.118 ns, where neighbouring dense delays differ by about 1 ps or less, and the dense total bend was a median 2.68 times that of the ``ci`` slews. The earlier peak of s times the second divided difference lay apart at 89 loads on the same decks. Both are gone from the optimiser, and their figures stay here with the runs that made them.

The first plan measured the bend as the distance of a delay from the chord of its neighbours, divided by the delay at that point. That figure grows with the width of the interval, so on a geometric grid it favours the widest intervals. The second divided difference alone, over one fixed delay per load, does not depend on the spacing, but on a geometric axis it grows as 1/s² and so favours the smallest slews. The flow then used s times the second divided difference, the change of the slope per e-fold of slew, with the critical ramp at the slew of greatest bend and the band as the run of neighbouring slews whose bend is at least half the greatest, widened by one slew on each side.

The table compares the first three on the clkinv_8 and fa_1 arcs of the ``ci`` run of 2026-12-19 at commit 20572f9 (12 candidates per axis, 228 loads in all). The comparison script read that run's cached decks and was not committed.

=========================================  ===================  ===================  ====================
Figure                                     Chord over delay     Second difference    Slope per e-fold
=========================================  ===================  ===================  ====================
Critical slews on the candidates (ns)      0.951 only           0.0158 to 0.154      0.0158 to 0.951
Most common critical slew                  0.951 (228 loads)    0.0158 (201 loads)   0.243 (80 loads)
Loads whose critical slew moved when the   11                   83                   67
run's band midpoints were added
=========================================  ===================  ===================  ====================

Under the slope per e-fold, a load whose knee is sharp kept a short band as band decks were added, through five of them in the run below. Each deck halves the intervals around the knee, the bend at the knee grows on the finer slews, and its neighbours fall under half of it, so the band narrows again to one interval on each side of the peak, with one slew inside it. The table comes from a scratch run on 2026-12-20 of the first decks and band decks of commit ede04d3's flow, with the coverage rule of commit 7c11f34 in place of its own and the limit raised to five, on clkinv_8 and fa_1 in the ``ci`` profile at tt_025C_1v80. The script was not committed.

======================  ===============  ===============  ====================
Band decks run          Arcs with a      Loads with a     Points of the band
                        short band       short band       decks run so far
======================  ===============  ===============  ====================
0                       8                32               0
1                       7                25               276
2 (the flow's limit)    7                40               576
3                       7                49               1,044
4                       7                44               1,764
5                       7                48               2,748
======================  ===============  ===============  ====================
