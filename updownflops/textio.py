# ----------------------------------------------------------------------------
# textio.py
# Atomic file writes and removal of stale outputs
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def write_atomic(path, text):
    """Write text so that a reader sees the old file or the whole new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        os.chmod(temporary, 0o644)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def remove(*paths):
    for path in paths:
        Path(path).unlink(missing_ok=True)
