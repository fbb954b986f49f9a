"""Output files written whole or not at all"""

import argparse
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


def write_text(path, text):
    replace(path, lambda scratch: Path(scratch).write_text(text))


def folder(text):
    """An output folder given on a command line; a file in its place is refused."""
    path = Path(text)
    if path.exists() and not path.is_dir():
        raise argparse.ArgumentTypeError(f"{path} is a file, not a folder")
    return path
