.. written by python -m plmuller.study.sizing c2r_1

c2r_1 reset study
=================

c2r_1 is c2_1 with a reset. The majority gate's NMOS network stands on a footer node f,
which RESET_B joins to VSS through footer fingers, and RESET_B pulls s high through PMOS
devices beside the network, so that Q is cleared while RESET_B is low whatever A, B and Q
were. The footer is in series with every path that pulls s low, so it slows Q's rise; its
fingers take no switching energy of their own, because RESET_B stays high while the cell
works. Every figure on this page was made by ``python -m plmuller.study.sizing c2r_1`` at
commit 3640fb57c8fc, in 65 single-threaded ngspice runs, each in its own folder under
build/sizing/c2r_1, which took 100 s on 8 workers.

The bench is c2_1's (the c2_1 topology study, section "Bench") with RESET_B tied to VDD: A
and B through sg13g2_buf_1, Q into two sg13g2_inv_1, eight handshake events. Energies are in
fJ per output cycle and delays in ps, per input order.

Footer sweep
------------

The stack, the Q branch, the footer and the pull-ups 0.3 um wide in the NMOS strip and 0.44
um in the PMOS strip, as in c2_1, on the schematic netlist at typ_1p20V_25C. The footer
fingers and RESET_B pull-ups are swept at c2_1's output inverter (0.86/0.95 um), and the
chosen footer with each output inverter of c2_1's drawn grid. The drive columns give each Q
edge's worst slope over sg13g2_inv_1's on the drive bench, over every arc of the cell with
RESET_B's own. c2_1 itself gave 34.23 fJ per cycle, a rise of 149.6 ps and a fall of 166.0
ps on the same bench.

=================  =========  =======  ======  ======  =======  ============  ============  ============  ============  ==========  ==========  ====
footer / pull-ups  output     devices  E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  drive rise  drive fall  EDP
=================  =========  =======  ======  ======  =======  ============  ============  ============  ============  ==========  ==========  ====
1 / 1              0.86/0.95  14       26.76   8.02    34.78    204.9         202.9         173.0         173.8         1.66        1.51        6586
1 / 2              0.86/0.95  15       27.24   8.02    35.26    212.7         210.6         179.5         180.4         1.69        1.56        6931
2 / 1              0.86/0.95  15       26.72   8.02    34.74    179.6         177.3         172.0         173.4         1.55        1.51        6133
2 / 2              0.86/0.95  16       27.20   8.03    35.23    186.3         183.9         178.5         179.9         1.58        1.56        6451
3 / 1              0.86/0.95  16       26.70   8.03    34.73    171.4         169.0         171.5         173.2         1.52        1.51        5985
3 / 2              0.86/0.95  17       27.18   8.03    35.21    177.8         175.3         178.0         179.8         1.54        1.56        6294
2 / 1              0.6/0.9    15       25.31   8.02    33.34    169.0         166.7         173.4         174.7         1.59        1.85        5728
2 / 1              0.74/1.12  15       26.82   8.02    34.84    173.1         170.8         179.7         181.1         1.40        1.66        6171
2 / 1              0.86/1.24  15       27.87   8.02    35.90    177.9         175.5         183.3         184.8         1.33        1.54        6511
2 / 1              0.96/0.95  15       27.20   8.02    35.22    184.0         181.6         171.9         173.3         1.56        1.43        6293
2 / 1              0.96/1.24  15       28.37   8.02    36.39    182.1         179.6         183.0         184.6         1.34        1.45        6671
2 / 1              0.96/0.8   15       26.61   8.03    34.64    187.0         184.6         166.1         167.5         1.74        1.42        6138
2 / 1              0.96/1.1   15       27.80   8.02    35.82    182.6         180.1         177.6         179.1         1.43        1.44        6478
=================  =========  =======  ======  ======  =======  ============  ============  ============  ============  ==========  ==========  ====

c2r_1 takes 2 footer fingers and 1 pull-up. The second finger buys back 25.3 ps of Q's rise
at no cost in energy; a third would buy 8.2 ps more but needs a second break in the NMOS
strip, and a second pull-up loads s and slows both edges. The layout draws both fingers in
the NMOS strip beside the stack and the pull-up above the first of them. Of that footer's
variants within the drive floor, the least EDP has a 0.96/1.1 um output inverter, which
c2r_1 takes.

c2r_1's circuit description holds this point.

