"""sinc2 decimator bench in Icarus"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np

from model.loop import ideal_bitstream
from model.sinc2 import DECIMATION, ModelError, code
from cpu_time import own_seconds  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "sinc2.sv")
TESTBENCHES = os.path.join(ROOT, "benches", "decimator")

START_CLOCK = 64
FIRST_READY = START_CLOCK + 2 * DECIMATION
CODES = 3
RESET_CODES = 2

STREAMS = ["mu_0.15", "mu_0.3", "mu_0.5", "mu_0.62", "mu_0.85", "ones", "zeros"]

# EN rising, in ns after a CLK rising edge (CLK falls at 1000 ns, BS moves at 20 ns)
PHASES_NS = [-0.001, 0.001, 20.0, 500.0, 999.999, 1000.001, 1500.0]

RESET_STREAM = "mu_0.3"


class BenchError(Exception):
    pass


def stream(name, clocks):
    """Bits of clocks 1 to clocks, at index 1 onwards (index 0 is unused)."""
    if name == "ones":
        bits = np.ones(clocks, dtype=np.int64)
    elif name == "zeros":
        bits = np.zeros(clocks, dtype=np.int64)
    elif name.startswith("mu_"):
        bits = ideal_bitstream(float(name[3:]), clocks)
    else:
        raise BenchError(f"unknown stream {name}")
    return np.concatenate([[0], bits])


def reference(bits, count):
    """Clocks and codes of the first count READY pulses after EN.

    The first code is the sinc2 of bits 64 to 5063, whose oldest bit has
    weight zero, and each later one ends 2500 clocks after the one before.
    """
    expected = []
    for index in range(count):
        ready = FIRST_READY + index * DECIMATION
        if len(bits) < ready:
            raise BenchError(f"{len(bits) - 1} bits end before the code at clock {ready}")
        expected.append((ready, code(bits[START_CLOCK:ready])))
    return expected


def write_case(folder, name, bits, expected):
    """Write a stimulus file and a reference file, and return their paths."""
    bits_path = os.path.join(folder, f"{name}.bits")
    expected_path = os.path.join(folder, f"{name}.expected")
    with open(bits_path, "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in bits[1:]))
    with open(expected_path, "w") as handle:
        handle.write("".join(f"{clock} {value}\n" for clock, value in expected))
    return bits_path, expected_path


def parse_figures(text, names):
    """Integer figures printed once each as 'name = N'."""
    for line in text.splitlines():
        if line.startswith("error") or "ERROR" in line or "syntax error" in line:
            raise BenchError(f"the simulation reported: {line.strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, expected once")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} = {found[0]} is not a count")
        figures[name] = int(found[0])
    return figures


def check_run(figures, expected_codes):
    """Failures of one run, including codes that were never compared."""
    missing = expected_codes - figures["codes_checked"]
    if missing < 0:
        raise BenchError(f"{figures['codes_checked']} codes checked, only {expected_codes} expected")
    return figures["failures"] + missing


def run_tool(command, folder):
    """Run a tool in the folder and return its output; a failure raises."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{output}")
    return output


def compile_testbench(folder, top):
    """Compile one testbench with the RTL."""
    source = os.path.join(TESTBENCHES, f"{top}.sv")
    for path in (source, RTL):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    program = os.path.join(folder, f"{top}.vvp")
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", TESTBENCHES, "-s", top, "-o", program, source, RTL], folder)
    return program


def run_case(folder, program, name, bits_path, expected_path, expected_count, phase):
    """One stream with EN rising at one phase; returns failures and codes checked."""
    output = run_tool(["vvp", "-n", program, f"+bits={bits_path}",
                       f"+expected={expected_path}", f"+en_phase={phase}"], folder)
    with open(os.path.join(folder, f"{name}_phase_{phase}.log"), "w") as handle:
        handle.write(output)
    figures = parse_figures(output, ["codes_checked", "failures"])
    return check_run(figures, expected_count), figures["codes_checked"]


def run_function(folder):
    """Every stream at every EN phase against the model; returns failures and codes."""
    program = compile_testbench(folder, "sinc2_tb")
    clocks = FIRST_READY + (CODES - 1) * DECIMATION + 2
    failures = 0
    checked = 0
    for name in STREAMS:
        bits = stream(name, clocks)
        expected = reference(bits, CODES)
        bits_path, expected_path = write_case(folder, name, bits, expected)
        for phase in PHASES_NS:
            case_failures, case_checked = run_case(folder, program, name, bits_path, expected_path,
                                                   len(expected), phase)
            print(f"{name}, EN {phase} ns after CLK rises: {case_checked} codes, "
                  f"{case_failures} failures", flush=True)
            failures += case_failures
            checked += case_checked
    return failures, checked


def run_reset(folder):
    """Power-up, EN cut short and EN again; returns unknown outputs, failures and codes."""
    program = compile_testbench(folder, "reset_tb")
    clocks = FIRST_READY + (RESET_CODES - 1) * DECIMATION + 2
    bits = stream(RESET_STREAM, clocks)
    expected = reference(bits, RESET_CODES)
    bits_path, expected_path = write_case(folder, "reset", bits, expected)
    output = run_tool(["vvp", "-n", program, f"+bits={bits_path}", f"+expected={expected_path}"], folder)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(output)
    figures = parse_figures(output, ["codes_checked", "unknown_outputs", "failures"])
    failures = check_run(figures, 2 * len(expected))
    print(f"reset: {figures['codes_checked']} codes, {figures['unknown_outputs']} unknown output bits, "
          f"{failures} failures", flush=True)
    return figures["unknown_outputs"], failures, figures["codes_checked"]


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    try:
        failures, checked = run_function(folder)
        unknown, reset_failures, reset_checked = run_reset(folder)
    except (BenchError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"codes_checked = {checked + reset_checked}")
    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    code = main(sys.argv)

    # CPU time of the bench and its tools, for the sign-off's list of long simulations
    print(f"decimator: {own_seconds():.1f} CPU seconds in all, its tools included")
    sys.exit(code)
