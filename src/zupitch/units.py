# ----------------------------------------------------------------------------------------------
# units.py: SPICE-style numbers
# ----------------------------------------------------------------------------------------------

import re

from zupitch.errors import InputError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")


def parse_value(text):
    """Read 10k, 6.5k, 50f or 2.42 as a float. Trailing unit letters (ohm, F) are ignored."""
    match = _NUMBER.match(str(text).strip().lower())
    if not match:
        raise InputError(f"value {text!r}: not a number")
    number, suffix, unit = match.groups()
    if unit and unit not in ("ohm", "f", "s", "v", "a", "h"):
        raise InputError(f"value {text!r}: unknown suffix {suffix or ''}{unit}")
    return float(number) * SUFFIX.get(suffix, 1.0)
