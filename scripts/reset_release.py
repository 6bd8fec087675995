#!/usr/bin/env python3
"""Reset release of the unsynchronised registers"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["sync2.sv", "tap_counter.sv", "lock_detect.sv", "trim_rule.sv", "edge_delay.sv", "pll_logic.sv"]
TOP = "pll_logic"
RESET = "rst_n"

# The logic's own clock divider and reset synchroniser also take rst_n directly. Their removal is timed
# against ref_clk and clk, so they are left to the flow's timing checks.
TIMED = ("clk", "reset_first", "reset_n")

# instances whose registers take rst_n without a synchroniser
INSTANCES = ("counter", "detector")

# registers that sample the detector's outputs directly, with the port each one samples
SAMPLES = {"detector.up_sample": "up", "detector.dn_sample": "dn",
           "detector.tap_up_sample": "up", "detector.tap_dn_sample": "dn"}

# The delay cells only shape the sample clocks, so they stay black boxes with free outputs.
CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
CELLS = f"(* blackbox *)\nmodule {CELL} (input A, output X);\nendmodule\n"

ASYNC_FLOPS = {"$adff", "$aldff"}
OTHER_STATE = {"$dff", "$dffe", "$adffe", "$aldffe", "$dffsr", "$dffsre", "$sdff", "$sdffe", "$sdffce", "$dlatch",
               "$adlatch", "$dlatchsr", "$ff", "$mem", "$mem_v2"}
PASS_THROUGH = {"$buf": False, "$pos": False, "$not": True}
PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"
MARK = "reset_release check"


class CheckError(RuntimeError):
    """A check that could not run to a decision."""


@dataclass
class Register:
    name: str
    kind: str
    source: str
    q: list
    d: list
    reset: list        # reset value of each bit, '0' or '1', or None without an asynchronous reset
    trigger: object    # the reset's net bit and whether it is active high


@dataclass
class Verdict:
    name: str
    outcome: str       # proved, sample, timed or failed
    detail: str


def progress(text):
    print(text, flush=True)


def run_yosys(script, folder, label):
    """Run a Yosys script in the folder and return its log. Raises when Yosys is missing or fails."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise CheckError("yosys is not on the path")
    path = folder / f"{label}.ys"
    path.write_text(script)
    done = subprocess.run([yosys, "-s", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-12:])
        raise CheckError(f"yosys {label} failed (exit code {done.returncode}):\n{tail}")
    return log


def elaborate(rtl, folder):
    """The flattened top module after proc, as Yosys JSON. The netlist is kept as RTLIL for the proofs."""
    (folder / "cells.sv").write_text(CELLS)
    files = [folder / "cells.sv"] + [Path(rtl).resolve() / name for name in SOURCES]
    for path in files:
        if not path.is_file():
            raise CheckError(f"missing source {path}")
        if re.search(r"\s", str(path)):
            raise CheckError(f"a source path holds white space: {path}")

    # Rename only the private wires, so that every net can be named in a proof and the register cells keep
    # the names that the front end gives them.
    script = "\n".join([f"read_slang {' '.join(str(path) for path in files)} --top {TOP}", f"hierarchy -top {TOP}",
                        "proc", "flatten", "rename -enumerate w:*", "write_json netlist.json",
                        "write_rtlil netlist.il", ""])
    run_yosys(script, folder, "elaborate")
    try:
        return json.loads((folder / "netlist.json").read_text())["modules"][TOP]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"no netlist of {TOP}: {error}") from None


def bit_names(module):
    """Each net bit's name as Yosys can parse it, public names first."""
    found = {}
    for wire, net in module["netnames"].items():
        if re.search(r"[\s\[\]{}]", wire) or net.get("offset", 0) or net.get("upto", 0):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                found.setdefault(bit, []).append(wire if len(net["bits"]) == 1 else f"{wire}[{index}]")
    enumerated = re.compile(r"_\d+_(\[\d+\])?")
    return {bit: sorted(names, key=lambda name: bool(enumerated.fullmatch(name)))[0] for bit, names in found.items()}


