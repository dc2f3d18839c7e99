"""Resolution, readout error, range and supply sensitivity"""

import numpy as np

from model import bridge, loop, sinc2
from model.sinc2 import ModelError

READINGS = ("simulated", "card")

# Eleven temperatures over the range give the first-order fit nine degrees of
# freedom, and 30 conversions of 10 ms at each of them hold the noise in the
# mean near 0.2 mK. The whole run is 77,600 clocks.
TEMPERATURES = np.linspace(bridge.COLDEST, bridge.HOTTEST, 11)
CONVERSIONS = 30
WARMUP = 100
SEED = 1

# shorter sinc2 decimations for the resolution against conversion time
SHORTER = (250, 625, 1250)


def balance_temperature(blocks, reading):
    """Temperature at which the ideal average crosses 1/2, or None outside the range.

    The loop's idle tones and the DAC edge charge weigh most near mu = 1/2,
    within a fraction of a kelvin, so that point joins the temperature grid.
    """
    low, high = bridge.COLDEST, bridge.HOTTEST

    def above(celsius):
        return bridge.ideal_mu(*blocks.resistances(np.array([celsius]), reading))[0] - 0.5

    if above(low) * above(high) > 0:
        return None
    rising = above(high) > above(low)
    for _ in range(60):
        middle = (low + high) / 2
        if (above(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def grid(blocks, reading):
    """The temperature grid of a reading, with its balance temperature."""
    balance = balance_temperature(blocks, reading)
    if balance is None:
        return TEMPERATURES
    return np.sort(np.append(TEMPERATURES, balance))


def clocks_for(conversions, warmup=WARMUP, n=sinc2.DECIMATION):
    """Clocks that hold the warm-up and the given number of overlapping conversions."""
    return warmup + (conversions + 1) * n


def conversions(bits, count, warmup=WARMUP, n=sinc2.DECIMATION):
    """sinc2 averages of 2n - 1 bits every n clocks after the warm-up, one row a conversion."""
    taps = sinc2.weights(n).astype(float) / n ** 2
    if warmup + (count + 1) * n - 1 > len(bits):
        raise ModelError(f"{len(bits)} clocks hold fewer than {count} conversions")
    return np.array([taps @ bits[warmup + index * n: warmup + index * n + 2 * n - 1]
                     for index in range(count)])


def clock_sigma(density, period=bridge.PERIOD):
    """rms of the mean over one clock of white noise of one-sided density S: sqrt(S / 2T)."""
    return np.sqrt(density / (2 * period))


def lanes(blocks, reading, celsius, resistances, vdd, samples, streams, offsets=None):
    """Loop runs of one reading at the given temperatures, supplies and offset samples.

    ngspice leaves the xhigh_po bodies silent and at their 25 C value, so the
    bridge noise of the card reading is scaled by the conductance, as 4kT/G.
    The edge charge is measured at the corner's supply only. It is scaled with
    the supply, as the DAC current and the D swing are, while the offset stays
    a fixed voltage and so moves mu by 1/VDD.
    """
    rp, rn, rdac = resistances
    simulated = bridge.conductance(*blocks.resistances(celsius, "simulated"))
    conductance = bridge.conductance(rp, rn, rdac)
    density = blocks.bridge_noise(celsius) * simulated / conductance + blocks.int1_noise(celsius)
    if offsets is None:
        offsets = blocks.offsets(celsius)[np.arange(len(celsius)), samples]
    rise, fall = blocks.edge_charges(celsius, bridge.ideal_mu(rp, rn, rdac))
    rise, fall = rise * vdd / blocks.vdd, fall * vdd / blocks.vdd
    return dict(bridge=bridge.bridge_current(rp, rn, vdd), dac=bridge.dac_current(rdac, vdd),
                conductance=conductance, offset=offsets, gain=10 ** (blocks.gain_db(celsius) / 20),
                sigma=clock_sigma(density), flicker=blocks.int1_flicker(celsius), edge_rise=rise, edge_fall=fall,
                table=blocks.transfer(celsius), stream=streams)


def join(parts, blocks):
    """One set of loop lanes from the parts."""
    keys = parts[0].keys()
    joined = {key: np.concatenate([np.atleast_1d(part[key]) for part in parts]) for key in keys}
    return loop.Lanes(currents=blocks.transfer_currents, flicker_frequencies=blocks.flicker_frequencies,
                      int2_gain=blocks.int2_gain,
                      weight_int1=blocks.weight_int1, period=bridge.PERIOD, c1=bridge.C1, **joined)


def fit_residual(ideal, reading):
    """Reading less its first-order fit against the ideal average."""
    slope, intercept = np.polyfit(ideal, reading, 1)
    return reading - (slope * ideal + intercept)


def evaluate(blocks, temperatures=None, count=CONVERSIONS, seed=SEED, noise=1.0, offsets=None):
    """Run the loop for both readings and take the figures.

    Without temperatures each reading takes its own grid. noise scales every
    noise density (0 runs the loop noise-free). offsets, if given, replaces
    the offset samples by one curve of V(A) - V(B) at the given temperatures.
    """
    if temperatures is None and offsets is not None:
        raise ModelError("an offset curve needs its temperatures")
    if count < 2:
        raise ModelError("the spread of conversions needs two of them at least")
    grids = {reading: grid(blocks, reading) if temperatures is None else np.asarray(temperatures, dtype=float)
             for reading in READINGS}
    samples = 1 if offsets is not None else blocks.samples
    supply_celsius = np.full(2, blocks.supply_celsius)

    # lanes: readings, then temperatures by samples, then supplies by samples
    parts, layout = [], {}
    streams = 0
    for reading in READINGS:
        temperatures = grids[reading]
        places = len(temperatures)
        celsius = np.repeat(temperatures, samples)
        sample = np.tile(np.arange(samples), places)
        given = None if offsets is None else np.repeat(np.asarray(offsets, dtype=float), samples)
        start = sum(len(part["bridge"]) for part in parts)
        parts.append(lanes(blocks, reading, celsius, blocks.resistances(celsius, reading),
                           blocks.vdd, sample, streams + np.arange(places * samples), given))
        layout[reading, "temperature"] = slice(start, start + places * samples)
        streams += places * samples

        # the two supplies share their noise, so that it drops out of the difference
        rp, rn, rdac = blocks.supply_resistances(reading)
        supply_offsets = None if offsets is None else np.interp(blocks.supply_celsius, temperatures, offsets)
        start += places * samples
        for sample in range(samples):
            part = lanes(blocks, reading, supply_celsius, (rp, rn, rdac), blocks.supplies,
                         np.full(2, sample), np.full(2, streams + sample),
                         None if supply_offsets is None else np.full(2, supply_offsets))
            parts.append(part)
        layout[reading, "supply"] = slice(start, start + 2 * samples)
        streams += samples
    joined = join(parts, blocks)
    joined.sigma = joined.sigma * np.sqrt(noise)
    joined.flicker = None if noise == 0 else joined.flicker * noise

    # loop and conversions
    result = loop.run(joined, clocks_for(count), seed)
    codes = conversions(result.bits, count)
    means = codes.mean(axis=0)
    spreads = codes.std(axis=0, ddof=1)

    # shorter conversions from the same bits, for the resolution against time
    shorter = {}
    for n in SHORTER:
        many = (count + 1) * sinc2.DECIMATION // n - 1
        shorter[n] = conversions(result.bits, many, n=n).std(axis=0, ddof=1)

    figures = {}
    for reading in READINGS:
        celsius = grids[reading]
        places = len(celsius)
        rp, rn, rdac = blocks.resistances(np.repeat(celsius, samples), reading)
        ideal = bridge.ideal_mu(rp, rn, rdac).reshape(places, samples)
        sensitivity = blocks.sensitivity(celsius, reading)
        window = layout[reading, "temperature"]
        mean = means[window].reshape(places, samples)
        spread = spreads[window].reshape(places, samples)

        # resolution, pooled over the samples at each temperature
        resolution = 1e3 * np.sqrt(np.mean(spread ** 2, axis=1)) / np.abs(sensitivity)

        # readout error after a first-order fit, each sample
        residual = np.stack([fit_residual(ideal[:, sample], mean[:, sample]) for sample in range(samples)], axis=1)
        residual_mk = 1e3 * residual / sensitivity[:, None]

        # supply sensitivity at 27 C, each sample
        supply = means[layout[reading, "supply"]].reshape(samples, 2)
        slope = blocks.sensitivity([blocks.supply_celsius], reading)[0]
        span = blocks.supplies[1] - blocks.supplies[0]
        per_volt = 1e3 * (supply[:, 1] - supply[:, 0]) / (slope * span)

        # resolution against conversion time, worst temperature
        by_time = {2 * n * bridge.PERIOD * 1e3: float(np.max(
            1e3 * np.sqrt(np.mean(shorter[n][window].reshape(places, samples) ** 2, axis=1))
            / np.abs(sensitivity))) for n in SHORTER}
        by_time[2 * sinc2.DECIMATION * bridge.PERIOD * 1e3] = float(np.max(resolution))

        figures[reading] = {
            "resolution_mk": float(np.max(resolution)),
            "readout_error_mk": float(np.max(np.abs(residual_mk))),
            "mu_min": float(np.min(mean)),
            "mu_max": float(np.max(mean)),
            "supply_sensitivity_mk_per_v": float(np.max(np.abs(per_volt))),
            "temperatures": celsius, "ideal": ideal, "mean": mean, "resolution_by_temperature": resolution,
            "residual_mk": residual_mk, "sensitivity": sensitivity, "per_volt": per_volt,
            "resolution_by_time": by_time,
        }
    figures["current_range"] = (float(np.min(result.lowest)), float(np.max(result.highest)))
    return figures


def edge_pairs(data):
    """Charge on C1 of a rising plus a falling D edge, by temperature and mu, from a block dict (C)."""
    edges = bridge.field(data, "int1.edge_charge")
    if isinstance(edges, dict) and ("rise" in edges or "fall" in edges):
        return bridge.numbers(data, "int1.edge_charge.rise") + bridge.numbers(data, "int1.edge_charge.fall")
    return bridge.numbers(data, "int1.edge_charge.pair")


def largest_edge_charge_fc(pairs):
    """Largest magnitude of the edge charge of a pair over every temperature and mu (fC)."""
    try:
        charges = np.asarray(pairs, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the edge charges are not numbers: {str(pairs)[:60]}") from None
    if charges.ndim != 2 or charges.size == 0:
        raise ModelError(f"the edge charges must be a table of temperatures by mu, not shape {charges.shape}")
    if not np.all(np.isfinite(charges)):
        raise ModelError("an edge charge is not finite")
    return float(np.max(np.abs(charges))) * 1e15


# the worse of the two readings for each printed row
WORSE = {"resolution_mk": max, "readout_error_mk": max, "mu_min": min, "mu_max": max,
         "supply_sensitivity_mk_per_v": max}


def printed(figures):
    """Figures to print: each row's worse reading, then both readings."""
    lines = {}
    for name, worse in WORSE.items():
        lines[name] = worse(figures[reading][name] for reading in READINGS)
    for name in WORSE:
        for reading in READINGS:
            lines[f"{name}_{reading}"] = figures[reading][name]
    for name, value in lines.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return lines
