"""Tests of the loop model's fit and measurements."""

import math

import numpy as np
import pytest

from pllbench import fit, loopdeck, model
from pllbench.measure import MeasureError

PERIOD = loopdeck.PERIOD


def known_law():
    # about 1.6 pF at 4 GHz with 1 nH, a varactor of -0.13 pF/V with some curvature and a temperature tilt
    return fit.FrequencyLaw(fixed=(1.52e-12, 2e-16, 1e-19), bank=(4e-15, 8e-15, 16e-15, 32e-15, 64e-15),
                              varactor=((-1.3e-13, 1e-16, 0.0), (0.0, 0.0, 0.0), (4e-14, 0.0, 0.0), (0.0, 0.0, 0.0)),
                              slope=(-2e-16, -4e-18), parked=(-8e-14, 5e-17))


def readings(law, controls=fit.CONTROLS, band=3):
    hold = 0.9
    bank = {code: float(law.frequency(code, loopdeck.CENTRE, loopdeck.TNOM)) for code in fit.BANK_CODES}
    sweeps = {temperature: (band, [(control, float(law.frequency(band, control, temperature))) for control in controls])
              for temperature in fit.TEMPERATURES}
    slopes = {(code, temperature): float(law.frequency(band, hold, temperature, code)) for code in (0, 15) for temperature in (-40, 105)}
    parked = {temperature: float(law.frequency(band, hold, temperature, 0, 0)) for temperature in (-40, 105)}
    return fit.OscillatorData(bank, sweeps, slopes, parked, band, hold)


def test_fit_recovers_a_known_law():
    print("fitting a known tank law")
    law = known_law()
    fitted, residuals = fit.fit_law(readings(law))
    for temperature in (-40, 0, 27, 80, 105):
        for control in (0.4, 0.9, 1.4):
            assert fitted.frequency(5, control, temperature, 7) == pytest.approx(law.frequency(5, control, temperature, 7), abs=1e3)
            assert fitted.kvco(5, control, temperature) == pytest.approx(law.kvco(5, control, temperature), rel=1e-4)
    assert max(abs(value) for values in residuals.values() for value in values) < 1e3
    assert fitted.frequency(5, 0.9, 27, 3, 0) == pytest.approx(law.frequency(5, 0.9, 27, 3, 0), abs=1e3)


def test_bank_between_sweep_bands():
    print("bank law exact between the sweep bands when the bits do not add")
    law = known_law()
    data = readings(law, band=16)
    data.sweeps[-40] = (15, [(control, float(law.frequency(15, control, -40)) + 5e6) for control in fit.CONTROLS])
    data.sweeps[105] = (15, [(control, float(law.frequency(15, control, 105)) + 5e6) for control in fit.CONTROLS])
    data.bank[15] = float(law.frequency(15, loopdeck.CENTRE, loopdeck.TNOM)) + 5e6
    fitted, _ = fit.fit_law(data)
    for temperature in (-40, 27, 105):
        assert fitted.frequency(15, 0.9, temperature) == pytest.approx(law.frequency(15, 0.9, temperature) + 5e6, abs=0.3e6)
    assert fitted.frequency(16, 0.9, 27) == pytest.approx(law.frequency(16, 0.9, 27), abs=1e3)
    del data.bank[15]
    with pytest.raises(MeasureError):
        fit.fit_law(data)


def test_kvco_magnitude_and_sign():
    print("Kvco of a linear varactor against the hand formula")
    law = fit.FrequencyLaw(fixed=(1.58e-12, 0, 0), bank=(1e-15,) * 5, varactor=((-1.3e-13, 0, 0), (0, 0, 0), (0, 0, 0), (0, 0, 0)),
                             slope=(0, 0))
    frequency = float(law.frequency(0, 0.9, 27))
    # df/dV = -f / (2 C) dC/dV
    expected = frequency / (2 * 1.58e-12) * 1.3e-13
    assert law.kvco(0, 0.9, 27) == pytest.approx(expected, rel=1e-4)
    assert law.kvco(0, 0.9, 27) > 0
    assert law.control_for(0, frequency + 10e6, 27) > 0.9


