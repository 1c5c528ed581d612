# ----------------------------------------------------------------------------------------------
# test_bisect.py: bisection between a failing and a working time
# ----------------------------------------------------------------------------------------------

import pytest

from zupitch.bisect import STEPS, bisect
from zupitch.errors import InputError, ToolError


class Threshold:
    """A cell that works from a threshold on, upwards or downwards, counting its runs."""

    def __init__(self, at, upwards=True):
        self.at = at
        self.upwards = upwards
        self.times = []

    def __call__(self, time):
        self.times.append(time)
        return time >= self.at if self.upwards else time <= self.at


# ----------------------------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("failing, working, upwards", [
    (0.0, 1000.0, True),         # pulse width, working end above
    (500.0, -500.0, False),      # hold, working end below
])
def test_bound_holds_the_threshold(failing, working, upwards):
    trial = Threshold(123.4, upwards)
    bound = bisect(trial, failing, working)
    assert trial(bound.working) is True and trial(bound.failing) is False
    if upwards:
        assert bound.failing < 123.4 <= bound.working
    else:
        assert bound.working <= 123.4 < bound.failing
    assert bound.width == pytest.approx(1000.0 / 2 ** STEPS)


def test_count_of_calls():
    trial = Threshold(61.0)
    bound = bisect(trial, 5.0, 1000.0)
    assert bound.calls == STEPS + 2 == len(trial.times) == 14
    assert trial.times[:2] == [5.0, 1000.0]


@pytest.mark.parametrize("steps", [1, 3])
def test_count_of_steps(steps):
    trial = Threshold(61.0)
    bound = bisect(trial, 0.0, 80.0, steps=steps)
    assert bound.calls == steps + 2 == len(trial.times)
    assert bound.width == pytest.approx(80.0 / 2 ** steps)


# ----------------------------------------------------------------------------------------------
# Ends
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("failing, working", [(0.0, 100.0), (100.0, 0.0)])
def test_threshold_just_inside_the_failing_end(failing, working):
    at = failing + (1e-3 if working > failing else -1e-3)
    bound = bisect(Threshold(at, upwards=working > failing), failing, working)
    assert abs(bound.working - failing) <= 100.0 / 2 ** STEPS
    assert bound.failing == failing


@pytest.mark.parametrize("failing, working", [(0.0, 100.0), (100.0, 0.0)])
def test_threshold_just_inside_the_working_end(failing, working):
    at = working - (1e-3 if working > failing else -1e-3)
    bound = bisect(Threshold(at, upwards=working > failing), failing, working)
    assert abs(bound.failing - working) <= 100.0 / 2 ** STEPS
    assert bound.working == working


@pytest.mark.parametrize("failing, working", [(0.0, 100.0), (100.0, 0.0)])
def test_threshold_just_past_the_working_end(failing, working):
    at = working + (1e-3 if working > failing else -1e-3)
    with pytest.raises(ToolError, match="both ends fail"):
        bisect(Threshold(at, upwards=working > failing), failing, working)


@pytest.mark.parametrize("failing, working", [(0.0, 100.0), (100.0, 0.0)])
def test_threshold_just_past_the_failing_end(failing, working):
    at = failing - (1e-3 if working > failing else -1e-3)
    with pytest.raises(ToolError, match="both ends work"):
        bisect(Threshold(at, upwards=working > failing), failing, working)


def test_ends_the_wrong_way_round():
    with pytest.raises(ToolError, match="failing end 100 works and the working end 0 fails"):
        bisect(Threshold(50.0), 100.0, 0.0)


# ----------------------------------------------------------------------------------------------
# Undecided runs and bad arguments
# ----------------------------------------------------------------------------------------------

def test_bench_that_never_settles():
    def trial(time):
        return {0.0: False, 100.0: True}.get(time)

    with pytest.raises(ToolError, match="run at 50 undecided"):
        bisect(trial, 0.0, 100.0)


def test_undecided_end():
    with pytest.raises(ToolError, match="run at 0 undecided"):
        bisect(lambda time: 0.5, 0.0, 100.0)


def test_run_that_fails_on_its_own():
    def trial(time):
        if 0.0 < time < 100.0:
            raise ToolError("ngspice exited with 1", log="run.log")
        return time > 50.0

    with pytest.raises(ToolError, match="ngspice exited with 1"):
        bisect(trial, 0.0, 100.0)


@pytest.mark.parametrize("failing, working, steps, reason", [
    (0.0, 0.0, 12, "the same time"),
    (0.0, float("nan"), 12, "not finite"),
    (float("-inf"), 10.0, 12, "not finite"),
    (0.0, 10.0, 0, "at least 1"),
    (0.0, 10.0, 2.5, "whole number"),
    (0.0, 10.0, True, "whole number"),
])
def test_bad_arguments(failing, working, steps, reason):
    trial = Threshold(5.0)
    with pytest.raises(InputError, match=reason):
        bisect(trial, failing, working, steps=steps)
    assert trial.times == []
