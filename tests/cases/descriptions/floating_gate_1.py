"""Buffer whose second stage gates on n2"""

from unripple.cell import Cell, Device

# the first stage drives n1, but the second stage names n2, which nothing drives
CELL = Cell(
    name="unripple_floating_gate_1",
    inputs=["A"],
    outputs={"X": "A"},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MN1", "nfet", d="n1", g="A", s="VGND", w="wn"),
        Device("MP1", "pfet", d="n1", g="A", s="VPWR", w="wp"),
        Device("MN2", "nfet", d="X", g="n2", s="VGND", w="wn"),
        Device("MP2", "pfet", d="X", g="n2", s="VPWR", w="wp"),
    ],
    nmos_order=["MN1", "MN2"],
    pmos_order=["MP1", "MP2"],
    kit="sky130_fd_sc_hd__buf_1",
)
