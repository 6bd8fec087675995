"""Block measurements and the frequency law of the loop model."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from . import decks, measure, pump_charge
from .linear import Loop
from .loopdeck import (CENTRE, DIVIDE, PERIOD, PUMP_RANGE, REFERENCE_HZ, SEARCH_TARGET, SEARCH_WINDOW, STEP_LEAD, TNOM,
                       LoopModel, bit_levels, compile_logic, compile_models, pwl)
from .oscillator import CAPSEL, CONTROL_HIGH, CONTROL_LOW, TAIL_CODE, TARGET_HZ, Oscillator, corner_values, progress
from .spice import Setup, printed

TEMPERATURES = (-40, 27, 105)
CONTROLS = tuple(float(value) for value in np.round(np.linspace(0.35, 1.45, 9), 4))
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
INDUCTANCE = 1e-9
VARACTOR_ORDER = 4
KVCO_STEP = 0.05


def capacitance(frequency_hz):
    """Tank capacitance that resonates with the model's coil at this frequency."""
    return 1 / ((2 * math.pi * np.asarray(frequency_hz, dtype=float)) ** 2 * INDUCTANCE)


def resonance(capacitance_f):
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * np.asarray(capacitance_f, dtype=float)))


def quadratic_through(temperatures, values):
    """Coefficients (c0, c1, c2) of c0 + c1 dT + c2 dT^2, dT = T - TNOM, through three points exactly."""
    offsets = np.asarray(temperatures, dtype=float) - TNOM
    if len(offsets) != 3 or len(set(offsets)) != 3:
        raise measure.MeasureError("a quadratic in temperature needs three distinct temperatures")
    return tuple(float(value) for value in np.linalg.solve(np.vander(offsets, 3, increasing=True), np.asarray(values, dtype=float)))


def line_through(temperatures, values):
    """Coefficients (c0, c1) of c0 + c1 dT through two points."""
    (first, second), (low, high) = np.asarray(temperatures, dtype=float) - TNOM, values
    if first == second:
        raise measure.MeasureError("a line in temperature needs two distinct temperatures")
    slope = (high - low) / (second - first)
    return float(low - slope * first), float(slope)


@dataclass
class FrequencyLaw:
    """The oscillator's frequency as a tank-capacitance sum, the law that model/vco.va evaluates."""

    fixed: tuple
    bank: tuple
    varactor: tuple
    slope: tuple
    parked: tuple = (0.0, 0.0)

    def capacitance(self, band, control, temperature, slope_code=0, capsel=3):
        dt = np.asarray(temperature, dtype=float) - TNOM
        x = np.asarray(control, dtype=float) - CENTRE
        fixed = self.fixed[0] + dt * (self.fixed[1] + dt * self.fixed[2])
        bank = sum(weight * level for weight, level in zip(self.bank, bit_levels(band, 5)))
        varactor = sum((terms[0] + dt * (terms[1] + dt * terms[2])) * x ** (order + 1) for order, terms in enumerate(self.varactor))
        share = capsel / 3
        compensation = share * slope_code * (self.slope[0] + dt * self.slope[1]) + (1 - share) * (self.parked[0] + dt * self.parked[1])
        return fixed + bank + varactor + compensation

    def frequency(self, band, control, temperature, slope_code=0, capsel=3):
        return resonance(self.capacitance(band, control, temperature, slope_code, capsel))

    def kvco(self, band, control, temperature, slope_code=0, capsel=3, step=1e-4):
        high = self.frequency(band, np.asarray(control) + step, temperature, slope_code, capsel)
        low = self.frequency(band, np.asarray(control) - step, temperature, slope_code, capsel)
        return (high - low) / (2 * step)

    def control_for(self, band, target, temperature, slope_code=0, capsel=3):
        """Control voltage within 0.35 to 1.45 V that gives the target, by bisection (frequency rises with it)."""
        low, high = CONTROL_LOW, CONTROL_HIGH
        error = lambda control: self.frequency(band, control, temperature, slope_code, capsel) - target
        if error(low) > 0 or error(high) < 0:
            raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz within {low} to {high} V")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if error(middle) < 0 else (low, middle)
        return (low + high) / 2

    def parameters(self):
        values = {"inductance": INDUCTANCE, "tnom": TNOM, "varactor_centre": CENTRE}
        values.update({f"fixed_{index}": value for index, value in enumerate(self.fixed)})
        values.update({f"bank_{index}": value for index, value in enumerate(self.bank)})
        for order, terms in enumerate(self.varactor, start=1):
            values.update({f"varactor_{order}_{index}": value for index, value in enumerate(terms)})
        values.update({f"slope_{index}": value for index, value in enumerate(self.slope)})
        values.update({f"parked_{index}": value for index, value in enumerate(self.parked)})
        return values


