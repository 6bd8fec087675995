"""The logic bench: the calibration logic in Icarus and through ngspice d_cosim."""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure
from .spice import INIT, slot

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TRIM_CASES = ROOT / "tests" / "cases" / "logic" / "trim_rule.txt"
EXPECTED_HZ = 4.0e9

SOURCES = ["sync2.sv", "tap_counter.sv", "lock_detect.sv", "trim_rule.sv", "pll_logic.sv"]
SIMULATION_MODELS = ["sim/edge_delay.sv"]
BENCHES = {
    "pll_logic_tb": ["bench/analog_model.sv", "bench/pll_logic_tb.sv"],
    "trim_rule_tb": ["bench/trim_rule_tb.sv"],
    "reset_tb": ["bench/reset_tb.sv"],
}

CASES = [
    "cold_start_m40", "cold_start_27", "cold_start_105", "band_sweep",
    "trim_both_ends", "trim_impossible", "trim_clamp_pass", "trim_clamp_fail",
    "tap_low_search", "tap_quarter_search", "tap_low_readout", "tap_quarter_readout",
    "tap_low_lock", "tap_quarter_lock", "pump_off_release", "pump_off_lock", "manual_then_search",
    "pgood_glitch_lock", "pgood_drop_lock", "tap_stall_monitor", "search_out_of_range", "search_failed_band_write",
    "band_one_nearer", "trim_readout_low", "trim_readout_high",
]
QUICK_CASES = ["cold_start_27", "tap_low_search", "pump_off_lock"]

# d_cosim vectors, bit 0 first
INPUTS, OUTPUTS = 28, 26
INPUT_BITS = {"ref_clk": 0, "tap": 1, "up": 2, "dn": 3, "rst_n": 4, "pgood": 5, "reg_we": 6, "reg_addr": 7,
              "reg_wdata": 11, "preset_slope": 19, "preset_capsel": 23, "preset_tail": 25}
OUTPUT_BITS = {"reg_rdata": 0, "slope": 16, "hold": 23}
COSIM_FAILURE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|^\s*(Error|ERROR|Fatal)\b|"
                           r"error:|simulation\(s\) aborted|Timestep too small|no such command", re.M)
READOUT_LOW_HZ, READOUT_HIGH_HZ = 4.020e9, 3.950e9

CHECK = re.compile(r"^check (\S+) (pass|fail): (.*)$")
CASE_END = re.compile(r"^case (\S+) failures = (\d+)$")
TRIM = re.compile(r"^trim counts (\d+) (\d+) (\d+) (\d+) code (\d+) failed (\d+) previous (\d+)$")
FIGURE = re.compile(r"^(cycles|patterns|samples|reset_unknowns) = (\d+)$")
QUIET = re.compile(r"^(case \S+|pattern \d+ .* unknown output bits .*|timeout after \d+ logic cycles)$")


class BenchError(RuntimeError):
    """A simulation that could not run or whose output could not be read."""


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found on PATH")
    return path


