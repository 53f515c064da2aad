Design review
=============

Findings R1 to R11 come from the review of the first plan, R12 and R13 from probe runs with
the kit's DRC deck and router vias while the rule table was built, S1 and S2 from a second
reading of the plan, R14 to R18 from the review of the characterisation and mutex changes,
C1 to C6 from probe runs while the characteriser was built, C7 to C9 from the first
characterisation of the static c2_1, T1 from the brief of the topology study of c2_1, R19 to
R26 from the review of the change of c2_1 to the conventional static form, B1 to B7 from
building c2r_1 and the first routed block, D1 to D5 from the review of the drive floor, load
limits, antenna data, the model's simultaneous steps and block timing, U1 to U10 from
giving c2_1 and c2r_1 a unit output drive, P1 to P7 from running each PCell alone
through the kit's DRC, building the PCell gallery and probing the PCell command line, and
P8 to P15 from the review of the PCells' area rules and limits, M1 to M12 from building
c2asym_1 and mutex_1 and the review of that change, L1 from OpenSTA with side inputs tied, and
L2 from block clients that release on the grant. A finding whose test belongs to a part that is not
built yet says so and names that part; each such part is a row of signoff/pending.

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
     - signoff's rebuilt check on cdl/, lef/, lib/ and verilog/ in every CI run. The
       wrong-sense Liberty fault is not covered yet (it comes with the flip-flops).
   * - R3
     - high
     - A C-element node without a keeper moved 4% of VDD in 1 us at slow_1p08V_125C, so a
       1 us retention row passes with the keeper cut.
     - Hold 1 ms at every corner, node within 10% of its rail.
     - Not covered yet (retention bench, with detff_c_1).
   * - R4
     - high
     - 8 constraint tables x 16 points x 16 bisection steps cost 123 CPU-min.
     - Replaced by S2, R14 and R15: one process an arc or constraint table, a bracket from
       the neighbours' extrapolation, stopped under max(10%, 0.3 ps).
     - The characteriser runs one process an arc (plmuller/char). The constraint search is
       not covered yet (it comes with the first flip-flop, pending row
       plan:bench:constraints).
   * - R5
     - high
     - The plan's step times summed past its own total and ignored 2-core machines.
     - Budget each step in serial and CPU minutes; keep serial + CPU/2 within 60; .ci/run
       prints each step's wall time.
     - .ci/run and `make check` print each step's wall time; the characterisation budget
       report (python -m plmuller.char.budget) recounts the library from measured runs.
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
     - tests/test_function.py derives the arcs of c2_1, c2asym_1, c2r_1 and hs_1 from the
       statetables in tests/cases/arcs.toml; tests/test_liberty.py reads the Liberty
       writer's timing groups back through liberty-parser for all four; signoff's liberty
       check finds no sense against the function for c2_1 at three corners.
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
     - tests/test_block.py (a stage that is never reset and a reset that is never asserted
       both fail on X, and the routed block passes). Four c2_1 stages without reset, routed
       by the same flow outside the project, failed the same testbench on X at its first
       step.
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
     - The mutex bench (plmuller/study/mutex.py) bisects the balance skew to 1 fs in every
       run, nominal and mismatch sample, and centres its 13 exclusion skews and its tau
       sweep on it; signoff's spec run of mutex_1_exclusive in CI, at three corners with
       30 samples at each. tests/test_mutex.py: a bisection that stops under 1 fs, a
       bracket that never straddles and fails after its widenings, and the replay of the
       deck's bisection from its log.
   * - S2
     - high
     - Recounted: each flip-flop needs 98 + 8 x 16 x 5 = 738 runs per corner, 4,428 for two
       cells at three corners, 44 CPU-min at 0.6 s and 59 at 0.8 s, not 36; the total
       reaches 110 CPU-min, 65 minutes on two cores. c2_1 alone has four delay tables of
       49 points (196 runs per corner), not about 100.
     - The characteriser counts its runs from the arc lists, runs one ngspice process an
       arc and corner, looping over its points so that the models load once, and is cut
       until the recounted total fits.
     - python -m plmuller.char c2_1 prints its runs, points and CPU time per corner (18 runs,
       about 310 points and 50 to 53 s a corner on the last run); the report
       "Characterisation budget" projects the library at 54 minutes on two cores. The cuts
       were a pinned step from the output's slew, probes on the first interval only, and a
       coarser step for edges that leave the output alone.
   * - R14
     - high
     - A fixed bracket of 50 ps ends at its edge where the kit's own tables move 100 to
       180 ps between neighbouring points, and returns a wrong constraint silently.
     - Both bracket ends first, widened a fixed number of times, then fail; the first
       bracket from an extrapolation of the neighbours.
     - Not covered yet (constraint search, with the first flip-flop).
   * - R15
     - high
     - A resolution of 3 ps fails signoff's 30% rule on any constraint under about 7 ps.
     - Stop when the bracket is under max(10% of the value, 0.3 ps), capped by a count.
     - Not covered yet (constraint search, with the first flip-flop).
   * - R16
     - high
     - A C-element point took 0.65 s at a largest step of 1 ps against 0.08 s at 10 ps, and
       a constraint search wide enough for R14 and fine enough for R15 overruns two cores.
     - Pin and record each transient's largest step and fit its length to the point.
     - The calibration run of plmuller/char measures each corner's settle time and output
       slew, and each point's window and step follow from them (tests/test_char.py, step and
       settle bounds); each arc records its steps in build/char. ``python -m
       plmuller.study.steps c2_1`` on the static c2_1 at typ and slow, against a 0.5 ps step
       and a doubled settle margin: delays within 2.9 ps and 0.43%, slews within 0.28 ps and
       0.23%, arc energies within 0.25 fJ and 6.3%, and the energies of edges that leave the
       output alone within 0.05 fJ.
   * - R17
     - high
     - In a .control loop a failed measurement prints "failed!" and the loop goes on, exit
       status 0, and a pre-filled vector reads as a number.
     - One tagged line a point straight from its measurements; the parser demands the
       exact count and rejects a point whose log section holds a failure word.
     - tests/test_char.py: the parser on each failure word in one point, a failure before
       the first point, a count off by one either way, a missing value, a word for a number,
       points out of order; a real ngspice loop on c2_1 with a planted failed point, and a
       planted netlist whose Q never rises, which stops the cell with no result written.
   * - R18
     - high
     - The mutex's balance skew moves with the time step, and centred on the wrong one the
       tau fit gives slopes 2.3 times apart.
     - Bisection and both sweeps in one deck with a fixed step; keep only skews that move
       under 2% at a tenth of the step; a written window rule; a second tau method.
     - The bench runs the bisection, the exclusion skews and the tau sweep of one netlist,
       corner and sample in one ngspice process with its largest step fixed and printed
       (mutex_1_step_ps); signoff's spec run of the mutex bench in CI prints tau by both
       methods with the window, intercept and residual at each corner. tests/test_mutex.py:
       the keep rule at 1.9% and 2.1%, the window at 5 and 6 points, the agreement just
       inside and past 20% both ways, a synthetic curve of known slope, and a missing or
       garbled log.
   * - C1
     - high
     - On c2_1 linear interpolation between 1 fF and 23.4 fF missed the simulated midpoint
       by up to 7% (12.6 ps), and no parabola through three grid points sees that bend.
     - The first interval of each axis is always probed on its two extreme lines, the
       others where the parabolas through their neighbours miss; a line is added where the
       probe misses by more than 2% or 0.5 ps.
     - tests/test_char.py (a line just past the tolerance, the cap in both orders, the
       suspects); signoff's arcs check, which samples c2_1 at 6.6 fF and 12.2 fF, passed.
   * - C2
     - high
     - Taking the supply current at the end of a window as leakage took up to 3.9 fJ off an
       arc energy at 0.3 pF, because the load was still charging.
     - Static leakage from the leakage run is subtracted, and the load's charge is taken
       from its swing within the window.
     - tests/test_char.py (edge energy); the energy hand check agrees within 0.06 fJ on
       every arc event at three corners.
   * - C3
     - medium
     - An operating point of c2_1 with A high and B low found the stored node at the
       other level (the supply gave 222 pA at typ, where the held state draws 174 pA).
     - Leakage is read after a transient hold of 1 ms from the set-up walk, in two windows
       that must agree within 1%.
     - tests/test_char.py (the two windows just inside and outside 1%); signoff's leakage
       items for c2_1 agree at three corners.
   * - C4
     - medium
     - Leakage from VDD alone was 6 to 10% under signoff's figure from every source at typ
       and fast, where inputs held high feed gate leakage.
     - Leakage counts every source; window energies take out only the VDD part.
     - tests/test_char.py (a high input adds its power); signoff's leakage items.
   * - C5
     - medium
     - An input edge that leaves the output alone starts, in a fast handshake, with a stack
       node still away from its held level, and moves by up to 0.25 fJ.
     - None in the characteriser, which starts each such edge from a held state; the
       datasheet says so, and the hand check has a floor of 0.3 fJ for these edges.
     - The energy hand check at three corners (the datasheet of c2_1).
   * - C6
     - low
     - ngspice stopped with "Timestep too small" at a pinned step of 0.2 ps (and of 2 ps in
       the hand check's bench) on c2_1.
     - No step of the characteriser is under 4 ps; a run that stops so fails the cell.
     - tests/test_char.py (the failure words, among them "timestep too small").
   * - C7
     - high
     - At fast_1p32V_m40C the handshake cycle's B fall with A and Q high drew 1.853 fJ, the
       Liberty 1.524 fJ: its edge started from A and B high held from the operating point,
       where the floating PMOS branch node sits at its leakage level, not at VDD.
     - Every characterised edge starts from a state that an input edge has just entered, as
       in a handshake, and the hand check's floor is tightened from 0.3 fJ to 0.1 fJ.
     - tests/test_function.py (entered walks); the energy hand check at three corners, in
       which every edge of c2_1 that leaves the output alone agrees within 0.06 fJ.
   * - C8
     - medium
     - The static c2_1's output settles in 11 ns at 0.3 pF (typ), and every set-up edge
       waited that long: the projection rose to 64.9 minutes on two cores. A largest step of
       80 ps instead of 40 ps cut the arc cost by 18% but missed arc energies by up to
       0.45 fJ (11.7%) against a 0.5 ps reference.
     - A set-up edge that leaves the output alone waits only the least load's settle time;
       the largest step stays at 40 ps. The projection came to between 56.5 and 60.0 minutes
       over three runs of the same code (the report "Characterisation budget" gives the last).
       A stack node that an
       NMOS charges towards VDD less a threshold still creeps after that wait: against a
       17 ns wait, A fall at 2.5074 ns and 0.3 pF (typ) moves by 0.26 fJ (2.8%) and 2.9 ps.
     - tests/test_char.py (walk gaps, an arc point's edge time); the report "Characterisation
       budget".
   * - C9
     - high
     - With the static c2_1 a doubled, or a swapped, rise energy passed the energy hand check
       at typ: the 10% share counted the load's C VDD^2, 33.7 fJ of a 37.9 fJ rise.
     - A rise is judged on a share of its energy less the load's C VDD^2.
     - tests/test_handcheck.py (a rise just inside and outside its share, and the planted
       doubled and swapped Liberty, which now fails at all four output events).
   * - T1
     - high
     - c2_1's keeper ran at L 0.80, against the rule that every device is at L 0.13. On a
       bench with inputs through sg13g2_buf_1 and Q loading two sg13g2_inv_1, c2_1 drew 0.82
       of the cell-plus-driver energy of a C-element of kit cells.
     - A topology study of four forms at L 0.13 against the kit cells' C-element on that
       bench; c2_1 takes the conventional static form, whose schematic sweep point with the
       least energy-delay product draws at 0.30/0.30.
     - ``python -m plmuller.study.sizing c2_1`` (the c2_1 topology study); tests/test_cdl.py
       (no device of any cell longer than 0.13); tests/test_sizing.py (c2_1 is a drawn point
       of the conventional grid).
   * - R19
     - high
     - On the extracted netlist at typ_1p20V_25C, c2_1's Q rises in 182.1 ps against the
       kit C-element's 98.4 ps and falls in 221.5 ps against 165.0 ps.
     - None in this change. The aims are missed and stand as rows of signoff/pending.
     - The aims table of the c2_1 topology study; pending rows plan:aim:c2_1_rise_delay and
       plan:aim:c2_1_fall_delay.
   * - R20
     - high
     - One NMOS and one PMOS width for every device cannot meet the rise aim: a schematic
       point with a 0.42/0.60 stack, a 0.15/0.22 Q branch and a 0.30/0.64 output inverter
       rose in 104.9 ps at 0.43 of the kit's energy.
     - None in this change; the layout draws one strip a side. The sweep simulates points of
       separate widths beside the drawn ones and marks them as having no layout.
     - The conventional sweep table of the c2_1 topology study; pending row
       plan:aim:c2_1_rise_delay.
   * - R21
     - medium
     - The layout's wiring took the energy ratio from 0.445 (schematic) to 0.587
       (extracted) at 0.30/0.42, and the A and B rows run the width of the cell.
     - Every figure that meets an aim is judged on the extracted netlist, and the report
       gives the extracted-to-schematic ratio of c2_1's figures.
     - The wiring table of the c2_1 topology study. The other topologies have no layout
       (pending row plan:study:topology_layouts).
   * - R22
     - medium
     - c2_1 is 10 sites wide, against the aim of at most 8.
     - None in this change; the input pins sit on two tracks left of the strips, because no
       column inside the strips has 0.71 um free between the A row and the branch link.
     - The aims table of the c2_1 topology study; pending row plan:aim:c2_1_sites.
   * - R23
     - medium
     - The plan put the strip limit at NMOS plus PMOS width of 0.82 um; the generator refuses
       0.30/0.52 and 0.36/0.42 and draws 0.30/0.44 at most.
     - The sweep asks the layout generator whether it draws a point, and picks only from
       those that it draws.
     - tests/test_sizing.py (drawable points, c2_1 among them).
   * - R24
     - medium
     - With one width a side, c2r_1's reset devices need a further column and Metal1 row,
       and a three-high c3_1 stack rose in 216 ps on a schematic probe.
     - Carried to c2r_1 and c3_1, which grow from this form. c2r_1 takes two footer
       columns, a break before its output inverter and two Metal2 joins (B1).
     - c2r_1: the footer sweep of the c2r_1 reset study and signoff's drawn checks in CI.
       c3_1 is not built yet (pending row plan:cell:c3_1).
   * - R25
     - low
     - A leakage figure read from the supply late in each 1 ns event window gave 7,784 pW
       at typ, where operating points in the held states give about 60 pW.
     - Leakage comes from a DC operating point in each held state, with a 1 ms transient
       hold from it as the second simulation (within 5%, Q within 10% of its rail).
     - tests/test_sizing.py (the hold just inside and outside 5% either way, a state off
       its level, a missing measurement, the weights of the handshake's states).
   * - R26
     - low
     - The change's description counted ten devices and four gates on Q; the circuit has
       twelve devices and Q drives two gates.
     - The study's topology table counts devices from the circuit descriptions.
     - The topology table of the c2_1 topology study.
   * - B1
     - high
     - c2r_1's footer node f ends four devices, so it takes two diffusions of the strip, and
       every order of the columns interleaves them with the branch link m1; the Q row also
       crosses every column between the branch and the output, so the RESET_B gates found no
       Metal1 path to a pin of 0.71 um with two Via1 landings.
     - f is joined on Metal2 over the NMOS strip, and the RESET_B pads on Metal2 in the B row
       to a pin right of Q. The LEF gives both as Metal2 obstructions, as the kit's
       sg13g2_sdfbbp_1 does for its own Metal2 join.
     - signoff's drc, lvs, lef, abutment and routed checks on c2r_1 in CI;
       tests/test_layout.py (pins, bands and Metal2 inside the sides, for every drawn cell).
   * - B2
     - medium
     - The energy hand check of c2r_1's datasheet failed on its lone B rise (1.089 fJ
       simulated, 1.261 fJ in the Liberty), because the characteriser entered that state by
       a rise of RESET_B and not as a handshake does.
     - A state with every reset input idle is walked to with the resets held idle, where
       that reaches it; states under reset are still reached through the reset.
     - tests/test_function.py (idle levels, walks with RESET_B held high, a reset with no
       idle level fails); the datasheet hand check of c2r_1 at typ_1p20V_25C in CI.
   * - B3
     - medium
     - The schematic sweep gave a second RESET_B pull-up 5 ps more rise and 8 ps more fall,
       from its load on s, and one footer finger 19 ps more rise than two.
     - c2r_1 takes two footer fingers and one pull-up.
     - The footer sweep of the c2r_1 reset study; tests/test_reset_study.py (the chosen
       variant is the description).
   * - B4
     - medium
     - With c2r_1 characterised at three corners, the projection of the whole library read
       60.3 and 61.9 minutes on two cores in runs made while the block flow loaded the same
       machine, and 58.3 in a run without it; CPU time a point moves with the machine's load.
     - The make block row, five minutes in the plan, is recounted from its runs (45 to 57 s
       on two cores) as one minute, as the plan asks of every row once its step exists.
     - Characterisation budget, section "Projection"; CI prints each step's wall time.
   * - B5
     - high
     - OpenSTA wrote zero delays for the stages' B to Q arcs, which it disables to break the
       pipeline's loops, and for the clear arc, so the testbench would have run them at zero.
     - block/write_sdf.tcl enables preset and clear arcs and gives each loop-broken arc the
       delay that report_dcalc finds for it.
     - tests/test_block.py (an SDF with a zero IOPATH, a garbled SDF and a missing one fail).
   * - B6
     - medium
     - Icarus drops every conditional IOPATH of an SDF without a message, and the Liberty
       gives the C-element arcs an sdf_cond, so the stages kept their models' own delays
       (0.383 ns where the SDF gave 0.184 ns).
     - The block's runner merges each path's conditional delays into one IOPATH, the later
       of each edge, in a copy of the SDF that Icarus reads.
     - tests/test_block.py (the merge, and an SDF whose delays cannot be read fails).
   * - B7
     - low
     - The platform's power grid refused a core 47.52 um wide (PDN-0185, TopMetal1 straps).
     - The block's core is 60.48 um square on a die of 96 by 98.28 um.
     - make block in CI.
   * - D1
     - high
     - sg13g2_mux2_1, whose output inverter is sg13g2_inv_1's behind two-high stacks, grows
       its delay by 1.14 and 1.43 times inv_1's per fF, and c2_1's stacks were 2.5 to 3.3
       times narrower, so an inv_1 output stage alone cannot meet an inv_1 floor.
     - The floor is 1.5 times inv_1's slope; the sizing runs size the output inverter with the
       stack and keep the floor as a constraint on every point; the energy aim of 0.6 stays and
       a miss is a pending row.
     - The c2_1 topology study and the c2r_1 reset study (drive columns on every point, the
       best point chosen among those within the floor); tests/test_sizing.py (a point just past
       the floor on either edge is left out, in both orders); signoff's spec rows
       c2_1_drive_rise, c2_1_drive_fall, c2r_1_drive_rise and c2r_1_drive_fall in CI.
   * - D2
     - medium
     - inv_1's slope grows with its input slew (2.33 to 4.53 ps/fF falling from 18.6 to 174
       ps), and "each edge" was undefined for a clear arc or a cell's side states.
     - An 18.6 ps straight ramp, lumped 4 and 10 fF, each output edge judged at the worst of
       every arc and side state that moves it.
     - plmuller/study/drive.py, which plans every arc and side state from the statetable;
       tests/test_drive.py (c2r_1's clear arc is on the bench, the worst of unequal slopes in
       both orders, each edge just past the floor).
   * - D3
     - medium
     - The kit-cell C-element ends in sg13g2_nand2_1, which falls at about 4.6 ps/fF, so an
       energy ratio to it is not one at equal drive.
     - Each energy ratio is reported beside the per-edge slope ratios to the kit C-element.
     - The c2_1 topology study, sections "c2_1 against the kit's C-element" and its aims.
   * - D4
     - medium
     - A step of A=1 B=0 to A=0 B=1 in zero time passes the UDP through the row of a legal
       single fall, so no table can give X or hold there; between 325 and 737 of 10,000
       seeded random steps differed from the statetable, each run of them starting on such
       a step.
     - The model check's generator makes single steps only; a separate test requires one of
       the two serial orders' results on every simultaneous step; each datasheet states the
       hazard.
     - tests/test_modelcheck.py (single steps over 1,000 seeds, a two-input step refused);
       the step `check_together` of the Verilog view in `make`, and tests/test_together.py
       (a planted UDP that gives neither order fails); the datasheets' section "Verilog
       model".
   * - D5
     - high
     - With one B to Q arc disabled, OpenSTA also disabled A to Q arcs for "loop", and a
       4-phase cycle sums to the same total with an arc's edges swapped.
     - The block's SDC cuts each loop at a named arc, make block fails on any arc disabled
       for "loop", and the loop's six transitions are compared with ngspice one by one.
     - Not covered yet (pending row plan:block:timing).
   * - U1
     - high
     - c2_1's and c2r_1's output inverters were 0.30/0.30 um, so Q grew its delay by 10.2
       and 6.3 ps/fF, 3.62 and 2.83 times sg13g2_inv_1's on the drive bench, and the 0.556
       energy ratio of the topology study was one at unequal drive.
     - The output inverter is a piece of its own with its own widths; the topology study was
       repeated under the floor and chose a 0.86/0.95 um output behind 0.30/0.44 um strips.
     - signoff's four drive spec rows in CI; doc/drive.rst, written by `make`;
       tests/test_layout.py (the output's diffusion has its own widths).
   * - U2
     - high
     - c2_1's Liberty allowed 0.3 pF on Q, where its own rise_transition reached 4.29 ns,
       past max_transition.
     - max_capacitance is the load at which the transition at the largest input slew
       reaches max_transition, or the largest load, the least of the three corners in
       every file.
     - tests/test_liberty.py (a crossing below the largest load, none, a case just past the
       limit, unequal tables and corners in both orders, garbled tables, and a second
       calculation on the built result); the datasheets' section "Pins".
   * - U3
     - low
     - Every table carried 8 loads, a line added at 0.0122 pF, under a template that listed
       7.
     - One template for each index set that the tables use, named by its counts.
     - tests/test_liberty.py (each table's indexes equal its template's).
   * - U4
     - medium
     - c2r_1's fall arcs said `when : "!B"`, where the measured state also held RESET_B
       high, because an unreachable side state shortened the expression.
     - A `when` names exactly the measured side states; a clear or preset arc stays
       unconditional, as the kit writes its resets.
     - tests/test_function.py and tests/cases/arcs.toml (each `when` is true on the measured
       side states only).
   * - U5
     - medium
     - The LEF gave no antenna data, so the router's antenna repair could not see the cells.
     - Each input pin carries ANTENNAGATEAREA and each output ANTENNADIFFAREA, from the
       layout, counting a shared drain once.
     - tests/test_lef.py (the same code on the kit's sg13g2_inv_1, sg13g2_inv_2 and
       sg13g2_nand2_1 layouts agrees with the kit's LEF within 5%, and agreed exactly).
   * - U6
     - medium
     - A wide output inverter covers the heights of the Metal1 rows next to the strips, so s
       could no longer reach its gate through pads on its own finger.
     - A GatPoly jumper in the diffusion break carries s between the two rows and on to the
       output gate in the gap between its diffusions.
     - signoff's drc, lvs, lef, abutment and original checks in CI; tests/test_layout.py
       (the jumper crosses no Activ).
   * - U7
     - low
     - On the drive bench sg13g2_inv_1's extracted netlist grew 2.82 and 2.24 ps/fF, not the
       2.87 and 2.33 of the plan, and sg13g2_mux2_1 came out at 1.17 and 1.52 of it, not 1.14
       and 1.43.
     - The floor divides by inv_1's slope from the same run; inv_1 is simulated again in a
       plain deck, which must agree within 2%; the control must lie within 10% of the plan's
       ratios, or the bench fails.
     - tests/test_drive.py (the built case, and each limit just inside and past it);
       doc/drive.rst.
   * - U8
     - medium
     - Under the floor, output_keeper's best point, which no layout generator draws, reached a
       lower energy-delay product than the conventional form's, at 1.3 times its cycle energy.
     - Only a topology that a layout generator draws can be chosen, and the report names any
       undrawn topology with a lower product.
     - The c2_1 topology study, section "Best points"; pending row
       plan:study:topology_layouts.
   * - U9
     - medium
     - A signoff command bench that called `signoff extract` with its default report folder
       would empty the folder of the sign-off run that started it.
     - The drive bench never extracts under signoff; `make` extracts the kit cells
       beforehand into a report folder of their own.
     - tests/test_drive.py (missing kit netlists fail under the bench).
   * - U10
     - medium
     - With outputs of unit drive the characteriser's pinned step met its 4 ps floor at every
       load below 0.04 pF, an arc point cost 0.248 s of CPU against 0.183 s, and the whole
       library's projection read 63.1 minutes on two cores against 60.
     - The floor of the pinned step is 6 ps; the steps study of c2_1 at the fast corner kept
       slews within 0.46 ps of a 0.5 ps run and the largest delay miss at 1.23 ps.
     - The characterisation budget, section "Projection", in every `make`; signoff's arcs
       check in CI.
   * - P1
     - medium
     - mos_stack, keeper and gate_contact at their defaults, each alone in the kit's DRC,
       left single-contact Metal1 pads of 0.16 by 0.26 um, below M1.d.
     - A contact column's pad grows across up to 0.33 um, the widest that keeps M1_b to the
       next column between fingers of the least length, then in y towards its rail; a gate
       contact's landing grows across, or gains the area in a stub of wire width on the side
       where its wire leaves, so that the wiring rows of c2_1 keep their pitch. The larger
       pads raised c2_1's cycle energy from 38.80 to 39.30 fJ and its slower rise from 153.2
       to 157.1 ps in the c2_1 topology study at typ_1p20V_25C.
     - The report "PCells alone in the kit's DRC"; signoff's drc on c2_1, c2r_1 and the
       gallery in CI.
   * - P2
     - medium
     - The tie drew its contacts with no Metal1 over them (Cnt.h, M1.c, M1.c1), the well tie
       alone was an n+ diffusion in the substrate (LU.b), and a substrate tie of one site had
       0.22 um2 of pSD, below pSD.k.
     - The tie draws a Metal1 strip over its contacts inside the rail, the well tie draws its
       own NWell inside the template's, and a substrate tie takes at least two sites.
     - The report "PCells alone in the kit's DRC"; tests/test_pcell.py
       (test_substrate_tie_least_sites).
   * - P3
     - medium
     - A finger of 0.13 by 0.30 um with 0.18 um end caps holds 0.086 um2 of GatPoly, below
       Gat.e, and a series stack of 0.15 um with no contacts holds 0.089 um2 of Activ, below
       Act.d; the gallery's nmos_uncontacted and pmos_uncontacted failed Act.d.
     - A short finger grows its end cap towards the other strip, under the cells' gate
       columns, and a narrow strip lengthens both of its ends.
     - The report "PCells alone in the kit's DRC"; signoff's drc on the gallery in CI.
   * - P4
     - medium
     - A lone NMOS stack trips LU.b, which asks for a substrate tie that a stack cannot own.
     - The rule is named in the PCell documentation with the template's substrate tie as the
       neighbour; the gallery places every stack in a template cell.
     - The report "PCells alone in the kit's DRC"; signoff's drc on the gallery in CI.
   * - P5
     - high
     - The command line drew full-width and Arabic-Indic digits, underscores, widths of 11
       and 1e3 um, a keeper with both nodes on one net and a rail of half a site; a span of
       nan or inf raised a traceback, one of 0 to 1e12 did not end, one of -50 to 50 left the
       row, and an off-grid span was snapped and quoted snapped.
     - argparse with one-line refusals; plain ASCII decimals checked as typed; limits from
       the kit's tech JSON, the row's bands and a template number of 100 sites; a span
       clear of both rails; a kit device that the PCell does not draw named as such.
     - tests/test_pcell_command.py, one test for each input; tests/test_pcell.py for each
       limit and the case just past it.
   * - P6
     - low
     - signoff's spec check fails the gallery with "no binding row is measured by a bench",
       because every row of the on-current bench is a stretch row.
     - None in the design: the specification asks for stretch rows. The item is a 'tool:'
       row of signoff/pending, and the figures are printed at the three corners.
     - Pending row pcells:spec:run; tests/test_oncurrent.py compares the one-finger figure
       with a plain deck of the schematic's device within 10%.
   * - P7
     - low
     - signoff's lvs refuses a cell with no devices, so a tie, a rail or a gate contact
       cannot be a gallery entry of its own.
     - These PCells are judged inside the stack entries' template cells, from two sites up
       to the widest cell, and alone in the kit's DRC.
     - The gallery's template_widest entry; the report "PCells alone in the kit's DRC".
   * - P8
     - high
     - c2_1 and c2r_1 at strips 0.30/0.36 with an output of 0.60/0.90, a point that the
       topology study draws: the output's supply pad, grown to 0.33 um, came within 0.155 um
       of the Q pin and 0.125 um of the s jumper's landing (M1.b), because the output stage
       cleared the pin track and the landings with a 0.16 um column.
     - The output stage clears the pin tracks with the drawn pad's half width and places the
       output diffusion so that its supply pads keep M1_b from the jumper's landings.
     - The report "PCells alone in the kit's DRC", which runs c2_1 and c2r_1 at every size
       that the topology study draws; tests/test_alone.py (test_sizes_are_drawable).
   * - P9
     - medium
     - A gallery template of an uncontacted stack of two fingers at 0.15 um: the second
       finger's end cap, grown for Gat.e, reached 0.035 um past the poly bar beside the gate
       pad (Gat.b).
     - The gallery's poly bar starts where the drawn caps end, and the gallery holds the
       two-finger uncontacted stack.
     - signoff's drc on the gallery's nmos_uncontacted_2 and pmos_uncontacted_2 in CI.
   * - P10
     - medium
     - `mos_stack --n 32 --l 10` drew a stack 326 um long, which no template cell can hold;
       the 32-finger limit came from neither the kit nor the template.
     - n runs up to the kit's greatest finger count, and a stack longer than the widest cell
       is refused, naming l where l is above its least and n otherwise.
     - tests/test_pcell.py (test_fingers_kit_limit, test_parallel_stack_fits_widest_cell,
       test_long_stack_names_length); the gallery's series_100 and parallel entries at the
       most fingers that fit (tests/test_gallery.py, test_most_fingers_are_the_most).
   * - P11
     - low
     - The keeper at its defaults under the template's NWell trips LU.b and LU.a; alone it
       was clean only because its PMOS without NWell counts as a substrate tie.
     - The PCell documentation names LU.b and LU.a with the template's ties as the
       neighbours, and the alone run draws the PMOS-bearing PCells under NWell too.
     - The report "PCells alone in the kit's DRC" (the in_nwell variants).
   * - P12
     - low
     - c2r_1's second RESET_B contact grew a stub to the right, where its wire leaves on
       Metal2, so the stub lay bare at M1_b from the s landing.
     - The two RESET_B contacts take their sides in finger order, and the second points its
       stub under the Metal1 wire from the first.
     - signoff's drc on c2r_1 in CI.
   * - P13
     - low
     - Two gate contacts in one row 0.48 um apart break M1.b with either kind of landing; the
       least pitch was not written down.
     - The PCell documentation gives the least pitches, 0.53 and 0.645 um.
     - The PCell documentation, section "Parameters"; no generator places two contacts in
       one row closer.
   * - P14
     - low
     - `keeper --w_nmos 0.96 --w_pmos 0.95` is refused, while the help gave each width up to
       its band with no joint limit.
     - The help and the PCell documentation state the joint limit with its figures.
     - tests/test_pcell.py (test_keeper_widths_together).
   * - P15
     - low
     - The README said that every refusal quotes the input as typed; a short span is
       refused with its computed length.
     - The README says that an off-grid value is quoted as typed.
     - tests/test_pcell_command.py (the off-grid span's message).
   * - M1
     - high
     - The block merged the grants through one c2asym_1 on their OR. At a hand-over to a
       waiting client the OR dipped for 51, 98 and 33 ps (typ, slow, fast), shorter than
       c2asym_1 needs to clear, so the request never fell and the pipeline stalled; on the
       extracted cells it passed by 0 to 10 ps. The Verilog testbench cannot show it,
       because the Liberty hand-over is longer than the OR's delay.
     - One c2asym_1 a grant, its plus input the inverse of stage 0's output, and the OR
       after them, so that the next grant waits on stage 0 taking the release.
     - The routed block's testbench runs the new merge; the analog failing case was run by
       hand in ngspice and is not a committed test, a miss listed in signoff/pending.
   * - M2
     - high
     - A grant that falls into a larger load while the other rises leaves both above 10% of
       VDD at the hand-over: in the review's ngspice runs on the schematic, 11.8% with 18 fF
       at typ and 15 to 18% with 20 fF at the three corners; the bench loaded neither grant,
       and Liberty's max_capacitance would have allowed 0.3 pF.
     - Each grant's max_capacitance is held to 10 fF by the circuit description (8.5% with
       15 fF at fast on the schematic), and the exclusion bench loads one grant with it, G1
       in the nominal run and odd samples, G2 in even ones.
     - tests/test_liberty.py (a load limit just under, equal to and over the transition's);
       tests/test_mutex.py (the loaded grant by seed); signoff's spec run of
       mutex_1_exclusive in CI.
   * - M3
     - medium
     - The budget's mutex row read 1,900 transients and 6 CPU-minutes; as the bench counts
       them, a sample is 31 transients and a nominal run 132, about 3,200 in all, and the
       bench took 17.5 CPU-minutes under `signoff sim` with its samples at a 5 ps step.
     - Samples run at a 10 ps step and bisect from a 20 ps bracket, nominal runs at 2 ps;
       the row, recounted from the bench's run under signoff, reads 12.5 CPU-minutes, and
       the projection past 60 minutes is the pending row plan:budget.
     - The characterisation budget, section "Projection".
   * - M4
     - medium
     - In a zero-delay Icarus run, two requests that rise in one step showed both grants
       high for no time before IW settled.
     - None in the model. A UDP a grant, each taking the other grant as an input, was
       worked through by hand and either holds both grants low or glitches on the same step;
       it was not simulated. The README and the datasheet state the hazard; the block's
       testbench runs with SDF delays and checks the grants at every change.
     - Not covered by a test of the zero-delay model.
   * - M5
     - low
     - "One per decade from 1 ns to 1 fs, both signs, and zero" is 15 skews, not 13.
     - The 13 skews are zero and one per decade from 100 ps to 1 fs, both signs, as the
       bench runs them.
     - tests/test_mutex.py (the deck's point count).
   * - M6
     - low
     - The bench's own samples replaced the whole .option line that held the seed and took
       the mismatch twin of the MOS sections only, where signoff's samples also take the
       resistor, capacitor and HBT twins.
     - Only the seed's token is replaced, and every section that signoff takes the twin of
       is switched.
     - tests/test_mutex.py (the header with another option and a diode section).
   * - M7
     - low
     - c2asym_1's sizing order never lets B fall with A high, its slower fall by 3.9 ps at
       typ on the schematic in the review's ngspice run.
     - None in the study, whose order must suit c2_1 as well; the characterisation
       measures B's fall in both states of A and the Liberty takes the slower.
     - signoff's arcs check of c2asym_1 in CI.
   * - M8
     - medium
     - The leakage runs' 10 us hold steps rang under the trapezoidal rule, 48 mV on a mutex
       grant, so the characteriser stopped at its rail check.
     - The leakage decks integrate by gear.
     - tests/test_char.py (only the leakage deck sets method=gear); mutex_1's
       characterisation at three corners in CI.
   * - M9
     - medium
     - The energy hand check started from the operating point, where c2asym_1's floating n1
       sat at another level than the characteriser's entered edges leave it: in the first
       datasheet run of c2asym_1, its first lone A rise drew 0.73 fJ more than its Liberty
       figure at typ.
     - The hand check runs the handshake once unmeasured before the measured pass.
     - tests/test_handcheck.py (the lead pass); the datasheets of the four cells at three
       corners in CI.
   * - M10
     - medium
     - In the bench's first runs on mutex_1's extracted netlist at typ, the tau sweep at a
       5 ps step kept 7 points in a window of a tenth of the ramp and gave a tau 10% over a
       1 ps run; at the slow corner the 2 ps run kept 6, the least the fit takes. Fitting
       both signs to one line left a residual of 27 ps, because a loaded grant delays one
       side.
     - The nominal run, which fits tau, takes a 2 ps step; the window is half the ramp; one
       slope serves both signs with an intercept each. `signoff sim` then kept 16, 12 and 17
       points at the three corners with residuals of 0.8 to 2.6 ps.
     - The tau figures of signoff's spec run in CI, printed with their point count;
       tests/test_mutex.py (a line each side, a window just inside and past 10 ps).
   * - M11
     - high
     - The planted fault mutex_1_grants_tied_schematic was not caught. With G2 following
       side 1, a win of side 2 grants nobody, so the bisection's first end stopped the deck
       and every run exited with no figure, which signoff counts as an error and not as a
       failed row. The bisection's transients stop at the first grant, so they never see
       both grants high.
     - Both ends of the first bracket run before an undecided one stops the bisection; then
       the 13 exclusion skews run about zero to their ends as a probe, and an overlap there
       past the limit is printed and fails the row, while a cell that only grants nobody
       fails the run.
     - tests/test_mutex.py (the probe at 9.99 and 10%, both orders of the ends, a short
       probe); signoff's fault check of mutex_1_grants_tied_schematic in CI.
   * - M12
     - medium
     - signoff's arcs check left mutex_1's R1 to G1 rise (when !R2) and G1's energy
       unsimulated, noting that no allowed input sequence showed them: the vector list's
       only R1 rise from both requests low was its first vector.
     - The list ends with one more R1 rise from both low and its release.
     - signoff's arcs check in CI, 225 items with no such note.
   * - L1
     - medium
     - OpenSTA, c2asym_1's A tied high: B fall to Q untimed, because a group without `when`
       beside conditional ones is their default arc.
     - One conditional group per class of side states.
     - tests/test_constants.py, three corners.
   * - L2
     - medium
     - Block clients that release their request a set time after the grant lose the token
       whenever stage 0 cannot take it yet.
     - README, section Block, states the handshake: hold until in_ack rises after the grant.
     - The block testbench's clients keep it (make block-test).
