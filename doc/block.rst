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
registers with its clock and data from block pins, and a clad_tspcdiv2_1 that
divides the block clock onto the pin CLK_DIV2. Each cell that a later issue
brings is added to the netlist in that issue. The taps and fillers are not in
the netlist, since the flow places them. ``block/clad_block.sdc`` gives a
2 ns clock on CLK, 0.2 ns of input and output delay, and 5 fF on Q and on
CLK_DIV2.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - description
   * - CLK
     - input
     - Metal2
     - clock of every register
   * - D
     - input
     - Metal2
     - data into the first register
   * - Q
     - output
     - Metal2
     - output of the last register
   * - VDD, VSS
     - inout
     - Metal4
     - supply straps, which are the block's supply pins

Floorplan
---------

``python -m clad.block floorplan`` writes the floorplan script from the row
template, so that no template number is typed in the flow.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rows
     - 4 rows of 83 CladSite sites (39.84 um), flipped in pairs so that they
       share rails
   * - core
     - 4.80 to 44.64 um across and 6.30 to 31.50 um up
   * - die
     - 49.44 by 37.80 um
   * - tracks
     - Metal1 to Metal5 at x = 0.24 + 0.48 k and y = 0.21 + 0.42 k from the
       core origin, as the cells' pins expect
   * - taps
     - clad_tap_1 at sites 0, 40 and 81 of every row, fixed before placement
   * - supply
     - Metal1 rails over the cells' rails, joined by two Metal4 straps of
       1.2 um for each of VDD and VSS

The row width is an odd number of sites on purpose. Every other cell is an
even number of sites wide, so each row keeps at least one gap that only
clad_fill_1 can fill, and the block therefore always uses both fillers. The
gaps between taps are 38 and 39 sites, wide enough for the 32-site
flip-flop.

Tap rule
--------

A tap sits at both ends of every row, and the origins of neighbouring taps
are at most 20 um apart, which keeps every point of a middle strip within
10 um of a tie to the rails. ``clad.block.tap_sites`` takes the fewest taps
that meet this. On the 0.48 um site the largest pitch is 41 sites (19.68 um),
so a row of 43 sites takes two taps and a row of 44 sites takes three.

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
     - the generated script: rows, tracks and taps
   * - power
     - global connections of VDD and VSS, Metal1 rails and Metal4 straps
   * - pins
     - block pins, on Metal2 at the top and bottom edges and on Metal3 at the
       sides; all three signal pins of this block land on the bottom edge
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
driven.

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
   * - after the flow
     - ``python -m clad.block report``, tap rule
     - a row lacks a tap at either end, or two taps are more than 20 um apart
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
below come from ``make block`` on commit 1bb5f70.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wire length
     - 171.2 um (the router printed 171 um)
   * - vias
     - 35
   * - router violations
     - 0
   * - instances
     - 4 clad_tspcdff_1, 1 clad_tspcdiv2_1, 12 clad_tap_1, 73 clad_fill_2, 4 clad_fill_1

In the same run, signoff's routed check found the block's GDS clean in the
kit's KLayout DRC, matched 116 devices in LVS, and found every row cell
used as it is drawn now.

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
     - leaves out the last tap of every row
     - the tap rule stops ``make block`` and names each row

``tests/test_block.py`` runs ``make block`` on a copy of the project with a
netlist that names a missing cell, and with a patch that cuts the floorplan
to one row, and checks that each stops with the cell or the step named and
leaves no routed view.

Not checked
-----------

The block's timing, antennas and metal density are not checked. signoff's
routed check notes the same. The block is far smaller than the kit's density
windows, and a real chip fills its metal at the top level.
