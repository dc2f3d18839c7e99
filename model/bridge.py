"""Bridge, DAC and block parameters over temperature"""

import numpy as np

from model.sinc2 import ModelError

# design values of the loop
PERIOD = 2e-6
C1 = 60e-12

# conversion range
COLDEST = -40.0
HOTTEST = 85.0

# kit card of the xhigh_po body, sheet in ohm/sq
XHIGH_SHEET = 2000.0
XHIGH_TC1 = -1.47e-3
XHIGH_TC1_SHEET = -5e-7
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0


def card_factor(celsius, sheet=XHIGH_SHEET):
    """Card factor of an xhigh_po body, which ngspice leaves at 1."""
    offset = np.asarray(celsius, dtype=float) - XHIGH_TNOM
    return 1.0 + (XHIGH_TC1 + XHIGH_TC1_SHEET * sheet) * offset + XHIGH_TC2 * offset ** 2


def ideal_mu(rp, rn, rdac):
    """Bitstream average that balances the bridge: mu = 1/2 + (Rdac/2)(1/Rn - 1/Rp)."""
    return 0.5 + rdac / 2 * (1 / rn - 1 / rp)


def card_resistances(rn, rdac, rswitch, celsius, sheet=XHIGH_SHEET):
    """Rn and Rdac with the card factor on every xhigh_po body, not on the DAC switch."""
    factor = card_factor(celsius, sheet)
    return rn * factor, rswitch + (rdac - rswitch) * factor


def bridge_current(rp, rn, vdd):
    """I(A) - I(B) from the bridge with both virtual grounds at VDD/2."""
    return vdd * (1 / rp - 1 / rn)


def dac_current(rdac, vdd):
    """I(A) - I(B) that D high adds and D low removes."""
    return vdd / rdac


def conductance(rp, rn, rdac):
    """Loss of I(A) - I(B) per volt of V(A) - V(B), in either DAC state."""
    return 1 / rp + 1 / rn + 1 / rdac


def offset_gain(rp, rn, rdac, vdd):
    """Move of mu per volt of V(A) - V(B): (2k + 1) / (2 VDD) with k = Rdac/R0."""
    return rdac * conductance(rp, rn, rdac) / (2 * vdd)


class Quadratic:
    """Quadratic in temperature through the block figures, for every element."""

    def __init__(self, temperatures, values):
        values = np.asarray(values, dtype=float)
        self.shape = values.shape[1:]
        flat = values.reshape(len(temperatures), -1)
        self.coefficients = np.polyfit(np.asarray(temperatures, dtype=float), flat, 2)

    def __call__(self, celsius):
        celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
        powers = np.stack([celsius ** 2, celsius, np.ones_like(celsius)], axis=1)
        return (powers @ self.coefficients).reshape(celsius.shape + self.shape)

    def slope(self, celsius):
        celsius = np.atleast_1d(np.asarray(celsius, dtype=float))
        powers = np.stack([2 * celsius, np.ones_like(celsius), np.zeros_like(celsius)], axis=1)
        return (powers @ self.coefficients).reshape(celsius.shape + self.shape)


def field(blocks, path):
    """A value of the block dict by its dotted path."""
    value = blocks
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"blocks: {path} is missing")
        value = value[key]
    return value


