.. written by python -m plmuller.study.sizing c2r_1

c2r_1 reset study
=================

c2r_1 is c2_1 with a reset. The majority gate's NMOS network stands on a footer node f,
which RESET_B joins to VSS through footer fingers, and RESET_B pulls s high through PMOS
devices beside the network, so that Q is cleared while RESET_B is low whatever A, B and Q
were. The footer is in series with every path that pulls s low, so it slows Q's rise; its
fingers take no switching energy of their own, because RESET_B stays high while the cell
works. Every figure on this page was made by ``python -m plmuller.study.sizing c2r_1`` at
commit 1ec9ba17d099, in 21 single-threaded ngspice runs, each in its own folder under
build/sizing/c2r_1, which took 28 s on 8 workers.

The bench is c2_1's (the c2_1 topology study, section "Bench") with RESET_B tied to VDD: A
and B through sg13g2_buf_1, Q into two sg13g2_inv_1, eight handshake events. Energies are in
fJ per output cycle and delays in ps, per input order.

Footer sweep
------------

Every device 0.3 um wide in the NMOS strip and 0.3 um in the PMOS strip, as in c2_1, on the
schematic netlist at typ_1p20V_25C. The first column gives the footer fingers and the
RESET_B pull-ups. c2_1 itself gave 26.62 fJ per cycle, a rise of 156.7 ps and a fall of
182.2 ps on the same bench.

=================  =======  ======  ======  =======  ============  ============  ============  ============  ====
footer / pull-ups  devices  E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  EDP
=================  =======  ======  ======  =======  ============  ============  ============  ============  ====
1 / 1              14       20.35   6.63    26.98    195.1         196.9         188.7         191.9         5245
1 / 2              15       20.67   6.63    27.30    201.5         203.1         196.5         199.9         5502
2 / 1              15       20.33   6.64    26.97    177.6         178.3         187.2         191.3         4984
2 / 2              16       20.65   6.64    27.29    182.9         183.5         195.1         199.3         5224
3 / 1              16       20.32   6.64    26.96    171.9         172.3         186.6         191.0         4899
3 / 2              17       20.64   6.64    27.28    176.9         177.3         194.4         199.1         5134
=================  =======  ======  ======  =======  ============  ============  ============  ============  ====

c2r_1 takes 2 footer fingers and 1 pull-up. The second finger buys back 18.6 ps of Q's rise
at no cost in energy; a third would buy 5.9 ps more but needs a second break in the NMOS
strip, and a second pull-up loads s and slows both edges. The layout draws both fingers in
the NMOS strip beside the stack and the pull-up above the first of them.

c2r_1's circuit description holds this point.

c2r_1 against c2_1
------------------

Both on the netlists that ``signoff extract`` wrote from their layouts. c2r_1 is 14 sites
(25.402 um2) wide and c2_1 10 sites (18.144 um2). Leakage is the mean static power over the
eight states of the handshake (the c2_1 topology study, section "Bench").

typ_1p20V_25C
~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  25.49   10.18   35.66    223.6         225.8         244.6         260.9         180.2      119.8      61.7
c2_1   23.05   10.27   33.33    178.0         182.1         208.9         221.5         167.7      108.9      41.6
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

slow_1p08V_125C
~~~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  20.15   8.09    28.23    368.2         372.7         402.6         428.5         279.3      194.0      245.7
c2_1   18.17   8.16    26.33    289.2         297.2         342.5         362.4         258.8      176.3      190.5
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

fast_1p32V_m40C
~~~~~~~~~~~~~~~

=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell   E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
c2r_1  31.73   12.45   44.18    146.9         147.9         153.2         163.4         118.8      81.1       140.1
c2_1   28.78   12.56   41.34    116.7         118.9         131.6         139.7         110.3      74.2       77.6
=====  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

===============  =============  ==========  ==========
corner           E cycle ratio  rise ratio  fall ratio
===============  =============  ==========  ==========
typ_1p20V_25C    1.070          1.240       1.178
slow_1p08V_125C  1.072          1.254       1.182
fast_1p32V_m40C  1.069          1.244       1.170
===============  =============  ==========  ==========

Hand check
----------

The energy figures of c2r_1 are checked at typ_1p20V_25C on its extracted netlist as c2_1's
are (the c2_1 topology study, section "Hand checks"). Energies are in fJ over the handshake,
times in ps.

=============================  =====  =========  ==========  =====
quantity                       bench  reference  difference  limit
=============================  =====  =========  ==========  =====
load share of a rising Q       11.00  10.81      +1.8%       10%
load share of a falling Q      0.21   0.00       +2.0%       10%
pin energy over the handshake  20.35  18.32      +11.1%      20%
=============================  =====  =========  ==========  =====

=====  =====  ====  =====  ==============  =====  =============
event  input  Q     delay  waveform delay  slew   waveform slew
=====  =====  ====  =====  ==============  =====  =============
2      B      rise  223.6  223.6           180.2  180.2
4      A      fall  244.6  244.6           119.8  119.8
6      A      rise  225.8  225.8           180.1  180.1
8      B      fall  260.9  260.9           119.8  119.8
=====  =====  ====  =====  ==============  =====  =============
