.. written by python -m plmuller.study.mutex --study

mutex_1 latch sizing
====================

The latch's NMOS and PMOS widths (um, L 0.13 um) were swept on the schematic netlist with
the filter (0.30/0.30), the buffer (0.30/0.44) and the output inverter (0.86/0.95) of the
circuit description, at the three corners, beside the kit's NAND mutex. The latch's area is
estimated as its gate columns times the 0.48 um site and the 3.78 um row: four columns, each
holding one NMOS and one PMOS that share a gate, and four more for each finger that a width
past the template's band (0.96 um NMOS, 1.24 um PMOS) needs. It is not drawn. Every figure
was made at commit 3640fb57c8fc.

Each netlist and corner ran in one ngspice process: the balance bisection, the 13 exclusion
skews, the 50 sweep skews at the step and at a tenth of it, the energy cycle and the second
method, with every transient's largest step pinned at 2 ps. The requests are straight ramps
of 20 ps from both low. The resolution time runs from the later request's 50% point to the
first grant's 50% point. A sweep skew is kept where its resolution time moves by less than
2% at the tenth step, and the fit takes the kept skews within 10 ps of balance (half the
ramp), one slope for both signs with a line each, and needs 6; its intercept is the fitted
time at 1 ps from balance. The second method starts the latch nodes 4 uV apart about the
operating point with both requests high and fits the growth of their difference from 1 to 50
mV. The two must agree within 20%. The energy per grant is the energy drawn from VDD over
one cycle of request 1 alone (request, grant, a hold of 100 ps, release) in a window of 1.5
ns. The overlap is the lower grant's highest level over the exclusion skews, in % of VDD.
The run took 5187 transients in 39 processes, 50.5 CPU-minutes and 6.8 minutes of wall time.

The kit's mutex is two cross-coupled sg13g2_nand2_1 from the netlist that
``signoff extract`` wrote, each request on input A above the other NAND's output on B. It
has no filter, so its grants are taken as the NAND outputs falling through VDD/2, and its
overlap is the level that both grants reach while the latch is metastable.

