"""Inverter, drive 2"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_inv_2",
    inputs=["A"],
    outputs={"Y": "!A"},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w="2 * wn", fingers=2),
        Device("MP", "pfet", d="Y", g="A", s="VPWR", w="2 * wp", fingers=2),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__inv_2",
)