def test_fit_rejects_missing_readings():
    print("fits with readings left out")
    data = readings(known_law())
    short = readings(known_law(), controls=(0.35, 0.9, 1.45))
    with pytest.raises(MeasureError):
        fit.fit_law(short)
    no_bit = fit.OscillatorData({k: v for k, v in data.bank.items() if k != 4}, data.sweeps, data.slopes, data.parked, 3, 0.9)
    with pytest.raises(MeasureError):
        fit.fit_law(no_bit)
    no_slope = fit.OscillatorData(data.bank, data.sweeps, {k: v for k, v in data.slopes.items() if k != (15, 105)}, data.parked, 3, 0.9)
    with pytest.raises(MeasureError):
        fit.fit_law(no_slope)
    two_temperatures = fit.OscillatorData(data.bank, {t: data.sweeps[t] for t in (-40, 105)}, data.slopes, data.parked, 3, 0.9)
    with pytest.raises(MeasureError):
        fit.fit_law(two_temperatures)
    swapped = dict(data.bank)
    swapped[1], swapped[0] = swapped[0], swapped[1]
    with pytest.raises(MeasureError):
        fit.fit_law(fit.OscillatorData(swapped, data.sweeps, data.slopes, data.parked, 3, 0.9))


def test_pump_polynomial():
    print("pump polynomial against known coefficients")
    controls, temperatures = np.meshgrid(np.linspace(0.3, 1.5, 13), [-40, 27, 105])
    truth = 100e-6 + 5e-6 * (controls - 0.9) - 3e-6 * (controls - 0.9) ** 3 + 2e-8 * (temperatures - 27)
    table = fit.polynomial_fit(controls.ravel(), temperatures.ravel(), truth.ravel())
    assert table[0][0] == pytest.approx(100e-6, rel=1e-9)
    assert table[1][0] == pytest.approx(5e-6, rel=1e-6)
    assert table[3][0] == pytest.approx(-3e-6, rel=1e-6)
    assert fit.polynomial_value(table, 1.2, 60) == pytest.approx(100e-6 + 1.5e-6 - 0.081e-6 + 6.6e-7, rel=1e-9)


def test_pump_polynomial_one_temperature():
    print("pump polynomial from one temperature holds its values there")
    controls = np.linspace(0.6, 1.2, 5)
    truth = 30e-12 - 8e-12 * (controls - 0.9) + 20e-12 * (controls - 0.9) ** 2
    table = fit.polynomial_fit(controls, [105] * 5, truth, order=2)
    assert np.all(table[:, 1:] == 0)
    assert table[1][0] == pytest.approx(-8e-12, rel=1e-6)
    assert fit.polynomial_value(table, 1.05, 105) == pytest.approx(30e-12 - 1.2e-12 + 0.45e-12, rel=1e-9)
    # slope sign
    assert fit.polynomial_value(table, 0.75, 105) > fit.polynomial_value(table, 1.05, 105)


def test_temperature_interpolation():
    print("quadratic and line through temperatures")
    c0, c1, c2 = fit.quadratic_through((-40, 27, 105), [1 - 67 * 0.01 + 67 ** 2 * 1e-4, 1.0, 1 + 78 * 0.01 + 78 ** 2 * 1e-4])
    assert (c0, c1, c2) == pytest.approx((1.0, 0.01, 1e-4))
    assert fit.line_through((-40, 105), (2.0, 4.9)) == pytest.approx((2.0 + 67 * 0.02, 0.02))
    with pytest.raises(MeasureError):
        fit.quadratic_through((27, 27, 105), (1, 2, 3))


def test_search_rule():
    print("band search: binary, then the nearer of c and c + 1")
    # counts fall by 3 a code from 560 at code 0, so 512 sits between codes 16 (512) and 15 (515)
    windows, band = fit.search_rule(lambda code: 560 - 3 * code)
    assert [code for code, _ in windows] == [16, 8, 12, 14, 15, 16]
    assert band == 16
    # bit 0 kept: c + 1 needs a window of its own
    windows, band = fit.search_rule(lambda code: 563 - 3 * code)
    assert [code for code, _ in windows] == [16, 24, 20, 18, 17]
    windows, band = fit.search_rule(lambda code: 400)
    assert [code for code, _ in windows] == [16, 8, 4, 2, 1, 0]
    assert band == 0
    # 514 at code 15 and 511 at code 16: 511 is nearer
    windows, band = fit.search_rule(lambda code: 559 - 3 * code)
    assert band == 16
    windows, band = fit.search_rule(lambda code: 561 - 3 * code)
    assert band == 16
    windows, band = fit.search_rule(lambda code: 562 - 3 * code)
    assert band == 17
    # every code above 512: the search ends at 31 with no further window
    windows, band = fit.search_rule(lambda code: 600)
    assert band == 31 and len(windows) == 5


