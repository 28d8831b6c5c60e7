#!/usr/bin/env python3
"""txclk command benches"""

import importlib
import sys

from measure import WaveformError
from spice_run import Corner, SimulationError

BENCHES = ("loop", "blocks", "pump")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: txclk_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        bench = importlib.import_module(arguments[0])
        bench.main(Corner())
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
