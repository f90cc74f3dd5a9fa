from wide_ties import bars

from clad.layout import Cell

NAME = "case_unbarred_1"
# the second contact has a bar to VSS only
STRIP_CONTACTS = (3.0, 6.0)
CELL = Cell(name=NAME, sites=20, chains=[], pins=[], ports=["VDD", "VSS"],
            extra_metal1=bars((3.0,)) + bars((6.0,))[:1])
