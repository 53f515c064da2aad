.. written by python -m plmuller.study.sizing c2_1

c2_1 sizing, typical corner
===========================

c2_1 is sized on its schematic netlist at the typical corner (mos_tt, 1.2 V, 25 C) with the
bench benches/c2_1_sizing.sp. Every figure on this page was made by
``python -m plmuller.study.sizing c2_1``, which runs one single-threaded ngspice process per
point, four at a time, each in its own folder under build/sizing/c2_1.

Bench
-----

Q drives the inputs of two sg13g2_inv_1, whose supply is not counted. A and B are driven by
sg13g2_buf_1 cells on a supply of their own, each fed from an ideal ramp of 50 ps. At the
chosen point this gives A a slew of 21.3 ps rising and 19.6 ps falling (20% to 80%). The
handshake has eight events 1 ns apart, so that each input is the later one once for each
edge of Q.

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

Energy is the charge drawn from the VDD of the cell times 1.2 V, over a window from 0.1 ns
before the event to 0.9 ns after it. The rise and fall energies are the means of the two
events of each edge, and lone is the mean of the four events that leave Q unchanged. Input
pin energy is not part of the cell energy. It is the energy of the buffer supply less that
of two unloaded twin buffers fed from the same ramps, given per input edge (pin). Lone can
be negative, because a rising input pushes charge through the PMOS gate capacitance into the
VDD of the cell, and its driver pays for that charge in the pin column. The cycle energy is
all the energy of the cell and of its pins over the eight events, divided by the four output
transitions.

Delay is taken from the later input at 50% to Q at 50%, and the slew of Q from 20% to 80%.
Each is the slower of the two events of its edge.

Grid
----

The grid is the product of the choices below, 36 points, with widths and lengths in um.
Every length other than the keeper length is 0.13, and the forward inverter of the keeper is
fixed at 0.30/0.30. The largest stack puts the PMOS at the one-finger limit of 1.24.

================================  ==========================================
device group                      choices
================================  ==========================================
stack, NMOS/PMOS width            0.30/0.70, 0.42/1.00, 0.60/1.24
keeper, width/length              0.30/0.60, 0.30/0.80, 0.30/1.00, 0.40/1.00
output inverter, NMOS/PMOS width  0.30/0.45, 0.42/0.64, 0.64/0.96
================================  ==========================================

Rule
----

The chosen point has the least product of cycle energy and mean delay, the mean of the rise
and fall delays. The cycle energy is used because it carries the input pin energy, which
grows with the stack. Every point must switch Q to within 10% of its rail and hold it there
while one input changes, or the run stops.

Results
-------

Sizes are NMOS/PMOS width for the stack and the output inverter and width/length for the
keeper, in um. Energies are in fJ, delays and slews in ps, and the energy-delay product
(EDP) in fJ ps.

