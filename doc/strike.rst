Strike spacing rule STRIKE.1
============================

A single particle strike can upset two nodes at once when both collect charge
from the same ion track. Some pairs of nodes in a cell lose the stored state
only when both are upset together, with less charge than either needs alone.
STRIKE.1 keeps the diffusion of such a pair apart, so that one track is
unlikely to reach both. The project checks the rule with its own tool,
``clad/strike.py``, on every cell's GDS.

Rule
----

For every protected pair of every cell, the least edge-to-edge distance
between any source or drain diffusion of one net and any source or drain
diffusion of the other must be at least the limit below.

.. list-table::
   :header-rows: 1

   * - rule
     - measured between
     - limit
   * - STRIKE.1
     - source and drain diffusion of the two nets of a protected pair
     - at least 2.0 um

Diffusion is Activ outside gate poly. A piece of diffusion belongs to a net
when it is the source or drain region of an extracted transistor on that net.
Taps, guard strips and rail ties are not transistor terminals and take no
part. The distance is Euclidean, so two pieces that face each other only
across a corner are measured along the diagonal.

The limit is an engineering choice for a 130 nm bulk process, where the charge
of one ion track can be collected by junctions some microns apart. It is
nearly ten times the kit's least Activ space of 0.21 um (Act.b). No
measurement or simulation in this project supports the value. The critical
charge study does not validate it either, because SPICE has no notion of the
distance between two junctions and so cannot relate charge sharing to it. The
Studies and benches document, section Critical charge, says the same.

Protected pairs
---------------

Each cell's generator module in ``clad/cells`` names its pairs in
``PROTECTED_PAIRS``, each as two nets and a one-line reason. A module that
draws one cell may give a plain list. A module that draws several gives a dict
of cell name to list. The tap and fill cells carry no transistor, so
``clad/cells/physical.py`` gives each of them an empty list. A cell whose
module gives no list at all fails the check, so that a forgotten list is not
read as an empty one.

Finding the nets
----------------

The nets are read from the drawn layout, never from the generator's plan, so
that a fault in the generator cannot hide a short distance. The internal
nets (X, XB, Y and the others) carry no label. The check therefore matches
the layout to the cell's hand-written schematic ``cells/CELL.spice`` with
KLayout's LayoutVsSchematic and takes each net's name from the cross
reference.

The derivations follow the kit's own KLayout LVS deck for its low-voltage
devices. The layer numbers come from ``LAYERS`` in ``clad/template.py``.

.. list-table::
   :header-rows: 1

   * - layer
     - derived as
     - use
   * - n gate
     - Activ outside pSD, and GatPoly, outside NWell
     - gate of sg13_lv_nmos
   * - p gate
     - Activ and pSD and GatPoly and NWell
     - gate of sg13_lv_pmos
   * - n diffusion
     - Activ outside pSD, NWell and GatPoly
     - source and drain of sg13_lv_nmos
   * - p diffusion
     - Activ and pSD and NWell, outside GatPoly
     - source and drain of sg13_lv_pmos
   * - n tap
     - Activ outside pSD and GatPoly, inside NWell
     - ties NWell to its net
   * - p tap
     - Activ and pSD, outside NWell and GatPoly
     - ties the substrate to its net
   * - substrate
     - a box 1 um beyond the cell, outside NWell
     - bulk of sg13_lv_nmos
   * - resistor body
     - PolyRes, split by NWell
     - body of rhigh, with NWell or the substrate as its bulk

The two transistors are extracted as four-terminal MOS devices, with NWell as
the bulk of the PMOS. Both diffusions, both taps and GatPoly connect through
Cont (6/0) to Metal1 (8/0), and Metal1 connects through Via1 (19/0) to Metal2
(10/0). The n tap joins NWell and the p tap joins the substrate. Text on the
Metal1 label layer (8/25) names the net of the Metal1 under it, which gives
the ports their names. Every labelled net of the extracted cell becomes a pin,
including the rails of a cell without devices.

The rhigh resistor is extracted as a resistor with a bulk terminal, its
ends where GatPoly leaves the PolyRes body. GatPoly under PolyRes is cut
from the wiring, so a body cannot join its own ends.

