"""Model figure tests"""

import copy
import json
import os

import numpy as np
import pytest

from model import bridge, figures, loop, sinc2
from model.__main__ import main
from model.sinc2 import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CASE = os.path.join(CASES, "model_blocks_tt.json")
N = sinc2.DECIMATION
QUICK = np.linspace(-40.0, 85.0, 6)


def case():
    with open(CASE) as handle:
        return json.load(handle)


def ideal_int1(data):
    """The case with an int1 of no transfer, no edge charge and 200 dB of gain."""
    for transfer in data["int1"]["transfer"]:
        transfer["vin"] = [1e-3 * current for current in transfer["iout"]]
    data["int1"]["edge_charge"]["pair"] = [[0.0] * 3] * 3
    data["int1"]["gain_db"] = [200.0] * 3
    return data


def test_conversions_of_known_patterns():
    print("sinc2 conversions of constant, alternating and single-bit streams")
    ones = np.ones((3 * N + 100, 1), dtype=np.int8)
    assert figures.conversions(ones, 2)[:, 0] == pytest.approx([1.0, 1.0])
    alternating = (np.arange(3 * N + 100) % 2).astype(np.int8)[:, None]
    assert figures.conversions(alternating, 2)[:, 0] == pytest.approx([0.5, 0.5], abs=1e-6)
    single = np.zeros((3 * N + 100, 1), dtype=np.int8)
    single[100 + N - 1] = 1
    assert figures.conversions(single, 2)[:, 0] == pytest.approx([N / N ** 2, 0.0])


def test_too_few_clocks_fail():
    with pytest.raises(ModelError):
        figures.conversions(np.ones((2 * N, 1), dtype=np.int8), 2)


def test_conversion_error_is_the_second_difference_of_the_loop_error():
    # mu - code = (e[m] - 2 e[m - N] + e[m - 2N]) / N^2, e the double sum of mu - d, m the window's last clock
    print("sinc2 conversion error of the ideal loop against its error state")
    mu = 0.5234567
    bits = loop.ideal_bitstream(mu, figures.clocks_for(6))
    error = np.cumsum(np.cumsum(mu - bits))
    codes = figures.conversions(bits[:, None], 6)[:, 0]
    ends = figures.WARMUP + np.arange(6) * N + 2 * N - 2
    expected = (error[ends] - 2 * error[ends - N] + error[ends - 2 * N]) / N ** 2
    assert mu - codes == pytest.approx(expected, abs=1e-12)
    assert np.max(np.abs(expected)) > 0.2 / N ** 2


def quantization_at_27(data, count=16):
    blocks = bridge.Blocks(data)
    result = figures.evaluate(blocks, temperatures=np.array([-40.0, 27.0, 85.0]), count=count, noise=0.0)
    return blocks, result["simulated"]


def test_noise_free_model_matches_the_ideal_loop_at_27():
    # The same operating points through ideal_bitstream and model.sinc2, rms over the samples
    print("noise-free quantization at 27 C against the ideal loop")
    blocks, result = quantization_at_27(ideal_int1(case()))
    sensitivity = blocks.sensitivity([27.0], "simulated")[0]
    spreads = []
    for mu in result["ideal"][1] + bridge.offset_gain(*blocks.resistances(27.0, "simulated"), blocks.vdd) \
            * blocks.offsets(27.0)[0]:
        bits = loop.ideal_bitstream(float(mu), figures.clocks_for(16))
        codes = np.array(sinc2.codes(bits[figures.WARMUP:], N))[:16] / N ** 2
        spreads.append(np.std(codes, ddof=1))
    expected = 1e3 * np.sqrt(np.mean(np.square(spreads))) / sensitivity
    assert result["resolution_by_temperature"][1] == pytest.approx(expected, rel=0.2)
    assert 0.05 < expected < 0.5


