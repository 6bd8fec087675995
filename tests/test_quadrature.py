"""Known answers for the I/Q skew measurement."""

import numpy as np
import pytest

from pllbench import decks, measure, quadrature

PERIOD = 500e-12
VDD = 1.8


def clock(time, delay, duty=0.5, edge=40e-12):
    """A trapezoid clock of PERIOD whose rising edge crosses VDD / 2 at delay plus whole periods."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((duty * PERIOD + edge - phase) / edge, 0, 1)
    return VDD * np.minimum(rise, fall)


def pair(skew, duty_q=0.5, count=30, step=1e-12):
    time = np.arange(0, count * PERIOD, step)
    return time, clock(time, 37e-12), clock(time, 37e-12 + PERIOD / 4 + skew, duty_q)


def test_late_q_reads_positive():
    time, clock_i, clock_q = pair(3e-12)
    figures = quadrature.quadrature(time, clock_i, clock_q, VDD / 2)
    assert figures["skew_s"] == pytest.approx(3e-12, abs=0.02e-12)
    assert figures["period_s"] == pytest.approx(PERIOD, rel=1e-6)
    assert figures["phase_deg"] == pytest.approx(90 + 360 * 3e-12 / PERIOD, abs=0.02)
    assert figures["duty_q"] == pytest.approx(0.5, abs=1e-4)


def test_early_q_reads_negative():
    time, clock_i, clock_q = pair(-1.5e-12)
    assert quadrature.quadrature(time, clock_i, clock_q, VDD / 2)["skew_s"] == pytest.approx(-1.5e-12, abs=0.02e-12)


def test_swapped_clocks_flip_the_sign():
    time, clock_i, clock_q = pair(3e-12)
    figures = quadrature.quadrature(time, clock_q, clock_i, VDD / 2)
    assert figures["skew_s"] == pytest.approx(-3e-12, abs=0.02e-12)
    assert figures["phase_deg"] == pytest.approx(270 - 360 * 3e-12 / PERIOD, abs=0.02)


def test_duty_cycles_are_read_apart():
    time, clock_i, clock_q = pair(0.0, duty_q=0.45)
    figures = quadrature.quadrature(time, clock_i, clock_q, VDD / 2)
    assert figures["duty_q"] == pytest.approx(0.45, abs=1e-4)
    assert figures["duty_i"] == pytest.approx(0.5, abs=1e-4)
    # a lower duty moves the falling edge only, so the skew stays
    assert figures["skew_s"] == pytest.approx(0.0, abs=0.02e-12)


def test_window_reads_only_its_edges():
    time, clock_i, clock_q = pair(0.0, count=40)
    # Q slips 10 ps late over the second half of the run
    late = time > 20 * PERIOD
    clock_q[late] = clock(time[late], 37e-12 + PERIOD / 4 + 10e-12)
    early = quadrature.quadrature(time, clock_i, clock_q, VDD / 2, 1e-9, 9e-9)
    settled = quadrature.quadrature(time, clock_i, clock_q, VDD / 2, 11e-9, 19e-9)
    assert early["skew_s"] == pytest.approx(0.0, abs=0.02e-12)
    assert settled["skew_s"] == pytest.approx(10e-12, abs=0.02e-12)


def test_q_at_half_the_rate_fails():
    time, clock_i, _ = pair(0.0)
    slow = VDD * (np.mod(time, 2 * PERIOD) < PERIOD)
    with pytest.raises(measure.MeasureError):
        quadrature.quadrature(time, clock_i, slow, VDD / 2)


def test_flat_q_fails():
    time, clock_i, _ = pair(0.0)
    with pytest.raises(measure.MeasureError):
        quadrature.quadrature(time, clock_i, np.full_like(time, VDD), VDD / 2)


def test_short_window_fails():
    time, clock_i, clock_q = pair(0.0)
    with pytest.raises(measure.MeasureError):
        quadrature.quadrature(time, clock_i, clock_q, VDD / 2, 0.0, 2e-9)


def test_file_round_trip(tmp_path):
    time, clock_i, clock_q = pair(2e-12, step=2e-12)
    path = tmp_path / "quadrature.txt"
    np.savetxt(path, np.column_stack([time, clock_i, time, clock_q]))
    read = measure.read_wrdata(path, 2)
    assert quadrature.quadrature(*read, VDD / 2)["skew_s"] == pytest.approx(2e-12, abs=0.05e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "quadrature.txt", 2)


@pytest.mark.parametrize("text", ["", "time clk2g\nnot numbers\n", "0 0 0\n1e-12 0 1e-12\n", "0 0 0 0\n1e-12 nan 1e-12 0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "quadrature.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_deck_loads_both_buffers_alike():
    text = quadrature.quadrature_deck(".include cells.spice", decks.code_levels(13, 4, 0, 3), 27, 60)
    assert "xbuf ip in clk2g clkdiv ibias_buf vdd 0 cml2cmos" in text
    assert "xbufq qp qn clk2g_q clkdiv_q ibias_bufq vdd 0 cml2cmos" in text
    assert "xd16 clkdiv fb vdd 0 tspc_div16" in text and "xd16q clkdiv_q fb_q vdd 0 tspc_div16" in text
    assert "cphy clk2g 0 100f" in text and "cphyq clk2g_q 0 100f" in text
    assert "wrdata quadrature.txt v(clk2g) v(clk2g_q)" in text