=====  =========  =========  =========  ======  ======  ======  =====  ====  =====  ======  ======  =========  =========  ====
point  stack      keeper     output     E rise  E fall  E mean  lone   pin   cycle  d rise  d fall  slew rise  slew fall  EDP
=====  =========  =========  =========  ======  ======  ======  =====  ====  =====  ======  ======  =========  =========  ====
p00    0.30/0.70  0.30/0.60  0.30/0.45  19.38   23.37   21.38   -0.17  1.41  24.03  173.6   306.7   122.1      117.7      5771
p01    0.30/0.70  0.30/0.60  0.42/0.64  20.20   24.82   22.51   -0.17  1.41  25.17  166.4   309.3   101.7      109.0      5985
p02    0.30/0.70  0.30/0.60  0.64/0.96  21.62   27.60   24.61   -0.17  1.42  27.27  168.1   319.9   88.3       105.2      6653
p03    0.30/0.70  0.30/0.80  0.30/0.45  20.18   20.15   20.17   -0.17  1.41  22.82  170.3   252.1   125.3      126.4      4821
p04    0.30/0.70  0.30/0.80  0.42/0.64  20.96   21.30   21.13   -0.17  1.41  23.79  162.5   250.6   102.6      115.7      4914
p05    0.30/0.70  0.30/0.80  0.64/0.96  22.31   23.49   22.90   -0.17  1.42  25.56  163.7   254.3   87.3       107.9      5341
p06    0.30/0.70  0.30/1.00  0.30/0.45  21.12   19.46   20.29   -0.17  1.41  22.95  168.8   228.5   127.0      132.9      4558
p07    0.30/0.70  0.30/1.00  0.42/0.64  21.87   20.48   21.18   -0.17  1.41  23.84  160.8   224.9   102.8      119.2      4597
p08    0.30/0.70  0.30/1.00  0.64/0.96  23.19   22.40   22.79   -0.17  1.42  25.46  161.8   225.5   86.4       107.8      4929
p09    0.30/0.70  0.40/1.00  0.30/0.45  24.01   30.24   27.13   -0.17  1.41  29.78  182.4   342.7   132.4      157.9      7819
p10    0.30/0.70  0.40/1.00  0.42/0.64  24.80   31.65   28.22   -0.17  1.42  30.88  173.8   339.7   107.9      146.9      7927
p11    0.30/0.70  0.40/1.00  0.64/0.96  26.17   34.40   30.29   -0.17  1.42  32.95  174.4   341.4   91.5       141.8      8495
p12    0.42/1.00  0.30/0.60  0.30/0.45  18.96   19.21   19.08   -0.26  2.00  22.82  149.7   189.5   115.2      105.3      3871
p13    0.42/1.00  0.30/0.60  0.42/0.64  19.74   20.23   19.98   -0.26  2.00  23.72  140.9   185.7   93.0       92.9       3875
p14    0.42/1.00  0.30/0.60  0.64/0.96  21.08   22.09   21.58   -0.26  2.00  25.32  139.3   185.1   77.0       82.5       4108
p15    0.42/1.00  0.30/0.80  0.30/0.45  19.85   18.74   19.30   -0.26  2.00  23.04  148.2   174.7   117.3      111.0      3720
p16    0.42/1.00  0.30/0.80  0.42/0.64  20.60   19.68   20.14   -0.26  2.00  23.88  139.1   169.6   93.6       96.7       3686
p17    0.42/1.00  0.30/0.80  0.64/0.96  21.90   21.35   21.62   -0.26  2.00  25.37  137.4   167.0   76.5       83.3       3860
p18    0.42/1.00  0.30/1.00  0.30/0.45  20.85   19.00   19.93   -0.25  2.00  23.67  147.6   166.3   118.5      114.9      3715
p19    0.42/1.00  0.30/1.00  0.42/0.64  21.58   19.88   20.73   -0.25  2.00  24.48  138.4   160.4   93.7       98.4       3657
p20    0.42/1.00  0.30/1.00  0.64/0.96  22.84   21.45   22.15   -0.25  2.00  25.90  136.7   156.7   75.9       82.8       3800
p21    0.42/1.00  0.40/1.00  0.30/0.45  23.67   25.80   24.74   -0.26  2.00  28.48  155.9   208.4   121.9      131.0      5188
p22    0.42/1.00  0.40/1.00  0.42/0.64  24.42   26.84   25.63   -0.26  2.00  29.37  146.3   201.6   96.7       115.2      5109
p23    0.42/1.00  0.40/1.00  0.64/0.96  25.72   28.74   27.23   -0.25  2.00  30.98  144.2   196.5   78.9       101.9      5276
p24    0.60/1.24  0.30/0.60  0.30/0.45  18.66   19.12   18.89   -0.31  2.59  23.76  128.0   160.0   109.3      99.8       3423
p25    0.60/1.24  0.30/0.60  0.42/0.64  19.42   20.05   19.74   -0.31  2.59  24.61  118.1   154.7   86.1       85.8       3357
p26    0.60/1.24  0.30/0.60  0.64/0.96  20.71   21.70   21.21   -0.31  2.60  26.09  114.0   151.4   68.4       72.8       3461
p27    0.60/1.24  0.30/0.80  0.30/0.45  19.63   19.15   19.39   -0.31  2.59  24.27  127.4   151.6   110.7      104.2      3385
p28    0.60/1.24  0.30/0.80  0.42/0.64  20.37   20.02   20.20   -0.31  2.59  25.08  117.4   145.4   86.4       88.6       3294
p29    0.60/1.24  0.30/0.80  0.64/0.96  21.62   21.57   21.60   -0.31  2.60  26.48  113.2   140.9   68.1       73.2       3365
p30    0.60/1.24  0.30/1.00  0.30/0.45  20.67   19.64   20.16   -0.30  2.59  25.04  127.2   146.4   111.5      107.2      3426
p31    0.60/1.24  0.30/1.00  0.42/0.64  21.40   20.48   20.94   -0.30  2.60  25.83  117.2   139.7   86.4       89.8       3318
p32    0.60/1.24  0.30/1.00  0.64/0.96  22.63   21.95   22.29   -0.30  2.60  27.19  113.0   134.7   67.8       72.8       3369
p33    0.60/1.24  0.40/1.00  0.30/0.45  23.46   25.48   24.47   -0.31  2.60  29.35  132.0   172.4   113.6      119.0      4468
p34    0.60/1.24  0.40/1.00  0.42/0.64  24.19   26.41   25.30   -0.31  2.60  30.19  121.7   164.9   88.2       101.8      4326
p35    0.60/1.24  0.40/1.00  0.64/0.96  25.44   28.11   26.77   -0.30  2.60  31.66  117.4   158.5   69.4       85.8       4367
=====  =========  =========  =========  ======  ======  ======  =====  ====  =====  ======  ======  =========  =========  ====

