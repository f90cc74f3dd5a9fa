from wide_ties import bars

from clad.layout import Cell

NAME = "case_garbled_1"
STRIP_CONTACTS = ("4.845", "six")
CELL = Cell(name=NAME, sites=20, chains=[], pins=[], ports=["VDD", "VSS"], extra_metal1=bars((4.845,)))
