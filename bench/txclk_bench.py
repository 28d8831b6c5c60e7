#!/usr/bin/env python3
"""txclk command benches"""

import importlib
import os
import sys
from pathlib import Path

from bench.common.measure import WaveformError
from bench.common.spice_run import Corner, SimulationError

BENCHES = ("loop", "blocks", "model", "tracking", "pump", "logic")

# benches that no corner bears on, given only their output folder
NO_CORNER = ("logic",)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m bench.txclk_bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        bench = importlib.import_module(f"bench.{arguments[0]}.{arguments[0]}")
        if arguments[0] in NO_CORNER:
            if not os.environ.get("SIGNOFF_DIR"):
                raise SimulationError("not started by signoff, missing SIGNOFF_DIR")
            bench.main(Path(os.environ["SIGNOFF_DIR"]))
        else:
            bench.main(Corner())
    except (SimulationError, WaveformError, ValueError, RuntimeError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
