PCells
======

The library "plmuller" holds five PCells, from which the layout generators draw every cell.
Each is a ``pya.PCellDeclarationHelper`` whose parameters are strings, as KLayout passes
them, with lengths in um. All parameters are parsed and checked in one place before any
shape is drawn, and every rule value is read by its name from the kit's tech JSON or from
the template's rule table. Gates are straight and diffusion is never bent. Each PCell also
returns the list of devices it drew, from which the PCell gallery writes a CDL.

Parameters
----------

``python -m plmuller.pcell NAME --help`` lists each parameter with its default and its
limits, read from the same rules as the parser. The limits have the following sources.

.. list-table::
   :header-rows: 1

   * - PCell
     - parameter
     - default
     - limits
   * - mos_stack
     - type
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos; another device of the kit is refused as one that the
       PCell does not draw
   * - mos_stack
     - w
     - 0.42
     - from Cnt_a plus twice Cnt_c where contacts are drawn, or Act_a with contacts none, up
       to the row's band of the device or the kit's greatest width, whichever is less
   * - mos_stack
     - l
     - 0.13
     - from the kit's least gate length of the device up to its greatest
   * - mos_stack
     - n, gates, mode, contacts
     - 1, G, series, S and D by turns
     - from one finger up to the kit's greatest count, with the whole stack no longer than
       the template's widest cell, one gate net for each finger; series or parallel; the end
       nets of a series stack or every net of a parallel one, or none for a series stack
   * - keeper
     - w_nmos, w_pmos
     - 0.3, 0.3
     - as mos_stack's contacted widths for each device, and together narrow enough to leave
       room for the two gate contacts between the strips: the parser accepts any w_pmos up
       to w_nmos 0.63, a w_pmos of at most 1.16 at w_nmos 0.70 and at most 0.94 at w_nmos
       0.96
   * - keeper
     - l_forward, l_feedback
     - 0.13, 0.26
     - as mos_stack's lengths, and long enough that each gate pad keeps Gat_b from the
       other finger
   * - keeper
     - nets
     - s,k
     - two net names that differ, also when case is ignored, and are neither VDD nor VSS
   * - gate_contact
     - net, towards
     - G, both
     - one net name; both, left or right, the side where the landing's wire leaves
   * - tie
     - kind, width
     - substrate, 0.96
     - substrate or well; whole sites up to the template's widest cell, a substrate tie at
       least as many sites as its pSD strip needs for pSD.k
   * - rail
     - name, width
     - VSS, 0.96
     - VDD or VSS for a rail of whole sites up to the template's widest cell
   * - rail
     - name, track, span
     - none
     - any net for a pin bar on a track from 1 to one less than the widest cell's sites,
       spanning low to high in y clear of both rails by M1_b, with room for two Via1
       landings

Numbers are plain ASCII decimals. A value off the 0.005 um grid is refused and quoted as it
was typed, never snapped. Two gate contacts in one row need a centre pitch of at least
0.53 um where both landings grow across, and 0.645 um where a stub points at a landing
whose own stub points away. The command exits with status 2 and one line naming the parameter
on any bad input, and writes no file.

Area rules
----------

Each PCell meets the kit's area rules by itself, so that an instance placed alone is clean.

.. list-table::
   :header-rows: 1

   * - shape
     - rule
     - how it is met
   * - Metal1 over a contact column
     - M1.d
     - the pad grows across, up to the width that keeps M1_b to the pad of a neighbouring
       column between fingers of the least length, then in y towards the device's rail,
       away from the wiring between the strips
   * - Metal1 landing of a gate contact
     - M1.d
     - with towards both, the landing grows across; with left or right, it gains the area
       in a stub of wire width on that side, under the wire that the generator draws there
   * - GatPoly finger
     - Gat.e
     - the end cap towards the other strip grows, where the cells' gate columns run
   * - Activ strip
     - Act.d
     - a narrow strip lengthens both of its ends
   * - pSD of a substrate tie
     - pSD.k
     - the tie takes at least two sites
   * - Metal1 over tie contacts
     - Cnt.h, M1.c, M1.c1
     - the tie draws a Metal1 strip over its contacts, inside the rail
   * - a well tie
     - LU.b
     - the tie draws its own NWell, inside the template's

Rules left to neighbours
------------------------

A PCell placed alone leaves the following rules to neighbours that it cannot own. The
report "PCells alone in the kit's DRC" gives the result of each PCell at its defaults and at
the extremes of its parameters.

.. list-table::
   :header-rows: 1

   * - PCell
     - rule
     - neighbour that satisfies it
   * - mos_stack of sg13_lv_nmos
     - LU.b
     - a substrate tie within the rule's distance, which the template's tie along the VSS
       rail provides
   * - mos_stack of sg13_lv_pmos, under NWell
     - LU.a
     - a well tie within the rule's distance, which the template's tie along the VDD rail
       provides
   * - keeper, under NWell
     - LU.a, LU.b
     - both of the template's ties

A PMOS stack or a keeper alone, with no NWell, is clean in DRC only because its PMOS
diffusion then counts as a substrate tie. Without NWell a PMOS is no device, so LVS needs
the template's NWell too. The gallery therefore places every PCell in a template cell of
rails, NWell, pSD and both ties.

KLayout
-------

``klayout -e -rm plmuller/register.py`` starts the editor with the library registered, so
that the five PCells appear under "plmuller" in the library browser.
