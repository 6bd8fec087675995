"""Known answers for the oscillator's ISF and phase noise."""

import math
from pathlib import Path

import numpy as np
import pytest

from pllbench import isf
from pllbench.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "isf"
CARRIER = 4.0e9
PERIOD = 1 / CARRIER
STEP = 0.5e-12


def tank(phases_at, stop, amplitude=1.2, drift=None):
    """A tank voltage A cos(w t + phi(t)) on a fine time axis, phi stepping by each (time, step) of phases_at and
    gaining 2 pi drift(t), drift being a function of time in cycles."""
    time = np.arange(0, stop, STEP)
    phase = 2 * math.pi * drift(time) if drift else np.zeros_like(time)
    for moment, step in phases_at:
        phase += np.where(time >= moment, step, 0.0)
    return time, amplitude * np.cos(2 * math.pi * CARRIER * time + phase)


def kicked_tank(share=0.01, count=12, drift=None, first=2e-9, spacing=1.5e-9):
    """Kicks placed on a tank whose phase steps by -share sin(theta) at each, as an ideal LC tank's would, theta
    being the kick's phase on the kicked tank. Each kick lies a share of a period after the rising crossing before
    its slot, as kick_fractions places it."""
    slots = first + spacing * np.arange(count)
    time, reference = tank([], slots[-1] + spacing)
    fractions = isf.kick_fractions(count, 5)
    rising = isf.measure.crossings(time, reference, 0.0)
    kicks = np.array([rising[rising <= slot][-1] + fraction * PERIOD for slot, fraction in zip(slots, fractions)])
    kicks = np.where(kicks < slots + isf.GUARD_NS * 1e-9, kicks + PERIOD, kicks)
    targets = (1.5 * math.pi + 2 * math.pi * fractions) % (2 * math.pi)
    steps = []
    for target in targets:
        steps.append(-share * math.sin(target + sum(steps)))
    steps = np.array(steps)
    _, kicked = tank(list(zip(kicks, steps)), slots[-1] + spacing, drift=drift)
    return time, reference, kicked, slots, kicks, targets, steps


def test_spice_numbers():
    assert isf.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert isf.spice_number("20f") == pytest.approx(20e-15)
    assert isf.spice_number("2meg") == pytest.approx(2e6)
    assert isf.spice_number("1.1424") == pytest.approx(1.1424)
    with pytest.raises(MeasureError):
        isf.spice_number("ten")


def test_coil_q_and_tank():
    resistors, inductance = isf.coil_elements((CASES / "coil.spice").read_text())
    assert inductance == pytest.approx(1e-9)
    typical = isf.coil_figures(resistors, inductance, 4e9, 27)
    assert typical["q"] == pytest.approx(11.0, abs=0.05)
    # the loss rises 0.4 %/K, so Q falls by 1 + 0.004 * 78 at 105 C
    hot = isf.coil_figures(resistors, inductance, 4e9, 105)
    assert hot["q"] == pytest.approx(typical["q"] / 1.312, rel=1e-9)
    assert typical["conductance_s"] == pytest.approx(1 / (typical["resistance_ohm"] * (1 + typical["q"] ** 2)), rel=1e-12)
    capacitance = isf.tank_capacitance(4e9, 1e-9, 11.0)
    assert capacitance == pytest.approx(1 / ((2 * math.pi * 4e9) ** 2 * 1e-9 * (1 + 1 / 121)), rel=1e-12)


def supplied_netlist(folder, coil):
    """A netlist of the tank's leaves, with the given coil text, as signoff would supply it."""
    path = folder / "cells.spice"
    cells = [(isf.ROOT / "analog" / f"{name}.spice").read_text() for name in ("capbank", "varactor")]
    path.write_text("\n".join(["* The cells of bench noise", *cells, coil]))
    return path


def test_q_max_follows_the_supplied_coil(tmp_path):
    reference = {"carrier_hz": 4e9, "swing_v": 1.1}
    coil = (isf.ROOT / "analog" / "coil.spice").read_text()
    figures, q_max = isf.tank_figures(supplied_netlist(tmp_path, coil), reference, 27)
    assert figures["q"] == pytest.approx(11.0, abs=0.05)
    assert q_max == pytest.approx(isf.tank_capacitance(4e9, 1e-9, figures["q"]) * 1.1, rel=1e-12)

    # twice the loss, then twice the inductance
    lossy, lossy_q_max = isf.tank_figures(supplied_netlist(tmp_path, coil.replace(" 1.1424 ", " 2.2848 ")), reference, 27)
    assert lossy["q"] == pytest.approx(figures["q"] / 2, rel=1e-9)
    assert lossy_q_max == pytest.approx(q_max * (1 + 1 / figures["q"] ** 2) / (1 + 4 / figures["q"] ** 2), rel=1e-9)
    _, larger_q_max = isf.tank_figures(supplied_netlist(tmp_path, coil.replace(" 0.5n", " 1n")), reference, 27)
    assert larger_q_max == pytest.approx(q_max / 2, rel=0.01)


