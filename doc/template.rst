Row template
============

Every cell of clad-prescale is drawn on one guard-ringed row template. A cell
is a whole number of sites wide. Its NMOS devices sit in a
band above the VSS rail and its PMOS devices in a band below the VDD rail.
Between the two bands lie the lower gate row, a p+ substrate strip, the NWell
edge, an n+ NWell strip and the upper gate row. Edge columns of tie diffusion
run up both sides of each band, so that a row of abutted cells forms a
continuous ladder of guard rings.

The template's values are written once, in ``clad/template.py``. The LEF site,
the layout generator, the LEF writer and the block flow read them from there.
All lengths are in micrometres on the kit's 5 nm grid. Heights are measured
from the cell's bottom edge, which is the centre line of the VSS rail, and
widths from its left side. With 15 tracks of 0.42 um the cell is 6.30 um high,
so the VSS rail tap spans -0.15 to 0.15 um and the VDD rail tap 6.15 to
6.45 um.

Template values
---------------

The last column gives the kit layout rule that each value was budgeted
against. Where a value meets its rule with nothing to spare, the column says
so.

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - Value
     - Setting
     - Meaning
     - Budgeted against
   * - ``site_name``
     - CladSite
     - Name of the LEF site, which has symmetry Y. Rows are flipped in pairs
       and share their rails.
     - No rule.
   * - ``site_width``
     - 0.48 um
     - Width of one site. It is also the pitch of the block flow's vertical
       Metal2 tracks.
     - No rule.
   * - ``track_pitch``
     - 0.42 um
     - Pitch of the horizontal routing tracks, the same as in the kit's
       cells.
     - No rule.
   * - ``tracks``
     - 15
     - Cell height in tracks. The kit's cells have 9.
     - Act.b (0.21 um) between the bands and the rail taps. A cell of 14
       tracks breaks it.
   * - ``rail_width``
     - 0.60 um
     - Width of the Metal1 rails, centred on the bottom (VSS) and top (VDD)
       edges over the full cell width.
     - No rule.
   * - ``rail_tap_width``
     - 0.30 um
     - Width of the Activ under each rail, centred on the cell edge. It is
       p+ under VSS and n+ under VDD.
     - Cnt.c (0.07 um) on both sides of a contact of Cnt.a (0.16 um), met
       exactly.
   * - ``implant_overlap``
     - 0.03 um
     - pSD beyond the p+ Activ of the VSS rail tap, the p+ strip and the p+
       edge columns.
     - pSD.c1 (0.03 um), met exactly.
   * - ``nmos_band``
     - 0.48 to 1.78 um
     - Activ of the NMOS devices. Each device is drawn up from the lower
       edge, so W is at most 1.30 um.
     - pSD.j (0.30 um) from the VSS rail tap's pSD, met exactly.
   * - ``lower_gate_row``
     - 1.85 to 2.15 um
     - Poly pads and their contacts for the NMOS gates.
     - Gat.d (0.07 um) and Cnt.e (0.14 um) to the NMOS band, both met
       exactly.
   * - ``p_strip``
     - 2.30 to 2.60 um
     - Middle p+ strip, across the whole cell.
     - Cnt.c (0.07 um) around its contacts, met exactly.
   * - ``nwell_edge``
     - 2.91 um
     - Lower edge of NWell, across the whole cell.
     - NW.e (0.24 um) to the n+ strip, met exactly. NW.f (0.24 um) to the
       p+ strip, NW.d (0.31 um) to the NMOS band and NW.c (0.31 um) to the
       PMOS band, all with room to spare.
   * - ``n_strip``
     - 3.15 to 3.45 um
     - Middle n+ strip, across the whole cell inside NWell.
     - pSD.i (0.30 um) plus pSD.d1 (0.03 um) between the strip and a PMOS
       gate. Cnt.c around its contacts, met exactly.
   * - ``upper_gate_row``
     - 3.60 to 3.90 um
     - Poly pads and their contacts for the PMOS gates.
     - Gat.d (0.07 um) and Cnt.e (0.14 um) to the PMOS band, both met
       exactly.
   * - ``pmos_band``
     - 3.97 to 5.82 um
     - Activ of the PMOS devices. Each device is drawn down from the upper
       edge, so W is at most 1.85 um.
     - pSD.i (0.30 um) plus pSD.d1 (0.03 um) below the VDD rail tap, met
       exactly.
   * - ``nwell_top_extension``
     - 0.42 um
     - NWell beyond the top edge of the cell.
     - NW.e (0.24 um) around the VDD rail tap, which it meets with 0.27 um.
   * - ``nwell_side_extension``
     - 0.24 um
     - NWell beyond both sides of the cell.
     - NW.e (0.24 um) around the n+ edge columns, met exactly.
   * - ``edge_column_width``
     - 0.15 um
     - Width of the edge columns along both sides, p+ in the NMOS band and
       n+ in the PMOS band. Abutted cells merge them into columns of
       0.30 um.
     - Act.a (0.15 um), met exactly.
   * - ``side_psd_extension``
     - 0.16 um
     - pSD beyond both sides over the p+ edge columns.
     - pSD.a (0.31 um) for the pSD of a lone column, which is 0.34 um wide.
   * - ``device_side_clearance``
     - 0.36 um
     - Least distance from either side to the diffusion of a device.
     - pSD.d (0.18 um) to the side pSD of a neighbour, which stays 0.20 um
       away.
   * - ``strip_contact_inset``
     - 0.17 um
     - Distance from each side to the centre of the contact on each middle
       strip.
     - M1.b (0.18 um) between the Metal1 patches of abutted cells, met
       exactly. The contacts themselves serve LU.d and LU.d1.
   * - ``strip_contact_patch``
     - 0.58 um
     - Height of the Metal1 patch over each strip contact. The patch is as
       wide as the contact.
     - M1.d (0.09 um2). The patch covers 0.0928 um2.
   * - ``vertical_track_offset``
     - 0.24 um
     - Position of the block flow's first vertical Metal2 track. The others
       follow at every site.
     - No rule.
   * - ``horizontal_track_offset``
     - 0.21 um
     - Height of the block flow's first horizontal track. The others follow
       at every track pitch.
     - No rule.

