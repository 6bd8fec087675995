"""Known answers for the preset bench."""

import math

import numpy as np
import pytest

from pllbench import fit, preset
from pllbench.measure import MeasureError
from pllbench.oscillator import PLAN_BAND, TARGET_HZ, Oscillator


class Varactor(Oscillator):
    """Band 13 at 4.0 GHz at `crossing` volts with `gain` Hz/V there, bent by `bend` Hz/V^2; 19 MHz a band."""

    def __init__(self, crossing=0.87, gain=164e6, bend=-40e6):
        self.temperature = 27
        self.crossing, self.gain, self.bend = crossing, gain, bend
        self.pairs = []

    def frequencies(self, points, label, stop_ns=None):
        if label.startswith("kvco"):
            self.pairs.append([control for _, control, *_ in points])
        return [TARGET_HZ - 19e6 * (band - 13) + self.gain * (control - self.crossing) + self.bend * (control - self.crossing) ** 2
                for band, control, *_ in points]


def constant_pump(up, down):
    def table(value):
        coefficients = np.zeros((4, 3))
        coefficients[0][0] = value
        return coefficients
    return fit.Pump(table(up), table(down))


def planned_filter(temperature_term=0.0):
    return fit.Filter((29e3, temperature_term, 0.0), 20e-12, 0.1e-12, 1.13e-12)


def test_first_centre_from_the_plan_gain():
    print("a band 15 MHz above 4.0 GHz at 0.9 V puts the first pair 0.1 V lower")
    assert preset.first_centre(4.015e9) == pytest.approx(0.8, abs=1e-9)
    assert preset.first_centre(3.985e9) == pytest.approx(1.0, abs=1e-9)
    # far off the plan, the pair still fits inside the control range
    assert preset.first_centre(3.5e9) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("reading", [math.nan, 0.0, -4e9])
def test_first_centre_refuses_a_garbled_reading(reading):
    with pytest.raises(MeasureError):
        preset.first_centre(reading)


def test_pair_gives_the_crossing_and_gain_of_a_straight_tank():
    print("4.0 GHz at 0.87 V and 160 MHz/V, read from a pair about 0.9 V")
    tank = lambda control: TARGET_HZ + 160e6 * (control - 0.87)
    control, gain = preset.pair_preset(0.9, tank(0.85), tank(0.95))
    assert control == pytest.approx(0.87, abs=1e-9)
    assert gain == pytest.approx(160e6, rel=1e-9)


def test_pair_refuses_a_falling_tank():
    print("the pair in the wrong order reads a negative gain, which must fail")
    with pytest.raises(MeasureError):
        preset.pair_preset(0.9, 4.008e9, 3.992e9)


@pytest.mark.parametrize("low, high", [(math.nan, 4.0e9), (4.0e9, 0.0), (3.0e9, 3.01e9)])
def test_pair_refuses_garbled_or_unreachable_readings(low, high):
    with pytest.raises(MeasureError):
        preset.pair_preset(0.9, low, high)


def test_search_readings_hold_the_searched_band():
    tank = Varactor()
    band, readings = tank.search_readings()
    assert band == PLAN_BAND == 13
    assert readings[band] == pytest.approx(TARGET_HZ + 164e6 * 0.03 - 40e6 * 0.03 ** 2)
    assert tank.search() == band


def test_preset_is_read_from_one_pair_near_the_plan():
    print("a tank near the plan: one pair, the preset and the gain at it")
    tank = Varactor()
    band, readings = tank.search_readings()
    control, gain, centre = preset.find_preset(tank, band, preset.first_centre(readings[band]))
    assert len(tank.pairs) == 1
    # the pair's chord misses the bend by bend * step^2 / gain, 0.6 mV here
    assert control == pytest.approx(0.87, abs=1e-3)
    assert abs(centre - control) <= preset.PRESET_TOLERANCE
    # the gain at the preset itself, within the bend over the pair's offset
    assert gain == pytest.approx(164e6 + 2 * -40e6 * (centre - 0.87), rel=1e-6)