def test_a_supplied_netlist_without_a_coil_fails(tmp_path):
    with pytest.raises(MeasureError):
        isf.tank_figures(supplied_netlist(tmp_path, ""), {"carrier_hz": 4e9, "swing_v": 1.1}, 27)


def test_isf_of_an_ideal_tank_from_crossings():
    time, reference, kicked, slots, kicks, targets, steps = kicked_tank()
    times, phase = isf.phase_difference(isf.zero_crossings(time, reference), isf.zero_crossings(time, kicked), PERIOD)
    found = isf.phase_steps(times, phase, slots, slots[-1] + 1.5e-9, 0.5e-9)
    # a factor of 2 or a swapped sign is far outside this
    assert found == pytest.approx(steps, abs=2e-5)
    # each kick lands on its target phase, moved by the steps of the kicks before it
    phases = isf.kick_phases(isf.measure.crossings(time, kicked, 0.0), kicks, PERIOD)
    moved = targets + np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    assert np.angle(np.exp(1j * (phases - moved))) == pytest.approx(np.zeros(len(targets)), abs=2e-3)
    # Gamma = -sin(theta) for charge into an ideal LC tank whose voltage is A cos(theta)
    assert found / 0.01 == pytest.approx(-np.sin(phases), abs=0.02)


def free_edges(time, kicked, slots, start=0.1e-9):
    rising = isf.measure.crossings(time, kicked, 0.0)
    falling = isf.measure.crossings(time, kicked, 0.0, rising=False)
    return isf.free_running_edges(rising, falling, start, slots[0], time[-1])


def steps_against_the_quiet_stretch(time, kicked, slots, spacing=1.5e-9):
    free, drift = free_edges(time, kicked, slots)
    times, phase = isf.phase_difference(free, isf.zero_crossings(time, kicked), PERIOD)
    return isf.phase_steps(times, phase, slots, slots[-1] + spacing, 0.5e-9), drift


def test_isf_of_an_ideal_tank_against_its_own_phase_before_the_kicks():
    time, reference, kicked, slots, kicks, targets, steps = kicked_tank(first=4e-9)
    # the free-running crossings carried on from before the first slot are the unkicked tank's own
    free, drift = free_edges(time, kicked, slots)
    assert drift["drift_hz"] == pytest.approx(0.0, abs=100) and drift["bias"] < 1e-3
    edges = isf.zero_crossings(time, reference)
    edges = edges[(edges > free[0] - PERIOD / 4) & (edges < free[-1] + PERIOD / 4)]
    assert free == pytest.approx(edges, abs=1e-15)
    times, phase = isf.phase_difference(free, isf.zero_crossings(time, kicked), PERIOD)
    found = isf.phase_steps(times, phase, slots, slots[-1] + 1.5e-9, 0.5e-9)
    assert found == pytest.approx(steps, abs=2e-5)


def test_a_carrier_drift_after_the_quiet_stretch_adds_to_every_step_alike():
    offset = 50e3
    time, reference, kicked, slots, kicks, targets, steps = kicked_tank(drift=lambda t: offset * np.maximum(t - 4e-9, 0),
                                                                        first=4e-9)
    found, _ = steps_against_the_quiet_stretch(time, kicked, slots)
    # a higher carrier leads by 2 pi 50 kHz 1.5 ns = 4.7e-4 rad a slot, the first slot's window holding part of it
    assert found[1:] - steps[1:] == pytest.approx(np.full(len(steps) - 1, 2 * math.pi * offset * 1.5e-9), abs=2e-5)


