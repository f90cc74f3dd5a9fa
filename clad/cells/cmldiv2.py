from clad.layout import (END_EXTENSION, HEAD_REACH, IMPLANT_REACH, IMPLANT_SPACE, Cell, Chain, Gate, Node, Pin,
                         Resistor)
from clad.template import ACTIV_SPACE, CONTACT_SIZE, TEMPLATE

NAME = "clad_cmldiv2_1"
PORTS = ["I", "Q", "CLK", "IB", "VDD", "VSS"]

# Each pair is two nodes that a single strike can upset together with less
# charge than either needs alone.
PROTECTED_PAIRS = [
    ("MP", "SP", "MP and SP are equal while CLK is low, when the slave copies the holding master, so a strike"
                 " that pulls both down leaves the slave agreeing with the struck master and the phase flips"),
    ("MN", "SN", "MN and SN are equal while CLK is low, when the slave copies the holding master, so a strike"
                 " that pulls both down leaves the slave agreeing with the struck master and the phase flips"),
]

TAIL_L = 0.5
LOAD_L = 3.2
# Extra diffusion on the converters' tail nodes puts their two input gates one resistor
# joint (0.97 um) apart, so that each load's drain head stands over the gate of its own net.
JOINT_EXTRA = 0.19


def drain(net, extra=0.0):
    return Node(net, "drain", extra)


def rail(net):
    return Node(net, "rail")


# bias mirror and detector
# XMD's gate takes its contact from XMB's, which leaves its column to the bar that ties
# XMPL's gate to VSS
BIAS_N = [drain("OFF"), Gate("IB", 0.5, "MD", l=TAIL_L, linked=True), rail("VSS"), Gate("IB", 1.0, "MB", l=TAIL_L),
          drain("IB"), Gate("OFF", 0.15, "MOFF", l=1.0), rail("VSS"), Gate("OFF", 0.15, "MNON", linked=True),
          drain("ON")]
BIAS_P = [drain("OFF"), Gate("VSS", 0.15, "MPL", l=1.0), rail("VDD"), Gate("OFF", 0.3, "MPON"), drain("ON")]
# CLK inverter, and the two cross-coupled NAND gates that make CLKB and CLKP. Each NAND's
# pull-ups stand over its pull-downs, gate net over gate net, which the open stack nodes and the
# shared VSS node pay for in extra diffusion. CLKB's first drain carries extra diffusion as well,
# which puts the CLK gates, where the pin lands, on a track of the block flow.
INVERTER_N = [drain("CLKN"), Gate("CLK", 0.6, "CN"), rail("VSS")]
INVERTER_P = [drain("CLKN"), Gate("CLK", 1.2, "CP"), rail("VDD")]
CLK_EXTRA = 0.105
NAND_N = [drain("CLKB", CLK_EXTRA), Gate("CLK", 1.3, "BD1"), Node("BS", extra=0.03), Gate("CLKP", 1.3, "BD2"),
          Node("VSS", "rail", extra=0.78), Gate("CLKB", 1.3, "PD2"), Node("PS", extra=0.03), Gate("CLKN", 1.3, "PD1"),
          drain("CLKP")]
BAR_P = [drain("CLKB", CLK_EXTRA), Gate("CLK", 1.5, "BU1"), rail("VDD"), Gate("CLKP", 1.5, "BU2"), drain("CLKB")]
PHASE_P = [drain("CLKP"), Gate("CLKB", 1.5, "PU2"), rail("VDD"), Gate("CLKN", 1.5, "PU1"), drain("CLKP")]
# output inverters under their converters' PMOS
I_OUT = [drain("I"), Gate("IO", 0.4, "INO"), rail("VSS")]
# Each mirror diode's drain is joined to its gate by Metal1 over the gate, since two vias of one
# net 0.39 um apart break V1.b.
I_P = [drain("I"), Gate("IO", 0.6, "IPO"), rail("VDD"), Gate("IM", 1.5, "IP2"), drain("IO"), Gate("ON", 0.15, "IU2"),
       rail("VDD"), Gate("ON", 0.15, "IU1", linked=True), Node("IM", "contact"), Gate("IM", 1.5, "IP1"), rail("VDD")]
