.. written by python -m plmuller.study.sizing c2_1

c2_1 topology study
===================

c2_1 is the conventional static C-element: a majority gate onto the node s, whose output
inverter drives Q and whose Q branch holds s while A and B disagree. It was chosen from four
topologies, every device at L 0.13, against a C-element of kit cells (Q = NAND(NAND(A, B),
O21AI(A, B, Q)), two sg13g2_nand2_1 and one sg13g2_o21ai_1). Each topology's output inverter
is sized together with its stack and the devices on s, and every point must meet the drive
floor of a _1 output. Every figure on this page was made by
``python -m plmuller.study.sizing c2_1`` at commit 3640fb57c8fc, in 361 single-threaded
ngspice runs, each in its own folder under build/sizing/c2_1, which took 190 s on 8 workers.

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

Every point that switches also runs the drive bench of the drive floor study
(``python -m plmuller.study.drive``): at typ_1p20V_25C, each edge of A and B that moves Q,
driven by a straight ramp of 18.6 ps (20% to 80%) with Q on lumped 4 and 10 fF, gives the
growth of its delay per fF, and the worst of each Q edge is divided by what sg13g2_inv_1
gives on the same bench from its extracted netlist (2.82 ps/fF rising and 2.24 falling). The
drive floor bounds both ratios by 1.5.

Topologies
----------

=============  =============================================================================================  =======  =======
topology       structure                                                                                      devices  ratioed
=============  =============================================================================================  =======  =======
weak_feedback  weak feedback: a forward inverter and a weak stacked inverter hold s                           13       yes
output_keeper  weak feedback from the output: the output inverter drives a weak stacked inverter back onto s  11       yes
conventional   conventional static: a majority gate whose Q branch holds s                                    12       no
symmetric      symmetric: A or B, then Q or B and A in series, onto s                                         12       no
=============  =============================================================================================  =======  =======

A weak keeper inverter is made weak by stacking devices of the least length in series; its
size is given as width x the NMOS and PMOS series counts. The conventional form's layout
draws the stack and the Q branch in one diffusion strip a side, so they share one NMOS and
one PMOS width, and the strips must leave room for five Metal1 rows between them. The output
inverter is a piece of its own with its own widths, up to the full diffusion bands. Its grid
is the strip widths and output inverters that the generator draws, where a dash means the
stack's widths, and beside them points of wider stacks that it cannot draw, which are
simulated for comparison but never chosen. The other topologies have no layout generator.
Widths are in um.

=============  ======================================  ==================================================================================
topology       device group                            choices
=============  ======================================  ==================================================================================
weak_feedback  stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
weak_feedback  keeper, width x NMOS/PMOS series count  0.3 x 3/2, 0.3 x 4/2
weak_feedback  output inverter, NMOS/PMOS width        0.6/0.9, 0.74/1.12, 0.86/1.24, 0.96/0.95, 0.96/1.24
output_keeper  stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
output_keeper  keeper, width x NMOS/PMOS series count  0.3 x 3/2, 0.3 x 4/2
output_keeper  output inverter, NMOS/PMOS width        0.6/0.9, 0.74/1.12, 0.86/1.24, 0.96/0.95, 0.96/1.24
conventional   stack, NMOS/PMOS width                  0.3/0.3, 0.3/0.36, 0.3/0.4, 0.3/0.44, 0.36/0.4
conventional   output inverter, NMOS/PMOS width        0.6/0.9, 0.74/1.12, 0.86/1.24, 0.96/0.95, 0.96/1.24, 0.86/0.95, 0.96/0.8, 0.96/1.1
symmetric      stack, NMOS/PMOS width                  0.3/0.42, 0.3/0.6, 0.42/0.84, 0.6/1.24
symmetric      output inverter, NMOS/PMOS width        0.6/0.9, 0.74/1.12, 0.86/1.24, 0.96/0.95, 0.96/1.24
=============  ======================================  ==================================================================================

Sweep
-----

Each topology's grid on its schematic netlist at typ_1p20V_25C. Energies are in fJ per
output cycle, delays and slews in ps, and the energy-delay product (EDP) in fJ ps. The drive
columns give each Q edge's slope over sg13g2_inv_1's. A point whose keeper wins against its
stack does not switch and is listed as such.

weak_feedback
~~~~~~~~~~~~~

