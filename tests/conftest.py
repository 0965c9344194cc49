import shutil

import pytest


def pytest_runtest_setup(item):
    if "slow" in item.keywords and shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this simulation test cannot run", pytrace=False)
