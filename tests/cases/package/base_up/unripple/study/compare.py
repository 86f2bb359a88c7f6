"""Study"""

import unripple.blocks.timing
from ..blocks import timing as blocks_timing
