"""Block simulations for the model"""

import json
import math
import os
import re
import resource
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.sinc2 import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.98)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = 2e-6

# int1 transfer: a coarse ramp of A up to the probe span finds where the
# current passes the limit, and the curve is kept within 20 uA. The ramp's
# start (1 % of the span) must lie below the limit: int1 passes 16 uA at about
# 60 uV at tt, so a span of 5 mV started above it.
TRANSFER_PROBE = 2e-3
TRANSFER_LIMIT = 16e-6
CURVE_LIMIT = 20e-6
# the start of each ramp, where the transient leaves the operating point
RAMP_START = 0.01
TRANSFER_RAMP = 20e-3

# output levels of the held-chopper gain, V differential
HELD_LEVELS = (0.1, -0.1)
HELD_SPAN = 100e-6

# Three offset samples, each about 17 CPU seconds for the three temperatures
OFFSET_SEEDS = (1, 2, 3)
BRIDGE_OHMS = 53.5e3

# DAC edge patterns: equal duty, different numbers of rising-plus-falling pairs.
# Both patterns put their ones at the same mean position, so that int1's
# output has the same mean over both windows and its finite gain leaks the
# same charge in each. The first pattern runs again after the second, and the
# second window is compared with the mean of the two others, which removes
# the drift that the bench bridge's residual imbalance gives the output.
EDGE_PATTERNS = {
    0.25: ("00110000", "01001000"),
    0.5: ("00111100", "01100110"),
    0.75: ("11001111", "10110111"),
}
# Clocks before the first window, at the patterns' duty and ending on their
# last bit, so that the windows start near int1's starting output difference
EDGE_LEAD = {0.25: "1000", 0.5: "10", 0.75: "0111"}
SETTLED_VG = 5e-3
EDGE_STEP = 100e-9
# quiet start with CLK held low, settled within 10 us at slow_cold and -40 C
EDGE_QUIET = 20e-6
EDGE_QUIET_STEP = 200e-9
D_DELAY = 20e-9
D_EDGE = 1e-9

# feedforward weight of the comparator and int2, design values
WEIGHT_INT1 = 1.5
G2 = 5e-6
C2 = 10e-12

NGSPICE_MINUTES = 15

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|singular matrix", re.M)


# environment of one corner

def corner_environment(environment):
    """The corner's settings and files from the SIGNOFF_ variables."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise ModelError(f"the environment lacks {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise ModelError(f"{name}: no such file {environment[name]}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD = {environment['SIGNOFF_VDD']!r} is not a number") from None
    return {
        "corner": environment["SIGNOFF_CORNER"],
        "process": environment["SIGNOFF_PROCESS"],
        "vdd": vdd,
        "folder": Path(environment["SIGNOFF_DIR"]),
        "header": Path(environment["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(environment["SIGNOFF_NETLIST"]).resolve(),
        "userinit": environment.get("SPICE_USERINIT_DIR", ""),
    }


def header_variant(corner, name, seed=None, temperature=None):
    """A copy of the corner's header with mismatch on and its seed, or at another temperature."""
    text = corner["header"].read_text()
    if seed is not None:
        text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
        text, seeds = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if switches != 1 or seeds != 1:
            raise ModelError(f"{corner['header']}: no single mismatch switch and seed to set")
    if temperature is not None:
        text, temperatures = re.subn(r"(?m)^\.temp .*$", f".temp {temperature:g}", text)
        if temperatures != 1:
            raise ModelError(f"{corner['header']}: no single .temp line")
    path = corner["folder"] / "blocks" / name
    path.write_text(text)
    return path


# running ngspice

def run_deck(corner, template, name, values):
    """Write one deck from its template, run ngspice on it, and return its log."""
    folder = corner["folder"] / "blocks"
    values = {"header": corner["header"], "netlist": corner["netlist"], "root": ROOT} | values
    text = string.Template((DECKS / template).read_text()).substitute(values)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if corner["userinit"]:
        environment["SPICE_USERINIT_DIR"] = str(corner["userinit"])
    log = folder / f"{name}.log"
    started = time.time()
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise ModelError("ngspice is not installed") from None
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(NGSPICE_MINUTES * 60, stop)
        timer.start()
        try:
            # wait4 gives this process's own CPU time, also with several decks running at once
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise ModelError(f"{deck}: ngspice ran past {NGSPICE_MINUTES} minutes")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {process.returncode}, see {log}")
    errors = [match.group(0) for match in _ERROR.finditer(text)]
    if errors:
        line = next(line for line in text.splitlines() if _ERROR.search(line))
        raise ModelError(f"{deck}: {line.strip()} (see {log})")
    print(f"blocks: {name} done in {time.time() - started:.1f} s, {usage.ru_utime + usage.ru_stime:.1f} CPU s",
          flush=True)
    return text


