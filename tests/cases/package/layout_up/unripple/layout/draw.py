"""Layout"""

from .. import cell
from ..characterise import arcs