Q_OUT = [rail("VSS"), Gate("QO", 0.4, "QNO"), drain("Q")]
Q_P = [rail("VDD"), Gate("QM", 1.5, "QP1"), Node("QM", "contact"), Gate("ON", 0.15, "QU1", linked=True), rail("VDD"),
       Gate("ON", 0.15, "QU2"), drain("QO"), Gate("QM", 1.5, "QP2"), rail("VDD"), Gate("QO", 0.6, "QPO"),
       drain("Q")]
# clock pairs and tails of both latches, near the clock phases
M_TAIL = [drain("MH"), Gate("CLKB", 1.0, "MK2"), drain("MT"), Gate("IB", 1.0, "MT2", l=TAIL_L, linked=True),
          rail("VSS"), Gate("IB", 1.0, "MT1", l=TAIL_L), drain("MT"), Gate("CLKP", 1.0, "MK1"), drain("MA")]
S_TAIL = [drain("SH"), Gate("CLKP", 1.0, "SK2"), drain("ST"), Gate("IB", 1.0, "ST2", l=TAIL_L), rail("VSS"),
          Gate("IB", 1.0, "ST1", l=TAIL_L, linked=True), drain("ST"), Gate("CLKB", 1.0, "SK1"), drain("SA")]
# The latch cores stand side by side between the converters' input pairs. Each core is
# symmetric about its input pair's source, and the pairs' gates are ordered so that MP and
# MN, like SP and SN, span the same length of channel. Each cross-coupled device is drawn as
# two of W 1.0 um either side of a source node of their own. IT reaches the converter tails by
# Metal1 low in the NMOS band, under the cores, which have no VSS strap, so that no track
# of IT runs beside the latch outputs.
I_PAIR = [drain("IO"), Gate("MP", 0.3, "IN2"), Node("IT", "bridged", JOINT_EXTRA), Gate("MN", 0.3, "IN1"), drain("IM")]
M_CORE = [drain("MN"), Gate("MP", 1.0, "MX1"), drain("MH"), Gate("MP", 1.0, "MX2"), drain("MN"),
          Gate("SN", 1.0, "MI1"), drain("MA"), Gate("SP", 1.0, "MI2"), drain("MP"), Gate("MN", 1.0, "MX3"),
          drain("MH"), Gate("MN", 1.0, "MX4"), drain("MP")]
S_CORE = [drain("SN"), Gate("SP", 1.0, "SX1"), drain("SH"), Gate("SP", 1.0, "SX2"), drain("SN"),
          Gate("MP", 1.0, "SI1"), drain("SA"), Gate("MN", 1.0, "SI2"), drain("SP"), Gate("SN", 1.0, "SX3"),
          drain("SH"), Gate("SN", 1.0, "SX4"), drain("SP")]
Q_PAIR = [drain("QM"), Gate("SN", 0.3, "QN1"), drain("QT", JOINT_EXTRA), Gate("SP", 0.3, "QN2"), drain("QO")]
# converter tails, under the slave loads
TAILS = [drain("IT"), Gate("IB", 1.0, "IT1", l=TAIL_L), rail("VSS"), Gate("IB", 1.0, "IT2", l=TAIL_L, linked=True),
         drain("IT"), Gate("IB", 1.0, "IT3", l=TAIL_L), rail("VSS"), Gate("IB", 1.0, "QT3", l=TAIL_L, linked=True),
         drain("QT"), Gate("IB", 1.0, "QT2", l=TAIL_L), rail("VSS"), Gate("IB", 1.0, "QT1", l=TAIL_L, linked=True),
         drain("QT")]

STEP = round(2 * END_EXTENSION + ACTIV_SPACE, 3)
# the first drain's stub keeps M1.b from the strip contact at the side
FIRST = 0.55
# I, CLK, IB and Q land on vertical tracks of the block flow
I_SHIFT = 0.15
Q_SHIFT = 0.12
# The two loads of a latch meet at a joint with their drain heads either side of it, and
# the slave's joint lies far enough from the master's for two loads between them.
HEAD_OFFSET = round(IMPLANT_SPACE / 2 + IMPLANT_REACH, 3)
LOAD_REACH = round(2 * HEAD_REACH + LOAD_L, 3)
JOINT_PITCH = round(2 * (HEAD_OFFSET + LOAD_REACH + IMPLANT_REACH) + IMPLANT_SPACE, 3)


