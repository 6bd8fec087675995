"""ngspice runs of the PLL benches."""

import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# niceness of the runs that do not set the sign-off's length
NICE = 5

# ngspice runs at once on the whole machine, shared by every bench and every copy of the project
SLOTS = len(os.sched_getaffinity(0))
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"pllbench-slots-{os.getuid()}"
POLL_SECONDS = 0.2

# "Too many iterations without convergence" is left out on purpose. ngspice prints it at the first pause after an
# operating point that gmin or source stepping recovered. A fatal one ends in "Timestep too small" and an abort.
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open input file|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


@contextlib.contextmanager
def slot(count=SLOTS, folder=SLOT_FOLDER, urgent=False, poll=POLL_SECONDS):
    """Hold one of `count` slots, each a file lock in `folder`, for as long as the block runs.

    More runs than cores cost far more than they gain: with 16 or 24 oscillator decks on 8 cores each one took 50 to
    60 % more CPU time than with 8, from the caches that time slicing flushes. Waiting runs queue on one lock, so
    that one of them at a time looks for a free slot; an urgent run skips the queue and looks more often."""
    if count < 1:
        raise ValueError(f"slot count {count} is below 1")
    folder.mkdir(parents=True, exist_ok=True)

    def free():
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    def wait():
        while (handle := free()) is None:
            time.sleep(poll / 4 if urgent else poll)
        return handle

    if urgent:
        handle = wait()
    else:
        with open(folder / "queue", "a") as queue:
            fcntl.flock(queue, fcntl.LOCK_EX)
            handle = wait()
    try:
        yield
    finally:
        handle.close()


class Setup:
    """Where a bench finds its models and cells, and where it works."""

    def __init__(self, header, netlist, folder, corner="tt", seed=""):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.corner = corner
        self.seed = seed
        self.urgent = False
        self.schematic_leaves = []
        self.cpu_seconds = 0.0
        self._accounting = threading.Lock()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls, folder=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{' and '.join(missing)} not set")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   folder or os.environ.get("SIGNOFF_DIR", "."), os.environ.get("SIGNOFF_CORNER", "tt"),
                   os.environ.get("SIGNOFF_SEED", ""))

    def includes(self, *upper):
        """The include lines of a deck: models, the leaf cells, then the named upper levels."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "analog" / (name + ".spice")}"' for name in (*self.schematic_leaves, *upper)]
        return "\n".join(lines)

    def run(self, name, text):
        """Run one deck in the work folder and return its log. Raises on any failure.

        ngspice's output stream goes to NAME.log and its error stream to NAME.err, both scanned for failures. A
        note on the error stream can land in the middle of a printed line when both share one file, so they never
        do. The returned log holds the output stream with the error stream after it.

        Runs start at a lower scheduling priority unless the setup is urgent, so that the long chain of runs on
        which a whole sign-off waits keeps its core when the benches share the machine."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in environment:
            (self.folder / ".spiceinit").write_text(INIT)
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        return self._run(name, environment)

    def _run(self, name, environment):
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        # reap the run with wait4, so that its own CPU time is counted even when runs overlap
        with slot(urgent=self.urgent), open(log, "w") as output, open(notes, "w") as errors:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                       stdout=output, stderr=errors,
                                       preexec_fn=None if self.urgent else lambda: os.nice(NICE))
            _, status, usage = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
        self._count(name, usage.ru_utime + usage.ru_stime)
        result = Log(log.read_text(errors="replace"), notes.read_text(errors="replace"))
        for path, stream in ((log, result.output), (notes, result.errors)):
            if failure := FAILURE.search(stream):
                raise SimulationError(f"ngspice run {name} failed ({failure.group(0).strip()}); see {path}")
        if returncode != 0:
            raise SimulationError(f"ngspice run {name} failed (exit code {returncode}); see {log} and {notes}")
        return result

    def _count(self, name, seconds):
        """Add a run's CPU time to the bench's, and list it in runs.txt."""
        with self._accounting:
            self.cpu_seconds += seconds
            with open(self.folder / "runs.txt", "a") as table:
                table.write(f"{name} {seconds:.1f}\n")


class Log(str):
    """The text of one run: its output stream, then its error stream. printed() reads the output stream alone."""

    def __new__(cls, output, errors=""):
        joined = output if not errors else output + ("" if output.endswith("\n") or not output else "\n") + errors
        text = super().__new__(cls, joined)
        text.output, text.errors = output, errors
        return text


def printed(log, name):
    """The values that a log prints as 'name = number', in order."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", getattr(log, "output", log))
    if not found:
        raise SimulationError(f"the log prints no {name}")
    return [float(value) for value in found]


def definitions(text):
    """Every definition of each subcircuit by name, in order, each a list of its cards with comments and blank
    lines left out. A subcircuit counts once its .ends is read."""
    subcircuits, name, cards = {}, None, []
    for line in text.splitlines():
        card = " ".join(line.split("$")[0].split()).lower()
        if not card or card.startswith("*"):
            continue
        words = card.split()
        if words[0] == ".subckt":
            name, cards = words[1], []
        if name is not None:
            cards.append(card)
        if words[0] == ".ends" and name is not None:
            subcircuits.setdefault(name, []).append(cards)
            name = None
    return subcircuits


def _subcircuits(text):
    """Each .subckt of a netlist by name, its cards with comments and blank lines dropped; where a name is defined
    twice, the last definition stands."""
    return {name: bodies[-1] for name, bodies in definitions(text).items()}


def subcircuit_names(netlist):
    """The names of the subcircuits that a netlist defines."""
    return sorted(_subcircuits(Path(netlist).read_text(errors="replace")))


def netlist_kind(netlist):
    """'schematic' where every cell of the netlist is its schematic in analog/, else the cells that differ."""
    cells = _subcircuits(Path(netlist).read_text(errors="replace"))
    if not cells:
        raise SimulationError(f"{netlist} holds no subcircuit")
    other = []
    for name, cards in sorted(cells.items()):
        schematic = ROOT / "analog" / f"{name}.spice"
        if not schematic.is_file() or _subcircuits(schematic.read_text()).get(name) != cards:
            other.append(name)
    return "schematic" if not other else f"extracted or other netlist of {', '.join(other)}"


class Stopwatch:
    """Wall time of a bench, for the minutes that CI prints."""

    def __init__(self):
        self.start = time.monotonic()

    def minutes(self):
        return (time.monotonic() - self.start) / 60
