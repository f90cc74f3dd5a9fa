clad_tspcdff_1
==============

clad_tspcdff_1 is a positive-edge D flip-flop built as a true single-phase
clock (TSPC) register. Q takes the value of D at each rising edge of CLK. The
cell stays static at either clock level, so it holds its state and draws only
leakage while the clock is stopped high or low.

Design
------

The cell follows the nine-transistor TSPC register of the overview
Low-Power Silicon-Based Frequency Dividers: An Overview (section 4,
Figure 13), with a positive-edge input stage, an output inverter and a keeper
on every node that the classic register leaves floating. It has 29
transistors, all of them the kit's 1.2 V devices ``sg13_lv_nmos`` and
``sg13_lv_pmos`` at the minimum length of 0.13 um. The schematic is
``cells/clad_tspcdff_1.spice``.

The register has three stages in a row. Stage 1 drives X, the inverse of D,
while CLK is low. Stage 2 precharges Y high while CLK is low and evaluates it
at the rising edge, pulling it low when X is high. Stage 3 drives QB, the
inverse of Y, while CLK is high, and the output inverter drives Q from QB.
Q therefore equals D as sampled at the rising edge.

Two small inverters make XB from X and YB from Y for the keepers. Every
keeper is a stack with at least one series device that is switched off
whenever a driver of its node pulls the other way. A keeper therefore meets a
driver only during a clock or input transition, and never once the clock has
settled.

Normal operation
~~~~~~~~~~~~~~~~

While CLK is low, MP1A with MP2 and MN1 drive X to the inverse of D, and MP5
holds Y high. MN10 is off and MP9 turns off once Y is high, so stage 3 holds
QB through its keepers. When CLK rises, MP2 and MP5 turn off and MN8A turns on. If X is
high, MN6 and MN8A pull Y low and MP9 then pulls QB high, so Q falls. If X is
low, Y stays high and MN10, MN11A and MN14 pull QB low, so Q rises.

While CLK is high, stage 1 can still pull X low through MN1 if D rises, and
once Y has fallen MP1B and MP3 pull X high while D is low. Neither change
reaches Y, because X can rise in this phase only after Y has fallen, and Y
stays low once it has.