def parameter_bits(value, width):
    """A Yosys JSON parameter as bits, least significant first."""
    text = str(value)
    if not re.fullmatch(r"[01]+", text) or len(text) < width:
        raise CheckError(f"unreadable parameter {value!r}")
    return list(reversed(text[-width:]))


def registers(module):
    """Every state element of the module."""
    found = []
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in ASYNC_FLOPS and kind not in OTHER_STATE:
            continue
        connections, parameters = cell["connections"], cell["parameters"]
        name = cell_name.removeprefix("$driver$")
        source = Path(cell.get("attributes", {}).get("src", "?")).name
        if kind in OTHER_STATE:
            found.append(Register(name, kind, source, connections.get("Q", []), connections.get("D", []), None, None))
            continue
        width = len(connections["Q"])
        if kind == "$adff":
            reset = parameter_bits(parameters["ARST_VALUE"], width)
            trigger = (connections["ARST"][0], int(str(parameters["ARST_POLARITY"]), 2) == 1)
        else:
            reset = [str(bit) for bit in connections["AD"]]
            trigger = (connections["ALOAD"][0], int(str(parameters["ALOAD_POLARITY"]), 2) == 1)
        if any(bit not in ("0", "1") for bit in reset):
            reset = None
        found.append(Register(name, kind, source, connections["Q"], connections["D"], reset, trigger))
    return found


def drivers(module):
    found = {}
    for cell in module["cells"].values():
        for port, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for index, bit in enumerate(cell["connections"][port]):
                    found[bit] = (cell, index)
    return found


def trace(module, bit, driven=None):
    """The net that a bit is copied from through buffers and inverters, and whether it is inverted."""
    driven = driven if driven is not None else drivers(module)
    inverted = False
    for _ in range(len(module["cells"]) + 1):
        cell, index = driven.get(bit, (None, 0))
        if cell is None or cell["type"] not in PASS_THROUGH:
            return bit, inverted
        if len(cell["connections"]["A"]) != len(cell["connections"]["Y"]):
            return bit, inverted
        inverted ^= PASS_THROUGH[cell["type"]]
        bit = cell["connections"]["A"][index]
    raise CheckError("a loop of buffers")


def port_bits(module, name):
    try:
        return module["ports"][name]["bits"]
    except KeyError:
        raise CheckError(f"{TOP} has no port {name}") from None


def released_by_reset(module, found):
    """The registers whose asynchronous reset is rst_n itself, asserted low, through buffers only."""
    driven = drivers(module)
    reset_bit = port_bits(module, RESET)[0]
    chosen = []
    for register in found:
        if register.trigger is None:
            continue
        bit, active_high = register.trigger
        source, inverted = trace(module, bit, driven)
        if source == reset_bit:
            if active_high != inverted:
                raise CheckError(f"{register.name} is reset while {RESET} is high")
            chosen.append(register)
    return chosen


def proof_script(module, found, goals):
    """One sat call for each goal, with every register at its reset value and every input free.

    Deleting the state elements and the delay cells leaves their outputs undriven, so each proof sees only
    the logic between the registers. Registers with no reset value stay free, which can only make a proof
    harder."""
    names = bit_names(module)

    def name(bit):
        if bit not in names:
            raise CheckError(f"net bit {bit} has no name that Yosys can parse")
        return names[bit]

    settings = []
    for register in found:
        if register.reset is not None:
            settings += [f"-set {name(bit)} 1'{value}" for bit, value in zip(register.q, register.reset)]
    kinds = sorted(ASYNC_FLOPS | OTHER_STATE)
    lines = ["read_rtlil netlist.il", f"delete {' '.join(f't:{kind}' for kind in kinds)} t:{CELL}"]
    for register in goals:
        proofs = [f"-prove {name(bit)} 1'{value}" for bit, value in zip(register.d, register.reset)
                  if isinstance(bit, int)]
        lines += [f"log {MARK} {register.name}", f"sat {' '.join(proofs)} {' '.join(settings)} -show-inputs"]
    return "\n".join(lines) + "\n"


