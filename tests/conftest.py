import os
from pathlib import Path

# Keep numpy on one thread, because the machine's cores are shared and its thread pool spends more than it saves.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest  # noqa: E402

from model import run_model


# Share the model binary of make model, or build it once
@pytest.fixture(scope="session")
def model_binary():
    try:
        return run_model.prebuilt()
    except run_model.ModelError:
        return run_model.build(Path(__file__).resolve().parent.parent / "build" / "model")
