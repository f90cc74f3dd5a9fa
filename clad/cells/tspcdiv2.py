from clad.layout import Cell, Chain, Gate, Node, Pin

NAME = "clad_tspcdiv2_1"
PORTS = ["Q", "CLK", "VDD", "VSS"]

# Each pair is two nodes that a single strike can upset together with less
# charge than either needs alone.
PROTECTED_PAIRS = [
    ("X", "XB", "X and its inverter XB close the keeper loop that holds X low while CLK is high"),
    ("Y", "YB", "Y and its inverter YB close the keeper loop that holds Y at either level while CLK is high"),
    ("QB", "Q", "QB and the output Q close the keeper loop that stores the state while CLK is low"),
    ("X", "Y", "a strike raising X and lowering Y while CLK is high passes a wrong value to the output stage"),
]

WIDTH = {
    "MP1": 1.85, "MP2": 1.52, "MN1": 0.46, "MP5": 0.46, "MN6": 0.6, "MN8A": 0.78,
    "MP9": 1.17, "MN10": 0.78, "MN11A": 0.78, "MP12": 0.9, "MN13": 0.6,
}
KEEPER = 0.15
# STRIKE.1 keeps the diffusion of each protected pair 2.0 um apart, so the rail nodes
# between Y and YB and between QB and Q carry diffusion that no contact needs, and
# stage 2 starts far enough right of X for its XB drain.
STRIKE_EXTRA = 0.82
STAGE2_START = 3.13
# the CLK stub of MN8A drops past its neighbour's rail strap to the wire over the NMOS devices
CLEAR_CLOCK = 0.08


def w(name):
    return WIDTH.get(name, KEEPER)


# stage 1 and its keepers
STAGE1_NMOS = [
    Node("VSS", "rail"), Gate("QB", w("MN1"), "MN1"), Node("X", "drain"), Gate("CLK", w("MN2"), "MN2"),
    Node("k1"), Gate("XB", w("MN4"), "MN4"), Node("VSS", "rail"),
]
STAGE1_PMOS = [
    Node("VDD", "rail"), Gate("XB", w("MP13"), "MP13"), Node("k2"), Gate("QB", w("MP3"), "MP3"),
    Node("X", "drain"), Gate("CLK", w("MP2"), "MP2"), Node("a"), Gate("QB", w("MP1"), "MP1"), Node("VDD", "rail"),
]
# XB inverter, stage 2 and the YB inverter
STAGE2_NMOS = [
    Node("XB", "drain"), Gate("X", w("MN5"), "MN5"), Node("VSS", "rail", extra=CLEAR_CLOCK),
    Gate("CLK", w("MN8A"), "MN8A"),
    Node("n2a"), Gate("X", w("MN6"), "MN6"), Node("Y", "drain"), Gate("CLK", w("MN8B"), "MN8B"), Node("n2b"),
    Gate("YB", w("MN7"), "MN7"), Node("VSS", "rail", extra=STRIKE_EXTRA), Gate("Y", w("MN9"), "MN9"),
    Node("YB", "drain"),
]
STAGE2_PMOS = [
    Node("XB", "drain"), Gate("X", w("MP4"), "MP4"), Node("VDD", "rail", extra=CLEAR_CLOCK),
    Gate("YB", w("MP7"), "MP7"), Node("p2"),
    Gate("X", w("MP6"), "MP6"), Node("Y", "drain"), Gate("CLK", w("MP5"), "MP5"),
    Node("VDD", "rail", extra=0.48 + STRIKE_EXTRA), Gate("Y", w("MP8"), "MP8"), Node("YB", "drain"),
]
# stage 3 and the output inverter
STAGE3_NMOS = [
    Node("VSS", "rail"), Gate("Y", w("MN11A"), "MN11A"), Node("n3a"), Gate("CLK", w("MN10"), "MN10"),
    Node("QB", "drain"), Gate("Y", w("MN11B"), "MN11B"), Node("n3b"), Gate("Q", w("MN12"), "MN12"),
    Node("VSS", "rail", extra=STRIKE_EXTRA), Gate("QB", w("MN13"), "MN13"), Node("Q", "drain"),
]
# p3 carries extra diffusion so that MP11 clears the Y gate of MN11A below it
STAGE3_PMOS = [
    Node("VDD", "rail"), Gate("Q", w("MP11"), "MP11"), Node("p3", extra=0.39), Gate("CLK", w("MP10"), "MP10"),
    Node("QB", "drain"), Gate("Y", w("MP9"), "MP9"), Node("VDD", "rail", extra=0.54 + STRIKE_EXTRA),
    Gate("QB", w("MP12"), "MP12"), Node("Q", "drain"),
]

# stage 1 starts far enough right for the X high keeper to its left
STAGE1 = 1.025
# output stage placed so that Q falls on a Metal2 track of the block flow
STAGE3 = 9.905

CELL = Cell(
    name=NAME,
    sites=30,
    ports=PORTS,
    chains=[
        Chain("N", STAGE1, STAGE1_NMOS),
        Chain("P", STAGE1 - 0.51, STAGE1_PMOS),
        Chain("N", STAGE1 + STAGE2_START, STAGE2_NMOS),
        Chain("P", STAGE1 + STAGE2_START, STAGE2_PMOS),
        Chain("N", STAGE3, STAGE3_NMOS),
        Chain("P", STAGE3 - 0.42, STAGE3_PMOS),
    ],
    strip_contacts=(3.49,),
    # Y and QB switch in opposite senses, so the tracks keep them apart, and the keeper
    # nets lie between them
    facing="channel",
    tracks={"CLK": 1.56, "X": 2.0, "Y": 2.44, "XB": 2.875, "YB": 3.31, "Q": 3.31, "QB": 3.75},
    # CLK leaves its stage 1 gate pad upward and turns onto a Metal2 track above the PMOS devices
    pins=[
        Pin("CLK", ((1.955, 3.62, 2.165, 4.30), (2.055, 4.06, 2.265, 5.70))),
        Pin("Q", ((13.575, 0.70, 13.785, 5.70),)),
    ],
)
