"""int1 saturation margins"""

import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

# Roles of the int1 core devices: type, drain, gate, source. Nets match without
# regard to case, drain and source in either order (the extraction names them
# by position), a gate of None matches any net, and "!NET" any net but NET.
ROLES = {
    "MPA": ("pfet", "FA", "!DS", "VDD"),
    "MPB": ("pfet", "FB", "!DS", "VDD"),
    "MPCA": ("pfet", "FA", "DS", "VDD"),
    "MPCB": ("pfet", "FB", "DS", "VDD"),
    "MPC1": ("pfet", "DP1", None, "FA"),
    "MPC2": ("pfet", "DP2", None, "FB"),
    "MNA": ("nfet", "NA", "VBN", "VSS"),
    "MNB": ("nfet", "NB", "VBN", "VSS"),
    "MNC1": ("nfet", "DN1", None, "NA"),
    "MNC2": ("nfet", "DN2", None, "NB"),
    "MPREF": ("pfet", "IREF", "IREF", "VDD"),
    "MNREF": ("nfet", "VBN", "VBN", "VSS"),
    "MNCN": ("nfet", "VCN", "VCN", "VSS"),
    "MPCP": ("pfet", "VCP", "VCP", "RCP"),
}

SUBCIRCUIT = "int1_core"
INSTANCE = "xcore"
DECK = Path(__file__).resolve().parent / "headroom_op.sp"

# chopper phases: PH1 high, then PH2 high
PHASES = {"phase1": 1, "phase2": 0}

# working state: inputs and outputs near VDD/2, bias current flowing
INPUT_WINDOW = 0.06
OUTPUT_WINDOW = 0.3
LEAST_BIAS = 0.5e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HeadroomError(Exception):
    pass


# netlist

def subcircuit_devices(text, name=SUBCIRCUIT):
    """Transistors of one subcircuit: instance, model, drain, gate, source."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue

        # nodes and model come before the first parameter
        plain = []
        for word in words[1:]:
            if "=" in word:
                break
            plain.append(word)
        if len(plain) < 2:
            continue
        model = plain[-1]
        nodes = plain[:-1]
        kind = "pfet" if "pfet" in model.lower() else "nfet" if "nfet" in model.lower() else None
        if kind is None:
            continue
        if len(nodes) != 4:
            raise HeadroomError(f"transistor {words[0]} has {len(nodes)} nodes, not 4: {line.strip()}")
        drain, gate, source, _ = nodes
        devices.append({"instance": words[0], "model": model, "kind": kind,
                        "drain": drain, "gate": gate, "source": source})
    if not found:
        raise HeadroomError(f"the netlist has no subcircuit {name}")
    if inside:
        raise HeadroomError(f"subcircuit {name} has no .ends")
    return devices


def net_matches(pattern, net):
    """Whether a net fits a role's pattern."""
    if pattern is None:
        return True
    if pattern.startswith("!"):
        return net.lower() != pattern[1:].lower()
    return net.lower() == pattern.lower()


def role_matches(role, device):
    """Whether a device fits a role, drain and source either way round."""
    kind, drain, gate, source = role
    if device["kind"] != kind or not net_matches(gate, device["gate"]):
        return False
    forward = net_matches(drain, device["drain"]) and net_matches(source, device["source"])
    reverse = net_matches(drain, device["source"]) and net_matches(source, device["drain"])
    return forward or reverse


def assign_roles(devices, roles=ROLES):
    """Every instance of each role; a role with none, or a device with two roles, fails."""
    assigned = {name: [] for name in roles}
    for device in devices:
        names = [name for name, role in roles.items() if role_matches(role, device)]
        if len(names) > 1:
            raise HeadroomError(f"device {device['instance']} fits roles {', '.join(names)}")
        if names:
            assigned[names[0]].append(device)
    empty = [name for name, found in assigned.items() if not found]
    if empty:
        raise HeadroomError(f"no device of the int1 core fits role {', '.join(empty)}")
    return assigned


def probe_path(device, instance=INSTANCE):
    """ngspice path of the kit's transistor inside one wrapped device."""
    return f"@m.{instance}.{device['instance']}.m{device['model']}".lower()


# operating point

