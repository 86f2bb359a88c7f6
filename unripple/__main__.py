"""python -m unripple"""

import sys

from .cli import main

sys.exit(main())
