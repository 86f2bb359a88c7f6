"""Description cut off in the middle"""

from unripple.cell import Cell, Device

CELL = Cell(
    name="unripple_garbled_1",
    inputs=["A"],
    outputs={"Y": "!A"},
    devices=[
        Device("MN", "nfet", d="Y", g="A", s="VGND", w=0.65),
