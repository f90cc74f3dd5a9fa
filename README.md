# clad-prescale

clad-prescale is a radiation-hardened clock-divider cell library for the IHP SG13G2 kit at 1.2 V, made for a detector read-out ASIC. Each divider is meant to keep dividing after a particle strike or to recover within a bounded number of cycles, and to draw only leakage while its clock is stopped. Every cell is drawn by the project's own Python generator on one guard-ringed row template, checked with the kit's DRC and LVS through `signoff`, and characterised from its extracted netlist with ngspice. The first release is judged at the corners typ_1p20V_25C and slow_1p08V_125C.

## Cells

Every cell also has VDD and VSS.

| cell | function | ports | state |
|---|---|---|---|
| clad_tspcdff_1 | TSPC D flip-flop, rising edge, static at either clock level | D, CLK, Q | drawn and characterised at both corners, passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and STRIKE.1, meets both critical charge rows, and is routed in the block |
| clad_tspcdiv2_1 | TSPC divide-by-2 | CLK, Q | drawn and characterised at both corners, passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and STRIKE.1, meets its speed and critical charge rows, and is routed in the block |
| clad_cmldiv2_1 | static CML master-slave divide-by-2 with full-swing I and Q | CLK, IB, I, Q | drawn and characterised at both corners, passes drc, abutment, lvs, pex, lef, original, logic, liberty and STRIKE.1, meets both swing rows and the four division rows, and is routed in the block; its speed row and two arcs items (leakage with IB open) stand in `signoff/pending` |
| clad_dmp23_1 | TSPC 2/3 dual-modulus prescaler, divides by 3 while MC is high | CLK, MC, Q | drawn and characterised at both corners, passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and STRIKE.1, meets its recovery and critical charge rows, and is routed in the block; its speed row stands in `signoff/pending` |
| clad_inv_1 | inverter | A, Y | not built |
| clad_buf_2 | buffer, also the block's clock driver | A, X | not built |
| clad_tie_1 | tie-high and tie-low outputs | HI, LO | not built |
| clad_tap_1 | well tap and guard-ring closure, also the row end cap | none | drawn, passes drc, abutment, lvs, lef and original, and ends and taps every row of the routed block |
| clad_fill_1, clad_fill_2 | filler of one and two sites | none | drawn, pass drc, abutment, lvs, lef and original, and fill the routed block |
| clad_div3_1 | fixed divide-by-3 | CLK, Q | later release |

The flip-flop is a positive-edge TSPC register of 29 transistors. The classic nine-transistor register leaves node X floating while CLK is high and D is low, node Y while CLK is high and X is low, and node QB while CLK is low. Here each of these nodes has a conditional keeper, whose series devices switch it off whenever a driver pulls the node the other way, so no keeper fights a driver once the clock has settled. A device gated by XB keeps the output stage from pulling QB down before Y has fallen, so Q shows no runt at a rising edge. With the clock stopped at either level every gate-driving node is driven or kept, so the cell holds its state down to DC. The hold bench `benches/hold.py` shows this on the extracted cell at the slow corner, where every gate-driving net stays at its rail through 100 us with CLK stopped high or low. The standby bench that is to measure its current with the clock stopped is not built yet. `doc/clad_tspcdff_1.rst` describes the cell.

The divide-by-2 is the same register with QB fed back to its first stage, in 27 transistors, with every keeper at the least width of 0.15 um and one more keeper that holds X high after a rising edge until QB rises. Its devices face the gate rows rather than the rails, which keeps its drain wiring short, and its clock and evaluation devices were sized on the extracted netlist. `doc/clad_tspcdiv2_1.rst` describes the cell.

The 2/3 prescaler holds two such registers, in 58 transistors. Register 1 takes B and MC and register 2 takes the NOR of A and B, each through a complementary first stage whose pull-up runs through a CLK device, so it divides by 3 while MC is high and by 2 while MC is low, and its unused state 11 reaches its loop at the first edge. Its high keepers on X share the first stage's pull-up network, so they never meet a pull-down. At 64 sites it is wider than the block's tap pitch, so it ties its own middle strips to the rails. `doc/clad_dmp23_1.rst` describes the cell, with its state table.

