"""Module entry point"""

import sys

from gust.cli import main

sys.exit(main())
