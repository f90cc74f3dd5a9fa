clad_tspcdiv2_1
===============

clad_tspcdiv2_1 divides its clock by two. Q toggles at each rising edge of
CLK, so it runs at half the clock frequency with about half duty. The cell is
static at either clock level, so it holds its state and draws only leakage
while the clock is stopped high or low.

Design
------

The cell is the TSPC register of the overview Low-Power Silicon-Based
Frequency Dividers: An Overview (section 4, Figure 13) with QB fed back to its
first stage, an output inverter, and a keeper on every node that the classic
register leaves floating. It has 27 transistors, all of them the kit's 1.2 V
devices ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the minimum length of
0.13 um. The schematic is ``cells/clad_tspcdiv2_1.spice``.

Stage 1 drives X, the inverse of QB, while CLK is low. Stage 2 precharges Y
high while CLK is low and pulls it low at the rising edge when X is high.
Stage 3 drives QB, the inverse of Y, while CLK is high, and the output
inverter drives Q from QB. Each rising edge therefore sets QB to the inverse
of its previous value.

The register is that of clad_tspcdff_1 with D tied to QB. X is high at a
rising edge only when QB is low, so the output stage cannot pull a high QB
down before Y falls, and the flip-flop's MN14 has nothing to prevent. The
keeper that holds X low is a stack of a CLK device and an XB device, because
nothing drives X high while CLK is high.

X is high while CLK is high only until QB rises and MN1 pulls it low, so the
register would not need a keeper at that level. The cell has one all the
same, MP13 and MP3, gated by XB and QB. A strike that pulls X low just before
a rising edge would otherwise leave X low once MP2 turns off, Y would not
fall and the divider would miss a toggle. With the keeper, X recovers while
CLK is high and the toggle is only late. Without it, the cell's least
critical charge was 4.61 fC at X in the CI run of commit 862a132, 0.685 times
the kit flip-flop's, and the section Critical charge gives the figure with
it. MP3 turns off as QB rises, so the keeper never meets MN1.

The classic register with keepers reached the speed row once it was sized on
its extracted netlist, so no other static single-phase topology was taken.
Every keeper and keeper inverter is drawn at the least width of 0.15 um. The
clock and evaluation devices were sized by coordinate search on the extracted
netlist with the speed bench's load, which widened the stage 1 pull-up (MP1
and MP2), the stage 3 pull-down (MN10 and MN11A) and MP9, and narrowed MN1.
That search was a scratch script, not kept in the repository, and its result
is the widths in the table below.

Normal operation
~~~~~~~~~~~~~~~~

While CLK is low, MP1 with MP2 and MN1 drive X to the inverse of QB, and MP5
holds Y high. MN10 is off and MP9 is off once Y is high, so stage 3 holds QB
through its keepers. When CLK rises with QB low, X is high, MN6 and MN8A pull
Y low, MP9 pulls QB high, Q falls, and MN1 then pulls X low. When CLK rises
with QB high, X is low, Y stays high, MN10 and MN11A pull QB low, and Q
rises. X then stays low, held by MN2 and MN4, until CLK falls.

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
   * - Q
     - output
     - CLK divided by two, toggling at each rising edge
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - 0 V

The cell has no reset. signoff's logic check and the Verilog model start it
with QB high and Q low.

Devices
~~~~~~~

Every device has L = 0.13 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Gate
     - Role
   * - MP1
     - sg13_lv_pmos
     - 1.85
     - QB
     - stage 1 pull-up, QB device
   * - MP2
     - sg13_lv_pmos
     - 1.52
     - CLK
     - stage 1 pull-up, clock device
   * - MN1
     - sg13_lv_nmos
     - 0.46
     - QB
     - stage 1 pull-down
   * - MP13
     - sg13_lv_pmos
     - 0.15
     - XB
     - X high keeper, feedback device
   * - MP3
     - sg13_lv_pmos
     - 0.15
     - QB
     - X high keeper, off once QB rises
   * - MN2
     - sg13_lv_nmos
     - 0.15
     - CLK
     - X low keeper, clock device
   * - MN4
     - sg13_lv_nmos
     - 0.15
     - XB
     - X low keeper, feedback device
   * - MP4, MN5
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.15
     - X
     - XB inverter
   * - MP5
     - sg13_lv_pmos
     - 0.46
     - CLK
     - Y precharge
   * - MN6
     - sg13_lv_nmos
     - 0.6
     - X
     - Y evaluation, X device
   * - MN8A
     - sg13_lv_nmos
     - 0.78
     - CLK
     - Y evaluation, clock device
   * - MN8B
     - sg13_lv_nmos
     - 0.15
     - CLK
     - Y low keeper, clock device
   * - MN7
     - sg13_lv_nmos
     - 0.15
     - YB
     - Y low keeper, feedback device
   * - MP7
     - sg13_lv_pmos
     - 0.15
     - YB
     - Y high keeper, feedback device
   * - MP6
     - sg13_lv_pmos
     - 0.15
     - X
     - Y high keeper, off while X is high
   * - MP8, MN9
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.15
     - Y
     - YB inverter
   * - MP9
     - sg13_lv_pmos
     - 1.17
     - Y
     - stage 3 pull-up
   * - MN10
     - sg13_lv_nmos
     - 0.78
     - CLK
     - stage 3 pull-down, clock device
   * - MN11A
     - sg13_lv_nmos
     - 0.78
     - Y
     - stage 3 pull-down, Y device
   * - MN11B
     - sg13_lv_nmos
     - 0.15
     - Y
     - QB low keeper, Y device
   * - MN12
     - sg13_lv_nmos
     - 0.15
     - Q
     - QB low keeper, feedback device
   * - MP11
     - sg13_lv_pmos
     - 0.15
     - Q
     - QB high keeper, feedback device
   * - MP10
     - sg13_lv_pmos
     - 0.15
     - CLK
     - QB high keeper, clock device
   * - MP12
     - sg13_lv_pmos
     - 0.9
     - QB
     - output inverter
   * - MN13
     - sg13_lv_nmos
     - 0.6
     - QB
     - output inverter

