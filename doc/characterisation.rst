.. written by python -m plmuller.char.budget at commit 3640fb57c8fc

Characterisation budget
=======================

The characteriser prints the count of its runs and points and their CPU time for each cell and
corner. The figures below were read from the results of the last characterisation of the
listed cells, read at commit 3640fb57c8fc, and the whole library of the plan is projected
from them, cell by cell, from the arc lists that each cell's function gives.

Measured
--------

========  ===============  ====  ======  =====
cell      corner           runs  points  CPU s
========  ===============  ====  ======  =====
c2_1      typ_1p20V_25C    17    307     39.6
c2_1      slow_1p08V_125C  17    311     39.7
c2_1      fast_1p32V_m40C  18    312     37.7
c2r_1     typ_1p20V_25C    26    666     105.6
c2r_1     slow_1p08V_125C  26    658     106.9
c2r_1     fast_1p32V_m40C  26    666     91.2
c2asym_1  typ_1p20V_25C    15    323     31.5
c2asym_1  slow_1p08V_125C  15    305     28.1
c2asym_1  fast_1p32V_m40C  15    305     27.3
mutex_1   typ_1p20V_25C    22    494     137.3
mutex_1   slow_1p08V_125C  22    494     153.8
mutex_1   fast_1p32V_m40C  22    488     121.8
========  ===============  ====  ======  =====

CPU time a point, by kind of run, over the measured runs: arc 0.175 s, calibration 0.976 s, leakage 0.071 s, lone 0.114 s.
An arc side state took 60.4 points with the lines added at sharp bends.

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
c2_1              298              2.7
c2_2              298              2.7
c2asym_1          284              2.6
c2r_1             637              5.3
c3_1              614              4.8
hs_1              637              5.3
mutex_1           511              4.6
detff_c_1         1122             13.3
detff_hc_1        1122             13.3
characterisation                   54.7
================  ===============  =======

Against the rest of the plan's budget, in serial minutes and CPU-minutes. The make block row
is recounted from the interim block's runs, which took 45 to 57 s on two cores.

=====================================================  ==========  =======
step                                                   serial min  CPU-min
=====================================================  ==========  =======
set-up, pytest, GDS, CDL, LEF, extraction              4           2
drive floor, make's study and signoff's benches        0           4
PCell gallery and its signoff run                      1           1
make block                                             1           0
mutex bench: 3 nominal runs, 90 mismatch samples       0           12.5
signoff run, whole, with faults and the other benches  1           30
characterisation, whole library                        0           54.7
total                                                  7           104.2
=====================================================  ==========  =======

On 2 cores that is 7 + 104.2 / 2 = 59.1 minutes against a limit of 60, so the projection fits.
