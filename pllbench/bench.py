"""The PLL's command benches: vco, spur, loop and bank, and the spur deck's long run outside the sign-off.

Each reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints `name = number`."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, fit, measure, quadrature, ripple
from .oscillator import (CAPSEL, CONTROL_HIGH, CONTROL_LOW, CONTROL_MID, PLAN_BAND, TAIL_CODE, TARGET_HZ, Oscillator,
                         corner_values, progress, report)
from .spice import Setup, SimulationError, Stopwatch, netlist_kind, subcircuit_names

COVER_LOW_HZ, COVER_HIGH_HZ = 3.90e9, 4.10e9
OUTER_TEMPERATURES = [-40, 27, 105]
# the middle bands that a mismatch sample reads first (about 19 MHz a band, so 3.90 to 4.10 GHz spans about 11
# steps), and the bands added at a time where they do not span it
SAMPLE_BANDS = range(PLAN_BAND - 6, PLAN_BAND + 7)
WIDEN_BANDS = 3
# bands either side of the searched band that the bank bench reads; 3.90 to 4.10 GHz spans under 7 steps each way
BANK_WINDOW = 8
# the oscillator's leaves, which the bank bench takes from their schematics where signoff gives only the bank
OSCILLATOR_LEAVES = ("bias", "coil", "vco_core", "capbank", "varactor", "comp_bias", "cml_div2", "cml2cmos", "tspc_div16")
REACH_BANDS = (0, 16, 31)
REACH_SLACK_HZ = 1e6
PREAMBLE_NS, STEP_PS = 150.0, 300.0
# The loop's slowest closed-loop pole lies near the filter zero, R1 C1 = 29 kOhm x 20 pF = 580 ns, so a 6000 ns run
# puts its last 1000 ns more than 8 of those time constants after the start.
SETTLING_STOP_NS, SETTLING_FIRST_NS, SETTLING_EVERY_NS = 6000, 1000, 500
# The spur bench's run. At the 100 ps step bound its figure moves by +0.24, +0.45 and -0.04 dB from 3000 to 4000 ns
# at tt, ss_hot and ff_cold, and the 4000 ns reading lies within 0.03, 0.23 and 0.03 dB of the 6000 ns one (make
# spur-settling). The same deck at reltol 1e-5 reads 1.0 dB higher at tt and 2.3 dB lower at ss_hot at 4000 ns, so
# the printed figure carries the solver's tolerance of a few dB, at least 60 dB inside the limit at both corners.
SPUR_STOP_NS, SPUR_SETTLE_NS = 4000, 1000


def nearest_band(tuning, target):
    return min(tuning, key=lambda band: abs(dict(tuning[band])[CONTROL_MID] - target))


def describe(setup, kind):
    progress(f"corner {setup.corner}{' sample ' + setup.seed if setup.seed else ''}, netlist {setup.netlist} ({kind})")


def vco_bench(setup, late_ns=None):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)
    sample = bool(setup.seed)

    # read every band at 0.9 V; a mismatch sample needs only the steps that touch 3.90 to 4.10 GHz
    bands, centres = band_centres(oscillator, SAMPLE_BANDS if sample else None)
    report("band_step_max_mhz", measure.band_step_max([centres[band] for band in bands], COVER_LOW_HZ, COVER_HIGH_HZ) / 1e6)
    tuning = {band: [(CONTROL_MID, centres[band])] for band in bands}
    if not sample:
        tuning = reach_sweep(oscillator, tuning, REACH_BANDS)
        report("f_lowest_ghz", min(value for _, value in tuning[31]) / 1e9)
        report("f_highest_ghz", max(value for _, value in tuning[0]) / 1e9)
        up, down = measure.tuning_reach({band: tuning[band] for band in tuning if len(tuning[band]) == 3})
        report("tune_up_min_mhz", up / 1e6)
        report("tune_down_min_mhz", down / 1e6)
    with open(setup.folder / "tuning.csv", "w") as table:
        table.write("band,control_v,frequency_hz\n")
        table.writelines(f"{band},{control},{value:.6e}\n" for band in tuning for control, value in sorted(tuning[band]))

    # the I/Q skew on the 4.0 GHz band, beside the trim on it and the drift at the trimmed code
    centre_band = nearest_band(tuning, TARGET_HZ)
    with ThreadPoolExecutor(1) as pool:
        skew = pool.submit(quadrature.measure_skew, setup, centre_band, vdd, temperature, late_ns=late_ns)
        progress(f"trimming on band {centre_band}")
        code, failed, predicted, per_code = oscillator.trim(centre_band)
        bands = [centre_band] + ([] if sample else sorted({nearest_band(tuning, target) for target in (COVER_LOW_HZ, COVER_HIGH_HZ)} - {centre_band}))
        progress(f"drift at slope code {code} on bands {bands}, the outer ones at {OUTER_TEMPERATURES} C")
        drifts = oscillator.drift(bands, code, outer=OUTER_TEMPERATURES)
        skew.result()
    report("drift_mhz", max(measure.drift(values) for values in drifts.values()) / 1e6)
    report("drift_signed_mhz", drifts[centre_band][-1] / 1e6 - drifts[centre_band][0] / 1e6)
    report("trim_code", code)
    report("trim_failed", int(failed))
    report("trim_predicted_mhz", predicted / 1e6)
    report("mhz_per_slope_code", per_code / 1e6)

    # settling, and the drift at code 0 with and without the compensation capacitors
    if not sample:
        error, late = oscillator.settle_check(centre_band)
        report("settle_error_mhz", error / 1e6)
        middle = oscillator.frequencies([(centre_band, CONTROL_MID, 0, CAPSEL, 27)], "uncompensated")[0]
        report("drift_uncomp_mhz", measure.drift([late[-40], middle, late[105]]) / 1e6)
        bare = oscillator.drift([centre_band], 0, capsel=0, temperatures=[-40, 105], label="bare")[centre_band]
        report("drift_code0_without_comp_mhz", (bare[-1] - bare[0]) / 1e6)
        report("drift_code0_with_comp_mhz", (late[105] - late[-40]) / 1e6)
        report("band_centre_4g", centre_band)
    report("oscillator_points", oscillator.count)
    report("oscillator_ns", oscillator.simulated_ns)


def band_centres(oscillator, window=None):
    """Bands and their frequencies at 0.9 V: all 32, or the window's bands widened until they span 3.90 to 4.10
    GHz, with a band to spare beyond each end so that every step that touches the span is read."""
    bands = list(window) if window else list(range(32))
    progress(f"sweeping bands {bands[0]} to {bands[-1]} at {CONTROL_MID} V")
    centres = {}
    while True:
        missing = [band for band in bands if band not in centres]
        points = [(band, CONTROL_MID, 0, CAPSEL, oscillator.temperature) for band in missing]
        centres.update(zip(missing, oscillator.frequencies(points, f"centres_{missing[0]}_{missing[-1]}")))
        low_done = bands[0] == 0 or centres[bands[0]] > COVER_HIGH_HZ
        high_done = bands[-1] == 31 or centres[bands[-1]] < COVER_LOW_HZ
        if low_done and high_done:
            return bands, centres
        first = bands[0] if low_done else max(bands[0] - WIDEN_BANDS, 0)
        last = bands[-1] if high_done else min(bands[-1] + WIDEN_BANDS, 31)
        progress(f"bands {bands[0]} to {bands[-1]} do not span 3.90 to 4.10 GHz; widening to {first} to {last}")
        bands = list(range(first, last + 1))


def bank_bench(setup):
    """Band steps at 0.9 V around the band that the search keeps, the drawn bank's extraction in the oscillator."""
    vdd, temperature = corner_values()
    given = set(subcircuit_names(setup.netlist))
    setup.schematic_leaves = [leaf for leaf in OSCILLATOR_LEAVES if leaf not in given]
    progress(f"from their schematics: {', '.join(setup.schematic_leaves) or 'none'}")
    oscillator = Oscillator(setup, vdd, temperature)

    # window the bands around the one that the search keeps, so that one sweep spans 3.90 to 4.10 GHz at every corner
    searched = oscillator.search()
    progress(f"the search keeps band {searched}")
    bands, centres = band_centres(oscillator, range(max(searched - BANK_WINDOW, 0), min(searched + BANK_WINDOW, 31) + 1))
    report("band_step_max_mhz", measure.band_step_max([centres[band] for band in bands], COVER_LOW_HZ, COVER_HIGH_HZ) / 1e6)
    report("band_centre_4g", min(bands, key=lambda band: abs(centres[band] - TARGET_HZ)))
    report("f_band_first_ghz", centres[bands[0]] / 1e9)
    report("f_band_last_ghz", centres[bands[-1]] / 1e9)
    report("oscillator_points", oscillator.count)


