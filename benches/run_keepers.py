import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from clad import kit, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "clad_tspcdff_1": ROOT / "benches" / "tspcdff_keepers.sp",
    "clad_tspcdiv2_1": ROOT / "benches" / "tspcdiv2_keepers.sp",
    "clad_dmp23_1": ROOT / "benches" / "dmp23_keepers.sp",
}
DECK = DECKS["clad_tspcdff_1"]
LIMITS = spice.LIMITS
RUNS = ROOT / "build" / "benches" / "keepers"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# level, margin and table labels
KEEPERS = [
    ("keeper_x_clk_v", "keeper_x_margin_v", "X low", "CLK falling"),
    ("keeper_y_low_clk_v", "keeper_y_low_margin_v", "Y low", "CLK falling"),
    ("keeper_y_high_x_v", "keeper_y_high_margin_v", "Y high", "X rising"),
    ("keeper_qb_high_clk_v", "keeper_qb_high_margin_v", "QB high", "CLK rising"),
    ("keeper_qb_low_y_v", "keeper_qb_low_margin_v", "QB low", "Y falling"),
]
PRESCALER_KEEPERS = [
    ("keeper_x1_low_mc_clk_v", "keeper_x1_low_mc_margin_v", "X1 low", "CLK falling, MC low, S high"),
    ("keeper_x1_low_s_clk_v", "keeper_x1_low_s_margin_v", "X1 low", "CLK falling, S low, MC high"),
    ("keeper_x1_high_s_v", "keeper_x1_high_s_margin_v", "X1 high", "S rising, MC high"),
    ("keeper_x1_high_mc_v", "keeper_x1_high_mc_margin_v", "X1 high", "MC rising, S high"),
    ("keeper_y1_low_clk_v", "keeper_y1_low_margin_v", "Y1 low", "CLK falling"),
    ("keeper_y1_high_x_v", "keeper_y1_high_margin_v", "Y1 high", "X1 rising"),
    ("keeper_ab_high_clk_v", "keeper_ab_high_margin_v", "AB high", "CLK rising"),
    ("keeper_ab_low_y_v", "keeper_ab_low_margin_v", "AB low", "Y1 falling"),
    ("keeper_x2_low_ab_clk_v", "keeper_x2_low_ab_margin_v", "X2 low", "CLK falling, AB low, QB high"),
    ("keeper_x2_low_qb_clk_v", "keeper_x2_low_qb_margin_v", "X2 low", "CLK falling, QB low, AB high"),
    ("keeper_x2_high_qb_v", "keeper_x2_high_qb_margin_v", "X2 high", "QB rising, AB high"),
    ("keeper_x2_high_ab_v", "keeper_x2_high_ab_margin_v", "X2 high", "AB rising, QB high"),
    ("keeper_y2_low_clk_v", "keeper_y2_low_margin_v", "Y2 low", "CLK falling"),
    ("keeper_y2_high_x_v", "keeper_y2_high_margin_v", "Y2 high", "X2 rising"),
    ("keeper_qb_high_clk_v", "keeper_qb_high_margin_v", "QB high", "CLK rising"),
    ("keeper_qb_low_y_v", "keeper_qb_low_margin_v", "QB low", "Y2 falling"),
]
CELL_KEEPERS = {
    "clad_tspcdff_1": KEEPERS,
    "clad_tspcdiv2_1": KEEPERS + [("keeper_x_high_qb_v", "keeper_x_high_margin_v", "X high", "QB rising")],
    "clad_dmp23_1": PRESCALER_KEEPERS,
}
# the devices of each keeper in the order of CELL_KEEPERS, each stack named from its VDD end
KEEPER_DEVICES = {
    "clad_tspcdff_1": ("MN2-MN3-MN4", "MN8B-MN7", "MP7-MP6", "MP11-MP10", "MN12-MN11B"),
    "clad_tspcdiv2_1": ("MN2-MN4", "MN8B-MN7", "MP7-MP6", "MP11-MP10", "MN11B-MN12", "MP13-MP3"),
    "clad_dmp23_1": (
        "MN2-MN4", "MN2-MN4", "MP1S-MP3", "MP1M-MP3", "MN8B-MN7", "MP7-MP6", "MP11-MP10", "MN11B-MN12",
        "MN22-MN24", "MN22-MN24", "MP21B-MP23", "MP21A-MP23", "MN28B-MN27", "MP27-MP26", "MP31-MP30",
        "MN31B-MN32",
    ),
}
REFERENCE = "inverter_threshold_v"
REFERENCE_INVERTER = {
    "clad_tspcdff_1": "MP12/MN13",
    "clad_tspcdiv2_1": "MP12/MN13",
    "clad_dmp23_1": "MP32/MN34",
}