def test_check_search():
    print("search check against simulated counts")
    windows, band = fit.search_rule(lambda code: 560 - 3 * code)
    counts = [count for _, count in windows]
    assert model.check_search(windows, band, counts) is None
    # the first window counted high, so its bit would have been kept and the second window is another code
    assert model.check_search(windows, band, [513] + counts[1:]) == 1
    # the last window decides the other band
    windows, band = fit.search_rule(lambda code: 561 - 3 * code)
    counts = [count for _, count in windows]
    assert band == 16
    assert model.check_search(windows, band, counts[:-1] + [512]) == len(counts)


def test_phase_counts_match_the_target():
    print("search counts from the integrated phase at exactly 4.0 GHz")
    law = fit.FrequencyLaw(fixed=(float(fit.capacitance(4e9)), 0, 0), bank=(1e-30,) * 5,
                             varactor=((0, 0, 0),) * 4, slope=(0, 0))
    windows, _ = model.search_with(law, 27, 0.9, 0)
    assert all(count in (511, 512, 513) for _, count in windows)
    fast = fit.FrequencyLaw(fixed=(float(fit.capacitance(4.0e9 * 1.01)), 0, 0), bank=(1e-30,) * 5,
                              varactor=((0, 0, 0),) * 4, slope=(0, 0))
    windows, _ = model.search_with(fast, 27, 0.9, 0)
    assert all(abs(count - 517) <= 1 for _, count in windows)


VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! ref_d $end
$var wire 1 " up $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000
1!
#1200
1"
#1600
0"
#5000
0!
"""


def test_read_vcd(tmp_path):
    print("reading a VCD of two signals")
    path = tmp_path / "a.vcd"
    path.write_text(VCD)
    events = model.read_vcd(path)
    assert model.rising(events["ref_d"]) == pytest.approx([1e-9])
    assert list(model.level_at(events["up"], [1.1e-9, 1.3e-9, 2e-9])) == [0, 1, 0]
    (tmp_path / "bad.vcd").write_text(VCD.replace("#1200", "garbage here"))
    with pytest.raises(MeasureError):
        model.read_vcd(tmp_path / "bad.vcd")
    (tmp_path / "empty.vcd").write_text("")
    with pytest.raises(MeasureError):
        model.read_vcd(tmp_path / "empty.vcd")
    with pytest.raises(MeasureError):
        model.read_vcd(tmp_path / "missing.vcd")


def pulses(edges, width, busy):
    """Events of a detector output high for `width` after each edge where busy says so."""
    events = [(0.0, "0")]
    for edge, flag in zip(edges, busy):
        if flag:
            events += [(edge, "1"), (edge + width, "0")]
    return events


def test_lock_flags():
    print("lock flag after 256 quiet samples, then one loss-of-lock event")
    edges = np.arange(400) * PERIOD + 1e-9
    busy = np.arange(400) < 50
    busy[350:353] = True
    up = pulses(edges, 2e-9, busy)
    down = pulses(edges, 0.3e-9, np.ones(400, bool))
    flag, losses = model.lock_flags(edges, up, down, 0.0)
    assert flag == pytest.approx(edges[50 + 255] + model.SAMPLE_DELAY)
    assert losses == 1
    # the same disturbance on down instead of up
    flag_down, losses_down = model.lock_flags(edges, pulses(edges, 0.3e-9, np.ones(400, bool)), up, 0.0)
    assert (flag_down, losses_down) == (flag, losses)
    flag, losses = model.lock_flags(edges[:200], up, down, 0.0)
    assert flag is None


def test_edge_lock_time():
    print("edge criterion on a decaying offset, both signs")
    reference = np.arange(200) * PERIOD + 2e-9
    for sign in (1, -1):
        offsets = sign * 1e-9 * np.exp(-np.arange(200) / 10)
        feedback = reference + offsets
        found = model.edge_lock_time(reference, feedback)
        first = np.nonzero(np.abs(offsets) <= 0.02 * PERIOD)[0][0]
        assert found == pytest.approx(reference[first])
    with pytest.raises(MeasureError):
        model.edge_lock_time(reference, np.delete(feedback, 195))
    with pytest.raises(MeasureError):
        model.edge_lock_time(reference[:10], feedback[:10])


def test_slips():
    print("cycle slips from edge counts")
    reference = np.arange(100) * PERIOD
    assert model.slips(reference, reference + 1e-10, 0.5 * PERIOD, 90.5 * PERIOD) == 0
    assert model.slips(reference, np.delete(reference, 40) + 1e-10, 0.5 * PERIOD, 90.5 * PERIOD) == 1
    assert model.slips(np.delete(reference, 40), reference, 0.5 * PERIOD, 90.5 * PERIOD) == 1


def test_chain_delay():
    print("delay back through a divider chain")
    tank = np.arange(0, 40e-9, 250e-12)
    half = tank[::2] + 60e-12
    final = half[::16] + 400e-12
    assert fit.chain_delay([tank, half], final[3]) == pytest.approx(460e-12)
    assert fit.latest_before([1.0, 2.0, 3.0], [2.5]) == pytest.approx([2.0])
    with pytest.raises(MeasureError):
        fit.latest_before([1.0, 2.0], [0.5])


def test_off_code():
    print("off code in the direction of the larger drift")
    law = known_law()
    drift = lambda code: abs(float(law.frequency(3, 0.9, 105, code) - law.frequency(3, 0.9, -40, code)))
    chosen = model.off_code(law, 3, 7, 0.9)
    other = 6 if chosen == 8 else 8
    assert chosen in (6, 8) and drift(chosen) >= drift(other)
    assert model.off_code(law, 3, 0, 0.9) == 1
    assert model.off_code(law, 3, 15, 0.9) == 14


def example_model(logic=None):
    pump = fit.Pump(np.array([[100e-6, 0, 0]] + [[0, 0, 0]] * 3), np.array([[100e-6, 0, 0]] + [[0, 0, 0]] * 3))
    loop_filter = fit.Filter((29e3, 5e-4, 0.0), 20e-12, 0.1e-12, 1.1e-12)
    delays = fit.Delays(218e-12, 217e-12, 408e-12, 590e-12, 142e-12)
    return loopdeck.LoopModel(known_law(), pump, loop_filter, delays, 1.8, logic)


def test_every_gate_has_its_delay():
    print("explicit delays on every XSPICE gate and bridge")
    scenario, _ = loopdeck.scheduled("run", [(16, 520), (24, 500)], 17, -40, 3, ramp_to=105)
    for deck in (example_model().session(["vco.osdi"], [scenario]),
                 example_model("logic.vvp").session(["vco.osdi"], [loopdeck.logic_scenario("run", -40, 3, ramp_to=105)])):
        cards = [line for line in deck.splitlines() if line.startswith(".model")]
        digital = [card for card in cards if any(kind in card for kind in ("d_dff", "d_and", "d_buffer", "adc_bridge"))]
        assert len(digital) >= 5
        for card in digital:
            assert "rise_delay=" in card and "fall_delay=" in card, card
        for card in cards:
            if "dac_bridge" in card:
                assert "t_rise=" in card and "t_fall=" in card, card
        assert "method=trap" in deck
    assert "d_cosim" in deck and "preset3" in deck


def test_step_start_phase():
    print("the step run starts with the delayed feedback 300 ps behind the reference")
    loop = example_model()
    state = {"band": 5, "vctrl": 0.9, "temperature": 27}
    deck, reference_delay = loop.step_netlist(["vco.osdi"], state, 300e-12, 64)
    phase0 = float(deck.split("phase0=")[1].split()[0])
    frequency = float(loop.law.frequency(5, 0.9, 27))
    edge = (1 - phase0) * loopdeck.DIVIDE / frequency + loop.delays.divider
    assert edge - reference_delay == pytest.approx(300e-12, abs=1e-15)


def test_step_runs_converged():
    print("the step run lands its clocks 0.1 ps past each edge and holds its step to 5 ps")
    loop = example_model()
    deck, _ = loop.step_netlist(["vco.osdi"], {"band": 5, "vctrl": 0.9, "temperature": 27}, 300e-12, 64)
    for model in ("oscillator vco", "reference_clock reference"):
        card = next(line for line in deck.splitlines() if line.startswith(f".model {model} "))
        assert float(card.split("edge_step=")[1].split()[0]) == pytest.approx(1e-13)
    tran = next(line for line in deck.splitlines() if line.startswith(".tran")).split()
    assert float(tran[1]) == pytest.approx(5e-12) and float(tran[4]) == pytest.approx(5e-12)
    scenario_deck = loop.netlist(loopdeck.Scenario("lock", [(0.0, 5)], [(0.0, 0)], [(0.0, 27)], 0, 3, 1e-6, [], ()), 0.9, 0.9)
    assert "edge_step" not in scenario_deck


def test_shifted_law_meets_its_point_and_keeps_its_gain():
    law = known_law()
    target = float(law.frequency(19, 0.9, 27)) + 0.8e6
    moved = fit.shifted(law, 19, 0.9, 27, target)
    assert float(moved.frequency(19, 0.9, 27)) == pytest.approx(target, abs=1.0)
    assert float(moved.frequency(19, 0.9, 27)) > float(law.frequency(19, 0.9, 27))
    assert float(moved.kvco(19, 0.9, 27)) == pytest.approx(float(law.kvco(19, 0.9, 27)), rel=1e-3)
    assert moved.bank == law.bank and moved.varactor == law.varactor


def recorded_start(release=60e-6, band=13):
    """A logic run's recording that searched bands 16 and 12 and kept `band`, with hold falling at `release`."""
    codes = [(0.0, 0), (6.2e-6, 16), (15e-6, 12), (release, band)]
    events = {f"band{bit}_d": [(time, str((code >> bit) & 1)) for time, code in codes] for bit in range(5)}
    events["hold_d"] = [(0.0, "0"), (6.2e-6, "1"), (release, "0")]
    scenario = loopdeck.logic_scenario("start_27", 27, 6)
    return model.RunResult("start_27", 0.9, 0.9, events, [], scenario)


