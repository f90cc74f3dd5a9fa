Studies and benches
===================

These benches judge the cells on their extracted netlists, at the typical
corner typ_1p20V_25C and the slow corner slow_1p08V_125C unless a section says
otherwise. Each runs as a signoff ``[[bench]]`` of ``signoff/clad.toml`` and
prints the figures that the specification's rows read. Every limit below is
the specification's, from ``signoff/clad.limits.toml``. Wherever the CML
divide-by-2 runs clocked, its bias is 20 uA fed from VDD into IB. The sections
below say which benches are built. Every row of a bench not built yet stands
in ``signoff/pending``.

The speed bench and the critical charge study print a line to their log for
each subject and corner at every tenth of their runs, with the runs done, the
runs planned and the seconds so far. The speed bench's count is fixed. The
critical charge study cannot know its count in advance, so it plans the most
runs that its open searches may still take and lowers the plan as they close.
Its last line gives the runs it took.

Speed and energy
----------------

``clad/speed.py`` runs as the signoff bench ``speed`` at both corners. Its
``cell`` key lists every cell it simulates, the kit's included, and it reads
them all from ``$SIGNOFF_NETLIST`` as extracted. It runs the TSPC
divide-by-2, the 2/3 prescaler, the CML divide-by-2 and the references below.
``python -m clad.speed --subject LABEL`` runs the named subjects alone, for
work on one cell, and the divider's second methods below only where the
divider is among them. Signoff runs the bench without options.

.. list-table::
   :header-rows: 1

   * - Label
     - Cell
     - Division
   * - ``tspcdiv2``
     - clad_tspcdiv2_1
     - by 2, inside the cell
   * - ``dmp23``
     - clad_dmp23_1, MC high
     - by 3, inside the cell
   * - ``tspcdff``
     - clad_tspcdff_1
     - by 2, a kit sg13g2_inv_1 from Q to D
   * - ``dfrbpq``
     - sg13g2_dfrbpq_1, RESET_B high
     - by 2, a kit sg13g2_inv_1 from Q to D
   * - ``dfrbp``
     - sg13g2_dfrbp_1, RESET_B high
     - by 2, Q_N to D
   * - ``cmldiv2``
     - clad_cmldiv2_1, 20 uA into IB
     - by 2, inside the cell, on I and on Q

CLK comes from an ideal source with 20 ps edges through a kit sg13g2_buf_4,
and Q drives one sg13g2_inv_1. The cell has its own supply, and the buffer
and the inverters share another. A run divides correctly when, over the
counted cycles after 8 cycles of settling, Q rises from below 20% to above 80%
of VDD exactly once per N input cycles, with the rises N input periods apart
within half a period, where N is 3 for the prescaler and 2 for the others. A
subject counts 16 cycles, or 18 for the prescaler, so that the count holds
whole output periods. Each worker takes one subject at a time through its
search, checks and energy run, and the prescaler, whose runs are the longest,
starts first. A rise that turns back below 20% before it reaches 80%
is a runt and fails the run. The highest dividing frequency is first found on
a log scale from 0.5 GHz to 8 GHz, both ends tried first, in 8 bisection
steps, a resolution of 1.1%. A cell that does not divide at 0.5 GHz, or still
divides at 8 GHz, stops the bench.

Division is not monotonic in frequency near the limit. On a separate bench
with ideal clock edges, the extracted divide-by-2 at the slow corner failed
from 3.0 to 3.2 GHz and, with wire resistance extracted, divided again at
3.3 GHz, so a bisection alone can report a frequency above a failing one.
Each subject is therefore also run at 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.99
times the bisection's result. The reported fmax is the highest tried
frequency that divides while every lower tried frequency divides too. A
failing frequency below the bisection's result is printed to the bench's log
and lowers the figure to the highest passing frequency beneath it. A failing
window that falls between two of these fractions is not tried, which
``tests/test_speed.py`` keeps as an expected failure.

The energy per input cycle is the charge drawn from the cell's own supply
over the counted cycles at 1 GHz, times VDD, divided by their number.

The CML divide-by-2 takes its bias from the fixture ``i1 VDD IB 20u`` on its
own supply, so its energy holds the bias current, and I drives a second
sg13g2_inv_1. Both I and Q must divide by the rule above, and Q must lag I by
a quarter of the output period. Each crossing of VDD/2 by I, up to one input
period before the count ends, must be followed first by a crossing of Q in
the same direction, between a quarter and three quarters of an input period
later. A swapped, inverted, in-phase or missing Q fails the run. An operating
point with CLK held low gives the cell's static current, the 20 uA into IB
included, as ``cmldiv2_static_ua``, which brings the subject to 19 runs at
each corner.

Two second methods run on clad_tspcdiv2_1 at each corner, and each stops the
bench when it misses. The CML divide-by-2 needs no period check of its own,
since its outputs are full-swing and judged by the same rule, which the period
check already covers. Switched capacitance does not fit it, because most of
its energy is bias current. Its energy at 1 GHz must instead lie
within 30% of its static current times VDD over one input period, and the
bench prints that share as ``cmldiv2_static_share_pct``. The period of Q at
90% of fmax, from its own rising crossings of VDD/2, must equal two input
periods within 1%. The energy at
1 GHz must agree within 30% with the sum over the cell's inner nets and Q of
C times VDD squared times the net's rising crossings per input cycle, where C
comes from an AC run of the extracted netlist held at the state the energy
run ends in.