@dataclass
class OscillatorData:
    """Transistor readings that the frequency law is fitted to, all in Hz."""

    bank: dict                      # band -> frequency at 0.9 V, TNOM, slope 0
    sweeps: dict                    # temperature -> (band, [(control, frequency)])
    slopes: dict                    # (slope code, temperature) -> frequency at the hold voltage
    parked: dict                    # temperature -> frequency with capsel 0, at the hold voltage
    slope_band: int
    hold: float


def fit_law(data, order=VARACTOR_ORDER):
    """Fit the tank-capacitance law; return the law and its residuals in Hz at every reading."""
    if 0 not in data.bank or any(1 << bit not in data.bank for bit in range(5)):
        raise measure.MeasureError("the bank fit needs band 0 and every single-bit band")
    reference = capacitance(data.bank[0])
    bank = [float(capacitance(data.bank[1 << bit]) - reference) for bit in range(5)]
    if any(weight <= 0 for weight in bank):
        raise measure.MeasureError(f"a bank bit lowers the tank capacitance: {bank}")

    # The bits do not add exactly (several MHz at the MSB change), so where the sweeps use different bands
    # the weight of the highest bit in which they differ takes up the difference read at TNOM.
    if TNOM in data.sweeps:
        middle = data.sweeps[TNOM][0]
        for band in sorted({band for band, _ in data.sweeps.values()} - {middle}):
            if band not in data.bank or middle not in data.bank:
                raise measure.MeasureError(f"band {band} needs a reading at {TNOM:g} C beside band {middle}")
            bit = (band ^ middle).bit_length() - 1
            measured = capacitance(data.bank[band]) - capacitance(data.bank[middle])
            modelled = sum(weight * (high - low) for weight, high, low in zip(bank, bit_levels(band, 5), bit_levels(middle, 5)))
            bank[bit] += (measured - modelled) * (1 if (band >> bit) & 1 else -1)
    bank = tuple(bank)

    def bank_of(band):
        return sum(weight * level for weight, level in zip(bank, bit_levels(band, 5)))

    # varactor polynomial at each temperature, then each coefficient through the three temperatures
    temperatures = sorted(data.sweeps)
    if len(temperatures) != 3:
        raise measure.MeasureError("the varactor fit needs sweeps at three temperatures")
    coefficients = []
    for temperature in temperatures:
        band, points = data.sweeps[temperature]
        controls = np.array([control for control, _ in points])
        if len(controls) < max(9, order + 2) or controls.min() > CONTROL_LOW + 1e-6 or controls.max() < CONTROL_HIGH - 1e-6:
            raise measure.MeasureError(f"the sweep at {temperature} C needs nine or more controls over 0.35 to 1.45 V")
        rest = capacitance([value for _, value in points]) - bank_of(band)
        coefficients.append(np.polynomial.polynomial.polyfit(controls - CENTRE, rest, order))
    coefficients = np.array(coefficients)
    fixed = quadratic_through(temperatures, coefficients[:, 0])
    varactor = tuple(quadratic_through(temperatures, coefficients[:, k]) for k in range(1, order + 1))

    # compensation per slope code and parked segments, linear in temperature
    ends = sorted({temperature for _, temperature in data.slopes})
    if len(ends) != 2 or any((code, temperature) not in data.slopes for code in (0, 15) for temperature in ends):
        raise measure.MeasureError("the slope fit needs codes 0 and 15 at both temperature ends")
    per_code = [(capacitance(data.slopes[15, temperature]) - capacitance(data.slopes[0, temperature])) / 15 for temperature in ends]
    slope = line_through(ends, per_code)
    parked = (0.0, 0.0)
    if data.parked:
        parked = line_through(ends, [capacitance(data.parked[temperature]) - capacitance(data.slopes[0, temperature]) for temperature in ends])
    law = FrequencyLaw(fixed, bank, varactor, slope, parked)

    residuals = {}
    for temperature in temperatures:
        band, points = data.sweeps[temperature]
        residuals[f"sweep_{temperature}"] = [float(law.frequency(band, control, temperature) - value) for control, value in points]
    residuals["bank"] = [float(law.frequency(band, CENTRE, TNOM) - value) for band, value in sorted(data.bank.items())]
    residuals["slope"] = [float(law.frequency(data.slope_band, data.hold, temperature, code) - value)
                          for (code, temperature), value in sorted(data.slopes.items())]
    return law, residuals


