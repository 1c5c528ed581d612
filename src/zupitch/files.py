# ----------------------------------------------------------------------------------------------
# files.py: output folders checked before any work
# ----------------------------------------------------------------------------------------------

import os
from pathlib import Path

from zupitch.errors import InputError


def output_folder(out_dir):
    """Make the output folder, or say in one line why it cannot be one, before any work."""
    if not str(out_dir).strip():
        raise InputError("output folder: empty name")
    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise InputError(f"output folder {out_dir}: not a folder")
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise InputError(f"output folder {out_dir}: {exc.strerror}") from None
    if not os.access(out_dir, os.W_OK | os.X_OK):
        raise InputError(f"output folder {out_dir}: not writable")
    return out_dir
