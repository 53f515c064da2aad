.. written by python -m plmuller.char.budget at commit cf7b75923f60

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit cf7b75923f60, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

=====  ===============  ====  ======  =====
cell   corner           runs  points  CPU s
=====  ===============  ====  ======  =====
c2_1   typ_1p20V_25C    17    309     49.0
c2_1   slow_1p08V_125C  17    315     52.1
c2_1   fast_1p32V_m40C  18    312     50.4
c2r_1  typ_1p20V_25C    26    666     141.1
c2r_1  slow_1p08V_125C  26    658     145.9
c2r_1  fast_1p32V_m40C  26    656     128.2
=====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.204 s, calibration 1.035 s, leakage 0.081 s, lone 0.136 s.
An arc side state took 61.5 points with the lines added at sharp bends.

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
c2_1              302              3.1
c2_2              302              3.1
c2asym_1          288              3.0
c2r_1             646              6.3
c3_1              621              5.7
hs_1              646              6.3
mutex_1           520              5.5
detff_c_1         1122             15.9
detff_hc_1        1122             15.9
characterisation                   64.9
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
characterisation, whole library                  0           64.9
total                                            6           106.9
===============================================  ==========  =======

On 2 cores that is 6 + 106.9 / 2 = 59.4 minutes against a limit of 60, so the projection fits.