def reach_sweep(oscillator, tuning, reach_bands):
    """The varactor's ends on a spread of bands; every band's ends where the spread does not fall monotonically.

    At a fixed capacitance swing the frequency swing falls as the bank adds capacitance, so the least reach
    is on the highest band code. The bench reads the ends of a spread of bands and checks that fall; if it
    fails, it reads every band's ends."""
    def ends(bands, label):
        points = [(band, CONTROL_LOW, 0, CAPSEL, oscillator.temperature) for band in reversed(bands)]
        points += [(band, CONTROL_HIGH, 0, CAPSEL, oscillator.temperature) for band in bands]
        found = oscillator.frequencies(points, label)
        result = {band: list(tuning[band]) for band in tuning}
        for (band, control, *_), value in zip(points, found):
            result[band].append((control, value))
        return result

    progress(f"varactor ends on bands {list(reach_bands)}")
    spread = ends(list(reach_bands), "reach")
    reach = [measure.tuning_reach({band: spread[band]}) for band in reach_bands]
    if all(later[0] <= earlier[0] + REACH_SLACK_HZ and later[1] <= earlier[1] + REACH_SLACK_HZ
           for earlier, later in zip(reach, reach[1:])):
        return spread
    progress("the reach does not fall with the band code; reading every band's ends")
    return ends(sorted(tuning), "reach_all")


