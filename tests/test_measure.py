"""Known answers for the bench measurements."""

import math

import numpy as np
import pytest

from pllbench import measure

PERIOD = 8e-9


def clock(start, period, count, step=5e-12, edge=50e-12, high=1.8):
    """A trapezoid clock whose rising edges cross mid-level at start + k period, on a time axis of count periods."""
    time = np.arange(0, count * PERIOD, step)
    phase = np.mod(time - start + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return time, high * (rising - falling)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
    assert measure.crossings(time, signal, 1.0) == pytest.approx([0.5, 3.5])
    assert measure.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    signal = np.sin(2 * math.pi * 4.0e9 * time + 0.3)
    assert measure.frequency(time, signal, 0.0, 1e-9, 10e-9) == pytest.approx(4.0e9, rel=1e-5)
    # half the frequency is not accepted as the answer
    assert measure.frequency(time, signal, 0.0) != pytest.approx(2.0e9, rel=0.1)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros(100), 0.5)


def test_offsets_sign():
    reference = np.array([10.0, 20.0, 30.0])
    late = measure.edge_offsets(reference, reference + 0.3)
    early = measure.edge_offsets(reference, reference - 0.3)
    assert late == pytest.approx([0.3] * 3)
    assert early == pytest.approx([-0.3] * 3)


def test_lock_in_and_out():
    time, reference = clock(4e-9, PERIOD, 40)
    _, feedback = clock(4e-9 + 100e-12, PERIOD, 40)
    state = measure.lock_state(time, reference, feedback, PERIOD, 0.9)
    assert state["locked"]
    assert state["final_offset"] == pytest.approx(100e-12, abs=2e-12)
    _, slipped = clock(4e-9 + 200e-12, PERIOD, 40)
    state = measure.lock_state(time, reference, slipped, PERIOD, 0.9)
    assert not state["locked"]
    assert state["worst_offset"] == pytest.approx(200e-12, abs=2e-12)


def test_lock_with_feedback_early_at_the_window_edge():
    # the run ends on a reference period, so an early feedback edge sits just before the old window's start
    time, reference = clock(4e-9, PERIOD, 40)
    _, feedback = clock(4e-9 - 30e-12, PERIOD, 40)
    state = measure.lock_state(time[time <= 36 * PERIOD + 4e-9], reference[time <= 36 * PERIOD + 4e-9],
                               feedback[time <= 36 * PERIOD + 4e-9], PERIOD, 0.9)
    assert state["locked"]
    assert state["reference_edges"] == state["feedback_edges"] == 20
    assert state["final_offset"] == pytest.approx(-30e-12, abs=2e-12)


def test_lock_needs_equal_counts():
    time, reference = clock(4e-9, PERIOD, 40)
    _, feedback = clock(4e-9, PERIOD / 2, 40)
    state = measure.lock_state(time, reference, feedback, PERIOD, 0.9)
    assert not state["locked"]
    assert state["feedback_edges"] == 2 * state["reference_edges"]


