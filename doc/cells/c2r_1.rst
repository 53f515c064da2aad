.. written by python -m plmuller.views c2r_1 at commit cf7b75923f60

c2r_1
=====

c2r_1 is a two-input Muller C-element, static majority gate, cleared while RESET_B is low. Every figure on this page was made by ``python -m plmuller.views c2r_1``
at commit cf7b75923f60, from the netlist that ``signoff extract`` wrote for the cell's layout,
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

Verilog model
-------------

The Verilog model holds the statetable in a sequential user-defined primitive, which the
simulator evaluates at each change of an input.
Two inputs that change in one zero-delay step reach it one after the other, so where the
statetable holds the stored level, or cannot decide what the step does, the result depends on
the order of the two assignments. From A=1 B=1 RESET_B=0 with IQ at 0,
A falling and RESET_B rising in one step give Q=0 when A is assigned
first and Q=1 when RESET_B is.
Such a step is not a legal handshake. The project's model test drives every step in which
inputs of a settled state change together, in every order of assignment, and requires the
result to equal that of one of the serial orders, in which the inputs move one at a time
through the statetable. The circuit's own answer to such a step depends on the skew between
the edges.

Pins
----

Capacitance is the charge an input takes over a full swing, over the supply, in fF, averaged
over both edges and every state of the other inputs.

=======  =========  =============  ===============  ===============
pin      direction  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=======  =========  =============  ===============  ===============
A        input      3.285          3.249            3.413
B        input      3.119          3.107            3.247
RESET_B  input      2.696          2.677            2.833
Q        output
=======  =========  =============  ===============  ===============

The output's max_capacitance is the load at which its transition at the largest input slew of
the tables reaches 2.5074 ns, the largest load of the tables where it never does:
0.3000 pF at typ_1p20V_25C, 0.3000 pF at slow_1p08V_125C, 0.3000 pF at fast_1p32V_m40C. Every corner's Liberty gives the least of these, 0.3000 pF, because the flow
repairs loads against the typical file only.

Circuit and layout
------------------

The cell is 6.72 um wide (14 sites of 0.48 um) and 3.78 um high, 25.4016 um2.
Widths and lengths are in um.

======  ============  =====  =======  ======  ====  ====
device  type          drain  gate     source  w     l
======  ============  =====  =======  ======  ====  ====
MN0     sg13_lv_nmos  s      B        n1      0.30  0.13
MN1     sg13_lv_nmos  n1     A        f       0.30  0.13
MP0     sg13_lv_pmos  s      B        p1      0.44  0.13
MP1     sg13_lv_pmos  p1     A        VDD     0.44  0.13
MN2     sg13_lv_nmos  m1     A        f       0.30  0.13
MN3     sg13_lv_nmos  m1     B        f       0.30  0.13
MN4     sg13_lv_nmos  s      Q        m1      0.30  0.13
MP2     sg13_lv_pmos  q1     A        VDD     0.44  0.13
MP3     sg13_lv_pmos  q1     B        VDD     0.44  0.13
MP4     sg13_lv_pmos  s      Q        q1      0.44  0.13
MN5     sg13_lv_nmos  f      RESET_B  VSS     0.30  0.13
MN6     sg13_lv_nmos  f      RESET_B  VSS     0.30  0.13
MP5     sg13_lv_pmos  s      RESET_B  VDD     0.44  0.13
MN7     sg13_lv_nmos  Q      s        VSS     0.96  0.13
MP6     sg13_lv_pmos  Q      s        VDD     1.10  0.13
======  ============  =====  =======  ======  ====  ====

The sizes come from the sizing run of the report "c2r_1 reset study".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises.