def test_planted_deck():
    print("the planted case stops the pump's inputs and drives its current into vctrl from its time")
    scenario = model.planted("planted_27", recorded_start(), 70e-6, 27, 6)
    assert scenario.disturbance == (70e-6, model.PLANTED_CURRENT)
    assert scenario.stop == pytest.approx(70e-6 + model.PLANTED_SPAN)
    assert scenario.bands[-1] == (60e-6, 13) and scenario.hold[-1] == (60e-6, 0)
    assert scenario.temperature == [(0.0, 27)] and not scenario.ramp
    deck = example_model().session(["vco.osdi"], [scenario])
    assert "aswitch [up_on dn_on] [up_a dn_a] pump_switch" in deck
    assert "agateup [up pump_on] up_on pump_gate" in deck and "agatedown [dn pump_on] dn_on pump_gate" in deck
    assert "iplanted 0 vctrl pwl(0 0 7.000000e-05 0 7.000005e-05 1e-06)" in deck
    card = [line for line in deck.splitlines() if line.startswith(".model pump_gate ")][0]
    assert "rise_delay=" in card and "fall_delay=" in card
    assert "tick" not in deck and "d_osc" not in deck
    plain = example_model().session(["vco.osdi"], [model.replay("ramp_up", recorded_start(), -40, 6, 105)])
    assert "aswitch [up dn] [up_a dn_a] pump_switch" in plain and "iplanted" not in plain
    with pytest.raises(loopdeck.SimulationError):
        example_model().session(["vco.osdi"], [model.replay("ramp_up", recorded_start(), -40, 6, 105), scenario])


def verdict(lines):
    return model.ramp_judge.read_verdict(lines)


WINDOWS = ["window 16 count 505 at 14905003", "window 8 count 523 at 23657003", "window 12 count 514 at 32425003",
           "window 14 count 510 at 41193003", "window 13 count 513 at 49961003"]


def test_lock_from_the_logic_verdict():
    print("lock time and losses of a replayed run from the logic's own flags")
    scenario = model.planted("planted_27", recorded_start(), 70e-6, 27, 6)
    reference = np.arange(9000) * PERIOD + 1e-9
    events = {"ref_d": [(time, "1") for time in reference], "fb_d": [(time + 20e-12, "1") for time in reference]}
    result = model.RunResult("planted_27", 0.9, 0.9, events, [], scenario)
    found = verdict(["hold 1 at 6154000", "band 13 at 60000000", "hold 0 at 60010000", "lock 1 at 62000000",
                     "lock 0 at 70400000", "unlock 1 at 70400000",
                     "final band 13 hold 0 lock 0 unlock 1 events 5 at 73000000"])
    judged = model.judge_lock(result, found)
    assert judged["flag_time"] == pytest.approx(62e-6, abs=1e-15)
    assert judged["release"] == pytest.approx(60.01e-6, abs=1e-15)
    assert judged["losses"] == 1 and judged["band"] == 13
    assert found.level("lock", 70e-6) == 1 and found.losses(70e-6) == 1
    held = verdict(["hold 1 at 6154000", "final band 13 hold 1 lock 0 unlock 0 events 5 at 73000000"])
    with pytest.raises(MeasureError):
        model.judge_lock(result, held)


