# ----------------------------------------------------------------------------------------------
# compare.py: a library cell beside the kit's cell in Liberty
# ----------------------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from zupitch import char, liberty, template
from zupitch.errors import InputError

KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
OUTPUT      = "Y"


def kit_liberty(corner):
    pdk_root = template.pdk_root()
    if corner not in char.KIT_LIBERTY:
        raise InputError(f"corner {corner!r}: no kit Liberty of the same conditions")
    return pdk_root / KIT_LIB_DIR / f"{char.KIT_LIBERTY[corner]}.lib"


def summary(library, cell, slew_ns, load_pf):
    """Area, input capacitances, worst delay and slew, leakage and energy of one cell."""
    group = library.one("cell", cell)
    output = group.one("pin", OUTPUT)
    inputs = [pin for pin in group.find("pin") if pin.attrs.get("direction", "").strip('"') == "input"]
    if not inputs:
        raise InputError(f"cell {cell}: no input pin in Liberty")

    # Worst over every arc, conditional ones included
    delays, slews = [], []
    for timing in output.find("timing"):
        for name, store in (("cell_rise", delays), ("cell_fall", delays),
                            ("rise_transition", slews), ("fall_transition", slews)):
            store.append(liberty.Table.of(timing.one(name)).lookup(slew_ns, load_pf))
    if not delays:
        raise InputError(f"cell {cell}: no timing arc on {OUTPUT}")

    # Energy of one output transition, mean over the inputs' rise and fall tables
    energies = []
    for power in output.find("internal_power"):
        if "when" in power.attrs:
            continue
        for name in ("rise_power", "fall_power"):
            energies.append(liberty.Table.of(power.one(name)).lookup(slew_ns, load_pf))
    if not energies:
        raise InputError(f"cell {cell}: no internal power without a condition on {OUTPUT}")

    return {
        "area_um2":    float(group.attrs["area"]),
        "cap_ff":      {pin.args[0]: float(pin.attrs["capacitance"]) * 1e3 for pin in inputs},
        "delay_ps":    max(delays) * 1e3,
        "slew_ps":     max(slews) * 1e3,
        "leakage_pw":  float(group.attrs["cell_leakage_power"]),
        "energy_fj":   sum(energies) / len(energies) * 1e3,
    }


def table(rows, slew_ns, load_pf):
    """Printed rows of (label, corner, summary)."""
    pins = sorted({pin for _, _, figures in rows for pin in figures["cap_ff"]})
    head = f"{'cell':<16}{'corner':<8}{'area um2':>10}" + "".join(f"{f'C({pin}) fF':>11}" for pin in pins)
    head += f"{'delay ps':>10}{'slew ps':>10}{'leak pW':>10}{'energy fJ':>11}"
    lines = [f"worst delay and slew at input slew {slew_ns:g} ns and load {load_pf:g} pF", head]
    for label, corner, figures in rows:
        caps = "".join(f"{figures['cap_ff'].get(pin, float('nan')):>11.3f}" for pin in pins)
        lines.append(f"{label:<16}{corner:<8}{figures['area_um2']:>10.4f}{caps}{figures['delay_ps']:>10.1f}"
                     f"{figures['slew_ps']:>10.1f}{figures['leakage_pw']:>10.1f}{figures['energy_fj']:>11.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zupitch.compare")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--corners", default="tt,ss")
    args = parser.parse_args(argv)
    slew_ns, load_pf = char.SLEWS_NS[char.SPECIFY[0]], char.LOADS_PF[char.SPECIFY[1]]
    try:
        rows = []
        for corner in args.corners.split(","):
            own = liberty.read(Path(args.lib_dir) / f"{char.LIBRARY}_{corner}.lib")
            kit = liberty.read(kit_liberty(corner))
            rows.append((args.cell, corner, summary(own, args.cell, slew_ns, load_pf)))
            rows.append((args.kit_cell, corner, summary(kit, args.kit_cell, slew_ns, load_pf)))
    except InputError as exc:
        print(f"compare: {exc}", file=sys.stderr)
        return exc.exit_code
    print(table(rows, slew_ns, load_pf))
    return 0


if __name__ == "__main__":
    sys.exit(main())
