.. written by python -m plmuller.views c2_1 at commit 1ec9ba17d099

c2_1
====

c2_1 is a two-input Muller C-element, static majority gate. Every figure on this page was made by ``python -m plmuller.views c2_1``
at commit 1ec9ba17d099, from the netlist that ``signoff extract`` wrote for the cell's layout,
with the kit's transistor models at each corner.

Function
--------

The function is the statetable below, over the inputs and the stored node IQ, with
Q = IQ.
L and H are levels, a dash takes either, and N keeps the stored level.

===  ==  ====
A B  IQ  next
===  ==  ====
L L  -   L
H H  -   H
L H  -   N
H L  -   N
===  ==  ====

Pins
----

Capacitance is the charge an input takes over a full swing, over the supply, in fF, averaged
over both edges and every state of the other inputs.

===  =========  =============  ===============  ===============
pin  direction  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
===  =========  =============  ===============  ===============
A    input      3.101          3.051            3.199
B    input      3.011          2.982            3.108
Q    output
===  =========  =============  ===============  ===============

Circuit and layout
------------------

The cell is 4.8 um wide (10 sites of 0.48 um) and 3.78 um high, 18.144 um2.
Widths and lengths are in um.

======  ============  =====  ====  ======  ====  ====
device  type          drain  gate  source  w     l
======  ============  =====  ====  ======  ====  ====
MN0     sg13_lv_nmos  s      B     n1      0.30  0.13
MN1     sg13_lv_nmos  n1     A     VSS     0.30  0.13
MP0     sg13_lv_pmos  s      B     p1      0.30  0.13
MP1     sg13_lv_pmos  p1     A     VDD     0.30  0.13
MN2     sg13_lv_nmos  m1     A     VSS     0.30  0.13
MN3     sg13_lv_nmos  m1     B     VSS     0.30  0.13
MN4     sg13_lv_nmos  s      Q     m1      0.30  0.13
MP2     sg13_lv_pmos  q1     A     VDD     0.30  0.13
MP3     sg13_lv_pmos  q1     B     VDD     0.30  0.13
MP4     sg13_lv_pmos  s      Q     q1      0.30  0.13
MN5     sg13_lv_nmos  Q      s     VSS     0.30  0.13
MP5     sg13_lv_pmos  Q      s     VDD     0.30  0.13
======  ============  =====  ====  ======  ====  ====

The sizes come from the sizing run of the report "c2_1 topology study".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises.

========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                       typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B   382.8   370.7        3.75    608.7    593.6         3.09     248.9    232.7         4.44
A fall to Q fall when !B  335.6   208.2        7.77    542.1    352.0         6.24     219.7    138.5         9.56
B rise to Q rise when A   379.4   370.7        4.17    599.7    593.6         3.42     249.6    232.7         5.02
B fall to Q fall when !A  345.9   208.2        7.58    556.6    352.1         6.14     229.3    138.5         9.31
========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves the output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that an input edge has just entered,
as in a handshake, once the output has settled. A stack node that floats in that state keeps
the level that the entering edge left it at, so a state held much longer, whose floating nodes
drift to their leakage levels, can move these small figures.

=================  =============  ===============  ===============
input edge         typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=================  =============  ===============  ===============
A rise when !B&!Q  -1.783         -1.411           -2.200
A rise when B&Q    -1.662         -1.308           -2.081
A fall when !B&!Q  1.785          1.416            2.213
A fall when B&Q    1.985          1.579            2.479
B rise when !A&!Q  -1.134         -0.885           -1.435
B rise when A&Q    -1.157         -0.921           -1.429
B fall when !A&!Q  1.391          1.098            1.737
B fall when A&Q    1.494          1.200            1.829
=================  =============  ===============  ===============

Energy per handshake cycle
--------------------------

A handshake cycle is eight input edges, four of which move the output, with the load of
0.0234 pF on the output. The Liberty column adds the Liberty's figures of the eight edges
and C VDD^2 for each output rise. The hand check simulates the same cycle in one transient on
the extracted netlist, and each edge must agree within 10% or 0.3 fJ and the cycle within 5%.

===============  ==========  ==================  ============  ============
corner           Liberty fJ  per output edge fJ  simulated fJ  difference %
===============  ==========  ==================  ============  ============
typ_1p20V_25C    91.22       22.81               91.32         +0.1
slow_1p08V_125C  73.96       18.49               74.04         +0.1
fast_1p32V_m40C  110.55      27.64               110.69        +0.1
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -1.783   -1.772
2     B      rise   rise    37.871   37.866
3     A      fall   hold    1.985    2.016
4     B      fall   fall    7.579    7.582
5     B      rise   hold    -1.134   -1.093
6     A      rise   rise    37.446   37.438
7     B      fall   hold    1.494    1.501
8     A      fall   fall    7.767    7.786
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

========  =============  ===============  ===============
state     typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
========  =============  ===============  ===============
!A&!B&!Q  43.7           139.3            98.0
!A&B&!Q   49.9           182.5            106.3
!A&B&Q    66.5           255.9            146.1
A&!B&!Q   56.7           186.8            134.6
A&!B&Q    60.7           294.4            132.8
A&B&Q     51.6           170.9            161.4
========  =============  ===============  ===============

Characterisation
----------------

Each table was characterised on the kit's 7 by 7 grid (input slew 0.0186 to 2.5074 ns, load
0.001 to 0.3 pF), with lines added where linear interpolation between grid points missed a
simulated midpoint by more than 2% or 0.5 ps.
The lines added were:

===============  ======  ========  ========
corner           arc     slews ns  loads pF
===============  ======  ========  ========
typ_1p20V_25C    A rise  none      0.0122
typ_1p20V_25C    A fall  none      0.0122
typ_1p20V_25C    B rise  none      0.0122
typ_1p20V_25C    B fall  none      0.0122
slow_1p08V_125C  A rise  none      0.0122
slow_1p08V_125C  A fall  none      0.0122
slow_1p08V_125C  B rise  none      0.0122
slow_1p08V_125C  B fall  none      0.0122
fast_1p32V_m40C  A rise  none      0.0122
fast_1p32V_m40C  A fall  none      0.0122
fast_1p32V_m40C  B rise  none      0.0122
fast_1p32V_m40C  B fall  none      0.0122
===============  ======  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  =======
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  =======
typ_1p20V_25C    18    308     46.0   4 to 40
slow_1p08V_125C  18    304     48.5   4 to 40
fast_1p32V_m40C  18    308     43.8   4 to 40
===============  ====  ======  =====  =======
