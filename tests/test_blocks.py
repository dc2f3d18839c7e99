"""Block simulation parsing tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.sinc2 import ModelError

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


# bridge operating points

def test_bridge_resistances_are_read_from_their_currents():
    text = (CASES / "blocks_bridge_log.txt").read_text()
    bridge = blocks.bridge_resistances(text, [1.8], [27.0])
    assert bridge["rp"] == pytest.approx([150e3])
    assert bridge["rn"] == pytest.approx([144e3])
    assert bridge["rp_b"] == pytest.approx([150e3])
    assert bridge["rn_b"] == pytest.approx([144e3])
    # 200 kohm with D high, 225 kohm with D low, switch 100 and 50 ohm
    assert bridge["rdac"] == pytest.approx([212.5e3])
    assert bridge["rdac_b"] == pytest.approx([212.5e3])
    assert bridge["rswitch"] == pytest.approx([75.0])


def test_bridge_current_of_the_wrong_sign_fails():
    text = (CASES / "blocks_bridge_log.txt").read_text().replace("irda = 4.5e-06", "irda = -4.5e-06")
    with pytest.raises(ModelError, match="wrong sign"):
        blocks.bridge_resistances(text, [1.8], [27.0])


def test_false_xhigh_operating_point_fails():
    text = (CASES / "blocks_bridge_log.txt").read_text().replace("xhigh_node = 1.79955", "xhigh_node = 350.2", 1)
    with pytest.raises(ModelError, match="false xhigh_po"):
        blocks.bridge_resistances(text, [1.8], [27.0])


@pytest.mark.parametrize("old, new", [
    ("irpa = -6e-06\n", ""),
    ("irna = -6.25e-06", "irna = -6.25e-O6"),
    ("irnb = -6.25e-06", "irnb = nan"),
])
def test_missing_or_garbled_bridge_value_fails(old, new):
    text = (CASES / "blocks_bridge_log.txt").read_text().replace(old, new, 1)
    with pytest.raises(ModelError):
        blocks.bridge_resistances(text, [1.8], [27.0])


def test_printed_value_of_an_unknown_name_fails():
    with pytest.raises(ModelError, match="no value"):
        blocks.printed("gain_db = 80\n", "gain")


# offset samples

def test_offsets_add_the_pin_currents_through_the_bridge_impedance():
    offsets = blocks.offsets_printed((CASES / "blocks_offset_log.txt").read_text(), 3)
    # 10 pA more into A reads as 0.535 uV more of A - B, 20 pA more into B as 1.07 uV less
    assert offsets == pytest.approx([-1.0e-6 + 0.535e-6, 3e-6, -1.07e-6])


def test_unbiased_offset_run_fails():
    text = (CASES / "blocks_offset_log.txt").read_text().replace("biased = 1", "biased = 0", 1)
    with pytest.raises(ModelError, match="not biased"):
        blocks.offsets_printed(text, 3)


def test_missing_offset_temperature_fails():
    text = (CASES / "blocks_offset_log.txt").read_text().rsplit("Doing analysis", 1)[0]
    with pytest.raises(ModelError):
        blocks.offsets_printed(text, 3)


# DAC edge charge

def test_edge_charge_is_the_extra_charge_per_extra_pair():
    print("edge charge: second window less the mean of the first pattern's two windows")
    text = (CASES / "blocks_edge_log.txt").read_text()
    assert blocks.edge_charge(text, 1.8, 1) == pytest.approx(0.04e-12)
    assert blocks.edge_charge(text, 1.8, 2) == pytest.approx(0.02e-12)


def test_edge_charge_takes_the_mean_of_both_first_windows_in_either_order():
    print("edge charge with the first pattern's windows swapped")
    text = (CASES / "blocks_edge_log.txt").read_text().replace("window_a = 1.0e-12", "window_a = 1.02e-12")
    text = text.replace("window_c = 1.02e-12", "window_c = 1.0e-12")
    assert blocks.edge_charge(text, 1.8, 1) == pytest.approx(0.04e-12)


def test_edge_charge_takes_the_sign_of_the_second_window():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("window_b = 1.05e-12", "window_b = 0.95e-12")
    text = text.replace("window_difference = 4.0e-14", "window_difference = -6.0e-14")
    assert blocks.edge_charge(text, 1.8, 1) == pytest.approx(-0.06e-12)


@pytest.mark.parametrize("difference", ["5.0e-14", "1.0e-14", "-4.0e-14"])
def test_edge_difference_that_disagrees_with_the_windows_fails(difference):
    print(f"edge difference {difference} against windows that give 4.0e-14")
    text = (CASES / "blocks_edge_log.txt").read_text().replace("window_difference = 4.0e-14",
                                                              f"window_difference = {difference}")
    with pytest.raises(ModelError, match="do not differ"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_log_without_the_repeated_window_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("window_c = 1.02e-12\n", "")
    with pytest.raises(ModelError, match="window_c"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_patterns_have_equal_duty_and_more_pairs_second():
    for mu, (first, second) in blocks.EDGE_PATTERNS.items():
        assert first.count("1") / len(first) == pytest.approx(mu)
        assert second.count("1") == first.count("1")
        assert blocks.pairs(second) > blocks.pairs(first)
    assert blocks.pairs("11001100") == 2
    assert blocks.pairs("10101010") == 4


def test_edge_patterns_put_their_ones_at_the_same_mean_position():
    print("mean position of the ones in both edge patterns")
    for mu, (first, second) in blocks.EDGE_PATTERNS.items():
        positions = [[index for index, bit in enumerate(pattern) if bit == "1"] for pattern in (first, second)]
        assert sum(positions[0]) == sum(positions[1])


def test_edge_patterns_at_different_mean_positions_fail(monkeypatch):
    monkeypatch.setitem(blocks.EDGE_PATTERNS, 0.25, ("11000000", "10001000"))
    monkeypatch.setitem(blocks.EDGE_LEAD, 0.25, "1000")
    with pytest.raises(ModelError, match="mean positions"):
        blocks.edge_bits(0.25)


def test_edge_lead_in_keeps_the_duty_and_ends_on_the_last_bit():
    for mu, (first, _) in blocks.EDGE_PATTERNS.items():
        lead = blocks.EDGE_LEAD[mu]
        assert lead.count("1") / len(lead) == pytest.approx(mu)
        assert lead[-1] == first[-1]
    bits, windows = blocks.edge_bits(0.5)
    assert "".join(str(bit) for bit in bits) == "10" + "00111100" + "01100110" + "00111100" + "0"
    assert windows == (2, 10, 18, 26)


def test_edge_lead_in_of_another_duty_fails(monkeypatch):
    monkeypatch.setitem(blocks.EDGE_LEAD, 0.25, "1100")
    with pytest.raises(ModelError, match="lead-in"):
        blocks.edge_bits(0.25)


def test_edge_pwl_puts_each_d_edge_after_its_clock():
    bits = [1, 1, 0, 1]
    points = [float(word) for word in blocks.pwl_points(bits, 1.8, 1e-6).split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 1.8 and levels[-1] == 1.8
    assert times[1] == pytest.approx(1e-6 + 2 * blocks.PERIOD + blocks.D_DELAY)
    assert levels[1:3] == [1.8, 0.0]
    inverted = [float(word) for word in blocks.pwl_points(bits, 1.8, 1e-6, invert=True).split()][1::2]
    assert inverted[0] == 0.0 and inverted[1:3] == [0.0, 1.8]


def test_edge_run_without_choppers_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("ph1_low = 0.0", "ph1_low = 1.8")
    with pytest.raises(ModelError, match="choppers"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_quiet_start_without_ena_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("ena_quiet = 1.8", "ena_quiet = 0.02")
    with pytest.raises(ModelError, match="ENA was not high in the quiet start"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_quiet_start_with_the_inputs_apart_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("vg_quiet = 2.1e-05", "vg_quiet = -0.36")
    with pytest.raises(ModelError, match="inputs together"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_run_whose_ena_fell_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("ena_low = 1.79", "ena_low = 0.4")
    with pytest.raises(ModelError, match="synchroniser"):
        blocks.edge_charge(text, 1.8, 1)


def test_edge_log_without_its_enable_figures_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("ena_low = 1.79\n", "")
    with pytest.raises(ModelError, match="ena_low"):
        blocks.edge_charge(text, 1.8, 1)


def test_garbled_edge_charge_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("window_a = 1.0e-12", "window_a = 1.0e-12x")
    with pytest.raises(ModelError):
        blocks.edge_charge(text, 1.8, 1)


# int1 transfer

def write_sweep(path, iout, vin):
    with open(path, "w") as output:
        for index, (current, voltage) in enumerate(zip(iout, vin)):
            time = 1e-6 * (index + 1)
            output.write(f" {time:.10e} {current:.10e} {time:.10e} {voltage:.10e} {time:.10e} 0.9\n")


def test_transfer_averages_the_two_phases(tmp_path):
    iout = np.linspace(-14e-6, 14e-6, 29)
    write_sweep(tmp_path / "one.dat", iout, iout / 0.05 + 10e-6)
    write_sweep(tmp_path / "two.dat", iout[::-1], iout[::-1] / 0.05 - 10e-6)
    curve = blocks.transfer_curve([[tmp_path / "one.dat"], [tmp_path / "two.dat"]], 1.8)
    assert curve["iout"][0] == pytest.approx(-14e-6)
    assert np.array(curve["vin"]) == pytest.approx(np.array(curve["iout"]) / 0.05, abs=1e-12)


def test_transfer_joins_the_ramps_up_and_down_from_zero(tmp_path):
    up = np.linspace(0.0, 14e-6, 15)
    write_sweep(tmp_path / "up.dat", up, up / 0.04)
    write_sweep(tmp_path / "down.dat", -up, -up / 0.04)
    curve = blocks.transfer_curve([[tmp_path / "up.dat", tmp_path / "down.dat"]], 1.8)
    assert curve["iout"][0] == pytest.approx(-14e-6) and curve["iout"][-1] == pytest.approx(14e-6)
    assert len(curve["iout"]) == 29
    assert np.all(np.diff(curve["vin"]) > 0)
    assert curve["vin"][-1] == pytest.approx(350e-6)


def test_transfer_that_turns_back_fails(tmp_path):
    iout = np.linspace(-14e-6, 14e-6, 29)
    vin = iout / 0.05
    iout[20] = iout[17]
    write_sweep(tmp_path / "one.dat", iout, vin)
    with pytest.raises(ModelError, match="monotonic"):
        blocks.transfer_curve([[tmp_path / "one.dat"]], 1.8)


def test_transfer_short_of_12_ua_fails(tmp_path):
    iout = np.linspace(-10e-6, 10e-6, 21)
    write_sweep(tmp_path / "one.dat", iout, iout / 0.05)
    with pytest.raises(ModelError, match="12 uA"):
        blocks.transfer_curve([[tmp_path / "one.dat"]], 1.8)


def test_garbled_or_missing_sweep_fails(tmp_path):
    (tmp_path / "one.dat").write_text(" 1e-6 1e-6 1e-6 2e-5\n 2e-6 2e-6 2e-6 4e-5 2e-6 0.9\n")
    with pytest.raises(ModelError):
        blocks.table(tmp_path / "one.dat", 3)
    with pytest.raises(ModelError, match="no such file"):
        blocks.table(tmp_path / "two.dat", 3)


# noise

def test_devices_after_the_output_choppers_are_found_by_their_nets():
    # the chopper switches X3 and X11 and the devices before them (X5, X7, X10) are left out
    devices = blocks.subcircuit_devices(CASES / "blocks_int1_core.spice")
    assert devices["x10"] == ("sky130_fd_pr__nfet_01v8_lvt", ["ds", "cms", "ct", "vss"])
    assert devices["rfloat0"] == ("r", ["net_0_6_n13_63", "0"])
    assert "cw0" not in devices
    assert devices["x12"] == ("sky130_fd_pr__pfet_01v8", ["x2", "ena", "vdd", "vdd"])
    assert blocks.unchopped_devices(devices) == {"x0", "x1", "x4", "x6", "x8", "x9", "x12"}


def test_core_without_output_choppers_fails():
    devices = blocks.subcircuit_devices(CASES / "blocks_int1_core.spice")
    for switch in ("x3", "x11"):
        devices.pop(switch)
    with pytest.raises(ModelError, match="chopper"):
        blocks.unchopped_devices(devices)
    with pytest.raises(ModelError, match="no subcircuit"):
        blocks.subcircuit_devices(CASES / "blocks_int1_core.spice", "int1_nokit")


def test_int1_noise_keeps_the_flicker_after_the_choppers_alone():
    # after the choppers: X4 (flicker 2e-6, 1e-6, 3e-7, 1e-7 V/rtHz) and X0 (4e-7, 2e-7, 1e-7, 0),
    # over a gain of 200 at 1 Hz and 100 above; X5 and the bias cell lose their flicker
    devices = blocks.subcircuit_devices(CASES / "blocks_int1_core.spice")
    vectors = blocks.raw_ascii(CASES / "blocks_noise_sweep_raw.txt")
    white, flicker = blocks.int1_noise_density(vectors, devices, blocks.unchopped_devices(devices))
    # thermal at 1 kHz: (3e-7^2 + 4e-7^2 + 1e-7^2 + 1e-7^2) / 100^2, the bench resistor left out
    assert white == pytest.approx(2.7e-17)
    assert flicker == pytest.approx([1.04e-16, 1.04e-16, 1e-17, 1e-18])

    # a device moved before the choppers loses its flicker, one moved after keeps it
    moved = {"x4": ("sky130_fd_pr__nfet_01v8_lvt", ["vss", "gp", "da", "vss"]),
             "x5": ("sky130_fd_pr__nfet_01v8_lvt", ["y2", "vbnab", "x2", "vss"])}
    changed = dict(devices, **moved)
    unchopped = blocks.unchopped_devices(changed)
    assert "x4" not in unchopped and "x5" in unchopped
    white, flicker = blocks.int1_noise_density(vectors, changed, unchopped)
    assert white == pytest.approx(2.7e-17)
    assert flicker == pytest.approx([(25e-10 + 1.6e-13) / 4e4, (1e-10 + 4e-14) / 1e4, (4e-12 + 1e-14) / 1e4, 1.6e-13 / 1e4])


def test_int1_noise_of_an_unknown_device_or_at_other_frequencies_fails(tmp_path):
    devices = blocks.subcircuit_devices(CASES / "blocks_int1_core.spice")
    unchopped = blocks.unchopped_devices(devices)
    vectors = blocks.raw_ascii(CASES / "blocks_noise_sweep_raw.txt")
    with pytest.raises(ModelError, match="lacks"):
        blocks.int1_noise_density(vectors, {name: devices[name] for name in devices if name != "x5"}, unchopped)
    with pytest.raises(ModelError, match="not at"):
        blocks.int1_noise_density(dict(vectors, frequency=vectors["frequency"] * 2), devices, unchopped)
    with pytest.raises(ModelError, match="ran at 1000 Hz"):
        blocks.int1_noise_density(blocks.raw_ascii(CASES / "blocks_noise_raw.txt"), devices, unchopped)
    with pytest.raises(ModelError, match="after the output choppers"):
        blocks.int1_noise_density(vectors, devices, {"x1", "x6"})


def test_noise_analyses_write_the_spectrum_at_the_flicker_points():
    lines = blocks.int1_noise_analyses([27.0]).splitlines()
    assert lines.count("noise v(outp, outn) vsignal dec 1 1 1000 1") == 2
    assert lines.count("setplot noise1") == 2
    assert lines.index("setplot noise1") == lines.index("noise v(outp, outn) vsignal dec 1 1 1000 1") + 1


def test_truncated_raw_file_fails(tmp_path):
    lines = (CASES / "blocks_noise_raw.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ModelError):
        blocks.raw_ascii(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_text("\n".join(lines[:-1] + ["\t1.2e-6x"]) + "\n")
    with pytest.raises(ModelError):
        blocks.raw_ascii(tmp_path / "garbled.raw")


def test_heard_body_is_not_added_twice():
    vectors = blocks.raw_ascii(CASES / "blocks_noise_raw.txt")
    with pytest.raises(ModelError, match="twice"):
        blocks.silent_bodies(vectors, {"r.xcore.x2.rbody": ("ibody", "probe")})
    assert blocks.silent_bodies(vectors, {"r.xbridge.xrna.rbody": ("ibody", "probe")}) == ["r.xbridge.xrna.rbody"]


PLAIN = """plain xhigh_po resistor noise
.lib "{kit}" tt
.temp 27
vhold hold 0 0.9
lhold hold n 1meg
xr n 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=98
ibody_r xr.t1 xr.t2 dc 0 ac 0
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.control
set num_threads=1
set filetype=ascii
op
let total = -v(n)/i(vhold)
echo "total = $&total"
{bodies}
noise v(n) vdummy lin 1 1k 1k 1
write plain.raw all
destroy all
{transfers}
.endc
.end
"""


def test_noise_with_silent_bodies_added_is_4ktr_of_a_plain_resistor(tmp_path):
    print("running ngspice on a plain xhigh_po resistor")
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert KIT.is_file(), f"{KIT}: no such file"
    bodies = {"r.xr.rbody": ("ibody_r", "@r.xr.rend1[i]")}
    lines = blocks.body_analyses(bodies, "v(n)")
    deck = PLAIN.format(kit=KIT, bodies="\n".join(lines[:2]), transfers="\n".join(lines[2:]))
    (tmp_path / "plain.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    vectors = blocks.raw_ascii(tmp_path / "plain.raw")
    blocks.silent_bodies(vectors, bodies)
    total = blocks.printed_once(done.stdout, "total", 1)[0]
    heard = float(vectors["onoise_spectrum"][0]) ** 2
    added = blocks.body_noise(done.stdout, bodies, 27.0)
    expected = 4 * blocks.BOLTZMANN * (27.0 + blocks.KELVIN) * total
    print(f"R = {total:.6g} ohm, heard {heard:.4g}, added {added:.4g}, 4kTR {expected:.4g} V^2/Hz")
    assert 100e3 < total < 200e3
    assert heard < 0.1 * expected
    assert heard + added == pytest.approx(expected, rel=0.01)


# header variants

def test_header_variant_sets_mismatch_seed_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "blocks").mkdir()
    corner = {"header": header, "folder": tmp_path}
    text = blocks.header_variant(corner, "seed.spice", seed=7).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7 " in text and ".temp 27\n" in text
    text = blocks.header_variant(corner, "hot.spice", temperature=85.0).read_text()
    assert ".param MC_MM_SWITCH=0\n" in text and ".temp 85\n" in text


def test_header_without_a_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n")
    (tmp_path / "blocks").mkdir()
    with pytest.raises(ModelError, match="mismatch"):
        blocks.header_variant({"header": header, "folder": tmp_path}, "seed.spice", seed=3)


def test_environment_without_the_netlist_fails(tmp_path):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    with pytest.raises(ModelError, match="SIGNOFF_NETLIST"):
        blocks.corner_environment(environment)


# held-chopper gain

HELD = "held_vin = 1.1e-05\nheld_vin = -9e-06\nheld_vin = 2.1e-05\nheld_vin = 1e-06\n"


def test_held_gain_is_the_output_step_over_the_input_step():
    # 0.2 V out for 20 uV in, in both phases
    assert blocks.held_gains(HELD, 1) == pytest.approx([80.0])
    assert blocks.held_gains(HELD.replace("1e-06\n", "1.1e-05\n"), 1) == pytest.approx([(80.0 + 86.0206) / 2], abs=1e-3)


def test_held_gain_of_the_wrong_sign_fails():
    with pytest.raises(ModelError, match="does not follow"):
        blocks.held_gains(HELD.replace("held_vin = 1.1e-05", "held_vin = -1.1e-05"), 1)


def test_held_gain_with_a_level_missing_fails():
    with pytest.raises(ModelError):
        blocks.held_gains(HELD.rsplit("held_vin", 1)[0], 1)


def test_edge_run_that_had_not_settled_fails():
    text = (CASES / "blocks_edge_log.txt").read_text().replace("vg_before = -0.00181", "vg_before = -0.0791")
    with pytest.raises(ModelError, match="settled"):
        blocks.edge_charge(text, 1.8, 1)


# running ngspice

def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "plain.sp").write_text("plain deck\n$analyses\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", decks)
    (tmp_path / "run" / "blocks").mkdir(parents=True)
    return {"folder": tmp_path / "run", "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "userinit": ""}


def test_deck_run_returns_the_log_and_prints_its_cpu_time(tmp_path, monkeypatch, capsys):
    print("running a stand-in ngspice that spends CPU time")
    corner = fake_ngspice(tmp_path, monkeypatch, 'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo "gain_db = 80"\n')
    text = blocks.run_deck(corner, "plain.sp", "plain", {"analyses": "op"})
    assert blocks.printed_once(text, "gain_db", 1) == [80.0]
    assert "op" in (corner["folder"] / "blocks" / "plain.sp").read_text()
    line = capsys.readouterr().out.strip().splitlines()[-1]
    seconds = float(line.split(",")[1].split()[0])
    assert line.startswith("blocks: plain done in") and 0.01 < seconds < 30


def test_deck_run_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, 'echo "half a log"\nexit 1\n')
    with pytest.raises(ModelError, match="exited with 1"):
        blocks.run_deck(corner, "plain.sp", "plain", {"analyses": "op"})


def test_deck_run_past_its_time_limit_fails(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "sleep 5\n")
    monkeypatch.setattr(blocks, "NGSPICE_MINUTES", 0.01)
    with pytest.raises(ModelError, match="ran past"):
        blocks.run_deck(corner, "plain.sp", "plain", {"analyses": "op"})
