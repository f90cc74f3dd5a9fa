from wide_ties import bars

from clad.layout import Cell

NAME = "case_outside_1"
STRIP_CONTACTS = (5.0, 10.0)
CELL = Cell(name=NAME, sites=20, chains=[], pins=[], ports=["VDD", "VSS"], extra_metal1=bars(STRIP_CONTACTS))
