"""Known answers for the linear loop."""

import math

import numpy as np
import pytest

from pllbench import linear

VCOMP_HZ = [10e3, 100e3, 1e6, 10e6]
VCOMP_VOLTS = [545e-9, 260e-9, 183e-9, 15.5e-9]


def planned():
    return linear.Loop(100e-6, 150e6, 29e3, 20e-12, 0.1e-12 + 1.13e-12)


def test_plan_hand_figure():
    loop = planned()
    assert loop.total_delay_s == pytest.approx(4e-9)
    assert loop.unity_gain_hz() == pytest.approx(1.910e6, rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(57.11, abs=0.05)
    assert loop.f3db_hz() / loop.unity_gain_hz() == pytest.approx(1.69, abs=0.01)


def test_hold_is_half_a_reference_period():
    without = linear.Loop(100e-6, 150e6, 29e3, 20e-12, 1.23e-12, zero_order_hold=False)
    assert without.phase_margin_deg() == pytest.approx(59.86, abs=0.05)
    explicit = linear.Loop(100e-6, 150e6, 29e3, 20e-12, 1.23e-12, delay_s=4e-9, zero_order_hold=False)
    assert explicit.phase_margin_deg() == pytest.approx(planned().phase_margin_deg(), abs=1e-9)
    # the delay costs 360 f tau degrees at the crossover and leaves its frequency alone
    later = linear.Loop(100e-6, 150e6, 29e3, 20e-12, 1.23e-12, delay_s=1e-9)
    assert later.unity_gain_hz() == pytest.approx(planned().unity_gain_hz(), rel=1e-9)
    step = planned().phase_margin_deg() - later.phase_margin_deg()
    assert step == pytest.approx(360 * later.unity_gain_hz() * 1e-9, rel=1e-6)


def test_second_order_limit():
    # with C2 negligible and no delay, |G| = 1 solves w^4 = K^2 (1 + (w R C1)^2)
    icp, kvco, r1, c1 = 100e-6, 150e6, 29e3, 20e-12
    loop = linear.Loop(icp, kvco, r1, c1, 1e-20, zero_order_hold=False)
    gain = icp * kvco / (32 * c1)
    tau = r1 * c1
    square = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    omega = math.sqrt(square)
    assert loop.unity_gain_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-3)


def test_open_loop_magnitude_and_sign():
    loop = linear.Loop(100e-6, 150e6, 29e3, 20e-12, 1.23e-12, zero_order_hold=False)
    # far below the zero the loop is a double integrator: -180 degrees, Icp Kvco / (N C w^2)
    value = loop.open_loop(1e3)
    omega = 2 * math.pi * 1e3
    assert abs(value) == pytest.approx(100e-6 * 150e6 / (32 * 21.23e-12 * omega ** 2), rel=1e-3)
    assert value.real < 0 and abs(value.imag) < 0.01 * abs(value.real)


def test_transfers_split_the_phase():
    loop = planned()
    frequencies = np.logspace(3, 9, 61)
    total = loop.closed_loop(frequencies) / loop.divide + loop.vco_transfer(frequencies)
    assert np.allclose(total, 1)
    assert abs(loop.closed_loop(1e3)) == pytest.approx(32, rel=1e-4)
    assert abs(loop.closed_loop(1e9)) < 0.01
    assert abs(loop.vco_transfer(1e3)) < 1e-4
    assert abs(loop.vco_transfer(1e9)) == pytest.approx(1, abs=1e-3)


def test_f3db_against_a_scan():
    loop = planned()
    frequencies = np.logspace(5, 8, 300001)
    relative = np.abs(loop.closed_loop(frequencies)) / 32
    first = frequencies[np.nonzero(relative < 1 / math.sqrt(2))[0][0]]
    assert loop.f3db_hz() == pytest.approx(first, rel=1e-4)


def test_bad_loop_values_fail():
    with pytest.raises(ValueError):
        linear.Loop(0, 150e6, 29e3, 20e-12, 1.23e-12)
    with pytest.raises(ValueError):
        linear.Loop(100e-6, 150e6, 29e3, math.nan, 1.23e-12)
    with pytest.raises(ValueError):
        linear.Loop(100e-6, 150e6, 29e3, 20e-12, 1.23e-12, delay_s=-1e-9)


