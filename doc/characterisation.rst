.. written by python -m plmuller.char.budget at commit 4bf9ef2b32fb

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit 4bf9ef2b32fb, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

====  ===============  ====  ======  =====
cell  corner           runs  points  CPU s
====  ===============  ====  ======  =====
c2_1  typ_1p20V_25C    18    312     51.1
c2_1  slow_1p08V_125C  18    306     52.4
c2_1  fast_1p32V_m40C  18    316     51.1
====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.172 s, calibration 0.879 s, leakage 0.088 s, lone 0.094 s.
An arc side state took 61.3 points with the lines added at sharp bends.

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
c2_1              301              2.6
c2_2              301              2.6
c2asym_1          287              2.5
c2r_1             645              5.2
c3_1              620              4.6
hs_1              645              5.2
mutex_1           519              4.6
detff_c_1         1122             11.3
detff_hc_1        1122             11.3
characterisation                   49.7
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes:

===========================================  ==========  =======
step                                         serial min  CPU-min
===========================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction    4           2
make block                                   5           0
mutex balance bisection                      0           6
signoff run, whole, with faults and benches  1           30
characterisation, whole library              0           49.7
total                                        10          87.7
===========================================  ==========  =======

On 2 cores that is 10 + 87.7 / 2 = 53.9 minutes against a limit of 60, so the projection fits.
