# ----------------------------------------------------------------------------------------------
# test_cli_cases.py: the commands on bad input and failing tools
# ----------------------------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from zupitch import calib, cli

ROOT    = Path(__file__).resolve().parents[1]
CASES   = tomllib.loads((Path(__file__).with_name("cases") / "cli_cases.toml").read_text())["case"]
TIMEOUT = 120

FAKE_KLAYOUT = {
    "fail":    "#!/bin/sh\necho 'klayout: drawing refused'\nexit 1\n",
    "garbage": "#!/bin/sh\nfor a in \"$@\"; do case \"$a\" in gds=*) printf 'not a gds' > \"${a#gds=}\";; esac; done\n",
    "slow":    "#!/bin/sh\nsleep 60\n",
}


def _environment(tmp_path, bin_mode=None, extra=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if bin_mode is not None:
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        if bin_mode in FAKE_KLAYOUT:
            script = folder / "klayout"
            script.write_text(FAKE_KLAYOUT[bin_mode])
            script.chmod(0o755)
            env["PATH"] = f"{folder}{os.pathsep}{env['PATH']}"
        else:
            env["PATH"] = str(folder)
    env.update(extra or {})
    return env


def _zupitch(args, env, **options):
    return subprocess.run([sys.executable, "-m", "zupitch.cli", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, **options)


# ----------------------------------------------------------------------------------------------
# Listed cases
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(tmp_path, case):
    out = tmp_path / "out"
    plain = tmp_path / "plain.txt"
    plain.write_text("a file, not a folder\n")
    words = {"tmp": str(out), "file": str(plain), "deep": "!" + "(" * 330 + "A*B" + ")" * 330,
             "negations": "!" * 991 + "(A*B)"}
    args = [argument.format(**words) for argument in case["args"]]

    result = _zupitch(args, _environment(tmp_path, case.get("bin"), case.get("env")), timeout=TIMEOUT)

    assert result.returncode == case["exit"], result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    if "message" in case:
        assert case["message"] in result.stderr, result.stderr
        assert not result.stderr.startswith("zupitch: zupitch:"), result.stderr
    if "output" in case:
        assert case["output"] in result.stdout, result.stdout
    if "log" in case:
        log = Path(case["log"].format(**words))
        assert log.is_file() and str(log) in result.stderr, result.stderr
    if out.is_dir():
        assert not [entry.name for entry in out.iterdir() if entry.name.startswith(".")]


# ----------------------------------------------------------------------------------------------
# Cases that need more than one call
# ----------------------------------------------------------------------------------------------

def test_terminated_build_leaves_no_temporary_folder(tmp_path):
    out = tmp_path / "out"
    process = subprocess.Popen([sys.executable, "-m", "zupitch.cli", "cell", "inv", "--rstar", "10k",
                                "-o", str(out)], cwd=ROOT, env=_environment(tmp_path, "slow"),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # Wait, by count of polls, until the build has made its temporary folder
    for _ in range(600):
        if out.is_dir() and any(entry.name.startswith(".inv.") for entry in out.iterdir()):
            break
        time.sleep(0.05)
    else:
        process.kill()
        pytest.fail("no temporary folder appeared")

    process.send_signal(signal.SIGTERM)
    _, stderr = process.communicate(timeout=TIMEOUT)
    assert process.returncode == 128 + signal.SIGTERM, stderr
    assert list(out.iterdir()) == []


def test_built_folder_follows_the_umask(tmp_path):
    out = tmp_path / "out"
    result = _zupitch(["cell", "zu_end", "-o", str(out)], _environment(tmp_path), timeout=TIMEOUT,
                      preexec_fn=lambda: os.umask(0o022))
    assert result.returncode == 0, result.stderr
    assert (out / "zu_end").stat().st_mode & 0o777 == 0o755
    assert not list((out / "zu_end").glob("*.log"))


def test_calib_writes_the_checkout_calibration(monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(calib, "calibrate", lambda corner, out_dir: written.append(out_dir) or out_dir)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["calib", "--corner", "tt"]) == 0
    assert written == [calib.CALIB_DIR]
