.. written by python -m plmuller.study.asym at commit 3640fb57c8fc

c2asym_1 sizing study
=====================

c2asym_1 holds Q on a node s = !(B & (A | Q)): B from VSS in series with A or Q, and B from
VDD beside A and Q in series, then an output inverter from s to Q. A is the plus input, so
only Q's rise waits on it. Every figure on this page was made by
``python -m plmuller.study.asym`` at commit 3640fb57c8fc, in 53 single-threaded ngspice
runs, each in its own folder under build/sizing/c2asym_1, which took 42 s on 8 workers.

The bench is the c2_1 topology study's (section "Bench"): A and B through sg13g2_buf_1, Q
into two sg13g2_inv_1, eight handshake events, energies in fJ per output cycle and delays in
ps. Its order of events is changed so that A falls before B, because B's fall alone clears
c2asym_1's Q; c2_1 follows the same order, so both cells run the same handshake. The drive
columns give each Q edge's worst slope over every arc and side state on the drive bench,
over sg13g2_inv_1's.

=====  =====  ====  =========
event  input  edge  Q
=====  =====  ====  =========
1      A      rise  held low
2      B      rise  rise
3      A      fall  held high
4      B      fall  fall
5      B      rise  held low
6      A      rise  rise
7      A      fall  held high
8      B      fall  fall
=====  =====  ====  =========

Sweep
-----

One NMOS and one PMOS width for the six devices of s, as c2_1's strips, and the output
inverter, on the schematic netlist at typ_1p20V_25C. c2_1 at its own sizes gave 34.22 fJ per
cycle, a rise of 149.6 ps and a fall of 166.0 ps on the same bench. The point chosen is the
least product of cycle energy and mean delay (EDP, fJ ps) within the drive floor.

=====  ===========  =========  ======  ======  =======  =====  =====  ==========  ==========  ====  ====
point  s NMOS/PMOS  output     E cell  E pins  E cycle  rise   fall   drive rise  drive fall  EDP   note
=====  ===========  =========  ======  ======  =======  =====  =====  ==========  ==========  ====  ====
p00    0.30/0.30    0.74/1.12  24.55   3.65    28.20    128.5  121.2  1.26        1.39        3521
p01    0.30/0.30    0.86/0.95  24.45   3.65    28.10    134.2  115.2  1.42        1.25        3503
p02    0.30/0.30    0.96/1.10  25.49   3.65    29.14    136.4  119.3  1.29        1.19        3726
p03    0.30/0.36    0.74/1.12  25.02   3.97    28.99    132.9  110.2  1.27        1.34        3524
p04    0.30/0.36    0.86/0.95  24.91   3.97    28.89    138.6  104.6  1.43        1.20        3512
p05    0.30/0.36    0.96/1.10  25.95   3.97    29.92    140.8  107.9  1.30        1.13        3720
p06    0.30/0.40    0.74/1.12  25.33   4.19    29.52    135.8  104.4  1.28        1.31        3546
p07    0.30/0.40    0.86/0.95  25.22   4.19    29.41    141.5  99.1   1.43        1.17        3538
p08    0.30/0.40    0.96/1.10  26.26   4.19    30.45    143.7  101.9  1.30        1.10        3738
p09    0.30/0.44    0.74/1.12  25.64   4.41    30.05    138.6  99.7   1.28        1.29        3581
p10    0.30/0.44    0.86/0.95  25.53   4.41    29.94    144.5  94.5   1.44        1.14        3576
p11    0.30/0.44    0.96/1.10  26.57   4.40    30.97    146.6  96.9   1.31        1.07        3771
p12    0.36/0.40    0.74/1.12  25.93   4.59    30.52    125.5  108.6  1.24        1.32        3573
p13    0.36/0.40    0.86/0.95  25.83   4.59    30.41    131.1  103.2  1.40        1.18        3563
p14    0.36/0.40    0.96/1.10  26.85   4.59    31.44    132.4  105.9  1.26        1.11        3747
=====  ===========  =========  ======  ======  =======  =====  =====  ==========  ==========  ====  ====

The point chosen has s devices of 0.30/0.30 um and an output inverter of 0.86/0.95 um.
c2asym_1's circuit description holds this point.

c2asym_1 against c2_1
---------------------

Both on the netlists that ``signoff extract`` wrote from their layouts. c2asym_1 is 9 sites
(16.330 um2) wide and c2_1 11 sites (19.958 um2). Leakage is the mean static power over the
states after the eight events. Rises are at events 2 (B last) and 6 (A last), falls at
events 4 and 8 (B last in both).

typ_1p20V_25C
~~~~~~~~~~~~~

========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
cell      E cell  E pins  E cycle  rise, B last  rise, A last  fall 4  fall 8  slew rise  slew fall  drive rise  drive fall  leakage pW
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
c2asym_1  26.15   6.01    32.16    145.3         129.6         126.7   126.7   76.9       51.1       1.386       1.228       81.7
c2_1      28.24   11.27   39.51    153.3         157.1         178.9   178.9   77.0       62.0       1.382       1.416       96.6
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========

slow_1p08V_125C
~~~~~~~~~~~~~~~

========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
cell      E cell  E pins  E cycle  rise, B last  rise, A last  fall 4  fall 8  slew rise  slew fall  drive rise  drive fall  leakage pW
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
c2asym_1  20.61   4.79    25.40    240.5         213.8         204.0   204.0   118.8      78.7       1.400       1.191       395.3
c2_1      22.28   8.94    31.22    253.3         260.9         284.1   284.1   118.8      95.8       1.397       1.360       451.0
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========

fast_1p32V_m40C
~~~~~~~~~~~~~~~

========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
cell      E cell  E pins  E cycle  rise, B last  rise, A last  fall 4  fall 8  slew rise  slew fall  drive rise  drive fall  leakage pW
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========
c2asym_1  32.73   7.28    40.01    96.3          86.2          80.7    80.7    52.4       35.8       1.441       1.222       158.4
c2_1      35.36   13.83   49.18    101.9         103.8         113.9   113.9   52.3       42.5       1.438       1.402       191.1
========  ======  ======  =======  ============  ============  ======  ======  =========  =========  ==========  ==========  ==========

===============  =============  ==========  ==========
corner           E cycle ratio  rise ratio  fall ratio
===============  =============  ==========  ==========
typ_1p20V_25C    0.814          0.925       0.708
slow_1p08V_125C  0.813          0.922       0.718
fast_1p32V_m40C  0.813          0.928       0.708
===============  =============  ==========  ==========

The drive ratios at the slow and fast corners are over sg13g2_inv_1's at the same corner;
the drive floor bounds them by 1.5 at typ_1p20V_25C only.
