"""Tie-low through an NMOS"""

from unripple.cell import Cell, Device

# The diode-connected PMOS holds the NMOS gate high, so LO reaches VGND through a device and
# never through a bare rail connection. The held node powers up at VPWR.
CELL = Cell(
    name="unripple_tielo_1",
    inputs=[],
    outputs={"LO": "0"},
    sizes={"wn": 0.42, "wp": 0.42},
    devices=[
        Device("MN", "nfet", d="LO", g="hold", s="VGND", w="wn"),
        Device("MP", "pfet", d="hold", g="hold", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__conb_1",
    start={"hold": "vdd"},
)
