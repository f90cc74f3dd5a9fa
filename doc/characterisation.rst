Characterisation
================

The characteriser, the package ``clad/characterise``, writes the library's
Liberty files. For each corner of ``signoff/clad.limits.toml`` it simulates
every cell with ngspice in batch mode on the netlist that ``signoff extract``
writes into ``build/extracted``. That is the netlist which signoff's arcs check
simulates again, so the two see the same wiring capacitance. ``make lib`` runs
it after the extraction and writes ``build/lib/clad_CORNER.lib``, and
``make views`` copies those files into ``lib/``, where the ``[[rebuilt]]``
entry of ``signoff/clad.toml`` holds them equal to a fresh build. The Verilog
models read their path delays and timing limits from the typical file (see
the cell documents).

Simulation
----------

Each run includes the kit's MOS, resistor and capacitor models at the
corner's process, ``res`` and ``cap`` sections, sets the corner's temperature
and supply, and uses the kit's ``.spiceinit``. Every run is one ngspice
process on one thread. A job, which is one table point or one whole
bisection, has its own run folder under ``build/characterise/CORNER/CELL``,
and a pool of as many workers as the process may use cores runs the jobs of
all corners together. The bisections are queued first because they take
longest.

The run count of each cell at each corner is fixed by the grid. A table point
or a leakage state takes one run, and a bisection takes its reference, its two
ends and its 10 steps. The characteriser prints a line for each cell and
corner at every tenth of its runs, with the runs done, the runs in all and the
seconds since the start, and stops with an error where a cell ran other than
that count.

Inputs are straight ramps between the rails. A slew S, measured between 20%
and 80% of the swing as in the kit's Liberty, is a ramp of S / 0.6. Delays
are taken between the 50% points and slews between the 20% and 80% points.
Every run uses Gear integration at ``reltol=1e-4``. The maximum time step is
fixed per kind of run.

.. list-table::
   :header-rows: 1

   * - Run
     - Maximum step
     - Reason
   * - table point
     - 10 ps
     - within 0.5% of a 2 ps step on the clock-to-Q delay
   * - capture in a bisection
     - 20 ps
     - moves the push-out of a capture by 0.15 percentage points or less
       against 10 ps where the push-out is under 5%, at half the cost
   * - leakage hold
     - 200 ns
     - the 10 us hold needs no finer step once the state has settled

Grid
----

.. list-table::
   :header-rows: 1

   * - Table
     - Index 1
     - Index 2
   * - delay, output slew, output energy
     - CLK slew 0.01, 0.04, 0.12, 0.35 and 1.0 ns
     - load 0.001, 0.004, 0.012, 0.035 and 0.1 pF
   * - input energy
     - input slew, as the delay table
     -
   * - setup and hold
     - CLK slew 0.01, 0.12 and 1.0 ns
     - D slew, the same three values
   * - minimum pulse width
     - CLK slew 0.01, 0.04 and 0.1 ns
     -

The largest load is the output's ``max_capacitance`` and the largest slew the
inputs' ``max_transition``. The pulse-width index stops at 0.1 ns because a
pulse narrower than its own ramp never reaches the rail, and at 0.3 ns the
flip-flop already passed with a triangle pulse as wide as the ramp, so the
search had no failing end.

Measures
--------

Clock to output
~~~~~~~~~~~~~~~

One run per delay table point clocks the flip-flop through seven rising
edges, with D set in the low phase before each so that the edges capture 0,
1, 0, 0, 1, 1 and 0. A quarter period is 0.6 ns plus 1.5 input ramps plus
15 ns per pF of load, which leaves Q settled at the slow corner before the
next event. Q is checked twice in the high phase after every edge, and a run
where Q is more than 10% of VDD from the captured value stops the
characteriser. Edge 2 gives the rising delay and slew, and edge 3 the falling
ones.

Energy
~~~~~~

Each event's energy is the energy drawn from VDD over one quarter period
after it starts, less the supply power of the window's last tenth times the
window, which removes leakage. The Q rising energy also leaves out the
C V\ :sup:`2` that the supply spends on the load. The input sources' energy is
not counted.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Events
   * - Q from CLK, ``rise_power`` and ``fall_power``
     - edge 2 and edge 3
   * - CLK, ``rise_power``
     - edges 4 and 6, which leave Q as it was, averaged over the loads
   * - CLK, ``fall_power``
     - the falling edges after edges 4 and 5
   * - D, when ``!CLK``
     - D changes in the low phases before edges 2, 3 and 5
   * - D, when ``CLK``
     - D changes in the high phases after edges 6 and 7

