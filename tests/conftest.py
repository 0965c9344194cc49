import shutil

import pytest


def pytest_collection_modifyitems(config, items):
    if shutil.which("ngspice") is None:
        for item in items:
            if "slow" in item.keywords:
                item.add_marker(pytest.mark.xfail(reason="ngspice is not on PATH", run=True, strict=True))