The figures below come from the speed bench in the CI run of commit 42f3e0b,
and the older subjects' figures equal those of the CI run of commit 0003d89.
At both corners the divider failed at 0.99 times its bisection's result, 4.51
and 2.861 GHz, so its figures are the highest bisection points below those.
Every other subject divided at every tried fraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ``tspcdiv2_fmax_ghz``
     - 4.362
     - 2.828
   * - ``tspcdff_fmax_ghz``
     - 2.181
     - 1.325
   * - ``dfrbpq_fmax_ghz``
     - 2.828
     - 1.719
   * - ``dfrbp_fmax_ghz``
     - 3.256
     - 1.978
   * - ``dmp23_fmax_ghz``, dividing by 3
     - 2.89
     - 1.775
   * - ``tspcdiv2_energy_fj``
     - 36.83
     - 29.88
   * - ``tspcdff_energy_fj``
     - 47.05
     - 37.93
   * - ``dfrbpq_energy_fj``
     - 56.57
     - 45.48
   * - ``dfrbp_energy_fj``
     - 59.01
     - 47.59
   * - ``dmp23_energy_fj``
     - 81.54
     - 65.84
   * - period of Q at 90% of fmax, error
     - under 0.01%
     - under 0.01%
   * - switched capacitance times VDD squared (fJ)
     - 44.40, the measured energy 17.1% below it
     - 35.67, the measured energy 16.2% below it

The divider divides 1.54 and 1.65 times as fast as the kit's sg13g2_dfrbpq_1
loop at the typical and slow corners, and 1.34 and 1.43 times as fast as the
sg13g2_dfrbp_1 divide-by-2, with the least energy per cycle of the four. The
switched-capacitance estimate came within 0.02% and 4.8% of the measured
energy in the CI run of commit 862a132, before the divider had its X high
keeper. With the keeper it lies 16% to 17% above the measured energy, inside
the 30% the bench allows. The AC run holds the state in which the energy run
ends, and a stack node whose neighbouring device conducts there takes in the
capacitance of the node beyond it. In the signoff run of commit 1bb5f70 the
run ends with QB high, so node a counts as much as X and node n3b as much as
QB. In the CI run of commit 862a132 it ended with QB low, where p3 counted as
much as QB instead. The estimate therefore moves with the phase in which the
run ends.

In the divide-by-2 loop the extracted flip-flop divides up to 0.77 times the
frequency of the extracted kit sg13g2_dfrbpq_1 at either corner, while it
draws about 17% less energy per cycle. The plan quoted 3.7 GHz and 2.26 GHz
for the sg13g2_dfrbp_1 divide-by-2 on the kit's own netlist without wiring,
against 3.26 GHz and 1.98 GHz here on its extracted netlist.

The CML divide-by-2's figures below come from the CI run of commit 12be2c0,
19 runs a corner. At the typical corner division itself stops at 2.54 GHz.
At the slow corner the cell still divides at 1.68 GHz, but from 1.45 GHz Q
follows I by less than the quarter of an input period that the bench asks
for, which sets its figure there. The cell misses the row's 4.0 GHz at both
corners. Its schematic reached 3.513 GHz and 2.134 GHz on the same bench in a
scratch run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ``cmldiv2_fmax_ghz``
     - 2.511
     - 1.43
   * - ``cmldiv2_energy_fj``
     - 305.9
     - 225.2
   * - ``cmldiv2_static_ua``
     - 206.6
     - 154.1
   * - ``cmldiv2_static_share_pct``
     - 81.04
     - 73.88

Flip-flop resize study
~~~~~~~~~~~~~~~~~~~~~~

The flip-flop's issue asks for it to be resized or redrawn until it divides
at least as fast as sg13g2_dfrbpq_1, unless its critical charge row would
then fail. ``make study-resize`` runs ``clad/resize.py``, which takes the
extracted flip-flop, sets device widths in it and scales its wiring
capacitance, and runs the speed bench's search and the critical charge study
on each variant at slow_1p08V_125C. Device areas scale with width, and
perimeters and wiring stay as drawn unless a variant scales the wiring. The
kit's cells come from the kit's own netlist in this study, so its fmax of the
drawn cell is 1.311 GHz against 1.325 GHz in signoff.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change to the drawn flip-flop
     - fmax (GHz)
     - Least critical charge (fC)
   * - drawn
     - none
     - 1.311
     - 7.159, QB with Q at 0
   * - keepers
     - keepers and keeper inverters at 0.15 um, as in the divider
     - 1.369
     - 6.567, QB with Q at 0
   * - wiring
     - as keepers, with a quarter less wiring capacitance
     - 1.576
     - 5.803, QB with Q at 0
   * - sizing
     - as wiring, with the divider's stage 1, MP9 and stage 3 widths
     - 1.664
     - 6.07, QB with Q at 0

