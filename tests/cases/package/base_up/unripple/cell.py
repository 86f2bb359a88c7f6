"""Base"""

from .layout import draw
