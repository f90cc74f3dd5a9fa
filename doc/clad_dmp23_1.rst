clad_dmp23_1
============

clad_dmp23_1 is a 2/3 dual-modulus prescaler. It divides CLK by 3 while MC is
high and by 2 while MC is low, and Q changes at rising edges of CLK only. The
cell is static at either clock level, so it holds its state and draws only
leakage while the clock is stopped high or low.

Design
------

The cell holds two positive-edge TSPC registers, each the register of
clad_tspcdiv2_1 with its first stage replaced, after the TSPC and E-TSPC 2/3
prescalers of the overview Low-Power Silicon-Based Frequency Dividers: An
Overview (section 4). Register 1 holds A and register 2 holds B, and Q is B.
At each rising edge of CLK the registers take

.. list-table::
   :header-rows: 1

   * - Register
     - Next state
     - First stage while CLK is low
   * - 1
     - A = B and MC
     - X1 is not (S and MC)
   * - 2
     - B = not A and not B
     - X2 is not (AB and QB)

The mode gate is merged into the first stage of register 1 and the NOR into
that of register 2, as in the E-TSPC prescalers, but each first stage is a
complementary gate whose pull-up runs through a CLK device, so no path is
ratioed and the cell keeps the standby rule of the TSPC cells. Both first
stages have two parallel PMOS into a node c, the CLK PMOS from c to X, and
two series NMOS from X to VSS. While MC is low register 1 takes 0 at every
edge, so it stays at 0 and only register 2 toggles.

The cell has 58 transistors, all of them the kit's 1.2 V devices
``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the minimum length of 0.13 um. The
schematic is ``cells/clad_dmp23_1.spice``.

A TSPC first stage gives X as the inverse of a function that rises with each
of its inputs. ``tests/test_dmp23_logic.py`` tries every such pair of
functions of AB, QB, MC and the inverse of MC, and none of them divides by 3
with MC high and by 2 with MC low, so one true state bit must pass through an
inverter. Here that is S, a separate inverter of QB, which runs the length
of the cell to register 1. Q has an inverter of its own, which also gates
register 2's stage 3 keepers, so a load on Q does not slow the mode gate.

Stages 2 and 3 of both registers, and their keepers, are those of
clad_tspcdiv2_1. Each first stage keeps X high while CLK is high through a
PMOS gated by XB from X back to c, so the keeper conducts only while the
pull-up network does and meets no pull-down. X is kept low by a CLK NMOS and
an XB NMOS in series, as in the divider.

State table
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - MC
     - State
     - Next state
   * - 1
     - 00
     - 01
   * - 1
     - 01
     - 10
   * - 1
     - 10
     - 00
   * - 1
     - 11
     - 10
   * - 0
     - 00
     - 01
   * - 0
     - 01
     - 00
   * - 0
     - 10
     - 00
   * - 0
     - 11
     - 00

States are written AB. While MC is high the cell runs the loop 00, 01, 10,
and Q is high for one input period in three. While MC is low it runs the
loop 00, 01, and Q is high for one input period in two. State 11 is in
neither loop and goes to 10 while MC is high and to 00 while MC is low,
and state 10 goes to 00 while MC is low, so every state reaches its loop at
the first rising edge.

MC is read at the rising edge that leaves state 01, where Q is high. That
edge takes Q low either way. With MC high the cell goes to 10 and Q stays
low at the next edge, and with MC low it goes to 00 and Q rises at the next
edge. MC is not read at any other edge, so a change of MC takes effect
within one output period.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock
   * - MC
     - input
     - mode, divide by 3 while high and by 2 while low
   * - Q
     - output
     - CLK divided by 3 or 2, rising at the edge that enters state 01
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - 0 V

Normal operation
~~~~~~~~~~~~~~~~

While CLK is low, each first stage drives its X to the inverse of its two
inputs, and Y1 and Y2 are precharged high. Stage 3 of each register holds AB
or QB through its keepers. At the rising edge each register's stage 2 pulls
its Y low where X is high, and stage 3 drives AB or QB to the inverse of Y.
A, S and Q follow as inverters. The first stages then see the new state, but
their pull-ups wait for CLK to fall, and a pull-down that turns on while CLK
is high only lowers X after Y has been decided.

Devices
~~~~~~~

