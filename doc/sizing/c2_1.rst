.. written by python -m plmuller.study.sizing c2_1

c2_1 topology study
===================

c2_1 is the conventional static C-element: a majority gate onto the node s, whose output
inverter drives Q and whose Q branch holds s while A and B disagree. It was chosen from four
topologies, every device at L 0.13, against a C-element of kit cells (Q = NAND(NAND(A, B),
O21AI(A, B, Q)), two sg13g2_nand2_1 and one sg13g2_o21ai_1). Every figure on this page was
made by ``python -m plmuller.study.sizing c2_1`` at commit 1ec9ba17d099, in 131
single-threaded ngspice runs, each in its own folder under build/sizing/c2_1, which took 78
s on 8 workers.

Bench
-----

The bench is benches/c2_sizing.sp.j2. A and B are driven by sg13g2_buf_1 cells on a supply
of their own, each fed from an ideal ramp of 50 ps, and Q drives the inputs of two
sg13g2_inv_1, whose supply is not counted. The handshake has eight events 1 ns apart, so
that each input is the later one once for each edge of Q. The largest time step is 2 ps.

=====  =====  ====  =========
event  input  edge  Q
=====  =====  ====  =========
1      A      rise  held low
2      B      rise  rise
3      B      fall  held high
4      A      fall  fall
5      B      rise  held low
6      A      rise  rise
7      A      fall  held high
8      B      fall  fall
=====  =====  ====  =========

Cell energy is the charge drawn from the cell's VDD times the supply over the eight events,
given per output cycle (one rise and one fall of Q). Pin energy is the energy of the buffer
supply less that of two unloaded twin buffers fed from the same ramps, per output cycle. The
figure of merit is the cycle energy (cell plus pins) times the mean delay, the mean of the
rise and fall delays, each the slower of its two input orders. Delay is taken from the later
input at 50% to Q at 50%, and the slew of Q from 20% to 80%. Leakage is the mean static
power of the cell over the eight states of the handshake, from a DC operating point of each
state (benches/c2_leakage.sp.j2, one copy of the cell a state, Q set by a nodeset). A 1 ms
transient hold from that point is the second simulation: each state must keep Q within 10%
of its rail and draw within 5% of its operating-point current over the last tenth of the
hold. Every point must switch Q to within 10% of its rail and hold it there while one input
changes.

Topologies
----------

=============  =============================================================================================  =======  =======
topology       structure                                                                                      devices  ratioed
=============  =============================================================================================  =======  =======
weak_feedback  weak feedback: a forward inverter and a weak stacked inverter hold s                           11       yes
output_keeper  weak feedback from the output: the output inverter drives a weak stacked inverter back onto s  9        yes
conventional   conventional static: a majority gate whose Q branch holds s                                    12       no
symmetric      symmetric: A or B, then Q or B and A in series, onto s                                         12       no
=============  =============================================================================================  =======  =======

A weak keeper inverter is made weak by stacking devices of the least length in series; its
size is given as width x the NMOS and PMOS series counts. The conventional form's layout
draws the stack, the Q branch and the output inverter in one diffusion strip a side, so they
share one NMOS and one PMOS width, and the strips must leave room for five Metal1 rows
between them. Its grid is the strip widths that the generator draws, where a dash means the
stack's widths, and beside them points of separate widths that it cannot draw, which are
simulated for comparison but never chosen. The other topologies have no layout generator.
Widths are in um.

=============  ======================================  ======================================
topology       device group                            choices
=============  ======================================  ======================================
weak_feedback  stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
weak_feedback  keeper, width x NMOS/PMOS series count  0.3 x 2/1, 0.3 x 3/2, 0.3 x 4/2
weak_feedback  output inverter, NMOS/PMOS width        0.3/0.45, 0.42/0.64
output_keeper  stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
output_keeper  keeper, width x NMOS/PMOS series count  0.3 x 2/1, 0.3 x 3/2, 0.3 x 4/2
output_keeper  output inverter, NMOS/PMOS width        0.3/0.45, 0.42/0.64
conventional   stack, NMOS/PMOS width                  0.3/0.3, 0.3/0.36, 0.3/0.42, 0.3/0.44
symmetric      stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
symmetric      output inverter, NMOS/PMOS width        0.3/0.45, 0.42/0.64
=============  ======================================  ======================================

