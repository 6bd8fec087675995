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
    """Amplitude of one tone over the last whole `periods` of it, by a Fourier sum on a uniform grid, with the
    window's straight-line trend taken out first.

    The line is the least-squares fit through the mean of each period, which the tone and its harmonics leave
    alone, so a signal still settling across the window does not read as tone. A ramp of height h would otherwise
    read h / (pi periods)."""
    time, signal = _checked(time, signal)
    span = periods / frequency_hz
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError("the waveform is shorter than the analysis window")
    samples = 64
    grid = np.linspace(time[-1] - span, time[-1], samples * periods, endpoint=False)
    values = np.interp(grid, time, signal)

    # remove the trend through the period means
    trend = np.polyfit(grid.reshape(periods, samples).mean(axis=1), values.reshape(periods, samples).mean(axis=1), 1)
    values = values - np.polyval(trend, grid)

    phase = 2 * math.pi * frequency_hz * grid
    return float(2 * abs(np.mean(values * np.exp(-1j * phase))))


def spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """Sideband of a sinusoidal control ripple, by narrow-band FM: beta / 2 with beta = Kvco A / fref."""
    if ripple_volts < 0 or kvco_hz_per_volt <= 0 or reference_hz <= 0:
        raise MeasureError("spur needs a non-negative ripple and positive gain and reference")
    beta = kvco_hz_per_volt * ripple_volts / reference_hz
    return 20 * math.log10(max(beta / 2, 1e-15))


def spur_by_window(time, reference, feedback, vctrl, kvco_hz_per_volt, reference_hz, ends, level, periods=32):
    """ref_spur and the lock state with the run cut at each end time, as if it had stopped there.

    Each cut ends on a sample interpolated at the end time, so the tone window of `periods` reference periods
    closes exactly there. Returns one dict a cut: end (s), ref_spur_dbc, ripple (V), locked and static_offset (s)."""
    time, reference, feedback, vctrl = _checked(time, reference, feedback, vctrl)
    ends = sorted(float(end) for end in ends)
    if not ends:
        raise MeasureError("no window ends given")
    period = 1 / reference_hz
    rows = []
    for end in ends:
        if end > time[-1] * (1 + 1e-9) or end - periods * period < time[0]:
            raise MeasureError(f"a window ending at {end:g} s does not fit in the run from {time[0]:g} to {time[-1]:g} s")
        keep = time < end
        cut = np.append(time[keep], end)
        signals = [np.append(signal[keep], np.interp(end, time, signal)) for signal in (reference, feedback, vctrl)]
        state = lock_state(cut, signals[0], signals[1], period, level)
        ripple = tone_amplitude(cut, signals[2], reference_hz, periods)
        rows.append({"end": end, "ref_spur_dbc": spur_dbc(ripple, kvco_hz_per_volt, reference_hz), "ripple": ripple,
                     "locked": state["locked"], "static_offset": state["final_offset"]})
    return rows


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


def trim(cold_low, hot_low, cold_high, hot_high, expected_hz, previous=0, codes=15, limit_hz=10e6,
         bounds=(0.85, 1.15)):
    """The compensation trim from four readouts: codes 0 and `codes`, at the cold and hot ends.

    Returns (code, failed, predicted drift at the chosen code in Hz). Drift is hot minus cold. A readout
    outside `bounds` times the expected count fails the trim, as in the logic."""
    counts = [readout_count(value) for value in (cold_low, hot_low, cold_high, hot_high)]
    expected = readout_count(expected_hz)
    lowest, highest = bounds[0] * expected, bounds[1] * expected
    if any(count == 0 or count < lowest or count > highest for count in counts):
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


def _integral_to(time, signal, running, moment):
    """Integral of the piecewise-linear signal from time[0] to moment, exact between samples."""
    index = max(int(np.searchsorted(time, moment, side="right")) - 1, 0)
    index = min(index, len(time) - 1)
    value = np.interp(moment, time, signal)
    return running[index] + (moment - time[index]) * (signal[index] + value) / 2


def cycle_averages(time, signal, start, period, count):
    """Mean of the signal over each of `count` periods from start, and the middle time of each."""
    time, signal = _checked(time, signal)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive: {period}")
    bounds = start + period * np.arange(count + 1)
    if bounds[0] < time[0] - 1e-6 * period or bounds[-1] > time[-1] + 1e-6 * period:
        raise MeasureError("the waveform does not cover every averaging period")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    integrals = np.array([_integral_to(time, signal, running, bound) for bound in bounds])
    return bounds[:-1] + period / 2, np.diff(integrals) / period


