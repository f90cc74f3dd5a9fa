from clad.layout import Cell, Chain, Gate, Node, Pin
from clad.template import CONTACT_SIZE, TEMPLATE

NAME = "clad_dmp23_1"
PORTS = ["Q", "CLK", "MC", "VDD", "VSS"]

# Each pair is two nodes that a single strike can upset together with less
# charge than either needs alone.
PROTECTED_PAIRS = [
    ("X1", "XB1", "X1 and its inverter XB1 close the keeper loops that hold X1 while CLK is high"),
    ("Y1", "YB1", "Y1 and its inverter YB1 close the keeper loop that holds Y1 at either level while CLK is high"),
    ("AB", "A", "AB and its inverter A close the keeper loop that stores register 1 while CLK is low"),
    ("X1", "Y1", "a strike raising X1 and lowering Y1 while CLK is high passes a wrong value to register 1's output"),
    ("X2", "XB2", "X2 and its inverter XB2 close the keeper loops that hold X2 while CLK is high"),
    ("Y2", "YB2", "Y2 and its inverter YB2 close the keeper loop that holds Y2 at either level while CLK is high"),
    ("QB", "Q", "QB and the output Q close the keeper loop that stores register 2 while CLK is low"),
    ("X2", "Y2", "a strike raising X2 and lowering Y2 while CLK is high passes a wrong value to register 2's output"),
]

WIDTH = {
    "MP1S": 1.2, "MP1M": 1.2, "MP2": 1.5, "MN1M": 0.6, "MN1S": 0.6, "MP3": 0.45, "MP23": 0.45,
    "MP5": 0.46, "MN6": 0.6, "MN8A": 0.78, "MP9": 1.17, "MN10": 0.78, "MN11A": 0.78, "MP12": 0.45, "MN13": 0.3,
    "MP21A": 1.2, "MP21B": 1.2, "MP22": 1.5, "MN21A": 0.6, "MN21B": 0.6,
    "MP25": 0.46, "MN26": 0.6, "MN28A": 0.78, "MP29": 1.17, "MN30": 0.78, "MN31A": 0.78,
    "MP33": 1.5, "MN33": 1.0, "MP32": 0.9, "MN34": 0.6,
    "MP4": 0.45, "MN5": 0.3, "MP24": 0.45, "MN25": 0.3,
}
KEEPER = 0.15
# STRIKE.1 keeps the diffusion of each protected pair 2.0 um apart, so the rail nodes
# between Y and YB and between the stage 3 node and its inverter carry diffusion that no
# contact needs.
STRIKE_EXTRA = 0.82
CLEAR_CLOCK = 0.08
# the keeper stack node carries diffusion so that the keeper gate clears the Y gate below it
P3_EXTRA = 0.39
# lines the first input's gates of both bands up in one column
ALIGN_FIRST = 0.51


def w(name):
    return WIDTH.get(name, KEEPER)


def stage1(x, xb, first, second, keep, names):
    """A TSPC first stage whose X is not (first and second) while CLK is low.

    names gives the devices: the two pull-down NMOS, the two parallel pull-up PMOS, the CLK PMOS,
    the high keeper, and the low keeper's CLK and XB devices.
    """
    n_first, n_second, p_first, p_second, p_clock, p_keep, n_clock, n_keep = names
    # The CLK, X and first input columns of both bands line up, so that each is one jumper
    # across the channel.
    nmos = [
        Node("VSS", "rail"), Gate(xb, w(n_keep), n_keep), Node(f"k{keep}"),
        Gate("CLK", w(n_clock), n_clock), Node(x, "drain", extra=ALIGN_FIRST), Gate(first, w(n_first), n_first),
        Node(f"m{keep}"),
        Gate(second, w(n_second), n_second), Node("VSS", "rail"),
    ]
    # c is joined over the PMOS devices by a Metal1 bridge, which keeps it off the channel
    pmos = [
        Node("VDD", "rail"), Gate(second, w(p_second), p_second), Node(f"c{keep}", "contact"),
        Gate("CLK", w(p_clock), p_clock), Node(x, "drain"), Gate(xb, w(p_keep), p_keep), Node(f"c{keep}", "contact"),
        Gate(first, w(p_first), p_first), Node("VDD", "rail"),
    ]
    return nmos, pmos


