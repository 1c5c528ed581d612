# ----------------------------------------------------------------------------------------------
# conftest.py: listed misses and shared fixtures
# ----------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.txt")


def _listed():
    listed = {}
    for line in MISSES.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            test, _, reason = line.partition(" ")
            listed[test] = reason.strip()
    return listed


def pytest_collection_modifyitems(config, items):
    # A listed miss still runs. It is reported as expected to fail, and a listed miss that passes
    # fails the run, so that the list is kept true.
    listed = _listed()
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[item.nodeid]}", strict=True))
