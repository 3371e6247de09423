Critical input ramp
===================

The slides of *Non-Linear Delay Table Optimization* mark a critical input ramp but never define it. Geknee defines it as the region where the slope of delay against input slew changes most, measured so that the region stays in place as slews are added, and makes the index search cover that region.

Definition
----------

At one load c, take the simulated slews s(0) < s(1) < ... < s(n) and a delay table D. The slope of interval k is

   m(k) = (D(k+1) - D(k)) / (s(k+1) - s(k))

and the bend at an inner slew s(k) is the change of slope across it,

   b(k) = | m(k) - m(k-1) |

in ns per ns. The arc's bend at s(k) is the larger of the values for cell_rise and cell_fall. The change of slope happens between the middles of the two intervals, so b(k) is spread evenly in ln s from the geometric midpoint of s(k-1) and s(k) to that of s(k) and s(k+1). The total bend T of the load is the sum of all b(k). A load whose total bend is under 0.02 has a straight delay against slew and no critical ramp.

1. The critical input ramp of a load is the simulated slew nearest, in ln s, to the point below which half of T lies. Equal distances go to the lower slew. Only a simulated slew can start an index.
2. The critical band of a load is the shortest stretch of ln s that holds half of T, with each edge rounded outward to the nearest simulated slew. The bend lies only between interval middles, so a band that reaches the middle of the first or last interval is rounded to the range end, and the rule for a knee at the range end then applies. Equal widths go to the lower stretch.
3. The arc's critical region runs from the lowest to the highest band edge over all loads. The median critical slew is the lower median of the ramps over the loads that have one.

Where the slope turns one way only, as it does across a knee, the bends add up to the change of slope over the range whatever the slews, and an added slew only moves bend between its neighbours. A kink of slope 0.25 at 2 ns bends by 0.25 on the half-ns grid and on the same grid with 1.73 and 2.24 ns added (``optimise-6.2``). Measurement noise of size e adds about 2e/h at a slew with spacing h, which is where this definition meets its limit (see Convergence).

The optimiser suite holds the cases: a knee on a geometric axis (``optimise-3.6``), a total just under and just past the floor (``optimise-3.7``), the half-bend point just below, at and just above the middle between two simulated slews (``optimise-3.8``), a band reaching each range end (``optimise-3.13``), a band that is not centred on the ramp (``optimise-3.14``), cell_rise and cell_fall each with the larger bend at a different slew, in both orders (``optimise-7.4`` and ``optimise-7.5``), and a missing or garbled sample, which fails (``optimise-6.1``).

Coverage
--------

The index search covers the region in two ways.

1. Every band should hold at least three simulated slews strictly inside it. Where a band holds fewer, the flow adds the geometric midpoints of the slews that span it, at every candidate load, in a band deck, and then finds the bands again on all slews. A band whose upper edge is the last slew of the range is a knee at the range end, and two simulated slews strictly inside it besides the end slew cover it, so it does not count as short. It still gets midpoints while it holds fewer than three. A band that starts at the first slew needs three. At most two band decks are run for an arc. A band that is still short after that is counted per arc in the ``short_bands`` column of ``results.tsv``, the width of the arc's narrowest short band in e-folds is given in ``short_band_efolds``, and the arc stands on ``signoff/pending`` as ``bands:<profile>:<corner>:<arc>``, with the count of loads as the first word of its reason. ``bin/geknee check bands`` fails when an arc with a short band is not listed with its count, or when a row stands for an arc without one. The search goes on with the slews it has. The ``knee_loads`` column counts the loads whose band is a knee at the range end.
2. The optimiser starts index_1 with the two ends of the range and the median critical slew, when the arc has one.

The band midpoints join the candidates, so the optimiser can choose them and the aim is checked at them. ``results.tsv`` gives each arc's region.

Two band decks give a quarter of the candidate step, 0.114 e-fold with 12 candidates across 0.01 to 1.5 ns. A band three quarter steps wide with its edges on simulated slews, 0.342 e-fold, therefore holds two slews inside and stays short.

Short bands
-----------

The table compares the two definitions over the whole ``ci`` list at tt_025C_1v80, in the CI runs of commit d38a5aa (the earlier definition) and commit 88f9075 (this one), each on a fresh clone with an empty cache.

