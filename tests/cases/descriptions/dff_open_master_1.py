"""Flip-flop whose master latch opens on the wrong clock level"""

import dataclasses

from unripple.cells.dff_1 import CELL as FLIP_FLOP

# the master's clock phases are swapped, so both latches are open while CLK is high and Q follows D
SWAP = {"clkn": "clkp", "clkp": "clkn"}
MASTER = ("T1", "F1", "F2")

CELL = dataclasses.replace(
    FLIP_FLOP,
    name="unripple_dff_open_master_1",
    devices=[dataclasses.replace(d, g=SWAP.get(d.g, d.g)) if d.name[2:] in MASTER else d for d in FLIP_FLOP.devices],
    pads=None,
)
