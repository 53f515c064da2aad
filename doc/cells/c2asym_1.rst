.. written by python -m plmuller.views c2asym_1 at commit c5bebf053385

c2asym_1
========

c2asym_1 is a two-input asymmetric Muller C-element, A the plus input. Every figure on this page was made by ``python -m plmuller.views c2asym_1``
at commit c5bebf053385, from the netlist that ``signoff extract`` wrote for the cell's layout,
with the kit's transistor models at each corner.

Function
--------

The function is the statetable below, over the inputs and the stored node IQ, with
Q = IQ.
L and H are levels, a dash takes either, and N keeps the stored level.

===  ==  ====
A B  IQ  next
===  ==  ====
H H  -   H
- L  -   L
L H  -   N
===  ==  ====

Verilog model
-------------

The Verilog model holds the statetable in a sequential user-defined primitive, which the
simulator evaluates at each change of an input.
Two inputs that change in one zero-delay step reach it one after the other, so where the
statetable holds the stored level, or cannot decide what the step does, the result depends on
the order of the two assignments. From A=1 B=0 with IQ at 0,
A falling and B rising in one step give Q=0 when A is assigned
first and Q=1 when B is.
Such a step is not a legal handshake. The project's model test drives every step in which
inputs of a settled state change together, in every order of assignment, and requires the
result to equal that of one of the serial orders, in which the inputs move one at a time
through the statetable. The circuit's own answer to such a step depends on the skew between
the edges.

Pins
----

Capacitance is the charge an input takes over a full swing, over the supply, in fF, averaged
over both edges and every state of the other inputs.

===  =========  =============  ===============  ===============
pin  direction  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
===  =========  =============  ===============  ===============
A    input      1.402          1.396            1.459
B    input      2.085          2.054            2.146
Q    output
===  =========  =============  ===============  ===============

The output's max_capacitance is the load at which its transition at the largest input slew of
the tables reaches 2.5074 ns, the largest load of the tables where it never does:
0.3000 pF at typ_1p20V_25C, 0.3000 pF at slow_1p08V_125C, 0.3000 pF at fast_1p32V_m40C. Every corner's Liberty gives the least of these, 0.3000 pF, because the flow
repairs loads against the typical file only.

Circuit and layout
------------------

The cell is 4.32 um wide (9 sites of 0.48 um) and 3.78 um high, 16.3296 um2.
Widths and lengths are in um.

======  ============  =====  ====  ======  ====  ====
device  type          drain  gate  source  w     l
======  ============  =====  ====  ======  ====  ====
MN0     sg13_lv_nmos  n1     B     VSS     0.30  0.13
MN1     sg13_lv_nmos  s      A     n1      0.30  0.13
MN2     sg13_lv_nmos  s      Q     n1      0.30  0.13
MP0     sg13_lv_pmos  s      B     VDD     0.30  0.13
MP1     sg13_lv_pmos  s      Q     p1      0.30  0.13
MP2     sg13_lv_pmos  p1     A     VDD     0.30  0.13
MN3     sg13_lv_nmos  Q      s     VSS     0.86  0.13
MP3     sg13_lv_pmos  Q      s     VDD     0.95  0.13
======  ============  =====  ====  ======  ====  ====

The sizes come from the sizing run of the report "c2asym_1 sizing study".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises. An arc is
given once for each condition of the Liberty timing groups that hold it, with the delay and
slew of the slowest side state that the condition allows, and the energy of the arc over all
its side states.

========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                       typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B   222.0   135.2        6.03    340.3    210.9         4.89     155.5    87.9          7.36
B rise to Q rise when A   234.5   135.2        6.19    364.4    210.9         5.05     161.1    87.9          7.49
B fall to Q fall when !A  200.1   82.2         9.29    300.4    134.1         7.50     140.4    55.5          11.39
B fall to Q fall when A   202.9   84.9         9.29    304.6    138.3         7.50     142.5    57.4          11.39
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
A rise when !B&!Q  -0.972         -0.771           -1.214
A rise when B&Q    -0.844         -0.670           -1.057
A fall when !B&!Q  0.976          0.774            1.218
A fall when B&Q    0.948          0.753            1.185
B rise when !A&!Q  -0.807         -0.638           -1.005
B fall when !A&!Q  1.048          0.837            1.297
=================  =============  ===============  ===============

Energy per handshake cycle
--------------------------

A handshake cycle is eight input edges, four of which move the output, with the load of
0.0234 pF on the output. The Liberty column adds the Liberty's figures of the eight edges
and C VDD^2 for each output rise. The hand check simulates the same cycle in one transient on
the extracted netlist, and each edge must agree within 10% or 0.1 fJ and the cycle within 5%.

===============  ==========  ==================  ============  ============
corner           Liberty fJ  per output edge fJ  simulated fJ  difference %
===============  ==========  ==================  ============  ============
typ_1p20V_25C    98.33       24.58               98.34         +0.0
slow_1p08V_125C  79.64       19.91               79.65         +0.0
fast_1p32V_m40C  119.36      29.84               119.35        -0.0
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -0.972   -0.951
2     B      rise   rise    39.891   39.895
3     A      fall   hold    0.948    0.956
4     B      fall   fall    9.288    9.019
5     B      rise   hold    -0.807   -0.901
6     A      rise   rise    39.723   39.720
7     B      fall   fall    9.288    9.624
8     A      fall   hold    0.976    0.978
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

========  =============  ===============  ===============
state     typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
========  =============  ===============  ===============
!A&!B&!Q  89.4           420.9            208.5
!A&B&!Q   101.8          482.5            228.6
!A&B&Q    86.0           375.3            151.4
A&!B&!Q   89.5           441.7            199.0
A&B&Q     77.3           326.7            158.1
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
typ_1p20V_25C    B rise  none      0.0122
typ_1p20V_25C    B fall  0.2517    0.0122
slow_1p08V_125C  A rise  none      0.0122
slow_1p08V_125C  B rise  none      0.0122
slow_1p08V_125C  B fall  none      0.0122
fast_1p32V_m40C  A rise  none      0.0122
fast_1p32V_m40C  B rise  none      0.0122
fast_1p32V_m40C  B fall  none      0.0122
===============  ======  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  ============
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  ============
typ_1p20V_25C    15    323     24.8   6 to 30.8885
slow_1p08V_125C  15    305     24.1   6 to 40
fast_1p32V_m40C  15    305     22.7   6 to 21.1938
===============  ====  ======  =====  ============
