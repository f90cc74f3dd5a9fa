clad_cmldiv2_1
==============

clad_cmldiv2_1 divides its clock by two and gives two full-swing outputs in
quadrature. I toggles after each rising edge of CLK and Q after each falling
edge, so Q comes about a quarter of the output period after I, less the
difference between the CLK to I and CLK to Q delays. The cell runs from a
bias current of 20 uA that enters IB. With IB open the cell is off, every
output rests at a rail and it draws leakage only.

Design
------

The cell is the static master-slave divide-by-2 of the overview
Low-Power Silicon-Based Frequency Dividers: An Overview (section 2,
Figures 1 and 2), re-sized for the kit's 1.2 V devices. Two current-mode
latches form a loop with negative feedback. Each latch has a clock pair, an
input pair and a cross-coupled pair over one tail device, with an rhigh
poly resistor from each output to VDD. The master is open while CLK is high
and the slave while CLK is low. The master's input is the slave's output
crossed, so the loop inverts once per cycle. The schematic is
``cells/clad_cmldiv2_1.spice``.

PMOS loads with their gates at VSS were not used. As the clad-prescale
architecture, section Static CML divide-by-2, gives, no such load keeps the
swing inside its window at both corners. The rhigh loads lie in the PMOS band over NWell, which the
kit allows for rhigh, so their bulk terminal is VDD.

Bias
~~~~

The current that enters IB flows through XMB, a diode-connected NMOS of
W 1.0 um and L 0.5 um, and IB is the gate of every mirror device. Each
mirror device has the same L, so the mirror ratio is the ratio of widths.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Width
     - Ratio to XMB
   * - XMT1, XMT2
     - master tail
     - 2 x 1.0 um
     - 2
   * - XST1, XST2
     - slave tail
     - 2 x 1.0 um
     - 2
   * - XIT1 to XIT3
     - I converter tail
     - 3 x 1.0 um
     - 3
   * - XQT1 to XQT3
     - Q converter tail
     - 3 x 1.0 um
     - 3
   * - XMD
     - bias detector
     - 0.5 um
     - 0.5

At 20 uA each latch therefore draws 40 uA and each converter 60 uA, 220 uA
in all with the bias current itself. The tails pass somewhat less than their
ratio, and the supply current measured with CLK stopped low, the 20 uA into
IB included, is 206.6 uA at typ_1p20V_25C and 154.1 uA at slow_1p08V_125C
(section Speed and energy).

The cross-coupled pair of each latch is twice the width of its input pair,
two devices of W 1.0 um for each side, so that the pair regenerates with loop
gain to spare at 125 C with typical loads, where the rhigh loads fall to about
8.5 kOhm.

CLK is a full-swing CMOS input. The inverter XCN, XCP makes CLKN, and two
cross-coupled NAND gates make the clock phases. CLKP is the NAND of CLKN and
CLKB, and CLKB the NAND of CLK and CLKP. Each phase therefore falls only
after the other has risen, so that at every edge of CLK both clock devices of
a latch conduct for a gate delay and its tail always has a path. The holding
latch then keeps most of its differential across the edge, and the
cross-coupling sharpens the phases when CLK ramps slowly. The phases cross
0.22 ns after a rising and 0.14 ns after a falling edge of CLK at
slow_1p08V_125C (section Critical charge), which adds to the cell's delay
from CLK, more to I's than to Q's.

Converters
~~~~~~~~~~

Each latch drives one differential-to-CMOS converter. An NMOS input pair
(XIN1, XIN2 for I, XQN1, XQN2 for Q) of W 0.3 um over its mirrored tail
loads a PMOS mirror (XIP1, XIP2 and XQP1, XQP2, W 1.5 um), and an inverter
drives the output. The input pair is narrow because it loads the latch
outputs, which set the speed. The PMOS mirror is wide so that its
source-gate voltage is small, which leaves the input pair out of the linear
region at the slow corner, where the input common mode lies only about
0.2 V below VDD.

Bias off
~~~~~~~~

XMD copies the bias current into node OFF against XMPL, a weak PMOS load
with its gate at VSS. While current enters IB, XMD pulls OFF low and the
inverter XMPON, XMNON holds ON high. While IB is open, XMPL pulls OFF to VDD,
and

