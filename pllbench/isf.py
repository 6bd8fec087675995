"""Oscillator phase noise from its impulse sensitivity function."""

import math
import re
from pathlib import Path

import numpy as np

from . import decks, measure
from .oscillator import CAPSEL, TAIL_CODE, TARGET_HZ
from .spice import ROOT, SimulationError, printed

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# ngspice's default nominal temperature, at which the coil's resistors take their drawn value
NOMINAL_C = 27.0

# kick run: a fresh start is read only after 50 ns, when its bias nodes have settled, and runs free for QUIET_NS
# more before its first kick slot, which gives its tank figures and the phase that every kick is read against
SETTLE_NS = 50.0
QUIET_NS = 20.0
STEP_PS = 2.5
KICKS = 20
# kick k sits at phase index (k * PHASE_STRIDE) mod KICKS, so that kicks next to each other in time lie far apart in phase
PHASE_STRIDE = 7
SPACING_NS = 2.0
WINDOW_NS = 0.5
GUARD_NS = 0.01
# The kick run pauses PAUSE_NS before its first slot to place its kicks. ngspice takes the corners of a PWL as
# breakpoints only by following them from one to the next, which an altered PWL cannot join, so the kick source
# first carries a corner RESTART_NS after the pause, where the new corners' chain starts.
PAUSE_NS, RESTART_NS = 0.3, 0.1
KICK_SHARE = 0.01
EDGE_PS, FLAT_PS = 1.25, 7.5
SETTLE_WINDOW_NS = 5.0
# A carried-forward carrier that is off by df adds 2 pi df SPACING_NS to every step, which Gamma divides by
# KICK_SHARE: 2 pi x 15.9 kHz x 2 ns / 0.01 = 0.02. The run fails where the fit's drift leaves more than that open.
DRIFT_BIAS_LIMIT = 0.02
# time constants that the quiet stretch's drift is fitted with, the last a ramp that never decays
DRIFT_TAUS_S = (*np.geomspace(2e-9, 2e-6, 121), math.inf)
# A time constant whose fit leaves up to this times the best fit's residual power counts as just as likely. The
# residual is the solver's own and far from white, so no F-test applies. With 3 the open error is 5.4, 8.1 and
# 5.7 kHz at tt, ss_hot and ff_cold, where runs of the same deck without the kicks' corners lay within 0.6 kHz of
# the fit over the kicks.
DRIFT_RESIDUAL_RATIO = 3.0
# a corner of a kick's PWL is a time point of the written waveform within this
CORNER_TOLERANCE_S = 1e-15

# held-tank noise runs
NOISE_PHASES = 16
FLICKER_HZ = 10e3
LOW_START_HZ, LOW_STOP_HZ, LOW_PER_DECADE = 1e3, 1e8, 2
OFFSETS_HZ = np.logspace(3, 8, 101)
GRID_POINTS = 720
PAIRS = {"pairn1": ("vp", "xvco.xcore.tail"), "pairn2": ("vn", "xvco.xcore.tail"),
         "pairp1": ("vdd", "vp"), "pairp2": ("vdd", "vn")}
