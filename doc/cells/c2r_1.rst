.. written by python -m plmuller.views c2r_1 at commit 1ec9ba17d099

c2r_1
=====

c2r_1 is a two-input Muller C-element, static majority gate, cleared while RESET_B is low. Every figure on this page was made by ``python -m plmuller.views c2r_1``
at commit 1ec9ba17d099, from the netlist that ``signoff extract`` wrote for the cell's layout,
with the kit's transistor models at each corner.

Function
--------

The function is the statetable below, over the inputs and the stored node IQ, with
Q = IQ.
L and H are levels, a dash takes either, and N keeps the stored level.

===========  ==  ====
A B RESET_B  IQ  next
===========  ==  ====
- - L        -   L
L L H        -   L
H H H        -   H
L H H        -   N
H L H        -   N
===========  ==  ====

Pins
----

Capacitance is the charge an input takes over a full swing, over the supply, in fF, averaged
over both edges and every state of the other inputs.

=======  =========  =============  ===============  ===============
pin      direction  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=======  =========  =============  ===============  ===============
A        input      3.005          2.943            3.009
B        input      2.949          2.897            2.954
RESET_B  input      2.635          2.570            2.661
Q        output
=======  =========  =============  ===============  ===============

Circuit and layout
------------------

The cell is 6.72 um wide (14 sites of 0.48 um) and 3.78 um high, 25.4016 um2.
Widths and lengths are in um.

======  ============  =====  =======  ======  ====  ====
device  type          drain  gate     source  w     l
======  ============  =====  =======  ======  ====  ====
MN0     sg13_lv_nmos  s      B        n1      0.30  0.13
MN1     sg13_lv_nmos  n1     A        f       0.30  0.13
MP0     sg13_lv_pmos  s      B        p1      0.30  0.13
MP1     sg13_lv_pmos  p1     A        VDD     0.30  0.13
MN2     sg13_lv_nmos  m1     A        f       0.30  0.13
MN3     sg13_lv_nmos  m1     B        f       0.30  0.13
MN4     sg13_lv_nmos  s      Q        m1      0.30  0.13
MP2     sg13_lv_pmos  q1     A        VDD     0.30  0.13
MP3     sg13_lv_pmos  q1     B        VDD     0.30  0.13
MP4     sg13_lv_pmos  s      Q        q1      0.30  0.13
MN5     sg13_lv_nmos  f      RESET_B  VSS     0.30  0.13
MN6     sg13_lv_nmos  f      RESET_B  VSS     0.30  0.13
MP5     sg13_lv_pmos  s      RESET_B  VDD     0.30  0.13
MN7     sg13_lv_nmos  Q      s        VSS     0.30  0.13
MP6     sg13_lv_pmos  Q      s        VDD     0.30  0.13
======  ============  =====  =======  ======  ====  ====

The sizes come from the sizing run of the report "c2r_1 reset study".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises.

===============================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                              typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
===============================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B&RESET_B  427.4   381.6        5.20    686.3    611.6         4.28     278.9    239.8         6.20
A fall to Q fall when !B         374.6   216.7        8.74    607.6    365.6         7.02     243.0    143.9         10.74
B rise to Q rise when A&RESET_B  424.6   381.6        5.63    679.6    611.6         4.62     279.4    239.8         6.75
B fall to Q fall when !A         388.2   216.7        8.68    628.1    365.8         7.03     254.2    143.9         10.62
RESET_B rise to Q rise when A&B  430.2   381.6        5.66    693.9    611.5         4.63     278.0    239.8         6.77
RESET_B fall to Q fall           311.1   215.4        9.73    491.2    364.5         7.77     212.4    143.6         12.11
===============================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves the output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that an input edge has just entered,
as in a handshake, once the output has settled. A stack node that floats in that state keeps
the level that the entering edge left it at, so a state held much longer, whose floating nodes
drift to their leakage levels, can move these small figures.

