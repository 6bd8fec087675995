"""The PLL's command benches: vco, spur and loop.

Each reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints `name = number`."""

import argparse
import math
import os
import sys

import numpy as np

from . import decks, measure
from .spice import ROOT, Setup, SimulationError, Stopwatch, netlist_kind

TARGET_HZ = 4.0e9
COVER_LOW_HZ, COVER_HIGH_HZ = 3.90e9, 4.10e9
CONTROL_LOW, CONTROL_MID, CONTROL_HIGH = 0.35, 0.9, 1.45
TEMPERATURES = [-40, -10, 27, 65, 105]
TAIL_CODE = 4
CAPSEL = 3
SAMPLE_BANDS = (9, 28)
SLOPE_CODES = 15
STOP_NS, WINDOW_NS = 16.0, 6.0
# the preset is read late, because the oscillator creeps up a few MHz after 20 ns and the loop must pull that in
PRESET_STOP_NS = 80.0
PREAMBLE_NS, STEP_PS = 150.0, 300.0
SETTLE_STOP_NS = 110.0


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


class Oscillator:
    """Frequency runs of the loaded oscillator at one corner."""

    def __init__(self, setup, vdd, temperature):
        self.setup = setup
        self.vdd = vdd
        self.temperature = temperature
        self.count = 0

    def frequencies(self, points, label, stop_ns=STOP_NS):
        """Frequency in Hz of each point (band, control, slope, capsel, temperature), in one session.

        Every point starts the oscillator afresh and reads it over the last WINDOW_NS of the run."""
        return [values[0] for values in self.readings(points, label, stop_ns, [(stop_ns - WINDOW_NS, stop_ns)])]

    def readings(self, points, label, stop_ns, windows):
        """Frequency in Hz of each point over each window (start, stop in ns), one fresh start a point."""
        runs = []
        for index, (band, control, slope, capsel, temperature) in enumerate(points):
            levels = decks.code_levels(band, TAIL_CODE, slope, capsel)
            runs.append((f"{label}_{index}.txt", temperature, control, levels, self.vdd))
        self.setup.run(label, decks.oscillator_deck(self.setup.includes("vco"), runs, stop_ns))
        self.count += len(runs)
        found = []
        for file, *_ in runs:
            time, differential = measure.read_wrdata(self.setup.folder / file, 1)
            found.append([measure.frequency(time, differential, 0.0, start * 1e-9, stop * 1e-9) for start, stop in windows])
            (self.setup.folder / file).unlink()
        return found

    def settle_error(self, band):
        """Largest difference between the bench's reading window and 100 to 110 ns, at both temperature ends."""
        points = [(band, CONTROL_MID, 0, CAPSEL, temperature) for temperature in (-40, 105)]
        found = self.readings(points, "settle", SETTLE_STOP_NS, [(STOP_NS - WINDOW_NS, STOP_NS), (SETTLE_STOP_NS - 10, SETTLE_STOP_NS)])
        for (early, late), temperature in zip(found, (-40, 105)):
            progress(f"settling at {temperature} C: {early / 1e6:.2f} MHz early, {late / 1e6:.2f} MHz at 100 to 110 ns")
        return max(abs(late - early) for early, late in found)

    def sweep(self, bands, controls, slope=0, capsel=CAPSEL, label="bands", stop_ns=STOP_NS):
        points = [(band, control, slope, capsel, self.temperature) for control in controls for band in bands]
        values = dict(zip([(point[0], point[1]) for point in points], self.frequencies(points, label, stop_ns)))
        return {band: [(control, values[band, control]) for control in controls] for band in bands}

    def search(self):
        """The logic's band search at 0.9 V: binary, MSB first, then the nearer of c and c + 1."""
        code = 0
        for bit in reversed(range(5)):
            trial = code | (1 << bit)
            if self.frequencies([(trial, CONTROL_MID, 0, CAPSEL, self.temperature)], f"search{bit}")[0] > TARGET_HZ:
                code = trial
        candidates = [code] + ([code + 1] if code < 31 else [])
        found = self.frequencies([(band, CONTROL_MID, 0, CAPSEL, self.temperature) for band in candidates], "search_final")
        return candidates[int(np.argmin([abs(value - TARGET_HZ) for value in found]))]

    def trim(self, band):
        """Readouts at both temperature ends with slope codes 0 and 15, held at vdd / 2, then the logic's trim."""
        hold = self.vdd / 2
        points = [(band, hold, slope, CAPSEL, temperature) for slope in (0, SLOPE_CODES) for temperature in (-40, 105)]
        cold_low, hot_low, cold_high, hot_high = self.frequencies(points, "trim")
        code, failed, predicted = measure.trim(cold_low, hot_low, cold_high, hot_high, TARGET_HZ)
        per_code = ((hot_high - cold_high) - (hot_low - cold_low)) / SLOPE_CODES
        return code, failed, predicted, per_code

    def drift(self, bands, slope, capsel=CAPSEL, temperatures=TEMPERATURES, label="drift"):
        points = [(band, CONTROL_MID, slope, capsel, temperature) for band in bands for temperature in temperatures]
        values = iter(self.frequencies(points, label))
        return {band: [next(values) for _ in temperatures] for band in bands}


