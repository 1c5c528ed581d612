# ----------------------------------------------------------------------------------------------
# units.py: SPICE-style numbers
# ----------------------------------------------------------------------------------------------

import math
import re

from zupitch.errors import InputError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")


def parse_value(text, units=("ohm", "f", "s", "v", "a", "h")):
    """Read 10k, 6.5k, 50f or 2.42 as a finite float, with one of the given unit names after it.

    As in SPICE, m and M are milli and meg is mega.
    """
    match = _NUMBER.match(str(text).strip().lower())
    if not match:
        raise InputError(f"value {text!r}: not a number")
    number, suffix, unit = match.groups()
    if unit and unit not in units:
        allowed = f", only {' or '.join(units)}" if units else ""
        raise InputError(f"value {text!r}: unit {unit!r} not taken here{allowed}")
    value = float(number) * SUFFIX.get(suffix, 1.0)
    if not math.isfinite(value):
        raise InputError(f"value {text!r}: not a finite number")
    return value
