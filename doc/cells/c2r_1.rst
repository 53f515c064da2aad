.. written by python -m plmuller.views c2r_1 at commit c5bebf053385

c2r_1
=====

c2r_1 is a two-input Muller C-element, static majority gate, cleared while RESET_B is low. Every figure on this page was made by ``python -m plmuller.views c2r_1``
at commit c5bebf053385, from the netlist that ``signoff extract`` wrote for the cell's layout,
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
A        input      3.343          3.201            3.419
B        input      3.165          3.037            3.228
RESET_B  input      2.817          2.687            2.896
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
arc, from the supply less leakage and less the load's C VDD^2 when the output rises. An arc is
given once for each condition of the Liberty timing groups that hold it, with the delay and
slew of the slowest side state that the condition allows, and the energy of the arc over all
its side states.

===========================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                                          typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
===========================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B&RESET_B              279.8   131.4        7.67    446.4    206.7         6.29     191.5    86.4          9.27
A fall to Q fall when !B&RESET_B             261.4   92.3         12.38   403.6    148.9         9.89     173.1    61.7          15.28
B rise to Q rise when A&RESET_B              277.8   131.4        8.30    440.9    206.7         6.79     192.4    86.4          10.06
B fall to Q fall when !A&RESET_B             270.7   92.4         12.11   415.8    148.9         9.73     181.7    61.7          14.91
RESET_B rise to Q rise when A&B              282.2   131.4        8.42    453.2    206.7         6.87     190.3    86.5          10.20
RESET_B fall to Q fall when (!A&B) | (A&!B)  195.7   76.9         13.21   289.4    124.6         10.56    138.6    52.2          16.35
RESET_B fall to Q fall when A&B              197.8   78.6         13.21   292.2    127.5         10.56    140.3    53.6          16.35
===========================================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves the output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that an input edge has just entered,
as in a handshake, once the output has settled. A stack node that floats in that state keeps
the level that the entering edge left it at, so a state held much longer, whose floating nodes
drift to their leakage levels, can move these small figures.

==========================  =============  ===============  ===============
input edge                  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
==========================  =============  ===============  ===============
A rise when !B&!RESET_B&!Q  -2.228         -1.743           -2.781
A rise when !B&RESET_B&!Q   -2.156         -1.697           -2.674
A rise when B&!RESET_B&!Q   -1.721         -1.394           -2.003
A rise when B&RESET_B&Q     -2.025         -1.576           -2.549
A fall when !B&!RESET_B&!Q  2.217          1.734            2.770
A fall when !B&RESET_B&!Q   2.155          1.693            2.686
A fall when B&!RESET_B&!Q   2.378          1.876            2.949
A fall when B&RESET_B&Q     2.476          1.959            3.086
B rise when !A&!RESET_B&!Q  -1.717         -1.329           -2.149
B rise when !A&RESET_B&!Q   -1.512         -1.171           -1.910
B rise when A&!RESET_B&!Q   -1.213         -0.984           -1.379
B rise when A&RESET_B&Q     -1.313         -1.034           -1.631
B fall when !A&!RESET_B&!Q  1.822          1.414            2.293
B fall when !A&RESET_B&!Q   1.766          1.379            2.215
B fall when A&!RESET_B&!Q   1.749          1.364            2.200
B fall when A&RESET_B&Q     1.776          1.422            2.169
RESET_B rise when !A&!B&!Q  -1.267         -0.999           -1.569
RESET_B rise when !A&B&!Q   -1.126         -0.882           -1.402
RESET_B rise when A&!B&!Q   -1.143         -0.898           -1.418
RESET_B fall when !A&!B&!Q  1.268          1.006            1.570
RESET_B fall when !A&B&!Q   1.271          1.003            1.573
RESET_B fall when A&!B&!Q   1.257          0.990            1.558
==========================  =============  ===============  ===============

Energy per handshake cycle
--------------------------

A handshake cycle is eight input edges, four of which move the output, with the load of
0.0234 pF on the output. The Liberty column adds the Liberty's figures of the eight edges
and C VDD^2 for each output rise. The hand check simulates the same cycle in one transient on
the extracted netlist, and each edge must agree within 10% or 0.1 fJ and the cycle within 5%.

===============  ==========  ==================  ============  ============
corner           Liberty fJ  per output edge fJ  simulated fJ  difference %
===============  ==========  ==================  ============  ============
typ_1p20V_25C    108.43      27.11               108.69        +0.2
slow_1p08V_125C  87.81       21.95               88.02         +0.2
fast_1p32V_m40C  131.73      32.93               132.05        +0.2
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -2.156   -2.085
2     B      rise   rise    41.992   41.995
3     A      fall   hold    2.476    2.528
4     B      fall   fall    12.111   12.119
5     B      rise   hold    -1.512   -1.439
6     A      rise   rise    41.367   41.367
7     B      fall   hold    1.776    1.800
8     A      fall   fall    12.377   12.406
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
typ_1p20V_25C    26    666     97.8   6 to 27.7256
slow_1p08V_125C  26    658     93.4   6 to 40
fast_1p32V_m40C  26    666     84.8   6 to 19.0361
===============  ====  ======  =====  ============