def numbers(blocks, path, shape=None, positive=False):
    """A finite numeric array of the block dict, of a given shape."""
    value = field(blocks, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"blocks: {path} is not numeric: {str(value)[:60]}")
    if shape is not None and array.shape != tuple(shape):
        raise ModelError(f"blocks: {path} has shape {array.shape}, expected {tuple(shape)}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"blocks: {path} holds a value that is not finite")
    if positive and not np.all(array > 0):
        raise ModelError(f"blocks: {path} holds a value that is not positive")
    return array


def both_sides(blocks, group, name, shape):
    """One side's resistance, or the mean conductance of both sides where B is given too.

    With A and B unequal, I(A) - I(B) and its loss per volt of V(A) - V(B)
    follow the mean of each resistor's conductance over the two sides.
    """
    side_a = numbers(blocks, f"{group}.{name}", shape, positive=True)
    if f"{name}_b" not in field(blocks, group):
        return side_a
    side_b = numbers(blocks, f"{group}.{name}_b", shape, positive=True)
    return 2 / (1 / side_a + 1 / side_b)


class Blocks:
    """The block figures of one corner, checked and interpolated over temperature.

    The dict gives int1's current and the edge charge in differential mode,
    half of I(A) - I(B) through C1, and the loop works in I(A) - I(B) itself,
    so both are doubled here. Voltages are V(A) - V(B).
    """

    def __init__(self, blocks):
        if not isinstance(blocks, dict):
            raise ModelError("blocks: not a dict")

        # temperatures
        self.temperatures = numbers(blocks, "temperatures")
        count = len(self.temperatures)
        if self.temperatures.ndim != 1 or count < 3:
            raise ModelError("blocks: the model needs the blocks at three temperatures at least")
        if np.any(np.diff(self.temperatures) <= 0):
            raise ModelError("blocks: temperatures must rise")
        if self.temperatures[0] > COLDEST or self.temperatures[-1] < HOTTEST:
            raise ModelError(f"blocks: temperatures must span {COLDEST:g} to {HOTTEST:g} C")
        self.vdd = float(numbers(blocks, "vdd", (), positive=True))
        self.corner = str(field(blocks, "corner"))

        # bridge as simulated
        self.bridge = {name: Quadratic(self.temperatures, both_sides(blocks, "bridge", name, (count,)))
                       for name in ("rp", "rn", "rdac")}
        self.bridge["rswitch"] = Quadratic(self.temperatures, numbers(blocks, "bridge.rswitch", (count,)))
        sheet = field(blocks, "bridge").get("xhigh_rs", XHIGH_SHEET)
        self.sheet = float(numbers({"xhigh_rs": sheet}, "xhigh_rs", (), positive=True))
        self.sheet_given = "xhigh_rs" in field(blocks, "bridge")

        # bridge at the supply ends, 27 C
        self.supplies = numbers(blocks, "bridge_supplies.vdd", positive=True)
        if self.supplies.ndim != 1 or len(self.supplies) != 2 or self.supplies[0] >= self.supplies[1]:
            raise ModelError("blocks: bridge_supplies.vdd must be the low and the high supply")
        self.supply_bridge = {name: both_sides(blocks, "bridge_supplies", name, (2,)) for name in ("rp", "rn", "rdac")}
        self.supply_bridge["rswitch"] = numbers(blocks, "bridge_supplies.rswitch", (2,))
        self.supply_celsius = 27.0

        # int1 transfer on one current grid
        self.transfer_currents, tables = self.transfer_tables(field(blocks, "int1.transfer"), count)
        self.transfer = Quadratic(self.temperatures, tables)

        # int1 gain, noise and offset
        # a negative gain_db marks an inverted int1, which the loop cannot use
        self.gain_db = Quadratic(self.temperatures, numbers(blocks, "int1.gain_db", (count,), True))
        self.int1_noise = Quadratic(self.temperatures, numbers(blocks, "int1.noise_density", (count,), True))
        self.bridge_noise = Quadratic(self.temperatures, numbers(blocks, "bridge_noise_density", (count,), True))

        # flicker of the devices after int1's output choppers, quadratic in its logarithm
        self.flicker_frequencies = numbers(blocks, "int1.flicker.frequency", positive=True)
        if self.flicker_frequencies.ndim != 1 or len(self.flicker_frequencies) < 2 \
                or np.any(np.diff(self.flicker_frequencies) <= 0):
            raise ModelError("blocks: int1.flicker.frequency must be one rising list of two values at least")
        flicker = numbers(blocks, "int1.flicker.density", (count, len(self.flicker_frequencies)), True)
        self.log_flicker = Quadratic(self.temperatures, np.log(flicker))
        offsets = numbers(blocks, "int1.offset_samples")
        if offsets.ndim != 2 or offsets.shape[0] != count or offsets.shape[1] < 1:
            raise ModelError("blocks: int1.offset_samples must hold the same samples at every temperature")
        self.offsets = Quadratic(self.temperatures, offsets)
        self.samples = offsets.shape[1]
        self.offset_seeds = list(field(blocks, "int1.offset_seeds"))
        if len(self.offset_seeds) != self.samples:
            raise ModelError(f"blocks: {len(self.offset_seeds)} offset seeds for {self.samples} samples")

        # DAC edge charge per rising and falling edge
        self.edge_mu = numbers(blocks, "int1.edge_charge.mu")
        if self.edge_mu.ndim != 1 or len(self.edge_mu) < 1 or np.any(np.diff(self.edge_mu) <= 0):
            raise ModelError("blocks: int1.edge_charge.mu must be one rising list")
        shape = (count, len(self.edge_mu))
        edges = field(blocks, "int1.edge_charge")
        if "rise" in edges or "fall" in edges:
            rise = 2 * numbers(blocks, "int1.edge_charge.rise", shape)
            fall = 2 * numbers(blocks, "int1.edge_charge.fall", shape)
        else:
            rise = fall = numbers(blocks, "int1.edge_charge.pair", shape)
        self.edge_rise = Quadratic(self.temperatures, rise)
        self.edge_fall = Quadratic(self.temperatures, fall)

        # int2 and comparator
        g2 = float(numbers(blocks, "int2.g2", (), True))
        c2 = float(numbers(blocks, "int2.c2", (), True))
        self.int2_gain = g2 * PERIOD / c2
        self.weight_int1 = float(numbers(blocks, "comparator.weight_int1", (), True))

    @staticmethod
    def transfer_tables(transfers, count, points=241):
        """Each temperature's vin(iout) on one current grid, less its zero-current value.

        The offset comes from the mismatch samples, so the transfer adds only the
        part that grows with the current.
        """
        if not isinstance(transfers, list) or len(transfers) != count:
            raise ModelError(f"blocks: int1.transfer must hold one curve for each of {count} temperatures")
        curves = []
        for index, transfer in enumerate(transfers):
            path = f"int1.transfer.{index}"
            current = 2 * numbers({"t": transfer}, "t.iout")
            voltage = numbers({"t": transfer}, "t.vin", current.shape)
            if current.ndim != 1 or len(current) < 3:
                raise ModelError(f"blocks: {path} needs three points at least")
            if np.any(np.diff(current) <= 0):
                raise ModelError(f"blocks: {path}.iout must rise")
            if np.any(np.diff(voltage) <= 0):
                raise ModelError(f"blocks: {path}.vin must rise with iout")
            if current[0] >= 0 or current[-1] <= 0:
                raise ModelError(f"blocks: {path}.iout must span zero")
            curves.append((current, voltage))
        low = max(current[0] for current, _ in curves)
        high = min(current[-1] for current, _ in curves)
        grid = np.linspace(low, high, points)
        tables = [np.interp(grid, current, voltage) - np.interp(0.0, current, voltage)
                  for current, voltage in curves]
        return grid, np.array(tables)

    def int1_flicker(self, celsius):
        """int1's flicker density at the flicker frequencies, one row a temperature (V^2/Hz)."""
        return np.exp(self.log_flicker(celsius))

    def resistances(self, celsius, reading):
        """Rp, Rn, Rdac at each temperature, as simulated or with the card factor."""
        rp = self.bridge["rp"](celsius)
        rn = self.bridge["rn"](celsius)
        rdac = self.bridge["rdac"](celsius)
        if reading == "card":
            rn, rdac = card_resistances(rn, rdac, self.bridge["rswitch"](celsius), celsius, self.sheet)
        elif reading != "simulated":
            raise ModelError(f"no reading called {reading}")
        return rp, rn, rdac

    def supply_resistances(self, reading):
        """Rp, Rn, Rdac at the two supply ends, as simulated or with the card factor."""
        rp, rn, rdac = (self.supply_bridge[name] for name in ("rp", "rn", "rdac"))
        if reading == "card":
            rn, rdac = card_resistances(rn, rdac, self.supply_bridge["rswitch"], self.supply_celsius, self.sheet)
        return rp, rn, rdac

    def sensitivity(self, celsius, reading):
        """d mu / dT of the ideal average, per kelvin."""
        step = 0.05
        high = ideal_mu(*self.resistances(np.asarray(celsius) + step, reading))
        low = ideal_mu(*self.resistances(np.asarray(celsius) - step, reading))
        return (high - low) / (2 * step)

    def edge_charges(self, celsius, mu):
        """Charge on C1 of a rising and of a falling D edge at each temperature and mu."""
        rise_table = self.edge_rise(celsius)
        fall_table = self.edge_fall(celsius)
        rise = np.array([linear(self.edge_mu, row, point) for row, point in zip(rise_table, mu)])
        fall = np.array([linear(self.edge_mu, row, point) for row, point in zip(fall_table, mu)])
        return rise, fall


def linear(points, values, where):
    """Piecewise-linear value, continued by the end segments outside the points."""
    if len(points) == 1:
        return float(values[0])
    if where <= points[0]:
        first, second = 0, 1
    elif where >= points[-1]:
        first, second = len(points) - 2, len(points) - 1
    else:
        return float(np.interp(where, points, values))
    share = (where - points[first]) / (points[second] - points[first])
    return float(values[first] + share * (values[second] - values[first]))