Every keeper and keeper inverter not listed is drawn at the least width of
0.15 um. Register 2's devices carry register 1's numbers plus 20, except that
the inputs of its first stage end in A and B, for AB and QB, and its output
inverter is MP32 and MN34.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - Gate
     - Role
   * - MP1M, MP1S
     - 1.2
     - MC, S
     - register 1, stage 1 pull-up into c1
   * - MP2
     - 1.5
     - CLK
     - register 1, stage 1 clock device from c1 to X1
   * - MN1M, MN1S
     - 0.6
     - MC, S
     - register 1, stage 1 pull-down
   * - MP3
     - 0.45
     - XB1
     - X1 high keeper from X1 to c1
   * - MN2, MN4
     - 0.15
     - CLK, XB1
     - X1 low keeper
   * - MP4, MN5
     - 0.45, 0.3
     - X1
     - XB1 inverter, which gates X1's keepers
   * - MP5
     - 0.46
     - CLK
     - Y1 precharge
   * - MN6, MN8A
     - 0.6, 0.78
     - X1, CLK
     - Y1 evaluation
   * - MP9
     - 1.17
     - Y1
     - stage 3 pull-up of AB
   * - MN10, MN11A
     - 0.78
     - CLK, Y1
     - stage 3 pull-down of AB
   * - MP12, MN13
     - 0.45, 0.3
     - AB
     - inverter driving A, which gates AB's keepers
   * - MP21A, MP21B
     - 1.2
     - AB, QB
     - register 2, stage 1 pull-up into c2
   * - MN21A, MN21B
     - 0.6
     - AB, QB
     - register 2, stage 1 pull-down
   * - MP23
     - 0.45
     - XB2
     - X2 high keeper from X2 to c2
   * - MP29, MN30, MN31A
     - 1.17, 0.78, 0.78
     - Y2, CLK, Y2
     - stage 3 of QB
   * - MP32, MN34
     - 0.9, 0.6
     - QB
     - output inverter driving Q, which gates QB's keepers
   * - MP33, MN33
     - 1.5, 1.0
     - QB
     - inverter driving S to register 1

The high keepers MP3 and MP23 are 0.45 um wide so that the contact of the
node c beside them clears the gate pads of the upper gate row (M1.b). Their
strength does not matter to the margins below, which the first stage's own
switching threshold sets.

Stopped clock
-------------

The table lists each node that the classic register leaves floating, the
devices that keep it here and the driver that overwrites them when the
register moves on. ``python benches/run_keepers.py --cell clad_dmp23_1``
measures each keeper against its driver with the deck
``benches/dmp23_keepers.sp``, in the manner of the divider's, and the margins
below come from its run on commit 42f3e0b. Each X high row gives the lesser
of two sweeps, with either input rising last.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Floats in the classic register while
     - Kept by
     - Overwritten by
     - Margin, typ_1p20V_25C (V)
     - Margin, slow_1p08V_125C (V)
   * - X1
     - low
     - CLK is high and MC or S is low
     - MN2 and MN4
     - MP2 with MP1M or MP1S as CLK falls
     - 0.670
     - 0.614
   * - X1
     - high
     - CLK is high, until MC and S are both high
     - MP3 with MP1S or MP1M
     - MN1M and MN1S as the later of MC and S rises
     - 0.577
     - 0.519
   * - Y1
     - low
     - CLK is high and X1 is low
     - MN8B and MN7
     - MP5 as CLK falls
     - 0.612
     - 0.562
   * - Y1
     - high
     - CLK is high and X1 is low
     - MP7 and MP6
     - MN6 and MN8A at the next rising edge, after X1 has risen
     - 0.673
     - 0.616
   * - AB
     - high
     - CLK is low
     - MP11 and MP10
     - MN10 and MN11A as CLK rises
     - 0.688
     - 0.630
   * - AB
     - low
     - CLK is low
     - MN11B and MN12
     - MP9 as Y1 falls
     - 0.666
     - 0.608

Register 2's devices match register 1's, so X2, Y2 and QB have the same
margins as X1, Y1 and AB, with MN22 and MN24, MP23, MN28B and MN27, MP27 and
MP26, MP31 and MP30, and MN31B and MN32 as their keepers. The X high margins
are set by the first stage's switching threshold, since the keeper's path
runs through the pull-up device of the input that rises, so widening MP3
barely moves them.

``tests/test_dmp23_circuit.py`` runs the schematic at slow_1p08V_125C and
stops the clock after one to six level changes with MC high and one to four
with MC low, so that every state of each loop is held at each clock level,
and holds state 11 with CLK low at either MC level. In every run each
storage net and its inverter is within 10% of a rail before the hold and
moves by less than 10% of VDD over 100 us, and the state read from AB and Q
follows the state table. The same test without MN2 and MN4 sees X1 leave its
level while CLK is stopped high after S has fallen.

Layout
------

The cell is 64 sites wide, 30.72 um by 6.30 um, 193.54 um2.
``clad/cells/dmp23.py`` places register 1 on the left and register 2 on the
right, each as stage 1, the XB inverter with stage 2 and the YB inverter,
then stage 3 with its inverter, and ends with the S inverter. The devices
face the gate rows, as in clad_tspcdiv2_1, and register 1's stages 2 and 3
have the divider's chains.