STEP_FIGURES = ("peak_excursion_v", "rise_time_s", "settling_time_s")


def step_metrics(time, signal, step_time, period, baseline=None, tolerance=0.1):
    """Figures of the control voltage's answer to a reference step, on its reference-cycle averages.

    The signal is averaged over each whole reference period from step_time on, and each average is placed
    at the middle of its period. The pre-step value is the baseline when given, otherwise the average over
    the one period before the step, and it is placed at step_time itself. Every time is measured from
    step_time.

    peak_excursion_v is the average farthest from the pre-step value, minus that value (signed).
    rise_time_s is the first time the averages reach half the peak excursion, interpolated linearly between
    neighbouring averages. final_v is the average over the last whole period. settling_time_s is the time
    after which the averages stay within tolerance times the absolute peak excursion of final_v: the last
    average outside that band and the next one, inside it, are joined by a straight line, and the line's
    crossing of the band edge is the settling time. undershoot_v is the farthest that an average after the
    peak swings past the pre-step value on the side away from the peak, or 0 where none does: a phase step
    leaves the control voltage where it was, and 64 cycles after the step final_v still lies in the swing.
    The waveform must hold at least four whole periods after the step, and its next-to-last average must lie
    inside the band, or it has not settled."""
    time, signal = _checked(time, signal)
    if not (math.isfinite(period) and period > 0 and math.isfinite(step_time)):
        raise MeasureError(f"step needs a finite step time and a positive period: {step_time}, {period}")
    count = int(math.floor((time[-1] - step_time) / period + 1e-6))
    if count < 4:
        raise MeasureError(f"only {max(count, 0)} whole reference periods after the step")
    if baseline is None:
        if step_time - period < time[0] - 1e-6 * period:
            raise MeasureError("no whole reference period before the step to take the pre-step value from")
        baseline = float(cycle_averages(time, signal, step_time - period, period, 1)[1][0])
    elif not math.isfinite(baseline):
        raise MeasureError(f"baseline is not a number: {baseline}")
    middles, averages = cycle_averages(time, signal, step_time, period, count)
    moments = np.concatenate([[step_time], middles]) - step_time
    values = np.concatenate([[baseline], averages])

    # find the peak excursion
    excursion = values - baseline
    peak_index = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[peak_index])
    if peak == 0:
        raise MeasureError("the control voltage never leaves its pre-step value")

    # time the half-way rise
    toward = excursion * math.copysign(1, peak)
    index = int(np.nonzero(toward >= abs(peak) / 2)[0][0])
    fraction = (abs(peak) / 2 - toward[index - 1]) / (toward[index] - toward[index - 1])
    rise = moments[index - 1] + fraction * (moments[index] - moments[index - 1])

    # time the settling into the band around the final value
    final = float(averages[-1])
    band = tolerance * abs(peak)
    error = values - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        raise MeasureError("the control voltage never leaves the settling band")
    last = int(outside[-1])
    if last >= len(values) - 2:
        raise MeasureError("the control voltage has not settled by the end of the run")
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    settling = moments[last] + fraction * (moments[last + 1] - moments[last])

    # measure the swing past the pre-step value
    beyond = -excursion[peak_index:] * math.copysign(1, peak)
    undershoot = max(0.0, float(np.max(beyond)))

    return {
        "baseline_v": float(baseline),
        "final_v": final,
        "peak_excursion_v": peak,
        "peak_time_s": float(moments[peak_index]),
        "rise_time_s": float(rise),
        "settling_time_s": float(settling),
        "undershoot_v": undershoot,
    }


def step_error_pct(model, transistor):
    """Worst relative difference of the model's step figures from the transistor loop's, in percent."""
    errors = []
    for name in STEP_FIGURES:
        try:
            ours, theirs = float(model[name]), float(transistor[name])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"step figure {name} is missing or not a number") from None
        if not (math.isfinite(ours) and math.isfinite(theirs)) or theirs == 0:
            raise MeasureError(f"step figure {name} can't be compared: model {ours}, transistors {theirs}")
        errors.append(abs(ours - theirs) / abs(theirs) * 100)
    return max(errors)