The schematic reader takes the kit's models, called as subcircuits, as the
same device classes, with w and l converted to um. It refuses a transistor
with m or ng other than 1, or with other than four terminals, and an rhigh
with m other than 1 or other than three terminals. The comparer holds a
resistor's w and l to 1%, as signoff's LVS does.

The check then requires, in this order, that

* the comparer matches the layout to the schematic,
* every pin and net of the schematic has a partner in the layout, since the
  comparer counts a schematic pin without a partner as matched, and
* each protected net is matched exactly, not by the comparer's guess between
  two nets it cannot tell apart.

A cell that fails any of these is reported as not matching, with the
unmatched nets and devices named. The check never falls back on a guessed
name.

Running the check
-----------------

``make check-strike`` builds the GDS of every cell of the ``CELLS`` variable
when needed, runs the check on ``build/gds`` and writes
``build/strike/report.txt``. ``make check`` runs it after the tests and the
template frame, before ``signoff run``.

``python -m clad.strike`` takes one GDS per cell, each named after its top
cell.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``GDS ...``
     - none
     - the cells to check
   * - ``--schematics DIR``
     - ``cells``
     - the folder of the schematics ``CELL.spice``
   * - ``--pairs FILE``
     - the generator modules
     - a Python file whose ``PROTECTED_PAIRS`` dict is used instead
   * - ``--report FILE``
     - none
     - where the report is written, besides standard output

The report's first line says that ``clad/strike.py`` generated it. Its table
gives each cell's pairs with the distance and the margin over the limit in um.
A cell with an empty list shows ``none``. One line follows for every violation
and every error, and the last line counts them. The command exits with 1 when
there is any violation or error, and with 0 otherwise.

.. list-table::
   :header-rows: 1

   * - line begins with
     - printed when
   * - ``STRIKE.1 violation:``
     - a pair is closer than the limit. The line names the cell, the pair,
       the distance, the shortfall and the nearest point on each net's
       diffusion.
   * - ``STRIKE.1 error:``
     - the check cannot run for a cell. The GDS or the schematic is missing
       or cannot be read, the GDS holds another top cell, the cell has no
       pair list or a malformed one, the layout does not match its schematic,
       or a protected net is not in the schematic, was matched only by a
       guess, or has no source or drain diffusion.

Only a violation prints ``STRIKE.1 violation``, so a fault can look for that
text alone.

Results
-------

The flip-flop's figures below come from ``make check-strike`` in the CI run
of commit dc11089, the divider's from ``make check-strike`` in the CI run of
commit 862a132, which gave the same flip-flop figures, and the prescaler's
from ``make check-strike`` in the CI run of commit 42f3e0b, and the CML divider's from
``make check-strike`` in the CI run of commit 12be2c0. Every cell matched its
schematic and every protected net had diffusion. clad_tap_1, clad_fill_1 and
clad_fill_2 have no pairs.

.. list-table::
   :header-rows: 1

   * - cell
     - pair
     - reason
     - distance (um)
     - margin (um)
   * - clad_tspcdff_1
     - X, XB
     - X and its inverter XB close the keeper loop that holds X low while CLK
       and Y are high.
     - 2.130
     - 0.130
   * - clad_tspcdff_1
     - Y, YB
     - Y and its inverter YB close the keeper loop that holds Y at either
       level while CLK is high.
     - 2.080
     - 0.080
   * - clad_tspcdff_1
     - QB, Q
     - QB and the output Q close the keeper loop that stores the state while
       CLK is low.
     - 2.080
     - 0.080
   * - clad_tspcdff_1
     - X, Y
     - A strike that raises X and lowers Y while CLK is high passes a wrong
       value to the output stage.
     - 3.725
     - 1.725
   * - clad_tspcdiv2_1
     - X, XB
     - X and its inverter XB close the keeper loop that holds X low while CLK
       is high.
     - 2.010
     - 0.010
   * - clad_tspcdiv2_1
     - Y, YB
     - as for the flip-flop
     - 2.000
     - 0.000
   * - clad_tspcdiv2_1
     - QB, Q
     - as for the flip-flop
     - 2.000
     - 0.000
   * - clad_tspcdiv2_1
     - X, Y
     - as for the flip-flop
     - 3.745
     - 1.745
   * - clad_dmp23_1
     - X1, XB1 and X2, XB2
     - as for the divider, for each register
     - 2.205
     - 0.205
   * - clad_dmp23_1
     - Y1, YB1 and Y2, YB2
     - as for the flip-flop, for each register
     - 2.000
     - 0.000
   * - clad_dmp23_1
     - AB, A and QB, Q
     - AB and A, and QB and Q, close the keeper loops that store each register
       while CLK is low.
     - 2.000
     - 0.000
   * - clad_dmp23_1
     - X1, Y1 and X2, Y2
     - as for the flip-flop, for each register
     - 3.940
     - 1.940
   * - clad_cmldiv2_1
     - MP, SP and MN, SN
     - Each pair is equal while CLK is low, when the slave copies the holding
       master, so a strike that pulls both down leaves the slave agreeing with
       the struck master and the phase flips.
     - 3.155
     - 1.155

