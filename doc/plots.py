"""Datasheet curves from recorded sign-off runs"""

import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
READINGS = ("simulated", "card")
STYLE = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


class PlotError(Exception):
    pass


def read_curves(spec, corner):
    """The model's curves of one corner, as its command bench wrote them."""
    path = os.path.join(spec, "model", corner, "curves.json")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        curves = json.load(handle)
    for key in ("temperature_c", "average", "ideal", "readout_error_mk", "conversion_ms", "resolution_mk"):
        if key not in curves:
            raise PlotError(f"{path}: no {key}")
    return curves


def read_loop_gain(spec, corner):
    """Frequency, loop gain (dB) and phase (deg) of int1's differential loop."""
    path = os.path.join(spec, "int1_loop", corner, "int1_loop_ac.dat")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise PlotError(f"{path}: expected 8 columns")
    return data[:, 0], data[:, 1], data[:, 3] - 180.0


def figure(width=5.0, height=3.2):
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(figsize=(width, height), dpi=110)


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=5, color="0.4")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "doc/plots.py"})
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def plot_by_temperature(spec, out, source, key, label, name):
    fig, axis = figure()
    for corner in CORNERS:
        curves = read_curves(spec, corner)
        for reading, colour in zip(READINGS, ("tab:blue", "tab:red")):
            axis.plot(curves["temperature_c"][reading], curves[key][reading], STYLE[corner], color=colour,
                      label=f"{corner}, {reading}")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(label)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(fig, os.path.join(out, name), source)


def plot_resolution(spec, out, source):
    fig, axis = figure()
    for corner in CORNERS:
        curves = read_curves(spec, corner)
        for reading, colour in zip(READINGS, ("tab:blue", "tab:red")):
            axis.loglog(curves["conversion_ms"][reading], curves["resolution_mk"][reading], STYLE[corner],
                        color=colour, marker="o", markersize=2, label=f"{corner}, {reading}")
    axis.set_xlabel("conversion time (ms)")
    axis.set_ylabel("resolution (mK rms)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(fig, os.path.join(out, "resolution_vs_conversion_time.png"), source)


def plot_loop_gain(spec, out, source):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=110, sharex=True)
    for corner in CORNERS:
        frequency, magnitude, angle = read_loop_gain(spec, corner)
        gain.semilogx(frequency, magnitude, STYLE[corner], color="k", label=corner)
        phase.semilogx(frequency, angle, STYLE[corner], color="k", label=corner)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=6)
    save(fig, os.path.join(out, "int1_loop_gain.png"), source)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run (build/signoff/sorbit/spec)")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--source", required=True, help="the run, named on every plot")
    parser.add_argument("--loop-spec", help="spec folder of the int1_loop run, if another run's")
    parser.add_argument("--loop-source", help="that run, named on its plot")
    args = parser.parse_args(argv)
    if bool(args.loop_spec) != bool(args.loop_source):
        parser.error("--loop-spec and --loop-source go together")
    os.makedirs(args.out, exist_ok=True)
    try:
        plot_by_temperature(args.spec, args.out, args.source, "average", "bitstream average",
                            "average_vs_temperature.png")
        plot_by_temperature(args.spec, args.out, args.source, "readout_error_mk",
                            "readout error after first-order fit (mK)", "readout_error.png")
        plot_resolution(args.spec, args.out, args.source)
        plot_loop_gain(args.loop_spec or args.spec, args.out, args.loop_source or args.source)
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
