"""Flip-flop whose Q is the slave latch node"""

import dataclasses

from unripple.cells.dff_1 import CELL as FLIP_FLOP

# the output inverter is left out and Q is wired to s2, which follows D as Q must but lies on the slave loop
RENAME = {"s2": "Q"}

CELL = dataclasses.replace(
    FLIP_FLOP,
    name="unripple_dff_q_on_latch_1",
    devices=[dataclasses.replace(d, d=RENAME.get(d.d, d.d), g=RENAME.get(d.g, d.g), s=RENAME.get(d.s, d.s))
             for d in FLIP_FLOP.devices if d.name[2:] != "Q"],
    nmos_order=[name for name in FLIP_FLOP.nmos_order if name[2:] != "Q"],
    pmos_order=[name for name in FLIP_FLOP.pmos_order if name[2:] != "Q"],
    pads=None,
)