def test_a_carrier_ramp_through_the_quiet_stretch_is_carried_over_the_kicks():
    # 2 kHz/ns from the start moves the carrier by 48 kHz over the kicks, 0.06 in Gamma by the last of them if a
    # straight line were carried on
    ramp = 2e12
    time, reference, kicked, slots, kicks, targets, steps = kicked_tank(drift=lambda t: ramp * t ** 2 / 2, first=20e-9,
                                                                        spacing=2e-9)
    found, drift = steps_against_the_quiet_stretch(time, kicked, slots, 2e-9)
    assert drift["drift_hz"] == pytest.approx(ramp * (time[-1] - slots[0]), rel=0.01)
    assert drift["bias"] < isf.DRIFT_BIAS_LIMIT
    assert found / 0.01 == pytest.approx(steps / 0.01, abs=0.02)


def solver_ripple(drift, cycles=2e-6):
    """A drift with a 370 MHz phase ripple of the size that the solver leaves on a quiet stretch's crossings."""
    return lambda t: drift(t) + cycles * np.sin(2 * math.pi * 370e6 * t)


def test_a_carrier_still_settling_over_the_kicks_fails():
    # settling by 1 MHz with a 40 ns time constant, twice the quiet stretch, with the solver's ripple on it
    settle = solver_ripple(lambda t: -1e6 * 40e-9 * -np.expm1(-t / 40e-9))
    time, reference, kicked, slots, *_ = kicked_tank(drift=settle, first=20e-9, spacing=2e-9)
    with pytest.raises(MeasureError, match="drift"):
        steps_against_the_quiet_stretch(time, kicked, slots, 2e-9)

    # a ramp that starts halfway through the quiet stretch
    time, reference, kicked, slots, *_ = kicked_tank(drift=lambda t: 3e12 * np.maximum(t - 12e-9, 0) ** 2 / 2,
                                                     first=20e-9, spacing=2e-9)
    with pytest.raises(MeasureError, match="drift"):
        steps_against_the_quiet_stretch(time, kicked, slots, 2e-9)


def test_the_drift_limit_follows_the_kick_share():
    assert isf.drift_limit_hz() == pytest.approx(0.02 * 0.01 / (2 * math.pi * 2e-9))
    assert isf.drift_limit_hz(0.02) == pytest.approx(2 * isf.drift_limit_hz())


def test_every_kick_corner_must_be_a_time_point():
    kicks = np.array([20.3e-9, 22.41e-9, 24.55e-9])
    shape = np.array([0.0, isf.EDGE_PS, isf.EDGE_PS + isf.FLAT_PS, 2 * isf.EDGE_PS + isf.FLAT_PS]) * 1e-12
    corners = (kicks[:, None] + shape - shape[-1] / 2).ravel()
    time = np.union1d(np.arange(0, 30e-9, 2.5e-12), corners)
    isf.checked_corners(time, kicks)
    with pytest.raises(MeasureError, match="corners"):
        isf.checked_corners(np.delete(time, np.searchsorted(time, corners[6])), kicks)
    # a time step that merely lies near a corner is not enough
    with pytest.raises(MeasureError, match="corners"):
        isf.checked_corners(np.union1d(np.arange(0, 30e-9, 2.5e-12), corners + 0.1e-12), kicks)


def test_kick_targets_spread_over_the_cycle():
    fractions = isf.kick_fractions()
    assert len(fractions) == isf.KICKS and np.all((fractions >= 0) & (fractions < 1))
    # kick 0 aims at pi / 20, a quarter period and a fortieth after the rising crossing at 3 pi / 2
    assert fractions[0] == pytest.approx(0.25 + 0.025)
    phases = np.sort((1.5 * math.pi + 2 * math.pi * fractions) % (2 * math.pi))
    assert np.diff(phases) == pytest.approx(np.full(isf.KICKS - 1, 2 * math.pi / isf.KICKS))


def test_printed_kicks_must_follow_their_slots():
    slots = np.array([60.5e-9, 62.5e-9])
    assert isf.checked_kicks([60.6e-9, 62.7e-9], slots, PERIOD) == pytest.approx([60.6e-9, 62.7e-9])
    for kicks in ([60.4e-9, 62.7e-9], [60.6e-9, 63.0e-9], [60.6e-9], [60.6e-9, math.nan]):
        with pytest.raises(MeasureError):
            isf.checked_kicks(kicks, slots, PERIOD)