The figures come from ``make study-resize`` on commit 0003d89, whose search
closes every bracket to 0.25%. The extracted sg13g2_dfrbpq_1 divides at
1.719 GHz at this corner, and its least critical charge is 6.686 fC, both from
the CI run of the same commit. No variant reaches that speed, and each of the
three faster variants leaves the flip-flop's least below the kit's, so row
qcrit_tspcdff_vs_kit would fail. The quarter less wiring is an assumed figure
for a layout that faces the channel, not a measured one, and no such layout of
the flip-flop is drawn. The flip-flop keeps its sizes, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Condition
   * - ``fmax_tspcdiv2``
     - ``speed.tspcdiv2_fmax_ghz``
     - at least 2.5 GHz
     -
   * - ``fmax_dmp23``
     - ``speed.dmp23_fmax_ghz``
     - at least 2.0 GHz
     - dividing by 3
   * - ``fmax_cmldiv2``
     - ``speed.cmldiv2_fmax_ghz``
     - at least 4.0 GHz
     - at the nominal bias

CML swing
---------

The swing bench, ``clad/swing.py``, runs as the signoff bench ``swing`` at
both corners. It feeds the extracted clad_cmldiv2_1 with 20 uA into IB,
clocks it at 250 MHz through a kit sg13g2_buf_4, loads I and Q with a kit
sg13g2_inv_1 each, and runs 8 settling and 10 counted input cycles in one
ngspice run a corner. The swing is a static figure, so each clock phase
must outlast the latch's settling. At 1 GHz a latch output of the extracted
cell was still moving at the end of its phase at the slow corner.

Each latch output MP, MN, SP and SN is read 25 ps before each clock edge,
at the settled end of every phase, which leaves out the clock feedthrough
just after the edge. Its high and low levels are the medians, over the five
output periods, of the highest and lowest of each period's four reads, and
its swing is their difference. An output whose reads in one output period
lie within 0.1 V fails the bench, and so does one whose read repeats one
input period later, since a divided output changes once per input period.
The bench prints the least and the greatest swing of the four.

The bench finds the tail, clock, input, cross-coupled and load devices in
the extracted netlist by their type and nets, puts a 0 V source in series
with each, and logs the operating point of each (Vgs, Vds, the model's
saturation voltage and the current) at the ends of the last two clock
phases. It prints the tail currents and ``tail_headroom_v``, the least Vds
less saturation voltage of the tail devices.

As a second method, each output's swing is set against its latch's tail
current, read at the ends of the phases where its low level was read, times
the load resistance that the kit's rhigh model gives for the w and l of the
extracted resistor at that corner. The bench prints the greatest distance as
``swing_apart_pct``, and the stretch row ``swing_apart`` in
``signoff/clad.toml`` carries it at the typical corner to a goal of at most
15%.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``cml_swing_min``
     - ``swing.swing_min_v``
     - at least 0.30 V
   * - ``cml_swing_max``
     - ``swing.swing_max_v``
     - at most 0.55 V

CML division
------------

The division bench, ``clad/division.py``, runs as the signoff bench
``division`` where the CML divider's latches regenerate least. It feeds the
extracted clad_cmldiv2_1 with 20 uA into IB from its own supply, loads I and
Q with a kit sg13g2_inv_1 each, and runs three cases at each point, each one
ngspice run of 8 settling and 32 counted input cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - Clock at CLK
     - Frequency
   * - ``buffered_250mhz``
     - ideal pulse with 30 ps edges through a kit sg13g2_buf_4
     - 250 MHz
   * - ``buffered_1ghz``
     - the same
     - 1 GHz
   * - ``ramp_250mhz``
     - straight ramps through 50 Ohm, 20% to 80% in the max_transition of
       pin CLK in the corner's Liberty
     - 250 MHz

Each case prints ``CASE_faults`` and ``CASE_split_v``. The faults are the
wrong output periods of I and of Q, their runts across 20% of VDD, and the
crossings of VDD/2 by I that Q does not follow in the same direction before
I crosses again. An output's upward edge is where it reaches 80% of VDD after
it was last below 20%, and of the 16 output periods counted, each interval
between upward edges that lies within half an input period of two input
periods is good. The wrong periods are 15 less the good intervals, so a
window that cuts an output period at either end costs nothing. The split is
the least difference between the holding latch's outputs, MP and MN at the
ends of the CLK low phases and SP and SN at the ends of the CLK high phases,
read 25 ps before each edge of the ideal source. It shows how near the
latches come to losing their state, and it lets signoff see that mismatch
acts.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Condition
   * - ``cml_divides_hot``
     - ``division.buffered_1ghz_faults``
     - 0
     - typ_1p20V_25C at 1.08 V and 125 C, typical passives
   * - ``cml_divides_mismatch_250mhz``
     - ``division.buffered_250mhz_faults``
     - 0
     - slow_1p08V_125C, every one of 10 mismatch samples
   * - ``cml_divides_mismatch_1ghz``
     - ``division.buffered_1ghz_faults``
     - 0
     - slow_1p08V_125C, every one of 10 mismatch samples
   * - ``cml_divides_mismatch_ramp``
     - ``division.ramp_250mhz_faults``
     - 0
     - slow_1p08V_125C, every one of 10 mismatch samples

