"""The calibration logic through OpenROAD-flow-scripts on sky130hd, at the slow and fast corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNER_SCRIPT = FLOW / "corner_timing.tcl"
PLATFORM, DESIGN, VARIANT = "sky130hd", "pll_logic", "base"
CORNERS = ("slow", "fast")
DEFAULT_CORES = 3

# the flow's own reports and logs
STAGE = re.compile(r"/scripts/(?:flow\.sh (?P<stage>\S+) (?P<script>\S+)|synth\.sh \S*/(?P<synth>\S+)\.tcl "
                   r"\S*/(?P<log>\S+)\.log)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PIN_ANTENNAS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
POWER_CORNER = re.compile(r"^Corner: (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# physical-only rows of report_cell_usage, left out of the cell count and area
PHYSICAL_ROWS = {"Fill cell", "Tap cell", "Antenna cell", "Endcap cell", "Decap cell"}
# a slack beyond this means nothing was timed
UNTIMED_NS = 1.0e3


class FlowError(RuntimeError):
    """A flow step that failed, or a report that could not be read."""


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def route_violations(report, log):
    """Router violations: the entries of the detailed router's DRC report, checked against its last count."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log has no violation count (DRT-0199)")
    final = int(counts[-1])
    entries = len(DRC_ENTRY.findall(report))
    if entries != final:
        raise FlowError(f"the DRC report lists {entries} violations but the router's last count is {final}")
    return final


def antenna_violations(log):
    """Nets that break the antenna rule in the flow's last antenna check."""
    nets = NET_ANTENNAS.findall(log)
    pins = PIN_ANTENNAS.findall(log)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check (ANT-0001, ANT-0002)")
    if int(nets[-1]) == 0 and int(pins[-1]) != 0:
        raise FlowError(f"the antenna check counts 0 nets but {pins[-1]} pins")
    return int(nets[-1])


def cell_usage(log):
    """Cell count and area of the final netlist, without fill, tap and antenna cells."""
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("the final log has no cell type report") from None
    count, area, all_count, all_area, rows = 0, 0.0, 0, 0.0, 0
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            raise FlowError(f"unreadable row in the cell type report: '{line.strip()}'")
        label, cells, cell_area = match.group(1), int(match.group(2)), number(match.group(3), "cell area")
        if label == "Total":
            if cells != all_count or abs(cell_area - all_area) > 0.01 * rows + 1e-6:
                raise FlowError(f"the cell type report's rows add up to {all_count} cells and {all_area:.2f} um2, "
                                f"not its total of {cells} and {cell_area:.2f}")
            if count == 0:
                raise FlowError("the cell type report lists no logic cells")
            return count, area
        rows += 1
        all_count += cells
        all_area += cell_area
        if label not in PHYSICAL_ROWS:
            count += cells
            area += cell_area
    raise FlowError("the cell type report has no total row")


def power(report):
    """Total power in W at each corner of the final report's report_power."""
    found, corner = {}, None
    for line in report.splitlines():
        match = POWER_CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = POWER_TOTAL.match(line)
        if match and corner:
            if corner in found:
                raise FlowError(f"the power report has two totals at corner {corner}")
            found[corner] = number(match.group(4), f"total power at {corner}")
            corner = None
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise FlowError(f"the power report has no total at corner {', '.join(missing)}")
    return found


