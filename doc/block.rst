Routed block
============

The block ``clad_block`` is a placed and routed design that uses every row
cell of the library, so that signoff's routed check holds each cell, as it is
drawn now, to the kit's DRC and LVS in a real block with its rows, row ends,
taps and fill. ``make block`` builds it into ``build/block`` from the sources
in ``block/``.

Design
------

The netlist, ``block/clad_block.v``, is a chain of four clad_tspcdff_1
registers with its clock and data from block pins, a clad_tspcdiv2_1 that
divides the block clock onto the pin CLK_DIV2, a clad_dmp23_1 that divides it
onto the pin CLK_DIV23 by three while the pin MC is high and by two while it
is low, and a clad_cmldiv2_1 that divides it by two onto the pins CLK_I and
CLK_Q in quadrature. The CML divider mirrors its tail currents from the
current that enters the block pin IB. With IB open it holds its outputs at a
rail and draws only leakage. Each cell that a later issue brings is added to
the netlist in that issue. The taps and fillers are not in the netlist, since
the flow places them. ``block/clad_block.sdc`` gives a 2 ns clock on CLK,
0.2 ns of input delay on D and MC and of output delay on Q, and 5 fF on Q,
CLK_DIV2, CLK_DIV23, CLK_I and CLK_Q. IB carries a bias current and has no
timing, so the SDC leaves it unconstrained, and OpenROAD reads the SDC without
a warning.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - outputs
   * - stage0 to stage3
     - clad_tspcdff_1
     - CLK, and D or the previous stage's Q
     - the next stage's D, or Q from stage3
   * - divider
     - clad_tspcdiv2_1
     - CLK
     - CLK_DIV2
   * - prescaler
     - clad_dmp23_1
     - CLK, MC
     - CLK_DIV23
   * - quadrature
     - clad_cmldiv2_1
     - CLK, IB
     - CLK_I, CLK_Q

The architecture also asks for a second prescaler whose MC comes from
clad_tie_1. That cell is not built yet and stands in ``signoff/pending``, so
the netlist leaves this instance out until it is.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - description
   * - CLK
     - input
     - Metal3
     - clock of every register and of the three dividers
   * - D
     - input
     - Metal2
     - data into the first register
   * - MC
     - input
     - Metal3
     - modulus control of the prescaler
   * - IB
     - input
     - Metal2
     - bias current of the CML divider, 20 uA nominal, into the block
   * - Q
     - output
     - Metal2
     - output of the last register
   * - CLK_DIV2
     - output
     - Metal2
     - the clock divided by two
   * - CLK_DIV23
     - output
     - Metal2
     - the clock divided by two or three
   * - CLK_I
     - output
     - Metal2
     - the clock divided by two, which changes on the rising edge of CLK
   * - CLK_Q
     - output
     - Metal3
     - the clock divided by two, about a quarter of its period after
       CLK_I, less the difference between the CML divider's CLK to I and
       CLK to Q delays
   * - VDD, VSS
     - inout
     - Metal4
     - supply straps, which are the block's supply pins

Floorplan
---------

``python -m clad.block floorplan NETLIST OUT`` writes the floorplan script
from the row template and the floorplan in ``clad/block.py``, so that no
template number is typed in the flow. It first checks the fixed places
against the netlist, and stops when a fixed place names an instance that the
netlist lacks or makes of another cell, or when an instance of a self-tied
cell has no fixed place.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rows
     - 3 rows of 157 CladSite sites (75.36 um), every other one flipped so
       that neighbours share rails
   * - core
     - 4.80 to 80.16 um across and 6.30 to 25.20 um up
   * - die
     - 84.96 by 31.50 um
   * - tracks
     - Metal1 to Metal5 at x = 0.24 + 0.48 k and y = 0.21 + 0.42 k from the
       core origin, as the cells' pins expect
   * - self-tied cells
     - instance prescaler at site 2 and instance quadrature at site 66 of
       row 0, the bottom row, both in the row's own orientation, fixed before
       placement
   * - taps
     - clad_tap_1 at sites 0 and 155 of row 0 and at sites 0, 39, 78, 116 and
       155 of rows 1 and 2, fixed before placement
   * - supply
     - Metal1 rails over the cells' rails, joined by five Metal4 straps of
       1.2 um for each of VDD and VSS

