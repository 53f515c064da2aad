.. written by python -m plmuller.views mutex_1 at commit c5bebf053385

mutex_1
=======

mutex_1 is a two-way mutual exclusion element, built of a cross-coupled NAND latch and a metastability filter. Every figure on this page was made by ``python -m plmuller.views mutex_1``
at commit c5bebf053385, from the netlist that ``signoff extract`` wrote for the cell's layout,
with the kit's transistor models at each corner.

Function
--------

The function is the statetable below, over the inputs and the stored node IW, with
G1 = R1&(!R2|IW) and G2 = R2&(!R1|!IW).
L and H are levels, a dash takes either, and N keeps the stored level.

=====  ==  ====
R1 R2  IW  next
=====  ==  ====
H L    -   H
L H    -   L
L L    -   N
H H    -   N
=====  ==  ====

Verilog model
-------------

The Verilog model holds the statetable in a sequential user-defined primitive, which the
simulator evaluates at each change of an input.
Two inputs that change in one zero-delay step reach it one after the other, so where the
statetable holds the stored level, or cannot decide what the step does, the result depends on
the order of the two assignments. From R1=0 R2=0 with IW at 0,
R1 rising and R2 rising in one step give G1=1 G2=0 when R1 is assigned
first and G1=0 G2=1 when R2 is.
For mutex_1 two requests that rise together are its main case, and the circuit's answer
depends on the skew between them. The model keeps IW where it was, which is the answer of
one of the serial orders, and the project's model test requires one of the serial orders of
every step in which inputs change together. In a zero-delay simulation the two grants can
both read high for no time while IW settles; the block's testbench runs with the SDF's
delays and checks the grants at every change.

Pins
----

Capacitance is the charge an input takes over a full swing, over the supply, in fF, averaged
over both edges and every state of the other inputs.

===  =========  =============  ===============  ===============
pin  direction  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
===  =========  =============  ===============  ===============
R1   input      1.872          1.818            1.936
R2   input      1.712          1.657            1.776
G1   output
G2   output
===  =========  =============  ===============  ===============

Each output's max_capacitance, in pF, is the load at which its transition at the largest input
slew of the tables reaches 2.5074 ns, the largest load of the tables where it never
does. Every corner's Liberty gives the least of the corners, because the flow repairs loads
against the typical file only.

The circuit description bounds G1's to 0.01 pF and G2's to 0.01 pF lower still, and the Liberty gives that bound.

======  =============  ===============  ===============  =======
output  typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C  Liberty
======  =============  ===============  ===============  =======
G1      0.3000         0.3000           0.3000           0.0100
G2      0.3000         0.3000           0.3000           0.0100
======  =============  ===============  ===============  =======

Circuit and layout
------------------

The cell is 7.68 um wide (16 sites of 0.48 um) and 3.78 um high, 29.0304 um2.
Widths and lengths are in um.

======  ============  =====  ====  ======  ====  ====
device  type          drain  gate  source  w     l
======  ============  =====  ====  ======  ====  ====
MN0     sg13_lv_nmos  n1     n2    x1      0.42  0.13
MN1     sg13_lv_nmos  x1     R1    VSS     0.42  0.13
MP0     sg13_lv_pmos  n1     R1    VDD     0.42  0.13
MP1     sg13_lv_pmos  n1     n2    VDD     0.42  0.13
MN2     sg13_lv_nmos  n2     n1    x2      0.42  0.13
MN3     sg13_lv_nmos  x2     R2    VSS     0.42  0.13
MP2     sg13_lv_pmos  n2     R2    VDD     0.42  0.13
MP3     sg13_lv_pmos  n2     n1    VDD     0.42  0.13
MN4     sg13_lv_nmos  f1     n1    VSS     0.30  0.13
MP4     sg13_lv_pmos  f1     n1    n2      0.30  0.13
MN5     sg13_lv_nmos  g1b    f1    VSS     0.30  0.13
MP5     sg13_lv_pmos  g1b    f1    VDD     0.44  0.13
MN6     sg13_lv_nmos  G1     g1b   VSS     0.86  0.13
MP6     sg13_lv_pmos  G1     g1b   VDD     0.95  0.13
MN7     sg13_lv_nmos  f2     n2    VSS     0.30  0.13
MP7     sg13_lv_pmos  f2     n2    n1      0.30  0.13
MN8     sg13_lv_nmos  g2b    f2    VSS     0.30  0.13
MP8     sg13_lv_pmos  g2b    f2    VDD     0.44  0.13
MN9     sg13_lv_nmos  G2     g2b   VSS     0.86  0.13
MP9     sg13_lv_pmos  G2     g2b   VDD     0.95  0.13
======  ============  =====  ====  ======  ====  ====