@pytest.mark.xfail(strict=True, reason="listed miss: R9 takes a quantization error of rms 0.5, which gives "
                   "0.319 mK at 0.615e-3/K, but the loop's own error e has rms 0.25 to 0.31 and the noise-free "
                   "model gives about 0.19 mK at 27 C")
def test_noise_free_model_gives_the_r9_line_at_27():
    # sqrt(1 + 4 + 1) 0.5 / N^2 / (d mu/dT) = 1.2247 / 6.25e6 / 0.615e-3 = 0.319 mK
    print("noise-free quantization at 27 C against R9's line")
    blocks, result = quantization_at_27(ideal_int1(case()))
    line = 1e3 * np.sqrt(6 * 0.25) / N ** 2 / blocks.sensitivity([27.0], "simulated")[0]
    assert line == pytest.approx(0.319, rel=0.01)
    assert result["resolution_by_temperature"][1] == pytest.approx(line, rel=0.2)


def test_curved_offset_drift_raises_the_readout_error():
    # 50, 0 and 50 uV at -40, 27 and 85 C: the quadratic through them, times (2k + 1)/(2 VDD),
    # less its first-order fit against the ideal average, over the sensitivity.
    print("readout error with a curved offset drift")
    blocks = bridge.Blocks(case())
    drift = bridge.Quadratic([-40.0, 27.0, 85.0], [50e-6, 0.0, 50e-6])(QUICK)
    flat = figures.evaluate(blocks, temperatures=QUICK, count=6, noise=0.0, offsets=np.zeros(len(QUICK)))
    curved = figures.evaluate(blocks, temperatures=QUICK, count=6, noise=0.0, offsets=drift)
    for reading in figures.READINGS:
        rp, rn, rdac = blocks.resistances(QUICK, reading)
        ideal = bridge.ideal_mu(rp, rn, rdac)
        shift = bridge.offset_gain(rp, rn, rdac, blocks.vdd) * drift
        computed = 1e3 * figures.fit_residual(ideal, ideal + shift) / blocks.sensitivity(QUICK, reading)
        change = curved[reading]["residual_mk"][:, 0] - flat[reading]["residual_mk"][:, 0]
        assert change == pytest.approx(computed, rel=0.05, abs=0.3)
        assert curved[reading]["readout_error_mk"] == pytest.approx(
            np.max(np.abs(flat[reading]["residual_mk"][:, 0] + computed)), rel=0.05, abs=0.3)
    # about 25 uV left after the fit, 43 mK on the simulated sensitivity
    assert np.max(np.abs(computed)) < 20
    assert curved["simulated"]["readout_error_mk"] == pytest.approx(43, rel=0.15)


def scaled(data, name, factor):
    data = copy.deepcopy(data)
    if name == "bridge":
        data["bridge_noise_density"] = [factor * value for value in data["bridge_noise_density"]]
    else:
        data["int1"]["noise_density"] = [factor * value for value in data["int1"]["noise_density"]]
        data["int1"]["flicker"]["density"] = [[factor * value for value in row]
                                              for row in data["int1"]["flicker"]["density"]]
    return data


@pytest.mark.parametrize("name", ["bridge", "int1"])
def test_double_noise_density_moves_resolution_by_root_two(name):
    # Each density is raised until its noise swamps quantization, then doubled with the same seeds
    print(f"{name} noise density doubled")
    data = ideal_int1(case())
    other = "int1" if name == "bridge" else "bridge"
    data = scaled(data, other, 1e-6)
    single = figures.evaluate(bridge.Blocks(scaled(data, name, 1000.0)), temperatures=QUICK, count=6)
    double = figures.evaluate(bridge.Blocks(scaled(data, name, 2000.0)), temperatures=QUICK, count=6)
    for reading in figures.READINGS:
        ratio = double[reading]["resolution_by_temperature"] / single[reading]["resolution_by_temperature"]
        assert ratio == pytest.approx(np.full(len(QUICK), np.sqrt(2)), rel=0.03)


