"""Bench folders on the module path"""

import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent

# Put every bench folder on the path, so that a module is imported by its own name from any of them
FOLDERS = sorted(path for path in BENCH.iterdir() if path.is_dir() and not path.name.startswith((".", "_")))
for folder in (*FOLDERS, ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))
