import sys
from pathlib import Path

import pytest

# The Liberty reader lives with the block checks, which use it too.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "blocks"))


def pytest_configure(config):
    config.addinivalue_line("markers", "long: a test of minutes, which the run starts first")


# pytest-xdist hands the tests out in the order of the list, so the long ones go first and start at
# once on workers of their own, rather than last on a worker that is still busy.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)