def test_replay_against_the_logic_run():
    print("the logic on a replay against the logic run it replays, window by window")
    scenario = model.planted("planted_27", recorded_start(release=58.77e-6), 70e-6, 27, 6)
    result = model.RunResult("planted_27", 0.9, 0.9, {}, [], scenario)
    end = "final band 13 hold 0 lock 1 unlock 0 events 5 at 73000000"
    logic_run = verdict(WINDOWS + ["window 14 count 510 at 58729003", "hold 0 at 58761003", end])

    # the same windows and release
    same = verdict(WINDOWS + ["window 14 count 511 at 58729003", "hold 0 at 58761003", "lock 1 at 61000000", end])
    assert model.replay_check(result, same, logic_run) == (None, None)
    late = verdict(WINDOWS + ["window 14 count 511 at 58729003", "hold 0 at 58861003", end])
    assert "releases hold" in model.replay_check(result, late, logic_run)[0]

    # band 13 counts 512 in the replay, so bit 0 is dropped and the search ends a window early
    parted = verdict(WINDOWS[:-1] + ["window 13 count 512 at 49961003", "hold 0 at 49993003", "lock 1 at 61000000", end])
    failure, note = model.replay_check(result, parted, logic_run)
    assert failure is None and "after window 5" in note

    # a path that parts at such a window may end on another band, since its later windows count codes the replay never took
    elsewhere = verdict(WINDOWS[:-1] + ["window 13 count 512 at 49961003", "hold 0 at 49993003", "lock 1 at 61000000",
                                        end.replace("band 13", "band 12")])
    failure, note = model.replay_check(result, elsewhere, logic_run)
    assert failure is None and "keeps band 12 against the replay's 13" in note

    # a count two apart, another band, a lock before the replay releases hold, or no release
    apart = verdict(WINDOWS[:2] + ["window 12 count 516 at 32425003"] + WINDOWS[3:] + ["hold 0 at 58761003", end])
    assert "window 3 on band 12 counts 516 against 514" in model.replay_check(result, apart, logic_run)[0]
    other = verdict(WINDOWS + ["window 14 count 511 at 58729003", "hold 0 at 58761003", end.replace("band 13", "band 14")])
    assert "band 14" in model.replay_check(result, other, logic_run)[0]
    early = verdict(WINDOWS[:-1] + ["window 13 count 512 at 49961003", "hold 0 at 49993003", "lock 1 at 52000000", end])
    assert "before the replay releases hold" in model.replay_check(result, early, logic_run)[0]
    held = verdict(WINDOWS + ["hold 1 at 58761003", end.replace("hold 0", "hold 1")])
    assert "never" in model.replay_check(result, held, logic_run)[0]


def test_judge_settings_follow_the_deck():
    print("the logic in Icarus gets the deck's reset, power-good and presets")
    scenario = model.replay("ramp_up", recorded_start(), -40, 9, 105, capsel=2)
    settings = model.judge_settings(scenario)
    arguments = settings.arguments()
    assert "+reset=20026" in arguments and "+pgood=100026" in arguments
    assert f"+stop={round(scenario.stop * 1e12)}" in arguments
    assert {"+slope=9", "+capsel=2", f"+tail={loopdeck.TAIL_CODE}"} <= set(arguments)


def test_judge_against_cosim():
    print("the logic in Icarus against the flags of the same logic through d_cosim")
    recorded = recorded_start()
    reference = np.arange(9000) * PERIOD + 1e-9
    recorded.events.update({"ref_d": [(time, "1") for time in reference], "fb_d": [(time + 20e-12, "1") for time in reference],
                            "lock_d": [(0.0, "0"), (62.001e-6, "1")], "unlock_d": [(0.0, "0")]})
    recorded.scenario.stop = 70e-6
    same = verdict(["hold 1 at 6153000", "hold 0 at 59999000", "lock 1 at 62000000",
                    "final band 13 hold 0 lock 1 unlock 0 events 5 at 70000000"])
    assert model.cosim_mismatch(recorded, same) is None
    late = verdict(["hold 1 at 6153000", "hold 0 at 59999000", "lock 1 at 62200000",
                    "final band 13 hold 0 lock 1 unlock 0 events 5 at 70000000"])
    assert "lock flagged" in model.cosim_mismatch(recorded, late)
    never = verdict(["hold 1 at 6153000", "hold 0 at 59999000", "final band 13 hold 0 lock 0 unlock 0 events 5 at 70000000"])
    assert "lock flagged at never" in model.cosim_mismatch(recorded, never)
    other = verdict(["hold 1 at 6153000", "hold 0 at 59999000", "final band 14 hold 0 lock 0 unlock 0 events 5 at 70000000"])
    assert "band 14" in model.cosim_mismatch(recorded, other)