def stage2(x, xb, y, yb, names):
    """XB inverter, the precharged stage 2 and the YB inverter."""
    mn5, mp4, mn8a, mn6, mn8b, mn7, mn9, mp7, mp6, mp5, mp8, n_a, n_b, p = names
    nmos = [
        Node(xb, "drain"), Gate(x, w(mn5), mn5), Node("VSS", "rail", extra=CLEAR_CLOCK),
        Gate("CLK", w(mn8a), mn8a),
        Node(n_a), Gate(x, w(mn6), mn6), Node(y, "drain"), Gate("CLK", w(mn8b), mn8b), Node(n_b),
        Gate(yb, w(mn7), mn7), Node("VSS", "rail", extra=STRIKE_EXTRA), Gate(y, w(mn9), mn9),
        Node(yb, "drain"),
    ]
    pmos = [
        Node(xb, "drain"), Gate(x, w(mp4), mp4), Node("VDD", "rail", extra=CLEAR_CLOCK),
        Gate(yb, w(mp7), mp7), Node(p),
        Gate(x, w(mp6), mp6), Node(y, "drain"), Gate("CLK", w(mp5), mp5),
        Node("VDD", "rail", extra=0.48 + STRIKE_EXTRA), Gate(y, w(mp8), mp8), Node(yb, "drain"),
    ]
    return nmos, pmos


def stage3(y, qb, q, keep, names):
    """Stage 3 with its keepers, gated by q, and the inverter that drives q."""
    mn11a, mn10, mn11b, mn12, mn13, mp11, mp10, mp9, mp12, n_a, n_b, p = names
    nmos = [
        Node("VSS", "rail"), Gate(y, w(mn11a), mn11a), Node(n_a), Gate("CLK", w(mn10), mn10),
        Node(qb, "drain"), Gate(y, w(mn11b), mn11b), Node(n_b), Gate(keep, w(mn12), mn12),
        Node("VSS", "rail", extra=STRIKE_EXTRA), Gate(qb, w(mn13), mn13), Node(q, "drain"),
    ]
    pmos = [
        Node("VDD", "rail"), Gate(keep, w(mp11), mp11), Node(p, extra=P3_EXTRA),
        Gate("CLK", w(mp10), mp10),
        Node(qb, "drain"), Gate(y, w(mp9), mp9), Node("VDD", "rail", extra=0.54 + STRIKE_EXTRA),
        Gate(qb, w(mp12), mp12), Node(q, "drain"),
    ]
    return nmos, pmos


# register 1, A = S and MC at each rising edge
REGISTER1_STAGE1 = stage1("X1", "XB1", "MC", "S", "1",
                          ("MN1M", "MN1S", "MP1M", "MP1S", "MP2", "MP3", "MN2", "MN4"))
REGISTER1_STAGE2 = stage2("X1", "XB1", "Y1", "YB1",
                          ("MN5", "MP4", "MN8A", "MN6", "MN8B", "MN7", "MN9", "MP7", "MP6", "MP5", "MP8",
                           "n2a", "n2b", "p2"))
REGISTER1_STAGE3 = stage3("Y1", "AB", "A", "A",
                          ("MN11A", "MN10", "MN11B", "MN12", "MN13", "MP11", "MP10", "MP9", "MP12",
                           "n3a", "n3b", "p3"))
# register 2, B = not A and not B at each rising edge
REGISTER2_STAGE1 = stage1("X2", "XB2", "AB", "QB", "2",
                          ("MN21A", "MN21B", "MP21A", "MP21B", "MP22", "MP23", "MN22", "MN24"))
REGISTER2_STAGE2 = stage2("X2", "XB2", "Y2", "YB2",
                          ("MN25", "MP24", "MN28A", "MN26", "MN28B", "MN27", "MN29", "MP27", "MP26", "MP25", "MP28",
                           "n4a", "n4b", "p4"))
REGISTER2_STAGE3 = stage3("Y2", "QB", "Q", "Q",
                          ("MN31A", "MN30", "MN31B", "MN32", "MN34", "MP31", "MP30", "MP29", "MP32",
                           "n5a", "n5b", "p5"))
# S feeds register 1 apart from the output, so that the load on Q does not slow the mode gate
S_INVERTER = (
    [Node("VSS", "rail"), Gate("QB", w("MN33"), "MN33"), Node("S", "drain")],
    [Node("VDD", "rail"), Gate("QB", w("MP33"), "MP33"), Node("S", "drain")],
)

REGISTER = 14.4
STAGE1 = 0.535
# stage 2 starts far enough right of X for its XB drain (STRIKE.1)
STAGE2 = 4.88
# stage 3 placed so that Q falls on a Metal2 track of the block flow
STAGE3 = 10.385
# the S inverter starts clear of the output stage
S_STAGE = 29.1


