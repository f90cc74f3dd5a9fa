from __future__ import annotations

import argparse
import itertools
import os
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from clad import kit, spice
from clad.characterise import library
from clad.characterise.cml import CmlBench, CmlDivider
from clad.characterise.flipflop import Bench, CharacterisationError, FlipFlop, Grid
from clad.characterise.prescaler import PULSE_STARTS, STATES, Prescaler, PrescalerBench
from clad.characterise.waveform import FALL, RISE
from clad.files import write_atomically
from clad.progress import Progress

GRID = Grid(
    slews_ns=(0.01, 0.04, 0.12, 0.35, 1.0),
    loads_pf=(0.001, 0.004, 0.012, 0.035, 0.1),
    constraint_slews_ns=(0.01, 0.12, 1.0),
    pulse_slews_ns=(0.01, 0.04, 0.1),
    steps=10,
    # On its provisional schematic the divider still divided with a triangle pulse as wide as the
    # ramp at a CLK slew of 0.06 ns at typ_1p20V_25C, so that its bisection had no failing end there.
    divider_pulse_slews_ns=(0.01, 0.02, 0.04),
    # MC changes once per change of modulus, and its setup and hold took 72% of the prescaler's runs
    # on the 3 by 3 grid, so its tables keep the grid's outer slews only.
    mode_constraint_slews_ns=(0.01, 1.0),
    # On its schematic the CML divider's pulse widths grew by at most 16% from a CLK slew of 0.01 to
    # 0.04 ns and lay within 2% of a straight line between, so its tables keep those two slews.
    cml_pulse_slews_ns=(0.01, 0.04),
)
CELLS = {
    "clad_tspcdff_1": dict(data="D", clock="CLK", output="Q"),
    "clad_tspcdiv2_1": dict(data=None, clock="CLK", output="Q"),
    "clad_dmp23_1": dict(mode="MC", clock="CLK", output="Q"),
    "clad_cmldiv2_1": dict(clock="CLK", outputs=("I", "Q"), bias="IB"),
}


def kinds(pins: dict):
    """The cell, bench and results classes for a cell's pins."""
    if "mode" in pins:
        return Prescaler, PrescalerBench, library.PrescalerResults
    if "bias" in pins:
        return CmlDivider, CmlBench, library.CmlResults
    return FlipFlop, Bench, library.FlipFlopResults


def liberty_name(corner: str) -> str:
    return f"clad_{corner}.lib"


def tasks(bench: Bench, results: library.FlipFlopResults):
    grid = bench.grid
    prescaler = isinstance(bench.cell, Prescaler)
    for i, j in itertools.product(range(len(grid.slews_ns)), range(len(grid.loads_pf))):
        yield results.sweep, (i, j), bench.sweep, (i, j)
    if prescaler or not bench.cell.divides:
        count = len(grid.constraint_slews(bench.cell))
        for kind, direction, i, j in itertools.product(("setup", "hold"), (RISE, FALL), range(count), range(count)):
            yield results.constraints, (kind, direction, i, j), bench.constraint, (kind, direction, i, j)
    # a prescaler's pulse widths start from the states whose edge moves Q, a register's capture either value,
    # and the CML divider's from I and Q both at either level
    captures = PULSE_STARTS if prescaler else (0, 1)
    for level, i, capture in itertools.product(("high", "low"), range(len(grid.pulse_slews(bench.cell))), captures):
        yield results.pulses, (level, i, capture), bench.pulse, (level, i, capture)
    if prescaler:
        states = [levels + state for levels in itertools.product((0, 1), repeat=2) for state in STATES]
    else:
        states = itertools.product((0, 1), repeat=len(bench.cell.state_pins))
    for state in states:
        yield results.leakage, state, bench.leakage, state


def steady_tasks(bench: Bench, results: library.FlipFlopResults):
    """The prescaler's steady-clock searches, which take the low widths that the first jobs find."""
    if not isinstance(bench.cell, Prescaler):
        return
    for i in range(len(bench.grid.pulse_slews(bench.cell))):
        yield results.steady, i, bench.steady, (i, lambda i=i: results.pulse("low")[i] / library.NS)


