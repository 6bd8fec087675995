"""Bench minutes against their time-outs."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_minutes", Path(__file__).resolve().parent.parent / "scripts/bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)

CONFIG = """include = "signoff/pll.limits.toml"

[[bench]]
name = "loop"
command = "python3 -m pllbench.bench loop"
minutes = 90

[[bench]]
name = "trim"
command = "python3 -m pllbench.trim"
"""


def write_log(top, *parts, text):
    path = top.joinpath(*parts, "command.log")
    path.parent.mkdir(parents=True)
    path.write_text(text)


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "pll.toml"
    path.write_text(CONFIG)
    return path


def test_limits_read_minutes_or_signoffs_default(config):
    assert bench_minutes.limits(config) == {"loop": 90.0, "trim": 30.0}


def test_rows_and_faults_with_their_time_outs(tmp_path, config):
    top = tmp_path / "signoff"
    write_log(top, "pll", "spec", "loop", "tt", text="# corner tt\ncpu_minutes = 31.5\nbench_minutes = 50.25\n")
    write_log(top, "pll", "spec", "trim", "ss_hot", text="cpu_minutes = 5\nbench_minutes = 14\n")
    write_log(top, "pll", "faults", "comp_sign", "run", "spec", "trim", "tt", text="cpu_minutes = 4\nbench_minutes = 16\n")
    rows, totals = bench_minutes.table(top, [config])
    assert rows == [("pll loop tt", 50.25, 31.5, 90.0, None), ("pll trim ss_hot", 14.0, 5.0, 30.0, None),
                    ("pll comp_sign trim tt", 16.0, 4.0, 30.0, None)]
    assert totals == {"rows": 36.5, "faults": 4.0}


def test_an_unfinished_bench_has_no_minutes(tmp_path, config):
    top = tmp_path / "signoff"
    write_log(top, "pll", "spec", "loop", "tt", text="bench loop failed: timed out\n")
    assert bench_minutes.table(top, [config])[0] == [("pll loop tt", None, None, 90.0, None)]


def test_a_bench_missing_from_its_configuration_fails(tmp_path, config):
    top = tmp_path / "signoff"
    write_log(top, "pll", "spec", "noise", "tt", text="bench_minutes = 3\n")
    with pytest.raises(ValueError):
        bench_minutes.table(top, [config])


def test_no_logs_or_a_garbled_configuration_fails(tmp_path):
    assert bench_minutes.main([str(tmp_path / "nothing")]) == 1
    garbled = tmp_path / "bad.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(bench_minutes.tomllib.TOMLDecodeError):
        bench_minutes.limits(garbled)


def test_over_half_the_time_out_is_flagged(tmp_path, capsys, monkeypatch):
    top = tmp_path / "build"
    write_log(top, "pll", "spec", "loop", "tt", text="cpu_minutes = 40\nbench_minutes = 46\n")
    write_log(top, "pll", "spec", "trim", "tt", text="cpu_minutes = 4\nbench_minutes = 14\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pll.toml").write_text(CONFIG)
    (tmp_path / "yardstick.out").write_text("yardstick_median_cpu_s = 24.00\n")
    monkeypatch.setattr(bench_minutes, "ROOT", tmp_path)
    assert bench_minutes.main([str(top), str(tmp_path / "yardstick.out")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert any(line.startswith("pll loop tt") and line.endswith("over half its time-out") for line in printed)
    assert any(line.startswith("pll trim tt") and not line.endswith("time-out") for line in printed)
    assert "benches over half their time-out or unfinished = 1" in printed
    assert "loaded reference runs of the rows 110, of the faults 0, together 110" in printed


def test_the_yardstick_names_the_machine(tmp_path):
    path = tmp_path / "yardstick.out"
    path.write_text("yardstick_median_cpu_s = 23.41\nyardstick_least_cpu_s = 21.10\n")
    assert bench_minutes.yardstick_seconds(path) == 23.41


@pytest.mark.parametrize("text", ["", "yardstick_median_cpu_s = nan\n", "yardstick_median_cpu_s = 0\n",
                                  "reference_cpu_s = 19.88\n", "yardstick_least_cpu_s = 21\n"])
def test_a_missing_or_garbled_yardstick_fails(tmp_path, text):
    path = tmp_path / "yardstick.out"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench_minutes.yardstick_seconds(path)


def test_no_yardstick_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench_minutes.yardstick_seconds(tmp_path / "none.out")


def test_cost_in_loaded_reference_runs():
    assert bench_minutes.loaded_runs(260.0, 20.0) == pytest.approx(780.0)
    assert bench_minutes.loaded_runs(29.2, 23.4) == pytest.approx(74.87, abs=0.01)
    with pytest.raises(ValueError):
        bench_minutes.loaded_runs(260.0, 0.0)


def test_runs_are_counted_in_the_bench_folder_and_below(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "runs.txt").write_text("search_11_15_0 43.0\nloop 554.2\n")
    (tmp_path / "model" / "runs.txt").write_text("model_step 1.9\n\n")
    assert bench_minutes.run_count(tmp_path) == 3
    assert bench_minutes.run_count(tmp_path / "model") == 1


def test_a_bench_without_runs_counts_none(tmp_path):
    assert bench_minutes.run_count(tmp_path) is None


def test_the_budget_groups_corners_samples_and_faults():
    rows = [("pll vco tt", 15.0, 14.0, 120.0, 26), ("pll vco ss_hot", 17.0, 16.0, 120.0, 24),
            ("pll vco tt_sample_2", 6.0, 5.0, 120.0, 12), ("pll vco tt_sample_1", 4.0, 7.0, 120.0, 13),
            ("pll comp_sign trim tt", 2.5, 3.0, 60.0, 9), ("pll loop tt", None, None, 120.0, None)]
    lines = bench_minutes.budget(rows, 20.0)
    assert lines[2] == "| pll vco | 2 corners | 50 | 30.0 | 15.0 to 17.0 | 90 |"
    assert lines[3] == "| pll vco | 2 mismatch samples | 25 | 12.0 | 4.0 to 6.0 | 36 |"
    assert lines[4] == "| pll comp_sign trim | 1 corner | 9 | 3.0 | 2.5 | 9 |"
    assert lines[5] == "| pll loop | 1 corner | 0 | 0.0 | unfinished | 0 |"