def test_lock_needs_a_long_run():
    time, reference = clock(4e-9, PERIOD, 5)
    with pytest.raises(measure.MeasureError):
        measure.lock_state(time, reference, reference, PERIOD, 0.9)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 0], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, first, second = measure.read_wrdata(path, 2)
    assert list(first) == [1, 2, 3] and list(second) == [5, 6, 7]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)
    (tmp_path / "bad.txt").write_text("0 1 0\n1 x 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "bad.txt", 1)


def test_tone_amplitude():
    time = np.linspace(0, 600e-9, 120001)
    signal = 0.9 + 1e-3 * np.sin(2 * math.pi * 125e6 * time) + 5e-4 * np.sin(2 * math.pi * 250e6 * time)
    assert measure.tone_amplitude(time, signal, 125e6, 32) == pytest.approx(1e-3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 250e6, 32) == pytest.approx(5e-4, rel=1e-3)


def test_spur_of_known_ripple():
    # 1 mV at 150 MHz/V on a 125 MHz reference: beta 1.2e-3, sideband -64.4 dBc
    assert measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(-64.44, abs=0.01)
    assert measure.spur_dbc(2e-3, 150e6, 125e6) - measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(1e-3, -150e6, 125e6)


def test_band_step_picks_the_worst_in_either_order():
    centres = [4.30e9, 4.12e9, 4.09e9, 4.05e9, 3.98e9, 3.95e9, 3.85e9, 3.70e9]
    assert measure.band_step_max(centres, 3.9e9, 4.1e9) == pytest.approx(100e6)
    shuffled = [4.30e9, 4.20e9, 4.09e9, 4.07e9, 4.05e9, 3.98e9, 3.95e9, 3.93e9, 3.70e9]
    assert measure.band_step_max(shuffled, 3.9e9, 4.1e9) == pytest.approx(230e6)
    assert measure.band_step_max(list(reversed(centres)), 3.9e9, 4.1e9) == pytest.approx(100e6)
    with pytest.raises(measure.MeasureError):
        measure.band_step_max([5e9, 4.9e9], 3.9e9, 4.1e9)


def test_tuning_reach_takes_the_least_band():
    tuning = {0: [(0.35, 3.90e9), (0.9, 4.00e9), (1.45, 4.08e9)],
              1: [(0.35, 3.80e9), (0.9, 3.94e9), (1.45, 4.00e9)]}
    assert measure.tuning_reach(tuning) == pytest.approx((60e6, 100e6))
    swapped = {0: tuning[1], 1: tuning[0]}
    assert measure.tuning_reach(swapped) == pytest.approx((60e6, 100e6))


def test_readout_count_resolution():
    assert measure.readout_count(4.0e9) == 65536
    assert measure.count_hz(1) == pytest.approx(61035.15625)
    with pytest.raises(measure.MeasureError):
        measure.readout_count(math.nan)


def test_trim_cancels_a_drift():
    # code 0: the hot end 60 MHz below the cold end; code 15: 30 MHz above; zero at code 10
    code, failed, predicted = measure.trim(4.03e9, 3.97e9, 3.985e9, 4.015e9, 4.0e9)
    assert (code, failed) == (10, False)
    assert abs(predicted) < 0.2e6
    # the opposite tank sign gives the code on the other side of zero drift
    code, failed, _ = measure.trim(3.97e9, 4.03e9, 4.015e9, 3.985e9, 4.0e9)
    assert (code, failed) == (10, False)


def test_trim_clamps_and_fails():
    # 92 MHz of drift at code 0, 105 MHz of correction: clamps at 15 with a small residue
    code, failed, predicted = measure.trim(4.046e9, 3.954e9, 3.9935e9, 4.0065e9, 4.0e9)
    assert (code, failed) == (13, False)
    code, failed, predicted = measure.trim(4.1e9, 3.9e9, 4.09e9, 3.91e9, 4.0e9, previous=7)
    assert (code, failed) == (7, True) and predicted < -10e6
    code, failed, _ = measure.trim(0.0, 3.9e9, 4.09e9, 3.91e9, 4.0e9, previous=5)
    assert (code, failed) == (5, True)


def test_drift_spread():
    assert measure.drift([4.0e9, 4.01e9, 3.995e9]) == pytest.approx(15e6)
    with pytest.raises(measure.MeasureError):
        measure.drift([4.0e9])


def test_settle_time():
    time, reference = clock(4e-9, PERIOD, 40)
    _, feedback = clock(4e-9 + 100e-12, PERIOD, 40)
    assert measure.settle_time(time, reference, feedback, PERIOD, 0.9) == pytest.approx(4e-9, abs=1e-11)
    _, late = clock(4e-9 + 300e-12, PERIOD, 40)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, reference, late, PERIOD, 0.9)
