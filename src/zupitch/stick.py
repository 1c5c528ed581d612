# ----------------------------------------------------------------------------------------------
# stick.py: stick description of a single-stage gate slice
# ----------------------------------------------------------------------------------------------

import itertools
import json
import math
from dataclasses import asdict

from zupitch import euler, route, sizing, template
from zupitch.errors import InputError

def fold_count(stage, rows):
    """Fingers that every device takes, at most sizing.MAX_FINGERS."""
    limit = {"nmos": rows.nmos_finger_max, "pmos": rows.pmos_finger_max}
    fold = max(math.ceil(round(device.w_um / limit[device.kind], 6)) for device in stage.devices)
    if fold > sizing.MAX_FINGERS:
        widest = max(stage.devices, key=lambda device: device.w_um / limit[device.kind])
        raise InputError(f"device {widest.name}: {widest.w_um:g} um needs {fold} fingers of "
                         f"{limit[widest.kind]:g} um, a slice holds at most {sizing.MAX_FINGERS}")
    return fold


def finger_widths(stage, fold):
    return {device.name: max(template.snap_up(device.w_um / fold), sizing.W0_UM)
            for device in stage.devices}


# ----------------------------------------------------------------------------------------------
# Diffusion regions
# ----------------------------------------------------------------------------------------------

def _regions(gaps, output, rail):
    counts = {}
    for regions in gaps:
        for net in regions:
            counts[net] = counts.get(net, 0) + 1
    return [[{"net": net, "contact": net in (output, rail) or counts[net] > 1} for net in regions]
            for regions in gaps]


# ----------------------------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------------------------

CANDIDATE_LIMIT = 2000    # most gate orders tried for a Metal1 route


def build(name, stage, rules=None, rules_path=None):
    rules = rules or template.load_rules(rules_path)
    rows = template.rows(rules)
    fold = fold_count(stage, rows)
    fingers = finger_widths(stage, fold)
    routed, tried = None, 0
    for placement in itertools.islice(euler.candidates(stage.pdn, stage.pun, fold=fold), CANDIDATE_LIMIT):
        tried += 1
        plan = _plan(name, stage, placement, fold, fingers, rules_path, rows)
        routed = route.route(plan, rules, rows)
        if routed is not None:
            break
    if routed is None:
        raise InputError(f"cell {name}: no gate order of {tried} tried routes on Metal1")

    # The schematic follows the series orders of the routed placement
    stage.placement = placement
    stage.pdn, stage.pun = placement.pdn, placement.pun
    cols, found, extra = routed
    middle = found["pad_y"]
    labels = [{"net": group["input"], "x": x, "y": middle} for group, x in zip(plan["groups"], found["pads"])]
    labels.append({"net": stage.output, "x": found["bars"][0], "y": middle})
    plan.update({
        "orders_tried": tried,
        "sites": cols.sites,
        "width": cols.width,
        "gate_x": cols.gate_x,
        "widened": {str(gap): value for gap, value in extra.items() if value},
        "pads": found["pads"],
        "bars": found["bars"],
        "shapes": [shape.as_dict() for shape in found["shapes"]],
        "labels": labels,
    })
    return plan


def _plan(name, stage, placement, fold, fingers, rules_path, rows):
    gates, groups = [], []
    for index, (name_n, name_p) in enumerate(zip(placement.nmos.devices, placement.pmos.devices)):
        gate = placement.pdn.gates[name_n]
        first = index * fold
        for _ in range(fold):
            gates.append({"input": gate, "group": index, "nmos": name_n, "pmos": name_p,
                          "wn": fingers[name_n], "wp": fingers[name_p]})
        pad = {"gate": first + fold // 2} if fold % 2 else {"gap": first + fold // 2}
        groups.append({"input": gate, "first": first, "count": fold, "pad": pad})
    inputs = [group["input"] for group in groups]
    repeated = sorted({gate for gate in inputs if inputs.count(gate) > 1})
    if repeated:
        raise InputError(f"cell {name}: input {repeated[0]} drives two devices; the slice drawer "
                         "joins one pad per input")
    plans = {
        "nmos": _regions(placement.nmos.gaps, stage.output, "VSS"),
        "pmos": _regions(placement.pmos.gaps, stage.output, "VDD"),
    }
    return {
        "cell": name,
        "kind": "gate",
        "rules": str(rules_path or template.rules_file()),
        "row": template.ROW,
        "rows": asdict(rows),
        "fold": fold,
        "output": stage.output,
        "gates": gates,
        "groups": groups,
        "gaps": [{"nmos": n, "pmos": p} for n, p in zip(plans["nmos"], plans["pmos"])],
        "pins": [stage.output] + sorted(inputs) + ["VDD", "VSS"],
        "devices": [{"name": device.name, "kind": device.kind, "gate": device.gate,
                     "w_um": device.w_um, "finger_um": fingers[device.name], "fingers": fold}
                    for device in stage.devices],
    }


def tap(name, width_sites=2):
    return {
        "cell": name,
        "kind": "tap",
        "rules": str(template.rules_file()),
        "row": template.ROW,
        "sites": width_sites,
        "pins": ["VDD", "VSS"],
    }


def write(stick, path):
    path.write_text(json.dumps(stick, indent=1) + "\n")
    return path