def preset(oscillator, controls=(0.6, CONTROL_MID, 1.2)):
    """The band nearest 4.0 GHz by the logic's search, the control voltage that gives 4.0 GHz on it, the gain
    there, and the band's readings at the given control voltages."""
    band = oscillator.search()
    sweep = oscillator.sweep([band], list(controls), label="preset")[band]
    values = [frequency for _, frequency in sweep]
    fit = np.polyfit(controls, values, min(len(controls) - 1, 4))
    shifted = fit.copy()
    shifted[-1] -= TARGET_HZ
    roots = [root.real for root in np.roots(shifted) if abs(root.imag) < 1e-9 and CONTROL_LOW <= root.real <= CONTROL_HIGH]
    if not roots:
        raise SimulationError(f"band {band} does not reach 4.0 GHz within {CONTROL_LOW} to {CONTROL_HIGH} V")
    control = min(roots, key=lambda root: abs(root - CONTROL_MID))
    gain = float(np.polyval(np.polyder(fit), control))
    return band, control, gain, sweep


def spur_run(setup, stop_ns=None, reltol=None):
    """The spur deck on the searched band's preset and gain, at the deck's own reltol unless one is given. Returns
    the preset, the gain, vdd and the waveforms (time, ref, fb, vctrl)."""
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)
    band, control, gain, _ = preset(oscillator)
    progress(f"band {band}, {control:.3f} V for 4.0 GHz, Kvco {gain / 1e6:.1f} MHz/V")
    if reltol is not None:
        progress(f"spur deck at reltol {reltol:g}")
    setup.run("spur", decks.spur_deck(setup.includes(), control, gain, vdd, stop_ns or SPUR_STOP_NS, reltol=reltol))
    return control, gain, vdd, measure.read_wrdata(setup.folder / "spur.txt", 3)


def spur_bench(setup):
    control, gain, vdd, (time, reference, feedback, vctrl) = spur_run(setup)
    state = measure.lock_state(time, reference, feedback, 1 / decks.REFERENCE_HZ, vdd / 2)
    if not state["locked"]:
        raise SimulationError(f"the spur loop did not lock: worst offset {state['worst_offset'] * 1e12:.0f} ps")
    ripple = measure.tone_amplitude(time, vctrl, decks.REFERENCE_HZ, 32)
    spur = measure.spur_dbc(ripple, gain, decks.REFERENCE_HZ)
    report("ref_spur_dbc", spur)
    # the same figure 1000 ns earlier, which shows that the loop had settled
    earlier = measure.spur_by_window(time, reference, feedback, vctrl, gain, decks.REFERENCE_HZ,
                                     [(SPUR_STOP_NS - SPUR_SETTLE_NS) * 1e-9], vdd / 2)[0]
    report("ref_spur_settle_db", spur - earlier["ref_spur_dbc"])
    report("ripple_uv", ripple * 1e6)
    report("kvco_mhz_per_v", gain / 1e6)
    report("static_offset_ps", state["final_offset"] * 1e12)
    if not setup.seed:
        log = setup.run("pump", decks.pump_deck(setup.includes(), control))
        for label in ("m40", "27", "105"):
            report(f"icp_r1_{label}_v", printed_value(log, f"icp_{label}") * printed_value(log, f"r1_{label}"))
        report("vctrl_node_ff", printed_value(log, "node_cap") * 1e15)