The first layout of the flip-flop broke the rule on all four pairs, with
0.210, 1.120, 1.120 and 1.805 um in the same order. X ended the stage 1
chains next to XB at the start of the stage 2 chains, and Y and YB, like QB
and Q, shared a chain with only a keeper node and a rail node between them.
The redrawn cell starts stage 2 four sites further right, and gives the rail
node between Y and YB, and the one between QB and Q, 0.96 um of extra
diffusion in both bands. The cell grew from 24 to 32 sites. The clad_tspcdff_1
document gives the cost in area and timing.

The fault ``strike_pair`` in ``signoff/clad.toml`` takes the extra diffusion
out between Y and YB. The patched cell still passes the kit's DRC and LVS,
and ``make check-strike`` then reports
``STRIKE.1 violation: clad_tspcdff_1 pair Y, YB is 1.120 um apart``.

Tests
-----

``tests/test_strike.py`` draws two inverters on the row template with the
project's generator, with the case and its schematic in
``tests/cases/strike``. Their outputs Y1 and Y2 are the protected pair, drawn
a chosen distance apart in each band.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - outputs 1.995 um apart
     - a violation, with a margin of -0.005 um
   * - outputs 2.000 and 2.005 um apart
     - no violation
   * - 1.995 um in one band and 2.5 um in the other, both ways round, and the
       pair named in both orders
     - 1.995 um, from the nearer band
   * - pieces at unequal distances, listed in both orders, pieces diagonal
       to each other and pieces that touch
     - the least distance, Euclidean, and zero for touching pieces
   * - a gate-only net in a pair, and a net missing from the schematic
     - an error naming the net
   * - no pair list, a malformed one, and an empty one
     - an error for the first two, none for the empty list
   * - a missing, unreadable or misnamed GDS, and a missing or unreadable
       schematic
     - an error naming the cell and the file
   * - a schematic with a gate moved to another net or another width, and a
       layout without labels
     - an error saying that the layout does not match
   * - the outputs unlabelled, with a schematic that makes them
       interchangeable
     - an error for each output, since only a guess could name it
   * - the command line on a violation, a clean cell and a missing GDS
     - ``STRIKE.1 violation`` printed for the violation only, with the exit
       status and the report as above

The same file checks that every cell of the library has a pair list, and that
the flip-flop, drawn afresh, matches its schematic with diffusion on every
protected net. It does not hold the flip-flop to the limit.

Not checked
-----------

* Pairs that span two cells, such as nets of neighbours in a row, and nets
  outside a cell's pair list.
* Charge collected by wells, taps, gate poly or metal. Only source and drain
  diffusion is measured.
* The value of the limit. The critical charge study strikes each pair with
  its charge split between the two nets, but cannot relate the charge to a
  distance. It strikes the pairs of clad_cmldiv2_1 only in the state where
  both nets are high, since a strike on those nets can only pull them down.
* Layers outside the table above. The match reads no marker layers, no
  thick gate oxide, no nSD block and no metal above Metal2, and reads the
  ports only from text on 8/25, not from the pin layer 8/2. Every transistor
  is taken as a low-voltage device.
* The match is not signoff's LVS, which remains the check of record. It
  exists only to name the nets.