The CML divide-by-2 holds two current-mode latches in a loop, each with rhigh poly loads of about 10.7 kOhm in the PMOS band and a tail that mirrors twice the 20 uA bias current entering IB. Each side of a latch's cross-coupled pair is two devices of W 1.0 um, twice its input pair. The clock phases come from two cross-coupled NAND gates, so each phase rises before the other falls and the latches keep their state across every clock edge. Two converters, each an NMOS pair over a mirrored tail into a PMOS mirror and an inverter, drive I and Q at full swing, Q about a quarter of the output period after I, less the difference between the CLK to I and CLK to Q delays. A bias detector turns the cell off while IB is open, holding the mirror gate at VSS and every output at a rail. The cell draws about 207 uA from VDD at the typical corner with the 20 uA fixture. It is 89 sites wide and ties its own strips. The swing bench, `clad/swing.py`, holds its latch outputs to the swing window, and the division bench, `clad/division.py`, shows it dividing at 1.08 V and 125 C with typical loads and in mismatch samples at slow_1p08V_125C, at 250 MHz and 1 GHz and with CLK ramps at the Liberty's max_transition. `doc/clad_cmldiv2_1.rst` describes the cell.

## Row template

Every cell sits on the site `CladSite`, 0.48 um wide and 15 tracks of 0.42 um high, and is a whole number of sites wide. Its values are written once, in `clad/template.py`, and the generator and the LEF writer read them from there. Metal1 rails run along the bottom (VSS) and top (VDD) edges over contacted rail taps. The NMOS band is enclosed by p+ substrate ties (the VSS rail tap, a middle p+ strip and the edge columns) and the PMOS band likewise by n+ NWell ties, so a row of abutted cells forms a continuous ladder of guard rings. Each cell contacts both middle strips near its sides. Poly never crosses a strip, so the NMOS and PMOS gates of a column are joined by a Metal1 jumper between the two gate rows. `doc/template.rst` lists every template value with the kit rule it is budgeted against, the tool that draws each feature, and the routing inside a cell.

## Getting started

On a fresh machine, from the repository's root:

| command | does |
|---|---|
| `make` | installs the Python dependencies into `.venv` and builds every view into `build/`: GDS, the extracted netlists, LEF, Liberty, Verilog and the routed block |
| `make block` | places and routes the block of `block/` with OpenROAD and merges the cells' GDS into it, in `build/block` |
| `make check-frame` | draws the template frame case and runs `signoff run tests/cases/clad_frame.toml --only drc,abutment` |
| `make check-strike` | runs the strike spacing rule STRIKE.1 on every cell and writes `build/strike/report.txt` |
| `make check` | runs the tests, `make check-frame`, `make check-strike` and `signoff run signoff/clad.toml`, then prints the pending list |
| `make study-resize` | runs the flip-flop resize study into `doc/tspcdff_resize.txt`; not part of `make check` |
| `make probe-leaked-node` | runs the two decks of `tests/cases/leaked_node` at the slow corner (design review, finding 14); not part of `make check` |

The kit is looked for under `$PDK_ROOT/ihp-sg13g2`. `make views` copies the built LEF, Liberty and Verilog views over the committed ones.

`make check` ends with signoff's verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending`. CI runs `.ci/run`, which calls `make check`. It must end within 60 minutes on a machine of 2 cores, and the plan holds it to 50 minutes, measured with `taskset -c 0,1 bash .ci/run` on a fresh clone.

CI wall time: 2,071 s for `taskset -c 0-3 bash .ci/run` on a fresh clone of commit 12be2c0 with an empty HOME, on this project's machine. The last run on 2 cores, 3,537 s for commit 1e383b1, is in the Budget section below, and no run on 2 cores has been made since.

## Characterisation

