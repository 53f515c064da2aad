.. written by python -m plmuller.char.budget at commit 37f21f3b7d13

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit 37f21f3b7d13, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

=====  ===============  ====  ======  =====
cell   corner           runs  points  CPU s
=====  ===============  ====  ======  =====
c2_1   typ_1p20V_25C    17    307     56.6
c2_1   slow_1p08V_125C  17    315     59.1
c2_1   fast_1p32V_m40C  18    312     56.0
c2r_1  typ_1p20V_25C    26    666     169.2
c2r_1  slow_1p08V_125C  26    658     168.4
c2r_1  fast_1p32V_m40C  26    660     156.1
=====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.248 s, calibration 1.027 s, leakage 0.084 s, lone 0.139 s.
An arc side state took 61.6 points with the lines added at sharp bends.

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
c2_1              302              3.7
c2_2              302              3.7
c2asym_1          288              3.6
c2r_1             646              7.4
c3_1              621              6.6
hs_1              646              7.4
mutex_1           520              6.5
detff_c_1         1122             16.7
detff_hc_1        1122             16.7
characterisation                   72.3
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes. The make block row
is recounted from the interim block's runs, which took 45 to 57 s on two cores.

===============================================  ==========  =======
step                                             serial min  CPU-min
===============================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction        4           2
drive floor, make's study and signoff's benches  0           4
make block                                       1           0
mutex balance bisection                          0           6
signoff run, whole, with faults and benches      1           30
characterisation, whole library                  0           72.3
total                                            6           114.3
===============================================  ==========  =======

On 2 cores that is 6 + 114.3 / 2 = 63.1 minutes against a limit of 60, so the projection does not fit.
