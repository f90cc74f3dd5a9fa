# Stands in for ngspice on the critical charge decks of the prescaler. It starts
# in AB = 10 and divides by 3, and each wrdata of the deck gets every saved net
# at its level in the state of the moment. The stage 1 nets turn over once CLK
# has fallen, the others soon after the rising edge. A struck net moves toward
# the other rail by a share of the supply that grows with the charge, most
# 30 ps before the edge that leaves 01 and next 15 ps before the edge that
# leaves 10. Where it passes VDD/2, Q stops turning over. FAULT names what a
# struck run gets instead: no file, a nan, rows that stop at 3 ns, or a line
# that is no number.
import re
import sys
from pathlib import Path

FAULT = "none"
VDD = 1.08
STEP_NS = 0.02
RAMP_NS = 0.02
# Q and the state turn over 0.1 ns after each clock edge's midpoint, and stage 1 after CLK falls
TURNS_NS = [0.3 + index + 0.025 + 0.1 for index in range(20)]
STAGE1 = ("x1", "xb1", "x2", "xb2")
STAGE1_DELAY_NS = 0.5
EDGES_NS = [0.3 + index + 0.025 for index in range(20)]
LOOP = ["00", "01", "10"]
# each net's level in each state while CLK is low, with MC high
LEVELS = {
    "00": dict(x1=1, xb1=0, y1=1, yb1=0, ab=1, a=0, x2=0, xb2=1, y2=1, yb2=0, qb=1, s=0, q=0),
    "01": dict(x1=0, xb1=1, y1=1, yb1=0, ab=1, a=0, x2=1, xb2=0, y2=1, yb2=0, qb=0, s=1, q=1),
    "10": dict(x1=1, xb1=0, y1=1, yb1=0, ab=0, a=1, x2=1, xb2=0, y2=1, yb2=0, qb=1, s=0, q=0),
}
# share of VDD that a struck net moves per fC, by the state it is struck in and the time before the edge
WEIGHT = {("01", 30): 0.2, ("10", 15): 0.15}
PLAIN_WEIGHT = 0.1


def state_at(t_ns, turns):
    done = sum(1 for turn in turns if turn <= t_ns)
    return "10" if done == 0 else LOOP[(done - 1) % 3]


def level(net, t_ns, turns):
    """The net's level, ramped across each turn."""
    value = LEVELS[state_at(t_ns - RAMP_NS / 2, turns)][net]
    after = LEVELS[state_at(t_ns + RAMP_NS / 2, turns)][net]
    if value == after:
        return value * VDD
    turn = min(turns, key=lambda turn: abs(turn - t_ns))
    share = min(max((t_ns - turn) / RAMP_NS + 0.5, 0.0), 1.0)
    return (value + (after - value) * share) * VDD


deck = Path(sys.argv[-1]).read_text()
start_ns, gains = None, {}
for line in deck.splitlines():
    if line.startswith("alter @vshape"):
        start_ns = float(line.split("[")[2].split()[2].removesuffix("p")) / 1000
    elif line.startswith("alter @gstrike_"):
        net = re.match(r"alter @gstrike_(\w+)\[gain\] = (\S+)", line)
        gains[net.group(1)] = float(net.group(2))
    elif line.startswith("tran "):
        stop = float(line.split()[2].removesuffix("n"))
    elif line.startswith("wrdata "):
        _, name, *vectors = line.split()
        nets = [vector[2:-1].split(".")[-1].replace("q_dmp23", "q") for vector in vectors]
        struck = {net: gain for net, gain in gains.items() if gain}
        fault = FAULT if struck else "none"
        turns, dips = TURNS_NS, {}
        if struck:
            edge = min(edge for edge in EDGES_NS if edge > start_ns)
            before = round((edge - start_ns) * 1000)
            state = state_at(start_ns, TURNS_NS)
            for net, gain in struck.items():
                dips[net] = abs(gain) / 1e-6 * WEIGHT.get((state, before), PLAIN_WEIGHT) * VDD
            if max(dips.values()) > VDD / 2:
                turns = [turn for turn in TURNS_NS if turn < start_ns]
        start_ns, gains = None, {}
        if fault == "missing":
            continue
        if fault == "short":
            stop = min(stop, 3.0)
        rows = []
        for index in range(int(round(stop / STEP_NS)) + 1):
            t_ns = index * STEP_NS
            values = []
            for net in nets:
                value = level(net, t_ns - (STAGE1_DELAY_NS if net in STAGE1 else 0.0), turns)
                if net in dips and edge - before / 1000 <= t_ns <= edge - before / 1000 + 0.3:
                    value += -dips[net] if value > VDD / 2 else dips[net]
                values.append(value)
            if fault == "nan" and index == 100:
                values[0] = float("nan")
            rows.append(" ".join(f"{value:.6e}" for value in [t_ns * 1e-9] + values))
        if fault == "garbled":
            rows[50] = rows[50].replace("e", "x", 1)
        Path(name).write_text("\n".join(rows) + "\n")
