"""Known answers for the noise bench's shaping, conversions and plans."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pllbench import linear, measure, noise, trim
from pllbench.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "noise"


def locked():
    return linear.Loop(100e-6, 168e6, 29e3, 20e-12, 0.12e-12 + 1.14e-12, delay_s=0.8e-9)


# reference and loop shaping

def test_reference_level_at_its_stated_points():
    levels = noise.reference_l_dbc_hz([10e3, 100e3, 125e6])
    assert levels == pytest.approx([-140.0, -150.0, -155.0])
    # the 1/f slope meets the floor at 316 kHz
    assert noise.reference_l_dbc_hz([10e3 * 10 ** 1.5])[0] == pytest.approx(-155.0)


def test_reference_far_below_bandwidth_is_multiplied_by_32_then_halved():
    loop = locked()
    frequencies = np.array([100.0, 300.0])
    phase = np.full(2, 1e-14)
    tank = noise.through_closed_loop(frequencies, phase, loop)
    assert np.sqrt(tank / phase) == pytest.approx([32, 32], rel=1e-3)
    assert np.sqrt(noise.at_output(tank) / phase) == pytest.approx([16, 16], rel=1e-3)


def test_oscillator_noise_passes_far_above_bandwidth_and_is_held_down_below():
    loop = locked()
    high = noise.through_vco_transfer(np.array([1e9]), np.array([1.0]), loop)[0]
    low = noise.through_vco_transfer(np.array([1e3]), np.array([1.0]), loop)[0]
    assert high == pytest.approx(1.0, rel=1e-3)
    assert low < 1e-6


def test_fm_noise_through_the_loop_matches_the_linear_module():
    loop = locked()
    frequencies = np.logspace(3, 8, 101)
    volts = 5e-9 * (1 + 1e5 / frequencies)
    grid = noise.integration_grid()
    for gain in (4.8e8, -4.8e8):
        phase = noise.fm_to_phase(grid, gain ** 2 * noise.log_interpolate(frequencies, volts ** 2, grid))
        ours = noise.jitter_ps(grid, noise.at_output(noise.through_vco_transfer(grid, phase, loop)))
        assert ours == pytest.approx(linear.fm_jitter_ps(frequencies, volts, gain, loop), rel=1e-3)


def test_fm_to_phase_divides_by_the_offset_squared():
    assert noise.fm_to_phase([1e6, 2e6], [1.0, 4.0]) == pytest.approx([1e-12, 1e-12])


# units

def test_dbc_and_rad2_convert_both_ways():
    assert noise.dbc_to_rad2([-100.0])[0] == pytest.approx(2e-10)
    assert noise.rad2_to_dbc([2e-10])[0] == pytest.approx(-100.0)
    levels = np.array([-80.0, -123.4, -160.0])
    assert noise.rad2_to_dbc(noise.dbc_to_rad2(levels)) == pytest.approx(levels)


def test_pump_duty_and_gain():
    duty = 420e-12 / 8e-9
    phase = noise.pump_input_phase(np.array([1e-22]), duty, 100e-6)[0]
    assert phase == pytest.approx(1e-22 * 0.0525 * (2 * math.pi / 100e-6) ** 2)
    # twice the overlap is twice the noise, twice the current a quarter
    assert noise.pump_input_phase(np.array([1e-22]), 2 * duty, 100e-6)[0] == pytest.approx(2 * phase)
    assert noise.pump_input_phase(np.array([1e-22]), duty, 200e-6)[0] == pytest.approx(phase / 4)


@pytest.mark.parametrize("duty, current", [(0.0, 1e-4), (1.5, 1e-4), (0.05, 0.0), (0.05, math.nan)])
def test_pump_refuses_a_bad_duty_or_current(duty, current):
    with pytest.raises(measure.MeasureError):
        noise.pump_input_phase(np.array([1e-22]), duty, current)


def test_jitter_of_a_flat_spectrum():
    grid = noise.integration_grid()
    value = noise.jitter_ps(grid, np.full(len(grid), 1e-12))
    assert value == pytest.approx(math.sqrt(1e-12 * (40e6 - 10e3)) / (2 * math.pi * 2e9) * 1e12, rel=1e-6)


def test_jitter_of_l_agrees_with_the_linear_module():
    frequencies = np.logspace(3, 8, 51)
    levels = -100 - 20 * np.log10(frequencies / 1e4)
    grid = noise.integration_grid()
    phase = noise.log_interpolate(frequencies, noise.dbc_to_rad2(levels), grid)
    assert noise.jitter_ps(grid, phase) == pytest.approx(linear.jitter_ps(frequencies, levels, 2e9), rel=1e-6)


def test_jitter_needs_the_whole_band():
    grid = np.logspace(5, 7.6, 100)
    with pytest.raises(measure.MeasureError):
        noise.jitter_ps(grid, np.ones(100) * 1e-12)


# budget

def test_budget_root_sum_square_and_shares():
    total, shares = noise.budget({"pump": 0.3, "oscillator": 0.4})
    assert total == pytest.approx(0.5)
    assert shares == pytest.approx({"pump": 36.0, "oscillator": 64.0})


@pytest.mark.parametrize("jitters", [{}, {"pump": math.nan}, {"pump": -0.1}, {"pump": 0.0}])
def test_budget_refuses_a_garbled_source(jitters):
    with pytest.raises(measure.MeasureError):
        noise.budget(jitters)


# edges

def test_edge_jitter_of_a_single_pole_spectrum():
    frequencies = np.logspace(3, 13, 2001)
    corner, level = 1e9, 10e-9
    density = level / np.sqrt(1 + (frequencies / corner) ** 2)
    expected = level * math.sqrt(math.pi / 2 * corner) / 30e9
    assert noise.edge_jitter_s(frequencies, density, 30e9) == pytest.approx(expected, rel=1e-3)
    assert noise.edge_jitter_s(frequencies, density, 30e9, gain=4.0) == pytest.approx(expected / 4, rel=1e-3)


def test_edge_jitter_needs_a_spectrum_that_rolls_off():
    frequencies = np.logspace(3, 11, 81)
    with pytest.raises(measure.MeasureError):
        noise.edge_jitter_s(frequencies, np.full(81, 1e-9), 30e9)


def test_edge_floor_over_the_nyquist_band_gives_back_the_edge_jitter():
    grid = np.logspace(0, 9, 901)
    floor = noise.edge_phase(1e-12, 2e9, grid)
    assert noise.jitter_ps(grid, floor, band=(1.0, 1e9)) == pytest.approx(1.0, rel=1e-6)


def test_midband_gain_is_the_largest_ratio():
    output = np.array([1e-6, 4e-6, 2e-6])
    assert noise.midband_gain(output, output / np.array([2.0, 50.0, 10.0])) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        noise.midband_gain(output, output * 2)


def test_crossing_slew_of_a_sine():
    time = np.linspace(0, 4e-9, 40001)
    wave = np.sin(2 * math.pi * 1e9 * time)
    assert noise.crossing_slew(time, wave, 0.0, 1e-9, (True, False)) == pytest.approx(2 * math.pi * 1e9, rel=1e-4)


# offset plan

def test_plan_recovers_gains_and_drops_square_terms():
    offsets = dict(noise.OFFSETS)
    gains = {name: (index + 1) * 1e7 * (-1) ** index for index, name in enumerate(offsets)}
    plan = noise.offset_plan(offsets)
    assert len(plan) == 8
    readings = [4.0e9 + sum(gains[name] * run[name] + 3e9 * run[name] ** 2 for name in run) for run in plan]
    assert noise.plan_gains(plan, readings) == pytest.approx(gains, rel=1e-9)


def test_plan_gains_do_not_depend_on_the_sign_of_the_offsets():
    offsets = dict(noise.OFFSETS)
    gains = {name: 2e7 * (index - 3) for index, name in enumerate(offsets)}
    plan = noise.offset_plan(offsets)
    flipped = [{name: -value for name, value in run.items()} for run in plan]
    reading = lambda run: 4.0e9 + sum(gains[name] * run[name] for name in run)
    # Each 4 GHz reading is rounded to a double (0.48 uHz apart there), which leaves about 0.5 uHz/V on the node
    # whose gain is zero.
    assert noise.plan_gains(flipped, [reading(run) for run in flipped]) == pytest.approx(gains, rel=1e-9, abs=1e-3)


def test_plan_of_one_node_is_the_trim_bench_pair():
    plan = noise.offset_plan({"vcomp": 0.01})
    assert sorted(run["vcomp"] for run in plan) == [-0.01, 0.01]
    low = next(index for index, run in enumerate(plan) if run["vcomp"] < 0)
    readings = [4002.5e6, 3997.5e6] if low == 0 else [3997.5e6, 4002.5e6]
    assert noise.plan_gains(plan, readings)["vcomp"] == pytest.approx(trim.gain_hz_per_volt(4002.5e6, 3997.5e6, 0.01))


@pytest.mark.parametrize("readings", [[4e9] * 7, [4e9] * 7 + [math.nan], [4e9] * 7 + [-1.0]])
def test_plan_refuses_missing_or_garbled_readings(readings):
    with pytest.raises(measure.MeasureError):
        noise.plan_gains(noise.offset_plan(noise.OFFSETS), readings)


# netlist edits

def analog_cells():
    return "\n".join((ROOT / "analog" / f"{name}.spice").read_text() for name in ("varactor", "vco_core"))


def test_offset_cells_put_a_source_on_every_bias_node():
    offsets = {name: 0.001 * (index + 1) for index, name in enumerate(noise.OFFSETS)}
    text = noise.offset_cells(analog_cells(), (ROOT / "analog" / "vco.spice").read_text(), offsets)
    cards = {line.split()[0].lower(): line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")}
    assert cards["xgatebias0p"][2] == "feed0" and cards["voffset0"][1:3] == ["feed0", "vdd"]
    assert cards["xgatebias3n"][2] == "feed3" and cards["voffset3"][1:3] == ["feed3", "tap3"]
    assert float(cards["voffset2"][-1]) == pytest.approx(offsets["varactor2"])
    assert cards["xtailon"][2] == "tailgate" and cards["xpass2"][3] == "tailgate" and cards["xbusdiode"][1:3] == ["bus", "bus"]
    assert cards["vtailoffset"][1:3] == ["tailgate", "bus"] and float(cards["vtailoffset"][-1]) == pytest.approx(offsets["tail"])
    assert cards["xcore"][-1] == "vco_core_offset" and cards["xvaractor"][-1] == "varactor_offset"
    assert cards["xbank"][11] == "bankvdd" and cards["voffsetbank"][1:3] == ["bankvdd", "vdd"]
    assert cards["xcompbias"][1] == "vcompsource" and float(cards["voffset"][-1]) == pytest.approx(offsets["vcomp"])
    assert ".subckt varactor_offset" in text and ".subckt vco_core_offset" in text


def test_offset_cells_fail_on_a_netlist_they_cannot_follow():
    renamed = analog_cells().replace("Xgatebias1n", "Xbias1n")
    with pytest.raises(SimulationError):
        noise.offset_cells(renamed, (ROOT / "analog" / "vco.spice").read_text(), noise.OFFSETS)
    with pytest.raises(SimulationError):
        noise.offset_cells((ROOT / "analog" / "varactor.spice").read_text(), (ROOT / "analog" / "vco.spice").read_text(), noise.OFFSETS)


def schematic_bank():
    return (ROOT / "analog" / "capbank.spice").read_text()


def extracted_bank():
    """The schematic bank as an extraction might name it: inner nodes renamed, and the MIM terminals and the
    bias resistors' pins swapped."""
    text = re.sub(r"\b(bank|compgate)(\d+)([pn])\b", r"net_\2_\1_\3", schematic_bank())
    text = re.sub(r"^(Xmim[pn]\d+) (\S+) (\S+)", r"\1 \3 \2", text, flags=re.M)
    return re.sub(r"^(Xbias[pn]\d+) (\S+) (\S+)", r"\1 \3 \2", text, flags=re.M)