def test_a_far_preset_is_read_again():
    print("a tank of half the plan's gain at 0.9 V: the second pair is centred on the first one's preset")
    tank = Varactor(crossing=0.7, gain=75e6, bend=0.0)
    control, gain, centre = preset.find_preset(tank, 13, preset.first_centre(tank.frequencies([(13, 0.9)], "search")[0]))
    assert len(tank.pairs) == 2
    assert control == pytest.approx(0.7, abs=1e-9) and gain == pytest.approx(75e6, rel=1e-9)
    assert tank.pairs[1] == pytest.approx([0.65, 0.75], abs=1e-9)


def test_a_preset_that_never_settles_fails():
    tank = Varactor(crossing=0.5, gain=40e6, bend=400e6)
    with pytest.raises(MeasureError):
        preset.find_preset(tank, 13, 1.2)
    assert len(tank.pairs) == preset.PAIRS


def test_linear_loop_is_the_plan_hand_figure():
    print("100 uA, 150 MHz/V, 29 kOhm, 20 pF and 1.23 pF give 1.910 MHz and 57.11 degrees")
    delays = fit.Delays(0.0, 0.0, 0.0, 0.0, 0.0)
    # the mean of the two currents, not either alone
    loop = fit.linear_loop(constant_pump(110e-6, 90e-6), planned_filter(), delays, 0.9, 27, 150e6)
    assert loop.icp_a == pytest.approx(100e-6)
    assert loop.c2_f == pytest.approx(1.23e-12)
    assert loop.unity_gain_hz() == pytest.approx(1.910e6, rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(57.11, abs=0.05)


def test_linear_loop_takes_the_delays_and_the_resistance_at_its_temperature():
    pump = constant_pump(100e-6, 100e-6)
    plain = fit.linear_loop(pump, planned_filter(), fit.Delays(0.0, 0.0, 0.0, 0.0, 0.0), 0.9, 27, 150e6)
    delayed = fit.linear_loop(pump, planned_filter(), fit.Delays(0.2e-9, 5e-9, 1e-9, 0.6e-9, 1e-9), 0.9, 27, 150e6)
    assert delayed.total_delay_s == pytest.approx(4.8e-9)
    expected = 360 * plain.unity_gain_hz() * 0.8e-9
    assert plain.phase_margin_deg() - delayed.phase_margin_deg() == pytest.approx(expected, rel=1e-6)
    hot = fit.linear_loop(pump, planned_filter(1e-3), fit.Delays(0.0, 0.0, 0.0, 0.0, 0.0), 0.9, 77, 150e6)
    assert hot.r1_ohm == pytest.approx(29e3 * 1.05)


def test_a_quarter_of_the_pump_falls_below_the_floor():
    print("the pump-mirror fault's current: the bandwidth falls below 1.3 MHz, and half of it is not a quarter")
    delays = fit.Delays(0.2e-9, 0.2e-9, 0.5e-9, 0.6e-9, 0.3e-9)
    full = fit.linear_loop(constant_pump(100e-6, 100e-6), planned_filter(), delays, 0.9, 27, 164e6).unity_gain_hz()
    half = fit.linear_loop(constant_pump(50e-6, 50e-6), planned_filter(), delays, 0.9, 27, 164e6).unity_gain_hz()
    quarter = fit.linear_loop(constant_pump(28e-6, 28e-6), planned_filter(), delays, 0.9, 27, 164e6).unity_gain_hz()
    assert full > 1.9e6
    assert quarter < 0.8e6 < half < 1.3e6


def test_linear_loop_refuses_a_pump_of_the_wrong_sign():
    with pytest.raises(ValueError):
        fit.linear_loop(constant_pump(-100e-6, -100e-6), planned_filter(), fit.Delays(0.0, 0.0, 0.0, 0.0, 0.0), 0.9, 27, 150e6)
    with pytest.raises(ValueError):
        fit.linear_loop(constant_pump(100e-6, 100e-6), planned_filter(), fit.Delays(0.0, 0.0, 0.0, 0.0, 0.0), 0.9, 27, math.nan)
