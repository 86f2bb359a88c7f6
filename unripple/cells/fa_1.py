"""Mirror full adder"""

from unripple.cell import Cell, Device


def mirror(kind, rail):
    """One half of the mirror adder: the carry stage into cn and the sum stage into sm."""
    n = "n" if kind == "nfet" else "p"
    w = "wn" if kind == "nfet" else "wp"
    return [
        # carry: cn = !(A & B | CI & (A | B))
        Device(f"M{n.upper()}1", kind, d="cn", g="A", s=f"{n}1", w=w),
        Device(f"M{n.upper()}2", kind, d=f"{n}1", g="B", s=rail, w=w),
        Device(f"M{n.upper()}3", kind, d=f"{n}2", g="A", s=rail, w=w),
        Device(f"M{n.upper()}4", kind, d=f"{n}2", g="B", s=rail, w=w),
        Device(f"M{n.upper()}5", kind, d="cn", g="CI", s=f"{n}2", w=w),
        # sum: sm = !(A & B & CI | cn & (A | B | CI))
        Device(f"M{n.upper()}6", kind, d="sm", g="A", s=f"{n}3", w=w),
        Device(f"M{n.upper()}7", kind, d=f"{n}3", g="B", s=f"{n}4", w=w),
        Device(f"M{n.upper()}8", kind, d=f"{n}4", g="CI", s=rail, w=w),
        Device(f"M{n.upper()}9", kind, d=f"{n}5", g="A", s=rail, w=w),
        Device(f"M{n.upper()}10", kind, d=f"{n}5", g="B", s=rail, w=w),
        Device(f"M{n.upper()}11", kind, d=f"{n}5", g="CI", s=rail, w=w),
        Device(f"M{n.upper()}12", kind, d="sm", g="cn", s=f"{n}5", w=w),
        # output inverters; SN follows sm through an inverter pair of its own, so a load on S never slows SN
        Device(f"M{n.upper()}13", kind, d="CO", g="cn", s=rail, w=w),
        Device(f"M{n.upper()}14", kind, d="S", g="sm", s=rail, w=w),
        Device(f"M{n.upper()}15", kind, d="sx", g="sm", s=rail, w=w),
        Device(f"M{n.upper()}16", kind, d="SN", g="sx", s=rail, w=w),
    ]


ORDER = ["4", "3", "5", "1", "2", "8", "7", "6", "12", "9", "10", "11", "13", "16", "15", "14"]

CELL = Cell(
    name="unripple_fa_1",
    inputs=["A", "B", "CI"],
    outputs={"CO": "(A & B) | (CI & (A | B))", "S": "A ^ B ^ CI", "SN": "!(A ^ B ^ CI)"},
    # one width a row: the contact places below hold only while the fingers of a row share diffusion, which
    # fingers of unequal width never do, so the stages cannot be sized apart without a new pad search
    sizes={"wn": 0.61, "wp": 0.82},
    devices=mirror("nfet", "VGND") + mirror("pfet", "VPWR"),
    nmos_order=[f"MN{k}" for k in ORDER],
    pmos_order=[f"MP{k}" for k in ORDER],
    kit="sky130_fd_sc_hd__fa_1",
    kit_pins={"CI": "CIN", "CO": "COUT", "S": "SUM"},
    wide=["cn", "sm"],
    # SN follows A through the mirror stage and two inverters, which takes over 3 ns at ss
    settle_ns=8.0,
    # CO, S and SN are measured in one transient, each at the grid's load. SN has an inverter pair of its own
    # on sm, so a load on S barely moves SN; a heavy load on CO slows S and SN where an edge makes a carry
    # with CI low, as the README's full adder paragraph gives.
    together=[["CO", "S", "SN"]],
    # The contacts of the fifteen gate groups, as `unripple padsearch unripple_fa_1
    # --sites 26 --seed 2` finds them; the router wires the nets from there.
    sites=26,
    pads=[(2.28, 0.275), (2.28, 0.965), (1.80, 1.655), (1.80, 2.345), (2.28, 2.805), (1.80, 3.265),
          (2.28, 3.725), (1.80, 4.185), (1.80, 5.105), (2.28, 5.565), (1.80, 6.025), (2.28, 6.485),
          (1.80, 7.175), (2.28, 8.555), (2.28, 9.475)],
)
