"""Output files written whole or not at all"""

import os
import tempfile
from pathlib import Path


def replace(path, write):
    """Call write(scratch) on a temporary file beside path, then move it over path.

    A failed write leaves the earlier file as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(suffix=path.suffix, dir=path.parent)
    os.close(handle)
    try:
        write(scratch)
        os.replace(scratch, path)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)
