Design review
=============

The plan of clad-prescale (the row template, the cells, the benches and the
CI budget) was reviewed against the requirements before any cell was drawn.
The reviews worked concrete cases: test rows drawn with the template's numbers
and run through the kit's main and maximal DRC decks, and short ngspice probes
on the kit's models. Each finding below gives the case that fails, its
severity, the fix taken into the plan, and the test or run that covers it.
Where that test does not exist yet, the entry says "not built yet" and names
its row of ``signoff/pending``. The row stays there until the test exists and
passes.

Findings of the first review
----------------------------

Finding 12 came from the first run of the corrected template frame through
signoff, after findings 1 to 11 had been fixed in the plan. Finding 13 came in
the same way from the first run of the flip-flop, clad_tspcdff_1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A lone cell fails the kit's DRC. With rail taps 0.36 um wide and NWell
       0.40 um above the top edge, NWell encloses the VDD tap by 0.22 um
       against 0.24 um (NW.e), NMOS gates lie 0.27 um from the VSS tap's pSD
       against 0.30 um (pSD.j), and pSD.i fails in the same way at the top of
       the PMOS band. Two reviews found it independently with a drawn row.
     - blocker
     - Rail taps 0.30 um wide, NWell 0.42 um above the top edge and 0.24 um
       beyond both sides, and pSD beyond the sides as finding 12 gives. The
       redrawn row was clean in both decks.
     - The template frame case in ``tests/cases/`` through
       ``signoff run --only drc,abutment``, and the drc item of every cell in
       ``signoff run signoff/clad.toml``. The template itself refuses values
       that break NW.e or pSD.j.
   * - 2
     - A one-site filler with two 0.15 um edge columns leaves 0.18 um of
       Activ between them against 0.21 um (Act.b), and 0.12 um between their
       pSD against 0.31 um (pSD.b).
     - major
     - A one-site cell draws one solid 0.48 um column in each band.
     - ``signoff run --only drc,abutment,routed`` with clad_fill_1 in the
       block. clad_fill_1 passes drc and abutment, and the routed block uses
       it in every row, whose odd width in sites leaves a one-site gap.
   * - 3
     - The end cap stopped NWell and pSD at its outer side, so its outer edge
       columns broke NW.e and pSD.c1 at the end of every row.
     - blocker
     - Every cell, the tap cell included, draws NWell 0.24 um and pSD 0.16 um
       beyond both of its sides.
     - The template frame case and the drc item of every cell. clad_tap_1
       ends every row of the routed block, whose GDS passes the kit's DRC in
       signoff's routed check.
   * - 4
     - A stopped chain leaves later dividers with their clock high, because a
       stopped divider output is high in half of its states. The TSPC nodes
       that float while CLK is high then drift. At 125 C, 0.19 nA of PMOS
       leakage moves 2.5 fF by 0.5 V in about 7 us, which draws crowbar
       current and can flip the stored state. The first standby bench held
       CLK low only and could not see this.
     - major
     - Every TSPC cell is static at both clock levels. Its keepers are
       overwritten by the evaluating stage at the slow corner and fight no
       driver once the clock has settled, so division holds down to DC.
     - Partly covered. The flip-flop's conditional keepers (MN2, MN3 and MN4
       on X, MN7 and MN8B with MP6 and MP7 on Y, MN11B and MN12 with MP10
       and MP11 on QB) are in the schematic ``cells/clad_tspcdff_1.spice``
       and in the layout, and lvs, which passes, holds the layout to them.
       ``benches/tspcdff_keepers.sp`` gives each keeper's margin against its
       driver. The signoff bench ``hold`` (``benches/hold.py``) holds the
       extracted flip-flop for 100 us with CLK stopped high and low at the
       slow corner, and every gate-driving net stays at its rail. Its test
       shows the count of floating nets rise on a copy of the netlist
       without MN4. Not built yet: the chain bench held
       100 us at the slow corner (``clad-project:bench:chain``,
       ``clad:spec:chain_floating_gates``) and the patch that removes one
       keeper, which must fail the standby row
       (``clad-project:fault:missing-keeper``).
   * - 5
     - PMOS loads with their gates at VSS cannot give 0.30 V of swing at both
       corners. A 0.2/0.2 um load drops 0.32 V at 20 uA at the typical
       corner but passes only 16.1 uA at 1.08 V and 125 C. A 0.15/0.13 um
       load drops 0.51 V at the slow corner and 0.17 V at the typical one.
       Scaling the width with the current does not help.
     - blocker
     - Poly resistor loads (rhigh, or rppd where area allows), the swing
       window of rows ``cml_swing_min`` and ``cml_swing_max`` at every
       corner, and a print of the stack's operating point.
     - The swing bench (``clad/swing.py``, signoff bench ``swing``) on the
       extracted clad_cmldiv2_1 at both corners, with rhigh loads. In the CI
       run of commit 1e383b1 the least swing was 0.3497 V and the greatest
       0.4043 V, and the bench logs the stack's operating point.
   * - 6
     - The critical charge study struck mid-phase and missed the sampling
       window. A TSPC probe struck mid-phase did not slip at 100 fC, but
       slipped at 20, 10 and 5 fC when struck 150, 80 and 30 ps before the
       edge. A phase-slip criterion cannot see a flip-flop upset, and a
       reference run that failed to divide counted as no upset.
     - major
     - A trial charge at six strike times packed before the active edge,
       then 7 bisection steps at the worst of them. Upset criteria for each
       kind of cell, runts included. A reference run that does not divide
       fails the bench. A node that survives 100 fC is listed as such.
     - The probe as a case in ``tests/cases/``, and a reference that does
       not divide, which must fail. Not built yet: ``clad-project:qcrit``.
   * - 7
     - The hand checks took wiring capacitance only. The extracted netlist
       carries the wiring, while gate and junction capacitance sit in the
       device models. An AC run gave 2.6 fF to 2.85 fF of device capacitance
       on a small node, so the wiring capacitance times VDD/2 came out 3 to
       10 times low. The energy check had the same fault.
     - major
     - C_node from an AC run on the extracted netlist and V_trip from the
       driven stage's DC transfer curve. A 1 ps strike must upset at C_node
       times the distance to V_trip within the limit of row
       ``qcrit_hand_check``.
     - The qcrit bench's hand check at Q of clad_tspcdff_1, held to row
       ``qcrit_hand_check``, and ``tests/test_qcrit.py``, where the same
       comparison with half the charge fails the row. The case with a known
       lumped capacitor is not built yet: ``clad-project:case:lumped-node``.
   * - 8
     - The standby bench's mid-rail flag tripped on correct cells. The kit's
       sg13g2_dfrbpq_1 holds net3 at 16% of VDD with CLK low and D high, a
       TSPC stack node sits at 84% to 86%, and the CML common-source node
       with IB open at 75% to 80%. None of these nets drives a gate.
     - major
     - Only nets that drive a gate are flagged.
     - The kit flip-flop must pass the standby bench, and a planted floating
       gate must fail it. Not built yet: ``clad-project:bench:standby``,
       ``clad-project:fault:missing-keeper`` and
       ``clad:spec:standby_floating_gates``.
   * - 9
     - signoff's ``start`` key gives one power-up state per configuration, so
       the logic check starting from state 00 never reaches the unused state
       11. A prescaler stuck in that state would pass.
     - major
     - A recovery bench starts the extracted prescaler in each of its four
       states by ``.ic``, at both MC levels, and prints the cycles it takes
       to reach the division loop, held to row ``dmp23_recovery``.
     - That bench, ``clad/recovery.py``, and the fault
       ``prescaler_self_loop``, which maps state 11 to itself and which
       signoff's faults check catches on row ``dmp23_recovery``. The logic
       check still starts from state 00 only.
   * - 10
     - signoff drives every Liberty input that ``bias`` does not name from a
       voltage source. The 20 uA fixture alone would leave IB at 0 V or VDD,
       and logic and arcs would fail on the CML cell.
     - minor
     - ``bias = {IB = "open"}`` with the fixture, no timing arc on IB, and a
       Verilog model that divides with IB at z.
     - ``signoff run`` on clad_cmldiv2_1 at both corners with this
       ``bias`` and fixture. logic passes. arcs passes but for leakage,
       because signoff keeps the fixture in its leakage operating point, and
       I's energy, which lies near zero. Those items stand in
       ``signoff/pending`` with reasons starting 'tool:', and
       ``tests/test_cml_leakage.py`` holds the leakage with IB open.
   * - 11
     - The CI budget did not close. The stages planned for 8 cores came to 54
       minutes, about 138 minutes on 2 cores. Critical charge was
       undercounted: the kit flip-flop adds 16 nets, every protected pair
       adds runs, and the CML cell has 18 to 20 nets, which made about 7,000
       runs of 0.6 s to 0.9 s each.
     - blocker
     - The budget is kept in core-minutes and held to 50 minutes of wall
       time on 2 cores. Critical charge runs at the slow corner only, with 13
       runs per node and state, characterisation takes about 2,000
       transients, and counts are cut in a stated order that drops no node,
       cell or check.
     - ``taskset -c 0,1 bash .ci/run`` on a fresh clone, which prints each
       stage's run count and wall time. The measured wall time is recorded
       in the README, section Getting started.
   * - 12
     - With pSD only 0.03 um beyond the cell sides, a lone p+ edge column's
       pSD is 0.21 um wide against 0.31 um (pSD.a). It fails on every cell
       and at both ends of every row.
     - blocker
     - pSD 0.16 um beyond both sides over the p+ columns, and transistor
       diffusion at least 0.36 um from either side, so that a neighbour's
       side pSD stays 0.20 um away (pSD.d needs 0.18 um). The two-site frame
       then passed drc and abutment, and its lef and lvs items passed.
     - The template frame case through ``signoff run --only drc,abutment``,
       and the drc and abutment items of every cell.
   * - 13
     - In the flip-flop, 11.52 um wide, the kit's LU.d and LU.d1 (at most
       6 um of tie diffusion beyond a contact) failed at the centres of the
       n+ and p+ middle strips, at (5.76, 3.30) and (5.76, 2.45) um. The
       strips reached a contact only through the edge columns and the rail
       taps.
     - blocker for any cell wider than about 9 um
     - Every cell contacts each middle strip 0.17 um from both of its sides,
       under a Metal1 patch 0.16 um wide and 0.58 um high. A one-site cell
       takes one contact at its centre. The inset keeps the patches of
       abutted cells 0.18 um apart (M1.b), and the patch meets M1.d
       (0.09 um2). A cell wider than about 12 um takes more strip contacts,
       as the redrawn clad_tspcdff_1, 15.36 um wide, takes a third.
     - The drc item of every cell, and clad_tspcdff_1's drc in
       ``signoff run signoff/clad.toml``, which passes. The template refuses
       an inset or a patch that breaks M1.b or M1.d, and the generator
       refuses a cell whose strips reach more than 6 um beyond a contact,
       which ``tests/test_layout.py`` tries at 26 and 27 sites.

