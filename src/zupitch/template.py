# ----------------------------------------------------------------------------------------------
# template.py: kit rules and the slice's row template
# ----------------------------------------------------------------------------------------------

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

from zupitch.errors import ArgumentParser, InputError

RULES_PATH = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Row interface of the kit's cells, as found by drawing against them. Rule values are never
# typed here; they are read from the kit's rule file by name.
ROW = {
    "height":        3.78,   # CoreSite height
    "site":          0.48,   # CoreSite width
    "rail_half":     0.22,   # Metal1 rails 0.44 tall, centred on the row edges
    "tie_reach":     0.15,   # the kit's rail ties reach this far into a cell
    "side":          0.30,   # tie Activ of the tap kept this far from a cell side
    "gate_side":     0.16,   # gate Activ kept this far from a cell side, as in the kit's cells
    "nmos_strip":    0.74,   # pull-down strip of the kit's x1 cells
    "pmos_strip":    1.12,   # pull-up strip of the kit's x1 cells
    "nwell_y":       1.75,   # NWell lower edge
    "tap_inset":     0.20,   # tie contacts this far inside the rail line
    "tap_psd_inset": 0.21,   # ptap pSD inset from the sides above the rail band
}


DEFAULT_PDK_ROOT = "/opt/pdk"


def pdk_root():
    """The kit's root, /opt/pdk when PDK_ROOT is not set. An empty PDK_ROOT is refused."""
    value = os.environ.get("PDK_ROOT")
    if value is None:
        return Path(DEFAULT_PDK_ROOT)
    if not value.strip():
        raise InputError("PDK_ROOT: set but empty; unset it or name the folder that holds ihp-sg13g2")
    return Path(value)


def rules_file():
    return pdk_root() / RULES_PATH


def load_rules(path=None):
    path = Path(path) if path else rules_file()
    try:
        data = json.loads(path.read_text())
        return data["drc_rules"]
    except (OSError, ValueError, KeyError) as exc:
        raise InputError(f"rule file {path}: {exc}") from None


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def snap_down(value, grid=0.005):
    return round(math.floor(round(value / grid, 6)) * grid, 4)


# ----------------------------------------------------------------------------------------------
# Vertical template
# ----------------------------------------------------------------------------------------------

@dataclass
class Rows:
    height: float
    rail_half: float
    nmos_bottom: float
    nmos_top_max: float
    pmos_bottom_min: float
    pmos_top: float
    psd_bottom: float
    psd_top: float
    nwell_bottom: float
    nwell_top: float
    nwell_side: float

    @property
    def nmos_finger_max(self):
        return round(self.nmos_top_max - self.nmos_bottom, 4)

    @property
    def pmos_finger_max(self):
        return round(self.pmos_top - self.pmos_bottom_min, 4)


def rows(rules):
    """Every y of a gate slice, from the row interface and the rule values."""
    height = ROW["height"]

    # Gates clear of the rail ties and their pSD, pull-up gates enclosed by pSD
    psd_band = ROW["tie_reach"] + rules["pSD_c1"]
    psd_top = height - ROW["tie_reach"] - rules["pSD_d1"]
    nmos_bottom = snap_up(max(ROW["tie_reach"] + rules["Act_b"],
                              ROW["tie_reach"] + rules["Gat_d"] + rules["Gat_c"],
                              psd_band + rules["pSD_j"]))
    pmos_top = snap_down(min(height - ROW["tie_reach"] - rules["Act_b"],
                             height - ROW["tie_reach"] - rules["Gat_d"] - rules["Gat_c"],
                             psd_top - rules["pSD_i"]))

    # Strips of the kit's height, clear of the well edge
    nmos_top_max = snap(nmos_bottom + ROW["nmos_strip"])
    pmos_bottom_min = snap(pmos_top - ROW["pmos_strip"])
    if nmos_top_max > ROW["nwell_y"] - rules["NW_d"] + 1e-9:
        raise InputError(f"rule file: a {ROW['nmos_strip']} um pull-down strip reaches the well")
    if pmos_bottom_min < ROW["nwell_y"] + rules["NW_c"] - 1e-9:
        raise InputError(f"rule file: a {ROW['pmos_strip']} um pull-up strip leaves the well")

    return Rows(
        height=height,
        rail_half=ROW["rail_half"],
        nmos_bottom=nmos_bottom,
        nmos_top_max=nmos_top_max,
        pmos_bottom_min=pmos_bottom_min,
        pmos_top=pmos_top,
        psd_bottom=snap(ROW["nwell_y"] + rules["NW_c"] - rules["pSD_i"]),
        psd_top=snap(psd_top),
        nwell_bottom=ROW["nwell_y"],
        nwell_top=snap(height + ROW["tie_reach"] + rules["NW_e"]),
        nwell_side=rules["NW_e"],
    )


# ----------------------------------------------------------------------------------------------
# Tap spacing
# ----------------------------------------------------------------------------------------------

def tap_spacing(rules, end_sites):
    """Largest gap between the tap slices of a row: twice the latch-up reach LU.a, less the tap
    slice and one site beside it on each side."""
    if end_sites < 1:
        raise InputError(f"tap slice of {end_sites} sites")
    return snap_down(2 * rules["LU_a"] - end_sites * ROW["site"] - 2 * ROW["site"])


def end_spacing(end="zu_end"):
    """The tap spacing for a tap slice with a recipe under cells/."""
    from zupitch.cells import recipe

    sites = recipe(end).get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool):
        raise InputError(f"cell {end}: recipe gives no whole number of sites")
    return tap_spacing(load_rules(), sites)


def main(argv=None):
    import sys

    parser = ArgumentParser(prog="python -m zupitch.template")
    parser.add_argument("what", choices=["tap-spacing"])
    parser.add_argument("--end", default="zu_end", help="tap slice with a recipe under cells/")
    try:
        args = parser.parse_args(argv)
        print(f"{end_spacing(args.end):.2f}")
    except InputError as exc:
        print(f"python -m zupitch.template: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
