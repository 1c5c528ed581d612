# ----------------------------------------------------------------------------------------------
# cells.py: build a slice and its views
# ----------------------------------------------------------------------------------------------

import os
import shutil
import tempfile
import tomllib
from pathlib import Path

from zupitch import calib, files, logic, sizing, stages, stick, template, views, widths
from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value

ROOT = Path(__file__).resolve().parents[2]
SLICE_MACRO = ROOT / "klayout" / "zu_slice.rb"
CALIB_DIR = calib.CALIB_DIR
RECIPES = ROOT / "cells"

GATES = {
    "inv":   "!A",
    "nand2": "!(A*B)",
    "nor2":  "!(A+B)",
    "aoi21": "!(A1*A2+B1)",
    "aoi22": "!(A1*A2+B1*B2)",
    "oai21": "!((A1+A2)*B1)",
    "oai22": "!((A1+A2)*(B1+B2))",
}

KLAYOUT_TIMEOUT = 300


def calibration(corner):
    return calib.load(corner, CALIB_DIR)


def recipe(name):
    """A library cell's recipe, or a bare gate of the GATES table."""
    path = RECIPES / name / "recipe.toml"
    if path.exists():
        data = tomllib.loads(path.read_text())
        return data
    if name in GATES:
        return {"gate": name}
    raise InputError(f"cell {name}: no recipe in cells/{name} and not one of {' '.join(GATES)}")


# ----------------------------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------------------------

def draw(stick_path, gds_path, log_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise ToolError("klayout not found on PATH")
    command = [klayout, "-b", "-r", str(SLICE_MACRO), "-rd", f"stick={stick_path}", "-rd", f"gds={gds_path}"]
    result = files.run_logged("klayout", command, None, None, log_path, KLAYOUT_TIMEOUT)
    if result.returncode != 0 or not gds_path.exists():
        raise ToolError(f"klayout failed drawing {gds_path.name}", log=log_path)


def _replace(folder, target):
    """Move a finished folder into place, so a failure leaves the previous result whole."""
    if target.exists():
        old = target.with_name(target.name + ".old")
        shutil.rmtree(old, ignore_errors=True)
        target.rename(old)
        folder.rename(target)
        shutil.rmtree(old, ignore_errors=True)
    else:
        folder.rename(target)


# ----------------------------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------------------------

def build_cell(name, rstar=None, out_dir=Path("build/cells"), corner=None):
    spec = recipe(name)
    out_dir = files.output_folder(out_dir)
    work = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out_dir))
    target = out_dir / name
    try:
        if spec.get("tap"):
            _build_tap(name, spec, work)
        elif "stage" in spec:
            _build_stages(name, spec, rstar, corner, work)
        else:
            _build_gate(name, spec, rstar, corner, work)

        # The drawing log stays only when the drawing fails
        (work / f"{name}.klayout.log").unlink(missing_ok=True)
        mask = os.umask(0)
        os.umask(mask)
        work.chmod(0o777 & ~mask)
        _replace(work, target)
    except ToolError as exc:
        if exc.log is not None and Path(exc.log).is_file() and Path(exc.log).parent == work:
            kept = out_dir / Path(exc.log).name
            shutil.move(exc.log, kept)
            exc.log = kept
        shutil.rmtree(work, ignore_errors=True)
        raise
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    return sorted(target.iterdir())


def _drive(name, spec, rstar, corner):
    """R* and corner of a cell: the recipe's own where it sets them, else the arguments."""
    if "rstar" in spec:
        wanted = parse_value(spec["rstar"])
        if rstar is not None and abs(rstar - wanted) > 1e-6 * wanted:
            raise InputError(f"cell {name}: recipe sets R* = {spec['rstar']}, not {rstar:g}")
        rstar = wanted
        fixed = spec.get("corner", "tt")
        if corner is not None and corner != fixed:
            raise InputError(f"cell {name}: recipe sizes at corner {fixed}, not {corner}")
        corner = fixed
    corner = corner or "tt"
    if rstar is None:
        raise InputError(f"cell {name}: give --rstar")
    return rstar, corner


def _build_gate(name, spec, rstar, corner, work):
    expression = GATES.get(spec["gate"])
    if expression is None:
        raise InputError(f"cell {name}: unknown gate {spec['gate']}")
    rstar, corner = _drive(name, spec, rstar, corner)
    table = calibration(corner)
    function, stages, _ = logic.core(expression)
    if stages != 1:
        raise InputError(f"cell {name}: {expression} takes two stages; the slice drawer takes one")
    stage = sizing.size_stage(function, "Y", rstar=rstar, table=table)
    plan = stick.build(name, stage)

    stick_path = stick.write(plan, work / f"{name}.stick.json")
    gds = work / f"{name}.gds"
    draw(stick_path, gds, work / f"{name}.klayout.log")

    fingers = {device["name"]: (device["finger_um"], device["fingers"]) for device in plan["devices"]}
    pins = plan["pins"]
    (work / f"{name}.spice").write_text(views.schematic(name, pins, [stage], fingers))
    (work / f"{name}.v").write_text(views.verilog(name, expression))
    directions = {pin: ("INPUT", "SIGNAL") for pin in pins}
    directions.update({"Y": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")})
    (work / f"{name}.lef").write_text(_lef(gds, name, pins, directions, work))


def _build_stages(name, spec, rstar, corner, work):
    rstar, corner = _drive(name, spec, rstar, corner)
    outputs = spec.get("output")
    outputs = [outputs] if isinstance(outputs, str) else outputs
    if not outputs or not all(isinstance(net, str) for net in outputs):
        raise InputError(f"cell {name}: recipe names no output")
    cell_stages = stages.stages_of(name, spec, rstar, calibration(corner))
    kit = widths.Kit(template.pdk_root() / widths.KIT_LEF)
    plan = stages.build(name, cell_stages, outputs, kit.smallest_pin)
    limit = spec.get("sites")
    if limit is not None and plan["sites"] > limit:
        raise InputError(f"cell {name}: drawn in {plan['sites']} sites, the recipe allows {limit}")

    stick_path = stick.write(plan, work / f"{name}.stick.json")
    gds = work / f"{name}.gds"
    draw(stick_path, gds, work / f"{name}.klayout.log")

    pins = plan["pins"]
    (work / f"{name}.spice").write_text(views.stage_schematic(name, pins, plan["devices"]))
    (work / f"{name}.v").write_text(views.stage_verilog(name, spec, pins))
    directions = {pin: ("INPUT", "SIGNAL") for pin in pins}
    directions.update({net: ("OUTPUT", "SIGNAL") for net in outputs})
    directions.update({"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")})
    (work / f"{name}.lef").write_text(_lef(gds, name, pins, directions, work))


def _lef(gds, name, pins, directions, work, cell_class="CORE"):
    try:
        return views.lef(gds, name, pins, directions, cell_class=cell_class)
    except ToolError as exc:
        exc.log = work / f"{name}.klayout.log"
        raise


def _build_tap(name, spec, work):
    plan = stick.tap(name, spec.get("sites", 2))
    stick_path = stick.write(plan, work / f"{name}.stick.json")
    gds = work / f"{name}.gds"
    draw(stick_path, gds, work / f"{name}.klayout.log")
    (work / f"{name}.spice").write_text(views.tap_schematic(name))
    directions = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    (work / f"{name}.lef").write_text(_lef(gds, name, ["VDD", "VSS"], directions, work,
                                           cell_class="CORE WELLTAP"))
