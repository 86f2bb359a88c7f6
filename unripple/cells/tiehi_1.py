"""Tie-high through a PMOS"""

from unripple.cell import Cell, Device

# The diode-connected NMOS holds the PMOS gate low, so HI reaches VPWR through a device and
# never through a bare rail connection. The held node powers up low.
CELL = Cell(
    name="unripple_tiehi_1",
    inputs=[],
    outputs={"HI": "1"},
    sizes={"wn": 0.42, "wp": 0.42},
    devices=[
        Device("MN", "nfet", d="hold", g="hold", s="VGND", w="wn"),
        Device("MP", "pfet", d="HI", g="hold", s="VPWR", w="wp"),
    ],
    nmos_order=["MN"],
    pmos_order=["MP"],
    kit="sky130_fd_sc_hd__conb_1",
    start={"hold": "0"},
)
