"""Charge of short pump pulses."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, measure
from .spice import Setup, printed

TEMPERATURES = (-40, 27, 105)
HELD = (0.6, 0.75, 0.9, 1.05, 1.2)
WIDTHS = (50e-12, 100e-12, 200e-12, 300e-12, 500e-12, 700e-12, 900e-12)
# The loop's pulses are never shorter than the detector's reset pulse (330, 410 and 530 ps at ff_cold, tt and
# ss_hot). The fit starts at 450 ps because pulses near 300 ps already lose charge to the drivers' dead zone.
FIT_WIDTHS = (450e-12, 650e-12, 900e-12)
FIT_LEADS = (0.0, 300e-12)
SLOT = 8e-9
LEAD = 10e-9
START = 1e-9
EDGE = 80e-12
RESET = 450e-12
LEADS = (0.0, 100e-12, 300e-12, 600e-12)
REPEATS = 3
CENTRE_START = 0.88


@dataclass(frozen=True)
class Slot:
    """One reference period of the drive: up and down pulse widths and where each starts, from the slot's start."""

    up: float = 0.0
    down: float = 0.0
    up_start: float = START
    down_start: float = START

    @property
    def kind(self):
        if self.up and self.down:
            return "pair"
        return "up" if self.up else "down"


def schedule(widths=WIDTHS, reset=RESET, leads=LEADS, repeats=REPEATS):
    """Lone up and down pulses of every width, then detector-like pairs: both pulses end together, the leading one
    `lead` longer than the reset width, each pair repeated so that the first can be told from the later ones."""
    slots = []
    for width in widths:
        slots += [Slot(up=width), Slot(down=width)]
    for lead in leads:
        slots += [Slot(reset + lead, reset, START, START + lead)] * repeats
    for lead in leads[1:]:
        slots += [Slot(reset, reset + lead, START + lead, START)] * repeats
    return slots


def pulse_points(slots, which, vdd, edge=EDGE, lead=LEAD, slot=SLOT):
    """PWL corners of one drive; a pulse's width is between its mid-level crossings."""
    points = [(0.0, 0.0)]
    for index, item in enumerate(slots):
        width = getattr(item, which)
        if not width:
            continue
        begin = lead + index * slot + getattr(item, f"{which}_start")
        if width <= 0:
            raise ValueError(f"a pulse of {width * 1e12:g} ps")
        if width < edge:
            # runt pulse: a triangle with the same edge slope and mid-level width
            peak = vdd / 2 * (1 + width / edge)
            points += [(begin - edge / 2, 0.0), (begin + width / 2, peak), (begin + width + edge / 2, 0.0)]
        else:
            points += [(begin - edge / 2, 0.0), (begin + edge / 2, vdd), (begin + width - edge / 2, vdd),
                       (begin + width + edge / 2, 0.0)]
    return points


def pwl_text(points, vdd=None):
    """A PWL of the points, or of their complement below vdd."""
    values = [(time, vdd - level if vdd is not None else level) for time, level in points]
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in values) + ")"


def label_of(temperature):
    return f"{temperature:g}".replace("-", "m")


def drive_text(includes, vdd, slots):
    """The deck's head: models and cells, the pump with a bias block of its own, the supply and the drive."""
    up, down = pulse_points(slots, "up", vdd), pulse_points(slots, "down", vdd)
    loads = decks.diode_loads(("ibias_vco", "ibias_div", "ibias_buf", "ibias_bufq", "ibias_comp"), ground="vss")
    return f"""{includes}

* Pump with a bias block of its own
.subckt pulsedcp up upb dn dnb out vdd vss
xbias vdd ibias_cp ibias_vco ibias_div ibias_buf ibias_bufq ibias_comp vref09 vdd vss bias
{loads}
xcp up upb dn dnb vss out vref09 ibias_cp vdd vss cp
.ends pulsedcp

vsupply vdd 0 dc {vdd:g}
vup up 0 {pwl_text(up)}
vupb upb 0 {pwl_text(up, vdd)}
vdn dn 0 {pwl_text(down)}
vdnb dnb 0 {pwl_text(down, vdd)}"""


