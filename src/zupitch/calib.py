# ----------------------------------------------------------------------------------------------
# calib.py: unit resistances from inverter and stack benches
# ----------------------------------------------------------------------------------------------

import math
import os
import shutil
import tempfile
import tomllib
from dataclasses import InitVar, dataclass
from pathlib import Path

import jinja2

from zupitch import files, spice
from zupitch.errors import InputError, ToolError
from zupitch.spice import read_measures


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

MODEL_LIBRARY    = "cornerMOSlv.lib"
NMOS             = "sg13_lv_nmos"
PMOS             = "sg13_lv_pmos"
W0_UM            = 0.30
L_UM             = 0.13
LOAD_FF          = 100.0
RAMP_PS          = 20.0              # 10 to 90%
FULL_RAMP_PS     = RAMP_PS / 0.8     # 0 to 100%
Z_VALUES         = (1, 2, 4, 8)
STACK_DEPTHS     = (1, 2, 3, 4)
RISE_AT_NS       = 1.0
WIDTH_NS         = 10.0
MAX_STEP_PS      = 5.0
SETTLED_FRACTION = 0.01

ROOT        = Path(__file__).resolve().parents[2]
BENCH       = ROOT / "benches" / "calib_inv.sp"
STACK_BENCH = ROOT / "benches" / "calib_stack.sp"
CALIB_DIR   = ROOT / "tech" / "calib"
NETWORKS    = ("nmos", "pmos")


@dataclass(frozen=True)
class _Setup:
    corner:    Corner
    simulator: spice.Simulator
    bench:     jinja2.Template
    stack:     jinja2.Template


# ----------------------------------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------------------------------

def _prepare(corner_name):
    corner = CORNERS.get(corner_name)
    if corner is None:
        raise InputError(f"corner {corner_name!r}: unknown, use {' or '.join(CORNERS)}")

    return _Setup(corner, spice.simulator(), spice.template(BENCH), spice.template(STACK_BENCH))


def model_header(corner, netlist):
    """Deck lines that load the corner's models and temperature and include a cell netlist."""
    setup = CORNERS.get(corner)
    if setup is None:
        raise InputError(f"corner {corner!r}: unknown, use {' or '.join(CORNERS)}")
    return [f".lib {MODEL_LIBRARY} {setup.section}", f".temp {setup.temp_c:g}",
            f".include {Path(netlist).resolve()}"]


@dataclass(frozen=True)
class BenchSetup:
    """The netlist under test of a bench, its corner and VDD, and the sign-off's model header,
    which is None where the corner's own models are loaded."""
    netlist: Path
    corner:  str
    vdd:     float
    models:  Path = None

    def header(self, netlist=None):
        netlist = Path(netlist or self.netlist)
        if self.models is None:
            return model_header(self.corner, netlist)
        return [f".include {self.models.resolve()}", f".include {netlist.resolve()}"]