def position(chain, net, kind=Node, which=0):
    return [x for x, item in chain.positions() if item.net == net and isinstance(item, kind)][which]


def facing(chain):
    chain.facing_channel = True
    return chain


def pack(sequence, first):
    """Chains of the N band from left to right, each a diffusion space after the last."""
    placed = {}
    x = first
    for name, items, shift in sequence:
        chain = facing(Chain("N", round(x + shift, 3), items))
        placed[name] = chain
        x = round(chain.end + STEP, 3)
    return placed


def above(items, net, x, kind=Node, which=0):
    """A PMOS chain whose node or gate of net, the first unless which says another, lies at x."""
    probe = facing(Chain("P", 0.0, items))
    return facing(Chain("P", round(x - position(probe, net, kind, which), 3), items))


N = pack([("bias", BIAS_N, 0.0), ("inverter", INVERTER_N, 0.0), ("nand", NAND_N, 0.0), ("i_out", I_OUT, I_SHIFT),
          ("m_tail", M_TAIL, 0.0), ("s_tail", S_TAIL, 0.0), ("i_pair", I_PAIR, 0.0), ("m_core", M_CORE, 0.0), ("s_core", S_CORE, 0.0)], FIRST)
# The master's joint stands over XIN2 and the slave's over XQN1, at least one load pitch apart.
MASTER_JOINT = round(position(N["i_pair"], "MP", Gate) + HEAD_OFFSET, 3)
_Q_PROBE = facing(Chain("N", 0.0, Q_PAIR))
_Q_START = max(round(N["s_core"].end + STEP, 3),
               round(MASTER_JOINT + JOINT_PITCH - HEAD_OFFSET - position(_Q_PROBE, "SN", Gate), 3))
N.update(pack([("q_pair", Q_PAIR, 0.0), ("tails", TAILS, 0.0), ("q_out", Q_OUT, Q_SHIFT)], _Q_START))
SLAVE_JOINT = round(position(N["q_pair"], "SN", Gate) + HEAD_OFFSET, 3)

P = {
    "bias": above(BIAS_P, "OFF", position(N["bias"], "OFF")),
    "inverter": above(INVERTER_P, "CLKN", position(N["inverter"], "CLKN")),
    "bar": above(BAR_P, "CLKB", position(N["nand"], "CLKB")),
    "phase": above(PHASE_P, "CLKP", position(N["nand"], "CLKP"), which=1),
    "i": above(I_P, "I", position(N["i_out"], "I")),
    "q": above(Q_P, "Q", position(N["q_out"], "Q")),
}

# loads in the PMOS band, their VDD heads strapped to the rail
RESISTORS = [
    Resistor("RM1", "P", round(MASTER_JOINT - HEAD_OFFSET - LOAD_REACH, 3), LOAD_L, rail("VDD"), drain("MP")),
    Resistor("RM2", "P", round(MASTER_JOINT + HEAD_OFFSET, 3), LOAD_L, drain("MN"), rail("VDD")),
    Resistor("RS2", "P", round(SLAVE_JOINT - HEAD_OFFSET - LOAD_REACH, 3), LOAD_L, rail("VDD"), drain("SN")),
    Resistor("RS1", "P", round(SLAVE_JOINT + HEAD_OFFSET, 3), LOAD_L, drain("SP"), rail("VDD")),
]

# The cell is wider than the block's 20 um tap pitch, so it ties its strips to the rails
# through Metal1 bars at three VSS nodes whose gates are linked or far, where the PMOS band
# above is free or holds a load's body. Two more contacts have no bar. One lies between the CLK
# inverter and the NAND gates, clear of both jumpers, and one at the master's MA, whose stub
# runs down to its track over the NMOS band while its neighbours' jumpers keep their distance.
STRIP_CONTACTS = (position(N["bias"], "VSS", which=1), position(N["s_tail"], "VSS"), position(N["tails"], "VSS"))
CLOCK_CONTACT = round(position(N["inverter"], "VSS") + 0.125, 3)
CORE_CONTACT = position(N["m_core"], "MA")
# XMPL's gate is tied to VSS by a bar down over XMD's gate to the VSS node beside it
VSS_GATE = position(P["bias"], "VSS", Gate)
VSS_NODE = position(N["bias"], "VSS")