TAIL_NODE = "xvco.xcore.tail"
# blocks whose low-frequency noise reaches the tank through the tail node; the rest reach it through capacitors
TAIL_BLOCKS = ("xbias", "xcpload", "xvco.xcore")
PROBES = "v(vp) v(vn) v(vdd) i(vsupply) i(vvco)"
TRANSFERS = "transfers.txt"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5n, 20f, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def coil_elements(text):
    """Series resistors [(ohms, tc1, tc2)] and total inductance of the coil subcircuit in a netlist's text.

    The coil's resistors and inductors lie in series between its two terminals, and its capacitors are shunts."""
    body = re.search(r"^\.subckt\s+coil\s.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise measure.MeasureError("the netlist holds no coil subcircuit")
    resistors, inductance = [], 0.0
    for line in body[1].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise measure.MeasureError("the coil continues a card on a + line, which its reader does not follow")
        kind = words[0][0].lower()
        if kind == "r":
            options = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            resistors.append((spice_number(words[3]), spice_number(options.get("tc1", "0")),
                              spice_number(options.get("tc2", "0"))))
        elif kind == "l":
            inductance += spice_number(words[3])
    if not resistors or inductance <= 0:
        raise measure.MeasureError("the coil has no series resistance or no inductance")
    return resistors, inductance


def coil_figures(resistors, inductance, frequency_hz, temperature):
    """The coil's series resistance, Q and the conductance of its R-L branch at one frequency and temperature."""
    delta = temperature - NOMINAL_C
    resistance = sum(ohms * (1 + tc1 * delta + tc2 * delta ** 2) for ohms, tc1, tc2 in resistors)
    reactance = 2 * math.pi * frequency_hz * inductance
    if not (resistance > 0 and reactance > 0):
        raise measure.MeasureError(f"coil resistance {resistance} and reactance {reactance} must be positive")
    return {"resistance_ohm": resistance, "q": reactance / resistance,
            "conductance_s": resistance / (resistance ** 2 + reactance ** 2)}


def tank_capacitance(frequency_hz, inductance, q):
    """Differential tank capacitance that resonates the lossy coil at frequency_hz, the series R-L branch taken as
    its parallel equivalent L (1 + 1/Q^2)."""
    return 1 / ((2 * math.pi * frequency_hz) ** 2 * inductance * (1 + 1 / q ** 2))


def zero_crossings(time, signal):
    """Every zero crossing of a waveform, rising and falling, in time order."""
    return np.sort(np.concatenate([measure.crossings(time, signal, 0.0), measure.crossings(time, signal, 0.0, rising=False)]))


def drift_limit_hz(share=KICK_SHARE, spacing_ns=SPACING_NS):
    """The carrier error that biases every kick's Gamma by DRIFT_BIAS_LIMIT."""
    return DRIFT_BIAS_LIMIT * share / (2 * math.pi * spacing_ns * 1e-9)


def _drift_columns(offset, kind, tau):
    """Columns of the cycle count of one kind of crossing: one offset each kind, the carrier at the fit's end, and
    a frequency ramp that decays with time constant tau (a plain ramp, the quadratic, where tau is infinite)."""
    if math.isinf(tau):
        curve = offset ** 2 / 2
    else:
        curve = tau ** 2 * np.expm1(-offset / tau) + tau * offset
    return np.column_stack([1 - kind, kind, offset, curve])


def _drift_frequency(offset, tau):
    """Rows that give the carrier at each offset from the fit's coefficients."""
    ramp = offset if math.isinf(tau) else -tau * np.expm1(-offset / tau)
    return np.column_stack([np.zeros_like(offset), np.zeros_like(offset), np.ones_like(offset), ramp])


def _drift_fit(offset, kind, count, tau):
    columns = _drift_columns(offset, kind, tau)
    scale = np.abs(columns).max(axis=0)
    scaled = columns / scale
    coefficients = np.linalg.lstsq(scaled, count, rcond=None)[0]
    residual = count - scaled @ coefficients
    power = float(residual @ residual)
    covariance = power / (len(count) - 4) * np.linalg.pinv(scaled.T @ scaled)
    return {"tau": tau, "coefficients": coefficients / scale, "covariance": covariance / np.outer(scale, scale),
            "power": power, "worst": float(np.max(np.abs(residual)))}


def free_running_edges(rising, falling, start, stop, until, share=KICK_SHARE):
    """The crossings that the oscillator would have made from start to until without kicks, and the fit's figures.

    The cycle count of the rising crossings in [start, stop] and of the falling ones, each kind with an offset of
    its own, is fitted with a carrier whose frequency ramps and settles with a time constant from DRIFT_TAUS_S, the
    one that leaves the least residual, and carried on to until. Every time constant that fits almost as well
    (DRIFT_RESIDUAL_RATIO) gives the frequency another course after stop. The widest gap between those courses over
    (stop, until], plus three standard errors of the best fit, is the carrier's open error, and a run whose error
    biases Gamma by more than DRIFT_BIAS_LIMIT at this kick share fails.

    Returns the crossings and {tau_s, drift_hz (the carrier's move from stop to until), error_hz, bias}."""
    counts, offsets, kinds, firsts = [], [], [], []
    for index, edges in enumerate((rising, falling)):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("crossings must be finite times in rising order")
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 8:
            raise measure.MeasureError(f"only {len(inside)} crossings of one kind between {start:g} and {stop:g} s")
        period = np.median(np.diff(inside))
        if np.any(np.abs(np.diff(inside) / period - 1) > 0.1):
            raise measure.MeasureError("the oscillator does not run free before its kicks: a period is 10 % off")
        counts.append(np.arange(len(inside), dtype=float))
        offsets.append(inside - stop)
        kinds.append(np.full(len(inside), float(index)))
        firsts.append(inside[0])
    count, offset, kind = (np.concatenate(values) for values in (counts, offsets, kinds))

    # pick the time constant that fits best, and keep those that fit almost as well
    fits = [_drift_fit(offset, kind, count, tau) for tau in DRIFT_TAUS_S]
    best = min(fits, key=lambda fit: fit["power"])
    if best["worst"] > 0.05:
        raise measure.MeasureError("the oscillator does not run free before its kicks: a crossing lies "
                                   f"{best['worst']:.2f} of a period off the fitted carrier")
    likely = [fit for fit in fits if fit["power"] <= DRIFT_RESIDUAL_RATIO * best["power"]]

    # carry the best fit on, and bound the carrier's error over the kicks
    ahead = np.linspace(0, until - stop, 201)
    rows = _drift_frequency(ahead, best["tau"])
    carrier = rows @ best["coefficients"]
    spread = max(float(np.max(np.abs(_drift_frequency(ahead, fit["tau"]) @ fit["coefficients"] - carrier)))
                 for fit in likely)
    standard = float(np.max(np.sqrt(np.einsum("ij,jk,ik->i", rows, best["covariance"], rows))))
    error = spread + 3 * standard
    bias = DRIFT_BIAS_LIMIT * error / drift_limit_hz(share)
    if not bias <= DRIFT_BIAS_LIMIT:
        raise measure.MeasureError(f"the carrier's drift before the kicks leaves {error / 1e3:.1f} kHz open over "
                                   f"them, a bias of {bias:.3f} in Gamma against {DRIFT_BIAS_LIMIT:g}")

    found = []
    for index, first in enumerate(firsts):
        cycles = np.arange(int((until - first) * carrier[0]) + 2, dtype=float)
        moments = first - stop + cycles / carrier[0]
        # Newton steps on the fitted count from a guess at the carrier of stop
        for _ in range(4):
            value = _drift_columns(moments, np.full(len(moments), float(index)), best["tau"]) @ best["coefficients"]
            moments = moments - (value - cycles) / (_drift_frequency(moments, best["tau"]) @ best["coefficients"])
        found.append(moments + stop)
    edges = np.sort(np.concatenate(found))
    figures = {"tau_s": best["tau"], "drift_hz": float(carrier[-1] - carrier[0]), "error_hz": error, "bias": bias}
    return edges[edges <= until], figures


def checked_corners(time, kicks):
    """Fail unless the time vector holds every corner of every kick's PWL."""
    time = np.asarray(time, dtype=float)
    shape = np.array([0.0, EDGE_PS, EDGE_PS + FLAT_PS, 2 * EDGE_PS + FLAT_PS]) * 1e-12
    corners = (np.asarray(kicks, dtype=float)[:, None] + shape[None, :] - shape[-1] / 2).ravel()
    place = np.clip(np.searchsorted(time, corners), 1, len(time) - 1)
    gap = np.minimum(np.abs(time[place] - corners), np.abs(time[place - 1] - corners))
    missing = np.count_nonzero(gap > CORNER_TOLERANCE_S)
    if missing:
        raise measure.MeasureError(f"{missing} of the kicks' {len(corners)} corners are not time points of the run: "
                                   "the kick source lost its breakpoints")


def phase_difference(reference, kicked, period):
    """Phase of the kicked run against the reference at each reference crossing, in rad and positive where the
    kicked run leads, over the span that both runs cover.

    Each reference crossing is paired with the nearest kicked crossing, which must lie within a quarter period."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise measure.MeasureError(f"period must be positive: {period}")
    for edges in (reference, kicked):
        if edges.ndim != 1 or len(edges) < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("crossings must be four or more finite times in rising order")

    # pair each reference crossing inside the common span with the nearest kicked crossing
    start = max(reference[0], kicked[0]) + period / 4
    stop = min(reference[-1], kicked[-1]) - period / 4
    reference = reference[(reference >= start) & (reference <= stop)]
    if len(reference) < 4:
        raise measure.MeasureError("the runs share fewer than four crossings")
    place = np.clip(np.searchsorted(kicked, reference), 1, len(kicked) - 1)
    nearest = np.where(np.abs(kicked[place - 1] - reference) < np.abs(kicked[place] - reference), place - 1, place)
    shift = kicked[nearest] - reference
    if np.any(np.abs(shift) > period / 4) or np.any(np.diff(nearest) != 1):
        raise measure.MeasureError("the kicked run gains or loses a crossing against the reference")
    return reference, -2 * math.pi * shift / period


def phase_steps(times, phase, slots, stop, window):
    """The phase step across each kick: the mean phase over `window` before the next slot (or stop) less the mean
    over `window` before this kick's slot. Each kick starts at or after its slot."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    slots = np.asarray(slots, dtype=float)
    if times.ndim != 1 or times.shape != phase.shape:
        raise measure.MeasureError("crossing times and phases differ in length")
    if len(slots) == 0 or not (np.all(np.isfinite(phase)) and np.all(np.isfinite(slots)) and math.isfinite(stop)):
        raise measure.MeasureError("phases, slots and stop must be finite, with one slot or more")
    bounds = np.append(slots, stop)
    if np.any(np.diff(bounds) <= window):
        raise measure.MeasureError("kick slots must lie further apart than the reading window")

    def level(end):
        inside = (times >= end - window) & (times < end)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"only {np.count_nonzero(inside)} crossings in the window before {end:g} s")
        return float(np.mean(phase[inside]))

    return np.diff([level(end) for end in bounds])