def nearest_band(tuning, target):
    return min(tuning, key=lambda band: abs(dict(tuning[band])[CONTROL_MID] - target))


def corner_values():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return vdd, temperature


def describe(setup, kind):
    progress(f"corner {setup.corner}{' sample ' + setup.seed if setup.seed else ''}, netlist {setup.netlist} ({kind})")


def vco_bench(setup):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)
    sample = bool(setup.seed)
    controls = [CONTROL_MID] if sample else [CONTROL_LOW, CONTROL_MID, CONTROL_HIGH]
    # a mismatch sample needs only the steps that touch 3.90 to 4.10 GHz, so it starts with the middle bands
    bands = list(range(SAMPLE_BANDS[0], SAMPLE_BANDS[1] + 1)) if sample else list(range(32))
    progress(f"sweeping bands {bands[0]} to {bands[-1]} at {controls} V")
    tuning = oscillator.sweep(bands, controls)
    centres = [dict(tuning[band])[CONTROL_MID] for band in bands]
    if sample and not (centres[0] > COVER_HIGH_HZ and centres[-1] < COVER_LOW_HZ):
        progress("the middle bands do not span 3.90 to 4.10 GHz; sweeping all 32")
        tuning = oscillator.sweep(range(32), controls)
        centres = [dict(tuning[band])[CONTROL_MID] for band in range(32)]
    with open(setup.folder / "tuning.csv", "w") as table:
        table.write("band,control_v,frequency_hz\n")
        table.writelines(f"{band},{control},{value:.6e}\n" for band in tuning for control, value in tuning[band])
    report("band_step_max_mhz", measure.band_step_max(centres, COVER_LOW_HZ, COVER_HIGH_HZ) / 1e6)
    if not sample:
        report("f_lowest_ghz", min(value for _, value in tuning[31]) / 1e9)
        report("f_highest_ghz", max(value for _, value in tuning[0]) / 1e9)
        up, down = measure.tuning_reach(tuning)
        report("tune_up_min_mhz", up / 1e6)
        report("tune_down_min_mhz", down / 1e6)
    centre_band = nearest_band(tuning, TARGET_HZ)
    progress(f"trimming on band {centre_band}")
    code, failed, predicted, per_code = oscillator.trim(centre_band)
    bands = [centre_band] if sample else sorted({nearest_band(tuning, target) for target in (COVER_LOW_HZ, TARGET_HZ, COVER_HIGH_HZ)})
    progress(f"drift at slope code {code} on bands {bands}")
    drifts = oscillator.drift(bands, code)
    report("drift_mhz", max(measure.drift(values) for values in drifts.values()) / 1e6)
    report("trim_code", code)
    report("trim_failed", int(failed))
    report("trim_predicted_mhz", predicted / 1e6)
    report("mhz_per_slope_code", per_code / 1e6)
    if not sample:
        uncompensated = oscillator.drift([centre_band], 0, temperatures=[-40, 27, 105], label="uncompensated")[centre_band]
        report("drift_uncomp_mhz", measure.drift(uncompensated) / 1e6)
        bare = oscillator.drift([centre_band], 0, capsel=0, temperatures=[-40, 105], label="bare")[centre_band]
        report("drift_code0_without_comp_mhz", (bare[-1] - bare[0]) / 1e6)
        report("drift_code0_with_comp_mhz", (uncompensated[-1] - uncompensated[0]) / 1e6)
        report("band_centre_4g", centre_band)
        report("settle_error_mhz", oscillator.settle_error(centre_band) / 1e6)
    report("oscillator_runs", oscillator.count)


def preset(oscillator, stop_ns=PRESET_STOP_NS):
    """The band nearest 4.0 GHz by the logic's search, and the control voltage that gives 4.0 GHz on it."""
    band = oscillator.search()
    controls = [0.6, CONTROL_MID, 1.2]
    values = [frequency for _, frequency in oscillator.sweep([band], controls, label="preset", stop_ns=stop_ns)[band]]
    fit = np.polyfit(controls, values, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, TARGET_HZ])) if abs(root.imag) < 1e-9 and CONTROL_LOW <= root.real <= CONTROL_HIGH]
    if not roots:
        raise SimulationError(f"band {band} does not reach 4.0 GHz within {CONTROL_LOW} to {CONTROL_HIGH} V")
    control = min(roots, key=lambda root: abs(root - CONTROL_MID))
    gain = float(np.polyval(np.polyder(fit), control))
    return band, control, gain