==========================  =============  ===============  ===============
input edge                  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
==========================  =============  ===============  ===============
A rise when !B&!RESET_B&!Q  -1.727         -1.361           -2.139
A rise when !B&RESET_B&!Q   -1.651         -1.304           -2.040
A rise when B&!RESET_B&!Q   -1.270         -1.046           -1.433
A rise when B&RESET_B&Q     -1.650         -1.298           -2.056
A fall when !B&!RESET_B&!Q  1.712          1.349            2.125
A fall when !B&RESET_B&!Q   1.652          1.309            2.042
A fall when B&!RESET_B&!Q   1.898          1.508            2.335
A fall when B&RESET_B&Q     1.989          1.579            2.475
B rise when !A&!RESET_B&!Q  -1.346         -1.050           -1.669
B rise when !A&RESET_B&!Q   -1.135         -0.882           -1.431
B rise when A&!RESET_B&!Q   -0.894         -0.740           -0.972
B rise when A&RESET_B&Q     -1.144         -0.910           -1.406
B fall when !A&!RESET_B&!Q  1.442          1.127            1.802
B fall when !A&RESET_B&!Q   1.389          1.097            1.728
B fall when A&!RESET_B&!Q   1.400          1.101            1.748
B fall when A&RESET_B&Q     1.493          1.197            1.827
RESET_B rise when !A&!B&!Q  -1.071         -0.853           -1.313
RESET_B rise when !A&B&!Q   -0.932         -0.738           -1.149
RESET_B rise when A&!B&!Q   -0.951         -0.756           -1.168
RESET_B fall when !A&!B&!Q  1.071          0.855            1.320
RESET_B fall when !A&B&!Q   1.071          0.854            1.313
RESET_B fall when A&!B&!Q   1.058          0.841            1.299
==========================  =============  ===============  ===============

Energy per handshake cycle
--------------------------

A handshake cycle is eight input edges, four of which move the output, with the load of
0.0234 pF on the output. The Liberty column adds the Liberty's figures of the eight edges
and C VDD^2 for each output rise. The hand check simulates the same cycle in one transient on
the extracted netlist, and each edge must agree within 10% or 0.3 fJ and the cycle within 5%.

===============  ==========  ==================  ============  ============
corner           Liberty fJ  per output edge fJ  simulated fJ  difference %
===============  ==========  ==================  ============  ============
typ_1p20V_25C    96.33       24.08               96.44         +0.1
slow_1p08V_125C  78.12       19.53               78.20         +0.1
fast_1p32V_m40C  116.69      29.17               116.83        +0.1
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -1.651   -1.638
2     B      rise   rise    39.325   39.325
3     A      fall   hold    1.989    2.013
4     B      fall   fall    8.676    8.677
5     B      rise   hold    -1.135   -1.089
6     A      rise   rise    38.898   38.898
7     B      fall   hold    1.493    1.497
8     A      fall   fall    8.739    8.754
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

=================  =============  ===============  ===============
state              typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=================  =============  ===============  ===============
!A&!B&!RESET_B&!Q  45.3           127.8            108.1
!A&!B&RESET_B&!Q   55.8           141.5            153.4
!A&B&!RESET_B&!Q   40.2           132.8            87.9
!A&B&RESET_B&!Q    62.1           184.6            161.7
!A&B&RESET_B&Q     94.6           364.2            215.6
A&!B&!RESET_B&!Q   40.8           133.0            88.4
A&!B&RESET_B&!Q    68.8           188.9            190.0
A&!B&RESET_B&Q     88.7           402.7            202.3
A&B&!RESET_B&!Q    39.8           176.1            68.5
A&B&RESET_B&Q      79.6           279.2            231.0
=================  =============  ===============  ===============

Characterisation
----------------

Each table was characterised on the kit's 7 by 7 grid (input slew 0.0186 to 2.5074 ns, load
0.001 to 0.3 pF), with lines added where linear interpolation between grid points missed a
simulated midpoint by more than 2% or 0.5 ps.
The lines added were:

===============  ============  ========  ========
corner           arc           slews ns  loads pF
===============  ============  ========  ========
typ_1p20V_25C    A rise        none      0.0122
typ_1p20V_25C    A fall        none      0.0122
typ_1p20V_25C    B rise        none      0.0122
typ_1p20V_25C    B fall        none      0.0122
typ_1p20V_25C    RESET_B rise  none      0.0122
typ_1p20V_25C    RESET_B fall  none      0.0122
slow_1p08V_125C  A rise        none      0.0122
slow_1p08V_125C  A fall        none      0.0122
slow_1p08V_125C  B rise        none      0.0122
slow_1p08V_125C  B fall        none      0.0122
slow_1p08V_125C  RESET_B rise  none      0.0122
slow_1p08V_125C  RESET_B fall  none      0.0122
fast_1p32V_m40C  A rise        none      0.0122
fast_1p32V_m40C  A fall        none      0.0122
fast_1p32V_m40C  B rise        none      0.0122
fast_1p32V_m40C  B fall        none      0.0122
fast_1p32V_m40C  RESET_B rise  1.8852    0.0122
===============  ============  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  =======
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  =======
typ_1p20V_25C    26    654     121.0  4 to 40
slow_1p08V_125C  26    646     119.0  4 to 40
fast_1p32V_m40C  25    637     110.3  4 to 40
===============  ====  ======  =====  =======
