"""The logic bench's quick cases, the trim rule and the reset test in Icarus."""

import shutil
import subprocess
import sys

import pytest

from pllbench import logic

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog") or not shutil.which("vvp"), reason="Icarus not installed")


def test_trim_cases_match_measure():
    assert logic.stored_trim_cases() == logic.trim_cases()


def test_trim_cases_cover_pass_fail_and_clamps():
    rows = logic.trim_cases()
    codes = {code for *_, code, failed in rows if not failed}
    assert {0, 15} <= codes
    assert any(failed for *_, failed in rows)


@needs_icarus
def test_quick_cases(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pllbench.logic", "--folder", str(tmp_path), "--quick",
                             "--patterns", "4"], capture_output=True, text=True, cwd=logic.ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    assert sum(line.startswith("case ") and " pass:" in line for line in lines) == len(logic.QUICK_CASES) + 2
