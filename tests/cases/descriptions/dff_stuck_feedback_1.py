"""Flip-flop whose slave feedback never turns off"""

import dataclasses

from unripple.cells.dff_1 import CELL as FLIP_FLOP

# the clock devices of the slave's clocked inverter are tied on, so at a rising edge that loads a new
# value the feedback holds s1 against the master
ON = {"nfet": "VPWR", "pfet": "VGND"}

CELL = dataclasses.replace(
    FLIP_FLOP,
    name="unripple_dff_stuck_feedback_1",
    devices=[dataclasses.replace(d, g=ON[d.kind]) if d.name[2:] == "G2" else d for d in FLIP_FLOP.devices],
    pads=None,
)
