Tap and fill cells
==================

clad_tap_1, clad_fill_1 and clad_fill_2 carry no transistor. They are the
template frame alone, with rails, contacted rail taps, middle strips, edge
columns, NWell and pSD as the Row template document gives them. The generator
is ``clad/cells/physical.py``, and each cell has a hand-written schematic in
``cells/`` with VDD and VSS only.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - size (um)
     - LEF class
     - use
   * - clad_tap_1
     - 2
     - 0.96 by 6.30
     - CORE WELLTAP
     - ties both middle strips to the rails, and is the end cap of every row
   * - clad_fill_2
     - 2
     - 0.96 by 6.30
     - CORE SPACER
     - fills gaps of an even number of sites
   * - clad_fill_1
     - 1
     - 0.48 by 6.30
     - CORE SPACER
     - fills the one-site gap that remains

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - description
   * - VDD
     - inout
     - Metal1 rail on the top edge
     - NWell ties and the n+ strip
   * - VSS
     - inout
     - Metal1 rail on the bottom edge
     - substrate ties and the p+ strip

Layout
------

Every cell of the library contacts both middle strips near its sides and joins
them to the rail taps through its edge columns. clad_tap_1 adds a Metal1 bar
from each strip contact to its own rail, 0.16 um wide, the width of the
contact's patch. The bars lie 0.17 um from each side, at x = 0.17 and 0.79 um.
The VSS bars run from the bottom rail to the centre of the p+ strip, and the
VDD bars from the centre of the n+ strip to the top rail. A bar is no nearer a
side than the patch it grows from, so a neighbour's strip patch stays 0.18 um
away (M1.b).

The tap's edge columns span the whole height of each band. At a row end, its
outer column is a lone 0.15 um column with NWell 0.24 um and pSD 0.16 um
beyond the cell side, which closes the rings with no other end cap (design
review, findings 3 and 12).

clad_fill_2 has two 0.15 um edge columns like every wider cell. clad_fill_1
draws one solid 0.48 um column in each band instead, because two 0.15 um
columns one site apart would leave 0.18 um of Activ (Act.b 0.21) and 0.12 um
of pSD (pSD.b 0.31) between them (design review, finding 2).

Sign-off
--------

``signoff run signoff/clad.toml`` judges the three cells by drc, abutment,
lvs, lef and original, and all five pass. In the signoff run of
the CI run of commit c0e6380, each cell had no DRC violation between taps,
0 devices and 2 ports matched in LVS, and the 36 side-by-side junctions of the
abutment array, in 7 rows, were clean. signoff compares no cell without
devices with the kit's cells, and says so in its original check.

signoff asks nothing more of a cell without outputs. Its logic, liberty and
arcs checks note the three cells as having no output, no Liberty and no arc,
so they have no Liberty, no Verilog model and no bench. LVS does not judge a
tap's ties to the wells inside the cell. The routed check compares each
transistor's body in the block instead.

Use in the block
----------------

The block flow places clad_tap_1 at both ends of every row, and so that no
two neighbouring Metal1 ties to the rails in a row lie more than 20 um apart,
and fills every gap with clad_fill_2 and then clad_fill_1. The
Routed block document gives the rule and the check.
