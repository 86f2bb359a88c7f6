"""Layout"""

from .. import cell