def proof_outcomes(log, goals):
    """Each goal's outcome from the proof log: True, False, or a CheckError when any is undecided."""
    sections = re.split(rf"^{re.escape(MARK)} (\S+)$", log, flags=re.M)
    found = {sections[index]: sections[index + 1] for index in range(1, len(sections) - 1, 2)}
    outcomes = {}
    for register in goals:
        text = found.get(register.name)
        if text is None:
            raise CheckError(f"the proof log holds no result for {register.name}")
        proved, disproved = text.count(PROVED), text.count(DISPROVED)
        if proved + disproved != 1:
            raise CheckError(f"the proof of {register.name} is undecided")
        outcomes[register.name] = proved == 1
    return outcomes


def constant_outcome(register):
    """True or False when every bit of D is a constant, else None."""
    if all(isinstance(bit, str) for bit in register.d):
        return [str(bit) for bit in register.d] == register.reset
    return None


def check(rtl=RTL, folder=None, samples=None, timed=TIMED, instances=INSTANCES):
    """A verdict for every register that rst_n releases without a synchroniser."""
    samples = SAMPLES if samples is None else samples
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="reset_release_") as scratch:
            return check(rtl, scratch, samples, timed, instances)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    module = elaborate(rtl, folder)
    found = registers(module)
    released = released_by_reset(module, found)
    names = {register.name for register in released}
    progress(f"{len(found)} registers, {len(released)} of them released by {RESET} directly")

    # every register of the named instances must be among them
    for register in found:
        if register.name.split(".")[0] in instances and register.name not in names:
            raise CheckError(f"{register.name} ({register.kind}) is not reset by {RESET}")
    for name in (*samples, *timed):
        if name not in names:
            raise CheckError(f"{name} is listed but is no register released by {RESET}")
    unlisted = [name for name in names if name.split(".")[0] not in instances and name not in timed]
    if unlisted:
        raise CheckError(f"{', '.join(sorted(unlisted))} take {RESET} directly outside the checked instances")

    verdicts, goals = [], []
    driven = drivers(module)
    for register in sorted(released, key=lambda register: register.name):
        if register.name in timed:
            verdicts.append(Verdict(register.name, "timed", "removal timed by the flow"))
        elif register.name in samples:
            port = samples[register.name]
            sources = [trace(module, bit, driven) for bit in register.d]
            if sources == [(bit, False) for bit in port_bits(module, port)]:
                verdicts.append(Verdict(register.name, "sample", f"D is the port {port}"))
            else:
                verdicts.append(Verdict(register.name, "failed", f"listed as a sample of {port}, but D is not {port}"))
        elif register.reset is None:
            verdicts.append(Verdict(register.name, "failed", "no constant reset value"))
        elif (outcome := constant_outcome(register)) is not None:
            verdicts.append(Verdict(register.name, "proved" if outcome else "failed",
                                    "D is a constant" + ("" if outcome else " other than the reset value")))
        else:
            goals.append(register)

    if goals:
        log = run_yosys(proof_script(module, found, goals), folder, "prove")
        outcomes = proof_outcomes(log, goals)
        for register in goals:
            value = f"{len(register.reset)}'b{''.join(reversed(register.reset))}"
            if outcomes[register.name]:
                detail = f"D = {value}, the reset value, with every register at reset"
            else:
                detail = f"D can differ from the reset value {value}; see the counterexample in {folder / 'prove.log'}"
            verdicts.append(Verdict(register.name, "proved" if outcomes[register.name] else "failed", detail))
    return sorted(verdicts, key=lambda verdict: verdict.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the RTL sources")
    parser.add_argument("--work", type=Path, help="folder for the netlist and Yosys logs (default: a temporary one)")
    options = parser.parse_args()
    try:
        verdicts = check(options.rtl, options.work)
    except CheckError as error:
        print(f"reset_release: {error}", file=sys.stderr)
        return 1
    for verdict in verdicts:
        progress(f"{verdict.outcome:7} {verdict.name:32} {verdict.detail}")
    failed = [verdict.name for verdict in verdicts if verdict.outcome == "failed"]
    progress(f"reset_release: {len(verdicts) - len(failed)} of {len(verdicts)} registers hold at release"
             + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