Sweep
-----

Each topology's grid on its schematic netlist at typ_1p20V_25C. Energies are in fJ per
output cycle, delays and slews in ps, and the energy-delay product (EDP) in fJ ps. A point
whose keeper wins against its stack does not switch and is listed as such.

weak_feedback
~~~~~~~~~~~~~

=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============
point  stack      keeper      output     E cell                                               E pins  E cycle  d rise  d fall  slew rise  slew fall  EDP    layout
=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============
p00    0.30/0.42  0.30 x 2/1  0.30/0.45  does not switch: Q did not fall at event 4: 1.200 V
p01    0.30/0.42  0.30 x 2/1  0.42/0.64  does not switch: Q did not fall at event 4: 1.200 V
p02    0.30/0.42  0.30 x 3/2  0.30/0.45  43.32                                                4.20    47.52    181.3   499.2   118.8      109.8      16168  no generator
p03    0.30/0.42  0.30 x 3/2  0.42/0.64  46.34                                                4.20    50.54    176.7   522.9   100.7      101.7      17679  no generator
p04    0.30/0.42  0.30 x 4/2  0.30/0.45  35.27                                                4.20    39.47    181.6   319.9   121.8      111.7      9896   no generator
p05    0.30/0.42  0.30 x 4/2  0.42/0.64  37.46                                                4.20    41.66    177.1   329.0   102.5      103.7      10542  no generator
p06    0.30/0.60  0.30 x 2/1  0.30/0.45  57.59                                                5.15    62.74    354.2   421.4   119.1      92.4       24330  no generator
p07    0.30/0.60  0.30 x 2/1  0.42/0.64  61.95                                                5.15    67.11    364.6   439.6   108.2      81.1       26984  no generator
p08    0.30/0.60  0.30 x 3/2  0.30/0.45  34.37                                                5.15    39.52    187.6   239.8   119.3      100.2      8448   no generator
p09    0.30/0.60  0.30 x 3/2  0.42/0.64  36.42                                                5.15    41.57    183.0   242.9   101.3      89.3       8853   no generator
p10    0.30/0.60  0.30 x 4/2  0.30/0.45  33.11                                                5.15    38.26    187.9   208.2   122.3      101.9      7578   no generator
p11    0.30/0.60  0.30 x 4/2  0.42/0.64  34.99                                                5.15    40.14    183.3   208.7   103.1      90.7       7869   no generator
p12    0.42/0.84  0.30 x 2/1  0.30/0.45  38.57                                                7.17    45.74    196.1   207.2   110.5      88.1       9225   no generator
p13    0.42/0.84  0.30 x 2/1  0.42/0.64  40.84                                                7.17    48.01    191.8   208.7   93.0       74.9       9615   no generator
p14    0.42/0.84  0.30 x 3/2  0.30/0.45  32.52                                                7.17    39.69    153.5   173.6   112.8      94.0       6491   no generator
p15    0.42/0.84  0.30 x 3/2  0.42/0.64  34.27                                                7.17    41.44    146.0   171.6   92.2       80.8       6581   no generator
p16    0.42/0.84  0.30 x 4/2  0.30/0.45  32.27                                                7.17    39.44    153.5   161.1   114.8      95.3       6203   no generator
p17    0.42/0.84  0.30 x 4/2  0.42/0.64  33.95                                                7.17    41.12    146.1   158.1   93.3       81.8       6254   no generator
p18    0.60/1.24  0.30 x 2/1  0.30/0.45  35.10                                                10.38   45.48    148.3   149.0   105.9      84.8       6760   no generator
p19    0.60/1.24  0.30 x 2/1  0.42/0.64  36.93                                                10.38   47.31    140.0   145.9   85.4       69.9       6761   no generator
p20    0.60/1.24  0.30 x 3/2  0.30/0.45  32.38                                                10.38   42.76    131.4   137.2   107.7      88.8       5745   no generator
p21    0.60/1.24  0.30 x 3/2  0.42/0.64  34.01                                                10.38   44.38    122.2   132.5   85.4       73.7       5653   no generator
p22    0.60/1.24  0.30 x 4/2  0.30/0.45  32.55                                                10.37   42.93    131.4   131.6   109.0      89.6       5644   no generator
p23    0.60/1.24  0.30 x 4/2  0.42/0.64  34.14                                                10.38   44.52    122.2   126.5   86.1       74.3       5535   no generator
=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============

