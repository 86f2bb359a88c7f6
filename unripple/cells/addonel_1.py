"""Add-one slice passing CI or 0"""

from unripple.cell import Cell, Device

# X = A ? CI : 0 through a transmission gate, with an NMOS that pulls X low while A is low, and one
# inverter restores X onto Y. X stays inside the cell, so no outside load hangs on the pass node.
# A and AN are a legal pair: AN is always the complement of A. The kit's nearest cell is the NAND2 with
# CI on B, which has the same function and sense; AN has no counterpart there.
CELL = Cell(
    name="unripple_addonel_1",
    inputs=["A", "AN", "CI"],
    outputs={"Y": "!(A & CI)"},
    sizes={"wn_pass": 0.65, "wp_pass": 0.84, "wn_pull": 0.65, "wn_out": 0.73, "wp_out": 1.00},
    devices=[
        Device("MNT", "nfet", d="X", g="A", s="CI", w="wn_pass"),
        Device("MPT", "pfet", d="X", g="AN", s="CI", w="wp_pass"),
        Device("MNP", "nfet", d="X", g="AN", s="VGND", w="wn_pull"),
        Device("MNY", "nfet", d="Y", g="X", s="VGND", w="wn_out"),
        Device("MPY", "pfet", d="Y", g="X", s="VPWR", w="wp_out"),
    ],
    nmos_order=["MNT", "MNP", "MNY"],
    pmos_order=["MPT", "MPY"],
    kit="sky130_fd_sc_hd__nand2_1",
    kit_pins={"CI": "B"},
    legal="A ^ AN",
)