def kick_phases(rising, kick_times, period):
    """Phase of each kick on the tank's own cycle, the tank voltage v(vp) - v(vn) taken as A cos(theta): 0 at its
    positive peak and 3 pi / 2 at its rising zero crossing."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for moment in np.asarray(kick_times, dtype=float):
        before = rising[rising <= moment]
        if len(before) == 0 or moment - before[-1] > 1.5 * period:
            raise measure.MeasureError(f"no rising crossing within a period before the kick at {moment:g} s")
        phases.append((1.5 * math.pi + 2 * math.pi * (moment - before[-1]) / period) % (2 * math.pi))
    return np.array(phases)


def kick_fractions(count=KICKS, stride=PHASE_STRIDE):
    """Where each kick's target phase lies after a rising crossing, as a share of a period. Kick k aims at phase
    2 pi ((k stride) mod count + 1/2) / count."""
    targets = 2 * math.pi * ((np.arange(count) * stride) % count + 0.5) / count
    return ((targets - 1.5 * math.pi) % (2 * math.pi)) / (2 * math.pi)


def checked_kicks(kicks, slots, period):
    """The kick times that a run printed, each within a period and a half after its own slot."""
    kicks = np.asarray(kicks, dtype=float)
    slots = np.asarray(slots, dtype=float)
    if kicks.shape != slots.shape or not np.all(np.isfinite(kicks)):
        raise measure.MeasureError(f"the run printed {kicks.size} kick times for {slots.size} slots")
    late = kicks - slots
    if np.any(late < GUARD_NS * 1e-9 * 0.99) or np.any(late > 1.5 * period):
        raise measure.MeasureError("a kick lies before its slot or more than a period and a half after it")
    return kicks


def periodic_grid(phases, values, count=GRID_POINTS):
    """Values at phases in [0, 2 pi), interpolated linearly as a periodic function onto `count` even phases.

    values may hold several rows, one a quantity, with its last axis along the phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or len(phases) < 3 or values.ndim < 1 or values.shape[-1] != len(phases):
        raise measure.MeasureError("a periodic function needs three or more phases, one value each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("a phase or value is not a number")
    if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
        raise measure.MeasureError("phases must lie in [0, 2 pi)")
    order = np.argsort(phases)
    phases = phases[order]
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("two samples share one phase")
    rows = values[..., order].reshape(-1, len(phases))
    grid = 2 * math.pi * np.arange(count) / count
    wrapped = np.concatenate([phases[-1:] - 2 * math.pi, phases, phases[:1] + 2 * math.pi])
    padded = np.concatenate([rows[:, -1:], rows, rows[:, :1]], axis=1)
    result = np.array([np.interp(grid, wrapped, row) for row in padded])
    return grid, result.reshape(values.shape[:-1] + (count,))


def _log_interpolate(frequencies, values, points):
    """A non-negative spectrum interpolated log-log, zero where it is zero."""
    logged = np.interp(np.log10(points), np.log10(frequencies), np.log10(np.maximum(values, 1e-300)))
    return np.where(logged < -299, 0.0, 10 ** logged)


def flicker_corner(frequencies, flicker, rest):
    """Where the up-converted flicker power meets the rest, both in A^2/Hz at each frequency, on log axes.

    Beyond the sweep, flicker follows the power law of its last (or first) two points and the rest stays at its
    end value."""
    frequencies = np.asarray(frequencies, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    rest = np.asarray(rest, dtype=float)
    if np.any(flicker <= 0) or np.any(rest <= 0):
        raise measure.MeasureError("the corner needs positive flicker and white terms")
    ratio = np.log10(flicker / rest)
    logs = np.log10(frequencies)
    above = ratio > 0
    if above.all() or not above.any():
        end = -1 if above.all() else 0
        pick = slice(-2, None) if end == -1 else slice(0, 2)
        slope = np.diff(np.log10(flicker[pick]))[0] / np.diff(logs[pick])[0]
        if slope >= 0:
            raise measure.MeasureError("the flicker term does not fall with frequency")
        return float(10 ** (logs[end] - ratio[end] / slope))
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise measure.MeasureError("the flicker term rises above the white term with frequency")
    index = falls[0]
    fraction = ratio[index] / (ratio[index] - ratio[index + 1])
    return float(10 ** (logs[index] + fraction * (logs[index + 1] - logs[index])))


def phase_noise(offsets_hz, isf_phases, isf, noise_phases, white, carrier_terms, low_hz, low_terms, flicker, q_max,
                flicker_hz=FLICKER_HZ):
    """Single-sideband phase noise from the ISF and the cyclostationary noise current into the tank.

    isf is Gamma at isf_phases. The noise is sampled at noise_phases, along the last axis of each input: white is
    the differential noise current density near the carrier in A^2/Hz, single-sided, carrier_terms holds each
    independent source's signed current near the carrier in A/rtHz (one row each), and low_terms the same at each
    of the frequencies low_hz (axis 0) near DC, with flicker marking the rows that are flicker. Both are taken as
    periodic and linear between samples. Near the carrier and its harmonics every source is taken as white, and
    near DC each one is read at the offset:

        L(df) = 10 log10( [mean(Gamma^2 white) - sum_k mean(Gamma carrier_k)^2 + sum_k mean(Gamma low_k(df))^2]
                          / (2 q_max^2 (2 pi df)^2) )

    The first two terms are Gamma_eff,rms^2 max(white) with each source's dc taken out, the last is the
    up-converted low-frequency noise. isf_rms is Gamma_eff,rms with alpha^2 = white / max(white), and isf_dc the
    flicker sources' effective dc at flicker_hz, normalised to their largest summed density at a noise phase.
    The 1/f^3 corner is where the flicker terms meet the rest."""
    offsets = np.asarray(offsets_hz, dtype=float)
    white = np.asarray(white, dtype=float)
    count = len(np.atleast_1d(noise_phases))
    carrier_terms = np.asarray(carrier_terms, dtype=float).reshape(-1, count)
    low_hz = np.asarray(low_hz, dtype=float)
    low_terms = np.asarray(low_terms, dtype=float)
    flicker = np.asarray(flicker, dtype=bool)
    if white.shape != (count,) or low_terms.shape != (len(low_hz), len(flicker), count):
        raise measure.MeasureError("white noise and low-frequency terms must hold one value a noise phase")
    for name, values in (("offsets", offsets), ("white noise", white), ("carrier terms", carrier_terms),
                         ("low frequencies", low_hz), ("low-frequency terms", low_terms)):
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"the {name} hold a value that is not a number")
    if np.any(offsets <= 0) or np.any(white < 0) or not np.any(white > 0):
        raise measure.MeasureError("offsets must be positive and the white density non-negative and not all zero")
    if (len(low_hz) < 2 or np.any(np.diff(low_hz) <= 0) or offsets.min() < low_hz[0] * (1 - 1e-6)
            or offsets.max() > low_hz[-1] * (1 + 1e-6)):
        raise measure.MeasureError("the low frequencies must rise and span every offset")
    nearest = np.nonzero(np.abs(low_hz / flicker_hz - 1) < 1e-6)[0]
    if not (math.isfinite(q_max) and q_max > 0) or len(nearest) != 1 or not flicker.any():
        raise measure.MeasureError(f"q_max must be positive, with flicker sources read at {flicker_hz:g} Hz")

    # weigh each noise phase by Gamma and by Gamma^2 over the interpolated cycle
    _, gamma = periodic_grid(isf_phases, isf)
    _, spread = periodic_grid(noise_phases, np.eye(count))
    by_gamma = spread @ gamma / len(gamma)
    by_gamma2 = spread @ gamma ** 2 / len(gamma)

    # harmonic terms near the carrier, each source's dc left to the low-frequency terms
    white_max = float(white.max())
    effective_rms = math.sqrt(float(by_gamma2 @ white) / white_max)
    harmonic = float(by_gamma2 @ white - np.sum((carrier_terms @ by_gamma) ** 2))
    if harmonic <= 0:
        raise measure.MeasureError("the sources' dc exceeds their whole white power near the carrier")

    # low-frequency terms through each source's dc
    dc_power = (low_terms @ by_gamma) ** 2
    low_flicker = dc_power[:, flicker].sum(axis=1)
    low_rest = dc_power[:, ~flicker].sum(axis=1)
    total = harmonic + _log_interpolate(low_hz, low_flicker + low_rest, offsets)
    flicker_max = float(np.max(np.sum(low_terms[nearest[0]][flicker] ** 2, axis=0)))
    if flicker_max <= 0:
        raise measure.MeasureError(f"the flicker sources are silent at {flicker_hz:g} Hz")
    return {
        "l_dbc_hz": 10 * np.log10(total / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)),
        "isf_rms": effective_rms,
        "isf_dc": math.sqrt(low_flicker[nearest[0]] / flicker_max),
        "white_max": white_max,
        "harmonic_a2_hz": harmonic,
        "low_a2_hz": low_flicker + low_rest,
        "flicker_corner_hz": flicker_corner(low_hz, low_flicker, harmonic + low_rest),
    }


