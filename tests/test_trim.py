"""Known answers for the trim bench's measurements."""

import math

import numpy as np
import pytest

from pllbench import measure, trim
from pllbench.spice import ROOT, SimulationError


def test_noise_at_a_power_law():
    frequencies = np.logspace(3, 8, 101)
    density = 1e-6 * (frequencies / 1e3) ** -0.5
    values = trim.noise_at(frequencies, density)
    expected = [1e-6 * (point / 1e3) ** -0.5 for point in trim.NOISE_POINTS]
    assert values == pytest.approx(expected, rel=1e-6)
    # a spectrum half as large must not pass for this one
    assert trim.noise_at(frequencies, density / 2)[2] == pytest.approx(expected[2] / 2, rel=1e-6)


def test_noise_at_needs_the_whole_band():
    frequencies = np.logspace(4.5, 8, 50)
    with pytest.raises(measure.MeasureError):
        trim.noise_at(frequencies, np.ones(50) * 1e-8)


@pytest.mark.parametrize("density", [np.array([1e-8, math.nan, 1e-8]), np.array([1e-8, 0.0, 1e-8]), np.array([1e-8, 1e-8])])
def test_noise_at_refuses_garbled_spectra(density):
    with pytest.raises(measure.MeasureError):
        trim.noise_at(np.array([1e3, 1e5, 1e8]), density)


def test_noise_spectrum_file_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "noise.txt", 1)


def test_gain_sign_and_size():
    # vcomp up by 10 mV lowers the tank by 5 MHz: -0.25 MHz/mV
    assert trim.gain_hz_per_volt(4002.5e6, 3997.5e6, 0.01) == pytest.approx(-0.25e9)
    # the readings in the other order give the other sign
    assert trim.gain_hz_per_volt(3997.5e6, 4002.5e6, 0.01) == pytest.approx(0.25e9)


@pytest.mark.parametrize("low, high, offset", [(0.0, 4e9, 0.01), (4e9, math.nan, 0.01), (4e9, 4e9, 0.0)])
def test_gain_refuses_bad_readings(low, high, offset):
    with pytest.raises(measure.MeasureError):
        trim.gain_hz_per_volt(low, high, offset)


def test_offset_vco_puts_the_source_between_comp_bias_and_the_bank():
    text = trim.offset_vco((ROOT / "analog" / "vco.spice").read_text(), -0.01)
    lines = [line.split() for line in text.split("\n")]
    bias = next(line for line in lines if line and line[0].lower() == "xcompbias")
    bank = next(line for line in lines if line and line[0].lower() == "xbank")
    source = next(line for line in lines if line and line[0].lower() == "voffset")
    assert bias[1] == "vcompsource" and "vcomp" in bank
    assert source[1:3] == ["vcomp", "vcompsource"] and float(source[-1]) == pytest.approx(-0.01)


def test_offset_vco_needs_the_comp_bias_instance():
    with pytest.raises(SimulationError):
        trim.offset_vco("* VCO\n.subckt vco outp outn\n.ends vco\n", 0.01)


def test_trim_figures_of_a_centred_slope():
    # code 0 drifts -45 MHz hot minus cold, code 15 +70 MHz: 7.67 MHz a code, zero near code 5.9
    code, failed, predicted, per_code, drift = trim.trim_figures(4040e6, 3995e6, 3980e6, 4050e6)
    assert (code, failed) == (6, False)
    assert per_code == pytest.approx(115e6 / 15, abs=0.01e6)
    assert drift == pytest.approx(-45e6)
    assert abs(predicted) < 2e6


def test_trim_figures_with_the_sign_reversed():
    # slope codes that add to the tank's own drift clamp the trim at code 0, where -45 MHz fails it
    code, failed, predicted, per_code, drift = trim.trim_figures(4040e6, 3995e6, 4100e6, 3940e6)
    assert failed and per_code == pytest.approx(-115e6 / 15, abs=0.01e6)
    assert predicted == pytest.approx(-45e6, abs=0.1e6) and drift == pytest.approx(-45e6)


def test_noise_deck_feeds_comp_bias_from_the_bias_block():
    text = trim.noise_deck("* models", 1.8)
    assert "xloadibias_comp" not in text and "xloadibias_vco" in text
    assert "vsupply vdd 0 dc {vdd} ac 0" in text and ".options sparse" in text
    assert "xcomp vcomp s0 s1 s2 s3 ibias_comp vdd 0 comp_bias" in text