def diode_bridge(chain, net):
    """Metal1 from a diode's contact node across to its gate pad, whose other neighbour is a linked gate."""
    node = position(chain, net)
    gate = min((x for x, item in chain.positions() if isinstance(item, Gate) and item.net == net),
               key=lambda x: abs(x - node))
    # from inside the pad to the top of the node's contact
    bottom = round(sum(TEMPLATE.upper_gate_row) / 2 + 0.05, 3)
    top = round(TEMPLATE.pmos_band[0] + 0.28, 3)
    return [(net, (round(min(node - 0.08, gate - 0.105), 3), bottom, round(max(node + 0.08, gate + 0.105), 3), top))]


# The tail bridge runs beside the wide VSS rail for more than 1 um, so it keeps M1.e's 0.22 um.
BRIDGE = (round(TEMPLATE.vss_rail[1] + 0.22, 3), round(TEMPLATE.vss_rail[1] + 0.22 + CONTACT_SIZE, 3))


def tail_bridge():
    half = CONTACT_SIZE / 2
    start, end = position(N["i_pair"], "IT"), position(N["tails"], "IT")
    top = TEMPLATE.nmos_band[1] - 0.02
    return [("IT", (start - half, BRIDGE[0], start + half, top)),
            ("IT", (start - half, BRIDGE[0], end + half, BRIDGE[1])),
            ("IT", (end - half, BRIDGE[0], end + half, top))]


def extra_metal1():
    half = CONTACT_SIZE / 2
    t = TEMPLATE
    bars = [("VSS", (VSS_GATE - half, 0.0, VSS_NODE + half, t.upper_gate_row[1] - 0.02))] + tail_bridge()
    bars += diode_bridge(P["i"], "IM") + diode_bridge(P["q"], "QM")
    for x in STRIP_CONTACTS:
        bars.append(("VSS", (x - half, 0.0, x + half, sum(t.p_strip) / 2)))
        bars.append(("VDD", (x - half, sum(t.n_strip) / 2, x + half, t.height)))
    return bars


# Over the cores MP and SP take the two lower channel tracks and MN the fourth, with the
# static ON between them, and SN runs over the PMOS band with a free track either side, so
# that neither latch's outputs lie side by side. The clock, converter and bias nets share
# those tracks left and right of the cores, which leaves the tracks over both bands free at the
# CLK pin. IB and the master's tail nodes lie over the NMOS band, the slave's over the loads,
# and IT's track serves the converter tails alone.
TRACKS = {
    "IB": 0.68, "MH": 1.12, "MA": 1.56, "MT": 1.56, "QT": 1.56,
    "MP": 2.0, "CLKB": 2.0, "SP": 2.44, "CLKP": 2.44, "ON": 2.875, "MN": 3.31, "IO": 3.31, "QM": 3.31, "CLKN": 3.31,
    "OFF": 3.75, "IM": 3.75, "QO": 3.75, "CLK": 3.75,
    "ST": 4.2, "SN": 4.2, "IT": 4.62, "SH": 5.04, "SA": 5.46,
}


def column_pin(net, x):
    """A bar up the column of a drain that both bands share, over a vertical track of the block flow."""
    return Pin(net, ((round(x - 0.105, 3), 0.70, round(x + 0.105, 3), 5.70),))


# IB's pin runs up its drain column, widened to reach the track 0.06 um to its right
IB_X = position(N["bias"], "IB")
# CLK's pin runs over the NAND's CLK gates, between CLKB's drain and the open stack node below
# and up to the VDD strap beside them above
CLK_X = position(N["nand"], "CLK", Gate)
PINS = [
    Pin("CLK", ((round(CLK_X - 0.105, 3), 0.70, round(CLK_X + 0.105, 3), 4.555),)),
    column_pin("I", position(N["i_out"], "I")),
    column_pin("Q", position(N["q_out"], "Q")),
    Pin("IB", ((round(IB_X - 0.105, 3), 1.30, round(IB_X + 0.165, 3), 2.04),)),
]

CELL = Cell(
    name=NAME,
    sites=89,
    ports=PORTS,
    chains=list(N.values()) + list(P.values()),
    resistors=RESISTORS,
    strip_contacts=tuple(sorted(STRIP_CONTACTS + (CLOCK_CONTACT, CORE_CONTACT))),
    facing="channel",
    tracks=TRACKS,
    extra_metal1=extra_metal1(),
    pins=PINS,
)