Stopped clock
-------------

The table lists each node that the classic register leaves floating, the
device that keeps it here and the driver that overwrites that device when
the register moves on.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Floats in the classic register while
     - Kept by
     - Overwritten by
   * - X
     - low
     - CLK is high and QB is low
     - MN2 and MN4
     - MP1 and MP2 as CLK falls
   * - X
     - high
     - CLK is high, until QB rises
     - MP13 and MP3
     - MN1 as QB rises
   * - Y
     - low
     - CLK is high and X is low
     - MN8B and MN7
     - MP5 as CLK falls
   * - Y
     - high
     - CLK is high and X is low
     - MP7 and MP6
     - MN6 and MN8A at the next rising edge, after X has risen
   * - QB
     - high
     - CLK is low
     - MP11 and MP10
     - MN10 and MN11A as CLK rises
   * - QB
     - low
     - CLK is low
     - MN12 and MN11B
     - MP9 as Y falls

``python benches/run_keepers.py`` measures each keeper against its driver
with the deck ``benches/tspcdiv2_keepers.sp``, in the manner of the
flip-flop's. The deck copies the schematic's device lines, drives the
keeper's feedback gate from a source so that the keeper stays on, and sweeps
the driver's input in 1 mV steps. The margin is the distance from the input
level at which the kept node crosses VDD/2 to the rail that the input settles
at.

.. list-table::
   :header-rows: 1

   * - Keeper
     - Swept input
     - Margin, typ_1p20V_25C (V)
     - Margin, slow_1p08V_125C (V)
   * - X low, MN2 and MN4
     - CLK falling
     - 0.674
     - 0.616
   * - Y low, MN8B and MN7
     - CLK falling
     - 0.612
     - 0.562
   * - Y high, MP7 and MP6
     - X rising
     - 0.673
     - 0.616
   * - QB high, MP11 and MP10
     - CLK rising
     - 0.688
     - 0.630
   * - QB low, MN11B and MN12
     - Y falling
     - 0.666
     - 0.608
   * - X high, MP13 and MP3
     - QB rising
     - 0.661
     - 0.604

Every keeper stack shares an input with its driver, as in the flip-flop, so
the driver always wins by a wide margin.

``tests/test_tspcdiv2_circuit.py`` runs the schematic at
slow_1p08V_125C and stops the clock after one to four edges, so that it is
held twice at each level and in each state. In every run each of Q, QB, X,
XB, Y and YB is within 10% of a rail before the hold and moves by less than
10% of VDD over 100 us. The same test on a copy without MN2 and MN4 sees X
leave its level, so the hold can fail.

Layout
------

The cell is 30 sites wide, 14.40 um by 6.30 um, 90.72 um2.
``clad/cells/tspcdiv2.py`` places stage 1 on the left with the X high keeper
at the start of its PMOS chain, then the XB inverter, stage 2 and the YB
inverter, then stage 3 and the output inverter. Every
column of an NMOS and a PMOS gate on the same net is joined by one Metal1
jumper.

Unlike the flip-flop, the cell draws its devices against the gate rows rather
than the rails (``facing="channel"`` in ``clad/layout.py``). The drains then
lie next to the Metal2 channel, which shortens every drain strap, while the
rail nodes reach down to the rails with one contact at their far end. A
contacted node beside a 0.15 um device gets a landing 0.30 um high for its
contact, 0.07 um from the neighbouring gate poly (Gat.d).

CLK runs on Metal2 at y = 1.56 um over the NMOS devices. The channel tracks
are fixed so that Y and QB, which switch in opposite senses at every rising
edge, lie two tracks apart with the keeper nets between them.

.. list-table::
   :header-rows: 1

   * - Net
     - Metal2 track (um)
   * - CLK
     - 1.56
   * - X
     - 2.00
   * - Y
     - 2.44
   * - XB
     - 2.875
   * - YB and Q
     - 3.31
   * - QB
     - 3.75

