"""Compensation trim bench."""

import math
import re
import sys

import numpy as np

from . import bench, decks, linear, measure
from .oscillator import CAPSEL, CONTROL_MID, TAIL_CODE, TARGET_HZ, WINDOW_NS, Oscillator, corner_values, progress, report
from .spice import ROOT, SimulationError

COLD, HOT = -40, 105
SLOPE_CODES = 15
NOISE_POINTS = (10e3, 100e3, 1e6, 10e6)
VCOMP_OFFSET = 0.01
CONTROL_STEP = 0.05
# Read both gains over 44 to 50 ns. The bias nodes that the tank's start-up moves come within 0.5 MHz of their
# 100 ns reading only by then at ss_hot and -40 C. The trim's readouts are the vco bench's, 50 to 56 ns.
SETTLED_STOP_NS = 50.0

# loop values at tt; Icp*R1 follows vdd alone, so the pump current is scaled by vdd
PUMP_A = 100e-6
FILTER_R1 = 29e3
FILTER_C1 = 20e-12
FILTER_C2 = 0.1e-12 + 1.13e-12


def noise_deck(includes, vdd, slope=0):
    """comp_bias fed by the bias block and loaded by the capbank's compensation gates, tank held at 0.9 V."""
    levels = decks.code_levels(0, 0, slope, 3)
    pins = ["s0", "s1", "s2", "s3", "cc0", "cc1", "b0", "b1", "b2", "b3", "b4"]
    sources = "\n".join(f"v{pin} {pin} 0 dc {vdd * levels[pin]:g}" for pin in pins)
    # drop the diode that stands in for comp_bias, and name the supply as the noise input
    lines = decks.bias_fixture().split("\n")
    kept = [line for line in lines if not line.startswith("xloadibias_comp ")]
    if len(kept) != len(lines) - 1 or "vsupply vdd 0 dc {vdd}" not in kept:
        raise SimulationError("the bias fixture no longer has the supply and ibias_comp load that the noise deck edits")
    fixture = "\n".join(kept).replace("vsupply vdd 0 dc {vdd}", "vsupply vdd 0 dc {vdd} ac 0")
    return f"""* Compensation path noise
{includes}
{fixture}
{sources}
xcomp vcomp s0 s1 s2 s3 ibias_comp vdd 0 comp_bias
vtankp tankp 0 dc 0.9
vtankn tankn 0 dc 0.9
xbank tankp tankn b0 b1 b2 b3 b4 vcomp cc0 cc1 vdd 0 capbank
.options sparse
.control
op
noise v(vcomp) vsupply dec 20 1e3 1e8
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def offset_vco(text, offset):
    """The upper level vco with a series source of `offset` volts between comp_bias and the capbank's vcomp."""
    pattern = re.compile(r"^(Xcompbias\s+)vcomp(\s)", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("the vco netlist has no single comp_bias instance driving vcomp")
    text = pattern.sub(r"\1vcompsource\2", text)
    return text.replace(".ends vco", f"voffset vcomp vcompsource dc {offset:g}\n.ends vco", 1)


def noise_at(frequencies, density, points=NOISE_POINTS):
    """The density at each point, interpolated on log-log axes; every point must lie inside the sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2 or density.shape != frequencies.shape:
        raise measure.MeasureError("a noise spectrum needs two or more frequencies, one density each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("the noise spectrum holds a value that is not a number")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(density <= 0):
        raise measure.MeasureError("noise frequencies must be positive and rising, densities positive")
    if min(points) < frequencies[0] or max(points) > frequencies[-1]:
        raise measure.MeasureError(f"the spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz only")
    return [float(10 ** np.interp(math.log10(point), np.log10(frequencies), np.log10(density))) for point in points]


def gain_hz_per_volt(low_hz, high_hz, offset):
    """Gain from vcomp into frequency from two readings with vcomp offset by -offset and +offset."""
    if not (offset > 0 and all(math.isfinite(value) and value > 0 for value in (low_hz, high_hz))):
        raise measure.MeasureError("the gain needs two positive readings and a positive offset")
    return (high_hz - low_hz) / (2 * offset)


def trim_readouts(oscillator, band):
    """The four readouts of the logic's trim on `band`: slope codes 0 and 15 at both ends, held at vdd / 2."""
    hold = oscillator.vdd / 2
    points = [(band, hold, slope, CAPSEL, temperature) for slope in (0, SLOPE_CODES) for temperature in (COLD, HOT)]
    return oscillator.frequencies(points, "trim")


def trim_figures(cold_low, hot_low, cold_high, hot_high):
    """The logic's trim and the figures beside it: (code, failed, predicted Hz, Hz per code, drift at code 0 Hz)."""
    code, failed, predicted = measure.trim(cold_low, hot_low, cold_high, hot_high, TARGET_HZ)
    drift_low, drift_high = hot_low - cold_low, hot_high - cold_high
    return code, failed, predicted, (drift_high - drift_low) / SLOPE_CODES, drift_low


def offset_frequency(setup, oscillator, band, offset):
    """One oscillator run on `band` at 0.9 V and slope code 0, with vcomp offset by a series source."""
    vco = offset_vco((ROOT / "analog" / "vco.spice").read_text(), offset)
    label = f"offset_{'plus' if offset > 0 else 'minus'}"
    (setup.folder / f"{label}_vco.spice").write_text(vco)
    includes = setup.includes() + f'\n.include "{setup.folder / (label + "_vco.spice")}"'
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    file = f"{label}.txt"
    setup.run(label, decks.oscillator_deck(includes, [(file, oscillator.temperature, CONTROL_MID, levels, oscillator.vdd)],
                                          SETTLED_STOP_NS))
    time, differential = measure.read_wrdata(setup.folder / file, 1)
    (setup.folder / file).unlink()
    oscillator.count += 1
    return measure.frequency(time, differential, 0.0, (SETTLED_STOP_NS - WINDOW_NS) * 1e-9, SETTLED_STOP_NS * 1e-9)


def trim_bench(setup):
    vdd, temperature = corner_values()
    oscillator = Oscillator(setup, vdd, temperature)

    # find the band by the logic's search
    band = oscillator.search()
    progress(f"band {band} by the search at {temperature:g} C")

    # run the four readouts and the logic's rule
    readouts = trim_readouts(oscillator, band)
    code, failed, predicted, per_code, drift_low = trim_figures(*readouts)
    progress(f"readouts {', '.join(f'{value / 1e6:.2f}' for value in readouts)} MHz (code 0 cold, hot, code 15 cold, hot)")
    report("band", band)
    report("trim_code", code)
    report("trim_failed", int(failed))
    report("trim_predicted_mhz", predicted / 1e6)
    report("mhz_per_slope_code", per_code / 1e6)
    report("drift_code0_mhz", drift_low / 1e6)
    if setup.corner != "tt":
        progress("the compensation path's jitter is estimated at tt alone, where its row is held")
        report("oscillator_runs", oscillator.count)
        return

    # measure vcomp's noise
    progress("noise of vcomp")
    setup.run("noise", noise_deck(setup.includes(), vdd))
    frequencies, density = measure.read_wrdata(setup.folder / "noise.txt", 1)
    for name, value in zip(("10khz", "100khz", "1mhz", "10mhz"), noise_at(frequencies, density)):
        report(f"vcomp_noise_{name}_nv", value * 1e9)

    # measure the gain from vcomp and the oscillator's own gain
    progress(f"gain from vcomp, +-{VCOMP_OFFSET * 1e3:g} mV on band {band}")
    low = offset_frequency(setup, oscillator, band, -VCOMP_OFFSET)
    high = offset_frequency(setup, oscillator, band, VCOMP_OFFSET)
    gain = gain_hz_per_volt(low, high, VCOMP_OFFSET)
    controls = [CONTROL_MID - CONTROL_STEP, CONTROL_MID + CONTROL_STEP]
    tuning = oscillator.sweep([band], controls, label="kvco", stop_ns=SETTLED_STOP_NS)[band]
    kvco = (tuning[1][1] - tuning[0][1]) / (2 * CONTROL_STEP)
    report("vcomp_gain_mhz_per_mv", gain / 1e9)
    report("kvco_mhz_per_v", kvco / 1e6)

    # shape the path's FM noise by the linear loop
    loop = linear.Loop(PUMP_A * vdd / 1.8, kvco, FILTER_R1, FILTER_C1, FILTER_C2)
    report("comp_jitter_ps", linear.fm_jitter_ps(frequencies, density, abs(gain), loop))
    report("oscillator_runs", oscillator.count)


def main(arguments=None):
    return bench.run_command_bench("trim", trim_bench, __doc__, arguments)


if __name__ == "__main__":
    sys.exit(main())
