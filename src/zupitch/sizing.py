# ----------------------------------------------------------------------------------------------
# sizing.py: device widths for a set path resistance R*
# ----------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from zupitch import euler, logic, network
from zupitch.errors import InputError

W0_UM        = 0.30
L_UM         = 0.13
GRID_UM      = 0.01
MAX_FINGERS  = 8                 # fingers of one device that a slice may hold
MAX_WIDTH_UM = 10.0              # 8 fingers of the 1.24 um pull-up strip, rounded up


@dataclass
class Sized:
    name: str
    kind: str
    gate: str
    m: int
    z: float
    w_um: float
    clamped: bool


@dataclass
class Stage:
    output: str
    inputs: list
    pdn: network.Network
    pun: network.Network
    placement: euler.Placement
    devices: list = field(default_factory=list)
    worst_ohm: dict = field(default_factory=dict)
    predicted_ohm: dict = field(default_factory=dict)


@dataclass
class Report:
    expression: str
    mode: str
    stages: list
    rstar: float = None
    corner: str = None


def width_um(z):
    """W = Z*W0 rounded up to the 0.01 um grid."""
    return math.ceil(round(z * W0_UM / GRID_UM, 6)) * GRID_UM


def worst_path(tree, unit_ohm, width_of):
    """Worst series path resistance of the given widths, each path taking the unit of its depth."""
    return max(sum(unit_ohm(len(path)) * W0_UM / width_of[device.name] for device in path)
               for path in network.paths(tree))


def _unit(kind, fixed, table):
    if fixed is not None:
        return lambda m: fixed
    return lambda m: table.unit_ohm(kind, m)


# ----------------------------------------------------------------------------------------------
# One stage
# ----------------------------------------------------------------------------------------------

def size_stage(function, output, rn0=None, rp0=None, rstar=None, ratio=None, each=False, table=None,
               predict=None):
    pdn, pun = network.networks(function, output)
    placement = euler.place(pdn, pun)
    pdn, pun = placement.pdn, placement.pun
    stage = Stage(output, logic.inputs(function), pdn, pun, placement)
    for net, fixed, factor in ((pdn, rn0, 1.0), (pun, rp0, ratio)):
        unit = _unit(net.kind, fixed, table)
        per_device = network.path_counts(net.tree)
        worst = network.longest(net.tree)
        width_of = {}
        for device in network.devices(net.tree):
            if ratio is not None:
                m = per_device[device.name]
                z = m * factor
            else:
                m = per_device[device.name] if each else worst
                z = m * unit(m) / rstar
            z = round(z, 9)
            clamped = z < 1.0
            z = max(z, 1.0)
            if z * W0_UM > MAX_WIDTH_UM:
                raise InputError(f"device {device.name}: {z * W0_UM:.4g} um wide, above the {MAX_WIDTH_UM:g} um "
                                 f"that {MAX_FINGERS} fingers of a slice hold")
            width_of[device.name] = width_um(z)
            stage.devices.append(Sized(device.name, net.kind, device.gate, m, z, width_of[device.name],
                                       clamped))
        if ratio is None:
            stage.worst_ohm[net.kind] = worst_path(net.tree, unit, width_of)
        if predict is not None:
            stage.predicted_ohm[net.kind] = worst_path(net.tree, _unit(net.kind, None, predict), width_of)
    return stage


def size_expression(text, rn0=None, rp0=None, rstar=None, ratio=None, each=False, table=None,
                    predict=None):
    function, stages, _ = logic.core(text)
    options = dict(rn0=rn0, rp0=rp0, rstar=rstar, ratio=ratio, each=each, table=table, predict=predict)
    if stages == 1:
        sized = [size_stage(function, "Y", **options)]
    else:
        sized = [size_stage(function, "YB", **options), size_stage(logic.Var("YB"), "Y", **options)]
    if ratio is not None:
        mode = "ratio"
    else:
        mode = "resistance, per device" if each else "resistance"
        if rn0 is None:
            mode += f", R0(m) of {table.corner}"
    return Report(text, mode, sized, rstar, predict.corner if predict is not None else None)


# ----------------------------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------------------------

def _kohm(value):
    return f"{value / 1e3:.2f}k"


def format_report(report):
    lines = [f"function: {report.expression}", f"mode: {report.mode}"]
    for index, stage in enumerate(report.stages):
        placement = stage.placement
        search = "exhaustive" if placement.exhaustive else f"sampled (seed {placement.seed})"
        lines.append(f"stage {index + 1}: output {stage.output}, inputs {' '.join(stage.inputs)}")
        lines.append(f"search: {search}, {placement.tried} of {placement.orders} orders")
        lines.append(f"diffusion breaks: {placement.breaks} (nmos {placement.nmos.breaks}, "
                     f"pmos {placement.pmos.breaks})")
        gates = [stage.pdn.gates[name] for name in placement.nmos.devices]
        lines.append(f"gate order: {' '.join(gates)}")
        lines.append(f"{'device':<10} {'network':<8} {'gate':<6} {'m':>3} {'Z':>7} {'W_um':>6}")
        for device in stage.devices:
            mark = "  clamped to W0" if device.clamped else ""
            lines.append(f"{device.name:<10} {device.kind:<8} {device.gate:<6} {device.m:>3} "
                         f"{device.z:>7.2f} {device.w_um:>6.2f}{mark}")
        if stage.worst_ohm:
            lines.append(f"worst path: nmos {_kohm(stage.worst_ohm['nmos'])}, pmos "
                         f"{_kohm(stage.worst_ohm['pmos'])} (R* {_kohm(report.rstar)})")
        if stage.predicted_ohm:
            lines.append(f"predicted worst path at {report.corner} from R0(m): nmos "
                         f"{_kohm(stage.predicted_ohm['nmos'])}, pmos {_kohm(stage.predicted_ohm['pmos'])}")
        on_n, on_p = stage.pdn.output_devices(), stage.pun.output_devices()
        lines.append(f"output drains: {len(on_n) + len(on_p)} (nmos {len(on_n)}, pmos {len(on_p)}) "
                     f"{' '.join(on_n + on_p)}")
    return "\n".join(lines)