Pin capacitance
~~~~~~~~~~~~~~~

The charge that an input's source delivers over each of its event windows,
divided by VDD, gives one capacitance per event. ``rise_capacitance`` and
``fall_capacitance`` are the means over the rising and the falling events of
all delay table runs, and ``capacitance`` the mean over both.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each constraint comes from one capture. The first edge stores the other value
and the second edge captures the one under test. A capture passes when Q
crosses VDD/2 once after the capturing edge, ends within 10% of VDD of the
captured value, and comes no more than 1% later than in a reference capture
where D moves a quarter period from the edge. The bisection tries both ends
of its bracket first, so that a bracket which does not hold stops the run,
and then halves it 10 times. The Liberty takes the passing end.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Moved
     - Bracket
   * - setup, D rising or falling
     - the 50% point of D before the 50% point of CLK
     - from D starting 0.15 ns after the clock ramp ends, to a quarter period
       before the edge
   * - hold, D rising or falling
     - the 50% point of D after the 50% point of CLK
     - from D moving at the middle of the low phase, to a quarter period after
       the edge
   * - high pulse
     - the width of the high phase that holds the capturing edge
     - from one ramp to half a period
   * - low pulse
     - the width of the low phase before the capturing edge
     - from one ramp to half a period

A pulse width is searched for both captured values and the greater is
written.

signoff's arcs check describes a capture that works as one with no glitch and
under 1% push-out, and the characteriser takes the same bound. A looser bound
was not tried against it. The flip-flop's
clock-to-Q delay grows slowly as D moves towards the edge, because MN14 waits
for XB before QB can fall, so its setup times by this definition are long,
256 ps for D rising at the smallest slews at typ_1p20V_25C. The cell still
captures D much later than that, at a longer delay.

Leakage
~~~~~~~

For each of the eight states of CLK, D and Q, one run clocks the cell into
the state, stops the clock at its level and holds for 10 us. The leakage is
the mean power from all sources, VDD and the inputs held at VDD, over the
last 1 us of the hold. The run stops the characteriser if Q has moved more
than 10% of VDD from the stored value. ``cell_leakage_power`` is the mean of
the eight states, and the characteriser prints the state that leaks most.

Checks of the characteriser
---------------------------

signoff's arcs check simulates one table point of each delay and slew table,
each constraint and pulse width at one grid point, the pin capacitances, three
leakage states and each pin's energy again, and every item passes. Two
kinds of figure are compared with a second method in
``tests/test_characterise_crosscheck.py``, each to within 10%, on the
extracted netlist at typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Second method's value
     - Liberty
   * - CLK to Q rising, CLK slew 10 ps into 1 fF
     - the deck ``tests/cases/crosscheck/clock_to_q.sp``, pulse sources and
       ``.meas``
     - 113.6 ps
     - 113.1 ps
   * - CLK to Q falling, same point
     - same deck
     - 205.8 ps
     - 205.1 ps
   * - D capacitance
     - small-signal runs at 1 MHz in 20 mV steps across the swing, with CLK at
       either rail, averaged over the swing
       (``tests/cases/crosscheck/input_capacitance.sp``)
     - 4.43 fF
     - 4.21 fF
   * - CLK capacitance
     - same deck, with D at either rail
     - 11.02 fF
     - 10.65 fF

The same tests also require that the comparison fails for swapped edges and
for a capacitance off by a factor of two. The waveform measures, the
bisection, the Liberty reader and writer, and the runner's handling of a
garbled or missing ngspice output have unit tests of their own.

signoff's arcs check does not simulate the setup and hold of the prescaler's
MC. It tries a constraint only where the two orders of the pin and the clock
leave the outputs apart, and from 01 Q falls at the edge whichever MC it
takes. ``tests/test_characterise_prescaler.py`` holds the capture criterion
to synthetic waveforms and the bisections to a stand-in that takes MC at a
known time.

Run count
---------

.. list-table::
   :header-rows: 1

   * - Jobs per corner
     - Runs each
     - Runs per corner
   * - 25 delay table points
     - 1
     - 25
   * - 36 setup and hold points, D rising and falling
     - 13
     - 468
   * - 12 pulse widths, 3 slews by 2 levels by 2 captured values
     - 13
     - 156
   * - 8 leakage states
     - 1
     - 8