def test_bridge_noise_gives_its_budget_line():
    # sigma_mu = g sqrt(S / 2T) sqrt(2 / 3N) for a sinc2 of N, g = (2k + 1)/(2 VDD).
    # At 42 nV/rtHz and 0.615e-3/K this is 0.59 mK; the density is raised 100 times so
    # that quantization drops out, which reads 5.9 mK.
    print("bridge noise alone against its budget line")
    data = scaled(scaled(ideal_int1(case()), "int1", 1e-6), "bridge", 100.0)
    blocks = bridge.Blocks(data)
    result = figures.evaluate(blocks, temperatures=QUICK, count=12)["simulated"]
    rp, rn, rdac = blocks.resistances(QUICK, "simulated")
    sigma = bridge.offset_gain(rp, rn, rdac, blocks.vdd) * figures.clock_sigma(blocks.bridge_noise(QUICK)) \
        * np.sqrt(2 / (3 * N))
    expected = 1e3 * sigma / blocks.sensitivity(QUICK, "simulated")
    assert expected[2] == pytest.approx(5.9, rel=0.05)
    measured = result["resolution_by_temperature"]
    assert np.sqrt(np.mean(measured ** 2)) == pytest.approx(np.sqrt(np.mean(expected ** 2)), rel=0.1)


def test_edge_charge_follows_the_supply_and_offset_does_not():
    print("lanes at 1.62 and 1.98 V")
    blocks = bridge.Blocks(case())
    celsius = np.full(2, 27.0)
    resistances = blocks.supply_resistances("simulated")
    part = figures.lanes(blocks, "simulated", celsius, resistances, np.array([1.62, 1.98]), np.zeros(2, int),
                         np.zeros(2, int))
    # 2 fC a pair in differential mode is 2 fC on each edge of I(A) - I(B) at 1.8 V
    assert part["edge_rise"] == pytest.approx(np.array([1.62, 1.98]) / 1.8 * 2e-15, rel=0.05)
    assert part["offset"][0] == part["offset"][1] == pytest.approx(3.1e-6)
    assert part["dac"] == pytest.approx(np.array([1.62, 1.98]) / resistances[2])


def test_clock_sigma_from_density():
    # (42 nV/rtHz)^2 over 2 x 2 us: 21 uV
    assert figures.clock_sigma(42e-9 ** 2) == pytest.approx(21e-6)
    assert figures.clock_sigma(4 * 42e-9 ** 2) == pytest.approx(42e-6)


def test_fit_residual_of_a_parabola():
    print("first-order fit of x^2 over -1, 0, 1")
    assert figures.fit_residual(np.array([-1.0, 0.0, 1.0]), np.array([1.0, 0.0, 1.0])) == \
        pytest.approx([1 / 3, -2 / 3, 1 / 3])
    assert figures.fit_residual(np.array([0.3, 0.5, 0.7]), np.array([0.2, 0.6, 1.0])) == \
        pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def readings(simulated, card):
    keys = ("resolution_mk", "readout_error_mk", "mu_min", "mu_max", "supply_sensitivity_mk_per_v")
    return {"simulated": dict(zip(keys, simulated)), "card": dict(zip(keys, card))}


def test_printed_takes_the_worse_reading_in_either_order():
    print("worse reading of each row, both orders")
    first = figures.printed(readings((0.7, 3.0, 0.46, 0.54, 10.0), (0.2, 5.0, 0.33, 0.63, 2.0)))
    second = figures.printed(readings((0.2, 5.0, 0.33, 0.63, 2.0), (0.7, 3.0, 0.46, 0.54, 10.0)))
    for lines in (first, second):
        assert lines["resolution_mk"] == 0.7
        assert lines["readout_error_mk"] == 5.0
        assert lines["mu_min"] == 0.33
        assert lines["mu_max"] == 0.63
        assert lines["supply_sensitivity_mk_per_v"] == 10.0
    assert first["mu_min_simulated"] == 0.46 and second["mu_min_card"] == 0.46


