"""Base"""

from . import (cell