- XMOFF pulls IB, the mirror gate, to VSS, so every tail is off;
- the pull-ups XIU1, XIU2, XQU1 and XQU2, gated by ON, hold IM, IO, QM and
  QO at VDD, so that I and Q rest low;
- the load resistors hold MP, MN, SP and SN at VDD.

CLKN, CLKP and CLKB come from static CMOS gates and rest at the rails that
CLK sets.

Every net that drives a gate then rests at a rail, and the cell draws only
leakage. XMOFF turns on only while OFF is high, so it takes no bias current
in normal operation. At typ_1p20V_25C and slow_1p08V_125C, while OFF is
still high as current starts to enter IB, XMOFF, W 0.15 um by L 1.0 um,
sinks only part of it, so IB rises, XMD pulls OFF low and XMOFF turns off.
At fast_1p32V_m40C XMOFF sinks enough of 20 uA that the cell stays off. In
the schematic's operating point with 20 uA at IB, OFF sits at 0.09 V at the
typical corner and 0.05 V at the slow one.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, full swing
   * - IB
     - input
     - bias current, 20 uA into the cell, open turns the cell off; a lower
       bias can leave the bias detector holding the cell off
   * - I
     - output
     - CLK divided by 2, changing after rising edges of CLK
   * - Q
     - output
     - CLK divided by 2, changing after falling edges of CLK, about a
       quarter of the output period after I, less the difference between
       the CLK to I and CLK to Q delays
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - ground
     - 0 V

Normal operation
~~~~~~~~~~~~~~~~

While CLK is high, the master's clock device XMK1 steers its tail current
into the input pair, and MP and MN follow the slave outputs crossed. The
slave's XSK2 steers its current into its cross-coupled pair, which holds SP
and SN. When CLK falls the roles swap, so the master holds and the slave takes
MP and MN. The table gives the phase relation that follows.

.. list-table::
   :header-rows: 1

   * - Edge of CLK
     - Master (MP, MN, I)
     - Slave (SP, SN, Q)
   * - rising
     - takes not SP, so I toggles
     - holds
   * - falling
     - holds
     - takes MP, so Q takes I

I is therefore high for one input period and low for the next, and Q
follows I by half an input period less the difference between the CLK to I
and CLK to Q delays of the Liberty, so the phase falls below 90 degrees as
the frequency rises. Each single-ended latch output swings between VDD and
VDD less the tail current times its load.

The cell has no reset. signoff's logic check starts it with MP and SP at VDD
less 0.4 V and MN and SN at VDD, which is I and Q low, and the Verilog model
starts in the same state. The model ignores IB, so it divides with IB at z as
well as at either level.

Devices
~~~~~~~

Every transistor is a kit 1.2 V device, ``sg13_lv_nmos`` or ``sg13_lv_pmos``,
with one finger. A tail or cross-coupled device wider than 1.0 um is drawn as
several such devices in parallel, each named in the table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W (um)
     - L (um)
   * - XMB, XMD
     - NMOS
     - 1.0, 0.5
     - 0.5
   * - XMT1, XMT2, XST1, XST2, XIT1 to XIT3, XQT1 to XQT3
     - NMOS
     - 1.0 each
     - 0.5
   * - XMOFF
     - NMOS
     - 0.15
     - 1.0
   * - XMPL
     - PMOS
     - 0.15
     - 1.0
   * - XMPON, XMNON
     - PMOS, NMOS
     - 0.3, 0.15
     - 0.13
   * - XCP, XCN
     - PMOS, NMOS
     - 1.2, 0.6
     - 0.13
   * - XPU1, XPU2, XBU1, XBU2
     - PMOS
     - 1.5 each
     - 0.13
   * - XPD1, XPD2, XBD1, XBD2
     - NMOS
     - 1.3 each
     - 0.13
   * - XMK1, XMK2, XSK1, XSK2, XMI1, XMI2, XSI1, XSI2
     - NMOS
     - 1.0 each
     - 0.13
   * - XMX1, XMX2 (MN side), XMX3, XMX4 (MP side), XSX1, XSX2 (SN side),
       XSX3, XSX4 (SP side)
     - NMOS
     - 1.0 each
     - 0.13
   * - XIN1, XIN2, XQN1, XQN2
     - NMOS
     - 0.3
     - 0.13
   * - XIP1, XIP2, XQP1, XQP2
     - PMOS
     - 1.5
     - 0.13
   * - XIU1, XIU2, XQU1, XQU2
     - PMOS
     - 0.15
     - 0.13
   * - XIPO, XINO, XQPO, XQNO
     - PMOS, NMOS
     - 0.6, 0.4
     - 0.13
   * - XRM1, XRM2, XRS1, XRS2
     - rhigh
     - 0.5
     - 3.2