output_keeper
~~~~~~~~~~~~~

=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============
point  stack      keeper      output     E cell                                               E pins  E cycle  d rise  d fall  slew rise  slew fall  EDP    layout
=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============
p00    0.30/0.42  0.30 x 2/1  0.30/0.45  does not switch: Q did not fall at event 4: 1.200 V
p01    0.30/0.42  0.30 x 2/1  0.42/0.64  does not switch: Q did not fall at event 4: 1.200 V
p02    0.30/0.42  0.30 x 3/2  0.30/0.45  43.98                                                4.20    48.18    175.4   545.5   137.6      133.8      17365  no generator
p03    0.30/0.42  0.30 x 3/2  0.42/0.64  44.28                                                4.20    48.48    164.6   525.0   108.5      116.5      16714  no generator
p04    0.30/0.42  0.30 x 4/2  0.30/0.45  33.50                                                4.20    37.70    177.0   313.8   144.9      129.2      9250   no generator
p05    0.30/0.42  0.30 x 4/2  0.42/0.64  34.28                                                4.20    38.47    165.8   307.4   113.5      111.1      9103   no generator
p06    0.30/0.60  0.30 x 2/1  0.30/0.45  63.34                                                5.15    68.49    365.3   508.1   141.6      118.5      29908  no generator
p07    0.30/0.60  0.30 x 2/1  0.42/0.64  61.24                                                5.15    66.39    333.2   478.8   115.4      100.8      26955  no generator
p08    0.30/0.60  0.30 x 3/2  0.30/0.45  33.00                                                5.15    38.15    182.1   239.7   138.1      117.0      8045   no generator
p09    0.30/0.60  0.30 x 3/2  0.42/0.64  33.71                                                5.15    38.86    171.0   232.1   109.1      97.8       7832   no generator
p10    0.30/0.60  0.30 x 4/2  0.30/0.45  31.22                                                5.15    36.37    183.7   204.8   145.3      116.0      7063   no generator
p11    0.30/0.60  0.30 x 4/2  0.42/0.64  32.02                                                5.15    37.17    172.2   198.0   114.0      96.1       6882   no generator
p12    0.42/0.84  0.30 x 2/1  0.30/0.45  39.36                                                7.17    46.52    200.5   217.8   129.2      106.0      9732   no generator
p13    0.42/0.84  0.30 x 2/1  0.42/0.64  39.32                                                7.17    46.49    184.3   208.1   101.8      87.1       9121   no generator
p14    0.42/0.84  0.30 x 3/2  0.30/0.45  30.89                                                7.17    38.06    154.2   174.6   132.2      108.0      6255   no generator
p15    0.42/0.84  0.30 x 3/2  0.42/0.64  31.69                                                7.17    38.85    141.4   166.4   102.2      87.7       5978   no generator
p16    0.42/0.84  0.30 x 4/2  0.30/0.45  30.34                                                7.16    37.50    155.6   163.6   139.1      108.5      5986   no generator
p17    0.42/0.84  0.30 x 4/2  0.42/0.64  31.18                                                7.17    38.34    142.5   155.0   107.0      87.5       5703   no generator
p18    0.60/1.24  0.30 x 2/1  0.30/0.45  34.82                                                10.37   45.20    152.3   154.2   122.0      97.8       6927   no generator
p19    0.60/1.24  0.30 x 2/1  0.42/0.64  35.14                                                10.38   45.52    137.5   145.1   93.9       78.1       6430   no generator
p20    0.60/1.24  0.30 x 3/2  0.30/0.45  30.63                                                10.37   41.00    137.5   142.5   127.9      101.6      5739   no generator
p21    0.60/1.24  0.30 x 3/2  0.42/0.64  31.46                                                10.37   41.83    123.2   132.8   97.4       80.4       5355   no generator
p22    0.60/1.24  0.30 x 4/2  0.30/0.45  30.57                                                10.37   40.94    138.9   139.5   134.6      102.9      5699   no generator
p23    0.60/1.24  0.30 x 4/2  0.42/0.64  31.44                                                10.37   41.81    124.2   129.2   102.0      81.1       5298   no generator
=====  =========  ==========  =========  ===================================================  ======  =======  ======  ======  =========  =========  =====  ============