==========================================  =====================  =====================
Figure                                      Earlier (d38a5aa)      Total bend (88f9075)
==========================================  =====================  =====================
Arcs with a short band                      11                     2
Loads with a short band                     63                     2
Band decks and their points                 56 decks, 2,256        50 decks, 2,508
Band-deck points of clkinv_8 and fa_1       576                    96
==========================================  =====================  =====================

The two arcs still short are nand2_1 A to Y and B to Y, each at one load, with bands of 0.342 e-fold at the smallest slews (0.0112 to 0.0158 ns at 0.0983 pF and 0.0126 to 0.0177 ns at 0.167 pF). The bands are wider under this definition, so fewer stay short and fewer arcs need a band deck (35 against 44 in the first round). A wide band that is short spans more intervals, though, and each of them gets a midpoint, so the band-deck points of the whole list grew by 252, most of it on o311ai_2 (1,056 points against 612). clkinv_8 needs one band deck of 96 points and fa_1 none, where they needed 144 and 432 points.

Convergence
-----------

A definition is accepted only when the band that the flow finds on the ``ci`` slews (the candidates and the band midpoints) and the band found on dense slews at the same load overlap. The report *Band convergence* (``reports/band_convergence.md``, written by ``reports/band_convergence.tcl``) runs a deck of 64 geometric slews at the 12 candidate loads of each of the 19 arcs of clkinv_8 and fa_1 through the pool and the cache, and compares the bands of both definitions, each on the ``ci`` slews that its own band decks build. Two bands overlap when they share a stretch of slew. The committed report comes from the generator's run at commit de0c545 with a clean tree, which took every deck from the cache. The generator's first run had simulated them, on the tree of commit d38a5aa with this definition's code not yet committed (19 ngspice runs of 768 points, 1,065 s on 4 jobs), and the cache keys each deck by its text, so both runs read the same decks.

=====================================  ============  =========  =======
Definition                             Loads         Overlap    Apart
=====================================  ============  =========  =======
Total bend (this one)                  228           160        68
Peak of s x second difference          228           139        89
=====================================  ============  =========  =======

Every load had a ramp on both grids. The total-bend definition is therefore not accepted by its own rule: at 68 loads the bands lie apart, and those loads are listed in the report and stand on ``signoff/pending`` as ``geknee:band-convergence``. They are three loads of clkinv_8 (0.0774, 0.159 and 0.327 pF), the two heaviest candidate loads of five of the six fa_1 COUT arcs, and five to seven loads of nine of the twelve fa_1 SUM arcs. At every one of them the dense band lies between 0.01 and 0.118 ns, where the dense spacing is 0.8 to 10 ps, and the band on the ``ci`` slews starts at 0.0975 ns or above. At those small slews neighbouring dense delays differ by about 1 ps or less, and the slopes of those intervals are noisy. At clkinv_8's load of 0.327 pF, for example, the steps of cell_rise between neighbouring dense slews below 0.03 ns grow from 0.37 to 1.0 ps, but not smoothly: 0.42 ps is followed by 0.39 ps and then 0.53 ps. Each such turn adds to the bend. On the 68 loads the dense grid's total bend is a median 2.68 times that of the ``ci`` slews, against 1.19 times on the loads whose bands overlap. The definition itself is as the plan states it, and a rule for the noise (a floor on the spacing, or on the step of delay that a slope may rest on) would be a change of the plan that this issue does not make.

Other definitions
-----------------

The first plan measured the bend as the distance of a delay from the chord of its neighbours, divided by the delay at that point. That figure grows with the width of the interval, so on a geometric grid it favours the widest intervals. The second divided difference alone, over one fixed delay per load, does not depend on the spacing, but on a geometric axis it grows as 1/s² and so favours the smallest slews. The flow then used s times the second divided difference, the change of the slope per e-fold of slew, with the critical ramp at the slew of greatest bend and the band as the run of neighbouring slews whose bend is at least half the greatest, widened by one slew on each side. The optimiser suite still holds that definition's cases (``optimise-9.1`` to ``optimise-9.7``), because the convergence report compares it.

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