Chosen point
------------

Point p28 has the least product, 3294 fJ ps, with a cycle energy of 25.08 fJ and a mean
delay of 131.4 ps. Its sizes are below in um.

========  ==============================  ====  ====
device    role                            w     l
========  ==============================  ====  ====
MN0, MN1  NMOS stack                      0.60  0.13
MP0, MP1  PMOS stack                      1.24  0.13
MN2       forward inverter of the keeper  0.30  0.13
MP2       forward inverter of the keeper  0.30  0.13
MN3, MP3  keeper                          0.30  0.80
MN4       output inverter                 0.42  0.13
MP4       output inverter                 0.64  0.13
========  ==============================  ====  ====

The keeper check runs the chosen point with A and B driven by straight ramps of 2.5074 ns
from 20% to 80% (the largest slew of the kit's tables), with events 10 ns apart. The input
slew measured 2.5074 ns. The stacks overpowered the keeper, with delays of 544.4 ps rising
and 1029.9 ps falling, and the held state held. Levels are in V.

=============================  =====  =============
case                           level  limit
=============================  =====  =============
Q after rising                 1.200  at least 1.08
Q after falling                0.000  at most 0.12
Q held low, one input moving   0.000  at most 0.12
Q held high, one input moving  1.200  at least 1.08
=============================  =====  =============

Hand check
----------

The energy check runs the chosen point a second time with no load. The share of the load in
a rising Q (loaded less unloaded) must agree with 1.2 V times the charge that an ideal
source puts into two sg13g2_inv_1 inputs over a full swing, measured by the step circuit of
the same deck. The share in a falling Q must lie within the same fraction of that figure
from zero, because a falling Q returns the load charge to VSS. The pin energy that the
drivers spend over the handshake (drivers less twins) must agree with 1.2 V times the charge
into each pin while it is high or rising, measured by zero-volt sources in series with the
pins. Energies are in fJ.

=============================  =====  =========  ==========  =====
quantity                       bench  reference  difference  limit
=============================  =====  =========  ==========  =====
load share of a rising Q       10.94  10.85      +0.8%       10%
load share of a falling Q      -0.13  0.00       -1.2%       10%
pin energy over the handshake  20.76  19.14      +8.4%       20%
=============================  =====  =========  ==========  =====

The timing check reads the raw waveform of the loaded run in Python. For each event it finds
which input crosses 50%, the crossings of Q after it and their direction, and requires the
input and direction of the bench and a delay and slew within 1 ps of those from the .meas
lines. Times are in ps.

=====  =====  ====  =====  ==============  ====  =============
event  input  Q     delay  waveform delay  slew  waveform slew
=====  =====  ====  =====  ==============  ====  =============
2      B      rise  117.4  117.4           86.4  86.4
4      A      fall  145.4  145.4           88.3  88.3
6      A      rise  112.0  112.0           86.2  86.2
8      B      fall  143.2  143.2           88.6  88.6
=====  =====  ====  =====  ==============  ====  =============