The reviews also confirmed the template's height and site, the 2.19 um
minimum between NMOS and PMOS drains, Cnt.e at both gate rows, the middle
strips, the CML stack at 1.08 V with a full-swing clock (about 0.3 V to 0.41 V
left across the tail at 20 uA), an NMOS-input converter reaching 0.26 V,
OpenSTA and Yosys reading a statetable, and a TSPC flip-flop of about 12 sites
and 36 um2 against 48.99 um2 for the kit's sg13g2_dfrbpq_1.

The drawn CML divider leaves less across its tails than that probe. In the
CI run of commit 1e383b1 the swing bench found 0.24 V across each tail
device at slow_1p08V_125C, below its saturation voltage of 0.30 V, with the
mirror's L of 0.5 um and 40 uA a latch, so the tails pass 34 uA there. The
swing still holds its row (document clad_cmldiv2_1, section Swing and
operating point).

Findings of the second reading
------------------------------

A second reading of the plan found three cases that the standby and chain
benches, as first planned, would pass or could not judge. None of the three
benches is built yet. Their rules are folded into the Standby leakage and Chain
sections of Studies and benches. Finding 14 was shown by a short simulation.
Findings 15 and 16 concern the dividers and the CML cell, which were not drawn
when they were found. No simulation has been run for them yet, so they stand on
the plan's text.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The floating-gate test passes a node that has leaked all the way to
       the wrong rail. An operating point gives the end state at once, and
       an unkept node rests near a rail, outside the window of 10% to 90% of
       VDD. The stored state is lost, and both floating-gate rows still
       pass. ``make probe-leaked-node`` showed it at the slow corner on the
       classic nine-transistor register with X stored low, D falling after
       the edge and CLK stopped high. X leaked up to 1.035 V, Y fell through
       half of VDD after 2.3 us, and Q fell from 1.04 V to 0 V. After
       100 us X, Y and Q all lay outside the window, so the state was lost
       where an operating-point bench sees nothing. clad_tspcdff_1,
       extracted, held X below 0.03 mV and Q at 1.08 V through the same
       100 us.
     - major
     - The bench clocks the cell to a known state, stops the clock and holds
       for 100 us in a transient. It counts every gate-driving net that moves
       from its settled level by more than 10% of VDD, then restarts the
       clock and checks that division resumes from the held state.
     - The probe decks in ``tests/cases/leaked_node``. The bench rule is
       not built yet: ``clad-project:case:leaked-node``.
   * - 15
     - The standby benches never visit most stored states of the dividers.
       An operating point gives one solution per clock level, and a chain
       stopped after one to four edges shows the prescaler one rising edge
       at most.
     - major
     - Each cell is clocked into every register state and stopped at both
       clock levels before it is measured. The chain is stopped after each
       of 24 consecutive edges with MC high and after each of 16 with MC
       low.
     - Not built yet: ``clad-project:case:unvisited-states``.
   * - 16
     - The chain's standby bias is undefined. With 20 uA still in IB, the CML
       outputs sit at 49% to 72% of VDD and drive gates. With IB open, I and
       Q park at a rail that nothing states.
     - major
     - Standby means that the clock stops first and IB opens after it. The
       chain bench states the levels at which I and Q park, and further
       chain runs drive the TSPC divide-by-2 directly and stop its clock at
       each level.
     - Not built yet: ``clad-project:case:chain-bias``.

