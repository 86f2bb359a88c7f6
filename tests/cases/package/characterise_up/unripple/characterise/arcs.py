"""Characterise"""

from ..layout import draw
from ..blocks import timing