=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
point  stack      keeper      output     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  drive rise  drive fall  EDP    layout
=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
p00    0.30/0.42  0.30 x 3/2  0.60/0.90  50.90   4.20    55.10    180.5   560.0   91.0       100.3      1.88        2.22        20402  no generator, past the floor
p01    0.30/0.42  0.30 x 3/2  0.74/1.12  54.83   4.20    59.03    186.4   593.9   87.9       102.9      1.70        1.97        23029  no generator, past the floor
p02    0.30/0.42  0.30 x 3/2  0.86/1.24  57.67   4.20    61.88    192.4   616.0   87.9       106.4      1.62        1.80        25010  no generator, past the floor
p03    0.30/0.42  0.30 x 3/2  0.96/0.95  56.20   4.20    60.40    199.0   588.3   94.0       113.1      1.81        1.73        23776  no generator, past the floor
p04    0.30/0.42  0.30 x 3/2  0.96/1.24  59.12   4.20    63.33    197.6   623.2   89.0       110.4      1.62        1.69        25988  no generator, past the floor
p05    0.30/0.42  0.30 x 4/2  0.60/0.90  40.74   4.20    44.94    180.9   345.5   91.5       101.9      1.89        2.48        11826  no generator, past the floor
p06    0.30/0.42  0.30 x 4/2  0.74/1.12  43.56   4.20    47.76    186.7   362.5   88.4       103.9      1.71        2.23        13114  no generator, past the floor
p07    0.30/0.42  0.30 x 4/2  0.86/1.24  45.58   4.20    49.78    192.7   373.0   88.5       106.2      1.64        2.07        14081  no generator, past the floor
p08    0.30/0.42  0.30 x 4/2  0.96/0.95  44.35   4.20    48.55    199.3   351.9   94.5       107.0      1.82        2.06        13382  no generator, past the floor
p09    0.30/0.42  0.30 x 4/2  0.96/1.24  46.56   4.20    50.76    197.9   374.6   89.6       108.1      1.63        1.99        14530  no generator, past the floor
p10    0.30/0.60  0.30 x 3/2  0.60/0.90  39.45   5.15    44.60    186.7   250.9   91.6       83.5       1.90        2.18        9760   no generator, past the floor
p11    0.30/0.60  0.30 x 3/2  0.74/1.12  42.02   5.15    47.17    192.5   260.8   88.5       83.1       1.71        1.94        10691  no generator, past the floor
p12    0.30/0.60  0.30 x 3/2  0.86/1.24  43.84   5.16    49.00    198.6   266.6   88.5       83.6       1.64        1.80        11396  no generator, past the floor
p13    0.30/0.60  0.30 x 3/2  0.96/0.95  42.69   5.15    47.85    205.2   251.7   94.6       82.4       1.82        1.77        10931  no generator, past the floor
p14    0.30/0.60  0.30 x 3/2  0.96/1.24  44.70   5.16    49.86    203.7   266.9   89.6       83.9       1.63        1.72        11731  no generator, past the floor
p15    0.30/0.60  0.30 x 4/2  0.60/0.90  37.75   5.15    42.90    187.0   213.4   92.2       84.2       1.91        2.28        8590   no generator, past the floor
p16    0.30/0.60  0.30 x 4/2  0.74/1.12  40.08   5.15    45.24    192.8   220.6   89.0       82.9       1.73        2.03        9349   no generator, past the floor
p17    0.30/0.60  0.30 x 4/2  0.86/1.24  41.73   5.15    46.89    198.8   224.6   89.1       82.5       1.65        1.89        9927   no generator, past the floor
p18    0.30/0.60  0.30 x 4/2  0.96/0.95  40.69   5.15    45.84    205.6   211.0   95.2       79.6       1.83        1.85        9548   no generator, past the floor
p19    0.30/0.60  0.30 x 4/2  0.96/1.24  42.51   5.16    47.66    204.0   224.1   90.3       82.0       1.64        1.81        10201  no generator, past the floor
p20    0.42/0.84  0.30 x 3/2  0.60/0.90  36.79   7.17    43.96    145.5   172.6   79.5       71.7       1.71        2.03        6993   no generator, past the floor
p21    0.42/0.84  0.30 x 3/2  0.74/1.12  38.87   7.18    46.05    147.9   176.6   74.4       68.9       1.51        1.80        7470   no generator, past the floor
p22    0.42/0.84  0.30 x 3/2  0.86/1.24  40.32   7.18    47.50    151.3   178.7   73.2       67.4       1.44        1.66        7838   no generator, past the floor
p23    0.42/0.84  0.30 x 3/2  0.96/0.95  39.40   7.18    46.58    157.8   168.4   81.3       64.1       1.65        1.60        7595   no generator, past the floor
p24    0.42/0.84  0.30 x 3/2  0.96/1.24  41.00   7.18    48.18    154.8   177.7   74.2       66.1       1.43        1.58        8010   no generator, past the floor
p25    0.42/0.84  0.30 x 4/2  0.60/0.90  36.35   7.17    43.52    145.6   158.0   79.8       72.0       1.72        2.07        6607   no generator, past the floor
p26    0.42/0.84  0.30 x 4/2  0.74/1.12  38.34   7.18    45.51    147.9   161.1   74.6       68.6       1.52        1.83        7032   no generator, past the floor
p27    0.42/0.84  0.30 x 4/2  0.86/1.24  39.72   7.18    46.89    151.4   162.6   73.4       66.5       1.44        1.69        7362   no generator, past the floor
p28    0.42/0.84  0.30 x 4/2  0.96/0.95  38.84   7.18    46.02    157.9   152.8   81.6       62.5       1.66        1.62        7147   no generator, past the floor
p29    0.42/0.84  0.30 x 4/2  0.96/1.24  40.35   7.18    47.53    154.9   161.4   74.4       64.7       1.44        1.61        7517   no generator, past the floor
p30    0.60/1.24  0.30 x 3/2  0.60/0.90  36.29   10.38   46.67    118.9   129.9   70.9       61.8       1.56        1.85        5807   no generator, past the floor
p31    0.60/1.24  0.30 x 3/2  0.74/1.12  38.14   10.38   48.53    119.0   130.8   64.4       56.9       1.35        1.62        6061   no generator, past the floor
p32    0.60/1.24  0.30 x 3/2  0.86/1.24  39.42   10.39   49.80    120.7   131.0   62.3       53.8       1.27        1.48        6268   no generator
p33    0.60/1.24  0.30 x 3/2  0.96/0.95  38.60   10.38   48.99    127.0   123.5   71.6       49.7       1.51        1.40        6136   no generator, past the floor
p34    0.60/1.24  0.30 x 3/2  0.96/1.24  40.00   10.39   50.39    123.0   129.6   63.0       51.4       1.27        1.39        6365   no generator
p35    0.60/1.24  0.30 x 4/2  0.60/0.90  36.37   10.38   46.75    118.9   123.5   71.0       62.0       1.57        1.87        5665   no generator, past the floor
p36    0.60/1.24  0.30 x 4/2  0.74/1.12  38.18   10.38   48.56    119.0   124.0   64.4       56.7       1.35        1.63        5900   no generator, past the floor
p37    0.60/1.24  0.30 x 4/2  0.86/1.24  39.41   10.38   49.80    120.7   124.1   62.4       53.2       1.27        1.49        6094   no generator
p38    0.60/1.24  0.30 x 4/2  0.96/0.95  38.62   10.38   49.01    127.0   116.8   71.7       48.7       1.51        1.40        5973   no generator, past the floor
p39    0.60/1.24  0.30 x 4/2  0.96/1.24  39.98   10.39   50.37    123.0   122.6   63.1       50.5       1.27        1.40        6186   no generator
=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================