def run_decks(jobs, workers):
    """Run (function, arguments) pairs, at most workers ngspice processes at once."""
    if workers <= 1:
        return [function(*arguments) for function, arguments in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# parsing

def printed(text, name):
    """Every value printed as 'name = number', in order."""
    values = []
    for match in re.finditer(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text):
        word = match.group(1)
        if not re.fullmatch(_NUMBER, word):
            raise ModelError(f"{name} = {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise ModelError(f"{name} = {word} is not finite")
        values.append(value)
    if not values:
        raise ModelError(f"no value of {name} was printed")
    return values


def printed_once(text, name, count):
    """The values of name, which must have been printed exactly count times."""
    values = printed(text, name)
    if len(values) != count:
        raise ModelError(f"{name} was printed {len(values)} times, not {count}")
    return values


def table(path, columns, scale=False):
    """The numbers of a wrdata file: pairs of scale and value, one pair a vector.

    With scale, the first column is the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns or not all(re.fullmatch(_NUMBER, word) for word in words):
            raise ModelError(f"{path}:{number}: expected {2 * columns} numbers")
        rows.append([float(word) for word in words[:1] * scale + words[1::2]])
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return data


def raw_ascii(path):
    """Vectors of an ngspice ASCII raw file, by name, real parts."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path}: not an ngspice ASCII raw file") from None
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (variables + 1):
        raise ModelError(f"{path}: {len(words)} words, expected {points * (variables + 1)}")
    data = []
    for point in range(points):
        row = words[point * (variables + 1) + 1:(point + 1) * (variables + 1)]
        try:
            data.append([float(word.split(",")[0]) for word in row])
        except ValueError:
            raise ModelError(f"{path}: a value is not a number") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# bridge

# xhigh_po bodies of the bridge cell, each DAC resistor in two halves
XHIGH_BODIES = ("xrna", "xrnb", "xrda1", "xrda2", "xrdb1", "xrdb2")
XHIGH_NODES = [f"xbridge.{resistor}.{end}" for resistor in XHIGH_BODIES for end in ("t1", "t2")]


def bridge_analyses(supplies, temperatures):
    lines = ['echo "xhigh_rs = $&xhigh_rs"']
    for supply in supplies:
        lines += [f"alter vsupply dc={supply}", f"alter va dc={supply / 2}", f"alter vb dc={supply / 2}"]
        for celsius in temperatures:
            lines.append(f"option temp={celsius:g}")
            for level in (1, 0):
                lines += [f"alter vd dc={level * supply}", f"alter vdb dc={(1 - level) * supply}", "op",
                          f'echo "point = {supply} {celsius:g} {level}"']
                for node in XHIGH_NODES:
                    lines += [f"let value = v({node})", 'echo "xhigh_node = $&value"']
                for name, vector in (("va", "v(a)"), ("vb", "v(b)"),
                                     ("swa", "v(xbridge.swa)"), ("swb", "v(xbridge.swb)"),
                                     ("irpa", "@r.xbridge.xrpa.rsky130_fd_pr__res_generic_po[i]"),
                                     ("irpb", "@r.xbridge.xrpb.rsky130_fd_pr__res_generic_po[i]"),
                                     ("irna", "@r.xbridge.xrna.rend1[i]"), ("irnb", "@r.xbridge.xrnb.rend1[i]"),
                                     ("irda", "@r.xbridge.xrda2.rend1[i]"), ("irdb", "@r.xbridge.xrdb2.rend1[i]")):
                    lines += [f"let value = {vector}", f'echo "{name} = $&value"']
    return "\n".join(lines)


def bridge_resistances(text, supplies, temperatures):
    """Rp, Rn, Rdac and the DAC switch of each side, from the printed operating points.

    Each resistance is the voltage from its supply rail to the held node over
    its current, so the enable header counts in the top resistors. Rdac is the
    average over D high and low of the DAC resistor plus its switch.
    """
    count = 2 * len(supplies) * len(temperatures)
    nodes = printed_once(text, "xhigh_node", count * len(XHIGH_NODES))
    value = {name: printed_once(text, name, count) for name in
             ("va", "vb", "swa", "swb", "irpa", "irpb", "irna", "irnb", "irda", "irdb")}
    result = {name: [] for name in ("rp", "rn", "rdac", "rswitch", "rp_b", "rn_b", "rdac_b")}
    index = 0
    for supply in supplies:
        for _ in temperatures:
            sides = {"rp": [], "rn": [], "rdac": [], "rswitch": [], "rp_b": [], "rn_b": [], "rdac_b": []}
            for level in (1, 0):
                point = {name: values[index] for name, values in value.items()}
                index += 1
                worst = max(abs(node) for node in nodes[(index - 1) * len(XHIGH_NODES):index * len(XHIGH_NODES)])
                if worst > supply + 0.1:
                    raise ModelError(f"false xhigh_po operating point: a body node at {worst:g} V")
                va, vb = point["va"], point["vb"]
                # current directions: Rp and Rdac-up push into their node, Rn and Rdac-down draw from it
                expected = {"irpa": -1, "irpb": -1, "irna": -1, "irnb": -1,
                            "irda": 1 if level == 1 else -1, "irdb": -1 if level == 1 else 1}
                for name, sign in expected.items():
                    if point[name] * sign <= 0:
                        raise ModelError(f"{name} = {point[name]:g} A has the wrong sign for D = {level}")
                sides["rp"].append((supply - va) / -point["irpa"])
                sides["rn"].append(va / -point["irna"])
                sides["rp_b"].append(vb / -point["irpb"])
                sides["rn_b"].append((supply - vb) / -point["irnb"])
                if level == 1:
                    sides["rdac"].append((supply - va) / point["irda"])
                    sides["rdac_b"].append(vb / -point["irdb"])
                    sides["rswitch"].append((supply - point["swa"]) / point["irda"])
                else:
                    sides["rdac"].append(va / -point["irda"])
                    sides["rdac_b"].append((supply - vb) / point["irdb"])
                    sides["rswitch"].append(point["swa"] / -point["irda"])
            for name, values in sides.items():
                result[name].append(float(np.mean(values)))
    return result


def simulate_bridge(corner):
    values = {"analyses": bridge_analyses([corner["vdd"]], TEMPERATURES)}
    text = run_deck(corner, "bridge.sp", "bridge", values)
    bridge = bridge_resistances(text, [corner["vdd"]], TEMPERATURES)
    bridge["xhigh_rs"] = printed_once(text, "xhigh_rs", 1)[0]
    values = {"analyses": bridge_analyses(SUPPLIES, [27.0])}
    text = run_deck(corner, "bridge.sp", "bridge_supplies", values)
    supplies = bridge_resistances(text, SUPPLIES, [27.0])
    return bridge, {"vdd": list(SUPPLIES)} | supplies


# int1 transfer

def transfer_analyses(temperatures):
    # A DC sweep fell back to gmin stepping at every point at -40 C, so A is
    # ramped in a transient. Ramps of 2 and 10 ms still differed by 2 % at
    # 12 uA (a slow node of the held amplifier), so the ramp takes 20 ms.
    lines = ["setplot const", "let span = 0", "let negative = 0"]
    ramp = f"tran {TRANSFER_RAMP / 400:.6g} {TRANSFER_RAMP:.6g} 0 {TRANSFER_RAMP / 400:.6g}"
    for celsius in temperatures:
        lines.append(f"option temp={celsius:g}")
        for phase in (1, 2):
            high, low = ("supply", "0") if phase == 1 else ("0", "supply")
            lines += [f"alter vph1 dc={high}", f"alter vph1b dc={low}", f"alter vph2 dc={low}", f"alter vph2b dc={high}"]
            # span of A - B from a coarse ramp, where the current passes the limit
            lines += [f"alter @vsweep[pwl] = [ 0 0 {TRANSFER_RAMP:.6g} {TRANSFER_PROBE:.6g} ]",
                      f"tran {TRANSFER_RAMP / 100:.6g} {TRANSFER_RAMP:.6g} 0 {TRANSFER_RAMP / 100:.6g}",
                      "let vin = v(a) - v(b)", "let iout = i(vtie)",
                      f"meas tran vlimit find vin when iout={TRANSFER_LIMIT:.6g} from={RAMP_START * TRANSFER_RAMP:.6g}",
                      "let const.span = 1.2*vlimit", "let const.negative = -const.span",
                      'echo "transfer_span = $&const.span"', "destroy all"]
            for sign, name in (("span", "up"), ("negative", "down")):
                lines += [f"alter @vsweep[pwl] = [ 0 0 {TRANSFER_RAMP:.6g} $&const.{sign} ]", ramp,
                          "let vin = v(a) - v(b)", "let iout = i(vtie)", "let vcm = (v(outp) + v(outn))/2",
                          f"wrdata transfer_{phase}_{celsius:g}_{name}.dat iout vin vcm", "destroy all"]
            # held gain: A - B where no current flows, at each output level
            lines.append(f"alter @vsweep[pwl] = [ 0 {-HELD_SPAN:.6g} {TRANSFER_RAMP:.6g} {HELD_SPAN:.6g} ]")
            for level in HELD_LEVELS:
                lines += [f"alter vtie dc={level}", ramp, "let vin = v(a) - v(b)", "let iout = i(vtie)",
                          f"meas tran vzero find vin when iout=0 from={RAMP_START * TRANSFER_RAMP:.6g}",
                          'echo "held_vin = $&vzero"', "destroy all"]
            lines.append("alter vtie dc=0")
    return "\n".join(lines)


def transfer_curve(files, vdd):
    """vin against iout, the two chopper phases averaged on the first one's currents.

    Each phase is given as the files of its ramps, up and down from zero.
    """
    curves = []
    for pair in files:
        ramps = [table(path, 3, scale=True) for path in pair]
        data = np.concatenate([ramp[ramp[:, 0] >= RAMP_START * ramp[-1, 0]] for ramp in ramps])
        iout, vin, vcm = data[:, 1], data[:, 2], data[:, 3]
        inside = np.abs(iout) <= CURVE_LIMIT
        iout, vin, vcm = iout[inside], vin[inside], vcm[inside]
        if np.any(np.abs(vcm - vdd / 2) > 0.3 * vdd):
            raise ModelError(f"{pair[0]}: the output common mode left mid supply")
        order = np.argsort(vin, kind="stable")
        iout, vin = iout[order], vin[order]
        keep = np.concatenate([[True], np.diff(vin) > 0])
        iout, vin = iout[keep], vin[keep]
        if np.any(np.diff(iout) <= 0):
            raise ModelError(f"{pair[0]}: the transfer is not monotonic")
        curves.append((iout, vin))
    first = curves[0][0]
    low = max(curve[0][0] for curve in curves)
    high = min(curve[0][-1] for curve in curves)
    currents = first[(first >= low) & (first <= high)]
    if currents[0] > -12e-6 or currents[-1] < 12e-6:
        raise ModelError(f"the transfer covers {currents[0]:g} to {currents[-1]:g} A, not +-12 uA")
    voltages = np.mean([np.interp(currents, iout, vin) for iout, vin in curves], axis=0)
    return {"iout": [float(value) for value in currents], "vin": [float(value) for value in voltages]}


def held_gains(text, count):
    """Gain in dB with the chopper held, from A - B at zero output current at
    each output level, both phases averaged, one figure a temperature."""
    values = printed_once(text, "held_vin", 2 * len(HELD_LEVELS) * count)
    gains = []
    for index in range(count):
        phases = []
        for phase in range(2):
            start = (2 * index + phase) * len(HELD_LEVELS)
            high, low = values[start:start + 2]
            if high <= low:
                raise ModelError(f"A - B does not follow the output with the chopper held: {high:g} V, {low:g} V")
            phases.append(20 * math.log10((HELD_LEVELS[0] - HELD_LEVELS[1]) / (high - low)))
        gains.append(float(np.mean(phases)))
    return gains


def simulate_transfer(corner):
    values = {"analyses": transfer_analyses(TEMPERATURES), "span": TRANSFER_PROBE, "ramp": TRANSFER_RAMP}
    text = run_deck(corner, "transfer.sp", "transfer", values)
    spans = printed_once(text, "transfer_span", 2 * len(TEMPERATURES))
    if not all(1e-6 < span < 10e-3 for span in spans):
        raise ModelError(f"an input span of the transfer is out of range: {spans}")
    folder = corner["folder"] / "blocks"
    curves = [transfer_curve([[folder / f"transfer_{phase}_{celsius:g}_{name}.dat" for name in ("up", "down")]
                              for phase in (1, 2)], corner["vdd"]) for celsius in TEMPERATURES]
    return curves, held_gains(text, len(TEMPERATURES))


# int1 chopped gain

def simulate_gain(corner, celsius):
    header = header_variant(corner, f"header_gain_{celsius:g}.spice", temperature=celsius)
    text = run_deck(corner, "gain.sp", f"gain_{celsius:g}", {"header": header})
    return printed_once(text, "gain_db", 1)[0] * printed_once(text, "gain_sign", 1)[0]


# noise

def silent_bodies(contributions, names):
    """Check that .noise leaves every listed resistor body out, as ngspice does
    for a resistor whose value depends on its voltage.

    A listed body that .noise does hear would be counted twice.
    """
    if "onoise_spectrum" not in contributions:
        raise ModelError(".noise wrote no onoise_spectrum")
    if not any(name.startswith("onoise_r.") or name.startswith("onoise.m.") for name in contributions):
        raise ModelError(".noise wrote no device contributions")
    for element in names:
        values = contributions.get(f"onoise_{element}")
        if values is not None and np.any(values != 0):
            raise ModelError(f"{element} is heard by .noise and would be counted twice")
    return list(names)


def body_noise(text, bodies, celsius, index=0, count=1):
    """4kT/R of each silent body, carried to the output by its printed transfer (V^2/Hz).

    The log holds count operating points with their transfers, and index picks one.
    """
    total = 0.0
    for element, (source, _) in bodies.items():
        resistance = printed_once(text, f"r_{source}", count)[index]
        transfer = printed_once(text, f"h_{source}", count)[index]
        if resistance <= 0:
            raise ModelError(f"{element}: resistance {resistance:g} ohm")
        total += 4 * BOLTZMANN * (celsius + KELVIN) / resistance * transfer ** 2
    return total


def body_analyses(bodies, output):
    """Resistance of each body at the operating point, then its current-to-output transfer."""
    lines = []
    for element, (source, probe) in bodies.items():
        top, bottom = f"{element[2:].rsplit('.', 1)[0]}.t1", f"{element[2:].rsplit('.', 1)[0]}.t2"
        lines += [f"let value = (v({top}) - v({bottom}))/{probe}", f'echo "r_{source} = $&value"']
    for element, (source, _) in bodies.items():
        lines += [f"alter {source} acmag=1", "ac lin 1 1k 1k", f"let value = mag({output})",
                  f'echo "h_{source} = $&value"', f"alter {source} acmag=0", "destroy"]
    return lines


BRIDGE_BODIES = {
    f"r.xbridge.{resistor}.rbody": (f"ibody_{resistor[1:]}", f"@r.xbridge.{resistor}.rend1[i]")
    for resistor in XHIGH_BODIES
}


def bridge_noise_analyses(temperatures):
    lines = []
    for celsius in temperatures:
        lines += [f"option temp={celsius:g}"]
        for level in (1, 0):
            lines += [f"alter vd dc={level}*supply", f"alter vdb dc={1 - level}*supply", "op"]
            body = body_analyses(BRIDGE_BODIES, "v(a) - v(b)")
            lines += body[:2 * len(BRIDGE_BODIES)]
            lines += ["noise v(a, b) vdummy lin 1 1k 1k 1", f"write bridge_noise_{level}_{celsius:g}.raw all",
                      "destroy all"]
            lines += body[2 * len(BRIDGE_BODIES):]
    return "\n".join(lines)


def bridge_noise(corner, folder, text, temperatures):
    """Differential noise of the bridge at the virtual grounds, D high and low averaged (V^2/Hz)."""
    densities = []
    count = 2 * len(temperatures)
    index = 0
    for celsius in temperatures:
        levels = []
        for level in (1, 0):
            vectors = raw_ascii(folder / f"bridge_noise_{level}_{celsius:g}.raw")
            silent_bodies(vectors, BRIDGE_BODIES)
            heard = float(vectors["onoise_spectrum"][0]) ** 2
            levels.append(heard + body_noise(text, BRIDGE_BODIES, celsius, index, count))
            index += 1
        densities.append(float(np.mean(levels)))
    return densities


def simulate_bridge_noise(corner):
    text = run_deck(corner, "bridge_noise.sp", "bridge_noise", {"analyses": bridge_noise_analyses(TEMPERATURES)})
    return bridge_noise(corner, corner["folder"] / "blocks", text, TEMPERATURES)


# int1 noise: the .noise points, white noise taken at the last one
NOISE_FREQUENCIES = (1.0, 10.0, 100.0, 1000.0)

# nets of int1_core on either side of the output choppers
CHOPPED_NETS = ("dp1", "dp2", "dn1", "dn2")
UNCHOPPED_NETS = ("x1", "x2", "y1", "y2", "outp", "outn")


def subcircuit_devices(path, name="int1_core"):
    """Instance name, model and terminal nets of each device of one subcircuit, names in lower case."""
    text = Path(path).read_text().lower()
    found = re.search(rf"(?ms)^\.subckt\s+{name}\b.*?^\.ends", text)
    if not found:
        raise ModelError(f"{path}: no subcircuit {name}")
    devices = {}
    for line in re.sub(r"\n\+", " ", found.group(0)).splitlines()[1:-1]:
        # quoted and braced parameter values can hold spaces
        words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
        if not words or words[0][0] not in "xmr":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] == "r":
            model, nodes = "r", nodes[:2]
        elif words[0][0] == "m":
            model, nodes = nodes[4], nodes[:4]
        else:
            model, nodes = nodes[-1], nodes[:-1]
        devices[words[0]] = (model, nodes)
    return devices


