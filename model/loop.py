"""Second-order feedforward loop, clock by clock"""

import numpy as np

from model.bridge import bridge_current, conductance, dac_current
from model.sinc2 import ModelError, average

# comparator weights of int2 (double integration) and int1 (feedforward)
WEIGHT_INT2 = 1.0
WEIGHT_INT1 = 1.5

# flicker noise is drawn over this many times the run's length
FLICKER_SPAN = 8


def ideal_bitstream(mu, clocks, x1=0.0, x2=0.0):
    """Bits of the noise-free loop with an NRZ DAC, for an input mu in (0, 1).

    Each clock int1 integrates mu - d, and int2 integrates int1's ramp, so int2
    gains x1 + (mu - d) / 2. The comparator takes x2 + 1.5 x1 at the clock edge,
    which gives the noise transfer (1 - z^-1)^2.
    """
    if not 0.0 < mu < 1.0:
        raise ModelError(f"mu = {mu} is outside the loop's input range")
    if clocks < 1:
        raise ModelError("the loop needs at least one clock")
    bits = np.zeros(int(clocks), dtype=np.int64)
    for index in range(int(clocks)):
        decision = 1 if WEIGHT_INT2 * x2 + WEIGHT_INT1 * x1 > 0 else 0
        error = mu - decision
        x2 += x1 + error / 2
        x1 += error
        bits[index] = decision
    return bits


class Lanes:
    """Loop parameters of parallel runs, one array element a run.

    bridge and dac are I(A) - I(B) in amperes with the virtual grounds at
    VDD/2 (the DAC adds dac with D high and removes it with D low), conductance
    is the bridge's loss of that current per volt of V(A) - V(B), offset and
    sigma are V(A) - V(B) in volts (sigma per clock), gain is int1's linear
    differential gain, and the edge charges are the charge error in the
    direction of I(A) - I(B) of a rising and a falling D edge. The transfer
    table gives int1's virtual-ground voltage on the current grid, one row a
    run. flicker holds each run's flicker density of V(A) - V(B) in V^2/Hz at
    flicker_frequencies, one row a run. Runs with the same stream share their
    noise.
    """

    def __init__(self, bridge, dac, conductance, offset=0.0, gain=np.inf, sigma=0.0,
                 edge_rise=0.0, edge_fall=0.0, currents=None, table=None, stream=None,
                 int2_gain=1.0, weight_int1=WEIGHT_INT1, period=2e-6, c1=60e-12,
                 flicker=None, flicker_frequencies=None):
        self.bridge = np.atleast_1d(np.asarray(bridge, dtype=float))
        count = len(self.bridge)

        def spread(value):
            array = np.broadcast_to(np.asarray(value, dtype=float), (count,)).copy()
            if np.any(np.isnan(array)):
                raise ModelError("a loop parameter is not a number")
            return array

        self.dac = spread(dac)
        self.conductance = spread(conductance)
        self.offset = spread(offset)
        self.gain = spread(gain)
        self.sigma = spread(sigma)
        self.edge_rise = spread(edge_rise)
        self.edge_fall = spread(edge_fall)
        if np.any(self.dac <= 0) or np.any(self.conductance <= 0) or np.any(self.gain <= 0):
            raise ModelError("the DAC current, the bridge conductance and int1's gain must be positive")
        if np.any(self.sigma < 0):
            raise ModelError("a noise sigma is negative")
        if currents is None:
            currents = np.array([-1.0, 1.0])
            table = np.zeros((count, 2))
        self.currents = np.asarray(currents, dtype=float)
        self.table = np.broadcast_to(np.asarray(table, dtype=float), (count, len(self.currents)))
        if np.any(np.diff(self.currents) <= 0):
            raise ModelError("the transfer's current grid must rise")
        steps = np.diff(self.currents)
        if not np.allclose(steps, steps[0], rtol=1e-6):
            raise ModelError("the transfer's current grid must be uniform")
        self.stream = np.arange(count) if stream is None else np.asarray(stream, dtype=int)
        self.int2_gain = spread(int2_gain)
        self.weight_int1 = spread(weight_int1)
        self.period = float(period)
        self.c1 = float(c1)

        # flicker spectra, none by default
        self.flicker_frequencies = None
        self.flicker = None
        if flicker is not None:
            frequencies = np.asarray(flicker_frequencies, dtype=float)
            if frequencies.ndim != 1 or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
                raise ModelError("the flicker frequencies must be two rising positive values at least")
            densities = np.broadcast_to(np.asarray(flicker, dtype=float), (count, len(frequencies))).copy()
            if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
                raise ModelError("a flicker density is not positive")
            self.flicker_frequencies = frequencies
            self.flicker = densities

        # contraction of the virtual-ground iteration, G dV/dI
        slope = np.max(np.abs(np.diff(self.table, axis=1)), axis=1) / steps[0]
        if np.any(self.conductance * slope >= 0.05):
            raise ModelError(f"int1's transfer is too steep for the bridge: G dV/dI reaches "
                             f"{np.max(self.conductance * slope):.3g}")

    def __len__(self):
        return len(self.bridge)


