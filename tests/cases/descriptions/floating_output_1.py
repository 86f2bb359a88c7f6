"""Inverter without its PMOS"""

from unripple.cell import Cell, Device

# nothing pulls Y up, so it floats while A is low
CELL = Cell(
    name="unripple_floating_output_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    sizes={"wn": 0.65},
    devices=[Device("MN", "nfet", d="Y", g="A", s="VGND", w="wn")],
    nmos_order=["MN"],
    pmos_order=[],
    kit="sky130_fd_sc_hd__inv_1",
)
