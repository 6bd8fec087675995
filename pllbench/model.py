"""Behavioural loop model of the PLL."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import measure, ramp_judge
from .fit import TEMPERATURES, capacitance, characterise, linear_loop, search_law, search_rule
from .loopdeck import (DIVIDE, GATE_DELAY, LOGIC_HZ, PERIOD, POWER_GOOD, RAMP_START, RAMP_TAIL, RAMP_TIME,
                       RESET_RELEASE, SEARCH_SETTLE, SEARCH_STEP, SEARCH_WINDOW, START_WAIT, TAIL_CODE, LoopModel,
                       Scenario, compile_models, logic_scenario, scheduled)
from .oscillator import CONTROL_HIGH, CONTROL_LOW, TARGET_HZ, corner_values, progress, report
from .spice import Setup, SimulationError, Stopwatch, netlist_kind, printed

# lock detector, at REF / 2
LOCK_CYCLES = 256
SAMPLE_DELAY = 1e-9
TOLERANCE = 0.02

# the logic's view of rst_n and pgood: mid-edge of their 50 ps ramps, then the bridge
LOGIC_RESET = RESET_RELEASE + 25e-12 + GATE_DELAY
LOGIC_POWER_GOOD = POWER_GOOD + 25e-12 + GATE_DELAY
RELEASE_SLACK = 4 / LOGIC_HZ

# planted loss of lock: pump off and a current into vctrl, some time after the cold start has locked
PLANTED_CURRENT = 1e-6
PLANTED_SETTLE = 5e-6
PLANTED_SPAN = 2e-6
PLANTED_TEMPERATURE = 27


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
    found = []
    for control, temperature in states:
        loop = linear_loop(model.pump, model.filter, model.delays, control, temperature,
                           model.law.kvco(band, control, temperature, slope))
        found.append((control, temperature, loop.unity_gain_hz(), loop.phase_margin_deg(), loop.f3db_hz()))
    return np.array(found)


def model_bench(setup):
    vdd, _ = corner_values()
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
    report("pump_pulse_pair_error_max_fc", figures["pump_pulse_error_fc"])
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
