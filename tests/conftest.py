import os
import sys
from pathlib import Path

# Keep numpy on one thread, because the machine's cores are shared and its thread pool spends more than it saves.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bench_folders  # noqa: E402, F401

import pytest  # noqa: E402

import run_model  # noqa: E402


# Share the model binary of make model, or build it once
@pytest.fixture(scope="session")
def model_binary():
    try:
        return run_model.prebuilt()
    except run_model.ModelError:
        return run_model.build(Path(__file__).resolve().parent.parent / "build" / "model")