def printed(text, name):
    """The one value printed as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I | re.M)
    words = pattern.findall(text)
    if len(words) != 1:
        raise HeadroomError(f"{name} was printed {len(words)} times, not once")
    if not re.fullmatch(NUMBER, words[0]):
        raise HeadroomError(f"{name} = {words[0]!r} is not a number")
    value = float(words[0])
    if not math.isfinite(value):
        raise HeadroomError(f"{name} = {words[0]} is not finite")
    return value


def working_state(text, vdd):
    """Node voltages and bias current of the op, checked against the working state."""
    if printed(text, "op_status") != 1:
        raise HeadroomError("the operating point failed")
    nodes = {name: printed(text, f"v({name})") for name in ("a", "b", "outp", "outn")}
    bias = printed(text, "i(viref)")
    for name in ("a", "b"):
        if abs(nodes[name] - vdd / 2) > INPUT_WINDOW:
            raise HeadroomError(f"input {name.upper()} sits at {nodes[name]:.4f} V, "
                                f"more than {1e3 * INPUT_WINDOW:.0f} mV from VDD/2")
    for name in ("outp", "outn"):
        if abs(nodes[name] - vdd / 2) > OUTPUT_WINDOW:
            raise HeadroomError(f"output {name.upper()} sits at {nodes[name]:.4f} V, more than "
                                f"{OUTPUT_WINDOW:.1f} V from VDD/2 (int1's second DC state?)")
    if bias < LEAST_BIAS:
        raise HeadroomError(f"the bias cell gives int1 {1e6 * bias:.3f} uA")
    return nodes, bias


def margin(vds, vdsat):
    """Vds - Vdsat in V, on magnitudes, so PMOS and swapped terminals read alike."""
    return abs(vds) - abs(vdsat)


def device_margins(text, assigned):
    """Each role's instances with their Vds, Vdsat and margin."""
    margins = {}
    for name, devices in assigned.items():
        margins[name] = []
        for device in devices:
            path = probe_path(device)
            vds = printed(text, f"{path}[vds]")
            vdsat = printed(text, f"{path}[vdsat]")
            margins[name].append((margin(vds, vdsat), device["instance"], vds, vdsat))
    return margins


def worst(margins):
    """The smallest margin of each role, and the role with the smallest of all."""
    least = {}
    for name, items in margins.items():
        if not items:
            raise HeadroomError(f"role {name} has no margin")
        least[name] = min(items, key=lambda item: item[0])
    role = min(least, key=lambda name: least[name][0])
    return least, role


# running ngspice

# The op alone lands in int1's second DC state (outputs near VSS, input pair
# off) even with nodesets on the inputs and outputs, so every node is set to
# where a transient from EN rising settles.
START = """\
* settle from EN rising, every output point on the microsecond grid
option interp
tran 1u {stop}
set filetype=ascii
write start.raw all"""
START_MICROSECONDS = 40
HELD_ENABLE = "vena ENA 0 {vdd}\nvenab ENAB 0 0"
RISING_ENABLE = ("vena ENA 0 pwl(0 0 100n 0 102n {vdd})\n"
                 "venab ENAB 0 pwl(0 {vdd} 100n {vdd} 102n 0)")
OPERATING_POINT = """\
* operating point, which must not fall back to a transient
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end

* nodes and bias current
print v(a) v(b) v(outp) v(outn) i(viref)

* each matched device
{probes}"""
SETTLED = 1e-3


def raw_last_point(text, stop):
    """Node voltages at the last point of an ASCII raw file, which must be at stop."""
    lines = [line for line in text.splitlines() if line.strip()]
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        values = lines[lines.index("Values:") + 1:]
        points = len(values) // count
        if points < 2 or len(values) != points * count:
            raise ValueError("the values do not fill whole points")
        table = [[float(line.split()[-1]) for line in values[point * count:(point + 1) * count]]
                 for point in (points - 2, points - 1)]
    except (StopIteration, ValueError, IndexError) as error:
        raise HeadroomError(f"the start's raw file is unreadable: {error}") from None
    if names[0] != "time" or abs(table[1][0] - stop) > 1e-3 * stop:
        raise HeadroomError(f"the start ended at {table[1][0]:g} s, not {stop:g} s")
    before = dict(zip(names, table[0]))
    last = dict(zip(names, table[1]))
    for node in ("v(a)", "v(b)", "v(outp)", "v(outn)"):
        if node not in last:
            raise HeadroomError(f"the start's raw file has no {node}")
        if abs(last[node] - before[node]) > SETTLED:
            raise HeadroomError(f"{node} still moves by {1e3 * (last[node] - before[node]):.2f} mV "
                                f"in the start's last microsecond")
    return {name: value for name, value in last.items() if name.startswith("v(") and "#" not in name}