def spur_settling(setup, stop_ns=SETTLING_STOP_NS, reltol=None):
    """The spur deck run to stop_ns, its figure read with the window ending every SETTLING_EVERY_NS from
    SETTLING_FIRST_NS."""
    _, gain, vdd, waveforms = spur_run(setup, stop_ns, reltol)
    ends = list(range(SETTLING_FIRST_NS, int(stop_ns) + 1, SETTLING_EVERY_NS))
    if not ends or ends[-1] != stop_ns:
        ends.append(stop_ns)
    rows = measure.spur_by_window(*waveforms, gain, decks.REFERENCE_HZ, [end * 1e-9 for end in ends], vdd / 2)
    if not rows[-1]["locked"]:
        raise SimulationError(f"the spur loop did not lock by {stop_ns} ns")

    # print the table and keep it beside the run
    progress("window end (ns), ref_spur (dBc), static offset (ps), locked")
    with open(setup.folder / "spur_settling.csv", "w") as table:
        table.write("window_end_ns,ref_spur_dbc,static_offset_ps,locked\n")
        for end, row in zip(ends, rows):
            progress(f"{end:6g} {row['ref_spur_dbc']:8.2f} {row['static_offset'] * 1e12:+7.2f} {int(row['locked'])}")
            table.write(f"{end:g},{row['ref_spur_dbc']:.4f},{row['static_offset'] * 1e12:.4f},{int(row['locked'])}\n")
            report(f"ref_spur_dbc_{end:g}ns", row["ref_spur_dbc"])
            report(f"static_offset_ps_{end:g}ns", row["static_offset"] * 1e12)

    # compare the last window with the one 1000 ns earlier
    earlier = [row for end, row in zip(ends, rows) if end <= stop_ns - 1000]
    report("ref_spur_dbc", rows[-1]["ref_spur_dbc"])
    report("static_offset_ps", rows[-1]["static_offset"] * 1e12)
    report("kvco_mhz_per_v", gain / 1e6)
    if earlier:
        report("last_1000ns_change_db", rows[-1]["ref_spur_dbc"] - earlier[-1]["ref_spur_dbc"])


def printed_value(log, name):
    from .spice import printed
    return printed(log, name)[-1]


