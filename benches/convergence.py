"""Converter option convergence"""

import argparse
import glob
import json
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

WAVES = ["clk", "bs", "a", "b", "d", "db", "decision"]


def dac_edges(time, clock, dac, threshold):
    """Delay of the D crossing after each CLK rising edge, and its direction.

    A clock in which D does not move gives nan and direction 0. Two crossings
    within one clock mean a glitch on D, which fails.
    """
    clock_rises = bitstream.rising_edges(time, clock, threshold)
    if len(clock_rises) < 2:
        raise MeasurementError("fewer than two CLK rising edges")
    period = float(np.median(np.diff(clock_rises)))
    ups = bitstream.rising_edges(time, dac, threshold)
    downs = bitstream.falling_edges(time, dac, threshold)
    delays = np.full(len(clock_rises), np.nan)
    directions = np.zeros(len(clock_rises), dtype=int)
    for index, start in enumerate(clock_rises):
        stop = clock_rises[index + 1] if index + 1 < len(clock_rises) else start + period
        up = ups[(ups >= start) & (ups < stop)]
        down = downs[(downs >= start) & (downs < stop)]
        if len(up) + len(down) > 1:
            raise MeasurementError(f"D crosses {len(up) + len(down)} times in the clock at {start:.4g} s")
        if len(up):
            delays[index], directions[index] = up[0] - start, 1
        elif len(down):
            delays[index], directions[index] = down[0] - start, -1
    return clock_rises, delays, directions


def run_figures(directory, vdd, clocks=400, taps=200):
    """Bits, D edges, retiming misses and sinc2 average of one converter run."""
    waves = bitstream.read_columns(os.path.join(directory, "bitstream.dat"), WAVES)
    threshold = vdd / 2
    edges, bits = bitstream.sample_bits(waves["time"], waves["clk"], waves["bs"], threshold)
    if len(bits) < clocks:
        raise MeasurementError(f"{directory}: {len(bits)} bits, the comparison needs {clocks}")
    misses = bitstream.check_dac_states(waves["time"], edges[-clocks:], bits[-clocks:],
                                        waves["d"], waves["db"], waves["decision"], threshold)
    clock_rises, delays, directions = dac_edges(waves["time"], waves["clk"], waves["d"], threshold)
    return {
        "bits": [int(bit) for bit in bits],
        "clock_rises": clock_rises,
        "delays": delays,
        "directions": directions,
        "misses": misses,
        "average": bitstream.sinc2_average(bits[-clocks:], taps),
    }


def compare(reference, finer, bits=30, edge_tolerance=0.1e-9, average_tolerance=2e-4):
    """Judge a run against one with halved tolerances.

    The first bits must agree, D must cross in the same direction within the
    edge tolerance in each of those clocks, and the sinc2 averages must agree
    within the average tolerance.
    """
    if len(reference["bits"]) < bits or len(finer["bits"]) < bits:
        raise MeasurementError(f"a run has fewer than {bits} bits")
    first = np.array(reference["bits"][:bits])
    second = np.array(finer["bits"][:bits])
    parted = np.nonzero(first != second)[0]
    common = min(len(reference["bits"]), len(finer["bits"]))
    later = np.nonzero(np.array(reference["bits"][:common]) != np.array(finer["bits"][:common]))[0]

    # D edges in the clocks that hold the first bits
    count = min(len(reference["delays"]), len(finer["delays"]))
    if count < bits:
        raise MeasurementError(f"a run has fewer than {bits} clocks")
    if np.max(np.abs(reference["clock_rises"][:bits] - finer["clock_rises"][:bits])) > edge_tolerance:
        raise MeasurementError("the two runs have different clocks")
    same_direction = reference["directions"][:bits] == finer["directions"][:bits]
    moving = reference["directions"][:bits] != 0
    shift = np.abs(reference["delays"][:bits] - finer["delays"][:bits])
    edge_shift = float(np.max(shift[moving & same_direction])) if np.any(moving & same_direction) else 0.0

    difference = abs(reference["average"] - finer["average"])
    agree = (len(parted) == 0 and bool(np.all(same_direction)) and edge_shift <= edge_tolerance
             and difference <= average_tolerance and reference["misses"] == 0 and finer["misses"] == 0)
    return {
        "bits_compared": bits,
        "first_bits_agree": len(parted) == 0,
        "bits_agree_up_to": int(later[0]) if len(later) else int(common),
        "edge_directions_agree": bool(np.all(same_direction)),
        "edge_shift_ns": 1e9 * edge_shift,
        "average": reference["average"],
        "average_finer": finer["average"],
        "average_difference": difference,
        "misses": reference["misses"],
        "misses_finer": finer["misses"],
        "converged": bool(agree),
    }


def rise_fall(figures):
    """Mean D delay after CLK of rising and of falling edges, in ns."""
    delays, directions = figures["delays"], figures["directions"]
    rise = delays[directions == 1]
    fall = delays[directions == -1]
    if len(rise) == 0 or len(fall) == 0:
        raise MeasurementError("D never rises or never falls")
    return 1e9 * float(np.mean(rise)), 1e9 * float(np.mean(fall))