Each load is about 10.7 kOhm at the typical corner and 10.5 kOhm at
slow_1p08V_125C, where the kit's worst-case sheet resistance and the
resistor's negative temperature coefficient nearly cancel.

Layout
------

The cell is 89 sites wide, 42.72 um by 6.30 um, 269.14 um2. The generator is
``clad/cells/cmldiv2.py``. The NMOS band holds, from left to right, the bias
mirror and detector, the CLK inverter, the pull-downs of both NAND gates, the
I output inverter, the clock pairs and tails of both latches, the I
converter's input pair, the master and slave cores, the Q converter's input
pair, the converter tails and the Q output inverter. The PMOS band holds the
PMOS devices above their NMOS partners, each NAND gate's pull-ups over its
pull-downs with the same gate nets in each column, and the four loads, whose
VDD heads are strapped to the rail. The two loads of each latch meet over
that latch's converter input gates, so that each drain head stands over the
gate of its own net.

Each latch core is symmetric about its input pair's source. Each side of the
cross-coupled pair is two devices either side of a source node of its own,
and MP and MN span the same length of channel, as do SP and SN. IT reaches
the converter tails by Metal1 low in the NMOS band, so that no IT track runs
beside the latch outputs. The clock nets keep to the channel tracks, and
some other nets take tracks over the bands, as the table ``TRACKS`` of the
generator gives.

The cell is wider than the block's 20 um tap pitch, so three of its inner
strip contacts carry Metal1 bars to their rails, as in clad_dmp23_1. Two more
have no bar, one between the CLK inverter and the NAND gates and one at the
master's MA node. I and Q have pins up shared drain columns, CLK a pin up the
column of the CLK gates of the NAND gate that makes CLKB, and IB a short pin
at its drain, each over at least two crossings of the block flow's tracks. IB
is an analog input in the LEF (``USE ANALOG``).

Protected pairs
~~~~~~~~~~~~~~~

``clad/cells/cmldiv2.py`` lists MP with SP and MN with SN. Each pair is
equal while CLK is low, when the slave copies the holding master, so a
strike that pulls both down leaves the slave agreeing with the struck
master and the phase flips. MP with MN is not a pair, because a strike that
pulls both outputs of one latch down is common mode and the latch keeps its
state.

Swing and operating point
-------------------------

The swing bench (``clad/swing.py``, the document Studies, section CML swing)
clocks the extracted cell at 250 MHz with 20 uA into IB. The figures below
come from the CI run of commit 12be2c0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least swing (V)
     - Greatest swing (V)
     - Tail current per latch (uA)
     - Load (kOhm)
     - Greatest distance from I x R
   * - typ_1p20V_25C
     - 0.4050 (MN)
     - 0.4122 (SN)
     - 37.6 to 38.4
     - 10.73
     - 0.4% (SP)
   * - slow_1p08V_125C
     - 0.3619 (MN)
     - 0.3705 (SN)
     - 34.8 to 35.5
     - 10.55
     - 1.6% (SP)

Both rows, cml_swing_min at 0.30 V and cml_swing_max at 0.55 V, hold at
both corners. At slow_1p08V_125C the mirror gate IB sits at 0.59 V and each
tail device has 0.24 V to 0.28 V across it, against a saturation voltage of
0.30 V, so the tails run in the linear region and pass 35 uA of the 40 uA
that the mirror ratio gives. The clock device that carries the current has
0.09 V to 0.13 V across it and the input device 0.39 V. At the typical corner
the tails keep 0.13 V above their saturation voltage and pass 38 uA. The
swing falls short of I x R by 1% to 2% at the slow corner because the off
side of each pair still leaks about 0.3 uA through its load.

