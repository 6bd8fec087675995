"""Frequency readings of the loaded oscillator."""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure
from .spice import SLOTS

TARGET_HZ = 4.0e9
CONTROL_LOW, CONTROL_MID, CONTROL_HIGH = 0.35, 0.9, 1.45
TEMPERATURES = [-40, -10, 27, 65, 105]
TAIL_CODE = 4
CAPSEL = 3
# the band nearest 4.0 GHz at typical with the drawn bank, where the bench's search starts
PLAN_BAND = 13
SLOPE_CODES = 15
FIRST_NS, DWELL_NS, WINDOW_NS = 56.0, 16.0, 6.0
# independent oscillator runs of one bench, queued for the machine's ngspice slots
WORKERS = SLOTS
SETTLE_STOP_NS = 110.0


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


class Oscillator:
    """Frequency readings of the loaded oscillator at one corner.

    Points that share a temperature, slope code and capsel are read in one run: the oscillator starts afresh,
    settles for FIRST_NS on the first point, then walks through the others, DWELL_NS each, and each point is
    read over the last WINDOW_NS of its stay. A slope or capsel change moves vcomp's filtered bias, which
    takes microseconds, so those points always get a fresh start."""

    def __init__(self, setup, vdd, temperature):
        self.setup = setup
        self.vdd = vdd
        self.temperature = temperature
        self.count = 0
        self.simulated_ns = 0.0
        self.lock = threading.Lock()

    def frequencies(self, points, label, stop_ns=None):
        """Frequency in Hz of each point (band, control, slope, capsel, temperature), in the order given.

        stop_ns, where given, replaces FIRST_NS as a fresh start's first stay."""
        groups = []
        for index, point in enumerate(points):
            stay = groups and stay_ns(points[index - 1], point)
            if stay:
                groups[-1].append((index, point, stay))
            else:
                groups.append([(index, point, stop_ns or FIRST_NS)])
        found = [math.nan] * len(points)
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = [pool.submit(self._staircase, members, f"{label}_{number}") for number, members in enumerate(groups)]
            for run in runs:
                for index, value in run.result():
                    found[index] = value
        return found

    def _staircase(self, members, name):
        _, (_, _, slope, capsel, temperature), _ = members[0]
        steps = [(control, decks.code_levels(band, TAIL_CODE, slope, capsel)) for _, (band, control, *_), _ in members]
        stays = [stay for *_, stay in members]
        file = f"{name}.txt"
        self.setup.run(name, decks.staircase_deck(self.setup.includes("vco"), temperature, steps, self.vdd, stays, file))
        time, differential = measure.read_wrdata(self.setup.folder / file, 1)
        (self.setup.folder / file).unlink()
        ends = np.cumsum(stays)
        with self.lock:
            self.count += len(members)
            self.simulated_ns += float(ends[-1])
        return [(index, measure.frequency(time, differential, 0.0, (end - WINDOW_NS) * 1e-9, end * 1e-9))
                for (index, *_), end in zip(members, ends)]

    def settle_check(self, band):
        """Largest error of a reading against the 100 to 110 ns reading of a fresh run, at both temperature ends.

        Two readings are checked at each end: the first point of the run, and a point reached by the largest step
        that a tuning sweep makes (one band and 0.55 V of control voltage). Returns the error and the late readings
        by temperature."""
        errors, late = [], {}
        # step from the neighbour that switches the most bank units without forcing a fresh start
        neighbour = max([code for code in (band - 1, band + 1) if 0 <= code <= 31 and code ^ band < 16], key=lambda code: code ^ band)
        levels = decks.code_levels(band, TAIL_CODE, 0, CAPSEL)
        for temperature in (-40, 105):
            runs = [(f"settle_{temperature}.txt", temperature, CONTROL_MID, levels, self.vdd)]
            self.setup.run(f"settle_{temperature}", decks.oscillator_deck(self.setup.includes("vco"), runs, SETTLE_STOP_NS))
            time, differential = measure.read_wrdata(self.setup.folder / runs[0][0], 1)
            (self.setup.folder / runs[0][0]).unlink()
            first, late[temperature] = [measure.frequency(time, differential, 0.0, start * 1e-9, stop * 1e-9)
                                        for start, stop in ((FIRST_NS - WINDOW_NS, FIRST_NS), (SETTLE_STOP_NS - 10, SETTLE_STOP_NS))]
            stepped = self.frequencies([(neighbour, CONTROL_HIGH, 0, CAPSEL, temperature),
                                        (band, CONTROL_MID, 0, CAPSEL, temperature)], f"settle_step_{temperature}")[1]
            progress(f"settling at {temperature} C: {late[temperature] / 1e6:.3f} MHz at 100 to 110 ns, first point "
                     f"{(first - late[temperature]) / 1e6:+.3f} MHz, after a step {(stepped - late[temperature]) / 1e6:+.3f} MHz")
            errors += [abs(first - late[temperature]), abs(stepped - late[temperature])]
            self.count += 1
            self.simulated_ns += SETTLE_STOP_NS
        return max(errors), late

    def sweep(self, bands, controls, slope=0, capsel=CAPSEL, label="bands", stop_ns=None):
        """Every band at every control voltage, walked band by band in alternating directions."""
        points = []
        for position, control in enumerate(controls):
            order = bands if position % 2 == 0 else list(reversed(bands))
            points += [(band, control, slope, capsel, self.temperature) for band in order]
        values = dict(zip([(point[0], point[1]) for point in points], self.frequencies(points, label, stop_ns)))
        return {band: [(control, values[band, control]) for control in controls] for band in bands}

    def search(self):
        """The band that the logic's search keeps at 0.9 V: the last code above 4.0 GHz, or the next if nearer.

        The binary search, MSB first, that keeps a bit while the count is above target ends on the highest code
        whose frequency is above 4.0 GHz, since frequency falls with the code. The bench reads the bands around
        the plan's 4.0 GHz band in one run, and widens the window until the crossing lies inside it, which gives
        the same code at a fraction of the oscillator time."""
        return self.search_readings()[0]

    def search_readings(self):
        """The searched band as search() gives it, and every band's reading at 0.9 V in Hz that the search took."""
        found = {}
        low, high = PLAN_BAND - 2, PLAN_BAND + 2
        while True:
            missing = [band for band in range(low, high + 1) if band not in found]
            found.update(zip(missing, self.frequencies([(band, CONTROL_MID, 0, CAPSEL, self.temperature) for band in missing],
                                                       f"search_{low}_{high}")))
            if (low == 0 or found[low] > TARGET_HZ) and (high == 31 or found[high] <= TARGET_HZ):
                break
            low, high = (max(low - 4, 0), high) if found[low] <= TARGET_HZ else (low, min(high + 4, 31))
        above = [band for band in range(low, high + 1) if found[band] > TARGET_HZ]
        code = max(above) if above else 0
        candidates = [code] + ([code + 1] if code < 31 else [])
        return min(candidates, key=lambda band: abs(found[band] - TARGET_HZ)), found

    def trim(self, band):
        """Readouts at both temperature ends with slope codes 0 and 15, held at vdd / 2, then the logic's trim."""
        hold = self.vdd / 2
        points = [(band, hold, slope, CAPSEL, temperature) for slope in (0, SLOPE_CODES) for temperature in (-40, 105)]
        cold_low, hot_low, cold_high, hot_high = self.frequencies(points, "trim")
        code, failed, predicted = measure.trim(cold_low, hot_low, cold_high, hot_high, TARGET_HZ)
        per_code = ((hot_high - cold_high) - (hot_low - cold_low)) / SLOPE_CODES
        return code, failed, predicted, per_code

    def drift(self, bands, slope, capsel=CAPSEL, temperatures=TEMPERATURES, label="drift", outer=None):
        """Each band's frequency at 0.9 V over temperature; with outer given, the first band alone at the others."""
        points = []
        for temperature in temperatures:
            chosen = bands if outer is None or temperature in outer else bands[:1]
            chosen = sorted(chosen, key=lambda band: band ^ bands[0])
            points += [(band, CONTROL_MID, slope, capsel, temperature) for band in chosen]
        values = dict(zip([(point[0], point[4]) for point in points], self.frequencies(points, label)))
        return {band: [values[band, temperature] for temperature in temperatures if (band, temperature) in values]
                for band in bands}


def stay_ns(before, after):
    """How long a point must stay after a step from the point before, or 0 where it needs a fresh start.

    Switching bank units recharges their nodes through the bias resistors, and a control step recharges the
    varactor gates, so the stay grows with the units switched and the voltage moved. A temperature, slope or
    capsel change, a switch of half the bank, or a control step of over 0.6 V gets a fresh start."""
    if before[2:] != after[2:]:
        return 0
    units = before[0] ^ after[0]
    step = abs(after[1] - before[1])
    if units >= 16 or step > 0.6:
        return 0
    stay = DWELL_NS if units <= 3 else 28.0 if units <= 7 else 40.0
    return max(stay, 32.0 if step > 0.3 else 24.0 if step > 0.1 else stay)


def corner_values():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return vdd, temperature