def test_bank_nodes_follow_the_binary_weights():
    bank = noise.bank_nodes(schematic_bank())
    assert [len(bank["plates"][bit]) for bit in range(5)] == [2, 4, 8, 16, 32]
    assert bank["plates"][1] == ["bank1n", "bank2n", "bank1p", "bank2p"]
    assert bank["gates"][1] == ["compgate10n", "compgate11n", "compgate10p", "compgate11p"]


def test_bank_nodes_of_a_renamed_bank_are_found_by_their_connections():
    bank = noise.bank_nodes(extracted_bank())
    assert bank["plates"][1] == ["net_1_bank_n", "net_2_bank_n", "net_1_bank_p", "net_2_bank_p"]
    assert bank["gates"][0] == ["net_00_compgate_n", "net_00_compgate_p"]


def test_bank_nodes_need_a_whole_capbank():
    with pytest.raises(SimulationError):
        noise.bank_nodes((ROOT / "analog" / "coil.spice").read_text())
    with pytest.raises(SimulationError):
        noise.bank_nodes(re.sub(r"^Xswitch7 .*\n", "", schematic_bank(), flags=re.M))
    with pytest.raises(SimulationError):
        noise.bank_nodes(re.sub(r"^Xcompbias11p .*\n", "", schematic_bank(), flags=re.M))