MN14, gated by XB, opens the QB pull-down stack while X is high. Without it,
MN10 and MN11A would pull QB down at a rising edge with X high for the short
time before Y falls, so Q would show a runt at every edge while D is low and Q
holds 0. The deck ``tests/cases/qb_dip.sp``, run on a copy of the schematic
without MN14 at slow_1p08V_125C, showed QB falling to 0.43 V and Q rising to
0.17 V with 1 fF of load. With MN14, ``tests/test_tspcdff_circuit.py`` holds
QB above 90% of VDD and Q below 10% of VDD through the same edges at both
corners.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, sampled at the rising edge of CLK
   * - CLK
     - input
     - clock
   * - Q
     - output
     - stored value
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - 0 V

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
   * - MP1A
     - sg13_lv_pmos
     - 0.9
     - D
     - stage 1 pull-up, D device
   * - MP2
     - sg13_lv_pmos
     - 0.9
     - CLK
     - stage 1 pull-up, clock device
   * - MP1B
     - sg13_lv_pmos
     - 0.3
     - D
     - X pull-up while CLK is high, D device
   * - MP3
     - sg13_lv_pmos
     - 0.3
     - Y
     - X pull-up while CLK is high, on once Y has fallen
   * - MN1
     - sg13_lv_nmos
     - 0.6
     - D
     - stage 1 pull-down
   * - MN2
     - sg13_lv_nmos
     - 0.3
     - CLK
     - X keeper, clock device
   * - MN3
     - sg13_lv_nmos
     - 0.3
     - Y
     - X keeper, Y device
   * - MN4
     - sg13_lv_nmos
     - 0.3
     - XB
     - X keeper, feedback device
   * - MP4
     - sg13_lv_pmos
     - 0.3
     - X
     - XB inverter
   * - MN5
     - sg13_lv_nmos
     - 0.3
     - X
     - XB inverter
   * - MP5
     - sg13_lv_pmos
     - 0.6
     - CLK
     - Y precharge
   * - MN6
     - sg13_lv_nmos
     - 0.6
     - X
     - Y evaluation, X device
   * - MN8A
     - sg13_lv_nmos
     - 0.6
     - CLK
     - Y evaluation, clock device
   * - MN8B
     - sg13_lv_nmos
     - 0.3
     - CLK
     - Y low keeper, clock device
   * - MN7
     - sg13_lv_nmos
     - 0.3
     - YB
     - Y low keeper, feedback device
   * - MP7
     - sg13_lv_pmos
     - 0.3
     - YB
     - Y high keeper, feedback device
   * - MP6
     - sg13_lv_pmos
     - 0.3
     - X
     - Y high keeper, X device
   * - MP8
     - sg13_lv_pmos
     - 0.3
     - Y
     - YB inverter
   * - MN9
     - sg13_lv_nmos
     - 0.3
     - Y
     - YB inverter
   * - MP9
     - sg13_lv_pmos
     - 0.9
     - Y
     - QB pull-up
   * - MN10
     - sg13_lv_nmos
     - 0.6
     - CLK
     - QB pull-down, clock device
   * - MN11A
     - sg13_lv_nmos
     - 0.6
     - Y
     - QB pull-down, Y device
   * - MN14
     - sg13_lv_nmos
     - 0.6
     - XB
     - QB pull-down, open while X is high
   * - MN12
     - sg13_lv_nmos
     - 0.3
     - Q
     - QB low keeper, feedback device
   * - MN11B
     - sg13_lv_nmos
     - 0.3
     - Y
     - QB low keeper, Y device
   * - MP11
     - sg13_lv_pmos
     - 0.3
     - Q
     - QB high keeper, feedback device
   * - MP10
     - sg13_lv_pmos
     - 0.3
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

The classic register leaves X, Y and QB floating in some states, and a
floating gate node drifts towards mid-rail while the clock is stopped. The
table below lists each such node and level with the device that keeps it
here, the driver that overwrites that device when the register moves on, and
the margin by which that driver wins at the slow corner slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Floats in the classic register while
     - Kept by
     - Overwritten by
     - Slow-corner margin (V)
   * - X
     - low
     - CLK is high and D is low, with Y high
     - MN2, MN3 and MN4
     - MP1A and MP2 as CLK falls
     - 0.588
   * - X
     - high
     - CLK is high and D is low, with Y low
     - MP1B and MP3, which drive X rather than keep it
     - MN1 as D rises
     - no contention, D turns MP1B off as it turns MN1 on
   * - Y
     - low
     - CLK is high and X is low
     - MN8B and MN7
     - MP5 as CLK falls
     - 0.568
   * - Y
     - high
     - CLK is high and X is low
     - MP7 and MP6
     - MN6 and MN8A as X rises
     - 0.595
   * - QB
     - high
     - CLK is low
     - MP11 and MP10
     - MN10, MN11A and MN14 as CLK rises, with Y and XB high
     - 0.592
   * - QB
     - low
     - CLK is low
     - MN12 and MN11B
     - MP9 as Y falls
     - 0.586

The margins come from ``python benches/run_keepers.py``, which runs the deck
``benches/tspcdff_keepers.sp`` on copies of the schematic's device lines at
both corners. Each case drives the keeper's feedback gate (XB, YB or Q) from
a source, which breaks its loop and holds the keeper on, and sweeps the
driver's input in 1 mV steps. The switching level is the input voltage at
which the kept node crosses VDD/2. The margin is the distance from that level
to the rail that the swept input settles at, VSS for a falling input and VDD
for a rising one. A keeper that the driver could not overwrite within the
input's swing would leave a margin of zero or less, and the script fails on
it.