The rows live in ``signoff/clad.toml``, not in the locked limits. Typical
rhigh loads fall to about 8.5 kOhm at 125 C against 10.5 kOhm with the slow
corner's wcs resistors, so the typical process at the first release's lowest
supply and highest temperature leaves the cross-coupled pairs the least loop
gain. The mismatch samples take the kit's mismatch sections, drawn by
signoff with fixed seeds.

Standby leakage
---------------

Not built yet (``clad-project:bench:standby``, with its fault
``clad-project:fault:missing-keeper`` and the cases
``clad-project:case:leaked-node`` and ``clad-project:case:unvisited-states``).

The bench shows that each cell draws only leakage with its clock stopped at
either level, and that it keeps its state while stopped. It runs on every cell
and on the kit's sg13g2_dfrbpq_1. For every combination of the following, it
runs one transient:

- each register state of the cell, reached by clocking the cell into it
  rather than by an operating point, which gives only one solution per clock
  level,
- the clock stopped high and stopped low,
- each other input at each static level, with IB left open for the CML cell.

Each run clocks the cell into its state, stops the clock, and holds it for
100 us. A net that drives a gate counts as floating when it sits between 10%
and 90% of VDD at the end of the hold, or when it has moved from the level at
which it settled after the clock stopped by more than 10% of VDD. The second
test catches a node that has leaked all the way to the wrong rail, which the
window alone passes. Stack and common-source nodes that drive no gate are not
counted, so a correct cell passes even where such a node sits near VDD minus a
threshold. The supply current is read at the end of the hold. The clock then
restarts, and the run fails unless division, or for the flip-flop the stored
value, resumes from the held state.

The kit flip-flop must pass the bench, and its typical supply current must lie
within a factor of 1.35 of the kit Liberty's leakage for that cell, which
checks the bench itself. The report gives each cell's standby current beside
the kit flip-flop's at both corners. A planted patch that removes one keeper
from clad_tspcdff_1 must fail row ``standby_floating_gates``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - ``standby_floating_gates``
     - ``standby.floating_gates``
     - 0 nets
     - both
   * - ``standby_tspcdff``
     - ``standby.tspcdff_pa``
     - at most 4,400 pA
     - slow
   * - ``standby_tspcdiv2``
     - ``standby.tspcdiv2_pa``
     - at most 4,400 pA
     - slow
   * - ``standby_dmp23``
     - ``standby.dmp23_pa``
     - at most 8,800 pA
     - slow
   * - ``standby_cmldiv2``
     - ``standby.cmldiv2_pa``
     - at most 8,800 pA, IB open
     - slow

Chain
-----

Not built yet (``clad-project:bench:chain``, with the cases
``clad-project:case:unvisited-states`` and ``clad-project:case:chain-bias``).

A stopped divider output is high in half of its states, so a cell further down
a chain can be held with its clock high while the chain's input clock is
stopped low. The chain bench runs the extracted CML divide-by-2, TSPC
divide-by-2 and 2/3 prescaler in series at the slow corner to catch such a
cell.

Standby in the chain means that the input clock stops first and IB opens after
it. The bench states the levels at which the CML outputs I and Q park once IB
is open. With MC high the chain divides by 12 and with MC low by 8, so the
bench stops the input clock after each of 24 consecutive edges with MC high
and after each of 16 with MC low, which takes every stage through every state
it passes in division. Because I and Q park at fixed levels, further runs
drive the TSPC divide-by-2 directly and stop its clock at each level, with the
prescaler behind it.

Every run holds the stopped chain as long as the standby bench holds a cell,
reads the supply current, and counts the floating gate-driving nets by the
same two tests.
The clock then restarts, and the run fails unless the chain resumes division
from the held state.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - ``chain_floating_gates``
     - ``chain.floating_gates``
     - 0 nets
     - slow

Prescaler recovery
------------------

``clad/recovery.py`` runs as the signoff bench ``recovery`` at both corners
on the extracted clad_dmp23_1. signoff's ``start`` key gives the logic check
one power-up state, which never reaches the prescaler's unused register
state. The bench therefore starts the cell in each of its four register
states by ``.ic`` on AB, A, QB, S and Q, at both MC levels, in eight runs. MC
comes from a DC source. CLK comes from a kit sg13g2_buf_4 driven by an ideal
1 GHz pulse with 20 ps edges, and Q drives one kit sg13g2_inv_1. Each run
lasts 12 clock cycles.

The bench reads the state 50 ps before each rise of the ideal source, late in
the low phase where the keepers hold the stage 3 nodes. A is taken from AB
and B from QB. A level between 20% and 80% of VDD stops the bench with an
error, and so does a state before the first edge other than the start. A
start's count is the number of cycles before its states enter the division
loop of its MC level and follow it to the end of the run, with at least one
whole loop after the entry. A start that never enters its loop, leaves it or
enters it too late counts 13, one more than the run's cycles, so that the row
fails on a figure. The figure ``recovery.cycles_max`` is the largest count of
the eight.

As a second method the bench walks the state table of the cell document from
each start to its loop. It prints both counts for state 11 at MC high, and
``recovery.table_disagreements``, the number of starts where they differ. A
disagreement does not stop the bench, because the planted self-loop fault
makes the waveform and the unchanged table differ by design.

