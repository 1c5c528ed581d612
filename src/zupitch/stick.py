# ----------------------------------------------------------------------------------------------
# stick.py: stick description of a single-stage gate slice
# ----------------------------------------------------------------------------------------------

import json
import math
from dataclasses import asdict

from zupitch import euler, sizing, template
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
# Diffusion regions and tracks
# ----------------------------------------------------------------------------------------------

def _regions(gaps, output, rail):
    counts = {}
    for regions in gaps:
        for net in regions:
            counts[net] = counts.get(net, 0) + 1
    plan = []
    for regions in gaps:
        plan.append([{"net": net, "contact": net in (output, rail) or counts[net] > 1, "track": None}
                     for net in regions])
    return plan


def _slots(plan):
    """(gap, side) of every contacted region, left to right."""
    return [(gap, side) for gap, regions in enumerate(plan)
            for side, region in enumerate(regions) if region["contact"]]


def _assign_tracks(plan, kind, output, rail, tracks, link_gap):
    slots = _slots(plan)
    order = {slot: position for position, slot in enumerate(slots)}
    spans = {}
    for gap, side in slots:
        net = plan[gap][side]["net"]
        if net == rail:
            continue
        spans.setdefault(net, []).append((gap, side))
    trunks = []
    nets = [net for net in spans if net == output or len(spans[net]) > 1]
    if output not in spans:
        raise InputError(f"{kind} strip has no output region")
    free_from = {}
    for net in sorted(nets, key=lambda item: (item != output, order[spans[item][0]])):
        members = spans[net]
        first, last = order[members[0]], order[members[-1]]
        if net == output:
            track = 0
        else:
            track = next((t for t in range(1, len(tracks)) if free_from.get(t, 0) <= first), None)
            if track is None:
                raise InputError(f"{kind} strip needs more than {len(tracks)} Metal2 tracks")
            free_from[track] = last + 1
        for gap, side in members:
            plan[gap][side]["track"] = track
        trunks.append({"strip": kind, "net": net, "track": track, "y": tracks[track],
                       "slots": [list(slot) for slot in members],
                       "link_gap": link_gap if net == output else None})
    return trunks


def _pad_positions(groups):
    """Pad x in half-pitch units: gate g at 2g+1, gap j at 2j."""
    return [2 * group["pad"]["gate"] + 1 if "gate" in group["pad"] else 2 * group["pad"]["gap"]
            for group in groups]


def _link_gap(plans, groups, gate_count, output):
    pads = _pad_positions(groups)
    outputs = [2 * gap for plan in plans.values() for gap, regions in enumerate(plan)
               if any(region["net"] == output for region in regions)]
    centre = sum(outputs) / len(outputs)
    best = None
    for gap in range(gate_count + 1):
        clearance = min(abs(2 * gap - pad) for pad in pads)
        key = (-min(clearance, 2), abs(2 * gap - centre), gap)
        if best is None or key < best[0]:
            best = (key, gap)
    return best[1]


# ----------------------------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------------------------

def build(name, stage, rules=None, rules_path=None):
    rules = rules or template.load_rules(rules_path)
    rows = template.rows(rules)
    fold = fold_count(stage, rows)
    # A folded gate is placed again and may take other series orders, which the schematic follows
    if fold > 1:
        stage.placement = euler.place(stage.pdn, stage.pun, fold=fold)
        stage.pdn, stage.pun = stage.placement.pdn, stage.placement.pun
    placement = stage.placement
    fingers = finger_widths(stage, fold)

    gates, groups = [], []
    for index, (name_n, name_p) in enumerate(zip(placement.nmos.devices, placement.pmos.devices)):
        gate = stage.pdn.gates[name_n]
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
    link = _link_gap(plans, groups, len(gates), stage.output)
    trunks = (_assign_tracks(plans["nmos"], "nmos", stage.output, "VSS", rows.nmos_tracks, link)
              + _assign_tracks(plans["pmos"], "pmos", stage.output, "VDD", rows.pmos_tracks, link))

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
        "trunks": trunks,
        "link": {"net": stage.output, "gap": link},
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
