"""Entry point for python -m gust."""

import sys

from gust.cli import main

sys.exit(main())
