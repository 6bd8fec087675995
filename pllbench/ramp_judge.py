"""The calibration logic in Icarus on a model run's recorded edges."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import logic, measure
from .spice import NICE, slot

PICOSECOND = 1e-12
SIGNALS = ("ref_d", "tap_d", "up", "dn")
OUTPUTS = ("band", "hold", "lock", "unlock")
TOP = "ramp_judge_tb"
TESTBENCH = logic.RTL / "bench" / f"{TOP}.sv"

CHANGE = re.compile(r"^(band|hold|lock|unlock) (\d+) at (\d+)$")
WINDOW = re.compile(r"^window (\d+) count (\d+) at (\d+)$")
FINAL = re.compile(r"^final band (\d+) hold ([01]) lock ([01]) unlock ([01]) events (\d+) at (\d+)$")
ERROR = re.compile(r"^error: (.*)$")


class JudgeError(measure.MeasureError):
    """A judge run that could not be made or whose output could not be read."""


@dataclass
class Settings:
    """What the logic sees besides the recorded edges, as in the model deck."""

    reset: float       # rst_n release, s
    power_good: float  # pgood rise, s
    stop: float        # end of the recording, s
    slope: int
    capsel: int
    tail: int

    def arguments(self):
        return [f"+reset={round(self.reset / PICOSECOND)}", f"+pgood={round(self.power_good / PICOSECOND)}",
                f"+stop={round(self.stop / PICOSECOND)}", f"+slope={self.slope}", f"+capsel={self.capsel}",
                f"+tail={self.tail}"]


@dataclass
class Verdict:
    """The logic's outputs over a run: every change as (time in s, value), every search window as
    (time in s, band, count), and the state at the end."""

    changes: dict
    windows: list
    band: int
    hold: int
    lock: int
    unlock: int
    events: int
    end: float

    def release(self):
        """When hold last fell, or None if it never did or it ends high."""
        falls = [time for time, value in self.changes["hold"] if value == 0 and time > 0]
        return falls[-1] if falls and not self.hold else None

    def rises(self, name, after=0.0):
        return [time for time, value in self.changes[name] if value == 1 and time > after]

    def falls(self, name, after=0.0):
        return [time for time, value in self.changes[name] if value == 0 and time > after]

    def first_lock(self, after=0.0):
        rises = self.rises("lock", after)
        return rises[0] if rises else None

    def level(self, name, instant):
        """An output's value at an instant (0 before its first change)."""
        value = 0
        for time, changed in self.changes[name]:
            if time > instant:
                break
            value = changed
        return value

    def losses(self, after):
        """Loss-of-lock events after `after`: lock falls while tracking or unlock rises, whichever are more.
        Unlock is sticky, so it rises once at most, while lock falls at every loss."""
        falls = [time for time in self.falls("lock", after) if not self.level("hold", time)]
        return max(len(falls), len(self.rises("unlock", after)))

    def bands(self):
        """The band codes in the order the logic set them."""
        return [value for _, value in self.changes["band"]]


def event_list(events):
    """(time in ps, signal index, level) of the logic's four inputs, in time order. A tie goes in SIGNALS order
    and keeps a signal's own order. Unknown levels are 2."""
    found = []
    for index, name in enumerate(SIGNALS):
        if name not in events:
            raise JudgeError(f"the recording holds no {name}")
        found += [(round(time / PICOSECOND), index, {"0": 0, "1": 1}.get(level, 2)) for time, level in events[name]]
    return sorted(found, key=lambda event: event[:2])


def write_events(events, path):
    """Write the logic's inputs as one event a line; returns the number of events."""
    found = event_list(events)
    Path(path).write_text("".join(f"{time} {index} {level}\n" for time, index, level in found))
    return len(found)


def read_verdict(lines, events=None):
    """Parse the testbench's output. Every line must be understood and the final state must be there, with
    `events` events read when it is given."""
    changes = {name: [] for name in OUTPUTS}
    windows = []
    final = None
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if final is not None:
            raise JudgeError(f"the judge printed {line!r} after its final state")
        if match := CHANGE.match(line):
            value = int(match[2])
            if match[1] != "band" and value > 1:
                raise JudgeError(f"the judge printed a level of {value}: {line!r}")
            changes[match[1]].append((int(match[3]) * PICOSECOND, value))
        elif match := WINDOW.match(line):
            windows.append((int(match[3]) * PICOSECOND, int(match[1]), int(match[2])))
        elif match := FINAL.match(line):
            final = match
        elif match := ERROR.match(line):
            raise JudgeError(f"the judge failed: {match[1]}")
        else:
            raise JudgeError(f"the judge printed {line!r}")
    if final is None:
        raise JudgeError("the judge never printed its final state")
    band, hold, lock, unlock, count, end = (int(value) for value in final.groups())
    if events is not None and count != events:
        raise JudgeError(f"the judge read {count} of {events} events")
    return Verdict(changes, windows, band, hold, lock, unlock, count, end * PICOSECOND)


def compile_judge(folder):
    """Compile the testbench with the logic's simulation sources; returns the vvp file."""
    folder = Path(folder)
    files = [logic.RTL / name for name in logic.SOURCES + logic.SIMULATION_MODELS] + [TESTBENCH]
    try:
        return folder / logic.compile_cosim(folder, TOP, files)
    except logic.BenchError as error:
        raise JudgeError(str(error)) from None


def judge(vvp, folder, label, events, settings):
    """Run the logic on one recording; returns the verdict and the run's CPU seconds."""
    path = Path(folder) / f"{label}.events"
    count = write_events(events, path)
    found = judge_file(vvp, folder, label, path, count, settings)
    path.unlink()
    return found


def judge_file(vvp, folder, label, path, count, settings):
    """Run the logic on an event file of `count` events; returns the verdict and the run's CPU seconds."""
    folder = Path(folder)
    log = folder / f"{label}.judge.log"
    command = [logic.tool("vvp"), "-n", str(vvp), f"+events={Path(path).resolve()}", *settings.arguments()]
    # reap the run with wait4 so that its own CPU time is counted, as for the ngspice runs
    with slot(), open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   preexec_fn=lambda: os.nice(NICE))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise JudgeError(f"{label}: vvp exited with {code}; see {log}")
    try:
        verdict = read_verdict(log.read_text(errors="replace").splitlines(), count)
    except JudgeError as error:
        raise JudgeError(f"{label}: {error}; see {log}") from None
    return verdict, usage.ru_utime + usage.ru_stime