`make lib` runs the characteriser, `clad/characterise`, on the netlists that `signoff extract` writes, and puts one Liberty file per corner into `build/lib`. `make views` copies them into `lib/`, and the Verilog models take their delays and limits from the typical file. The flip-flop takes 657 ngspice runs per corner, the divider 185, the prescaler 427 and the CML divider 123, 2,784 for the library at both corners, in a pool of one worker per core. It prints a line for each cell and corner at every tenth of those runs. `doc/characterisation.rst` gives the method, the grid and the checks of the characteriser.

## Speed

The speed bench, `clad/speed.py`, runs as the signoff bench `speed` at both corners and finds the highest frequency at which a cell divides by two behind a kit sg13g2_buf_4, with its energy per input cycle at 1 GHz. It runs clad_tspcdiv2_1, clad_tspcdff_1 and the kit's sg13g2_dfrbpq_1, the last two each with a kit inverter from Q to D, and the kit's sg13g2_dfrbp_1 with Q_N to D. Division is not monotonic in frequency near the limit, so after its bisection the bench also runs each subject at fixed fractions of the result, from 0.5 to 0.99, and reports the highest tried frequency that divides while every lower tried one divides too. In the CI run of commit 42f3e0b the divider divided up to 4.36 GHz at typ_1p20V_25C and 2.83 GHz at slow_1p08V_125C, above the specification's 2.5 GHz, against 2.83 and 1.72 GHz for the kit sg13g2_dfrbpq_1. The divider failed at 0.99 times its bisection's 4.56 and 2.89 GHz, which lowered its figures to those. The flip-flop divided up to 2.18 and 1.33 GHz, 0.77 times the kit flip-flop. `make study-resize` shows that its faster variants drop its least critical charge below the kit's, so it keeps its sizes for now. The 2/3 prescaler, with MC high, divides by 3 up to 2.89 GHz at typ_1p20V_25C and 1.775 GHz at slow_1p08V_125C, short of the specification's 2.0 GHz, so its row stands in `signoff/pending`. The CML divider, with 20 uA into IB, divides up to 2.511 GHz at typ_1p20V_25C and 1.43 GHz at slow_1p08V_125C in the CI run of commit 12be2c0, short of the specification's 4.0 GHz because of the wiring capacitance on its latch nets, so its row stands in `signoff/pending` too. At the slow corner it divides at 1.68 GHz, but above 1.43 GHz Q follows I by less than the quarter of an input period that the bench asks for. `doc/studies.rst`, section Speed and energy, gives the method and every figure.

## Hardness

Two studies hold the cells to particle strikes. STRIKE.1, checked by `clad/strike.py`, keeps the source and drain diffusion of the two nets of every protected pair at least 2.0 um apart, and `doc/strike.rst` gives the rule and each pair's distance. The critical charge study, `clad/qcrit.py`, runs as the signoff bench `qcrit` at slow_1p08V_125C and strikes every inner net and the output of the extracted flip-flop, divider, prescaler and CML divider and of the kit's sg13g2_dfrbpq_1 with a double-exponential current. Every search of the TSPC cells and the kit flip-flop closes its bracket until the least charge seen to upset is at most 0.25% above the greatest charge seen calm, and the ratio rows read the upper ends. The CML divider, which no row reads, is resolved to 1%. In the CI run of commit 42f3e0b the flip-flop's least critical charge was 7.159 fC at QB (calm at 7.145 fC), 1.071 times the kit flip-flop's 6.686 fC (calm at 6.671 fC), the divider's least was 6.743 fC at X (calm at 6.732 fC), 1.008 times the kit's, and the prescaler's 11.74 fC at X1 (calm at 11.72 fC), 1.756 times the kit's. Each cell's calm end lies above the kit's upper end. The hand check at Q came within 2.8%. The CML divider's least, in the CI run of commit 12be2c0, was 4.87 fC at MN, 0.728 times the kit flip-flop's, since a resistor-loaded latch output holds its state with a swing of only 0.36 V to 0.41 V. `doc/clad_tspcdff_1.rst`, `doc/clad_tspcdiv2_1.rst` and `doc/clad_dmp23_1.rst` give each cell's figures beside the kit's, and `doc/studies.rst` the method.

## Routed block