def polynomial_fit(controls, temperatures, values, order=3):
    """Coefficients c[k][j] of sum c[k][j] x^k dT^j (x = control - CENTRE, j to 2), least squares. With fewer
    than three temperatures the powers of dT stop at their count less one, and the rest are zero."""
    x = np.asarray(controls, dtype=float) - CENTRE
    dt = np.asarray(temperatures, dtype=float) - TNOM
    powers = min(3, len(np.unique(dt)))
    columns = [x ** k * dt ** j for k in range(order + 1) for j in range(powers)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), np.asarray(values, dtype=float), rcond=None)
    coefficients = np.zeros((order + 1, 3))
    coefficients[:, :powers] = solution.reshape(order + 1, powers)
    return coefficients


def polynomial_value(coefficients, control, temperature):
    x = np.asarray(control, dtype=float) - CENTRE
    dt = np.asarray(temperature, dtype=float) - TNOM
    return sum(coefficients[k][j] * x ** k * dt ** j for k in range(len(coefficients)) for j in range(3))


@dataclass
class Pump:
    """Up and down currents (A, both positive) against control voltage and temperature, and the onset time (s)
    by which each pulse falls short of its static current."""

    up: np.ndarray
    down: np.ndarray
    onset_up: np.ndarray = field(default_factory=lambda: np.zeros((3, 3)))
    onset_down: np.ndarray = field(default_factory=lambda: np.zeros((3, 3)))
    pulse_error: float = 0.0

    def currents(self, control, temperature):
        return polynomial_value(self.up, control, temperature), polynomial_value(self.down, control, temperature)

    def onsets(self, control, temperature):
        return polynomial_value(self.onset_up, control, temperature), polynomial_value(self.onset_down, control, temperature)

    def parameters(self):
        tables = (("up", self.up), ("down", self.down), ("onset_up", self.onset_up), ("onset_down", self.onset_down))
        text = " ".join(f"{name}_{k}_{j}={value:.9e}" for name, table in tables for k, row in enumerate(table)
                        for j, value in enumerate(row))
        return f"{text} period={PERIOD:.6e}"

    def mean(self, control, temperature):
        up, down = self.currents(control, temperature)
        return (up + down) / 2


@dataclass
class Filter:
    """The loop filter's kit values at the corner and the control node's own capacitance."""

    r1: tuple          # ohms at TNOM and its temperature terms
    c1: float
    c2: float
    node: float

    def resistance(self, temperature):
        dt = np.asarray(temperature, dtype=float) - TNOM
        return self.r1[0] * (1 + dt * (self.r1[1] + dt * self.r1[2]))


@dataclass
class Delays:
    """Detector and divider delays in seconds."""

    up: float          # reference edge to up
    down: float        # feedback edge to down
    reset: float       # later of up and down to both cleared
    divider: float     # tank edge to feedback edge
    tap: float         # feedback edge to tap edge


