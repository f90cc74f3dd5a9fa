# Stands in for ngspice on the critical charge decks of the divider. Each
# wrdata of the deck gets the ideal divided Q of an unstruck run, except that a
# struck run gets the fault that FAULT names: no file, a nan, or rows that stop
# at 3 ns.
import sys
from pathlib import Path

FAULT = "none"
VDD = 1.08
STEP_NS = 0.02
# Q toggles 0.1 ns after each clock edge's midpoint
TOGGLES_NS = [0.3 + index + 0.025 + 0.1 for index in range(12)]
RAMP_NS = 0.02


def q_level(t_ns):
    level = 0.0
    for toggle in TOGGLES_NS:
        share = min(max((t_ns - toggle) / RAMP_NS + 0.5, 0.0), 1.0)
        level = level + (VDD - 2 * level) * share
    return level


deck = Path(sys.argv[-1]).read_text()
struck = False
for line in deck.splitlines():
    if line.startswith("alter @vshape"):
        struck = True
    elif line.startswith("tran "):
        stop = float(line.split()[2].removesuffix("n"))
    elif line.startswith("wrdata "):
        _, name, *vectors = line.split()
        fault = FAULT if struck else "none"
        struck = False
        if fault == "missing":
            continue
        if fault == "short":
            stop = min(stop, 3.0)
        rows = []
        for index in range(int(round(stop / STEP_NS)) + 1):
            t_ns = index * STEP_NS
            values = [q_level(t_ns)] + [0.0] * (len(vectors) - 1)
            if fault == "nan" and index == 100:
                values[0] = float("nan")
            rows.append(" ".join(f"{value:.6e}" for value in [t_ns * 1e-9] + values))
        Path(name).write_text("\n".join(rows) + "\n")
