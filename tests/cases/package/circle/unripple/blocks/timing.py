"""Blocks"""

from ..characterise import arcs
from unripple.layout.draw import *