def test_printed_refuses_a_figure_that_is_not_finite():
    with pytest.raises(ModelError):
        figures.printed(readings((float("nan"), 3.0, 0.46, 0.54, 10.0), (0.2, 5.0, 0.33, 0.63, 2.0)))


def test_largest_edge_charge_of_a_known_table():
    print("largest edge charge of a pair, in fC")
    assert figures.largest_edge_charge_fc([[0.1e-15, 0.25e-15], [0.05e-15, 0.2e-15]]) == pytest.approx(0.25)


def test_largest_edge_charge_in_either_order():
    print("largest edge charge with unequal values in both orders")
    assert figures.largest_edge_charge_fc([[0.3e-15, 1.7e-15]]) == pytest.approx(1.7)
    assert figures.largest_edge_charge_fc([[1.7e-15, 0.3e-15]]) == pytest.approx(1.7)
    assert figures.largest_edge_charge_fc([[0.3e-15], [1.7e-15]]) == pytest.approx(1.7)
    assert figures.largest_edge_charge_fc([[1.7e-15], [0.3e-15]]) == pytest.approx(1.7)


def test_largest_edge_charge_takes_the_magnitude():
    print("largest edge charge of negative values")
    assert figures.largest_edge_charge_fc([[-2.5e-15, 1.0e-15], [0.5e-15, -0.1e-15]]) == pytest.approx(2.5)
    assert figures.largest_edge_charge_fc([[-0.2e-15, -0.4e-15]]) == pytest.approx(0.4)


@pytest.mark.parametrize("pairs", [[], [[]], [0.1e-15, 0.2e-15], [[0.1e-15, "0.2e-l5"]], [[0.1e-15, None]],
                                   [[0.1e-15, float("nan")]], "edge"])
def test_missing_or_garbled_edge_charge_fails(pairs):
    print(f"largest edge charge of {pairs!r}")
    with pytest.raises(ModelError):
        figures.largest_edge_charge_fc(pairs)


def test_edge_pairs_add_rise_and_fall():
    print("edge charge of a pair from the rising and falling edges")
    data = {"int1": {"edge_charge": {"mu": [0.5], "rise": [[1e-15]], "fall": [[-3e-15]]}}}
    assert figures.largest_edge_charge_fc(figures.edge_pairs(data)) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        figures.edge_pairs({"int1": {"edge_charge": {"mu": [0.5]}}})


def test_bench_prints_the_largest_edge_charge(capsys):
    print("the command bench prints the largest edge charge of the case")
    data = case()
    expected = 1e15 * np.max(np.abs(data["int1"]["edge_charge"]["pair"]))
    assert main(["--blocks", CASE, "--conversions", "2"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("edge_charge_max_fc = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(expected, rel=1e-5)


def test_bench_prints_every_figure(capsys):
    print("the command bench on the hand-written case")
    assert main(["--blocks", CASE, "--conversions", "2"]) == 0
    out = capsys.readouterr().out
    for name in figures.WORSE:
        for suffix in ("", "_simulated", "_card"):
            lines = [line for line in out.splitlines() if line.startswith(f"{name}{suffix} = ")]
            assert len(lines) == 1
            assert np.isfinite(float(lines[0].split("=")[1]))


@pytest.mark.parametrize("path", ["model_blocks_missing.json", "model_blocks_garbled.json",
                                  "model_blocks_no_offsets.json"])
def test_bench_fails_on_a_bad_block_dict(path, capsys):
    print(f"the command bench on {path}")
    assert main(["--blocks", os.path.join(CASES, path), "--conversions", "2"]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_without_block_simulations_fails(monkeypatch, capsys):
    print("the command bench outside signoff, where the blocks cannot be simulated")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--conversions", "2"]) == 1
    assert " = " not in capsys.readouterr().out
