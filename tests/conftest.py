import shutil
import tempfile
from pathlib import Path

import pytest


@pytest.fixture
def spice_folder():
    """Fresh run folder under /tmp with a single-thread .spiceinit."""
    folder = Path(tempfile.mkdtemp(prefix="peaknull_test_", dir="/tmp"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    yield folder
    shutil.rmtree(folder, ignore_errors=True)