The template refuses, when it is loaded, a value that lies off the grid or
that breaks Act.b between the bands, NW.c, NW.d, NW.e, NW.f, pSD.a, pSD.d,
pSD.i, pSD.j, Cnt.c at the rail taps, M1.b or M1.d. Its message names the
value and, where one applies, the rule. The gate rows, the height of the
strips, the edge column width and the implant overlap are held by the kit's
DRC alone.

Guard-ring and tap policy
-------------------------

Every NMOS band is enclosed by p+ substrate ties, which are the VSS rail tap
below, the middle p+ strip above and the edge columns at both sides. Every
PMOS band is enclosed in the same way by n+ NWell ties. The rail taps carry a
contact at the centre of every site. Each middle strip carries a contact near
both sides of every cell, as the section Strip contacts describes. The
strips are also joined to the rail taps through the edge-column diffusion, and
clad_tap_1 ties them to the rails with Metal1.

Poly never crosses a strip, because poly over Activ forms a transistor. The
NMOS and PMOS gates of a column are therefore joined by a Metal1 jumper
between the two gate rows.

clad_tap_1 is two sites wide and also serves as the end cap. The block flow
places it at both ends of every row and at most 20 um apart along it, which
keeps every point of a middle strip within 10 um of a metal tie, well inside
the kit's LU.a (20 um). The Tap and fill cells document describes the cell,
and the Routed block document the rule and its check.

Drawing tools
-------------

PDKMaster (pdkmaster 0.12.1 on c4m-pdk-ihpsg13g2 0.1.3) draws the devices and
the wiring inside the cell. It takes enclosures and spacings from the
technology object, so the generator does not retype them.
pdkmaster-io-klayout exports that layout to klayout.db, which removes
PDKMaster's pSD, NWell and boundary shapes, draws the template frame, merges
each drawing layer and writes the GDS.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Feature
     - Tool
     - Why klayout.db
   * - MOSFETs, placed with ``place``
     - PDKMaster
     -
   * - Diffusion of each chain of devices
     - PDKMaster
     -
   * - Gate poly and poly pads
     - PDKMaster
     -
   * - Contacts on Activ and on poly
     - PDKMaster
     -
   * - Metal1 stubs and jumpers, and the Metal1 of the signal pins
     - PDKMaster
     -
   * - Via1, with explicit enclosures
     - PDKMaster
     -
   * - Metal2 wires
     - PDKMaster
     -
   * - pSD over the PMOS band
     - klayout.db
     - pSD.b failed where PDKMaster drew it.
   * - NWell
     - klayout.db
     - PDKMaster's NWell is redundant inside the frame's. No rule failed.
   * - Rails, with their pin shapes and labels
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - Rail taps and their contacts
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - Middle strips, with their contacts and Metal1 patches
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - Edge columns
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - pSD over the p+ ties and beyond the sides
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - prBoundary on 189/4
     - klayout.db
     - PDKMaster has no primitive for a cell frame.
   * - Pin shapes on 8/2 and labels on 8/25 over the signal pins
     - klayout.db
     - Drawn with the frame, on the layers the kit's cells use. No rule
       failed.

PDKMaster draws one pSD rectangle for each PMOS device. Between devices of
different widths these rectangles left notches and gaps narrower than 0.31 um,
and the kit's deck found 11 pSD.b violations in clad_tspcdff_1 while they were
kept. The frame draws one pSD rectangle over the whole PMOS band instead. It
reaches 0.30 um beyond the band (pSD.i) and stops 0.18 um inside the device
clearance at both sides (pSD.c), which leaves 0.03 um to the n+ ties
(pSD.d1).

The frame draws NWell once, from ``nwell_edge`` up to ``nwell_top_extension``
above the top edge and ``nwell_side_extension`` beyond both sides. The NWell
that PDKMaster draws for each PMOS device lies inside it and is dropped.