def test_fm_terms_spread_each_gain_over_its_nodes():
    gains = {name: -1e8 for name in noise.OFFSETS}
    terms = noise.fm_terms(gains, 20, noise.bank_nodes(schematic_bank()))
    assert len(terms["vcomp"]) == 6 and sum(weight for _, weight in terms["vcomp"]) == pytest.approx(-1e8)
    assert len(terms["varactor"]) == 8 and sum(weight for _, weight in terms["varactor"]) == pytest.approx(-4e8)
    # band 20 leaves bits 0, 1 and 3 off: 11 units, 22 nodes
    nodes = [node for node, _ in terms["bank"]]
    assert len(nodes) == 22 and "xbank.bank0p" in nodes and "xbank.bank14n" in nodes and "xbank.bank15p" not in nodes
    assert sum(weight for _, weight in terms["bank"]) == pytest.approx(-1e8)
    assert "bank" not in noise.fm_terms(gains, 31, noise.bank_nodes(schematic_bank()))
    renamed = [node for node, _ in noise.fm_terms(gains, 20, noise.bank_nodes(extracted_bank()))["bank"]]
    assert len(renamed) == 22 and "xbank.net_14_bank_n" in renamed and "xbank.net_15_bank_p" not in renamed


def test_weighted_sum_chains_its_sources():
    lines = noise.weighted_sum("fm_tail", [("xcore.bus", 2.0), ("xcore.tail", -1.0)])
    assert lines == ["efm_tail_0 fm_tail_0 0 xcore.bus 0 2.000000e+00", "efm_tail_1 fm_tail fm_tail_0 xcore.tail 0 -1.000000e+00"]