The fault ``prescaler_self_loop`` (``tests/faults/prescaler_self_loop.patch``)
gives register 2 a second pull-down through A and S, so that state 11 maps to
itself while MC is high. It changes the schematic and the generator
together, so the patched cell still draws and matches its schematic. The
loops from state 00, where the logic check starts, are unchanged, so this
row is the check that catches it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``dmp23_recovery``
     - ``recovery.cycles_max``
     - at most 3 cycles

Critical charge
---------------

``clad/qcrit.py`` runs as the signoff bench ``qcrit`` at slow_1p08V_125C
only, where restoring currents are weakest. Its ``cell`` key lists
clad_tspcdff_1, the kit's sg13g2_dfrbpq_1, the TSPC divide-by-2
clad_tspcdiv2_1, the 2/3 prescaler clad_dmp23_1 and the CML divide-by-2
clad_cmldiv2_1, and it reads all five from ``$SIGNOFF_NETLIST`` as
extracted. The kit flip-flop runs with RESET_B tied high on the same bench,
so that every figure has the kit's beside it. The subsections Divide-by-2,
2/3 prescaler and CML divide-by-2 below describe how the dividers are struck.
``python -m clad.qcrit --subject LABEL`` studies the named subjects beside the
kit flip-flop alone, with the hand check only where clad_tspcdff_1 is among
them. Signoff runs the bench without options.

Each cell is clocked at 1 GHz with 50 ps clock ramps and D held at the stored
value, and drives 2 fF. The first rising edge stores the state, the strikes
fall before the second edge, and the third edge closes the window. Every
inner net and the output are struck in each stored state, Q at 0 and Q at 1.
A net above VDD/2 at the first strike time is struck with current leaving it,
as by an NMOS drain hit, and a net below VDD/2 with current entering it, as
by a PMOS drain hit. The strike is the double exponential

.. math::

   I(t) = \frac{Q}{t_f - t_r}\left(e^{-t/t_f} - e^{-t/t_r}\right),
   \qquad t_r = 5\ \mathrm{ps},\quad t_f = 50\ \mathrm{ps},

drawn as a PWL source whose corners are breakpoints and scaled so that the
PWL carries exactly Q. Each protected pair of a cell is also struck on both
nets at once, with the charge split equally.

For each net and state, a 1 fC trial is struck at 150, 80, 50, 30, 15 and
5 ps before the active edge, and the six times are ranked by the struck
net's closest approach to VDD/2 in the direction the strike pulls it. The
charge is then bisected on a logarithmic scale between 0.1 fC and 100 fC
until the least charge seen to upset is at most 0.25% above the greatest
charge seen calm below it. The ratio rows are judged at 1.0, so the search is
resolved finer than the 1% that their margins need. Two thresholds 0.4%
apart then always close on different upper ends, whichever way they lie.

The flip-flops' trials run as long as their bisection runs, so a trial
already tells whether 1 fC upsets at its time, and the bisection starts from
that end, 0.1 fC to 1 fC or 1 fC to 100 fC. A divider's trial ends soon after
its strike, before its output edges can be counted, so its bisection starts
from the whole range. The search runs at the worst-ranked time first, and
strikes 100 fC before it bisects, because most nets are not upset there. An
upset at 100 fC leaves the bisection and its bracket as they would be without
it. A calm 100 fC is checked at 50 fC and 80 fC, and where both stay calm the
net is not upset at that time after three runs, where a bisection toward
100 fC took about a dozen. An upset at either check reopens the search below
it. The second time is then struck once at the first time's calm end. Where it stays
calm there, the first time's bracket stands. Where it upsets, the second
time is bisected below that charge, and its bracket stands.

The bisection assumes that a larger charge never upsets where a smaller one
does not. Once a bracket closes, the search therefore strikes 0.5 and 0.8
times its calm end as well. A check that upsets reopens the bracket below it,
and the bench logs each pair of a calm charge above an upset one and prints
their count as ``reversals``. A window of upsets that lies between the checked
charges is not tried, which ``tests/test_qcrit.py`` keeps as an expected
failure, and a window below a calm 100 fC that misses both of its checks is
not tried either. A search that always upsets is run once more at 0.1 fC. A net not upset at
100 fC is listed as such, never as a critical charge of 100 fC, and a net
upset at 0.1 fC stops the bench. The figure of a net is the upper end of its
bracket, the least charge seen to upset it, and the log gives the lower end
beside it.

A struck run is upset when Q leaves the unstruck reference run by more than
VDD/2 at any time from the strike to the third edge, so a runt that crosses
VDD/2 counts. The reference must keep Q within 10% of VDD of its rail from
the first falling edge on, or the bench stops. Runs of one cell go to ngspice
in decks of at most 24 runs, shared out among the workers, with each run's
strike and state set by ``alter``, so the models load once per deck.

The bench prints the least critical charge of each cell over its struck nets,
pairs left out, as ``LABEL_least_fc`` with its bracket's lower end as
``LABEL_least_calm_fc``, and ``tspcdff_ratio_to_kit``, the flip-flop's least
over the kit flip-flop's, both taken from the upper ends. The per-net results
go to the bench's log, and the clad_tspcdff_1 document gives them beside the
kit's.

