"""Two sign-off runs side by side."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("compare_runs", Path(__file__).resolve().parent.parent / "scripts/compare_runs.py")
compare_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_runs)

README = """# Results

| Row | Limit | tt | ss_hot | ff_cold | Samples | Status |
|---|---|---|---|---|---|---|
| drift | ≤ 20 MHz | 2.67 | 6.482 | 4.739 |  | met |
| drift_mismatch | ≤ 20 MHz |  |  |  | 0.7768 to 2.812 | met |
| drift_uncompensated | stretch | 43.62 | 57.87 | 33.44 |  | printed only |

After the table.
"""


def test_a_readme_table_reads_corners_and_sample_spreads():
    rows = compare_runs.rows_of_table(README)
    assert rows["drift"] == {"tt": 2.67, "ss_hot": 6.482, "ff_cold": 4.739}
    assert rows["drift_mismatch"] == {"samples": (0.7768, 2.812)}
    assert set(rows) == {"drift", "drift_mismatch", "drift_uncompensated"}


def test_values_read_corners_and_sample_ends(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndrift,tt,2.7,MHz,schematic\n"
                    "drift_mismatch,tt_sample_1,3.1,MHz,schematic\ndrift_mismatch,tt_sample_2,0.5,MHz,schematic\n")
    rows = compare_runs.rows_of_values(path)
    assert rows == {"drift": {"tt": 2.7}, "drift_mismatch": {"samples": (0.5, 3.1)}}


def test_a_tenth_of_the_margin_flags_a_shift_either_way():
    # 2.67 MHz against a 20 MHz ceiling leaves 17.33 MHz, so a tenth is 1.733 MHz
    assert compare_runs.moved((None, 20), 2.67, 4.5)
    assert not compare_runs.moved((None, 20), 2.67, 4.3)
    assert compare_runs.moved((None, 20), 4.5, 2.67)
    # a floor: 7.39 MHz against 4 MHz leaves 3.39 MHz, so a tenth is 0.339 MHz
    assert compare_runs.moved((4, None), 7.39, 7.0)
    assert not compare_runs.moved((4, None), 7.39, 7.1)
    assert not compare_runs.moved((None, None), 43.6, 80.0)


def test_the_table_names_the_rows_that_moved():
    old = {"drift": {"tt": 2.67, "ss_hot": 6.48}, "slope_step": {"tt": 7.39}}
    new = {"drift": {"tt": 2.70, "ss_hot": 9.0}, "slope_step": {"tt": 7.39}}
    lines, flagged = compare_runs.table(old, new, {"drift": (None, 20), "slope_step": (4, None)})
    assert flagged == ["drift"]
    assert "| drift | 2.67 | 2.7 | 6.48 | 9 * |" in lines[2]


@pytest.mark.parametrize("text", ["no table here\n", README.replace("| 2.67 | 6.482 | 4.739 |  | met |", "| 2.67 | met |"),
                                  README.replace("0.7768 to 2.812", "0.7768 and 2.812"),
                                  README.replace("| 2.67 |", "| 2,67 |")])
def test_a_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        compare_runs.rows_of_table(text)


def test_a_folder_without_values_fails(tmp_path):
    with pytest.raises(compare_runs.CompareError):
        compare_runs.read_run(tmp_path)
    assert compare_runs.main([str(tmp_path), str(tmp_path)]) == 1


def test_the_locked_limits_are_read():
    bounds = compare_runs.limits()
    assert bounds["step_agreement"] == (None, 20) and bounds["slope_step"] == (4, None)
