"""Spur bench with a locked loop's tank on the varactor, a diagnostic of the 8 GHz ripple on vctrl."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, kit, measure
from .spice import INIT, Setup, SimulationError, printed

CARRIER_HZ = decks.DIVIDE * decks.REFERENCE_HZ
HARMONICS = 5
FIT_CYCLES = 16
STOP_NS = 1500
STEP_PS = 5
PROBES = "v(ref) v(fb) v(vctrl) v(xlpf.z) v(xcp.vbuf) v(xcp.bin) v(xcp.vrep) v(xcp.sp) v(xcp.sn)"
PROBE_NAMES = ["ref", "fb", "vctrl", "z", "vbuf", "bin", "vrep", "sp", "sn"]
CASES = ("bench", "flat", "ripple")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def carrier_fit(time, feedback, signals, level, period, cycles=FIT_CYCLES, harmonics=HARMONICS, tank=None):
    """Fourier series of each signal against the carrier's phase since the last feedback edge.

    The carrier's phase counts whole cycles at the rising zero crossings of tank (the first two signals'
    difference when not given) and is interpolated between them. Over the last `cycles` feedback periods each
    signal is fitted as dc + sum of a_h cos(2 pi h psi) + b_h sin(2 pi h psi), with psi the carrier cycles since
    the feedback clock's latest rising edge. Returns one array [dc, a_1, b_1, ..., a_H, b_H] a signal."""
    time, feedback, *signals = measure._checked(time, feedback, *signals)
    tank = signals[0] - signals[1] if tank is None else np.asarray(tank, dtype=float)
    edges = measure.crossings(time, feedback, level)
    edges = edges[edges >= time[-1] - (cycles + 0.5) * period]
    if len(edges) < cycles:
        raise measure.MeasureError(f"only {len(edges)} feedback edges in the last {cycles} periods")
    zeros = measure.crossings(time, tank, 0.0)
    zeros = zeros[(zeros >= edges[0] - period / 8) & (zeros <= edges[-1] + period / 8)]
    intervals = np.diff(zeros)
    middle = float(np.median(intervals)) if len(intervals) else math.inf
    if (len(zeros) < 8 * cycles or np.any(np.abs(intervals - middle) > 0.25 * middle)
            or zeros[0] - edges[0] > 1.25 * middle or edges[-1] - zeros[-1] > 1.25 * middle):
        raise measure.MeasureError("the tank's zero crossings are missing or irregular")
    inside = (time >= edges[0]) & (time < edges[-1])
    count = np.arange(len(zeros), dtype=float)
    phase = np.interp(time[inside], zeros, count)
    latest = np.searchsorted(edges, time[inside], side="right") - 1
    psi = phase - np.interp(edges, zeros, count)[latest]
    columns = [np.ones(len(psi))]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * psi), np.sin(2 * math.pi * order * psi)]
    matrix = np.stack(columns, axis=1)
    return [np.linalg.lstsq(matrix, signal[inside], rcond=None)[0] for signal in signals]


def harmonic(coefficients, order):
    """Amplitude of one harmonic of a carrier_fit series."""
    return float(math.hypot(coefficients[2 * order - 1], coefficients[2 * order]))


def tank_expression(coefficients, scale=1.0):
    """A B-source expression of a carrier_fit series on the spur deck's carrier phase, 4 GHz time plus deviation.

    The spur deck's feedback clock rises where that phase is a whole number, so the series keeps its place
    against the feedback edge. scale multiplies every harmonic, not the level."""
    terms = [f"{coefficients[0]:.6f}"]
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        angle = f"2*pi*{order}*({CARRIER_HZ:g}*time+v(deviation))"
        terms += [f"{scale * coefficients[2 * order - 1]:+.6e}*cos({angle})", f"{scale * coefficients[2 * order]:+.6e}*sin({angle})"]
    return "".join(terms)


def feedback_sharpness(time, feedback, vdd, period, cycles=FIT_CYCLES):
    """The spur deck's feedback sharpness that gives the mean slope of the last rising edges at vdd / 2."""
    time, feedback = measure._checked(time, feedback)
    above = feedback > vdd / 2
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    index = index[time[index] >= time[-1] - (cycles + 0.5) * period]
    if len(index) < cycles:
        raise measure.MeasureError(f"only {len(index)} rising feedback edges in the last {cycles} periods")
    slope = np.mean((feedback[index + 1] - feedback[index]) / (time[index + 1] - time[index]))
    return float(slope / (vdd / 2 * 2 * math.pi / period))