Each bisection runs its reference, its two bracket ends and 10 steps. The
flip-flop therefore takes 657 runs per corner and 1,314 for the two corners.

The divider clad_tspcdiv2_1 has no D, so it has no setup or hold and four
leakage states, CLK by Q. Its 25 table points, 12 pulse widths of 13 runs and
4 leakage states come to 185 runs per corner, and with the flip-flop to 842
runs per corner. Each divider run sets Q by ``.ic`` while
the operating point is found, measures rise and fall at the third and fourth
rising edges, and takes its pulse widths at CLK slews of 0.01, 0.02 and
0.04 ns, because on its schematic the divider still divided with a triangle
pulse as wide as a 0.1 ns ramp, which left the search no failing end.

Prescaler
---------

The prescaler clad_dmp23_1 holds two registers, A and B, and Q is B. At each
rising CLK edge A takes B and MC, and B takes neither A nor B, so that it
divides by 3 through 00, 01 and 10 while MC is high and by 2 through 00 and
01 while MC is low. Its Liberty states this as a statetable on CLK and MC
with the nodes IA and IB, whose rows the characteriser derives from that
rule, and Q's function is IB. State 00 is the Liberty's state 0 and the
Verilog model's initial state.

Every prescaler run sets its starting state by ``.ic`` on AB, A, QB, S and Q
with CLK low and writes A beside Q. A run stops the characteriser where Q or
A is more than 10% of VDD from the state it should hold. The runs add
``trtol=0.15`` to the options and take a maximum step of 50 ps. On the
schematic at typ_1p20V_25C, against a 1 ps step at ``reltol=1e-5``, this
keeps the slews within 1.1% and the delays within 0.05%, where a 10 ps step
without it read the slews of the fastest table point 11% and 19% high.

Clock to output
~~~~~~~~~~~~~~~

One run per delay table point clocks five rising edges from 00. Q rises with
MC low, falls to 10 with MC high, stays low as 10 goes to 00, rises with MC
high and falls to 00 with MC low. The arc has no ``when``, and signoff's arcs
check holds such an arc to its slowest side state, so each delay and slew
table takes the greater of its two edges at each point. MC rises and falls
once in a low phase of 01, where S is high and MC switches X1, and once in a
high phase. The pin capacitances come from these events as the flip-flop's
do.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Events
   * - Q from CLK, ``rise_power`` and ``fall_power``
     - the two rising and the two falling Q edges, each pair averaged
   * - CLK, ``rise_power``
     - the edge from 10 to 00, which leaves Q as it was
   * - CLK, ``fall_power``
     - the falling edges after the first four rising edges
   * - MC, when ``!CLK``
     - MC rising and falling in the low phases of 01
   * - MC, when ``CLK``
     - MC falling in the high phase of 10 and rising in that of 00

Setup and hold of MC
~~~~~~~~~~~~~~~~~~~~

MC matters only at an edge from 01, and the value it captures shows on Q only
at the next edge. A captured low leads to 00, where Q rises at the next edge,
and a captured high leads to 10, where Q stays low. A capture run leads from
00 to 01 with a first edge, captures MC at the second and watches Q at the
third. It passes where Q follows those states and at the third edge rises no
more than 1% later than in the reference, or stays within 10% of VDD of VSS.
A marginal capture leaves AB between the rails, which shows as a late or
missing rise or as a runt where Q should stay low. Captures that started in
01 set by ``.ic`` came out 2 to 7 ps from those that reached 01 by an edge,
which is why the first edge is run. The brackets are the flip-flop's, except
that the hold bracket ends where the 50% points of CLK and MC lie a quarter
period apart. The run at each bracket's high end is the reference, so a
bisection takes 12 runs.

MC changes once per change of modulus, so its setup and hold tables take the
grid's two outer slews, 0.01 ns and 1 ns, on a template of their own,
``mode_constraint_template``. On the 3 by 3 grid they took 72% of the
prescaler's runs. Capture runs take a maximum step of 200 ps. On the extracted
cell at slow_1p08V_125C, three bisections gave the same setup and hold with
that step as with 50 ps.

Pulse width
~~~~~~~~~~~

