"""Bitstream measurements"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.loop import average_for_currents  # noqa: E402
from model import sinc2  # noqa: E402
from model.sinc2 import ModelError  # noqa: E402

# bridge impedance at the virtual grounds, Rp, Rn and Rdac in parallel
BRIDGE_CONDUCTANCE = 1 / 53.5e3


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors are given in order.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns: t, v1, t, v2, ...
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def falling_edges(time, clock, threshold):
    """Times at which the clock falls through the threshold, interpolated."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def rising_edges(time, signal, threshold):
    """Times at which a signal rises through the threshold, interpolated."""
    return falling_edges(time, -np.asarray(signal), -threshold)


def latest_decision(time, clock, decision, threshold, clocks):
    """Longest delay from a CLK rising edge to a change of the latched
    decision, over the last clocks, in ns. A decision taken late is one that
    the solver held near the latch's balance point. Each change is timed from
    the nearest rising edge, because a fast comparator, clocked from the
    buffered CLK, can decide before CLK itself crosses mid-supply."""
    rises = rising_edges(time, clock, threshold)
    if len(rises) < clocks + 1:
        raise MeasurementError(f"{len(rises)} rising clock edges, the check needs {clocks + 1}")
    start = rises[-clocks]
    changes = np.sort(np.concatenate([rising_edges(time, decision, threshold),
                                      falling_edges(time, decision, threshold)]))
    changes = changes[changes >= start]
    if len(changes) == 0:
        return 0.0
    following = np.searchsorted(rises, changes)
    before = rises[following - 1]
    after = rises[np.minimum(following, len(rises) - 1)]
    delay = np.where((after > changes) & (after - changes < changes - before), changes - after, changes - before)
    return 1e9 * float(np.max(delay))


def dac_glitches(time, clock, dac, threshold, clocks):
    """Clocks, of the last, in which D crosses mid-supply more than once. A
    retimed D moves once a clock at most, so a second crossing is a glitch of
    the flip-flop, which the sampling at CLK falling does not see."""
    rises = rising_edges(time, clock, threshold)
    if len(rises) < clocks + 1:
        raise MeasurementError(f"{len(rises)} rising clock edges, the check needs {clocks + 1}")
    crossings = np.sort(np.concatenate([rising_edges(time, dac, threshold),
                                        falling_edges(time, dac, threshold)]))
    windows = rises[-clocks - 1:]
    counts = np.diff(np.searchsorted(crossings, windows))
    return int(np.count_nonzero(counts > 1))


def edge_delays(time, clock, signal, threshold, clocks):
    """Earliest and latest crossing of a signal after the CLK rising edge
    before it, over the last clocks, in ns. The decimator samples BS on CLK
    falling, so these bound its input timing."""
    rises = rising_edges(time, clock, threshold)
    if len(rises) < clocks + 1:
        raise MeasurementError(f"{len(rises)} rising clock edges, the delay needs {clocks + 1}")
    crossings = np.sort(np.concatenate([rising_edges(time, signal, threshold),
                                        falling_edges(time, signal, threshold)]))
    crossings = crossings[crossings >= rises[-clocks - 1]]
    if len(crossings) == 0:
        raise MeasurementError("the signal never crosses mid-supply in the window")
    delays = crossings - rises[np.searchsorted(rises, crossings, side="right") - 1]
    return 1e9 * float(np.min(delays)), 1e9 * float(np.max(delays))


def sample_bits(time, clock, stream, threshold):
    """Sample the bitstream on every falling clock edge, as the decimator does."""
    edges = falling_edges(time, clock, threshold)
    if len(edges) == 0:
        raise MeasurementError("the clock never falls")
    levels = np.interp(edges, time, stream)
    unsettled = np.abs(levels - threshold) < 0.4 * threshold
    if np.any(unsettled):
        first = edges[np.nonzero(unsettled)[0][0]]
        raise MeasurementError(f"bitstream between levels at a sampling edge ({first:.4g} s)")
    return edges, (levels > threshold).astype(int)


def check_dac_states(time, edges, bits, dac, dac_bar, decision, threshold):
    """Count the sampling edges at which the retimed DAC state is not what the
    comparator decided: D equal to DB, D unlike the bitstream bit, or D unlike
    the comparator latch's decision of the same clock."""
    high = np.interp(edges, time, dac) > threshold
    low = np.interp(edges, time, dac_bar) > threshold
    latched = np.interp(edges, time, decision) > threshold
    faults = {
        "D and DB agree": high == low,
        "D differs from BS": high != (np.asarray(bits) == 1),
        "D differs from the latched decision": high != latched,
    }
    for name, where in faults.items():
        if np.any(where):
            print(f"{name} at {np.count_nonzero(where)} sampling edges, "
                  f"first at {edges[np.nonzero(where)[0][0]]:.4g} s", flush=True)
    return int(np.count_nonzero(np.logical_or.reduce(list(faults.values()))))