def comparator(y1, y2, weight_int1):
    """D for the coming clock: y2 + 1.5 y1 > 0 at the clock edge."""
    return y2 + weight_int1 * y1 > 0


def transfer(current, currents, table):
    """int1's virtual-ground voltage h(I) for the current it delivers, one table row a run."""
    position = (current - currents[0]) / (currents[1] - currents[0])
    index = np.clip(np.floor(position).astype(int), 0, len(currents) - 2)
    share = position - index
    rows = np.arange(len(current))
    low = table[rows, index]
    return low + share * (table[rows, index + 1] - low)


def delivered_current(source, fixed, conductance, currents, table, iterations=4):
    """Current into C1 when the virtual grounds sit off balance.

    I = I_source - G (v_fixed + h(I)), solved by fixed-point iteration. G dh/dI
    is held below 0.05 (near 0.005 in practice), so four steps leave less than
    1e-5 of the first step's error.
    """
    current = source - conductance * fixed
    for _ in range(iterations):
        current = source - conductance * (fixed + transfer(current, currents, table))
    return current


def int1_step(current, charge, period, c1):
    """Change of y1 in one clock: dy1 = -(I T + Q_edge) / C1."""
    return -(current * period + charge) / c1


def int2_step(y1, step, gain):
    """Change of y2 in one clock: G2 T/C2 times the mean of y1's ramp."""
    return gain * (y1 + step / 2)


def edge_charge(decision, previous, rise, fall):
    """Charge error of the D edge at the start of the clock."""
    return np.where(decision & ~previous, rise, 0.0) + np.where(previous & ~decision, fall, 0.0)


def spectrum(points, densities, frequency):
    """Density at each frequency, log-log between the points and continued by the end slopes."""
    logs, values, where = np.log(points), np.log(densities), np.log(frequency)
    low = (values[1] - values[0]) / (logs[1] - logs[0])
    high = (values[-1] - values[-2]) / (logs[-1] - logs[-2])
    inside = np.interp(where, logs, values)
    below = values[0] + low * (where - logs[0])
    above = values[-1] + high * (where - logs[-1])
    return np.exp(np.where(where < logs[0], below, np.where(where > logs[-1], above, inside)))


def flicker_noise(lanes, clocks, seed=1, span=FLICKER_SPAN):
    """Flicker noise of V(A) - V(B) of every lane, one row a clock.

    Each stream draws white noise over span times the run and each lane
    shapes it by its own spectrum, so that the run also sees the drift of
    frequencies below its own length. Only the first clocks are kept.
    """
    result = np.zeros((int(clocks), len(lanes)))
    if lanes.flicker is None:
        return result
    length = span * int(clocks)
    frequency = np.fft.rfftfreq(length, lanes.period)
    generator = np.random.default_rng([seed, 1])
    for stream in np.unique(lanes.stream):
        drawn = np.fft.rfft(generator.standard_normal(length))
        drawn[0] = 0.0
        for lane in np.flatnonzero(lanes.stream == stream):
            # white noise of variance S/2T has the one-sided density S
            scale = np.sqrt(spectrum(lanes.flicker_frequencies, lanes.flicker[lane], frequency[1:]) / (2 * lanes.period))
            result[:, lane] = np.fft.irfft(drawn * np.concatenate(([0.0], scale)), n=length)[:int(clocks)]
    return result


class Run:
    """Bits of parallel loop runs and the range of current they drew."""

    def __init__(self, bits, lowest, highest):
        self.bits = bits
        self.lowest = lowest
        self.highest = highest


def run(lanes, clocks, seed=1, block=2500):
    """Run the loop clock by clock, every lane at once, from empty integrators.

    Each clock the comparator decides D from y2 + 1.5 y1, the DAC and bridge
    drive I_source = I_bridge + (2D - 1) I_dac, and the virtual grounds sit at
    v = V_offset + v_noise - y1/A + h(I), which takes G v from the current.
    int1 integrates I onto C1 and int2 integrates y1's ramp. The noise is the
    mean of white noise over a clock, drawn from a fixed seed, plus the
    lanes' flicker noise, drawn from a second generator so that the white
    draws do not depend on it.
    """
    if clocks < 1:
        raise ModelError("the loop needs at least one clock")
    count = len(lanes)
    streams = int(np.max(lanes.stream)) + 1
    generator = np.random.default_rng(seed)
    bits = np.zeros((int(clocks), count), dtype=np.int8)
    y1 = np.zeros(count)
    y2 = np.zeros(count)
    previous = np.zeros(count, dtype=bool)
    lowest = np.full(count, np.inf)
    highest = np.full(count, -np.inf)
    inverse_gain = 1 / lanes.gain
    flicker = flicker_noise(lanes, clocks, seed)

    for start in range(0, int(clocks), block):
        stop = min(start + block, int(clocks))
        noise = generator.standard_normal((stop - start, streams))[:, lanes.stream] * lanes.sigma + flicker[start:stop]
        for clock in range(start, stop):
            decision = comparator(y1, y2, lanes.weight_int1)
            if clock == 0:
                previous = decision

            # DAC and bridge current, then the virtual grounds
            source = lanes.bridge + np.where(decision, lanes.dac, -lanes.dac)
            fixed = lanes.offset + noise[clock - start] - y1 * inverse_gain
            current = delivered_current(source, fixed, lanes.conductance, lanes.currents, lanes.table)
            np.minimum(lowest, current, out=lowest)
            np.maximum(highest, current, out=highest)

            # integrators
            charge = edge_charge(decision, previous, lanes.edge_rise, lanes.edge_fall)
            step = int1_step(current, charge, lanes.period, lanes.c1)
            y2 += int2_step(y1, step, lanes.int2_gain)
            y1 += step
            bits[clock] = decision
            previous = decision

    if np.any(lowest < lanes.currents[0]) or np.any(highest > lanes.currents[-1]):
        raise ModelError(
            f"the loop drew {1e6 * np.min(lowest):.2f} to {1e6 * np.max(highest):.2f} uA of I(A) - I(B), beyond "
            f"int1's transfer of {1e6 * lanes.currents[0]:.2f} to {1e6 * lanes.currents[-1]:.2f} uA")
    return Run(bits, lowest, highest)


