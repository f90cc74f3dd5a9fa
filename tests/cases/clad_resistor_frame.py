import argparse
import re
import sys
from pathlib import Path

from clad.layout import END_EXTENSION, IMPLANT_REACH, PSD_SPACE_NACTIV, Cell, Chain, Gate, Node, Pin, Resistor

# a diode-connected mirror device of L = 0.5 um beside a minimum-length switch, started clear of
# the strip contact so that the B drain's stub can rise to the channel
NMOS = Chain("N", 0.54, [Node("B", "drain"), Gate("B", 1.0, "MN2", l=0.5), Node("VSS", "rail"),
                         Gate("A", 0.5, "MN1"), Node("Y", "drain")])
# R2's implants keep pSD.d from the chain's diffusion
R2_START = round(NMOS.end + END_EXTENSION + PSD_SPACE_NACTIV + IMPLANT_REACH, 3)

# R1 loads Y from VDD in the PMOS band, and R2 joins Y to the mirror in the NMOS band
FRAME = Cell(
    name="clad_resistor_frame_14",
    sites=14,
    chains=[NMOS],
    resistors=[
        Resistor("R1", "P", 1.0, 3.0, Node("VDD", "rail"), Node("Y", "drain")),
        Resistor("R2", "N", R2_START, 2.0, Node("Y", "drain"), Node("B", "drain")),
    ],
    # A rises from its gate pad past the channel wires, and Y lies on the stub of R1's head
    pins=[
        Pin("A", ((1.575, 1.87, 1.785, 3.72),)),
        Pin("Y", ((4.455, 3.84, 4.665, 4.56),)),
    ],
    ports=["A", "Y", "VDD", "VSS"],
)

SIGNAL_PINS = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL")}
UNITS = {"u": 1e-6, "n": 1e-9, "": 1.0}


class ExtractedError(RuntimeError):
    """The extracted netlist lacks a resistor of the plan, or cannot be read."""


def _metres(text: str) -> float:
    match = re.fullmatch(r"((?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?)(u|n|)", text.strip().lower())
    if not match:
        raise ExtractedError(f"size {text!r} is not a length")
    return float(match[1]) * UNITS[match[2]]


def extracted_resistors(path) -> list:
    """(ends, bulk, w, l) of each rhigh in an extracted netlist, nets in lower case and sizes in um."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such netlist")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].upper().startswith("X") or fields[4].lower() != "rhigh":
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise ExtractedError(f"{path}: {fields[0]} gives no w or l")
        found.append((frozenset(net.lower() for net in fields[1:3]), fields[3].lower(),
                      round(_metres(sizes["w"]) * 1e6, 3), round(_metres(sizes["l"]) * 1e6, 3)))
    return found


def check_extracted(path, cell=FRAME):
    """The extracted netlist keeps each resistor of the plan, on its nets and bulk, with its w and l."""
    found = extracted_resistors(path)
    wanted = [(frozenset((r.left.net.lower(), r.right.net.lower())), r.bulk.lower(), r.w, r.l)
              for r in cell.resistors]
    if sorted(found, key=repr) != sorted(wanted, key=repr):
        raise ExtractedError(f"{path}: rhigh resistors {sorted(found, key=repr)} where the plan has"
                             f" {sorted(wanted, key=repr)}")
    return found


def main(argv=None):
    from clad.abstract import SIGNAL_PINS as LIBRARY_PINS
    from clad.abstract import AbstractError, write_library

    parser = argparse.ArgumentParser(prog="python tests/cases/clad_resistor_frame.py")
    commands = parser.add_subparsers(dest="command", required=True)
    lef = commands.add_parser("lef", help="write the frame's abstract, whose pins clad/abstract.py does not list")
    lef.add_argument("gds_dir", type=Path)
    lef.add_argument("lef_dir", type=Path)
    extracted = commands.add_parser("extracted", help="check the resistors of the netlist that signoff's pex wrote")
    extracted.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "lef":
            for path in write_library(args.gds_dir, args.lef_dir, {**LIBRARY_PINS, FRAME.name: SIGNAL_PINS}):
                print(f"wrote {path}")
        else:
            for ends, bulk, w, l in check_extracted(args.netlist):
                print(f"extracted rhigh between {' and '.join(sorted(ends))} over {bulk}: w = {w} um, l = {l} um")
    except (AbstractError, ExtractedError) as error:
        print(f"clad_resistor_frame: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
