.. written by python -m plmuller.study.mutex --kit

mutex_1 against the kit's NAND mutex
====================================

mutex_1 on the netlist that ``signoff extract`` wrote from its layout, beside the kit's
mutex, both with no load on the grants (signoff's exclusion bench loads one grant of mutex_1
with its load limit). Every figure was made at commit bb3927425848.

The kit's mutex is two cross-coupled sg13g2_nand2_1 from the netlist that
``signoff extract`` wrote, each request on input A above the other NAND's output on B. It
has no filter, so its grants are taken where the NAND outputs fall through 20% of VDD, below
the latch's metastable level. Its overlap column is read on that scale, on which the level
of both outputs together at the metastable point is zero, so it cannot be compared with
mutex_1's.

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
The run took 798 transients in 6 processes, 4.9 CPU-minutes and 2.0 minutes of wall time.

=========  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========  ========
netlist    corner           balance fs  tau sweep ps  tau second ps  agree  intercept at 1 ps  residual ps  fit points  overlap %  energy fJ  area um2
=========  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========  ========
mutex_1    fast_1p32V_m40C  2621.49     38.73         39.42          yes    291.38             0.82         17          0.39       33.80      29.03
kit_mutex  fast_1p32V_m40C  0.03        17.44         17.27          yes    67.84              0.33         34          0.00       9.91       14.52
mutex_1    slow_1p08V_125C  6251.86     136.24        139.66         yes    971.75             2.61         12          0.31       22.22      29.03
kit_mutex  slow_1p08V_125C  0.03        57.64         57.50          yes    229.81             0.50         34          0.00       6.69       14.52
mutex_1    typ_1p20V_25C    3734.16     70.66         72.40          yes    510.92             1.89         15          0.33       27.57      29.03
kit_mutex  typ_1p20V_25C    0.03        31.05         30.94          yes    116.76             0.36         34          0.00       8.18       14.52
=========  ===============  ==========  ============  =============  =====  =================  ===========  ==========  =========  =========  ========