================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                               typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B&RESET_B   274.2   130.1        7.26    436.7    204.5         5.95     187.9    85.4          8.76
A fall to Q fall when !B&RESET_B  256.4   91.1         12.16   395.6    146.9         9.73     170.0    60.9          15.02
B rise to Q rise when A&RESET_B   272.3   130.1        7.88    431.6    204.5         6.45     188.8    85.5          9.54
B fall to Q fall when !A&RESET_B  266.0   91.1         11.92   408.4    147.0         9.59     178.9    60.9          14.68
RESET_B rise to Q rise when A&B   276.9   130.0        8.01    444.0    204.5         6.53     186.8    85.5          9.69
RESET_B fall to Q fall            195.1   77.9         12.89   287.9    126.2         10.30    138.6    53.0          15.96
================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves the output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that an input edge has just entered,
as in a handshake, once the output has settled. A stack node that floats in that state keeps
the level that the entering edge left it at, so a state held much longer, whose floating nodes
drift to their leakage levels, can move these small figures.

==========================  =============  ===============  ===============
input edge                  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
==========================  =============  ===============  ===============
A rise when !B&!RESET_B&!Q  -2.204         -1.740           -2.763
A rise when !B&RESET_B&!Q   -2.136         -1.681           -2.662
A rise when B&!RESET_B&!Q   -1.749         -1.431           -2.054
A rise when B&RESET_B&Q     -2.015         -1.578           -2.538
A fall when !B&!RESET_B&!Q  2.200          1.728            2.749
A fall when !B&RESET_B&!Q   2.137          1.685            2.664
A fall when B&!RESET_B&!Q   2.360          1.869            2.927
A fall when B&RESET_B&Q     2.421          1.922            3.026
B rise when !A&!RESET_B&!Q  -1.706         -1.332           -2.144
B rise when !A&RESET_B&!Q   -1.492         -1.160           -1.895
B rise when A&!RESET_B&!Q   -1.255         -1.025           -1.442
B rise when A&RESET_B&Q     -1.310         -1.038           -1.627
B fall when !A&!RESET_B&!Q  1.806          1.406            2.275
B fall when !A&RESET_B&!Q   1.752          1.375            2.199
B fall when A&!RESET_B&!Q   1.733          1.362            2.189
B fall when A&RESET_B&Q     1.730          1.392            2.130
RESET_B rise when !A&!B&!Q  -1.273         -1.009           -1.576
RESET_B rise when !A&B&!Q   -1.123         -0.890           -1.407
RESET_B rise when A&!B&!Q   -1.143         -0.909           -1.426
RESET_B fall when !A&!B&!Q  1.267          1.010            1.576
RESET_B fall when !A&B&!Q   1.267          1.010            1.575
RESET_B fall when A&!B&!Q   1.253          0.996            1.561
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
typ_1p20V_25C    107.14      26.79               107.31        +0.2
slow_1p08V_125C  86.78       21.70               86.92         +0.2
fast_1p32V_m40C  130.13      32.53               130.35        +0.2
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -2.136   -2.123
2     B      rise   rise    41.576   41.572
3     A      fall   hold    2.421    2.482
4     B      fall   fall    11.924   11.933
5     B      rise   hold    -1.492   -1.455
6     A      rise   rise    40.957   40.950
7     B      fall   hold    1.730    1.761
8     A      fall   fall    12.161   12.195
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

=================  =============  ===============  ===============
state              typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=================  =============  ===============  ===============
!A&!B&!RESET_B&!Q  125.5          493.2            314.9
!A&!B&RESET_B&!Q   133.4          506.1            351.8
!A&B&!RESET_B&!Q   115.2          496.8            277.9
!A&B&RESET_B&!Q    134.6          547.8            343.4
!A&B&RESET_B&Q     162.1          721.7            299.6
A&!B&!RESET_B&!Q   115.9          497.0            278.4
A&!B&RESET_B&!Q    141.3          552.1            371.6
A&!B&RESET_B&Q     152.2          777.9            277.0
A&B&!RESET_B&!Q    109.7          538.6            241.8
A&B&RESET_B&Q      130.2          572.4            291.9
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
fast_1p32V_m40C  RESET_B rise  none      0.0122
fast_1p32V_m40C  RESET_B fall  none      0.0122
===============  ============  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  ============
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  ============
typ_1p20V_25C    26    666     141.1  6 to 27.7044
slow_1p08V_125C  26    658     145.9  6 to 40
fast_1p32V_m40C  26    656     128.2  6 to 19.0167
===============  ====  ======  =====  ============