# garbled inputs

@pytest.mark.parametrize("frequencies, density", [
    ([], []), ([1e3, 1e6], [1e-9]), ([1e3, 1e6], [1e-9, math.nan]), ([1e3, 1e6], [1e-9, -1e-9]),
    ([1e6, 1e3], [1e-9, 1e-9]), ([0.0, 1e3], [1e-9, 1e-9])])
def test_garbled_spectra_are_refused(frequencies, density):
    with pytest.raises(measure.MeasureError):
        noise.checked_spectrum(frequencies, density)
    with pytest.raises(measure.MeasureError):
        noise.log_interpolate(frequencies, density, [1e4])


def test_a_spectrum_short_of_the_grid_is_refused():
    with pytest.raises(measure.MeasureError):
        noise.log_interpolate([1e4, 1e7], [1e-9, 1e-9], [1e3, 1e5])


@pytest.mark.parametrize("levels", [[math.nan], [math.inf]])
def test_garbled_levels_are_refused(levels):
    with pytest.raises(measure.MeasureError):
        noise.dbc_to_rad2(levels)


def test_oscillator_result_must_be_whole_and_for_the_tank():
    offsets = np.logspace(3, 8, 11)
    result = {"offsets_hz": offsets, "l_dbc_hz": -120 - 20 * np.log10(offsets / 1e6), "carrier_hz": 4.0e9, "l_1mhz_dbc_hz": -120.0}
    frequencies, phase = noise.oscillator_spectrum(result)
    assert frequencies[6] == pytest.approx(1e6) and phase[6] == pytest.approx(2e-12)
    with pytest.raises(measure.MeasureError):
        noise.oscillator_spectrum({key: value for key, value in result.items() if key != "l_dbc_hz"})
    with pytest.raises(measure.MeasureError):
        noise.oscillator_spectrum(dict(result, carrier_hz=2.0e9))
    with pytest.raises(measure.MeasureError):
        noise.oscillator_spectrum(dict(result, l_dbc_hz=np.full(11, math.nan)))


