"""Inverter whose PMOS is always on"""

from unripple.cell import Cell, Device

# the PMOS gate is tied to VGND, so a high input drives Y both ways
CELL = Cell(
    name="unripple_clash_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn"),
        Device("MP", "pfet", d="Y", g="VGND", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__inv_1",
)
