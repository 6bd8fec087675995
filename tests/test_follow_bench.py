"""Bench progress while signoff runs it."""

import importlib.util
import io
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("follow_bench", Path(__file__).resolve().parent.parent / "scripts/follow_bench.py")
follow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(follow_bench)


def test_new_lines_keep_a_partial_line_for_later(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# corner tt\nband = 1")
    lines, position = follow_bench.new_lines(log, 0)
    assert lines == ["# corner tt"] and position == len("# corner tt\n")
    log.write_text("# corner tt\nband = 13\n")
    assert follow_bench.new_lines(log, position) == (["band = 13"], len("# corner tt\nband = 13\n"))


def test_a_missing_log_gives_nothing_yet(tmp_path):
    assert follow_bench.new_lines(tmp_path / "none.log", 0) == ([], 0)


def test_a_log_written_anew_is_read_from_its_start(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("x\n")
    assert follow_bench.new_lines(log, 100) == (["x"], 2)


def test_follow_prints_the_log_and_returns_the_exit_code(tmp_path):
    log = tmp_path / "command.log"
    script = f"import sys; open({str(log)!r}, 'w').write('# step one\\nlocked = 1\\n'); sys.exit(3)"
    output = io.StringIO()
    assert follow_bench.follow([sys.executable, "-c", script], log, poll=0.05, output=output) == 3
    assert "# step one" in output.getvalue() and "locked = 1" in output.getvalue()


def test_make_loop_follows_the_log_that_its_signoff_sim_writes():
    makefile = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if "follow_bench.py" in line)
    words = line.split()
    log = words[words.index("scripts/follow_bench.py") + 1]
    out = words[words.index("--out") + 1]
    corner = words[words.index("--corner") + 1]
    assert log == f"{out}/spec/loop/{corner}/command.log"
