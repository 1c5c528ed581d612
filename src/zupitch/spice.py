# ----------------------------------------------------------------------------------------------
# spice.py: ngspice runs in their own folders
# ----------------------------------------------------------------------------------------------

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2

from zupitch import files
from zupitch.template import pdk_root
from zupitch.errors import InputError, ToolError

PDK              = "ihp-sg13g2"
TIMEOUT          = 600


@dataclass(frozen=True)
class Simulator:
    ngspice: str
    init:    Path
    env:     dict


def simulator():
    """ngspice and the kit's start-up file, or a clear failure."""
    root = pdk_root()
    init = root / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise InputError(f"PDK_ROOT {root}: no {PDK} ngspice setup at {init}")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice not found on PATH")

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=PDK, PDK_ROOT=str(root))
    return Simulator(ngspice, init, env)


def template(path):
    try:
        return jinja2.Template(Path(path).read_text(), undefined=jinja2.StrictUndefined, trim_blocks=True,
                               lstrip_blocks=True, keep_trailing_newline=True)
    except OSError as exc:
        raise ToolError(f"bench {path} unreadable: {exc.strerror}") from None


def run(sim, run_dir, deck_name, deck_text, log_name="ngspice.log"):
    """Run one deck single-threaded in run_dir and return its log. A failed run raises ToolError."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / deck_name
    log = run_dir / log_name
    deck.write_text(deck_text)
    shutil.copyfile(sim.init, run_dir / ".spiceinit")

    result = files.run_logged("ngspice", [sim.ngspice, "-b", deck.name], run_dir, sim.env, log, TIMEOUT)
    if result.returncode != 0:
        raise ToolError(f"ngspice exited with {result.returncode}", log=log)
    return log


def run_all(jobs, workers):
    """Run every job on a thread pool. The first failure cancels the jobs not yet started and is raised."""
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {pool.submit(*job): key for key, job in jobs.items()}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# ----------------------------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------------------------

# ngspice can print an error or abort an analysis and still exit 0; a failed measure is read apart
ABORT = re.compile(r"^(?!.*\bmeasure\b).*\b(error|fatal|aborted|doanalyses)\b.*$", re.IGNORECASE | re.MULTILINE)


def check_log(log):
    """The log of a run without a reported error or abort, or a ToolError."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as exc:
        raise ToolError(f"ngspice log unreadable: {exc.strerror}", log=log) from None
    match = ABORT.search(text)
    if match:
        raise ToolError(f"ngspice reported {match.group(0).strip()!r}", log=log)
    return log

def read_measures(log, names):
    """Return the named results of an ngspice log as floats. Missing, failed or odd values raise."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as exc:
        raise ToolError(f"ngspice log unreadable: {exc.strerror}", log=log) from None

    values = {}
    for name in names:
        failed = re.compile(rf"^\s*(?:error:\s*measure|\.meas\w*\s+\w+)\s+{re.escape(name)}\b.*failed",
                            re.IGNORECASE | re.MULTILINE)
        if failed.search(text):
            raise ToolError(f"measure {name} failed", log=log)

        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise ToolError(f"measure {name} missing", log=log)
        token = found[-1]
        if token.lower().startswith("failed"):
            raise ToolError(f"measure {name} failed", log=log)
        try:
            value = float(token)
        except ValueError:
            raise ToolError(f"measure {name} unparsed: {token!r}", log=log) from None
        if not math.isfinite(value):
            raise ToolError(f"measure {name} not finite: {token}", log=log)
        values[name] = value
    return values