def cycle_profile(time, signals, rising, phases):
    """Each signal at each phase, phase 0 lying a quarter period before a rising crossing, averaged over the whole
    cycles between the rising crossings inside the waveform."""
    time = np.asarray(time, dtype=float)
    rising = np.asarray(rising, dtype=float)
    rising = rising[(rising >= time[0]) & (rising <= time[-1])]
    if len(rising) < 2:
        raise measure.MeasureError("a cycle profile needs two rising crossings")
    starts, periods = rising[:-1], np.diff(rising)
    fractions = ((np.asarray(phases, dtype=float) - 1.5 * math.pi) % (2 * math.pi)) / (2 * math.pi)
    moments = starts[:, None] + fractions[None, :] * periods[:, None]
    return [np.interp(moments, time, np.asarray(signal, dtype=float)).mean(axis=0) for signal in signals]


def read_raw(path):
    """The vectors of an ngspice ASCII raw file of real values, by name."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise measure.MeasureError(f"{path} has no variable list")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + offset].split()[1] for offset in range(count)]
        if lines[start + count].strip() != "Values:" or header.get("Flags") != "real":
            raise ValueError("no real values")
        words = " ".join(lines[start + count + 1:]).split()
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except (KeyError, IndexError, ValueError) as error:
        raise measure.MeasureError(f"{path} is not a readable raw file: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: points out of order or values that are not numbers")
    return dict(zip(names, table[:, 1:].T))


def noise_components(vectors):
    """Each element's noise sources from a noise run, as {(element, source): density}, checked against the total.

    ngspice lists every element's total (onoise.m.x1.mnfet, onoise_r.x2.rbody) and each of its sources under the
    total's name plus a suffix (.1overf, .id, _thermal)."""
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise measure.MeasureError("the noise run has no output spectrum")
    found = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"(onoise[._].+)[._]([^._]+)", name)
        if match and match[1] in vectors and match[1] != "onoise_spectrum":
            found[match[1][len("onoise."):], match[2]] = np.asarray(values, dtype=float)
    if not found:
        raise measure.MeasureError("the noise run lists no element's sources")
    summed = np.sqrt(np.sum([values ** 2 for values in found.values()], axis=0))
    if np.any(np.abs(summed / total - 1) > 1e-3):
        raise measure.MeasureError("the elements' noise sources do not add up to the output spectrum")
    return found