c2r_1 against c2_1
------------------

Both on the netlists that ``signoff extract`` wrote from their layouts. c2r_1 is 14 sites
(25.402 um2) wide and c2_1 11 sites (19.958 um2). Leakage is the mean static power over the
eight states of the handshake (the c2_1 topology study, section "Bench").

typ_1p20V_25C
~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  31.21   11.19   42.40    195.9         198.1         193.2         202.3         84.6       66.9       128.2
c2_1   28.00   11.29   39.30    153.3         157.1         172.0         178.9         77.0       62.0       95.3
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

slow_1p08V_125C
~~~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  24.68   8.87    33.55    328.0         332.7         308.3         322.1         132.9      104.3      592.5
c2_1   22.10   8.96    31.05    253.3         260.9         273.9         284.1         118.8      95.8       458.1
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

fast_1p32V_m40C
~~~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  39.11   13.72   52.83    130.2         131.1         122.3         128.2         57.7       45.3       270.1
c2_1   35.05   13.85   48.90    101.9         103.8         109.3         113.9         52.3       42.5       188.3
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

===============  =============  ==========  ==========
corner           E cycle ratio  rise ratio  fall ratio
===============  =============  ==========  ==========
typ_1p20V_25C    1.079          1.262       1.131
slow_1p08V_125C  1.081          1.275       1.134
fast_1p32V_m40C  1.080          1.263       1.125
===============  =============  ==========  ==========

Drive
-----

Both cells on the drive bench of the drive floor study (``python -m plmuller.study.drive``),
on their extracted netlists, with every arc and side state that moves Q, c2r_1's RESET_B
arcs included. The table gives the worst arc of each Q edge, its slope in ps/fF and the
slope over sg13g2_inv_1's at the same corner. The drive floor bounds the ratio by 1.5 at
typ_1p20V_25C.

===============  =====  ======  ============  =============  =====  =====================
corner           cell   Q edge  worst arc     side state     ps/fF  ratio to sg13g2_inv_1
===============  =====  ======  ============  =============  =====  =====================
typ_1p20V_25C    c2r_1  rise    RESET_B rise  A=1 B=1        3.89   1.378
typ_1p20V_25C    c2r_1  fall    B fall        A=0 RESET_B=1  3.15   1.405
typ_1p20V_25C    c2_1   rise    A rise        B=1            3.90   1.382
typ_1p20V_25C    c2_1   fall    B fall        A=0            3.17   1.416
slow_1p08V_125C  c2r_1  rise    RESET_B rise  A=1 B=1        6.19   1.407
slow_1p08V_125C  c2r_1  fall    B fall        A=0 RESET_B=1  5.04   1.350
slow_1p08V_125C  c2_1   rise    B rise        A=1            6.14   1.397
slow_1p08V_125C  c2_1   fall    B fall        A=0            5.07   1.360
fast_1p32V_m40C  c2r_1  rise    RESET_B rise  A=1 B=1        2.58   1.443
fast_1p32V_m40C  c2r_1  fall    B fall        A=0 RESET_B=1  2.07   1.381
fast_1p32V_m40C  c2_1   rise    A rise        B=1            2.57   1.438
fast_1p32V_m40C  c2_1   fall    B fall        A=0            2.10   1.402
===============  =====  ======  ============  =============  =====  =====================

Hand check
----------

The energy figures of c2r_1 are checked at typ_1p20V_25C on its extracted netlist as c2_1's
are (the c2_1 topology study, section "Hand checks"). Energies are in fJ over the handshake,
times in ps.

=============================  =====  =========  ==========  =====
quantity                       bench  reference  difference  limit
=============================  =====  =========  ==========  =====
load share of a rising Q       10.88  10.81      +0.6%       10%
load share of a falling Q      0.09   0.00       +0.9%       10%
pin energy over the handshake  22.37  20.23      +10.6%      20%
=============================  =====  =========  ==========  =====

=====  =====  ====  =====  ==============  ====  =============
event  input  Q     delay  waveform delay  slew  waveform slew
=====  =====  ====  =====  ==============  ====  =============
2      B      rise  195.9  195.9           84.6  84.6
4      A      fall  193.2  193.2           66.9  66.9
6      A      rise  198.1  198.1           84.6  84.6
8      B      fall  202.3  202.3           66.9  66.9
=====  =====  ====  =====  ==============  ====  =============
