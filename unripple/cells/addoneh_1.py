"""Add-one slice passing CI or 1"""

from unripple.cell import Cell, Device

# X = A ? CI : 1 through a transmission gate, with a PMOS that pulls X high while A is low, and one
# inverter restores X onto Y. X stays inside the cell, so no outside load hangs on the pass node.
# A and AN are a legal pair: AN is always the complement of A. The kit's nearest cell is the AND2 with an
# inverted input, with CI on A_N, A on B and Y on X; AN has no counterpart there.
CELL = Cell(
    name="unripple_addoneh_1",
    inputs=["A", "AN", "CI"],
    outputs={"Y": "A & !CI"},
    sizes={"wn_pass": 0.49, "wp_pass": 1.00, "wp_pull": 1.00, "wn_out": 0.67, "wp_out": 1.00},
    devices=[
        Device("MNT", "nfet", d="X", g="A", s="CI", w="wn_pass"),
        Device("MPT", "pfet", d="X", g="AN", s="CI", w="wp_pass"),
        Device("MPP", "pfet", d="X", g="A", s="VPWR", w="wp_pull"),
        Device("MNY", "nfet", d="Y", g="X", s="VGND", w="wn_out"),
        Device("MPY", "pfet", d="Y", g="X", s="VPWR", w="wp_out"),
    ],
    nmos_order=["MNT", "MNY"],
    pmos_order=["MPT", "MPP", "MPY"],
    kit="sky130_fd_sc_hd__and2b_1",
    kit_pins={"CI": "A_N", "A": "B", "Y": "X"},
    legal="A ^ AN",
)
