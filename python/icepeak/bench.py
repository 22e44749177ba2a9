# =============================================================================
# bench.py  entry point of the command benches
# =============================================================================
"""Run a bench's main; a failed measurement exits non-zero with its reason."""

import sys

from .loop import LoopError
from .spice import SpiceError
from .waves import WaveError


def run(main, name):
    try:
        main()
    except (SpiceError, WaveError, LoopError, ValueError, OSError) as error:
        print(f"{name}: {error}")
        sys.exit(1)