def step_tail_ps(time, vctrl, capacitor, period, icp_r1, cycles=4):
    """The part of a loop's offset that still drives the filter capacitor, in ps.

    The mean of vctrl less the capacitor's voltage over the last `cycles` periods, over R1, is the charge that
    the pump delivers each cycle while C1 settles from the step; at Icp it takes this much phase error."""
    time, vctrl, capacitor = measure._checked(time, vctrl, capacitor)
    if not icp_r1 > 0:
        raise measure.MeasureError("the tail needs a positive Icp R1")
    if time[-1] - time[0] < cycles * period:
        raise measure.MeasureError(f"the waveform is shorter than {cycles} periods")
    grid = np.linspace(time[-1] - cycles * period, time[-1], 8000 * cycles, endpoint=False)
    difference = np.mean(np.interp(grid, time, vctrl) - np.interp(grid, time, capacitor))
    return float(difference * period / icp_r1 * 1e12)


def loop_record(folder, vdd):
    """The locked loop's preset, gain, tank series and vctrl series from a loop bench folder."""
    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"can't read the loop's log: {error}") from None
    control = printed(log, "vctrl_preset_v")[-1]
    gain = printed(log, "kvco_preset_mhz_per_v")[-1] * 1e6
    offset = printed(log, "final_offset_ps")[-1]
    time, _, feedback, vctrl, _, tank_p, tank_n, capacitor = measure.read_wrdata(folder / "loop.txt", decks.LOOP_COLUMNS)
    series_p, series_n, series_vctrl = carrier_fit(time, feedback, [tank_p, tank_n, vctrl], vdd / 2, 1 / decks.REFERENCE_HZ)
    return {"control": control, "gain": gain, "offset_ps": offset, "p": series_p, "n": series_n, "vctrl": series_vctrl,
            "waveforms": (time, vctrl, capacitor),
            "sharpness": feedback_sharpness(time, feedback, vdd, 1 / decks.REFERENCE_HZ)}


def spur_record(folder, temperature):
    """The spur bench's static offset and its Icp R1 at the corner's temperature, from its run folder."""
    try:
        log = (Path(folder) / "command.log").read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"can't read the spur bench's log: {error}") from None
    label = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return printed(log, "static_offset_ps")[-1], printed(log, f"icp_r1_{label}_v")[-1]


def tone(time, signal, frequency_hz, span, points_per_ns=1000):
    """Amplitude of one tone over the last `span` seconds, on a fine uniform grid."""
    grid = np.linspace(time[-1] - span, time[-1], int(span * 1e9 * points_per_ns), endpoint=False)
    values = np.interp(grid, time, signal)
    return float(2 * abs(np.mean(values * np.exp(-2j * math.pi * frequency_hz * grid))))


def judge(path, gain, vdd):
    """Lock, static offset, spur and the pump's inner levels from one run's waveforms."""
    period = 1 / decks.REFERENCE_HZ
    time, reference, feedback, vctrl, capacitor, vbuf, bin_, vrep, source, sink = measure.read_wrdata(path, len(PROBE_NAMES))
    state = measure.lock_state(time, reference, feedback, period, vdd / 2)
    if not state["locked"]:
        raise SimulationError(f"{path.name}: the loop did not lock (worst offset {state['worst_offset'] * 1e12:.0f} ps)")
    last = time >= time[-1] - 4 * period
    grid = np.linspace(time[-1] - 4 * period, time[-1], 32000, endpoint=False)

    def mean(signal):
        return float(np.mean(np.interp(grid, time, signal)))

    ripple = tone(time, vctrl, decks.REFERENCE_HZ, 32 * period)
    return {"static_offset_ps": state["final_offset"] * 1e12,
            "offset_drift_ps": measure.offset_drift_ps(time, reference, feedback, period, vdd / 2),
            "ref_spur_dbc": measure.spur_dbc(ripple, gain, decks.REFERENCE_HZ),
            "ripple_125m_uv": ripple * 1e6,
            "ripple_8g_mv": tone(time, vctrl, 2 * CARRIER_HZ, 4 * period) * 1e3,
            "vctrl_pp_mv": float(np.ptp(vctrl[last])) * 1e3,
            "vctrl_minus_z_mv": (mean(vctrl) - mean(capacitor)) * 1e3,
            "vbuf_minus_vctrl_mv": (mean(vbuf) - mean(vctrl)) * 1e3,
            "vrep_minus_bin_mv": (mean(vrep) - mean(bin_)) * 1e3,
            "sp_minus_vctrl_mv": (mean(source) - mean(vctrl)) * 1e3,
            "sn_minus_vctrl_mv": (mean(sink) - mean(vctrl)) * 1e3}


