.. written by python -m plmuller.study.drive

Drive floor
===========

A drive suffix names a floor on an output's strength. Each output of a _1 cell, at
typ_1p20V_25C on its extracted netlist, driven by a straight ramp of 18.6 ps (20% to 80%)
and loaded by lumped 4 and 10 fF, grows its delay per fF by at most 1.5 times what
sg13g2_inv_1 does on the same bench, on each edge, judged at the worst of every arc and side
state that moves that edge. sg13g2_mux2_1, whose output inverter is sg13g2_inv_1's behind
two-high stacks, is the control. Every figure on this page was made by
``python -m plmuller.study.drive`` at commit 3640fb57c8fc, in 7 single-threaded ngspice runs
(13 s), with each transient's largest step pinned at 1 ps; the kit's cells ran on the
netlists that ``signoff extract`` wrote from the kit's layouts.

=============  ===========  =============  =============  =============  ==============  =====  =====================
cell           output edge  worst arc      side state     delay 4 fF ps  delay 10 fF ps  ps/fF  ratio to sg13g2_inv_1
=============  ===========  =============  =============  =============  ==============  =====  =====================
sg13g2_inv_1   rise         A fall         -              27.88          44.81           2.821  1.000
sg13g2_inv_1   fall         A rise         -              24.73          38.18           2.242  1.000
sg13g2_mux2_1  rise         A1 rise        A0=1 S=1       86.62          106.36          3.290  1.166
sg13g2_mux2_1  fall         A1 fall        A0=0 S=1       112.68         133.06          3.398  1.516
c2_1           rise         A rise         B=1            144.83         168.23          3.900  1.382
c2_1           fall         B fall         A=0            170.96         190.01          3.175  1.416
c2r_1          rise         RESET_B rise   A=1 B=1        190.02         213.35          3.887  1.378
c2r_1          fall         B fall         A=0 RESET_B=1  194.29         213.19          3.150  1.405
c2asym_1       rise         B rise         A=1            135.18         158.64          3.909  1.386
c2asym_1       fall         B fall         A=1            123.55         140.07          2.754  1.228
mutex_1 G1     rise         R2 fall        R1=1           368.49         389.51          3.503  1.242
mutex_1 G1     fall         R1 fall        R2=0           211.91         226.48          2.428  1.083
mutex_1 G2     rise         R2 rise        R1=0           260.47         281.68          3.534  1.253
mutex_1 G2     fall         R2 fall        R1=0           196.37         211.13          2.460  1.097
mutex_1        rise         R2 rise to G2  R1=0           260.47         281.68          3.534  1.253
mutex_1        fall         R2 fall to G2  R1=0           196.37         211.13          2.460  1.097
=============  ===========  =============  =============  =============  ==============  =====  =====================

The second simulation runs sg13g2_inv_1 again in a plain deck, two copies loaded by the two
loads and driven by one ramp, and reads the slopes by .meas. It gave 2.821 ps/fF rising and
2.242 falling, against 2.821 and 2.242 on the bench, which must agree within 2%. The control
must come out within 10% of 1.14 rising and 1.43 falling.

Every listed cell's output meets the floor on both edges.