Findings of the review after the first landing
----------------------------------------------

After the flip-flop landed, the plan moved the strike rule and the critical
charge study ahead of the dividers, and three rows now hold each TSPC cell's
least critical charge to at least the kit flip-flop's. A review of that change
worked its cases with ngspice probes at slow_1p08V_125C and with signoff's
manual. Each finding is entered here with the issue that builds the part.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The budget did not close. One strike run took 0.42 s on a small TSPC
       register and 1.05 s on the kit flip-flop at a 5 ps step, the pairs
       were undercounted, and critical charge came to about 75
       core-minutes. A 100 us hold at a 5 ps step would take hours.
     - blocker
     - The strike is a PWL current whose corners are breakpoints, each
       stored state gets one polarity, and every hold bench steps at most
       1 us with PWL clock corners.
     - The qcrit bench prints its run count and wall time, and the README's
       Budget section holds them beside the plan. The study bisects over
       the whole range from 0.1 fC to 100 fC in 7 steps, as its issue asks,
       not from the trial's bracket.
   * - R2-2
     - fmax_tspcdiv2 has no margin. The classic nine-transistor divide-by-2,
       schematic, failed at 4.0 GHz at the slow corner, and the flip-flop's
       38% extraction loss would leave it near 2.2 GHz against 2.5 GHz.
     - major
     - The divider's schematic must divide at about 4.0 GHz before its
       layout, or a faster static single-phase topology is taken.
     - The speed bench's row fmax_tspcdiv2. The schematic divided at
       3.67 GHz at the slow corner, short of 4.0 GHz, so the layout was drawn
       to lose less than the flip-flop's 38%. It faces the channel, fixes
       its tracks and was sized on its extracted netlist, and the extracted
       cell divides at 2.89 GHz, a 21% loss, in the signoff run of commit
       1bb5f70.
   * - R2-3
     - A fixed trial charge cannot pick the worst strike time. A node that
       needed 7.1, 4.6, 3.9 and 3.7 fC at four times was upset at all four by
       a 10 fC trial, and bisecting the first would report 1.9 times the
       least.
     - major
     - The six times are ranked by the struck net's closest approach to
       VDD/2 at a trial charge, and the worst two are bisected.
     - ``tests/test_qcrit.py`` ranks unequal approaches given in both
       orders. The per-net table is in Studies and benches, section
       Critical charge.
   * - R2-4
     - The plan let a bench read the cells it does not judge from
       ``build/extracted``, which a fault copy does not reach. A bench's
       ``cell`` key takes a list, and ``$SIGNOFF_NETLIST`` then holds every
       listed cell.
     - major
     - Every bench lists in ``cell`` each cell it simulates, kit references
       included, and reads them all from ``$SIGNOFF_NETLIST``.
     - The qcrit bench lists clad_tspcdff_1 and sg13g2_dfrbpq_1 and reads
       both from ``$SIGNOFF_NETLIST``. signoff's spec check runs it.
   * - R2-5
     - Two planned faults could not be caught. A patch without ``build`` is
       judged on the unpatched GDS, and a ``says`` text that the clean run
       also prints is refused.
     - major
     - Every patch to a generator or a schematic has a ``build`` that
       redraws the cell, and the strike fault looks for a text that only a
       violation prints.
     - The fault ``strike_pair`` has ``build = "make gds"`` and looks for
       ``STRIKE.1 violation: clad_tspcdff_1 pair Y, YB``. signoff's faults
       check runs it. The fault ``prescaler_self_loop`` patches the
       prescaler's schematic and generator together and has
       ``build = "make gds"``.

