.. written by python -m plmuller.char.budget at commit ca69679a929f

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit ca69679a929f, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

=====  ===============  ====  ======  =====
cell   corner           runs  points  CPU s
=====  ===============  ====  ======  =====
c2_1   typ_1p20V_25C    17    307     54.1
c2_1   slow_1p08V_125C  17    311     52.7
c2_1   fast_1p32V_m40C  18    312     51.5
c2r_1  typ_1p20V_25C    26    666     141.9
c2r_1  slow_1p08V_125C  26    658     151.7
c2r_1  fast_1p32V_m40C  26    666     133.2
=====  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.209 s, calibration 1.105 s, leakage 0.091 s, lone 0.144 s.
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
c2_1              302              3.2
c2_2              302              3.2
c2asym_1          288              3.1
c2r_1             647              6.5
c3_1              622              5.9
hs_1              647              6.5
mutex_1           521              5.6
detff_c_1         1122             16.8
detff_hc_1        1122             16.8
characterisation                   67.8
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes. The make block row
is recounted from the interim block's runs, which took 45 to 57 s on two cores.

===============================================  ==========  =======
step                                             serial min  CPU-min
===============================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction        4           2
drive floor, make's study and signoff's benches  0           4
PCell gallery and its signoff run                1           1
make block                                       1           0
mutex balance bisection                          0           6
signoff run, whole, with faults and benches      1           30
characterisation, whole library                  0           67.8
total                                            7           110.8
===============================================  ==========  =======

On 2 cores that is 7 + 110.8 / 2 = 62.4 minutes against a limit of 60, so the projection does not fit.