def run_jobs(pool: ThreadPoolExecutor, jobs):
    """Run the jobs and store each result under its key, or stop at the first error. An argument that is
    a callable is called as its job is submitted, so that a job can take what earlier jobs found."""
    futures = {pool.submit(function, *[argument() if callable(argument) else argument for argument in arguments]):
               (target, key) for target, key, function, arguments in jobs}
    done, pending = wait(futures, return_when=FIRST_EXCEPTION)
    for future in pending:
        future.cancel()
    for future in done:
        error = future.exception()
        if error is not None:
            raise error
    for future, (target, key) in futures.items():
        target[key] = future.result()


def characterise(corners, netlists: Path, lefs: Path, work: Path, workers: int, grid: Grid = GRID,
                 cells=tuple(CELLS)):
    benches, collected = [], {}
    for corner in corners:
        found = []
        for name in cells:
            pins = CELLS[name]
            netlist = netlists / f"{name}.spice"
            kind, bench_kind, results_kind = kinds(pins)
            cell = kind(name, library.ports(netlist, name), **pins)
            bench = bench_kind(cell, corner, netlist, work / corner.name / name, grid)
            results = results_kind(cell, corner, grid, library.area(lefs / f"{name}.lef"))
            benches.append(bench)
            found.append(results)
        collected[corner.name] = found
    pairs = list(zip(benches, itertools.chain(*collected.values())))
    jobs = [job for bench, results in pairs for job in tasks(bench, results)]
    later = [job for bench, results in pairs for job in steady_tasks(bench, results)]
    for bench in benches:
        planned = sum(bench.planned(function.__name__) for _, _, function, _ in jobs + later
                      if function.__self__ is bench)
        bench.progress = Progress(f"characterise: {bench.cell.name} at {bench.corner.name}", planned, sys.stdout)
    # the longest jobs first, so that no worker is left with a bisection at the end
    jobs.sort(key=lambda job: job[2].__name__ == "sweep")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        run_jobs(pool, jobs)
        run_jobs(pool, later)
    for bench in benches:
        if bench.runs != bench.progress.planned:
            raise CharacterisationError(f"{bench.cell.name} at {bench.corner.name}: {bench.runs} runs where"
                                        f" {bench.progress.planned} were planned")
    runs = {corner: sum(bench.runs for bench in benches if bench.corner.name == corner) for corner in collected}
    return collected, runs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m clad.characterise",
        description="Characterise every cell on its extracted netlist and write one Liberty file per corner.")
    parser.add_argument("out_dir", metavar="OUT_DIR", type=Path)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--corner", action="append", help="characterise only this corner (repeatable)")
    parser.add_argument("--cell", action="append", choices=list(CELLS),
                        help="characterise only this cell (repeatable); the Liberty holds only these")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="parallel ngspice runs (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        table = spice.corners()
        names = arguments.corner or list(table)
        unknown = [name for name in names if name not in table]
        if unknown:
            raise spice.SpiceError(f"unknown corner {', '.join(unknown)}; the limits name {', '.join(table)}")
        if arguments.work.exists():
            shutil.rmtree(arguments.work)
        cells = [name for name in CELLS if name in (arguments.cell or CELLS)]
        collected, runs = characterise([table[name] for name in names], arguments.netlists, arguments.lef,
                                       arguments.work, max(1, arguments.jobs), cells=cells)
        arguments.out_dir.mkdir(parents=True, exist_ok=True)
        for name, results in collected.items():
            path = arguments.out_dir / liberty_name(name)
            write_atomically(path, library.liberty(table[name], GRID, results))
            for result in results:
                state, value = library.worst_state(result.leakage)
                print(f"{result.cell.name} at {name}: worst leakage {value * library.PW:.1f} pW "
                      f"with {', '.join(result.cell.state_pins)} = {', '.join(map(str, state))}")
            print(f"wrote {path} after {runs[name]} ngspice runs")
    except (CharacterisationError, library.LibraryError, spice.SpiceError, kit.KitError, OSError) as error:
        print(f"clad.characterise: error: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {sum(runs.values())} ngspice runs on {arguments.jobs} workers "
          f"in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