output_keeper
~~~~~~~~~~~~~

=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
point  stack      keeper      output     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  drive rise  drive fall  EDP    layout
=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
p00    0.30/0.42  0.30 x 3/2  0.60/0.90  46.16   4.20    50.36    164.5   522.3   91.4       104.7      1.83        6.03        17294  no generator, past the floor
p01    0.30/0.42  0.30 x 3/2  0.74/1.12  48.60   4.20    52.80    168.7   537.9   84.9       101.8      1.61        5.17        18656  no generator, past the floor
p02    0.30/0.42  0.30 x 3/2  0.86/1.24  50.16   4.20    54.36    174.1   543.4   83.5       100.1      1.53        4.69        19504  no generator, past the floor
p03    0.30/0.42  0.30 x 3/2  0.96/0.95  46.95   4.20    51.16    182.1   483.1   94.2       93.0       1.80        4.58        17015  no generator, past the floor
p04    0.30/0.42  0.30 x 3/2  0.96/1.24  50.36   4.20    54.56    179.1   532.5   84.9       98.0       1.53        4.42        19411  no generator, past the floor
p05    0.30/0.42  0.30 x 4/2  0.60/0.90  36.11   4.20    40.31    165.5   310.7   94.6       98.9       1.82        3.21        9599   no generator, past the floor
p06    0.30/0.42  0.30 x 4/2  0.74/1.12  38.04   4.20    42.24    169.6   321.5   87.1       95.7       1.60        2.87        10370  no generator, past the floor
p07    0.30/0.42  0.30 x 4/2  0.86/1.24  39.43   4.20    43.63    174.9   327.5   85.3       94.0       1.52        2.66        10961  no generator, past the floor
p08    0.30/0.42  0.30 x 4/2  0.96/0.95  38.23   4.20    42.43    183.1   303.0   97.1       87.2       1.79        2.52        10311  no generator, past the floor
p09    0.30/0.42  0.30 x 4/2  0.96/1.24  40.01   4.20    44.21    179.9   325.6   86.7       91.9       1.53        2.53        11174  no generator, past the floor
p10    0.30/0.60  0.30 x 3/2  0.60/0.90  35.37   5.15    40.52    170.8   230.6   92.0       83.8       1.85        2.72        8131   no generator, past the floor
p11    0.30/0.60  0.30 x 3/2  0.74/1.12  37.11   5.15    42.26    174.9   235.8   85.5       79.1       1.63        2.44        8677   no generator, past the floor
p12    0.30/0.60  0.30 x 3/2  0.86/1.24  38.37   5.15    43.53    180.2   238.5   84.1       76.4       1.54        2.25        9114   no generator, past the floor
p13    0.30/0.60  0.30 x 3/2  0.96/0.95  37.32   5.15    42.47    188.4   221.6   94.9       70.1       1.81        2.08        8706   no generator, past the floor
p14    0.30/0.60  0.30 x 3/2  0.96/1.24  38.91   5.15    44.06    185.2   236.5   85.5       73.8       1.55        2.12        9291   no generator, past the floor
p15    0.30/0.60  0.30 x 4/2  0.60/0.90  33.68   5.15    38.83    171.7   196.8   95.1       81.5       1.84        2.21        7154   no generator, past the floor
p16    0.30/0.60  0.30 x 4/2  0.74/1.12  35.31   5.15    40.47    175.7   201.1   87.7       76.5       1.62        1.98        7626   no generator, past the floor
p17    0.30/0.60  0.30 x 4/2  0.86/1.24  36.52   5.15    41.67    181.0   203.6   85.9       73.7       1.54        1.83        8014   no generator, past the floor
p18    0.30/0.60  0.30 x 4/2  0.96/0.95  35.74   5.15    40.89    189.3   189.8   97.7       67.6       1.80        1.66        7752   no generator, past the floor
p19    0.30/0.60  0.30 x 4/2  0.96/1.24  37.08   5.15    42.24    186.0   202.1   87.3       71.1       1.54        1.72        8196   no generator, past the floor
p20    0.42/0.84  0.30 x 3/2  0.60/0.90  33.24   7.17    40.41    137.7   162.3   83.5       72.0       1.61        2.03        6061   no generator, past the floor
p21    0.42/0.84  0.30 x 3/2  0.74/1.12  34.75   7.17    41.92    138.8   163.9   75.7       65.9       1.39        1.80        6345   no generator, past the floor
p22    0.42/0.84  0.30 x 3/2  0.86/1.24  35.83   7.17    43.00    141.7   164.6   73.5       62.2       1.31        1.65        6586   no generator, past the floor
p23    0.42/0.84  0.30 x 3/2  0.96/0.95  35.02   7.17    42.20    149.2   153.8   84.8       56.4       1.58        1.48        6393   no generator, past the floor
p24    0.42/0.84  0.30 x 3/2  0.96/1.24  36.30   7.18    43.48    145.1   162.8   74.5       59.2       1.31        1.54        6693   no generator, past the floor
p25    0.42/0.84  0.30 x 4/2  0.60/0.90  32.75   7.17    39.92    138.5   150.6   86.6       71.2       1.60        1.85        5771   no generator, past the floor
p26    0.42/0.84  0.30 x 4/2  0.74/1.12  34.22   7.17    41.39    139.5   151.9   77.9       64.9       1.38        1.62        6031   no generator, past the floor
p27    0.42/0.84  0.30 x 4/2  0.86/1.24  35.28   7.17    42.46    142.4   152.4   75.4       61.0       1.30        1.48        6258   no generator
p28    0.42/0.84  0.30 x 4/2  0.96/0.95  34.60   7.17    41.78    150.0   142.5   87.7       55.3       1.57        1.33        6112   no generator, past the floor
p29    0.42/0.84  0.30 x 4/2  0.96/1.24  35.77   7.17    42.95    145.8   150.7   76.4       58.0       1.31        1.38        6367   no generator
p30    0.60/1.24  0.30 x 3/2  0.60/0.90  32.99   10.38   43.37    116.8   126.5   77.5       63.4       1.47        1.71        5274   no generator, past the floor
p31    0.60/1.24  0.30 x 3/2  0.74/1.12  34.41   10.38   44.79    115.6   125.8   68.7       56.0       1.25        1.48        5405   no generator
p32    0.60/1.24  0.30 x 3/2  0.86/1.24  35.41   10.38   45.79    116.8   125.1   65.7       51.4       1.16        1.33        5538   no generator
p33    0.60/1.24  0.30 x 3/2  0.96/0.95  34.69   10.38   45.07    124.1   117.3   77.7       45.9       1.43        1.19        5440   no generator
p34    0.60/1.24  0.30 x 3/2  0.96/1.24  35.85   10.38   46.23    119.0   123.2   66.5       48.0       1.16        1.23        5599   no generator
p35    0.60/1.24  0.30 x 4/2  0.60/0.90  32.99   10.38   43.37    117.5   122.5   80.6       63.5       1.47        1.63        5204   no generator, past the floor
p36    0.60/1.24  0.30 x 4/2  0.74/1.12  34.41   10.38   44.79    116.2   121.4   71.0       55.9       1.24        1.41        5322   no generator
p37    0.60/1.24  0.30 x 4/2  0.86/1.24  35.40   10.38   45.79    117.4   120.6   67.7       51.2       1.15        1.27        5449   no generator
p38    0.60/1.24  0.30 x 4/2  0.96/0.95  34.76   10.38   45.14    124.9   113.2   80.6       45.7       1.43        1.14        5374   no generator
p39    0.60/1.24  0.30 x 4/2  0.96/1.24  35.86   10.38   46.24    119.6   118.8   68.5       47.7       1.16        1.17        5512   no generator
=====  =========  ==========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================

