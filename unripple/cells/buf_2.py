"""Buffer, drive 2"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_buf_2",
    inputs=["A"],
    outputs={"X": "A"},
    # the first stage is as wide as a finger of the second, so the two share a diffusion
    sizes={"wn1": 0.65, "wp1": 1.00, "wn": 0.65, "wp": 1.00},
    devices=[
        Device("MN1", "nfet", d="n1", g="A", s="VGND", w="wn1"),
        Device("MP1", "pfet", d="n1", g="A", s="VPWR", w="wp1"),
        Device("MN2", "nfet", d="X", g="n1", s="VGND", w="2 * wn", fingers=2),
        Device("MP2", "pfet", d="X", g="n1", s="VPWR", w="2 * wp", fingers=2),
    ],
    nmos_order=["MN1", "MN2"],
    pmos_order=["MP1", "MP2"],
    kit="sky130_fd_sc_hd__buf_2",
)
