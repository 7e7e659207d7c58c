# Shared fixtures
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def model_osdi():
    """build/models/opamp1.osdi from `make model`; a missing tool or a failed compile fails."""
    for tool in ("openvaf", "ngspice", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    done = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    osdi = ROOT / "build" / "models" / "opamp1.osdi"
    assert osdi.is_file()
    return osdi
