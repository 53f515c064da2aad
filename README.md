# plmuller

plmuller is a library of Muller C-element cells and dual-edge flip-flops for IHP SG13G2 at
1.2 V, drawn by its own KLayout PCells and sized for the least energy per transition. The
cells sit in rows beside sg13g2_stdcell: they share its CoreSite (0.48 by 3.78 um), its
Metal1 rails and its well and substrate ties, and put their pins on Metal1 bars at x = 0.48 k.

| cell | ports | function |
|---|---|---|
| c2_1 | A B Q | two-input C-element: Q rises when A and B are high and falls when both are low |
| c2r_1 | A B RESET_B Q | c2_1, cleared while RESET_B is low |
| c2asym_1 | A B Q | asymmetric C-element, A the plus input: Q rises when A and B are high and falls when B falls |
| mutex_1 | R1 R2 G1 G2 | mutual exclusion element: a lone request is granted, and G1 and G2 are never high together |

c2_1 is the conventional static C-element, a majority gate of A, B and Q onto a node that an
output inverter drives Q from, every device at L 0.13 um. It was chosen against three other
topologies and a C-element of kit cells by the study in doc/sizing, with its output inverter
sized together with the majority gate so that Q meets the drive floor of a _1 output: on the
drive bench its delay grows per fF by at most 1.5 times what sg13g2_inv_1's does, on each
edge (doc/drive.rst). The majority gate takes one width a diffusion strip, and the output
inverter stands in a piece of its own with its own widths, fed from the node through a poly
jumper. c2r_1 stands the same majority gate on a footer of two RESET_B fingers and pulls its
node high through one PMOS while RESET_B is low; the footer count was chosen by the reset
study in doc/sizing. c2r_1 joins its footer and its RESET_B gates on Metal2, which its LEF
gives as an obstruction, and has its RESET_B pin right of Q.

c2asym_1 holds Q on a node s = !(B & (A | Q)) behind the same output inverter as c2_1, so only
Q's rise waits on the plus input A. Its six devices of s take one width a strip, chosen by
the sizing study in doc/sizing against c2_1 on the topology study's bench. The layout
generator takes the plus and common inputs from the description.

mutex_1 is a cross-coupled NAND latch whose two nodes feed a Seitz filter on each side (the
filter's PMOS takes its source from the other node, so that a grant's path opens only once
the nodes differ by a threshold), then two inverters a grant for drive. Each grant's
max_capacitance is held to 10 fF, because a grant that falls into a load of 15 to 20 fF while
the other rises leaves both near or above 10% of VDD at the hand-over. Its Liberty function is a
statetable over R1 and R2 with one node IW, the side that holds the grant while both
requests are high, and G1 = R1&(!R2|IW), G2 = R2&(!R1|!IW). signoff's logic check takes a
list of vectors in which both requests rising in one step are not judged, each followed by
a lone release that sets the grant again. In a zero-delay simulation, two requests that
change in one step can show both grants high for no time before IW settles; the block's
testbench runs with the SDF's delays and checks the grants at every change.

Each cell is described once, in plmuller/circuits, by its ports, devices and statetable.
The CDL comes from that description alone, and the layout from generators that place the
PCells of the KLayout library "plmuller" (mos_stack, keeper, gate_contact, tie and rail).
Cells still to come are listed in signoff/pending.

## Views

| view | committed in | written from |
|---|---|---|
| CDL | cdl/ | the circuit description |
| LEF, with each input's gate area and each output's diffusion area for antenna repair | lef/ | the layout |
| Liberty, one file per cell and corner | lib/CORNER/ | the characterisation of the extracted netlist |
| drive floor report | doc/drive.rst | the drive bench on the extracted netlists |
| Verilog, a sequential UDP with `specify` delays | verilog/ | the description and the typical Liberty |
| datasheet | doc/cells/ | the characterisation, the Liberty, the energy hand check and, for mutex_1, the swept request-skew run of the kit comparison |