The pulse widths are searched with MC high from 00 and from 01, the two
states whose edge moves Q, each reached by a first edge, and the greater of
the two is written. The searches take the divider's CLK slews and template.
A low pulse is judged by Q's push-out at the edge after it, and from 01,
whose edge sets A, also at the next edge. The falling edge of a high pulse
about as wide as the clock-to-Q delay couples into Q's own edge, and on the
schematic at typ_1p20V_25C it pushed Q out by up to 1.9% between widths that
passed on either side. A high pulse is therefore judged by Q's levels at its
own edge and by the push-out at the next. The searches from 10, whose edge
only clears A, stayed below the greater of the other two at every slew and
corner on the schematic, and are not run.

Steady clock and period
~~~~~~~~~~~~~~~~~~~~~~~

A single pulse in a slow clock leaves out the path from QB through S to
register 1, which a steady clock with MC high runs at every third edge, and
a short high phase makes that path late. A steady clock whose phases are
the single pulses' widths therefore need not divide. The high width is
searched a second time at each slew of the index, as the least high phase
of a steady clock whose low phase is the low width, and the Liberty writes
the greater of that and the single pulses' high width. The low width is the
single pulses' alone.

A steady-clock run starts in 00 with MC high and clocks nine rising edges,
three output periods, the first one low phase after the start. It passes
where Q follows the states at every edge and no Q edge comes more than 5%
later than in the run at the bracket's high end. signoff's arcs check holds
the delay tables to 5% of ngspice, so that bound keeps the tables within
their tolerance at every clock the Liberty accepts. The bracket runs from one
ramp to half a period, as for the pulse widths, and its 10 steps resolve it
to 1.4 ps or finer.

The bisection assumes that a wider phase of either level, and MC low, pass
wherever its answer does. After it, runs at a quarter, a half and three
quarters of the way from the answer to the bracket's high end, one with
twice the low phase, and one with MC low, judged against an MC low run at
the high end, must also pass, or the characteriser stops. A search thus
takes 18 runs.

The CLK pin's ``min_period`` is the greatest sum of the high and low widths
over the index, because ``min_period`` takes no slew. OpenSTA reports it in
``report_check_types -min_period``, and the Verilog model carries it as
``$period``. ``tests/test_dmp23_steady_clock.py`` reads the committed
Liberty at each corner and runs the extracted cell, with 1 fF on Q and CLK
ramps of the index's first slew, on the two steady clocks at the least
period it allows, one with the least high phase and one with the least low
phase. The cell must divide by 3 with MC high and by 2 with MC low over five
output periods, judged as the speed bench judges division, and must fail
to divide by 3 at 0.8 of both phases of the first clock. The search and the
test load Q with 1 fF. With the Liberty's ``max_capacitance`` of 0.1 pF on
Q the registers still divide at the least period, but Q, high for one input
period, does not rise past 80% of VDD, and the test keeps that case as an
expected failure.

.. list-table::
   :header-rows: 1

   * - Figure at a CLK slew of 0.01 ns
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - least high pulse in a slow clock (ps)
     - 103.0
     - 167.2
   * - least high phase of a steady clock (ps)
     - 131.4
     - 215.3
   * - low width (ps)
     - 209.1
     - 332.5
   * - ``min_period``, from a CLK slew of 0.04 ns (ps)
     - 361.0
     - 572.7

The single pulse's figure is that of the Liberty committed before the
steady-clock search, at commit d8fcf1d, and the others are those of the
committed Liberty, which ``make views`` wrote for commit ea3e560. The
``min_period`` of
361.0 ps and 572.7 ps lets STA accept up to 2.77 GHz and 1.746 GHz, against
the 2.89 GHz and 1.775 GHz up to which the extracted cell divided by 3 on
the speed bench, with a kit sg13g2_buf_4 clock, in the CI run of commit
42f3e0b.

Leakage
~~~~~~~

Liberty's ``when`` names pins only, so the leakage is written for the eight
states of CLK, MC and Q. Twelve runs hold each of 00, 01 and 10 at each level
of CLK and MC, reaching the state by one rising edge where CLK is high. Q low
is written as the mean of 00 and 10, and Q high as 01.
``cell_leakage_power`` is the mean of the twelve runs, which counts each state
of the divider alike.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Jobs per corner
     - Runs each
     - Runs per corner
   * - 25 delay table points
     - 1
     - 25
   * - 16 setup and hold points, MC rising and falling
     - 12
     - 192
   * - 12 pulse widths, 3 slews by 2 levels by 2 starting states
     - 12
     - 144
   * - 3 steady-clock high widths, one at each slew
     - 18
     - 54
   * - 12 leakage states
     - 1
     - 12