The sizes come from the sizing run of the report "mutex_1 latch sizing".

Timing and energy
-----------------

Figures are given at an input slew of 0.0966 ns and a load of 0.0234 pF, the point that
the Verilog model's delays and the energy hand check also use. Delay runs from the input at 50%
to the output at 50%, and the output slew from 20% to 80%. Energy is the internal energy of the
arc, from the supply less leakage and less the load's C VDD^2 when the output rises. An arc is
given once for each condition of the Liberty timing groups that hold it, with the delay and
slew of the slowest side state that the condition allows, and the energy of the arc over all
its side states.
Every output carries the load. An input edge that moves two outputs gives each of their arcs
half of its energy, once the C VDD^2 of each output that rises is taken off.

===========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
arc                          typ ps  typ slew ps  typ fJ  slow ps  slow slew ps  slow fJ  fast ps  fast slew ps  fast fJ
===========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======
R1 rise to G1 rise when !R2  375.9   123.7        13.62   601.4    192.2         11.03    245.9    79.5          16.60
R1 fall to G1 fall when !R2  287.4   73.4         14.62   445.3    120.1         11.82    195.3    49.8          17.87
R1 fall to G1 fall when R2   292.9   73.3         14.62   454.5    119.9         11.82    198.2    49.8          17.87
R1 fall to G2 rise when R2   461.7   122.9        14.72   729.1    190.8         11.90    304.6    79.0          17.95
R2 rise to G2 rise when !R1  353.2   122.9        12.65   563.1    190.7         10.23    231.8    79.0          15.45
R2 fall to G1 rise when R1   467.5   123.7        14.51   740.1    192.2         11.72    308.4    79.5          17.73
R2 fall to G2 fall when !R1  272.4   72.5         14.02   419.6    118.6         11.34    186.1    49.4          17.16
R2 fall to G2 fall when R1   277.4   71.6         14.02   427.7    117.0         11.34    189.0    48.8          17.16
===========================  ======  ===========  ======  =======  ============  =======  =======  ============  =======

An input edge that leaves every output alone still moves charge. Its energy in fJ, at the same
input slew, is given below, and it can be negative where a rising input pushes charge into VDD
through gate capacitance. Each edge starts from a state that an input edge has just entered,
as in a handshake, once the outputs have settled. A stack node that floats in that state keeps
the level that the entering edge left it at, so a state held much longer, whose floating nodes
drift to their leakage levels, can move these small figures.

======================  =============  ===============  ===============
input edge              typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
======================  =============  ===============  ===============
R1 rise when R2&!G1&G2  -1.019         -0.802           -1.270
R1 fall when R2&!G1&G2  1.019          0.805            1.269
R2 rise when R1&G1&!G2  -0.831         -0.646           -1.035
R2 fall when R1&G1&!G2  0.876          0.689            1.096
======================  =============  ===============  ===============

Metastability
-------------

The metastability resolution constant tau is the slope of the resolution time, from the
later request to the first grant, against -ln of the request skew, taken about the balance
skew at which the winner changes. The table gives it at each corner beside tau by the second
method, from the growth of the latch nodes' difference, which must agree within 20%, and the
fit's point count and residual. signoff's mutex bench measures tau, the balance skew and the
exclusion level again on the extracted netlist, with one grant loaded by its load limit,
into the spec rows mutex_1_tau and mutex_1_exclusive. The report "mutex_1 against the kit's
NAND mutex" gives the same run's figures beside two cross-coupled sg13g2_nand2_1, with the
energy per grant and the area, and the report "mutex_1 latch sizing" the latch widths that
were swept.

The figures below come from the swept request-skew run of
``python -m plmuller.study.mutex --kit`` at commit bb3927425848, on the netlist that
``signoff extract`` wrote, with no load on the grants.

