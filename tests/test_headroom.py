"""int1 saturation margin tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402
from headroom import HeadroomError  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "benches" / "headroom.py"
CORE = (CASES / "headroom_core.spice").read_text()
LOG = (CASES / "headroom_op_log.txt").read_text()


def instances(assigned):
    return {name: sorted(device["instance"] for device in devices) for name, devices in assigned.items()}


# netlist matching

def test_devices_come_from_the_core_alone_with_continuations_joined():
    devices = headroom.subcircuit_devices(CORE)
    names = [device["instance"] for device in devices]
    assert len(names) == 19
    assert "X0" not in names and "X20" not in names
    x8 = next(device for device in devices if device["instance"] == "X8")
    assert (x8["kind"], x8["drain"], x8["gate"], x8["source"]) == ("pfet", "dp2", "vcp", "fb")


def test_every_role_finds_its_devices_in_either_terminal_order():
    found = instances(headroom.assign_roles(headroom.subcircuit_devices(CORE)))
    assert found == {
        "MPA": ["X1", "X2"], "MPB": ["X3"], "MPCA": ["X4"], "MPCB": ["X5"],
        "MPC1": ["X6", "X7"], "MPC2": ["X8"], "MNA": ["X10"], "MNB": ["X11"],
        "MNC1": ["X13"], "MNC2": ["X14"], "MPREF": ["X15"], "MNREF": ["X16"],
        "MNCN": ["X17"], "MPCP": ["X18"],
    }


def test_switches_and_enable_devices_take_no_role():
    assigned = headroom.assign_roles(headroom.subcircuit_devices(CORE))
    taken = {device["instance"] for devices in assigned.values() for device in devices}
    assert not taken & {"X9", "X12", "X19"}


def test_a_role_with_no_device_fails():
    text = CORE.replace("X18 vcp vcp rcp", "X18 vcp vbn rcp")
    with pytest.raises(HeadroomError, match="MPCP"):
        headroom.assign_roles(headroom.subcircuit_devices(text))


def test_a_device_with_two_roles_fails():
    roles = dict(headroom.ROLES, WIDE=("pfet", "FA", None, "VDD"))
    with pytest.raises(HeadroomError, match="fits roles"):
        headroom.assign_roles(headroom.subcircuit_devices(CORE), roles)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(HeadroomError, match="no subcircuit"):
        headroom.subcircuit_devices(CORE.replace("INT1_CORE", "int2"))


def test_a_transistor_with_three_nodes_fails():
    with pytest.raises(HeadroomError, match="3 nodes"):
        headroom.subcircuit_devices(CORE.replace("X3 fb IREF VDD VDD", "X3 fb IREF VDD"))


def test_probe_path_names_the_kit_device_in_the_wrapper():
    device = {"instance": "X73", "model": "sky130_fd_pr__pfet_01v8_lvt"}
    assert headroom.probe_path(device) == "@m.xcore.x73.msky130_fd_pr__pfet_01v8_lvt"


# margins

def test_margin_of_a_pmos_reads_on_magnitudes():
    assert headroom.margin(-0.25, 0.18) == pytest.approx(0.07)
    assert headroom.margin(0.25, -0.18) == pytest.approx(0.07)
    assert headroom.margin(-0.149, -0.155) == pytest.approx(-0.006)


def test_margin_of_an_nmos_is_vds_less_vdsat():
    assert headroom.margin(0.22, 0.096) == pytest.approx(0.124)
    assert headroom.margin(0.05, 0.10) == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_instance_and_role_are_picked_in_both_orders(order):
    margins = {
        "MPA": [(0.097, "X1", 0.277, 0.180), (0.020, "X2", 0.200, 0.180)][::order],
        "MPC1": [(0.050, "X6", 0.155, 0.105), (-0.006, "X7", 0.149, 0.155)][::order],
    }
    least, role = headroom.worst(dict(list(margins.items())[::order]))
    assert least["MPA"][1] == "X2"
    assert least["MPC1"][1] == "X7"
    assert role == "MPC1"


def test_device_margins_are_read_from_the_log():
    assigned = headroom.assign_roles(headroom.subcircuit_devices(CORE))
    chosen = {"MPA": assigned["MPA"], "MPC1": assigned["MPC1"], "MNA": assigned["MNA"]}
    margins = headroom.device_margins(LOG, chosen)
    least, role = headroom.worst(margins)
    assert least["MPA"][0] == pytest.approx(0.07)
    assert least["MPC1"][:2] == (pytest.approx(-0.006), "X6")
    assert least["MNA"][0] == pytest.approx(0.124)
    assert role == "MPC1"


def test_a_garbled_device_line_fails():
    assigned = headroom.assign_roles(headroom.subcircuit_devices(CORE))
    chosen = {"MPC1": assigned["MPC1"]}
    garbled = LOG.replace("[vdsat] = 1.5500000000e-01", "[vdsat] = 1.55.00e-01", 1)
    with pytest.raises(HeadroomError, match="not a number"):
        headroom.device_margins(garbled, chosen)


def test_a_missing_device_line_fails():
    assigned = headroom.assign_roles(headroom.subcircuit_devices(CORE))
    with pytest.raises(HeadroomError, match="printed 0 times"):
        headroom.device_margins(LOG, {"MPB": assigned["MPB"]})


@pytest.mark.parametrize("word, message", [("nan", "not a number"), ("1e999", "not finite")])
def test_a_value_that_is_no_finite_number_fails(word, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.printed(LOG.replace("2.7000000000e-06", word), "i(viref)")


# working state

def test_working_state_is_accepted():
    nodes, bias = headroom.working_state(LOG, 1.98)
    assert nodes["outp"] == pytest.approx(1.02)
    assert bias == pytest.approx(2.7e-6)


@pytest.mark.parametrize("old, new, message", [
    ("op_status = 1", "op_status = 0", "operating point failed"),
    ("v(outp) = 1.0200000000e+00", "v(outp) = 3.9761974945e-03", "second DC state"),
    ("v(outn) = 9.6000000000e-01", "v(outn) = 1.3000000000e+00", "OUTN"),
    ("v(a) = 9.9100000000e-01", "v(a) = 1.0600000000e+00", "input A"),
    ("v(b) = 9.8900000000e-01", "v(b) = 2.4699883427e-01", "input B"),
    ("i(viref) = 2.7000000000e-06", "i(viref) = 1.0000000000e-11", "bias"),
    ("v(b) = 9.8900000000e-01\n", "", "printed 0 times"),
])
def test_other_states_fail(old, new, message):
    assert old in LOG
    with pytest.raises(HeadroomError, match=message):
        headroom.working_state(LOG.replace(old, new), 1.98)


# start of the op

def raw(values, names=("time", "v(a)", "v(b)", "v(outp)", "v(outn)", "v(xcore.fa)")):
    lines = ["Title: start", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(values):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n\n"


def test_start_gives_the_last_point_of_every_node():
    text = raw([(0, 0.9, 0.9, 0.0, 0.0, 1.8), (39e-6, 0.885, 0.886, 0.8800, 0.8790, 1.523),
                (40e-6, 0.885, 0.886, 0.8801, 0.8791, 1.522)])
    nodes = headroom.raw_last_point(text, 40e-6)
    assert nodes == {"v(a)": 0.885, "v(b)": 0.886, "v(outp)": 0.8801, "v(outn)": 0.8791,
                     "v(xcore.fa)": 1.522}


def test_start_still_moving_fails():
    text = raw([(39e-6, 0.885, 0.886, 0.85, 0.879, 1.523), (40e-6, 0.885, 0.886, 0.88, 0.879, 1.522)])
    with pytest.raises(HeadroomError, match="still moves"):
        headroom.raw_last_point(text, 40e-6)


def test_start_cut_short_or_truncated_fails():
    rows = [(29e-6, 0.885, 0.886, 0.88, 0.879, 1.523), (30e-6, 0.885, 0.886, 0.88, 0.879, 1.522)]
    with pytest.raises(HeadroomError, match="not 4e-05"):
        headroom.raw_last_point(raw(rows), 40e-6)
    with pytest.raises(HeadroomError, match="unreadable"):
        headroom.raw_last_point(raw(rows).rstrip().rsplit("\n", 1)[0], 30e-6)


# the script

def test_script_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "op_status = 0" in done.stdout
    assert "headroom_mv" not in done.stdout


def test_script_with_a_netlist_lacking_a_role_fails_before_simulating(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("X17 VSS vcn vcn", "X17 VSS vbn vcn"))
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "MNCN" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("phase, high, low", [("phase1", ("PH1", "PH2B"), ("PH1B", "PH2")),
                                              ("phase2", ("PH1B", "PH2"), ("PH1", "PH2B"))])
def test_each_phase_deck_holds_its_own_switches_on(tmp_path, phase, high, low):
    deck = headroom.write_deck(tmp_path, "header.spice", "cells.spice", phase, "op",
                               headroom.HELD_ENABLE, "", "op")
    text = deck.read_text()
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("vph"):
            levels[words[1]] = eval(words[3].strip("{}").replace("vdd", "1.8"))
    assert {name: levels[name] for name in high} == {name: 1.8 for name in high}
    assert {name: levels[name] for name in low} == {name: 0 for name in low}
    assert "vena ENA 0 {vdd}" in text and "venab ENAB 0 0" in text
