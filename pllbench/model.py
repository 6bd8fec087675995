"""Behavioural loop model of the PLL."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import bench, decks, measure, ramp_judge
from .spice import ROOT, Setup, SimulationError, Stopwatch, netlist_kind, printed

TEMPERATURES = (-40, 27, 105)
CONTROLS = tuple(float(value) for value in np.round(np.linspace(0.35, 1.45, 9), 4))
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
INDUCTANCE = 1e-9
TNOM = 27.0
CENTRE = 0.9
VARACTOR_ORDER = 4
KVCO_STEP = 0.05
TARGET_HZ = bench.TARGET_HZ
REFERENCE_HZ = decks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
DIVIDE = decks.DIVIDE
CONTROL_LOW, CONTROL_HIGH = bench.CONTROL_LOW, bench.CONTROL_HIGH

# sequencer and lock detector, at REF / 2
LOGIC_HZ = REFERENCE_HZ / 2
START_WAIT = 2e-6
SEARCH_SETTLE = 32 / LOGIC_HZ
SEARCH_WINDOW = 512 / LOGIC_HZ
SEARCH_STEP = SEARCH_SETTLE + SEARCH_WINDOW + 4 / LOGIC_HZ
SEARCH_TARGET = 512
LOCK_CYCLES = 256
SAMPLE_DELAY = 1e-9
TOLERANCE = 0.02

# model runs
HOLD_CONDUCTANCE = 1e-3
PUMP_EDGE = 20e-12
GATE_DELAY = 1e-12
LOCK_STOP = 80e-6
RAMP_START = 80e-6
RAMP_TIME = 1e-3
RAMP_TAIL = 20e-6
PUMP_RANGE = (0.3, 1.5)
STEP_LEAD = 300e-12
RESET_RELEASE = 20e-9
POWER_GOOD = 100e-9
TAIL_CODE = bench.TAIL_CODE
# the logic's view of rst_n and pgood: mid-edge of their 50 ps ramps, then the bridge
LOGIC_RESET = RESET_RELEASE + 25e-12 + GATE_DELAY
LOGIC_POWER_GOOD = POWER_GOOD + 25e-12 + GATE_DELAY
RELEASE_SLACK = 4 / LOGIC_HZ

# planted loss of lock: pump off and a current into vctrl, some time after the cold start has locked
PLANTED_CURRENT = 1e-6
PLANTED_SETTLE = 5e-6
PLANTED_SPAN = 2e-6
PLANTED_TEMPERATURE = 27

MODEL = ROOT / "model"


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def capacitance(frequency_hz):
    """Tank capacitance that resonates with the model's coil at this frequency."""
    return 1 / ((2 * math.pi * np.asarray(frequency_hz, dtype=float)) ** 2 * INDUCTANCE)


def resonance(capacitance_f):
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * np.asarray(capacitance_f, dtype=float)))


def bit_levels(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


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
    """Coefficients c[k][j] of sum c[k][j] x^k dT^j (x = control - CENTRE, j to 2), least squares."""
    x = np.asarray(controls, dtype=float) - CENTRE
    dt = np.asarray(temperatures, dtype=float) - TNOM
    columns = [x ** k * dt ** j for k in range(order + 1) for j in range(3)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), np.asarray(values, dtype=float), rcond=None)
    return solution.reshape(order + 1, 3)


def polynomial_value(coefficients, control, temperature):
    x = np.asarray(control, dtype=float) - CENTRE
    dt = np.asarray(temperature, dtype=float) - TNOM
    return sum(coefficients[k][j] * x ** k * dt ** j for k in range(len(coefficients)) for j in range(3))


@dataclass
class Pump:
    """Up and down currents (A, both positive) against control voltage and temperature."""

    up: np.ndarray
    down: np.ndarray

    def currents(self, control, temperature):
        return polynomial_value(self.up, control, temperature), polynomial_value(self.down, control, temperature)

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


# transistor measurements

def read_columns(path, count):
    return measure.read_wrdata(path, count)


def measure_oscillator(setup, vdd):
    """Settled readings for the fit, taken the way the vco bench takes its own, and the band nearest
    4.0 GHz at each temperature."""
    oscillator = bench.Oscillator(setup, vdd, TNOM)
    hold = vdd / 2
    capsel = bench.CAPSEL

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
{decks.bias_fixture()}
vhold hold 0 dc 0
vup up 0 dc {{vdd}}
vupb upb 0 dc 0
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
xcp up upb dn dnb hold pumpout vref09 ibias_cp vdd 0 cp
vpumpout pumpout 0 dc {vdd / 2:.4f}
xlpf filter 0 lpf
vfilter filter 0 dc 0 ac 1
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


def measure_pump(setup, vdd):
    log = setup.run("model_pump", pump_deck(setup.includes(), vdd))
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
    r1 = quadratic_through(TEMPERATURES, resistances)
    r1 = (r1[0], r1[1] / r1[0], r1[2] / r1[0])
    total, c2 = capacitors[TEMPERATURES.index(27)]
    node_log = setup.run("model_node", decks.pump_deck(setup.includes(), vdd / 2))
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


def delay_deck(includes, vdd, temperature, band):
    """Detector on its pump, and the dividers on the running tank."""
    return f"""* Detector and divider delays
{includes}
{decks.oscillator_fixture()}
{decks.code_sources(decks.code_levels(band, bench.TAIL_CODE, 0, bench.CAPSEL))}
xd2 fb tap vdd 0 tspc_div2
ctap tap 0 10f
xbiasdetector en detector_cp idle_vco idle_div idle_buf idle_comp detector_ref vdd 0 bias
xloadvco idle_vco idle_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloaddiv idle_div idle_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadbuf idle_buf idle_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadcomp idle_comp idle_comp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhold hold 0 dc 0
vreference refsource 0 {clock_pwl(REFERENCE_EDGES, vdd)}
rreference refsource ref 100
vfeedback fbsource 0 {clock_pwl(FEEDBACK_EDGES, vdd)}
rfeedback fbsource fbin 100
xpfd ref fbin up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold pumpnode detector_ref detector_cp vdd 0 cp
vpumpnode pumpnode 0 dc {vdd / 2:.4f}
.ic {decks.detector_reset("xpfd.", vdd)}
{decks.OPTIONS}
.tran 5p 30n 0 5p
.control
option temp={temperature:g}
run
wrdata delays.txt v(ref) v(fbin) v(up) v(dn) v(vp)-v(vn) v(ip)-v(in) v(clkdiv) v(xd16.c2) v(xd16.c3) v(xd16.c4) v(fb) v(tap)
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


# model deck

def compile_models(folder):
    """Compile the Verilog-A blocks into the work folder; return the OSDI paths."""
    built = []
    for name in ("vco", "pump", "reference"):
        target = Path(folder) / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(target)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not target.is_file():
            raise SimulationError(f"openvaf failed on {name}.va: {done.stdout.strip()}")
        built.append(target)
    return built


def compile_logic(folder):
    """Compile the logic's d_cosim wrapper with Icarus into the work folder; None when rtl/ has no wrapper."""
    from . import logic
    wrapper = logic.RTL / "cosim" / "pll_logic_cosim.sv"
    if not wrapper.is_file():
        return None
    files = [logic.RTL / name for name in logic.SOURCES + logic.SIMULATION_MODELS] + [wrapper]
    try:
        return Path(folder) / logic.compile_cosim(Path(folder), "pll_logic_cosim", files)
    except logic.BenchError as error:
        raise SimulationError(str(error)) from None


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(schedule, vdd, edge=50e-12):
    """PWL points of a level that takes each (time, level 0 or 1) from the time on."""
    points = [(0.0, schedule[0][1] * vdd)]
    for (time, level), (_, previous) in zip(schedule[1:], schedule[:-1]):
        if level != previous:
            points += [(time, previous * vdd), (time + edge, level * vdd)]
    return points


