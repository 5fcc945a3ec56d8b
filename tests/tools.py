import shutil

import pytest


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found on PATH")
    return path