CYCLE = 1 / model.LOGIC_HZ


def case_events(search_done=None, failed=0, band=13, hold=((0.0, "0"), (2.1e-6, "1"), (50e-6, "0")), lock=(), unlock=()):
    """A logic case's recording: status bits, band, hold, and lock and unlock as (time, level) changes."""
    events = {f"band{bit}_d": [(0.0, "0"), (2.1e-6, str((band >> bit) & 1))] for bit in range(5)}
    events["hold_d"] = list(hold)
    events["search_done_d"] = [(0.0, "0")] + ([(search_done, "1")] if search_done is not None else [])
    events["search_failed_d"] = [(0.0, "0")] + ([(search_done, str(failed))] if search_done is not None else [])
    events["lock_d"] = [(0.0, "0")] + list(lock)
    events["unlock_d"] = [(0.0, "0")] + list(unlock)
    return events


def outcome(checks):
    return {name: passed for name, passed, _ in checks}


def test_high_time_counts_only_inside_the_span():
    print("time a signal is high between two instants")
    events = {"lock_d": [(0.0, "0"), (10e-6, "1"), (12e-6, "0"), (20e-6, "x"), (21e-6, "0")]}
    assert model.high_time(events, "lock_d", 0.0, 30e-6) == pytest.approx(3e-6)
    assert model.high_time(events, "lock_d", 11e-6, 30e-6) == pytest.approx(2e-6)
    assert model.high_time(events, "lock_d", 0.0, 11e-6) == pytest.approx(1e-6)
    assert model.high_time(events, "lock_d", 12e-6, 20e-6) == 0.0
    with pytest.raises(MeasureError):
        model.high_time(events, "unlock_d", 0.0, 1e-6)


def test_search_failure_judge():
    print("a failed search on band 31 with lock and unlock low passes; a good search, lock or a short watch fails")
    stop = 60e-6 + model.FAILED_CYCLES * CYCLE + 1e-6
    good = case_events(search_done=60e-6, failed=1, band=31)
    assert outcome(model.judge_search_failure(good, stop)) == {"search_failed": True, "no_lock": True}
    assert outcome(model.judge_search_failure(case_events(search_done=60e-6, failed=0, band=31), stop))["search_failed"] is False
    assert outcome(model.judge_search_failure(case_events(search_done=60e-6, failed=1, band=30), stop))["search_failed"] is False
    assert outcome(model.judge_search_failure(case_events(failed=1, band=31), stop)) == {"search_failed": False, "no_lock": False}
    locked = case_events(search_done=60e-6, failed=1, band=31, lock=[(70e-6, "1"), (70e-6 + CYCLE, "0")])
    assert outcome(model.judge_search_failure(locked, stop))["no_lock"] is False
    flagged = case_events(search_done=60e-6, failed=1, band=31, unlock=[(80e-6, "1")])
    assert outcome(model.judge_search_failure(flagged, stop))["no_lock"] is False
    short = 60e-6 + (model.FAILED_CYCLES - 2) * CYCLE
    assert outcome(model.judge_search_failure(good, short))["no_lock"] is False
    del good["search_failed_d"]
    with pytest.raises(MeasureError):
        model.judge_search_failure(good, stop)