conventional
~~~~~~~~~~~~

=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  ====  ===================
point  stack      output     branch     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  drive rise  drive fall  EDP   layout
=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  ====  ===================
p00    0.30/0.30  0.60/0.90  -          23.56   6.64    30.21    126.7   207.2   72.1       80.3       1.45        1.97        5042  yes, past the floor
p01    0.30/0.30  0.74/1.12  -          25.09   6.64    31.73    130.1   218.7   66.7       79.6       1.26        1.79        5533  yes, past the floor
p02    0.30/0.30  0.86/1.24  -          26.17   6.64    32.81    134.1   225.5   65.5       79.4       1.19        1.68        5899  yes, past the floor
p03    0.30/0.30  0.96/0.95  -          25.47   6.64    32.12    139.3   210.5   74.3       73.5       1.41        1.58        5618  yes, past the floor
p04    0.30/0.30  0.96/1.24  -          26.67   6.64    33.31    137.6   226.2   66.7       78.4       1.19        1.60        6060  yes, past the floor
p05    0.30/0.30  0.86/0.95  -          24.99   6.64    31.63    135.6   209.5   73.1       74.5       1.41        1.65        5459  yes, past the floor
p06    0.30/0.30  0.96/0.80  -          24.87   6.64    31.52    142.1   202.4   81.2       70.9       1.60        1.56        5428  yes, past the floor
p07    0.30/0.30  0.96/1.10  -          26.09   6.64    32.73    138.0   218.6   69.7       76.1       1.28        1.59        5837  yes, past the floor
p08    0.30/0.36  0.60/0.90  -          24.10   7.24    31.34    132.7   186.6   72.8       75.4       1.46        1.88        5003  yes, past the floor
p09    0.30/0.36  0.74/1.12  -          25.60   7.24    32.84    135.9   195.7   67.4       73.5       1.26        1.70        5445  yes, past the floor
p10    0.30/0.36  0.86/1.24  -          26.65   7.24    33.89    139.9   201.1   66.2       72.7       1.19        1.59        5778  yes, past the floor
p11    0.30/0.36  0.96/0.95  -          25.98   7.24    33.22    145.3   187.9   75.0       67.0       1.42        1.48        5534  yes
p12    0.30/0.36  0.96/1.24  -          27.15   7.24    34.39    143.4   201.4   67.4       71.4       1.20        1.51        5927  yes, past the floor
p13    0.30/0.36  0.86/0.95  -          25.50   7.24    32.74    141.6   187.4   73.8       68.3       1.42        1.56        5386  yes, past the floor
p14    0.30/0.36  0.96/0.80  -          25.39   7.24    32.63    148.2   180.9   81.9       64.7       1.61        1.47        5369  yes, past the floor
p15    0.30/0.36  0.96/1.10  -          26.58   7.24    33.82    143.9   194.8   70.4       69.3       1.29        1.50        5728  yes
p16    0.30/0.40  0.60/0.90  -          24.46   7.64    32.10    136.7   175.8   73.2       72.8       1.46        1.84        5015  yes, past the floor
p17    0.30/0.40  0.74/1.12  -          25.95   7.64    33.58    139.9   183.6   67.8       70.4       1.27        1.65        5432  yes, past the floor
p18    0.30/0.40  0.86/1.24  -          26.99   7.64    34.63    143.8   188.3   66.7       69.2       1.20        1.53        5749  yes, past the floor
p19    0.30/0.40  0.96/0.95  -          26.32   7.64    33.96    149.3   176.0   75.5       63.5       1.43        1.43        5524  yes
p20    0.30/0.40  0.96/1.24  -          27.47   7.64    35.11    147.3   188.3   67.8       67.6       1.20        1.45        5892  yes
p21    0.30/0.40  0.86/0.95  -          25.85   7.64    33.49    145.6   175.7   74.3       65.1       1.42        1.51        5380  yes, past the floor
p22    0.30/0.40  0.96/0.80  -          25.74   7.64    33.38    152.2   169.6   82.4       61.4       1.62        1.42        5372  yes, past the floor
p23    0.30/0.40  0.96/1.10  -          26.91   7.64    34.55    147.9   182.4   70.8       65.7       1.30        1.44        5705  yes
p24    0.30/0.44  0.60/0.90  -          24.82   8.04    32.85    140.7   166.8   73.7       70.8       1.47        1.80        5051  yes, past the floor
p25    0.30/0.44  0.74/1.12  -          26.29   8.04    34.33    143.8   173.6   68.3       67.8       1.28        1.61        5448  yes, past the floor
p26    0.30/0.44  0.86/1.24  -          27.33   8.03    35.36    147.7   177.6   67.1       66.2       1.21        1.49        5751  yes
p27    0.30/0.44  0.96/0.95  -          26.67   8.04    34.70    153.3   166.1   75.9       60.7       1.43        1.39        5542  yes
p28    0.30/0.44  0.96/1.24  -          27.81   8.03    35.85    151.2   177.4   68.3       64.4       1.21        1.41        5890  yes
p29    0.30/0.44  0.86/0.95  -          26.20   8.04    34.23    149.6   166.0   74.8       62.4       1.43        1.46        5403  yes
p30    0.30/0.44  0.96/0.80  -          26.09   8.04    34.13    156.3   160.2   82.9       58.6       1.62        1.37        5401  yes, past the floor
p31    0.30/0.44  0.96/1.10  -          27.25   8.04    35.29    151.8   172.0   71.3       62.6       1.30        1.40        5713  yes
p32    0.36/0.40  0.60/0.90  -          25.09   8.34    33.43    126.4   185.5   71.4       74.1       1.43        1.86        5213  yes, past the floor
p33    0.36/0.40  0.74/1.12  -          26.57   8.34    34.91    128.3   193.2   65.2       71.6       1.23        1.67        5611  yes, past the floor
p34    0.36/0.40  0.86/1.24  -          27.61   8.34    35.95    131.3   197.7   63.6       70.4       1.16        1.55        5914  yes, past the floor
p35    0.36/0.40  0.96/0.95  -          26.94   8.34    35.28    137.1   185.3   73.0       64.8       1.39        1.45        5688  yes
p36    0.36/0.40  0.96/1.24  -          28.09   8.34    36.43    134.3   197.7   64.6       68.8       1.16        1.47        6048  yes
p37    0.36/0.40  0.86/0.95  -          26.47   8.34    34.81    133.9   185.2   72.0       66.3       1.39        1.53        5553  yes, past the floor
p38    0.36/0.40  0.96/0.80  -          26.36   8.34    34.71    140.4   179.0   80.4       62.6       1.58        1.44        5541  yes, past the floor
p39    0.36/0.40  0.96/1.10  -          27.53   8.34    35.87    135.2   191.7   68.0       66.9       1.25        1.46        5864  yes
p40    0.42/0.60  0.74/1.12  0.30/0.30  26.12   8.96    35.07    116.4   144.5   61.9       58.8       1.20        1.49        4575  no
p41    0.42/0.60  0.96/1.24  0.30/0.30  27.60   8.96    36.56    121.6   146.4   60.9       54.3       1.12        1.29        4898  no
p42    0.42/0.84  0.74/1.12  0.30/0.30  26.68   10.20   36.88    122.4   120.1   62.3       51.7       1.20        1.37        4471  no
p43    0.42/0.84  0.96/1.24  0.30/0.30  28.16   10.20   38.36    127.5   120.2   61.4       45.7       1.13        1.17        4751  no
=====  =========  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  ====  ===================

