"""Runs shared between the benches of one sign-off.

Several benches simulate the same oscillator deck at a corner: the logic's band search in five of them, the
preset band's sweep in three, the trim readouts in two. Where a run folder for shared runs is named in
$PLLBENCH_RUN_CACHE, the first bench to ask for such a deck runs it and keeps its log and data files there, and
every later bench that asks for the same deck takes those files instead. A deck is the same when its cards, the
models it includes, every subcircuit that it reaches, the ngspice start-up file and the ngspice version are the
same, so that a taken run is the run that the bench would have made."""

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ENVIRONMENT = "PLLBENCH_RUN_CACHE"
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)
WRDATA = re.compile(r"^(\s*wrdata\s+)(\S+)", re.I | re.M)
# cards that read or write a file other than through .include and wrdata
UNSHARED = re.compile(r"^\s*(\.lib\b|\.model\s+\S+\s+d_cosim|pre_osdi|osdi\b|write\b|source\b|load\b)", re.I | re.M)


def folder():
    """The folder of shared runs, or None where none is named."""
    named = os.environ.get(ENVIRONMENT)
    return Path(named) if named else None


@functools.lru_cache(maxsize=1)
def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return done.stdout.strip()


def definitions(text):
    """The cards outside any subcircuit, and every definition of each subcircuit by name, in order, each a list of
    its cards with comments and blank lines left out. A subcircuit counts once its .ends is read."""
    top, subcircuits, name, cards = [], {}, None, []
    for line in text.splitlines():
        card = " ".join(line.split("$")[0].split()).lower()
        if not card or card.startswith("*"):
            continue
        words = card.split()
        if words[0] == ".subckt":
            name, cards = words[1], []
        if name is None:
            top.append(card)
        else:
            cards.append(card)
        if words[0] == ".ends" and name is not None:
            subcircuits.setdefault(name, []).append(cards)
            name = None
    return top, subcircuits


def instantiated(cards):
    """The subcircuit names that the instance cards name: the last word that is not a parameter."""
    names = set()
    for card in cards:
        words = card.split()
        if words and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1])
    return names


def deck_key(text, header, init):
    """The key of a deck: its cards with the data files numbered, the header's text, the subcircuits that it reaches
    in its other includes, the start-up file and ngspice's version."""
    includes = [Path(path) for path in INCLUDE.findall(text)]
    body = WRDATA.sub(lambda match: match.group(1) + "#", INCLUDE.sub("", text))
    parts = [ngspice_version(), init, body]
    top, subcircuits = [], {}
    for path in includes:
        if path.resolve() == Path(header).resolve():
            parts.append(path.read_text())
            continue
        cards, found = definitions(path.read_text())
        top += cards
        for name, bodies in found.items():
            subcircuits.setdefault(name, []).extend(bodies)
    parts += top

    # walk the subcircuits from the deck's own instances
    deck_cards = [" ".join(line.split()).lower() for line in body.split(".control")[0].splitlines()]
    waiting, reached = sorted(instantiated(deck_cards)), set()
    while waiting:
        name = waiting.pop()
        if name in reached or name not in subcircuits:
            continue
        reached.add(name)
        for cards in subcircuits[name]:
            waiting += sorted(instantiated(cards) - reached)
    for name in sorted(reached):
        for cards in subcircuits[name]:
            parts += cards
    return hashlib.sha256("\n\x00".join(parts).encode()).hexdigest()


def data_files(text):
    """The data files that a deck writes, in order."""
    return [match.group(2) for match in WRDATA.finditer(text)]


def check_shareable(text):
    if found := UNSHARED.search(text):
        raise ValueError(f"a shared run may read or write files only through .include and wrdata, not '{found.group(0).strip()}'")


class Entry:
    """One shared run: held under its lock while a bench takes it or makes it."""

    def __init__(self, root, key):
        self.path = Path(root) / key
        self.lock_path = Path(root) / f"{key}.lock"

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.lock_path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exception):
        self.handle.close()

    def ready(self):
        return (self.path / "done").is_file()

    def take(self, folder, name, files):
        """Copy the kept run into the bench's folder under this bench's names; return the log's two streams."""
        for index, file in enumerate(files):
            shutil.copyfile(self.path / f"data{index}", Path(folder) / file)
        output, errors = (self.path / "log").read_text(errors="replace"), (self.path / "err").read_text(errors="replace")
        (Path(folder) / f"{name}.log").write_text(output)
        (Path(folder) / f"{name}.err").write_text(errors)
        return output, errors

    def keep(self, folder, name, files, origin):
        """Keep a finished run's log and data files, written aside and then moved in whole."""
        partial = self.path.with_name(self.path.name + ".partial")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for index, file in enumerate(files):
            shutil.copyfile(Path(folder) / file, partial / f"data{index}")
        shutil.copyfile(Path(folder) / f"{name}.log", partial / "log")
        shutil.copyfile(Path(folder) / f"{name}.err", partial / "err")
        (partial / "done").write_text(f"{origin}\n")
        partial.rename(self.path)