===============  ======  ================  ==========  ===========  ==========
corner           tau ps  second method ps  fit points  residual ps  balance fs
===============  ======  ================  ==========  ===========  ==========
typ_1p20V_25C    70.66   72.40             15          1.89         3734.16
slow_1p08V_125C  136.24  139.66            12          2.61         6251.86
fast_1p32V_m40C  38.73   39.42             17          0.82         2621.49
===============  ======  ================  ==========  ===========  ==========

Energy per handshake cycle
--------------------------

A handshake cycle is eight input edges, six of which move an output, with the load of
0.0234 pF on each output. The Liberty column adds the Liberty's figures of the eight edges
and C VDD^2 for each output rise. The hand check simulates the same cycle in one transient on
the extracted netlist, and each edge must agree within 10% or 0.1 fJ and the cycle within 5%.

===============  ==========  ==================  ============  ============
corner           Liberty fJ  per output edge fJ  simulated fJ  difference %
===============  ==========  ==================  ============  ============
typ_1p20V_25C    245.73      30.72               245.52        -0.1
slow_1p08V_125C  198.92      24.87               198.73        -0.1
fast_1p32V_m40C  298.59      37.32               298.37        -0.1
===============  ==========  ==================  ============  ============

The edges of the cycle at typ_1p20V_25C, in fJ:

====  =====  =====  ================  =======  =========
edge  input  moves  output            Liberty  simulated
====  =====  =====  ================  =======  =========
1     R1     rise   G1 rise           47.313   47.321
2     R2     rise   hold              -0.831   -0.816
3     R1     fall   G1 fall, G2 rise  63.043   63.139
4     R2     fall   G2 fall           14.018   13.192
5     R2     rise   G2 rise           46.349   46.354
6     R1     rise   hold              -1.019   -0.967
7     R2     fall   G1 rise, G2 fall  62.228   62.724
8     R1     fall   G1 fall           14.625   14.570
====  =====  =====  ================  =======  =========

Leakage
-------

Leakage in pW, from every source, in each state that the cell can hold.
States that no pin tells apart are named with the stored level, and the Liberty gives the mean
of them under their one condition.

======================  =============  ===============  ===============
state                   typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
======================  =============  ===============  ===============
!R1&!R2&!G1&!G2 (IW=0)  249.3          1211.8           517.1
!R1&!R2&!G1&!G2 (IW=1)  249.3          1211.8           517.1
!R1&R2&!G1&G2           257.3          1235.5           519.6
R1&!R2&G1&!G2           257.3          1235.5           519.6
R1&R2&!G1&G2            269.2          1278.3           555.9
R1&R2&G1&!G2            269.2          1278.3           555.9
======================  =============  ===============  ===============

Characterisation
----------------

Each table was characterised on the kit's 7 by 7 grid (input slew 0.0186 to 2.5074 ns, load
0.001 to 0.3 pF), with lines added where linear interpolation between grid points missed a
simulated midpoint by more than 2% or 0.5 ps.
The lines added were:

===============  =============  ========  ========
corner           arc            slews ns  loads pF
===============  =============  ========  ========
typ_1p20V_25C    R1 rise to G1  none      0.0122
typ_1p20V_25C    R1 fall to G2  none      0.0122
typ_1p20V_25C    R2 rise to G2  none      0.0122
typ_1p20V_25C    R2 fall to G1  none      0.0122
slow_1p08V_125C  R1 rise to G1  none      0.0122
slow_1p08V_125C  R1 fall to G2  none      0.0122
slow_1p08V_125C  R2 rise to G2  none      0.0122
slow_1p08V_125C  R2 fall to G1  none      0.0122
fast_1p32V_m40C  R1 rise to G1  none      0.0122
fast_1p32V_m40C  R1 fall to G2  none      0.0122
fast_1p32V_m40C  R2 rise to G2  none      0.0122
fast_1p32V_m40C  R2 fall to G1  none      0.0122
===============  =============  ========  ========

Runs, simulated points, CPU time and the pinned largest time step, for each corner:

===============  ====  ======  =====  ============
corner           runs  points  CPU s  step ps
===============  ====  ======  =====  ============
typ_1p20V_25C    22    494     133.5  6 to 30.6226
slow_1p08V_125C  22    494     148.6  6 to 40
fast_1p32V_m40C  22    488     127.8  6 to 21.0301
===============  ====  ======  =====  ============
