"""Inverter with no outputs"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_no_outputs_1",
    inputs=["A"],
    outputs={},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn"),
        Device("MP", "pfet", d="Y", g="A", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__inv_1",
)