Protected pairs
~~~~~~~~~~~~~~~

``clad/cells/tspcdiv2.py`` lists the pairs of the flip-flop. STRIKE.1 keeps
each pair's drain diffusions 2.0 um apart, which the rail nodes between Y and
YB and between QB and Q meet with diffusion that no contact needs, and the
gap between stage 1 and the XB inverter meets for X and XB.

.. list-table::
   :header-rows: 1

   * - Pair
     - Reason
     - Distance (um)
   * - X, XB
     - the keeper loop that holds X low while CLK is high
     - 2.010
   * - Y, YB
     - the keeper loop that holds Y at either level while CLK is high
     - 2.000
   * - QB, Q
     - the keeper loop that stores the state while CLK is low
     - 2.000
   * - X, Y
     - a strike raising X and lowering Y while CLK is high passes a wrong value to stage 3
     - 3.745

The distances come from ``make check-strike`` on commit 1bb5f70.

Speed and energy
----------------

The speed bench (``clad/speed.py``, the document Studies, section Speed and
energy) clocks the cell through a kit sg13g2_buf_4 and loads Q with one kit
sg13g2_inv_1. The extracted figures come from the speed bench in the CI run
of commit 0003d89. The schematic figures come from ``python -m clad.speed``
run on the same commit with ``SIGNOFF_NETLIST`` set to a netlist of the two
cells' schematics and the kit's own cell netlist, at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - highest dividing frequency, schematic (GHz)
     - 5.907
     - 3.668
   * - highest dividing frequency, extracted (GHz)
     - 4.362
     - 2.828
   * - loss to wiring and diffusion
     - 26%
     - 23%
   * - energy per input cycle at 1 GHz, extracted (fJ)
     - 36.83
     - 29.88

The specification's row fmax_tspcdiv2 asks for at least 2.5 GHz at both
corners. The plan asked the schematic to divide at about 4.0 GHz at the slow
corner before layout, from the flip-flop's 38% loss. This schematic reaches
3.67 GHz there, short of that. The layout was drawn to lose less than the
flip-flop does, with its devices facing the channel and its tracks chosen for
the nets that switch together, and the extracted cell loses 23%.

The bisection alone put the extracted cell at 4.555 and 2.890 GHz. At 0.99
times those, 4.51 and 2.861 GHz, the cell failed to divide, so the bench
reports the highest bisection points below them, 4.362 and 2.828 GHz. The
schematic divided at every tried fraction of its bisection's result.

Timing
------

``lib/`` holds the cell at both corners from the project's characteriser,
run on the extracted netlist. At a CLK slew of 0.04 ns into 4 fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q rise (ps)
     - 137.3
     - 213.6
   * - CLK to Q fall (ps)
     - 184.1
     - 288.3
   * - least CLK high pulse at 0.01 ns slew (ps)
     - 148.7
     - 240.0
   * - least CLK low pulse at 0.01 ns slew (ps)
     - 175.8
     - 280.7
   * - CLK capacitance (fF)
     - 10.28
     - 10.11
   * - leakage, mean of the four states (pW)
     - 235.6
     - 1302.6

The Liberty models the cell as a flip-flop whose next state is the inverse of
its state. Each rising edge toggles Q, so the energy of that edge is given
with Q's transitions, and CLK's rising energy is written as zero.

Critical charge
---------------

The critical charge study (the document Studies, section Critical charge)
strikes the extracted cell at slow_1p08V_125C. An upset is a change of Q's
edge count over four output periods after the strike. In the CI run of commit
0003d89 the least was 6.743 fC, on X with Q at 1, struck 5 ps before the
edge, with the greatest calm charge below it at 6.732 fC. That is 1.008 times
the kit sg13g2_dfrbpq_1's least of 6.686 fC, whose calm end was 6.671 fC. The
specification's row qcrit_tspcdiv2_vs_kit asks for at least 1.0. The
divider's calm end lies above the kit's upper end, so the row holds at either
end of the two brackets, though with less than 1% to spare.

.. list-table::
   :header-rows: 1

   * - Net
     - Least critical charge (fC)
     - State
     - Ratio to the kit's least
   * - X
     - 6.743
     - Q at 1
     - 1.008
   * - Y
     - 7.374
     - Q at 0
     - 1.103
   * - Q
     - 11.03
     - Q at 1
     - 1.650
   * - XB
     - 11.74
     - Q at 1
     - 1.756
   * - YB
     - 12.09
     - Q at 0
     - 1.808
   * - QB
     - 20.64
     - Q at 1
     - 3.087

The search stepped by 5.5% before, and in the signoff run of commit 1bb5f70
it gave 7.10 fC at X against the kit's 6.73 fC, a ratio of 1.055 that was
one step of that search.

With Q at 1, QB is low and stage 1 drives X high while CLK is low. A strike
that pulls X low just before the rising edge delays Y's fall, and the X high
keeper restores X once MP2 has turned off, so the toggle comes late rather
than not at all. X and Y remain the cell's softest nodes.
