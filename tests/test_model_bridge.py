"""Bridge and block parameter tests"""

import copy
import json
import os

import numpy as np
import pytest

from model import bridge
from model.sinc2 import ModelError

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_blocks_tt.json")


def case():
    with open(CASE) as handle:
        return json.load(handle)


def generic_po(celsius):
    """res_generic_po card factor, tc1 0.89e-3 and tc2 8.443e-7 at 25 C."""
    offset = np.asarray(celsius, dtype=float) - 25.0
    return 1 + 0.89e-3 * offset + 8.443e-7 * offset ** 2


def test_card_factor_at_known_temperatures():
    print("card factor of xhigh_po at 25, -40 and 85 C")
    assert bridge.card_factor(25.0) == pytest.approx(1.0)
    # 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2 and 1 - 2.47e-3 * 60 + 2.7e-6 * 60^2
    assert bridge.card_factor(-40.0) == pytest.approx(1.1719575)
    assert bridge.card_factor(85.0) == pytest.approx(0.86152)
    assert bridge.card_factor(85.0, sheet=2300.0) == pytest.approx(1 - 2.62e-3 * 60 + 2.7e-6 * 3600)


def test_ideal_mu_with_one_resistor_type():
    print("mu = 1/2 + 0.7 (1 - Rn/Rp) when Rdac = 1.4 Rn")
    for rp, rn in ((145e3, 145e3), (145e3, 160e3), (160e3, 145e3)):
        assert bridge.ideal_mu(rp, rn, 1.4 * rn) == pytest.approx(0.5 + 0.7 * (1 - rn / rp))
    assert bridge.ideal_mu(145e3, 150e3, 200e3) < 0.5 < bridge.ideal_mu(150e3, 145e3, 200e3)


def test_card_range_at_tt():
    # Balanced at 20 C (Rp = Rn = R0), Rdac = 1.4 Rn of the same type:
    # Rn/Rp(T) = [f(T) / f(20)] [p(20) / p(T)], f the xhigh_po card, p generic_po.
    # At -40 C: f = 1.171957, f(20) = 1.012418, p = 0.945717, p(20) = 0.995571,
    # Rn/Rp = 1.218606, mu = 0.346976. At 85 C: f = 0.861520, p = 1.056439,
    # Rn/Rp = 0.801924, mu = 0.638653.
    print("card mu at tt from a bridge balanced at 20 C")
    r0 = 145e3
    values = []
    for celsius in (-40.0, 85.0):
        rp = r0 * generic_po(celsius) / generic_po(20.0)
        rn = r0 * bridge.card_factor(celsius) / bridge.card_factor(20.0)
        values.append(bridge.ideal_mu(rp, rn, 1.4 * rn))
    assert values[0] == pytest.approx(0.346976, abs=1e-5)
    assert values[1] == pytest.approx(0.638653, abs=1e-5)
    assert round(values[0], 3) == 0.347 and round(values[1], 3) == 0.639


def test_card_factor_leaves_the_switch():
    print("the card factor scales Rn and Rdac's body, not the DAC switch")
    rn, rdac = bridge.card_resistances(145e3, 200050.0, 50.0, 85.0)
    assert rn == pytest.approx(145e3 * 0.86152)
    assert rdac == pytest.approx(50.0 + 200e3 * 0.86152)


def test_offset_moves_mu_by_two_k_plus_one_over_two_vdd():
    print("50 uV of offset at k = 1.4 and 1.8 V")
    gain = bridge.offset_gain(145e3, 145e3, 1.4 * 145e3, 1.8)
    assert gain * 50e-6 == pytest.approx(3.8 * 50e-6 / 3.6)
    assert gain * 50e-6 == pytest.approx(5.28e-5, rel=1e-2)


def test_quadratic_goes_through_three_points():
    print("quadratic through -40, 27 and 85 C")
    curve = bridge.Quadratic([-40.0, 27.0, 85.0], [3.0, -1.0, 7.0])
    assert curve([-40.0, 27.0, 85.0]) == pytest.approx([3.0, -1.0, 7.0])
    exact = bridge.Quadratic([-40.0, 27.0, 85.0], [(t - 10) ** 2 for t in (-40.0, 27.0, 85.0)])
    assert exact(0.0)[0] == pytest.approx(100.0)
    assert exact.slope(30.0)[0] == pytest.approx(40.0)


