"""Characterise"""

from . import arcs
