import os
import sys
from pathlib import Path

# Keep numpy on one thread, because the machine's cores are shared and its thread pool spends more than it saves.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bench_folders  # noqa: E402, F401
