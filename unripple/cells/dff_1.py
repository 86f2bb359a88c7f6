"""Rising-edge D flip-flop"""

from unripple.cell import Cell, Device

# Each latch has a transmission gate in and a clocked inverter back, with the clock device of the
# clocked inverter at the rail. The PMOS row runs each latch in the opposite direction to the NMOS row,
# so every gate column holds one net in both rows and no column is split between the clock phases.
# Every device names its source on its left in the row, which fixes its orientation there.

# name, source, gate, drain
NMOS = [
    # local clock pair
    ("C1", "clkn", "CLK", "VGND"), ("C2", "VGND", "clkn", "clkp"),
    # master latch, transparent while CLK is low
    ("F2", "VGND", "clkp", "x"), ("F1", "x", "m2", "m1"), ("T1", "m1", "clkn", "D"),
    # master output inverter, then the slave latch, transparent while CLK is high
    ("M", "VGND", "m1", "m2"), ("T2", "m2", "clkp", "s1"), ("G1", "s1", "s2", "y"), ("G2", "y", "clkn", "VGND"),
    # the slave's inverter and the output inverter
    ("S", "s2", "s1", "VGND"), ("Q", "VGND", "s1", "Q"),
]
PMOS = [
    ("C1", "clkn", "CLK", "VPWR"), ("C2", "VPWR", "clkn", "clkp"),
    ("T1", "D", "clkp", "m1"), ("F1", "m1", "m2", "xp"), ("F2", "xp", "clkn", "VPWR"),
    ("M", "m2", "m1", "VPWR"), ("G2", "VPWR", "clkp", "yp"), ("G1", "yp", "s2", "s1"), ("T2", "s1", "clkn", "m2"),
    ("S", "s2", "s1", "VPWR"), ("Q", "VPWR", "s1", "Q"),
]


def row(kind, devices):
    prefix, width = ("MN", "wn") if kind == "nfet" else ("MP", "wp")
    return [Device(prefix + name, kind, d=drain, g=gate, s=source, w=width) for name, source, gate, drain in devices]


CELL = Cell(
    name="unripple_dff_1",
    inputs=["CLK", "D"],
    outputs={"Q": "IQ"},
    state="IQ",
    next_state="D",
    clocked_on="CLK",
    sizes={"wn": 0.42, "wp": 0.64},
    devices=row("nfet", NMOS) + row("pfet", PMOS),
    nmos_order=["MN" + name for name, *_ in NMOS],
    pmos_order=["MP" + name for name, *_ in PMOS],
    kit="sky130_fd_sc_hd__dfxtp_1",
    # D, m1, m2 and s1 cross the channel between the rows, and clkn beside the clock pad; each widened
    # diffusion opens a gate slot where one of them crosses, and xp needs no wire across its slot
    wide=["xp", "m2", "clkn"],
    # The contacts of the ten gate groups, as `unripple padsearch unripple_dff_1 --sites 24
    # --seed 102` finds them; the router wires the nets from there.
    sites=24,
    pads=[(1.800, 0.735), (2.280, 1.425), (2.280, 2.805), (1.800, 3.495), (2.280, 4.415), (2.280, 5.795),
          (1.800, 6.945), (2.280, 7.405), (2.280, 8.095), (2.280, 10.395)],
)
