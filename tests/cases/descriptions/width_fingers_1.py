"""Inverter whose NMOS folds into fingers under the least width"""

from unripple.cell import Cell, Device

# 1.64 um in four fingers makes fingers of 0.41 um
CELL = Cell(
    name="unripple_width_fingers_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    sizes={"wn": 1.64, "wp": 1.00},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn", fingers=4),
        Device("MP", "pfet", d="Y", g="A", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__inv_1",
)