def step_damping_error_pct(model, transistor, model_averages, transistor_averages):
    """Worst of two differences that see the loop's damping, in percent: the model's undershoot against the
    transistor loop's, relative to the transistor loop's, and the rms difference of the two cycle-averaged
    responses over the transistor loop's absolute peak excursion.

    The averages are the responses' reference-cycle averages from the step on, cycle for cycle. An undershoot
    under 1 % of the peak is taken as 1 % of the peak, so that a loop with almost none is not compared against
    noise."""
    try:
        ours, theirs = float(model["undershoot_v"]), float(transistor["undershoot_v"])
        peak = abs(float(transistor["peak_excursion_v"]))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("an undershoot or peak excursion is missing or not a number") from None
    if not all(math.isfinite(value) for value in (ours, theirs, peak)) or ours < 0 or theirs < 0 or peak == 0:
        raise MeasureError(f"undershoots {ours} and {theirs} at a peak of {peak} can't be compared")
    undershoot = abs(ours - theirs) / max(theirs, 0.01 * peak) * 100
    return max(undershoot, rms_difference_v(model_averages, transistor_averages) / peak * 100)


def rms_difference_v(model_averages, transistor_averages):
    """Rms difference of two responses' cycle averages, cycle for cycle, in volts."""
    modelled = np.asarray(model_averages, dtype=float)
    measured = np.asarray(transistor_averages, dtype=float)
    if modelled.ndim != 1 or modelled.shape != measured.shape or len(measured) < 4:
        raise MeasureError("the responses need the same number of cycle averages, at least four")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(measured))):
        raise MeasureError("a response holds a value that is not a number")
    return float(np.sqrt(np.mean((modelled - measured) ** 2)))


def sidebands_dbc(time, tank, period, cycles=20, frequencies_hz=(125e6, 250e6)):
    """Phase-modulation sidebands of the tank, in dBc, over its last `cycles` reference periods.

    The tank's rising zero crossings give its phase, 2 pi per crossing. A cubic trend and one tone at each
    frequency are fitted together by least squares, so the oscillator's creep drops out, and each tone's
    phase amplitude A gives a sideband of A / 2 (narrow-band)."""
    time, tank = _checked(time, tank)
    if not (math.isfinite(period) and period > 0) or cycles < 1 or len(frequencies_hz) == 0:
        raise MeasureError("sidebands need a positive period, a cycle count and a frequency")
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"the waveform is shorter than {cycles} reference periods")
    edges = crossings(time, tank, 0.0)
    edges = edges[edges >= start]
    highest = max(frequencies_hz)
    if len(edges) < 64 or len(edges) < 8 * highest * cycles * period:
        raise MeasureError(f"only {len(edges)} tank crossings in the last {cycles} reference periods")
    intervals = np.diff(edges)
    middle = float(np.median(intervals))
    if np.any(np.abs(intervals - middle) > 0.25 * middle):
        raise MeasureError("the tank's crossings are irregular: a missing or extra crossing")
    if edges[0] - start > 1.25 * middle or time[-1] - edges[-1] > 1.25 * middle:
        raise MeasureError("the tank's crossings do not span the whole window: it starts late or stops")

    # fit the trend and tones together
    phase = 2 * math.pi * np.arange(len(edges))
    scaled = (edges - (edges[0] + edges[-1]) / 2) / ((edges[-1] - edges[0]) / 2)
    columns = [scaled ** power for power in range(4)]
    for tone in frequencies_hz:
        columns += [np.cos(2 * math.pi * tone * edges), np.sin(2 * math.pi * tone * edges)]
    solution = np.linalg.lstsq(np.stack(columns, axis=1), phase, rcond=None)[0]
    amplitudes = np.hypot(solution[4::2], solution[5::2])
    return [20 * math.log10(max(amplitude / 2, 1e-15)) for amplitude in amplitudes]


def offset_drift_ps(time, reference, feedback, period, level, cycles=10):
    """Change of the REF-to-FB offset over the last `cycles` reference periods, in ps.

    The reference edges are those at least half a period before the end, as for lock_state. The result is
    the offset at the last of them minus the offset `cycles` edges earlier, so it is positive when feedback
    is falling further behind reference."""
    time, reference, feedback = _checked(time, reference, feedback)
    reference_edges = crossings(time, reference, level)
    reference_edges = reference_edges[reference_edges <= time[-1] - period / 2]
    if len(reference_edges) < cycles + 1:
        raise MeasureError(f"the run holds fewer than {cycles + 1} reference edges")
    window = reference_edges[-cycles - 1:]
    feedback_edges = crossings(time, feedback, level)
    inside = feedback_edges[(feedback_edges >= window[0] - period / 2) & (feedback_edges < window[-1] + period / 2)]
    if len(inside) != len(window):
        raise MeasureError(f"{len(inside)} feedback edges against {len(window)} reference edges: a slip")
    offsets = edge_offsets(window, inside)
    return float(offsets[-1] - offsets[0]) * 1e12
