"""Two-input NAND, the select buffer"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_nand2_1",
    inputs=["A", "B"],
    outputs={"Y": "!(A & B)"},
    sizes={"wn": 0.95, "wp": 1.00},
    devices=[
        Device("MNB", "nfet", d="n1", g="B", s="VGND", w="wn"),
        Device("MNA", "nfet", d="Y", g="A", s="n1", w="wn"),
        Device("MPB", "pfet", d="Y", g="B", s="VPWR", w="wp"),
        Device("MPA", "pfet", d="Y", g="A", s="VPWR", w="wp"),
    ],
    nmos_order=["MNB", "MNA"],
    pmos_order=["MPB", "MPA"],
    kit="sky130_fd_sc_hd__nand2_1",
)
