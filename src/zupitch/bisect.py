# ----------------------------------------------------------------------------------------------
# bisect.py: timing bound by bisection in fixed steps
# ----------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from zupitch.errors import InputError, ToolError

STEPS = 12


@dataclass(frozen=True)
class Bound:
    failing: float
    working: float
    calls:   int

    @property
    def width(self):
        return abs(self.working - self.failing)


def _verdict(trial, time):
    result = trial(time)
    if result is True or result is False:
        return result
    raise ToolError(f"run at {time:g} undecided ({result!r})")


def bisect(trial, failing, working, steps=STEPS):
    """Bound between a time at which the cell fails and one at which it works.

    trial(time) runs one simulation and returns True when the cell works, False when it fails.
    Any other return is an undecided run. The working end is the result, so it always lies on
    the side that a simulation has shown to work.
    """
    if isinstance(steps, bool) or not (isinstance(steps, int) and steps >= 1):
        raise InputError(f"bisection steps {steps!r}: need a whole number of at least 1")
    if not (math.isfinite(failing) and math.isfinite(working)):
        raise InputError(f"bisection ends {failing:g} and {working:g}: not finite")
    if failing == working:
        raise InputError(f"bisection ends {failing:g} and {working:g}: the same time")

    # Both ends first
    fails_at_failing = not _verdict(trial, failing)
    works_at_working = _verdict(trial, working)
    if not fails_at_failing and works_at_working:
        raise ToolError(f"both ends work ({failing:g} and {working:g}), no bound between them")
    if fails_at_failing and not works_at_working:
        raise ToolError(f"both ends fail ({failing:g} and {working:g}), no bound between them")
    if not fails_at_failing and not works_at_working:
        raise ToolError(f"the failing end {failing:g} works and the working end {working:g} fails")

    # Halvings
    calls = 2
    for _ in range(steps):
        middle = (failing + working) / 2
        if _verdict(trial, middle):
            working = middle
        else:
            failing = middle
        calls += 1
    return Bound(failing, working, calls)