def sinc2_weights(n):
    """Taps of a sinc2 filter of n clocks: 1, 2, ..., n, ..., 2, 1 over 2n - 1 clocks."""
    try:
        return sinc2.weights(n)
    except ModelError as error:
        raise MeasurementError(str(error))


def sinc2_average(bits, n):
    """sinc2-weighted average of the last 2n - 1 bits, normalised by n squared."""
    try:
        return sinc2.average(bits, n)
    except ModelError as error:
        raise MeasurementError(str(error))


def ideal_average(difference_high, difference_low):
    """Bitstream average that balances the bridge, from replica currents.

    difference_high and difference_low are I(A) - I(B), the differential current
    that the bridge and DAC push into the virtual grounds with D = 1 and D = 0.
    A balanced loop has mu * high + (1 - mu) * low = 0.
    """
    if not (math.isfinite(difference_high) and math.isfinite(difference_low)):
        raise MeasurementError("a replica current is not finite")
    if difference_high <= 0 or difference_low >= 0:
        raise MeasurementError(
            f"replica currents have the wrong signs: D=1 gives {difference_high:.4g} A, "
            f"D=0 gives {difference_low:.4g} A")
    return difference_low / (difference_low - difference_high)


REPLICA_CURRENTS = ("a_high", "b_high", "a_low", "b_low")


def model_average(difference_high, difference_low, clocks, warmup, taps):
    """The loop model's sinc2 average for the replica currents of a run, over
    the same clocks as the run's own average."""
    try:
        return average_for_currents(difference_high, difference_low, BRIDGE_CONDUCTANCE,
                                    clocks=clocks, warmup=warmup, taps=taps)
    except ModelError as error:
        raise MeasurementError(f"the model gave no average: {error}")


def replica_circuit(bridge, includes=()):
    """Two replica bridges with their virtual grounds held at mid supply, one
    with D = 1 and one with D = 0, and an operating point that prints the
    currents into the held nodes."""
    lines = [f".include {os.path.abspath(path)}" for path in includes]
    lines += [
        "vsupply vdd 0 {vdd}",
        f"xreplica_high vdd 0 0 vdd 0 a_high b_high {bridge}",
        f"xreplica_low vdd 0 0 0 vdd a_low b_low {bridge}",
    ]
    lines += [f"v{name} {name} 0 {{vdd/2}}" for name in REPLICA_CURRENTS]
    lines += [".control", "set num_threads=1", "op"]
    for name in REPLICA_CURRENTS:
        lines += [f"let replica_{name} = i(v{name})", f'echo "replica_{name} = $&replica_{name}"']
    simulator_cpu = os.path.join(os.path.dirname(os.path.abspath(__file__)), "simulator_cpu.py")
    lines += [f"shell /usr/bin/python3 {simulator_cpu}"]
    return "\n".join(lines + [".endc"])


def replica_deck(run_deck, replica, cells):
    """An operating-point deck of the replica bridges at the corner of a bench run.

    It keeps the run deck's header (models, temperature, seed) and its closing
    parameter lines, and puts the cells and the replica circuit in place of the
    bench's own circuit, so the replicas see the same resistors and parameters
    without being carried through the transient.
    """
    lines = run_deck.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(starts) != 1:
        raise MeasurementError(f"the run deck has {len(starts)} lines that include its cells, expected one")
    closings = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not closings or closings[-1] < starts[0]:
        raise MeasurementError("the run deck has no control section after its cells")
    tail = [line for line in lines[closings[-1] + 1:] if line.strip()]
    if any(not line.lower().startswith((".param", ".end")) for line in tail):
        raise MeasurementError("the run deck ends in lines other than parameters")
    tail = [line for line in tail if line.lower().startswith(".param")]
    return "\n".join(lines[:starts[0]] + [f".include {cells}", replica] + tail + [".end", ""])


