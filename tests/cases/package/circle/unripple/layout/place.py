"""Layout"""

from . import draw