Each first stage lines up its CLK, X and first input columns in both bands,
so that each is one Metal1 jumper across the channel. Node c appears twice in
the PMOS chain, once between the two pull-up devices and the CLK device and
once beside the keeper, and a Metal1 bridge over the PMOS devices joins the
two, so that c takes no channel track.

.. list-table::
   :header-rows: 1

   * - Net
     - Metal2 track (um)
   * - CLK
     - 1.56
   * - XB1
     - 2.00
   * - Y1, Y2
     - 2.44
   * - S
     - 2.875
   * - QB
     - 3.75

The generator fixes these tracks and leaves the rest to its channel router.
S crosses the whole cell, and its PMOS gate in register 1 lies over XB1's
NMOS gate, so S keeps two tracks above XB1. QB switches against S and Y2
against QB, so neither lies beside the other, and Y1 and Y2 keep off the
track beside CLK. On the first layout, which left every track to the router,
S and QB ran side by side across register 2 and coupled by 3.46 fF.

The cell is wider than the block's 20 um tap pitch, so each of its three
inner strip contacts, at x = 9.845, 14.55 and 24.245 um, carries a Metal1 bar
to its rail, as those of clad_tap_1 do. The cell then ties its own strips
and stands between taps in the block, whose tap rule counts these bars (the
Routed block document, section Tap rule).

CLK and MC have their pins below the first stage's NMOS gates, over the NMOS
band, each reaching two crossings of the block flow's tracks. Q runs the
height of the cell at the output drains, on a vertical track of the block
flow.

Protected pairs
~~~~~~~~~~~~~~~

``clad/cells/dmp23.py`` lists the divider's pairs for each register. STRIKE.1
keeps each pair's drain diffusions 2.0 um apart.

.. list-table::
   :header-rows: 1

   * - Pair
     - Reason
     - Distance (um)
   * - X1, XB1 and X2, XB2
     - the keeper loops that hold X while CLK is high
     - 2.205
   * - Y1, YB1 and Y2, YB2
     - the keeper loop that holds Y at either level while CLK is high
     - 2.000
   * - AB, A and QB, Q
     - the keeper loop that stores the register while CLK is low
     - 2.000
   * - X1, Y1 and X2, Y2
     - a strike raising X and lowering Y while CLK is high passes a wrong value to stage 3
     - 3.940

The distances come from ``make check-strike`` in the CI run of commit
42f3e0b.

Speed and energy
----------------

The speed bench (``clad/speed.py``, the document Studies, section Speed and
energy) ties MC high, clocks the cell through a kit sg13g2_buf_4 and loads Q
with one kit sg13g2_inv_1, and judges division by 3. The extracted figures
come from the speed bench in the CI run of commit 42f3e0b.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - highest frequency dividing by 3, schematic (GHz)
     - 4.506
     - 2.768
   * - highest frequency dividing by 3, extracted (GHz)
     - 2.89
     - 1.775
   * - loss to wiring and diffusion
     - 36%
     - 36%
   * - energy per input cycle at 1 GHz, extracted (fJ)
     - 81.54
     - 65.84

The schematic figures come from ``python -m clad.speed`` run on commit
42f3e0b with ``SIGNOFF_NETLIST`` set to the speed bench's netlist with the
prescaler's schematic in place of its extracted cell, at both corners.

The specification's row fmax_dmp23 asks for at least 2.0 GHz dividing by 3
at both corners, and the extracted cell misses it at slow_1p08V_125C by 11%.
The row stands in ``signoff/pending`` with its figure. The schematic divides
by 3 at 2.77 GHz at the slow corner, above the 2.60 GHz that 2.0 GHz and the
divider's 23% loss ask for, but the prescaler loses 36%, about as the
flip-flop does.

The loss is the cross-register path that division by 3 adds. At the edge
that leaves state 01, QB rises late in the high phase, S must then fall
through the inverter and the wire across the cell, and X1 can rise only once
CLK is low again, all before the next edge. In divide-by-2 mode register 1
stays at 0 and that path is idle.

The changes below were tried on the extracted cell at slow_1p08V_125C with a
scratch script, not kept in the repository, that drives CLK through the kit
sg13g2_buf_4 and loads Q with one sg13g2_inv_1 as the speed bench does, and
bisects from 1 GHz to 4 GHz in six steps, a resolution of 2.3%.

.. list-table::
   :header-rows: 1

   * - Layout and circuit
     - Divides by 3 up to (GHz)
   * - first layout, every channel track left to the router, S gating QB's keepers, S inverter 0.6 and 0.4 um
     - 1.58
   * - S on a Metal2 track of its own above the PMOS devices
     - 1.72
   * - the same, with an ideal clock of 20 ps edges in place of the buffer
     - 1.87
   * - Q gating QB's keepers, S inverter 1.5 and 1.0 um, tracks left to the router
     - 1.72
   * - the same, with the fixed tracks of this document
     - 1.76

