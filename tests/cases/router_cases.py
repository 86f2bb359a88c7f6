"""Router test net sets"""

from unripple import template as t
from unripple.geometry import Rect
from unripple.router import Shape, Terminal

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