def unchopped_devices(devices):
    """Devices after the output choppers, whose flicker noise is not chopped.

    A transistor counts when a drain or its gate lies on X1, X2, Y1, Y2, OUTP
    or OUTN, unless it is a chopper switch between those nets and DP1, DP2,
    DN1 or DN2. Extraction does not keep drain and source apart, so both
    diffusions are read. A resistor counts when its chain of segments reaches
    one of those nets, because extraction splits a resistor into segments
    joined by nets that nothing else touches.
    """
    transistors = {name: nodes for name, (model, nodes) in devices.items() if "fet" in model}
    resistors = {name: nodes[:2] for name, (model, nodes) in devices.items() if model == "r" or "res_" in model}
    unchopped = set(UNCHOPPED_NETS)
    switches = {name for name, nodes in transistors.items()
                if {nodes[0], nodes[2]} & set(CHOPPED_NETS) and {nodes[0], nodes[2]} & unchopped}
    if not switches:
        raise ModelError("int1_core has no output chopper switch between DP1, DP2, DN1, DN2 and X1, X2, Y1, Y2")
    after = {name for name, nodes in transistors.items()
             if name not in switches and {nodes[0], nodes[1], nodes[2]} & unchopped}

    # nets that only resistor segments touch join one chain
    touched = {}
    for name, (model, nodes) in devices.items():
        for net in nodes:
            touched.setdefault(net, set()).add(name)
    inner = {net for net, names in touched.items() if names <= set(resistors) and len(names) == 2}
    reached = set(unchopped)
    grown = True
    while grown:
        grown = False
        for name, nodes in resistors.items():
            if name not in after and set(nodes) & reached:
                after.add(name)
                new = set(nodes) & inner - reached
                reached |= new
                grown = True
    if not any(name in transistors for name in after):
        raise ModelError("int1_core has no transistor after its output choppers")
    return after


