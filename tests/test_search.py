"""The bench's band search against the logic's binary search, on a made-up tank."""

import math

import pytest

from pllbench import bench


class Tank(bench.Oscillator):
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
        if tank.frequencies([(code | 1 << bit, 0.9, 0, 3, 27)], "search")[0] > bench.TARGET_HZ:
            code |= 1 << bit
    candidates = [code] + ([code + 1] if code < 31 else [])
    return min(candidates, key=lambda band: abs(tank.frequencies([(band, 0.9, 0, 3, 27)], "search")[0] - bench.TARGET_HZ))


@pytest.mark.parametrize("shift", [step * 1e-14 for step in range(-40, 40, 3)])
def test_search_keeps_the_band_of_the_binary_search(shift):
    assert Tank(shift).search() == binary_search(Tank(shift))


def test_search_ends_on_a_band_near_the_target():
    tank = Tank(0.0)
    band = tank.search()
    assert abs(tank.frequencies([(band, 0.9, 0, 3, 27)], "check")[0] - bench.TARGET_HZ) < 20e6
    assert tank.points <= 12