PDKMaster's default Via1 on a 0.21 um stub put a Metal2 pad 0.20 um by 0.29 um
across the track, which broke M2.b (0.21 um) against the next track in 14
places. The generator gives the via explicit enclosures instead. Metal2
encloses it by 0.05 um along the track (M2.c1) and 0.005 um across it (M2.c),
and Metal1 by 0.01 um across the stub (V1.c) and 0.05 um along it (V1.c1).
PDKMaster then draws the via cleanly, so it stays in PDKMaster.

Strip contacts
--------------

The first plan contacted the middle strips only in clad_tap_1. When the
flip-flop first ran through signoff, the kit's LU.d and LU.d1, which allow at
most 6 um of tie diffusion beyond a contact, failed at the centres of its n+
and p+ middle strips, at (5.76, 3.30) and (5.76, 2.45) um in the 11.52 um
wide cell. The strips reached a contact only through the edge columns and the
rail taps.

Every cell now contacts each middle strip ``strip_contact_inset`` from both of
its sides, under a Metal1 patch ``strip_contact_patch`` high. The patches
carry no wire. A one-site cell takes one contact at its centre. Two contacts
per strip serve a cell up to about 12 um wide, and a wider cell needs more
along each strip. The generator adds the contacts that a cell's plan lists in
``strip_contacts`` and refuses a cell whose strips would reach more than 6 um
beyond a contact, counting a neighbour's contact 0.17 um beyond each side.
clad_tspcdff_1, 15.36 um wide, takes a third contact at x = 4.0 um, where its
channel carries no Metal1. The change is finding 13 of the
Design review, section Findings of the first review.

Routing inside a cell
---------------------

Metal1 stubs run vertically from the gate pads and from the drain contacts.
Where an NMOS and a PMOS terminal of one net share a column, one stub serves
both and forms the jumper between the gate rows. A stub is 0.21 um wide, so
that it encloses a Via1.

The cell's own Metal2 runs horizontally on the channel tracks between the gate
rows. A cell can also fix a net to a track of its own. clad_tspcdff_1 carries
CLK on one over its NMOS devices, which leaves the channel to the data nets.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Track
     - Height
     - Use
   * - channel 1
     - 2.00 um
     - any net, at the lower gate row
   * - channel 2
     - 2.44 um
     - any net
   * - channel 3
     - 2.875 um
     - any net
   * - channel 4
     - 3.31 um
     - any net
   * - channel 5
     - 3.75 um
     - any net, at the upper gate row
   * - clock
     - 1.56 um
     - CLK of clad_tspcdff_1 and clad_tspcdiv2_1, over their NMOS devices

A small solver in ``clad/layout.py`` gives each net with more than one
terminal one track. It takes the nets widest first and backtracks until no two
wires on one track come within M2.b and no two stubs in neighbouring columns
come within M1.b. A cell for which no assignment exists is refused, with its
nets named. A cell may instead fix every net to its track, as
clad_tspcdiv2_1 does to keep nets that switch in opposite senses apart.

Devices sit against the rail side of their band unless a cell asks for them
to face the channel, as clad_tspcdiv2_1 does. Facing the channel, a device's
drain lies next to the gate row and takes one contact at that end, which
shortens its stub to the channel, and a rail node reaches at least 0.45 um
toward its rail and takes one contact at the far end, so that its strap to
the rail clears the gate pads by M1.b. A contacted node between gates too
narrow for its contact, such as a 0.15 um keeper's, gets a landing 0.30 um
high and 0.30 um wide. Beside a rail or contact node with a landing the
gates stand 0.285 um from the node rather than 0.255 um, which keeps the
landing 0.07 um from their poly (Gat.d).

Signal pins are Metal1 bars outside the Metal2 channel. Each covers at least
two crossings of the block flow's vertical Metal2 tracks (x = 0.24 + 0.48 k)
with its horizontal tracks (y = 0.21 + 0.42 k). A crossing counts only where a
Via1 with its Metal1 enclosure fits inside the bar and the router's Metal2 pad
clears the cell's own Metal2 by M2.b. The generator refuses a cell with a pin
that offers fewer crossings or reaches a side of the cell. The LEF lists the
cell's Metal2 as obstructions.

Test case
---------

The frame case ``tests/cases/clad_frame_4.py`` draws a four-site frame with
one NMOS device of W 1.30 um and one PMOS device of W 1.85 um, which fill
their bands. ``tests/cases/clad_frame_4.spice`` is its schematic and
``tests/cases/clad_frame.toml`` its signoff configuration. It runs with::

   signoff run tests/cases/clad_frame.toml --only drc,abutment

``make check-frame`` draws the frame and runs that command, and
``make check`` runs ``make check-frame`` before signoff of the library. The case
passes when drc finds no violation and abutment finds none on its 3
side-by-side junctions in 4 rows. It passed before the flip-flop was drawn and
again after the strip contacts were added.