The row width is an odd number of sites on purpose. Every cell but the CML
divider is an even number of sites wide, so rows 1 and 2 each keep at least
one gap that only clad_fill_1 can fill, and the block therefore always uses
both fillers. The gaps between taps in rows 1 and 2 are 36 and 37 sites,
wide enough for the 32-site flip-flop, and each holds one movable cell at
most.

The prescaler (64 sites) and the CML divider (89 sites) are too wide to stand
between two taps 20 um apart, and both tie their own strips. The floorplan
places them side by side in row 0 before global placement, and puts taps in
that row only where their ties leave a gap too long. At sites 2 and 66 the
gap beside the left end tap, the gap between the two cells and the gap beside
the right end tap span 10.635, 10.6 and 7.27 um between ties, and the row
needs no tap between its ends. The two cells and the end taps fill row 0
with no site to spare.

Rows of 157 sites are the least that hold the two self-tied cells side by
side between the end taps, and three of them hold every other cell below the
global placement's target density of 0.6. On this floorplan global placement
finds the movable cells at 57.0% of the area left free, its pin allowance
included, and keeps its target.

Tap rule
--------

A tap sits at both ends of every row, and neighbouring Metal1 ties to the
rails in a row lie at most 20 um apart, which keeps every point of a middle
strip within 10 um of a tie. A tie is a Metal1 bar from a strip contact to
its rail. clad_tap_1 has two, 0.17 um in from either side. The rule counts a
tap as one tie at its left bar, so two taps are held to the pitch of their
origins, and a gap beside a tap is never measured shorter than it is.

A self-tied cell carries such bars on some of its own strip contacts. The
check and the floorplan read them from the generator modules that
``clad.block.SELF_TIED_GENERATORS`` lists, from each module's NAME, CELL and
STRIP_CONTACTS. Both refuse a list that is not of module names, a module that
cannot be imported or has no STRIP_CONTACTS, a contact that is not a number
or lies outside the cell, and a contact without a bar to both rails.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - ties from its left edge
     - ties when mirrored
   * - clad_dmp23_1
     - 30.72 um
     - 9.845, 14.55 and 24.245 um
     - 6.475, 16.17 and 20.875 um
   * - clad_cmldiv2_1
     - 42.72 um
     - 4.125, 17.4 and 35.62 um
     - 7.1, 25.32 and 38.595 um

The check takes each instance's orientation from the DEF. N and FS keep the
ties where they are drawn, FN and S mirror them about the cell's centre, and
any other orientation is a fault. A fault names the row and both ties of a gap
by instance and by position from the row's left end.

In a row without a self-tied cell, ``clad.block.tap_sites`` takes the fewest
taps that meet the rule. On the 0.48 um site the largest pitch is 41 sites
(19.68 um), so a row of 43 sites takes two taps and a row of 44 sites takes
three. In a row with a self-tied cell, ``clad.block.row_tap_sites`` places a
tap at each end and, in each gap too long between two neighbouring ties, the
fewest evenly spread taps that close it. It stops when a cell overlaps an end
tap or another fixed cell, when a gap has no room for the taps it needs, or
when the ties inside a cell lie too far apart.

Flow
----

``block/flow.tcl`` runs in OpenROAD. Each step stops the flow on its first
error and prints ``flow: step NAME failed``.

