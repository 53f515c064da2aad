.. written by python -m plmuller.views c2_1 at commit 4bf9ef2b32fb

c2_1
====

c2_1 is a two-input Muller C-element with a keeper. Every figure on this page was made by ``python -m plmuller.views c2_1``
at commit 4bf9ef2b32fb, from the netlist that ``signoff extract`` wrote for the cell's layout,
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
A    input      2.410          2.297            2.521
B    input      2.352          2.270            2.428
Q    output
===  =========  =============  ===============  ===============

Circuit and layout
------------------

The cell is 4.8 um wide (10 sites of 0.48 um) and 3.78 um high, 18.144 um2.
Widths and lengths are in um.

======  ============  =====  ====  ======  ====  ====
device  type          drain  gate  source  w     l
======  ============  =====  ====  ======  ====  ====
MN0     sg13_lv_nmos  n1     A     VSS     0.60  0.13
MN1     sg13_lv_nmos  s      B     n1      0.60  0.13
MP0     sg13_lv_pmos  p1     A     VDD     1.24  0.13
MP1     sg13_lv_pmos  s      B     p1      1.24  0.13
MN2     sg13_lv_nmos  k      s     VSS     0.30  0.13
MP2     sg13_lv_pmos  k      s     VDD     0.30  0.13
MN3     sg13_lv_nmos  s      k     VSS     0.30  0.80
MP3     sg13_lv_pmos  s      k     VDD     0.30  0.80
MN4     sg13_lv_nmos  Q      s     VSS     0.42  0.13
MP4     sg13_lv_pmos  Q      s     VDD     0.64  0.13
======  ============  =====  ====  ======  ====  ====

The sizes come from the sizing run of the report "c2_1 sizing, typical corner".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises.

========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                       typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
A rise to Q rise when B   234.6   182.7        11.39   358.2    285.5         9.13     161.3    118.0         14.18
A fall to Q fall when !B  264.3   153.5        21.72   398.5    253.5         16.36    177.7    103.4         27.49
B rise to Q rise when A   242.1   182.7        12.47   366.6    285.6         9.97     170.2    118.0         15.60
B fall to Q fall when !A  269.4   153.4        21.21   401.8    253.6         15.99    185.3    103.3         27.08
========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves the output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that has been held long enough to
settle. In a fast handshake an internal stack node can still be away from its held level when
the next edge comes, which moves these small figures by up to 0.25 fJ (see the hand check below).

=================  =============  ===============  ===============
input edge         typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=================  =============  ===============  ===============
A rise when !B&!Q  -1.721         -1.306           -2.209
A rise when B&Q    -1.543         -1.183           -1.992
A fall when !B&!Q  1.706          1.296            2.195
A fall when B&Q    1.808          1.387            2.278
B rise when !A&!Q  -2.032         -1.554           -2.564
B rise when A&Q    -0.341         -0.284           -0.404
B fall when !A&!Q  2.205          1.686            2.812
B fall when A&Q    0.420          0.362            0.494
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
typ_1p20V_25C    132.65      33.16               132.78        +0.1
slow_1p08V_125C  104.92      26.23               105.04        +0.1
fast_1p32V_m40C  163.88      40.97               164.02        +0.1
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ======  =======  =========
edge  input  moves  output  Liberty  simulated
====  =====  =====  ======  =======  =========
1     A      rise   hold    -1.721   -1.762
2     B      rise   rise    46.163   46.163
3     A      fall   hold    1.808    1.590
4     B      fall   fall    21.215   21.228
5     B      rise   hold    -2.032   -1.797
6     A      rise   rise    45.083   45.084
7     B      fall   hold    0.420    0.512
8     A      fall   fall    21.716   21.764
====  =====  =====  ======  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.

========  =============  ===============  ===============
state     typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
========  =============  ===============  ===============
!A&!B&!Q  217.9          1252.2           327.6
!A&B&!Q   206.9          1308.1           263.7
!A&B&Q    315.3          727.9            977.5
A&!B&!Q   226.6          1320.4           355.1
A&!B&Q    285.0          890.3            904.7
A&B&Q     269.3          470.9            977.8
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
typ_1p20V_25C    18    312     51.1   4 to 40
slow_1p08V_125C  18    306     52.4   4 to 40
fast_1p32V_m40C  18    316     51.1   4 to 40
===============  ====  ======  =====  =======