.. list-table::
   :header-rows: 1

   * - Keeper
     - Swept input
     - Switching level, typ_1p20V_25C (V)
     - Switching level, slow_1p08V_125C (V)
   * - X low, MN2, MN3 and MN4
     - CLK falling
     - 0.650
     - 0.588
   * - Y low, MN8B and MN7
     - CLK falling
     - 0.628
     - 0.568
   * - Y high, MP7 and MP6
     - X rising
     - 0.537
     - 0.485
   * - QB high, MP11 and MP10
     - CLK rising
     - 0.541
     - 0.488
   * - QB low, MN12 and MN11B
     - Y falling
     - 0.646
     - 0.586
   * - reference, the output inverter MP12 and MN13
     - QB rising
     - 0.606
     - 0.547

Each keeper stack holds a device gated by the same input as the driver, so
the keeper weakens as the driver strengthens, and every switching level lies
within 0.07 V of the reference inverter's threshold. The Y-high and QB-high
cases are alike, two 0.3 um PMOS devices against a stack of 0.6 um NMOS
devices with the swept input on the device at the node, and the third NMOS in
the QB stack, MN14, raises its level by 3 mV. ``tests/test_keepers.py`` repeats the QB-high case at the slow
corner as a transient with CLK ramped over 1 us, and requires the CLK level
at which QB crosses VDD/2 to agree with the DC sweep within 20 mV.

Protected pairs
---------------

These are the pairs listed in ``clad/cells/tspcdff.py``, for the strike
spacing rule STRIKE.1.

.. list-table::
   :header-rows: 1

   * - Nodes
     - Reason
   * - X, XB
     - X and its inverter XB close the keeper loop that holds X low while CLK
       and Y are high.
   * - Y, YB
     - Y and its inverter YB close the keeper loop that holds Y at either
       level while CLK is high.
   * - QB, Q
     - QB and the output Q close the keeper loop that stores the state while
       CLK is low.
   * - X, Y
     - A strike that raises X and lowers Y while CLK is high passes a wrong
       value to the output stage.

Critical charge
---------------

The critical charge study, described in Studies and benches, section Critical
charge, strikes every inner net and Q of the extracted cell in both stored
states at slow_1p08V_125C, and the kit's sg13g2_dfrbpq_1 on the same bench.
Each search closes its bracket until the least charge seen to upset is at
most 0.25% above the greatest charge seen calm. The figures below come from
the qcrit bench in the CI run of commit 0003d89.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - least critical charge, clad_tspcdff_1
     - 7.159 fC, QB with Q at 0, calm at 7.145 fC
   * - least critical charge, sg13g2_dfrbpq_1
     - 6.686 fC, net6 with Q at 1, calm at 6.671 fC
   * - ratio, ``tspcdff_ratio_to_kit``
     - 1.071, against the specification's 1.0
   * - hand check at Q, C_node
     - 6.673 fF
   * - hand check at Q, V_trip of the QB keeper
     - 0.5273 V
   * - hand check at Q, predicted and measured
     - 3.492 fC and 3.394 fC, 2.8% apart against the specification's 30%

The ratio reads the upper ends of both brackets. The flip-flop's calm end,
7.145 fC, lies above the kit's upper end, so the row holds at either end.

A net marked not upset held its state through a strike of 100 fC at both of
its worst times. The pair rows split the charge equally between the two
nets.

