"""Add-one slice whose legal pair names BN"""

from unripple.cell import Cell, Device

# the legal condition names BN in place of AN
CELL = Cell(
    name="unripple_legal_pin_1",
    inputs=["A", "AN", "CI"],
    outputs={"Y": "!(A & CI)"},
    sizes={"wn": 0.65, "wp": 1.00},
    devices=[
        Device("MNT", "nfet", d="X", g="A", s="CI", w="wn"),
        Device("MPT", "pfet", d="X", g="AN", s="CI", w="wp"),
        Device("MNP", "nfet", d="X", g="AN", s="VGND", w="wn"),
        Device("MNY", "nfet", d="Y", g="X", s="VGND", w="wn"),
        Device("MPY", "pfet", d="Y", g="X", s="VPWR", w="wp"),
    ],
    nmos_order=["MNT", "MNP", "MNY"],
    pmos_order=["MPT", "MPY"],
    kit="sky130_fd_sc_hd__and2_1",
    legal="A ^ BN",
)
