"""Layout"""

from .. import cell
from .place import something