@dataclass
class Scenario:
    """One model run: codes and hold against time, the temperature profile and the start."""

    label: str
    bands: list                      # [(time, band)]
    hold: list                       # [(time, 0 or 1)]
    temperature: list                # [(time, degrees C)]
    slope: int
    capsel: int = 3
    stop: float = LOCK_STOP
    windows: list = field(default_factory=list)    # [(start, stop)] of the search windows
    ramp: tuple = ()                 # (start, stop) of the temperature ramp
    by_logic: bool = False           # the logic through d_cosim sets the codes and hold
    disturbance: tuple = ()          # (time, amperes): pump inputs forced low and the current into vctrl from then on

    def search_end(self):
        """When the scheduled search releases hold; with the logic, the latest that it may."""
        if self.by_logic:
            return POWER_GOOD + START_WAIT + 7 * SEARCH_STEP
        return self.windows[-1][1]

    def samples(self, every):
        """Instants through the ramp, every `every`, at which the loop's state is read."""
        if not self.ramp:
            return []
        return list(np.arange(self.ramp[0], self.ramp[1] + every / 2, every))

    def temperature_at(self, instants):
        times, values = zip(*self.temperature)
        return np.interp(instants, times, values)

    def band_points(self, bit, vdd):
        return steps([(time, (band >> bit) & 1) for time, band in self.bands], vdd)


def scheduled(label, windows, band, temperature, slope, capsel=3, ramp_to=None):
    bands, spans = [(0.0, 16)], []
    for index, (code, _) in enumerate(windows):
        start = START_WAIT + index * SEARCH_STEP
        bands.append((start, code))
        spans.append((start + SEARCH_SETTLE, start + SEARCH_SETTLE + SEARCH_WINDOW))
    release = spans[-1][1]
    bands.append((release, band))
    profile = [(0.0, temperature)]
    stop, ramp = LOCK_STOP, ()
    if ramp_to is not None:
        ramp = (RAMP_START, RAMP_START + RAMP_TIME)
        profile += [(ramp[0], temperature), (ramp[1], ramp_to)]
        stop = ramp[1] + RAMP_TAIL
    return Scenario(label, bands, [(0.0, 1), (release, 0)], profile, slope, capsel, stop, spans, ramp), band


def logic_scenario(label, temperature, slope, capsel=3, ramp_to=None):
    """A run from power-good in which the logic through d_cosim searches, releases hold and flags lock."""
    profile = [(0.0, temperature)]
    stop, ramp = POWER_GOOD + LOCK_STOP, ()
    if ramp_to is not None:
        ramp = (POWER_GOOD + RAMP_START, POWER_GOOD + RAMP_START + RAMP_TIME)
        profile += [(ramp[0], temperature), (ramp[1], ramp_to)]
        stop = ramp[1] + RAMP_TAIL
    return Scenario(label, [(0.0, 0)], [(0.0, 1)], profile, slope, capsel, stop, [], ramp, by_logic=True)


def replay(label, recorded, temperature, slope, ramp_to, capsel=3):
    """A scheduled run that repeats the codes and hold of a logic run, then ramps the temperature."""
    events = recorded.events
    changes = sorted({time for bit in range(5) for time, _ in events[f"band{bit}_d"]} | {0.0})
    bands = [(time, sum(int(level_at(events[f"band{bit}_d"], [time])[0]) << bit for bit in range(5))) for time in changes]
    hold = [(0.0, 1)] + [(time, 0 if level == "0" else 1) for time, level in events["hold_d"] if time > 0]
    release = [time for time, level in hold if level == 0]
    if not release:
        raise measure.MeasureError(f"{recorded.label}: the logic never released hold")
    ramp = (POWER_GOOD + RAMP_START, POWER_GOOD + RAMP_START + RAMP_TIME)
    profile = [(0.0, temperature), (ramp[0], temperature), (ramp[1], ramp_to)]
    return Scenario(label, bands, hold, profile, slope, capsel, ramp[1] + RAMP_TAIL, [(release[-1], release[-1])], ramp)


