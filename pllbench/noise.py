"""Jitter budget bench."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, decks, fit, linear, measure, trim
from .oscillator import CAPSEL, TAIL_CODE, TARGET_HZ, WINDOW_NS, WORKERS, Oscillator, corner_values, progress, report
from .spice import ROOT, SimulationError, Setup

BAND_HZ = (10e3, 40e6)
OUTPUT_DIVIDE = 2
OUTPUT_HZ = TARGET_HZ / OUTPUT_DIVIDE
FEEDBACK_HZ = decks.REFERENCE_HZ
TANK_COMMON = 0.9
SPECTRUM = "dec 20 1e3 1e8"
# Block noise out to 100 GHz, past the bandwidth of every edge here (20 ps and slower). Above that the kit's
# devices show a slowly falling tail that no edge sees.
EDGE_SPECTRUM = "dec 10 1e3 1e11"
# FB's output inverter holds its node through about 100 ohm into some 15 fF, so that node's noise is flat to about
# 100 GHz and its kT/C integral needs the sweep out to 10 THz.
FEEDBACK_SPECTRUM = "dec 10 1e3 1e13"
EDGE_ROLLOFF = 5
TSPC_STAGES = 4
EDGE_STOP_NS = 30.0
EDGE_START_NS = 16.0
TINY_GAIN_SHARE = 0.01

# the reference: an assumption, not a simulation
REFERENCE_AT_10KHZ_DBC_HZ = -140.0
REFERENCE_FLOOR_DBC_HZ = -155.0

# series offsets on the bias nodes that move the tank, volts, each applied as + and - in the plan's runs
OFFSETS = {"vcomp": 0.01, "varactor0": 0.02, "varactor1": 0.02, "varactor2": 0.02, "varactor3": 0.02,
           "tail": 0.01, "bank": 0.02}
VARACTOR_SECTIONS = 4
# isf.oscillator_noise takes every device that reaches the tank through the tail node, the bias block and the
# core's mirror among them, so the tail's bias noise is in the oscillator's estimate already. Its measured-gain
# route is printed as a check and left out of the total.
COUNTED_BY_ISF = ("tail",)
BIAS_SOURCES = ("vcomp", "varactor", "tail", "bank")
# KLU stops the offset decks at their first time point (timestep too small) at tt and ss_hot on the drawn bank's
# extraction, even with every offset at 0 V, while the same circuit without the series sources runs. The default
# sparse solver runs them.
OFFSET_OPTIONS = decks.OPTIONS.replace(" klu", "")


# spectra and shaping

def checked_spectrum(frequencies, density, name="spectrum"):
    """Frequencies and a one-sided density as arrays; refuses an empty, garbled or non-positive spectrum."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 2 or density.shape != frequencies.shape:
        raise measure.MeasureError(f"the {name} needs two or more frequencies, one density each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise measure.MeasureError(f"the {name} holds a value that is not a number")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"the {name}'s frequencies must be positive and rising")
    if np.any(density < 0):
        raise measure.MeasureError(f"the {name} holds a negative density")
    return frequencies, density


def log_interpolate(frequencies, density, grid, name="spectrum"):
    """The density on grid, straight on log-log axes; the grid must lie inside the spectrum's span."""
    frequencies, density = checked_spectrum(frequencies, density, name)
    if np.any(density <= 0):
        raise measure.MeasureError(f"the {name} must be positive to interpolate on log axes")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequencies[0] * (1 - 1e-9) or grid.max() > frequencies[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the {name} spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                                   f"short of {grid.min():g} to {grid.max():g} Hz")
    return 10 ** np.interp(np.log10(grid), np.log10(frequencies), np.log10(density))


def dbc_to_rad2(l_dbc_hz):
    """Single-sideband L(f) in dBc/Hz to the one-sided phase spectrum S_phi in rad^2/Hz."""
    values = np.asarray(l_dbc_hz, dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a phase-noise level is not a number")
    return 2 * 10 ** (values / 10)


def rad2_to_dbc(phase_rad2_hz):
    values = np.asarray(phase_rad2_hz, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a phase spectrum must be positive and finite to give dBc/Hz")
    return 10 * np.log10(values / 2)


def reference_l_dbc_hz(offsets_hz):
    """The reference clock's L(f) at 125 MHz. An assumption, not a simulation: -140 dBc/Hz at 10 kHz, falling as
    1/f (10 dB a decade) to a white floor of -155 dBc/Hz, which it meets at 316 kHz and holds out to 125 MHz."""
    offsets = np.asarray(offsets_hz, dtype=float)
    if not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise measure.MeasureError("reference offsets must be positive")
    return np.maximum(REFERENCE_AT_10KHZ_DBC_HZ - 10 * np.log10(offsets / 10e3), REFERENCE_FLOOR_DBC_HZ)


def through_closed_loop(frequencies, input_phase, loop):
    """Phase at the tank from a phase noise at the detector's input (reference or feedback): low-pass, N at DC."""
    return np.asarray(input_phase, dtype=float) * np.abs(loop.closed_loop(frequencies)) ** 2


def through_vco_transfer(frequencies, free_phase, loop):
    """Phase at the tank from the free-running oscillator's own phase noise: high-pass."""
    return np.asarray(free_phase, dtype=float) * np.abs(loop.vco_transfer(frequencies)) ** 2


def fm_to_phase(frequencies, frequency_density):
    """Phase spectrum (rad^2/Hz) of a frequency noise (Hz^2/Hz): S_phi = S_f / f^2."""
    frequencies, frequency_density = checked_spectrum(frequencies, frequency_density, "frequency noise")
    return frequency_density / frequencies ** 2


def pump_input_phase(current_density, duty, icp_a):
    """Pump noise current (A^2/Hz while both branches conduct) as detector input phase (rad^2/Hz).

    The branches conduct together only for `duty` of each reference period in lock, which scales the density;
    the detector's gain Icp / 2 pi refers the current to phase."""
    if not (0 < duty <= 1):
        raise measure.MeasureError(f"the pump's duty must lie in (0, 1], not {duty}")
    if not (math.isfinite(icp_a) and icp_a > 0):
        raise measure.MeasureError(f"the pump current must be positive, not {icp_a}")
    density = np.asarray(current_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError("the pump's noise density must be finite and non-negative")
    return density * duty * (2 * math.pi / icp_a) ** 2


def at_output(tank_phase):
    """Phase spectrum at the 2.0 GHz output from the 4.0 GHz tank's: the divider halves the phase."""
    return np.asarray(tank_phase, dtype=float) / OUTPUT_DIVIDE ** 2


def midband_gain(output_density, input_density):
    """The largest gain of a block over its sweep, from the output noise and the same noise referred to its input."""
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.shape != input_density.shape or not np.all(np.isfinite(output_density / input_density)):
        raise measure.MeasureError("the block's input-referred noise does not match its output noise")
    gain = float(np.max(output_density / input_density))
    if not gain > 1:
        raise measure.MeasureError(f"the block's gain of {gain:.3g} at its switching point is no amplifier's")
    return gain


def edge_jitter_s(frequencies, voltage_density, slew_v_per_s, gain=1.0):
    """Rms timing noise of one edge, a white-floor estimate: the block's noise at its switching point,
    integrated over the sweep and divided by the gain to the node whose slew is given, over that slew."""
    frequencies, voltage_density = checked_spectrum(frequencies, voltage_density, "block noise")
    if not (math.isfinite(slew_v_per_s) and slew_v_per_s > 0 and math.isfinite(gain) and gain > 0):
        raise measure.MeasureError(f"the slew rate and gain must be positive, not {slew_v_per_s} and {gain}")
    if voltage_density[-1] > voltage_density.max() / EDGE_ROLLOFF:
        raise measure.MeasureError("the block's noise has not rolled off by the end of its sweep")
    variance = float(np.trapezoid(voltage_density ** 2 * frequencies, np.log(frequencies)))
    if variance <= 0:
        raise measure.MeasureError("the block shows no noise")
    return math.sqrt(variance) / gain / slew_v_per_s


def edge_phase(jitter_s, clock_hz, points):
    """White phase floor (rad^2/Hz) of a clock whose every edge carries independent timing noise of jitter_s.

    One edge a period samples the timing noise, so its variance spreads evenly up to half the clock rate."""
    if not (math.isfinite(jitter_s) and jitter_s >= 0 and clock_hz > 0):
        raise measure.MeasureError("edge jitter must be non-negative and the clock positive")
    return np.full(len(points), 2 * (2 * math.pi * clock_hz * jitter_s) ** 2 / clock_hz)


def integration_grid(band=BAND_HZ, per_decade=linear.POINTS_PER_DECADE):
    count = int(math.ceil(math.log10(band[1] / band[0]) * per_decade)) + 1
    return np.logspace(math.log10(band[0]), math.log10(band[1]), count)


def jitter_ps(frequencies, output_phase, carrier_hz=OUTPUT_HZ, band=BAND_HZ):
    """Rms jitter in ps at carrier_hz from a phase spectrum (rad^2/Hz) on a grid that spans band."""
    frequencies, output_phase = checked_spectrum(frequencies, output_phase, "output phase spectrum")
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9) or inside.sum() < 2:
        raise measure.MeasureError(f"the grid does not span {band[0]:g} to {band[1]:g} Hz")
    variance = float(np.trapezoid(output_phase[inside], frequencies[inside]))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12


def budget(jitters):
    """Root-sum-square of the sources' jitters, and each source's share of the variance in percent."""
    values = {name: float(value) for name, value in jitters.items()}
    if not values or any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise measure.MeasureError("every source's jitter must be finite and non-negative")
    total = math.sqrt(sum(value ** 2 for value in values.values()))
    if total <= 0:
        raise measure.MeasureError("the budget holds no noise")
    return total, {name: 100 * value ** 2 / total ** 2 for name, value in values.items()}


# gains of the bias nodes from a balanced plan of oscillator runs

def hadamard(order):
    """Sylvester's Hadamard matrix of the given order, a power of two."""
    if order < 1 or order & (order - 1):
        raise ValueError(f"a Sylvester Hadamard matrix needs a power of two, not {order}")
    matrix = np.array([[1]])
    while len(matrix) < order:
        matrix = np.block([[matrix, matrix], [matrix, -matrix]])
    return matrix


def offset_plan(offsets):
    """Offsets of every node in each run: each node takes +offset or -offset by a column of a Hadamard matrix.

    Every node's column is balanced and orthogonal to every other, so one reading a run gives every node's gain,
    each from all the runs: seven nodes take eight runs where pairs would take fourteen."""
    if not offsets or any(not (math.isfinite(value) and value > 0) for value in offsets.values()):
        raise measure.MeasureError("every offset must be positive")
    order = 1
    while order < len(offsets) + 1:
        order *= 2
    signs = hadamard(order)[:, 1:len(offsets) + 1]
    return [{name: float(sign * offsets[name]) for name, sign in zip(offsets, row)} for row in signs]


def plan_gains(plan, readings):
    """Each node's gain into frequency (Hz/V) from the readings of the plan's runs.

    A reading's constant, and every node's square term, are the same in every run, so they drop out of each
    balanced column; what is left of a node's column is its gain."""
    readings = np.asarray(readings, dtype=float)
    if len(plan) < 2 or readings.shape != (len(plan),):
        raise measure.MeasureError("the plan needs one reading a run")
    if not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise measure.MeasureError("every reading must be a positive frequency")
    gains = {}
    for name in plan[0]:
        column = np.array([run[name] for run in plan])
        if abs(column.sum()) > 1e-12 * np.abs(column).sum():
            raise measure.MeasureError(f"the plan's column for {name} is not balanced")
        gains[name] = float(np.dot(column, readings) / np.dot(column, column))
    return gains


def subcircuit_text(text, name):
    """The cards of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"the netlist holds no subcircuit {name}")
    if re.search(r"^\+", match.group(0), re.M):
        raise SimulationError(f"subcircuit {name} continues cards on + lines, which this bench does not follow")
    return match.group(0)


def renamed(text, name, new):
    text = re.sub(rf"^(\.subckt\s+){re.escape(name)}(\s)", rf"\g<1>{new}\2", text, count=1, flags=re.M | re.I)
    return re.sub(r"^\.ends\b[^\n]*", f".ends {new}", text, count=1, flags=re.M | re.I)


def replace_once(text, pattern, replacement, count, what):
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != count:
        raise SimulationError(f"{what}: expected {count} matches, found {len(found)}")
    return re.sub(pattern, replacement, text, flags=re.M | re.I)


def with_sources(text, lines):
    return re.sub(r"^(\.ends\b[^\n]*)", "\n".join(lines) + r"\n\1", text, count=1, flags=re.M | re.I)


def offset_varactor(text, offsets):
    """The varactor as varactor_offset, with a series source between each section's gate resistors and its feed."""
    text = renamed(text, "varactor", "varactor_offset")
    sources = []
    for section in range(VARACTOR_SECTIONS):
        pattern = rf"^(Xgatebias{section}[pn]\s+gate{section}[pn]\s+)(\S+)(\s)"
        feeds = {feed for _, feed, _ in re.findall(pattern, text, re.M | re.I)}
        if len(feeds) != 1:
            raise SimulationError(f"varactor section {section} has no single gate-bias feed: {sorted(feeds)}")
        text = replace_once(text, pattern, rf"\g<1>feed{section}\3", 2, f"varactor section {section}'s gate resistors")
        sources.append(f"voffset{section} feed{section} {feeds.pop()} dc {offsets[f'varactor{section}']:g}")
    return with_sources(text, sources)


def offset_core(text, offset):
    """The core as vco_core_offset, with a series source between the tail gate bus and every tail gate."""
    text = renamed(text, "vco_core", "vco_core_offset")
    text = replace_once(text, r"^(Xtailon\s+\S+\s+)bus(\s)", r"\1tailgate\2", 1, "the always-on tail's gate")
    found = len(re.findall(r"^Xpass\d+\s", text, re.M | re.I))
    if not found:
        raise SimulationError("the core has no tail unit pass switches")
    text = replace_once(text, r"^(Xpass\d+\s+\S+\s+\S+\s+)bus(\s)", r"\1tailgate\2", found, "the tail units' pass switches")
    return with_sources(text, [f"vtailoffset tailgate bus dc {offset:g}"])


def offset_vco(text, offsets):
    """The vco upper level on the offset varactor and core, with vcomp and the bank's supply feed offset too."""
    text = trim.offset_vco(text, offsets["vcomp"])
    text = replace_once(text, r"^(Xcore\s.*\s)vco_core(\s*)$", r"\1vco_core_offset\2", 1, "the vco's core")
    text = replace_once(text, r"^(Xvaractor\s.*\s)varactor(\s*)$", r"\1varactor_offset\2", 1, "the vco's varactor")
    text = replace_once(text, r"^(Xbank(?:\s+\S+){10}\s+)vdd(\s)", r"\1bankvdd\2", 1, "the bank's supply pin")
    return with_sources(text, [f"voffsetbank bankvdd vdd dc {offsets['bank']:g}"])


def offset_cells(netlist_text, vco_text, offsets):
    return "\n".join([offset_varactor(subcircuit_text(netlist_text, "varactor"), offsets),
                      offset_core(subcircuit_text(netlist_text, "vco_core"), offsets["tail"]),
                      offset_vco(vco_text, offsets), ""])


def bias_gains(setup, oscillator, band, control):
    """Gain of every bias node into the tank's frequency, from the plan's fresh runs read settled."""
    plan = offset_plan(OFFSETS)
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    netlist = setup.netlist.read_text(errors="replace")
    vco = (ROOT / "analog" / "vco.spice").read_text()

    def reading(index):
        cells = setup.folder / f"offset_{index}_cells.spice"
        cells.write_text(offset_cells(netlist, vco, plan[index]))
        includes = setup.includes() + f'\n.include "{cells}"'
        file = f"offset_{index}.txt"
        deck = decks.oscillator_deck(includes, [(file, oscillator.temperature, control, levels, oscillator.vdd)],
                                     trim.SETTLED_STOP_NS)
        if decks.OPTIONS not in deck:
            raise SimulationError("the oscillator deck no longer carries the options line that the offset runs replace")
        setup.run(f"offset_{index}", deck.replace(decks.OPTIONS, OFFSET_OPTIONS))
        time, differential = measure.read_wrdata(setup.folder / file, 1)
        (setup.folder / file).unlink()
        with oscillator.lock:
            oscillator.count += 1
            oscillator.simulated_ns += trim.SETTLED_STOP_NS
        return measure.frequency(time, differential, 0.0, (trim.SETTLED_STOP_NS - WINDOW_NS) * 1e-9,
                                 trim.SETTLED_STOP_NS * 1e-9)

    with ThreadPoolExecutor(WORKERS) as pool:
        readings = list(pool.map(reading, range(len(plan))))
    progress("offset runs: " + ", ".join(f"{value / 1e6:.3f}" for value in readings) + " MHz")
    return plan_gains(plan, readings)


# noise decks

def quiet_supply(fixture):
    """The fixture with its supply named as the noise analyses' input source."""
    if "vsupply vdd 0 dc {vdd}" not in fixture:
        raise SimulationError("the fixture no longer has the supply line that the noise decks name")
    return fixture.replace("vsupply vdd 0 dc {vdd}", "vsupply vdd 0 dc {vdd} ac 0", 1)


def bias_block(dropped=(), pump=False):
    """The bias block with diode loads on the outputs that no block of the deck takes; the pump's output is
    loaded as the pump's own input would load it unless the deck holds the pump."""
    lines = quiet_supply(decks.bias_fixture()).split("\n")
    kept = [line for line in lines if not any(line.startswith(f"xload{name} ") for name in dropped)]
    if len(kept) != len(lines) - len(dropped):
        raise SimulationError(f"the bias fixture no longer loads {', '.join(dropped)}")
    if not pump:
        kept.append(f"xcpload ibias_cp ibias_cp 0 0 {decks.BIAS_DIODE}")
    return "\n".join(kept)


def noise_control(temperature, outputs, sweep=SPECTRUM):
    """Control lines that run one noise analysis an output and write each spectrum to its file."""
    lines = [".options sparse", ".control", f"option temp={temperature:g}"]
    for index, (node, file) in enumerate(outputs):
        lines += [f"noise {node} vsupply {sweep}", f"setplot noise{2 * index + 1}", f"wrdata {file} onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def pump_noise_deck(includes, control, temperature):
    """The pump on its bias block with up and dn both asserted, its output held at the locked vctrl; the
    output's noise current reads as volts through a noiseless 1 ohm transresistance."""
    return f"""* Pump noise with both branches on
{includes}
{bias_block(pump=True)}
vhold hold 0 dc 0
vup up 0 dc {{vdd}}
vupb upb 0 dc 0
vdn dn 0 dc {{vdd}}
vdnb dnb 0 dc 0
xcp up upb dn dnb hold pumpout vref09 ibias_cp vdd 0 cp
vpumpout pumpout 0 dc {control:.6f}
hsense sense 0 vpumpout 1
{noise_control(temperature, [("v(sense)", "pump_noise.txt")])}"""


def filter_noise_deck(includes, control, node_f, temperature):
    """The loop filter with the control node's own capacitance, the pump's output open. A noiseless 1 Tohm
    holds vctrl at its locked level for the operating point."""
    return f"""* Loop filter noise at vctrl
{includes}
vsupply supply 0 dc {control:.6f} ac 0
rsupply supply vctrl 1e12 noisy=0
xlpf vctrl 0 lpf
cnode vctrl 0 {node_f:.6e}
{noise_control(temperature, [("v(vctrl)", "filter_noise.txt")])}"""


def weighted_sum(name, terms):
    """VCVS in series that put the sum of weight * v(node) on node `name`."""
    lines, previous = [], "0"
    for index, (node, weight) in enumerate(terms):
        here = name if index == len(terms) - 1 else f"{name}_{index}"
        lines.append(f"e{name}_{index} {here} {previous} {node} 0 {weight:.6e}")
        previous = here
    return lines


def device_cards(text):
    """(model, nets) of each instance card of a subcircuit's text, the model being the last word before the first
    parameter."""
    devices = []
    for line in text.splitlines()[1:]:
        words = line.split("$")[0].lower().split()
        if not words or words[0][0] != "x":
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        devices.append((words[first - 1], words[1:first - 1]))
    return devices


def bank_nodes(netlist_text):
    """The capbank's plate nodes by code bit and its compensation gates by segment, in the netlist's own names.

    An extraction renames the inner nodes, so they are found by their connections: a plate is the free terminal of
    a MIM capacitor on a tank pin, a unit's two plates are the channel of a switch that its code bit drives, and a
    compensation gate reaches, through its resistor, the node that the segment's select switch passes vcomp to.
    Bit k must hold 2^k units and segment s must hold s + 1, each with one plate or gate a side."""
    text = subcircuit_text(netlist_text, "capbank")
    ports = text.lower().split("\n", 1)[0].split()[2:]
    if len(ports) != 12:
        raise SimulationError(f"the capbank has {len(ports)} pins, not 12")
    tank, bits, vcomp, segments = ports[:2], ports[2:7], ports[7], ports[8:10]
    devices = device_cards(text)

    # find the plates on each tank pin
    plates = {}
    for model, nets in devices:
        pins = [net for net in nets if net in tank]
        if "cap_mim" in model and len(nets) == 2 and len(pins) == 1:
            plates[nets[1 - nets.index(pins[0])]] = "pn"[tank.index(pins[0])]
    transistors = [nets for model, nets in devices if re.search(r"__[np]fet", model) and len(nets) == 4]
    resistors = [nets[:2] for model, nets in devices if "__res" in model and len(nets) >= 2]

    def sided(nodes, count, what):
        if len(nodes) != 2 * count or sorted(plates[node] for node in nodes) != ["n"] * count + ["p"] * count:
            raise SimulationError(f"the capbank's {what} has {len(nodes)} plates, not {count} on each side")
        return sorted(nodes, key=lambda node: (plates[node], node))

    # pair the plates by the switches on each code bit
    found = {"plates": {}, "gates": {}}
    for bit, pin in enumerate(bits):
        units = {frozenset((drain, source)) for drain, gate, source, _ in transistors
                 if gate == pin and drain in plates and source in plates}
        found["plates"][bit] = sided(set().union(*units), 2 ** bit, f"bit {bit}")

    # follow each segment's select switch from vcomp to its gate resistors
    for segment, pin in enumerate(segments):
        passed = {source if drain == vcomp else drain for drain, gate, source, _ in transistors
                  if gate == pin and vcomp in (drain, source)}
        if len(passed) != 1:
            raise SimulationError(f"the capbank's segment {segment} has no single select switch on vcomp")
        node = passed.pop()
        gates = {first if second == node else second for first, second in resistors if node in (first, second)}
        found["gates"][segment] = sided(gates & set(plates), segment + 1, f"compensation segment {segment}")

    claimed = [node for group in found.values() for nodes in group.values() for node in nodes]
    if len(claimed) != len(set(claimed)) or set(claimed) != set(plates):
        raise SimulationError("the capbank holds plates that no switch or segment claims, or claims one twice")
    return found


def fm_terms(gains, band, bank, capsel=CAPSEL):
    """For each bias source, the nodes whose weighted sum is its frequency noise (Hz), by the measured gains.

    A gain moves every node of its group together, so each node of a group of n equal nodes takes gain / n. The
    compensation gates all sit behind vcomp, a varactor section's two gates behind its feed, the tail's gates on
    its bus, and the off bank units' plates behind the bank's supply through their 75 kohm resistors. bank holds
    the bank's nodes as bank_nodes finds them."""
    gates = [node for segment in (0, 1) if (capsel >> segment) & 1 for node in bank["gates"][segment]]
    terms = {"vcomp": [(f"xbank.{node}", gains["vcomp"] / len(gates)) for node in gates]}
    terms["varactor"] = [(f"xvaractor.gate{section}{side}", gains[f"varactor{section}"] / 2)
                         for section in range(VARACTOR_SECTIONS) for side in "pn"]
    terms["tail"] = [("xcore.bus", gains["tail"])]
    off = [node for bit, nodes in bank["plates"].items() if not (band >> bit) & 1 for node in nodes]
    terms["bank"] = [(f"xbank.{node}", gains["bank"] / len(off)) for node in off]
    return {name: nodes for name, nodes in terms.items() if nodes}


def bias_noise_deck(includes, levels, control, terms, temperature):
    """The tank's bias network at the locked point with the tank held at its common mode: bias block, comp_bias,
    bank, varactor and core. Each source's weighted node sum is its frequency noise in Hz."""
    sums = [line for name, nodes in terms.items() for line in weighted_sum(f"fm_{name}", nodes)]
    outputs = [(f"v(fm_{name})", f"fm_{name}.txt") for name in terms]
    return f"""* Bias noise of the tank's FM inputs
{includes}
{bias_block(dropped=("ibias_vco", "ibias_comp"))}
{decks.code_sources(levels)}
vtankp tankp 0 dc {TANK_COMMON}
vtankn tankn 0 dc {TANK_COMMON}
vcontrol vctrl 0 dc {control:.6f}
xcomp vcomp s0 s1 s2 s3 ibias_comp vdd 0 comp_bias
xbank tankp tankn b0 b1 b2 b3 b4 vcomp cc0 cc1 vdd 0 capbank
xvaractor tankp tankn vctrl vdd 0 varactor
xcore tankp tankn t0 t1 t2 ibias_vco vdd 0 vco_core
{chr(10).join(sums)}
{noise_control(temperature, outputs)}"""


def differential_drive(name, positive, negative, common):
    """Two VCVS that put a source's AC signal across positive and negative about a common-mode source."""
    return f"""v{name}common {name}common 0 dc {common}
v{name} {name} 0 dc 0 ac 1
e{name}p {positive} {name}common {name} 0 0.5
e{name}n {negative} {name}common {name} 0 -0.5"""


def block_noise_deck(includes, temperature):
    """The divider and the buffer held at their switching points, and the TSPC divider in one of its states.

    cml_div2's clock inputs sit at the tank's common mode with no difference, and its I and Q outputs drive their
    buffers. A third buffer, on a bias block of its own, has both inputs held at the divider's output common mode,
    which the run reads first. Each of these has its noise input on its own clock input, so that the spectra give
    the block's gain too. The TSPC divider has no static switching point, so its clock is held low and its output
    node's noise stands for one stage's."""
    return f"""* Divider and buffer noise at their switching points
{includes}
{bias_block(dropped=("ibias_div", "ibias_buf", "ibias_bufq"))}
{differential_drive("tank", "tankp", "tankn", TANK_COMMON)}
xdiv tankp tankn ip in qp qn ibias_div vdd 0 cml_div2
xbuf ip in clk2g clkdiv ibias_buf vdd 0 cml2cmos
cphy clk2g 0 100f
cdividerinput clkdiv 0 11f
xbufq qp qn clk2g_q clkdiv_q ibias_bufq vdd 0 cml2cmos
cphyq clk2g_q 0 100f
cdividerinputq clkdiv_q 0 11f
xbiasalone en alone_cp alone_vco alone_div ibias_alone alone_bufq alone_comp alone_ref vdd 0 bias
{decks.diode_loads(("alone_bufq", "alone_cp", "alone_vco", "alone_div", "alone_comp"), "xalone")}
{differential_drive("buffer", "inputp", "inputn", 1.5)}
xbufalone inputp inputn clk2g_alone clkdiv_alone ibias_alone vdd 0 cml2cmos
cphyalone clk2g_alone 0 100f
cdividerinputalone clkdiv_alone 0 11f
vclock clock 0 dc 0 ac 1
xd16 clock fb vdd 0 tspc_div16
xd2 fb tap vdd 0 tspc_div2
ctap tap 0 10f
.options sparse
.control
option temp={temperature:g}
op
let common = (v(ip)+v(in))/2
print common
print v(fb)
alter vbuffercommon dc = $&common
noise v(ip,in) vtank {EDGE_SPECTRUM}
setplot noise1
wrdata edge_divider.txt onoise_spectrum inoise_spectrum
noise v(clk2g_alone) vbuffer {EDGE_SPECTRUM}
setplot noise3
wrdata edge_output_buffer.txt onoise_spectrum inoise_spectrum
noise v(clkdiv_alone) vbuffer {EDGE_SPECTRUM}
setplot noise5
wrdata edge_feedback_buffer.txt onoise_spectrum inoise_spectrum
noise v(fb) vclock {FEEDBACK_SPECTRUM}
setplot noise7
wrdata edge_tspc.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


EDGE_PROBES = "v(ip)-v(in) v(fb)"


def edge_deck(includes, levels, control, temperature, stop_ns=EDGE_STOP_NS):
    """The oscillator at the locked point with its divider, buffer and feedback divider, for their slew rates."""
    return "\n".join(["* Divider and buffer edges", includes, decks.oscillator_fixture(f"dc {control:.6f}"),
                      decks.code_sources(levels), decks.save_card(EDGE_PROBES), decks.OPTIONS, f".tran 5p {stop_ns:g}n 0 5p",
                      ".control", f"option temp={temperature:g}", "run", f"wrdata edges.txt {EDGE_PROBES}",
                      ".endc", ".end", ""])


def crossing_slew(time, signal, level, start, rising=(True,)):
    """Mean |dV/dt| at the signal's crossings of level after start."""
    edges = np.concatenate([measure.crossings(time, signal, level, direction) for direction in rising])
    slope = np.gradient(np.asarray(signal, dtype=float), np.asarray(time, dtype=float))
    edges = edges[edges >= start]
    if len(edges) < 1:
        raise measure.MeasureError(f"no crossing of {level:g} after {start:g} s")
    return float(np.mean(np.abs(np.interp(edges, time, slope))))


def spectrum(path):
    frequencies, density = measure.read_wrdata(path, 1)
    return checked_spectrum(frequencies, density, path.name)


# the bench

def locked_loop(fitted, band, control, temperature):
    """The linear loop at the locked point, built as the model bench builds its loop points."""
    return linear.Loop(float(fitted.pump.mean(control, temperature)), float(fitted.law.kvco(band, control, temperature)),
                       float(fitted.filter.resistance(temperature)), fitted.filter.c1, fitted.filter.c2 + fitted.filter.node,
                       divide=decks.DIVIDE, reference_hz=decks.REFERENCE_HZ,
                       delay_s=fitted.delays.up + fitted.delays.divider)


def oscillator_spectrum(result):
    """Offsets and the free-running tank's phase spectrum (rad^2/Hz) from the ISF estimate."""
    missing = [key for key in ("offsets_hz", "l_dbc_hz", "carrier_hz", "l_1mhz_dbc_hz") if key not in result]
    if missing:
        raise measure.MeasureError(f"the oscillator noise lacks {', '.join(missing)}")
    if not (math.isfinite(result["carrier_hz"]) and abs(result["carrier_hz"] / TARGET_HZ - 1) < 0.05):
        raise measure.MeasureError(f"the oscillator noise is for {result['carrier_hz']:g} Hz, not the 4.0 GHz tank")
    return checked_spectrum(result["offsets_hz"], dbc_to_rad2(result["l_dbc_hz"]), "oscillator phase noise")


def shaped_spectra(grid, loop, sources):
    """Every source's phase spectrum at the 2.0 GHz output on grid (rad^2/Hz).

    sources holds the raw inputs: reference L(f) is computed; "pump" (frequencies, A^2/Hz, duty, Icp); "filter"
    (frequencies, V^2/Hz, Kvco); "oscillator" (frequencies, free-running rad^2/Hz); each bias source
    (frequencies, Hz^2/Hz); "feedback_dividers" and "output_path" edge jitter in seconds."""
    shaped = {}
    shaped["reference"] = at_output(through_closed_loop(grid, dbc_to_rad2(reference_l_dbc_hz(grid)), loop))
    frequencies, current, duty, icp = sources["pump"]
    pump = pump_input_phase(log_interpolate(frequencies, current, grid, "pump noise"), duty, icp)
    shaped["pump"] = at_output(through_closed_loop(grid, pump, loop))
    frequencies, voltage, kvco = sources["filter"]
    filtered = fm_to_phase(grid, kvco ** 2 * log_interpolate(frequencies, voltage, grid, "filter noise"))
    shaped["filter"] = at_output(through_vco_transfer(grid, filtered, loop))
    frequencies, free = sources["oscillator"]
    shaped["oscillator"] = at_output(through_vco_transfer(grid, log_interpolate(frequencies, free, grid, "oscillator noise"), loop))
    for name in BIAS_SOURCES:
        if name in sources:
            frequencies, density = sources[name]
            phase = fm_to_phase(grid, log_interpolate(frequencies, density, grid, f"{name} noise"))
            shaped[name] = at_output(through_vco_transfer(grid, phase, loop))
    shaped["feedback_dividers"] = at_output(through_closed_loop(grid, edge_phase(sources["feedback_dividers"], FEEDBACK_HZ, grid), loop))
    shaped["output_path"] = edge_phase(sources["output_path"], OUTPUT_HZ, grid)
    return shaped


def write_table(path, grid, shaped):
    names = list(shaped)
    total = sum(shaped.values())
    columns = [grid] + [rad2_to_dbc(shaped[name]) for name in names] + [rad2_to_dbc(total)]
    with open(path, "w") as table:
        table.write("# estimate, not a periodic noise analysis: L(f) in dBc/Hz at the 2.0 GHz output by source after "
                    "the loop's shaping, from .noise, measured gains, an assumed reference and the ISF\n")
        table.write(",".join(["offset_hz", *names, "total"]) + "\n")
        for row in np.column_stack(columns):
            table.write(f"{row[0]:.6e}," + ",".join(f"{value:.3f}" for value in row[1:]) + "\n")


def noise_bench(setup):
    """Integrated jitter at the 2.0 GHz output, 10 kHz to 40 MHz, at the locked point of the corner.

    An estimate, never a measurement: ngspice has no periodic noise analysis and its devices are silent in a
    transient, so each source is a .noise density or an ISF estimate shaped by the linear loop, and the reference
    is an assumption (see reference_l_dbc_hz)."""
    from .isf import coil_elements, oscillator_noise
    vdd, temperature = corner_values()

    # read the coil and the bank's nodes from the supplied netlist before any run
    netlist = setup.netlist.read_text(errors="replace")
    coil_elements(netlist)
    bank = bank_nodes(netlist)
    plates = sum(len(nodes) for nodes in bank["plates"].values())
    gates = sum(len(nodes) for nodes in bank["gates"].values())
    progress(f"bank nodes from the supplied netlist: {plates} plates and {gates} compensation gates, "
             f"bit 1 on {', '.join(bank['plates'][1])}")

    oscillator = Oscillator(setup, vdd, temperature)
    progress("jitter here is an estimate from .noise, measured gains, the ISF and an assumed reference; "
                   "a noiseless transient holds no random jitter")
    progress(f"reference assumed: {REFERENCE_AT_10KHZ_DBC_HZ:g} dBc/Hz at 10 kHz falling as 1/f to a "
                   f"{REFERENCE_FLOOR_DBC_HZ:g} dBc/Hz floor out to 125 MHz")

    # find the locked point as the loop bench presets it
    band, control, gain, sweep = bench.preset(oscillator, fit.CONTROLS)
    progress(f"band {band}, {control:.4f} V for 4.0 GHz, Kvco {gain / 1e6:.1f} MHz/V from the sweep")
    report("cpu_minutes_preset", setup.cpu_seconds / 60)
    estimate(setup, oscillator, band, control, sweep, oscillator_noise, bank)


def estimate(setup, oscillator, band, control, sweep, oscillator_noise, bank):
    """The budget at a preset point: every source's noise, shaped by the loop there, and the total. bank holds the
    bank's nodes as bank_nodes finds them."""
    vdd, temperature = oscillator.vdd, oscillator.temperature
    levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
    model_setup = Setup(setup.header, setup.netlist, setup.folder / "model", setup.corner, setup.seed)
    isf_setup = Setup(setup.header, setup.netlist, setup.folder / "isf", setup.corner, setup.seed)

    # run the loop model, the gains, the edges, the ISF and the loop-free noise decks side by side
    with ThreadPoolExecutor(5) as pool:
        # the noise budget shapes every source by the linearised loop, which the pump's onsets do not enter
        fitting = pool.submit(fit.characterise_at, model_setup, band, sweep, temperature, vdd, onsets=False)
        isf = pool.submit(oscillator_noise, isf_setup, vdd, temperature, band, control)
        gains = pool.submit(bias_gains, setup, oscillator, band, control)
        edges = pool.submit(setup.run, "edges", edge_deck(setup.includes("vco"), levels, control, temperature))
        blocks = pool.submit(setup.run, "blocks", block_noise_deck(setup.includes(), temperature))
        pump_log = pool.submit(setup.run, "pump_noise", pump_noise_deck(setup.includes(), control, temperature))
        fitted, residual = fitting.result()
        setup.run("filter_noise", filter_noise_deck(setup.includes(), control, fitted.filter.node, temperature))
        gains = gains.result()
        edges.result()
        blocks.result()
        pump_log.result()
        isf = isf.result()
    setup.cpu_seconds += model_setup.cpu_seconds + isf_setup.cpu_seconds
    report("cpu_minutes_model", model_setup.cpu_seconds / 60)
    report("cpu_minutes_isf", isf_setup.cpu_seconds / 60)

    # the loop at the locked point
    loop = locked_loop(fitted, band, control, temperature)
    icp = loop.icp_a
    duty = fitted.delays.reset * decks.REFERENCE_HZ
    report("band", band)
    report("vctrl_v", control)
    report("kvco_mhz_per_v", loop.kvco_hz_per_v / 1e6)
    report("icp_ua", icp * 1e6)
    report("bandwidth_mhz", loop.unity_gain_hz() / 1e6)
    report("phase_margin_deg", loop.phase_margin_deg())
    report("pump_duty_pct", duty * 100)
    report("model_fit_residual_max_mhz", residual / 1e6)

    # read the gains; a gain far below the largest is reported, and said to be negligible
    largest = max(abs(value) for value in gains.values())
    for name, value in gains.items():
        report(f"gain_{name}_mhz_per_mv", value / 1e9)
        if abs(value) < TINY_GAIN_SHARE * largest:
            progress(f"{name}'s gain is under {TINY_GAIN_SHARE:.0%} of the largest, within the offset runs' "
                           "resolution; its term is negligible")

    # the bias nodes' frequency noise, weighted by the gains
    terms = fm_terms(gains, band, bank)
    setup.run("bias_noise", bias_noise_deck(setup.includes(), levels, control, terms, temperature))
    sources = {name: spectrum(setup.folder / f"fm_{name}.txt") for name in terms}
    sources = {name: (frequencies, density ** 2) for name, (frequencies, density) in sources.items()}
    for name, (frequencies, density) in sources.items():
        progress(f"{name}: {math.sqrt(float(np.interp(6, np.log10(frequencies), density))):.3g} Hz/rtHz at 1 MHz")

    # the pump and the filter
    frequencies, current = spectrum(setup.folder / "pump_noise.txt")
    sources["pump"] = (frequencies, current ** 2, duty, icp)
    frequencies, voltage = spectrum(setup.folder / "filter_noise.txt")
    sources["filter"] = (frequencies, voltage ** 2, loop.kvco_hz_per_v)
    report("pump_noise_1mhz_pa", float(np.interp(6, np.log10(sources["pump"][0]), current)) * 1e12)
    report("filter_noise_1mhz_nv", float(np.interp(6, np.log10(sources["filter"][0]), voltage)) * 1e9)

    # The dividers' and buffer's edges, each a white-floor estimate. The divider's output at its balance is read
    # over its own slew. The buffer is read referred to its input over the divider's slew, because held at its
    # trip point its inverters add an open-loop gain that no edge sees. The TSPC divider's output node, held by
    # its conducting device, stands for each of its four stages.
    time, divided, feedback = measure.read_wrdata(setup.folder / "edges.txt", 2)
    start = EDGE_START_NS * 1e-9
    divided_slew = crossing_slew(time, divided, 0.0, start, (True, False))
    feedback_slew = crossing_slew(time, feedback, vdd / 2, start)
    progress(f"slews at the crossings: divider {divided_slew / 1e9:.1f} V/ns, feedback clock {feedback_slew / 1e9:.1f} V/ns")
    frequencies, output, _ = measure.read_wrdata(setup.folder / "edge_divider.txt", 2)
    edge = {"divider": edge_jitter_s(frequencies, output, divided_slew)}
    for name in ("output_buffer", "feedback_buffer"):
        frequencies, output, referred = measure.read_wrdata(setup.folder / f"edge_{name}.txt", 2)
        edge[name] = edge_jitter_s(frequencies, output, divided_slew, midband_gain(output, referred))
    frequencies, output, _ = measure.read_wrdata(setup.folder / "edge_tspc.txt", 2)
    edge["tspc"] = math.sqrt(TSPC_STAGES) * edge_jitter_s(frequencies, output, feedback_slew)
    for name, value in edge.items():
        report(f"edge_{name}_fs", value * 1e15)
    sources["feedback_dividers"] = math.sqrt(edge["divider"] ** 2 + edge["feedback_buffer"] ** 2 + edge["tspc"] ** 2)
    sources["output_path"] = math.sqrt(edge["divider"] ** 2 + edge["output_buffer"] ** 2)

    # the oscillator's own noise
    sources["oscillator"] = oscillator_spectrum(isf)
    report("l_free_1mhz_dbc_hz", isf["l_1mhz_dbc_hz"])
    for key in ("isf_rms", "isf_dc", "tank_q", "swing_v", "flicker_corner_hz", "drift_tau_ns", "drift_ahead_khz",
                "drift_bias"):
        if key in isf:
            report(key, isf[key])

    # shape every source by the loop and integrate at the 2.0 GHz output
    grid = integration_grid()
    shaped = shaped_spectra(grid, loop, sources)
    jitters = {name: jitter_ps(grid, phase) for name, phase in shaped.items()}
    checks = {name: jitters.pop(name) for name in COUNTED_BY_ISF if name in jitters}
    total, shares = budget(jitters)
    for name in jitters:
        report(f"jitter_{name}_ps", jitters[name])
        report(f"share_{name}_pct", shares[name])
    for name, value in checks.items():
        report(f"jitter_{name}_check_ps", value)
        progress(f"{name} bias through its measured gain: {value:.3f} ps, beside the ISF estimate's "
                       f"{jitters['oscillator']:.3f} ps, which holds the same noise; the total counts it once, in the oscillator")
    locked = sum(phase for name, phase in shaped.items() if name not in checks)
    report("l_locked_1mhz_dbc_hz", float(rad2_to_dbc(np.interp(6, np.log10(grid), locked))))
    report("jitter_ps", total)
    leader = max(shares, key=shares.get)
    progress(f"jitter estimate {total:.3f} ps, {leader} the largest share at {shares[leader]:.0f} %")

    # write the spectra on the sweep's own grid, 1 kHz to 100 MHz
    table_grid = np.logspace(3, 8, 101)
    table = shaped_spectra(table_grid, loop, sources)
    write_table(setup.folder / "phase_noise.csv", table_grid, {name: phase for name, phase in table.items() if name not in checks})
    report("oscillator_runs", oscillator.count)


def main(arguments=None):
    return bench.run_command_bench("noise", noise_bench, __doc__, arguments)


if __name__ == "__main__":
    sys.exit(main())