def held_vco():
    """The vco upper level without its coil, for decks that hold the tank nodes."""
    text = (ROOT / "analog" / "vco.spice").read_text()
    text, count = re.subn(r"^Xcoil\s.*\n", "", text, flags=re.M | re.I)
    if count != 1 or not re.search(r"^\.subckt vco\s", text, re.M) or not re.search(r"^\.ends vco\s*$", text, re.M):
        raise SimulationError("vco.spice no longer holds one Xcoil in a subckt vco")
    text = re.sub(r"^\.subckt vco\s", ".subckt vco_held ", text, flags=re.M)
    return re.sub(r"^\.ends vco\s*$", ".ends vco_held", text, flags=re.M)


def edited_fixture(control, held=False):
    """The oscillator fixture with the vco cell's supply metered, or, held, with the coil-less vco and no start kick."""
    text = decks.oscillator_fixture(f"dc {control:g}", feedback_divider=False)
    pattern = re.compile(r"^(xvco .*) vdd 0 vco$", re.M)
    kick = re.compile(r"^ikick .*\n", re.M)
    if len(pattern.findall(text)) != 1 or len(kick.findall(text)) != 1:
        raise SimulationError("the oscillator fixture no longer has one xvco instance and one ikick source")
    if held:
        return kick.sub("", pattern.sub(r"\1 vdd 0 vco_held", text))
    return pattern.sub(r"\1 vddvco 0 vco\nvvco vdd vddvco dc 0", text)