def int1_noise_analyses(temperatures):
    """.noise at each temperature and chopper phase. The summary count makes ngspice
    keep each device's contribution, and the spectrum is the first of the two plots."""
    lines = []
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    for celsius in temperatures:
        lines.append(f"option temp={celsius:g}")
        for phase in (1, 2):
            level_high, level_low = ("supply", "0") if phase == 1 else ("0", "supply")
            lines += [f"alter vph1 dc={level_high}", f"alter vph1b dc={level_low}", f"alter vph2 dc={level_low}",
                      f"alter vph2b dc={level_high}",
                      f"noise v(outp, outn) vsignal dec 1 {low:g} {high:g} 1", "setplot noise1",
                      f"write int1_noise_{phase}_{celsius:g}.raw all", "destroy all"]
    return "\n".join(lines)


def core_instance(name):
    """The int1_core instance of a .noise contribution, or None for another block's."""
    found = re.match(r"onoise(?:\.m|_r)\.xcore\.([^.]+?)(?=[._]|$)", name)
    return found.group(1) if found else None


def int1_noise_density(vectors, devices, unchopped):
    """int1's own input-referred noise: the white density at the last point and the
    flicker density of the devices after the output choppers at every point, V^2/Hz.

    The contributions of the core and the bias cell are summed at the output
    and referred to the input by the gain from the series source at each
    point. devices are the core's, by instance, and unchopped those after
    the output choppers. The flicker terms of every other device are left
    out, because chopping moves them to the clock, and their thermal noise
    stays.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ModelError(f"the int1 .noise wrote no {name}")
    frequency = vectors["frequency"]
    if len(frequency) != len(NOISE_FREQUENCIES) or not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
        ran = ", ".join(f"{value:g}" for value in frequency)
        wanted = ", ".join(f"{value:g}" for value in NOISE_FREQUENCIES)
        raise ModelError(f"the int1 .noise ran at {ran} Hz, not at {wanted} Hz")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not np.all(gain > 0):
        raise ModelError("the int1 .noise has no gain")
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    present = set(names)
    own = [name for name in names if ".xcore." in name or ".xbias." in name]
    if not any(core_instance(name) for name in own):
        raise ModelError("the int1 .noise lists no contribution of the core")

    # ngspice lists a device's total, then its parts named by the total and a suffix
    totals = [name for name in own if name.rsplit(".", 1)[0] not in present and name.rsplit("_", 1)[0] not in present]
    flicker = [name for name in own if name.endswith("1overf") and name not in totals]
    white = sum(vectors[name][-1] ** 2 for name in totals) - sum(vectors[name][-1] ** 2 for name in flicker)
    if not white > 0:
        raise ModelError("the int1 .noise leaves no white noise")

    unknown = sorted({core_instance(name) for name in own} - {None} - set(devices))
    if unknown:
        raise ModelError(f"the int1 .noise lists core devices that the netlist lacks: {', '.join(unknown[:5])}")
    kept = [name for name in flicker if core_instance(name) in unchopped]
    if not kept:
        raise ModelError("the int1 .noise lists no flicker of the devices after the output choppers")
    density = sum(vectors[name] ** 2 for name in kept)
    return float(white / gain[-1] ** 2), density / gain ** 2


def simulate_int1_noise(corner):
    """White density and flicker densities of int1 at each temperature, both phases averaged."""
    devices = subcircuit_devices(corner["netlist"])
    unchopped = unchopped_devices(devices)
    run_deck(corner, "int1_noise.sp", "int1_noise", {"analyses": int1_noise_analyses(TEMPERATURES)})
    folder = corner["folder"] / "blocks"
    white, flicker = [], []
    for celsius in TEMPERATURES:
        phases = [int1_noise_density(raw_ascii(folder / f"int1_noise_{phase}_{celsius:g}.raw"), devices, unchopped)
                  for phase in (1, 2)]
        white.append(float(np.mean([phase[0] for phase in phases])))
        flicker.append([float(value) for value in np.mean([phase[1] for phase in phases], axis=0)])
    return white, flicker


# offset samples

def offset_analyses(temperatures):
    lines = []
    for celsius in temperatures:
        lines += [f"option temp={celsius:g}", "tran 1n $&t_end 0 30n"]
        for name, vector in (("ena_start", "v(ena)"), ("a_start", "v(a)"), ("b_start", "v(b)"),
                             ("outp_start", "v(outp)"), ("outn_start", "v(outn)")):
            lines.append(f"meas tran {name} find {vector} at=$&t_avg")
        lines += ["let vg = (a_start + b_start)/2", "let vocm = (outp_start + outn_start)/2",
                  "let biased = (abs(vg - supply/2) lt 0.06) & (abs(vocm - supply/2) lt 0.3) & (ena_start gt 0.9*supply)",
                  'echo "biased = $&biased"',
                  "let vid_int = integ(v(a) - v(b))", "let ia_int = integ(i(vprobe_a))", "let ib_int = integ(i(vprobe_b))"]
        for name in ("vid", "ia", "ib"):
            lines += [f"meas tran {name}_from find {name}_int at=$&t_avg", f"meas tran {name}_to find {name}_int at=$&t_end",
                      f"let {name}_avg = ({name}_to - {name}_from)/(t_end - t_avg)", f'echo "{name} = $&{name}_avg"']
        lines.append("destroy all")
    return "\n".join(lines)


def converter_offset(vid, pin_a, pin_b, ohms=BRIDGE_OHMS):
    """Offset that the converter integrates: A - B plus the pin currents through the bridge impedance (V)."""
    return vid + ohms * (pin_a - pin_b)


def offset_sample(corner, seed):
    header = header_variant(corner, f"header_seed_{seed}.spice", seed=seed)
    text = run_deck(corner, "offset.sp", f"offset_{seed}", {"header": header, "analyses": offset_analyses(TEMPERATURES)})
    return offsets_printed(text, len(TEMPERATURES))


def offsets_printed(text, count):
    """The residual offset at each temperature of one sample's log (V)."""
    biased = printed_once(text, "biased", count)
    if not all(value == 1 for value in biased):
        raise ModelError("int1 was not biased when the offset average started")
    vid, pin_a, pin_b = (printed_once(text, name, count) for name in ("vid", "ia", "ib"))
    return [converter_offset(*values) for values in zip(vid, pin_a, pin_b)]