def chains():
    found = []
    for offset, stages in ((0.0, (REGISTER1_STAGE1, REGISTER1_STAGE2, REGISTER1_STAGE3)),
                           (REGISTER, (REGISTER2_STAGE1, REGISTER2_STAGE2, REGISTER2_STAGE3))):
        (n1, p1), (n2, p2), (n3, p3) = stages
        found += [
            Chain("N", offset + STAGE1, n1), Chain("P", offset + STAGE1, p1),
            Chain("N", offset + STAGE2, n2), Chain("P", offset + STAGE2, p2),
            Chain("N", offset + STAGE3, n3), Chain("P", offset + STAGE3 - 0.42, p3),
        ]
    found += [Chain("N", S_STAGE, S_INVERTER[0]), Chain("P", S_STAGE, S_INVERTER[1])]
    return found


CHAINS = chains()


def column(band, net, start, kind=Gate):
    """x of the first gate or node of net in the chain of band that begins at start."""
    chain = next(chain for chain in CHAINS if chain.band == band and abs(chain.start - start) < 1e-6)
    return next(x for x, item in chain.positions() if item.net == net and isinstance(item, kind))


def bridges():
    """Metal1 over each stage 1 PMOS chain from one c node to the other, at BRIDGE height."""
    shapes = []
    for offset, net in ((0.0, "c1"), (REGISTER, "c2")):
        chain = next(chain for chain in CHAINS if chain.band == "P" and abs(chain.start - offset - STAGE1) < 1e-6)
        left, right = [x for x, item in chain.positions() if item.net == net]
        half = 0.08
        shapes += [(net, (left - half, BRIDGE[0], right + half, BRIDGE[1])),
                   (net, (right - half, BRIDGE_FOOT, right + half, BRIDGE[1]))]
    return shapes


# The bridge runs clear of the drain contacts at the channel end of the PMOS band, and its foot
# lands on the one contact of the narrow c node beside the keeper.
BRIDGE = (4.60, 4.80)
BRIDGE_FOOT = 4.10
# S keeps two tracks above XB1, whose NMOS gate lies under the PMOS gate of S, and one clear of
# QB, which switches against it. Y1 and Y2 keep off the track beside CLK.
TRACKS = {"XB1": 2.0, "Y1": 2.44, "Y2": 2.44, "S": 2.875, "QB": 3.75}
# pins below the stage 1 gates, each reaching two crossings of the block's tracks
CLK_X = column("N", "CLK", STAGE1)
MC_X = column("N", "MC", STAGE1)
Q_X = column("N", "Q", REGISTER + STAGE3, Node)
VERTICAL_TRACKS = TEMPLATE.vertical_tracks(TEMPLATE.width(64))
CLK_TRACK = max(x for x in VERTICAL_TRACKS if x <= CLK_X)
MC_TRACK = min(VERTICAL_TRACKS, key=lambda x: abs(x - MC_X))
MC_LEFT, MC_RIGHT = min(MC_X, MC_TRACK) - 0.105, max(MC_X, MC_TRACK) + 0.105

# The cell is wider than the block's 20 um tap pitch, so each inner strip contact carries a
# Metal1 bar to its rail, as clad_tap_1 has, and the cell ties its own strips.
STRIP_CONTACTS = (9.845, 14.55, 24.245)


def strip_ties():
    # bars as wide as the contact's patch
    half = CONTACT_SIZE / 2
    bars = []
    for x in STRIP_CONTACTS:
        bars.append(("VSS", (x - half, 0.0, x + half, sum(TEMPLATE.p_strip) / 2)))
        bars.append(("VDD", (x - half, sum(TEMPLATE.n_strip) / 2, x + half, TEMPLATE.height)))
    return bars


CELL = Cell(
    name=NAME,
    sites=64,
    ports=PORTS,
    chains=CHAINS,
    # strip contacts stand in the gaps between stages, where no stub crosses the channel
    strip_contacts=STRIP_CONTACTS,
    facing="channel",
    tracks={"CLK": 1.56, **TRACKS},
    extra_metal1=bridges() + strip_ties(),
    pins=[
        Pin("CLK", ((CLK_TRACK - 0.105, 0.48, CLK_X + 0.105, 1.45), (CLK_X - 0.105, 1.40, CLK_X + 0.105, 2.15))),
        Pin("MC", ((MC_LEFT, 0.90, MC_RIGHT, 2.15), (MC_TRACK - 0.585, 0.90, MC_RIGHT, 1.20))),
        Pin("Q", ((Q_X - 0.105, 0.70, Q_X + 0.105, 5.70),)),
    ],
)
