import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def generator():
    spec = importlib.util.spec_from_file_location("make_patches", FAULTS / "make_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "fuzz" not in done.stdout and "offset" not in done.stdout, done.stdout


def test_sizes_patches_are_current(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(module, "FOLDER", tmp_path)
    module.main()
    for made in tmp_path.glob("*.patch"):
        assert made.read_text() == (FAULTS / made.name).read_text(), made.name
