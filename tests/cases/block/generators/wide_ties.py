from clad.layout import Cell
from clad.template import TEMPLATE

NAME = "case_wide_1"
# two ties 26 um apart inside the cell, so no tap outside it can close the gap
STRIP_CONTACTS = (2.0, 28.0)


def bars(positions):
    found = []
    for x in positions:
        found.append(("VSS", (x - 0.08, 0.0, x + 0.08, sum(TEMPLATE.p_strip) / 2)))
        found.append(("VDD", (x - 0.08, sum(TEMPLATE.n_strip) / 2, x + 0.08, TEMPLATE.height)))
    return found


CELL = Cell(name=NAME, sites=64, chains=[], pins=[], ports=["VDD", "VSS"], extra_metal1=bars(STRIP_CONTACTS),
            strip_contacts=(2.0, 10.0, 20.0, 28.0))
