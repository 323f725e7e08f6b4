"""Progress messages and run accounting"""

import resource
import sys

# name of this program in the header of every file it generates
GENERATOR = "gust (python -m gust)"


def say(message):
    print(f"gust: {message}", file=sys.stderr, flush=True)


def child_seconds():
    """CPU seconds of finished child processes: workers and their ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