==========  ==========  =============  ==============  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========
latch N um  latch P um  latch columns  latch area um2  corner           balance fs  tau sweep ps  tau second ps  agree  intercept at 1 ps  residual ps  fit points  overlap %  energy fJ
==========  ==========  =============  ==============  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========
0.30        0.30        4              7.26            fast_1p32V_m40C  0.03        28.96         28.93          yes    207.88             0.26         34          0.13       22.96
0.30        0.30        4              7.26            slow_1p08V_125C  0.03        104.63        104.96         yes    684.62             1.47         34          0.10       14.52
0.30        0.30        4              7.26            typ_1p20V_25C    0.03        53.22         53.47          yes    359.73             1.02         34          0.11       18.34
0.30        0.42        4              7.26            fast_1p32V_m40C  0.03        28.04         27.91          yes    204.55             0.33         34          0.13       23.67
0.30        0.42        4              7.26            slow_1p08V_125C  0.03        97.11         97.10          yes    662.99             0.77         34          0.11       15.02
0.30        0.42        4              7.26            typ_1p20V_25C    0.03        50.39         50.43          yes    351.02             0.46         34          0.12       18.95
0.30        0.64        4              7.26            fast_1p32V_m40C  0.03        27.71         27.48          yes    207.97             0.63         34          0.13       24.99
0.30        0.64        4              7.26            slow_1p08V_125C  0.03        93.56         93.24          yes    673.36             1.05         34          0.11       15.91
0.30        0.64        4              7.26            typ_1p20V_25C    0.03        49.01         48.85          yes    355.98             0.54         34          0.12       20.03
0.42        0.30        4              7.26            fast_1p32V_m40C  0.03        27.91         28.03          yes    197.85             0.58         34          0.14       23.89
0.42        0.30        4              7.26            slow_1p08V_125C  0.03        98.03         98.67          yes    633.59             2.19         34          0.11       15.15
0.42        0.30        4              7.26            typ_1p20V_25C    0.03        50.97         51.46          yes    339.31             1.70         34          0.12       19.09
0.42        0.42        4              7.26            fast_1p32V_m40C  0.03        26.62         26.61          yes    191.23             0.27         34          0.15       24.62
0.42        0.42        4              7.26            slow_1p08V_125C  0.03        89.60         89.86          yes    601.18             1.18         34          0.12       15.64
0.42        0.42        4              7.26            typ_1p20V_25C    0.03        47.51         47.75          yes    324.73             0.98         34          0.13       19.71
0.42        0.64        4              7.26            fast_1p32V_m40C  0.03        25.81         25.67          yes    189.66             0.34         34          0.15       25.91
0.42        0.64        4              7.26            slow_1p08V_125C  0.03        84.54         84.44          yes    593.33             0.65         34          0.13       16.54
0.42        0.64        4              7.26            typ_1p20V_25C    0.03        45.27         45.27          yes    320.57             0.36         34          0.13       20.78
0.64        0.30        4              7.26            fast_1p32V_m40C  0.03        26.86         27.18          yes    190.08             1.14         34          0.15       25.62
0.64        0.30        4              7.26            slow_1p08V_125C  0.03        92.17         93.25          yes    592.44             3.20         34          0.12       16.25
0.64        0.30        4              7.26            typ_1p20V_25C    0.03        48.79         49.68          yes    323.10             2.69         34          0.12       20.49
0.64        0.42        4              7.26            fast_1p32V_m40C  0.03        25.09         25.25          yes    179.33             0.72         34          0.16       26.33
0.64        0.42        4              7.26            slow_1p08V_125C  0.03        82.42         83.08          yes    546.95             2.10         34          0.13       16.77
0.64        0.42        4              7.26            typ_1p20V_25C    0.03        44.50         45.08          yes    301.28             1.88         34          0.14       21.09
0.64        0.64        4              7.26            fast_1p32V_m40C  0.03        23.64         23.65          yes    171.89             0.29         34          0.17       27.65
0.64        0.64        4              7.26            slow_1p08V_125C  0.03        75.48         75.73          yes    519.32             1.05         34          0.14       17.68
0.64        0.64        4              7.26            typ_1p20V_25C    0.03        41.18         41.45          yes    286.68             1.02         34          0.15       22.20
0.96        0.30        4              7.26            fast_1p32V_m40C  0.03        26.82         27.35          yes    191.09             1.70         34          0.14       28.10
0.96        0.30        4              7.26            slow_1p08V_125C  0.03        90.85         92.34          yes    585.58             4.11         34          0.11       17.87
0.96        0.30        4              7.26            typ_1p20V_25C    0.03        48.64         49.83          yes    323.19             3.72         34          0.12       22.49
0.96        0.42        4              7.26            fast_1p32V_m40C  0.03        24.49         24.84          yes    176.09             1.22         34          0.17       28.82
0.96        0.42        4              7.26            slow_1p08V_125C  0.03        79.36         80.40          yes    526.42             3.00         34          0.13       18.39
0.96        0.42        4              7.26            typ_1p20V_25C    0.03        43.42         44.26          yes    293.94             2.91         34          0.14       23.10
0.96        0.64        4              7.26            fast_1p32V_m40C  0.03        22.38         22.55          yes    163.19             0.69         34          0.20       30.12
0.96        0.64        4              7.26            slow_1p08V_125C  0.03        70.41         71.02          yes    481.29             1.91         34          0.15       19.27
0.96        0.64        4              7.26            typ_1p20V_25C    0.03        38.91         39.44          yes    269.81             1.93         34          0.16       24.23
kit         -           -              -               fast_1p32V_m40C  0.03        12.23         17.27          no     29.21              7.84         34          49.12      9.88
kit         -           -              -               slow_1p08V_125C  0.03        42.85         57.50          no     95.24              25.11        34          49.17      6.67
kit         -           -              -               typ_1p20V_25C    0.03        21.56         30.94          no     47.78              14.38        34          49.24      8.14
==========  ==========  =============  ==============  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========

At typ_1p20V_25C the least product of tau and energy per grant is 914 fJ ps, at 0.64/0.64
um. The circuit description takes 0.42/0.42 um, whose product is 936 fJ ps.
