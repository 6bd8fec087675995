"""Reset release of the registers that take rst_n directly."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "reset_release"
spec = importlib.util.spec_from_file_location("reset_release", ROOT / "scripts" / "reset_release.py")
reset_release = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_release)

PROVED = {"counter.count", "counter.done", "counter.go_first", "counter.go_second", "detector.clean",
          "detector.enable_sync.first", "detector.enable_sync.q", "detector.hit", "detector.locked",
          "detector.tap_hit", "detector.tap_hit_sync.first", "detector.tap_hit_sync.q"}
SAMPLES = {"detector.up_sample", "detector.dn_sample", "detector.tap_up_sample", "detector.tap_dn_sample"}
TIMED = {"clk", "reset_first", "reset_n"}


def outcomes(verdicts):
    found = {}
    for verdict in verdicts:
        found.setdefault(verdict.outcome, set()).add(verdict.name)
    return found


def rtl_copy(folder, patch=None):
    """The RTL sources in a folder of their own, with a patch applied."""
    copy = folder / "rtl"
    copy.mkdir()
    for name in reset_release.SOURCES:
        shutil.copy(ROOT / "rtl" / name, copy / name)
    if patch:
        subprocess.run(["git", "apply", "-p1", str(patch)], cwd=copy, check=True)
    return copy


@pytest.fixture(scope="module")
def design_verdicts():
    return reset_release.check()


def test_every_register_of_the_design_holds_at_release(design_verdicts):
    assert outcomes(design_verdicts) == {"proved": PROVED, "sample": SAMPLES, "timed": TIMED}


def test_samples_name_their_own_port(design_verdicts):
    details = {verdict.name: verdict.detail for verdict in design_verdicts}
    assert details["detector.up_sample"].endswith("port up")
    assert details["detector.tap_dn_sample"].endswith("port dn")
    assert "18'b000000000000000000" in details["counter.count"] and "1'b1" in details["counter.done"]


def test_planted_counter_without_enable_is_caught(tmp_path):
    patch = CASES / "clean_counts_without_enable.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    verdicts = reset_release.check(rtl_copy(tmp_path, patch), tmp_path / "work")
    found = outcomes(verdicts)
    assert found["failed"] == {"detector.clean"}
    assert found["proved"] == PROVED - {"detector.clean"}


def test_a_listed_sample_must_be_its_port(tmp_path):
    samples = dict(reset_release.SAMPLES, **{"detector.hit": "up", "detector.up_sample": "dn"})
    found = outcomes(reset_release.check(samples=samples, folder=tmp_path))
    assert found["failed"] == {"detector.hit", "detector.up_sample"}
    assert found["sample"] == SAMPLES - {"detector.up_sample"}


def test_a_listed_name_that_is_no_register_fails(tmp_path):
    with pytest.raises(reset_release.CheckError, match="detector.nothing"):
        reset_release.check(samples=dict(reset_release.SAMPLES, **{"detector.nothing": "up"}), folder=tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset_release.CheckError, match="yosys"):
        reset_release.check(folder=tmp_path)


def test_missing_or_broken_source_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    (copy / "tap_counter.sv").unlink()
    with pytest.raises(reset_release.CheckError, match="tap_counter.sv"):
        reset_release.check(copy, tmp_path / "missing")
    shutil.copy(ROOT / "rtl" / "tap_counter.sv", copy)
    (copy / "lock_detect.sv").write_text((copy / "lock_detect.sv").read_text().replace("endmodule", ""))
    with pytest.raises(reset_release.CheckError, match="elaborate failed"):
        reset_release.check(copy, tmp_path / "broken")


def test_proof_outcomes_need_exactly_one_result_each():
    goals = [reset_release.Register(name, "$adff", "", [], [], ["0"], None) for name in ("first", "second")]
    mark = reset_release.MARK
    log = f"{mark} first\n{reset_release.PROVED}\n{mark} second\n{reset_release.DISPROVED}\n"
    assert reset_release.proof_outcomes(log, goals) == {"first": True, "second": False}
    log = f"{mark} second\n{reset_release.DISPROVED}\n{mark} first\n{reset_release.PROVED}\n"
    assert reset_release.proof_outcomes(log, goals) == {"first": True, "second": False}
    proved, disproved = reset_release.PROVED, reset_release.DISPROVED
    for broken in (f"{mark} first\n{proved}\n", f"{mark} first\n\n{mark} second\n{proved}\n",
                   f"{mark} first\n{proved}\n{disproved}\n{mark} second\n{proved}\n", "ERROR: garbled"):
        with pytest.raises(reset_release.CheckError):
            reset_release.proof_outcomes(broken, goals)


def test_reset_values_read_least_significant_bit_first():
    assert reset_release.parameter_bits("00000000000000000000000000000110", 3) == ["0", "1", "1"]
    with pytest.raises(reset_release.CheckError):
        reset_release.parameter_bits("01x", 3)