The track above the PMOS devices put S's stubs beside the rail straps and
the c contacts of register 1's first stage (M1.b), so it was not kept. On a
model of the schematic with each net's extracted wiring capacitance lumped
onto it, sizing the stage 1, stage 3 and inverter devices raised the figure
by at most 11%, to about 1.83 GHz. Reaching 2.0 GHz needs a shorter
cross-register path, for example a floorplan that folds the two registers so
that S stays short, and is left open with the row.

Timing
------

``lib/`` holds the cell at both corners from the project's characteriser,
run on the extracted netlist (the document Characterisation, section
Prescaler). MC's setup and hold are taken at the edge that leaves state 01,
the only one at which MC matters. The figures below are those of the
committed Liberty, which ``make views`` wrote for commit ea3e560. At a CLK
slew of 0.04 ns into 4 fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q rise (ps)
     - 152.1
     - 237.5
   * - CLK to Q fall (ps)
     - 209.1
     - 331.7
   * - least CLK high phase at 0.01 ns slew (ps)
     - 131.4
     - 215.3
   * - least CLK low phase at 0.01 ns slew (ps)
     - 209.1
     - 332.5
   * - least CLK period, ``min_period`` (ps)
     - 361.0
     - 572.7
   * - greatest MC setup over the table (ps)
     - 374.6
     - 538.4
   * - greatest MC hold over the table (ps)
     - 200.7
     - 304.0
   * - CLK capacitance (fF)
     - 21.86
     - 21.48
   * - MC capacitance (fF)
     - 2.86
     - 2.76
   * - leakage, mean of the twelve states (pW)
     - 595.2
     - 2880.5

The high width is the least high phase at which the cell still divides on
a steady clock whose low phase is the low width, which is wider than a
single pulse needs, and ``min_period`` is the greatest sum of the two widths
over the slews of their index (the document Characterisation, section
Steady clock and period). The extracted cell divides by 3 and by 2 on the
steady clocks at the least period that STA then accepts, as
``tests/test_dmp23_steady_clock.py`` runs them. CLK drives both registers,
so its capacitance is about twice the divider's. The Liberty states the next
state as a statetable on CLK and MC, and Q's function is the state of
register 2. signoff's arcs check does not simulate MC's setup and hold,
because from state 01 Q falls whichever MC is taken.

Critical charge
---------------

The critical charge study (the document Studies, section 2/3 prescaler)
strikes the extracted cell at slow_1p08V_125C with MC high. An upset is a
change of Q's edge count over four output periods after the strike, or a
runt on Q. In the CI run of commit 42f3e0b the least was 11.74 fC, on X1
while high in state 10, struck 5 ps before the edge, with the greatest calm
charge below it at 11.72 fC. That is 1.756 times the kit sg13g2_dfrbpq_1's
least of 6.686 fC, so the row qcrit_dmp23_vs_kit holds.

.. list-table::
   :header-rows: 1

   * - Target
     - Least critical charge (fC)
     - State
   * - X1 high
     - 11.74
     - 10
   * - X1 low
     - 17.19
     - 01
   * - XB2 high
     - 54.03
     - 00
   * - X1 and XB1, high and low, charge split
     - 11.53
     - 10
   * - X1 and Y1, low and high, charge split
     - 14.55
     - 01
   * - X1 and XB1, low and high, charge split
     - 36.9
     - 01
   * - AB and A, low and high, charge split
     - 77.5
     - 10

Every other net and pair was not upset at 100 fC at the six strike times.
The X1 and XB1 pair upsets with 11.53 fC split between the two nets, 2% less
than X1 alone. The ratio row reads single nets, as the study's figures do.

On the schematic the least was 5.84 fC, on XB2 while high in state 00, 0.874
times the kit's. A strike that pulls XB2 low turns on the high keeper MP23,
which joins X2 to the node c2 of the idle pull-up network, and the charge
that c2 holds lifts X2 before the edge. The XB inverters were then widened
from 0.15 um to 0.45 um (PMOS) and 0.3 um (NMOS), which restores XB before
the edge, and the schematic's XB2 high rose to 15.7 fC and XB1 low was no
longer upset at 100 fC.

Recovery
--------

The recovery bench (the document Studies, section Prescaler recovery)
starts the extracted cell in each of its four states at both MC levels. In
the CI run of commit 42f3e0b, at both corners state 11 reaches its loop after one cycle with MC high, states
10 and 11 after one cycle with MC low, and every other start is already in
its loop, so ``cycles_max`` is 1 against the specification's 3. For state 11
with MC high the waveform and the state table both give one cycle. The fault
``prescaler_self_loop`` maps state 11 to itself, and the bench then reports
13 cycles, one more than its run, so the row fails and signoff's faults
check counts the fault as caught.
