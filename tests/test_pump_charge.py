"""Tests of the pump's pulse charge bench and its fit."""

import numpy as np
import pytest

from pllbench import fit, measure, pump_charge
from pllbench.measure import MeasureError
from pllbench.pump_charge import Slot


def crossing_width(points, level):
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    rises = measure.crossings(time, value, level)
    falls = measure.crossings(time, value, level, rising=False)
    return falls - rises


@pytest.mark.parametrize("width", [50e-12, 300e-12, 900e-12])
def test_pulse_width_is_between_mid_level_crossings(width):
    print(f"checking a {width * 1e12:g} ps pulse")
    points = pump_charge.pulse_points([Slot(up=width), Slot(down=width)], "up", 1.8)
    assert crossing_width(points, 0.9) == pytest.approx([width], abs=1e-16)
    assert crossing_width(pump_charge.pulse_points([Slot(up=width), Slot(down=width)], "down", 1.8), 0.9) == pytest.approx([width], abs=1e-16)


def test_pulse_of_no_width_is_refused():
    with pytest.raises(ValueError):
        pump_charge.pulse_points([Slot(up=-1e-12, down=1e-12)], "up", 1.8)


def test_schedule_and_pairs():
    print("building the fit schedule")
    slots = pump_charge.fit_schedule()
    assert [slot.kind for slot in slots] == ["up", "down"] * 3 + ["pair"] * 3
    lead = slots[7]
    assert lead.up - lead.down == pytest.approx(300e-12)
    assert lead.down_start - lead.up_start == pytest.approx(300e-12)
    table = pump_charge.PulseTable(slots, (0.9,), (27,), np.arange(len(slots), dtype=float).reshape(1, 1, -1))
    pairs = table.pairs()
    assert [(up, down) for up, down, _, _ in pairs] == [(450e-12, 450e-12), (750e-12, 450e-12), (450e-12, 750e-12)]
    assert [float(first[0, 0]) for _, _, first, _ in pairs] == [6.0, 7.0, 8.0]


def square_current(slots, charges, leakage=1e-9, step=1e-12):
    """A current waveform whose slot k holds a rectangle of charges[k] over 200 ps, on a constant leakage."""
    stop = pump_charge.LEAD + len(slots) * pump_charge.SLOT
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time, leakage)
    for index, charge in enumerate(charges):
        begin = pump_charge.LEAD + index * pump_charge.SLOT + 2e-9
        inside = (time >= begin) & (time < begin + 200e-12)
        current[inside] += charge / 200e-12
    return time, current


@pytest.mark.parametrize("charges", [(30e-15, -50e-15), (-50e-15, 30e-15)])
def test_slot_charges_known_answer(charges):
    print(f"slot charges {charges}")
    slots = [Slot(up=300e-12), Slot(down=500e-12)]
    time, current = square_current(slots, charges)
    found = pump_charge.slot_charges(time, current, slots)
    assert found == pytest.approx(charges, abs=0.05e-15)


def test_slot_charges_refuse_short_or_garbled_waveforms():
    slots = [Slot(up=300e-12), Slot(down=500e-12)]
    time, current = square_current(slots, (30e-15, -50e-15))
    with pytest.raises(MeasureError):
        pump_charge.slot_charges(time[: len(time) // 2], current[: len(time) // 2], slots)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pump_charge.slot_charges(time, current, slots)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump_charge.read_table(tmp_path, pump_charge.fit_schedule())


def static_currents(control, temperature):
    return 100e-6 + 10e-6 * (control - 0.9) - 0.05e-6 * (temperature - 27), 98e-6 - 5e-6 * (control - 0.9)


def synthetic_table(late_up, late_down, slots=None):
    """Charges of a pump whose pulses fall short of the static currents by the given onset times."""
    slots = slots or pump_charge.fit_schedule()
    held, temperatures = (0.6, 0.9, 1.2), (-40, 27, 105)
    charges = np.zeros((len(temperatures), len(held), len(slots)))
    for t_index, temperature in enumerate(temperatures):
        for h_index, level in enumerate(held):
            source, sink = static_currents(level, temperature)
            for index, slot in enumerate(slots):
                up = source * (slot.up - late_up) if slot.up else 0.0
                down = sink * (slot.down - late_down) if slot.down else 0.0
                charges[t_index, h_index, index] = up - down
    return pump_charge.PulseTable(slots, held, temperatures, charges)


@pytest.mark.parametrize("late", [(20e-12, 8e-12), (8e-12, 20e-12)])
def test_onsets_recover_a_known_pump(late):
    print(f"onsets {late}")
    table = synthetic_table(*late)
    controls, temperatures, up, down = pump_charge.onsets(table, static_currents)
    assert len(controls) == len(temperatures) == 9
    assert up == pytest.approx([late[0]] * 9, abs=1e-16)
    assert down == pytest.approx([late[1]] * 9, abs=1e-16)
    errors = pump_charge.pair_errors(table, static_currents, lambda control, temperature: late)
    assert np.max(np.abs(errors)) < 1e-20
    shifted = pump_charge.pair_errors(table, static_currents, lambda control, temperature: (late[0] + 10e-12, late[1]))
    assert np.max(np.abs(shifted)) == pytest.approx(static_currents(0.6, -40)[0] * 10e-12, rel=0.05)


def test_onsets_need_two_widths_and_positive_currents():
    table = synthetic_table(20e-12, 8e-12)
    with pytest.raises(MeasureError):
        pump_charge.onsets(table, static_currents, shortest=800e-12)
    with pytest.raises(MeasureError):
        pump_charge.onsets(table, lambda control, temperature: (-1e-6, 1e-4))


def write_wrdata(path, time, *signals):
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]))


def test_train_charges_read_both_outputs(tmp_path):
    print("train charges from files")
    slots = [Slot(up=300e-12), Slot(down=500e-12)]
    time, moving = square_current(slots, (20e-15, -45e-15))
    _, held = square_current(slots, (30e-15, -50e-15))
    for temperature in (-40, 105):
        write_wrdata(tmp_path / f"train_{pump_charge.label_of(temperature)}.txt", time, moving, held, np.full_like(time, 0.9))
    into_filter, into_held = pump_charge.train_charges(tmp_path, slots, (-40, 105))
    assert into_filter.shape == into_held.shape == (2, 2)
    assert into_filter[1] == pytest.approx([20e-15, -45e-15], abs=0.05e-15)
    assert into_held[0] == pytest.approx([30e-15, -50e-15], abs=0.05e-15)
    with pytest.raises(MeasureError):
        pump_charge.train_charges(tmp_path, slots, (-40, 27))


def test_train_deck_senses_the_filter_and_holds_a_twin():
    text = pump_charge.train_deck(".include cells", 1.8, pump_charge.train_schedule(), temperatures=(27,))
    assert "vsense out control dc 0" in text and "xlpf control 0 lpf" in text
    assert "vheld held 0 dc 0.8800" in text
    assert "wrdata train_27.txt i(vsense) i(vheld) v(control)" in text


def test_pump_parameters_carry_the_pulse_fit():
    pump = fit.Pump(np.array([[100e-6, 0, 0]] + [[0, 0, 0]] * 3), np.array([[100e-6, 0, 0]] + [[0, 0, 0]] * 3))
    pump.onset_up = np.array([[20e-12, 0, 0], [0, 0, 0], [0, 0, 0]])
    text = pump.parameters()
    assert "onset_up_0_0=2.000000000e-11" in text and "onset_down_2_2=0.000000000e+00" in text
    assert "period=8.000000e-09" in text
    assert pump.onsets(0.9, 27)[0] == pytest.approx(20e-12)