The extracted netlist holds wiring capacitance only, while gate and junction
capacitance sit in the device models. The hand check therefore takes C_node
from a small-signal AC run at 1 GHz on the extracted netlist, held at the
stored state by ``.nodeset`` from the reference run, and the trip voltage
V_trip from a DC sweep of the node against the output of the gate it drives.
A strike of 1 ps, too short for any restoring current, is then bisected like
the others, and ``hand_check_error_pct`` compares it with C_node times the
distance from the node's level to V_trip. The node is Q with Q at 0, struck
300 ps before the edge while CLK is low, and the gate it drives is the QB
keeper, MP11 with MN12.

QB was tried first, against the output inverter, on the first layout's
extracted netlist. A 1 ps strike of 3.0 fC took QB from 1.09 V to 0.53 V,
close to what C_node predicts, but QB then recovered through MP10 and MP11
before Q could turn the stage over, and the 1 ps critical charge came to
6.0 fC against 3.4 fC predicted, 80% off. The
hand check's model holds only where the driven gate turns over faster than
the node's keeper restores it, so it is made at Q.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - ``qcrit_hand_check``
     - ``qcrit.hand_check_error_pct``
     - at most 30%
     - slow
   * - ``qcrit_tspcdff_vs_kit``
     - ``qcrit.tspcdff_ratio_to_kit``
     - at least 1.0
     - slow
   * - ``qcrit_tspcdiv2_vs_kit``
     - ``qcrit.tspcdiv2_ratio_to_kit``
     - at least 1.0
     - slow
   * - ``qcrit_dmp23_vs_kit``
     - ``qcrit.dmp23_ratio_to_kit``
     - at least 1.0
     - slow

SPICE cannot relate charge sharing to the distance between two junctions, so
this study does not validate the strike spacing rule STRIKE.1 or its 2.0 um.
The Strike spacing rule STRIKE.1 document gives the rule.

Divide-by-2
~~~~~~~~~~~

clad_tspcdiv2_1 has the ports Q, CLK, VDD and VSS. QB feeds its first stage,
so Q toggles at every rising CLK edge. The bench strikes each inner net that
drives a gate, Q, and each protected pair. Stack nodes that drive no gate are
not struck. The pairs are (X, XB), (Y, YB), (QB, Q) and (X, Y), read from
``PROTECTED_PAIRS`` in ``clad/cells/tspcdiv2.py``.

The clock, load, strike shape, strike times and search are those of the
flip-flops, except that the trials seed no end of the bracket. The unstruck
run starts with Q at 0 by ``.ic``, so Q is 1 before
the second rising edge and 0 before the third. The strikes of each stored
state fall before that state's edge, and one unstruck run serves both states.

A divider has no D to hold a state against, so its upset criterion counts
edges. A struck run is upset when Q crosses VDD/2 a different number of times
from the unstruck run over four output periods, 8 ns, from the start of the
strike. Crossings in either direction count. A missing or an extra toggle
changes the count by one and leaves Q in the opposite phase, and a glitch, or
a slip of a whole output period that ends in phase, changes it by two. A
strike that only moves an edge within the window is no upset.

The unstruck run must keep Q within 10% of VDD of the stored state's rail
from the first strike time to the edge, and in the window of every strike
time cross VDD/2 exactly eight times, rise once every two input periods
within half a period and show no runt, or the bench stops. A runt is a
crossing of VDD/2 after which Q turns back before it comes within 10% of VDD
of the far rail. A waveform that ends
before a window closes stops the bench. Trial runs end 0.1 ns after the last
strike, and bisection runs 0.1 ns after the last window closes, at 10.42 ns.

The bench prints ``tspcdiv2_least_fc`` and ``tspcdiv2_ratio_to_kit``, the
divider's least over the kit flip-flop's, and logs the least of each divider
net over both states beside the kit's least. A netlist without the divider
stops the bench.

The figures below come from the bench in the CI run of commit 0003d89, on
the extracted cell at slow_1p08V_125C. The kit flip-flop's least on the same
netlist was 6.686 fC on net6 with Q at 1, calm at 6.671 fC.

.. list-table::
   :header-rows: 1

   * - clad_tspcdiv2_1, struck net
     - Q at 0 (fC)
     - Q at 1 (fC)
   * - Q
     - not upset
     - 11.03
   * - QB
     - not upset
     - 20.64
   * - X
     - 13.25
     - 6.743
   * - XB
     - not upset
     - 11.74
   * - Y
     - 7.374
     - not upset
   * - YB
     - 12.09
     - not upset
   * - QB and Q, charge split
     - not upset
     - 43.1
   * - X and XB, charge split
     - 16.37
     - 9.69
   * - X and Y, charge split
     - 14.67
     - not upset
   * - Y and YB, charge split
     - 10.3
     - not upset

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``tspcdiv2_least_fc``
     - 6.743 fC, X with Q at 1, struck 5 ps before the edge
   * - ``tspcdiv2_least_calm_fc``
     - 6.732 fC
   * - ``tspcdiv2_ratio_to_kit``
     - 1.008, against the specification's 1.0

No pair upsets the divider with less charge than one of its nets alone.

