# ----------------------------------------------------------------------------------------------
# calib.py: Rn0 and Rp0 from an inverter bench
# ----------------------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from zupitch.errors import InputError, ToolError


@dataclass(frozen=True)
class Corner:
    name:    str
    section: str
    vdd:     float
    temp_c:  float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
}

PDK              = "ihp-sg13g2"
MODEL_LIBRARY    = "cornerMOSlv.lib"
NMOS             = "sg13_lv_nmos"
PMOS             = "sg13_lv_pmos"
W0_UM            = 0.30
L_UM             = 0.13
LOAD_FF          = 100.0
RAMP_PS          = 20.0              # 10 to 90%
FULL_RAMP_PS     = RAMP_PS / 0.8     # 0 to 100%
Z_VALUES         = (1, 2, 4, 8)
RISE_AT_NS       = 1.0
WIDTH_NS         = 10.0
MAX_STEP_PS      = 5.0
SETTLED_FRACTION = 0.01
NGSPICE_TIMEOUT  = 300
DEFAULT_PDK_ROOT = "/opt/pdk"

BENCH = Path(__file__).resolve().parents[2] / "benches" / "calib_inv.sp"


@dataclass(frozen=True)
class _Setup:
    corner:  Corner
    ngspice: str
    env:     dict
    init:    Path
    bench:   jinja2.Template


# ----------------------------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------------------------------

def _prepare(corner_name):
    corner = CORNERS.get(corner_name)
    if corner is None:
        raise InputError(f"corner {corner_name!r}: unknown, use {' or '.join(CORNERS)}")

    pdk_root = Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))
    init = pdk_root / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise InputError(f"PDK_ROOT {pdk_root}: no {PDK} ngspice setup at {init}")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice not found on PATH")

    try:
        bench = jinja2.Template(BENCH.read_text(), undefined=jinja2.StrictUndefined, trim_blocks=True,
                                lstrip_blocks=True, keep_trailing_newline=True)
    except OSError as exc:
        raise ToolError(f"bench {BENCH} unreadable: {exc.strerror}") from None

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=PDK, PDK_ROOT=str(pdk_root))
    return _Setup(corner, ngspice, env, init, bench)