def write_deck(folder, header, netlist, phase, name, enable, nodesets, analysis):
    """One deck of one chopper phase."""
    text = string.Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, ph1=PHASES[phase], enable=enable, nodesets=nodesets,
        analysis=analysis)
    deck = folder / f"headroom_{phase}_{name}.sp"
    deck.write_text(text)
    return deck


def operating_point(folder, header, netlist, phase, assigned):
    """The log of the op of one phase, from nodesets where the start settled."""
    stop = START_MICROSECONDS * 1e-6
    deck = write_deck(folder, header, netlist, phase, "start", RISING_ENABLE, "",
                      START.format(stop=f"{START_MICROSECONDS}u"))
    run_ngspice(deck)
    raw = deck.parent / "start.raw"
    if not raw.is_file():
        raise HeadroomError(f"{deck} wrote no start.raw")
    nodes = raw_last_point(raw.read_text(), stop)
    raw.rename(deck.with_suffix(".raw"))
    nodesets = ".nodeset\n" + "\n".join(f"+ {node}={value:.9g}" for node, value in nodes.items())

    probes = []
    for devices in assigned.values():
        for device in devices:
            path = probe_path(device)
            probes.append(f"print {path}[vds]")
            probes.append(f"print {path}[vdsat]")
    deck = write_deck(folder, header, netlist, phase, "op", HELD_ENABLE, nodesets,
                      OPERATING_POINT.format(probes="\n".join(probes)))
    return run_ngspice(deck)


def run_ngspice(deck):
    """Run one deck in batch mode and return its log."""
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise HeadroomError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise HeadroomError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    error = re.search(r"(?im)^.*\b(error|could not find|singular matrix|timestep too small)\b.*$", text)
    if error:
        raise HeadroomError(f"{deck}: {error.group(0).strip()} (see {log})")
    return text


def main():
    try:
        needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise HeadroomError(f"the environment lacks {', '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])

        # find the devices of each role
        assigned = assign_roles(subcircuit_devices(netlist.read_text()))
        for name, devices in assigned.items():
            print(f"headroom: {name}: {' '.join(device['instance'] for device in devices)}", flush=True)

        # one op for each chopper phase
        results = {}
        for phase in PHASES:
            text = operating_point(folder, header, netlist, phase, assigned)
            nodes, bias = working_state(text, vdd)
            print(f"headroom: {phase}: A {nodes['a']:.4f} V, B {nodes['b']:.4f} V, OUTP {nodes['outp']:.4f} V, "
                  f"OUTN {nodes['outn']:.4f} V, bias {1e6 * bias:.3f} uA", flush=True)
            margins = device_margins(text, assigned)
            for name, items in margins.items():
                for value, instance, vds, vdsat in items:
                    print(f"headroom: {phase}: {name} {instance}: vds {vds:.4f} V, vdsat {vdsat:.4f} V, "
                          f"margin {1e3 * value:.1f} mV")
            results[phase] = margins
    except (HeadroomError, OSError, ValueError) as error:
        print("op_status = 0")
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    # worst of both phases, role by role
    combined = {name: [(value, f"{instance} in {phase}", vds, vdsat)
                       for phase in results for value, instance, vds, vdsat in results[phase][name]]
                for name in ROLES}
    least, role = worst(combined)
    print("op_status = 1")
    for name, (value, where, _, _) in least.items():
        print(f"headroom: {name} smallest at {where}")
        print(f"{name.lower()}_mv = {1e3 * value:.2f}")
    print(f"headroom: the smallest margin is that of {role} ({least[role][1]})")
    print(f"headroom_mv = {1e3 * least[role][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