def linear_loop(pump, loop_filter, delays, control, temperature, kvco_hz_per_v):
    """The model's linearised loop at one control voltage and temperature, with the given oscillator gain."""
    return Loop(float(pump.mean(control, temperature)), float(kvco_hz_per_v), float(loop_filter.resistance(temperature)),
                loop_filter.c1, loop_filter.c2 + loop_filter.node, divide=DIVIDE, reference_hz=REFERENCE_HZ,
                delay_s=delays.up + delays.divider)


# transistor measurements

def read_columns(path, count):
    return measure.read_wrdata(path, count)


def measure_oscillator(setup, vdd):
    """Settled readings for the fit, taken the way the vco bench takes its own, and the band nearest
    4.0 GHz at each temperature."""
    oscillator = Oscillator(setup, vdd, TNOM)
    hold = vdd / 2
    capsel = CAPSEL

    progress(f"bank: bands {list(BANK_CODES)} at {CENTRE} V, {TNOM:g} C")
    values = oscillator.frequencies([(band, CENTRE, 0, capsel, TNOM) for band in BANK_CODES], "model_bank")
    bank = dict(zip(BANK_CODES, values))
    weights = [capacitance(bank[1 << bit]) - capacitance(bank[0]) for bit in range(5)]

    def predicted_band(reference_band, reference_hz):
        """Band nearest 4.0 GHz, from one band's reading and the bank's single-bit weights."""
        base = capacitance(reference_hz) - sum(w * b for w, b in zip(weights, bit_levels(reference_band, 5)))
        return min(range(32), key=lambda band: abs(resonance(base + sum(w * b for w, b in zip(weights, bit_levels(band, 5)))) - TARGET_HZ))

    middle = predicted_band(0, bank[0])
    progress(f"band {middle} is nearest 4.0 GHz at {TNOM:g} C; slope codes and parked segments on it at {hold:.3f} V")
    ends = (TEMPERATURES[0], TEMPERATURES[-1])
    points = [(middle, hold, code, capsel, temperature) for code in (0, 15) for temperature in ends]
    points += [(middle, hold, 0, 0, temperature) for temperature in ends]
    found = oscillator.frequencies(points, "model_slopes")
    slopes = {(code, temperature): found[index] for index, (code, temperature) in enumerate((c, t) for c in (0, 15) for t in ends)}
    parked = dict(zip(ends, found[4:]))

    # the hold differs from 0.9 V off typical supply, so the nearest band is estimated with the plan's gain
    bands = {TNOM: middle}
    for temperature in ends:
        estimate = slopes[0, temperature] + 150e6 * (CENTRE - hold)
        bands[temperature] = predicted_band(middle, estimate)
    progress(f"bands nearest 4.0 GHz by temperature: {bands}")

    # every sweep band is also read at TNOM, so that the bank law is exact between the bands the loop uses
    extra = sorted({band for band in bands.values()} - set(bank))
    sweeps = {}
    points = [(bands[temperature], control, 0, capsel, temperature) for temperature in TEMPERATURES for control in CONTROLS]
    points += [(band, CENTRE, 0, capsel, TNOM) for band in extra]
    found = iter(oscillator.frequencies(points, "model_sweeps"))
    for temperature in TEMPERATURES:
        sweeps[temperature] = (bands[temperature], [(control, next(found)) for control in CONTROLS])
    bank.update({band: next(found) for band in extra})
    return OscillatorData(bank, sweeps, slopes, parked, middle, hold), oscillator


def search_law(law, temperature, hold, slope_code=0, capsel=3):
    """The logic's band search on the fitted law: windows [(code, count)] and the chosen band."""
    def count(band):
        return math.floor(float(law.frequency(band, hold, temperature, slope_code, capsel)) / 64 * SEARCH_WINDOW)
    return search_rule(count)


