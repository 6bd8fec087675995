"""Behavioural loop model decks."""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, measure
from .oscillator import TAIL_CODE
from .spice import ROOT, SimulationError

TNOM = 27.0
CENTRE = 0.9
REFERENCE_HZ = decks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
DIVIDE = decks.DIVIDE

# sequencer's band search, at REF / 2
LOGIC_HZ = REFERENCE_HZ / 2
START_WAIT = 2e-6
SEARCH_SETTLE = 32 / LOGIC_HZ
SEARCH_WINDOW = 512 / LOGIC_HZ
SEARCH_STEP = SEARCH_SETTLE + SEARCH_WINDOW + 4 / LOGIC_HZ
SEARCH_TARGET = 512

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
STEP_EDGE = 0.1e-12
STEP_LARGEST = 5e-12
RESET_RELEASE = 20e-9
POWER_GOOD = 100e-9

MODEL = ROOT / "model"


def bit_levels(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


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

    def netlist(self, scenario, control, integrator, phase0=0.0, reference_delay=1e-9, edge_step=None):
        vdd = self.vdd
        landing = f" edge_step={edge_step:g}" if edge_step else ""
        law = " ".join(f"{name}={value:.9e}" for name, value in self.law.parameters().items())
        pump = self.pump.parameters()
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
            f".model oscillator vco vdd={vdd:g} phase0={phase0:.9f}{landing} {law}",
            "nreference ref reference_clock",
            f".model reference_clock reference vdd={vdd:g} frequency={REFERENCE_HZ:g} delay={reference_delay:.6e}{landing}",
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
        # Run the step converged. Late in its tail the pulses are a few tens of ps wide, so the clocks land
        # 0.1 ps past each edge rather than 2 ps and the step is held to 5 ps; 1 ps gives the same figures.
        lines = [self.netlist(scenario, state["vctrl"], state.get("c1", state["vctrl"]), phase0, reference_delay,
                              STEP_EDGE),
                 ".save v(vctrl) v(z)",
                 f".tran {STEP_LARGEST:g} {stop:.6e} 0 {STEP_LARGEST:g}",
                 ".control", "set noaskquit"]
        lines += [f"pre_osdi {path}" for path in osdi]
        lines += ["run", "wrdata step.txt v(vctrl)", "eprvcd ref_d fb_d up dn > step.vcd", ".endc", ".end", ""]
        return "\n".join(lines), reference_delay


def flat(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