The characteriser (plmuller/char) simulates the netlist that `signoff extract` writes, with
the kit's models, at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Each arc's sense and
`when` are derived from the statetable and name exactly the side states that were measured.
The side states of an input and output are split into classes by the edges that they let
through, and each class is a timing group of its own with its own `when` and `sdf_cond`
(c2asym_1's B to Q has one group when A, rising and falling, and one when !A, falling only).
No group without a `when` stands beside conditional ones, because OpenSTA takes such a group
as their default arc and drops it once a side input is known, as a tie cell makes it. Each
group's tables are the slowest of its side states, and tables use the kit's grids with lines added where a table bends sharply, each under a
template that lists its own indexes. Each output's max_capacitance is the load at which its
transition at the largest input slew reaches 2.5074 ns, the least of the three corners, in
every corner's file. The Verilog model is checked against the Liberty statetable in Icarus on
legal handshakes, one input at a time, and on every step in which inputs change together it
must give the result of one of the serial orders; the datasheet states that hazard. The
datasheet's energy figures are checked against a second simulation of a handshake cycle.

The drive bench (plmuller/study/drive.py) drives each arc and side state that moves an output
with an 18.6 ps straight ramp and loads the output with lumped 4 and 10 fF, on the extracted
netlists of the cell, sg13g2_inv_1 and sg13g2_mux2_1 at typ_1p20V_25C. The worst growth of
delay per fF of each output edge over sg13g2_inv_1's is the drive ratio. `make` writes the
drive report from it (doc/drive.rst is its committed copy), with a second simulation of
sg13g2_inv_1 and the control's ratios, and signoff runs it on each cell with sg13g2_inv_1 as
the spec rows CELL_drive_rise and CELL_drive_fall of c2_1, c2r_1, c2asym_1 and mutex_1 (the
worse grant of each edge), each at most 1.5.

doc/characterisation.rst gives the run counts and CPU time of the last characterisation and
projects the whole library's budget from them.

## Mutex bench

signoff runs plmuller/study/mutex.py as the command bench "mutex" on mutex_1's extracted
netlist. Each run first finds the balance skew, the request skew at which the winner changes,
by bisection to 1 fs, and centres everything else on it, in one ngspice process whose largest
step is fixed and printed. The exclusion row mutex_1_exclusive takes 13 skews (zero and one a
decade from 100 ps to 1 fs, both signs); each transient raises both requests, releases the
winner's once its grant is up, so that the grant is handed over, and then the other, with one
grant loaded by its 10 fF limit. The figure is the highest level that the lower grant reaches,
in % of VDD, and must stay under 10. Where an end of the bisection's first bracket grants
nobody or both, the 13 skews run about zero as a probe: an overlap there past the limit is
printed and fails the row, and a cell that only grants nobody fails the run. signoff draws 30 mismatch samples at the typical corner;
at the slow and fast corners the bench draws its own 30 from the kit's mismatch sections with
seeds 1 to 30, and stops at the first sample past the limit.

The nominal run at each corner also sweeps 50 skews from 1 ns to 1 fs about the balance, four
a decade, both signs, at a 2 ps step, and reruns each skew at a tenth of the step; a skew
is kept where its resolution time, from the later request to the first
grant at 50%, moves by under 2%. Tau is the slope of that time against -ln of the skew over
the kept skews within half the request ramp of balance (10 ps), one slope for both signs with
an intercept each, and needs 6 points. The second method starts the latch nodes 4 uV apart
with both requests high and fits the growth of their difference from 1 to 50 mV. Tau is
printed only where the two agree within 20%. Mismatch samples run at a 10 ps step and fit no
tau.

mutex_1's datasheet gives tau at each corner from the run of `python -m plmuller.study.mutex
--kit` on the extracted netlist with no load on the grants, which writes doc/mutex_kit.toml
beside its report, and names that run's commit. `make views` copies the file into doc/ and
writes mutex_1's datasheet again from it.

    python -m plmuller.study.mutex --study   # latch widths on the schematic at three corners
    python -m plmuller.study.mutex --kit     # mutex_1 extracted against two sg13g2_nand2_1

## PCell gallery

signoff/pcells.toml judges the PCells on their own, each in a template cell of its own
(rails, both ties, NWell, pSD and prBoundary) that holds one instance at one extreme of its
parameters. The mos_stack entries take each device at its least and greatest width, length
and finger count, in series and in parallel, and with no contacts. The keeper entries take
its defaults, its least sizes, the whole width of each band and its greatest lengths. Two
pin bars, one of the least length on the first track and one over the whole span on the
last, join a stack's end. The template cells hold the ties and rails from two sites, the
least substrate tie, up to the widest cell of the template. The well tie of one site and the
PCells with no device are run alone through the kit's DRC instead (`make alone`, reported in
doc/pcells_alone.rst), because an LVS of a cell with no device has nothing to compare. The
fingers of each stack are joined by a poly bar to one gate_contact at its defaults, and each
cell's CDL is written from the devices that its PCells report. The configuration is of kind
analog at the three corners of the specification, because the entries have no logic to judge.

The gallery's bench (plmuller/study/oncurrent.py) drives every gate of each series stack of
one to four fingers at w 0.42 um, NMOS and PMOS, fully on, puts the supply across the stack
and prints the drain current per um of width at each corner into the stretch rows
nmos_series_N_ion and pmos_series_N_ion. The c2_1 topology study reads the two-high stacks'
currents from the gallery's last run and gives the PMOS-to-NMOS width ratio that balances
them. A test compares the one-finger figures on the extracted netlists with a plain deck of
the schematic's device, within 10%.

    make gallery                      # the template cells and their CDL into build/gallery
    signoff run signoff/pcells.toml   # drc, lvs, extraction and the on-current rows

`make check` runs the gallery after signoff/plmuller.toml and fails when either run ends in
FAIL or ERROR.

## Set-up and test

The project needs IHP SG13G2 under $PDK_ROOT, KLayout, ngspice, Magic, Netgen, Icarus
Verilog, OpenROAD with OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME and the `signoff`
command on the PATH. `signoff` is the project's sign-off: only a
run whose last line is SIGNOFF PASS is signed off, and a run that ends SIGNOFF OPEN still has
the items of signoff/pending to do.

    make          # creates .venv, builds every listed cell and all its views under build/
    make check    # the test command: pytest, every cell rebuilt and characterised, the drive
                  # floor study, the PCell gallery, the block routed and its testbench, the
                  # tests of what was built, signoff run of the library and of the gallery,
                  # signoff/pending

Both create .venv and install what the project imports (klayout, jinja2, liberty-parser,
numpy, matplotlib, pytest); every one of these is served by PyPI. `make corners`
characterises every listed cell at every corner, `make sizing` runs the gallery's sign-off
for its on-currents and then the topology study of c2_1, the reset study of c2r_1, the sizing
study of c2asym_1 and mutex_1's latch sizing and comparison with the kit's NAND mutex, `make alone` runs each PCell alone through the kit's DRC into build/alone, and
`make views` runs them and copies the views just built under build/views and the studies'
reports into the committed folders (CI never runs these).

One cell, one PCell or one step can be built on its own:

    klayout -zz -r plmuller/lib.py -rd cell=c2_1 -rd out=build/c2_1.gds
    python -m plmuller.pcell mos_stack --type 'sg13_lv_nmos' --w '0.42' --l '0.13' --n 3 --gates 'A,B,C'
    python -m plmuller.views c2_1                 # CDL, GDS, LEF, extraction, characterisation,
                                                  # Liberty, Verilog and datasheet
    python -m plmuller.views c2_1 --only liberty  # one step, from what is built
    python -m plmuller.char c2_1 --corner typ_1p20V_25C
    python -m plmuller.views.handcheck c2_1
    python -m plmuller.study.steps c2_1           # the characteriser's steps against a fine one
    python -m plmuller.study.sizing c2_1          # the topology study against the kit's C-element
    python -m plmuller.study.sizing c2r_1         # the footer sweep and c2r_1 against c2_1
    python -m plmuller.study.asym                 # c2asym_1's sweep and c2asym_1 against c2_1
    python -m plmuller.study.drive                # the drive floor of the listed cells against
                                                  # sg13g2_inv_1, with sg13g2_mux2_1 as the control

PCell parameters are strings with lengths in um, written as plain ASCII decimals on the
0.005 um grid. `python -m plmuller.pcell NAME --help` lists each parameter with its default
and its limits, which come from the kit's tech JSON and the template, so that every shape
lies inside the row. A parameter that does not parse, names a device that the PCell does not
draw, lies outside its limits, is off the grid or disagrees with another makes the command
exit with status 2 and one line naming the parameter, and no file is written. A value off
the grid is quoted as it was typed. doc/pcells.rst gives each PCell's parameters and the kit rules that a PCell
placed alone leaves to its neighbours.

The PCells appear in KLayout's library browser, under the library "plmuller", once
plmuller/register.py has run in KLayout. Start the editor with it:

    klayout -e -rm plmuller/register.py

The script puts the project on KLayout's Python path and registers the library. A test runs
it in `klayout -zz` and places each of the five PCells from the library at its defaults.

## Block

block/ holds a four-stage Muller pipeline that places and routes the cells beside
sg13g2_stdcell, so that signoff can judge them in a real block, with every listed cell in it. Each stage is a c2r_1 whose A
is the request from the stage before and whose B is an sg13g2_inv_1 of the next stage's Q; a
c2_1 joins the acknowledges of two consumers, and every port has an sg13g2_buf_1. The block
input reset_b clears every stage while it is low.

    make block        # ORFS with the ihp-sg13g2 platform into build/block
    make block-test   # the routed netlist in Icarus, with the cells' models and SDF from OpenSTA

block/config.mk takes the LEF, Liberty and GDS of the cells just built and lists them in
DONT_USE, so that synthesis never maps logic onto them. Tracks run at 0.48 um in x and 0.42 um
in y on Metal1 to Metal5, and only fill cells fill the rows, because the kit's decap cells
break M1.b. The flow's own `make lvs` does not run as installed; the block's DRC and LVS are
signoff's `routed` check, on build/block/6_final.odb and build/block/6_final.gds.

Two clients request the pipeline through mutex_1 with four-phase handshakes on req0 and
req1, and see their grants on grant0 and grant1. A client holds its request until in_ack has
risen after its grant, which marks its token taken by stage 0, and only then releases it. A
grant alone does not mean that the token was taken, because a grant can come while stage 0
still holds the previous token or waits for stage 1 to release its own. A client that
releases a set time after its grant loses its token whenever stage 0 cannot take it yet, and
no set time is enough with slow consumers. Each grant passes a c2asym_1 whose plus input is
the inverse of stage 0's output, and an sg13g2_or2_1 merges the two into stage 0's request.
A grant therefore reaches the pipeline only once stage 0 has taken the previous release, so
with clients that keep this handshake stage 0's request falls and rises once for each grant
however soon the mutex hands over. A single c2asym_1 on the OR of the grants lost the
release at a hand-over to a waiting client: the OR's dip was shorter than c2asym_1 needs to
clear, at every corner.

The testbench (block/pipe4_tb.v, run by `python -m plmuller.block`) resets the block and
runs 32 four-phase cycles of each client, raising the requests at times drawn from a fixed
seed, with many of them a few steps apart and some at the same instant. Its clients keep the
handshake above: each releases its request only once in_ack has risen after its grant. It
fails if both grants are ever high together, on a token lost between stage 0 and the far
end, on any X on a port after reset, when no two requests came within 500 steps of each
other, and on a stream that stalls past its step limit. The cells' UDPs have no initial
value, so a stage that reset does not reach shows as X. OpenSTA gives an arc that it breaks
to cut a loop no delay in its SDF, so block/write_sdf.tcl assigns each such arc the delay
that report_dcalc finds, and Icarus drops conditional SDF paths, so the runner merges them
into one path of the later delay of each edge before Icarus reads them.