A not upset entry holds only for the six strike times. On the divider's
provisional schematic, single nets were also struck 300 ps before the edge
and 250 ps and 400 ps after the previous edge, and Q, QB, Y and YB then
upset in states where the six times leave them not upset. That probe was not
repeated on the extracted cell.

2/3 prescaler
~~~~~~~~~~~~~

clad_dmp23_1 has the ports Q, CLK, MC, VDD and VSS, and its registers hold A
and B, with Q equal to B. The bench ties MC high, so the cell divides by 3
through the states 00, 01 and 10, written AB. It strikes Q and each inner net
that drives a gate, which leaves out the stack and keeper nodes, and each
protected pair from ``PROTECTED_PAIRS`` in ``clad/cells/dmp23.py``. These are
the nets Q, S, QB, A, AB, X1, XB1, Y1, YB1, X2, XB2, Y2 and YB2 and eight
pairs. The unstruck run starts in state 10, set by ``.ic`` on AB, A, QB, S
and Q with CLK low, so the cell holds 00, 01 and 10 before the second, third
and fourth rising edges. The strikes of a state fall before the edge that
leaves it. The clock, load, strike shape and search are those of the
divide-by-2.

A net holds one level in several states of the loop. Each target is
therefore a net or a pair at one set of levels, struck in every state in
which it holds them, so a net that is high in 00 and 10 and low in 01 gives
two targets. The 1 fC trial strikes each such state at the six times and
ranks them all together, and the charge is bisected at the worst two. The
13 nets and 8 pairs give 36 targets and 378 trial runs.

A struck run is upset when Q crosses VDD/2 a different number of times from
the unstruck run over four output periods, 12 ns, from the start of the
strike, or when Q shows a runt that the unstruck run lacks. The runt catches
a glitch that falls where the cell also loses an output period, which leaves
the count unchanged. The unstruck run must hold A and Q at the state's rails
from the first strike time to each edge, and in the window of every strike
time cross VDD/2 eight times, rise once every three input periods within half
a period and show no runt, or the bench stops. Trial runs end at 3.72 ns and
bisection runs at 15.42 ns. The bench prints ``dmp23_least_fc``,
``dmp23_least_calm_fc`` and ``dmp23_ratio_to_kit``, and the log names each
target by its nets and levels, as xb2 high, with the state of its least.

In the CI run of commit 42f3e0b the prescaler's least was 11.74 fC, on X1
while high in state 10, calm at 11.72 fC, 1.756 times the kit flip-flop's
least. Seven of the 36 targets were upset at 100 fC or less, and the pair X1
and XB1 upset with 11.53 fC split between them. The cell's document, section
Critical charge, gives each of them.

CML divide-by-2
~~~~~~~~~~~~~~~

clad_cmldiv2_1 has the ports I, Q, CLK, IB, VDD and VSS, and takes 20 uA into
IB from the fixture ``i1 VDD IB 20u``. Its master latch holds MP and MN while
CLK is low, its slave latch holds SP and SN while CLK is high, and I and Q
follow MP and SP through the converters. Each output drives 2 fF. A state is
written IQ as the latches hold it, and the outputs follow it later. The
unstruck run starts with MP and SP high by ``.ic``, and the latches then hold
00 before rising edge 1, 10 before the falling edge after it, 11 before rising
edge 2 and 01 before the falling edge after that. The strikes of a state fall
before the edge that ends it, so those of 10 and 01 fall before falling edges.
One unstruck run serves all four states.

The latches sample where the clock phases CLKP and CLKB cross, which the
cell's CLK inverter and NAND gates put well after the edge at its CLK pin.
Before any other run the bench measures that lag on an unstruck run, as the
median over the rising edges and over the falling ones, and then switches
CLK that much early at each rising and each falling edge. Every strike time
then falls before the edge that the latches see, as it does in the TSPC
cells, whose clock devices take CLK itself. A lag outside 0 to 0.25 ns, or
phases that do not cross once after every edge, stop the bench.

The bench strikes every net with source or drain diffusion, 26 nets, and the
protected pairs MP and SP, and MN and SN, from ``PROTECTED_PAIRS`` in
``clad/cells/cmldiv2.py``. CLK drives gates only, and VDD and VSS are left
out, because a voltage source of the bench takes the charge struck there,
while IB, fed by a current source, is struck. A net whose diffusion lies in the NMOS band only is struck
with current leaving it, since an NMOS junction can only pull its net down. A
net in both bands is struck by its level, as in the other cells. No net lies
in the PMOS band only, and the load resistors, on field oxide, add no band.

.. list-table::
   :header-rows: 1

   * - Nets
     - Strike
     - States
     - Times
   * - MP, MN, SP, SN
     - down
     - the two where the net is the higher of its latch's pair
     - ranked
   * - MP and SP, MN and SN, charge split
     - down on both
     - 11, and 00
     - ranked
   * - CLKB, CLKP, CLKN
     - by level
     - all four
     - ranked
   * - BS, PS, the NAND gates' stack nodes
     - down
     - all four
     - ranked
   * - MA, MH, MT
     - down
     - 00 and 11 first, then 10 and 01
     - 150 ps before the edge
   * - SA, SH, ST
     - down
     - 10 and 01 first, then 00 and 11
     - 150 ps before the edge
   * - IB, OFF, ON
     - IB down, OFF and ON by level
     - all four
     - 50 ps before the edge
   * - I, IM, IO, IT, and Q, QM, QO, QT
     - IT and QT down, the others by level
     - one for each level of the output
     - where the output holds that level longest