symmetric
~~~~~~~~~

=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
point  stack      output     E cell  E pins  E cycle  d rise  d fall  slew rise  slew fall  drive rise  drive fall  EDP    layout
=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================
p00    0.30/0.42  0.60/0.90  25.31   7.91    33.22    170.2   218.9   79.4       82.5       1.56        2.00        6463   no generator, past the floor
p01    0.30/0.42  0.74/1.12  26.84   7.91    34.74    174.6   228.4   74.9       81.0       1.37        1.81        7000   no generator, past the floor
p02    0.30/0.42  0.86/1.24  27.92   7.91    35.83    179.5   234.0   74.3       80.3       1.30        1.69        7407   no generator, past the floor
p03    0.30/0.42  0.96/0.95  27.23   7.91    35.14    185.3   219.8   82.6       74.4       1.53        1.58        7118   no generator, past the floor
p04    0.30/0.42  0.96/1.24  28.43   7.91    36.33    183.7   234.2   75.6       79.0       1.31        1.60        7592   no generator, past the floor
p05    0.30/0.60  0.60/0.90  27.09   9.71    36.80    193.2   182.8   82.0       74.3       1.59        1.84        6919   no generator, past the floor
p06    0.30/0.60  0.74/1.12  28.58   9.70    38.28    197.1   188.1   77.4       70.7       1.40        1.64        7373   no generator, past the floor
p07    0.30/0.60  0.86/1.24  29.63   9.70    39.33    201.8   191.1   76.8       68.7       1.33        1.51        7727   no generator, past the floor
p08    0.30/0.60  0.96/0.95  28.97   9.71    38.67    208.2   180.1   85.2       63.1       1.55        1.41        7508   no generator, past the floor
p09    0.30/0.60  0.96/1.24  30.12   9.70    39.82    206.0   190.6   78.1       66.7       1.34        1.43        7897   no generator
p10    0.42/0.84  0.60/0.90  30.83   13.48   44.31    186.9   173.0   79.5       71.0       1.53        1.76        7974   no generator, past the floor
p11    0.42/0.84  0.74/1.12  32.25   13.48   45.73    187.6   174.9   73.3       65.7       1.33        1.54        8288   no generator, past the floor
p12    0.42/0.84  0.86/1.24  33.25   13.47   46.73    190.3   175.9   71.8       62.6       1.25        1.41        8554   no generator
p13    0.42/0.84  0.96/0.95  32.62   13.48   46.10    197.6   166.8   81.4       57.2       1.48        1.31        8398   no generator
p14    0.42/0.84  0.96/1.24  33.72   13.47   47.20    193.4   174.6   72.8       60.0       1.25        1.32        8684   no generator
p15    0.60/1.24  0.60/0.90  36.80   19.48   56.28    184.6   167.2   78.8       69.6       1.49        1.67        9900   no generator, past the floor
p16    0.60/1.24  0.74/1.12  38.14   19.46   57.60    182.1   165.9   71.0       62.7       1.27        1.45        10023  no generator
p17    0.60/1.24  0.86/1.24  39.09   19.45   58.54    182.8   164.9   68.6       58.4       1.18        1.31        10178  no generator
p18    0.60/1.24  0.96/0.95  38.49   19.46   57.95    191.3   157.4   79.5       53.1       1.43        1.21        10104  no generator
p19    0.60/1.24  0.96/1.24  39.53   19.45   58.98    185.1   162.9   69.4       55.2       1.18        1.22        10262  no generator
=====  =========  =========  ======  ======  =======  ======  ======  =========  =========  ==========  ==========  =====  ============================

