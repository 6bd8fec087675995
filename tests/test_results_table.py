"""Margins and kinds in the results table."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("results_table", Path(__file__).resolve().parent.parent / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_margin_takes_the_worst_figure_in_either_order():
    ceiling = {"name": "band_step", "figure": "vco.band_step_max_mhz", "max": 35}
    floor = {"name": "coverage_high", "figure": "vco.f_highest_ghz", "min": 4.1}
    assert results_table.margin(ceiling, {"tt": 20.0, "ss_hot": 24.0}) == 11.0
    assert results_table.margin(ceiling, {"ss_hot": 24.0, "tt": 20.0}) == 11.0
    assert abs(results_table.margin(floor, {"tt": 4.5, "ss_hot": 4.3}) - 0.2) < 1e-12
    assert abs(results_table.margin(floor, {"ss_hot": 4.3, "tt": 4.5}) - 0.2) < 1e-12


def test_margin_outside_the_limit_is_negative():
    ceiling = {"name": "step_agreement", "figure": "loop.step_error_pct", "max": 20}
    assert results_table.margin(ceiling, {"tt": 13.0, "ss_hot": 21.0}) == -1.0


def test_no_margin_without_figures_or_for_a_stretch_row():
    assert results_table.margin({"name": "jitter", "figure": "noise.jitter_ps", "max": 1.5}, {}) is None
    assert results_table.margin({"name": "x", "figure": "vco.x", "max": 1, "stretch": True}, {"tt": 0.5}) is None


def test_kind_names_the_model_and_the_netlist():
    assert results_table.kind({"figure": "model.bw_min_mhz"}, {"extracted"}) == "model fitted to extracted"
    assert results_table.kind({"figure": "vco.drift_mhz"}, {"schematic"}) == "schematic"
    assert results_table.kind({"figure": "logic.failures"}, {"schematic"}) == "event-driven"


def test_kind_names_the_drawn_cells_beside_the_schematic():
    assert results_table.kind({"figure": "vco.drift_mhz"}, {"schematic"}, ["capbank"]) == "schematic with capbank extracted"
    assert results_table.kind({"figure": "model.bw_min_mhz"}, {"schematic"}, ["capbank"]) == "model fitted to schematic with capbank extracted"


def test_kind_names_the_estimate_and_the_flow():
    assert results_table.kind({"figure": "noise.jitter_ps"}, {"schematic"}, ["capbank"]) == \
        "estimate: noise budget on schematic with capbank extracted and the model's loop"
    assert results_table.kind({"figure": "flow.setup_slack_ns"}, set()) == "routed logic, slow and fast corners"
    assert results_table.kind({"figure": "noise.jitter_ps"}, set()) == ""