def loop_bench(setup, cycles=64, slice_ns=None):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)

    # the preset band's sweep sets the preset and is the model's tank law for the step
    band, control, gain, sweep = preset(oscillator, fit.CONTROLS)
    progress(f"preset band {band}, control {control:.4f} V, Kvco {gain / 1e6:.1f} MHz/V")
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    includes = setup.includes("vco", "pll")
    period = 1e9 / decks.REFERENCE_HZ
    held = math.ceil(PREAMBLE_NS / period)
    if slice_ns:
        cycles = max(1, math.ceil(slice_ns / period))

    # measure the pump and the gate delays for the model while the transistor loop runs
    model_setup = Setup(setup.header, setup.netlist, setup.folder / "model", setup.corner, setup.seed)
    with ThreadPoolExecutor(1) as pool:
        fitting = pool.submit(fit.characterise_at, model_setup, band, sweep, temperature, vdd)

        # find the feedback clock's level at the start, with the reference held low
        setup.run("loop_level", decks.loop_deck(includes, levels, control, 0.08, vdd))
        time, _, feedback, _, _, tank, _, _ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
        high = bool(feedback[0] > vdd / 2)
        common = float(tank[0])
        progress(f"feedback starts {'high' if high else 'low'}, tank common mode {common:.3f} V; the detector starts cleared")

        # Hold vctrl at the preset through the oscillator's start-up with the reference following the feedback
        # clock, then put the reference on the last held edge, release vctrl and step, so that the loop meets its
        # step settled and at zero phase error, the state that the model starts from.
        log = setup.run("loop", decks.held_loop_deck(includes, levels, control, held * period, cycles, STEP_PS, vdd,
                                                     feedback_high=high, tank_common=common))
        held_edge = printed_value(log, "held_edge_s") * 1e9
        step_ns = printed_value(log, "release_s") * 1e9
        first_step = held_edge + math.ceil((step_ns - held_edge) / period) * period - STEP_PS / 1000
        time, _, feedback, *_ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
        edges = measure.crossings(time, feedback, vdd / 2) * 1e9
        edges = edges[(edges > 0.5) & (edges <= held_edge + 0.05)]
        if len(edges) < held:
            raise SimulationError(f"the feedback clock rose {len(edges)} times in the {held * period:g} ns hold")
        # the tank in its loop at the preset, from the last eight held cycles (the divider's two edges alternate)
        inloop_hz = decks.DIVIDE * 8 / ((edges[-1] - edges[-9]) * 1e-9)
        progress(f"reference on the feedback clock for {len(edges)} cycles, on its edge at {held_edge:.3f} ns after that, "
                 f"vctrl released at {step_ns:.2f} ns, then {STEP_PS} ps early for {cycles} cycles")
        if slice_ns:
            time, *_ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
            report("slice_ns", (time[-1] - time[0]) * 1e9)
            return
        fitted, residual = fitting.result()

    # offset the model's tank to the frequency that the oscillator has in its loop at the preset
    swept_hz = float(fitted.law.frequency(band, control, temperature))
    fitted.law = fit.shifted(fitted.law, band, control, temperature, inloop_hz)
    setup.cpu_seconds += model_setup.cpu_seconds
    report("band", band)
    report("vctrl_preset_v", control)
    report("kvco_preset_mhz_per_v", gain / 1e6)
    report("model_fit_residual_max_mhz", residual / 1e6)
    report("inloop_frequency_mhz", inloop_hz / 1e6)
    report("inloop_offset_mhz", (inloop_hz - swept_hz) / 1e6)
    time, vctrl, capacitor, state = judge_loop(setup.folder / "loop.txt", step_ns, vdd)

    # Split off the part of the final offset that still drives C1 from the step, at the fitted pump and R1. The
    # spur bench has no step, so its static offset compares with the remainder.
    up, _ = fitted.pump.currents(float(vctrl[-1]), temperature)
    icp_r1 = float(up) * float(fitted.filter.resistance(temperature))
    tail = ripple.step_tail_ps(time, vctrl, capacitor, period * 1e-9, icp_r1)
    final = state["final_offset"] * 1e12
    report("step_tail_ps", tail)
    report("static_offset_ps", final - tail)

    # compare the cycle-averaged control voltage of transistors and model after the step
    edge = first_step * 1e-9
    transistor = measure.step_metrics(time, vctrl, edge, period * 1e-9)
    # the state at the release, averaged over the half period before it, since vctrl carries the tank's 8 GHz ripple
    before = (step_ns - period / 2) * 1e-9
    state = {"band": band, "vctrl": float(measure.cycle_averages(time, vctrl, before, period / 2 * 1e-9, 1)[1][0]),
             "temperature": temperature, "c1": float(measure.cycle_averages(time, capacitor, before, period / 2 * 1e-9, 1)[1][0])}
    report("vctrl_model_start_v", state["vctrl"])
    model_time, model_vctrl = fit.step_response(model_setup, fitted, state, STEP_PS * 1e-12, cycles)
    model = measure.step_metrics(model_time, model_vctrl, 0.0, period * 1e-9, baseline=transistor["baseline_v"])
    for name, unit, scale in (("peak_excursion_v", "mv", 1e3), ("rise_time_s", "ns", 1e9), ("settling_time_s", "ns", 1e9)):
        stem = name.rsplit("_", 1)[0]
        report(f"step_{stem}_{unit}_transistor", transistor[name] * scale)
        report(f"step_{stem}_{unit}_model", model[name] * scale)
    report("step_error_pct", measure.step_error_pct(model, transistor))
    count = int((time[-1] - edge) / (period * 1e-9))
    middles, ours = measure.cycle_averages(time, vctrl, edge, period * 1e-9, count)
    _, theirs = measure.cycle_averages(model_time, model_vctrl, 0.0, period * 1e-9, count)

    # compare the damping: the undershoot and the whole cycle-averaged response
    report("step_undershoot_mv_transistor", transistor["undershoot_v"] * 1e3)
    report("step_undershoot_mv_model", model["undershoot_v"] * 1e3)
    report("step_rms_difference_mv", measure.rms_difference_v(theirs, ours) * 1e3)
    report("step_damping_error_pct", measure.step_damping_error_pct(model, transistor, theirs, ours))
    np.savetxt(setup.folder / "step.csv", np.column_stack([middles - edge, ours, theirs]), delimiter=",",
               header="time from the first stepped reference edge (s), cycle-averaged vctrl of transistors (V), of the model (V)")


