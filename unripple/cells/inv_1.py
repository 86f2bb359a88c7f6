"""Inverter, drive 1"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_inv_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    sizes={"wn": 0.75, "wp": 1.15},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn"),
        Device("MP", "pfet", d="Y", g="A", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__inv_1",
)