.. list-table::
   :header-rows: 1

   * - clad_tspcdff_1, struck net
     - Q at 0 (fC)
     - Q at 1 (fC)
   * - a
     - 94.32
     - not upset
   * - b
     - not upset
     - not upset
   * - k1
     - 31.41
     - not upset
   * - k2
     - not upset
     - not upset
   * - n2a
     - not upset
     - not upset
   * - n2b
     - not upset
     - not upset
   * - n3a
     - 8.621
     - not upset
   * - n3b
     - not upset
     - not upset
   * - n3c
     - not upset
     - not upset
   * - p2
     - not upset
     - 86.6
   * - p3
     - not upset
     - not upset
   * - Q
     - 16.92
     - 12
   * - QB
     - 7.159
     - 10.23
   * - X
     - 12.05
     - 33.85
   * - XB
     - not upset
     - not upset
   * - Y
     - not upset
     - 17.12
   * - YB
     - not upset
     - 18.42
   * - QB and Q, charge split
     - 11.42
     - 12.41
   * - X and XB, charge split
     - 14.07
     - 66.21
   * - X and Y, charge split
     - not upset
     - 25.85
   * - Y and YB, charge split
     - not upset
     - 15.06

.. list-table::
   :header-rows: 1

   * - sg13g2_dfrbpq_1, struck net
     - Q at 0 (fC)
     - Q at 1 (fC)
   * - clkneg
     - not upset
     - not upset
   * - clkpos
     - not upset
     - not upset
   * - db
     - 17.39
     - 14.52
   * - net1
     - 16.89
     - 19.07
   * - net10
     - not upset
     - not upset
   * - net11
     - not upset
     - not upset
   * - net12
     - not upset
     - 12.21
   * - net2
     - not upset
     - 9.038
   * - net3
     - 9.432
     - 68.5
   * - net4
     - 37.6
     - 33.15
   * - net5
     - 9.038
     - 9.269
   * - net6
     - 7.31
     - 6.686
   * - net7
     - 79.86
     - not upset
   * - net8
     - not upset
     - not upset
   * - net9
     - not upset
     - not upset
   * - Q
     - 13.92
     - 11.52

Of the four pairs, only Y and YB upset with less charge than either net
alone, 15.06 fC against 17.12 fC and 18.42 fC with Q at 1. The others need
more than the weaker net alone. The pair list keeps all four, since this
corner and these strike times are not every case, and STRIKE.1 holds each of
them apart.

The search stepped by 5.5% before, seven halvings from 0.1 fC to 100 fC,
and each figure was the upper end of a bracket that wide. In the CI run of
commit dc11089 it gave 7.50 fC at QB against the kit's 6.73 fC, a ratio of
1.114, which the 0.25% search brings down to 1.071. An earlier setting of the
bench, with a 1.2 ns clock period and a 10 ps step, gave the first layout,
before the redraw for STRIKE.1, 7.10 fC at QB and a ratio of 1.055.

Layout
------

The cell is 32 sites wide on the row template, 15.36 um by 6.30 um, and its
area is 96.768 um2, the lvs figure ``clad_tspcdff_1.area_um2`` of
``signoff run signoff/clad.toml``. The kit's sg13g2_dfrbpq_1 is 12.96 um by
3.78 um in the kit's standard-cell LEF, 48.99 um2, so this cell takes about
twice its area without a reset. The extra height of the row carries the
template's guard bands, and the extra width the strike spacing below.

The devices stand in three columns of stacks: stage 1 with its keeper, stage 2
with the XB and YB inverters, and stage 3 with the output inverter. CLK runs
on Metal2 above the NMOS devices. The first layout was 24 sites wide and broke
STRIKE.1 on all four protected pairs. Stage 2 now starts four sites clear of
stage 1, which puts 2.13 um between the diffusion of X and XB, and the rail
node between Y and YB, like the one between QB and Q, carries 0.96 um of
extra diffusion in both bands, which puts 2.08 um between each of those
pairs. The cell is 15.36 um wide, beyond the reach of two strip contacts, so
the middle strips take a third contact at x = 4.0 um in the gap between the
first two stages. The redraw moved the figures of the Timing and power table
by 6% or less, with one exception. The typical hold of a falling D at the
smallest slews went from 53.8 ps to -110.0 ps. The first layout's entry stood
apart from its neighbours in the same table, which lay near -140 ps, and the
new one lies among them.

Timing and power
----------------