def test_jitter_of_a_flat_density():
    # -100 dBc/Hz from 1 to 10 MHz: 2e-10 * 9e6 rad^2, 42.4 mrad, 3.376 ps at 2.0 GHz
    assert linear.jitter_ps([1e6, 10e6], [-100, -100], 2e9, band=(1e6, 10e6)) == pytest.approx(3.376, rel=1e-3)
    assert linear.jitter_ps([1e6, 10e6], [2e-10, 2e-10], 2e9, (1e6, 10e6), "rad2/Hz") == pytest.approx(3.376, rel=1e-3)
    # twice the carrier halves the jitter
    assert linear.jitter_ps([1e6, 10e6], [-100, -100], 4e9, band=(1e6, 10e6)) == pytest.approx(1.688, rel=1e-3)


def test_jitter_of_a_sloped_density():
    # -20 dB/decade from -80 dBc/Hz at 10 kHz: S = 2e-8 (1e4 / f)^2, integral 2e-8 * 1e4 * (1 - 1e-3)
    variance = 2e-8 * 1e4 * (1 - 1e-3)
    expected = math.sqrt(variance) / (2 * math.pi * 2e9) * 1e12
    assert linear.jitter_ps([1e4, 1e7], [-80, -140], 2e9, band=(1e4, 1e7)) == pytest.approx(expected, rel=1e-3)


def test_jitter_bad_inputs_fail():
    with pytest.raises(ValueError):
        linear.jitter_ps([1e6], [-100], 2e9)
    with pytest.raises(ValueError):
        linear.jitter_ps([1e6, 1e7], [-100, math.nan], 2e9)
    with pytest.raises(ValueError):
        linear.jitter_ps([1e7, 1e6], [-100, -100], 2e9)
    with pytest.raises(ValueError):
        linear.jitter_ps([1e6, 1e7], [-100, -100], 2e9, unit="dBm")
    with pytest.raises(ValueError):
        linear.jitter_ps([1e6, 1e7], [-100, -100], 2e9, band=(1e7, 1e6))


def test_fm_jitter_outside_a_narrow_loop():
    # a 1 kHz loop leaves the band unshaped: S = (K v / f)^2 / 4 at the output, integral (K v)^2 / 4 (1/f1 - 1/f2)
    narrow = linear.Loop(1e-9, 150e6, 29e3, 20e-12, 1.23e-12)
    volts, gain = 100e-9, 0.5e9
    variance = (gain * volts) ** 2 / 4 * (1 / 1e6 - 1 / 40e6)
    expected = math.sqrt(variance) / (2 * math.pi * 2e9) * 1e12
    answer = linear.fm_jitter_ps([1e3, 1e9], [volts, volts], gain, narrow, band=(1e6, 40e6))
    assert answer == pytest.approx(expected, rel=2e-3)


def test_fm_jitter_review_case():
    loop = linear.Loop(102e-6, 162e6, 29e3, 20e-12, 1.23e-12)
    answer = linear.fm_jitter_ps(VCOMP_HZ, VCOMP_VOLTS, 0.5e9, loop)
    print(f"vcomp path: {answer:.3f} ps rms at 2.0 GHz")
    assert answer == pytest.approx(2.223, abs=0.01)
    assert linear.fm_jitter_ps(VCOMP_HZ, VCOMP_VOLTS, -0.5e9, loop) == pytest.approx(answer)
    # a tenth of the noise is a tenth of the jitter
    quiet = linear.fm_jitter_ps(VCOMP_HZ, [value / 10 for value in VCOMP_VOLTS], 0.5e9, loop)
    assert quiet == pytest.approx(answer / 10, rel=1e-6)


def test_fm_jitter_bad_inputs_fail():
    loop = planned()
    with pytest.raises(ValueError):
        linear.fm_jitter_ps(VCOMP_HZ, VCOMP_VOLTS[:3], 0.5e9, loop)
    with pytest.raises(ValueError):
        linear.fm_jitter_ps(VCOMP_HZ, [545e-9, 0, 183e-9, 15.5e-9], 0.5e9, loop)
    with pytest.raises(ValueError):
        linear.fm_jitter_ps(VCOMP_HZ, VCOMP_VOLTS, 0.0, loop)
