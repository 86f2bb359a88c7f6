"""Mirror full adder without its pad places"""

import dataclasses

from unripple.cells.fa_1 import CELL as FULL_ADDER

# the router searches the gate contacts itself at 25 sites, which takes far longer than the described places; the
# widths are the ones that this case was written for, at which one placement leaves nets unrouted at 25 sites
CELL = dataclasses.replace(FULL_ADDER, name="unripple_fa_nopads_1", pads=None, sites=25, sizes={"wn": 0.65, "wp": 1.00})