def case_deck(case, record, scale, sharpness):
    """Tank sources, time step and feedback sharpness of one case: the spur bench's deck as it is, the tank held at
    the loop's level, or the loop's tank; the last two with the given feedback edge."""
    if case == "bench":
        return decks.SPUR_TANK, 20, 30
    if case == "flat":
        return f"vtankp tankp 0 dc {record['p'][0]:.6f}\nvtankn tankn 0 dc {record['n'][0]:.6f}", STEP_PS, sharpness
    return (f"btankp tankp 0 v={tank_expression(record['p'], scale)}\n"
            f"btankn tankn 0 v={tank_expression(record['n'], scale)}"), STEP_PS, sharpness


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("loop", type=Path, help="a loop bench's run folder at the same corner")
    parser.add_argument("folder", type=Path, help="work folder")
    parser.add_argument("--cases", nargs="*", choices=CASES, default=list(CASES), help="none for the comparison alone")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the tank's harmonics")
    parser.add_argument("--feedback", choices=["loop", "bench"], default="loop",
                        help="the feedback edge of the flat and ripple cases: the loop's divider or the spur bench's")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    parser.add_argument("--spur", type=Path, help="the spur bench's run folder at the same corner, for the comparison")
    options = parser.parse_args(arguments)

    _, vdd, temperature, _ = kit.CORNERS[options.corner]
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(options.corner))
    (folder / "cells.spice").write_text(kit.cells())
    (folder / ".spiceinit").write_text(INIT)
    try:
        record = loop_record(options.loop, vdd)
        if options.spur:
            spur_offset, icp_r1 = spur_record(options.spur, temperature)
            tail = step_tail_ps(*record["waveforms"], 1 / decks.REFERENCE_HZ, icp_r1)
    except (SimulationError, measure.MeasureError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    progress(f"corner {options.corner}, netlist kind schematic; loop run {options.loop.resolve()}")
    progress(f"loop: preset {record['control']:.4f} V, Kvco {record['gain'] / 1e6:.1f} MHz/V, final offset "
             f"{record['offset_ps']:+.1f} ps, tank {harmonic(record['p'], 1) * 1e3:.0f} mV at 4 GHz, common mode "
             f"{(harmonic(record['p'], 2) + harmonic(record['n'], 2)) / 2 * 1e3:.1f} mV at 8 GHz")
    report("loop_final_offset_ps", record["offset_ps"])
    report("loop_ripple_8g_mv", harmonic(record["vctrl"], 2) * 1e3)
    report("tank_scale", options.scale)
    report("loop_feedback_sharpness", record["sharpness"])
    edge = record["sharpness"] if options.feedback == "loop" else 30
    if options.spur:
        report("spur_static_offset_ps", spur_offset)
        report("loop_step_tail_ps", tail)
        report("loop_offset_less_tail_ps", record["offset_ps"] - tail)
        report("loop_less_tail_minus_spur_ps", record["offset_ps"] - tail - spur_offset)
    if not options.cases:
        return 0

    setup = Setup(folder / "header.spice", folder / "cells.spice", folder, options.corner)

    def run(case):
        tank, step, sharpness = case_deck(case, record, options.scale, edge)
        deck = decks.spur_deck(setup.includes(), record["control"], record["gain"], vdd, STOP_NS, step, tank, PROBES, sharpness,
                               largest_ps=step)
        deck = deck.replace("wrdata spur.txt", f"wrdata {case}.txt")
        progress(f"running case {case}")
        setup.run(case, deck)
        return judge(folder / f"{case}.txt", record["gain"], vdd)

    try:
        with ThreadPoolExecutor(options.jobs) as pool:
            results = dict(zip(options.cases, pool.map(run, options.cases)))
    except (SimulationError, measure.MeasureError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    for case, figures in results.items():
        for name, value in figures.items():
            report(f"{case}_{name}", value)
    offsets = {case: figures["static_offset_ps"] for case, figures in results.items()}
    if "bench" in offsets and "flat" in offsets:
        report("feedback_edge_shift_ps", offsets["flat"] - offsets["bench"])
    if "flat" in offsets and "ripple" in offsets:
        report("ripple_shift_ps", offsets["ripple"] - offsets["flat"])
    if options.spur and "ripple" in offsets:
        report("loop_less_tail_minus_ripple_case_ps", record["offset_ps"] - tail - offsets["ripple"])
    report("cpu_minutes", setup.cpu_seconds / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