Division
--------

The division bench (``clad/division.py``, the document Studies, section CML
division) clocks the extracted cell where its latches regenerate least and
counts the faults of I and Q over 16 output periods. Each row asks for no
fault. The least split is the least difference between the holding latch's
outputs at the end of a clock phase. The figures come from the CI run of
commit 12be2c0.

.. list-table::
   :header-rows: 1

   * - Condition
     - Clock at CLK
     - Faults
     - Least split (V)
   * - typ_1p20V_25C at 1.08 V and 125 C
     - 1 GHz from sg13g2_buf_4
     - 0
     - 0.226
   * - slow_1p08V_125C, 10 mismatch samples
     - 250 MHz from sg13g2_buf_4
     - 0 in each
     - 0.318 to 0.379
   * - slow_1p08V_125C, 10 mismatch samples
     - 1 GHz from sg13g2_buf_4
     - 0 in each
     - 0.240 to 0.316
   * - slow_1p08V_125C, 10 mismatch samples
     - 250 MHz of 1 ns ramps
     - 0 in each
     - 0.315 to 0.360

The max_transition of CLK in the Liberty is 1 ns at both corners, and the
last row holds the cell to it. In a scratch run on the extraction of commit
12be2c0, with the kit's own netlists of sg13g2_buf_4 and sg13g2_inv_1, mismatch
samples 11 to 60 showed no fault either, at slow_1p08V_125C in all three
cases, at typ_1p20V_25C with 1 ns ramps, and at 1.08 V and 125 C with typical
passives at 1 GHz. At typ_1p20V_150C, a corner of the later release, the cell
divides in all three cases with no fault, in a scratch run of ``signoff sim``.

Speed and energy
----------------

The speed bench (the document Studies, section Speed and energy) feeds
20 uA into IB, clocks the cell through a kit sg13g2_buf_4 and loads I with
one kit sg13g2_inv_1. I and Q must both divide, and each edge of I must be
followed by an edge of Q in the same direction between a quarter and three
quarters of an input period later. The figures come from the CI run of
commit 12be2c0.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - highest dividing frequency, extracted (GHz)
     - 2.511
     - 1.43
   * - highest dividing frequency, schematic (GHz)
     - 3.513
     - 2.134
   * - energy per input cycle at 1 GHz (fJ)
     - 305.9
     - 225.2
   * - supply current with CLK stopped low, 20 uA fixture included (uA)
     - 206.6
     - 154.1

The schematic figures come from the same bench with the schematic in place
of the extracted cell, in a scratch run on the extraction of commit 12be2c0,
not in CI. Row fmax_cmldiv2 asks for 4.0 GHz at both corners, so it stands
in ``signoff/pending``. At the typical corner division itself stops at
2.54 GHz. At slow_1p08V_125C the cell still divides at 1.68 GHz, but from
1.45 GHz Q follows I by less than a quarter of an input period, since CLK to
I takes longer than CLK to Q (section Characterisation). The static current
times VDD accounts for 81% of the energy per cycle at the typical corner and
74% at the slow one, and the switching of the clock gates and converters for
the rest.

The loss is wiring capacitance. In a scratch run of the speed bench, the
extracted netlist without its capacitors divided at 4.144 GHz typical and
2.622 GHz slow, above the schematic. The latch outputs MP, MN, SP and SN
carry 4.8 fF to 6.2 fF of extracted capacitance each, CLKP and CLKB 6.8 fF
and 6.9 fF, and the source nodes MA, MH, SA and SH 4.0 fF to 6.5 fF, nearly
all of it coupling between Metal2 tracks 0.44 um apart. About eleven nets
cross the latch cores on the cell's channel tracks, so no latch output has
free tracks beside it. Against a 10.7 kOhm load each femtofarad adds about
11 ps to a latch's time constant.

The following were tried with scratch scripts, not kept in the repository,
on the cell's first layout, whose cross-coupled devices were single and
whose clock phases came from an inverter and a transmission gate.

