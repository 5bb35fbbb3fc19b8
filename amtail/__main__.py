# Entry point for python -m amtail

import sys

from .cli import main

sys.exit(main())