def corner_timing(report):
    """Corner name and worst setup and hold slack in ns from one corner's timing report."""
    figures = {}
    for line in report.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("corner", "setup_slack_ns", "hold_slack_ns"):
            figures[match.group(1)] = match.group(2)
    missing = [name for name in ("corner", "setup_slack_ns", "hold_slack_ns") if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    corner = figures["corner"]
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = number(figures[name], f"{name} at {corner}")
        if abs(value) > UNTIMED_NS:
            raise FlowError(f"{name} at {corner} is {value:g}: no path was timed")
        slacks[name] = value
    return corner, slacks


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' timing reports, with the corner of each."""
    seen = {}
    for report in reports:
        corner, slacks = corner_timing(report)
        if corner in seen:
            raise FlowError(f"two timing reports for corner {corner}")
        seen[corner] = slacks
    missing = [name for name in CORNERS if name not in seen]
    if missing:
        raise FlowError(f"no timing report for corner {', '.join(missing)}")
    worst = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(CORNERS, key=lambda key: seen[key][name])
        worst[name] = (seen[corner][name], corner)
    return worst


def make_command(work, cores, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def run_make(command, log_path, environment, label):
    """Run one make call, its output to log_path and each stage's start to stderr."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=log_path.parent, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        tail = []
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line])[-30:]
            match = STAGE.search(line)
            if match:
                progress(f"{label}: {match['stage'] or match['log']} ({match['script'] or match['synth']})")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{label} failed with exit code {process.returncode}, see {log_path}:\n{''.join(tail)}")


def build(folder, cores):
    """Run the whole flow in folder/orfs and the corner timing after it; return the reports' folders."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for name in ("make", "yosys", "openroad"):
        if not shutil.which(name):
            raise FlowError(f"{name} not found on PATH")

    # Start from an empty work folder, because make would keep stages built from older sources.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")

    progress(f"flow in {work} with NUM_CORES={cores}")
    run_make(make_command(work, cores), folder / "flow.log", environment, "flow")

    # Time the routed design one corner at a time, as sign-off does.
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    for corner in CORNERS:
        report = reports / f"flow_timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        progress(f"timing at the {corner} corner")
        command = make_command(work, cores, "run", f"RUN_SCRIPT={CORNER_SCRIPT}",
                               f"RUN_LOG_NAME_STEM=7_timing_{corner}")
        log = folder / f"timing_{corner}.log"
        run_make(command, log, dict(environment, FLOW_CORNER=corner), f"timing {corner}")

        # The flow's run target pipes openroad through tee, so its exit code is lost: the report stands for it.
        if not report.exists():
            raise FlowError(f"timing at the {corner} corner wrote no report, see {log}")
    return reports, work / "logs" / PLATFORM / DESIGN / VARIANT


def figures(reports, logs):
    """The bench's figures from the flow's reports, in print order."""
    route_log = read(logs / "5_2_route.log")
    final_log = read(logs / "6_report.log")
    timing = worst_slacks(read(reports / f"flow_timing_{corner}.rpt") for corner in CORNERS)
    cells, area = cell_usage(final_log)
    totals = power(read(reports / "6_finish.rpt"))
    power_corner = max(CORNERS, key=lambda corner: totals[corner])

    for name in ("setup_slack_ns", "hold_slack_ns"):
        value, corner = timing[name]
        progress(f"worst {name.split('_')[0]} slack {value:.3f} ns at the {corner} corner")
    progress("cells and area without fill, tap and antenna cells")
    progress(f"power at the {power_corner} corner, the higher of the two, with the flow's default activity")
    return [
        ("route_violations", str(route_violations(read(reports / "5_route_drc.rpt"), route_log))),
        ("antenna_violations", str(antenna_violations(route_log))),
        ("setup_slack_ns", f"{timing['setup_slack_ns'][0]:.4f}"),
        ("hold_slack_ns", f"{timing['hold_slack_ns'][0]:.4f}"),
        ("cell_count", str(cells)),
        ("area_um2", f"{area:.1f}"),
        ("power_mw", f"{totals[power_corner] * 1e3:.3f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.flow", description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder for the flow (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    cores = os.environ.get("NUM_CORES") or str(DEFAULT_CORES)
    if not cores.isdigit() or int(cores) < 1:
        print(f"error: NUM_CORES={cores} is not a core count", file=sys.stderr)
        return 2

    started = time.monotonic()
    try:
        reports, logs = build(folder, cores)
        lines = figures(reports, logs)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
