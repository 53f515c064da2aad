.. written by python -m plmuller.char.budget at commit 0a95172b098b

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit 0a95172b098b, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

====  ===============  ====  ======  =====
cell  corner           runs  points  CPU s
====  ===============  ====  ======  =====
c2_1  typ_1p20V_25C    18    308     54.4
c2_1  slow_1p08V_125C  18    304     51.6
c2_1  fast_1p32V_m40C  18    308     48.4
====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.170 s, calibration 0.831 s, leakage 0.082 s, lone 0.119 s.
An arc side state took 60.2 points with the lines added at sharp bends.

Projection
----------

Each cell at 3 corners, in CPU-minutes. The flip-flops follow the plan's run list
(clock-to-Q 98 points and 8 constraint tables of 16 points at about 8 transients). A
clock-to-Q point is costed as a C-element arc point and a constraint transient, whose output
is lightly loaded, as a lone input edge, each at twice the C-element's cost, because a
flip-flop netlist is about three times larger.

================  ===============  =======
cell              points a corner  CPU-min
================  ===============  =======
c2_1              297              2.6
c2_2              297              2.6
c2asym_1          283              2.5
c2r_1             635              5.2
c3_1              613              4.8
hs_1              635              5.2
mutex_1           509              4.5
detff_c_1         1122             13.8
detff_hc_1        1122             13.8
characterisation                   55.0
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes:

===========================================  ==========  =======
step                                         serial min  CPU-min
===========================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction    4           2
make block                                   5           0
mutex balance bisection                      0           6
signoff run, whole, with faults and benches  1           30
characterisation, whole library              0           55.0
total                                        10          93.0
===========================================  ==========  =======

On 2 cores that is 10 + 93.0 / 2 = 56.5 minutes against a limit of 60, so the projection fits.
