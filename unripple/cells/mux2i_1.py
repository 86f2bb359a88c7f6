"""Two-input inverting mux: an inverter on each data pin in front of its transmission gate"""

from unripple.cell import Cell, Device

# Each data pin drives only the gates of its own inverter, so a select edge never draws charge from the
# cell that holds a data pin. Every inner node is driven at all times (the select's complement, the two
# inverters' outputs, and Y through the one gate that is on), so no arc depends on a node left floating
# by an earlier edge. The two transmission gates share the middle gate columns, each split between the
# select phases, and the widened diffusion of a0n, Y and a1n gives the channel room for the crossing.
CELL = Cell(
    name="unripple_mux2i_1",
    inputs=["A0", "A1", "S"],
    outputs={"Y": "!((S & A1) | (!S & A0))"},
    # one width a row: the contact places below hold only while the fingers of a row share diffusion, which
    # fingers of unequal width never do, so the stages cannot be sized apart without a new pad search
    sizes={"wn": 0.60, "wp": 1.08},
    devices=[
        Device("MNS", "nfet", d="sn", g="S", s="VGND", w="wn"),
        Device("MPS", "pfet", d="sn", g="S", s="VPWR", w="wp"),
        Device("MN0", "nfet", d="a0n", g="A0", s="VGND", w="wn"),
        Device("MP0", "pfet", d="a0n", g="A0", s="VPWR", w="wp"),
        Device("MN1", "nfet", d="a1n", g="A1", s="VGND", w="wn"),
        Device("MP1", "pfet", d="a1n", g="A1", s="VPWR", w="wp"),
        # a0n's transmission gate, on while S is low
        Device("MNT0", "nfet", d="Y", g="sn", s="a0n", w="wn"),
        Device("MPT0", "pfet", d="Y", g="S", s="a0n", w="wp"),
        # a1n's transmission gate, on while S is high
        Device("MNT1", "nfet", d="Y", g="S", s="a1n", w="wn"),
        Device("MPT1", "pfet", d="Y", g="sn", s="a1n", w="wp"),
    ],
    nmos_order=["MNS", "MN0", "MNT0", "MNT1", "MN1"],
    pmos_order=["MPS", "MP0", "MPT0", "MPT1", "MP1"],
    kit="sky130_fd_sc_hd__mux2i_1",
    wide=["a0n", "Y", "a1n"],
    # The contacts of the seven gate groups, as `unripple padsearch unripple_mux2i_1 --sites 13
    # --seed 1` finds them at 13 sites (the least width at which it routes); the router wires the nets from there.
    sites=13,
    pads=[(2.280, 0.275), (1.800, 0.965), (1.715, 1.655), (2.280, 1.655), (1.715, 3.035), (2.280, 2.575), (2.280, 3.725)],
)