def int1_settings(int1):
    """Loop settings of int1 figures given as the block dict gives them.

    int1 may hold gain_db, the offset in volts (V(A) - V(B)), a transfer
    {"iout": [..], "vin": [..]} and the charge errors edge_rise and edge_fall
    of one D edge in coulomb. Current and charge are in differential mode,
    half of I(A) - I(B), so they are doubled for the loop.
    """
    int1 = dict(int1 or {})
    settings = {}
    if "gain_db" in int1:
        settings["gain"] = 10 ** (float(int1.pop("gain_db")) / 20)
    if "offset" in int1:
        settings["offset"] = float(int1.pop("offset"))
    for name in ("edge_rise", "edge_fall"):
        if name in int1:
            settings[name] = 2 * float(int1.pop(name))
    if "transfer" in int1:
        given = int1.pop("transfer")
        current = 2 * np.asarray(given["iout"], dtype=float)
        voltage = np.asarray(given["vin"], dtype=float)
        if current.ndim != 1 or current.shape != voltage.shape or len(current) < 3 or np.any(np.diff(current) <= 0):
            raise ModelError("the int1 transfer needs rising iout and as many vin")
        grid = np.linspace(current[0], current[-1], 241)
        settings["currents"] = grid
        settings["table"] = (np.interp(grid, current, voltage) - np.interp(0.0, current, voltage))[None, :]
    if int1:
        raise ModelError(f"unknown int1 parameters: {', '.join(sorted(int1))}")
    return settings


def numbers(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and np.isfinite(value)):
            raise ModelError(f"{name} must be a finite number, not {value!r}")


def average_for_currents(high, low, conductance, clocks=400, warmup=25, taps=200, int1=None):
    """Noise-free sinc2 average of the model from the replica currents of a bench.

    high and low are I(A) - I(B) with D high and with D low and both virtual
    grounds at VDD/2, and conductance is the bridge's loss of that current per
    volt of V(A) - V(B) (1/Rp + 1/Rn + 1/Rdac). The loop runs warmup + clocks
    from empty integrators, and the average is that of a sinc2 of taps clocks
    over the last 2 taps - 1 bits, as the modulator bench takes it.
    """
    numbers(high=high, low=low, conductance=conductance)
    if high <= 0 or low >= 0 or conductance <= 0:
        raise ModelError(f"D high must give a positive current and D low a negative one, and the "
                         f"conductance must be positive: {high:.4g} A, {low:.4g} A, {conductance:.4g} S")
    if 2 * taps - 1 > clocks:
        raise ModelError(f"a sinc2 of {taps} clocks needs {2 * taps - 1} clocks, not {clocks}")
    lanes = Lanes((high + low) / 2, (high - low) / 2, conductance, **int1_settings(int1))
    bits = run(lanes, warmup + clocks).bits[:, 0]
    return average(bits[warmup:], taps)


def average_for(rp, rn, rdac, vdd, clocks=400, warmup=25, taps=200, int1=None):
    """Noise-free sinc2 average of the model for one side's bridge resistances.

    rp, rn and rdac are in ohm (Rdac with its DAC switch), as the modulator
    deck simulates them. Without int1 figures int1 is ideal.
    """
    numbers(rp=rp, rn=rn, rdac=rdac, vdd=vdd)
    if min(rp, rn, rdac, vdd) <= 0:
        raise ModelError(f"resistances and supply must be positive: {rp}, {rn}, {rdac}, {vdd}")
    high = bridge_current(rp, rn, vdd) + dac_current(rdac, vdd)
    low = bridge_current(rp, rn, vdd) - dac_current(rdac, vdd)
    return average_for_currents(high, low, conductance(rp, rn, rdac), clocks, warmup, taps, int1)