def bench_setup(netlist=None, corner=None):
    """A bench's netlist, corner, VDD and models from its options, else from the sign-off's
    environment of a command bench."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise InputError("no corner: give --corner or run under the sign-off")
    if netlist:
        if corner not in CORNERS:
            raise InputError(f"corner {corner!r}: unknown, use {' or '.join(CORNERS)}")
        setup = BenchSetup(Path(netlist), corner, CORNERS[corner].vdd)
    elif os.environ.get("SIGNOFF_NETLIST"):
        models = os.environ.get("SIGNOFF_HEADER")
        if not models or not Path(models).is_file():
            raise InputError(f"SIGNOFF_HEADER {models!r}: no such file")
        text = os.environ.get("SIGNOFF_VDD", "")
        try:
            vdd = float(text)
        except ValueError:
            vdd = math.nan
        if not (math.isfinite(vdd) and vdd > 0):
            raise InputError(f"SIGNOFF_VDD {text!r}: not a supply voltage")
        setup = BenchSetup(Path(os.environ["SIGNOFF_NETLIST"]), corner, vdd, Path(models))
    else:
        raise InputError("no netlist: give --netlist or run under the sign-off")
    if not setup.netlist.is_file():
        raise InputError(f"netlist {setup.netlist}: no such file")
    return setup


def _simulate(setup, deck_name, label, deck_text, names):
    """Run one deck in its own folder and return its named measures. The folder of a failed run stays."""
    run_dir = Path(tempfile.mkdtemp(prefix=f"zupitch-calib-{setup.corner.name}-{label}-"))
    log = spice.run(setup.simulator, run_dir, deck_name, deck_text)
    return run_dir, log, read_measures(log, names)


def _conditions(corner):
    """Models, supply and edge timing that every calibration deck shares."""
    return dict(
        corner        = corner.name,
        model_library = MODEL_LIBRARY,
        section       = corner.section,
        temp_c        = f"{corner.temp_c:g}",
        vdd           = f"{corner.vdd:g}",
        half_vdd      = f"{corner.vdd / 2:g}",
        l_um          = f"{L_UM:.3f}",
        full_ramp_ps  = f"{FULL_RAMP_PS:g}",
        rise_at_ns    = f"{RISE_AT_NS:g}",
        width_ns      = f"{WIDTH_NS:g}",
        fall_at_ns    = f"{RISE_AT_NS + FULL_RAMP_PS / 1000 + WIDTH_NS:g}",
        edge_end_ns   = f"{RISE_AT_NS + FULL_RAMP_PS / 1000:g}",
        period_ns     = f"{4 * WIDTH_NS:g}",
        stop_ns       = f"{2 * RISE_AT_NS + 2 * WIDTH_NS:g}",
        max_step_ps   = f"{MAX_STEP_PS:g}",
    )


def _run(setup, analysis, z, names):
    corner = setup.corner
    deck_text = setup.bench.render(
        analysis      = analysis,
        z             = z,
        w_um          = f"{z * W0_UM:.3f}",
        load_ff       = f"{z * LOAD_FF:g}",
        **_conditions(corner),
    )

    run_dir, log, values = _simulate(setup, "calib_inv.sp", f"{analysis}-z{z}", deck_text, names)
    for name, value in values.items():
        if name != "vout_low" and value <= 0:
            raise ToolError(f"measure {name} = {value:g} is not above zero", log=log)
    if "vout_low" in values and values["vout_low"] > SETTLED_FRACTION * corner.vdd:
        raise ToolError(f"output at {values['vout_low']:g} V before the falling input edge, not settled",
                        log=log)
    shutil.rmtree(run_dir)
    return values


def _run_stack(setup, network, m, k):
    corner = setup.corner
    if network == "nmos":
        gate, name, on_level = f"NAND-{m}", "tphl", corner.vdd
    else:
        gate, name, on_level = f"NOR-{m}", "tplh", 0.0
    deck_text = setup.stack.render(
        network       = network,
        gate          = gate,
        m             = m,
        k             = k,
        on_level      = f"{on_level:g}",
        off_level     = f"{corner.vdd - on_level:g}",
        w_um          = f"{W0_UM:.3f}",
        load_ff       = f"{LOAD_FF:g}",
        **_conditions(corner),
    )

    run_dir, log, values = _simulate(setup, "calib_stack.sp", f"{network}-m{m}-k{k}", deck_text,
                                     (name, "vout_start"))
    if values[name] <= 0:
        raise ToolError(f"measure {name} = {values[name]:g} is not above zero", log=log)
    if abs(values["vout_start"] - on_level) > SETTLED_FRACTION * corner.vdd:
        raise ToolError(f"output at {values['vout_start']:g} V before the input edge, not at {on_level:g} V",
                        log=log)
    shutil.rmtree(run_dir)
    return values[name]


# ----------------------------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------------------------

def slowest_position(values):
    """Position from the output (1 upwards) and value of the largest entry, the first of equal ones."""
    index = max(range(len(values)), key=lambda position: values[position])
    return index + 1, values[index]


@dataclass(frozen=True)
class Calibration:
    corner:     Corner
    idsat_n_a:  float
    idsat_p_a:  float
    tphl_s:     dict
    tplh_s:     dict
    stack_s:    dict

    def rn(self, z=1):
        return self.tphl_s[z] / (math.log(2) * z * LOAD_FF * 1e-15)

    def rp(self, z=1):
        return self.tplh_s[z] / (math.log(2) * z * LOAD_FF * 1e-15)

    def stack_ohm(self, network, m):
        """R(m, k)/m at every position k, from the output to the rail."""
        if m == 1:
            return [self.rn() if network == "nmos" else self.rp()]
        return [t / (math.log(2) * LOAD_FF * 1e-15) / m for t in self.stack_s[network, m]]

    @property
    def rn0_dc(self):
        return 0.75 * self.corner.vdd / self.idsat_n_a

    @property
    def rp0_dc(self):
        return 0.75 * self.corner.vdd / self.idsat_p_a


def measure(corner_name, workers=None):
    """Run the saturation-current bench, the inverter at every Z and every stack position for one corner."""
    setup = _prepare(corner_name)

    # Jobs
    jobs = {"op": (_run, setup, "op", 1, ("idsat_n", "idsat_p"))}
    for z in Z_VALUES:
        jobs["tran", z] = (_run, setup, "tran", z, ("tphl", "tplh", "vout_low"))
    for network in NETWORKS:
        for m in STACK_DEPTHS[1:]:
            for k in range(1, m + 1):
                jobs[network, m, k] = (_run_stack, setup, network, m, k)

    results = spice.run_all(jobs, workers or len(os.sched_getaffinity(0)))

    tphl = {z: results["tran", z]["tphl"] for z in Z_VALUES}
    tplh = {z: results["tran", z]["tplh"] for z in Z_VALUES}
    stack = {(network, m): [results[network, m, k] for k in range(1, m + 1)]
             for network in NETWORKS for m in STACK_DEPTHS[1:]}
    return Calibration(setup.corner, results["op"]["idsat_n"], results["op"]["idsat_p"], tphl, tplh, stack)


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

    # Stacks
    lines += [
        "",
        f"{'m':<14}{'R0n(m) ohm':>12}{'R0n(m)/Rn0':>12}{'slowest k':>12}"
        f"{'R0p(m) ohm':>12}{'R0p(m)/Rp0':>12}{'slowest k':>12}",
    ]
    for m in STACK_DEPTHS:
        kn, r0n = slowest_position(cal.stack_ohm("nmos", m))
        kp, r0p = slowest_position(cal.stack_ohm("pmos", m))
        lines.append(f"{m:<14}{r0n:>12.0f}{r0n / cal.rn():>12.3f}{kn:>12}"
                     f"{r0p:>12.0f}{r0p / cal.rp():>12.3f}{kp:>12}")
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
    for m in STACK_DEPTHS:
        rn_pos = cal.stack_ohm("nmos", m)
        rp_pos = cal.stack_ohm("pmos", m)
        lines += [
            "",
            "[[stack]]",
            f"m          = {m}",
            f"rn0_ohm    = {slowest_position(rn_pos)[1]:.1f}",
            f"rp0_ohm    = {slowest_position(rp_pos)[1]:.1f}",
            f"rn_pos_ohm = [{', '.join(f'{r:.1f}' for r in rn_pos)}]",
            f"rp_pos_ohm = [{', '.join(f'{r:.1f}' for r in rp_pos)}]",
        ]
    return "\n".join(lines) + "\n"


def calibrate(corner, out_dir, workers=None):
    """Measure one corner, print its table and write out_dir/CORNER.toml. Returns the path."""
    out_dir = files.output_folder(out_dir)
    cal = measure(corner, workers)
    print(format_table(cal))

    # Write and rename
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


# ----------------------------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    corner: str
    vdd:    float
    temp_c: float
    rn0:    float
    rp0:    float
    r0:     dict
    path:   InitVar[Path | None] = None

    def __post_init__(self, path):
        object.__setattr__(self, "_source", path or f"corner {self.corner}")

    def unit_ohm(self, kind, m):
        """R0(m) of a stack of m equal devices, its slowest position."""
        depths = self.r0.get(kind)
        if depths is None:
            raise InputError(f"network {kind!r}: unknown, use {' or '.join(NETWORKS)}")
        if m not in depths:
            held = ", ".join(str(depth) for depth in sorted(depths))
            raise InputError(f"calibration {self._source}: no stack of depth m = {m}, it holds m = {held}")
        return depths[m]


def load(corner, folder=None):
    """Read the table that `zupitch calib` wrote for one corner."""
    if corner not in CORNERS:
        raise InputError(f"corner {corner!r}: unknown, use {' or '.join(CORNERS)}")
    path = Path(CALIB_DIR if folder is None else folder) / f"{corner}.toml"

    def fail(reason):
        return InputError(f"calibration {path}: {reason}, run `zupitch calib --corner {corner}`")

    def number(row, key, where="", positive=True):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (positive and value <= 0):
            raise fail(f"{where}{key} missing or not a {'positive ' if positive else ''}number")
        return float(value)

    # File
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise fail("missing") from None
    except OSError as exc:
        raise fail(f"unreadable ({exc.strerror})") from None
    except UnicodeDecodeError:
        raise fail("not text") from None
    except tomllib.TOMLDecodeError as exc:
        raise fail(f"not TOML ({exc})") from None
    if data.get("corner") != corner:
        raise fail(f"corner {data.get('corner')!r} where {corner!r} is expected")

    # Stack rows
    rows = data.get("stack")
    if not isinstance(rows, list) or not rows:
        raise fail("no [[stack]] rows")
    r0 = {network: {} for network in NETWORKS}
    for row in rows:
        if not isinstance(row, dict):
            raise fail("[[stack]] row not a table")
        m = row.get("m")
        if isinstance(m, bool) or not isinstance(m, int) or m < 1:
            raise fail("[[stack]] row with m missing or below 1")
        if m in r0["nmos"]:
            raise fail(f"two [[stack]] rows for m = {m}")
        r0["nmos"][m] = number(row, "rn0_ohm", f"[[stack]] m = {m}: ")
        r0["pmos"][m] = number(row, "rp0_ohm", f"[[stack]] m = {m}: ")
    missing = [m for m in STACK_DEPTHS if m not in r0["nmos"]]
    if missing:
        raise fail(f"no [[stack]] row for m = {', '.join(str(m) for m in missing)}")

    return Table(corner, number(data, "vdd"), number(data, "temp_c", positive=False), number(data, "rn0_ohm"),
                 number(data, "rp0_ohm"), r0, path=path)
