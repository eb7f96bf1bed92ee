import shutil

import pytest

pytest_plugins = ["pytester"]


@pytest.fixture
def ngspice_installed():
    # fail rather than skip, because a skipped ngspice test lets pytest pass
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
