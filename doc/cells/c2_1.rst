.. written by python -m plmuller.views c2_1 at commit c5bebf053385

c2_1
====

c2_1 is a two-input Muller C-element, static majority gate. Every figure on this page was made by ``python -m plmuller.views c2_1``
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
L L  -   L
H H  -   H
L H  -   N
H L  -   N
===  ==  ====

Verilog model
-------------

The Verilog model holds the statetable in a sequential user-defined primitive, which the
simulator evaluates at each change of an input.
Two inputs that change in one zero-delay step reach it one after the other, so where the
statetable holds the stored level, or cannot decide what the step does, the result depends on
the order of the two assignments. From A=0 B=1 with IQ at 0,
A rising and B falling in one step give Q=1 when A is assigned
first and Q=0 when B is.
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
A    input      3.459          3.385            3.514
B    input      3.245          3.181            3.286
Q    output
===  =========  =============  ===============  ===============

The output's max_capacitance is the load at which its transition at the largest input slew of
the tables reaches 2.5074 ns, the largest load of the tables where it never does:
0.3000 pF at typ_1p20V_25C, 0.3000 pF at slow_1p08V_125C, 0.3000 pF at fast_1p32V_m40C. Every corner's Liberty gives the least of these, 0.3000 pF, because the flow
repairs loads against the typical file only.

Circuit and layout
------------------

The cell is 5.28 um wide (11 sites of 0.48 um) and 3.78 um high, 19.9584 um2.
Widths and lengths are in um.

======  ============  =====  ====  ======  ====  ====
device  type          drain  gate  source  w     l
======  ============  =====  ====  ======  ====  ====
MN0     sg13_lv_nmos  s      B     n1      0.30  0.13
MN1     sg13_lv_nmos  n1     A     VSS     0.30  0.13
MP0     sg13_lv_pmos  s      B     p1      0.44  0.13
MP1     sg13_lv_pmos  p1     A     VDD     0.44  0.13
MN2     sg13_lv_nmos  m1     A     VSS     0.30  0.13
MN3     sg13_lv_nmos  m1     B     VSS     0.30  0.13
MN4     sg13_lv_nmos  s      Q     m1      0.30  0.13
MP2     sg13_lv_pmos  q1     A     VDD     0.44  0.13
MP3     sg13_lv_pmos  q1     B     VDD     0.44  0.13
MP4     sg13_lv_pmos  s      Q     q1      0.44  0.13
MN5     sg13_lv_nmos  Q      s     VSS     0.86  0.13
MP5     sg13_lv_pmos  Q      s     VDD     0.95  0.13
======  ============  =====  ====  ======  ====  ====

The sizes come from the sizing run of the report "c2_1 topology study".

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
A rise to Q rise when B   242.1   135.5        5.88    378.5    211.4         4.85     166.1    87.9          7.05
A fall to Q fall when !B  240.7   91.5         11.06   370.2    148.1         8.85     160.7    61.4          13.63
B rise to Q rise when A   239.6   135.5        6.51    371.4    211.4         5.34     167.3    87.9          7.85
B fall to Q fall when !A  247.7   91.5         10.67   378.6    148.2         8.58     168.2    61.5          13.12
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
A rise when !B&!Q  -2.287         -1.803           -2.832
A rise when B&Q    -2.032         -1.591           -2.544
A fall when !B&!Q  2.288          1.806            2.835
A fall when B&Q    2.463          1.953            3.083
B rise when !A&!Q  -1.509         -1.174           -1.914
B rise when A&Q    -1.322         -1.048           -1.633
B fall when !A&!Q  1.767          1.384            2.210
B fall when A&Q    1.777          1.423            2.172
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
typ_1p20V_25C    101.95      25.49               102.21        +0.3
slow_1p08V_125C  82.61       20.65               82.82         +0.3
fast_1p32V_m40C  123.70      30.92               124.02        +0.3
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -2.287   -2.218
2     B      rise   rise    40.205   40.208
3     A      fall   hold    2.463    2.527
4     B      fall   fall    10.667   10.675
5     B      rise   hold    -1.509   -1.443
6     A      rise   rise    39.579   39.579
7     B      fall   hold    1.777    1.801
8     A      fall   fall    11.057   11.087
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

========  =============  ===============  ===============
state     typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
========  =============  ===============  ===============
!A&!B&!Q  111.1          440.8            272.2
!A&B&!Q   112.3          482.5            263.8
!A&B&Q    118.8          518.1            215.7
A&!B&!Q   119.0          486.8            292.1
A&!B&Q    108.9          574.2            193.0
A&B&Q     86.8           368.8            208.0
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
typ_1p20V_25C    A fall  none      0.0122
typ_1p20V_25C    B rise  none      0.0122
typ_1p20V_25C    B fall  none      0.0122
slow_1p08V_125C  A fall  none      0.0122
slow_1p08V_125C  B rise  none      0.0122
slow_1p08V_125C  B fall  0.4851    0.0122
fast_1p32V_m40C  A rise  none      0.0122
fast_1p32V_m40C  A fall  none      0.0122
fast_1p32V_m40C  B rise  none      0.0122
fast_1p32V_m40C  B fall  none      0.0122
===============  ======  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  ============
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  ============
typ_1p20V_25C    17    307     32.6   6 to 31.0454
slow_1p08V_125C  17    311     32.6   6 to 40
fast_1p32V_m40C  18    312     31.6   6 to 21.2844
===============  ====  ======  =====  ============