# DAC edge charge

def edge_bits(mu):
    """The whole D sequence, and the clocks at which each window starts."""
    first, second = EDGE_PATTERNS[mu]
    lead = EDGE_LEAD[mu]
    if first.count("1") != second.count("1") or first[0] != second[0] or first[-1] != second[-1] \
            or len(first) != len(second):
        raise ModelError(f"the edge patterns at mu = {mu} differ in duty, length, first or last bit")
    if sum(index for index, bit in enumerate(first) if bit == "1") != \
            sum(index for index, bit in enumerate(second) if bit == "1"):
        raise ModelError(f"the edge patterns at mu = {mu} put their ones at different mean positions")
    if lead.count("1") * len(first) != first.count("1") * len(lead) or lead[-1] != first[-1]:
        raise ModelError(f"the lead-in at mu = {mu} differs in duty or last bit from the patterns")
    bits = lead + first + second + first + first[:1]
    start = len(lead)
    return [int(bit) for bit in bits], tuple(start + index * len(first) for index in range(4))


def pairs(pattern):
    """Rising-plus-falling pairs of a pattern repeated without end."""
    changes = sum(pattern[index] != pattern[index - 1] for index in range(len(pattern)))
    return changes / 2


def pwl_points(bits, vdd, first_edge, invert=False):
    points = [(0.0, (1 - bits[0] if invert else bits[0]) * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = first_edge + index * PERIOD + D_DELAY
            old, new = bits[index - 1], bits[index]
            if invert:
                old, new = 1 - old, 1 - new
            points += [(start, old * vdd), (start + D_EDGE, new * vdd)]
    return " ".join(f"{when:.12g} {level:.6g}" for when, level in points)


def simulate_edge(corner, celsius, mu):
    bits, windows = edge_bits(mu)
    first_edge = 0.5e-6
    header = header_variant(corner, f"header_edge_{celsius:g}.spice", temperature=celsius)
    boundaries = [first_edge + clock * PERIOD + PERIOD / 4 for clock in windows]
    stop = boundaries[-1] + EDGE_STEP
    lines = [f"tran 5n {stop:.9g} 0 {EDGE_STEP:.3g}", "let iq = (i(vqp) - i(vqn))/2", "let q = integ(iq)",
             "let vod = v(y1p) - v(y1n)", "let vg = v(a) - v(b)"]
    for index, when in enumerate(boundaries):
        lines += [f"meas tran vod{index} find vod at={when:.9g}", f'echo "vod_{index} = $&vod{index}"']

    # Window charges from q less its value at the first boundary, because a
    # measure keeps seven digits: of q itself that would be 0.01 fC.
    lines += [f"meas tran q_first find q at={boundaries[0]:.9g}", "let q_window = q - q_first"]
    for index, when in enumerate(boundaries):
        lines.append(f"meas tran q{index} find q_window at={when:.9g}")
    lines += ["let window_a = q1 - q0", "let window_b = q2 - q1", "let window_c = q3 - q2",
              "let window_difference = window_b - (window_a + window_c)/2",
              'echo "window_a = $&window_a"', 'echo "window_b = $&window_b"', 'echo "window_c = $&window_c"',
              'echo "window_difference = $&window_difference"']

    # A - B over each of the two clocks before the first window, a few mV once settled
    for index in (1, 2):
        start = boundaries[0] - index * PERIOD
        lines += [f"meas tran vg_before{index} avg vg from={start:.9g} to={start + PERIOD:.9g}",
                  f'echo "vg_before = $&vg_before{index}"']
    lines += [f"wrdata edge_{celsius:g}_{mu:g}.dat vod vg q v(ph1) v(d)"]
    lines += [f"meas tran ph1_high max v(ph1) from={boundaries[0]:.9g} to={boundaries[-1]:.9g}",
              f"meas tran ph1_low min v(ph1) from={boundaries[0]:.9g} to={boundaries[-1]:.9g}",
              f"meas tran ena_low min v(ena) from=0 to={stop:.9g}",
              'echo "ph1_high = $&ph1_high"', 'echo "ph1_low = $&ph1_low"', 'echo "ena_low = $&ena_low"']
    values = {"header": header, "mu": mu, "tfirst": f"{first_edge:.9g}", "analyses": "\n".join(lines),
              "quiet_stop": f"{EDGE_QUIET:.3g}", "quiet_step": f"{EDGE_QUIET_STEP:.3g}",
              "d_points": pwl_points(bits, corner["vdd"], first_edge),
              "db_points": pwl_points(bits, corner["vdd"], first_edge, invert=True)}
    text = run_deck(corner, "edge.sp", f"edge_{celsius:g}_{mu:g}", values)
    first, second = EDGE_PATTERNS[mu]
    return edge_charge(text, corner["vdd"], pairs(second) - pairs(first))


def edge_charge(text, vdd, extra_pairs):
    """Net charge error on C1 of one rising plus one falling D edge (C).

    The second window is compared with the mean of the first pattern's two windows around it.
    """
    first = printed_once(text, "window_a", 1)[0]
    second = printed_once(text, "window_b", 1)[0]
    again = printed_once(text, "window_c", 1)[0]
    difference = printed_once(text, "window_difference", 1)[0]
    expected = second - (first + again) / 2
    if abs(difference - expected) > 3e-5 * max(abs(first), abs(second), abs(again)) + 1e-20:
        raise ModelError(f"the window charges {first:g}, {second:g} and {again:g} C do not differ by {difference:g} C")
    outputs = [printed_once(text, f"vod_{index}", 1)[0] for index in range(4)]
    settling = printed_once(text, "vg_before", 2)
    if max(abs(value) for value in settling) > SETTLED_VG:
        raise ModelError(f"int1 had not settled before the first edge window: A - B averaged {settling} V")
    if printed_once(text, "ph1_high", 1)[0] < 0.9 * vdd or printed_once(text, "ph1_low", 1)[0] > 0.1 * vdd:
        raise ModelError("the choppers did not run in the edge bench")
    if printed_once(text, "ena_quiet", 1)[0] < 0.9 * vdd:
        raise ModelError("ENA was not high in the quiet start of the edge bench")
    if abs(printed_once(text, "vg_quiet", 1)[0]) > SETTLED_VG:
        raise ModelError("int1 did not hold its inputs together in the quiet start of the edge bench")
    if printed_once(text, "ena_low", 1)[0] < 0.9 * vdd:
        raise ModelError("clkgen's synchroniser did not hold ENA high through the edge bench")
    if max(abs(value) for value in outputs) > 0.8 * vdd:
        raise ModelError(f"int1's output left its range in the edge bench: {outputs}")
    if extra_pairs == 0:
        raise ModelError("the edge patterns have the same number of edges")
    return difference / extra_pairs


# whole corner

def simulate(environment, workers=1):
    """Every block simulation of one corner, as the dict that blocks.json holds."""
    corner = corner_environment(environment)
    folder = corner["folder"] / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    jobs = [(simulate_bridge, (corner,)), (simulate_transfer, (corner,)), (simulate_int1_noise, (corner,)),
            (simulate_bridge_noise, (corner,))]
    jobs += [(simulate_gain, (corner, celsius)) for celsius in TEMPERATURES]
    jobs += [(offset_sample, (corner, seed)) for seed in OFFSET_SEEDS]
    jobs += [(simulate_edge, (corner, celsius, mu)) for celsius in TEMPERATURES for mu in EDGE_PATTERNS]
    results = run_decks(jobs, workers)
    (bridge, supplies), (transfers, held), (int1_noise, int1_flicker), bridge_density = results[:4]
    gains = results[4:4 + len(TEMPERATURES)]
    samples = results[4 + len(TEMPERATURES):4 + len(TEMPERATURES) + len(OFFSET_SEEDS)]
    edges = results[4 + len(TEMPERATURES) + len(OFFSET_SEEDS):]

    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = spent.ru_utime + spent.ru_stime - started.ru_utime - started.ru_stime
    mus = list(EDGE_PATTERNS)
    blocks = {
        "corner": corner["corner"], "process": corner["process"], "vdd": corner["vdd"],
        "temperatures": list(TEMPERATURES),
        "bridge": bridge,
        "bridge_supplies": supplies,
        "int1": {
            "transfer": transfers,
            "gain_db": gains,
            "gain_held_db": held,
            "noise_density": int1_noise,
            "flicker": {"frequency": list(NOISE_FREQUENCIES), "density": int1_flicker},
            "offset_samples": [[sample[index] for sample in samples] for index in range(len(TEMPERATURES))],
            "offset_seeds": list(OFFSET_SEEDS),
            "edge_charge": {"mu": mus, "pair": [edges[index * len(mus):(index + 1) * len(mus)]
                                                for index in range(len(TEMPERATURES))]},
        },
        "bridge_noise_density": bridge_density,
        "int2": {"g2": G2, "c2": C2},
        "comparator": {"weight_int1": WEIGHT_INT1},
        "cpu_seconds": seconds,
    }
    (corner["folder"] / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    return blocks


def scalar_figures(blocks):
    """name = value lines of the dict's figures, one temperature a suffix."""
    lines = []
    for index, celsius in enumerate(blocks["temperatures"]):
        tag = f"{celsius:g}".replace("-", "m")
        int1 = blocks["int1"]
        for name, value in (("rp", blocks["bridge"]["rp"][index]), ("rn", blocks["bridge"]["rn"][index]),
                            ("rdac", blocks["bridge"]["rdac"][index]), ("rswitch", blocks["bridge"]["rswitch"][index]),
                            ("int1_gain_db", int1["gain_db"][index]),
                            ("int1_noise_nv", math.sqrt(int1["noise_density"][index]) * 1e9),
                            ("int1_flicker_nv_10hz", math.sqrt(np.interp(
                                10.0, int1["flicker"]["frequency"], int1["flicker"]["density"][index])) * 1e9),
                            ("bridge_noise_nv", math.sqrt(blocks["bridge_noise_density"][index]) * 1e9),
                            ("offset_worst_uv", max(abs(value) for value in int1["offset_samples"][index]) * 1e6)):
            lines.append(f"{name}_{tag} = {value:.6g}")
        for mu, charge in zip(int1["edge_charge"]["mu"], int1["edge_charge"]["pair"][index]):
            lines.append(f"edge_charge_fc_{tag}_mu{mu:g} = {charge * 1e15:.6g}")
    lines.append(f"blocks_cpu_s = {blocks['cpu_seconds']:.4g}")
    return lines


def main(arguments):
    workers = 1
    if arguments[:1] == ["-j"] and len(arguments) == 2 and arguments[1].isdigit():
        workers = int(arguments[1])
    elif arguments:
        print("usage: python3 -m model.blocks [-j N]", file=sys.stderr)
        return 2
    try:
        blocks = simulate(os.environ, workers)
    except ModelError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(scalar_figures(blocks)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
