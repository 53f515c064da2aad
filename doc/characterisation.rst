.. written by python -m plmuller.char.budget at commit 1ec9ba17d099

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit 1ec9ba17d099, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

=====  ===============  ====  ======  =====
cell   corner           runs  points  CPU s
=====  ===============  ====  ======  =====
c2_1   typ_1p20V_25C    18    308     46.0
c2_1   slow_1p08V_125C  18    304     48.5
c2_1   fast_1p32V_m40C  18    308     43.8
c2r_1  typ_1p20V_25C    26    654     121.0
c2r_1  slow_1p08V_125C  26    646     119.0
c2r_1  fast_1p32V_m40C  25    637     110.3
=====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.183 s, calibration 0.836 s, leakage 0.063 s, lone 0.115 s.
An arc side state took 59.9 points with the lines added at sharp bends.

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
c2_1              295              2.7
c2_2              295              2.7
c2asym_1          281              2.6
c2r_1             633              5.4
c3_1              611              4.9
hs_1              633              5.4
mutex_1           507              4.7
detff_c_1         1122             13.5
detff_hc_1        1122             13.5
characterisation                   55.6
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes. The make block row
is recounted from the interim block's runs, which took 45 to 57 s on two cores.

===========================================  ==========  =======
step                                         serial min  CPU-min
===========================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction    4           2
make block                                   1           0
mutex balance bisection                      0           6
signoff run, whole, with faults and benches  1           30
characterisation, whole library              0           55.6
total                                        6           93.6
===========================================  ==========  =======

On 2 cores that is 6 + 93.6 / 2 = 52.8 minutes against a limit of 60, so the projection fits.