The steady-clock searches start once the low widths are known, after the
other jobs of every cell and corner. The prescaler takes 427 runs per corner,
and the library 1,269 per corner and 2,538 for the two corners.

CML divider
-----------

The static CML divider clad_cmldiv2_1 holds a master latch, open while CLK is
high, and a slave latch, open while CLK is low. The master takes the slave's
inverse and drives I, and the slave takes the master and drives Q, so I
toggles after each rising CLK edge and Q takes I after the falling edge that
follows. Its Liberty states this as a level-sensitive statetable on CLK with
the nodes IM and IS, the functions of I and Q. Both nodes at 0, with I and Q
low, are the Liberty's state 0 and the Verilog model's initial state.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Liberty
   * - CLK
     - input
     - capacitance, minimum pulse width at both levels
   * - I
     - output
     - ``rising_edge`` arc from CLK, energy
   * - Q
     - output
     - ``falling_edge`` arc from CLK, energy
   * - IB
     - input
     - direction only, with no arc and no capacitance

Every run but the leakage runs feeds 20 uA into IB through the line
``i1 VDD IB 20u``, the fixture of signoff's ``[[cell]]`` entry, and loads I
and Q alike. A run sets its start by ``.ic`` on the latch outputs MP, MN, SP
and SN with CLK low, the low side 0.4 V below VDD. The runs take the
prescaler's options and maximum step.

Clock to output and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~

One run per delay table point clocks two periods from I and Q low: I rises,
Q rises, I falls and Q falls. I and Q are checked twice after every edge. The
cell draws a standing current of about 200 uA, which settles over about
2.5 ns after an edge as the mirror gate IB recovers, so a quarter period is
1.5 ns longer than the other cells'.

An edge's energy is the energy drawn from VDD over two quarter periods from
the start of the CLK ramp, less the power of the window's last tenth over the
whole window, and a rising output's energy also leaves out the
C V\ :sup:`2` of its load. This is signoff's measure, the supply's charge
beyond the standing current at the end of its run. The fixture's 20 uA flows
through VDD's source, but it is constant and leaves with the standing
current. The standing current changes with the state by up to 39 uA at
typ_1p20V_25C, and the current after the edge is taken off the whole window,
so a single energy can be negative. Every CLK edge moves I or Q, so the whole
edge lies in the output's ``internal_power`` and CLK has none. That edge
also switches the CLK inverter and the NAND gates that make the clock
phases, so on the extracted cell the sum of I's rise and fall is 75.9 fJ at
typ_1p20V_25C.

Pulse width
~~~~~~~~~~~

A high pulse is searched from the first rising edge to the falling edge after
it, and a low pulse from the falling edge to the next rising one, each from I
and Q both low and both high, and the greater width is written. A width holds
where each output moves once and settles, and the pulse's first move comes no
more than 1% later than at half a period. The second move is held to its
level only, since its delay depends on the time since the first move as the
mirror gate recovers, by up to 2.6% after a high pulse and 6% after a low one
between widths of 0.3 and 1.3 ns on the schematic at typ_1p20V_25C. The
bisection takes the run at its high end as its reference, as the prescaler's
do. The tables take CLK slews of 0.01 and 0.04 ns on their own template,
``cml_width_template``.

Leakage
~~~~~~~

The leakage runs leave IB open and carry no fixture. The bias detector then
holds IB at VSS and the converters hold I and Q at VSS, which each run checks
at the end of a 10 us hold. The leakage is written for CLK low and for CLK
high, with I and Q low, each the mean power from VDD and CLK's source over
the last 1 us, and ``cell_leakage_power`` is the mean of the two. signoff's
arcs check keeps the fixture in its operating points, so it compares these
figures with the standing power of the biased cell, about 240 uW at
typ_1p20V_25C with I and Q low, and its leakage items fail. They stand in
``signoff/pending``, and ``tests/test_cml_leakage.py`` compares each
leakage with the supply power of an operating point of the extracted cell
with IB open, within the same factor of 1.35.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Jobs per corner
     - Runs each
     - Runs per corner
   * - 25 delay table points
     - 1
     - 25
   * - 8 pulse widths, 2 slews by 2 levels by 2 starts
     - 12
     - 96
   * - 2 leakage states
     - 1
     - 2

The CML divider takes 123 runs per corner, and the library 1,392 per corner
and 2,784 for the two corners.
