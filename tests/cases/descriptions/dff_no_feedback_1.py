"""Flip-flop whose slave latch has no feedback"""

import dataclasses

from unripple.cells.dff_1 import CELL as FLIP_FLOP

# without the slave's clocked inverter nothing drives s1 while CLK is low, so it keeps its value by charge alone
FEEDBACK = ("G1", "G2")

CELL = dataclasses.replace(
    FLIP_FLOP,
    name="unripple_dff_no_feedback_1",
    devices=[d for d in FLIP_FLOP.devices if d.name[2:] not in FEEDBACK],
    nmos_order=[name for name in FLIP_FLOP.nmos_order if name[2:] not in FEEDBACK],
    pmos_order=[name for name in FLIP_FLOP.pmos_order if name[2:] not in FEEDBACK],
    pads=None,
)