# recorded spectra

def test_recorded_filter_spectrum_gives_the_linear_module_figure():
    frequencies, density = noise.spectrum(CASES / "filter_noise.txt")
    assert len(frequencies) == 101 and density[0] == pytest.approx(20.6e-9, rel=0.01)
    loop = locked()
    grid = noise.integration_grid()
    phase = noise.fm_to_phase(grid, loop.kvco_hz_per_v ** 2 * noise.log_interpolate(frequencies, density ** 2, grid))
    ours = noise.jitter_ps(grid, noise.at_output(noise.through_vco_transfer(grid, phase, loop)))
    assert ours == pytest.approx(linear.fm_jitter_ps(frequencies, density, loop.kvco_hz_per_v, loop), rel=1e-3)


def test_recorded_spectrum_with_a_hole_is_refused():
    with pytest.raises(measure.MeasureError):
        noise.spectrum(CASES / "filter_noise_garbled.txt")


def test_table_names_its_columns_and_says_it_is_an_estimate(tmp_path):
    grid = np.logspace(3, 8, 11)
    shaped = {"pump": np.full(11, 2e-12), "oscillator": np.full(11, 2e-13)}
    noise.write_table(tmp_path / "phase_noise.csv", grid, shaped)
    lines = (tmp_path / "phase_noise.csv").read_text().split("\n")
    assert lines[0].startswith("# estimate")
    assert lines[1] == "offset_hz,pump,oscillator,total"
    first = [float(value) for value in lines[2].split(",")]
    assert first == pytest.approx([1e3, -120.0, -130.0, 10 * math.log10(1.1e-12)], abs=1e-3)


def test_plot_script_reads_the_table_back(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_phase_noise", ROOT / "scripts" / "plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    grid = np.logspace(3, 8, 11)
    noise.write_table(tmp_path / "phase_noise.csv", grid, {"pump": np.full(11, 2e-12), "tail": np.full(11, 2e-14)})
    names, values = plot.read_table(tmp_path / "phase_noise.csv")
    assert names == ["offset_hz", "pump", "tail", "total"]
    assert values[:, 0] == pytest.approx(grid, rel=1e-6) and values[0, 1] == pytest.approx(-120.0)
    (tmp_path / "short.csv").write_text("# estimate\noffset_hz,pump,total\n1e3,-120,-120\n")
    with pytest.raises(ValueError):
        plot.read_table(tmp_path / "short.csv")