A latch output that is pulled down cannot lose its level while it is the lower
of its pair, so it is struck only where it is the higher. A ranked net gets
the 1 fC trial at the study's six times in each of its states, and for each
state the time that the trial ranks worst and the earliest time are searched.
A net that turns after the edge comes closest to VDD/2 at the late times
whatever the strike does, while a holding latch struck early can pass a
change through the other latch before the edge. A latch's tail and source
nodes upset it only in the second way, so they are struck at 150 ps alone,
without trials. The bias nets act on every latch at once and are struck at
one time. A converter's nets follow its output, so they are struck at each
level of the output at the study's strike time where the unstruck output has
settled at that level through the strike and keeps it longest.

All the times of one net are searched as one. The first is searched as in the
other cells, 100 fC first, with the bracket closed to 1%, since no row reads
these figures. A latch output of the extracted cell can upset over a window
of charges, from a few fC to some tens of fC, and stay calm at 80 and
100 fC, so a calm 100 fC is checked at 5, 20, 50 and 80 fC. Every other time of the net is struck once at
the first time's calm end and bisected only where it upsets there, and where
the first time stayed calm at 100 fC, the other times take the same checks.
An entry that stays calm is listed as not upset at the charge it was struck
with.

A struck run is upset when I or Q crosses VDD/2 a different number of times
from the unstruck run over two output periods, 4 ns, from the start of the
strike, or when one of its crossings differs from the unstruck run's in
direction or by more than half an input period. The second test catches a
toggle lost and regained within the window, which leaves the count as it was.
The unstruck run must keep each latch's outputs at least 0.15 V apart, half
the least swing of row ``cml_swing_min``, in the direction of the state from
the first strike time to the edge, and in the window of every strike time
turn each output over four times, rising once every two input periods, with
no runt, or the bench stops. Trial runs end at 3.22 ns and the others at
6.92 ns.

The bench prints ``cmldiv2_least_fc``, ``cmldiv2_least_calm_fc`` and
``cmldiv2_ratio_to_kit``, which no row reads, and logs the least of each net
over its states and times beside the kit flip-flop's.

The figures below come from the CI run of commit 12be2c0, where the kit
flip-flop's least was 6.686 fC. The cell took 876 runs.

.. list-table::
   :header-rows: 1

   * - clad_cmldiv2_1, struck net
     - Least (fC)
     - Strike and state
     - Before the edge (ps)
     - Over the kit's least
   * - MN
     - 4.87
     - down, IQ at 01
     - 5
     - 0.7283
   * - MP
     - 5.394
     - down, IQ at 11
     - 150
     - 0.8067
   * - SN
     - 5.512
     - down, IQ at 00
     - 5
     - 0.8243
   * - SP
     - 5.725
     - down, IQ at 11
     - 5
     - 0.8563
   * - Q
     - 6.823
     - down, IQ at 01
     - 150
     - 1.02
   * - I
     - 7.01
     - down, IQ at 11
     - 150
     - 1.048
   * - QO
     - 8.699
     - up, IQ at 01
     - 150
     - 1.301
   * - IO
     - 10.09
     - up, IQ at 11
     - 150
     - 1.509
   * - MA
     - 11.02
     - down, IQ at 00
     - 150
     - 1.649
   * - OFF
     - 12.35
     - up, IQ at 00
     - 50
     - 1.848
   * - QM
     - 13.04
     - down, IQ at 01
     - 150
     - 1.95
   * - IB
     - 13.8
     - down, IQ at 11
     - 50
     - 2.064
   * - IM
     - 15.02
     - down, IQ at 11
     - 150
     - 2.247
   * - ON
     - 26.48
     - down, IQ at 10
     - 50
     - 3.96
   * - MP and SP, charge split
     - 7.601
     - down on both, IQ at 11
     - 5
     - 1.137
   * - MN and SN, charge split
     - 7.915
     - down on both, IQ at 00
     - 5
     - 1.184
   * - BS, CLKB, CLKN, CLKP, IT, MH, MT, PS, QT, SA, SH, ST
     - not upset at 100 fC
     -
     -
     -

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``cmldiv2_least_fc``
     - 4.87 fC, MN pulled down with IQ at 01, struck 5 ps before the edge
   * - ``cmldiv2_least_calm_fc``
     - 4.837 fC
   * - ``cmldiv2_ratio_to_kit``
     - 0.7283, which no row reads

The latch outputs are the cell's weakest nodes, at 0.73 to 0.86 times the
kit flip-flop's least. Latch outputs and MA, struck at the times ranked worst,
upset from 5.4 fC to 20 fC and stayed calm at 100 fC, which the ceiling's
checks at 5 fC and 20 fC catch and which gave most of the run's reversals. In
a separate sweep of the cell's first extraction, the low side of a latch,
which the bench does not strike, upset only with 100 fC, SP with IQ at 10. A
not upset entry holds only for the times tried.
