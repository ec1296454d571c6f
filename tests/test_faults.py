import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def entries():
    with open(ROOT / "signoff" / "irstage.toml", "rb") as handle:
        return tomllib.load(handle).get("fault", [])


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.name)
def test_planted_fault_says_what_it_is_and_applies(path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    found = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-d", str(ROOT), "-i", str(path)],
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr


def test_every_patch_has_one_fault_entry():
    patches = [entry.get("patch") for entry in entries()]
    assert sorted(patches) == sorted(f"tests/faults/{path.name}" for path in FAULTS)
    for entry in entries():
        assert entry["command"] and entry["says"]