conventional
~~~~~~~~~~~~

=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ====  ======
point  stack      branch     output     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  EDP   layout
=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ====  ======
p00    0.30/0.30  -          -          19.97   6.65    26.62    156.7   182.2   152.8      98.1       4509  yes
p01    0.30/0.36  -          -          20.76   7.25    28.00    152.0   171.8   132.9      97.4       4533  yes
p02    0.30/0.42  -          -          21.54   7.84    29.38    150.3   164.1   118.3      97.1       4619  yes
p03    0.30/0.44  -          -          21.80   8.04    29.84    150.2   162.1   114.2      97.1       4659  yes
p04    0.30/0.42  0.30/0.30  0.30/0.45  20.82   7.27    28.09    137.5   161.3   110.5      95.6       4197  no
p05    0.30/0.42  0.30/0.30  0.42/0.64  22.07   7.27    29.34    130.2   162.0   86.5       80.7       4287  no
p06    0.30/0.42  0.30/0.60  0.30/0.45  22.89   8.70    31.58    160.9   172.1   114.2      100.5      5259  no
p07    0.30/0.42  0.30/0.60  0.42/0.64  24.07   8.69    32.76    151.6   171.7   89.5       84.5       5297  no
p08    0.30/0.60  0.30/0.30  0.30/0.45  21.24   8.21    29.45    143.6   137.3   110.8      91.2       4137  no
p09    0.30/0.60  0.30/0.30  0.42/0.64  22.51   8.21    30.72    136.2   134.8   86.8       74.7       4162  no
p10    0.30/0.60  0.30/0.60  0.30/0.45  23.31   9.63    32.94    166.9   146.4   114.4      95.8       5159  no
p11    0.30/0.60  0.30/0.60  0.42/0.64  24.51   9.62    34.13    157.6   142.7   89.9       78.4       5126  no
p12    0.42/0.84  0.30/0.30  0.30/0.45  22.09   10.20   32.29    133.2   124.4   109.0      88.4       4159  no
p13    0.42/0.84  0.30/0.30  0.42/0.64  23.39   10.19   33.59    123.6   119.8   84.2       70.9       4087  no
p14    0.42/0.84  0.30/0.60  0.30/0.45  24.18   11.60   35.79    151.7   132.1   112.3      92.8       5080  no
p15    0.42/0.84  0.30/0.60  0.42/0.64  25.42   11.60   37.02    140.3   126.4   86.8       74.3       4936  no
p16    0.60/1.24  0.30/0.30  0.30/0.45  23.40   13.36   36.76    125.4   114.7   107.7      86.2       4412  no
p17    0.60/1.24  0.30/0.30  0.42/0.64  24.73   13.36   38.09    114.0   108.2   82.2       67.9       4231  no
p18    0.60/1.24  0.30/0.60  0.30/0.45  25.50   14.75   40.26    140.1   121.2   110.7      90.3       5259  no
p19    0.60/1.24  0.30/0.60  0.42/0.64  26.77   14.75   41.52    126.8   113.7   84.5       71.0       4993  no
=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ====  ======

symmetric
~~~~~~~~~