def kick_deck(includes, levels, control, temperature, file, coil_ohm, coil_henry, share=KICK_SHARE):
    """One fresh start of the oscillator that pauses PAUSE_NS before its first kick slot, places its kicks and
    runs on.

    At the pause the run reads the period and the swing (half the peak-to-peak) over the quiet stretch, sets the
    kick current to `share` of q_max by the coil's series resistance and inductance, and puts kick k a share
    kick_fractions()[k] of a period after the rising crossing before slot k, a period later where that falls
    before the slot. Each kick is a differential current pulse into vp and out of vn, centred on its time. The
    run prints the current (kick_current) and each kick's centre (kick_0 ...)."""
    slots, _, stop_ns = kick_slots()
    pause = slots[0] - PAUSE_NS * 1e-9
    cycles = int((QUIET_NS - PAUSE_NS) * 1e-9 * TARGET_HZ * 0.9)
    shape = [(0.0, False), (EDGE_PS, True), (EDGE_PS + FLAT_PS, True), (2 * EDGE_PS + FLAT_PS, False)]
    width = shape[-1][0] * 1e-12
    lines = ["* Oscillator kick response", includes, edited_fixture(control), decks.code_sources(levels),
             f"iisf vn vp pwl(0 0 {pause:.6e} 0 {pause + RESTART_NS * 1e-9:.6e} 0)", f".save {PROBES}",
             decks.OPTIONS,
             f".tran {STEP_PS}p {stop_ns:.4f}n 0 {STEP_PS}p", ".control", f"option temp={temperature:g}",
             f"stop when time > {pause:.6e}", "run",
             "let kick_tank = v(vp)-v(vn)",
             f"meas tran kick_span trig kick_tank val=0 rise=1 td={SETTLE_NS:g}n "
             f"targ kick_tank val=0 rise={cycles + 1} td={SETTLE_NS:g}n",
             "meas tran kick_rise when kick_tank=0 rise=last",
             f"meas tran kick_high max kick_tank from={SETTLE_NS:g}n to={pause:.6e}",
             f"meas tran kick_low min kick_tank from={SETTLE_NS:g}n to={pause:.6e}",
             f"let kick_period = kick_span/{cycles}",
             f"let kick_reactance = 2*pi*{coil_henry:.6e}/kick_period",
             f"let kick_capacitance = 1/((2*pi/kick_period)*kick_reactance*(1+({coil_ohm:.6e}/kick_reactance)^2))",
             f"let kick_current = {share:g}*kick_capacitance*(kick_high-kick_low)/2/{(EDGE_PS + FLAT_PS) * 1e-12:.6e}",
             "print kick_current",
             f"let kick_points = vector({2 * len(shape) * KICKS})*0"]
    for index, (slot, fraction) in enumerate(zip(slots, kick_fractions())):
        name = f"kick_{index}"
        lines += [f"let {name} = kick_rise+(floor(({slot:.6e}-kick_rise)/kick_period)+{fraction:.6f})*kick_period",
                  f"if {name} < {slot + GUARD_NS * 1e-9:.6e}", f"let {name} = {name}+kick_period", "end",
                  f"print {name}"]
        for point, (offset, high) in enumerate(shape):
            place = 2 * (len(shape) * index + point)
            lines.append(f"let kick_points[{place}] = {name}{offset * 1e-12 - width / 2:+.6e}")
            if high:
                lines.append(f"let kick_points[{place + 1}] = kick_current")
    lines += ["alter @iisf[pwl] = kick_points", "delete all", "resume", f"wrdata {file} {PROBES}", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(includes, levels, control, temperature, holds, carrier_hz):
    """One session that holds the tank at each (vp, vn) through 0 V sense sources, every other node at its DC
    point, and runs .noise on the differential current near DC and at the carrier and on the common-mode current
    near DC. Then come the transfers, into both currents, of each pair device's channel, of the tail node and of
    a common-mode step of the holds.

    CCVSs on the sense sources give the differential current (ip - in) / 2 and the common-mode current ip + in,
    ip and in being the currents that the holds drive into vp and vn, at one volt per ampere. KLU breaks .noise,
    so this deck keeps the sparse solver. The transfers go to a file of their own, because ngspice's notes on
    stderr can split a printed line in the log."""
    lines = ["* Oscillator noise at held tank voltages", includes, held_vco(), edited_fixture(control, held=True),
             decks.code_sources(levels), """vholdp holdp 0 dc 0.9 ac 0
vsensep holdp vp dc 0
vholdn holdn 0 dc 0.9 ac 0
vsensen holdn vn dc 0
hdifferentialp differentialp 0 vsensep 0.5
hdifferentialn differentialn 0 vsensen 0.5
hcommonp commonp 0 vsensep 1
hcommonn commonn 0 vsensen -1
vnoiseinput noiseinput 0 dc 0 ac 1
rnoiseinput noiseinput 0 1k"""]
    sources = {name: f"iac{name} {drain} {source} dc 0 ac 0" for name, (drain, source) in PAIRS.items()}
    sources["tail"] = f"iactail {TAIL_NODE} 0 dc 0 ac 0"
    lines += list(sources.values())
    lines += [".options sparse", ".control", "set filetype=ascii", f"option temp={temperature:g}"]
    sweep = f"dec {LOW_PER_DECADE} {LOW_START_HZ:g} {LOW_STOP_HZ:g} 1"
    carrier = f"lin 1 {carrier_hz:.6e} {carrier_hz:.6e} 1"
    runs = (("differential_low", "differential", sweep), ("differential_carrier", "differential", carrier),
            ("common_low", "common", sweep))

    def transfer(name, index):
        return [f"ac lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g}",
                f"let differential_{name}_{index} = real(v(differentialp)-v(differentialn))",
                f"let common_{name}_{index} = real(v(commonp)-v(commonn))",
                f"print differential_{name}_{index} >> {TRANSFERS}", f"print common_{name}_{index} >> {TRANSFERS}",
                "destroy all"]

    for index, (positive, negative) in enumerate(holds):
        lines += [f"alter vholdp dc = {positive:.6f}", f"alter vholdn dc = {negative:.6f}"]
        for name, output, frequencies in runs:
            lines += [f"noise v({output}p,{output}n) vnoiseinput {frequencies}", "setplot noise1",
                      f"write {name}_{index}.raw", "destroy all"]
        for name in sources:
            lines += [f"alter @iac{name}[acmag] = 1", *transfer(name, index), f"alter @iac{name}[acmag] = 0"]
        lines += ["alter @vholdp[acmag] = 1", "alter @vholdn[acmag] = 1", *transfer("hold", index),
                  "alter @vholdp[acmag] = 0", "alter @vholdn[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_transient(path, vdd):
    time, positive, negative, supply, current, vco_current = measure.read_wrdata(path, 5)
    if np.any(np.abs(supply - vdd) > 1e-3):
        raise measure.MeasureError(f"the deck's supply is not the {vdd:g} V asked for")
    return time, positive, negative, current, vco_current


def kick_slots():
    """The kick slots (s), the end of the last reading window and the run's stop (ns)."""
    first = SETTLE_NS + QUIET_NS + WINDOW_NS
    end = first + SPACING_NS * KICKS
    # run a little past the last reading window, so that its crossings are whole
    return (first + SPACING_NS * np.arange(KICKS)) * 1e-9, end, end + 0.1


def quiet_stretch(time, positive, negative, current, vco_current, vdd):
    """The free-running stretch from SETTLE_NS to the first kick slot: its waveforms and crossings, the carrier,
    swing and power, and the carrier's drift from its first to its last SETTLE_WINDOW_NS."""
    start, stop = SETTLE_NS * 1e-9, kick_slots()[0][0]
    inside = (time >= start) & (time <= stop)
    time, positive, negative = time[inside], positive[inside], negative[inside]
    differential = positive - negative
    rising = measure.crossings(time, differential, 0.0)
    first_hz, last_hz = [measure.frequency(time, differential, 0.0, begin, begin + SETTLE_WINDOW_NS * 1e-9)
                         for begin in (start, stop - SETTLE_WINDOW_NS * 1e-9)]
    whole = list(zip(rising[:-1], rising[1:]))
    if len(whole) < 10:
        raise measure.MeasureError(f"only {len(whole)} whole cycles before the kicks")
    swings = [np.ptp(differential[(time >= begin) & (time < end)]) / 2 for begin, end in whole]
    return {
        "time": time, "positive": positive, "negative": negative, "rising": rising,
        "falling": measure.crossings(time, differential, 0.0, rising=False),
        "carrier_hz": measure.frequency(time, differential, 0.0, start, stop),
        "swing_v": float(np.mean(swings)),
        "settle_drift_hz": last_hz - first_hz,
        "fixture_power_mw": -vdd * float(np.mean(current[inside])) * 1e3,
        "vco_power_mw": vdd * float(np.mean(vco_current[inside])) * 1e3,
    }


def tank_figures(netlist, reference, temperature):
    """The figures at the carrier of the coil in the netlist file, and q_max, the differential tank capacitance
    times the peak swing."""
    resistors, inductance = coil_elements(Path(netlist).read_text(errors="replace"))
    coil = coil_figures(resistors, inductance, reference["carrier_hz"], temperature)
    return coil, tank_capacitance(reference["carrier_hz"], inductance, coil["q"]) * reference["swing_v"]


def kick_response(setup, vdd, temperature, band, control, share=KICK_SHARE, label="isf"):
    """Gamma at each kick of one run with kicks of `share` q_max, each read against the phase that the same run
    had in its quiet stretch before the kicks. Returns the response and the quiet stretch's figures.

    The free-running crossings are fitted over the whole quiet stretch with a settling frequency ramp and carried
    on (free_running_edges), and the run fails where that leaves more than DRIFT_BIAS_LIMIT open in Gamma. The
    written time vector must hold every corner of every kick."""
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    slots, end_ns, _ = kick_slots()
    resistors, inductance = coil_elements(Path(setup.netlist).read_text(errors="replace"))
    resistance = coil_figures(resistors, inductance, TARGET_HZ, temperature)["resistance_ohm"]
    file = f"{label}_kicked.txt"
    log = setup.run(f"{label}_kicked", kick_deck(setup.includes("vco"), levels, control, temperature, file, resistance,
                                                 inductance, share))
    time, positive, negative, current, vco_current = read_transient(setup.folder / file, vdd)
    (setup.folder / file).unlink()

    # the quiet stretch gives the tank figures and the free-running phase
    quiet = quiet_stretch(time, positive, negative, current, vco_current, vdd)
    period = 1 / quiet["carrier_hz"]
    _, q_max = tank_figures(setup.netlist, quiet, temperature)
    charge = printed(log, "kick_current")[-1] * (EDGE_PS + FLAT_PS) * 1e-12
    if not (math.isfinite(charge) and 0.5 * share < charge / q_max < 2 * share):
        raise measure.MeasureError(f"the run's kicks carry {charge / q_max:.3g} of q_max, not about {share:g}")
    kicks = checked_kicks([printed(log, f"kick_{index}")[-1] for index in range(KICKS)], slots, period)
    checked_corners(time, kicks)
    # fit up to the pause, since the pause and the restart corner each leave a phase step of their own
    free, drift = free_running_edges(quiet["rising"], quiet["falling"], SETTLE_NS * 1e-9, slots[0] - PAUSE_NS * 1e-9,
                                     end_ns * 1e-9 + period, share)

    # read each kick's step against the free-running crossings
    differential = positive - negative
    settled = time >= SETTLE_NS * 1e-9
    times, phase = phase_difference(free, zero_crossings(time[settled], differential[settled]), period)
    steps = phase_steps(times, phase, slots, end_ns * 1e-9, WINDOW_NS * 1e-9)
    response = {
        "charge_c": charge, "kick_times": kicks, "steps": steps, "isf": steps * q_max / charge,
        "phases": kick_phases(measure.crossings(time, differential, 0.0), kicks, period), "drift": drift,
    }
    return response, quiet


def path_of(element):
    """How an element's low-frequency noise reaches the tank: as one of the pair devices, through the tail node, or
    through capacitors."""
    dotted = f".{element}."
    pair = next((name for name in PAIRS if f".xvco.xcore.x{name}." in dotted), None)
    if pair:
        return pair
    return "tail" if any(f".{block}." in dotted for block in TAIL_BLOCKS) else "coupled"


def common_mode_balanced(differential, common, hold_differential, hold_common):
    """Differential currents with the tank's common mode free, each row a source and each column a hold.

    differential and common are each source's signed currents into the held tank. Nothing but the devices holds
    the tank's common mode at low frequency, so a source moves it by the step that cancels its common-mode current
    over the cycle, and that step's differential current (hold_differential per volt, against hold_common per
    volt into the common mode) adds to the source's own."""
    differential = np.asarray(differential, dtype=float)
    common = np.asarray(common, dtype=float)
    hold_differential = np.asarray(hold_differential, dtype=float)
    hold_common = np.asarray(hold_common, dtype=float)
    if (differential.shape != common.shape or differential.shape[-1:] != hold_differential.shape
            or hold_common.shape != hold_differential.shape):
        raise measure.MeasureError("source and hold currents must share one set of holds")
    if not (np.all(np.isfinite(differential)) and np.all(np.isfinite(common)) and np.all(np.isfinite(hold_differential))
            and np.all(np.isfinite(hold_common))):
        raise measure.MeasureError("a source or hold current is not a number")
    if np.mean(hold_common) <= 0:
        raise measure.MeasureError("the tank's common mode draws no current per volt")
    step = -np.mean(common, axis=-1, keepdims=True) / np.mean(hold_common)
    return differential + hold_differential * step


def held_noise(setup, levels, control, temperature, reference, carrier_hz, label="isf"):
    """Noise current into the tank at NOISE_PHASES points of the settled cycle, which reference holds (the quiet
    stretch of the kick run).

    Returns the phases, the differential total at the carrier (A^2/Hz), each source's signed differential current
    at the carrier and, with the common mode free, at each low frequency (A/rtHz), the low frequencies, whether
    each source is flicker, and the sources' names. A source takes the sign of its path's transfer."""
    phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    holds = list(zip(*cycle_profile(reference["time"], [reference["positive"], reference["negative"]],
                                    reference["rising"], phases)))
    (setup.folder / TRANSFERS).unlink(missing_ok=True)
    setup.run(f"{label}_noise", noise_deck(setup.includes(), levels, control, temperature, holds, carrier_hz))
    try:
        text = (setup.folder / TRANSFERS).read_text()
    except OSError as error:
        raise measure.MeasureError(f"the noise run wrote no transfers: {error}") from None
    (setup.folder / TRANSFERS).unlink()
    transfers = {name: [np.array([printed(text, f"{kind}_{name}_{index}")[-1] for index in range(NOISE_PHASES)])
                        for kind in ("differential", "common")] for name in (*PAIRS, "tail", "hold")}
    transfers["coupled"] = [np.ones(NOISE_PHASES), np.ones(NOISE_PHASES)]

    # read each hold's runs
    runs = {kind: [] for kind in ("differential_low", "differential_carrier", "common_low")}
    frequencies = None
    for index in range(NOISE_PHASES):
        for kind in runs:
            path = setup.folder / f"{kind}_{index}.raw"
            vectors = read_raw(path)
            path.unlink()
            found = vectors.get("frequency")
            off_carrier = kind == "differential_carrier" and (len(found) != 1 or abs(found[0] / carrier_hz - 1) > 1e-6)
            if found is None or off_carrier:
                raise measure.MeasureError(f"{path.name} is not at the expected frequencies")
            if kind != "differential_carrier":
                if frequencies is None:
                    frequencies = np.asarray(found)
                elif not np.array_equal(frequencies, found):
                    raise measure.MeasureError(f"{path.name} is not at the frequencies of the first noise run")
            runs[kind].append(noise_components(vectors))
    names = sorted(runs["differential_low"][0])
    if any(sorted(found) != names for found in sum(runs.values(), [])):
        raise measure.MeasureError("the noise runs list different sources")
    for name in PAIRS:
        if not any(path_of(element) == name for element, _ in names):
            raise measure.MeasureError(f"the noise runs list no source of {name}")
    white = np.array([np.sum([values[0] ** 2 for values in found.values()]) for found in runs["differential_carrier"]])

    # sign each source by its path, then let the common mode settle at low frequency
    signs = np.array([[np.sign(transfers[path_of(element)][kind]) for element, _ in names] for kind in (0, 1)])

    def table(kind, point):
        return np.array([[runs[kind][index][name][point] for index in range(NOISE_PHASES)] for name in names])

    carrier_terms = signs[0] * table("differential_carrier", 0)
    low_terms = np.array([common_mode_balanced(signs[0] * table("differential_low", point),
                                               signs[1] * table("common_low", point), *transfers["hold"])
                          for point in range(len(frequencies))])
    flicker = np.array([source == "1overf" for _, source in names])
    return phases, white, carrier_terms, frequencies, low_terms, flicker, names


def oscillator_noise(setup, vdd, temperature, band, control):
    """Free-running phase noise of the loaded oscillator at (band, control) from its ISF and device noise.

    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from
    simulated sensitivities and device noise. Gamma comes from KICKS charge kicks of KICK_SHARE q_max into the
    settled tank, each kick's phase step read against the same run's free-running phase before its kicks. The
    noise current into the tank comes from .noise with the tank held at NOISE_PHASES points of its settled cycle
    and every other node at its DC point, with the coil left out and added as its own 4 k T G. Near the carrier
    every source is taken as white. Near DC each source takes the sign of its path into the tank (its own channel
    for the cross-coupled pairs, the tail node for the bias and core devices, capacitors for the rest), and the
    tank's common mode is let free, which sends the tail's noise through the PMOS pair as well as the NMOS pair.
    Gamma includes the phase that the kick's amplitude change brings as it decays, so the up-conversion of the
    tail's low-frequency noise through the tank's amplitude-to-frequency conversion is part of the estimate. Nodes
    that follow the tank through capacitors (varactor gates, bank plates, divider clock gates) sit at their bias in
    the held decks, so their devices' noise is taken at that bias. The combination is the cyclostationary form in
    phase_noise.

    q_max is the differential tank capacitance, 1 / (w0^2 L (1 + 1/Q^2)) from the elements of the supplied netlist's
    coil, times the peak differential swing. vco_power_mw is the vco cell's supply power (core, tail bias, varactor
    ladder and compensation bias), and fixture_power_mw adds the bias block, divider and buffer. Besides the keys
    that every caller reads, the result gives l_tank_1mhz_dbc_hz (the noise near the carrier and its harmonics
    alone, without the up-converted low-frequency noise), isf_raw_rms and isf_raw_dc (Gamma itself) and
    settle_drift_mhz (the quiet stretch's carrier over its last SETTLE_WINDOW_NS less its first), and from the fit
    of the quiet stretch that every kick is read against, drift_tau_ns, drift_ahead_khz (the carrier's move that
    it carries over the kicks) and drift_bias (the bias in Gamma that its open error allows)."""
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    response, reference = kick_response(setup, vdd, temperature, band, control)
    carrier = reference["carrier_hz"]
    coil, q_max = tank_figures(setup.netlist, reference, temperature)

    # hold the tank on the quiet stretch's cycle
    phases, white, carrier_terms, low_hz, low_terms, flicker, _ = held_noise(setup, levels, control, temperature,
                                                                             reference, carrier)

    # add the coil's own noise, which the held decks leave out
    white = white + 4 * BOLTZMANN * (temperature + KELVIN) * coil["conductance_s"]
    result = phase_noise(OFFSETS_HZ, response["phases"], response["isf"], phases, white, carrier_terms, low_hz,
                         low_terms, flicker, q_max)
    _, isf = periodic_grid(response["phases"], response["isf"])
    return {
        "offsets_hz": OFFSETS_HZ.copy(),
        "l_dbc_hz": result["l_dbc_hz"],
        "carrier_hz": carrier,
        "l_1mhz_dbc_hz": float(np.interp(6.0, np.log10(OFFSETS_HZ), result["l_dbc_hz"])),
        "l_tank_1mhz_dbc_hz": 10 * math.log10(result["harmonic_a2_hz"] / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2)),
        "isf_rms": result["isf_rms"],
        "isf_dc": result["isf_dc"],
        "isf_raw_rms": float(np.sqrt(np.mean(isf ** 2))),
        "isf_raw_dc": float(np.mean(isf)),
        "q_max_c": q_max,
        "swing_v": reference["swing_v"],
        "tank_q": coil["q"],
        "vco_power_mw": reference["vco_power_mw"],
        "fixture_power_mw": reference["fixture_power_mw"],
        "flicker_corner_hz": result["flicker_corner_hz"],
        "kicks": len(response["isf"]),
        "settle_drift_mhz": reference["settle_drift_hz"] / 1e6,
        "drift_tau_ns": response["drift"]["tau_s"] * 1e9,
        "drift_ahead_khz": response["drift"]["drift_hz"] / 1e3,
        "drift_bias": response["drift"]["bias"],
    }
