from __future__ import annotations

import argparse
import sys
from pathlib import Path

from clad.layout import LayoutError
from clad.template import TemplateError


def cells():
    from clad.cells import tspcdff
    return {tspcdff.NAME: tspcdff.CELL}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clad.gds")
    parser.add_argument("out", type=Path)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    try:
        library = cells()
        names = args.names or sorted(library)
        for name in names:
            if name not in library:
                raise LayoutError(f"no generator for cell {name}")
            path = library[name].write(args.out / f"{name}.gds")
            print(f"wrote {path}")
    except (LayoutError, TemplateError) as error:
        print(f"clad.gds: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