class LoopModel:
    """The fitted blocks and the behavioural loop deck built from them."""

    def __init__(self, law, pump, loop_filter, delays, vdd, logic=None):
        self.law = law
        self.pump = pump
        self.filter = loop_filter
        self.delays = delays
        self.vdd = vdd
        self.logic = logic

    def logic_block(self, scenario):
        """The calibration logic through d_cosim: it drives the codes and hold, and flags lock."""
        vdd = self.vdd
        preset = bit_levels(scenario.slope, 4)
        # input vector, most significant bit first: tail, capsel, slope, register bus idle, pgood, rst_n, dn, up, tap, ref
        inputs = (["high" if (TAIL_CODE >> bit) & 1 else "low" for bit in (2, 1, 0)]
                  + ["high" if (scenario.capsel >> bit) & 1 else "low" for bit in (1, 0)]
                  + [f"preset{bit}" for bit in (3, 2, 1, 0)] + ["low"] * 13 + ["pgood", "rst_n", "dn", "up", "tap_d", "ref_d"])
        outputs = " ".join(f"logic{bit}" for bit in reversed(range(26)))
        lines = [
            "* calibration logic",
            f"vreset reset_a 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd:g})",
            f"vpgood pgood_a 0 pwl(0 0 {POWER_GOOD:.4e} 0 {POWER_GOOD + 50e-12:.4e} {vdd:g})"]
        lines += [f"vpreset{bit} preset{bit}_a 0 dc {level * vdd:g}" for bit, level in enumerate(preset)]
        lines += [
            "astatic [reset_a pgood_a preset0_a preset1_a preset2_a preset3_a] [rst_n pgood preset0 preset1 preset2 preset3] edge_bridge",
            f"acosim [{' '.join(inputs)}] [{outputs}] calibration",
            f'.model calibration d_cosim simulation="ivlng" sim_args=["{self.logic}"]',
            "acodes [logic8 logic9 logic10 logic11 logic12 logic16 logic17 logic18 logic19 logic20 logic21] "
            "[b0 b1 b2 b3 b4 s0 s1 s2 s3 cc0 cc1] code_drive",
            f".model code_drive dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)",
            "ahold [logic23] [hold] hold_drive",
            ".model hold_drive dac_bridge(out_low=0 out_high=1 out_undef=1 t_rise=50p t_fall=50p)",
            "alock logic24 lock_d flag_buffer", "aunlock logic25 unlock_d flag_buffer", "aholdflag logic23 hold_d flag_buffer",
            f".model flag_buffer d_buffer(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})"]
        lines += [f"aband{bit} logic{8 + bit} band{bit}_d flag_buffer" for bit in range(5)]
        return lines

    def netlist(self, scenario, control, integrator, phase0=0.0, reference_delay=1e-9):
        vdd = self.vdd
        law = " ".join(f"{name}={value:.9e}" for name, value in self.law.parameters().items())
        pump = " ".join(f"{name}_{k}_{j}={value:.9e}" for name, table in (("up", self.pump.up), ("down", self.pump.down))
                        for k, row in enumerate(table) for j, value in enumerate(row))
        r1 = self.filter.r1
        delays = self.delays
        codes = dict(zip(["s0", "s1", "s2", "s3", "cc0", "cc1"], bit_levels(scenario.slope, 4) + bit_levels(scenario.capsel, 2)))
        pump_inputs = "up_on dn_on" if scenario.disturbance else "up dn"
        lines = ["* Behavioural loop model", f"vtemperature temp 0 {pwl(scenario.temperature)}"]
        if self.logic and scenario.by_logic:
            lines += self.logic_block(scenario)
        else:
            lines.append(f"vhold hold 0 {pwl([(time, level) for time, level in steps(scenario.hold, 1)])}")
            lines += [f"vb{bit} b{bit} 0 {pwl(scenario.band_points(bit, vdd))}" for bit in range(5)]
            lines += [f"v{pin} {pin} 0 dc {level * vdd:g}" for pin, level in codes.items()]
        lines += [
            "* oscillator with its dividers, and the reference",
            "nvco vctrl b0 b1 b2 b3 b4 s0 s1 s2 s3 cc0 cc1 temp fb tap phase freq oscillator",
            f".model oscillator vco vdd={vdd:g} phase0={phase0:.9f} {law}",
            "nreference ref reference_clock",
            f".model reference_clock reference vdd={vdd:g} frequency={REFERENCE_HZ:g} delay={reference_delay:.6e}",
            "* bridges and divider delays",
            "abridge [ref fb tap] [ref_d fb_raw tap_raw] edge_bridge",
            # One threshold for both levels: a time point can land on an edge, where a band between two
            # thresholds would read unknown until the next point and delay the edge by a whole step.
            f".model edge_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            "adivider fb_raw fb_d divider_delay",
            f".model divider_delay d_buffer(rise_delay={delays.divider:.4e} fall_delay={delays.divider:.4e})",
            "atap tap_raw tap_d tap_delay",
            f".model tap_delay d_buffer(rise_delay={delays.divider + delays.tap:.4e} fall_delay={delays.divider + delays.tap:.4e})",
            "* detector",
            "ahigh high logic_high", ".model logic_high d_pullup(load=0)",
            "alow low logic_low", ".model logic_low d_pulldown(load=0)",
            "aup high ref_d low clear up upb up_flop",
            "adown high fb_d low clear dn dnb down_flop",
            f".model up_flop d_dff(clk_delay={delays.up - GATE_DELAY:.4e} set_delay={GATE_DELAY:g} reset_delay={delays.reset - 2 * GATE_DELAY:.4e} ic=0 rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            f".model down_flop d_dff(clk_delay={delays.down - GATE_DELAY:.4e} set_delay={GATE_DELAY:g} reset_delay={delays.reset - 2 * GATE_DELAY:.4e} ic=0 rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            "aclear [up dn] clear clear_gate",
            f".model clear_gate d_and(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            f"aswitch [{pump_inputs}] [up_a dn_a] pump_switch",
            f".model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={PUMP_EDGE:g} t_fall={PUMP_EDGE:g})",
            "* pump and hold buffer",
            "npump up_a dn_a hold temp vctrl charge_pump",
            f".model charge_pump pump centre={CENTRE} tnom={TNOM} low={PUMP_RANGE[0]} high={PUMP_RANGE[1]} vdd={vdd:g} "
            f"hold_voltage={vdd / 2:.6f} hold_conductance={HOLD_CONDUCTANCE:g} {pump}",
            "* filter, R1 following the temperature node",
            f"br1 vctrl z i=(v(vctrl)-v(z))/({r1[0]:.6e}*(1+(v(temp)-{TNOM})*({r1[1]:.6e}+(v(temp)-{TNOM})*{r1[2]:.6e})))",
            f"c1 z 0 {self.filter.c1:.6e}",
            f"c2 vctrl 0 {self.filter.c2 + self.filter.node:.6e}",
            f".ic v(vctrl)={control:.6f} v(z)={integrator:.6f}",
            ".options method=trap reltol=1e-4",
        ]
        if scenario.disturbance:
            at, current = scenario.disturbance
            lines += [
                "* planted loss of lock: the pump's inputs forced low and a current into vctrl",
                f"vpumpon pump_on_a 0 pwl(0 {vdd:g} {at:.6e} {vdd:g} {at + 50e-12:.6e} 0)",
                "apumpon [pump_on_a] [pump_on] edge_bridge",
                "agateup [up pump_on] up_on pump_gate",
                "agatedown [dn pump_on] dn_on pump_gate",
                f".model pump_gate d_and(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
                f"iplanted 0 vctrl pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {current:g})"]
        return "\n".join(lines)

    def session(self, osdi, scenarios, sample=10e-6):
        """One ngspice session that runs every scenario in turn; each writes its edges and prints the control
        voltage's extremes and the filter capacitor's voltage every `sample` through its ramp."""
        first = scenarios[0]
        control = self.vdd / 2
        logic = bool(self.logic and first.by_logic)
        if any(bool(self.logic and scenario.by_logic) != logic for scenario in scenarios):
            raise SimulationError("one session runs either the logic or scheduled codes, not both")
        if any(scenario.disturbance for scenario in scenarios[1:]):
            raise SimulationError("a disturbed run must be the first of its session, whose deck it sets")
        probes = "ref_d fb_d tap_d up dn" + (" hold_d lock_d unlock_d " + " ".join(f"band{bit}_d" for bit in range(5)) if logic else "")
        # the VCD's time unit follows the transient's print step, so a 1 ns step gives edges to 1 ps
        lines = [self.netlist(first, control, control),
                 ".save v(vctrl) v(z)",
                 f".tran 1n {first.stop:.6e} 0 10n",
                 ".control", "set noaskquit"]
        lines += [f"pre_osdi {path}" for path in osdi]
        for index, scenario in enumerate(scenarios):
            if index:
                # reset clears the event-driven nodes' history, which another run would otherwise extend
                lines.append("reset")
                lines.append(f"alter @vtemperature[pwl] = [ {flat(scenario.temperature)} ]")
                if logic:
                    lines += [f"alter vpreset{bit} dc = {level * self.vdd:g}" for bit, level in enumerate(bit_levels(scenario.slope, 4))]
                else:
                    lines.append(f"alter @vhold[pwl] = [ {flat(steps(scenario.hold, 1))} ]")
                    lines += [f"alter @vb{bit}[pwl] = [ {flat(scenario.band_points(bit, self.vdd))} ]" for bit in range(5)]
                    levels = bit_levels(scenario.slope, 4) + bit_levels(scenario.capsel, 2)
                    lines += [f"alter v{pin} dc = {level * self.vdd:g}" for pin, level in zip(["s0", "s1", "s2", "s3", "cc0", "cc1"], levels)]
                lines.append(f"tran 1n {scenario.stop:.6e} 0 10n")
            else:
                lines.append("run")
            name = scenario.label
            start, end = scenario.ramp if scenario.ramp else (scenario.search_end(), scenario.stop)
            lines += [f"meas tran {name}_low min v(vctrl) from={start:.6e} to={end:.6e}",
                      f"meas tran {name}_high max v(vctrl) from={start:.6e} to={end:.6e}",
                      f"print {name}_low", f"print {name}_high",
                      f"eprvcd {probes} > {name}.vcd"]
            for index, instant in enumerate(scenario.samples(sample)):
                lines += [f"meas tran {name}_z{index} find v(z) at={instant:.6e}", f"print {name}_z{index}"]
            lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def step_netlist(self, osdi, state, lead, cycles):
        band = state["band"]
        slope = state.get("slope", 0)
        capsel = state.get("capsel", 3)
        temperature = state["temperature"]
        frequency = float(self.law.frequency(band, state["vctrl"], temperature, slope, capsel))
        reference_delay = 2e-9
        # place the divider edge so that the delayed feedback edge lags the reference by the step
        feedback_edge = reference_delay + lead - self.delays.divider
        if feedback_edge <= 0:
            raise measure.MeasureError("the divider delay is longer than the start allows")
        phase0 = 1 - feedback_edge * frequency / DIVIDE
        stop = reference_delay + cycles * PERIOD
        scenario = Scenario("step", [(0.0, band)], [(0.0, 0)], [(0.0, temperature)], slope, capsel, stop, [], ())
        lines = [self.netlist(scenario, state["vctrl"], state.get("c1", state["vctrl"]), phase0, reference_delay),
                 ".save v(vctrl) v(z)",
                 f".tran 1n {stop:.6e} 0 10n",
                 ".control", "set noaskquit"]
        lines += [f"pre_osdi {path}" for path in osdi]
        lines += ["run", "wrdata step.txt v(vctrl)", "eprvcd ref_d fb_d up dn > step.vcd", ".endc", ".end", ""]
        return "\n".join(lines), reference_delay


def flat(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def read_vcd(path):
    """Event times (s) and levels of every signal in an ngspice VCD file, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    names, scale = {}, None
    events = {}
    time = None
    header = True
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if header:
            if words[0] == "$timescale":
                unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                number = "".join(ch for ch in " ".join(words[1:-1]) if ch.isdigit()) or "1"
                suffix = "".join(ch for ch in " ".join(words[1:-1]) if ch.isalpha())
                if suffix not in unit:
                    raise measure.MeasureError(f"{path}: unknown time scale {words}")
                scale = int(number) * unit[suffix]
            elif words[0] == "$var":
                if len(words) < 6:
                    raise measure.MeasureError(f"{path}: garbled variable line {line!r}")
                names[words[3]] = words[4]
                events[words[4]] = []
            elif words[0] == "$enddefinitions":
                header = False
            continue
        if words[0].startswith("#"):
            time = int(words[0][1:]) * scale
        elif words[0][0] in "01xXzZ" and words[0][1:] in names:
            if time is None:
                time = 0.0
            events[names[words[0][1:]]].append((time, words[0][0]))
        elif words[0] in ("$dumpvars", "$end"):
            continue
        else:
            raise measure.MeasureError(f"{path}: garbled line {line!r}")
    if scale is None or not names:
        raise measure.MeasureError(f"{path} holds no VCD header")
    return events


def rising(events):
    return np.array([time for time, level in events if level == "1"])


def level_at(events, times):
    """Level (0 or 1) of a signal at each time, from its events; unknown counts as 1."""
    if not events:
        raise measure.MeasureError("a signal without events")
    change_times = np.array([time for time, _ in events])
    levels = np.array([0 if level == "0" else 1 for _, level in events])
    place = np.searchsorted(change_times, times, side="right") - 1
    return np.where(place >= 0, levels[np.maximum(place, 0)], 0)


def lock_flags(reference_edges, up, down, start):
    """The logic's lock detector on the detector's outputs, sampled SAMPLE_DELAY after each reference edge.

    It lacks the logic's TAP-edge sample and TAP monitor, so it never sees FB leading, and it judges only runs
    without the logic. Counts only edges after start (the release of hold). Returns the time the lock flag rises (None if it
    never does) and the number of loss-of-lock events after it (runs of samples with up or down high)."""
    edges = np.asarray(reference_edges, dtype=float)
    edges = edges[edges >= start]
    samples = edges + SAMPLE_DELAY
    high = (level_at(up, samples) | level_at(down, samples)).astype(bool)
    run = 0
    for index, busy in enumerate(high):
        run = 0 if busy else run + 1
        if run == LOCK_CYCLES:
            after = high[index:]
            return float(samples[index]), int(np.count_nonzero(after[1:] & ~after[:-1]))
    return None, 0


def edge_lock_time(reference_edges, feedback_edges, cycles=20):
    """First reference edge from which every REF-to-FB offset stays within 2 % of the period to the end,
    with as many feedback as reference edges over the last `cycles` periods."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(reference_edges) < cycles + 1:
        raise measure.MeasureError(f"fewer than {cycles + 1} reference edges")
    last = reference_edges[-cycles - 1:]
    window = feedback_edges[(feedback_edges >= last[0] + PERIOD / 2) & (feedback_edges < last[-1] + PERIOD / 2)]
    if len(window) != cycles:
        raise measure.MeasureError(f"{len(window)} feedback edges against {cycles} reference edges at the end")
    offsets = np.abs(measure.edge_offsets(reference_edges, feedback_edges))
    outside = np.nonzero(offsets > TOLERANCE * PERIOD)[0]
    if len(outside) and outside[-1] >= len(offsets) - cycles:
        raise measure.MeasureError("offsets outside the window within the last cycles")
    return float(reference_edges[0] if not len(outside) else reference_edges[outside[-1] + 1])


def slips(reference_edges, feedback_edges, start, stop):
    """Cycles gained or lost between the feedback and the reference over a span, counted from edges."""
    reference_edges = np.asarray(reference_edges)
    feedback_edges = np.asarray(feedback_edges)
    count = lambda edges: int(np.count_nonzero((edges >= start) & (edges < stop)))
    return abs(count(feedback_edges) - count(reference_edges))


def tap_counts(tap_edges, windows):
    tap_edges = np.asarray(tap_edges)
    return [int(np.count_nonzero((tap_edges >= start) & (tap_edges < stop))) for start, stop in windows]


def check_search(windows, band, counts):
    """How many leading counts can be trusted when the simulated counts decide otherwise than the schedule
    (the windows up to the first one whose code they change), or None when they agree window for window and
    on the band."""
    replay = iter(counts)
    found, chosen = search_rule(lambda code: next(replay))
    for index, ((code, _), (simulated, _)) in enumerate(zip(windows, found)):
        if code != simulated:
            return index
    if len(found) != len(windows) or chosen != band:
        return len(counts)
    return None


def search_with(law, temperature, hold, slope, counts=(), tap_delay=0.0, capsel=3):
    """The search on the law, taking the first counts from a simulation where they are given.

    The other counts come from the oscillator's phase, integrated over the sequence from power-good with
    the control held, so they match the model's own TAP edges (one rising edge every two divider cycles)."""
    known = list(counts)
    codes = []

    def phase_at(instant):
        spans = [(0.0, 16)] + [(START_WAIT + index * SEARCH_STEP, code) for index, code in enumerate(codes)]
        cycles = 0.0
        for (begin, code), (end, _) in zip(spans, spans[1:] + [(math.inf, None)]):
            if begin >= instant:
                break
            frequency = float(law.frequency(code, hold, temperature, slope, capsel))
            cycles += (min(end, instant) - begin) * frequency / DIVIDE
        return cycles

    def count(band):
        index = len(codes)
        codes.append(band)
        if index < len(known):
            return known[index]
        start = START_WAIT + index * SEARCH_STEP + SEARCH_SETTLE - tap_delay
        return math.ceil(phase_at(start + SEARCH_WINDOW) / 2) - math.ceil(phase_at(start) / 2)
    return search_rule(count)


@dataclass
class RunResult:
    label: str
    low: float
    high: float
    events: dict
    states: list                     # [(filter capacitor volts, degrees C)] through the ramp
    scenario: Scenario


def run_session(setup, model, osdi, scenarios, name, sample=10e-6):
    log = setup.run(name, model.session(osdi, scenarios, sample))
    # d_cosim reports a port count that disagrees with the module and runs on, so the run is failed here
    if re.search(r"mismatched|co-simulator", log, re.I):
        raise SimulationError(f"{name}: the logic's ports do not match d_cosim's vectors")
    results = []
    for scenario in scenarios:
        events = read_vcd(setup.folder / f"{scenario.label}.vcd")
        instants = scenario.samples(sample)
        voltages = [printed(log, f"{scenario.label}_z{index}")[-1] for index in range(len(instants))]
        states = list(zip(voltages, scenario.temperature_at(instants)))
        results.append(RunResult(scenario.label, printed(log, f"{scenario.label}_low")[-1],
                                 printed(log, f"{scenario.label}_high")[-1], events, states, scenario))
    return results


def judge_lock(result, verdict=None):
    """Lock time from power-good by the edge criterion and the lock flag, and the unlocks after it.

    With the logic through d_cosim the flags are its own. A verdict gives the flags of the logic run in Icarus
    on the recording. Otherwise the lock detector is emulated on the detector's outputs. Power-good is at
    time zero in both of the latter."""
    events = result.events
    reference = rising(events["ref_d"])
    feedback = rising(events["fb_d"])
    end = result.scenario.stop
    if verdict is not None:
        power_good = 0.0
        release = verdict.release()
        if release is None:
            raise measure.MeasureError(f"{result.label}: the logic in Icarus never released hold")
        flag = verdict.first_lock(release)
        losses = verdict.losses(flag) if flag is not None else 0
        band = verdict.band
    elif result.scenario.by_logic:
        power_good = POWER_GOOD
        falls = [time for time, level in events["hold_d"] if level == "0" and time > power_good]
        if not falls:
            raise measure.MeasureError(f"{result.label}: the logic never released hold")
        release = falls[-1]
        flags = rising(events["lock_d"])
        flags = flags[flags > release]
        flag = float(flags[0]) if len(flags) else None
        unlocks = rising(events["unlock_d"])
        losses = int(np.count_nonzero(unlocks > flag)) if flag is not None else 0
        band = sum(int(level_at(events[f"band{bit}_d"], [end])[0]) << bit for bit in range(5))
    else:
        power_good = 0.0
        release = result.scenario.hold[-1][0]
        flag, losses = lock_flags(reference, events["up"], events["dn"], release)
        band = result.scenario.bands[-1][1]
    try:
        edge_time = edge_lock_time(reference[reference < end - PERIOD], feedback)
    except measure.MeasureError as error:
        progress(f"{result.label}: not locked by the edge criterion at the end of the run ({error})")
        edge_time = math.inf
    found = {"edge_time": edge_time - power_good, "flag_time": None if flag is None else flag - power_good,
             "losses": losses, "band": band, "release": release - power_good}
    locked = flag is not None and math.isfinite(edge_time)
    # a loop that never locks is given the whole run as its lock time, so that the row fails
    found["lock_time"] = (max(edge_time, flag) if locked else end) - power_good
    start = max(edge_time, flag) if locked else release
    found["slips"] = slips(reference, feedback, start + PERIOD / 2, end - PERIOD / 2)
    offsets = measure.edge_offsets(reference[(reference > start) & (reference < end - PERIOD)], feedback)
    found["worst_offset"] = float(np.max(np.abs(offsets))) if len(offsets) else math.inf
    return found


def judge_settings(scenario):
    """What the logic in Icarus sees besides a run's edges, as the d_cosim block of the deck gives it."""
    return ramp_judge.Settings(LOGIC_RESET, LOGIC_POWER_GOOD, scenario.stop, scenario.slope, scenario.capsel, TAIL_CODE)


def cosim_mismatch(result, verdict):
    """How the logic in Icarus departs from the same logic through d_cosim on a run's recording, or None when it
    keeps the same band, and releases hold and flags lock within RELEASE_SLACK of it."""
    cosim = judge_lock(result)
    release = verdict.release()
    flag = verdict.first_lock(release) if release is not None else None
    expected_release = cosim["release"] + POWER_GOOD
    expected_flag = None if cosim["flag_time"] is None else cosim["flag_time"] + POWER_GOOD
    if verdict.band != cosim["band"]:
        return f"band {verdict.band} against {cosim['band']}"
    if not near(release, expected_release):
        return f"hold released at {time_text(release)} against {time_text(expected_release)}"
    if not near(flag, expected_flag):
        return f"lock flagged at {time_text(flag)} against {time_text(expected_flag)}"
    return None


def near(time, expected):
    if time is None or expected is None:
        return time is None and expected is None
    return abs(time - expected) <= RELEASE_SLACK


def replay_check(result, verdict, logic_run):
    """Compare the logic in Icarus on a replayed run with the logic run whose codes and hold it replays.

    The replay's TAP phase is not the logic run's, because the loop slews on band 0 before the search, so a
    window can count one more or one less, and the band nearest 4.0 GHz counts about 512 by design. A search
    that parts from the logic run's at such a window is noted. Its release then moves by a window, and its band
    can differ from the replay's, since every later window counts a code that the replay did not take; its lock
    flags still judge the replayed loop, whose TAP and detector outputs they read.
    Returns (failure, note), each a text or None."""
    scenario = result.scenario
    band, release = scenario.bands[-1][1], scenario.hold[-1][0]
    found = verdict.release()
    if found is None:
        return "the logic never releases hold", None
    parted = None
    for index, ((_, code, count), (_, own_code, own_count)) in enumerate(zip(logic_run.windows, verdict.windows)):
        if own_code != code:
            parted = index
            break
        if abs(own_count - count) > 1:
            return (f"window {index + 1} on band {code} counts {own_count} against {count} in the logic run", None)
    if parted is None and len(verdict.windows) != len(logic_run.windows):
        parted = min(len(verdict.windows), len(logic_run.windows))
    if parted is None:
        if verdict.band != band:
            return f"the logic keeps band {verdict.band}, the replay band {band}", None
        if abs(found - release) > RELEASE_SLACK:
            return f"the logic releases hold at {time_text(found)}, the replay at {time_text(release)}", None
        return None, None
    flag = verdict.first_lock(found)
    if flag is not None and flag < release:
        return f"the logic flags lock at {time_text(flag)}, before the replay releases hold at {time_text(release)}", None
    return None, (f"the search parts from the logic run's after window {parted} (replay {window_text(verdict)}; "
                  f"logic run {window_text(logic_run)}), keeps band {verdict.band} against the replay's {band} and "
                  f"releases hold at {time_text(found)} against {time_text(release)}")


def window_text(verdict):
    return ", ".join(f"band {code} {count}" for _, code, count in verdict.windows)


def searched(setup, model, osdi, plans, name, attempts=3):
    """Cold-start runs whose search schedules are predicted from the law and checked against the simulated
    TAP counts; a run whose counts decide otherwise is run again on them.

    plans maps each label to a function of the trusted counts that returns (scenario, windows, band)."""
    made = {label: plan(()) for label, plan in plans.items()}
    for _ in range(attempts):
        results = run_session(setup, model, osdi, [scenario for scenario, _, _ in made.values()], name)
        wrong = {}
        for result, (label, (scenario, windows, band)) in zip(results, made.items()):
            counts = tap_counts(rising(result.events["tap_d"]), scenario.windows)
            trusted = check_search(windows, band, counts)
            if trusted is not None:
                progress(f"{label}: the simulated counts {counts} decide otherwise than {[count for _, count in windows]}")
                wrong[label] = plans[label](counts[:trusted])
        if not wrong:
            return results, made
        made.update(wrong)
    raise SimulationError(f"the band search on the model did not settle in {attempts} runs")


def characterise(setup, vdd=None, temperature=None):
    """Measure the blocks at the corner and fit them; returns the loop model and the figures of the fit."""
    vdd, corner_temperature = bench.corner_values() if vdd is None else (vdd, temperature)
    figures = {}
    minutes = {}
    cpu = setup.cpu_seconds
    data, oscillator = measure_oscillator(setup, vdd)
    law, residuals = fit_law(data)
    minutes["oscillator"] = (setup.cpu_seconds - cpu) / 60
    figures["residuals"] = residuals

    # Kvco at the preset: the law against two transistor runs
    windows, band = search_law(law, corner_temperature, CENTRE)
    control = law.control_for(band, TARGET_HZ, corner_temperature)
    # the two runs go beside the pump and delay benches
    cpu = setup.cpu_seconds
    with ThreadPoolExecutor(1) as pool:
        reading = pool.submit(oscillator.frequencies, [(band, control + sign * KVCO_STEP, 0, bench.CAPSEL, corner_temperature)
                                                       for sign in (-1, 1)], "model_kvco")
        pump, loop_filter, pump_residual = measure_pump(setup, vdd)
        delays = measure_delays(setup, vdd, corner_temperature, band)
        pair = reading.result()
    minutes["blocks"] = (setup.cpu_seconds - cpu) / 60
    figures["preset_band"] = band
    figures["preset_vctrl_v"] = control
    figures["kvco_fit_mhz_per_v"] = float(law.kvco(band, control, corner_temperature)) / 1e6
    figures["kvco_transistor_mhz_per_v"] = (pair[1] - pair[0]) / (2 * KVCO_STEP) / 1e6

    figures["pump_residual_ua"] = pump_residual * 1e6
    figures["minutes"] = minutes
    figures["oscillator_runs"] = oscillator.count
    return LoopModel(law, pump, loop_filter, delays, vdd, compile_logic(setup.folder)), data, figures


def characterise_at(setup, band, sweep, temperature, vdd):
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
    pump, loop_filter, _ = measure_pump(setup, vdd)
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


def time_text(time):
    return "never" if time is None else f"{time * 1e6:.3f} us"


def planted(label, recorded, at, temperature, slope, capsel=3):
    """A replay of a cold start at its own temperature, whose pump is turned off at `at` while PLANTED_CURRENT
    flows into vctrl, run PLANTED_SPAN on."""
    scenario = replay(label, recorded, temperature, slope, temperature, capsel)
    return replace(scenario, temperature=[(0.0, temperature)], ramp=(), stop=at + PLANTED_SPAN,
                   disturbance=(at, PLANTED_CURRENT))


def planted_case(setup, model, osdi, judge, recorded, flag, slope):
    """Run the planted loss of lock PLANTED_SETTLE after the recorded lock flag, on an account of its own so that
    the ramps' CPU time stays apart; returns the result, the logic's verdict and the CPU seconds."""
    own = Setup(setup.header, setup.netlist, setup.folder, setup.corner, setup.seed)
    own.urgent, own.schematic_leaves = setup.urgent, setup.schematic_leaves
    scenario = planted(f"planted_{name_of(PLANTED_TEMPERATURE)}", recorded, flag + PLANTED_SETTLE, PLANTED_TEMPERATURE, slope)
    result = run_session(own, model, osdi, [scenario], f"model_{scenario.label}")[0]
    verdict, seconds = ramp_judge.judge(judge, setup.folder, scenario.label, result.events, judge_settings(scenario))
    return result, verdict, own.cpu_seconds + seconds


def judge_planted(result, verdict, logic_run):
    """Print the planted case's figures; returns what failed.

    The logic must be locked when the pump stops and must flag the loss. The REF-edge emulation is run on
    the same edges beside it, for the record: FB leads, so it is not expected to see the loss."""
    at = result.scenario.disturbance[0]
    failures = []
    mismatch, note = replay_check(result, verdict, logic_run)
    if note:
        progress(f"planted: {note}")
    if mismatch:
        failures.append(f"the planted case's replay is not the logic's run: {mismatch}")
    flag = verdict.first_lock(verdict.release() or at)
    locked = verdict.level("lock", at) == 1
    losses = verdict.losses(at)
    loss = verdict.falls("lock", at)
    python_flag, python_losses = lock_flags(rising(result.events["ref_d"]), result.events["up"], result.events["dn"],
                                            result.scenario.hold[-1][0])
    progress(f"planted: pump off at {at * 1e6:.3f} us; the logic flags lock at {time_text(flag)} and drops it at "
             f"{time_text(loss[0] if loss else None)}, {losses} losses; the REF-edge emulation flags lock at "
             f"{time_text(python_flag)} with {python_losses} losses")
    report("planted_loss_unlocks", losses)
    report("planted_loss_python", python_losses)
    if not locked:
        failures.append(f"the planted case was not locked when the pump stopped at {at * 1e6:.3f} us")
    elif losses < 1:
        failures.append("the logic never flagged the planted loss of lock")
    return failures


# logic cases through d_cosim on the model loop

CASE_TEMPERATURE = PLANTED_TEMPERATURE
OUT_OF_RANGE_HZ = 4.06e9
RELEASE_RESIDUAL_HZ = 6e6
RESIDUAL_MIN_HZ = 5e6
FAILED_CYCLES = 2000
RELEASE_CYCLES = 4000
LOCKED_CYCLES = 200
LOSS_CYCLES = 62
STATUS_ADDRESS = 5
STATUS_BITS = {2: "search_done", 3: "search_failed"}


class CaseModel(LoopModel):
    """The loop model with the logic's register bus addressed to its status, whose search bits are recorded."""

    def logic_block(self, scenario):
        lines = super().logic_block(scenario)
        idle = " ".join(["preset0"] + ["low"] * 13 + ["pgood"])
        # register bus, most significant bit first: reg_wdata, reg_addr, reg_we
        address = ["high" if (STATUS_ADDRESS >> bit) & 1 else "low" for bit in (3, 2, 1, 0)]
        bus = " ".join(["preset0"] + ["low"] * 8 + address + ["low", "pgood"])
        found = [index for index, line in enumerate(lines) if line.startswith("acosim ") and idle in line]
        if len(found) != 1:
            raise SimulationError("the logic block's register bus is not where the logic cases expect it")
        lines[found[0]] = lines[found[0]].replace(idle, bus)
        lines += [f"astatus{bit} logic{bit} {name}_d flag_buffer" for bit, name in STATUS_BITS.items()]
        return lines

    def session(self, osdi, scenarios, sample=10e-6):
        text = super().session(osdi, scenarios, sample)
        record = f" > {scenarios[0].label}.vcd"
        if text.count(record) != 1:
            raise SimulationError("the logic case's recording is not where the logic cases expect it")
        return text.replace(record, " " + " ".join(f"{name}_d" for name in STATUS_BITS.values()) + record)


def law_at(law, band, control, temperature, slope, frequency, capsel=3):
    """The law with its fixed capacitance moved so that band gives `frequency` at this control, temperature and codes."""
    extra = float(capacitance(frequency) - law.capacitance(band, control, temperature, slope, capsel))
    return replace(law, fixed=(law.fixed[0] + extra, *law.fixed[1:]))


def changes(events, name):
    """A recorded signal's changes as (time, 0 or 1), unknown as 1."""
    if name not in events:
        raise measure.MeasureError(f"the recording holds no {name}")
    return [(time, 0 if level == "0" else 1) for time, level in events[name]]


def level_of(events, name, instant):
    level = 0
    for time, value in changes(events, name):
        if time > instant:
            break
        level = value
    return level


def edges_of(events, name, value, after=0.0):
    return [time for time, level in changes(events, name) if level == value and time > after]


def high_time(events, name, start, stop):
    """How long a signal is high between start and stop."""
    total, level, since = 0.0, level_of(events, name, start), start
    for time, value in changes(events, name):
        if time <= start or time >= stop:
            continue
        if level:
            total += time - since
        level, since = value, time
    return total + (stop - since if level else 0.0)


def band_of(events, instant):
    return sum(level_of(events, f"band{bit}_d", instant) << bit for bit in range(5))


def cycles_text(seconds):
    return f"{seconds * LOGIC_HZ:.0f} cycles"


def judge_search_failure(events, stop):
    """A search on a tank out of the bank's reach: it must end failed on band 31, and lock and unlock must stay low
    for FAILED_CYCLES after it. Returns [(check, passed, detail)]."""
    done = edges_of(events, "search_done_d", 1, POWER_GOOD)
    failed = level_of(events, "search_failed_d", stop)
    band = band_of(events, stop)
    checks = [("search_failed", bool(done) and failed == 1 and band == 31,
               f"search done at {time_text(done[0] if done else None)}, failed {failed}, band {band}")]
    locked = high_time(events, "lock_d", POWER_GOOD, stop)
    unlocked = high_time(events, "unlock_d", POWER_GOOD, stop)
    watched = stop - done[0] if done else 0.0
    checks.append(("no_lock", bool(done) and watched * LOGIC_HZ >= FAILED_CYCLES and locked == 0 and unlocked == 0,
                   f"lock high {cycles_text(locked)} and unlock high {cycles_text(unlocked)} over the "
                   f"{cycles_text(watched)} watched after the search"))
    return checks


def judge_pump_off_release(events, stop, residual):
    """A search with the pump off: the kept band must miss 4.0 GHz by RESIDUAL_MIN_HZ or more, and lock must stay low
    for RELEASE_CYCLES after hold falls. residual(band) gives the band's signed error at the hold voltage, in Hz."""
    falls = edges_of(events, "hold_d", 0, POWER_GOOD)
    release = falls[-1] if falls and level_of(events, "hold_d", stop) == 0 else None
    band = band_of(events, stop)
    error = residual(band)
    checks = [("residual", release is not None and abs(error) >= RESIDUAL_MIN_HZ,
               f"band {band}, {abs(error) / 1e6:.2f} MHz {'above' if error > 0 else 'below'} target, "
               f"hold released at {time_text(release)}")]
    watched = stop - release if release is not None else 0.0
    locked = high_time(events, "lock_d", release, stop) if release is not None else 0.0
    checks.append(("no_lock", release is not None and watched * LOGIC_HZ >= RELEASE_CYCLES and locked == 0,
                   f"lock high {cycles_text(locked)} of the {cycles_text(watched)} after release"))
    return checks


def judge_pump_off_lock(events, at):
    """The pump stopped in lock at `at`: lock must be high then, and must fall with unlock risen within LOSS_CYCLES."""
    locked = level_of(events, "lock_d", at) == 1
    checks = [("locked", locked, f"lock {int(locked)} when the pump stops")]
    falls = edges_of(events, "lock_d", 0, at)
    rises = edges_of(events, "unlock_d", 1, at)
    limit = at + LOSS_CYCLES / LOGIC_HZ
    checks.append(("loss", locked and bool(falls) and bool(rises) and falls[0] <= limit and rises[0] <= limit,
                   f"lock fell {cycles_text(falls[0] - at) if falls else 'never'} and unlock rose "
                   f"{cycles_text(rises[0] - at) if rises else 'never'} after the pump stopped"))
    return checks


def logic_cases(setup, model, osdi, slope, flag):
    """The logic bench's failure cases through d_cosim on the model loop at CASE_TEMPERATURE, on an account of their
    own; flag is when the cold start there flagged lock, from power-good, or None. Prints every check and the
    number that failed, and returns that number and the CPU seconds."""
    own = Setup(setup.header, setup.netlist, setup.folder, setup.corner, setup.seed)
    own.urgent, own.schematic_leaves = setup.urgent, setup.schematic_leaves
    hold = model.vdd / 2
    temperature = CASE_TEMPERATURE
    name = name_of(temperature)
    checks = []
    if model.logic is None:
        report("logic_case_failures", 1)
        progress("logic cases: check logic fail: no logic wrapper in rtl/, so no case ran")
        return 1, 0.0

    def loop(law):
        return CaseModel(law, model.pump, model.filter, model.delays, model.vdd, model.logic)

    base = logic_scenario(f"case_{name}", temperature, slope)
    latest = base.search_end()
    cases = []

    # every band above target
    law = law_at(model.law, 31, hold, temperature, slope, OUT_OF_RANGE_HZ)
    stop = latest + FAILED_CYCLES / LOGIC_HZ + 1e-6
    cases.append((loop(law), replace(base, label=f"search_out_of_range_{name}", stop=stop),
                  lambda events, stop=stop: judge_search_failure(events, stop)))

    # the pump off throughout, 4.0 GHz between two bands
    _, band = search_law(model.law, temperature, hold, slope)
    for side, sign in (("above", 1), ("below", -1)):
        law = law_at(model.law, band, hold, temperature, slope, TARGET_HZ + sign * RELEASE_RESIDUAL_HZ)
        stop = latest + RELEASE_CYCLES / LOGIC_HZ + 1e-6
        residual = lambda code, law=law: float(law.frequency(code, hold, temperature, slope)) - TARGET_HZ
        cases.append((loop(law), replace(base, label=f"pump_off_release_{side}_{name}", stop=stop,
                                         disturbance=(RESET_RELEASE, 0.0)),
                      lambda events, stop=stop, residual=residual: judge_pump_off_release(events, stop, residual)))

    # the pump off in lock, with PLANTED_CURRENT into vctrl so that FB leads
    if flag is None:
        checks.append(("pump_off_lock", "locked", False, f"the cold start at {temperature:g} C never flagged lock"))
    else:
        at = POWER_GOOD + flag + LOCKED_CYCLES / LOGIC_HZ
        stop = max(at, latest) + PLANTED_SPAN
        cases.append((loop(model.law), replace(base, label=f"pump_off_lock_{name}", stop=stop,
                                               disturbance=(at, PLANTED_CURRENT)),
                      lambda events, at=at: judge_pump_off_lock(events, at)))

    # d_cosim does not restart Icarus after a reset, so every case has a session of its own
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(lambda case: run_session(own, case[0], osdi, [case[1]], f"model_{case[1].label}")[0], cases))
    for (_, scenario, judge), result in zip(cases, results):
        try:
            found = judge(result.events)
        except measure.MeasureError as error:
            found = [("recording", False, str(error))]
        checks += [(scenario.label, *check) for check in found]
        reference, feedback = rising(result.events["ref_d"]), rising(result.events["fb_d"])
        try:
            edge_time = time_text(edge_lock_time(reference[reference < scenario.stop - PERIOD], feedback))
        except measure.MeasureError:
            edge_time = "never"
        progress(f"logic case {scenario.label}: vctrl {result.low:.4f} to {result.high:.4f} V after the search, "
                 f"the loop locked by the edge criterion from {edge_time}")
    for label, check, passed, detail in checks:
        progress(f"logic case {label}: check {check} {'pass' if passed else 'fail'}: {detail}")
    failed = sum(not passed for _, _, passed, _ in checks)
    report("logic_case_checks", len(checks))
    report("logic_case_failures", failed)
    report("cpu_minutes_logic_cases", own.cpu_seconds / 60)
    return failed, own.cpu_seconds


def name_of(temperature):
    return f"{temperature:g}".replace("-", "m")


def off_code(law, band, code, hold):
    """The slope code one step off in the direction whose drift between the temperature ends is larger."""
    options = [candidate for candidate in (code - 1, code + 1) if 0 <= candidate <= 15]
    drift = lambda candidate: abs(float(law.frequency(band, hold, TEMPERATURES[-1], candidate) - law.frequency(band, hold, TEMPERATURES[0], candidate)))
    return max(options, key=drift)


def loop_points(model, states, band, slope):
    """Bandwidth, margin and -3 dB frequency of the linearised loop at each (control, temperature) state."""
    from .linear import Loop
    found = []
    for control, temperature in states:
        loop = Loop(float(model.pump.mean(control, temperature)), float(model.law.kvco(band, control, temperature, slope)),
                    float(model.filter.resistance(temperature)), model.filter.c1, model.filter.c2 + model.filter.node,
                    divide=DIVIDE, reference_hz=REFERENCE_HZ, delay_s=model.delays.up + model.delays.divider)
        found.append((control, temperature, loop.unity_gain_hz(), loop.phase_margin_deg(), loop.f3db_hz()))
    return np.array(found)


def model_bench(setup):
    vdd, _ = bench.corner_values()
    model, data, figures = characterise(setup)
    for name in ("preset_band", "preset_vctrl_v", "kvco_fit_mhz_per_v", "kvco_transistor_mhz_per_v"):
        report(name, figures[name])
    report("kvco_error_pct", 100 * (figures["kvco_fit_mhz_per_v"] / figures["kvco_transistor_mhz_per_v"] - 1))
    sweep_residuals = [value for key, values in figures["residuals"].items() if key.startswith("sweep") for value in values]
    report("fit_residual_max_mhz", max(abs(value) for value in sweep_residuals) / 1e6)
    report("bank_residual_max_mhz", max(abs(value) for value in figures["residuals"]["bank"]) / 1e6)
    progress("bank residuals by band (MHz): " + ", ".join(f"{band} {value / 1e6:+.2f}" for band, value
                                                          in zip(sorted(data.bank), figures["residuals"]["bank"])))
    report("pump_residual_max_ua", figures["pump_residual_ua"])
    report_blocks(model)
    failures = model_runs(setup, model, data)
    for name, value in figures["minutes"].items():
        report(f"cpu_minutes_{name}", value)
    report("oscillator_runs", figures["oscillator_runs"])
    report("cpu_minutes", setup.cpu_seconds / 60)
    if failures:
        raise measure.MeasureError("; ".join(failures))


def report_blocks(model):
    hold = model.vdd / 2
    for temperature in TEMPERATURES:
        up, down = model.pump.currents(hold, temperature)
        report(f"icp_r1_{name_of(temperature)}_v", (up + down) / 2 * model.filter.resistance(temperature))
    report("r1_kohm", model.filter.r1[0] / 1e3)
    report("c1_pf", model.filter.c1 * 1e12)
    report("c2_pf", model.filter.c2 * 1e12)
    report("vctrl_node_ff", model.filter.node * 1e15)
    for name in ("up", "down", "reset", "divider", "tap"):
        report(f"delay_{name}_ps", getattr(model.delays, name) * 1e12)


def model_runs(setup, model, data):
    """Cold starts, ramps and the linearised loop on a fitted model; prints the rows' figures."""
    law = model.law
    hold = model.vdd / 2
    # trim from the four readouts, and the off code
    readouts = [data.slopes[code, temperature] for code in (0, 15) for temperature in (TEMPERATURES[0], TEMPERATURES[-1])]
    code, failed, predicted = measure.trim(*readouts, TARGET_HZ)
    worse = off_code(law, data.slope_band, code, hold)
    report("trim_code", code)
    report("trim_failed", int(failed))
    report("offcode", worse)
    progress(f"trim code {code}, off code {worse}")

    osdi = compile_models(setup.folder)
    cpu = setup.cpu_seconds
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    by_logic = model.logic is not None
    progress("the logic runs through d_cosim" if by_logic else
             "no logic wrapper in rtl/: the search and lock detector are emulated by the logic's rules")

    def plan(label, temperature, slope, ramp_to=None):
        def make(counts):
            windows, band = search_with(law, temperature, hold, slope, counts, model.delays.divider + model.delays.tap)
            scenario, _ = scheduled(label, windows, band, temperature, slope, ramp_to=ramp_to)
            return scenario, windows, band
        return make

    # the logic in plain Icarus, which judges the ramps, is first checked against d_cosim on the cold starts
    judge = ramp_judge.compile_judge(setup.folder) if by_logic else None
    judge_seconds, failures, logic_runs = [], [], {}

    def judged_run(scenario):
        result = run_session(setup, model, osdi, [scenario], f"model_{scenario.label}")[0]
        if judge is None:
            return result, None
        verdict, seconds = ramp_judge.judge(judge, setup.folder, scenario.label, result.events, judge_settings(scenario))
        judge_seconds.append(seconds)
        return result, verdict

    # cold starts at both ends and mid-range, and at the off code cold
    labels = [(f"start_{name_of(t)}", t, code) for t in TEMPERATURES] + [(f"offstart_{name_of(cold)}", cold, worse)]
    if by_logic:
        # d_cosim does not restart Icarus after a reset, so every logic run has a session of its own
        with ThreadPoolExecutor(len(labels)) as pool:
            runs = list(pool.map(lambda entry: judged_run(logic_scenario(*entry)), labels))
        results = [result for result, _ in runs]
        logic_runs = {result.label: verdict for result, verdict in runs}
        for result, verdict in runs:
            disagreement = cosim_mismatch(result, verdict)
            if disagreement:
                progress(f"{result.label}: the logic in Icarus is not the run through d_cosim: {disagreement}")
                failures.append(f"{result.label}: the ramps' judge disagrees with d_cosim: {disagreement}")
        setup.cpu_seconds += sum(judge_seconds)
    else:
        results, made = searched(setup, model, osdi, {label: plan(label, t, slope) for label, t, slope in labels}, "model_starts")
    lock_times, starts, flags = [], {}, {}
    for result in results:
        judged = judge_lock(result)
        starts[result.label] = result
        flags[result.label] = judged["flag_time"]
        flag = judged["flag_time"] * 1e6 if judged["flag_time"] is not None else math.nan
        progress(f"{result.label}: band {judged['band']}, hold released at {judged['release'] * 1e6:.2f} us, "
                 f"edge criterion {judged['edge_time'] * 1e6:.2f} us, flag {flag:.2f} us")
        if result.label.startswith("start"):
            lock_times.append(judged["lock_time"])
            report(f"lock_time_{result.label[6:]}_us", judged["lock_time"] * 1e6)
            report(f"band_{result.label[6:]}", judged["band"])
    report("lock_time_us", max(lock_times) * 1e6)
    minutes_starts = (setup.cpu_seconds - cpu) / 60

    # Ramps after a search at the starting end: both ways at the trimmed code, and up alone at the off code,
    # whose row is a stretch and whose extremes lie at the two ends that the one ramp visits. The
    # codes and hold of each cold start are replayed, because the logic through d_cosim costs several
    # times the loop's own CPU time over a millisecond. The logic then runs in plain Icarus on each ramp's
    # recorded edges, which is the same run while it tracks, because it changes no output then.
    cpu = setup.cpu_seconds
    ramps, sources = [], {}
    for prefix, slope, source, directions in (("ramp", code, "start", ("up", "down")), ("offramp", worse, "offstart", ("up",))):
        for start, end, direction in ((cold, hot, "up"), (hot, cold, "down")):
            if direction not in directions:
                continue
            label = f"{prefix}_{direction}"
            recorded = starts[f"{source}_{name_of(start)}"]
            sources[label] = recorded.label
            if by_logic:
                ramps.append(replay(label, recorded, start, slope, end))
            else:
                _, windows, band = made[f"{source}_{name_of(start)}"]
                ramps.append(scheduled(label, windows, band, start, slope, ramp_to=end)[0])
    judge_seconds.clear()

    # each ramp is a session of its own, and they run side by side with the planted case
    planted_label = f"start_{name_of(PLANTED_TEMPERATURE)}"
    with ThreadPoolExecutor(len(ramps) + 2) as pool:
        case_run = pool.submit(logic_cases, setup, model, osdi, code, flags.get(planted_label))
        planted_run = None
        if by_logic and flags.get(planted_label) is not None:
            planted_run = pool.submit(planted_case, setup, model, osdi, judge, starts[planted_label],
                                      flags[planted_label] + POWER_GOOD, code)
        runs = list(pool.map(judged_run, ramps))
    setup.cpu_seconds += sum(judge_seconds)
    minutes_ramps = (setup.cpu_seconds - cpu) / 60
    unlocks, mismatches, divergences, lows, highs, margins, states = 0, 0, 0, [], [], [], []
    for result, verdict in runs:
        judged = judge_lock(result, verdict)
        lost = judged["slips"] + judged["losses"] + int(judged["lock_time"] >= result.scenario.stop - POWER_GOOD)
        progress(f"{result.label}: vctrl {result.low:.4f} to {result.high:.4f} V, {judged['slips']} slips, "
                 f"{judged['losses']} loss-of-lock events, worst offset {judged['worst_offset'] * 1e12:.1f} ps")
        if verdict is not None:
            python_flag, python_losses = lock_flags(rising(result.events["ref_d"]), result.events["up"], result.events["dn"],
                                                    result.scenario.hold[-1][0])
            progress(f"{result.label}: the logic in Icarus keeps band {verdict.band} ({verdict.bands()}), releases hold at "
                     f"{verdict.release() * 1e6:.3f} us and flags lock at {time_text(judged['flag_time'])}; the REF-edge "
                     f"emulation flags it at {time_text(python_flag)} with {python_losses} losses")
            mismatch, note = replay_check(result, verdict, logic_runs[sources[result.label]])
            if note:
                progress(f"{result.label}: {note}")
                divergences += 1
            if mismatch:
                progress(f"{result.label}: the replay is not the logic's run: {mismatch}")
                mismatches += 1
                lost += 1
        margin = min(result.low - CONTROL_LOW, CONTROL_HIGH - result.high)
        if result.label.startswith("ramp"):
            unlocks += lost
            lows.append(result.low)
            highs.append(result.high)
            states.append((result, judged["band"]))
            report(f"{result.label}_worst_offset_ps", judged["worst_offset"] * 1e12)
        else:
            margins.append(-abs(margin) if lost else margin)
    with open(setup.folder / "ramps.csv", "w") as table:
        table.write("ramp,temperature_c,filter_capacitor_v\n")
        table.writelines(f"{result.label},{temperature:.3f},{voltage:.6f}\n"
                         for result, _ in runs for voltage, temperature in result.states)
    report("ramp_vctrl_min_v", min(lows))
    report("ramp_vctrl_max_v", max(highs))
    report("ramp_unlocks", unlocks)
    report("ramp_replay_mismatches", mismatches)
    report("ramp_search_divergences", divergences)
    report("offcode_vctrl_margin_v", min(margins))

    # planted loss of lock, judged by the same logic run
    if planted_run is None:
        failures.append("the planted loss of lock did not run: it needs the logic through d_cosim and a cold start "
                        f"at {PLANTED_TEMPERATURE} C that locked")
    else:
        result, verdict, seconds = planted_run.result()
        setup.cpu_seconds += seconds
        failures += judge_planted(result, verdict, logic_runs[planted_label])
        report("cpu_minutes_planted", seconds / 60)

    # logic cases on the model loop, judged by their own figure
    setup.cpu_seconds += case_run.result()[1]

    # linearised loop over the ramps' states
    points = np.concatenate([loop_points(model, result.states, band, code) for result, band in states])
    report("loop_points", len(points))
    report("bw_min_mhz", points[:, 2].min() / 1e6)
    report("bw_max_mhz", points[:, 2].max() / 1e6)
    report("pm_min_deg", points[:, 3].min())
    report("f3db_min_mhz", points[:, 4].min() / 1e6)
    report("f3db_max_mhz", points[:, 4].max() / 1e6)
    report("cpu_minutes_starts", minutes_starts)
    report("cpu_minutes_ramps", minutes_ramps)
    report("cpu_minutes_ramp_judge", sum(judge_seconds) / 60)
    return failures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    watch = Stopwatch()
    try:
        setup = Setup.from_environment()
        kind = netlist_kind(setup.netlist)
        progress(f"corner {setup.corner}, netlist {setup.netlist} ({kind})")
        print(f"# corner {setup.corner}, model fitted to the {kind} netlist", flush=True)
        model_bench(setup)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"bench model failed: {error}", file=sys.stderr)
        return 1
    report("bench_minutes", watch.minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
