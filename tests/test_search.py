"""The bench's band search against the logic's binary search, on a made-up tank."""

import math

import pytest

from pllbench import bench
from pllbench.oscillator import PLAN_BAND, TARGET_HZ, Oscillator


class Tank(Oscillator):
    """A tank of 1 nH whose bank adds 22 fF a code, with no simulation behind it."""

    def __init__(self, shift):
        self.temperature = 27
        self.shift = shift
        self.points = 0

    def frequencies(self, points, label, stop_ns=None):
        self.points += len(points)
        return [1 / (2 * math.pi * math.sqrt(1e-9 * (0.95e-12 + 22e-15 * band + self.shift))) for band, *_ in points]


def binary_search(tank):
    code = 0
    for bit in reversed(range(5)):
        if tank.frequencies([(code | 1 << bit, 0.9, 0, 3, 27)], "search")[0] > TARGET_HZ:
            code |= 1 << bit
    candidates = [code] + ([code + 1] if code < 31 else [])
    return min(candidates, key=lambda band: abs(tank.frequencies([(band, 0.9, 0, 3, 27)], "search")[0] - TARGET_HZ))


@pytest.mark.parametrize("shift", [step * 1e-14 for step in range(-40, 40, 3)])
def test_search_keeps_the_band_of_the_binary_search(shift):
    assert Tank(shift).search() == binary_search(Tank(shift))


def crossing_at(band):
    """The shift that puts 4.0 GHz at this fractional band code."""
    return 1 / ((2 * math.pi * TARGET_HZ) ** 2 * 1e-9) - 0.95e-12 - 22e-15 * band


def test_search_ends_on_a_band_near_the_target():
    # this tank crosses 4.0 GHz nine bands from the plan's band, so the window widens twice
    tank = Tank(crossing_at(PLAN_BAND + 9.4))
    band = tank.search()
    assert tank.points == 13
    assert abs(tank.frequencies([(band, 0.9, 0, 3, 27)], "check")[0] - TARGET_HZ) < 20e6


def test_search_reads_five_bands_when_the_plan_holds():
    tank = Tank(crossing_at(PLAN_BAND + 0.4))
    assert tank.search() in (PLAN_BAND, PLAN_BAND + 1)
    assert tank.points == 5


class Varactor(Oscillator):
    """Band 20 at 4.0 GHz at 0.95 V with 165 MHz/V there; other bands 20 MHz a code away."""

    def __init__(self):
        self.temperature = 27

    def frequencies(self, points, label, stop_ns=None):
        return [4.0e9 - 20e6 * (band - 20) + 165e6 * (control - 0.95) - 30e6 * (control - 0.95) ** 2
                for band, control, *_ in points]


@pytest.mark.parametrize("controls", [(0.6, 0.9, 1.2), tuple(0.35 + 0.1375 * index for index in range(9))])
def test_preset_finds_the_control_and_gain_for_4_ghz(controls):
    band, control, gain, sweep = bench.preset(Varactor(), controls)
    assert band == 20
    assert control == pytest.approx(0.95, abs=1e-4)
    assert gain == pytest.approx(165e6, rel=1e-3)
    assert [point for point, _ in sweep] == list(controls)
