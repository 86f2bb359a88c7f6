"""Mirror full adder without its pad places"""

import dataclasses

from unripple.cells.fa_1 import CELL as FULL_ADDER

# the router searches the gate contacts itself at 25 sites, which takes far longer than the described places
CELL = dataclasses.replace(FULL_ADDER, name="unripple_fa_nopads_1", pads=None, sites=25)