def halve_tolerances(text):
    """Deck text with every tolerance option (chgtol, trtol, reltol, ...) halved."""
    found = []

    def halve(match):
        found.append(match.group(1))
        return f"{match.group(1)}={float(match.group(2)) / 2:g}"

    lines = []
    for line in text.split("\n"):
        if line.lower().startswith(".option"):
            line = re.sub(r"\b(\w*tol)=([0-9.eE+-]+)", halve, line)
        lines.append(line)
    if not found:
        raise MeasurementError("the deck sets no tolerance option to halve")
    return "\n".join(lines), found


def simulator_environment(folder):
    """Environment in which ngspice starts as signoff starts it.

    signoff gives ngspice a start-up file of its own (for SKY130 the HSPICE
    compatibility mode), in the spice folder of its output. A deck run without
    it takes other time steps, so the halved deck must run with it too.
    """
    init = os.path.abspath(os.path.join(folder, "spice"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise MeasurementError(f"{init}: signoff wrote no .spiceinit for ngspice")
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = init
    return environment


def run_point(corner, temp, out, polls=600):
    """Run the modulator bench at one point and, beside it, the same deck with
    halved tolerances, started as soon as signoff has written the deck."""
    folder = os.path.join(out, f"{corner}_{temp}")
    print(f"convergence: modulator at {corner}, {temp} C", flush=True)
    start = children_cpu()
    reference_log = open(folder + ".log", "w")
    reference_run = subprocess.Popen(
        ["signoff", "sim", "signoff/sorbit.toml", "modulator", "--corner", corner,
         "--at", f"temp={temp}", "-j", "1", "--out", folder],
        stdout=reference_log, stderr=subprocess.STDOUT)

    # wait for the deck, a poll a second
    decks = []
    for _ in range(polls):
        decks = glob.glob(os.path.join(folder, "spec", "modulator", "*", "run.sp"))
        if decks or reference_run.poll() is not None:
            break
        time.sleep(1)
    if len(decks) != 1:
        reference_run.wait()
        raise MeasurementError(f"{folder}: expected one modulator deck, found {len(decks)}")
    reference = os.path.dirname(decks[0])

    finer = folder + "_finer"
    os.makedirs(finer, exist_ok=True)
    text = open(decks[0]).read().replace(".include cells.spice",
                                         f".include {os.path.abspath(reference)}/cells.spice")
    text, names = halve_tolerances(text)
    with open(os.path.join(finer, "run.sp"), "w") as handle:
        handle.write(text)
    print(f"convergence: the same deck with {', '.join(names)} halved", flush=True)
    finer_run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=finer, env=simulator_environment(folder),
                                 stdout=open(os.path.join(finer, "run.log"), "w"), stderr=subprocess.STDOUT)
    reference_run.wait()
    finer_code = finer_run.wait()
    cpu = children_cpu() - start
    if finer_code != 0:
        raise MeasurementError(f"{finer}: ngspice exited with {finer_code}")
    if not os.path.isfile(os.path.join(reference, "bitstream.dat")):
        raise MeasurementError(f"{reference}: the run wrote no bitstream")
    return reference, finer, names, cpu


def children_cpu():
    """CPU seconds of every finished child process, the simulators included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("point")
    point.add_argument("corner")
    point.add_argument("temp")
    point.add_argument("vdd", type=float)
    point.add_argument("--out", default="build/convergence")
    table = commands.add_parser("table")
    table.add_argument("output")
    table.add_argument("results", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "point":
            os.makedirs(args.out, exist_ok=True)
            reference, finer, names, cpu = run_point(args.corner, args.temp, args.out)
            first = run_figures(reference, args.vdd)
            second = run_figures(finer, args.vdd)
            result = compare(first, second)
            result.update({"corner": args.corner, "temp": args.temp, "halved": names,
                           "rise_fall_ns": rise_fall(first), "rise_fall_finer_ns": rise_fall(second),
                           "cpu_s": cpu})
            path = os.path.join(args.out, f"{args.corner}_{args.temp}.json")
            with open(path, "w") as handle:
                json.dump(result, handle, indent=1)
            for name, value in result.items():
                print(f"{name} = {value}", flush=True)
            return 0 if result["converged"] else 1
        write_table(args.output, [json.load(open(path)) for path in args.results])
        return 0
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1


def write_table(output, results):
    """Markdown table of the convergence points."""
    lines = [
        "# Converter option convergence",
        "",
        "Generated by benches/convergence.py, whose points and table `make convergence` runs. Each point runs the modulator",
        "bench with the options of benches/converter_options.inc, then the same deck with every",
        "tolerance option halved, and compares the first 30 bits, the D edge times in those",
        "clocks and the sinc2 average of the last 400 clocks.",
        "",
        "| Corner | Temperature (C) | Halved | First 30 bits agree | Bits agree up to | D edge shift (ns) "
        "| Average | Average, halved | Difference | Retiming misses | D rise / fall after CLK (ns) "
        "| CPU of both runs (min) | Converged |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        rise, fall = result["rise_fall_ns"]
        lines.append(
            f"| {result['corner']} | {result['temp']} | {', '.join(result['halved'])} "
            f"| {'yes' if result['first_bits_agree'] else 'no'} | {result['bits_agree_up_to']} "
            f"| {result['edge_shift_ns']:.3f} | {result['average']:.5f} | {result['average_finer']:.5f} "
            f"| {result['average_difference']:.1e} | {result['misses']} / {result['misses_finer']} "
            f"| {rise:.2f} / {fall:.2f} | {result['cpu_s'] / 60:.0f} "
            f"| {'yes' if result['converged'] else 'no'} |")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
