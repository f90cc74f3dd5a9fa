from __future__ import annotations

import argparse
import runpy
import sys
from pathlib import Path


def library():
    from clad.cells import cmldiv2, dmp23, physical, tspcdff, tspcdiv2
    cells = {module.NAME: module.CELL for module in (tspcdff, tspcdiv2, dmp23, cmldiv2)}
    cells.update({cell.name: cell for cell in physical.CELLS})
    return cells


def plan_cells(path: Path):
    from clad.layout import Cell, LayoutError
    if not path.is_file():
        raise LayoutError(f"{path}: no such plan")
    found = {value.name: value for value in runpy.run_path(str(path)).values() if isinstance(value, Cell)}
    if not found:
        raise LayoutError(f"{path}: the plan defines no cell")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clad.gds")
    parser.add_argument("out", type=Path)
    parser.add_argument("names", nargs="*")
    parser.add_argument("--plan", type=Path, help="a Python file whose Cell objects are drawn instead of the library")
    args = parser.parse_args(argv)
    # the template is checked on import, so its errors are caught here too
    try:
        from clad.layout import LayoutError
        from clad.template import TemplateError
    except ValueError as error:
        print(f"clad.gds: error: {error}", file=sys.stderr)
        return 1
    try:
        cells = plan_cells(args.plan) if args.plan else library()
        names = args.names or sorted(cells)
        for name in names:
            if name not in cells:
                raise LayoutError(f"no generator for cell {name}")
            path = cells[name].write(args.out / f"{name}.gds")
            print(f"wrote {path}")
    except (LayoutError, TemplateError) as error:
        print(f"clad.gds: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