.. list-table::
   :header-rows: 1

   * - step
     - does
   * - read
     - the kit's technology LEF, the site LEF, the cells' LEF, the typical
       Liberty, the netlist and the SDC; every cell must have its site
   * - floorplan
     - the generated script: rows, tracks, the fixed prescaler and CML
       divider, and taps
   * - power
     - global connections of VDD and VSS, Metal1 rails and Metal4 straps
   * - pins
     - block pins, on Metal2 at the top and bottom edges and on Metal3 at the
       sides; six signal pins of this block land on the bottom edge, CLK and
       MC on the left side and CLK_Q on the right
   * - place
     - global placement at a target density of 0.6, detailed placement and
       the placement check
   * - route
     - global and detailed routing on Metal2 to Metal5, with the detailed
       router's seed fixed at 1
   * - fill
     - clad_fill_2 and then clad_fill_1 in every gap, and the placement check
   * - write
     - ``clad_block.odb`` and ``clad_block.def``

The flow reads the committed typical Liberty, because nothing in it is timing
driven. A cell that the Liberty lacks only draws a warning from OpenROAD
(ORD-2011), and before the prescaler's Liberty was committed a trial run with
a Liberty that held only its pins and area wrote the same DEF.

Checks around the flow
----------------------

``make block`` removes the old routed views before it starts, and moves the
new ones into ``build/block`` only when every step below has passed. A failed
run leaves only ``flow.log`` behind.

.. list-table::
   :header-rows: 1

   * - order
     - check
     - fails when
   * - before the flow
     - ``python -m clad.block netlist``
     - the netlist names a cell that no LEF defines (the cell and its first
       instance are named), has no instance, or has a statement it cannot
       read
   * - before the flow
     - ``python -m clad.block floorplan``
     - a fixed place does not match the netlist, a self-tied instance has no
       fixed place, the generator list cannot be read, or no tap plan meets
       the tap rule
   * - after the flow
     - ``python -m clad.block report``, tap rule
     - a row lacks a tap at either end, two neighbouring ties are more than
       20 um apart, or a tap or self-tied cell is off the row's sites or
       turned
   * - after the flow
     - ``python -m clad.block report``, router totals
     - the wire length or via count read from the DEF differs from the
       detailed router's own last totals (1 um or 1% for the length, which
       the router prints in whole um, and exactly for vias)
   * - after the flow
     - ``python -m clad.block report``, violations
     - the detailed router's report lists a violation, or holds a line it
       cannot read
   * - last
     - ``block/merge.py``
     - a placed cell has no GDS

``block/merge.py`` reads the DEF with KLayout's LEF/DEF reader, the kit's
layer map and the cells' own GDS, and writes ``clad_block.gds``. It clears
the layers 189/0 and 63/0, on which the kit's map would draw an outline and a
name for every instance.

Results
-------

``build/block/report.txt`` holds the block's routability figures. The values
below come from ``make block`` in the CI run of commit 12be2c0.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wire length
     - 275.3 um (the router printed 275 um)
   * - vias
     - 49
   * - router violations
     - 0
   * - instances
     - 4 clad_tspcdff_1, 1 clad_tspcdiv2_1, 1 clad_dmp23_1, 1 clad_cmldiv2_1,
       12 clad_tap_1, 65 clad_fill_2, 6 clad_fill_1

In that run signoff's routed check passed all 9 of its items. It found the
block's GDS clean in the kit's KLayout DRC, matched 263 devices in LVS, and
found every row cell, the prescaler and the CML divider among them, used as
it is drawn now, in 90 instances.

Faults
------

Two faults in ``signoff/clad.toml`` guard the flow. Each patch is applied to
a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - drop_fill_1
     - takes clad_fill_1 out of the filler list
     - the fill step fails, since the one-site gaps cannot be filled
   * - drop_end_tap
     - leaves the last tap of every row out of the floorplan script
     - the tap rule stops ``make block`` and names each row

``tests/test_block.py`` runs ``make block`` on a copy of the project with a
netlist that names a missing cell, and with the floorplan cut to one row,
which holds the two self-tied cells and no room for the others, and checks
that each stops with the cell or the step named and leaves no routed view.
Its tap cases in ``tests/cases/block`` hold the prescaler one site within and
one site past the pitch on either side, drawn and mirrored.

Not checked
-----------

The block's timing, antennas and metal density are not checked. signoff's
routed check notes the same. The block is far smaller than the kit's density
windows, and a real chip fills its metal at the top level.
