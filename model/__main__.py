"""Model bench"""

import argparse
import json
import os
import resource
import sys
import time

import numpy as np

from model import figures
from model.bridge import Blocks
from model.sinc2 import ModelError


def read_blocks(path):
    """A block dict from a JSON file."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})")


def simulated_blocks(environment):
    """The block dict of the corner, from the block simulations."""
    try:
        from model import blocks
    except ImportError as error:
        raise ModelError(f"the block simulations cannot be loaded: {error}")
    return blocks.simulate(environment)


def write_curves(result, path):
    """The datasheet's curves of this corner, as JSON."""
    curves = {"temperature_c": {}, "average": {}, "ideal": {}, "readout_error_mk": {},
              "conversion_ms": {}, "resolution_mk": {}}
    for reading in figures.READINGS:
        table = result[reading]
        worst = np.take_along_axis(table["residual_mk"],
                                   np.argmax(np.abs(table["residual_mk"]), axis=1)[:, None], axis=1)[:, 0]
        times = sorted(table["resolution_by_time"])
        curves["temperature_c"][reading] = [float(value) for value in table["temperatures"]]
        curves["average"][reading] = [float(value) for value in table["mean"].mean(axis=1)]
        curves["ideal"][reading] = [float(value) for value in table["ideal"].mean(axis=1)]
        curves["readout_error_mk"][reading] = [float(value) for value in worst]
        curves["conversion_ms"][reading] = times
        curves["resolution_mk"][reading] = [table["resolution_by_time"][time] for time in times]
    with open(path, "w") as handle:
        json.dump(curves, handle, indent=1)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="model figures of one corner")
    parser.add_argument("--blocks", help="read the block dict from this JSON file in place of simulating "
                                         "the blocks (for work on the model, never a sign-off figure)")
    parser.add_argument("--curves", help="write the datasheet's curves here (default: curves.json in "
                                         "$SIGNOFF_DIR when it is set)")
    parser.add_argument("--conversions", type=int, default=figures.CONVERSIONS,
                        help="10 ms conversions at each temperature")
    args = parser.parse_args(argv)

    try:
        # block figures
        if args.blocks:
            print(f"model: block figures read from {args.blocks}, not simulated", flush=True)
            data = read_blocks(args.blocks)
        else:
            print(f"model: simulating the blocks at corner {os.environ.get('SIGNOFF_CORNER', '(none)')}", flush=True)
            data = simulated_blocks(os.environ)
        blocks = Blocks(data)
        if blocks.sheet_given:
            print(f"model: card reading with an xhigh_po sheet of {blocks.sheet:g} ohm/sq", flush=True)
        else:
            print(f"model: card reading with the nominal xhigh_po sheet of {blocks.sheet:g} ohm/sq, "
                  "the blocks give none", flush=True)

        # loop and figures
        clocks = figures.clocks_for(args.conversions)
        for reading in figures.READINGS:
            temperatures = ", ".join(f"{celsius:.4g}" for celsius in figures.grid(blocks, reading))
            print(f"model: {reading} reading at {temperatures} C and at 27 C for both supplies", flush=True)
        print(f"model: {blocks.samples} offset samples, {clocks} clocks each", flush=True)
        start = time.process_time()
        result = figures.evaluate(blocks, count=args.conversions)
        spent = time.process_time() - start
        low, high = result["current_range"]
        print(f"model: I(A) - I(B) from {1e6 * low:.2f} to {1e6 * high:.2f} uA, {spent:.1f} CPU seconds "
              "in the loop", flush=True)
        for reading in figures.READINGS:
            table = result[reading]
            worst = np.max(np.abs(table["residual_mk"]), axis=1)
            print(f"model: {reading} reading, by temperature: resolution "
                  + " ".join(f"{value:.3g}" for value in table["resolution_by_temperature"])
                  + " mK, worst fit residual " + " ".join(f"{value:.3g}" for value in worst) + " mK", flush=True)
        pairs = figures.edge_pairs(data)
        for celsius, row in zip(blocks.temperatures, pairs):
            print(f"model: edge charge of a pair at {celsius:g} C: "
                  + ", ".join(f"{1e15 * charge:.3g} fC at mu = {mu:g}" for mu, charge in zip(blocks.edge_mu, row)),
                  flush=True)
        lines = figures.printed(result)
        lines["edge_charge_max_fc"] = figures.largest_edge_charge_fc(pairs)
        if args.curves or "SIGNOFF_DIR" in os.environ:
            write_curves(result, args.curves or os.path.join(os.environ["SIGNOFF_DIR"], "curves.json"))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in lines.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    code = main(sys.argv[1:])

    # CPU time of the bench and its simulators, for the sign-off's list of long simulations
    own, simulators = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + simulators.ru_utime + simulators.ru_stime
    print(f"model: {seconds:.1f} CPU seconds in all, its simulations included", flush=True)
    sys.exit(code)