Best points
-----------

The best point of each topology has the least EDP of its sweep, among the points that meet
the drive floor and that its layout generator draws where it has one. For scale, the kit's
C-element on the same bench gave 59.96 fJ per cycle at typ_1p20V_25C on its extracted
netlist (below). Only a topology that a layout generator draws can be the cell. Of those,
the topology with the least EDP, conventional, is c2_1's; its best point has 0.30/0.44 um
wide NMOS/PMOS devices in the strips and a 0.86/0.95 um output inverter.

output_keeper, which has no layout generator, reached a lower EDP (5322 fJ ps against 5403)
at 1.31 times the cycle energy of c2_1's point.

=============  ====================================================  =======  ======  ======  ==========  ==========  ====
topology       sizes                                                 E cycle  d rise  d fall  drive rise  drive fall  EDP
=============  ====================================================  =======  ======  ======  ==========  ==========  ====
weak_feedback  stack 0.60/1.24, keeper 0.30 x 4/2, output 0.86/1.24  49.80    120.7   124.1   1.27        1.49        6094
output_keeper  stack 0.60/1.24, keeper 0.30 x 4/2, output 0.74/1.12  44.79    116.2   121.4   1.24        1.41        5322
conventional   stack 0.30/0.44, output 0.86/0.95                     34.23    149.6   166.0   1.43        1.46        5403
symmetric      stack 0.30/0.60, output 0.96/1.24                     39.82    206.0   190.6   1.34        1.43        7897
=============  ====================================================  =======  ======  ======  ==========  ==========  ====