def test_kick_deck_places_its_kicks_at_the_pause():
    deck = isf.kick_deck("* models", {"b0": 1}, 0.9, 27, "kicked.txt", 1.1424, 0.5e-9)
    lines = deck.splitlines()
    slots, _, stop_ns = isf.kick_slots()
    assert f".tran {isf.STEP_PS}p {stop_ns:.4f}n 0 {isf.STEP_PS}p" in lines
    alter = lines.index("alter @iisf[pwl] = kick_points")
    pause = slots[0] - isf.PAUSE_NS * 1e-9
    assert lines.index(f"stop when time > {pause:.6e}") < lines.index("run") < alter
    assert alter < lines.index("delete all") < lines.index("resume")
    # the source's corner after the pause lies before the earliest kick's first corner
    source = next(line for line in lines if line.startswith("iisf "))
    restart = float(source.split()[-2])
    assert pause < restart < slots[0] - 5e-12
    assert all(f"print kick_{index}" in lines for index in range(isf.KICKS)) and "print kick_current" in lines
    # two points of every kick's four carry the current
    assert sum(line.endswith("] = kick_current") for line in lines) == 2 * isf.KICKS
    assert f"let kick_points = vector({8 * isf.KICKS})*0" in lines and "let kick_points[0] = kick_0-5.000000e-12" in lines


def test_a_later_kicked_run_lags():
    time, reference = tank([], 6e-9)
    _, late = tank([(3e-9, -0.05)], 6e-9)
    times, phase = isf.phase_difference(isf.zero_crossings(time, reference), isf.zero_crossings(time, late), PERIOD)
    assert phase[times < 2.9e-9] == pytest.approx(0.0, abs=1e-6)
    assert phase[times > 3.1e-9] == pytest.approx(-0.05, abs=1e-5)


def test_phase_of_a_peak_and_a_rising_crossing():
    rising = np.array([0.75, 1.75, 2.75]) * PERIOD
    phases = isf.kick_phases(rising, np.array([1.0, 1.75, 2.25, 2.5]) * PERIOD, PERIOD)
    assert phases == pytest.approx([0.0, 1.5 * math.pi, 0.5 * math.pi, math.pi])


def test_cycle_profile_of_a_cosine():
    time, voltage = tank([], 5e-9)
    rising = isf.measure.crossings(time, voltage, 0.0)
    peak, trough, falling = isf.cycle_profile(time, [voltage], rising, [0.0, math.pi, 0.5 * math.pi])[0]
    assert (peak, trough, falling) == pytest.approx((1.2, -1.2, 0.0), abs=1e-4)


def ideal_isf(dc=0.0, count=360):
    phases = 2 * math.pi * np.arange(count) / count
    return phases, dc - np.sin(phases)


def test_white_phase_noise_of_an_ideal_tank():
    isf_phases, gamma = ideal_isf()
    noise_phases = 2 * math.pi * np.arange(16) / 16
    white = np.full(16, 1e-22)
    low_hz = np.logspace(3, 8, 11)
    low = np.zeros((11, 1, 16))
    low[:, 0, :] = 1e-20 * np.sqrt(1e4 / low_hz)[:, None] * (1 - np.sin(noise_phases))
    result = isf.phase_noise([1e6], isf_phases, gamma, noise_phases, white, np.sqrt(white)[None, :], low_hz, low,
                             [True], 1e-12)
    # Gamma_rms^2 = 1/2: L = 10 log10(0.5 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2)) = -121.98 dBc/Hz
    assert result["l_dbc_hz"][0] == pytest.approx(-121.984, abs=0.01)
    assert result["isf_rms"] == pytest.approx(math.sqrt(0.5), rel=1e-3)


def test_flicker_up_conversion_and_corner():
    isf_phases, gamma = ideal_isf(dc=0.2)
    noise_phases = 2 * math.pi * np.arange(16) / 16
    white = np.full(16, 1e-22)
    low_hz = np.logspace(3, 8, 11)
    # harmonic power is (0.04 + 0.5 - 0.04) * 1e-22, and the flicker's dc power 0.04 F^2 (1e4 / f) meets it at 1 MHz
    flicker = math.sqrt(1250 * 1e-22)
    low = np.zeros((11, 2, 16))
    low[:, 0, :] = flicker * np.sqrt(1e4 / low_hz)[:, None]
    low[:, 1, :] = 1e-18 * np.cos(noise_phases)
    offsets = np.array([1e4, 1e6])
    result = isf.phase_noise(offsets, isf_phases, gamma, noise_phases, white, np.sqrt(white)[None, :], low_hz, low,
                             [True, False], 1e-12)
    expected = (0.5e-22 + 0.04 * flicker ** 2 * 1e4 / offsets) / (2e-24 * (2 * math.pi * offsets) ** 2)
    assert result["l_dbc_hz"] == pytest.approx(10 * np.log10(expected), abs=0.01)
    assert result["flicker_corner_hz"] == pytest.approx(1e6, rel=0.01)
    assert result["isf_dc"] == pytest.approx(0.2, rel=1e-3)


