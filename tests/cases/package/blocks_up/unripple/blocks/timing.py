"""Blocks"""

from ..characterise import arcs
from ..study import compare