def charge_deck(includes, vdd, slots, temperatures=TEMPERATURES, held=HELD, step=5e-12, ripple=None):
    """The pump, one copy on each held output, driven through the slots at each temperature. ripple, when
    given, is the amplitude (V) and frequency (Hz) of a sine on every held output; a whole number of its
    periods must fit a slot."""
    stop = LEAD + len(slots) * SLOT
    lines = ["* Pump charge of short pulses", drive_text(includes, vdd, slots)]
    for index, level in enumerate(held):
        wave = f" sin({level:.4f} {ripple[0]:g} {ripple[1]:g})" if ripple else ""
        lines += [f"x{index} up upb dn dnb out{index} vdd 0 pulsedcp", f"vout{index} out{index} 0 dc {level:.4f}{wave}"]
    currents = " ".join(f"i(vout{index})" for index in range(len(held)))
    lines += [decks.save_card(currents), decks.OPTIONS, ".control"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"tran {step:.3g} {stop:.6e} 0 {step:.3g}",
                  f"wrdata pulses_{label_of(temperature)}.txt {currents}", "destroy all"]
    lines += ["echo pulses_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def slot_charges(time, current, slots, lead=LEAD, slot=SLOT, quiet=2e-9):
    """Charge into the held output in each slot (C, positive out of the pump), less the leakage that flows in the
    quiet time before the first slot."""
    time, current = measure._checked(time, current)
    stop = lead + len(slots) * slot
    if time[0] > lead - quiet or time[-1] < stop - 1e-15:
        raise measure.MeasureError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the {stop:g} s of the slots")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

    def integral(start, end):
        return float(np.interp(end, time, cumulative) - np.interp(start, time, cumulative))

    leakage = integral(lead - quiet, lead) / quiet
    return np.array([integral(lead + index * slot, lead + (index + 1) * slot) - leakage * slot
                     for index in range(len(slots))])


@dataclass
class PulseTable:
    """Charges of every slot at every held output and temperature."""

    slots: list
    held: tuple
    temperatures: tuple
    charges: np.ndarray          # [temperature, held output, slot], C, positive out of the pump

    def lone(self, kind):
        """Widths and the charges of the lone pulses of one kind (up charges positive, down charges positive)."""
        index = [number for number, item in enumerate(self.slots) if item.kind == kind]
        widths = np.array([getattr(self.slots[number], kind) for number in index])
        sign = 1 if kind == "up" else -1
        return widths, sign * self.charges[:, :, index]

    def pairs(self):
        """Each detector-like pair's up and down widths, with the net charge of its first and last repeat."""
        found = []
        number = 0
        while number < len(self.slots):
            item = self.slots[number]
            if item.kind != "pair":
                number += 1
                continue
            end = number
            while end + 1 < len(self.slots) and self.slots[end + 1] == item:
                end += 1
            found.append((item.up, item.down, self.charges[:, :, number], self.charges[:, :, end]))
            number = end + 1
        return found


def read_table(folder, slots, held=HELD, temperatures=TEMPERATURES):
    charges = []
    for temperature in temperatures:
        time, *currents = measure.read_wrdata(Path(folder) / f"pulses_{label_of(temperature)}.txt", len(held))
        charges.append([slot_charges(time, current, slots) for current in currents])
    return PulseTable(slots, tuple(held), tuple(temperatures), np.array(charges))


def measure_pulses(setup, vdd, slots=None, temperatures=TEMPERATURES, ripple=None):
    slots = schedule() if slots is None else slots
    if ripple and abs(SLOT * ripple[1] - round(SLOT * ripple[1])) > 1e-6:
        raise ValueError(f"a {ripple[1]:g} Hz ripple does not fit a {SLOT:g} s slot a whole number of times")
    # one run a temperature, side by side: the same decks as one session, a third of the wall time
    def run(temperature):
        log = setup.run(f"pump_pulses_{label_of(temperature)}", charge_deck(setup.includes(), vdd, slots, [temperature], ripple=ripple))
        printed(log, "pulses_done")

    with ThreadPoolExecutor(len(temperatures)) as pool:
        list(pool.map(run, temperatures))
    return read_table(setup.folder, slots, temperatures=temperatures)


def fit_schedule():
    """The short drive that the loop model is fitted to."""
    return schedule(FIT_WIDTHS, RESET, FIT_LEADS, 1)


def onsets(table, currents, shortest=FIT_WIDTHS[0]):
    """Each direction's onset time at every held output and temperature: the time by which the static current,
    held for the pulse's width, must be cut short to give the lone pulses' charges (least squares over the
    pulses at or above `shortest`). currents(control, temperature) gives the static up and down currents (A).

    Returns controls, temperatures, up onsets and down onsets (s), one entry a held output and temperature."""
    found = {"up": [], "down": []}
    controls, temperatures = [], []
    for kind in ("up", "down"):
        widths, charges = table.lone(kind)
        chosen = widths >= shortest - 1e-15
        if chosen.sum() < 2:
            raise measure.MeasureError(f"{chosen.sum()} lone {kind} pulses of {shortest * 1e12:g} ps or more; the fit needs two")
        for t_index, temperature in enumerate(table.temperatures):
            for h_index, level in enumerate(table.held):
                current = currents(level, temperature)[0 if kind == "up" else 1]
                if not current > 0:
                    raise measure.MeasureError(f"static {kind} current {current:g} A at {level:g} V, {temperature:g} C")
                found[kind].append(float(np.mean(widths[chosen] - charges[t_index, h_index, chosen] / current)))
                if kind == "up":
                    controls.append(level)
                    temperatures.append(temperature)
    return np.array(controls), np.array(temperatures), np.array(found["up"]), np.array(found["down"])


def pair_errors(table, currents, onset):
    """Measured less predicted net charge (C) of every detector-like pair, first and last repeat, where
    onset(control, temperature) gives the up and down onset times (s)."""
    errors = []
    for up, down, first, last in table.pairs():
        for t_index, temperature in enumerate(table.temperatures):
            for h_index, level in enumerate(table.held):
                source, sink = currents(level, temperature)
                late_up, late_down = onset(level, temperature)
                predicted = source * (up - late_up) - sink * (down - late_down)
                errors += [first[t_index, h_index] - predicted, last[t_index, h_index] - predicted]
    if not errors:
        raise measure.MeasureError("the drive holds no detector-like pair")
    return np.array(errors, dtype=float)


def train_schedule(lead=300e-12, before=2, during=16, after=6):
    """Balanced pairs, a run of pairs with up leading as after a reference step, then balanced pairs again."""
    balanced = Slot(RESET, RESET)
    stepped = Slot(RESET + lead, RESET, START, START + lead)
    return [balanced] * before + [stepped] * during + [balanced] * after


TRAIN_PROBES = "i(vsense) i(vheld) v(control)"


def train_deck(includes, vdd, slots, start=CENTRE_START, temperatures=TEMPERATURES, step=5e-12):
    """The pump into the loop filter and a varactor (its tank held at 0.9 V, where the model's node capacitance
    is measured), with the charge through a sense source, and a second pump on an output held at the start,
    at each temperature."""
    stop = LEAD + len(slots) * SLOT
    lines = ["* Pump on a pulse train into the loop filter", drive_text(includes, vdd, slots),
             "x0 up upb dn dnb out vdd 0 pulsedcp", "vsense out control dc 0", "xlpf control 0 lpf",
             "xvaractor tankp tankn control vdd 0 varactor", "vtankp tankp 0 dc 0.9", "vtankn tankn 0 dc 0.9",
             "x1 up upb dn dnb held vdd 0 pulsedcp", f"vheld held 0 dc {start:.4f}",
             f".ic v(control)={start:.4f} v(xlpf.z)={start:.4f}", decks.save_card(TRAIN_PROBES), decks.OPTIONS, ".control"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"tran {step:.3g} {stop:.6e} 0 {step:.3g}",
                  f"wrdata train_{label_of(temperature)}.txt {TRAIN_PROBES}", "destroy all"]
    lines += ["echo train_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def train_charges(folder, slots, temperatures=TEMPERATURES):
    """Charge of every slot of the train, into the filter and into the held output, each [temperature, slot]."""
    moving, held = [], []
    for temperature in temperatures:
        time, into_filter, into_held, _ = measure.read_wrdata(Path(folder) / f"train_{label_of(temperature)}.txt", 3)
        moving.append(slot_charges(time, into_filter, slots))
        held.append(slot_charges(time, into_held, slots))
    return np.array(moving), np.array(held)


def measure_train(setup, vdd, slots=None, temperatures=TEMPERATURES):
    slots = train_schedule() if slots is None else slots
    log = setup.run("pump_train", train_deck(setup.includes(), vdd, slots, temperatures=temperatures))
    printed(log, "train_done")
    return train_charges(setup.folder, slots, temperatures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the pump's pulse charges at one corner.")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--temperatures", type=float, nargs="+", default=TEMPERATURES)
    parser.add_argument("--ripple", type=float, nargs=2, metavar=("VOLTS", "HERTZ"), default=None)
    parser.add_argument("--short", action="store_true", help="the model's drive, not the whole width sweep")
    parser.add_argument("--train", action="store_true", help="the pulse train into the filter instead")
    options = parser.parse_args(arguments)
    setup = Setup.from_environment(options.folder)
    if options.train:
        slots = train_schedule()
        temperatures = tuple(options.temperatures)
        moving, held = measure_train(setup, options.vdd, slots, temperatures)
        for t_index, temperature in enumerate(temperatures):
            print(f"train at {temperature:g} C, fC into the filter / into {CENTRE_START:g} V held:")
            for index, slot in enumerate(slots):
                print(f"  slot {index:2d} up {slot.up * 1e12:4.0f} dn {slot.down * 1e12:4.0f} ps: "
                      f"{moving[t_index, index] * 1e15:7.2f} / {held[t_index, index] * 1e15:7.2f}")
        return 0
    table = measure_pulses(setup, options.vdd, fit_schedule() if options.short else schedule(),
                           tuple(options.temperatures), options.ripple)
    for kind in ("up", "down"):
        widths, charges = table.lone(kind)
        for t_index, temperature in enumerate(table.temperatures):
            for h_index, level in enumerate(table.held):
                text = " ".join(f"{charge * 1e15:7.3f}" for charge in charges[t_index, h_index])
                print(f"{kind:4s} {temperature:4g} C {level:.2f} V fC: {text}")
    print("widths ps: " + " ".join(f"{width * 1e12:g}" for width in widths))
    for up, down, first, last in table.pairs():
        for t_index, temperature in enumerate(table.temperatures):
            print(f"pair up {up * 1e12:4.0f} dn {down * 1e12:4.0f} ps {temperature:4g} C first fC "
                  + " ".join(f"{value * 1e15:7.3f}" for value in first[t_index]) + "  last "
                  + " ".join(f"{value * 1e15:7.3f}" for value in last[t_index]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