``make lib`` characterises the extracted cell at both corners, as
``doc/characterisation.rst`` describes, and writes the Liberty files
``lib/clad_typ_1p20V_25C.lib`` and ``lib/clad_slow_1p08V_125C.lib``. signoff's
logic, liberty and arcs checks pass on them at both corners. The figures below
are read from those files at their smallest grid point, CLK and D slew 10 ps
into 1 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q, Q rising (ps)
     - 112.2
     - 182.2
   * - CLK to Q, Q falling (ps)
     - 202.4
     - 329.8
   * - setup, D rising (ps)
     - 260.3
     - 424.9
   * - setup, D falling (ps)
     - 332.8
     - 525.0
   * - hold, D rising (ps)
     - 121.2
     - 203.8
   * - hold, D falling (ps)
     - -110.0
     - 88.8
   * - minimum CLK high pulse (ps)
     - 190.6
     - 314.0
   * - minimum CLK low pulse (ps)
     - 330.0
     - 525.0
   * - D capacitance (fF)
     - 4.21
     - 4.10
   * - CLK capacitance (fF)
     - 11.26
     - 11.11
   * - Q rise and fall energy from CLK (fJ)
     - 22.3
     - 18.3
   * - leakage, mean of the eight states (pW)
     - 255
     - 1,161
   * - leakage, worst state (pW)
     - 316, CLK high, D low, Q high
     - 1,377, CLK low, D high, Q high

Q falls later than it rises because its path has one stage more: Y must
discharge before MP9 pulls QB up. Y is also the most heavily loaded inner net,
with 7.1 fF of wiring capacitance in the extracted netlist and 3.0 um of gate
width. The setup times are long
because they are taken at 1% push-out of the clock-to-Q delay. A late D
reaches QB's pull-down only through XB and MN14, so the delay grows over a
long range of setup before the cell fails to capture. The low pulse must let
X follow D through MP1A and MP2 and precharge Y, which makes it the longer of
the two.

The Verilog model ``verilog/clad_tspcdff_1.v`` takes its path delays from the
typical Liberty at CLK slew 40 ps into 4 fF, and each setup, hold and width
limit as the greatest entry of its table.

Hold with the clock stopped
---------------------------

The hold bench, ``benches/hold.py``, runs as the signoff bench ``hold`` on the
extracted cell at slow_1p08V_125C, where leakage moves a held node fastest. It
clocks Q to each value with a real rising edge, sets D, stops CLK high or low
and holds for 100 us, eight runs in all over CLK, D and Q. The gate-driving
nets are read from the netlist rather than from a list in the bench. A net
floats when it ends between 10% and 90% of VDD or has moved more than 10% of
VDD from its level 0.1 us into the hold. The bench prints the worst distance
of Q from its rail and the count of floating nets, which two stretch rows of
``signoff/clad.toml`` carry to two goals.

.. list-table::
   :header-rows: 1

   * - Figure
     - Goal
     - slow_1p08V_125C
   * - ``hold.q_error_v``
     - at most 0.108 V
     - 0.0000 V
   * - ``hold.floating_gates``
     - 0 nets
     - 0

Q must be held at both levels under each CLK and D level, because the X-low
keeper MN2, MN3 and MN4 holds only with CLK high, D low and Q high.
``tests/test_hold_bench.py`` runs the bench on the extracted netlist and on a
copy without MN4, where X floats in that hold and the count of floating nets
is no longer zero.

Not yet run
-----------

The standby bench, which would show the leakage-only current with the clock
stopped, is not written. In the speed bench's divide-by-2 loop the cell
divides up to 0.77 times the frequency of the kit's sg13g2_dfrbpq_1 at both
corners (Studies and benches, section Speed and energy). It is not resized,
because in the resize study of that section its faster variants fall below
the kit flip-flop's least critical charge, and no channel-facing redraw is
drawn. The keeper bench above runs on the
schematic's devices without wiring, not on the extracted netlist.
