"""Router test net sets"""

from unripple import template as t
from unripple.geometry import Rect
from unripple.layout.router import Shape, Terminal

STRIPS = {"nfet": (380, 1070), "pfet": (2905, 3595)}


def strip(net, side, j):
    x = t.nm(t.column_x(j))
    y0, y1 = STRIPS[side]
    return Terminal(net, Rect(x - 85, y0, x + 85, y1), side)


def net_set(spec):
    """{net: [(side, column)]} -> (fixed li1 shapes, {net: [Terminal]})"""
    terminals = {net: [strip(net, side, j) for side, j in places] for net, places in spec.items()}
    fixed = [Shape("li1", term.rect, term.net) for terms in terminals.values() for term in terms]
    return fixed, terminals


# X1 fills the lower row and X2 the upper one across the span of Y, so Y must cross them on met1
CROSSING = {
    "X1": [("nfet", 2), ("nfet", 6)],
    "X2": [("pfet", 4), ("pfet", 8)],
    "Y": [("nfet", 0), ("nfet", 10)],
}

# twelve nets whose spans all overlap, more than the rows and tracks can carry
CROWDED = {f"N{k:02d}": [("nfet", 2 * k), ("nfet", 2 * k + 24)] for k in range(12)}


def split_cell():
    """A NOR2 whose PMOS stack is ordered against the NMOS pair, so both gate columns are split."""
    from unripple.cell import Cell, Device
    return Cell(name="case_split", inputs=["A", "B"], outputs={"Y": "!(A | B)"}, sizes={"wn": 0.65, "wp": 1.0},
                devices=[Device("MNA", "nfet", d="Y", g="A", s="VGND", w="wn"),
                         Device("MNB", "nfet", d="Y", g="B", s="VGND", w="wn"),
                         Device("MPB", "pfet", d="Y", g="B", s="n1", w="wp"),
                         Device("MPA", "pfet", d="n1", g="A", s="VPWR", w="wp")],
                nmos_order=["MNA", "MNB"], pmos_order=["MPB", "MPA"], kit="sky130_fd_sc_hd__nor2_1")


def boxed_split_column():
    """A split column whose neighbours carry other nets straight through the channel on both sides."""
    from unripple.geometry import Rect
    from unripple.layout.router import GateGroup, Shape
    x = t.nm(t.column_x(1))
    fixed = []
    for j, net in ((0, "P"), (2, "Q")):
        cx = t.nm(t.column_x(j))
        fixed.append(Shape("li1", Rect(cx - 85, 380, cx + 85, 3595), net))
    rows = [t.nm(y) for y in t.SPLIT_ROWS]
    groups = [GateGroup("A", [x], 270, rows[0], (rows[0],)), GateGroup("B", [x], rows[1], 3880, (rows[1],))]
    fixed += [Shape("poly", Rect(x - 75, 270, x + 75, rows[0]), "A"), Shape("poly", Rect(x - 75, rows[1], x + 75, 3880), "B")]
    return fixed, groups