def _run(setup, analysis, z, names):
    corner = setup.corner
    deck_text = setup.bench.render(
        corner        = corner.name,
        analysis      = analysis,
        z             = z,
        model_library = MODEL_LIBRARY,
        section       = corner.section,
        temp_c        = f"{corner.temp_c:g}",
        vdd           = f"{corner.vdd:g}",
        half_vdd      = f"{corner.vdd / 2:g}",
        w_um          = f"{z * W0_UM:.3f}",
        l_um          = f"{L_UM:.3f}",
        load_ff       = f"{z * LOAD_FF:g}",
        full_ramp_ps  = f"{FULL_RAMP_PS:g}",
        rise_at_ns    = f"{RISE_AT_NS:g}",
        width_ns      = f"{WIDTH_NS:g}",
        fall_at_ns    = f"{RISE_AT_NS + FULL_RAMP_PS / 1000 + WIDTH_NS:g}",
        period_ns     = f"{4 * WIDTH_NS:g}",
        stop_ns       = f"{2 * RISE_AT_NS + 2 * WIDTH_NS:g}",
        max_step_ps   = f"{MAX_STEP_PS:g}",
    )

    # Run folder
    run_dir = Path(tempfile.mkdtemp(prefix=f"zupitch-calib-{corner.name}-{analysis}-z{z}-"))
    deck = run_dir / "calib_inv.sp"
    log = run_dir / "ngspice.log"
    deck.write_text(deck_text)
    shutil.copyfile(setup.init, run_dir / ".spiceinit")

    # ngspice
    with log.open("w") as handle:
        try:
            result = subprocess.run([setup.ngspice, "-b", deck.name], cwd=run_dir, env=setup.env,
                                    stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ToolError(f"ngspice timed out after {NGSPICE_TIMEOUT} s", log=log) from None
        except OSError as exc:
            raise ToolError(f"ngspice did not start: {exc.strerror}", log=log) from None
    if result.returncode != 0:
        raise ToolError(f"ngspice exited with {result.returncode}", log=log)

    # Keep the folder of a failed run, so the log named in the error can still be read.
    values = read_measures(log, names)
    for name, value in values.items():
        if name != "vout_low" and value <= 0:
            raise ToolError(f"measure {name} = {value:g} is not above zero", log=log)
    if "vout_low" in values and values["vout_low"] > SETTLED_FRACTION * corner.vdd:
        raise ToolError(f"output at {values['vout_low']:g} V before the falling input edge, not settled",
                        log=log)
    shutil.rmtree(run_dir)
    return values


# ----------------------------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    corner:     Corner
    idsat_n_a:  float
    idsat_p_a:  float
    tphl_s:     dict
    tplh_s:     dict

    def rn(self, z=1):
        return self.tphl_s[z] / (math.log(2) * z * LOAD_FF * 1e-15)

    def rp(self, z=1):
        return self.tplh_s[z] / (math.log(2) * z * LOAD_FF * 1e-15)

    @property
    def rn0_dc(self):
        return 0.75 * self.corner.vdd / self.idsat_n_a

    @property
    def rp0_dc(self):
        return 0.75 * self.corner.vdd / self.idsat_p_a


def measure(corner_name):
    """Run the saturation-current bench and the transient bench at every Z for one corner."""
    setup = _prepare(corner_name)

    currents = _run(setup, "op", 1, ("idsat_n", "idsat_p"))

    tphl, tplh = {}, {}
    for z in Z_VALUES:
        delays = _run(setup, "tran", z, ("tphl", "tplh", "vout_low"))
        tphl[z] = delays["tphl"]
        tplh[z] = delays["tplh"]

    return Calibration(setup.corner, currents["idsat_n"], currents["idsat_p"], tphl, tplh)


def format_table(cal):
    corner = cal.corner
    lines = [
        f"corner {corner.name}, {MODEL_LIBRARY} {corner.section}, {corner.vdd:.2f} V, {corner.temp_c:g} C",
        "",
        f"{'network':<14}{'R0 tran ohm':>12}{'R0 dc ohm':>12}",
        f"{'nMOS':<14}{cal.rn():>12.0f}{cal.rn0_dc:>12.0f}",
        f"{'pMOS':<14}{cal.rp():>12.0f}{cal.rp0_dc:>12.0f}",
        f"{'r = Rp0/Rn0':<14}{cal.rp() / cal.rn():>12.3f}",
        "",
        f"{'Z':<14}{'Rn*Z ohm':>12}{'Rp*Z ohm':>12}",
    ]
    for z in Z_VALUES:
        lines.append(f"{z:<14}{cal.rn(z) * z:>12.0f}{cal.rp(z) * z:>12.0f}")
    return "\n".join(lines)


def format_toml(cal):
    corner = cal.corner
    lines = [
        f"# Generated by `zupitch calib --corner {corner.name}` (src/zupitch/calib.py).",
        "# Do not edit by hand. Run the command again to refresh it.",
        "",
        f'corner     = "{corner.name}"',
        f"vdd        = {corner.vdd:.2f}",
        f"temp_c     = {corner.temp_c:.1f}",
        f"w0_um      = {W0_UM:.2f}",
        f"l_um       = {L_UM:.2f}",
        f"load_ff    = {LOAD_FF:.1f}",
        f"ramp_ps    = {RAMP_PS:.1f}    # 10 to 90%",
        f"rn0_ohm    = {cal.rn():.1f}",
        f"rp0_ohm    = {cal.rp():.1f}",
        f"r          = {cal.rp() / cal.rn():.4f}",
        f"rn0_dc_ohm = {cal.rn0_dc:.1f}",
        f"rp0_dc_ohm = {cal.rp0_dc:.1f}",
        f"idsat_n_ua = {cal.idsat_n_a * 1e6:.3f}",
        f"idsat_p_ua = {cal.idsat_p_a * 1e6:.3f}",
        f"tphl_ps    = {cal.tphl_s[1] * 1e12:.3f}",
        f"tplh_ps    = {cal.tplh_s[1] * 1e12:.3f}",
        "",
        "[process]",
        f'models  = "{MODEL_LIBRARY}"',
        f'section = "{corner.section}"',
        f'nmos    = "{NMOS}"',
        f'pmos    = "{PMOS}"',
    ]
    for z in Z_VALUES:
        lines += [
            "",
            "[[scaling]]",
            f"z              = {z}",
            f"w_um           = {z * W0_UM:.2f}",
            f"load_ff        = {z * LOAD_FF:.1f}",
            f"rn_times_z_ohm = {cal.rn(z) * z:.1f}",
            f"rp_times_z_ohm = {cal.rp(z) * z:.1f}",
        ]
    return "\n".join(lines) + "\n"


def calibrate(corner, out_dir):
    """Measure one corner, print its table and write out_dir/CORNER.toml. Returns the path."""
    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise InputError(f"output folder {out_dir}: not a folder")

    cal = measure(corner)
    print(format_table(cal))

    # Write and rename
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{corner}.toml"
    handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{corner}.toml.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(format_toml(cal))
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