`make block` places and routes `block/clad_block.v`, a chain of four flip-flops, a divide-by-2, the 2/3 prescaler and the CML divide-by-2 on the block clock, the last with its bias from the block pin IB, on three rows of `CladSite` with OpenROAD, and signoff's routed check holds its GDS to the kit's DRC and LVS. Taps stand at both ends of every row, and no two neighbouring Metal1 ties to the rails in a row lie more than 20 um apart. The prescaler, 30.72 um wide, and the CML divider, 42.72 um wide, tie their own strips and are fixed side by side in the bottom row before placement. The gaps are filled with clad_fill_2 and clad_fill_1. A netlist that names a cell missing from the library, a failed flow step, a broken tap rule or a router violation stops `make block` and leaves no routed view. `doc/block.rst` describes the floorplan, the flow and its checks.

| figure | value |
|---|---|
| wire length | 275.3 um |
| vias | 49 |
| router violations | 0 |
| instances | 4 clad_tspcdff_1, 1 clad_tspcdiv2_1, 1 clad_dmp23_1, 1 clad_cmldiv2_1, 12 clad_tap_1, 65 clad_fill_2, 6 clad_fill_1 |

These figures come from `make block` in the CI run of commit 12be2c0.

## Budget

The plan's CI budget is made in core-minutes for 2 cores. The measured figures below come from the run of commit 1e383b1 named above, where each stage ran on both cores, so a stage's core-minutes are at most twice its wall time. signoff runs its checks and benches side by side, so their times overlap inside its total. Stages the plan has that are not built yet are left out.

| stage | plan (core-minutes) | measured wall time on 2 cores |
|---|---|---|
| Python install and layout | 4 | install 39 s, GDS 3 s |
| extraction | 2 | 2 s |
| characterisation, two corners | 14 | 1,388 s for 2,676 ngspice runs on 2 workers, 246 of them for the CML divider, about 46 core-minutes |
| routed block flow | 8 | `make block` 14 s, and signoff's routed check 109 s within the signoff run |
| pytest | 3 | 158 s |
| template and resistor frames through signoff | | 37 s |
| STRIKE.1 | | under 1 s |
| critical charge, slow corner | 20 for the release | 3,062 ngspice runs in 1,353 s on 2 workers within the signoff run, 529 s of them for the prescaler's 635 and 399 s for the CML divider's 712, about 45 core-minutes |
| speed and energy bench, both corners | 14, shared with the standby, chain and recovery benches | 111 ngspice runs a corner, 19 of them the CML divider's, 316 s at typ_1p20V_25C and 317 s at slow_1p08V_125C on 2 workers within the signoff run |
| recovery bench, both corners | shared with the speed bench | 8 ngspice runs a corner, 14 s at typ_1p20V_25C and 12 s at slow_1p08V_125C on 2 workers within the signoff run |
| swing bench, both corners | shared with the speed bench | 1 ngspice run a corner, 4 s each within the signoff run |
| `signoff run signoff/clad.toml`, all checks with five faults | 27 | 1,888 s, of which spec 1,785 s, arcs 662 s and logic 484 s side by side |

Against the run of commit 42f3e0b (2,587 s in all), the CML divider added 246 characterisation runs, 712 critical charge runs, 19 speed runs a corner, the swing bench's 2 runs, its logic and arcs items and the resistor frame. The run came to 3,537 s, 59 minutes, 3 s inside the stage deadline that `.ci/run` sets at 59 minutes, so the budget no longer closes at the plan's 50 minutes and another run on 2 cores may overrun. The critical charge study is the long pole of the signoff run, at 1,353 s of its spec check's 1,785 s. Rerun alone on one core, a speed run of the CML divider took 4.6 s to 6.0 s against 3.9 s for the TSPC divider and 5.3 s for the kit flip-flop, so the CML divider's speed runs cost about as much as the others'. The next cuts, in this order, are the later strike times of a CML net that stays calm at 100 fC, such as CLKB and CLKP, the CML tail and source nodes in their holding states only, and the flip-flop's setup and hold bisections, which take most of each corner's characterisation. None of these drops a net, a cell or a check.