def trim_cases(seed=7, count=400):
    """Readout quadruples with the code and failure flag of pllbench.measure.trim, fixed seed.

    Exact ties between two codes are left out: the logic rounds them to the even code, and the float
    division in measure.trim lands on either side of the tie."""
    generator = random.Random(seed)
    rows = []

    def add(cold_low, hot_low, cold_high, hot_high):
        drift_low, change = hot_low - cold_low, (hot_high - cold_high) - (hot_low - cold_low)
        if change and (-30 * drift_low) % change == 0 and ((-30 * drift_low) // change) % 2:
            return
        readings = [measure.count_hz(value) for value in (cold_low, hot_low, cold_high, hot_high)]
        code, failed, _ = measure.trim(*readings, EXPECTED_HZ, previous=0)
        rows.append((cold_low, hot_low, cold_high, hot_high, code, int(failed)))

    # the range limits (0.85 and 1.15 of 65,536, rounded inwards), a flat slope and both clamps
    for limit in (0, 55705, 55706, 75366, 75367):
        add(limit, 65536, 65536, 65536)
        add(65536, 65536, 65536, limit)
    add(65536, 65536, 65536, 65536)
    add(65536, 65536 - 1835, 65536, 65536 - 1835 + 1720)
    add(65536, 65536 - 1966, 65536, 65536 - 1966 + 1720)
    add(65536, 65536 + 400, 65536, 65536 + 400 - 1720)

    # drifts of -130 to 130 MHz at code 0, -10 to 10 MHz a code, over the whole band range
    while len(rows) < count:
        centre = generator.randint(60000, 72000)
        drift_low = generator.randint(-2130, 2130)
        per_code = generator.randint(-164, 164)
        if generator.random() < 0.8:
            # mostly a slope that can cancel the drift, as the tank's compensation is meant to
            per_code = (-1 if drift_low > 0 else 1) * generator.randint(70, 164)
        cold_low = centre + generator.randint(-900, 900)
        cold_high = centre + generator.randint(-900, 900)
        add(cold_low, cold_low + drift_low, cold_high, cold_high + drift_low + 15 * per_code + generator.randint(-8, 8))
    return rows


def write_trim_cases(path=TRIM_CASES):
    rows = trim_cases()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return rows


def stored_trim_cases(path=TRIM_CASES):
    try:
        return [tuple(int(value) for value in line.split()) for line in path.read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None


def compile_benches(folder):
    iverilog = tool("iverilog")
    built = {}
    for top, bench in BENCHES.items():
        files = [RTL / name for name in SOURCES + SIMULATION_MODELS + bench]
        for path in files:
            if not path.is_file():
                raise BenchError(f"missing source {path}")
        target = folder / f"{top}.vvp"
        result = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(target), "-s", top, *map(str, files)],
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{top}.compile.log").write_text(log)
        if result.returncode != 0 or not target.is_file():
            raise BenchError(f"iverilog failed on {top}:\n{log}")
        built[top] = target
    return built


def simulate(vvp_file, arguments, folder, label):
    vvp = tool("vvp")
    result = subprocess.run([vvp, "-n", str(vvp_file), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout.splitlines()


class Outcome:
    """The checks of one case, read from its log."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.cycles = 0
        self.figures = {}
        self.declared = None

    def add(self, check, passed, detail):
        self.checks.append((check, passed, detail))

    @property
    def failures(self):
        return sum(not passed for _, passed, _ in self.checks)


def read_case(name, lines):
    """Parse one case's output; every line must be understood, and the case must report its end."""
    outcome = Outcome(name)
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if match := CHECK.match(line):
            outcome.add(match[1], match[2] == "pass", match[3])
        elif match := CASE_END.match(line):
            outcome.declared = int(match[2])
        elif match := TRIM.match(line):
            cold_low, hot_low, cold_high, hot_high, code, failed, previous = map(int, match.groups())
            counts = [measure.count_hz(count) for count in (cold_low, hot_low, cold_high, hot_high)]
            reference, reference_failed, predicted = measure.trim(*counts, EXPECTED_HZ, previous=previous)
            agree = reference == code and bool(reference_failed) == bool(failed)
            outcome.add("trim_python", agree, f"logic code {code} failed {failed}, measure.trim code {reference} "
                        f"failed {int(reference_failed)} predicted {predicted / 1e6:.2f} MHz")
        elif match := FIGURE.match(line):
            outcome.figures[match[1]] = int(match[2])
        elif QUIET.match(line):
            if line.startswith("timeout"):
                outcome.add("no_timeout", False, line)
        else:
            outcome.add("unparsed", False, line)
    if outcome.declared is None:
        outcome.add("finished", False, "the case never reported its end")
    elif outcome.declared != sum(not passed for check, passed, _ in outcome.checks
                                 if check not in ("trim_python", "unparsed", "finished", "no_timeout")):
        outcome.add("tally", False, f"the testbench counted {outcome.declared} failures")
    outcome.cycles = outcome.figures.get("cycles", 0)
    return outcome


def vector_nodes(prefix, width):
    """d_cosim takes a vector's nodes most significant bit first."""
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def stimulus_lines(events, width, constant=None):
    """d_source lines from {time: {bit: value}}, every bit held until it changes."""
    state = dict.fromkeys(range(width), 0)
    state.update(constant or {})
    lines = []
    for moment in sorted(events):
        state.update(events[moment])
        lines.append(f"{moment:.6e} " + " ".join("1s" if state[bit] else "0s" for bit in range(width)))
    return "\n".join(lines) + "\n"


def run_spice(folder, name, deck):
    ngspice = tool("ngspice")
    (folder / ".spiceinit").write_text(INIT)
    (folder / f"{name}.sp").write_text(deck)
    with slot():
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = COSIM_FAILURE.search(log)
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}"
                         f"{': ' + bad.group(0).strip() if bad else ''} (see {folder / (name + '.log')})")
    return log


def compile_cosim(folder, top, files):
    target = folder / f"{top}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(target), "-s", top, *map(str, files)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return target.name


def cosim_order(folder):
    """A counter on input bit 0 and an echo of input bits 18 to 27, read back through d_cosim."""
    outcome = Outcome("cosim_order")
    vvp = compile_cosim(folder, "bit_order", [RTL / "cosim" / "bit_order.sv"])
    steps, events = 60, {}
    for step in range(steps):
        word = (step % 2) | (((step // 4 * 37 + 5) & 0x3FF) << 18)
        events[step * 10e-9] = {bit: (word >> bit) & 1 for bit in range(INPUTS)}
    (folder / "order_stimulus.txt").write_text(stimulus_lines(events, INPUTS))
    bridges = "\n".join(f"abridge{bit} [o{bit}] [v{bit}] dac" for bit in range(OUTPUTS))
    run_spice(folder, "cosim_order", f"""* d_cosim port and bit order check
asource [{" ".join(f"i{bit}" for bit in range(INPUTS))}] stimulus
.model stimulus d_source(input_file="order_stimulus.txt")
acosim [{vector_nodes("i", INPUTS)}] [{vector_nodes("o", OUTPUTS)}] counter
.model counter d_cosim simulation="ivlng" sim_args=["{vvp}"]
{bridges}
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.control
tran 0.1n {steps * 10}n
wrdata cosim_order.txt {" ".join(f"v(v{bit})" for bit in range(OUTPUTS))}
quit
.endc
.end
""")
    time_axis, *levels = measure.read_wrdata(folder / "cosim_order.txt", OUTPUTS)
    wrong = 0
    for step in range(2, steps - 1):
        row = int(sum(int(level[min(len(level) - 1, int(np.searchsorted(time_axis, step * 10e-9 + 5e-9)))] > 0.5) << bit
                      for bit, level in enumerate(levels)))
        expected = ((step + 1) // 2) | (((step // 4 * 37 + 5) & 0x3FF) << 16)
        wrong += row != expected
    outcome.add("bit_order", wrong == 0, f"{steps - 3 - wrong} of {steps - 3} samples match the counter and the echo")
    return outcome


def cosim_readout(folder):
    """One cold readout pair through d_cosim, TAP from an oscillator that follows slope bit 3."""
    outcome = Outcome("cosim_readout")
    files = [RTL / name for name in SOURCES + SIMULATION_MODELS] + [RTL / "cosim" / "pll_logic_cosim.sv"]
    vvp = compile_cosim(folder, "pll_logic_cosim", files)
    constant = {INPUT_BITS["preset_slope"] + bit: (5 >> bit) & 1 for bit in range(4)}
    constant.update({INPUT_BITS["preset_capsel"] + bit: 1 for bit in range(2)})
    constant.update({INPUT_BITS["preset_tail"] + bit: (4 >> bit) & 1 for bit in range(3)})
    events = {}

    def put(moment, **fields):
        bits = events.setdefault(round(moment, 13), {})
        for field, value in fields.items():
            width = {"reg_addr": 4, "reg_wdata": 8}.get(field, 1)
            bits.update({INPUT_BITS[field] + bit: (value >> bit) & 1 for bit in range(width)})

    # reset, power, then the cold readout command once the search is over
    command_s, read_s, stop_s = 80e-6, 2.2e-3, 2.22e-3
    put(0.0, rst_n=1)
    put(4e-9, rst_n=0)
    put(60e-9, rst_n=1)
    put(100e-9, pgood=1)
    put(command_s, reg_addr=0, reg_wdata=0x02, reg_we=1)
    put(command_s + 20e-9, reg_wdata=0, reg_we=0)

    # read both counts and the status
    moment, reads = read_s, []
    for select in (0, 1):
        put(moment, reg_addr=9, reg_wdata=select, reg_we=1)
        put(moment + 40e-9, reg_we=0)
        moment += 100e-9
        for address in (0xA, 0xB, 0xC):
            put(moment, reg_addr=address)
            reads.append((f"select{select}_byte{address - 0xA}", moment + 50e-9))
            moment += 100e-9
    put(moment, reg_addr=5)
    reads.append(("status", moment + 50e-9))
    (folder / "readout_stimulus.txt").write_text(stimulus_lines(events, INPUTS, constant))

    slope_bit = OUTPUT_BITS["slope"] + 3
    inputs = " ".join("ref" if bit == 0 else "tap" if bit == 1 else f"s{bit}" for bit in reversed(range(INPUTS)))
    bridges = "\n".join(f"ar{bit} [o{bit}] [r{bit}] dac" for bit in range(8))
    measures = "\n".join(f"meas tran {name}_{bit} find v(r{bit}) at={at:.9e}" for name, at in reads for bit in range(8))
    log = run_spice(folder, "cosim_readout", f"""* cold readout pair of the calibration logic through d_cosim
vzero zero 0 0
aref %v(zero) ref reference
.model reference d_osc(cntl_array=[-1 1] freq_array=[125e6 125e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aslope [o{slope_bit}] [slope3] dac
atap %v(slope3) tap tapsource
.model tapsource d_osc(cntl_array=[0 1] freq_array=[{READOUT_LOW_HZ / 64:.6e} {READOUT_HIGH_HZ / 64:.6e}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
asource [{" ".join(f"s{bit}" for bit in range(INPUTS))}] stimulus
.model stimulus d_source(input_file="readout_stimulus.txt")
acosim [{inputs}] [{vector_nodes("o", OUTPUTS)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
{bridges}
ahold [o{OUTPUT_BITS["hold"]}] [hold] dac
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.control
tran 1n {stop_s:.6e} 0 10n
{measures}
meas tran hold_during find v(hold) at={command_s + 2e-6:.6e}
meas tran hold_after find v(hold) at={read_s:.6e}
quit
.endc
.end
""")
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M))
    names = [f"{name}_{bit}" for name, _ in reads for bit in range(8)] + ["hold_during", "hold_after"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"cosim_readout: measures {missing[:4]} did not report")

    def byte(name):
        return sum((float(found[f"{name}_{bit}"]) > 0.5) << bit for bit in range(8))

    status = byte("status")
    outcome.add("hold", float(found["hold_during"]) > 0.5 and float(found["hold_after"]) < 0.5,
                f"hold {found['hold_during']} during the readout, {found['hold_after']} after it")
    outcome.add("readout_done", bool(status & 0x40), f"status {status:08b}")
    for select, frequency in enumerate((READOUT_LOW_HZ, READOUT_HIGH_HZ)):
        count = sum(byte(f"select{select}_byte{index}") << (8 * index) for index in range(3))
        expected = measure.readout_count(frequency)
        outcome.add(f"count_code{15 * select}", abs(count - expected) <= 1,
                    f"{count} through d_cosim, measure.readout_count {expected} at {frequency / 1e9:.3f} GHz")
    return outcome


def report_case(outcome, seconds):
    state = "pass" if outcome.failures == 0 else "fail"
    print(f"case {outcome.name} {state}: {len(outcome.checks)} checks, {outcome.failures} failed, "
          f"{outcome.cycles} logic cycles, {seconds:.1f} s", flush=True)
    for check, passed, detail in outcome.checks:
        if not passed or os.environ.get("LOGIC_VERBOSE"):
            print(f"    {check} {'pass' if passed else 'FAIL'}: {detail}", flush=True)


def run(folder, cases, patterns, cosim=True):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    progress(f"compiling rtl/ with {tool('iverilog')} into {folder}")
    built = compile_benches(folder)
    failures, cycles = 0, 0

    # trim rule against measure.trim
    stored = stored_trim_cases()
    if stored != trim_cases():
        outcome = Outcome("trim_rule")
        outcome.add("case_file", False, f"{TRIM_CASES} no longer matches measure.trim; rewrite it with --write-cases")
        report_case(outcome, 0.0)
        failures += outcome.failures
    clock = time.monotonic()
    outcome = read_case("trim_rule", simulate(built["trim_rule_tb"], [f"+vectors={TRIM_CASES}"], folder, "trim_rule"))
    report_case(outcome, time.monotonic() - clock)
    failures += outcome.failures

    # system cases around the analog model
    for name in cases:
        clock = time.monotonic()
        progress(f"case {name}")
        outcome = read_case(name, simulate(built["pll_logic_tb"], [f"+case={name}"], folder, name))
        report_case(outcome, time.monotonic() - clock)
        failures += outcome.failures
        cycles += outcome.cycles

    # the wrapper through ngspice d_cosim
    for name, bench in (("cosim_order", cosim_order), ("cosim_readout", cosim_readout)) if cosim else ():
        clock = time.monotonic()
        progress(f"case {name} (ngspice d_cosim)")
        outcome = bench(folder)
        report_case(outcome, time.monotonic() - clock)
        failures += outcome.failures

    # reset test
    clock = time.monotonic()
    lines = simulate(built["reset_tb"], [f"+patterns={patterns}"], folder, "reset")
    outcome = read_case("reset", lines)
    if "reset_unknowns" not in outcome.figures:
        raise BenchError("the reset test printed no reset_unknowns")
    unknowns = outcome.figures["reset_unknowns"]
    outcome.add("reset_unknowns", unknowns == 0, f"{unknowns} unknown output bits over {outcome.figures.get('samples', 0)} "
                f"samples of {outcome.figures.get('patterns', 0)} input patterns")
    report_case(outcome, time.monotonic() - clock)
    failures += sum(not passed for check, passed, _ in outcome.checks if check != "reset_unknowns")

    print(f"logic_cycles = {cycles}")
    print(f"wall_seconds = {time.monotonic() - started:.1f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.3f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.logic", description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="work folder for the builds and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--quick", action="store_true", help="a short subset of the cases")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--patterns", type=int, default=8, help="random input patterns of the reset test")
    parser.add_argument("--no-cosim", action="store_true", help="skip the ngspice d_cosim cases")
    parser.add_argument("--write-cases", action="store_true", help="rewrite the trim case file from measure.trim")
    arguments = parser.parse_args(argv)

    if arguments.write_cases:
        rows = write_trim_cases()
        print(f"wrote {len(rows)} trim cases to {TRIM_CASES}")
        return 0
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    cases = arguments.case or (QUICK_CASES if arguments.quick else CASES)
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        print(f"error: unknown cases {unknown}", file=sys.stderr)
        return 2
    try:
        run(Path(folder).resolve(), cases, arguments.patterns, cosim=not (arguments.no_cosim or arguments.quick or arguments.case))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