=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  =====  ============
point  stack      output     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  EDP    layout
=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  =====  ============
p00    0.30/0.42  0.30/0.45  22.33   7.92    30.24    175.8   209.3   115.4      105.3      5823   no generator
p01    0.30/0.42  0.42/0.64  23.53   7.91    31.44    168.7   211.3   92.3       91.4       5974   no generator
p02    0.30/0.60  0.30/0.45  24.18   9.72    33.90    201.0   183.2   118.2      102.2      6513   no generator
p03    0.30/0.60  0.42/0.64  25.36   9.71    35.07    192.6   180.8   94.9       86.0       6547   no generator
p04    0.42/0.84  0.30/0.45  28.07   13.51   41.58    204.0   182.4   120.5      103.5      8033   no generator
p05    0.42/0.84  0.42/0.64  29.17   13.50   42.67    191.0   175.8   94.9       85.1       7826   no generator
p06    0.60/1.24  0.30/0.45  34.29   19.54   53.83    212.3   186.0   125.3      107.2      10720  no generator
p07    0.60/1.24  0.42/0.64  35.28   19.50   54.78    193.9   174.8   96.8       86.3       10098  no generator
=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  =====  ============

Best points
-----------

The best point of each topology has the least EDP of its sweep, among the points that its
layout generator draws where it has one. For scale, the kit's C-element on the same bench
gave 59.96 fJ per cycle at typ_1p20V_25C on its extracted netlist (below). The topology with
the least EDP, conventional, is c2_1's; its best point has 0.30/0.30 um wide NMOS/PMOS
devices.

=============  ====================================================  =======  ======  ======  ====
topology       sizes                                                 E cycle  d rise  d fall  EDP
=============  ====================================================  =======  ======  ======  ====
weak_feedback  stack 0.60/1.24, keeper 0.30 x 4/2, output 0.42/0.64  44.52    122.2   126.5   5535
output_keeper  stack 0.60/1.24, keeper 0.30 x 4/2, output 0.42/0.64  41.81    124.2   129.2   5298
conventional   stack 0.30/0.30                                       26.62    156.7   182.2   4509
symmetric      stack 0.30/0.42, output 0.30/0.45                     30.24    175.8   209.3   5823
=============  ====================================================  =======  ======  ======  ====

c2_1's circuit description holds this point.

Corners
-------

