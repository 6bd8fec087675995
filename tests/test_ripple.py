import math

import numpy as np
import pytest

from pllbench import measure, ripple
from pllbench.spice import SimulationError

CARRIER = 4e9
PERIOD = 8e-9


def synthetic(feedback_phase=0.25, common=0.02, cycles=20):
    """A locked tank of 0.5 V a side with an 8 GHz common mode, and a feedback clock rising at a set carrier phase."""
    time = np.arange(0, cycles * PERIOD, 2e-12)
    phase = CARRIER * time
    tank_p = 0.9 + 0.5 * np.sin(2 * math.pi * phase) + common * np.cos(4 * math.pi * phase)
    tank_n = 0.9 - 0.5 * np.sin(2 * math.pi * phase) + common * np.cos(4 * math.pi * phase)
    # the clock rises where the carrier's phase, counted from its rising zero crossings, is feedback_phase past 32k
    cycle = (phase - feedback_phase) / 32
    feedback = 0.9 * (1 + np.tanh(20 * np.sin(2 * math.pi * cycle)))
    return time, feedback, tank_p, tank_n


def test_carrier_fit_recovers_the_tank_against_the_feedback_edge():
    time, feedback, tank_p, tank_n = synthetic(feedback_phase=0.25)
    series_p, series_n = ripple.carrier_fit(time, feedback, [tank_p, tank_n], 0.9, PERIOD)
    assert series_p[0] == pytest.approx(0.9, abs=1e-3)
    assert ripple.harmonic(series_p, 1) == pytest.approx(0.5, rel=1e-3)
    assert ripple.harmonic(series_p, 2) == pytest.approx(0.02, rel=2e-2)
    # psi = 0 at the edge is carrier phase 0.25, so sin(2 pi (psi + 0.25)) = cos(2 pi psi)
    assert series_p[1] == pytest.approx(0.5, abs=2e-3)
    assert series_p[2] == pytest.approx(0.0, abs=2e-3)
    assert series_n[1] == pytest.approx(-0.5, abs=2e-3)
    # the common mode at twice the carrier: cos(4 pi (psi + 0.25)) = -cos(4 pi psi)
    assert series_p[3] == pytest.approx(-0.02, abs=1e-3)
    assert series_n[3] == pytest.approx(-0.02, abs=1e-3)


def test_carrier_fit_follows_the_edge_phase():
    time, feedback, tank_p, tank_n = synthetic(feedback_phase=0.0)
    series_p, _ = ripple.carrier_fit(time, feedback, [tank_p, tank_n], 0.9, PERIOD)
    assert series_p[2] == pytest.approx(0.5, abs=2e-3)
    assert series_p[3] == pytest.approx(0.02, abs=1e-3)


def test_carrier_fit_refuses_a_stopped_tank():
    time, feedback, tank_p, tank_n = synthetic()
    tank_p[len(time) // 2:] = 0.9
    tank_n[len(time) // 2:] = 0.9
    with pytest.raises(measure.MeasureError):
        ripple.carrier_fit(time, feedback, [tank_p, tank_n], 0.9, PERIOD)


def test_carrier_fit_refuses_a_short_record():
    time, feedback, tank_p, tank_n = synthetic(cycles=6)
    with pytest.raises(measure.MeasureError):
        ripple.carrier_fit(time, feedback, [tank_p, tank_n], 0.9, PERIOD)


def test_tank_expression_evaluates_to_the_series():
    series = np.array([0.9, 0.1, -0.3, 0.02, 0.01])
    text = ripple.tank_expression(series, scale=2.0)
    time, deviation = 0.3e-9, 0.125
    value = eval(text.replace("v(deviation)", str(deviation)).replace("time", str(time)),
                 {"cos": math.cos, "sin": math.sin, "pi": math.pi})
    angle = 2 * math.pi * (CARRIER * time + deviation)
    expected = 0.9 + 2 * (0.1 * math.cos(angle) - 0.3 * math.sin(angle) + 0.02 * math.cos(2 * angle) + 0.01 * math.sin(2 * angle))
    assert value == pytest.approx(expected, abs=1e-6)


def test_tone_reads_a_known_amplitude():
    time = np.arange(0, 64 * PERIOD, 5e-12)
    signal = 0.9 + 3e-4 * np.sin(2 * math.pi * 125e6 * time) + 0.025 * np.cos(2 * math.pi * 8e9 * time)
    assert ripple.tone(time, signal, 125e6, 32 * PERIOD) == pytest.approx(3e-4, rel=1e-2)
    assert ripple.tone(time, signal, 8e9, 4 * PERIOD) == pytest.approx(0.025, rel=1e-2)


def test_loop_record_needs_the_loop_log(tmp_path):
    with pytest.raises(SimulationError):
        ripple.loop_record(tmp_path, 1.8)
    (tmp_path / "command.log").write_text("vctrl_preset_v = 0.88\nkvco_preset_mhz_per_v = 160\n")
    with pytest.raises(SimulationError):
        ripple.loop_record(tmp_path, 1.8)


def test_loop_record_refuses_a_garbled_waveform(tmp_path):
    (tmp_path / "command.log").write_text("vctrl_preset_v = 0.88\nkvco_preset_mhz_per_v = 160\nfinal_offset_ps = -30\n")
    (tmp_path / "loop.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        ripple.loop_record(tmp_path, 1.8)


def test_step_tail_reads_the_r1_current_with_its_sign():
    time = np.arange(0, 10 * PERIOD, 5e-12)
    capacitor = 0.89 - 1e4 * time
    vctrl = capacitor - 6e-3 + 0.025 * np.cos(2 * math.pi * 8e9 * time)
    assert ripple.step_tail_ps(time, vctrl, capacitor, PERIOD, 2.92) == pytest.approx(-6e-3 * PERIOD / 2.92 * 1e12, rel=1e-3)
    assert ripple.step_tail_ps(time, capacitor, vctrl, PERIOD, 2.92) == pytest.approx(6e-3 * PERIOD / 2.92 * 1e12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ripple.step_tail_ps(time, vctrl, capacitor, PERIOD, 0.0)
    with pytest.raises(measure.MeasureError):
        ripple.step_tail_ps(time[:100], vctrl[:100], capacitor[:100], PERIOD, 2.92)


def test_spur_record_reads_the_corner_temperature(tmp_path):
    (tmp_path / "command.log").write_text("static_offset_ps = 2.9\nicp_r1_m40_v = 3.07\nicp_r1_27_v = 2.925\nicp_r1_105_v = 2.776\n")
    assert ripple.spur_record(tmp_path, -40) == (2.9, 3.07)
    assert ripple.spur_record(tmp_path, 105) == (2.9, 2.776)
    (tmp_path / "command.log").write_text("static_offset_ps = 2.9\n")
    with pytest.raises(SimulationError):
        ripple.spur_record(tmp_path, 27)


def test_feedback_sharpness_reads_the_rising_edges():
    time = np.arange(0, 20 * PERIOD, 1e-12)
    for sharpness in (15.0, 30.0):
        feedback = 0.9 * (1 + np.tanh(sharpness * np.sin(2 * math.pi * 125e6 * time)))
        assert ripple.feedback_sharpness(time, feedback, 1.8, PERIOD) == pytest.approx(sharpness, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        ripple.feedback_sharpness(time, np.full(len(time), 0.2), 1.8, PERIOD)
