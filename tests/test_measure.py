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
    # Read at 250 MHz, the 125 MHz tone gives alternating period means, and the trend through them reads as
    # 12 A / (pi^2 N^2) of tone, 1.2 uV for A = 1 mV and N = 32.
    assert measure.tone_amplitude(time, signal, 250e6, 32) == pytest.approx(5e-4, abs=1.5e-6)


def test_tone_on_a_ramp_reads_as_without_it():
    # a 12 uV tone, about -102 dBc at 165 MHz/V, on a 1.2 mV ramp across the 256 ns window
    time = np.linspace(0, 600e-9, 120001)
    tone = 12e-6 * np.sin(2 * math.pi * 125e6 * time + 0.3)
    ramp = 1.2e-3 * (time - time[-1]) / 256e-9
    flat = measure.tone_amplitude(time, 0.9 + tone, 125e6, 32)
    sloped = measure.tone_amplitude(time, 0.9 + tone + ramp, 125e6, 32)
    assert flat == pytest.approx(12e-6, rel=1e-3)
    assert 20 * math.log10(sloped / flat) == pytest.approx(0.0, abs=0.1)
    # a ramp alone reads as no tone
    assert measure.tone_amplitude(time, 0.9 + ramp, 125e6, 32) < 1e-9

    # a garbled waveform still fails
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time[:1000], tone[:1000], 125e6, 32)
    broken = tone.copy()
    broken[-50] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, broken, 125e6, 32)


def test_spur_of_known_ripple():
    # 1 mV at 150 MHz/V on a 125 MHz reference: beta 1.2e-3, sideband -64.4 dBc
    assert measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(-64.44, abs=0.01)
    assert measure.spur_dbc(2e-3, 150e6, 125e6) - measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(1e-3, -150e6, 125e6)


def spur_run(ripple_before, ripple_after, offset_before, offset_after, switch=1.5e-6, stop=3e-6):
    """Clocks and a 125 MHz ripple on vctrl whose amplitude and feedback offset change once, at switch."""
    time = np.arange(0, stop + 1e-13, 5e-12)

    def edges(delay):
        phase = np.mod(time - 4e-9 - delay + 25e-12, PERIOD)
        return 1.8 * (np.clip(phase / 50e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 50e-12, 0, 1))

    reference = edges(0.0)
    feedback = edges(np.where(time < switch, offset_before, offset_after))
    amplitude = np.where(time < switch, ripple_before, ripple_after)
    vctrl = 0.9 + amplitude * np.sin(2 * math.pi * 125e6 * time + 0.4)
    return time, reference, feedback, vctrl


def test_spur_by_window_known_answer():
    # 100 uV then 10 uV at 1 GHz/V: -67.96 then -87.96 dBc; feedback 5 ps late, then 2 ps
    time, reference, feedback, vctrl = spur_run(100e-6, 10e-6, 5e-12, 2e-12)
    rows = measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [1e-6, 2e-6, 3e-6], 0.9)
    assert [row["end"] for row in rows] == [1e-6, 2e-6, 3e-6]
    assert [row["ref_spur_dbc"] for row in rows] == pytest.approx([-67.96, -87.96, -87.96], abs=0.05)
    assert [row["static_offset"] for row in rows] == pytest.approx([5e-12, 2e-12, 2e-12], abs=0.1e-12)
    assert all(row["locked"] for row in rows)


def test_spur_by_window_ends_exactly_at_each_end():
    # a window ending 20 ns after the switch holds 20 of its 256 ns at the smaller ripple
    time, reference, feedback, vctrl = spur_run(100e-6, 0.0, 0.0, 0.0)
    row, = measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [1.52e-6], 0.9)
    assert row["ripple"] == pytest.approx(100e-6 * (256 - 20) / 256, rel=0.01)


