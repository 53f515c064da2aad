Design review
=============

Findings R1 to R11 come from the review of the first plan, R12 and R13 from probe runs with
the kit's DRC deck and router vias while the rule table was built, and S1 and S2 from a
second reading of the plan. A finding whose test belongs to a part that is not built yet
says so and names that part; each such part is a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - sg13g2_dfrbp_1 at 200 MHz with CLK from an ideal ramp: the source takes back on the
       fall much of the 3.4 fJ it gives on the rise, so the clock term reads about half of
       what a real driver spends.
     - Inputs are driven by kit buffers on their own counted supplies; the driver's energy
       is checked against V times the pin's charge over a full swing, within 20%.
     - The c2_1 sizing run drives A and B through sg13g2_buf_1 and checks pin energy
       against V times pin charge within 20% (tests/test_sizing.py). The energy bench's
       CLK check is not covered yet (energy bench).
   * - R2
     - high
     - CI rewrote the committed views, so [[rebuilt]] compared a file with itself and a
       stale view landed.
     - Writers write only under build/views; `make views`, which CI never runs, copies
       them into the committed folders; [[rebuilt]] holds each committed file equal to
       its rebuilt twin.
     - signoff's rebuilt check on cdl/ and lef/ in every CI run. The wrong-sense Liberty
       fault is not covered yet (Liberty writer).
   * - R3
     - high
     - A C-element node without a keeper moved 4% of VDD in 1 us at slow_1p08V_125C, so a
       1 us retention row passes with the keeper cut.
     - Hold 1 ms at every corner, node within 10% of its rail.
     - Not covered yet (retention bench, with detff_c_1).
   * - R4
     - high
     - 8 constraint tables x 16 points x 16 bisection steps cost 123 CPU-min.
     - One grid point per run; 5 steps from a 50 ps bracket around the neighbouring
       point's result.
     - Not covered yet (characteriser).
   * - R5
     - high
     - The plan's step times summed past its own total and ignored 2-core machines.
     - Budget each step in serial and CPU minutes; keep serial + CPU/2 within 60; .ci/run
       prints each step's wall time.
     - .ci/run and `make check` print each step's wall time. The recount of S2 is not
       covered yet (characteriser).
   * - R6
     - high
     - The energy bench at three corners and the mutex row over 30 samples were not
       budgeted (about 58 CPU-min and 2,000 runs).
     - Settle on two bits; spread the energy runs over the pool; 49-point tau sweep and
       13 skews per exclusion sample.
     - Not covered yet (energy and mutex benches).
   * - R7
     - medium
     - The stated `when` rule gives c2asym_1 an A to Q fall when not B, where Q is already
       low.
     - Derive each arc's sense and `when` from the statetable, edge by edge; expected arc
       lists of c2_1, c2asym_1, c2r_1 and hs_1 are test cases.
     - Not covered yet (Liberty writer). The hand-written statetable of c2_1 is in
       plmuller/circuits/celement.py.
   * - R8
     - medium
     - `klayout -zz -r plmuller/lib.py` starts a Python without the project root on its
       path, and `import plmuller` fails.
     - lib.py puts the project root on sys.path first; code run inside KLayout imports
       only pya and the standard library.
     - tests/test_commands.py runs the command as typed with an empty HOME; `make` runs
       it for every cell.
   * - R9
     - medium
     - An NMOS at y 0.36 brings its end cap within 0.03 of the tie, where Gat.d needs 0.07;
       a 0.58 pin cannot hold two Via1 centres 0.42 apart.
     - Bands derived with Gat_c and Gat_d; pins long enough for two Via1 landings on
       y = 0.42 j.
     - tests/test_rules.py (bands, pin length, Via1 rows), tests/test_layout.py (c2_1's
       diffusion inside the bands, end caps clear of the ties, pins on tracks), signoff's
       drc on c2_1. R12 and R13 move the numbers.
   * - R10
     - medium
     - A PMOS mos_stack alone has no NWell and extracts no device; a 0.15 um finger leaves
       no room for a contact.
     - Gallery entries are template cells with rails, NWell, pSD and ties; mos_stack's
       least contacted width is Cnt_a plus twice Cnt_c, 0.30.
     - tests/test_pcell.py (0.295 refused, 0.30 accepted). The gallery is not covered yet
       (signoff/pcells.toml).
   * - R11
     - medium
     - Four c2_1 stages without reset stay X in Icarus and clock spurious tokens in silicon.
     - c2r_1 comes with the first block; interim stages are c2r_1 reset by a block input;
       the testbench fails on any X after reset.
     - Not covered yet (c2r_1 and the block).
   * - R12
     - high
     - One NMOS of the template with its diffusion from y 0.40 fails pSD.j (0.22 from the
       substrate tie's pSD, 0.30 needed); one PMOS up to y 3.38 needs pSD to 3.68, which
       runs into the well tie (pSD.e, pSD.f, Cnt.g1), and pSD stopped at 3.60 fails pSD.i.
       Both were run here through the kit's run_drc.py; at 0.48 and 3.30 the same cells
       are clean.
     - rules.py takes pSD_j and pSD_i into the band edges: NMOS 0.48 to 1.44, PMOS 2.06 to
       3.30 (0.96 and 1.24 per finger).
     - tests/test_rules.py (the derived bands, and a kit copy with pSD_j and pSD_i relaxed
       gives 0.40 and 3.38 back), tests/test_layout.py, signoff's drc on c2_1.
   * - R13
     - medium
     - A Metal1 pin bar 0.21 wide cannot take the platform's Via1_YY landing (0.21 x 0.29
       of Metal1, V1.c1 endcap of 0.05) twice within 0.63; two landings on centres 0.42
       apart need 0.71.
     - rules.py derives the least pin length from the landing in the rule table, 0.71,
       and the rail PCell refuses a pin bar with fewer than two Via1 rows.
     - tests/test_rules.py, tests/test_pcell.py (0.705 refused, 0.71 accepted),
       tests/test_layout.py (c2_1's pins).
   * - S1
     - high
     - The mutex sweeps are centred on zero skew. A sample that balances at +3 ps is never
       tested nearer than 2 ps to balance, so a filter that lets both grants rise for
       about 7.6 tau more (ln 2000) passes all 30 samples, and below the offset the tau
       fit sees a slope near zero.
     - For each netlist, corner and mismatch sample, bisect the skew at which the winner
       changes, and centre the exclusion sweep and the tau sweep on that skew.
     - Not covered yet (mutex benches); the rule is the pending row
       plan:bench:mutex_balance.
   * - S2
     - high
     - Recounted: each flip-flop needs 98 + 8 x 16 x 5 = 738 runs per corner, 4,428 for two
       cells at three corners, 44 CPU-min at 0.6 s and 59 at 0.8 s, not 36; the total
       reaches 110 CPU-min, 65 minutes on two cores. c2_1 alone has four delay tables of
       49 points (196 runs per corner), not about 100.
     - The characteriser counts its runs from the arc lists, runs every search step and
       both edges of a grid point in one ngspice process so that the models load once,
       and is cut until the recounted total fits.
     - Not covered yet (characteriser); pending row plan:budget:recount.