def test_blocks_read_the_case():
    print("the hand-written case at tt")
    blocks = bridge.Blocks(case())
    rp, rn, rdac = blocks.resistances(np.array([27.0]), "simulated")
    assert rp[0] == pytest.approx(145e3) and rn[0] == pytest.approx(145e3)
    assert blocks.samples == 5
    # (Rdac/2)/Rp = 0.69 times Rp's tc (0.89e-3), and on the card also the xhigh_po tc (2.46e-3 at 27 C)
    assert blocks.sensitivity([27.0], "simulated")[0] == pytest.approx(0.69 * 0.89e-3, rel=0.01)
    assert blocks.sensitivity([27.0], "card")[0] == pytest.approx(0.69 * (0.89e-3 + 2.46e-3), rel=0.01)


def test_blocks_double_the_differential_mode_current():
    print("iout is half of I(A) - I(B), so the grid spans twice its range")
    blocks = bridge.Blocks(case())
    assert blocks.transfer_currents[0] == pytest.approx(-28e-6)
    assert blocks.transfer_currents[-1] == pytest.approx(28e-6)


def test_both_sides_take_the_mean_conductance():
    print("unequal A and B sides")
    data = case()
    data["bridge"]["rp_b"] = [value + 300.0 for value in data["bridge"]["rp"]]
    blocks = bridge.Blocks(data)
    rp = blocks.resistances(np.array([27.0]), "simulated")[0][0]
    assert rp == pytest.approx(2 / (1 / 145e3 + 1 / 145.3e3))
    data["bridge"]["rn_b"] = [1.0, "x", 2.0]
    with pytest.raises(ModelError):
        bridge.Blocks(data)


def test_offsets_keep_their_samples_apart():
    print("each sample's offset curve through its own points")
    blocks = bridge.Blocks(case())
    assert blocks.offsets(27.0)[0] == pytest.approx([3.1e-6, -2.4e-6, 5.0e-6, -0.8e-6, 1.9e-6])
    assert blocks.offsets(85.0)[0][4] == pytest.approx(2.6e-6)


def broken(change):
    data = case()
    change(data)
    return data


@pytest.mark.parametrize("label, change", [
    ("no bridge", lambda data: data.pop("bridge")),
    ("no gain", lambda data: data["int1"].pop("gain_db")),
    ("text in rn", lambda data: data["bridge"].__setitem__("rn", ["145k", 145e3, 145e3])),
    ("nan noise", lambda data: data["int1"].__setitem__("noise_density", [4e-16, float("nan"), 4e-16])),
    ("no flicker", lambda data: data["int1"].pop("flicker")),
    ("zero flicker", lambda data: data["int1"]["flicker"]["density"][1].__setitem__(2, 0.0)),
    ("short flicker row", lambda data: data["int1"]["flicker"]["density"][0].pop()),
    ("flicker frequencies falling", lambda data: data["int1"]["flicker"].__setitem__(
        "frequency", [1000.0, 100.0, 10.0, 1.0])),
    ("two temperatures", lambda data: data.__setitem__("temperatures", [-40.0, 85.0])),
    ("range not spanned", lambda data: data.__setitem__("temperatures", [-20.0, 27.0, 85.0])),
    ("short offsets", lambda data: data["int1"]["offset_samples"].pop()),
    ("falling transfer", lambda data: data["int1"]["transfer"][1].__setitem__(
        "vin", [-value for value in data["int1"]["transfer"][1]["vin"]])),
    ("inverted int1", lambda data: data["int1"].__setitem__("gain_db", [83.0, -80.0, 76.0])),
    ("negative rdac", lambda data: data["bridge"].__setitem__("rdac", [-2e5, 2e5, 2e5])),
    ("one supply", lambda data: data["bridge_supplies"].__setitem__("vdd", [1.8])),
    ("not a dict", lambda data: data.clear()),
])
def test_garbled_blocks_fail(label, change):
    print(f"garbled block dict: {label}")
    with pytest.raises(ModelError):
        bridge.Blocks(broken(change))


def test_blocks_are_not_changed():
    data = case()
    before = copy.deepcopy(data)
    bridge.Blocks(data)
    assert data == before
