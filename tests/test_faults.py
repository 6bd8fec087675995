"""The planted faults still apply to the tree they are aimed at."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def planted():
    found = []
    for config in CONFIGS:
        found += re.findall(r'^patch\s*=\s*"([^"]+)"', config.read_text(), re.M)
    return found


def applies(patch, cwd=ROOT):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=cwd, capture_output=True, text=True)
    return result.returncode == 0


def test_every_configured_fault_is_a_file():
    names = planted()
    print(f"{len(names)} planted faults in {len(CONFIGS)} configurations")
    assert names and all((ROOT / name).is_file() for name in names)


@pytest.mark.parametrize("name", planted())
def test_fault_applies_to_the_tree(name):
    assert applies(ROOT / name), f"{name} no longer applies; its context lines must follow the cell"


def test_check_refuses_a_stale_patch(tmp_path):
    (tmp_path / "cell.spice").write_text("X1 a b c d model w=4 l=2 m=5 mult=5\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/cell.spice\n+++ b/cell.spice\n@@ -1 +1 @@\n-X1 a b c d model w=4 l=2 m=5\n+X1 a b c d model w=1 l=2 m=5\n")
    assert not applies(stale, tmp_path)
    fresh = tmp_path / "fresh.patch"
    fresh.write_text("--- a/cell.spice\n+++ b/cell.spice\n@@ -1 +1 @@\n-X1 a b c d model w=4 l=2 m=5 mult=5\n+X1 a b c d model w=1 l=2 m=5 mult=5\n")
    assert applies(fresh, tmp_path)