def judge_loop(path, step_ns, vdd):
    """Lock, offsets, power and the state at the step, from the transistor loop's waveforms. Returns time, vctrl,
    the filter capacitor's voltage and the lock state."""
    period = 1e9 / decks.REFERENCE_HZ
    time, reference, feedback, vctrl, current, tank_p, tank_n, capacitor = measure.read_wrdata(path, decks.LOOP_COLUMNS)
    at_step = time >= step_ns * 1e-9
    report("vctrl_at_step_v", float(np.interp(step_ns * 1e-9, time, vctrl)))
    report("c1_at_step_v", float(np.interp(step_ns * 1e-9, time, capacitor)))
    feedback_edges = measure.crossings(time, feedback, vdd / 2)
    before = measure.edge_offsets(measure.crossings(time[~at_step], reference[~at_step], vdd / 2), feedback_edges)
    report("offset_before_step_ps", float(before[-1]) * 1e12)
    state = measure.lock_state(time, reference, feedback, period * 1e-9, vdd / 2)
    window = time >= time[-1] - 20 * period * 1e-9
    power = -vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    report("locked", int(state["locked"]))
    report("worst_offset_ps", state["worst_offset"] * 1e12)
    report("final_offset_ps", state["final_offset"] * 1e12)
    report("feedback_edges", state["feedback_edges"])
    report("reference_edges", state["reference_edges"])
    report("power_mw", power * 1e3)
    report("vctrl_final_v", float(vctrl[-1]))
    report("offset_drift_ps", measure.offset_drift_ps(time, reference, feedback, period * 1e-9, vdd / 2))
    for tone, level in zip(("125", "250"), measure.sidebands_dbc(time, tank_p - tank_n, period * 1e-9)):
        report(f"sideband_{tone}_dbc", level)
    try:
        settled = measure.settle_time(time[at_step], reference[at_step], feedback[at_step], period * 1e-9, vdd / 2)
        report("settle_us", settled * 1e6 - step_ns * 1e-3)
    except measure.MeasureError as error:
        progress(f"no settling time: {error}")
    return time, vctrl, capacitor, state


def run_corner(name, body, errors=(SimulationError, measure.MeasureError, ValueError)):
    """Run one corner of a command bench: the corner and netlist kind in its log, its figures, then its minutes."""
    watch = Stopwatch()
    try:
        setup = Setup.from_environment()
        kind = netlist_kind(setup.netlist)
        describe(setup, kind)
        print(f"# corner {setup.corner}, netlist kind {kind}", flush=True)
        body(setup)
    except errors as error:
        print(f"bench {name} failed: {error}", file=sys.stderr)
        return 1
    report("cpu_minutes", setup.cpu_seconds / 60)
    report("bench_minutes", watch.minutes())
    return 0


def run_command_bench(name, body, description, arguments=None):
    """A command bench that takes no options."""
    argparse.ArgumentParser(description=description).parse_args(arguments)
    return run_corner(name, body)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["vco", "spur", "loop", "bank", "spur_settling"])
    parser.add_argument("--slice-ns", type=float, help="run only this much of the transistor loop, for timing")
    parser.add_argument("--stop-ns", type=int, default=SETTLING_STOP_NS, help="length of the spur_settling run")
    parser.add_argument("--reltol", type=float, help="relative tolerance of the spur_settling run's spur deck")
    parser.add_argument("--cycles", type=int, default=64, help="reference cycles of the transistor loop")
    parser.add_argument("--quadrature-late-ns", type=float,
                        help="run the vco bench's quadrature deck this long and read a second window at its end, for its settling")
    options = parser.parse_args(arguments)
    if options.quadrature_late_ns is not None and options.quadrature_late_ns < quadrature.STOP_NS + quadrature.READ_NS:
        parser.error(f"--quadrature-late-ns must be at least {quadrature.STOP_NS + quadrature.READ_NS:g}")

    def body(setup):
        if options.bench == "vco":
            vco_bench(setup, options.quadrature_late_ns)
        elif options.bench == "spur":
            spur_bench(setup)
        elif options.bench == "spur_settling":
            spur_settling(setup, options.stop_ns, options.reltol)
        elif options.bench == "bank":
            bank_bench(setup)
        else:
            # the transistor loop's chain of runs is the longest of a sign-off
            setup.urgent = True
            loop_bench(setup, options.cycles, options.slice_ns)

    return run_corner(options.bench, body, (SimulationError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