def spur_bench(setup):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)
    # the spur loop's oscillator is behavioural and sits at 4.0 GHz by construction, so an early reading serves
    band, control, gain = preset(oscillator, STOP_NS)
    progress(f"band {band}, {control:.3f} V for 4.0 GHz, Kvco {gain / 1e6:.1f} MHz/V")
    setup.run("spur", decks.spur_deck(setup.includes(), control, gain, vdd))
    time, reference, feedback, vctrl = measure.read_wrdata(setup.folder / "spur.txt", 3)
    state = measure.lock_state(time, reference, feedback, 1 / decks.REFERENCE_HZ, vdd / 2)
    if not state["locked"]:
        raise SimulationError(f"the spur loop did not lock: worst offset {state['worst_offset'] * 1e12:.0f} ps")
    ripple = measure.tone_amplitude(time, vctrl, decks.REFERENCE_HZ, 32)
    report("ref_spur_dbc", measure.spur_dbc(ripple, gain, decks.REFERENCE_HZ))
    report("ripple_uv", ripple * 1e6)
    report("kvco_mhz_per_v", gain / 1e6)
    report("static_offset_ps", state["final_offset"] * 1e12)
    if not setup.seed:
        log = setup.run("pump", decks.pump_deck(setup.includes(), control))
        for label in ("m40", "27", "105"):
            report(f"icp_r1_{label}_v", printed_value(log, f"icp_{label}") * printed_value(log, f"r1_{label}"))
        report("vctrl_node_ff", printed_value(log, "node_cap") * 1e15)


def printed_value(log, name):
    from .spice import printed
    return printed(log, name)[-1]


def loop_bench(setup, cycles=64, slice_ns=None):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)
    band, control, gain = preset(oscillator)
    progress(f"preset band {band}, control {control:.4f} V, Kvco {gain / 1e6:.1f} MHz/V")
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    includes = setup.includes("vco", "pll")
    period = 1e9 / decks.REFERENCE_HZ

    # find the feedback clock's level at the start and its first edge, with the reference held low
    setup.run("loop_level", decks.loop_deck(includes, levels, control, 0.08, vdd))
    time, _, feedback, _, _, tank, _, _ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
    high = bool(feedback[0] > vdd / 2)
    common = float(tank[0])
    progress(f"feedback starts {'high' if high else 'low'}, tank common mode {common:.3f} V; the detector starts cleared")
    setup.run("loop_start", decks.loop_deck(includes, levels, control, 3 * period, vdd, feedback_high=high, tank_common=common))
    time, _, feedback, *_ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
    edges = measure.crossings(time, feedback, vdd / 2)
    edges = edges[edges > 0.5e-9]
    if len(edges) == 0:
        raise SimulationError("the feedback clock never rose in the first three reference periods")
    first_ns = edges[0] * 1e9

    # hold the loop at zero phase error through its start-up, then step the reference 300 ps early
    held = math.ceil(PREAMBLE_NS / period)
    step_ns = first_ns + (held - 0.5) * period
    if slice_ns:
        cycles = max(1, math.ceil(slice_ns / period))
    reference_edges = [first_ns + index * period for index in range(held)]
    reference_edges += [first_ns + index * period - STEP_PS / 1000 for index in range(held, held + cycles)]
    stop_ns = step_ns + cycles * period
    progress(f"reference on the first feedback edge at {first_ns:.3f} ns for {held} cycles, then {STEP_PS} ps early "
             f"from {step_ns:.2f} ns for {cycles} cycles")
    setup.run("loop", decks.loop_deck(includes, levels, control, stop_ns, vdd, reference_edges, feedback_high=high,
                                      tank_common=common))
    report("band", band)
    report("vctrl_preset_v", control)
    report("cpu_minutes", setup.cpu_seconds / 60)
    if slice_ns:
        time, *_ = measure.read_wrdata(setup.folder / "loop.txt", decks.LOOP_COLUMNS)
        report("slice_ns", (time[-1] - time[0]) * 1e9)
        return
    judge_loop(setup.folder / "loop.txt", step_ns, vdd)


def judge_loop(path, step_ns, vdd):
    """Lock, offsets, power and the state at the step, from the transistor loop's waveforms."""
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
    return time, reference, feedback, vctrl, tank_p - tank_n


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["vco", "spur", "loop"])
    parser.add_argument("--slice-ns", type=float, help="run only this much of the transistor loop, for timing")
    parser.add_argument("--cycles", type=int, default=64, help="reference cycles of the transistor loop")
    options = parser.parse_args(arguments)
    watch = Stopwatch()
    try:
        setup = Setup.from_environment()
        kind = netlist_kind(setup.netlist)
        describe(setup, kind)
        print(f"# corner {setup.corner}, netlist kind {kind}", flush=True)
        if options.bench == "vco":
            vco_bench(setup)
        elif options.bench == "spur":
            spur_bench(setup)
        else:
            loop_bench(setup, options.cycles, options.slice_ns)
    except (SimulationError, measure.MeasureError) as error:
        print(f"bench {options.bench} failed: {error}", file=sys.stderr)
        return 1
    report("bench_minutes", watch.minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
