Critical input ramp
===================

The slides of *Non-Linear Delay Table Optimization* mark a critical input ramp but never define it. Geknee defines it as the input slew at which cell delay bends most against slew, and makes the index search cover the region around it.

Definition
----------

For candidate slews s(i-1) < s(i) < s(i+1) at one load c, the bend of a delay table D at s(i) is

   B(i) = s(i) x | D2(i) |

where D2(i) is the second divided difference

   D2(i) = 2 [ (D(i+1) - D(i)) / (s(i+1) - s(i)) - (D(i) - D(i-1)) / (s(i) - s(i-1)) ] / (s(i+1) - s(i-1))

The arc's bend at (s(i), c) is the larger of the values for cell_rise and cell_fall. B is the change of the slope dD/ds per e-fold of slew, so it has no unit, it does not depend on the spacing of the grid, and it does not depend on the size of the delay. A delay that is flat at small slews and linear at large ones has its greatest bend at the knee between the two.

At each load, the critical input ramp is the slew of greatest bend. A load whose greatest bend is under 0.02 has a straight delay against slew and no critical ramp. The band of a load is the run of neighbouring slews whose bend is at least half the greatest value and which holds the critical ramp, widened by one slew on each side, because the bend at a slew describes the intervals on both sides of it. The arc's critical region runs from the lowest to the highest band edge over all loads. The median critical slew is the lower median over the loads that have one.

Coverage
--------

The index search covers the region in two ways.

1. Every band should hold at least three simulated slews strictly inside it. Where a band holds fewer, the flow adds the geometric midpoints of the slews that span it, at every candidate load, in a band deck, and then finds the bands again on all slews. A band whose upper edge is the last slew of the range is a knee at the range end, and two simulated slews strictly inside it besides the end slew cover it, so it does not count as short. It still gets midpoints while it holds fewer than three. A band that starts at the first slew needs three. At most two band decks are run for an arc. A band that is still short after that is counted per arc in the ``short_bands`` column of ``results.tsv``, and the arc stands on ``signoff/pending`` as ``bands:<profile>:<corner>:<arc>``, with the count of loads as the first word of its reason. ``bin/geknee check bands`` fails when an arc with a short band is not listed with its count, or when a row stands for an arc without one. The search goes on with the slews it has. The ``knee_loads`` column counts the loads whose band is a knee at the range end.
2. The optimiser starts index_1 with the two ends of the range and the median critical slew, when the arc has one.

The band midpoints join the candidates, so the optimiser can choose them and the aim is checked at them. ``results.tsv`` gives each arc's region.

Other definitions
-----------------

The first plan measured the bend as the distance of a delay from the chord of its neighbours, divided by the delay at that point. That figure grows with the width of the interval, so on a geometric grid it favours the widest intervals. The second divided difference alone, over one fixed delay per load, does not depend on the spacing, but on a geometric axis it grows as 1/s² and so favours the smallest slews. The table compares the three on the clkinv_8 and fa_1 arcs of the ``ci`` run of 2026-12-19 at commit 20572f9 (12 candidates per axis, 228 loads in all). The comparison script read that run's cached decks and was not committed.

=========================================  ===================  ===================  ====================
Figure                                     Chord over delay     Second difference    Slope per e-fold
=========================================  ===================  ===================  ====================
Critical slews on the candidates (ns)      0.951 only           0.0158 to 0.154      0.0158 to 0.951
Most common critical slew                  0.951 (228 loads)    0.0158 (201 loads)   0.243 (80 loads)
Loads whose critical slew moved when the   11                   83                   67
run's band midpoints were added
=========================================  ===================  ===================  ====================

Short bands
-----------

A load whose knee is sharp can keep a short band as band decks are added, and in the run below it did through five. Each deck halves the intervals around the knee, the bend at the knee grows on the finer slews, and its neighbours fall under half of it, so the band can narrow again to one interval on each side of the peak, with one slew inside it. The table comes from a scratch run on 2026-12-20 of the first decks and band decks of commit ede04d3's flow, with the coverage rule of commit 7c11f34 in place of its own and the limit raised to five, on clkinv_8 and fa_1 in the ``ci`` profile at tt_025C_1v80. The script was not committed. The count of short bands does not fall with more decks, so the flow keeps the limit of two and the arcs stand on the pending list.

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
