# ----------------------------------------------------------------------------------------------
# files.py: output folders and logged tool runs
# ----------------------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from zupitch.errors import InputError, ToolError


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


def run_logged(tool, command, cwd, env, log, timeout):
    """Run a tool with its output in log. A time-out or a start that fails raises ToolError."""
    with Path(log).open("w") as handle:
        try:
            return subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ToolError(f"{tool} timed out after {timeout} s", log=log) from None
        except OSError as exc:
            raise ToolError(f"{tool} did not start: {exc.strerror}", log=log) from None