def search_rule(count):
    """Binary search MSB first (a bit is kept when its count is above 512), then the nearer of c and c + 1.

    count maps a band code to its TAP count. Returns the windows as [(code, count)] in order, and the band."""
    windows = []
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        windows.append((trial, count(trial)))
        if windows[-1][1] > SEARCH_TARGET:
            code = trial
    # one more window on c + 1, unless it was the last trial (bit 0 dropped); band 0 is counted when no
    # bit was kept
    counted = {band: value for band, value in windows}
    last_trial = windows[-1][0]
    if code == 0:
        windows.append((0, count(0)))
        counted[0] = windows[-1][1]
    if code < 31:
        if last_trial != code + 1:
            windows.append((code + 1, count(code + 1)))
            counted[code + 1] = windows[-1][1]
        if abs(counted[code + 1] - SEARCH_TARGET) < abs(counted[code] - SEARCH_TARGET):
            code += 1
    return windows, code


def pump_deck(includes, vdd, temperatures=TEMPERATURES):
    """Pump currents against the control voltage with up or down held, and the filter's admittance."""
    lines = [f"""* Pump currents and loop filter
{includes}
{decks.pump_fixture(f"{vdd / 2:.4f}")}
.control"""]
    for temperature in temperatures:
        label = f"{temperature:g}".replace("-", "m")
        lines += [f"option temp={temperature:g}",
                  f"alter vup dc={vdd:g}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={vdd:g}",
                  f"dc vpumpout {PUMP_RANGE[0]} {PUMP_RANGE[1]} 0.05", f"wrdata pump_up_{label}.txt i(vpumpout)",
                  "alter vup dc=0", f"alter vupb dc={vdd:g}", f"alter vdn dc={vdd:g}", "alter vdnb dc=0",
                  f"dc vpumpout {PUMP_RANGE[0]} {PUMP_RANGE[1]} 0.05", f"wrdata pump_down_{label}.txt i(vpumpout)",
                  "ac lin 1 1e3 1e3", f"let total_{label} = imag(-i(vfilter))/(2*pi*1e3)", f"print total_{label}",
                  "ac lin 1 100e6 100e6", f"let r1_{label} = 1/real(-i(vfilter))", f"print r1_{label}",
                  f"let c2_{label} = imag(-i(vfilter))/(2*pi*100e6)", f"print c2_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_pump(setup, vdd, onsets=True, pulse_temperatures=TEMPERATURES):
    """The pump's static currents, the filter and the control node, and unless onsets is False the onsets fitted
    to short pulses at pulse_temperatures; a model used only for its linearised loop needs no onsets. Onsets
    pulsed at one temperature hold at that temperature alone."""
    # the static sweep, the short pulses and the node's capacitance are independent runs, so they go side by side
    with ThreadPoolExecutor(2) as pool:
        pulsing = (pool.submit(pump_charge.measure_pulses, setup, vdd, pump_charge.fit_schedule(), pulse_temperatures)
                   if onsets else None)
        node_run = pool.submit(setup.run, "model_node", decks.pump_deck(setup.includes(), vdd / 2))
        log = setup.run("model_pump", pump_deck(setup.includes(), vdd))
        pulses, node_log = pulsing.result() if onsets else None, node_run.result()
    controls, temperatures, ups, downs = [], [], [], []
    resistances, capacitors = [], []
    for temperature in TEMPERATURES:
        label = f"{temperature:g}".replace("-", "m")
        control, up = read_columns(setup.folder / f"pump_up_{label}.txt", 1)
        check, down = read_columns(setup.folder / f"pump_down_{label}.txt", 1)
        if not np.allclose(control, check):
            raise measure.MeasureError("the up and down sweeps do not share their control voltages")
        controls += list(control)
        temperatures += [temperature] * len(control)
        ups += list(up)
        downs += list(-down)
        resistances.append(printed(log, f"r1_{label}")[-1])
        capacitors.append((printed(log, f"total_{label}")[-1], printed(log, f"c2_{label}")[-1]))
    if min(ups) <= 0 or min(downs) <= 0:
        raise measure.MeasureError("a pump current has the wrong sign")
    pump = Pump(polynomial_fit(controls, temperatures, ups), polynomial_fit(controls, temperatures, downs))
    residual = max(np.max(np.abs(polynomial_value(pump.up, controls, temperatures) - ups)),
                   np.max(np.abs(polynomial_value(pump.down, controls, temperatures) - downs)))

    # fit each direction's onset to the charge of short pulses
    if onsets:
        held, heat, late_up, late_down = pump_charge.onsets(pulses, pump.currents)
        pump.onset_up = polynomial_fit(held, heat, late_up, order=2)
        pump.onset_down = polynomial_fit(held, heat, late_down, order=2)
        pump.pulse_error = float(np.max(np.abs(pump_charge.pair_errors(pulses, pump.currents, pump.onsets))))
        progress(f"pump onsets {np.min(late_up) * 1e12:.1f} to {np.max(late_up) * 1e12:.1f} ps up, "
                 f"{np.min(late_down) * 1e12:.1f} to {np.max(late_down) * 1e12:.1f} ps down; "
                 f"pairs within {pump.pulse_error * 1e15:.2f} fC")
    else:
        pump.pulse_error = math.nan
    r1 = quadratic_through(TEMPERATURES, resistances)
    r1 = (r1[0], r1[1] / r1[0], r1[2] / r1[0])
    total, c2 = capacitors[TEMPERATURES.index(27)]
    node = printed(node_log, "node_cap")[-1]
    if not (0 < c2 < total and node > 0):
        raise measure.MeasureError(f"filter capacitances out of order: C1 + C2 {total:g}, C2 {c2:g}, node {node:g}")
    return pump, Filter(r1, total - c2, c2, node), residual


def latest_before(triggers, edges):
    """For each edge, the latest trigger at or before it."""
    triggers = np.asarray(triggers, dtype=float)
    place = np.searchsorted(triggers, edges, side="right") - 1
    if np.any(place < 0):
        raise measure.MeasureError("an edge comes before any trigger")
    return triggers[place]


def chain_delay(stages, edge):
    """Delay back through a divider chain: from the edge to the latest transition of each earlier stage in turn.

    stages lists each stage's transition times from the first (the tank) to the last before the edge."""
    start = edge
    for transitions in reversed(stages):
        start = float(latest_before(transitions, [start])[0])
    return edge - start


def clock_pwl(edges, vdd, edge=50e-12):
    """A clock whose rising edges cross mid-level at the given times, high for half a reference period."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd), (time + PERIOD / 2 - edge / 2, vdd), (time + PERIOD / 2 + edge / 2, 0.0)]
    return pwl(points)


REFERENCE_EDGES = (2e-9, 10e-9, 18e-9, 26e-9)


# feedback lags the reference by 1 ns over two cycles, then leads it by 1 ns
FEEDBACK_EDGES = (3e-9, 11e-9, 17e-9, 25e-9)


DELAY_PROBES = "v(ref) v(fbin) v(up) v(dn) v(vp)-v(vn) v(ip)-v(in) v(clkdiv) v(xd16.c2) v(xd16.c3) v(xd16.c4) v(fb) v(tap)"


def delay_deck(includes, vdd, temperature, band):
    """Detector on its pump, and the dividers on the running tank."""
    return f"""* Detector and divider delays
{includes}
{decks.oscillator_fixture()}
{decks.code_sources(decks.code_levels(band, TAIL_CODE, 0, CAPSEL))}
xd2 fb tap vdd 0 tspc_div2
ctap tap 0 10f
xbiasdetector en detector_cp idle_vco idle_div idle_buf idle_bufq idle_comp detector_ref vdd 0 bias
{decks.diode_loads(("idle_vco", "idle_div", "idle_buf", "idle_bufq", "idle_comp"))}
vhold hold 0 dc 0
vreference refsource 0 {clock_pwl(REFERENCE_EDGES, vdd)}
rreference refsource ref 100
vfeedback fbsource 0 {clock_pwl(FEEDBACK_EDGES, vdd)}
rfeedback fbsource fbin 100
xpfd ref fbin up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold pumpnode detector_ref detector_cp vdd 0 cp
{decks.lock_buffer()}
vpumpnode pumpnode 0 dc {vdd / 2:.4f}
.ic {decks.detector_reset("xpfd.", vdd)}
{decks.save_card(DELAY_PROBES)}
{decks.OPTIONS}
.tran 5p 30n 0 5p
.control
option temp={temperature:g}
run
wrdata delays.txt {DELAY_PROBES}
.endc
.end
"""


def measure_delays(setup, vdd, temperature, band):
    setup.run("model_delays", delay_deck(setup.includes("vco"), vdd, temperature, band))
    level = vdd / 2
    lag = read_columns(setup.folder / "delays.txt", 12)
    time, reference, feedback, up, down = lag[:5]
    ref_edges = measure.crossings(time, reference, level)
    fb_edges = measure.crossings(time, feedback, level)
    if len(ref_edges) != len(REFERENCE_EDGES) or len(fb_edges) != len(FEEDBACK_EDGES):
        raise measure.MeasureError("the detector's clocks do not show their edges")
    up_rise = measure.crossings(time, up, level)
    down_rise = measure.crossings(time, down, level)
    up_fall = measure.crossings(time, up, level, rising=False)
    down_fall = measure.crossings(time, down, level, rising=False)
    rises, resets = {"up": [], "down": []}, []
    # the first cycle starts from the cleared state, so only the later ones are read
    for ref_edge, fb_edge in list(zip(ref_edges, fb_edges))[1:]:
        first_up = up_rise[up_rise > ref_edge]
        first_down = down_rise[down_rise > fb_edge]
        if not len(first_up) or not len(first_down):
            raise measure.MeasureError("the detector gave no up or down pulse")
        rises["up"].append(first_up[0] - ref_edge)
        rises["down"].append(first_down[0] - fb_edge)
        later = max(first_up[0], first_down[0])
        clear = [edges[edges > later] for edges in (up_fall, down_fall)]
        if not all(len(edges) for edges in clear):
            raise measure.MeasureError("the detector did not clear")
        resets.append(max(edges[0] for edges in clear) - later)
    time = lag[0]
    transitions = [np.sort(np.concatenate([measure.crossings(time, signal, threshold),
                                           measure.crossings(time, signal, threshold, rising=False)]))
                   for signal, threshold in zip(lag[5:11], (0, 0, level, level, level, level))]
    fb_rises = measure.crossings(time, lag[11], level)
    tap_rises = measure.crossings(time, lag[12], level)
    fb_rises = fb_rises[fb_rises > 6e-9]
    if not len(fb_rises) or not len(tap_rises):
        raise measure.MeasureError("the dividers gave no feedback or tap edge")
    divider = float(np.mean([chain_delay([measure.crossings(time, lag[5], 0)] + transitions[1:], edge) for edge in fb_rises]))
    tap = float(np.mean(tap_rises - latest_before(measure.crossings(time, lag[11], level), tap_rises)))
    return Delays(float(np.mean(rises["up"])), float(np.mean(rises["down"])), float(np.mean(resets)), divider, tap)


def characterise(setup, vdd=None, temperature=None):
    """Measure the blocks at the corner and fit them; returns the loop model and the figures of the fit."""
    vdd, corner_temperature = corner_values() if vdd is None else (vdd, temperature)
    figures = {}
    minutes = {}
    # The pump's runs need nothing from the oscillator's, so they start with them; their CPU time is counted
    # apart, in a setup of their own on the same folder.
    pump_setup = Setup(setup.header, setup.netlist, setup.folder, setup.corner, setup.seed)
    pump_setup.urgent, pump_setup.schematic_leaves = setup.urgent, list(setup.schematic_leaves)
    with ThreadPoolExecutor(1) as pool:
        pumping = pool.submit(measure_pump, pump_setup, vdd)
        cpu = setup.cpu_seconds
        data, oscillator = measure_oscillator(setup, vdd)
        law, residuals = fit_law(data)
        minutes["oscillator"] = (setup.cpu_seconds - cpu) / 60
        figures["residuals"] = residuals

        # Kvco at the preset: the law against two transistor runs, beside the delay bench
        windows, band = search_law(law, corner_temperature, CENTRE)
        control = law.control_for(band, TARGET_HZ, corner_temperature)
        cpu = setup.cpu_seconds
        with ThreadPoolExecutor(1) as kvco_pool:
            reading = kvco_pool.submit(oscillator.frequencies, [(band, control + sign * KVCO_STEP, 0, CAPSEL, corner_temperature)
                                                                for sign in (-1, 1)], "model_kvco")
            delays = measure_delays(setup, vdd, corner_temperature, band)
            pair = reading.result()
        pump, loop_filter, pump_residual = pumping.result()
    setup.cpu_seconds += pump_setup.cpu_seconds
    minutes["blocks"] = (setup.cpu_seconds - cpu) / 60
    figures["preset_band"] = band
    figures["preset_vctrl_v"] = control
    figures["kvco_fit_mhz_per_v"] = float(law.kvco(band, control, corner_temperature)) / 1e6
    figures["kvco_transistor_mhz_per_v"] = (pair[1] - pair[0]) / (2 * KVCO_STEP) / 1e6

    figures["pump_residual_ua"] = pump_residual * 1e6
    figures["pump_pulse_error_fc"] = pump.pulse_error * 1e15
    figures["minutes"] = minutes
    figures["oscillator_runs"] = oscillator.count
    return LoopModel(law, pump, loop_filter, delays, vdd, compile_logic(setup.folder)), data, figures


def characterise_at(setup, band, sweep, temperature, vdd, onsets=True):
    """The loop model for a loop that stays on one band at one temperature, from that band's control sweep there.

    The whole tank capacitance on the band goes into the fixed and varactor terms, so the law holds on this band
    and temperature alone. Returns the model and the law's largest error at the sweep, in Hz."""
    controls = np.array([control for control, _ in sweep])
    values = np.array([value for _, value in sweep])
    if len(controls) < max(9, VARACTOR_ORDER + 2) or controls.min() > CONTROL_LOW + 1e-6 or controls.max() < CONTROL_HIGH - 1e-6:
        raise measure.MeasureError("the step's tank law needs nine or more controls over 0.35 to 1.45 V")
    terms = np.polynomial.polynomial.polyfit(controls - CENTRE, capacitance(values), VARACTOR_ORDER)
    law = FrequencyLaw((float(terms[0]), 0.0, 0.0), (0.0,) * 5, tuple((float(term), 0.0, 0.0) for term in terms[1:]), (0.0, 0.0))
    residual = float(np.max(np.abs(law.frequency(band, controls, temperature) - values)))
    # pulse the pump at this temperature alone, since the loop never leaves it
    pump, loop_filter, _ = measure_pump(setup, vdd, onsets, (temperature,))
    delays = measure_delays(setup, vdd, temperature, band)
    return LoopModel(law, pump, loop_filter, delays, vdd), residual


def shifted(law, band, control, temperature, frequency):
    """The law with its fixed capacitance moved so that it gives `frequency` on band at control and temperature."""
    extra = float(capacitance(frequency) - law.capacitance(band, control, temperature))
    return replace(law, fixed=(law.fixed[0] + extra, *law.fixed[1:]))


def step_response(setup, model, state, lead=STEP_LEAD, cycles=64):
    """The model loop from a state at the step, with the reference leading the feedback by `lead`.

    state holds band, vctrl and temperature, and optionally slope, capsel and c1 (the filter capacitor's
    voltage, vctrl when absent). Returns (time, vctrl): time from the first reference edge after the step."""
    osdi = compile_models(setup.folder)
    deck, reference_delay = model.step_netlist(osdi, state, lead, cycles)
    setup.run("model_step", deck)
    time, vctrl = read_columns(setup.folder / "step.txt", 1)
    return time - reference_delay, vctrl