def test_spur_by_window_bad_input_fails():
    time, reference, feedback, vctrl = spur_run(100e-6, 10e-6, 5e-12, 2e-12)
    with pytest.raises(measure.MeasureError):
        measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [4e-6], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [100e-9], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [], 0.9)
    vctrl[-100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_by_window(time, reference, feedback, vctrl, 1e9, 125e6, [2e-6], 0.9)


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


def test_trim_readout_bounds():
    # every readout must lie within 0.85 to 1.15 of the expected count
    for scale in (0.8, 1.2):
        code, failed, predicted = measure.trim(*(scale * value for value in (4.03e9, 3.97e9, 3.985e9, 4.015e9)),
                                               4.0e9, previous=6)
        assert (code, failed) == (6, True) and math.isnan(predicted)
    code, failed, _ = measure.trim(4.03e9, 3.97e9, 3.2e9, 4.015e9, 4.0e9, previous=6)
    assert (code, failed) == (6, True)
    for scale in (0.86, 1.14):
        code, failed, _ = measure.trim(*(scale * value for value in (4.03e9, 3.97e9, 3.985e9, 4.015e9)),
                                       4.0e9, previous=6)
        assert (code, failed) == (10, False)
    # the edges in counts: 55,706 and 75,366 pass, one count further fails
    for inside, outside in ((55706, 55705), (75366, 75367)):
        readings = [measure.count_hz(inside)] * 4
        assert measure.trim(*readings, 4.0e9, previous=6)[:2] == (0, False)
        readings[1] = measure.count_hz(outside)
        assert measure.trim(*readings, 4.0e9, previous=6)[:2] == (6, True)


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


STEP_AT = 20e-9
STEP_LEVELS_MV = [20, 60, 100, 80, 40, 9, -5, -12, 3, 0, 0, 0]


def staircase(levels_mv, sign=1.0, start=0.0, step=5e-12, ripple=True):
    """A control voltage at 0.9 V that holds one level each reference period after STEP_AT, with ripple."""
    time = np.arange(start, STEP_AT + len(levels_mv) * PERIOD + step / 2, step)
    cycle = np.floor((time - STEP_AT) / PERIOD).astype(int)
    level = np.where(cycle >= 0, np.take(levels_mv, np.clip(cycle, 0, len(levels_mv) - 1)), 0) * 1e-3 * sign
    signal = 0.9 + level
    if ripple:
        # add ripple that averages out over every reference period
        signal = signal + 0.03 * np.sin(2 * math.pi * time / PERIOD + 0.4) + 0.02 * np.sin(2 * math.pi * 8e9 * time)
    return time, signal


def test_cycle_averages_remove_the_ripple():
    time, signal = staircase(STEP_LEVELS_MV)
    middles, averages = measure.cycle_averages(time, signal, STEP_AT, PERIOD, 4)
    assert middles == pytest.approx(STEP_AT + PERIOD * np.array([0.5, 1.5, 2.5, 3.5]))
    assert averages == pytest.approx(0.9 + 1e-3 * np.array([20, 60, 100, 80]), abs=2e-5)


def test_step_metrics_known_answer():
    time, signal = staircase(STEP_LEVELS_MV)
    figures = measure.step_metrics(time, signal, STEP_AT, PERIOD)
    print("step figures:", figures)
    assert figures["baseline_v"] == pytest.approx(0.9, abs=2e-5)
    assert figures["peak_excursion_v"] == pytest.approx(0.100, abs=5e-5)
    assert figures["peak_time_s"] == pytest.approx(2.5 * PERIOD)
    # half of 100 mV falls a quarter of the way from the 60 mV average to the 100 mV one: 1.25 periods
    assert figures["rise_time_s"] == pytest.approx(1.25 * PERIOD, rel=2e-3)
    # the last average outside 10 mV is -12 mV at 7.5 periods; the next is +3 mV, so -10 mV at 7.5 + 2/15
    assert figures["settling_time_s"] == pytest.approx((7.5 + 2 / 15) * PERIOD, rel=2e-3)


def test_step_metrics_falling_step():
    time, signal = staircase(STEP_LEVELS_MV, sign=-1)
    figures = measure.step_metrics(time, signal, STEP_AT, PERIOD)
    assert figures["peak_excursion_v"] == pytest.approx(-0.100, abs=5e-5)
    assert figures["rise_time_s"] == pytest.approx(1.25 * PERIOD, rel=2e-3)
    assert figures["settling_time_s"] == pytest.approx((7.5 + 2 / 15) * PERIOD, rel=2e-3)


def test_step_metrics_with_a_given_baseline():
    # a model run that starts at the step gives its pre-step value itself
    time, signal = staircase(STEP_LEVELS_MV, start=STEP_AT, ripple=False)
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(time, signal, STEP_AT, PERIOD)
    figures = measure.step_metrics(time, signal, STEP_AT, PERIOD, baseline=0.9)
    assert figures["peak_excursion_v"] == pytest.approx(0.100, abs=5e-5)
    assert figures["rise_time_s"] == pytest.approx(1.25 * PERIOD, rel=2e-3)


def test_step_metrics_bad_runs_fail():
    time, signal = staircase(STEP_LEVELS_MV)
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(time, np.full_like(time, 0.9), STEP_AT, PERIOD)
    # still 30 mV out in the next-to-last period
    unsettled, wobbly = staircase([20, 60, 100, 80, 40, 9, -5, -12, 30, 0])
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(unsettled, wobbly, STEP_AT, PERIOD)
    short = time <= STEP_AT + 3 * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(time[short], signal[short], STEP_AT, PERIOD)
    garbled = signal.copy()
    garbled[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(time, garbled, STEP_AT, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.step_metrics(time, signal, STEP_AT, 0.0)


def test_step_error_picks_the_worst_figure():
    transistor = {"peak_excursion_v": 0.100, "rise_time_s": 10e-9, "settling_time_s": 60e-9}
    peak_worst = {"peak_excursion_v": 0.110, "rise_time_s": 10.5e-9, "settling_time_s": 57e-9}
    rise_worst = {"peak_excursion_v": 0.101, "rise_time_s": 8.5e-9, "settling_time_s": 63e-9}
    settling_worst = {"peak_excursion_v": 0.095, "rise_time_s": 10.2e-9, "settling_time_s": 48e-9}
    assert measure.step_error_pct(peak_worst, transistor) == pytest.approx(10.0)
    assert measure.step_error_pct(rise_worst, transistor) == pytest.approx(15.0)
    assert measure.step_error_pct(settling_worst, transistor) == pytest.approx(20.0)
    # the transistor loop is the reference: 48 against 60 is 20 %, 60 against 48 is 25 %
    assert measure.step_error_pct(transistor, settling_worst) == pytest.approx(25.0)
    # an excursion of the wrong sign is more than 100 % out
    flipped = dict(transistor, peak_excursion_v=-0.100)
    assert measure.step_error_pct(flipped, transistor) == pytest.approx(200.0)


def test_step_error_needs_every_figure():
    transistor = {"peak_excursion_v": 0.100, "rise_time_s": 10e-9, "settling_time_s": 60e-9}
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct({"peak_excursion_v": 0.1, "rise_time_s": 10e-9}, transistor)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(transistor, dict(transistor, rise_time_s=0.0))
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(dict(transistor, settling_time_s=math.nan), transistor)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(dict(transistor, settling_time_s="late"), transistor)


def test_step_metrics_undershoot():
    # after the 100 mV peak the averages swing to -12 mV against the pre-step 0 mV
    time, signal = staircase(STEP_LEVELS_MV)
    assert measure.step_metrics(time, signal, STEP_AT, PERIOD)["undershoot_v"] == pytest.approx(0.012, abs=5e-5)
    falling = measure.step_metrics(*staircase(STEP_LEVELS_MV, sign=-1), STEP_AT, PERIOD)
    assert falling["undershoot_v"] == pytest.approx(0.012, abs=5e-5)
    # a response that never swings past its pre-step value has none
    time, signal = staircase([20, 60, 100, 80, 40, 20, 10, 5, 2, 0, 0, 0])
    assert measure.step_metrics(time, signal, STEP_AT, PERIOD)["undershoot_v"] == pytest.approx(0.0, abs=5e-5)


def linear_step(c1=20e-12, kvco=167.8e6, r1=29e3, c2=1.23e-12, icp=101e-6, cycles=64, step=20e-12):
    """Control voltage of the linear charge-pump loop (divide by 32) after the reference moves 300 ps early."""
    phase_step = 2 * math.pi * 0.3e-9 / PERIOD

    def slope(state):
        vctrl, vz, phase = state
        resistor = (vctrl - vz) / r1
        return np.array([(icp / (2 * math.pi) * (phase_step - phase) - resistor) / c2, resistor / c1,
                         2 * math.pi * kvco * vctrl / 32])

    points = int(round(cycles * PERIOD / step))
    state, trace = np.zeros(3), np.empty(points + 1)
    trace[0] = 0.0
    for index in range(points):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        trace[index + 1] = state[0]
    return np.arange(points + 1) * step, 0.9 + trace


def damping_inputs(time, signal, cycles=64):
    figures = measure.step_metrics(time, signal, 0.0, PERIOD, baseline=0.9)
    return figures, measure.cycle_averages(time, signal, 0.0, PERIOD, cycles)[1]


def test_step_damping_sees_the_loop():
    nominal = damping_inputs(*linear_step())
    halved = damping_inputs(*linear_step(c1=10e-12))
    faster = damping_inputs(*linear_step(kvco=1.7 * 167.8e6))
    against_itself = measure.step_damping_error_pct(nominal[0], nominal[0], nominal[1], nominal[1])
    by_c1 = measure.step_damping_error_pct(halved[0], nominal[0], halved[1], nominal[1])
    by_kvco = measure.step_damping_error_pct(faster[0], nominal[0], faster[1], nominal[1])
    print(f"undershoot {nominal[0]['undershoot_v'] * 1e3:.2f}, {halved[0]['undershoot_v'] * 1e3:.2f} and "
          f"{faster[0]['undershoot_v'] * 1e3:.2f} mV; damping error {by_c1:.1f} % (C1 halved), {by_kvco:.1f} % (Kvco x1.7)")
    assert against_itself == 0.0
    # both pass the peak, rise and settling comparison's 20 % limit, and fail this one
    assert measure.step_error_pct(halved[0], nominal[0]) < 20
    assert by_c1 > 20 and by_kvco > 20
    # the nominal loop's undershoot is about 4.3 mV under a 71 mV peak
    assert nominal[0]["undershoot_v"] == pytest.approx(4.3e-3, rel=0.1)
    assert nominal[0]["peak_excursion_v"] == pytest.approx(71e-3, rel=0.05)


def test_step_damping_takes_the_worse_term():
    transistor = {"peak_excursion_v": 0.100, "undershoot_v": 0.010}
    averages = np.zeros(8)
    # the undershoot 30 % out, the responses 5 mV rms apart (5 %)
    model = {"peak_excursion_v": 0.100, "undershoot_v": 0.013}
    assert measure.step_damping_error_pct(model, transistor, averages + 0.005, averages) == pytest.approx(30.0)
    # the undershoot 10 % out, the responses 25 mV rms apart (25 %)
    model = {"peak_excursion_v": 0.100, "undershoot_v": 0.009}
    assert measure.step_damping_error_pct(model, transistor, averages - 0.025, averages) == pytest.approx(25.0)
    # the transistor loop is the reference: 13 against 10 mV is 30 %, 10 against 13 mV is 23 %
    swapped = measure.step_damping_error_pct(transistor, dict(transistor, undershoot_v=0.013), averages, averages)
    assert swapped == pytest.approx(300 / 13)
    # an undershoot under 1 % of the peak counts as 1 % of it
    tiny = {"peak_excursion_v": 0.100, "undershoot_v": 0.0001}
    assert measure.step_damping_error_pct(dict(tiny, undershoot_v=0.0), tiny, averages, averages) == pytest.approx(10.0)


def test_step_damping_needs_whole_responses():
    transistor = {"peak_excursion_v": 0.100, "undershoot_v": 0.010}
    averages = np.zeros(8)
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct({"peak_excursion_v": 0.1}, transistor, averages, averages)
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct(dict(transistor, undershoot_v=math.nan), transistor, averages, averages)
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct(transistor, transistor, averages[:7], averages)
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct(transistor, transistor, averages[:3], averages[:3])
    garbled = averages.copy()
    garbled[2] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct(transistor, transistor, garbled, averages)
    with pytest.raises(measure.MeasureError):
        measure.step_damping_error_pct(transistor, dict(transistor, peak_excursion_v=0.0), averages, averages)


TANK_HZ = 4.0e9


def modulated_tank(first, second, cycles=24, step=1e-12):
    """A tank at 4.0 GHz with creep, and phase tones of amplitude first at 125 MHz and second at 250 MHz."""
    time = np.arange(0, cycles * PERIOD, step)
    # 1 MHz of creep over the run and a slow cubic term, which the trend must remove
    creep = math.pi * 1e6 / time[-1] * time ** 2 + 0.2 * (time / time[-1]) ** 3
    tones = first * np.sin(2 * math.pi * 125e6 * time + 0.7) + second * np.cos(2 * math.pi * 250e6 * time + 0.2)
    return time, 0.4 * np.sin(2 * math.pi * TANK_HZ * time + creep + tones)


def test_sidebands_known_answer():
    # 2 mrad at 125 MHz is -60.0 dBc, 0.5 mrad at 250 MHz is -72.0 dBc
    time, tank = modulated_tank(2e-3, 0.5e-3)
    low, high = measure.sidebands_dbc(time, tank, PERIOD, 20)
    print(f"sidebands {low:.2f} and {high:.2f} dBc")
    assert low == pytest.approx(-60.0, abs=0.2)
    assert high == pytest.approx(-72.0, abs=0.2)
    # the tones swapped give the levels swapped
    time, tank = modulated_tank(0.5e-3, 2e-3)
    low, high = measure.sidebands_dbc(time, tank, PERIOD, 20)
    assert low == pytest.approx(-72.0, abs=0.2)
    assert high == pytest.approx(-60.0, abs=0.2)


def test_sidebands_of_a_clean_tank_are_low():
    time, tank = modulated_tank(0.0, 0.0)
    assert max(measure.sidebands_dbc(time, tank, PERIOD, 20)) < -110


def test_sidebands_bad_tanks_fail():
    time, tank = modulated_tank(2e-3, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.sidebands_dbc(time, tank, PERIOD, 30)
    dead = time > time[-1] - 10 * PERIOD
    stopped = np.where(dead, 0.4, tank)
    with pytest.raises(measure.MeasureError):
        measure.sidebands_dbc(time, stopped, PERIOD, 20)
    # one crossing lost in a glitch
    glitched = tank.copy()
    middle = np.argmin(np.abs(time - 150e-9))
    glitched[middle - 150:middle + 150] = 0.4
    with pytest.raises(measure.MeasureError):
        measure.sidebands_dbc(time, glitched, PERIOD, 20)
    garbled = tank.copy()
    garbled[-10] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.sidebands_dbc(time, garbled, PERIOD, 20)


def edge_clock(time, edges, period, edge=50e-12, high=1.8):
    """A clock on the given time axis whose rising edges cross mid-level at the given times."""
    points_time, points_value = [time[0]], [0.0]
    for start in edges:
        points_time += [start - edge / 2, start + edge / 2, start + period / 2 - edge / 2, start + period / 2 + edge / 2]
        points_value += [0.0, high, high, 0.0]
    points_time.append(time[-1])
    points_value.append(0.0)
    return np.interp(time, points_time, points_value)


def drifting_loop(start_ps=-97.0, slope_ps=2.5, cycles=40, skip=None):
    time = np.arange(0, cycles * PERIOD, 5e-12)
    reference_edges = 4e-9 + PERIOD * np.arange(cycles)
    feedback_edges = reference_edges + (start_ps + slope_ps * np.arange(cycles)) * 1e-12
    if skip is not None:
        feedback_edges = np.delete(feedback_edges, skip)
    return time, edge_clock(time, reference_edges, PERIOD), edge_clock(time, feedback_edges, PERIOD)


def test_offset_drift_sign_and_size():
    # feedback falling behind by 2.5 ps a cycle: +25 ps over the last 10 cycles
    time, reference, feedback = drifting_loop()
    drift = measure.offset_drift_ps(time, reference, feedback, PERIOD, 0.9)
    print(f"offset drift {drift:.2f} ps")
    assert drift == pytest.approx(25.0, abs=0.5)
    # catching up at 3 ps a cycle from 150 ps late, and the edges taken the other way round
    time, reference, feedback = drifting_loop(150.0, -3.0)
    assert measure.offset_drift_ps(time, reference, feedback, PERIOD, 0.9) == pytest.approx(-30.0, abs=0.5)
    assert measure.offset_drift_ps(time, feedback, reference, PERIOD, 0.9) == pytest.approx(30.0, abs=0.5)
    assert measure.offset_drift_ps(time, reference, feedback, PERIOD, 0.9, cycles=5) == pytest.approx(-15.0, abs=0.5)


def test_offset_drift_bad_runs_fail():
    time, reference, feedback = drifting_loop(skip=35)
    with pytest.raises(measure.MeasureError):
        measure.offset_drift_ps(time, reference, feedback, PERIOD, 0.9)
    time, reference, feedback = drifting_loop(cycles=8)
    with pytest.raises(measure.MeasureError):
        measure.offset_drift_ps(time, reference, feedback, PERIOD, 0.9)
    time, reference, _ = drifting_loop()
    with pytest.raises(measure.MeasureError):
        measure.offset_drift_ps(time, reference, np.zeros_like(time), PERIOD, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.offset_drift_ps(time, reference, reference[:-1], PERIOD, 0.9)
