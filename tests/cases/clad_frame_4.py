from clad.layout import Cell, Chain, Gate, Node

# one full-width device per band on a four-site frame
FRAME = Cell(
    name="clad_frame_4",
    sites=4,
    chains=[
        Chain("N", 0.51, [Node("VSS", "rail"), Gate("A", 1.30, "MN1"), Node("Y", "drain")]),
        Chain("P", 0.51, [Node("VDD", "rail"), Gate("A", 1.85, "MP1"), Node("Y", "drain")]),
    ],
    pins=[],
    ports=["A", "Y", "VDD", "VSS"],
)
