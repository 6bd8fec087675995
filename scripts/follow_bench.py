#!/usr/bin/env python3
"""Bench progress while signoff runs it."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

POLL_SECONDS = 2.0


def new_lines(path, position):
    """Lines added to path since position, and the new position; a file that shrank is read again from its start."""
    if not path.is_file():
        return [], 0
    size = path.stat().st_size
    if size < position:
        position = 0
    with open(path, errors="replace") as stream:
        stream.seek(position)
        text = stream.read()
    complete = text[:text.rfind("\n") + 1]
    return complete.splitlines(), position + len(complete.encode(errors="replace"))


def follow(command, log, poll=POLL_SECONDS, output=sys.stdout):
    """Run command, print every line that log gains while it runs, and return its exit code."""
    started = time.monotonic()
    process = subprocess.Popen(command)
    position = 0
    while True:
        finished = process.poll() is not None
        lines, position = new_lines(log, position)
        for line in lines:
            print(f"[{(time.monotonic() - started) / 60:5.1f} min] {line}", file=output, flush=True)
        if finished:
            return process.returncode
        time.sleep(poll)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="the bench's command.log, which signoff writes as the bench runs")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the signoff command, after --")
    options = parser.parse_args(arguments)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command to run")
    return follow(command, options.log)


if __name__ == "__main__":
    sys.exit(main())