Since the run of commit 1e383b1 the repair of the CML divider added the division bench, 33 ngspice runs at 11 points, 164 critical charge runs (876 against 712 for the CML divider) and 6 devices to characterise. In the CI run of commit 12be2c0 on 4 cores, characterisation took 730 s, pytest 276 s and signoff 935 s, of which the spec check took 893 s, the critical charge study 695 s for 3,226 runs and each point of the division bench 18 s to 33 s on 3 workers. The run of commit 1e383b1 on 2 cores came within 3 s of the stage deadline, so a run on 2 cores would now overrun it unless the cuts above are made, and none is made yet.

Since then the prescaler's steady-clock searches for its high width added 108 characterisation runs, 54 a corner, which start once every other job has finished. Characterisation is over its line of the plan. Its bisections for setup, hold and pulse width take most of each corner's 1,392 runs. The flip-flop's 1,314 runs alone took 608 s in the run of commit 8aa61dc and 536 s in the run of commit dc11089, so the figure varies by about 12% between runs.

## Layout tools

The devices and the wiring inside a cell (diffusion, gate poly, contacts, Metal1, Via1 and Metal2) are drawn with PDKMaster (pdkmaster 0.12.1) on the c4m-pdk-ihpsg13g2 technology (0.1.3), whose technology object supplies the enclosures and spacings. pdkmaster-io-klayout exports that layout to klayout.db (0.30.12), which draws the template frame, NWell, the pSD over the PMOS band and the pin shapes and labels, and writes the GDS. `doc/template.rst`, section Drawing tools, gives the tool for each feature and the reason for each one that klayout.db draws.

c4m-flexcell is installed only because c4m-pdk-ihpsg13g2 0.1.3 depends on it. The project does not import it. Its canvas has no guard bands and runs gate poly straight from NMOS to PMOS across the place where this template's middle strips lie, so it could not carry the template.

## Repository layout

| path | holds |
|---|---|
| `clad/` | the Python package: row template, kit access, layout generator, cells, LEF writer, ngspice runner, characteriser, Verilog writer, block floorplan and checks, strike rule, critical charge study |
| `cells/` | hand-written SPICE schematics, one per cell |
| `lef/`, `lib/`, `verilog/` | committed views, generated |
| `benches/` | SPICE benches and the scripts that run them: keeper margins, hold with the clock stopped |
| `signoff/` | signoff configuration, the copy of the locked limits, the pending list |
| `tests/` | pytest; `tests/cases/` for inputs the project writes, such as the template frame case, `tests/faults/` for deliberate test bugs |
| `doc/` | reference manual in reStructuredText, with the row template, the cell documents, the characteriser, the design review and the studies still to be built |
| `block/` | the routed block: netlist, SDC, OpenROAD flow and the GDS merge |
| `.ci/run` | CI: installs, builds, tests, runs signoff, prints the pending list |
| `build/` | everything built, not committed |

## Tools the project needs

| tool | used for |
|---|---|
| signoff | judging the library, and the extraction (`signoff extract`) whose netlists the characteriser simulates; preinstalled on the project's machines and must be on PATH |
| ngspice | simulation and characterisation |
| KLayout | the kit's DRC deck |
| Magic, Netgen | extraction and LVS |
| OpenROAD | placing and routing the block |
| Yosys | reading the Verilog models and the Liberty files |
| Icarus Verilog | simulating the Verilog models |
| make | the build |
| Python 3.11 | the generator and the tests; `make` takes the first `python3.11` on PATH, or `PYTHON=`, and creates `.venv`. `.ci/run` installs Debian's python3.11 and python3.11-venv where they are missing |

## Pending list

`signoff/pending` holds one row for each item that is not met yet, as a key followed by a plain reason. Rows with signoff's own keys (`clad:CHECK` or `clad:CHECK:ITEM`) cover checks that fail in `signoff run`. Rows whose keys begin with `clad-project:` cover the cells, benches, faults and studies of the plan that are not built yet. A row is removed as soon as nothing under it fails. A reason that begins with `tool:` says what signoff did wrong and names the project's own check that stands in.