def printed_values(text, names):
    """Values that a deck printed once each as name = value."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"the deck printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {found[0]}")
    return values


def replica_currents(text):
    """The four replica currents that a replica deck printed."""
    values = printed_values(text, [f"replica_{name}" for name in REPLICA_CURRENTS])
    return {name: values[f"replica_{name}"] for name in REPLICA_CURRENTS}


def replica_differences(directory, bridge, includes=()):
    """Differential replica currents I(A) - I(B) with D = 1 and with D = 0.

    The replica deck is run at the operating point in a folder of its own,
    beside the bench run whose deck and cells it reuses.
    """
    run_deck = os.path.join(directory, "run.sp")
    for path in (run_deck, *includes):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
    folder = os.path.join(directory, "replica")
    os.makedirs(folder, exist_ok=True)
    deck = replica_deck(open(run_deck).read(), replica_circuit(bridge, includes),
                        os.path.abspath(os.path.join(directory, "cells.spice")))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^error", done.stdout + done.stderr):
        raise MeasurementError(f"the replica deck failed, see {folder}/run.log")
    currents = replica_currents(done.stdout)
    return currents["a_high"] - currents["b_high"], currents["a_low"] - currents["b_low"]


def virtual_ground_swing(time, clock, difference, threshold, clocks):
    """Peak of V(A) - V(B) over the last clocks, and its largest settled value.

    The settled value is sampled a quarter period after each falling clock
    edge, away from the DAC edge after CLK rises and the chopper edges at both
    clock edges. Both are returned in mV.
    """
    edges = falling_edges(time, clock, threshold)
    if len(edges) < clocks + 1:
        raise MeasurementError(f"{len(edges)} falling clock edges, the swing needs {clocks + 1}")
    period = float(np.median(np.diff(edges)))
    start = edges[-clocks] - period / 2
    stop = edges[-1] + period / 4
    if stop > time[-1]:
        raise MeasurementError("the run ends before the swing window does")
    inside = (time >= start) & (time <= stop)
    peak = float(np.max(np.abs(difference[inside])))
    samples = np.interp(edges[-clocks:] + period / 4, time, difference)
    settled = float(np.max(np.abs(samples)))
    return 1e3 * peak, 1e3 * settled


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bitstream_figures(directory, vdd, clocks, taps, bridge, includes=()):
    """Figures of a converter run: averages, error, virtual-ground swing and retiming misses."""
    waves = read_columns(os.path.join(directory, "bitstream.dat"), ["clk", "bs", "a", "b", "d", "db", "decision"])
    edges, bits = sample_bits(waves["time"], waves["clk"], waves["bs"], vdd / 2)
    print(f"{len(bits)} bits sampled on CLK falling", flush=True)
    if len(bits) < clocks:
        raise MeasurementError(f"{len(bits)} bits sampled, the run must give {clocks}")
    misses = check_dac_states(waves["time"], edges[-clocks:], bits[-clocks:],
                              waves["d"], waves["db"], waves["decision"], vdd / 2)
    average = sinc2_average(bits[len(bits) - clocks:], taps)
    high, low = replica_differences(directory, bridge, includes)
    ideal = ideal_average(high, low)
    modelled = model_average(high, low, clocks, len(bits) - clocks, taps)
    peak, settled = virtual_ground_swing(
        waves["time"], waves["clk"], waves["a"] - waves["b"], vdd / 2, clocks)
    decision = latest_decision(waves["time"], waves["clk"], waves["decision"], vdd / 2, clocks)
    glitches = dac_glitches(waves["time"], waves["clk"], waves["d"], vdd / 2, clocks)
    bs_earliest, bs_latest = edge_delays(waves["time"], waves["clk"], waves["bs"], vdd / 2, clocks)
    return {"average": average, "ideal": ideal, "error": abs(average - ideal),
            "model_average": modelled, "agreement": abs(average - modelled),
            "plain_average": float(np.mean(bits[len(bits) - clocks:])),
            "vg_peak_mv": peak, "vg_settled_mv": settled, "retiming_misses": misses,
            "decision_ns": decision, "dac_glitches": glitches,
            "bs_delay_min_ns": bs_earliest, "bs_delay_max_ns": bs_latest}


def main(argv, clocks=400, taps=200):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    if not argv:
        print("post: name the bridge cell of the replicas, then any file that defines it", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"post: supply voltage not given: {error}", file=sys.stderr)
        return 1
    try:
        figures = bitstream_figures(directory, vdd, clocks, taps, argv[0], argv[1:])
    except MeasurementError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name in ("average", "ideal", "error", "model_average", "agreement", "plain_average", "vg_peak_mv", "vg_settled_mv",
                 "retiming_misses", "decision_ns", "dac_glitches", "bs_delay_min_ns", "bs_delay_max_ns"):
        report(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
