"""Two-input inverting mux with transmission gates"""

from unripple.cell import Cell, Device

# The transmission gates pass A0 or A1 onto the inner node X, and the output inverter restores X onto
# Y. The NMOS of one gate and the PMOS of the other share a gate column on the same select phase, so
# no column is split, and A0 and A1 cross between the rows. The router needs a ninth site for that
# crossing, so the cell starts there.
CELL = Cell(
    name="unripple_mux2i_1",
    inputs=["A0", "A1", "S"],
    outputs={"Y": "!((S & A1) | (!S & A0))"},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MNS", "nfet", d="SN", g="S", s="VGND", w="wn"),
        Device("MPS", "pfet", d="SN", g="S", s="VPWR", w="wp"),
        Device("MNY", "nfet", d="Y", g="X", s="VGND", w="wn"),
        Device("MPY", "pfet", d="Y", g="X", s="VPWR", w="wp"),
        Device("MN0", "nfet", d="X", g="SN", s="A0", w="wn"),
        Device("MP0", "pfet", d="X", g="S", s="A0", w="wp"),
        Device("MN1", "nfet", d="A1", g="S", s="X", w="wn"),
        Device("MP1", "pfet", d="X", g="SN", s="A1", w="wp"),
    ],
    nmos_order=["MNY", "MNS", "MN0", "MN1"],
    pmos_order=["MPY", "MPS", "MP1", "MP0"],
    kit="sky130_fd_sc_hd__mux2i_1",
    sites=9,
)
