clad_cmldiv2_1
==============

clad_cmldiv2_1 divides its clock by two and gives two full-swing outputs in
quadrature. I toggles after each rising edge of CLK and Q after each falling
edge, so Q lags I by a quarter of the output period. The cell runs from a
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

PMOS loads with their gates at VSS were not used, as the plan's section
Static CML divide-by-2 gives: no such load gives a swing inside the window
at both corners. The rhigh loads lie in the PMOS band over NWell, which the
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

At 20 uA each latch therefore draws 40 uA and each converter 60 uA.

CLK is a full-swing CMOS input. The inverter XMPC1, XMPC2 and XMNC makes
CLKB, and a transmission gate XMTN1, XMTN2, XMTP1 and XMTP2 passes CLK to
CLKP, so that both phases come through one stage of similar delay. A plain
inverter for CLKB with CLK itself on the other clock devices left both
phases low for the inverter's delay at each falling edge of CLK, and the
tail node fell towards VSS each time.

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
- the transmission gate opens and XMCP holds CLKP low;
- the load resistors hold MP, MN, SP and SN at VDD.

Every net that drives a gate then rests at a rail, and the cell draws only
leakage. XMOFF turns on only while OFF is high, so it takes no bias current
in normal operation. On power-up with 20 uA at IB, XMOFF is at most
W 0.15 um by L 1.0 um and takes only part of the current, the rest raises IB,
XMD then pulls OFF low and XMOFF turns off.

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
     - bias current, 20 uA into the cell; open turns the cell off
   * - I
     - output
     - CLK divided by 2, changing after rising edges of CLK
   * - Q
     - output
     - CLK divided by 2, changing after falling edges of CLK, a quarter of
       its period after I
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
and SN. When CLK falls the roles swap: the master holds and the slave takes
MP and MN. The phase relation follows.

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

I is therefore high for one input period and low for the next, and Q is I
delayed by half an input period, which is a quarter of the output period,
or 90 degrees. Each single-ended latch output swings between VDD and VDD
less the tail current times its load.

The cell has no reset. signoff's logic check starts it with MP and SP at VDD
less 0.4 V and MN and SN at VDD, which is I and Q low, and the Verilog model
starts in the same state. The model ignores IB, so it divides with IB at z as
well as at either level.

Devices
~~~~~~~

Every transistor is a kit 1.2 V device, ``sg13_lv_nmos`` or ``sg13_lv_pmos``,
with one finger. A tail or clock-phase device wider than 1.0 um is drawn as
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
   * - XMPC1, XMPC2, XMNC
     - PMOS, NMOS
     - 1.0 each, 1.2
     - 0.13
   * - XMTN1, XMTN2, XMTP1, XMTP2
     - NMOS, PMOS
     - 1.0 each
     - 0.13
   * - XMCP
     - NMOS
     - 0.15
     - 0.13
   * - clock, input and cross-coupled pairs of both latches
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

The cell is 80 sites wide, 38.40 um by 6.30 um, 241.92 um2. The generator is
``clad/cells/cmldiv2.py``. The NMOS band holds, from left to right, the bias
mirror and detector, the CLKB inverter and CLKP transmission gate, the I
output inverter, the clock pairs and tails of both latches, the I
converter's input pair, the master and slave cores, the Q converter's input
pair, the converter tails and the Q output inverter. The PMOS band holds the
PMOS devices above their NMOS partners and the four loads, whose VDD heads
are strapped to the rail. The two loads of each latch meet over that latch's
converter input gates, so that each drain head stands over the gate of its
own net.

Each latch core is symmetric about its input pair's source. MP and MN span
the same length of channel, and so do SP and SN. IT reaches the converter
tails by Metal1 low in the NMOS band, so that no IT track runs beside the
latch outputs. Some nets take tracks over the PMOS band, as the table
``TRACKS`` of the generator gives.

The cell is wider than the block's 20 um tap pitch, so three of its inner
strip contacts carry Metal1 bars to their rails, as in clad_dmp23_1, and a
fourth between the latch cores has no bar. CLK, I and Q have pins up shared
drain columns, and IB a short pin at its drain, each over at least two
crossings of the block flow's tracks. IB is an analog input in the LEF
(``USE ANALOG``).

Protected pairs
~~~~~~~~~~~~~~~

``clad/cells/cmldiv2.py`` lists MP with SP and MN with SN. Each pair is
equal while CLK is low, when the slave copies the holding master, so a
strike that pulls both down leaves the slave agreeing with the struck
master and the phase flips. MP with MN is not a pair, because a strike that
pulls both outputs of one latch down is common mode and the latch keeps its
state.
