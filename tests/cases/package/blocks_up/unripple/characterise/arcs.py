"""Characterise"""

from ..layout import draw