def keepers(cell="clad_tspcdff_1"):
    return CELL_KEEPERS[cell]


def margins(cell="clad_tspcdff_1"):
    return [margin for _, margin, _, _ in keepers(cell)]


def figures_of(cell="clad_tspcdff_1"):
    return [name for level, margin, _, _ in keepers(cell) for name in (level, margin)] + [REFERENCE]


MARGINS = margins()
FIGURES = figures_of()



class BenchError(RuntimeError):
    pass


def parse_figures(text, cell="clad_tspcdff_1"):
    try:
        return spice.read_figures(text, figures_of(cell))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def check_margins(figures, cell="clad_tspcdff_1"):
    failing = [f"{name} = {figures[name]:.3f}" for name in margins(cell) if not figures[name] > 0]
    if failing:
        raise BenchError(f"keeper margins not positive: {', '.join(failing)}")


def check_log(text):
    try:
        spice.check_log(text, "the log")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def corner_settings(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise BenchError(f"corner {name} is not in {LIMITS.relative_to(ROOT)}")
    return corners[name]


def corner_include(name):
    corner = corner_settings(name)
    return (
        f".lib cornerMOSlv.lib mos_{corner['process']}\n"
        f".param supply = {corner['vdd']}\n"
        f".temp {corner['temp']}\n"
    )


def prepare(folder, corner):
    spice.prepare(folder)
    (folder / "corner.sp").write_text(corner_include(corner))


def simulate(folder, deck):
    try:
        return spice.simulate(folder, deck)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def run_corner(corner, folder=None, cell="clad_tspcdff_1"):
    folder = RUNS / cell / corner if folder is None else folder
    deck = DECKS[cell]
    if not deck.is_file():
        raise BenchError(f"the keeper deck {deck} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    prepare(folder, corner)
    shutil.copyfile(deck, folder / deck.name)
    figures = parse_figures(simulate(folder, deck.name), cell)
    check_margins(figures, cell)
    return figures


def table(results, cell="clad_tspcdff_1"):
    corners = list(results)
    lines = [
        f"{cell}",
        "",
        "| keeper holding | swept input | " + " | ".join(f"{corner} level, margin (V)" for corner in corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for (level, margin, holding, swept), devices in zip(keepers(cell), KEEPER_DEVICES[cell], strict=True):
        cells = [f"{results[corner][level]:.3f}, {results[corner][margin]:.3f}" for corner in corners]
        lines.append(f"| {holding} by {devices} | {swept} | " + " | ".join(cells) + " |")
    cells = [f"{results[corner][REFERENCE]:.3f}" for corner in corners]
    lines.append(f"| reference inverter {REFERENCE_INVERTER[cell]} | QB rising | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="keeper switching levels and margins of the TSPC cells")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only this corner (repeatable)")
    parser.add_argument("--cell", action="append", choices=list(DECKS), help="run only this cell (repeatable)")
    arguments = parser.parse_args(argv)
    tables = []
    try:
        for cell in arguments.cell or DECKS:
            results = {corner: run_corner(corner, cell=cell) for corner in arguments.corner or CORNERS}
            tables.append(table(results, cell))
    except (BenchError, kit.KitError) as error:
        print(f"run_keepers: error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(tables)
    (RUNS / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