- On the schematic at the slow corner with ideal clock edges, a plain CLKB
  inverter with CLK itself on the other clock devices divided 18% below
  ideal complementary phases (3.16 against 3.85 GHz), and the transmission
  gate 9% below them (3.75 against 4.10 GHz), each with the converter sizes
  of its trial.
- The converters limited every schematic variant, in that the latches alone
  divided about 1 GHz higher. Wider converter inputs load the latch outputs
  and lowered the figure, and so did a skewed output inverter. A wider PMOS
  mirror and three tail fingers raised it, which gave the drawn sizes.
- Three tail fingers per latch (60 uA) reached 4.04 GHz to 4.31 GHz at the
  slow corner in three of four trials of load length and cross-pair width,
  but raised the typical peak-to-peak swing on that bench to 0.58 V to
  0.69 V, over the 0.55 V row, and were not drawn.
- On the extracted netlist, twice the tail width with half the load
  resistance starved the stack at the slow corner and the swing collapsed.
- In the layout, moving IT off the tracks beside the latch outputs and
  giving SN a free track either side cut the latch nets' capacitance by 10%
  and raised the figure by 2% to 5%.

Reaching the row needs the latch, clock and source nets off the shared
channel tracks, on Metal3 or in a floorplan with the two cores apart, and a
faster schematic at the slow corner, and is left open with the row.

Characterisation
----------------

``lib/`` holds the cell at both corners from the project's characteriser on
the extracted netlist (the document Characterisation, section CML divider).
The Liberty states the two latches as a statetable on CLK with nodes IM and
IS, I = IM and Q = IS. IB has no arc. At a CLK slew of 0.04 ns into 4 fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to I, rise and fall (ns)
     - 0.696, 0.597
     - 0.920, 0.858
   * - CLK capacitance (fF)
     - 10.0
     - 9.7
   * - leakage with IB open, CLK low (pW)
     - 2992
     - 31221
   * - leakage with IB open, CLK high (pW)
     - 3033
     - 31627

signoff's arcs check keeps the fixture in its leakage operating point, so
it measures the biased cell, about 240 uW, and cannot judge leakage with IB
open. The two leakage items stand in ``signoff/pending`` with a reason
starting 'tool:', and ``tests/test_cml_leakage.py`` holds the Liberty's
leakage to an operating point of the extracted cell with IB open, within the
same factor of 1.35. Each edge of CLK switches the clock gates, whose energy
lies in the output that the edge moves, so the rise and fall energy of I is
75.9 fJ at typ_1p20V_25C and 61.9 fJ at slow_1p08V_125C, and both outputs'
energies pass the arcs check.

Critical charge
---------------

The critical charge study (the document Studies, section CML divide-by-2)
strikes the extracted cell at slow_1p08V_125C with 20 uA into IB, with its
CLK advanced by the lag of its clock phases, 223 ps at rising and 142 ps at
falling edges in the CI run of commit 12be2c0. In that run the least was
4.87 fC, on MN pulled down with IQ at 01, 0.728 times the kit
sg13g2_dfrbpq_1's least of 6.686 fC. No row reads the CML cell's figures. The
latch outputs are the weak nodes. A struck output is restored only through
its 10.7 kOhm load, and the cross-coupled pair holds the state with a swing
of 0.36 V to 0.41 V. The pairs MP with SP and MN with SN upset at 7.60 fC and
7.92 fC split between their two nets, more than either net alone needs, so
STRIKE.1's spacing is kept for them as the design's rule asks, not because
they are the weakest.

Bias off and stopped clock
--------------------------

With IB open every gate-driving net rests at a rail: IB and the tails at
VSS, OFF, the latch outputs, IM, IO, QM and QO at VDD, ON, I and Q at VSS,
and CLKN, CLKP and CLKB at the rails that CLK sets.
``tests/test_cml_leakage.py`` checks I, Q and IB within 10% of VSS in its
operating points. The supply current is then the leakage above,
31.6 nA with CLK high at the slow corner, which is above the 8,800 pA of the
row standby_cmldiv2. That row belongs to the standby bench, which is not
built yet.

With 20 uA at IB and the clock stopped at either level, one latch is open
and the other holds through its cross-coupled pair, so the cell keeps its
state statically and draws its bias current.
