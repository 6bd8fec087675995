"""Tests of the ramps' lock judge."""

import shutil
from pathlib import Path

import pytest

from pllbench import loopdeck, model, ramp_judge
from pllbench.ramp_judge import JudgeError

CASES = Path(__file__).resolve().parent / "cases" / "ramp_judge"
needs_icarus = pytest.mark.skipif(not shutil.which("iverilog") or not shutil.which("vvp"), reason="Icarus not installed")


def stored_events():
    return [tuple(int(value) for value in line.split()) for line in (CASES / "small.events").read_text().splitlines()]


def test_events_from_vcd(tmp_path):
    print("events of a small VCD: exact times, order at ties, unknown levels, fb_d left out")
    events = model.read_vcd(CASES / "small.vcd")
    assert ramp_judge.event_list(events) == stored_events()
    path = tmp_path / "small.events"
    assert ramp_judge.write_events(events, path) == 16
    assert path.read_text() == (CASES / "small.events").read_text()
    del events["tap_d"]
    with pytest.raises(JudgeError):
        ramp_judge.event_list(events)


def test_verdict_from_output():
    print("the testbench's output: changes, search windows, final state and the losses after lock")
    lines = (CASES / "judge.log").read_text().splitlines()
    verdict = ramp_judge.read_verdict(lines, events=11250)
    assert (verdict.band, verdict.hold, verdict.lock, verdict.unlock, verdict.events) == (13, 0, 0, 1, 11250)
    assert verdict.end == pytest.approx(100e-6, abs=1e-15)
    assert verdict.bands() == [0, 16, 8, 12, 14, 13]
    assert [(band, count) for _, band, count in verdict.windows] == [(16, 505), (8, 523), (12, 514), (14, 510), (13, 512)]
    assert verdict.windows[-1][0] == pytest.approx(49.961003e-6, abs=1e-15)
    assert verdict.release() == pytest.approx(49.993003e-6, abs=1e-15)
    flag = verdict.first_lock(verdict.release())
    assert flag == pytest.approx(52.057003e-6, abs=1e-15)
    assert verdict.falls("lock", flag) == pytest.approx([85.082e-6, 91.002e-6], abs=1e-15)
    assert verdict.rises("unlock", flag) == pytest.approx([85.082e-6], abs=1e-15)
    assert verdict.losses(flag) == 2
    assert verdict.losses(90e-6) == 1
    assert [verdict.level("lock", instant) for instant in (52e-6, 53e-6, 86e-6, 90e-6)] == [0, 1, 0, 1]


def test_garbled_or_missing_output_raises():
    print("a garbled, missing or failed line from the testbench raises")
    lines = (CASES / "judge.log").read_text().splitlines()
    final = [index for index, line in enumerate(lines) if line.startswith("final")][0]
    variants = {
        "garbled": lines[:5] + ["lock 1 at"] + lines[6:],
        "level": lines[:5] + ["hold 2 at 6154000"] + lines[6:],
        "unknown band": lines[:5] + ["band x at 6154000"] + lines[6:],
        "window": lines[:5] + ["window 16 count at 14905003"] + lines[6:],
        "no final line": lines[:final],
        "after the final line": lines + ["lock 1 at 100000001"],
        "error": lines[:5] + ["error: garbled event after 7 events"],
    }
    for name, variant in variants.items():
        print(f"  {name}")
        with pytest.raises(JudgeError):
            ramp_judge.read_verdict(variant)
    with pytest.raises(JudgeError):
        ramp_judge.read_verdict(lines, events=11251)


def synthetic(stop, lead_from=None, lead=1e-9):
    """Locked edges as the model records them: REF at 125 MHz, TAP on every other FB edge, up and dn
    cleared 408 ps after the later of them. From `lead_from` FB leads REF by `lead`."""
    ref, tap, up, down = [], [], [], []
    edge, cycle = 2e-9, 0
    while edge < stop:
        feedback = edge - (lead if lead_from is not None and edge >= lead_from else 0.0)
        clear = max(edge + 218e-12, feedback + 217e-12) + 408e-12
        ref += [(edge, "1"), (edge + loopdeck.PERIOD / 2, "0")]
        if cycle % 2 == 0:
            tap += [(feedback + 142e-12, "1"), (feedback + 142e-12 + loopdeck.PERIOD, "0")]
        up += [(edge + 218e-12, "1"), (clear, "0")]
        down += [(feedback + 217e-12, "1"), (clear, "0")]
        edge += loopdeck.PERIOD
        cycle += 1
    start = [(0.0, "0")]
    return {"ref_d": start + ref, "tap_d": start + tap, "up": start + up, "dn": start + down}


@needs_icarus
def test_logic_flags_feedback_leading(tmp_path):
    print("the logic in Icarus on locked edges, then with FB leading by 1 ns")
    vvp = ramp_judge.compile_judge(tmp_path)
    settings = ramp_judge.Settings(model.LOGIC_RESET, model.LOGIC_POWER_GOOD, 80e-6, 6, 3, loopdeck.TAIL_CODE)
    found = {}
    for label, lead_from in (("aligned", None), ("leading", 70e-6)):
        events = synthetic(80e-6, lead_from)
        verdict, seconds = ramp_judge.judge(vvp, tmp_path, label, events, settings)
        release = verdict.release()
        flag = verdict.first_lock(release)
        python_flag, python_losses = model.lock_flags(model.rising(events["ref_d"]), events["up"], events["dn"], release)
        print(f"{label}: band {verdict.band}, hold falls at {release * 1e6:.3f} us, lock at {flag * 1e6:.3f} us, "
              f"{verdict.losses(flag)} losses, unlock {verdict.unlock}; REF-edge emulation {python_losses} losses; "
              f"{seconds:.2f} s CPU")
        assert release is not None and flag is not None and flag < 70e-6
        assert len(verdict.windows) >= 5 and all(abs(count - 512) <= 1 for _, _, count in verdict.windows)
        assert python_flag is not None and python_losses == 0
        assert verdict.end == pytest.approx(80e-6, abs=1e-15)
        found[label] = verdict, flag
    aligned, flag = found["aligned"]
    assert (aligned.lock, aligned.unlock, aligned.losses(flag)) == (1, 0, 0)
    leading, flag = found["leading"]
    assert leading.unlock == 1 and leading.losses(flag) >= 1
    assert 70e-6 < leading.rises("unlock", flag)[0] < 70.5e-6
    assert not list(tmp_path.glob("*.events"))


@needs_icarus
def test_logic_run_rejects_bad_events(tmp_path):
    print("events out of time order stop the judge with an error")
    vvp = ramp_judge.compile_judge(tmp_path)
    found = ramp_judge.event_list(synthetic(2e-6))
    path = tmp_path / "reversed.events"
    path.write_text("".join(f"{time} {index} {level}\n" for time, index, level in reversed(found)))
    settings = ramp_judge.Settings(model.LOGIC_RESET, model.LOGIC_POWER_GOOD, 2e-6, 6, 3, loopdeck.TAIL_CODE)
    with pytest.raises(JudgeError):
        ramp_judge.judge_file(vvp, tmp_path, "reversed", path, len(found), settings)