def test_pump_off_release_judge():
    print("6 MHz off either side with lock low passes; 4 MHz, a lock pulse, hold held or a short watch fails")
    stop = 50e-6 + model.RELEASE_CYCLES * CYCLE + 1e-6
    for error in (6e6, -6e6):
        checks = model.judge_pump_off_release(case_events(), stop, lambda band, error=error: error if band == 13 else 0.0)
        assert outcome(checks) == {"residual": True, "no_lock": True}
        assert ("above" if error > 0 else "below") in checks[0][2]
    for error in (4e6, -4e6):
        assert outcome(model.judge_pump_off_release(case_events(), stop, lambda band, error=error: error))["residual"] is False
    assert outcome(model.judge_pump_off_release(case_events(band=12), stop, lambda band: 6e6 if band == 13 else 0.0))["residual"] is False
    pulse = case_events(lock=[(80e-6, "1"), (80e-6 + 2 * CYCLE, "0")])
    checks = model.judge_pump_off_release(pulse, stop, lambda band: 6e6)
    assert outcome(checks)["no_lock"] is False and "lock high 2 cycles" in checks[1][2]
    # lock before the release is the search's business, not this check's
    early = case_events(lock=[(30e-6, "1"), (31e-6, "0")])
    assert outcome(model.judge_pump_off_release(early, stop, lambda band: 6e6))["no_lock"] is True
    held = case_events(hold=((0.0, "0"), (2.1e-6, "1")))
    assert outcome(model.judge_pump_off_release(held, stop, lambda band: 6e6)) == {"residual": False, "no_lock": False}
    short = 50e-6 + (model.RELEASE_CYCLES - 2) * CYCLE
    assert outcome(model.judge_pump_off_release(case_events(), short, lambda band: 6e6))["no_lock"] is False
    garbled = case_events()
    del garbled["band3_d"]
    with pytest.raises(MeasureError):
        model.judge_pump_off_release(garbled, stop, lambda band: 6e6)


def test_pump_off_lock_judge():
    print("lock falling with unlock within 62 logic cycles passes; 64 cycles, no unlock or no lock fails")
    at = 55e-6

    def run(fall, rise=None, locked_at=52e-6):
        rise = fall if rise is None else rise
        lock = [(locked_at, "1")] + ([(at + fall * CYCLE, "0")] if fall is not None else [])
        unlock = [(at + rise * CYCLE, "1")] if rise is not None else []
        return outcome(model.judge_pump_off_lock(case_events(lock=lock, unlock=unlock), at))

    assert run(30) == {"locked": True, "loss": True}
    assert run(60) == {"locked": True, "loss": True}
    assert run(64)["loss"] is False
    assert run(30, rise=64)["loss"] is False
    assert run(None, rise=30)["loss"] is False
    assert run(30, locked_at=56e-6) == {"locked": False, "loss": False}
    events = case_events(lock=[(52e-6, "1")])
    del events["unlock_d"]
    with pytest.raises(MeasureError):
        model.judge_pump_off_lock(events, at)


def test_law_at_places_the_band():
    print("the moved law puts the band at its frequency with the slope code, and keeps its step and gain")
    law = known_law()
    moved = model.law_at(law, 13, 0.9, 27, 6, 4.006e9)
    assert float(moved.frequency(13, 0.9, 27, 6)) == pytest.approx(4.006e9, abs=1.0)
    assert float(moved.frequency(13, 0.9, 27, 0)) != pytest.approx(4.006e9, abs=1e3)
    assert float(moved.kvco(13, 0.9, 27, 6)) == pytest.approx(float(law.kvco(13, 0.9, 27, 6)), rel=2e-2)


def test_logic_case_deck_reads_the_status():
    print("the logic cases address the status register and record its search bits")
    scenario = replace_label(model.logic_scenario("case_27", 27, 6), "pump_off_release_above_27", (model.RESET_RELEASE, 0.0))
    loop = example_model("logic.vvp")
    deck = model.CaseModel(loop.law, loop.pump, loop.filter, loop.delays, 1.8, "logic.vvp").session(["vco.osdi"], [scenario])
    cosim = [line for line in deck.splitlines() if line.startswith("acosim ")][0]
    inputs = cosim.split("[")[1].split("]")[0].split()
    assert len(inputs) == 28
    # input bits 7 to 10 are reg_addr, bit 6 reg_we; the list runs from bit 27 down
    bits = {27 - index: name for index, name in enumerate(inputs)}
    assert [bits[bit] for bit in (10, 9, 8, 7)] == ["low", "high", "low", "high"]
    assert bits[6] == "low" and all(bits[bit] == "low" for bit in range(11, 19))
    assert "astatus2 logic2 search_done_d flag_buffer" in deck and "astatus3 logic3 search_failed_d flag_buffer" in deck
    record = [line for line in deck.splitlines() if line.startswith("eprvcd ")][0]
    assert record.endswith("search_done_d search_failed_d > pump_off_release_above_27.vcd")
    assert "aswitch [up_on dn_on] [up_a dn_a] pump_switch" in deck
    plain = loop.session(["vco.osdi"], [model.logic_scenario("start_27", 27, 6)])
    assert "search_done_d" not in plain and " ".join(["low"] * 13) in plain


def replace_label(scenario, label, disturbance):
    return model.replace(scenario, label=label, disturbance=disturbance)