Findings on the landed benches
------------------------------

After the divide-by-2 landed, the landed cells were run again on separate
benches written apart from the project's. The findings below came from those
runs rather than from a reading of the plan, and the issue titled "Critical
charge to one percent, fmax below every failing point, and progress on long
stages" builds the fixes of R3-1 to R3-3.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The critical charge search stepped by 5.5%, seven halvings of 0.1 fC
       to 100 fC on a log scale, while the ratio rows are judged at 1.0. The
       divider's ratio was 1.055 (7.10 fC against 6.73 fC), exactly one
       step. A separate bench with ten steps put the kit flip-flop's least
       at 7.10 fC on net6, one step above the project's figure.
     - major
     - Every search, the kit flip-flop's included, closes its bracket until
       the upper end is at most 0.25% above the lower end, starting from
       the trial's end where the trial decides. The ratio rows read the
       upper ends, and the cell documents give both ends of each cell's
       least.
     - ``tests/test_qcrit.py``: thresholds at 1.004 and 0.996 times a
       reference give ratios above and below 1.0, with and without a
       trial's end, the bracket from a trial that upsets and from one that
       does not, a target that nothing upsets, and a window of upsets below
       a closed bracket. In the CI run of commit 0003d89 the flip-flop's
       ratio came to 1.071 and the divider's to 1.008, and the cell
       documents give both ends of each least.
   * - R3-2
     - The speed bench's bisection assumed that division fails at every
       frequency above the first failing one. The extracted divide-by-2 at
       the slow corner with ideal edges divided up to 2.9 GHz, failed from
       3.0 to 3.2 GHz and divided again at 3.3 GHz with resistance
       extracted, so a bisection could report about 3.17 GHz.
     - major
     - Each subject also runs at 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.99
       times the bisection's result, and fmax is the highest tried frequency
       that divides while every lower tried frequency divides too.
     - ``tests/test_speed.py``: pass maps with a failing window below the
       bisection's result, the pick over tried points given in both
       orders, and, as an expected failure, a window between two of the
       fractions, which the bench does not try. In the CI run of commit
       0003d89 the divider failed at 0.99 times its bisection's result at
       both corners, which lowered its fmax from 4.555 and 2.890 GHz to
       4.362 and 2.828 GHz.
   * - R3-3
     - The characteriser (606 s of a 1,175 s CI run on 2 cores), the
       critical charge study and the speed bench printed nothing while they
       ran.
     - minor
     - Each prints a line per subject and corner at every tenth of its
       runs, with runs done, runs in all and seconds so far.
     - ``tests/test_progress.py`` counts the lines on fake benches of all
       three, and the CI log shows the characteriser's.
   * - R3-4
     - The extracted CML divider stopped dividing at 1.08 V and 125 C with
       typical loads, and in mismatch samples at slow_1p08V_125C.
     - blocker
     - Cross-coupled pairs twice as wide, clock phases from cross-coupled
       NAND gates.
     - Bench ``division``, four rows.
   * - R3-5
     - clad_dmp23_1's single-pulse widths let STA pass a steady clock of
       103 ps high and 209 ps low, on which the extracted cell did not
       divide by 3.
     - major
     - High width from a steady clock, ``min_period`` on CLK.
     - ``tests/test_dmp23_steady_clock.py``
