"""Waveform measurements of the PLL benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured: missing, garbled or too short."""


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors into (time, [values...])."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns, found {table.shape[1]} in {table.shape[0]} rows")
    time = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: vectors do not share one time axis")
    return _checked(time, *[table[:, column] for column in range(1, 2 * count, 2)])


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if any(signal.shape != time.shape for signal in signals):
        raise MeasureError("time and signal lengths differ")
    if not np.all(np.isfinite(time)) or any(not np.all(np.isfinite(signal)) for signal in signals):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return (time, *signals)


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level in one direction, linearly interpolated."""
    time, signal = _checked(time, signal)
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, level, start=0.0, stop=math.inf):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def edge_offsets(reference_edges, feedback_edges):
    """For each reference edge, the nearest feedback edge minus it (positive when feedback lags)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(reference_edges) == 0 or len(feedback_edges) == 0:
        raise MeasureError("no edges to compare")
    place = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1) if len(feedback_edges) > 1 else np.zeros(len(reference_edges), int)
    candidates = np.stack([feedback_edges[np.maximum(place - 1, 0)], feedback_edges[place]])
    nearest = np.argmin(np.abs(candidates - reference_edges), axis=0)
    return candidates[nearest, np.arange(len(reference_edges))] - reference_edges


def lock_state(time, reference, feedback, period, level, cycles=20, tolerance=0.02):
    """Lock by the loop's own criterion over the last `cycles` reference periods.

    The window holds the last `cycles` reference edges that lie at least half a period before the end, and
    reaches half a period either side of them, so a feedback edge a little early or late is never cut off.
    Locked means as many feedback edges as reference edges in it, and every reference-to-feedback offset
    within tolerance times the period."""
    time, reference, feedback = _checked(time, reference, feedback)
    reference_edges = crossings(time, reference, level)
    reference_edges = reference_edges[reference_edges <= time[-1] - period / 2]
    if len(reference_edges) < cycles:
        raise MeasureError(f"the run holds fewer than {cycles} whole reference cycles")
    window = reference_edges[-cycles:]
    start, end = window[0] - period / 2, window[-1] + period / 2
    feedback_edges = crossings(time, feedback, level)
    inside = feedback_edges[(feedback_edges >= start) & (feedback_edges < end)]
    offsets = edge_offsets(window, feedback_edges) if len(feedback_edges) else np.full(len(window), np.inf)
    worst = float(np.max(np.abs(offsets)))
    same_count = len(window) == len(inside)
    return {
        "locked": bool(same_count and worst <= tolerance * period),
        "worst_offset": worst,
        "final_offset": float(offsets[-1]),
        "reference_edges": len(window),
        "feedback_edges": len(inside),
    }


def settle_time(time, reference, feedback, period, level, tolerance=0.02):
    """First reference edge after which every offset stays within tolerance times the period."""
    reference_edges = crossings(time, reference, level)
    feedback_edges = crossings(time, feedback, level)
    offsets = np.abs(edge_offsets(reference_edges, feedback_edges))
    outside = np.nonzero(offsets > tolerance * period)[0]
    if len(outside) and outside[-1] == len(offsets) - 1:
        raise MeasureError("the offsets are outside tolerance at the last edge")
    return float(reference_edges[0] if len(outside) == 0 else reference_edges[outside[-1] + 1])


def tone_amplitude(time, signal, frequency_hz, periods):
    """Amplitude of one tone over the last whole `periods` of it, by a Fourier sum on a uniform grid."""
    time, signal = _checked(time, signal)
    span = periods / frequency_hz
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError("the waveform is shorter than the analysis window")
    grid = np.linspace(time[-1] - span, time[-1], 64 * periods, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency_hz * grid
    return float(2 * abs(np.mean(values * np.exp(-1j * phase))))


def spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """Sideband of a sinusoidal control ripple, by narrow-band FM: beta / 2 with beta = Kvco A / fref."""
    if ripple_volts < 0 or kvco_hz_per_volt <= 0 or reference_hz <= 0:
        raise MeasureError("spur needs a non-negative ripple and positive gain and reference")
    beta = kvco_hz_per_volt * ripple_volts / reference_hz
    return 20 * math.log10(max(beta / 2, 1e-15))


def band_step_max(frequencies, low, high):
    """Largest step between adjacent band codes among the steps whose span touches [low, high].

    frequencies lists the bands in code order, code 0 first."""
    values = np.asarray(frequencies, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("band steps need two or more finite band frequencies")
    steps = []
    for first, second in zip(values[:-1], values[1:]):
        if min(first, second) <= high and max(first, second) >= low:
            steps.append(abs(first - second))
    if not steps:
        raise MeasureError(f"no band step touches {low:g} to {high:g}")
    return max(steps)


def tuning_reach(tuning):
    """Least rise and least fall, over every band, from the frequency at the centre voltage.

    tuning maps each band to a list of (control voltage, frequency) with the centre voltage among them
    flagged by its position: the middle entry of the sorted voltages."""
    ups, downs = [], []
    for band, points in tuning.items():
        points = sorted(points)
        if len(points) < 3:
            raise MeasureError(f"band {band} needs three control voltages")
        centre = points[len(points) // 2][1]
        values = [frequency for _, frequency in points]
        ups.append(max(values) - centre)
        downs.append(centre - min(values))
    if not ups:
        raise MeasureError("no bands to judge")
    return min(ups), min(downs)


READOUT_CYCLES = 65536
LOGIC_HZ = 62.5e6
TAP_DIVIDE = 64


def readout_count(frequency_hz):
    """TAP edges counted over the readout window, as the logic counts them."""
    if not math.isfinite(frequency_hz) or frequency_hz < 0:
        raise MeasureError(f"can't count a frequency of {frequency_hz}")
    return math.floor(frequency_hz / TAP_DIVIDE * READOUT_CYCLES / LOGIC_HZ)


def count_hz(count):
    return count * TAP_DIVIDE * LOGIC_HZ / READOUT_CYCLES


def trim(cold_low, hot_low, cold_high, hot_high, expected_hz, previous=0, codes=15, limit_hz=10e6):
    """The compensation trim from four readouts: codes 0 and `codes`, at the cold and hot ends.

    Returns (code, failed, predicted drift at the chosen code in Hz). Drift is hot minus cold."""
    counts = [readout_count(value) for value in (cold_low, hot_low, cold_high, hot_high)]
    expected = readout_count(expected_hz)
    if any(count == 0 or count < expected / 2 or count > 2 * expected for count in counts):
        return previous, True, math.nan
    drift_low = count_hz(counts[1]) - count_hz(counts[0])
    drift_high = count_hz(counts[3]) - count_hz(counts[2])
    slope = (drift_high - drift_low) / codes
    code = 0 if slope == 0 else round(-drift_low / slope)
    code = min(max(code, 0), codes)
    predicted = drift_low + slope * code
    if abs(predicted) > limit_hz:
        return previous, True, predicted
    return code, False, predicted


def drift(frequencies):
    """Spread of one band's frequency over temperature."""
    values = np.asarray(frequencies, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("drift needs two or more finite frequencies")
    return float(values.max() - values.min())