def test_common_mode_step_adds_its_differential_current():
    differential = np.array([[1.0, -1.0, 1.0, -1.0]])
    common = np.array([[2.0, 2.0, 2.0, 2.0]])
    hold_differential = np.array([0.5, -0.5, 0.5, -0.5])
    hold_common = np.array([4.0, 4.0, 4.0, 4.0])
    # the common mode steps -2 / 4 V, which adds -0.25 and +0.25 in turn
    balanced = isf.common_mode_balanced(differential, common, hold_differential, hold_common)
    assert balanced[0] == pytest.approx([0.75, -0.75, 0.75, -0.75])


def test_raw_file_and_its_sources():
    vectors = isf.read_raw(CASES / "noise_raw.txt")
    assert vectors["frequency"] == pytest.approx([1e4, 1e6])
    sources = isf.noise_components(vectors)
    assert sorted(sources) == [("m.x1.mnfet", "1overf"), ("m.x1.mnfet", "id"), ("r.x2.rbody", "thermal")]
    assert sources["m.x1.mnfet", "1overf"] == pytest.approx([3e-9, 3e-10])


def test_paths_into_the_tank():
    assert isf.path_of("m.xvco.xcore.xpairn1.msky130_fd_pr__nfet_01v8_lvt") == "pairn1"
    assert isf.path_of("m.xvco.xcore.xtailon.msky130_fd_pr__nfet_01v8") == "tail"
    assert isf.path_of("r.xbias.xcorers.rbody") == "tail"
    assert isf.path_of("m.xvco.xvaractor.xvar0p.msky130_fd_pr__nfet_01v8_lvt") == "coupled"


def test_garbled_inputs_raise():
    time, reference, kicked, slots, *_ = kicked_tank(count=4)
    edges = isf.zero_crossings(time, reference)
    kicked_edges = isf.zero_crossings(time, kicked)

    # a lost crossing, too few crossings in a window, mismatched lengths
    with pytest.raises(MeasureError):
        isf.phase_difference(edges, np.delete(kicked_edges, 20), PERIOD)
    times, phase = isf.phase_difference(edges, kicked_edges, PERIOD)
    with pytest.raises(MeasureError):
        isf.phase_steps(times, phase, slots, slots[-1] + 1.5e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        isf.phase_steps(times, phase[:-1], slots, slots[-1] + 1.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        isf.phase_difference(edges[:3], kicked_edges[:3], PERIOD)

    # a crossing lost before the kicks, and a window too short to fit
    rising = isf.measure.crossings(time, kicked, 0.0)
    falling = isf.measure.crossings(time, kicked, 0.0, rising=False)
    with pytest.raises(MeasureError):
        isf.free_running_edges(np.delete(rising, 4), falling, 0.1e-9, slots[0], time[-1])
    with pytest.raises(MeasureError):
        isf.free_running_edges(rising, falling, slots[0] - 1.0e-9, slots[0], time[-1])

    # a NaN or a short row in the phase-noise inputs
    isf_phases, gamma = ideal_isf()
    noise_phases = 2 * math.pi * np.arange(8) / 8
    white = np.full(8, 1e-22)
    low_hz = np.logspace(3, 8, 11)
    low = np.full((11, 1, 8), 1e-20)
    bad = white.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        isf.phase_noise([1e6], isf_phases, gamma, noise_phases, bad, np.sqrt(white)[None, :], low_hz, low, [True], 1e-12)
    with pytest.raises(MeasureError):
        isf.phase_noise([1e6], isf_phases, gamma, noise_phases, white[:-1], np.sqrt(white)[None, :], low_hz, low, [True], 1e-12)
    with pytest.raises(MeasureError):
        isf.phase_noise([1e9], isf_phases, gamma, noise_phases, white, np.sqrt(white)[None, :], low_hz, low, [True], 1e-12)
    with pytest.raises(MeasureError):
        isf.periodic_grid(isf_phases[:2], gamma[:2])

    # a raw file cut short, and sources that do not add up to the total
    with pytest.raises(MeasureError):
        isf.read_raw(CASES / "truncated_raw.txt")
    vectors = isf.read_raw(CASES / "noise_raw.txt")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(MeasureError):
        isf.noise_components(vectors)