Each best point at the three corners of the specification. c2_1 (conventional) and the kit's
C-element run on the netlists that ``signoff extract`` wrote from their layouts (c2_1's from
build/gds/c2_1.gds, the kit's cells from the kit). The other topologies have no layout, so
their best points run on the schematic. Energies are in fJ per output cycle and delays in
ps, per input order.

typ_1p20V_25C
~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
weak_feedback  schematic  34.14   10.38   44.52    122.2         118.5         126.5         124.3         86.1       74.3       111.8
output_keeper  schematic  31.44   10.37   41.81    124.2         120.5         129.2         127.0         102.0      81.1       95.5
conventional   extracted  23.05   10.27   33.33    178.0         182.1         208.9         221.5         167.7      108.9      41.6
symmetric      schematic  22.33   7.92    30.24    175.8         169.4         200.1         209.3         115.4      105.3      60.0
kit C-element  extracted  42.07   17.89   59.96    98.4          95.0          165.0         158.3         69.7       85.8       234.6
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

slow_1p08V_125C
~~~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
weak_feedback  schematic  26.79   8.00    34.80    195.1         191.0         197.1         192.7         130.6      116.2      525.4
output_keeper  schematic  24.43   8.00    32.43    196.3         192.4         201.7         197.1         152.0      127.0      452.5
conventional   extracted  18.17   8.16    26.33    289.2         297.2         342.5         362.4         258.8      176.3      190.5
symmetric      schematic  17.46   6.09    23.55    286.4         275.6         319.3         334.2         175.4      168.6      270.4
kit C-element  extracted  33.43   13.96   47.38    157.2         151.0         259.6         248.9         104.1      135.2      1324.3
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

fast_1p32V_m40C
~~~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========
weak_feedback  schematic  42.77   13.13   55.90    84.5          80.9          81.3          80.3          59.0       51.7       237.5
output_keeper  schematic  39.81   13.12   52.94    85.8          82.1          84.4          83.5          70.0       57.2       208.1
conventional   extracted  28.78   12.56   41.34    116.7         118.9         131.6         139.7         110.3      74.2       77.6
symmetric      schematic  28.16   10.02   38.18    118.5         114.2         129.2         135.2         77.8       72.2       114.2
kit C-element  extracted  52.27   22.42   74.69    65.4          63.5          110.1         105.8         47.1       61.9       467.1
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========

Switching and holding
---------------------

A ratioed form must switch with its stack at its weakest against the keeper, at the kit's
skewed corners mos_sf and mos_fs at 1.08 V and 125 C, and hold with its inputs moving at the
kit's largest table slew, 2.5074 ns from 20% to 80% (straight ramps, events 10 ns apart).
c2_1 runs the same checks on its extracted netlist. Delays are in ps; the last column gives
the lowest held-high and the highest held-low level of Q in V.

=============  ===============  ===============  ==================  ======  ======  ===============
topology       corner           drive            outcome             d rise  d fall  held high / low
=============  ===============  ===============  ==================  ======  ======  ===============
weak_feedback  typ_1p20V_25C    2.5074 ns ramps  switches and holds  831.9   753.2   1.200 / 0.000
weak_feedback  slow_1p08V_125C  2.5074 ns ramps  switches and holds  1049.2  926.5   1.080 / 0.000
weak_feedback  fast_1p32V_m40C  2.5074 ns ramps  switches and holds  674.1   478.3   1.320 / 0.000
weak_feedback  sf_1p08V_125C    buffered         switches and holds  166.0   148.9   1.074 / 0.005
weak_feedback  sf_1p08V_125C    2.5074 ns ramps  switches and holds  1049.5  458.1   1.080 / 0.000
weak_feedback  fs_1p08V_125C    buffered         switches and holds  158.5   162.8   1.074 / 0.005
weak_feedback  fs_1p08V_125C    2.5074 ns ramps  switches and holds  701.3   833.3   1.080 / 0.000
output_keeper  typ_1p20V_25C    2.5074 ns ramps  switches and holds  810.0   747.6   1.200 / 0.000
output_keeper  slow_1p08V_125C  2.5074 ns ramps  switches and holds  1023.4  911.4   1.080 / 0.000
output_keeper  fast_1p32V_m40C  2.5074 ns ramps  switches and holds  651.1   482.3   1.320 / 0.000
output_keeper  sf_1p08V_125C    buffered         switches and holds  164.7   157.5   1.067 / 0.010
output_keeper  sf_1p08V_125C    2.5074 ns ramps  switches and holds  1025.0  447.4   1.080 / 0.000
output_keeper  fs_1p08V_125C    buffered         switches and holds  163.6   165.8   1.067 / 0.010
output_keeper  fs_1p08V_125C    2.5074 ns ramps  switches and holds  674.4   833.8   1.080 / 0.000
conventional   typ_1p20V_25C    2.5074 ns ramps  switches and holds  517.0   720.5   1.199 / 0.000
conventional   slow_1p08V_125C  2.5074 ns ramps  switches and holds  816.2   1016.7  1.079 / 0.000
conventional   fast_1p32V_m40C  2.5074 ns ramps  switches and holds  324.3   523.0   1.320 / 0.000
conventional   sf_1p08V_125C    buffered         switches and holds  227.3   266.6   1.048 / 0.028
conventional   sf_1p08V_125C    2.5074 ns ramps  switches and holds  721.0   631.5   1.079 / 0.000
conventional   fs_1p08V_125C    buffered         switches and holds  247.6   294.3   1.044 / 0.024
conventional   fs_1p08V_125C    2.5074 ns ramps  switches and holds  465.7   938.3   1.079 / 0.000
=============  ===============  ===============  ==================  ======  ======  ===============

c2_1 against the kit's C-element
--------------------------------

Both on their extracted netlists. c2_1 is 10 sites (18.144 um2) wide; the kit's C-element
takes 13 sites (23.587 um2) in its three cells.

===============  ======  ======  =======  =====  ======  =====  ======  =====
corner           E cell  E pins  E cycle  ratio  d rise  ratio  d fall  ratio
===============  ======  ======  =======  =====  ======  =====  ======  =====
typ_1p20V_25C    23.05   10.27   33.33    0.556  182.1   1.851  221.5   1.342
slow_1p08V_125C  18.17   8.16    26.33    0.556  297.2   1.891  362.4   1.396
fast_1p32V_m40C  28.78   12.56   41.34    0.553  118.9   1.819  139.7   1.269
===============  ======  ======  =======  =====  ======  =====  ======  =====

The layout's wiring weighs on every figure. The table compares c2_1's best point at
typ_1p20V_25C on its schematic netlist (the sweep) with its extracted netlist; the ratio is
extracted over schematic.

=========================  =========  =========  =====
figure                     schematic  extracted  ratio
=========================  =========  =========  =====
cell energy per cycle, fJ  19.97      23.05      1.154
pin energy per cycle, fJ   6.65       10.27      1.545
Q rise delay, ps           156.7      182.1      1.162
Q fall delay, ps           182.2      221.5      1.216
=========================  =========  =========  =====

The aims are judged at typ_1p20V_25C on the extracted netlists.

=====================================  ============================  ========================  =======
aim                                    measured                      limit                     outcome
=====================================  ============================  ========================  =======
cell-plus-pin energy per output cycle  33.33 fJ, 0.556 of the kit's  at most 0.6 of the kit's  met
Q rise delay, slower input order       182.1 ps against 98.4 ps      no worse than the kit's   missed
Q fall delay, slower input order       221.5 ps against 165.0 ps     no worse than the kit's   missed
width                                  10 sites                      at most 8 sites           missed
=====================================  ============================  ========================  =======

Hand checks
-----------

The energy figures of the kit's C-element and of c2_1 are checked at typ_1p20V_25C on their
extracted netlists by running each again with no load. The share of the load in a rising Q
(loaded less unloaded) must agree with the supply times the charge that an ideal source puts
into two sg13g2_inv_1 inputs over a full swing, measured by the step circuit of the same
deck, within 10%. The share in a falling Q must lie within the same fraction of that figure
from zero. The pin energy that the drivers spend over the handshake must agree with the
supply times the charge into each pin while it is high or rising, within 20%. The timing
check reads the raw waveform and requires the bench's input and direction for each edge and
a delay and slew within 1 ps of the .meas lines. Energies are in fJ over the handshake,
times in ps.

kit C-element
~~~~~~~~~~~~~

=============================  =====  =========  ==========  =====
quantity                       bench  reference  difference  limit
=============================  =====  =========  ==========  =====
load share of a rising Q       10.85  10.81      +0.4%       10%
load share of a falling Q      0.42   0.00       +3.8%       10%
pin energy over the handshake  35.79  33.03      +8.3%       20%
=============================  =====  =========  ==========  =====

=====  =====  ====  =====  ==============  ====  =============
event  input  Q     delay  waveform delay  slew  waveform slew
=====  =====  ====  =====  ==============  ====  =============
2      B      rise  98.4   98.4            69.7  69.7
4      A      fall  165.0  165.0           85.8  85.8
6      A      rise  95.0   95.0            69.7  69.7
8      B      fall  158.3  158.3           85.8  85.8
=====  =====  ====  =====  ==============  ====  =============

c2_1
~~~~

=============================  =====  =========  ==========  =====
quantity                       bench  reference  difference  limit
=============================  =====  =========  ==========  =====
load share of a rising Q       11.00  10.81      +1.8%       10%
load share of a falling Q      0.23   0.00       +2.1%       10%
pin energy over the handshake  20.54  18.50      +11.0%      20%
=============================  =====  =========  ==========  =====

=====  =====  ====  =====  ==============  =====  =============
event  input  Q     delay  waveform delay  slew   waveform slew
=====  =====  ====  =====  ==============  =====  =============
2      B      rise  178.0  178.0           167.7  167.7
4      A      fall  208.9  208.9           108.9  108.9
6      A      rise  182.1  182.1           167.7  167.7
8      B      fall  221.5  221.5           108.9  108.9
=====  =====  ====  =====  ==============  =====  =============