c2_1's circuit description holds this point.

The stack of B and A is two high on each side. The PCell gallery's bench gives the
on-current per um of width of two-high stacks of the same PCell at w 0.42 and L 0.13 on
their extracted netlists, with the whole supply from gate to source and across the stack.
The values below were read from the last ``signoff run signoff/pcells.toml``
(build/signoff/pcells/spec/values.csv). The balancing ratio is the PMOS width over the NMOS
width at which the two stacks carry the same current, and the last column gives the ratio of
the strips chosen (0.30/0.44 um).

===============  ==========  ==========  =========================  ======================
corner           NMOS uA/um  PMOS uA/um  balancing PMOS/NMOS width  chosen PMOS/NMOS width
===============  ==========  ==========  =========================  ======================
typ_1p20V_25C    199.6       99.8        2.00                       1.47
slow_1p08V_125C  106.2       56.0        1.90                       1.47
fast_1p32V_m40C  327.4       177.4       1.85                       1.47
===============  ==========  ==========  =========================  ======================

Corners
-------

Each best point at the three corners of the specification. c2_1 (conventional) and the kit's
C-element run on the netlists that ``signoff extract`` wrote from their layouts (c2_1's from
build/gds/c2_1.gds, the kit's cells from the kit). The other topologies have no layout, so
their best points run on the schematic. Energies are in fJ per output cycle, delays in ps,
per input order, and slopes in ps/fF, each the worst of its Q edge on the drive bench at
that corner.

typ_1p20V_25C
~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  slope rise  slope fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
weak_feedback  schematic  39.41   10.38   49.80    120.7         116.8         124.1         122.0         62.4       53.2       3.58        3.33        146.7
output_keeper  schematic  34.41   10.38   44.79    116.2         112.7         121.4         119.1         71.0       55.9       3.50        3.15        122.1
conventional   extracted  28.00   11.29   39.30    153.3         157.1         172.0         178.9         77.0       62.0       3.90        3.17        95.3
symmetric      schematic  30.12   9.70    39.82    206.0         200.2         181.2         190.6         78.1       66.7       3.77        3.20        123.8
kit C-element  extracted  42.07   17.89   59.96    98.4          95.0          165.0         158.3         69.7       85.8       2.95        4.59        234.6
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========

slow_1p08V_125C
~~~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  slope rise  slope fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
weak_feedback  schematic  30.95   8.01    38.96    194.7         190.2         191.4         187.1         95.1       78.8       5.64        5.24        704.0
output_keeper  schematic  26.79   8.01    34.80    185.8         182.0         187.6         182.7         106.4      83.5       5.45        5.00        591.2
conventional   extracted  22.10   8.96    31.05    253.3         260.9         273.9         284.1         118.8      95.8       6.14        5.07        458.1
symmetric      schematic  23.60   7.46    31.06    341.9         332.0         282.0         297.0         122.7      102.1      6.01        5.09        583.5
kit C-element  extracted  33.43   13.96   47.38    157.2         151.0         259.6         248.9         104.1      135.2      4.60        7.50        1324.3
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========

fast_1p32V_m40C
~~~~~~~~~~~~~~~

=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
cell           netlist    E cell  E pins  E cycle  rise, B last  rise, A last  fall, A last  fall, B last  slew rise  slew fall  slope rise  slope fall  leakage pW
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========
weak_feedback  schematic  49.47   13.13   62.60    83.6          79.9          79.4          78.4          43.6       37.4       2.43        2.21        313.0
output_keeper  schematic  43.50   13.13   56.63    80.5          76.9          78.8          77.7          49.4       40.2       2.36        2.11        264.7
conventional   extracted  35.05   13.85   48.90    101.9         103.8         109.3         113.9         52.3       42.5       2.57        2.10        188.3
symmetric      schematic  38.28   12.29   50.56    139.3         135.5         117.4         123.6         53.8       45.5       2.51        2.12        253.5
kit C-element  extracted  52.27   22.42   74.69    65.4          63.5          110.1         105.8         47.1       61.9       1.91        3.17        467.1
=============  =========  ======  ======  =======  ============  ============  ============  ============  =========  =========  ==========  ==========  ==========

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
weak_feedback  typ_1p20V_25C    2.5074 ns ramps  switches and holds  855.0   777.0   1.200 / 0.000
weak_feedback  slow_1p08V_125C  2.5074 ns ramps  switches and holds  1074.2  949.1   1.080 / 0.000
weak_feedback  fast_1p32V_m40C  2.5074 ns ramps  switches and holds  697.2   502.1   1.320 / 0.000
weak_feedback  sf_1p08V_125C    buffered         switches and holds  168.5   139.5   1.074 / 0.005
weak_feedback  sf_1p08V_125C    2.5074 ns ramps  switches and holds  1074.9  483.9   1.080 / 0.000
weak_feedback  fs_1p08V_125C    buffered         switches and holds  153.5   160.9   1.073 / 0.005
weak_feedback  fs_1p08V_125C    2.5074 ns ramps  switches and holds  729.5   858.0   1.080 / 0.000
output_keeper  typ_1p20V_25C    2.5074 ns ramps  switches and holds  813.5   750.9   1.200 / 0.000
output_keeper  slow_1p08V_125C  2.5074 ns ramps  switches and holds  1026.1  911.2   1.080 / 0.000
output_keeper  fast_1p32V_m40C  2.5074 ns ramps  switches and holds  655.4   489.7   1.320 / 0.000
output_keeper  sf_1p08V_125C    buffered         switches and holds  159.3   141.0   1.069 / 0.009
output_keeper  sf_1p08V_125C    2.5074 ns ramps  switches and holds  1026.8  452.5   1.080 / 0.000
output_keeper  fs_1p08V_125C    buffered         switches and holds  149.7   157.5   1.068 / 0.008
output_keeper  fs_1p08V_125C    2.5074 ns ramps  switches and holds  679.3   834.6   1.080 / 0.000
conventional   typ_1p20V_25C    2.5074 ns ramps  switches and holds  596.4   617.3   1.200 / 0.000
conventional   slow_1p08V_125C  2.5074 ns ramps  switches and holds  879.5   871.6   1.080 / 0.000
conventional   fast_1p32V_m40C  2.5074 ns ramps  switches and holds  412.7   434.2   1.320 / 0.000
conventional   sf_1p08V_125C    buffered         switches and holds  212.4   205.1   1.062 / 0.014
conventional   sf_1p08V_125C    2.5074 ns ramps  switches and holds  814.3   504.0   1.080 / 0.000
conventional   fs_1p08V_125C    buffered         switches and holds  202.0   236.1   1.058 / 0.012
conventional   fs_1p08V_125C    2.5074 ns ramps  switches and holds  551.5   801.5   1.080 / 0.000
=============  ===============  ===============  ==================  ======  ======  ===============

c2_1 against the kit's C-element
--------------------------------

Both on their extracted netlists. c2_1 is 11 sites (19.958 um2) wide; the kit's C-element
takes 13 sites (23.587 um2) in its three cells. Its output is an sg13g2_nand2_1's, so each
energy ratio stands beside the ratios of the Q slopes on the drive bench, c2_1's over the
kit C-element's.

===============  ======  ======  =======  =====  ================  ================  ======  =====  ======  =====
corner           E cell  E pins  E cycle  ratio  slope rise ratio  slope fall ratio  d rise  ratio  d fall  ratio
===============  ======  ======  =======  =====  ================  ================  ======  =====  ======  =====
typ_1p20V_25C    28.00   11.29   39.30    0.655  1.324             0.691             157.1   1.596  178.9   1.084
slow_1p08V_125C  22.10   8.96    31.05    0.655  1.335             0.676             260.9   1.660  284.1   1.095
fast_1p32V_m40C  35.05   13.85   48.90    0.655  1.351             0.665             103.8   1.587  113.9   1.035
===============  ======  ======  =======  =====  ================  ================  ======  =====  ======  =====

The layout's wiring weighs on every figure. The table compares c2_1's best point at
typ_1p20V_25C on its schematic netlist (the sweep) with its extracted netlist; the ratio is
extracted over schematic.

=========================  =========  =========  =====
figure                     schematic  extracted  ratio
=========================  =========  =========  =====
cell energy per cycle, fJ  26.20      28.00      1.069
pin energy per cycle, fJ   8.04       11.29      1.405
Q rise delay, ps           149.6      157.1      1.050
Q fall delay, ps           166.0      178.9      1.077
=========================  =========  =========  =====

The aims are judged at typ_1p20V_25C on the extracted netlists.

==============================================  ======================================================================  ========================  =======
aim                                             measured                                                                limit                     outcome
==============================================  ======================================================================  ========================  =======
Q slope on the drive bench over sg13g2_inv_1's  rise 1.382, fall 1.416                                                  at most 1.5               met
cell-plus-pin energy per output cycle           39.30 fJ, 0.655 of the kit's, slopes rise 1.32, fall 0.69 of the kit's  at most 0.6 of the kit's  missed
Q rise delay, slower input order                157.1 ps against 98.4 ps                                                no worse than the kit's   missed
Q fall delay, slower input order                178.9 ps against 165.0 ps                                               no worse than the kit's   missed
width                                           11 sites                                                                at most 8 sites           missed
==============================================  ======================================================================  ========================  =======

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
load share of a rising Q       10.96  10.81      +1.4%       10%
load share of a falling Q      0.16   0.00       +1.5%       10%
pin energy over the handshake  22.59  20.43      +10.5%      20%
=============================  =====  =========  ==========  =====

=====  =====  ====  =====  ==============  ====  =============
event  input  Q     delay  waveform delay  slew  waveform slew
=====  =====  ====  =====  ==============  ====  =============
2      B      rise  153.3  153.3           77.0  77.0
4      A      fall  172.0  172.0           61.9  61.9
6      A      rise  157.1  157.1           77.0  77.0
8      B      fall  178.9  178.9           62.0  62.0
=====  =====  ====  =====  ==============  ====  =============
